import stat

import pytest

# a stand-in for the model's binary: ramps from the parameter file's capacitors, a calibration that
# finds 31 or 33 by which capacitor is larger, and the conversions of a search
FAKE_MODEL = """#!/usr/bin/env python3
import math, sys
arguments = dict(argument.lstrip("+").split("=", 1) if "=" in argument else (argument.lstrip("+"), "1")
                 for argument in sys.argv[1:])
values = dict((line.split()[0], float(line.split()[1])) for line in open(arguments["params"]))
trim = int(arguments.get("trim", 31 if values["cap_a"] > values["cap_b"] else 33))
ramp_a = 1e9 * values["cap_a"] * 0.5 / 1e-6
ramp_b = 1e9 * values["cap_b"] * 0.5 / 1e-6 * (1 + 0.001 * (trim - 32))
if "cal_skip" not in arguments:
    for step in range(9):
        # the eighth conversion is the offset after the search, on the pair
        print(f"conversion fine = {trim} cal = {int(step < 8)} sign = 0 pulse_ns = {3.2 * (step == 7):.3f}")
print(f"trim = {trim}")
for name in ("offset_before", "offset_after"):
    print(f"{name} = 0")
print(f"code = {round((ramp_a - ramp_b) / 16)}")
print(f"pulse_ns = {ramp_a - ramp_b}")
print(f"ramp_a_ns = {ramp_a}")
print(f"ramp_b_ns = {ramp_b}")
print("half_period_ns = 16")
"""


@pytest.fixture
def fake_model(tmp_path):
    path = tmp_path / "fake_model"
    path.write_text(FAKE_MODEL)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path
