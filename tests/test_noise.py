import math
from pathlib import Path

import pytest

from nictherm import frontend, noise
from nictherm.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
FREQS = [10 ** (step / 10) for step in range(101)]
KT_27 = noise.BOLTZMANN * (27 + noise.KELVIN)


def write_table(path, names, columns):
    """A table as the deck's wrdata writes it, densities in V/sqrt(Hz)."""
    lines = [" ".join(["frequency", *names])]
    for index, freq in enumerate(FREQS):
        lines.append(" ".join(f"{value:.10e}" for value in [freq, *[column[index] for column in columns]]))
    path.write_text("\n".join(lines) + "\n")


def lorentzian(gain, input_density, corner):
    return [gain * input_density / math.sqrt(1 + (freq / corner) ** 2) for freq in FREQS]


# integrals

def test_white_current_charges_as_half_s_t():
    psd = [1e-24] * len(FREQS)
    for duration in (7e-6, 16.5e-9):
        variance = noise.ramp_charge_variance(FREQS, psd, duration)
        assert variance == pytest.approx(1e-24 * duration / 2, rel=2e-3)


def test_band_of_white_and_flicker_noise():
    white = [4e-18] * len(FREQS)
    flicker = [1e-12 / freq for freq in FREQS]
    assert noise.band_variance(FREQS, white, 1, 1e6) == pytest.approx(4e-18 * (1e6 - 1), rel=1e-6)
    assert noise.band_variance(FREQS, flicker, 1, 1e6) == pytest.approx(1e-12 * math.log(1e6), rel=1e-6)


def test_flicker_charge_grows_with_the_low_bound():
    flicker = [1e-22 / freq for freq in FREQS]
    from_one = noise.ramp_charge_variance(FREQS, flicker, 7e-6, low=1)
    from_ten = noise.ramp_charge_variance(FREQS, flicker, 7e-6, low=10)
    # below 1/T the weight is T^2, so the decade from 1 to 10 Hz adds K T^2 ln 10
    assert from_one - from_ten == pytest.approx(1e-22 * 7e-6 ** 2 * math.log(10), rel=1e-3)


def test_inverter_noise_over_its_own_bandwidth():
    out_psd = [value ** 2 for value in lorentzian(40, 20e-9, 1e6)]
    in_psd = [(20e-9) ** 2] * len(FREQS)
    variance = noise.inverter_variance(FREQS, out_psd, in_psd)
    assert variance == pytest.approx((20e-9) ** 2 * math.pi / 2 * 1e6, rel=1e-2)


def test_an_inverter_without_gain_fails():
    psd = [1e-16] * len(FREQS)
    with pytest.raises(MeasurementError):
        noise.inverter_variance(FREQS, psd, psd)


def test_a_spectrum_that_ends_too_soon_fails():
    with pytest.raises(MeasurementError):
        noise.ramp_charge_variance(FREQS[:40], [1e-24] * 40, 16.5e-9)


# counts and the worst temperature

def test_count_jitter_adds_flips_and_the_shared_part():
    # 100 flips of 16 ns, 30 ps each on their own and 5 ps in common
    lsb2 = noise.count_variance_lsb((30e-12) ** 2, (5e-12) ** 2, 100, 16e-9)
    assert math.sqrt(lsb2) == pytest.approx(math.sqrt(100 * 900 + 10000 * 25) * 1e-12 / 16e-9, rel=1e-9)
    assert math.sqrt(lsb2) == pytest.approx(0.036443, rel=1e-4)


def test_code_noise_adds_channels_and_count():
    # 3 and 4 ns on the channels are 5 ns, 0.3125 LSB of 16 ns, with 0.1 LSB of count jitter
    value = noise.code_noise_lsb([(3e-9) ** 2, (4e-9) ** 2], 0.1 ** 2, 16e-9)
    assert value == pytest.approx(math.hypot(0.3125, 0.1), rel=1e-9)


@pytest.mark.parametrize("order", [(-40, 27, 105), (105, 27, -40)])
def test_worst_is_the_largest_in_either_order(order):
    values = {-40: 0.16, 27: 0.17, 105: 0.22}
    assert noise.worst({temp: values[temp] for temp in order}) == (0.22, 105)
    values = {-40: 0.23, 27: 0.17, 105: 0.22}
    assert noise.worst({temp: values[temp] for temp in order}) == (0.23, -40)


def test_no_code_noise_fails():
    with pytest.raises(MeasurementError):
        noise.worst({})


# a whole evaluation on white spectra

CORE = {"vth_a": 0.55, "vth_b": 0.55, "i_a": 0.6e-6, "i_b": 0.4e-6, "cap_a": 6.4e-12, "cap_b": 6.4e-12,
        "out_a": 0.6, "out_b": 0.6}
OSC = {"vth_o": 0.55, "i_o": 5.5e-6, "latch_o": 0.0, "r_sil": 7e3, "r_high": 30e3, "r_ppd": 5e3,
       "out_o": 0.6, "complete": 1, "half_period": 16.5e-9, "slope_o": 3.2e7}
MIRROR, RESISTOR, GENERATOR = 0.35e-12, 0.03e-12, 0.3e-12
INVERTER, CORNER, OSC_CURRENT = 12e-9, 2e6, 1e-12


def white_folder(folder, resistor=RESISTOR):
    for temp in noise.TEMPS_C:
        for channel in "ab":
            total = math.sqrt(MIRROR ** 2 + resistor ** 2 + GENERATOR ** 2)
            write_table(folder / f"current_{channel}_{temp}", ["onoise_spectrum", "onoise_mirror", "onoise_resistor"],
                        [[total] * len(FREQS), [MIRROR] * len(FREQS), [resistor] * len(FREQS)])
        for name in ("a", "b", "o"):
            write_table(folder / f"inverter_{name}_{temp}", ["onoise_spectrum", "inoise_spectrum"],
                        [lorentzian(40, INVERTER, CORNER), [INVERTER] * len(FREQS)])
        write_table(folder / f"current_o_{temp}", ["onoise_spectrum"], [[OSC_CURRENT] * len(FREQS)])


def checks(resistor_noise=1.0):
    found = {}
    for temp in noise.TEMPS_C:
        kt = noise.BOLTZMANN * (temp + noise.KELVIN)
        found[temp] = ([1e6, 1e7], [[resistor_noise * 4 * kt / OSC[f"r_{kind}"]] * 2 for kind in noise.RESISTORS])
    return found


def expected_code_noise(temp):
    kt = noise.BOLTZMANN * (temp + noise.KELVIN)
    inverter = INVERTER ** 2 * math.pi / 2 * CORNER
    variances, ramps = [], []
    for channel in "ab":
        current, cap = CORE[f"i_{channel}"], CORE[f"cap_{channel}"]
        duration = cap * CORE[f"vth_{channel}"] / current
        slope = current / cap
        charge = (MIRROR ** 2 + RESISTOR ** 2 + GENERATOR ** 2) * duration / 2
        variances.append(charge / current ** 2 + inverter / slope ** 2 + kt / cap / slope ** 2)
        ramps.append(duration)
    flip, current, slope = OSC["half_period"], OSC["i_o"], OSC["slope_o"]
    count = abs(ramps[0] - ramps[1]) / flip
    per_flip = (OSC_CURRENT ** 2 * flip / 2 / current ** 2 + inverter / slope ** 2
                + kt / (current / slope) / slope ** 2)
    band = 1 / (count * flip) - 1
    shared = OSC_CURRENT ** 2 * band * flip ** 2 / current ** 2 + INVERTER ** 2 * band / slope ** 2
    count_lsb2 = (count * per_flip + count ** 2 * shared) / flip ** 2
    return math.sqrt(sum(variances) / flip ** 2 + count_lsb2)


def test_white_spectra_give_the_closed_form(tmp_path):
    white_folder(tmp_path)
    core = {temp: dict(CORE) for temp in noise.TEMPS_C}
    osc = {temp: dict(OSC) for temp in noise.TEMPS_C}
    values = noise.evaluate(tmp_path, core, tmp_path, osc, checks())
    for temp in noise.TEMPS_C:
        tag = "m40" if temp < 0 else str(temp)
        assert values[f"code_noise_{tag}_lsb"] == pytest.approx(expected_code_noise(temp), rel=1e-2)
    # mirror alone: 0.35 pA/sqrt(Hz) over 5.87 us of ramp at 0.6 uA is 1.42 ns
    assert values["noise_mirror_a_27_ns"] == pytest.approx(1e9 * MIRROR * math.sqrt(6.4e-12 * 0.55 / 0.6e-6 / 2) / 0.6e-6,
                                                           rel=2e-3)
    assert values["noise_generator_a_27_ns"] == pytest.approx(values["noise_mirror_a_27_ns"] * 0.3 / 0.35, rel=2e-3)
    assert values["code_noise_lsb"] == pytest.approx(expected_code_noise(105), rel=1e-2)
    assert values["count_27"] == pytest.approx((6.4e-12 * 0.55 / 0.4e-6 - 6.4e-12 * 0.55 / 0.6e-6) / 16.5e-9, rel=1e-9)


def test_a_resistor_without_noise_fails(tmp_path):
    white_folder(tmp_path)
    core = {temp: dict(CORE) for temp in noise.TEMPS_C}
    osc = {temp: dict(OSC) for temp in noise.TEMPS_C}
    with pytest.raises(MeasurementError, match="4kT/R"):
        noise.evaluate(tmp_path, core, tmp_path, osc, checks(resistor_noise=0.0))
    with pytest.raises(MeasurementError, match="4kT/R"):
        noise.evaluate(tmp_path, core, tmp_path, osc, checks(resistor_noise=0.5))


def test_a_sensing_resistor_without_noise_fails(tmp_path):
    white_folder(tmp_path, resistor=0.0)
    core = {temp: dict(CORE) for temp in noise.TEMPS_C}
    osc = {temp: dict(OSC) for temp in noise.TEMPS_C}
    with pytest.raises(MeasurementError, match="res_a"):
        noise.evaluate(tmp_path, core, tmp_path, osc, checks())


def test_parts_above_the_whole_fail(tmp_path):
    white_folder(tmp_path)
    write_table(tmp_path / "current_b_27", ["onoise_spectrum", "onoise_mirror", "onoise_resistor"],
                [[MIRROR] * len(FREQS), [MIRROR] * len(FREQS), [RESISTOR] * len(FREQS)])
    core = {temp: dict(CORE) for temp in noise.TEMPS_C}
    osc = {temp: dict(OSC) for temp in noise.TEMPS_C}
    with pytest.raises(MeasurementError, match="whole ramp"):
        noise.evaluate(tmp_path, core, tmp_path, osc, checks())


def test_a_missing_table_fails(tmp_path):
    white_folder(tmp_path)
    (tmp_path / "inverter_b_105").unlink()
    core = {temp: dict(CORE) for temp in noise.TEMPS_C}
    osc = {temp: dict(OSC) for temp in noise.TEMPS_C}
    with pytest.raises(MeasurementError, match="missing"):
        noise.evaluate(tmp_path, core, tmp_path, osc, checks())


# simulator output

def test_garbled_or_short_tables_fail(tmp_path):
    with pytest.raises(MeasurementError, match="garbled"):
        noise.read_spectra(CASES / "noise_table_garbled.txt", 3)
    with pytest.raises(MeasurementError, match="columns"):
        noise.read_spectra(CASES / "noise_table_garbled.txt", 2)
    (tmp_path / "short").write_text("frequency onoise_spectrum\n 1.0 1e-12\n")
    with pytest.raises(MeasurementError, match="short"):
        noise.read_spectra(tmp_path / "short", 1)


def test_run_values_of_every_temperature():
    values = noise.run_values((CASES / "noise_osc_tt.log").read_text(), noise.OSC_NAMES)
    assert values[105]["half_period"] == pytest.approx(16.6595e-9)
    assert values[-40]["i_o"] == pytest.approx(5.55181e-6)
    noise.check_oscillator(values, 1.2)


def test_missing_or_garbled_run_values_fail():
    with pytest.raises(MeasurementError, match="105"):
        noise.run_values((CASES / "noise_osc_missing.log").read_text(), noise.OSC_NAMES)
    with pytest.raises(MeasurementError, match="garbled"):
        noise.run_values((CASES / "noise_osc_garbled.log").read_text(), noise.OSC_NAMES)


def test_latch_in_reset_fails():
    values = noise.run_values((CASES / "noise_osc_tt.log").read_text(), noise.OSC_NAMES)
    values[27]["latch_o"] = 1.2
    with pytest.raises(MeasurementError, match="latch"):
        noise.check_oscillator(values, 1.2)


def test_mirrors_of_the_schematic_and_the_extraction():
    assert noise.mirror_devices((ROOT / "spice" / "core.spice").read_text()) == {"a": "xmirror_a", "b": "xmirror_b"}
    assert noise.mirror_devices((CASES / "noise_core_extracted.spice").read_text()) == {"a": "x114", "b": "x36"}


def test_nodesets_from_the_settling_run():
    deck = "title\nvsup vdd 0 1.2\n.control\nop\n.endc\n.end\n"
    text = frontend.with_nodesets(deck, (CASES / "noise_nodes.ic").read_text())
    assert ".nodeset v(vdd)=1.2\n" in text
    assert text.index(".nodeset") < text.index(".control")
    with pytest.raises(MeasurementError):
        frontend.with_nodesets(deck, "* no operating point\n")
