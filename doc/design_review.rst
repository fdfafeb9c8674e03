Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working from the
specification and the plan alone. Each fault below was shown with a failing case. A second reading
of the plan added R1 to R3. F1 to F8 are repairs made while closing the corners and mismatch, and
O1 to O11 come from two readings of the changed oscillator, res_o and amplifiers by reviewers who
had no part in them. M1 to M6 were found by the model, its benches and the controller's bench.
G1 to G11 come from a review of the built circuit, its drawing script, the model and the bench
code, and H1 to H3 from a reading of the changed plan by a reviewer who had no part in it. G11
is not built yet and stands in signoff/pending. J1 to J7 come from
a review of the residual and the model, and K1 and K2 were found while fixing J1 and J3. L1
came from a reading of the results tables.
The last column names the test or run that covers the fix, or says that it is still to come.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Shorting switches in the fine-trim sub-ladder carry the ladder current, so the step from
       code 31 to 32 is 1.5 to 2 units and the search, which rounds down, leaves up to a whole step.
     - high
     - Each segment has a series and a bypass switch with exactly one closed, so six switch
       resistances stand on each side of vlb at every code. The half-unit segment below vlb did
       not make the search round to nearest (M3), which the calibration pair now does.
     - ``ladder`` bench (rows ladder_step_max, ladder_step_min, ladder_monotonic) at every corner;
       the calibration row; the ``logic`` and ``mismatch`` benches.
   * - DR2
     - Converting at -40 °C from the code found at 27 °C needs a new ngspice run, and without a
       trim input the controller would calibrate again and trim out the drift being measured.
     - high
     - The controller has trim_in[5:0] and cal_skip. With cal_skip at start, fine is loaded from
       trim_in and the sequence goes from power-up to convert.
     - ``accuracy`` and ``model`` benches (every conversion is a cal_skip run); the ``logic``
       bench's cal_skip cases; tests/ctrl_tb.sv.
   * - DR3
     - The residual budget counted the rppd pair at 1σ, ignored the mirror's threshold mismatch
       drifting with gm/ID, and ignored the 1.16 weight of channel B at -40 °C.
     - high
     - rppd halves of at least 6000 µm², ramp mirror units of 160 µm² (w 8 µm, l 20 µm), budget
       redone at -40 °C for the worst of 20 samples.
     - ``mismatch`` bench (residual_mismatch row), 20 samples in CI and 200 in
       doc/model_records.rst.
   * - DR4
     - A conversion at the fast corner and 105 °C takes 100 to 600 s of CPU, and repeating the
       calibration in every bench overruns CI.
     - high
     - One whole-circuit calibration at 27 °C per corner in the accuracy bench and one in the
       system bench; every other conversion is a cal_skip run; at most four ngspice processes
       a bench.
     - CPU seconds of the calibration and of the longest conversion, printed by the accuracy
       bench and recorded in the README.
   * - DR5
     - An oscillator inverter sized like the core's slow-ramp inverter takes 17 to 23% of the half
       period at the slow corner, so the period moves by 4 to 8 °C of code between the supplies.
     - high
     - The oscillator's inverters keep the core's L and n:p ratio but are wider, and drive a
       short-channel gain stage. t_d at most 3% of a half period, period change at most 1%.
     - ``osc`` bench (rows osc_delay_share, osc_supply_shift), both still unmet and pending: the
       delay share is 6.9% at tt and the period moves by 1.02% at tt and 2.10% at the fast
       corner. The supply row is met at every corner (1.94 °C at the slow corner).
   * - DR6
     - Ramp mirror units matched to 0.18% make each pass gate about 35 pF, and the planned 6 µA
       amplifiers settle too slowly for a 50-cycle wait after calibration.
     - medium
     - ota_n in A and B may take 10 µA; unity gain at least 100 kHz at 60°; 150 cycles of
       settling after power-up and after cal falls.
     - ``loop_a``, ``loop_b``, ``loop_o`` rows at -40 and 105 °C, at least 61.9° in both modes;
       ``system`` bench row ramp_current_settled (gen_error_pct, at most 0.018%); ``startup``
       row settle_fine, the 0.02% settling after enable, still unmet at 105 °C and pending.
   * - R1
     - Between search trials run is low for only ten cycles, while generator B's loop needs about
       10 µs to follow a new tap. A trial of code 48 after 32 is judged on a current that still
       lags by about 1.7 units, so a balance just below 48 keeps the wrong bit.
     - high
     - The controller waits 100 cycles after every change of fine before it raises run.
     - tests/ctrl_tb.sv (a front end that lags after each fine change, balanced just below 48);
       ``search48`` bench (rows search48_trim and search48_offset at tt): a whole-circuit
       calibration on a bench-only copy of the top level with 10 mV off generator B's low tap
       finds code 48 with 0 LSB after it.
   * - R2
     - A last osc_clk pulse cut short when pulse falls can catch some flip-flops of a binary
       counter and not others, giving any count from 0 to 255.
     - high
     - The cycle counter is a Gray-code counter on osc_clk, so a cut pulse changes at most one
       count.
     - ``logic`` bench: pulse ends 1 ns after flips 127, 255, 511 and 1023 and 0.5 ns before
       flips 127 and 128, each checked against the flips counted in the bench; tests/ctrl_tb.sv.
   * - R3
     - If the first counted edge falls a whole period after enable, every pulse shorter than
       T_osc gives 0 for either sign, and code 0 is twice as wide as the others.
     - medium
     - osc_clk starts low and its first rising edge comes half a period after enable, and the
       controller counts rising edges, so the count rounds to nearest.
     - ``osc`` bench (rows osc_first_edge, osc_count_under, osc_count_over): the first edge
       comes at 0.515 to 0.519 T_osc, and enable pulses of 0.4 and 0.6 T_osc give counts of 0
       and 1 at every corner.
   * - F1
     - On a slower machine the first whole circuit's CI ran 60 minutes and failed, because a
       conversion spent about 270 timepoints an oscillator period at reltol 1e-4 on 373 MOS
       (673 CPU s for the tt 105 °C conversion run, code 241, on this machine beside seven other
       runs).
     - high
     - Every latch flip is counted (a rise and a fall Gray counter gated by pulse), the ramp A
       preset puts the first flip half a flip after enable, the gain and set inverters are gone
       from the oscillator, the flip is about 16 ns, and cal_skip conversions run at reltol 1e-3.
       The accuracy bench runs as many ngspice processes as signoff gives it cores.
     - The accuracy bench's printed CPU and the README's side-by-side table (142 CPU s, 4.7
       times less, against the fifth aimed at, pending); the clean-clone CI runs (15.9 and 21.2 min
       wall, 74.7 and 96.4 CPU min).
   * - F2
     - No block carried an estimated wire load.
     - high
     - One rule (0.1 fF/µm, 0.5 s √n of route a net) written in doc/design_notes.rst and applied
       by scripts/area.py to every block that is not drawn, under ``* wire loads``; the drawn
       core carries its extracted wiring instead.
     - Every bench of signoff/nictherm.toml, run with the loads in.
   * - F3
     - Generator O drove sixty 8 µm by 20 µm mirror units, which forced a 30 pF Miller capacitor
       into ota_n.
     - medium
     - The oscillator's mirrors are eleven 4 µm by 10 µm units a ramp, and ota_n's Miller
       capacitor is 15 pF. 9.6 pF left generator B with 0.5° at ss, 1.32 V and -40 °C.
     - ``loop_a``, ``loop_b``, ``loop_o`` rows at every corner and the crossing corners
       (doc/crossings.rst); the block-area table in the README.
   * - F4
     - The supply row held 0.06 °C of margin at the slow corner.
     - medium
     - The shorter comparator chain of the flip-counting oscillator, with the threshold inverters
       kept at the core's n:p ratio. A flatter period from a narrower PMOS moved the slow corner's
       code by 6 LSB (2.52 °C) and was dropped (O5).
     - ``accuracy`` row supply at every corner (0.5 °C of margin wanted); ``osc`` rows
       osc_delay_share and osc_supply_shift (pending).
   * - F5
     - .ci/run installed nothing and did not check for verilator.
     - low
     - .ci/run installs pytest, numpy and gdstk from PyPI, installs missing tools from Debian's
       packages, and stops with the name of any tool or kit it can't get.
     - The clean-clone CI run.
   * - F6
     - settle_fine (0.02% after enable) missed at 105 °C: 16.0 µs at tt, 24.8 µs at slow, from
       ota_p's slow pull-up of the NMOS pass gate.
     - medium
     - ota_n's Miller capacitor and tail (F3), then ota_p resized for offset (F8) with a 4 µm
       output device.
     - ``startup`` row settle_fine at -40 and 105 °C at every corner; the ss_cold_high crossing
       still misses (pending).
   * - F7
     - The oscillator's resistor trim was held at code 8 without a reason, and the count bowed
       below the two-point fit by 1.2 to 1.9 °C at every corner.
     - medium
     - res_o at 41% rsil, from nictherm/otrim.py's prediction over the 16 codes on accuracy runs at
       three corners; ``make otrim`` records the choice in doc/oscillator_trim.rst.
     - ``accuracy`` rows accuracy and accuracy_stretch at every corner.
   * - F8
     - The mismatch bench found the channel offset before trim at 5.9 °C at 1σ, five samples
       outside the 64 codes, because ota_p's loads (2 µm by 1 µm) and ota_n's degeneration
       multiplied the loads' threshold mismatch at the input.
     - high
     - Long, wide loads in both amplifiers and an 8 µm by 8 µm ota_p pair, with ota_p's
       compensation rescaled.
     - ``mismatch`` bench (20 seeds): the widest sample uses 23.6 of the 32 units a side. The
       residual row itself is still pending.
   * - O1
     - The fall counter, gated by pulse, races the latch's reset edge, which came 272 to 474 ps
       after en fell, so an odd count could read one high.
     - high
     - A chain of two l = 2 µm inverters delays the latch reset to 2.9 to 3.5 ns after en falls
       (osc bench).
     - ``osc`` row osc_reset_delay (at least 1 ns). Resetting the latch from run, a constraint in
       the flow and a controller testbench case with osc_clk falling before pulse are still to
       come.
   * - O2
     - ota_n's 5 µm² load mirror raised its offset about 1.26 times.
     - low to medium
     - ota_n's loads are 12 µm by 10 µm (F8).
     - ``mismatch`` bench.
   * - O3
     - README and pending figures were stale after the oscillator change.
     - low
     - Both rewritten from the runs named in them.
     - None beyond reading.
   * - O4
     - The oscillator's comments gave the old crowbar current and flip length.
     - low
     - Comments corrected.
     - None beyond reading.
   * - O5
     - With the oscillator's PMOS at 2.5 µm (core n:p 1:4), the code at slow and -40 °C moved by
       6 LSB from 1.08 to 1.32 V (2.52 °C against 2.0 °C), against 3 LSB with the core's ratio.
     - high
     - Back at the core's ratio and length, as the specification asks.
     - ``accuracy`` row supply at every corner.
   * - O6
     - The mismatched inverter added about +130 ppm/K of threshold drift against the core, which
       res_o's first new share absorbed.
     - medium
     - res_o's share chosen again with the matched inverter (F7).
     - ``accuracy`` rows at every corner.
   * - O7
     - R_O's coefficient follows the resistor corners (-187 ppm/K on wcs, +111 ppm/K on bcs at
       code 8) by more than the trim's 115 ppm/K, and the sign-off corners tie each resistor
       corner to one MOS corner and temperature.
     - medium
     - Run on the model (``make records``): after the fit the worst error over -40 to 105 °C in
       1 °C steps is +0.99 °C at ss_bcs and +0.44 °C at ff_wcs with res_o at 38% rsil. No
       transistor accuracy run at the crossings was made.
     - doc/model_records.rst, Resistor crossings (model).
   * - O8
     - The trim is chosen from whole codes, whose rounding (about ±0.2 °C) is five times the bow
       that one trim step moves.
     - low
     - The model's count before rounding (pulse over half period) is fitted like the codes and
       printed as the bow of each corner.
     - doc/model_records.rst, Transfer curve (model).
   * - O9
     - The ramp A preset resistor is 38% rsil, no longer res_o's mix, so the first edge drifts by
       about ±0.013 flip over temperature.
     - low
     - Kept; the first edge stays inside 0.4 to 0.6 flip at every corner and crossing.
     - ``osc`` row osc_first_edge; doc/crossings.rst.
   * - O10
     - Rows and records were stale after the oscillator change.
     - low
     - Records rewritten.
     - None beyond reading.
   * - O11
     - The amplifier resize left 47.2° of phase margin at fast and -40 °C and 15.0 µs of settling
       at slow and 105 °C, and the crossings had not been rerun.
     - medium
     - ``make crossings`` rerun with the new amplifiers.
     - doc/crossings.rst (every loop at least 56.4°; settle_fine 17.4 µs at ss_cold_high,
       pending).
   * - M1
     - The mismatch deck swept ``temp -40 105 72.5``, which runs at 32.5 °C, not 27 °C, so every
       27 °C term and the calibration weight were 5.5 °C off; the model's first 27 °C code was 13
       against the transistors' 0.
     - medium
     - One sweep a temperature at exactly -40, 27 and 105 °C.
     - ``model`` bench (model_agreement) and ``mismatch`` bench.
   * - M2
     - Ramp times from DC alone miss the ramp node's wiring, junction and inverter capacitance,
       2 to 3% of the ramp, and the model read 3 to 5 LSB off at tt.
     - medium
     - The front-end deck times a free ramp at each temperature, and the model's capacitance is
       scaled by it.
     - ``model`` bench, 0 LSB at tt, slow and fast.
   * - M3
     - The search keeps a bit while B is early and so ends on the largest code at which B is
       early, up to a whole unit from balance; the half-unit segment below vlb (DR1) moves every
       tap alike and does not make it round to nearest. A balance of 47.9 ended at 47.
     - medium
     - Half B of the calibration pair is 0.05% (half a unit) short, so B runs half a unit early
       in calibration only and the search ends on the nearest code.
     - ``logic`` bench (logic_bench), cases at balances 5.2 to 60.4; ``core`` bench; DRC and LVS.
   * - M4
     - The ramp reset switch leaked 4.5 nA at tt and 17 nA at the fast corner at 105 °C, 0.9% and
       3.5% of the ramp current against 0.1% planned, and its spread between the channels was the
       largest residual term (0.77 °C worst of 20 samples).
     - high
     - Thick-oxide reset switch, 4 µm by 0.45 µm: 0.076 nA at the fast corner.
     - ``mismatch`` bench (residual_mismatch); ``core`` bench.
   * - M5
     - The mismatch residual taken on pulses held the sensing resistors' own spread and errors
       common to both ramps, which no channel mismatch makes and the pair calibration cannot
       see, and read 1.97 °C on a sample whose terms gave 0.38 °C.
     - medium
     - The residual is taken on the log ramp ratio A over B, with res_a and res_b at their nominal
       values in the sample.
     - ``mismatch`` bench, with the term-by-term sum printed beside it.
   * - M6
     - With the reset switches' leakage gone (M4), the model put the fast corner's error after the
       fit at 2.13 °C over the five check temperatures (1.04 at tt, 0.50 at slow): the leakage
       had raised the 105 °C code by 9 LSB and hidden the fast corner's bow.
     - medium
     - res_o at 38% rsil (about -270 ppm/K at code 8), chosen on the model's transfer curves:
       0.46, 1.13 and 1.20 °C.
     - ``accuracy`` bench at three corners; doc/model_records.rst.
   * - G1
     - The mismatch residual gave the sample the nominal res_a and res_b, so their own spread was
       in no figure. Over 20 seeds of a CI run, res_b (169 µm² of rhigh) was -0.38 to +0.77% off its
       nominal, about 1.4 °C at the worst sample.
     - high
     - The sample keeps its own resistors in the model, the term figures have a resistors term,
       and res_b is 17 576 µm² of rhigh. res_b's spread over the 20 seeds is now σ 0.030%, and the
       residual 0.364 °C worst of 20.
     - ``mismatch`` bench (residual_mismatch); ``loop_b`` and ``startup`` with the larger res_b.
   * - G2
     - The model's ramp capacitance was fitted from the transistors' free ramp at every bench
       temperature, -40 and 105 °C included, so model_agreement held by construction.
     - medium
     - One capacitance a channel, fitted at 27 °C. The predicted codes are 1 or 2 LSB larger in
       magnitude than the transistors' at -40, 60 and 105 °C at every corner, which the design
       notes trace to a part of the ramp that does not grow with the charge integral.
     - ``model`` bench (model_agreement, and model_agreement_60 at 60 °C); tests of
       frontend_values, whole_ramps, parameters and model_ramps on hand-built runs.
   * - G3
     - The model residual turned the log ramp ratio into degrees through its own slope, while the
       sensor counts the pulse: an error on B read about 14% low at -40 °C, one on A about 20% low
       at 105 °C.
     - medium
     - Each temperature weighs B's nominal ramp time over the pulse's slope, in the terms and the
       model residual alike. The worst-of pick is one function, tested in both orders.
     - ``mismatch`` bench; tests of pulse_weights_c, model_residuals_c and worst_c.
   * - G4
     - The calibration pair was not Kelvin-connected: force and sense met at the switches, so
       each half's track (about 509 µm for A against 394 µm for B, four metal2 crossovers against
       three) sat inside the sense loop, about 40 to 80 Ω, more than b8's 30 Ω half-unit skew. The
       sensing resistors' force and sense merged inside the core.
     - high
     - Force and sense leave each strip head on their own tracks, both halves' links are drawn by
       one routine in an ABBA BAAB pattern (20.0 µm of metal1, 86.8 µm of metal2 and 14 vias
       each), and res_a and res_b have force and sense ports of their own on the core and on
       the resistors, which meet only at the resistors' heads.
     - tests/test_core_layout.py (equal loop metal, unequal cases told apart in both orders); LVS
       of the new ports (``signoff/core.toml``); the search48 and system rows.
   * - G5
     - The ramp mirror units were drawn alone in the core's device row, without dummies and far
       from the generators' pass devices that they copy, while the datasheet said they sat
       inside them.
     - high
     - The PMOS pass units of A and B moved into the core: each channel's twenty units and its
       mirror unit form one row with the mirror in the middle and a dummy at each end, fed from
       vdd at the mirror. Generator O's pass units moved into the oscillator.
     - LVS of the drawn arrays; the loop, start-up, mismatch and accuracy rows on the extracted
       core.
   * - G6
     - Each oscillator ramp node was about half parasitic: a 7.2 µm MIM (78.9 fF) beside the
       threshold inverter's gate, junctions and wiring, none of which scales like the core's
       ramps; the oscillator was not drawn.
     - medium
     - 16 µm MIM ramps (386.6 fF), the mirror current tripled at the same gate area, the preset
       scaled with it and res_o's share chosen again; the oscillator drawn by its own script,
       DRC and LVS clean in signoff/osc.toml, and simulated extracted in every whole-circuit
       bench. On the extraction the MIM holds 80.9% of the node at tt, 82.9% at slow and 78.7%
       at fast.
     - osc bench rows osc_mim_share (pending at fast), osc_delay_share and osc_supply_shift
       (pending); ``osc_alone`` in signoff/osc.toml; the supply row on the accuracy bench.
   * - G7
     - ``make demo`` failed on a fresh clone, because the system bench needs the drawn core, and
       printed raw values only.
     - medium
     - The demo target draws the core and builds the co-simulation model first, and ends with the
       trim, the offsets, the code and its temperature by the typical fit, in words.
     - tests/test_demo.py (``make -n demo`` in a copy with no build folder); ``make demo`` run in
       such a copy.
   * - G8
     - The datasheet offered the typical slope and the 27 °C code where ±2.5 °C suffices, while the
       codes give -4.65 °C at the fast corner and 105 °C that way, and its 1 °C-step row was the
       model's interpolation, below the transistors' figure.
     - medium
     - The datasheet gives what a one-point use leaves at each corner, from the accuracy bench's
       codes, and names the 1 °C-step row as the model's interpolation.
     - Datasheet read against the CI run's codes.
   * - G9
     - A conversion whose ramp never crossed ended at the time-out with its count latched as a
       valid code. osc_clk drives the routed controller's 24 clock pins from a buf_1, while the
       benches load it with one flip-flop.
     - low
     - The controller raises fault when the time-out ends a conversion, latches nothing from it
       and ends the sequence with ready high. The routed controller's clock tree puts a buf_8 root
       on osc_clk, which sees 8.6 fF of pin and 14.5 fF of route (report_net on the flow's final
       design), and the top-level route adds about 41 fF. The controller's stand-in in every
       whole-circuit bench carries its routed input loads, the oscillator drives osc_clk with a
       buf_2 (0.2 ns edges at tt, 0.39 ns from a buf_1), and the flow's constraints name the
       analog side's output cells as the drivers of pulse, sign, done and osc_clk.
     - ``logic`` bench (time-outs in every phase), Icarus reset test, ``system`` bench
       (conversion_fault); the osc bench with the same load; the flow's slack.
   * - G10
     - nictherm/mismatch.py and nictherm/model.py imported each other.
     - low
     - The front-end deck, its constants and its reading are in nictherm/frontend.py, which both
       use, and the calibrate-then-convert sequence is one function of nictherm/model.py.
     - Structure; tests/test_frontend.py.
   * - G11
     - The datasheet said the analog blocks draw only leakage with en_gen low, but the ladder
       string and the oscillator's cascode divider have no enable, about 2.2 µA by their
       resistances.
     - medium
     - The datasheet says so. The gated paths and a standby row are not built yet.
     - standby_current in signoff/pending.
   * - H1
     - The kit's resistor mismatch draws centre on +1σ while its plain section switches mismatch
       off, so every sample carried a +1σ offset against the nominal (res_b +0.27% on average).
     - medium
     - The nominal runs on the resistor mismatch section with every kit resistor at mm_ok=0, at
       the draws' mean. res_b's mean offset over 20 seeds is -0.006%.
     - ``mismatch`` bench; test of nominal_netlist and nominal_header.
   * - H2
     - A four-fifths MIM share needs about 310 fF a ramp and 14 µA a mirror: power near 132 to
       137 µW, more mirror units would load gate_o, and unchanged preset resistors would idle
       ramp A above the threshold.
     - medium
     - Eleven units a ramp of the same gate area at a shorter length (7.03 µm by 5.69 µm,
       16.8 µA), the preset scaled down by the same factor, res_o at 38.4% rsil; gate_o's load
       and generator O's start-up are unchanged. The system bench gives 138.5 µW at tt with
       both blocks extracted, under the 140 µW budget.
     - ``loop_o``, ``startup`` and ``system`` (power) rows; osc bench first-flip row.
   * - H3
     - The drawn pass arrays and oscillator give Magic's flat netlist 85 to 120 more MOS on 373,
       about 20 to 30% more a timepoint in every whole-circuit run.
     - high
     - Measured on the system deck at tt: the redrawn core's flat netlist (142 MOS against 98)
       cost 12% more a timepoint. The whole-circuit benches take each drawn block's extraction
       with its arrays' parallel units merged and the dummies left out (``extracted`` key): 100
       MOS for the core, 3% more a timepoint than the old drawing, and 44 for the oscillator
       against 109 units and dummies in Magic's netlist.
     - Design notes, Simulation cost; the CPU of the clean-clone CI run.
   * - J1
     - The model's codes leaned outward at every corner (-159 and 185 against the transistors'
       -157 and 183 at tt), so model_agreement sat at its 2 LSB limit at tt. The 27 °C fit folded
       the inverter's 16 to 21 ns delay into the ramp capacitance, and the capacitance read from
       free ramps seemed to rise with the charging current.
     - high
     - The capacitance comes from the ramp node's own crossings at two levels, the delay is a term
       of its own, d_0 + d_1 / i, and the apparent current dependence is the 24 fF between the
       two ramp nodes (K2), C = C_0 + C_c (1 - i_o / i), all fitted at 27 °C on free ramps with the
       channel currents scaled on the bench.
     - ``accuracy`` bench: model_agreement at -40 and 105 °C, model_agreement_mid at 0 and
       70 °C, each a prediction at every corner; the free-ramp figures beside the ramp equation;
       tests of the fit in tests/test_frontend.py.
   * - J2
     - The conversion_fault row could not read 1: the system bench measured done with rise=last
       and refused a run whose last done rise came before run's, which a timed-out conversion
       gives.
     - medium
     - The flag is decoded first, and a set flag prints fault = 1 without the done-based figures;
       done is measured from run's last rise. A real timed-out log from a bench-only edit of the
       system deck is in tests/cases.
     - tests/test_system.py and tests/test_demo.py on the timed-out log; ``system`` bench.
   * - J3
     - The datasheet offered a power-up calibration at any temperature, while every figure takes
       the 27 °C trim, and the drift terms reverse sign through the calibration temperature.
     - medium
     - The datasheet says 27 °C. The mismatch bench puts the channels on the calibration pair at
       -40 and 105 °C too, and prints the residual for a calibration at each end.
     - ``mismatch`` bench (residual_cal_m40_c, residual_cal_105_c); the datasheet's integration
       paragraph.
   * - J4
     - The 60 °C model row sat where a replaced model put the bow; the transistors' largest error
       after the fit is at 70 °C at tt and fast and at 0 °C at slow.
     - low
     - The model is judged at 0 and 70 °C on the accuracy bench's own conversions, and the 60 °C
       conversions are gone.
     - model_agreement_mid at every corner.
   * - J5
     - The 400-cycle time-out holds only up to about 30 MHz of bench clock.
     - low
     - The time-out is a parameter of the controller, and the datasheet gives the clock range
       from the slowest conversion.
     - ``logic`` bench at the edge of the clock range.
   * - J6
     - The extracted bench and the model bench repeated the accuracy bench's whole-circuit
       conversions.
     - medium
     - The accuracy bench refuses a core that is not the extracted one and runs the model's block
       benches and the model beside its own conversions; the extracted and model benches are
       gone from signoff/nictherm.toml, and the model alone stays for records.
     - The CPU of the clean-clone CI run (signoff/pending, ci_cpu).
   * - J7
     - Nothing estimated the code's noise from one conversion to the next.
     - medium
     - A noise bench integrates .noise of each ramp node's current and each inverter's input
       over the ramp, turns it into time by the ramp's slope, and adds the oscillator's jitter
       over the count, as an estimate that says so.
     - ``noise`` bench, project row code_noise.
   * - K1
     - The front-end deck's leakage sweeps after the first temperature stopped on a vector that
       an earlier analysis's plot had taken with it, and wrote the first temperature's leakage
       under every later temperature's name.
     - medium
     - Every vector that a later analysis reads is made before the first analysis.
     - The leakage files of a front-end run differ by temperature (0.17 and 0.60 nA at 0 V at
       -40 and 105 °C at tt).
   * - K2
     - The drawn core holds 24.4 fF between ramp_a and ramp_b, so a ramp that rises faster than
       the other carries about 0.1% more capacitance.
     - low
     - Modelled (J1). The coupling is deterministic and part of the transfer curve, which the
       fit and calibration see; a shield between the ramp buses belongs to the core's redrawing.
     - The ramp equation's couple figures on the ``accuracy`` bench.
   * - L1
     - The conversion row counted from run, not start, and the power row read as the whole IP's.
     - low
     - Relabelled, with a note on the 460-cycle cal_skip start and the unmeasured controller power.
     - Documents alone, no run.
