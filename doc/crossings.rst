Crossing corners
================

The sign-off corners move process, resistor and capacitor corners, supply and temperature
together. The crossing corners below pull them apart, and each block's shortest bench is run
there on the schematic with its wire loads. Every row is judged at the corner's own temperature.

============ ======= ================== ====== ============
Corner       MOS     Resistor, MIM      Supply Temperature
============ ======= ================== ====== ============
ss_cold_high ss      wcs                1.32 V -40 °C
ff_hot_low   ff      bcs                1.08 V 105 °C
ss_bcs       ss      bcs                1.2 V  27 °C
ff_wcs       ff      wcs                1.2 V  27 °C
============ ======= ================== ====== ============

``make crossings`` runs the benches with benches/crossings.toml, which holds the project's blocks
and benches with these corners and stays out of signoff/, and rewrites the table of results.

The results below come from ``make crossings`` on the oscillator with eleven mirror units a
ramp and the amplifiers sized for offset. Every loop holds at least 56.4° (generator B in phase
at ss_bcs), start-up to 1% takes at most 9.8 µs, and the ladder holds its steps everywhere.
Generator B settles within 0.02% in 17.4 µs at ss_cold_high against 15 µs, because the start-up
injector stays half on there (see the design notes, Generators); this case is listed in
signoff/pending. The oscillator keeps its first edge and both counts at every crossing, and
misses its own delay share (up to 7.6% at ss_bcs) and supply shift (up to 2.1% at ff_wcs) as at
the sign-off corners.

.. results

================== ================================== ============ ============ ============ ============ ====================
Row                Limit                              ss_cold_high ff_hot_low   ss_bcs       ff_wcs       Status
================== ================================== ============ ============ ============ ============ ====================
pm_a_inphase       at least 45 deg                    56.6         58.11        64.87        66.7         met on the schematic
pm_a_antiphase     at least 45 deg                    84.27        64.3         71.11        73.32        met on the schematic
pm_b_inphase       at least 45 deg                    57.78        65.22        56.36        62.42        met on the schematic
pm_b_antiphase     at least 45 deg                    106.8        78.16        76.65        73.5         met on the schematic
pm_o_inphase       at least 45 deg                    60.59        63.8         61.51        64.76        met on the schematic
pm_o_antiphase     at least 45 deg                    75.63        69.38        72.73        70.83        met on the schematic
startup            at most 20 us                      8.332        9.796        5.457        8.163        met on the schematic
settle_fine        at most 15 us                      17.37        11.73        8.546        11.66        missed on the schematic
ladder_step_max    at most 1.1 unit                   1.004        1.005        1.006        1.021        met on the schematic
ladder_step_min    at least 0.9 unit                  0.998        0.9974       0.9804       0.9951       met on the schematic
ladder_monotonic   at least 1 flag                    1            1            1            1            met on the schematic
osc_delay_share    at most 3 %                        5.659        3.271        7.613        2.039        missed on the schematic
osc_supply_shift   at most 1 %                        0.281        2.062        0.1783       2.116        missed on the schematic
osc_first_edge     at least 0.4, at most 0.6 period   0.5108       0.5798       0.5612       0.5124       met on the schematic
osc_count_under    at most 0 count                    0            0            0            0            met on the schematic
osc_count_over     at least 1, at most 1 count        1            1            1            1            met on the schematic
================== ================================== ============ ============ ============ ============ ====================
