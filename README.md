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
           ctrl (SystemVerilog, bench clock) ─ code[11:0], offset_before, offset_after, fine, ready, fault
             ▲ trim_in[5:0], cal_skip
```

## Results

The figures come from the `signoff run` of the clean-clone CI run of the committed sources
(`bash .ci/run` with an empty HOME on 8 cores), each from the bench named in the last column. The
corners are tt (1.2 V, 27 °C), slow (ss, wcs resistors and capacitors, 1.08 V, -40 °C) and fast
(ff, bcs, 1.32 V, 105 °C). The whole-circuit benches (accuracy, system, search48) simulate the
core as drawn and extracted with capacitance, and every other block on its schematic with its
estimated wire loads; the accuracy bench refuses a netlist whose core is not the extracted one,
so every accuracy figure is one of the extracted core. The core's own bench in signoff/core.toml
runs the extracted core alone. Figures marked (model) come from the real-number model, fed by
block benches at the same corner inside the accuracy bench. Rows marked pending stand in
signoff/pending. The datasheet, doc/datasheet.rst, holds the same table with the plots.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| function_typical, accuracy_extracted: error after the 27 °C calibration and the two-point fit, extracted core | ≤ 2.0 °C, tt | 0.46 °C | | | accuracy |
| accuracy: the same, each corner with its own fit | ≤ 2.5 °C | 0.46 °C | 1.17 °C | 1.64 °C | accuracy |
| accuracy_stretch | ≤ 1.5 °C (stretch) | met | met | 1.64 °C, missed | accuracy |
| resolution | ≤ 0.5 °C/LSB | 0.432 | 0.426 | 0.467 | accuracy |
| code noise, worst of -40, 27 and 105 °C, estimate from .noise (project row) | ≤ 0.3 LSB rms | 0.219 | 0.237 | 0.207 | noise |
| supply: code shift from 1.08 to 1.32 V at -40 and 105 °C | ≤ 2.0 °C | 0.43 °C | 0.83 °C | 1.33 °C | accuracy |
| conversion time | ≤ 15 µs (stretch) | 10.8 µs | 13.1 µs | 8.9 µs | accuracy |
| calibration (offset after trim) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | system |
| power | ≤ 160 µW, tt | 112.0 µW | | | system |
| model_agreement: model against transistors at -40 and 105 °C, from the transistors' trim | ≤ 2 LSB | 0 LSB | 1 LSB | 0 LSB | accuracy (model) |
| model_agreement_mid: the same at 0 and 70 °C (project row) | ≤ 2 LSB | 0 LSB | 0 LSB | 0 LSB | accuracy (model) |
| model_trim: the model's own calibration against the transistors' trim (project row) | ≤ 1 code | 0 | 0 | 0 | accuracy (model) |
| residual channel mismatch after trim, worst of 20 samples, sensing resistors in (model fed by transistor benches) | ≤ 0.5 °C | 0.363 °C | | | mismatch |
| controller bench on the model, failed checks of 3334 | 0 | 0 | | | logic |
| controller outputs unknown after reset (Icarus) | 0 | 0 | | | logic |
| routed controller: setup slack, hold slack, route violations (slow and fast libraries, 5% derate) | ≥ 0, ≥ 0, 0 | 20.49 ns, 0.120 ns, 0 | | | flow |
| search with an offset that balances just below code 48 on the pair (project rows) | code 47 or 48, ≤ 1 LSB after | 47, 0 LSB | | | search48 |
| ramp current change over the converting ramp | ≤ 0.02% | 0.0005% | 0.0002% | 0.009% | system |
| conversions ended at the time-out, fault flag (project row) | 0 | 0 | 0 | 0 | system |
| phase margin, worst of three generators, two modes, -40 and 105 °C | ≥ 45° | 56.4° | 62.0° | 49.4° | loop_a, loop_b, loop_o |
| start-up to 1% | ≤ 20 µs | 8.7 µs | 12.2 µs | 7.4 µs | startup at -40 and 105 °C |
| start-up to 0.02% (project row) | ≤ 15 µs | 11.9 µs | 14.8 µs | 10.8 µs | startup at -40 and 105 °C |
| ladder largest and smallest step | 1.1 and 0.9 units | 1.003, 0.997 | 1.006, 0.992 | 1.024, 0.996 | ladder, all 64 codes |
| core pulse share, A on the larger current and B (project rows, extracted core) | 7 to 11% | 9.02, 9.11% | 9.20, 9.27% | 8.73, 8.82% | core (signoff/core.toml) |
| core offset between the two orders (project row, extracted core) | ±0.3% | 0.039% | 0.035% | 0.046% | core |
| oscillator delay share of a half period | ≤ 3% | 3.72% (pending) | 5.47% (pending) | 3.32% (pending) | osc |
| T_osc change from 1.08 to 1.32 V | ≤ 1% | 1.74% (pending) | 0.31% | 2.05% (pending) | osc |
| first osc_clk edge after enable | 0.4 to 0.6 flip | 0.531 | 0.522 | 0.567 | osc |
| latch reset edge after en falls | ≥ 1 ns | 3.13 ns | 2.89 ns | 3.51 ns | osc |
| counts for enables of 0.4 and 0.6 of a flip | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | osc |

The output codes at -40, 0, 27, 70 and 105 °C are -157, -64, 0, 102 and 183 at tt, -202,
-108, -42, 63 and 149 at slow, and -97, -5, 57, 154 and 229 at fast, each from a cal_skip
conversion with the trim code found at 27 °C (32 at every corner) and the oscillator's resistor
trim at code 8. The model, calibrated on its own, found code 32 at every corner, and converting
from the transistors' trim it gave the same codes at every check temperature and corner but
148 against 149 at 105 °C at slow. Its ramp equation is fitted at 27 °C alone, so the other
temperatures are predictions. At every corner and check temperature it predicts the front-end
deck's free ramps within 1.1 ns on the pulse (pulse_error figures), against +16 to -23 ns of the
earlier equation that folded the comparator's delay and the ramps' coupling into one capacitance
(design notes, Model). The fit gives 24.0 to 24.2 fF between the two ramp nodes at every corner,
the 24.4 fF that the extracted core holds. The accuracy stretch of 1.5 °C is missed at the fast
corner (1.64 °C at 70 °C), after the thick-oxide ramp resets removed a leakage that had flattened
the fast corner's bow; design review M6 and the oscillator trim in doc/design_notes.rst give the
history.

In the mismatch bench (20 samples on the extracted core, at the five check temperatures) the
model's residual is at most 0.363 °C (seed 2, at 105 °C) for the 27 °C calibration that every
figure takes, with every sample's own sensing resistors and judged against a nominal run at the
mean of the kit's draws. A power-up calibration at -40 °C would leave at most 0.519 °C (seed 2)
and one at 105 °C at most 0.481 °C (seed 15), over the 0.5 °C limit; the datasheet says to
calibrate at 27 °C. The terms below come from the same bench's DC runs, as 1σ over the 20 samples
and the largest magnitude, in °C after the 27 °C trim, at -40 and 105 °C. Their sum per sample is
at most 0.353 °C. The 200-sample record in doc/model_records.rst was made with the earlier model
and leakage sweep and has not been made again.

| Term | 1σ at -40 °C | worst at -40 °C | 1σ at 105 °C | worst at 105 °C |
|---|---|---|---|---|
| amplifier offset drift | 0.060 | -0.146 | 0.105 | -0.281 |
| sensing resistors (res_a, res_b) | 0.073 | +0.157 | 0.054 | +0.117 |
| ramp mirrors | 0.081 | -0.215 | 0.056 | +0.135 |
| inverter thresholds | 0.068 | +0.172 | 0.074 | -0.186 |
| calibration pair | 0.078 | +0.168 | 0.058 | +0.125 |
| trim rounding | 0.048 | -0.092 | 0.036 | -0.068 |
| ramp leakage | under 0.001 | under 0.001 | 0.001 | +0.002 |

The ladder's and the ramp capacitors' errors are pure ratios, which the trim removes at every
temperature. Over the 20 samples res_b sits -0.073 to +0.038% off the nominal (σ 0.030%) and
res_a -0.031 to +0.032%.

The noise bench's estimate of the code noise is 0.163, 0.171 and 0.219 LSB rms at -40, 27 and
105 °C at tt, 0.183, 0.192 and 0.237 at slow, and 0.143, 0.160 and 0.207 at fast, from .noise
of the held ramp nodes, the threshold inverters and the oscillator's flips, flicker noise from
1 Hz. The mirror and the generator lead it.

### Simulation cost

One ngspice thread a run. Both clean-clone runs below were made one after the other on this
machine, with nothing else running: the present sources (e1b34aa) and the sources before the
accuracy bench took the model's conversions (7ef67df), each `bash .ci/run` with an empty HOME on
8 cores under /usr/bin/time. This machine ran the same tt 105 °C conversion deck alone in 248 CPU
s (11 108 accepted timepoints), where an earlier session's machine took 124.7 to 140.7 CPU s for
it, so its CPU seconds count about twice those of the figures that earlier sessions recorded.

| Run | 7ef67df | e1b34aa |
|---|---|---|
| whole CI run | 38.6 min wall, 213.4 CPU min | 48.5 min wall, 202.4 CPU min (pending, ci_cpu) |
| accuracy bench, CPU of all its runs: tt, slow, fast | 1884 s, 1911 s, 1433 s | 2350 s, 2414 s, 1870 s, with the model's block benches (168, 170, 211 s) |
| model bench: block benches and three conversions, tt, slow, fast | 106 + 608 s, 95 + 555 s, 160 + 590 s | gone |
| extracted bench | 973 s | gone |
| mismatch bench, 20 samples | 637 s, three leakage sweeps of four failing at once | 626 s, five temperatures, from a settled operating point |
| noise bench, tt, slow, fast | | 79 s, 65 s, 90 s |

The conversions that went (the extracted bench and the model bench's nine) took 2730 CPU s. The
accuracy bench's own runs took 860 s more than in the run before them, about 16% more for the same
decks, the block benches at five temperatures 190 s more than the model bench's at four, and the
noise bench 230 s, so the whole run came out 5% lighter where a fifth was expected. The accuracy bench's runs follow one another, since signoff gives a command one core,
and with the block benches inside it the slowest corner sets a wall time of 48.5 minutes. A
conversion spends about 55 accepted timepoints a latch flip, and every flip is counted; the
design notes (Simulation cost) hold the profile and the attempts. At 202.4 CPU minutes the run
is twice the 100 aimed at, and a machine half as fast with 2 cores would not finish it in CI's
120 minutes; it stands in signoff/pending as ci_cpu. At the slow corner the 27 °C calibration and
the -40 °C conversion at 1.32 V stop on a timestep too small at reltol 1e-3 and are run again at
1e-4.

### Block areas

Device area of each block from `make area` (the sum of MOS gate, resistor and MIM areas, with
the generator's amplifiers inside it). The pass units of generators A and B are counted in the
core and those of generator O in the oscillator. Two blocks are drawn: the core measures 490.8 µm
by 232.1 µm (CORE_AREA µm²) and the oscillator 179.3 µm by 259.3 µm (OSC_AREA µm²), by signoff's
area figures, with the pictures in doc/core_layout.png and doc/osc_layout.png.

| Block | MOS µm² | Resistor µm² | MIM µm² | Total µm² |
|---|---|---|---|---|
| ota_n | 559 | 1 700 | 10 000 | 12 259 |
| ota_p | 325 | 260 | 10 000 | 10 585 |
| gen (one of three) | 1 266 | 1 960 | 23 364 | 26 590 |
| ladder | 28 | 21 499 | 0 | 21 527 |
| res_a | 0 | 8 741 | 0 | 8 741 |
| res_b | 0 | 17 576 | 0 | 17 576 |
| res_o | 31 | 3 633 | 0 | 3 664 |
| core | 6 756 | 12 477 | 8 502 | 27 735 |
| osc | 4 117 | 1 100 | 512 | 5 729 |
| nictherm | 14 734 | 70 905 | 79 106 | 164 745 |

## Benches

The system bench (benches/system.sp) runs the whole circuit from a cold supply ramp: power-up,
calibration at the corner's own supply and temperature, and one conversion. The accuracy bench
(nictherm/accuracy.py) is the corner's one set of whole-circuit conversions. It refuses a netlist
whose core is not the extracted one, runs the system deck at 27 °C and the corner's supply to
calibrate, then converts -40, 0, 70 and 105 °C, and -40 and 105 °C at 1.08 and 1.32 V, each in a
cal_skip run from the code found at 27 °C. It fits a line through -40 and 105 °C and prints the
worst error, the worst step per LSB between adjacent check temperatures, the code shift over the
supply range and the CPU time of its runs. Conversions run at reltol 1e-3 with rshunt = 1e12, and
one that stops on a timestep too small is run again at the configuration's 1e-4
(conversions_retried). Signoff gives a command bench one core, so its runs follow one another.

Beside the calibration, the accuracy bench runs the model's block benches at the corner: the
front end (benches/mismatch.sp with the whole ramp swept) in DC at the five check temperatures,
the ladder's taps and the oscillator's half period and first flip. The front end's free ramps at
27 °C give each channel's ramp equation, t = C V_th / i + t_d with C = C_0 + C_c (1 - i_o / i)
and t_d = d_0 + d_1 / i, where i is the channel's charging current and i_o the other channel's.
C_0 comes from the ramp node's own crossings at a tenth of the threshold and at the threshold,
C_c is the coupling between the two ramp nodes and t_d the time from run's edge to the
inverter's output that the charge does not hold, both from free ramps with the channel currents
scaled on the bench (A up and B down, then the reverse). The equation serves every temperature,
and the deck's free ramps at the other check temperatures are printed beside its prediction as
a diagnostic (free_ramp, ramp_error and pulse_error figures). The real-number model (model/)
then calibrates at 27 °C with the controller RTL under Verilator (model_trim against the
transistors' trim) and converts every check temperature from the transistors' trim, and the
bench prints the model's codes beside the transistors' and the worst difference at -40 and
105 °C (model_code_error_lsb) and at 0 and 70 °C (model_code_error_mid_lsb).

The mismatch bench (nictherm/mismatch.py) takes each of 20 fixed seeds through DC block benches
of the generators, sensing resistors, ramps and inverters at the five check temperatures, beside
a nominal run at the mean of the kit's draws, and prints each term's offset before trim and drift
after it. It feeds the same model with each sample's values and the nominal circuit's, each with
its own sensing resistors. Its residual is the sample's log ramp ratio A over B against the
nominal's after each one's own trim, less the rounding of the nominal's trim, weighed at each
temperature by channel B's nominal ramp time over the pulse's slope, as the term figures are.
The residual row takes the 27 °C calibration that every figure assumes, and the bench also
prints the residual for a power-up calibration at -40 °C and at 105 °C (residual_cal_m40_c,
residual_cal_105_c), from the calibration pair's operating points there.

The noise bench (nictherm/noise.py) estimates the code's noise from .noise, since ngspice has no
periodic noise analysis. Each ramp node is held at half its threshold and its current noise
(mirror, pass device, amplifiers, ladder, switches and sensing resistor) is integrated over the
ramp as a charge, each threshold inverter's input noise at its switching point is turned into
time by the ramp's slope, the reset switch adds kT/C, and the oscillator's jitter is taken over
the count's flips. It prints the code noise in LSB rms at -40, 27 and 105 °C and checks that the
kit's poly resistors make their thermal noise.

The search48 bench calibrates once on a bench-only copy of the top level whose channel offset
balances just below fine code 48, the hardest case for the search's wait after each change. The
osc bench times the oscillator alone at three supplies, with osc_clk loaded by its top-level
route and the routed controller's clock root, counts osc_clk edges in enables of 0.4 and 0.6
T_osc, and prints each ramp's MIM share (the MIM's capacitance over the charge that the ramp's
cascode delivers from 0.1 V to the threshold, over that step). The logic bench runs the controller's self-checking bench
(benches/logic_tb.sv) on the model under Verilator and the Icarus reset test, and the flow bench
(nictherm/flow.py) takes the controller through the stock OpenROAD flow and times the routed
design at the slow and fast library corners with a 5% derate. The model alone, without
transistor conversions, runs from benches/crossings.toml on the extracted blocks for `make records`.

The oscillator runs while pulse is high. Its latch flips at every ramp crossing and osc_clk
follows the latch, so the controller counts both edges, each in its own Gray counter gated by
pulse, and ramp A starts from a preset at about half the threshold, so the first flip comes half
a flip after enable and the count rounds to nearest. The controller is compiled by Verilator and
runs in ngspice's d_cosim. Its bench clock (10 MHz) is an XSPICE digital source, because it
reaches only the controller. Every control edge into the analog blocks leaves the co-simulation
through a bridge and passes a kit buffer inside nictherm. The power figure is the analog supply
current over the whole run and holds no power of the controller's logic. The oscillator's
resistor trim is at code 8 in every bench. A conversion whose done does not come within the
controller's time-out ends there and raises the fault output, and its count is discarded. The
logic bench makes a ramp that never crosses in every phase of the sequence, and the system bench
prints the fault bit, which the conversion_fault row holds at 0.

## Running it

The main job draws the core and the oscillator, builds the controller's model for ngspice, runs
one whole-circuit calibration and conversion at the typical corner with both blocks extracted, and
ends with a summary
in words: the trim code found, the channel offset before and after the search, the output code and
the temperature that code means by the typical corner's two-point fit. It takes about two CPU
minutes and leaves its runs in build/demo.

    make demo

The tests (unit tests of the measurement code and the controller's own testbench) are run by:

    make test

| Target | What it does |
|---|---|
| `make all` | the controller's co-simulation model, the real-number model and the logic benches |
| `make draw` | draws the core and the oscillator (build/layout/core.gds and osc.gds) with scripts/core_layout.py and scripts/osc_layout.py |
| `make layout` | draws both blocks, extracts them with `signoff extract` and writes the netlists that the whole-circuit benches simulate, each array's parallel units merged into one device (nictherm/units.py, build/units/) |
| `make flow` | the controller through the stock OpenROAD flow on sg13g2_stdcell, with its slacks |
| `make logic-bench` | the controller's self-checking bench on the model and the reset test |
| `make records` | the model's transfer curve at each corner and at the resistor crossings (the model's block benches from benches/crossings.toml), the search, and 200 mismatch samples, into doc/model_records.rst and its plots |
| `make signoff` | `signoff run` on signoff/nictherm.toml |
| `make crossings` | each block's shortest bench at the crossing corners, into doc/crossings.rst |
| `make otrim` | the accuracy and osc benches at three corners and the trim sweep, into doc/oscillator_trim.rst |
| `make area` | device area of each block |
| `make timeout-case` | the system deck on a bench-only copy of the core whose ramp A never crosses, a cal_skip conversion at tt that ends at the time-out, into tests/cases/system_timeout_tt.log (about 37 CPU minutes) |

CI runs `.ci/run`, which installs what it needs, builds everything from source, runs `make test`
and then `signoff run` on every configuration in signoff/, and prints signoff/pending.

The datasheet, doc/datasheet.rst, describes the IP for integration: pins, sequence, results at
every corner and the plots.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, and its own
configurations signoff/nictherm.toml, signoff/core.toml and signoff/osc.toml. Only a run whose last line is SIGNOFF
PASS is signed off. Rows that are not met yet, and parts not built yet, stand in signoff/pending
with their figure and reason. The circuits are simulated in ngspice 45 with the IHP SG13G2 models
under $PDK_ROOT. The controller runs inside ngspice through d_cosim as a Verilator model built by
ngspice's vlnggen, and its testbench runs in Icarus Verilog. The real-number model of the front end
and the controller's self-checking bench are built by Verilator, the reset test runs in Icarus, and
the controller is placed and routed by OpenROAD-flow-scripts ($FLOW_HOME) with Yosys. The core and
the oscillator are drawn with gdstk, and signoff checks them with KLayout (DRC), Netgen (LVS) and
Magic (extraction). Python 3 with pytest,
numpy and gdstk runs the scripts and tests, and matplotlib draws the plots of `make records`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit per block, and the analog top level nictherm |
| rtl/ | the controller, ctrl.sv |
| model/ | the real-number model of the ladder, generators, core and oscillator, and its run top |
| flow/ | the controller's OpenROAD configuration, constraints and hooks |
| benches/ | ngspice benches, the controller's co-simulation wrapper, the bench harness and the crossing configuration |
| nictherm/ | bench scripts, the measurements they make, the oscillator trim sweep and the model records |
| scripts/ | the drawing scripts of the core and the oscillator and their common helpers, the block-area and wire-load estimate, the gm/ID table generator |
| tables/ | gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, generated by scripts/gmid.py |
| tests/ | unit tests, the controller testbench, deck cases in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review table, the design notes, the crossing results, the trim sweep and the layout pictures |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
