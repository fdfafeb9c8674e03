# Nictherm

Nictherm is an on-die temperature sensor IP for SG13G2 optical-link transceivers. It reads die
temperature from -40 to 105 °C at 0.5 °C per LSB or finer, on a 1.08 to 1.32 V supply, and
reports a signed 12-bit code.

Two reference current generators force VDD/2 across resistors of opposite temperature
coefficient, rsil in channel A and rhigh in channel B. Scaled copies of the two currents charge
two matched MIM ramps, and the time between their threshold crossings is counted with a
relaxation oscillator fed by a third generator on a near-zero-TC resistor. Threshold voltage,
supply and a common shift of sheet resistance cancel in the count. At start-up both channels are
switched onto the two halves of one common-centroid rppd pair, and a successive-approximation
search of channel B's fine trim nulls the offset between the channels.

```
VDD ─── ladder (rppd) ── vh = 3VDD/4, vl = VDD/4, vlb = vl + trim(fine[5:0])
            │ vh,vl            │ vh,vlb           │ vh,vl
        ┌───┴────┐        ┌────┴───┐        ┌─────┴──┐
        │ gen A  │        │ gen B  │        │ gen O  │   ota_n + ota_p + pass pair
        └─┬────┬─┘        └─┬────┬─┘        └─┬────┬─┘
 force/sense   gate_a         gate_b   force/sense  gate_o
          ▼    ▼            ▼    ▼            ▼      ▼
 res_a ─┬─ core: cal switches, rppd pair, ─┐   res_o    osc ── osc_clk
 res_b ─┘  mirrors, ramps, inverters,      │  (rsil +    ▲ en = pulse
           XOR, edge-order latch           │   rhigh,    │
           pulse   sign   done ────────────┘   trim)     │
             ▼       ▼      ▼                            │
           ctrl (SystemVerilog, bench clock) ─ code[11:0], offset_before, offset_after, fine, ready
             ▲ trim_in[5:0], cal_skip
```

## Results

Every figure below comes from a simulation of the schematic (no block is drawn or extracted yet),
made by `signoff sim signoff/nictherm.toml BENCH --corner CORNER` on the committed sources. The
corners are tt (1.2 V, 27 °C), slow (ss, wcs resistors and capacitors, 1.08 V, -40 °C) and fast
(ff, bcs, 1.32 V, 105 °C). Rows marked pending stand in signoff/pending.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typical: error after the 27 °C calibration and the two-point fit | ≤ 2.0 °C, tt | 1.24 °C | | | accuracy |
| accuracy: the same, each corner with its own fit | ≤ 2.5 °C | 1.24 °C | 1.62 °C | 1.75 °C | accuracy |
| accuracy_stretch | ≤ 1.5 °C (stretch) | 1.24 °C | 1.62 °C (missed) | 1.75 °C (missed) | accuracy |
| resolution | ≤ 0.5 °C/LSB | 0.339 | 0.336 | 0.342 | accuracy |
| supply: code shift from 1.08 to 1.32 V at -40 and 105 °C | ≤ 2.0 °C | 0.66 °C | 1.94 °C | 1.00 °C | accuracy |
| conversion time | ≤ 15 µs (stretch) | 10.5 µs | 12.8 µs | 8.7 µs | accuracy |
| calibration (offset after trim) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | system |
| power | ≤ 160 µW, tt | 136.3 µW | | | system |
| phase margin, worst of six loops and two modes | ≥ 45° | 63.9° | 62.0° | 65.3° | loop_a, loop_b, loop_o at -40 and 105 °C |
| start-up to 1% | ≤ 20 µs | 11.3 µs | 16.1 µs | 8.6 µs | startup at -40 and 105 °C |
| start-up to 0.02% (project row) | ≤ 15 µs | 16.0 µs (pending) | 24.8 µs (pending) | 12.3 µs | startup at -40 and 105 °C |
| ramp current change over the converting ramp | ≤ 0.02% | 0.000% | 0.000% | 0.018% | system |
| ladder largest and smallest step | 1.1 and 0.9 units | 1.003, 0.997 | 1.006, 0.992 | 1.024, 0.996 | ladder, all 64 codes |
| oscillator delay share of a half period | ≤ 3% | 6.9% (pending) | 8.7% (pending) | 6.3% (pending) | osc |
| T_osc change from 1.08 to 1.32 V | ≤ 1% | 1.02% (pending) | 1.11% (pending) | 2.10% (pending) | osc |
| first osc_clk edge after enable | 0.4 to 0.6 T_osc | 0.516 | 0.519 | 0.515 | osc |
| counts for enables of 0.4 and 0.6 T_osc | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | osc |

The output codes at -40, 0, 27, 70 and 105 °C are -200, -82, 0, 132 and 241 at tt, -255, -136,
-53, 81 and 193 at slow, and -123, -6, 73, 201 and 311 at fast, each from a cal_skip conversion
with the trim code found at 27 °C (31 at every corner). The error after the fit is negative at
every inner temperature, so the residue is the square term, and the oscillator's resistor trim
has not been chosen yet. T_osc is 12.6 ns at tt, 16.7 ns at slow and 9.9 ns at fast (osc bench).
The same figures came out of the `signoff run` inside the clean-clone CI run, which ended
SIGNOFF OPEN with every unmet row and every part not built yet on the pending list.

The CPU figures below are one ngspice thread each, measured by the accuracy bench in the
clean-clone CI run (`bash .ci/run` with an empty HOME, 8 cores), where every corner ran at once.

| Run | tt | fast | Budget |
|---|---|---|---|
| one calibration run (accuracy, cal27) | 128 s | 322 s | 6 min |
| longest conversion run (accuracy) | 629 s | 799 s | 3 min |
| whole of CI on a clean clone, 8 cores | 30.8 min wall, 221 CPU minutes | | 150 CPU minutes |

The conversion runs are 3.5 to 4.5 times over their budget, and CI is 71 CPU minutes (47%) over
its budget, so a 2-core machine would need about 110 minutes, close to CI's limit. The time goes
into the oscillator: about 125 timepoints a cycle, 200 to 320 cycles a conversion, at about 10 ms
a timepoint on the whole circuit of about 370 PSP devices, and ngspice tightens the truncation
tolerance to 1 when XSPICE devices are present. Calibration runs stay inside their budget (128 s
at tt, 249 s at slow, 322 s at fast), because the channels are balanced and every pulse is short.


## Benches

The system bench (benches/system.sp) runs the whole circuit from a cold supply ramp: power-up,
calibration at the corner's own supply and temperature, and one conversion. The accuracy bench
(nictherm/accuracy.py) runs the same deck at 27 °C and the corner's supply to calibrate, then
converts -40, 0, 70 and 105 °C, and -40 and 105 °C at 1.08 and 1.32 V, each in a cal_skip run from
the code found at 27 °C, at most four ngspice processes at once. It fits a line through -40 and
105 °C and prints the worst error, the worst step per LSB between adjacent check temperatures,
the code shift over the supply range and the CPU time of its runs.

The controller is compiled by Verilator and runs in ngspice's d_cosim. Its bench clock (10 MHz)
is an XSPICE digital source, because it reaches only the controller. Every control edge into the
analog blocks leaves the co-simulation through a bridge and passes a kit buffer inside nictherm.
The power figure is the analog supply current over the whole run and holds no power of the
controller's logic. The oscillator's resistor trim is held at code 8 in every bench.

## Running it

The main job builds the controller's model for ngspice and runs one whole-circuit calibration and
conversion at the typical corner, printing the trim code, the offsets and the output code:

    make demo

The tests (unit tests of the measurement code and the controller's own testbench) are run by:

    make test

CI runs `.ci/run`, which installs what it needs, builds everything from source, runs `make test`
and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, and its own
configuration signoff/nictherm.toml. Only a run whose last line is SIGNOFF PASS is signed off.
Rows that are not met yet, and parts not built yet, stand in signoff/pending with their figure and
reason. The circuits are simulated in ngspice 45 with the IHP SG13G2 models under $PDK_ROOT, the
controller runs inside ngspice through d_cosim as a Verilator model built by ngspice's vlnggen,
and its testbench runs in Icarus Verilog. Python 3 with pytest and numpy runs the bench scripts
and tests.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, and the analog top level nictherm |
| rtl/ | the controller, ctrl.sv |
| benches/ | ngspice benches, the controller's co-simulation wrapper and the bench harness |
| nictherm/ | bench scripts and the measurements they make |
| scripts/ | the gm/ID table generator |
| tables/ | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated by scripts/gmid.py |
| tests/ | unit tests, the controller testbench, and deck cases in tests/cases/ |
| doc/ | the design review table and the design notes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
