Nictherm datasheet
==================

Nictherm is an on-die temperature sensor for SG13G2 optical-link transceivers. It converts die
temperature from -40 to 105 °C into a signed 12-bit code of about 0.43 °C per LSB, on a 1.08 to
1.32 V supply, and calibrates its own channel offset at start-up in about 200 µs.

Two reference current generators force VDD/2 across an rsil resistor (channel A) and an rhigh
resistor (channel B), whose temperature coefficients have opposite signs. Copies of the two
currents charge two matched MIM ramps, and matched inverters mark each ramp's threshold
crossing. The time between the two crossings is counted by a relaxation oscillator fed by a
third generator on a near-zero-TC resistor, and the edge-order latch gives the sign. Threshold,
supply and a common shift of sheet resistance cancel in the count. At start-up both channels are
switched onto the two halves of one common-centroid rppd pair, and a six-bit successive
approximation of channel B's fine trim nulls the offset between the channels.

Block diagram
-------------

::

    VDD ─── ladder (rppd) ── vh = 3VDD/4, vl = VDD/4, vlb = vl + trim(fine[5:0])
                │ vh,vl            │ vh,vlb           │ vh,vl
            ┌───┴────┐        ┌────┴───┐        ┌─────┴──┐
            │ gen A  │        │ gen B  │        │ gen O  │   ota_n + ota_p + NMOS pass
            └─┬────┬─┘        └─┬────┬─┘        └─┬────┬─┘
     force/sense   gate_a         gate_b   force/sense  gate_o
              ▼    ▼            ▼    ▼            ▼      ▼
     res_a ─┬─ core: cal switches, rppd pair, ─┐   res_o    osc ── osc_clk
     res_b ─┘  pass arrays and mirrors, ramps, │  (rsil +    ▲ en = pulse
               inverters, XOR, latch           │   rhigh,    │
               pulse   sign   done ────────────┘   otrim)    │
                 ▼       ▼      ▼                            │
               ctrl (bench clock) ─ code, offset_before, offset_after, fine, ready
                 ▲ trim_in[5:0], cal_skip

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 8 74

   * - Pin
     - Dir
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V analog supply; the controller's logic runs on the core supply
   * - clk
     - in
     - controller clock, 10 MHz in every bench and at most 13.5 MHz (see Integration); every
       timing below is in its cycles
   * - rst_n
     - in
     - asynchronous reset, active low; aborts any step with run, cal and en_gen low
   * - start
     - in
     - rising edge starts a sequence; ignored while busy
   * - cal_skip
     - in
     - sampled at start: high loads fine from trim_in and converts without calibrating
   * - trim_in[5:0]
     - in
     - stored fine-trim code for a cal_skip start
   * - otrim[3:0]
     - in
     - coefficient trim of the oscillator's resistor; code 8 at every corner
   * - code[11:0]
     - out
     - signed output code, two's complement, valid while ready is high and fault low
   * - offset_before[7:0]
     - out
     - signed channel offset counted at fine code 32, before the search
   * - offset_after[7:0]
     - out
     - signed channel offset counted at the code found
   * - fine[5:0]
     - out
     - fine-trim code in use; store it to restart with cal_skip
   * - ready
     - out
     - high at the end of a sequence; low from start to the end of the sequence
   * - fault
     - out
     - asserted when a conversion ended at the controller's time-out (TimeoutCycles, 400 by
       default) instead of on done, so that its result is invalid; cleared by rst_n and by the
       next start

Sequence
--------

A start with cal_skip low powers up the generators, calibrates and converts. Timing is in clock
cycles.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Step
     - Cycles
     - Action
   * - power-up
     - 200
     - en_gen high; generators start and settle
   * - calibrate
     - 150
     - cal high; both channels on the rppd pair
   * - offset before
     - one conversion
     - signed count at fine code 32 into offset_before
   * - search
     - six conversions
     - bit 5 down, each bit kept while channel B is early, with 100 cycles after each change
   * - offset after
     - one conversion
     - signed count at the code found into offset_after
   * - convert
     - 150 + one conversion
     - cal low, loops settle, signed count into code; ready rises and en_gen falls

A conversion raises run, waits for both ramps to pass threshold, waits two cycles, latches the
count and sign, and drops run for ten cycles to discharge the ramps. A conversion that sees no
done within TimeoutCycles cycles (a parameter of the controller, 400 by default) ends there and
asserts fault. Its count is discarded, so code and the
offsets keep their earlier values, and the sequence ends with ready high and en_gen, cal and run
low. A calibration that times out stops its search and leaves fine at 32. With cal_skip high, fine is loaded from trim_in and the
sequence goes from power-up straight to convert (350 cycles and one conversion). A calibrated
start takes about 2 000 cycles (200 µs at 10 MHz) and a cal_skip start about 460 cycles.

The oscillator runs only while pulse is high, and the controller counts both edges of osc_clk,
each in its own Gray counter gated by pulse. osc_clk and clk are asynchronous, and the count is
read only after done has passed the two-stage synchroniser.

Integration
-----------

- Calibrate once after power-up at 27 °C, store fine, and restart later conversions with
  cal_skip and trim_in set to the stored code. Every figure below takes the trim found at 27 °C.
  A power-up calibration at another temperature leaves the channels' drift with the other sign
  on that side of the range: over the mismatch bench's 20 samples (model fed by transistor
  benches, CI run) the residual reaches 0.422 °C for a calibration at -40 °C and
  0.609 °C for one at 105 °C, against 0.422 °C for the 27 °C calibration and the
  0.5 °C that the specification allows. Each conversion restarts the generators, and en_gen is
  low between conversions. The ladder string (about 1.2 MΩ of rppd) and the oscillator's cascode
  divider (about 1.0 MΩ of rhigh) have no enable, so with en_gen low the analog supply still
  carries about 2.2 µA at 1.2 V by their resistances, beside leakage. No bench measures the idle
  current yet.
- Convert the code to temperature with a two-point fit made at test, at two temperatures (for
  example -40 and 105 °C or any two that the test floor offers). A single 27 °C point with the
  typical slope (145 °C over 341 LSB, 0.4252 °C/LSB) leaves, from the accuracy bench's codes, at
  most 0.80 °C at tt, +2.37 °C at -40 °C at the slow corner and -1.04 °C at -40 °C at the fast
  corner, close to the ±2.5 °C that the specification allows at a corner, against 1.40 °C at
  most after the two-point fit.
- Hold otrim at code 8.
- Every wait of the sequence is counted in clock cycles and sized for the 10 MHz clock that
  every bench uses. A slower clock lengthens every step in proportion. The clock's upper limit is
  the tighter of two. The time-out needs f_clk ≤ (TimeoutCycles - 2) / t_done, where t_done is
  the longest time from run to done, 11.74 µs at the slow corner, 1.32 V and -40 °C, and the two
  cycles are done's synchroniser: 398 / 11.74 µs = 33.9 MHz with the default of 400, and the
  logic bench checks half a cycle either side of it. The 200-cycle power-up must cover the
  generators' start-up, 14.8 µs to 0.02% at the slow corner, which gives 13.5 MHz. No
  transistor bench has run faster than 10 MHz.
- The analog blocks take their supply from vdd; keep switching logic off that net, because the
  supply sensitivity below is for a static supply.

Results
-------

Every figure names where it comes from: the whole circuit on transistors with the core and the
oscillator as drawn and extracted and every other block on its schematic with estimated wire
loads (extracted), the real-number model fed by block benches at the same corner (model), or an
estimate from .noise of the transistor circuit (noise estimate). Corners: tt (1.2 V, 27 °C), slow
(ss, wcs, 1.08 V, -40 °C), fast (ff, bcs, 1.32 V, 105 °C). The figures are those of the
clean-clone CI run recorded in README.md.

.. list-table::
   :header-rows: 1
   :widths: 34 14 9 9 9 25

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - From
   * - Error after the 27 °C calibration and the two-point fit, worst of -40, 0, 27, 70, 105 °C
     - ±2.0 °C typical, ±2.5 °C a corner
     - 0.67 °C
     - 1.40 °C
     - 1.08 °C
     - extracted
   * - Resolution, worst step between check temperatures
     - 0.5 °C/LSB
     - 0.430
     - 0.444
     - 0.438
     - extracted
   * - Code noise, worst of -40, 27 and 105 °C
     - 0.3 LSB rms
     - 0.217
     - 0.226
     - 0.214
     - noise estimate
   * - Code shift from 1.08 to 1.32 V at -40 and 105 °C
     - 2.0 °C
     - 0.85 °C
     - 1.73 °C
     - 0.42 °C
     - extracted
   * - Conversion, start of run to result (stretch row)
     - 15 µs (stretch)
     - 10.8 µs
     - 13.1 µs
     - 8.9 µs
     - extracted
   * - Channel offset after the search
     - 1 LSB
     - 0
     - 0
     - 0
     - extracted
   * - Average power of the analog supply (vdd) over calibration and one conversion
     - 160 µW
     - 138.5 µW
     -
     -
     - extracted
   * - Residual channel mismatch after trim, worst of 20 samples, sensing resistors in
     - 0.5 °C
     - 0.422 °C
     -
     -
     - model fed by extracted benches
   * - Model against transistors at -40 and 105 °C, from the transistors' trim, ramp equation
       fitted at 27 °C
     - 2 LSB
     - 0
     - 0
     - 0
     - model and extracted
   * - Model against transistors at 0 and 70 °C
     - 2 LSB
     - 0
     - 0
     - 0
     - model and extracted
   * - Model's own trim against the transistors'
     - 1 code
     - 0
     - 0
     - 0
     - model and extracted
   * - Worst phase margin of the generators' loops
     - 45°
     - 56.6°
     - 62.4°
     - 49.4°
     - extracted blocks
   * - Start-up to 1%
     - 20 µs
     - 8.7 µs
     - 12.3 µs
     - 7.3 µs
     - extracted blocks
   * - Oscillator period T_osc, and its MIM share of each ramp node
     - 80% share
     - 33.00 ns, 80.7%
     - 45.14 ns, 82.9%
     - 25.36 ns, 78.7%
     - extracted oscillator
   * - Controller: setup and hold slack, route violations
     - ≥ 0, ≥ 0, 0
     - 20.49 ns, 0.120 ns, 0
     -
     -
     - routed controller

A cal_skip start takes about 460 cycles from start to ready (46 µs at 10 MHz), because every
conversion restarts the generators, so a conversion from start fails the 15 µs stretch. The
controller's logic, on the core supply, is not included in the power row, and its power has not
been measured.

The accuracy stretch of 1.5 °C is met at every corner. The oscillator's MIM share misses four fifths at the fast corner, where the
kit's bcs capacitor corner takes 10% off the MIM alone, and its comparator delay and supply
shift stay over their design budgets (README.md, signoff/pending). The per-term breakdown of the
residual and the 1 °C-step records were not made again on the redrawn blocks.

The core takes 113 914 µm² drawn (490.8 µm by 232.1 µm) and the oscillator 46 490 µm² (179.3 µm by
259.3 µm).

Transfer curve and error after the fit
--------------------------------------

.. image:: transfer_curve.png

The curve is the model's, in 1 °C steps at each corner (doc/model_records.rst). At the five check
temperatures the transistor codes are in the table above.

Calibration
-----------

.. image:: calibration_search.png

The model's calibration at the typical corner, conversion by conversion. The calibration pair's B
half is half a trim unit smaller than its A half, so that channel B runs half a unit early while
the search runs and the code found is the one nearest to balance.

Over the mismatch samples the widest offset before trim and the residual after it are given in
doc/model_records.rst and in the results above.

.. image:: mismatch_samples.png

Layout
------

The core is drawn (490.8 µm by 232.1 µm) with the two ramps in one common-centroid array of four
units each (ABBA over BAAB) inside a ring of dummy units, and the calibration pair interleaved
ABBA BAAB ABBA BAAB with two dummy strips at each end. One routine draws both halves' series
links, so each half holds the same metal in its sense loop (20.0 µm of metal1, 86.8 µm of metal2
and 14 vias), and force and sense leave each strip head on their own tracks. The sensing
resistors have force and sense ports of their own on the core, and force meets sense only at each
resistor's heads. Each channel's twenty pass units form one row with the ramp mirror unit in the
middle and a dummy at each end, and vdd enters the row's source rail at the mirror unit. The two
threshold inverters are a matched pair in one orientation.

The oscillator is drawn (179.3 µm by 259.3 µm) with generator O's twenty pass units and the two
ramps' eleven mirror units each in one array: the mirror units in the two middle rows, A and B
alternating and swapped between the rows, the pass units in rows above and below them, a dummy at
every row end, and the gate, source and vdd spines down the middle. Its two 16 µm MIM ramps sit
side by side, each over its own switches and threshold inverter, and the kit cells of the latch
sit between the two sense stages. Both blocks are clean in KLayout DRC and LVS and are simulated
extracted, with capacitance, in every whole-circuit bench, each array's parallel units merged into
one device. The other blocks are schematics with estimated wire loads. Device area of the whole IP
is about 0.17 mm². The controller, placed and routed on sg13g2_stdcell by the stock flow, takes
about 0.04 mm² of die.

.. image:: core_layout.png

.. image:: osc_layout.png
