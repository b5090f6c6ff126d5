"""Mismatch of the matched cells against the kit's mismatch parameters.

    python3 tests/matching.py
    python3 tests/matching.py --values build/matching/signoff/spec/values.csv

The script runs the mirror bench of signoff/rmsdc.toml with 40 fixed-seed samples at tt,
iref=1n, and compares the sixteen sigma rows with estimates from the kit's mismatch parameters
and the unit areas of the emitted views. It also compares the nominal run's extracted capacitances
of cap_array with a hand value. With --values it reads an earlier run's values.csv instead, and
the nominal run's log beside it unless --nominal names another.

Estimates
---------
At 1 nA both mirrors run in weak inversion, where a device's current moves by dV_T / (n U_T)
for a threshold shift and by its mobility factor. With both devices' mismatch, the sigma of an
output's ratio in percent is

    100 sqrt((A_VT^2 / (n U_T)^2 + A_F^2) (1/A_ref + 1/A_out))

A_VT is the kit's delvto_mm in V um and A_F its factuo_mm in um, for sg13g2_hv_nmos or
sg13g2_hv_pmos. A_ref and A_out are the total gate areas W L of the reference and the output
in um2. The kit gives each instance the sigmas A_VT / sqrt(W L) and A_F / sqrt(W L), so the area
law holds whether the extraction keeps a device whole or splits it into fingers.

n U_T is the slope of V_GS against ln I_D of the reference device alone, diode-connected at tt
and 27 C, taken between 1 nA and 1.1 nA as dV / ln 1.1.

A reset copy against the mean of the n = 6 copies leaves out the reference. With s_i^2 the
relative variance (A_VT^2 / (n U_T)^2 + A_F^2) / A_i of copy i, its sigma in percent is

    100 sqrt((1 - 1/n)^2 s_k^2 + sum over i other than k of s_i^2 / n^2)

The input pair's offset in mV, each device of gate area A, is

    1000 sqrt(2 (A_VT^2 + (n U_T A_F)^2) / A)

with n U_T of one of its devices as a diode at 1 nA.

The kit scales each cap_cmim instance's capacitance by a relative sigma A_C / sqrt(w l), with
A_C = 0.01 um. For the ratio C_k / C_1 of two inputs with total MIM areas A_1 and A_k in um2,
the sigma in percent is

    100 A_C sqrt(1/A_1 + 1/A_k)

The extracted wiring adds capacitance that does not vary, so the bench's sigma reads a few
percent below this.

Limits
------
| comparison | holds when |
| --- | --- |
| Monte Carlo sigma over estimate | 0.67 to 1.5 |
| n U_T | 1.0 to 2.5 times kT/q at 27 C |
| extracted capacitance of each input against k (1.5 fF/um2 w l + 0.04 fF/um 2 (w + l)) | within 10 % |
| C_IN2 / C_IN1 and C_IN3 / C_IN1 against the unit counts | within 1 % |

Exit codes
----------
| code | meaning |
| --- | --- |
| 0 | every comparison holds |
| 1 | a comparison fails |
| 2 | the check cannot run: a missing tool, file, parameter, device or row, or a parse error |
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rmsdc.toml"
BENCH = "mirror"
SAMPLES = 40
WHERE = f"tt iref=1n, sigma of {SAMPLES} samples"
NOMINAL_RUN = Path("mirror/tt_iref_1n/run.log")

MOS_LIBRARY = "sg13g2_moshv_mismatch.lib"
CAP_LIBRARY = "capacitors_mod_mismatch.lib"

# Kit's typical MIM figures, as in the FG weight's hand calculation
MIM_AREA_FF_UM2 = 1.5
MIM_FRINGE_FF_UM = 0.04

RATIO_LOW = 0.67
RATIO_HIGH = 1.5
CAP_TOLERANCE = 0.10
CAP_RATIO_TOLERANCE = 0.01
NUT_LOW = 1.0
NUT_HIGH = 2.5
THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19

# Row, cell, device type, output's drain net
MIRROR_ROWS = [(f"reset_out{k}_sigma", "reset_mirror", "nmos", f"OUT{k}") for k in range(1, 7)]
MIRROR_ROWS.append(("output_mirror_sigma", "output_mirror", "pmos", "OUT1"))

# Reset copies against their mean: row, drain net
COPY_NETS = [f"OUT{k}" for k in range(1, 7)]
DEVIATION_ROWS = [(f"reset_dev{k}_sigma", f"OUT{k}") for k in range(1, 7)]
PAIR_ROW = "input_pair_sigma"

# Row, input of the larger capacitor
CAP_ROWS = [("cap_ratio2_sigma", "IN2"), ("cap_ratio4_sigma", "IN3")]
CAP_INPUTS = ["IN1", "IN2", "IN3"]

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

# Hold the diodes to the mirror bench's tight DC tolerances, since dV is only a few millivolts
DIODE_DECK = """* n U_T of the mirrors' reference devices, diode-connected at 1 nA and 1.1 nA
.lib {models}/cornerMOShv.lib mos_tt
.temp 27
.options reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-18
vdd vdd 0 1.5
in1 0 dn1 1n
xn1 dn1 dn1 0 0 sg13_hv_nmos w=100u l=10u ng=20
in2 0 dn2 1.1n
xn2 dn2 dn2 0 0 sg13_hv_nmos w=100u l=10u ng=20
ip1 dp1 0 1n
xp1 dp1 dp1 vdd vdd sg13_hv_pmos w=100u l=10u ng=20
ip2 dp2 0 1.1n
xp2 dp2 dp2 vdd vdd sg13_hv_pmos w=100u l=10u ng=20
iq1 0 dq1 1n
xq1 dq1 dq1 0 0 sg13_hv_nmos w=8u l=1u ng=4
iq2 0 dq2 1.1n
xq2 dq2 dq2 0 0 sg13_hv_nmos w=8u l=1u ng=4
.control
op
let nmos_step = v(dn2) - v(dn1)
let pmos_step = v(dp1) - v(dp2)
let pair_step = v(dq2) - v(dq1)
echo "nmos_step = $&nmos_step"
echo "pmos_step = $&pmos_step"
echo "pair_step = $&pair_step"
.endc
.end
"""


class Unusable(Exception):
    """The check cannot run: a missing or unreadable input."""


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise Unusable(f"cannot read {what} {path}: {error.strerror}")


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(text)
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def microns(metres):
    """A length in um, rounded to 1 pm so that areas come out whole."""
    return round(metres * 1e6, 6)


# Kit parameters

def mos_parameters(path):
    """A_VT in V um and A_F in um of the HV nMOS and pMOS, from the kit's mismatch .param lines."""
    text = read_text(path, "kit library")
    parameters = {}
    for device in ["nmos", "pmos"]:
        for kind in ["delvto", "factuo"]:
            name = f"sg13g2_hv_{device}_{kind}_mm"
            match = re.search(rf"^\s*\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
            if not match:
                raise Unusable(f"{path}: no .param {name}")
            try:
                parameters[device, kind] = float(match.group(1))
            except ValueError:
                raise Unusable(f"{path}: {name} = {match.group(1)} is not a number")
    return parameters


def cap_parameter(path):
    """A_C in um of cap_cmim: the relative sigma of cap_carea_mm for a 1 um2 instance."""
    text = read_text(path, "kit library")
    body = re.search(r"^\.subckt\s+cap_cmim\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise Unusable(f"{path}: no subckt cap_cmim")
    match = re.search(r"\.param\s+cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([^,\s]+)\s*,", body.group(1))
    if not match:
        raise Unusable(f"{path}: no cap_carea_mm = agauss(1, ...) in cap_cmim")
    try:
        sigma = float(match.group(1))
    except ValueError:
        raise Unusable(f"{path}: cap_carea_mm sigma {match.group(1)} is not a number")

    # Refuse another area scaling, on which the estimate rests
    if "(cap_carea_mm-1)/sqrt(l*w*1e12)" not in body.group(1).replace(" ", ""):
        raise Unusable(f"{path}: cap_cmim no longer scales cap_carea_mm by 1/sqrt(l*w*1e12)")
    return sigma


# Views

def devices(path, cell, model):
    """Every instance of a kit device in one subckt of a view, as (name, nodes, parameters)."""
    text = read_text(path, "view")
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise Unusable(f"{path}: no subckt {cell}")
    found = []
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or model not in words:
            continue
        position = words.index(model)
        parameters = {}
        for word in words[position + 1:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise Unusable(f"{path}: {words[0]}: garbled parameter '{word}'")
            try:
                parameters[key.lower()] = spice_number(value)
            except ValueError:
                raise Unusable(f"{path}: {words[0]}: {key} = {value} is not a number")
        found.append((words[0], words[1:position], parameters))
    return found


def mirror_areas(path, cell, device):
    """Gate area in um2 and finger count of each branch of a mirror view, keyed by drain net."""
    model = f"sg13_hv_{device}"
    branches = {}
    for name, nodes, parameters in devices(path, cell, model):
        if len(nodes) != 4:
            raise Unusable(f"{path}: {name} has {len(nodes)} nodes, {model} has 4")
        missing = [key for key in ["w", "l", "ng"] if key not in parameters]
        if missing:
            raise Unusable(f"{path}: {name} has no {', '.join(missing)}")

        # Skip the dummies, every terminal on one rail
        if len(set(nodes)) == 1:
            continue
        area, fingers = branches.get(nodes[0], (0.0, 0))
        branches[nodes[0]] = (area + microns(parameters["w"]) * microns(parameters["l"]),
                              fingers + int(parameters["ng"]))
    return branches


def cap_areas(path):
    """MIM area in um2, perimeter in um and unit count of each input of the capacitor array."""
    inputs = {}
    for name, nodes, parameters in devices(path, "cap_array_units", "cap_cmim"):
        if len(nodes) != 2:
            raise Unusable(f"{path}: {name} has {len(nodes)} nodes, cap_cmim has 2")
        if "w" not in parameters or "l" not in parameters:
            raise Unusable(f"{path}: {name} has no w or l")
        if nodes[1] != "COM":
            continue
        width, length = microns(parameters["w"]), microns(parameters["l"])
        area, perimeter, units = inputs.get(nodes[0], (0.0, 0.0, 0))
        inputs[nodes[0]] = (area + width * length, perimeter + 2 * (width + length), units + 1)
    return inputs


def need(table, key, path, what):
    if key not in table:
        raise Unusable(f"{path}: no {what} on {key}")
    return table[key]


# n U_T

def slope_factor(folder, models):
    """n U_T in volts of the mirrors' reference devices and of a pair device, from one ngspice run."""
    if shutil.which("ngspice") is None:
        raise Unusable("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "diode.sp").write_text(DIODE_DECK.format(models=models))
    log = ngspice_run.run(folder, "diode.sp")
    (folder / "diode.log").write_text(log)
    if ngspice_run.failed(log):
        raise Unusable(f"ngspice failed on {folder / 'diode.sp'}; see diode.log there")
    figures = ngspice_run.figures(log)
    slopes = {}
    for device in ["nmos", "pmos", "pair"]:
        try:
            slopes[device] = float(figures[f"{device}_step"]) / math.log(1.1)
        except (KeyError, ValueError):
            raise Unusable(f"no {device}_step in {folder / 'diode.log'}")
    return slopes


def slope_factor_holds(nut):
    return NUT_LOW <= nut / THERMAL_VOLTAGE <= NUT_HIGH


# Estimates

def mirror_sigma(a_vt, a_f, nut, area_reference, area_output):
    """Sigma in percent of a weak-inversion mirror's output ratio."""
    return 100 * math.sqrt((a_vt ** 2 / nut ** 2 + a_f ** 2) * (1 / area_reference + 1 / area_output))


def deviation_sigma(a_vt, a_f, nut, areas, index):
    """Sigma in percent of one copy against the mean of all the copies, given each copy's area."""
    count = len(areas)
    variance = [(a_vt ** 2 / nut ** 2 + a_f ** 2) / area for area in areas]
    own = (1 - 1 / count) ** 2 * variance[index]
    others = sum(value for position, value in enumerate(variance) if position != index) / count ** 2
    return 100 * math.sqrt(own + others)


def pair_sigma(a_vt, a_f, nut, area):
    """Sigma in mV of the offset of two devices of one gate area."""
    return 1000 * math.sqrt(2 * (a_vt ** 2 + (nut * a_f) ** 2) / area)


def cap_ratio_sigma(a_c, area_first, area_other):
    """Sigma in percent of the ratio of two MIM capacitors' values."""
    return 100 * a_c * math.sqrt(1 / area_first + 1 / area_other)


def hand_capacitance(area, perimeter):
    return MIM_AREA_FF_UM2 * area + MIM_FRINGE_FF_UM * perimeter


# Monte Carlo figures

def read_values(path, rows):
    """The sigma rows of a values.csv, in the units that `rows` maps each row to."""
    text = read_text(path, "values")
    lines = text.splitlines()
    if not lines or lines[0].strip() != "row,where,value,unit,netlist":
        raise Unusable(f"{path}: not a values.csv, its header is not row,where,value,unit,netlist")
    values = {}
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if len(fields) != 5:
            raise Unusable(f"{path} line {number}: garbled, {len(fields)} fields where 5 belong")
        row, where, value, unit, netlist = fields
        if row not in rows:
            continue
        if row in values:
            raise Unusable(f"{path} line {number}: row {row} a second time")
        if where != WHERE or unit != rows[row] or netlist != "layout":
            raise Unusable(f"{path} line {number}: {row} is '{where}' in {unit} on {netlist}, "
                           f"not '{WHERE}' in {rows[row]} on layout")
        try:
            values[row] = float(value)
        except ValueError:
            raise Unusable(f"{path} line {number}: value '{value}' is not a number")
        if not math.isfinite(values[row]) or values[row] <= 0:
            raise Unusable(f"{path} line {number}: {row} = {value} is not a sigma")
    for row in rows:
        if row not in values:
            raise Unusable(f"{path}: no row {row}")
    return values


def read_nominal(path):
    """cap1_ff, cap2_ff and cap3_ff from the nominal run's log."""
    figures = ngspice_run.figures(read_text(path, "nominal run log"))
    capacitances = []
    for name in ["cap1_ff", "cap2_ff", "cap3_ff"]:
        try:
            capacitances.append(float(figures[name]))
        except KeyError:
            raise Unusable(f"{path}: no {name}")
        except ValueError:
            raise Unusable(f"{path}: {name} = {figures[name]} is not a number")
    return capacitances


def run_bench(folder):
    """Run the mirror bench's Monte Carlo into a folder of its own, and return its values.csv."""
    if shutil.which("signoff") is None:
        raise Unusable("signoff is not on the PATH")
    out = Path(folder).resolve() / "signoff"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", "tt", "--samples", str(SAMPLES),
               "--at", "iref=1n", "--out", str(out)]
    print("running " + " ".join(command))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(folder) / "signoff.log").write_text(result.stdout + result.stderr)
    values = out / "spec" / "values.csv"
    if not values.exists():
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise Unusable(f"signoff sim wrote no {values} (exit {result.returncode}):\n{tail}")
    print(f"signoff sim exited {result.returncode}; reading {values}")
    return values


# Comparisons

def compare_sigma(row, simulated, estimate, unit="%"):
    ratio = simulated / estimate
    holds = RATIO_LOW <= ratio <= RATIO_HIGH
    line = (f"{row}: Monte Carlo {simulated:.3f} {unit}, estimate {estimate:.3f} {unit}, ratio {ratio:.3f}"
            f" ... {'ok' if holds else 'FAILED'}")
    return holds, line


def compare_capacitances(simulated, hand, units):
    """Each input's capacitance against its hand value, and the ratios to IN1 against the unit counts."""
    results = []
    for name, value, expected in zip(CAP_INPUTS, simulated, hand):
        error = value / expected - 1
        holds = abs(error) <= CAP_TOLERANCE
        results.append((holds, f"C_{name}: extracted {value:.3f} fF, hand {expected:.3f} fF, "
                               f"{100 * error:+.2f} % ... {'ok' if holds else 'FAILED'}"))
    for index in [1, 2]:
        ratio = simulated[index] / simulated[0]
        expected = units[index] / units[0]
        error = ratio / expected - 1
        holds = abs(error) <= CAP_RATIO_TOLERANCE
        results.append((holds, f"C_{CAP_INPUTS[index]} / C_IN1: {ratio:.4f} against {expected:g}, "
                               f"{100 * error:+.2f} % ... {'ok' if holds else 'FAILED'}"))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--values", type=Path, help="an earlier run's values.csv, in place of a new run")
    parser.add_argument("--nominal", type=Path,
                        help="the nominal run's log (default: the one beside the values)")
    parser.add_argument("--views", type=Path, default=ROOT / "build/spice", help="folder of the emitted views")
    parser.add_argument("--folder", type=Path, default=ROOT / "build/matching",
                        help="run folder of this check")
    arguments = parser.parse_args()
    sys.stdout.reconfigure(line_buffering=True)

    try:
        # Read the kit's mismatch parameters
        if "PDK_ROOT" not in os.environ:
            raise Unusable("PDK_ROOT is not set")
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
        mos = mos_parameters(models / MOS_LIBRARY)
        a_c = cap_parameter(models / CAP_LIBRARY)
        for device in ["nmos", "pmos"]:
            print(f"kit {device}: A_VT {1000 * mos[device, 'delvto']:.2f} mV um, "
                  f"A_F {100 * mos[device, 'factuo']:.2f} % um")
        print(f"kit cap_cmim: A_C {100 * a_c:.2f} % um")

        # Read the unit areas from the views
        mirrors = {}
        for cell, device in [("reset_mirror", "nmos"), ("output_mirror", "pmos")]:
            path = arguments.views / f"{cell}.spice"
            mirrors[cell] = mirror_areas(path, cell, device)
            # Take the reference on REF, or on G where the cell ties it as a diode
            reference = "REF" if "REF" in mirrors[cell] else "G"
            mirrors[cell]["reference"] = need(mirrors[cell], reference, path,
                                              f"sg13_hv_{device} with its drain")
            nets = [reference] + sorted(net for _, c, _, net in MIRROR_ROWS if c == cell)
            for net in nets:
                area, fingers = need(mirrors[cell], net, path, f"sg13_hv_{device} with its drain")
                print(f"{cell} {net}: {fingers // 2} units of two fingers, {area:.0f} um2")
        path = arguments.views / "input_pair.spice"
        pair = mirror_areas(path, "input_pair", "nmos")
        for net in ["DA", "DB"]:
            area, fingers = need(pair, net, path, "sg13_hv_nmos with its drain")
            print(f"input_pair {net}: {fingers} fingers, {area:.0f} um2")
        if pair["DA"][0] != pair["DB"][0]:
            raise Unusable(f"{path}: the pair's devices differ, {pair['DA'][0]} and {pair['DB'][0]} um2")
        path = arguments.views / "cap_array.spice"
        inputs = cap_areas(path)
        for net in CAP_INPUTS:
            area, perimeter, units = need(inputs, net, path, "cap_cmim with its top plate")
            print(f"cap_array {net}: {units} unit{'s' if units != 1 else ''}, {area:.1f} um2, "
                  f"{perimeter:.1f} um of edge")

        # Read an earlier run's figures
        rows = {row: "%" for row, *_ in MIRROR_ROWS + DEVIATION_ROWS + CAP_ROWS}
        rows[PAIR_ROW] = "mV"
        if arguments.values:
            sigmas = read_values(arguments.values, rows)
            capacitances = read_nominal(arguments.nominal or arguments.values.parent / NOMINAL_RUN)

        # Measure n U_T
        arguments.folder.mkdir(parents=True, exist_ok=True)
        nut = slope_factor(arguments.folder / "diode", models)
        slopes_hold = True
        for device in ["nmos", "pmos", "pair"]:
            holds = slope_factor_holds(nut[device])
            slopes_hold &= holds
            print(f"n U_T {device}: {1000 * nut[device]:.2f} mV, {nut[device] / THERMAL_VOLTAGE:.3f} kT/q "
                  f"(limits {NUT_LOW} to {NUT_HIGH}) ... {'ok' if holds else 'FAILED'}")

        # Run the bench
        if not arguments.values:
            shutil.rmtree(arguments.folder / "signoff", ignore_errors=True)
            values = run_bench(arguments.folder)
            sigmas = read_values(values, rows)
            capacitances = read_nominal(arguments.nominal or values.parent / NOMINAL_RUN)
    except Unusable as error:
        print(f"matching: cannot run: {error}")
        return 2

    # Compare the sigmas
    held = []
    for row, cell, device, net in MIRROR_ROWS:
        area_reference = mirrors[cell]["reference"][0]
        area_output = mirrors[cell][net][0]
        estimate = mirror_sigma(mos[device, "delvto"], mos[device, "factuo"], nut[device],
                                area_reference, area_output)
        holds, line = compare_sigma(row, sigmas[row], estimate)
        held.append(holds)
        print(line)
    copies = [mirrors["reset_mirror"][net][0] for net in COPY_NETS]
    for row, net in DEVIATION_ROWS:
        estimate = deviation_sigma(mos["nmos", "delvto"], mos["nmos", "factuo"], nut["nmos"],
                                   copies, COPY_NETS.index(net))
        holds, line = compare_sigma(row, sigmas[row], estimate)
        held.append(holds)
        print(line)
    for row, net in CAP_ROWS:
        estimate = cap_ratio_sigma(a_c, inputs["IN1"][0], inputs[net][0])
        holds, line = compare_sigma(row, sigmas[row], estimate)
        held.append(holds)
        print(line)
    estimate = pair_sigma(mos["nmos", "delvto"], mos["nmos", "factuo"], nut["pair"], pair["DA"][0])
    holds, line = compare_sigma(PAIR_ROW, sigmas[PAIR_ROW], estimate, "mV")
    held.append(holds)
    print(line)
    print(f"tt iref=1n: {sum(held)} of {len(held)} sigmas within {RATIO_LOW} to {RATIO_HIGH} of the "
          f"estimate, n U_T {1000 * nut['nmos']:.2f} mV nMOS, {1000 * nut['pmos']:.2f} mV pMOS and "
          f"{1000 * nut['pair']:.2f} mV pair")

    # Compare the capacitances
    hand = [hand_capacitance(inputs[net][0], inputs[net][1]) for net in CAP_INPUTS]
    units = [inputs[net][2] for net in CAP_INPUTS]
    results = compare_capacitances(capacitances, hand, units)
    for _, line in results:
        print(line)
    print(f"tt capacitances: {sum(holds for holds, _ in results)} of {len(results)} within "
          f"{100 * CAP_TOLERANCE:g} % of the hand value and {100 * CAP_RATIO_TOLERANCE:g} % "
          f"of the unit ratio")

    failed = not slopes_hold or not all(held) or not all(holds for holds, _ in results)
    print(f"case matching: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
