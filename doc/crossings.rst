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

Every loop holds at least 60.9° (generator B in antiphase at ss_cold_high) and the ladder holds
its steps everywhere. Two rows miss. Generator B settles within 0.02% in 18.7 µs at
ss_cold_high against 15 µs, because the start-up injector stays half on there (see the design
notes, Generators). The oscillator bench gives no figure at ss_cold_high and ff_wcs, where the
wcs resistors and capacitors stretch T_osc past 25 ns, so fewer than ten edges fall in its
250 ns window, and signoff then prints no row for any corner. The two runs that finished show
the oscillator's own misses (delay share 5.0% at ff_hot_low and 9.1% at ss_bcs, supply shift
2.5% at ff_hot_low), with the first edge and both counts met.

.. results

================== ================================== ============ ============ ============ ============ ====================
Row                Limit                              ss_cold_high ff_hot_low   ss_bcs       ff_wcs       Status
================== ================================== ============ ============ ============ ============ ====================
pm_a_inphase       at least 45 deg                    78.95        72.82        79.55        80.58        met on the schematic
pm_a_antiphase     at least 45 deg                    90.52        65.58        75.18        78.21        met on the schematic
pm_b_inphase       at least 45 deg                    77.39        80.08        75.07        76.13        met on the schematic
pm_b_antiphase     at least 45 deg                    60.88        78.17        80.71        78.94        met on the schematic
pm_o_inphase       at least 45 deg                    77.16        76.8         76.46        77.26        met on the schematic
pm_o_antiphase     at least 45 deg                    80.11        69.28        74.31        74.16        met on the schematic
startup            at most 20 us                      8.752        7.372        5.458        8.016        met on the schematic
settle_fine        at most 15 us                      18.72        10.16        8.001        11.98        missed on the schematic
ladder_step_max    at most 1.1 unit                   1.004        1.005        1.006        1.021        met on the schematic
ladder_step_min    at least 0.9 unit                  0.998        0.9974       0.9804       0.9951       met on the schematic
ladder_monotonic   at least 1 flag                    1            1            1            1            met on the schematic
osc_delay_share    at most 3 %                        no figure    no figure    no figure    no figure    not measured
osc_supply_shift   at most 1 %                        no figure    no figure    no figure    no figure    not measured
osc_first_edge     at least 0.4, at most 0.6 period   no figure    no figure    no figure    no figure    not measured
osc_count_under    at most 0 count                    no figure    no figure    no figure    no figure    not measured
osc_count_over     at least 1, at most 1 count        no figure    no figure    no figure    no figure    not measured
================== ================================== ============ ============ ============ ============ ====================
