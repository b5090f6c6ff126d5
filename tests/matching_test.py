"""Tests of the matching check on the cases of tests/cases/matching.

    python3 tests/matching_test.py

The functions of tests/matching.py run on written kit libraries, views, values and nominal logs,
with n U_T given as a value. The whole script then runs on the same cases, where only its n U_T
deck goes to ngspice.
"""

import math
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import matching  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/matching"

failures = []


def expect(name, condition, detail=""):
    print(f"  {name}: {'ok' if condition else 'FAILED ' + detail}")
    if not condition:
        failures.append(name)


def refused(name, call, text):
    """The call must raise Unusable with the text in its message."""
    try:
        result = call()
    except matching.Unusable as error:
        expect(name, text in str(error), f"message '{error}' lacks '{text}'")
        return
    expect(name, False, f"was accepted, gave {result}")


def near(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


# Sigma against estimate at both ends of the window
print("case sigma window")
for simulated, holds, label in [(1.49, True, "1.49 times the estimate passes"),
                                (1.51, False, "1.51 times the estimate fails"),
                                (0.68, True, "0.68 times the estimate passes"),
                                (0.66, False, "0.66 times the estimate fails")]:
    verdict, line = matching.compare_sigma("reset_out1_sigma", 0.875 * simulated, 0.875)
    expect(label, verdict is holds and line.endswith("ok" if holds else "FAILED"), line)
verdict, line = matching.compare_sigma("cap_ratio2_sigma", 0.532, 0.612)
expect("prints the row's figures", line.startswith(
    "cap_ratio2_sigma: Monte Carlo 0.532 %, estimate 0.612 %, ratio 0.869"), line)

# Estimates against a hand calculation
print("case estimates")

# Take A_VT 7 mV um, A_F 0.5 % um, n U_T 35 mV and 1000 um2 on each side:
# (0.007 / 0.035)^2 + 0.005^2 = 0.040025, times 2 / 1000 gives 8.005e-5, whose root is 0.8947 %
estimate = matching.mirror_sigma(0.007, 0.005, 0.035, 1000, 1000)
expect("mirror sigma 0.8947 %", near(estimate, 0.8947, 0.001), f"{estimate}")

# Take the same copy against the mean of six equal copies: 0.8947 % / sqrt(2) for one copy,
# 0.6326 %, times the root of (5/6)^2 + 5/36 = 5/6, gives 0.5775 %
estimate = matching.deviation_sigma(0.007, 0.005, 0.035, [1000] * 6, 0)
expect("copy against the mean 0.5775 %", near(estimate, 0.5775, 0.001), f"{estimate}")

# Give copy 1 twice the area of the other five: its variance 4.0025e-5 halves, so
# (5/6)^2 x 2.001e-5 + 5 x 4.0025e-5 / 36 = 1.946e-5 and 0.4411 %; with the larger copy
# elsewhere, (5/6)^2 x 4.0025e-5 + (4 x 4.0025e-5 + 2.001e-5) / 36 = 3.280e-5 and 0.5727 %
estimate = matching.deviation_sigma(0.007, 0.005, 0.035, [2000] + [1000] * 5, 0)
expect("larger copy against the mean 0.4411 %", near(estimate, 0.4411, 0.001), f"{estimate}")
estimate = matching.deviation_sigma(0.007, 0.005, 0.035, [1000] * 5 + [2000], 0)
expect("smaller copy beside a larger one 0.5727 %", near(estimate, 0.5727, 0.001), f"{estimate}")

# Take 7 mV um and 0.5 % um at 33 mV on two 8 um2 devices: 7^2 + (33 x 0.005 x 1000)^2 mV2 um2
# is 49.027, times 2 / 8 gives 12.257, whose root is 3.501 mV
estimate = matching.pair_sigma(0.007, 0.005, 0.033, 8)
expect("pair offset 3.501 mV", near(estimate, 3.501, 0.001), f"{estimate}")

# Take A_C 1 % um with 4 um2 and 8 um2: 1 % times the root of 1/4 + 1/8 is 0.6124 %
estimate = matching.cap_ratio_sigma(0.01, 4, 8)
expect("capacitor ratio sigma 0.6124 %", near(estimate, 0.6124, 0.001), f"{estimate}")

# Take 1.5 fF/um2 over 4 um2 and 0.04 fF/um over 8 um of edge: 6.32 fF
expect("unit capacitance 6.32 fF", near(matching.hand_capacitance(4, 8), 6.32, 1e-9))

# n U_T window
print("case n U_T window")
thermal = matching.THERMAL_VOLTAGE
expect("kT/q at 27 C is 25.86 mV", abs(thermal - 0.025865) < 1e-5, f"{thermal}")
for factor, holds in [(0.99, False), (1.01, True), (2.49, True), (2.51, False)]:
    expect(f"{factor} kT/q {'passes' if holds else 'fails'}",
           matching.slope_factor_holds(factor * thermal) is holds)

# Capacitances at both ends of their tolerances
print("case capacitances")
hand = [6.32, 12.64, 25.28]
units = [1, 2, 4]
for scale, holds in [(1.099, True), (1.101, False), (0.901, True), (0.899, False)]:
    results = matching.compare_capacitances([c * scale for c in hand], hand, units)
    expect(f"{100 * (scale - 1):+.1f} % on every input {'passes' if holds else 'fails'}",
           [verdict for verdict, _ in results] == [holds] * 3 + [True, True], str(results))
for ratio, holds in [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)]:
    simulated = [6.8, 6.8 * 2 * ratio, 6.8 * 4]
    results = matching.compare_capacitances(simulated, hand, units)
    expect(f"C_IN2 / C_IN1 {100 * (ratio - 1):+.2f} % off {'passes' if holds else 'fails'}",
           [verdict for verdict, _ in results] == [True, True, True, holds, True], str(results))
    simulated = [6.8, 6.8 * 2, 6.8 * 4 * ratio]
    results = matching.compare_capacitances(simulated, hand, units)
    expect(f"C_IN3 / C_IN1 {100 * (ratio - 1):+.2f} % off {'passes' if holds else 'fails'}",
           [verdict for verdict, _ in results] == [True, True, True, True, holds], str(results))

# Kit libraries
print("case kit libraries")
parameters = matching.mos_parameters(CASES / "moshv_mismatch.lib")
expect("reads the four MOS parameters", parameters == {
    ("nmos", "delvto"): 0.007, ("nmos", "factuo"): 0.005,
    ("pmos", "delvto"): 0.0045, ("pmos", "factuo"): 0.004}, str(parameters))
refused("refuses a library without pmos factuo",
        lambda: matching.mos_parameters(CASES / "moshv_mismatch_no_pmos_factuo.lib"),
        "no .param sg13g2_hv_pmos_factuo_mm")
refused("refuses a garbled pmos delvto",
        lambda: matching.mos_parameters(CASES / "moshv_mismatch_garbled.lib"),
        "sg13g2_hv_pmos_delvto_mm = 0.0o45 is not a number")
refused("refuses a missing library",
        lambda: matching.mos_parameters(CASES / "no_such.lib"), "cannot read kit library")
expect("reads A_C 0.01", matching.cap_parameter(CASES / "capacitors_mismatch.lib") == 0.01)
refused("refuses cap_cmim without cap_carea_mm",
        lambda: matching.cap_parameter(CASES / "capacitors_mismatch_no_carea.lib"), "no cap_carea_mm")
refused("refuses a garbled cap_carea_mm",
        lambda: matching.cap_parameter(CASES / "capacitors_mismatch_garbled.lib"), "0.o1 is not a number")

# Views
print("case views")
reset = matching.mirror_areas(CASES / "views/reset_mirror.spice", "reset_mirror", "nmos")
expect("reset_mirror has 1000 um2 and 20 fingers on REF and OUT1 to OUT6, no dummy",
       reset == {net: (1000.0, 20) for net in ["REF"] + [f"OUT{k}" for k in range(1, 7)]}, str(reset))
output = matching.mirror_areas(CASES / "views/output_mirror.spice", "output_mirror", "pmos")
expect("output_mirror has 1000 um2 on REF and 2000 um2 on OUT1",
       output == {"REF": (1000.0, 20), "OUT1": (2000.0, 40)}, str(output))
diode = matching.mirror_areas(CASES / "reset_mirror_diode.spice", "reset_mirror", "nmos")
expect("a diode-connected reset_mirror has its reference on G",
       diode.get("G") == (1000.0, 20) and "REF" not in diode, str(diode))
pair = matching.mirror_areas(CASES / "views/input_pair.spice", "input_pair", "nmos")
expect("input_pair has 8 um2 and 4 fingers on DA and DB",
       pair["DA"] == (8.0, 4) and pair["DB"] == (8.0, 4), str(pair))
inputs = matching.cap_areas(CASES / "views/cap_array.spice")
expect("cap_array has 1, 2 and 4 units of 4 um2",
       inputs == {"IN1": (4.0, 8.0, 1), "IN2": (8.0, 16.0, 2), "IN3": (16.0, 32.0, 4)}, str(inputs))
path = CASES / "reset_mirror_no_out6.spice"
refused("refuses a view without OUT6",
        lambda: matching.need(matching.mirror_areas(path, "reset_mirror", "nmos"), "OUT6", path,
                              "sg13_hv_nmos with its drain"), "no sg13_hv_nmos with its drain on OUT6")
path = CASES / "cap_array_no_in1.spice"
refused("refuses a view without IN1",
        lambda: matching.need(matching.cap_areas(path), "IN1", path, "cap_cmim with its top plate"),
        "no cap_cmim with its top plate on IN1")
refused("refuses a garbled width",
        lambda: matching.mirror_areas(CASES / "reset_mirror_garbled.spice", "reset_mirror", "nmos"),
        "XM6: w = 1o0u is not a number")
refused("refuses a missing view",
        lambda: matching.mirror_areas(CASES / "no_such.spice", "reset_mirror", "nmos"), "cannot read view")
refused("refuses a view of another cell",
        lambda: matching.mirror_areas(CASES / "views/output_mirror.spice", "reset_mirror", "nmos"),
        "no subckt reset_mirror")

# Monte Carlo values and the nominal run
print("case values")
rows = {row: "%" for row, *_ in matching.MIRROR_ROWS + matching.DEVIATION_ROWS + matching.CAP_ROWS}
rows[matching.PAIR_ROW] = "mV"
values = matching.read_values(CASES / "values.csv", rows)
expect("reads the sixteen sigma rows",
       sorted(values) == sorted(rows) and values["cap_ratio4_sigma"] == 0.5560617053629201, str(values))
refused("refuses a line cut short", lambda: matching.read_values(CASES / "values_garbled.csv", rows),
        "values_garbled.csv line 82: garbled")
refused("refuses a value that is not a number",
        lambda: matching.read_values(CASES / "values_not_a_number.csv", rows),
        "value '0.59352o5083148225' is not a number")
wrong = dict(rows, input_pair_sigma="%")
refused("refuses a row in another unit", lambda: matching.read_values(CASES / "values.csv", wrong),
        "input_pair_sigma is 'tt iref=1n, sigma of 40 samples' in mV on layout")
refused("refuses a missing row", lambda: matching.read_values(CASES / "values_missing_row.csv", rows),
        "no row cap_ratio4_sigma")
refused("refuses a missing values.csv", lambda: matching.read_values(CASES / "no_such.csv", rows),
        "cannot read values")
capacitances = matching.read_nominal(CASES / "nominal_run.txt")
expect("reads three capacitances", capacitances == [6.79738, 13.5662, 27.0815], str(capacitances))
refused("refuses a log without cap3_ff",
        lambda: matching.read_nominal(CASES / "nominal_run_no_cap3.txt"), "no cap3_ff")

# The whole script on the cases, with its exit code
print("case whole script")
with tempfile.TemporaryDirectory() as folder:
    for values_file, code, text in [("values.csv", 0, "case matching: PASS"),
                                    ("values_doubled.csv", 1, "output_mirror_sigma: Monte Carlo 0.991 %"),
                                    ("values_garbled.csv", 2, "line 82: garbled"),
                                    ("no_such.csv", 2, "cannot read values")]:
        result = subprocess.run(
            [sys.executable, str(ROOT / "tests/matching.py"), "--values", str(CASES / values_file),
             "--nominal", str(CASES / "nominal_run.txt"), "--views", str(CASES / "views"),
             "--folder", str(Path(folder) / values_file)],
            capture_output=True, text=True,
        )
        output = result.stdout + result.stderr
        expect(f"{values_file} exits {code}", result.returncode == code and text in output,
               f"exit {result.returncode}:\n{output[-1500:]}")
        if values_file == "values.csv":
            for line in output.splitlines():
                if line.startswith("n U_T"):
                    print(f"  {line}")

print(f"matching tests: {len(failures)} failed" + (": " + " ".join(failures) if failures else ""))
sys.exit(1 if failures else 0)
