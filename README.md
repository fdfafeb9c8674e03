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
        │ gen A  │        │ gen B  │        │ gen O  │   ota_n + ota_p + NMOS pass
        └─┬────┬─┘        └─┬────┬─┘        └─┬────┬─┘
 force/sense   gate_a         gate_b   force/sense  gate_o
          ▼    ▼            ▼    ▼            ▼      ▼
 res_a ─┬─ core: cal switches, rppd pair, ─┐   res_o    osc ── osc_clk
 res_b ─┘  pass arrays and mirrors, ramps, │  (rsil +    ▲ en = pulse
           inverters, XOR, latch           │   rhigh,    │
           pulse   sign   done ────────────┘   trim)     │
             ▼       ▼      ▼                            │
           ctrl (SystemVerilog, bench clock) ─ code[11:0], offset_before, offset_after, fine, ready, fault
             ▲ trim_in[5:0], cal_skip
```

## Results

The figures come from the `signoff run` of the clean-clone CI run of the committed sources
(`bash .ci/run` with an empty HOME on 8 cores), each from the bench named in the last column. The
corners are tt (1.2 V, 27 °C), slow (ss, wcs resistors and capacitors, 1.08 V, -40 °C) and fast
(ff, bcs, 1.32 V, 105 °C). The Netlist column says what was simulated: "extracted" is the whole
circuit with the core and the oscillator as drawn and extracted with capacitance (each array's
parallel units merged into one device) and every other block on its schematic with its estimated
wire loads; the accuracy bench refuses a netlist whose core is not the extracted one. Figures
marked model come from the real-number model, fed by block benches at the same corner inside the
accuracy bench. Rows marked pending stand in signoff/pending. The datasheet, doc/datasheet.rst,
holds the same table with the plots.

| Row | Limit | tt | slow | fast | Netlist | Bench |
|---|---|---|---|---|---|---|
| function_typical, accuracy_extracted: error after the 27 °C calibration and the two-point fit | ≤ 2.0 °C, tt | 0.67 °C | | | extracted | accuracy |
| accuracy: the same, each corner with its own fit | ≤ 2.5 °C | 0.67 °C | 1.40 °C | 1.08 °C | extracted | accuracy |
| accuracy_stretch | ≤ 1.5 °C (stretch) | met | met | met | extracted | accuracy |
| resolution | ≤ 0.5 °C/LSB | 0.430 | 0.444 | 0.438 | extracted | accuracy |
| code noise, worst of -40, 27 and 105 °C, estimate from .noise (project row) | ≤ 0.3 LSB rms | 0.217 | 0.226 | 0.214 | extracted | noise |
| supply: code shift from 1.08 to 1.32 V at -40 and 105 °C | ≤ 2.0 °C | 0.85 °C | 1.73 °C | 0.42 °C | extracted | accuracy |
| conversion, start of run to result (stretch row) | ≤ 15 µs (stretch) | 10.8 µs | 13.1 µs | 8.9 µs | extracted | accuracy |
| calibration (offset after trim) | ≤ 1 LSB | 0 LSB | 0 LSB | 0 LSB | extracted | system |
| average power of the analog supply (vdd) over calibration and one conversion | ≤ 160 µW, tt | 138.5 µW | | | extracted | system |
| model_agreement: model against transistors at -40 and 105 °C, from the transistors' trim | ≤ 2 LSB | 0 LSB | 0 LSB | 0 LSB | model and extracted | accuracy |
| model_agreement_mid: the same at 0 and 70 °C (project row) | ≤ 2 LSB | 0 LSB | 0 LSB | 0 LSB | model and extracted | accuracy |
| model_trim: the model's own calibration against the transistors' trim (project row) | ≤ 1 code | 0 | 0 | 0 | model and extracted | accuracy |
| residual channel mismatch after trim, worst of 20 samples, sensing resistors in | ≤ 0.5 °C | 0.422 °C | | | model fed by extracted | mismatch |
| controller bench on the model, failed checks of 3334 | 0 | 0 | | | model | logic |
| controller outputs unknown after reset (Icarus) | 0 | 0 | | | RTL | logic |
| routed controller: setup slack, hold slack, route violations (slow and fast libraries, 5% derate) | ≥ 0, ≥ 0, 0 | 20.49 ns, 0.120 ns, 0 | | | routed | flow |
| search with an offset that balances just below code 48 on the pair (project rows) | code 47 or 48, ≤ 1 LSB after | 47, 0 LSB | | | extracted | search48 |
| ramp current change over the converting ramp, to 100 ns before done | ≤ 0.02% | 0.0022% | 0.0022% | 0.0066% | extracted | system |
| conversions ended at the time-out, fault flag (project row) | 0 | 0 | 0 | 0 | extracted | system |
| phase margin, worst of three generators, two modes, -40 and 105 °C | ≥ 45° | 56.6° | 62.4° | 49.4° | extracted blocks | loop_a, loop_b, loop_o |
| start-up to 1% | ≤ 20 µs | 8.7 µs | 12.3 µs | 7.3 µs | extracted blocks | startup at -40 and 105 °C |
| start-up to 0.02%, ramp mirrors' currents (project row) | ≤ 15 µs | 11.82 µs | 14.80 µs | 10.72 µs | extracted blocks | startup at -40 and 105 °C |
| ladder largest and smallest step | 1.1 and 0.9 units | 1.003, 0.997 | 1.006, 0.992 | 1.024, 0.996 | schematic | ladder, all 64 codes |
| core pulse share, A on the larger current and B (project rows) | 7 to 11% | 9.06, 9.09% | 9.24, 9.27% | 8.72, 8.77% | extracted core | core (signoff/core.toml) |
| core offset between the two orders (project row) | ±0.3% | 0.017% | 0.016% | 0.022% | extracted core | core |
| oscillator half period on a kit-resistor bias (project row) | 7 to 60 ns | 15.65 ns | 27.83 ns | 8.69 ns | extracted oscillator | osc_alone (signoff/osc.toml) |
| oscillator MIM share of each ramp node, smaller ramp (project row) | ≥ 80% | 80.7% | 82.9% | 78.7% (pending) | extracted oscillator | osc |
| oscillator delay share of a half period at 1.08 V | ≤ 3% | 4.82% (pending) | 6.51% (pending) | 3.40% (pending) | extracted oscillator | osc |
| T_osc change from 1.08 to 1.32 V | ≤ 1% | 0.94% | 0.81% | 1.56% (pending) | extracted oscillator | osc |
| first osc_clk edge after enable | 0.4 to 0.6 flip | 0.557 | 0.557 | 0.590 | extracted oscillator | osc |
| latch reset edge after en falls | ≥ 1 ns | 5.00 ns | 4.75 ns | 5.40 ns | extracted oscillator | osc |
| counts for enables of 0.4 and 0.6 of a flip | 0 and 1 | 0, 1 | 0, 1 | 0, 1 | extracted oscillator | osc |

A cal_skip start takes about 460 cycles from start to ready (46 µs at 10 MHz), because every
conversion restarts the generators, so a conversion from start fails the 15 µs stretch. The
controller's logic, on the core supply, is not included in the power row, and its power has not
been measured.

T_osc is 33.00, 45.14 and 25.36 ns at tt, slow and fast on the extracted oscillator (osc
bench), whose 16 µm MIM ramps hold 80.7, 82.9 and 78.7% of each ramp node. The output
codes at -40, 0, 27, 70 and 105 °C are -157, -64, -1, 102, 184 at tt, -193, -103, -41, 60, 143 at slow, and -101, -5, 59, 161, 241 at
fast, each from a cal_skip conversion with the trim code found at 27 °C (32, 32, 32 at tt, slow and fast) and the
oscillator's resistor trim at code 8. The model, calibrated on its own, found codes 32, 32, 32 at tt, slow and fast, and
converting from the transistors' trim it gave -157, -64, 0, 102, 184 at tt; -193, -103, -41, 60, 143 at slow; -101, -5, 59, 161, 241 at fast. Its ramp equation is fitted at 27 °C
alone, so the other temperatures are predictions; the fit gives 24.5 to 24.8 fF between the two ramp
nodes, which the redrawn core's extraction holds as wiring between ramp_a and ramp_b.

The supply row at the slow corner reads 1.73 °C against 0.83 °C before the oscillator was
reworked and drawn, 0.27 °C inside its 2.0 °C limit; the cause was not analysed.

In the mismatch bench (20 samples on the extracted blocks, at the five check temperatures) the
model's residual is at most 0.422 °C for the 27 °C calibration that every figure takes, with
every sample's own sensing resistors and judged against a nominal run at the mean of the kit's
draws. A power-up calibration at -40 °C would leave at most 0.422 °C and one at 105 °C at most
0.609 °C; the datasheet says to calibrate at 27 °C. The per-term table of the earlier run and
the 200-sample record in doc/model_records.rst were not made again on the redrawn blocks.

The noise bench's estimate of the code noise, worst of -40, 27 and 105 °C, is 0.217, 0.226
and 0.214 LSB rms at tt, slow and fast, from .noise of the held ramp nodes, the threshold
inverters and the oscillator's flips, flicker noise from 1 Hz. The mirror and the generator lead
it.

### Simulation cost

One ngspice thread a run. The latest clean-clone run of the committed sources (`bash .ci/run`
with an empty HOME on 8 cores under /usr/bin/time) took 24.4 min wall and 100.2 CPU minutes, and
its accuracy bench 1149, 1057 and 983 CPU s at tt, slow and fast. An earlier clean-clone run of the
same circuit, benches and configurations (e6bb91f, which differs in documents and signoff/pending
alone) took 53.4 min wall and 224.5 CPU minutes, its accuracy bench 2648, 2328 and 2308 CPU s and
its mismatch bench's 20 samples 683 s, and printed the same figures. The decks of those runs hold
no `rusage`, so the difference was not traced to timepoints or to the time a point. The design
notes (Simulation cost) hold an earlier case of the same deck taking 2.3 times the CPU for the same
timepoints. Before the pass arrays moved into the core and the oscillator was drawn, the run took
48.5 min and 202.4 CPU minutes. Two earlier clean-clone runs of e6bb91f's sources failed and
were mended: the first (72.7 min wall, 312.5 CPU minutes, with two development decks running beside
it) on the planted layout fault's build and three benches, the second (46.3 min wall, 201.9 CPU
minutes) on the slow corner's front-end free ramp, which stopped the accuracy bench there early.

The system deck at tt, timed with `rusage all` side by side on this machine, spends nearly all of
its time loading the devices (16 199 to 16 620 timepoints, 13.4 to 15.3 ms a point). Magic's flat
netlist of the redrawn core (142 MOS, every pass unit and dummy its own device) cost 12% more a
point than the old drawing (98 MOS), and the netlist with each array's units merged (100 MOS,
`make layout`) 3% more; the drawn oscillator's merged netlist holds 44 MOS against 109 units and
dummies, beside 66 resistor segments and 566 wiring capacitors. The rest of the increase over the
earlier run was not profiled; the design notes (Simulation cost) hold the earlier profile and the
attempts. Both runs are over the 100 CPU minutes aimed at, and the cost stands in signoff/pending
as ci_cpu.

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
through a bridge and passes a kit buffer inside nictherm. The power figure is vdd times the analog
supply's current averaged from the supply ramp to ready. The oscillator's resistor trim is at
code 8 in every bench. A conversion whose done does not come within the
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
