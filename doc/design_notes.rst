Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures come from
schematic simulations at the typical corner unless a corner is named.

Wire loads
----------

Until a block is drawn, every net of its schematic carries an estimated wire capacitance to the
block's ground. The capacitors stand at the end of the block's own subcircuit under the label
``* wire loads``, so that the extracted netlist replaces them as a whole.

A route is taken as 0.1 fF/µm. The technology LEF of the kit's SG13G2 standard-cell library
gives Metal1 0.0349 fF/µm² of area and 0.0316 fF/µm of edge capacitance, which
is 0.069 fF/µm at its minimum width of 0.16 µm, and Metal2 0.0181 fF/µm² and 0.0447 fF/µm, which
is 0.093 fF/µm at 0.20 µm. The figure is rounded up for vias and part of the coupling to
neighbouring wires, which the LEF leaves out.

The route length comes from the block's floorplan, a square of side s that holds the block's
device area (its sub-blocks included) at 50% utilisation. A net with n terminals is taken as
0.5 s √n long, which for two terminals is about the mean Manhattan distance between two points
of the square. Terminals are the drains, gates and sources of MOS devices, resistor ends,
capacitor plates, sub-block ports, the signal pins of standard cells and the block's own port,
but not bulk or substrate ties or cell rails. ``python3 scripts/area.py --wires CELL`` prints the
loads of a block, and the loads are written again whenever a block's area changes.

Generators
----------

Width-binned mirrors
   Bias mirrors drawn as one wide device came out 2.5 times off their ratio, because the kit's
   MOS models are binned by width. Current ratios are now repeated unit devices.

ota_n input pair in triode
   A weak-inversion NMOS pair at 3VDD/4 lost gain and gave 26 mV of offset. A strong-inversion
   pair (w 2 µm, l 8 µm) lowers the tail node and gives the pair its drain-source voltage.

Averaged loop gain hid the margin
   Averaging the two probe returns in each mode showed a 90° margin where the real one was 17°,
   which a start-up transient confirmed as a 250 kHz ring. The loop benches now rebuild the 2×2
   return matrix from the in-phase and antiphase runs and follow its two characteristic loci.
   Node capacitors on both force nodes had made ota_n's loop a double integrator, so only
   force_lo keeps one.

Start-up deadlock
   A kick that pulled gate_p fought an awake ota_n while ota_p had no bias. The start-up circuit
   now injects into the bias diode, gated by a copy of the pass unit that senses the real current
   against a weak pull-down.

Slow re-enable
   Parking ota_p's first-stage node at vdd while disabled made the restart take 17 µs. It is now
   parked at vss, which gives 7 to 13 µs.

Generator O margin with the oscillator load
   With the oscillator's mirrors on gate_o (160 units, about 225 pF), generator O's gate pole
   fell near 110 kHz, below its high loop's 200 kHz unity gain, and the antiphase margin was 28
   to 30°. A larger nulling resistor in ota_n puts a zero on that pole, and source degeneration
   of the input pair keeps unity gain below it. The oscillator then loaded gate_o with 60 units,
   and later with 30 quarter-area units (about 4 700 µm² of gate on gate_o in all).

Crossover of A and B near 2 to 3 MHz
   Raising the nulling resistor without degeneration pushed the crossover of A and B to where
   the Miller node and force-node poles left 10 to 40°. The degenerated input pair gives a single
   clean crossing again.

Systematic offset after doubling the ota_n tail
   The output stage was left at half its mirror ratio and sense_hi sat 1.0 mV low at every
   corner, 0.17% of the current. Halving the output device count removed it.

Slow settling tail of the low loop
   ota_p's Miller zero at 52 kHz sat below the low loop's crossover and left a slow closed-loop
   pole with a time constant near 3 µs, so the bottom tap was still 15 mV off 10 µs after
   enable at 105 °C. The zero now sits near 190 kHz and the force_lo capacitor is 5 pF.

Late NMOS turn-on at start-up
   At 105 °C ota_p slews the NMOS pass gate up slowly after enable, so both taps rise towards
   the rail for 2 to 3 µs and the self-biased amplifiers recover slowly. Generator O then took
   16 µs at the typical corner and 25 µs at the slow corner to settle within 0.02%, against
   15 µs. A larger ota_p tail fixed it only in part. The smaller oscillator mirrors brought the
   slowest generator to 12.9 µs at tt and 14.8 µs at slow with wire loads, and the smaller
   ota_n amplifier below to 10.3 µs at tt, 13.0 µs at slow and 8.8 µs at fast, all at 105 °C.

Miller capacitor of ota_n
   The 30 pF Miller capacitor (141 µm square) was set by the old gate_o load. Cut to 15 pF with
   the same nulling zero, it pushed the high loop's crossover to 2 to 3 MHz at -40 °C, into the
   low loop's band, and the antiphase margin fell to 6 to 23°. Above the zero the loop gain is
   set by the first stage's gm times the nulling resistor, not by the capacitor, so the pair's
   gm is halved instead. The tail is two bias units, the load mirror half as wide, and the
   degeneration 208 kΩ a side, which drops the same 0.1 V. With a 52 kΩ nulling resistor the
   capacitor could go down to about 7 pF at the sign-off corners (61° worst), but generator B
   at ss, 1.32 V and -40 °C, where rhigh is largest, then crossed over again near 3 MHz with
   0.5° left. The nulling resistor is back at 26 kΩ and the capacitor is 15 pF (100 µm
   square), which leaves 68.5° at the sign-off corners and 59.8° at that crossing corner, where
   the old amplifier had 27.6°. At 9.6 pF and 26 kΩ that corner had 48°.

Start-up injector half on at ss, 1.32 V and -40 °C
   At this crossing corner the pull-down stack of the start-up sense is strong and generator
   B's unit current small, so sensed settles near 0.62 V and the injector stays half on. bias_n
   then creeps for 15 µs, and B settles within 0.02% in 18.7 µs against the 15 µs row (1% in
   8.8 µs). Three attempts, with 0.02% settling at that corner and at the slow corner (105 °C):
   two sense copies, 9.8 µs and 18.4 µs; a five-device stack, 10.9 µs and 15.0 µs; the ota_p
   Miller capacitor halved to 5 pF, 16.8 µs and 14.3 µs. Any earlier release lets generators O
   and A collapse at the slow corner, because ota_p has wound gate_n down while no current
   flowed and its n1 unwinds through the Miller capacitor at the low starting bias. The design
   keeps one copy and four devices, which meet the row at every sign-off corner.

Leakage of the ota_n disable switch
   With the pair's gm halved, the 1 µm by 0.13 µm PMOS that parks n1 at vdd leaked enough at
   the fast corner and 105 °C to move sense_hi 1.7 mV off vh. At 0.5 µm long it leaves 0.56 mV,
   less than the 1.0 mV of the earlier amplifier.

Amplifier sizing for offset
   The amplifiers were resized from the gm/ID tables for the offset entries under Mismatch. Loop
   margins below are the worst of the in-phase and antiphase loci at -40 and 105 °C, and settling
   is the startup bench's 0.02% figure at the slow corner and 105 °C. The attempts, in order:

   =====================================================  ==========================================
   Change                                                 Result
   =====================================================  ==========================================
   ota_p pair 4 µm by 16 µm, NMOS loads 3 µm by 20 µm;    loop_a in-phase 34.6° (fast, -40 °C); the
   ota_n pair 3 µm by 20 µm, PMOS loads 6 µm by 10 µm     mirror pole of the long ota_p loads fell
                                                          near the low loop's 3.6 MHz crossover
   ota_p pair 8 µm by 8 µm (gm/ID near 10, twice the      loop_a in-phase 30.2° (slow, 105 °C) and
   gm), loads 3 µm by 10 µm, nulling resistor 220 µm;     antiphase 42.6° (fast, 105 °C)
   ota_n output device 3 µm wide
   ota_p nulling resistor back at 400 µm                  in-phase 26.5° (fast, -40 °C)
   ota_p Miller capacitor 116 µm square, resistor         in-phase 31.6° (slow, 105 °C)
   200 µm; ota_n output device back at 10 µm
   ota_p resistor 260 µm                                  loop_a 53.2° worst; taps 1.17 mV (ota_n)
                                                          and 1.26 mV (ota_p) at 1σ, worst residual
                                                          0.559 °C (seed 13), two samples above
                                                          0.5 °C, both from ramp leakage at 105 °C
   ota_n loads 12 µm by 10 µm, wire loads regenerated     settling 17.7 µs, tt at 105 °C stopped
                                                          with a timestep too small at 40 µs
   ota_p Miller capacitor 100 µm square (82 µm square)    settling 16.5 µs (17.9 µs and 44.1° in
                                                          phase at slow, 105 °C)
   ota_p output device 2 µm, then 4 µm wide (ota_n        settling 15.6 µs, then 14.9 µs; the old
   loads or ota_p pair back at their old sizes)           sizes gave 18.0 and 18.9 µs
   ota_p resistor 300 µm                                  settling 14.8 µs, in-phase 42.6° (fast,
                                                          -40 °C), so the resistor stays at 260 µm
   =====================================================  ==========================================

   The in-phase margin is set by ota_p. Its pair now has twice the gm, so the nulling resistor,
   which sets the loop gain above the zero, is cut to 260 µm and the capacitor grown to 15 pF to
   keep the zero near 200 kHz. The moderate-inversion pair loses more gm at 105 °C than the old
   strong-inversion one, so the resistor is a compromise between the fast corner at -40 °C and
   the slow corner at 105 °C. With the one-instance pass device of the generators and ota_p's
   output device at 4 µm, the loop benches leave 47.2° in phase at the fast corner and -40 °C
   (generator B), above the 45° limit but short of the 60° target, and the startup bench settles
   in 14.92 µs at the slow corner and 105 °C in the clean-clone CI run (15.50 µs with a 2 µm
   output device).

Systematic offset of the long loads
   The long ota_n loads need about 0.1 V more source-gate voltage than the short output device,
   so n1 sits above d1 and the pair's drain-source voltage fell near its saturation voltage. The
   tap then sat 5.4 mV below vh at the slow corner and 105 °C. Loads twice as wide (12 µm by
   10 µm) raise d1 and bring it to 2.1 mV. The offset is the same in every generator, so it moves
   the forced voltages of A, B and O together and cancels in the count to first order.

Substrate capacitance of the larger res_b
   res_b is one rhigh device of 20 µm by 878.8 µm (17 576 µm², 60.0 kΩ at 27 °C), which holds
   its own spread to about 0.037% at 1σ. The kit's model puts its substrate capacitance, about
   0.81 pF, on each end, so both force nodes of generator B carry it. On force_lo it adds to the
   5 pF that the low loop integrates on, and the in-phase locus crosses over 12 to 21% lower, which
   raises its margin by 3 to 11°. At force_hi it makes a pole near 3 MHz with the 60 kΩ, which
   costs the antiphase locus 1 to 6°. Every locus still crosses unity once, at the sign-off corners
   and at the four crossings, and the worst margin is 57.8° (in phase, fast corner, -40 °C), where
   the small resistor left 47.2°. At the ss_cold_high crossing the antiphase locus peaks at
   -3.9 dB near 840 kHz, no closer to a second crossing than before. The same pole slows B's
   settling to 0.02% at 105 °C by 0.7 to 1.5 µs, so B now sets the row at the slow corner with
   14.8 µs against 15 µs. The compensation is unchanged. At ss, 1.32 V and -40 °C, B still settles
   in 17.1 µs because of the start-up injector (above). Figures from ``signoff sim`` of loop_b and
   startup at the three corners and at the crossings of benches/crossings.toml, schematic.

Ladder
------

Simulation cost of unit resistors
   The first ladder was built from 199 unit rppd instances, which took about half of every
   timepoint in a whole-circuit transient. Each binary segment is now one rppd whose length is
   shortened by the 35 Ω head resistance of the kit's model, so k units are drawn
   9k + 0.271(k - 1) µm long, and the ladder has 29 resistors.

Head resistance drifts differently from the body
   The head and the body of rppd have different temperature coefficients, so a one-instance
   segment drifts from its weight by about 0.0025 unit, and the step from 31 to 32 moves by about
   0.01 unit at -40 and 105 °C, well inside the 0.1 unit rows.

Gate leakage of the ladder switches
   At the fast corner and 105 °C the 24 closed switches leak about 6 nA into the string and lift
   vl by 1.1 mV. vl and vlb move together, so both channels see the same shift.

Core and oscillator
-------------------

Oscillator comparator delay
   A plain inverter with l = 1 µm feeding a gain stage took about 0.9 ns, because its output had
   to slew about 0.6 V while its own capacitance limited its speed. A gain stage with resistive
   feedback holds that output near its switching point and brings the delay to about 0.3 ns,
   still about twice the 3% share of a half period.

Slow release path
   A NAND latch with buffers added about 0.45 ns before the other ramp was released. A NOR latch
   releases it through one gate.

Ramp linearity in the oscillator
   The mirror's drain capacitance, about 5 fF per unit, was comparable to the ramp capacitor and
   depended on voltage. A cascode keeps it off the ramp.

Crowbar current of the core's threshold inverters
   Inverters of 1 µm by 4 µm drew 25.6 µA at the fast corner while a ramp crossed. At 0.75 µm
   by 3 µm they draw 19.4 µA, under the 20 µA budget.

Oscillator idle current
   The first oscillator drew 119 µA with en low, because its mirrors ran into the idle switches
   and the feedback gain stages sat at their trip point, which put the system bench at 230 µW
   against the 160 µW limit. Transmission gates now open the gain stages' feedback while en is
   low, and the mirrors were cut from 80 to 30 units a ramp, which leaves 31 µA idle.

Switching the oscillator mirrors off
   Driving the cascode gates from en_n cut the idle current to 24 nA, but the mirrors' channel
   charge landed on gate_o when en rose and stepped it by 7.2 mV, a 7% current error that
   generator O takes microseconds to remove, and the latch locked with neither ramp reset. A
   supply switch ahead of the mirrors let the floating nodes drift, and the oscillator did not
   start within 30 ns. Both were dropped, so the mirrors keep running while idle.

Cascode gate of the oscillator mirrors
   With the cascode gate at vss, the cascode left saturation near the top of the ramp and the
   period moved by 7.75% between 1.08 and 1.32 V. The gate now sits at VDD/4 from an rhigh
   divider, which gives 0.99% at the typical corner and 2.06% at the fast corner.

Oscillator supply shift after the flip counter
   With eleven 4 µm by 10 µm mirror units a ramp, the period moves by 1.73% at the typical corner,
   0.29% at the slow corner and 2.05% at the fast corner between 1.08 and 1.32 V (osc bench, res_o
   at 41% rsil). The threshold inverter's share of the supply rises with supply, as the core's
   does, so much of this cancels in the count, and the row osc_supply_shift stays unmet. The
   supply row of the accuracy bench is the figure that counts.

Comparator delay after the flip counter
   Dropping the gain inverter and the set inverter, so that the feedback stage drives the NOR
   latch directly, brought the delay share to 3.77%, 5.63% and 3.31% at the typical, slow and
   fast corners (6.9%, 8.7% and 6.3% before), against the 3% target, in the osc bench. The rest
   is the l = 1 µm threshold inverter, whose length the core's inverter sets.

Threshold share of the oscillator inverter
   The period's supply shift in the osc bench is the sum of two parts. The threshold inverter's
   trip point, as a share of the supply, rises with supply when the PMOS threshold outweighs the
   NMOS one scaled by the strength ratio, and the comparator delay falls with supply. A narrower
   PMOS was tried to flatten the period. Figures are the osc bench on the schematic, from 1.08 to
   1.32 V, and the accuracy bench's code shift (extracted core, res_o at 43.5% rsil).

   ==========================================  ======  ======  ======  ===============
   Threshold inverter and mirrors              slow    tt      fast    delay share, tt
   ==========================================  ======  ======  ======  ===============
   PMOS 4 µm, eleven mirror units              +0.35%  +1.84%  +2.52%  3.80%
   PMOS 2 µm, eight units                      -2.46%  -0.41%  +1.26%  5.03%
   the same, cascode gate at 0.42 VDD          -11.7%  -1.55%  +0.95%  4.70%
   PMOS 3 µm, nine units                       -0.67%  +0.86%  +2.06%  4.19%
   PMOS 2.5 µm, nine units                     -1.52%  +0.21%  +1.67%  4.72%
   PMOS 3.5 µm, eleven units                   -0.25%  +1.30%  +1.78%  4.11%
   ==========================================  ======  ======  ======  ===============

   The flatter period did not give a smaller code shift. With the 2.5 µm PMOS the accuracy bench
   moved by 6 LSB at the slow corner and -40 °C (2.52 °C, over the 2.0 °C row), against 1.26 °C
   at tt and 0.85 °C at fast. The core's pulse carries the same threshold share as its own
   inverters (n:p 1:4), and the count cancels it only while the oscillator's inverter has the
   same ratio, which is what the specification asks for. The oscillator's inverters are back at
   the core's ratio, and osc_supply_shift, which measures the whole period and so also the part
   that cancels, stays pending. At 0.42 VDD the cascode leaves the mirror too little headroom at
   the slow corner.

Oscillator trim and the rsil share of res_o
   The architecture gives R_O about -330 ppm/K (36% rsil) to cancel the square term of the count,
   and one trim code for every corner. The accuracy bench on the extracted core, with the
   oscillator at the core's n:p ratio and the trim at code 8, instead showed the count below the
   two-point fit at every inner temperature, by up to 1.20 °C at tt (extracted bench) and 1.69
   and 1.88 °C at slow and fast (runs with the first amplifiers), and the 16 codes move the coefficient by only about 115 ppm/K. The comparator delay,
   about 4% of a flip, and the core's own curvature add to the square term that R_O was sized for.

   ``nictherm/otrim.py`` predicts the codes that another R_O would give from one accuracy run at
   three corners, since a flip less the delay scales with R_O, and takes R_O at each code and
   temperature from a DC sweep of res_o on the kit's models. ``make otrim`` runs it and writes
   doc/oscillator_trim.rst. The share was moved in three steps, each checked by the accuracy
   bench at three corners:

   ==============================  ============  ======  ======  ======  ================
   res_o at code 8                 coefficient   tt      slow    fast    code chosen
   ==============================  ============  ======  ======  ======  ================
   36% rsil (first plan)           -317 ppm/K    1.20    1.69    1.88    below code 0
   43.5% rsil (with p:n 2.5)       +65 ppm/K     0.47    0.49    0.51    8
   42.7% rsil                      +22 ppm/K     0.76    0.50    0.90    15, at the end
   41% rsil                        -68 ppm/K     0.34    0.45    0.50    9 (8 kept)
   38% rsil, thick-oxide resets    -270 ppm/K    0.46    1.13    1.20    8 (model)
   ==============================  ============  ======  ======  ======  ================

   Figures are the error after the fit in °C, from the accuracy bench except the last row, which
   is the model's. The 43.5% row came with the 2.5 µm oscillator PMOS,
   whose threshold drifts against the core's by about +130 ppm/K and took part of the bow (see
   the entry above), so it was not kept. With the last share the sweep (doc/oscillator_trim.rst)
   gives 0.495 °C at code 8 and 0.484 °C at code 9. The 0.011 °C between them is far inside the
   ±0.2 °C that rounding the codes puts on each prediction (design review O8), so the benches keep
   code 8, which leaves the trim's range on both sides. R_O's coefficient still follows the resistor corners
   (-187 ppm/K on wcs sheets, +111 ppm/K on bcs at code 8), by more than the trim spans, so the
   code is chosen for the sign-off corners only.

   The ramp leakage of the old reset switches had been part of that fit: at the fast corner and
   105 °C it slowed ramp A by about 3%, which raised the code at 105 °C by 9 LSB and flattened the
   fast corner's bow. With the thick-oxide switches the model (values from the model bench,
   ``make records``) gave the error after the fit at the five check temperatures as 1.04 °C at
   tt, 0.50 at slow and 2.13 at fast. The model then scaled each corner's half period by
   1 + α (T - 27 °C) to stand for another coefficient of R_O: at α = -200 ppm/K the five-point
   errors were 0.23, 1.28 and 1.26 °C, with slow and fast about balanced. res_o was moved by that
   much, to 38% rsil (rsil 3115 µm, rhigh 53.1 µm, about -270 ppm/K at code 8), and the model
   bench's blocks on the new res_o gave 0.46, 1.13 and 1.20 °C. doc/oscillator_trim.rst
   predates the change: it was made on the 41% share with the leaky switches, and the code stays
   at 8, in the middle of the trim. At the ss_bcs and ff_wcs crossings the model gives +1.93
   and +1.06 °C on the 41% share and +0.99 and +0.44 °C on the 38% share (doc/model_records.rst).

Oscillator MIM share
--------------------

The oscillator's ramps were about half parasitic. With the 7.2 µm MIM (78.9 fF) and eleven 4 µm
by 10 µm mirror units, the osc bench gave the MIM 49.0% of each ramp node at 5.57 µA a ramp. Most
of the rest is the threshold inverter's PMOS gate, about 45 fF at mid-ramp by the operating point,
then 13 fF of estimated wiring and a few femtofarads of junctions. None of it scales with the
core's 6.4 pF ramps, and the inverter's share moves with supply and temperature. Figures in this
section are from the osc bench on the schematic with the oscillator's wire loads from
``scripts/area.py``, one ngspice thread each, with the CPU time from ``rusage all``. The bench
runs took 140 to 225 CPU s each, the three-temperature period runs 42 to 72 CPU s each.

MIM share and mirror length
   Each ramp now has a 16 µm square MIM (386.6 fF). The osc bench prints the share per ramp as the
   MIM's capacitance over the node's, the charge that the ramp's cascode delivers from 0.1 V to the
   threshold divided by that step, and the row osc_mim_share takes the smaller ramp. On the
   schematic the share is 81.7% at tt, 83.8% at slow and 79.6% at fast, where the kit's bcs
   capacitor corner takes 10% off the MIM alone. Meeting four fifths at fast as well would need
   about a 16.5 µm MIM and 0.8 µA more a ramp, about 2 µW, which would leave 1.4 µW of the 140 µW
   budget (see below).

   T_osc is kept by the mirror current. Each ramp keeps eleven units of 40 µm² of gate, now 6.86 µm
   by 5.83 µm instead of 4 µm by 10 µm, which gives 16.0 µA a ramp. More units would have loaded
   gate_o. gate_o's load is unchanged, and the loop_o margins and start-up times at tt are the same
   to within 0.1° and 0.01 µs (58.8° in phase and 70.8° antiphase, settle_fine 12.27 µs at 105 °C,
   against 12.26 µs before). The cascodes went from 8 to 12 µm wide to keep their gate-source
   voltage at three times the current. The preset resistors were scaled down with the current,
   rhigh from 46.6 to 15.6 µm and rsil from 2750 to 920 µm. The idle switches were widened from 0.5
   to 1 µm, because their own drop at 16 µA had moved the first flip to 0.46 of a flip.

Reset floor and the supply rows
   The rework alone left the delay share at 2.54%, 4.42% and 2.07% (tt, slow, fast) and the
   period's supply shift at +0.68%, -1.02% and +1.06%. The threshold inverter's trip point as a
   share of the supply rises by +1.40%, +0.97% and +1.71% from 1.08 to 1.32 V in the bench's
   replica. The core's inverters carry the same share, so it cancels in the count, and the rest of
   the shift is what the count sees. Three attempts were made on the rework, each at slow and fast
   first. The reset switches turned out to set the balance: each leaves its ramp a floor of I·Ron,
   10 mV at slow and 16 mV at fast at 1.08 V with 1 µm switches, which the ramp does not have to
   climb, and Ron falls with supply.

   =====================================  ===============  ===============  ===============
   Oscillator                             tt               slow             fast
   =====================================  ===============  ===============  ===============
   before the rework                      3.72, +1.74      5.47, +0.31      3.32, +2.05
   rework, 2 µm resets, 1 µm sense stage  2.54, +0.68      4.42, -1.02      2.07, +1.06
   1, sense stage doubled                                  4.17, -0.32      2.48, +1.18
   2, sense stage 1.5 µm, 1 µm resets     0.75, +1.43      2.64, -0.09      -0.20, +1.69
   3, sense stage doubled, 4 µm resets    4.43, +0.50      5.33, -0.67      4.31, +0.75
   =====================================  ===============  ===============  ===============

   Each cell gives the delay share in % at 1.08 V and the period's change from 1.08 to 1.32 V
   in %. The first row is the earlier pending figures (slow and fast not run again), the rest are
   osc bench runs with res_o after its first step below (rsil 3164 µm, rhigh 52.6 µm). Less the
   threshold
   share, the shifts that the count sees are +0.33%, -0.66% and +0.34% before the rework,
   -0.73%, -1.99% and -0.65% after it, and +0.02%, -1.06% and -0.02% with attempt 2. Attempt 3
   meets osc_supply_shift at every corner but leaves -0.90%, -1.64% and -0.95% to the count and a
   delay share over 4%. Attempt 2 is kept. It meets the delay row at every corner and leaves the
   least shift in the count at tt and fast, though 0.4% more than before at slow, and
   osc_supply_shift stays pending at tt and fast. While the oscillator runs, its 1.5 µm sense
   stage draws 2.2 µA more at tt and 9.8 µA more at fast, against 4.2 and 17.4 µA for the
   doubled one.

   On the final res_o the osc bench (``signoff sim``, 141, 141 and 177 CPU s) gives a delay share
   of 0.75%, 2.59% and -0.19% and a supply shift of +1.40%, -0.07% and +1.70% at tt, slow and
   fast, with T_osc at 32.89, 44.93 and 25.40 ns and the first flip at 0.532, 0.523 and 0.569 of
   a flip.

   Note that the delay share is now an effective delay. The path from a ramp's crossing to the
   other ramp's reset gate falling through VDD/2 still takes 0.57 ns at fast and 1.28 ns at slow
   (1.08 V), and the other ramp starts rising before that gate has fallen. The floor's head start
   of about 0.4 ns makes up most of it, and at fast more than all, so the row reads -0.19% there.

rsil share of res_o after the rework
   The shorter mirrors and the MIM moved T_osc's coefficient by about -30 ppm/K, and attempt 2's
   comparator by about -25 ppm/K more. res_o's rsil share was moved after each, by the kit's
   coefficients (rsil +3100 and rhigh -2300 ppm/K) at the same total, to restore the period's
   curve over temperature that the trim code and the model records were made on. It now
   has rsil 3206 µm and rhigh 52.2 µm (3115 and 53.1 µm before), so R_O at code 8 is 60.12 kΩ
   at 27 °C with 38.4% rsil and -212 ppm/K from -40 to 105 °C (60.14 kΩ, 37.3% and -270 ppm/K
   before). The half period at tt, from benches/model_osc.sp at -40, 27 and 105 °C only:

   ==========  ===============================  ===============================
   Trim code   before (ns)                      after (ns)
   ==========  ===============================  ===============================
   0           17.156, 16.761, 17.059           17.160, 16.762, 17.068
   8           16.912, 16.449, 16.659           16.912, 16.445, 16.660
   15          16.707, 16.184, 16.317           16.701, 16.175, 16.309
   ==========  ===============================  ===============================

   The trim spans -38 to -167 ppm/K of the half period from -40 to 105 °C, -40 to -166 ppm/K
   before. doc/oscillator_trim.rst was not made again.

Oscillator supply current
   The oscillator's supply current in the osc deck includes generator O's pass device, which now
   sits in the oscillator. At tt, 1.2 V and 27 °C, from one 1.45 µs transient with generator O on
   its own supply (31 and 40 CPU s):

   ==========================  ===========  ==========  ==========  =========
   Block                       idle before  idle after  run before  run after
   ==========================  ===========  ==========  ==========  =========
   oscillator with O's pass    23.9 µA      44.8 µA     66.8 µA     90.1 µA
   generator O without pass    15.6 µA      15.6 µA     15.6 µA     15.6 µA
   ==========================  ===========  ==========  ==========  =========

   The mirrors run while the oscillator is idle, so the 20.9 µA more flows through the whole
   calibration and conversion. The system bench at tt with the core on its schematic gives
   136.6 µW, against 112.1 µW for the same deck with the earlier oscillator and res_o (155 and
   151 CPU s). Those two runs had the core on its schematic, because the redrawn core was not yet
   merged.

The drawn oscillator
   Drawn by ``scripts/osc_layout.py``, which takes every size from the schematic, and extracted,
   the oscillator of the rework ran slower: T_osc 34.54 ns against 32.89 ns at tt, a delay share
   of 4.66% against 0.75%, a supply shift of 0.99% against 1.40%, and a MIM share of 80.8% (osc
   bench at tt on the merged extraction, 339 CPU s with loop_o and startup). Most of the longer
   period is the comparator path, whose sense, cross and latch nets carry the drawn wiring; the
   ramps themselves carry 18.6 and 18.2 fF of extracted wiring against 13.2 fF estimated. A
   longer period is a coarser LSB, so the mirrors were made 5% stronger at the same gate area
   (7.03 µm by 5.69 µm, 16.8 µA a ramp) and the preset 5% lower (rhigh 14.9 µm, rsil 876 µm), which
   keeps ramp A's preset at the same share of the threshold. The osc bench on the extraction then
   gives, at tt, slow and fast (546 CPU s for the three):

   ============================  ======  ======  ======
   Figure                        tt      slow    fast
   ============================  ======  ======  ======
   T_osc, ns                     33.00   45.14   25.36
   delay share at 1.08 V, %      4.82    6.51    3.40
   T_osc change 1.08 to 1.32 V   0.94    0.81    1.56
   MIM share, %                  80.9    82.9    78.7
   first flip, share of a flip   0.557   0.557   0.590
   idle current, µA              46.5    32.4    66.3
   running current, µA           96.9    60.9    166.5
   ============================  ======  ======  ======

   osc_delay_share stays pending at every corner, osc_supply_shift at fast, and osc_mim_share at
   fast. The system bench at tt with both blocks drawn and extracted gives an average supply
   current of 115.4 µA, 138.5 µW, against the 140 µW budget.

Latch cells between the sense stages
   The first drawings of the oscillator put the kit cells at one end of the device row, and the
   hold, sense and cross nets ran across the block: T_osc came out 40.2 ns and the delay share
   18.8% on the extraction (earlier sizes). With the latch cells between the two ramps' sense
   stages and the array centred over the row, the same circuit gave 35.8 ns and 9.1%.

Pin spacing of the kit's nor3
   sg13g2_nor3_1's B pin is narrower than the square via pad, which gave a Metal1 spacing error,
   and its Y and B pins share one metal2 column, which shorted hold_a to hold_b in the first
   drawing. The row placer now steps a blocked pin sideways on metal2.

osc_clk's load
   The routed controller's clock tree puts a sg13g2_buf_8 root on osc_clk, which sees 8.6 fF of
   pin and 14.5 fF of route (report_net on the flow's final database and parasitics, typical
   library), and the top level's estimated route adds 40.8 fF. The whole-circuit benches carry the
   controller's input loads in its co-simulated stand-in, and the osc bench carries both. Into
   64 fF a buf_1 gave 0.39 ns rising edges and a buf_2 0.20 ns at tt (kit cells alone, one
   ngspice run), so osc_clk is driven by a buf_2, and the flow's constraints name it, the core's
   and2_1 on pulse and done and its buf_1 on sign as the drivers of those ports (setup 20.49 ns
   and hold 0.120 ns at the flow's slow and fast libraries with them).

Simulation cost
---------------

Where a conversion's time goes
   The first whole circuit spent nearly all of a conversion in the oscillator. An
   oscillator deck (generator O, ladder, res_o and the oscillator, one adc_bridge on osc_clk so
   that ngspice holds the truncation tolerance at 1 as in the whole circuit) was run for 1 µs of
   enable at 27 °C, with a 100 ns maximum step as in the system deck. CPU is one ngspice thread on
   the machine that made every figure of this section.

   ========================================  =======  ========  =========  ==============
   Oscillator                                reltol   flip, ns  points a   CPU s a count
                                                                flip
   ========================================  =======  ========  =========  ==============
   first oscillator, two flips a count       1e-4     6.3       133        1.82
   twelve units, every flip counted          1e-4     14.03     134        0.87
   the same                                  1e-3     14.00     59         0.63
   the same, xtrtol 7                        1e-4     14.01     70         0.65
   the same, xtrtol 2 or 3                   1e-3     9.6/10.3  --         flip wrong
   the same, method trap                     1e-3     12.7      --         flip wrong
   ten mirror units a ramp                   1e-3     16.7      60         0.57
   ten units, larger reset switches          1e-3     17.2      66         0.68
   ten units, no gain and set inverters      1e-3     16.4      44         0.42
   ========================================  =======  ========  =========  ==============

   Inside a flip at reltol 1e-3, about 8 points go to the ramp, 13 to the crossing chain from the
   threshold inverter to the latch, 15 to the ramp reset and the chain's recovery, and the rest to
   the step growing back by at most a factor of two a point. A looser truncation tolerance or the
   trapezoidal rule step over the crossing and shorten the flip by 5 to 30%, so only the relative
   tolerance was loosened, and only in conversions from a stored code.

Where the conversion's time goes on the whole circuit
   The tt 105 °C conversion of the accuracy bench (extracted core, reltol 1e-3, code 189) was run
   again with ``rusage all`` and the run, pulse and osc_clk waveforms written out, on the
   oscillator with eleven mirror units a ramp. It took 109 CPU s with the machine otherwise
   loaded by three single-thread runs: 11 448 accepted and 6 313 rejected timepoints, 62 820
   iterations, and 96 of the 109 s in loading the devices. Of the accepted points, 848 fall
   before run (power-up, settling and the 35 µs before the conversion), 238 in run outside the
   pulse, and 10 361 inside the 3.07 µs pulse, 55 for each of its 189 flips. Inside a flip,
   about 15 points follow the latch edge while the step grows back, 20 go to the ramp's approach
   to the threshold inverter's trip, and about 25 to the edge itself at steps near 30 ps.

   ============================================  ======  =============  ==========================
   The same deck with                             CPU s   timepoints     code
   ============================================  ======  =============  ==========================
   nothing changed                                109     17 766         189
   itl4 10 in place of 50                         117     17 766         189 (no point needed more)
   abstol 1e-10, vntol 1e-5                       113     17 662         189
   chgtol 1e-13                                   48      4 961          263 (wrong)
   the schematic core in place of the extracted   113     17 409         186
   reltol 1e-4 until 30 µs, then 1e-3 on resume   226     35 987         ngspice kept 1e-4
   ============================================  ======  =============  ==========================

   The step is set by the charge truncation test on the femtofarad nodes of the latch and the
   kit cells, so loosening its floor (chgtol) steps over flips. The extracted core costs no more
   than the schematic one, since its wiring capacitors are linear.

Pass arrays in the extracted core
   Magic's flat netlist of the redrawn core holds 142 MOS against 98 before, since every pass
   unit and dummy is its own device. The system deck at tt (one calibration and one conversion,
   reltol 1e-4) was run with ``rusage all``, each pair of runs side by side on this machine.
   With the old drawing it took 16 199 timepoints and 255.3 CPU s, 222.6 s of them loading the
   devices (13.7 ms a point); on the flat netlist of the new one 16 586 points and 292.6 s, 254.5
   s loading (15.3 ms a point, 12% more). The whole-circuit benches therefore take the extraction
   with each array's parallel units merged into one device of the same total width and junction
   areas, and the dummies (drain, gate and source on vdd) left out, written by
   ``nictherm/units.py`` in ``make layout`` and named by the ``extracted`` key. That netlist held
   100 MOS, and beside a second run of the old drawing (16 199 points, 245.9 s, 13.4 ms a point)
   it took 16 620 points and 264.3 s (13.8 ms a point, 3% more). The kit scales a device's
   mismatch by its whole gate area, so a merged array draws the spread of its units' sum.

Timestep too small in conversions at reltol 1e-3
   In the accuracy bench at the slow corner, the 105 °C conversion stopped at 45.8 µs, inside
   the pulse, and the -40 °C conversion at 1.32 V stopped at 0.30 µs, while the supply ramped
   through 0.4 V, both with a timestep too small at reltol 1e-3. With rshunt = 1e12 (1 pA at
   1 V, against nanoamperes of ramp leakage) the first finished with the same code as at reltol
   5e-4 (149) in 89 CPU s, against 113 s at 5e-4. The second stopped at the same time with
   rshunt too. ngspice does not take a changed reltol on resume, so the power-up can't run at
   1e-4 and the pulse at 1e-3 in one run. Conversions now take rshunt with reltol 1e-3, and a
   conversion that still stops on a timestep too small is run again at the configuration's
   own tolerance; the bench prints conversions_retried and counts both runs in its CPU.

Codes at reltol 1e-3 against 1e-4
   The accuracy bench's conversions at -40 and 105 °C of the final design (res_o at 41% rsil,
   extracted core, trim 31) were run again with the configuration's reltol 1e-4 in place of
   1e-3 and rshunt. CPU is one thread with the machine loaded by eight such runs.

   ======  =======  ==============  ==============  ==================
   Corner  Temp.    Code at 1e-3    Code at 1e-4    CPU at 1e-4, s
   ======  =======  ==============  ==============  ==================
   tt      -40 °C   -159            -159            242
   tt      105 °C   184             184             249
   slow    -40 °C   -204            -205            317
   slow    105 °C   148             148             213
   fast    -40 °C   -98             -97             142
   fast    105 °C   235             235             299
   ======  =======  ==============  ==============  ==================

   The slow corner's -40 °C conversions at 1.08 and 1.32 V of an earlier oscillator gave -200 and
   -206 at both tolerances.

Timestep too small in the extracted core's calibration
   The system deck at the typical corner stopped at 63.4 µs, inside the trim search, with a
   timestep too small, when it ran at reltol 1e-3 with the extracted core. The schematic core at
   1e-3 and the extracted core at 1e-4 both finished with the trim found and 0 LSB after it. The
   calibrating runs therefore keep the configuration's 1e-4, and the accuracy bench sets 1e-3 only
   in its cal_skip conversions.

Twenty pass instances
   Splitting each generator's pass device into twenty instances gave it twenty independent
   mismatch draws, but added 57 PSP devices to the whole circuit, about 15% more device
   evaluations a timepoint. The kit scales the mismatch of one ng = 20 device by its whole gate
   area, which the mismatch bench found to give nearly the same spread, so the pass device is one
   instance again.

Looser tolerance and device bypass in conversions
   The tt conversions of the model bench (trim 31) were run again beside each other. At reltol
   2e-3 the 105 °C code stayed at 184 (134 CPU s) but the -40 °C code went from -159 to -172, so
   the tolerance stays at 1e-3. With ``bypass=1`` added, which skips devices whose terminal
   voltages did not move, the codes stayed at 184 and -159 and the 105 °C run took 138 CPU s
   against 155 s beside it without bypass. Conversions now run with bypass. Side by side with
   the tt 105 °C conversion of the design before the whole-circuit rework (commit 315431f,
   schematic core, code 241), the same conversion of this design (extracted core, thick-oxide
   resets, trim 32, code 181) took 144 CPU s against 744 s, 5.2 times less, which meets the
   fifth aimed at.

Cost of the model bench
   The model bench's block benches take about 57 to 61 CPU s a corner (front end about 17 s,
   ladder about 6 s, oscillator about 33 s), and its two transistor conversions 277 s at fast,
   296 s at tt and 534 s at slow (one run of ``signoff sim`` on three corners, 21.4 CPU minutes
   in all). The oscillator deck measures the half period over flips 3 to 9 only, which gave the
   same half period to 0.003% as flips 3 to 17 in 25% less time.

Coarser leakage sweep
   The sweep with the mirror gates lifted converged slowly at every point and took about half of
   a front-end DC run. Leakage is smooth in the ramp voltage, so it is now swept in 10 mV steps
   instead of 2 mV. Three mismatch samples gave the same residuals to six digits, and a sample
   took about 16 CPU s instead of about 17. Those runs, and every mismatch and model run up to the
   fix under Model (Leakage sweeps after the first temperature), swept the leakage at the first
   temperature alone, so their leakage at the other temperatures was that of -40 °C and their
   CPU was lower than a run that sweeps every temperature.

Cost of the whole CI run
   The clean-clone run of ``.ci/run`` on the commit with the model, logic and flow benches took
   21.5 min wall and 109.5 CPU minutes (user and system, /usr/bin/time), against the 100 aimed at,
   and failed on search48 (entry under Benches). The run after that fix and the coarser leakage
   sweep took 22.0 min and 113.3 CPU minutes, and the next, on the final sources, 20.6 min and
   109.1 CPU minutes, with the same figures; the machine's own spread is larger than the cut.
   Its main parts, from the benches' own CPU figures or their logs' times: accuracy 2724 s,
   model 891 s (its block benches 188 s), system 874 s, extracted 505 s, mismatch 349 s and its
   planted fault as much again, osc 212 s, flow 128 s, search48 about 120 s. The three cuts above
   and bypass take about 7 minutes off; the rest is the whole-circuit conversions that the
   accuracy, extracted and model benches each run for themselves.

   With the model bench's 60 °C conversions, the larger res_b, the fault flag and the entries
   below, four clean-clone runs took 108.1, 110.9, 117.3 and 129.2 CPU minutes (20.7, 21.0, 23.3
   and 24.3 min wall). The last two differ in code structure only, and both printed the same
   figures as the first but for the residual's fourth digit. The same conversion deck run alone
   took 124.7, 134.5 and 140.7 CPU s over one hour, so the machine's drift is larger than the cuts
   below, and the budget is not met.

One set of whole-circuit conversions a corner
   The extracted bench (a calibration and four conversions at tt) and the model bench's nine
   transistor conversions repeated the accuracy bench's and took 2730 CPU s of the clean-clone run
   of 7ef67df. They are gone: the accuracy bench refuses a core that is not the extracted one, and
   runs the model's block benches beside its calibration. Both clean-clone runs were made one
   after the other on one machine with nothing else running: 213.4 CPU minutes (38.6 min wall)
   before and 202.4 (48.5 min wall) after. The accuracy bench's own runs took 860 s more than the
   run before for the same decks, the block benches at five temperatures 190 s more than at four,
   and the noise bench adds 230 s, so the cut came out at 5%. Profiled alone with ``rusage all``,
   the tt 105 °C conversion deck took 248 CPU s for 11 108 accepted and 6 029 rejected timepoints,
   the timepoints of the profile above at 2.3 times its CPU, so the machine's speed, not the deck,
   moved. The front-end deck of the accuracy bench (the model's) took 167 CPU s at tt before it
   settled from a 27 °C operating point, 143 s of it in device loads, 134 s in its DC sweeps and
   33 s in its seven free ramps. The wall time grew by ten minutes, because signoff gives a
   command bench one core and the block benches now run in the accuracy bench's line.

Every whole-circuit run at the loose tolerance first
   The accuracy, extracted, model and search48 benches now run every deck first at reltol 1e-3
   with rshunt and bypass, calibrations included, and run it again at the configuration's 1e-4
   when the loose run fails in any way: a timestep too small, a non-zero exit or a log short of
   its figures. In the clean-clone runs the 27 °C calibration of the accuracy bench took 66 CPU s
   against 109 s at tt and 111 s against 173 s at fast, with the same trim (32) and offsets (0 and
   0 LSB). At the slow corner the loose calibration stopped at 107 µs, inside the search, with no
   timestep message, without ready and with a non-zero exit, so it is run again at 1e-4 and costs
   188 and 210 s in two runs against 148 s.

Supply ramp and the slow corner's timestep stop
   At the slow corner the conversion at -40 °C and 1.32 V stops at 0.30 µs at reltol 1e-3, while
   the supply crosses 0.4 V, and its rerun at 1e-4 took 283 of the accuracy bench's 890 CPU s
   there. A 2 µs supply ramp cleared the stop (157 CPU s at 1e-3, with the same code, -204), but
   made every conversion dearer: the tt 105 °C conversion took 138.7 CPU s with it against
   124.7 s with the 1 µs ramp, run side by side, and a clean-clone run with it took 110.9 CPU
   minutes. The ramp stays at 1 µs.

Leakage sweep in four steps
   The 10 mV leakage sweep still took 3.2 of a mismatch run's 7.6 s of analysis. Four steps over
   the sweep took the mismatch bench from 379 to 302 CPU s over its 20 samples and moved the
   residuals by at most 0.0003 °C.

Shorter oscillator bench
   The oscillator bench's idle stretch was cut from 2 µs to 1 µs and its long window from 600 to
   400 ns, with the period taken over rising edges 3 to 8. At the slow corner the figures moved
   by at most 0.07 points of share (5.63 to 5.56% delay share) and the run took 99 s instead of
   116 s, both under load.

Controller and co-simulation
----------------------------

Bench clock edges
   With the 10 MHz bench clock as an analog source through a kit buffer, every cycle cost about
   96 timepoints, 37 000 in an idle power-up alone, and a calibration would have overrun its
   CPU budget. The clock reaches only the controller, so it is now an XSPICE digital clock.

Time reversal in the Icarus co-simulation
   When ngspice rejected a timepoint after the Icarus model had advanced to it, the shim printed
   an error line, which voids a sign-off run. The controller now runs as a Verilator model built
   by vlnggen, which evaluates on input events and keeps no time of its own.

vlnggen reads at most 32 bits a port
   The shim tests output bits with a 32-bit shift, so the upper bits of a 38-bit output vector
   came out wrong (fine read 4 instead of 40). The wrapper now has one 10-bit control vector and
   one 28-bit result vector.

Icarus and ngspice control language
   Icarus 13 miscounts ``$countones`` of an expression, so the testbench counts a variable.
   In ngspice's control language ``>`` redirects output, so comparisons use ``gt`` and ``ge``,
   and a ``meas ... when`` level must be a number, so the decks substitute it with ``$&``.

Conversion that never ends
   A conversion whose done did not arrive within 400 bench-clock cycles latched its count like any
   other, so a ramp that never crossed gave a code that nothing marked. The controller now raises
   fault when the time-out ends a conversion, latches nothing from it, and ends the sequence after
   the rest with ready high and en_gen, cal and run low. A calibration stops its search there and
   leaves fine at 32, and a final conversion keeps its earlier code. The logic bench makes a ramp
   never cross with a leakage set from the bench, in every phase of a calibration and in a
   conversion from a stored trim. Its first expected offsets were computed after the leakage was
   set, so they predicted a ramp that never crosses, and they are now computed before it.

Demo on a fresh clone
   ``make demo`` ran the system bench alone and failed on a fresh clone, because the bench needs
   the drawn core (build/layout/core.gds). The target now draws the core and builds the
   co-simulation model first, and nictherm/demo.py prints the trim, the offsets, the code and its
   temperature by the typical fit. In a copy of the tracked files with no build folder it took
   105.6 CPU s.

Fault that the system bench could not report
   The system deck measured done at its last rise, and the script required run, done and ready in
   order before it read the fault flag. In a conversion ended by the time-out, done's last rise
   belongs to the calibration, or done never rises, so the bench stopped on the order check and
   conversion_fault could never read 1. The deck now measures done at its first rise after the
   converting run's rise, and only when done rose, because a failed measure would void the run.
   The script reads the fault flag first and, when it is set, gives only fault, power and the time
   of ready, so every row on the trim, the offsets, the code or the conversion finds its figure
   missing, and the accuracy and search48 benches stop on such a run. The tests read a real
   timed-out run, a cal_skip conversion at tt on a bench-only copy of the core whose ramp A leaks
   to ground through 100 kΩ (``make timeout-case``, 37 CPU minutes, as the oscillator runs through
   the whole time-out). Its configuration, benches/timeout.toml, stays outside signoff/ and gives
   that run 90 minutes, since a first try stopped at the default 30.

Time-out against the clock
   The 400-cycle time-out was a fixed constant, sized for the 10 MHz bench clock. Done must reach
   the sequencer within TimeoutCycles - 2 cycles of run, and the slowest conversion takes
   11.74 µs from run to done (slow corner, 1.32 V, -40 °C, two cal_skip runs of the extracted
   core outside the benches), so 400 cycles hold only up to 33.9 MHz. The time-out is now a
   parameter of the controller with a default of 400. The logic bench sets the model to that
   conversion and runs it half a cycle inside the limit, where it ends on done, and half a cycle
   outside, where the time-out ends it and raises fault. The 200-cycle power-up is the tighter
   limit: it must cover 14.8 µs of start-up to 0.02% at the slow corner, which holds up to
   13.5 MHz. No transistor bench has run above 10 MHz.

Benches
-------

No operating point at the slow corner below 0 °C
   The whole circuit's operating point did not converge at the slow corner at -40 and 0 °C, and
   ngspice's transient fallback stopped with a timestep too small. The system deck now starts
   from zero with a 1 µs supply ramp and releases reset at 2 µs, which is also the start-up the
   product sees.

Timestep too small in the slow calibration
   With the XSPICE truncation tolerance raised to 3 (20% less CPU on a 105 °C conversion, one
   count of difference), the slow corner's calibration stopped at 106 µs with a timestep too
   small. The tolerance is back at ngspice's own value and itl4 is 50, which let the same run
   finish.

Tie cells in the oscillator bench
   The kit's tie cells, and before them 1 kΩ ties, stopped the oscillator bench at the slow and
   fast corners with a timestep too small at their inner nodes. The bench's static inputs now
   sit on the rails.

Command bench netlist
   signoff's netlist for a command bench holds only the bench's own cell, so the accuracy bench
   first found no ladder. It now includes every listed block's schematic after that netlist,
   and the netlist's core comes first and wins.

Supply codes at the low-supply corner
   At the slow corner the corner's own supply is 1.08 V, so the accuracy bench put every check
   temperature into the 1.08 V set and then refused the sets as unequal. Only the fit
   temperatures go into the supply sets now, and a test covers the slow corner's case.

Search with an offset just below code 48
   The search48 bench runs one calibration at tt on a copy of the top level, made in the bench's
   own deck, in which generator B's low tap is 10.0 mV below vlb (16.7 units of 0.598 mV, from the
   ladder's code 0 and 63 levels). The search found 48 with 7 LSB before and 0 LSB after, in 98
   CPU s. The product's netlist is not changed.
   Once the pair's B half was made half a unit short, the same 10 mV put the balance on the pair
   near 48.6, and the search rightly found 49, outside the bench's rows. The bench's purpose is a
   balance on the pair just below 48, where the trial at 48 is the closest call, so the offset is
   now 9.2 mV (15.4 units from the balance near 32.4 on the pair), and the search finds 47 with 0
   LSB after.

Noise
-----

Figures in this section come from the noise bench on the extracted core, with every other block
on its schematic, at each corner.

Code noise estimate
   ngspice has no periodic noise analysis, so the noise bench estimates the code's noise from
   .noise at -40, 27 and 105 °C at fine code 32 and oscillator trim code 8. Each core ramp is held
   by a probe at half its threshold. The probe's current, read through a 1 Ω transresistance,
   carries the noise of the mirror, the pass device, the amplifiers, the ladder, the switches and
   the sensing resistor. Its density is integrated as a charge over the channel's ramp time T with
   the weight T² sinc²(fT) and divided by the ramp current. Each threshold inverter is held at its
   switching point, where its output noise over its own bandwidth, referred to the input by its
   low-frequency gain, is turned into time by the ramp's slope. The reset switch leaves kT/C on
   each ramp, which is added by hand because it does not come from .noise. The oscillator's ramp A
   is held in the same way on generator O. Each flip integrates its ramp current over a half
   period and adds its comparator and kT/C. The flips of a count are taken as independent, since
   every ramp starts from its reset, so they add as √N, and noise below 1/(N T_flip), which every
   flip sees alike, adds as N. The two channels are taken as independent, which overstates the
   ladder's common noise on vh. Flicker noise is integrated from 1 Hz, because slower noise
   wanders like the die temperature over a second of readings. The worst code noise is 0.219,
   0.237 and 0.207 LSB rms at tt, slow and fast, every one at 105 °C. The mirror and the generator
   lead the channel terms, and the inverters' share is mostly flicker. Kit resistors on the bench
   read 1.000 of 4kT/R, and a resistor without noise fails the bench.

Operating point of every noise analysis
   Every .noise analysis works out its own operating point, and from zero the generators needed
   gmin stepping each time, about 3 s an analysis and 360 CPU s for a first version of the bench.
   A settling run at 27 °C now writes its node voltages, which the main run takes as nodesets,
   and each analysis then converges in 5 to 20 iterations. Nodesets from the corner's own
   temperature failed at the far end of the range (80 CPU s at fast), and a settling run with
   source stepping alone failed at the slow corner.

Oscillator latch in the noise bench
   With both oscillator ramps held below the threshold the latch can settle either way, and at
   -40 and 27 °C it held ramp A in reset, with 0.6 mA through the probe. A nodeset on the two latch
   nodes was lost in gmin stepping. The settling run now sweeps ramp B down from above the
   threshold, which sets the latch, and the bench fails when ramp A's reset is not released.

Save list and .noise
   With a save list in force, .noise ran nothing ("no data saved for Noise analysis"). The deck
   sets its save list just before its transient and deletes it after.

Mismatch
--------

Figures in this section come from the mismatch bench at the typical corner on the schematic,
20 samples of seeds 1 to 20, unless stated otherwise.

Amplifier offset beyond the trim span
   The channel offset before trim came out at 5.9 °C at 1σ (32 units of the fine trim), against
   1.4 °C in the plan, and five samples fell outside the span of 64 codes by up to 41 units. The
   amplifiers make nearly all of it (5.7 °C at 1σ). Over the 40 generators the forced voltage
   moved by 15 mV at 1σ at the bottom tap (ota_p, 47 mV at worst) and 5.2 mV at the top tap
   (ota_n), against 1.5 mV an amplifier. ota_p's NMOS loads (2 µm by 1 µm) run at a gm/ID of
   21 against 5.7 in its PMOS input pair, so the loads' threshold mismatch (3.9 mV for the pair)
   reaches the input 3.6 times larger. In ota_n the degeneration brings the input pair to an
   effective 5.4 µS against 25 µS in its PMOS loads, a factor of 4.5. The amplifiers were
   resized (see Amplifier sizing for offset). ota_p's pair is 8 µm by 8 µm at a gm/ID near 10 and
   its loads 3 µm by 10 µm near 11, so a load's threshold mismatch reaches the input at about 1.1
   times its size. ota_n keeps its degeneration, which sets the high loop's crossover, with a pair
   of 3 µm by 20 µm and loads of 12 µm by 10 µm near a gm/ID of 12, which brings their factor
   to about 2 on a fifth of the threshold mismatch. The taps now move by 1.11 mV (ota_n) and
   1.26 mV (ota_p) at 1σ over the 40 generators, and the channel offset before trim is 1.50
   °C (8.3 units) at 1σ. On the extracted core and the final amplifiers, the widest sample
   (seed 17) uses 23.6 units and leaves 8.4 units of the span.

Amplifier offset drift
   The same offsets scale with gm ratios that move with temperature, so the 27 °C trim does not
   hold them. Within the trim span the amplifiers alone left 0.78 °C at -40 °C and 0.48 °C at
   105 °C at 1σ (1.8 °C at worst), against 0.04 °C in the plan, and the residual reached 1.3 °C
   in a sample that trimmed normally. With the resized amplifiers the drift after trim is
   0.065 °C at -40 °C and 0.070 °C at 105 °C at 1σ. On the extracted core and the final
   amplifiers, the worst residual is 0.709 °C (seed 20), and four samples of 20 stand above
   the specification's 0.5 °C, the largest share of them from ramp leakage at 105 °C (see Ramp
   leakage at 105 °C).

Ramp leakage at 105 °C
   The ramp reset switch (NMOS, 1 µm by 0.5 µm) leaked 4.5 nA at 105 °C with the ramp near its
   threshold, 1.1% of channel A's 0.40 µA ramp current, and 17 nA at the fast corner, against
   under 0.1% planned there. The two switches leaked unequally, so the count moved by 0.27 °C at
   1σ at 105 °C after the trim (0.49 °C at worst), more than the mirrors' own drift (0.09 °C at
   -40 °C). Nearly all of it was the switch's subthreshold current: the mirror's drain junction
   and the inverter gates put 0.2 nA and 0.05 nA into the ramp at the fast corner, and the
   capacitors none. A thin-oxide NMOS leaks more per square as it grows longer (1 µm wide at the
   fast corner: 2.2 nA at 0.13 µm, 17 nA at 0.5 µm, 6.5 nA at 5 µm), and a stack gains only about
   three times, so no thin-oxide switch that holds the ramp within 1 mV of vss through the rest
   leaks under about 0.5 nA. The switch is now a thick-oxide NMOS of 4 µm by 0.45 µm, which leaks
   0.076 nA at the fast corner (0.015%) and 0.017 nA at tt, and the channels differ by 0.013 nA
   at 1σ at the fast corner, against 3.7 nA before. What is left on the node is 0.15 to 0.17 nA
   flowing into it at the fast corner (0.03%), mostly from the mirror's drain junction. After the
   ten-cycle rest at the slow corner the ramp stands 0.67 mV above vss (0.75 mV before), the
   mirror current across the switch. Before the change the model-fed mismatch bench gave a worst
   residual of 0.77 °C over 20 samples, five over 0.5 °C, with the leakage drift at 105 °C up to
   -0.61 °C in one sample.

Search rounding on the calibration pair
   The search keeps a bit while channel B is early, so it ends at the largest code at which B is
   early and leaves up to a whole trim unit (0.1%) where the budget takes half. Half B of the
   rppd pair is now 0.05% below half A, half a unit, so B runs half a unit early in calibration
   only and the code found is the one nearest balance. The model's 260 Ω/sq on 5.206 µm gives
   49.9 Ω/µm, so 30 Ω of the half's 59 965 Ω is one segment 0.6 µm short (149.4 µm, its own
   PCell variant in the same place of the ABBA order). The halves' ratio through the core's
   Kelvin ports is -0.0499% at -40, 27 and 105 °C, since the heads, with their own coefficient,
   are the same in both halves.

Ramp crossings timed in a transient
   The first bench timed each ramp to its inverter in a transient. On a 75 mV/µs ramp the
   inverter output takes about 0.5 µs to fall, and the crossing, interpolated between time steps
   of about 0.3 µs, moved by up to 0.8 °C between runs at reltol 1e-3 and 1e-4. The bench now
   works in DC. A probe source holds both ramp nodes and is swept across the thresholds at -40,
   27 and 105 °C, the inverter thresholds come from the static transfer, the probe current is
   the ramp current, and a second sweep with the mirror gates lifted gives the ramp leakage. A
   sample then takes about 8.5 CPU seconds instead of about 40.

Simulator notes inside echoed figures
   ngspice writes its notes to stderr, and with both streams in one file a gmin-stepping note
   landed inside an echoed ``raw_`` line, so a figure was lost. The mismatch bench keeps the two
   streams in separate files.

Mismatch bench on the extracted core
   Once the core's layout was in the models configuration, every sample of the mismatch bench
   stopped: the extracted netlist brings only the kit cells that the core holds, so the bench's
   own kit buffers were unknown, and the ramp capacitors, which the bench read by their schematic
   names, are renumbered by the extraction. The bench now includes the kit's standard cells after
   signoff's netlist, and takes the names of the capacitor units on each ramp from the core in
   that netlist, schematic or extracted.

Mismatch sweep temperatures
   The front-end deck swept temperature with ``temp -40 105 72.5``, which runs at -40, 32.5 and
   105 °C, while the bench labelled the middle block 27 °C. Every 27 °C term and the calibration
   weight were taken 5.5 °C too hot. The deck now runs one sweep a temperature at exactly -40, 27
   and 105 °C. The model bench found it: its first 27 °C code was 13 against the transistors' 0,
   from R_A and R_B 3% apart at 32.5 °C.

Residual from the model
   Each sample's DC benches now feed the model with the sample's and the nominal circuit's values,
   the controller's own search runs on the model, and the residual is the sample's log ramp
   ratio A over B against the nominal's after each one's own trim, through the nominal slope. A
   first version compared pulses and gave 0.45 and 1.97 °C on two samples whose term sum was
   0.09 and 0.38 °C. Two effects were in it that are not channel mismatch. The sensing resistors'
   own spread (rhigh in res_b is 169 µm², 0.76% off in one sample) moves the reading in both
   modes alike and the pair calibration cannot see it; the sample keeps the nominal res_a and
   res_b. An error common to both ramps scales the pulse, which the two-point fit takes out; the
   log ratio leaves it out. The oscillator carries no channel mismatch and only scales the
   counts, so the bench gives the model the typical corner's oscillator values instead of an
   oscillator run a sample (about 17 CPU s each).

Sensing resistors left out of the residual
   The residual above gave res_a and res_b their nominal values in the sample, so their own spread
   was in no figure, while the pair calibration never sees them. With 169 µm² of rhigh, res_b was
   off its nominal by -0.38 to +0.77% over the 20 seeds of a CI run (σ 0.32%), about 1.4 °C at
   the worst sample. The sample now keeps its own resistors in the model, the term figures have a
   resistors term (the log of the sample's forced voltage over current against the nominal's, at
   each temperature, with no share in the calibration), and res_b is one rhigh device of 20 µm by
   878.8 µm (17 576 µm², 60.0 kΩ at 27 °C). Over the 20 seeds of one ``signoff sim`` of the
   mismatch bench at tt, res_b now sits -0.073 to +0.038% off the nominal (σ 0.030%) and res_a
   -0.031 to +0.032%, and the resistors term at -40 °C spans -0.09 to +0.16 °C.

Nominal at the mean of the kit's resistor draws
   The kit draws each resistor's mismatch factors as gauss(1, 1, ·), so samples centre on +1σ of
   each resistor's own spread, while its plain resistor section switches mismatch off. Against a
   nominal on the plain sections, res_b in 16 of 20 seeds sat high, +0.27% on average. The nominal
   run now keeps the resistor mismatch section and holds every kit resistor of the netlist at
   mm_ok=0, which gives exactly +1σ, and takes the plain MOS, capacitor and bipolar sections,
   whose draws centre on their nominal. res_b's mean offset over the 20 seeds is now -0.006%.

Weight of a ratio error
   The model residual turned the log ramp ratio into degrees through the log ratio's own slope,
   while the sensor counts the pulse t_A - t_B. At -40 °C, where t_B is the longer ramp, an error
   on B read about 14% low, and at 105 °C one on A about 20% low, against the term figures, which
   weigh B's nominal ramp time over the pulse's slope. Both now use that weight, from the bench's
   ramp times in the term figures and from the nominal model's ramp times in the residual.

Rounding of the nominal's own trim
   The nominal's search leaves a ratio at 27 °C, which was taken off its curve in full. With the
   nominal's resistors at the draws' mean that ratio was -0.099%, partly a systematic offset
   between the pair and the sensing resistors, and it entered every sample: one seed read
   -0.26 °C at 27 °C where its terms gave -0.08 °C. Only the rounding of the nominal's trim is
   now taken off: the log ratio that the offset-after conversion leaves on the pair, less the
   pair's designed half-unit skew, -0.049% for the nominal at tt.

Model
-----

Ramp time from DC alone
   The model's first ramp times came from the DC sweep alone (the drawn MIM capacitance, the
   mirror current integrated over the ramp and the inverter's DC threshold) and fell 2 to 3% short
   of the whole circuit's: at tt the model gave -156 and 179 at -40 and 105 °C against the
   transistors' -159 and 184. The ramp node also carries wiring, junction and the inverter's input
   capacitance. The front-end deck now releases the ramps once at each temperature and times them
   to the inverter's crossing, and the model's capacitance is the drawn one scaled by that time
   over the DC integral's. The model bench then gave 0 LSB against the transistors at tt, slow and
   fast (one ``signoff sim`` of the model bench, schematic blocks and extracted core).

One capacitance a channel, fitted at 27 °C
   The model's ramp capacitance was fitted at every bench temperature from the free ramp there,
   so its codes at -40 and 105 °C replayed the transistors' ramps. The front-end deck now times the
   free ramps at 27 °C only, and each channel's capacitance from that run serves every
   temperature, so the model's codes elsewhere are predictions. The model bench (one ``signoff
   sim`` of the model bench, extracted core, schematic blocks) then gave -159, 79 and 185 against
   the transistors' -157, 78 and 183 at -40, 60 and 105 °C at tt, -203, 39 and 149 against -202, 38
   and 148 at slow, and -97, 133 and 231 against -96, 132 and 230 at fast: within 2 LSB
   everywhere, and every model code 1 or 2 LSB larger in magnitude. Free ramps timed at -40, 27,
   60 and 105 °C at tt outside the bench show why: the capacitance that a free ramp implies falls
   as the ramp lengthens, by 0.17% on A's 9.36 µs ramp at 105 °C and 0.20% on B's 8.44 µs ramp at
   -40 °C, and rises by 0.13 and 0.15% on the 5.78 and 6.30 µs ramps, which reads as a part of
   each ramp that does not grow with the charge integral. The two entries below give its cause
   and the fix.

Delay folded into the capacitance
   The capacitance fitted from a free ramp's time from run's edge to the inverter's output held
   everything that does not scale with the charge: the reset switch's release and the
   inverter's own delay of 16 to 21 ns, at 1.1 to 1.7 mV of overdrive. Folded into C, that part
   scaled with each channel's charge integral, longer at one end of the range and shorter at the
   other. The front-end deck now writes each free ramp's waveforms, and the model takes the
   capacitance from the ramp node's own crossings of a tenth of the threshold and of the
   threshold, over the DC integral of dV / I between the two levels. What is left of run's edge
   to the inverter's output is a delay of its own, d_0 + d_1 / i, where i is the charging
   current. Its two values come from free ramps at 27 °C with the channel currents scaled on the
   bench, by a parallel 240 kΩ (about 1.25 times the current) or a series 15 kΩ (about 0.8
   times) on each sensing resistor.

Coupling between the ramps
   The capacitance read from the node's crossings still moved with temperature, at tt from
   6.595 pF at -40 °C to 6.580 pF at 105 °C on channel A and from 6.574 to 6.597 pF on B, so it
   looked like a capacitance that rises with the charging current (one front-end run of the
   extracted core, outside the bench). With both channels' currents scaled together at 27 °C it
   did not move at all (6.5893 pF at 400, 500 and 625 nA on A). With one channel scaled alone it
   did: A at 1.25 times the current read 6.5941 pF and B beside it, unchanged, 6.5809 pF. A ramp
   node that rises faster than the other carries more capacitance and the slower one less, which
   is a capacitance between the two nodes. The extracted core holds 24.4 fF between ramp_a and
   ramp_b, where B's top-metal bus runs into A's gaps in the ramp array (Unequal ramp wiring,
   under Layout). The model now carries C = C_0 + C_c (1 - i_o / i), with i_o the other
   channel's current, and the front-end deck's scaled ramps at 27 °C run A high with B low and
   then the reverse. The fit gave C_c = 24.2 and 24.0 fF at tt (24.0 to 24.2 fF at every
   corner in the CI run), the extracted
   figure, and the same bench on the schematic core, which has no wiring between the ramps, gave
   0.03 fF. The mirror's gate-drain capacitance, the first suspect, does not enter: the scaled
   runs move each mirror's own current and leave C unchanged. The coupling is a deterministic
   part of the transfer curve, which the two-point fit and the bow see as they see the rest. A
   redrawn ramp array can shield the two buses from each other.

Free ramps against the ramp equation
   On the same front-end run at tt, the equation fitted at 27 °C predicted the free ramps at the
   other check temperatures within 2.2 ns on a channel and 1.2 ns on the pulse, against +14 to
   -23 ns on the pulse with one capacitance from the whole free ramp. The accuracy bench prints
   these differences (free_ramp, ramp_error and pulse_error figures) at every check temperature
   as a diagnostic; nothing is fitted to them.

Leakage sweeps after the first temperature
   The front-end deck defined the leakage sweep's step with ``let`` after the threshold sweeps,
   so the vector lived in the plot of the last sweep and was gone once the first leakage sweep
   made a new plot. The sweeps at the second and later temperatures stopped with "no such
   variable", and ``wrdata`` wrote the first temperature's leakage again under their names, so
   every temperature read the leakage of -40 °C (0.17 nA at 0 V at tt, where 105 °C gives
   0.60 nA). Every vector that a later analysis reads is now made before the first analysis, in
   the constant plot. The mismatch bench's leakage term stays under 0.001 °C with the true
   figures.

Calibration pair at both ends of the range
   The mismatch bench prints the residual for a power-up calibration at -40 and at 105 °C too,
   so the deck puts the channels on the calibration pair at those temperatures. A plain
   operating point there did not converge at -40 °C: gmin and source stepping failed, and the
   transient operating point stopped on a timestep too small at the cal driver, with a singular
   matrix at a node of the extracted core. A sweep of temperature from 27 °C converged but took
   88 of a sample run's 115 CPU s, since each of its points fell back to the transient operating
   point. The nodes of the sensing resistors float while the channels are on the pair, and with
   rshunt = 1e12 (1 pA at 1 V, under 0.5% of the ramp leakage) the three operating points
   converge at once, and the run takes 25 CPU s.

Ramp leakage with the pass arrays in the core
   The front-end deck measures each ramp node's leakage with the mirror gate lifted 0.6 V above
   vdd by a bench source in the gate line. Once the pass units moved into the core, pass and
   mirror shared that gate, so the enabled loop pulled it straight back down: the "leakage"
   came out as the whole mirror current (-0.50 µA against -8 pA), the model's mirror ratio as
   0.00036, and its calibration found code 8 where the transistors find 31 or 32 (model bench at
   tt on the schematic). Disabling the generators for the leakage sweeps gave the model its
   leakage (-15 pA), mirror ratio (0.0504) and code 32 back, but every sweep point then started
   far from the nodesets, needed gmin and source stepping, and a mismatch sample took 84 CPU s
   against about 45. The deck now puts its core instance on a copy of the netlist's core whose two
   ramp mirrors take their gates from ports of their own (``with_mirror_gates`` in
   nictherm/frontend.py), and lifts those alone, with the generators running.

Calibration pair on the redrawn core
   With the channels on the pair, the sensing resistors' nodes float (rshunt = 1e12 holds them).
   On the redrawn core with the pass arrays, the operating point on the pair at -40 °C found no
   solution from the nodesets in any mismatch sample at tt (gmin and source stepping failed),
   and at the slow corner every pair operating point of the accuracy bench's front end either
   failed or converged to a wrong point: the halves 0.26 mV apart and 8.04 µA, where the pair's
   0.05% short b8 allows 0.3 µV and the right point is 8.13 µA. A temperature sweep from 27 °C
   reached -40 °C at tt but not at slow, and more gmin and source steps did not help. The deck
   now ties each sensing resistor's low end to ground through 1 MΩ while the channels are on the
   pair (1e15 Ω otherwise), and the three operating points converge at once at slow (14 CPU s
   for the whole deck up to the pair, against 87 s).

Free ramp at 105 °C at the slow corner
   In a clean-clone run with both blocks drawn, the accuracy bench's front-end deck at the slow
   corner stopped its 105 °C free-ramp transient on a timestep too small at 9.0 µs of 15 µs, as
   ramp B crossed the threshold (ngspice named node cal_d), and the bench refused the front end,
   so the slow corner's accuracy rows were not measured. More Newton iterations a point (itl4 200)
   stopped at the same time. With the free ramps' step held to 10 ns the deck ran through (69.5 CPU
   s for the whole deck at slow, against 41.5 s for the run that stopped), and the free ramps now
   take that limit at every corner.

Cost of the front-end deck at five temperatures
   With the five check temperatures, true leakage sweeps and the pair at three temperatures, a
   mismatch sample took 43 CPU s (two samples of ``signoff sim`` at tt), against about 16 s
   before, when three of the four leakage sweeps stopped at once. Timed part by part on one sample
   deck, every sweep, leakage sweep and pair operating point started from nothing and needed
   about 800 Newton iterations of gmin stepping, about 1.1 CPU s each, against about 12 for a
   point of a sweep. The deck now first runs a settling operating point at 27 °C and writes its
   node voltages, which the main run takes as nodesets, as the noise bench does. A sample then
   took 18 CPU s, with every residual the same to four digits, and the leakage sweep steps once
   over the mismatch sweep's span (four times over the model's whole ramp). The model's sweep over
   the whole ramp takes 4 mV steps, which move the threshold by 0.02 mV against 2 mV steps, the
   same in both channels.

Layout
------

The core is drawn by ``scripts/core_layout.py`` (``make layout``) and measures 490.8 µm by
232.1 µm (113 914 µm²). The ramp array and the calibration pair sit above a channel of metal3
tracks, one a net, the switches, inverters and kit cells sit in one row below it, and the two
pass arrays in two rows under that. Figures below come from ``signoff run signoff/core.toml`` on
the extracted netlist.

Track of the calibration pair inside the sense loop
   In the first drawing force and sense of each pair half met at the switches, so each half's
   track to its strips sat inside the generator's sense loop: about 509 µm for half A against
   394 µm for half B, with four metal2 crossovers against three, about 40 to 80 Ω, more than the
   30 Ω half-unit skew designed into b8. Extraction with capacitance only cannot show it. Force
   and sense now leave each strip head on their own risers and tracks, the pair is interleaved
   ABBA BAAB ABBA BAAB so that both halves' series links have one shape, and one routine draws
   both. Each half's links carry 20.0 µm of metal1, 86.8 µm of metal2 and 14 vias, where ABBA
   four times would give 93.0 against 80.6 µm of metal2; tests/test_core_layout.py holds the
   two halves equal. The 0.6 µm shorter b8 strip is raised, so its extra length sits on a riser
   outside the loop. The sensing resistors' force and sense reach the core on separate ports too.

Mirror units apart from their pass devices
   The ramp mirror units were drawn alone in the device row, with no dummies, hundreds of µm
   from the generators' pass devices that they copy. Each channel's twenty pass units and its
   mirror unit now form one row with the mirror in the middle and a dummy at each end, so every
   active unit has the same neighbours on both sides, and vdd enters the source rail (metal1 and
   metal2, 2.1 µm wide) at the mirror unit only. By hand the rail drop averages 9 to 17 µV over
   the pass units, 0.01 to 0.017% of mirror error; extraction with capacitance only does not
   show it. LVS merges the twenty drawn units into the schematic's one ng=20 device (nineteen
   drawn units failed with W = 152 against 160 µm). Each pass gate now carries about 426 fF of
   wiring, and at tt on the extracted core the loops keep 56.6° and 65.7° at worst and the
   current settles to 0.02% in 12.2 µs (loop and start-up benches, ``signoff sim`` at tt).

Buried layer of the well ties
   KLayout's deck reported NBL.a at the ntap1 ties of the mirror and threshold PMOS, where the
   PCell's nBuLay (32/0) was narrower than 1 µm after merging. The ties are plain n+ taps in the
   well, so the script drops that layer from the tap cell.

Metal3 area in via stacks
   The metal3 pads in the middle of the metal2-to-metal4 risers were 0.29 µm square, under the
   0.144 µm² of M3.d. Pads inside a stack are now 0.4 µm square.

Latch-up distance of the mirror
   The 20 µm mirror PMOS had its far end more than 20 µm from its only well tie (LU.a). Devices
   longer than 10 µm now get a second tie on the drain side.

Series links of the calibration pair
   The first drawing linked channel B's segments at the wrong ends, so LVS found six rppd
   pieces after merging instead of two. Links now alternate ends by their place in the chain, the
   same way for both halves, with metal1 between neighbours and metal2 over the other half.

Unequal ramp wiring
   Channel A's ramp reaches the outer gaps of the array and a longer metal3 track, and carried
   148 fF of wiring against 103 fF on ramp_b. That is a channel offset of about 0.55% of the ramp
   time, which the trim would have to absorb. B's top-metal bus now runs on to the far corners of
   the array and into the free ends of A's gaps, and the two ramp tracks have one length. The
   ramps now carry 163 fF and 160 fF, and the offset is 0.035 to 0.046% at the three corners.

Start-up read on the force line
   With the pass units in the core, the start-up bench first read each generator's current in
   its low force line, and the slow corner at 105 °C took 15.04 µs to settle to 0.02% after
   power-up (clean-clone run), over the 15 µs row. The ramp's current is the mirror's, whose
   drain the reset holds at 0 V, and the bench now reads the mirrors' own drain currents
   (xmirror_a and xmirror_b in the core, xmirror_a in the oscillator, under their schematic names
   in the merged extraction): 14.80 µs there, as before the move (``signoff sim`` at slow).

Crossing kick on the sense lines
   In the clean-clone run the system bench at tt read a ramp current change of 0.031% over the
   converting ramp, against 0.0005% before the redrawing, over the 0.02% row. The same deck with
   the sensing resistors' voltages written out showed them flat within 0.002% from run's edge
   until about 25 ns before done, when both ramp nodes reach the threshold at 27 °C and the
   inverters, sharpening chains and done switch: the sense lines of both channels then step by
   about 0.18 mV for about 0.1 µs. The bench sampled the end of the ramp at done itself, inside
   that step. It now samples 100 ns before done, where the ramp is still charging; the step
   comes after the ramp nodes have crossed and moves no ramp time.

Build of the planted layout fault
   Once ``make layout`` also extracted the blocks for the merged netlists, the planted fault
   swapped_ramp_unit no longer built: the extraction's own match refused the swapped unit, so the
   fault's build failed before LVS could catch it, which counts as no catch. Drawing now has its
   own target, ``make draw``, which the fault builds.

Edge-order flip-flop jumped state
   With ngspice's own truncation tolerance of 7, the extracted core's flip-flop jumped to the
   other state in a single 1.2 ns step while channel B's sharpening inverter switched, and the
   sign came out wrong at the typical corner. A 1 ns step limit kept the state at about eight
   times the CPU. The core bench runs with trtol=3, which keeps it for about 20% more CPU. The
   whole-circuit decks with the co-simulated controller carry XSPICE devices, so ngspice holds
   their tolerance at 1.
