import math
from pathlib import Path

import pytest

from nictherm import frontend
from nictherm.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
# the case sweeps hold three temperatures
CASE_TEMPS_C = (-40, 27, 105)


def test_sweep_gives_thresholds_and_mirror_currents():
    values = frontend.sweep_values((CASES / "mismatch_sweep.txt").read_text(),
                                   (CASES / "mismatch_leakage.txt").read_text(), 1.2, CASE_TEMPS_C)
    assert values["vth_a_t-40"] == pytest.approx(0.552)
    assert values["vth_b_t-40"] == pytest.approx(0.558)
    assert values["mirror_a_t-40"] == pytest.approx(12.5e-6 / 20 * 1.012)
    assert values["mirror_b_t105"] == pytest.approx(12e-6 / 20 * 0.982)
    assert values["i_b_t27"] == pytest.approx(10e-6)
    assert values["v_a_t27"] == pytest.approx(0.601)
    assert values["v_b_t27"] == pytest.approx(0.599)
    assert values["leak_a_t27"] == pytest.approx(2.2e-9)
    assert values["leak_b_t105"] == pytest.approx(5.6e-9)


def test_sweep_missing_or_garbled_fails():
    text = (CASES / "mismatch_sweep.txt").read_text()
    leakage = (CASES / "mismatch_leakage.txt").read_text()
    with pytest.raises(MeasurementError):
        frontend.sweep_values("\n".join(text.splitlines()[:-1]), leakage, 1.2, CASE_TEMPS_C)
    with pytest.raises(MeasurementError):
        frontend.sweep_values(text.replace("5.5000000000e-01", "5.5O00000000e-01", 1), leakage, 1.2, CASE_TEMPS_C)
    with pytest.raises(MeasurementError):
        frontend.sweep_values(text.replace("vprobe_b#branch", "vprobe_c#branch"), leakage, 1.2, CASE_TEMPS_C)
    with pytest.raises(MeasurementError):
        frontend.sweep_values(text, leakage, 3.0, CASE_TEMPS_C)
    with pytest.raises(MeasurementError):
        frontend.sweep_values("", leakage, 1.2, CASE_TEMPS_C)
    with pytest.raises(MeasurementError):
        frontend.sweep_values(text, "\n".join(leakage.splitlines()[:5]), 1.2, CASE_TEMPS_C)


def test_log_values_missing_or_garbled_fail():
    names = ["vdd", "cap_a"]
    assert frontend.raw_values("raw_vdd = 1.2\nraw_cap_a = 6.4e-12\n", names) == {"vdd": 1.2, "cap_a": 6.4e-12}
    with pytest.raises(MeasurementError):
        frontend.raw_values("raw_vdd = 1.2\n", names)
    with pytest.raises(MeasurementError):
        frontend.raw_values("raw_vdd = 1.2\nraw_cap_a = \n", names)
    with pytest.raises(MeasurementError):
        frontend.raw_values("raw_vdd = 1.2\nraw_cap_a = nan\n", names)
    with pytest.raises(MeasurementError):
        frontend.raw_values("raw_vdd = 1.2\nraw_cap_a = -6.4e-12\n", names)


def test_nominal_header_drops_mismatch_but_keeps_the_resistors():
    header = ("* tt sample 3\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
              ".lib /kit/cornerCAP.lib cap_typ_mismatch\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n")
    nominal = frontend.nominal_header(header)
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in nominal
    assert ".lib /kit/cornerCAP.lib cap_typ\n" in nominal
    assert ".lib /kit/cornerRES.lib res_typ_mismatch\n" in nominal
    assert "mos_tt_mismatch" not in nominal and ".option seed=3" in nominal
    with pytest.raises(MeasurementError):
        frontend.nominal_header(nominal)


NETLIST = """.subckt res_b hi lo vss
xr hi lo vss rhigh w=20u l=846u
cw_hi hi vss 1.3f
.ends
.subckt core vdd vss pair_a_hi
X11 net_243 pair_a_hi vss rppd l=0.15m w=5.2u b=0
X12 net_243 vss vss sg13_lv_nmos w=1u l=1u
xlong a b
+ vss rsil w=1u l=8741u
xcell a b vdd vss sg13g2_buf_1
.ends
"""


def test_nominal_netlist_holds_every_kit_resistor_at_its_mean():
    text = frontend.nominal_netlist(NETLIST)
    assert "xr hi lo vss rhigh w=20u l=846u mm_ok=0\n" in text
    assert "X11 net_243 pair_a_hi vss rppd l=0.15m w=5.2u b=0 mm_ok=0\n" in text
    assert "+ vss rsil w=1u l=8741u mm_ok=0\n" in text
    assert text.count("mm_ok=0") == 3
    assert "sg13_lv_nmos w=1u l=1u\n" in text and "sg13g2_buf_1\n" in text
    with pytest.raises(MeasurementError):
        frontend.nominal_netlist(text)
    with pytest.raises(MeasurementError):
        frontend.nominal_netlist("xcell a b vdd vss sg13g2_buf_1\n")


def test_every_front_end_deck_loops_over_the_bench_temperatures():
    assert frontend.deck_temps(frontend.DECK.read_text()) == frontend.TEMPS_C
    loop = "foreach temp_now -40 0 27 70 105\n"
    pair = "foreach pair_temp -40 27 105\n"
    assert frontend.deck_temps(loop + pair) == frontend.TEMPS_C
    with pytest.raises(MeasurementError):
        frontend.deck_temps("foreach temp_now -40 27 105\n" + pair)
    with pytest.raises(MeasurementError):
        frontend.deck_temps(loop + "foreach pair_temp -40 105\n")
    with pytest.raises(MeasurementError):
        frontend.deck_temps(loop)
    with pytest.raises(MeasurementError):
        frontend.deck_temps("echo no loop\n")


def pair_lines(temps=frontend.PAIR_TEMPS_C):
    return "\n".join(f"cal {temp} {kind}_{channel} = {value}" for temp in temps for channel in "ab"
                     for kind, value in (("i", 1.0e-05 + 1e-8 * temp), ("v", 0.6))) + "\n"


def test_pair_values_at_every_pair_temperature():
    values = frontend.pair_values("note\n" + pair_lines())
    assert values["i_b_cal_t-40"] == pytest.approx(1.0e-05 - 4e-7)
    assert values["i_a_cal_t105"] == pytest.approx(1.0e-05 + 1.05e-6)
    assert values["v_b_cal_t27"] == 0.6 and len(values) == 12


def test_pair_values_refuse_a_missing_garbled_or_negative_value():
    with pytest.raises(MeasurementError):
        frontend.pair_values(pair_lines((-40, 27)))
    with pytest.raises(MeasurementError):
        frontend.pair_values(pair_lines().replace("= 0.6", "= 0.6O", 1))
    with pytest.raises(MeasurementError):
        frontend.pair_values(pair_lines().replace("= 0.6", "= -0.6", 1))
    with pytest.raises(MeasurementError):
        frontend.pair_values(pair_lines().replace("= 0.6", "= ", 1))


# a free ramp: run rises at 0.5 us, A's node rises at 80 mV/us from 0.6 us and B's at 60 mV/us
# from 0.62 us, each inverter falls 20 ns after its node passes 0.55 V
def free_wave(slopes=(0.08e6, 0.06e6), starts=(0.6e-6, 0.62e-6), delay=20e-9, vdd=1.2):
    rows = []
    for step in range(1501):
        time = 10e-9 * step
        row = [time, vdd if time >= 0.5e-6 else 0.0]
        nodes = [max(0.0, slope * (time - start)) for slope, start in zip(slopes, starts)]
        crossed = [start + 0.55 / slope + delay for slope, start in zip(slopes, starts)]
        outputs = [0.0 if time >= cross + 20e-9 else vdd if time <= cross - 20e-9 else vdd * (cross + 20e-9 - time) / 40e-9
                   for cross in crossed]
        rows.append(row + nodes + outputs)
    return "\n".join([" ".join(frontend.FREE_COLUMNS)] + [" ".join(f"{value:.12e}" for value in row) for row in rows])


def test_free_ramp_times_each_edge():
    times = frontend.free_ramp(free_wave(), 1.2, {"a": 0.55, "b": 0.55}, 27)
    # run steps between the samples at 0.49 and 0.5 us, so its edge reads half way
    assert times["a"]["start"] == pytest.approx(0.495e-6)
    assert times["a"]["low"] == pytest.approx(0.6e-6 + 0.055 / 0.08e6)
    assert times["a"]["threshold"] == pytest.approx(0.6e-6 + 0.55 / 0.08e6)
    assert times["b"]["threshold"] == pytest.approx(0.62e-6 + 0.55 / 0.06e6)
    assert times["a"]["out"] == pytest.approx(0.6e-6 + 0.55 / 0.08e6 + 20e-9)
    assert times["b"]["out"] == pytest.approx(0.62e-6 + 0.55 / 0.06e6 + 20e-9)


def test_free_ramp_refuses_a_ramp_that_never_crosses_or_a_garbled_wave():
    with pytest.raises(MeasurementError):
        frontend.free_ramp(free_wave(slopes=(0.08e6, 0.03e6)), 1.2, {"a": 0.55, "b": 0.55}, 27)
    with pytest.raises(MeasurementError):
        frontend.free_ramp(free_wave().replace("e-", "x-", 1), 1.2, {"a": 0.55, "b": 0.55}, 27)
    with pytest.raises(MeasurementError):
        frontend.free_ramp(free_wave().replace("xcore.cross_b", "xcore.cross_c"), 1.2, {"a": 0.55, "b": 0.55}, 27)


def test_ramp_point_parts_capacitance_from_delay():
    # 0.5 uA into 6.6 pF from 0.6 us, with 0.1 us from run's edge to the ramp's start and 20 ns
    # of inverter delay
    voltages = [0.01 * index for index in range(61)]
    slope = 0.5e-6 / 6.6e-12
    times = {"start": 0.5e-6, "low": 0.6e-6 + 0.055 / slope, "threshold": 0.6e-6 + 0.55 / slope,
             "out": 0.6e-6 + 0.55 / slope + 20e-9}
    point = frontend.ramp_point(times, voltages, [0.5e-6] * 61, 0.55)
    assert point["cap"] == pytest.approx(6.6e-12)
    assert point["current"] == pytest.approx(0.5e-6)
    assert point["delay"] == pytest.approx(120e-9)
    # the same edges read against twice the current give twice the capacitance and the same delay
    doubled = frontend.ramp_point(times, voltages, [1e-6] * 61, 0.55)
    assert doubled["cap"] == pytest.approx(13.2e-12) and doubled["delay"] == pytest.approx(120e-9)


def test_ramp_equation_fits_coupling_and_delay():
    # 24 fF between the ramps: a node rising 1.25 times faster than the other sees 0.2 of it
    points = [{"current": current, "other": other, "cap": 6.59e-12 + 24e-15 * (1 - other / current),
               "delay": 15e-9 + 2.5e-15 / current}
              for current, other in ((0.5e-6, 0.5e-6), (0.625e-6, 0.4e-6), (0.4e-6, 0.625e-6))]
    equation = frontend.ramp_equation(points)
    assert equation["cap"] == pytest.approx(6.59e-12)
    assert equation["couple"] == pytest.approx(24e-15)
    assert equation["delay"] == pytest.approx(15e-9)
    assert equation["delay_slope"] == pytest.approx(2.5e-15)
    assert frontend.ramp_time(equation, 0.5e-6, 0.4e-6, 1.1e6) == pytest.approx(
        (6.59e-12 + 24e-15 * 0.2) * 1.1e6 + 20e-9)
    # the slower channel loses capacitance, so swapping the currents turns the term's sign
    assert frontend.ramp_time(equation, 0.4e-6, 0.5e-6, 1.1e6) == pytest.approx(
        (6.59e-12 - 24e-15 * 0.25) * 1.1e6 + 15e-9 + 2.5e-15 / 0.4e-6)
    with pytest.raises(MeasurementError):
        frontend.ramp_equation(points[:1])
    with pytest.raises(MeasurementError):
        frontend.ramp_equation([points[0], dict(points[0])])


def test_deck_puts_the_netlist_before_the_generator():
    header = "* tt sample 1\n.lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1\n"
    text = frontend.deck_text(frontend.DECK, "title", header, "/tmp/cells.spice", "/kit")
    assert text.index(".include /tmp/cells.spice") < text.index("gen.spice")
    assert text.index(".include /tmp/cells.spice") < text.index("/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell")
    assert "$ROOT" not in text
    with pytest.raises(MeasurementError):
        frontend.deck_text(frontend.DECK, "title", "* empty\n", "/tmp/cells.spice", "/kit")


EXTRACTED_RAMPS = """* core as extracted, ramp units and a dummy
.subckt core vdd vss ramp_a ramp_b
X10 vss vss cap_cmim l=32.6u w=32.6u
X31 ramp_a vss cap_cmim l=32.6u w=32.6u
X38 ramp_b vss cap_cmim l=32.6u w=32.6u
X53 ramp_b vss cap_cmim l=32.6u w=32.6u
X57 ramp_a vss cap_cmim l=32.6u w=32.6u
.ends
.subckt other ramp_a vss
X99 ramp_a vss cap_cmim l=1u w=1u
.ends
"""


def test_ramp_capacitors_takes_the_units_of_each_ramp_from_the_core():
    found = frontend.ramp_capacitors(EXTRACTED_RAMPS)
    assert found == {"a": ["x31", "x57"], "b": ["x38", "x53"]}
    schematic = "\n".join([".subckt core ramp_a ramp_b vss",
                           "xramp_b1 ramp_b vss cap_cmim w=32.6u l=32.6u",
                           "xramp_a1 ramp_a vss cap_cmim w=32.6u l=32.6u", ".ends"])
    assert frontend.ramp_capacitors(schematic) == {"a": ["xramp_a1"], "b": ["xramp_b1"]}


def test_ramp_capacitors_refuses_a_lopsided_or_missing_core():
    with pytest.raises(MeasurementError):
        frontend.ramp_capacitors(EXTRACTED_RAMPS.replace("X53 ramp_b", "X53 vss"))
    with pytest.raises(MeasurementError):
        frontend.ramp_capacitors(EXTRACTED_RAMPS.replace(".subckt core", ".subckt nocore"))


def test_with_capacitors_rewrites_both_sums():
    deck = "let cap_a = @c.xcore.xramp_a1.c1[c]\nlet cap_b = @c.xcore.xramp_b1.c1[c]\necho done\n"
    text = frontend.with_capacitors(deck, {"a": ["x31", "x57"], "b": ["x38", "x53"]})
    assert "let cap_a = @c.xcore.x31.c1[c] + @c.xcore.x57.c1[c]" in text
    assert "let cap_b = @c.xcore.x38.c1[c] + @c.xcore.x53.c1[c]" in text
    with pytest.raises(MeasurementError):
        frontend.with_capacitors("echo done\n", {"a": ["x31"], "b": ["x38"]})


def test_ramp_integral_of_a_constant_and_a_falling_current():
    voltages = [0.01 * index for index in range(61)]
    assert frontend.ramp_integral(voltages, [1e-6] * 61, 0.55) == pytest.approx(0.55e6)
    # current falling linearly from 2 to 1 uA over 0.5 V: integral is ln 2 / 2 uA per V
    falling = [2e-6 - 2e-6 * voltage for voltage in voltages]
    assert frontend.ramp_integral(voltages, falling, 0.5) == pytest.approx(0.5e6 * 0.6931, rel=1e-3)
    with pytest.raises(MeasurementError):
        frontend.ramp_integral(voltages[10:], [1e-6] * 51, 0.55)
    with pytest.raises(MeasurementError):
        frontend.ramp_integral(voltages, [-1e-6] * 61, 0.55)


# a hand-built front end: A and B force 0.6 V on 60 and 75 kOhm, gains 0.998 and 1.003, and the
# mirrors give k = 1/20 and 1/25 at 0 V, falling by 2% to 0.6 V; B's ramp leaks 1 nA
VOLTAGES = [0.01 * index for index in range(61)]
CURRENTS = {"a": 0.6 / 60e3, "b": 0.6 / 75e3}
RATIOS = {"a": 1 / 20, "b": 1 / 25}
GAINS = {"a": 0.998, "b": 1.003}
LEAKS = {"a": 0.0, "b": 1e-9}
THRESHOLD = 0.55


def mirror_current(channel, voltage, temp):
    return RATIOS[channel] * CURRENTS[channel] * (1 - 0.02 * voltage / 0.6) * (1 + 1e-4 * (temp - 27))


def built_run(probe_sign=-1):
    run = {"cap_a": 6.4e-12, "cap_b": 6.5e-12}
    for temp in frontend.PAIR_TEMPS_C:
        run.update({f"i_a_cal_t{temp}": 10e-6, f"i_b_cal_t{temp}": 10.1e-6, f"v_a_cal_t{temp}": 0.6,
                    f"v_b_cal_t{temp}": 0.603 + 1e-5 * (temp - 27)})
    rows = []
    for temp in frontend.TEMPS_C:
        for channel in frontend.CHANNELS:
            tag = f"{channel}_t{temp}"
            run[f"i_{tag}"] = CURRENTS[channel]
            run[f"v_{tag}"] = 0.6 * GAINS[channel]
            run[f"ref_{tag}"] = 0.6
            run[f"vth_{tag}"] = THRESHOLD
            run[f"leak_{tag}"] = LEAKS[channel]
            run[f"mirror_{tag}"] = mirror_current(channel, THRESHOLD, temp) - LEAKS[channel]
        for voltage in VOLTAGES:
            # the probe takes the charging current, so its branch current is negative
            probe = {channel: probe_sign * (mirror_current(channel, voltage, temp) - LEAKS[channel])
                     for channel in "ab"}
            rows.append([voltage, 0, 0, 0, 0, 0, 0, 0, 0, 0, voltage, voltage, 0, 0, probe["a"], probe["b"]])
    header = " ".join(frontend.SWEEP_COLUMNS)
    sweep = "\n".join([header] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n"
    return run, sweep


def test_whole_ramps_integrate_the_charging_current_with_its_sign():
    run, sweep = built_run()
    integrals = frontend.whole_ramps(sweep, run)
    for temp in frontend.TEMPS_C:
        for channel in frontend.CHANNELS:
            # integral of dV / (I0 (1 - a V) - leak), closed form
            start = RATIOS[channel] * CURRENTS[channel] * (1 + 1e-4 * (temp - 27))
            slope = start * 0.02 / 0.6
            exact = math.log((start - LEAKS[channel]) / (start - LEAKS[channel] - slope * THRESHOLD)) / slope
            assert integrals[(channel, temp)] == pytest.approx(exact, rel=1e-4)
    assert integrals[("a", 27)] == pytest.approx(THRESHOLD / (RATIOS["a"] * CURRENTS["a"]) * 1.00924, rel=1e-3)
    _, flipped = built_run(probe_sign=1)
    with pytest.raises(MeasurementError):
        frontend.whole_ramps(flipped, run)
    with pytest.raises(MeasurementError):
        frontend.whole_ramps("\n".join(sweep.splitlines()[:-3]), run)


EQUATIONS = {"a": {"cap": 6.55e-12, "couple": 24e-15, "delay": 15e-9, "delay_slope": 2e-15},
             "b": {"cap": 6.6e-12, "couple": 20e-15, "delay": 17e-9, "delay_slope": 1e-15}}


def model_ramp(out, channel):
    def charging(name):
        return out[f"mirror_{name}"] * CURRENTS[name] - out[f"leak_{name}"]
    own, other = charging(channel), charging("b" if channel == "a" else "a")
    capacitance = out[f"cap_{channel}"] + out[f"couple_{channel}"] * (1 - other / own)
    return (capacitance * out[f"vth_{channel}"] / own + out[f"delay_{channel}"]
            + out[f"delay_slope_{channel}"] / own)


def test_front_end_values_from_a_known_run():
    run, sweep = built_run()
    integrals = frontend.whole_ramps(sweep, run)
    values = frontend.frontend_values(run, integrals, EQUATIONS)
    for channel in frontend.CHANNELS:
        for temp in frontend.TEMPS_C:
            out = values[temp]
            for name, value in EQUATIONS[channel].items():
                assert out[f"{name}_{channel}"] == value
            assert out[f"gain_{channel}"] == pytest.approx(GAINS[channel])
            assert out[f"r_{channel}"] == pytest.approx({"a": 60e3, "b": 75e3}[channel] * GAINS[channel])
            assert out[f"vth_{channel}"] == THRESHOLD
            assert out[f"leak_{channel}"] == LEAKS[channel]
            # averaged ratio with the leakage added back: slightly under k at 0 V
            averaged = (THRESHOLD / integrals[(channel, temp)] + LEAKS[channel]) / CURRENTS[channel]
            assert out[f"mirror_{channel}"] == pytest.approx(averaged)
            at_zero = RATIOS[channel] * (1 + 1e-4 * (temp - 27))
            assert 0.985 * at_zero < out[f"mirror_{channel}"] < at_zero
    # the model's ramp at each temperature is the ramp equation on that temperature's integral
    for temp in (27, 105):
        for channel, other in (("a", "b"), ("b", "a")):
            integral = integrals[(channel, temp)]
            expected = frontend.ramp_time(EQUATIONS[channel], THRESHOLD / integral,
                                          THRESHOLD / integrals[(other, temp)], integral)
            assert model_ramp(values[temp], channel) == pytest.approx(expected, rel=1e-9)
    assert values[27]["gain_cal_b"] == pytest.approx(0.603 / 0.6)
    assert values[27]["r_pair_b"] == pytest.approx(0.603 / 10.1e-6)
    assert values[105]["gain_cal_b"] == pytest.approx(0.60378 / 0.6)
    assert values[-40]["r_pair_b"] == pytest.approx(0.60233 / 10.1e-6)
    assert "gain_cal_a" not in values[70]


def test_front_end_values_without_the_whole_ramp_take_the_drawn_capacitance():
    run, _ = built_run()
    values = frontend.frontend_values(run)
    assert values[70]["cap_b"] == 6.5e-12
    assert values[70]["couple_b"] == 0 and values[70]["delay_a"] == 0 and values[70]["delay_slope_a"] == 0
    assert values[70]["mirror_a"] == pytest.approx(mirror_current("a", THRESHOLD, 70) / CURRENTS["a"])


def write_folder(folder, currents, cap=6.6e-12, couple=24e-15, delay=(15e-9, 2e-15), threshold=0.55, vdd=1.2):
    """A front-end run's files with constant charging currents: currents[key] is (i_a, i_b) at
    every check temperature and in the scaled sweeps "high" and "low", whose free ramp runs A on
    its own scale beside B on the other. Each node rises from 0.6 us
    with the coupled capacitance and its inverter falls the delay after the node's threshold."""
    def sweep_rows(pair):
        rows = []
        for step in range(67):
            voltage = 0.01 * step
            rows.append([voltage] + [0] * 9 + [voltage, voltage, 0, 0, -pair[0], -pair[1]])
        return rows

    def text(columns, rows):
        return "\n".join([" ".join(columns)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]) + "\n"

    for temp in frontend.TEMPS_C:
        (folder / f"sweep_{temp}").write_text(text(frontend.SWEEP_COLUMNS, sweep_rows(currents[temp])))
    # each scaled sweep scales both channels alike, as the deck's does
    for scale in frontend.SCALES:
        (folder / f"scaled_{scale}").write_text(text(frontend.SWEEP_COLUMNS, sweep_rows(currents[scale])))
    for key, pair in {**{temp: currents[temp] for temp in frontend.TEMPS_C}, **currents}.items():
        if key in ("high", "low"):
            pair = (currents[key][0], currents[frontend.OTHER_SCALE[key]][1])
        slopes = [own / (cap + couple * (1 - other / own)) for own, other in (pair, pair[::-1])]
        outs = [0.6e-6 + threshold / slope + delay[0] + delay[1] / own for slope, own in zip(slopes, pair)]
        rows = []
        for step in range(1501):
            time = 10e-9 * step
            run = vdd * min(1.0, max(0.0, (time - 0.49e-6) / 20e-9))
            nodes = [max(0.0, slope * (time - 0.6e-6)) for slope in slopes]
            falls = [vdd * min(1.0, max(0.0, (out + 20e-9 - time) / 40e-9)) for out in outs]
            rows.append([time, run] + nodes + falls)
        (folder / f"free_{key:g}" if not isinstance(key, str) else folder / f"free_{key}").write_text(
            text(frontend.FREE_COLUMNS, rows))
    run = {"vdd": vdd}
    for temp in frontend.TEMPS_C:
        for channel in frontend.CHANNELS:
            run[f"vth_{channel}_t{temp}"] = threshold
    return run


def test_free_ramps_recover_the_coupling_and_the_delay_and_predict_the_other_temperatures(tmp_path):
    currents = {-40: (0.63e-6, 0.43e-6), 0: (0.55e-6, 0.47e-6), 27: (0.5e-6, 0.5e-6), 70: (0.44e-6, 0.55e-6),
                105: (0.4e-6, 0.6e-6), "high": (0.625e-6, 0.625e-6), "low": (0.4e-6, 0.4e-6)}
    run = write_folder(tmp_path, currents)
    equations, points, checks = frontend.free_ramps(tmp_path, run)
    for channel in frontend.CHANNELS:
        assert equations[channel]["cap"] == pytest.approx(6.6e-12, rel=1e-4)
        assert equations[channel]["couple"] == pytest.approx(24e-15, rel=2e-2)
        # run's edge is 0.1 us before the ramps start
        assert equations[channel]["delay"] == pytest.approx(0.1e-6 + 15e-9, rel=1e-3)
        assert equations[channel]["delay_slope"] == pytest.approx(2e-15, rel=2e-2)
        assert len(points[channel]) == 3
    # in "high" A runs on the higher current beside B on the lower, so A reads the larger capacitance
    assert points["a"][1]["cap"] > points["b"][1]["cap"]
    for (channel, temp), (free, predicted) in checks.items():
        assert predicted == pytest.approx(free, abs=0.1e-9), (channel, temp)


def test_free_ramps_refuse_a_missing_scaled_run(tmp_path):
    currents = {temp: (0.5e-6, 0.5e-6) for temp in frontend.TEMPS_C}
    currents.update({"high": (0.625e-6, 0.625e-6), "low": (0.4e-6, 0.4e-6)})
    run = write_folder(tmp_path, currents)
    (tmp_path / "free_low").unlink()
    with pytest.raises(MeasurementError):
        frontend.free_ramps(tmp_path, run)


PROBE_DECK = """title
vsup vdd 0 1
xcore vdd 0 gate_a gate_b
+ mirror_gate_a mirror_gate_b core_probe
.end
"""

PROBE_CORE = """* core, extracted by Magic
.subckt core vdd vss gate_a gate_b
+ ramp_a ramp_b
X3 a_force_hi gate_a vdd vdd sg13_lv_pmos w=160u l=20u ng=20
X48 ramp_a gate_a vdd vdd sg13_lv_pmos w=8u l=20u
X49 ramp_b gate_b vdd vdd sg13_lv_pmos w=8u l=20u
.ends
"""


def test_mirror_gates_move_to_ports_of_a_core_copy_and_the_pass_stays():
    lines = frontend.with_mirror_gates(PROBE_DECK, PROBE_CORE).splitlines()
    start = lines.index(".subckt core_probe vdd vss gate_a gate_b ramp_a ramp_b mirror_gate_a mirror_gate_b")
    end = lines.index(".ends core_probe")
    inside = lines[start:end]
    assert "X48 ramp_a mirror_gate_a vdd vdd sg13_lv_pmos w=8u l=20u" in inside
    assert "X49 ramp_b mirror_gate_b vdd vdd sg13_lv_pmos w=8u l=20u" in inside
    assert "X3 a_force_hi gate_a vdd vdd sg13_lv_pmos w=160u l=20u ng=20" in inside
    assert lines.index("xcore vdd 0 gate_a gate_b") > end


def test_mirror_gates_refuse_a_missing_or_doubled_mirror_or_instance():
    with pytest.raises(MeasurementError):
        frontend.with_mirror_gates(PROBE_DECK, PROBE_CORE.replace("X49 ramp_b gate_b", "X49 ramp_b gate_a"))
    doubled = PROBE_CORE.replace(".ends", "X50 ramp_a gate_a vdd vdd sg13_lv_pmos w=8u l=20u\n.ends")
    with pytest.raises(MeasurementError):
        frontend.with_mirror_gates(PROBE_DECK, doubled)
    with pytest.raises(MeasurementError):
        frontend.with_mirror_gates(PROBE_DECK.replace("core_probe", "core"), PROBE_CORE)
    with pytest.raises(MeasurementError):
        frontend.with_mirror_gates(PROBE_DECK + PROBE_DECK, PROBE_CORE)
