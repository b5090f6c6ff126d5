"""FG bench measurement tests on stand-in gates.

Runs the bench's measurement lines (benches/fg_measure.inc) on stand-in gates whose voltages and
currents the test sets, and compares every figure that the bench reports with the value that
follows from those settings.
Each own row is put just inside and just past its limit, the greatest and least weights are placed
on each input in turn, and a missing gate must stop the measurement.
"""

import itertools
import re
import shutil
import sys
import tempfile
import tomllib
from pathlib import Path

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "build" / "design"
STANDIN = ROOT / "tests" / "cases" / "fg_measure" / "standin.sp"
CONFIG = ROOT / "signoff" / "rmsdc.toml"
VSTEP = 0.02

# Figures that the bench reports, as against its intermediate measurements
REPORTED = re.compile(r"(_mv|_pct|_fa|_ff|_mv_s|_w\d)$")


def limits():
    """Each own row's figure and bound, from the configuration."""
    config = tomllib.loads(CONFIG.read_text())
    bounds = {}
    for spec in config["spec"]:
        bench, figure = spec["figure"].split(".", 1)
        if bench == "fg" and "max" in spec:
            bounds.setdefault(figure, spec["max"])
    return bounds


def designed_weights():
    """Designed weights that the build writes for the bench."""
    weights = {}
    for cell in ["fgmos2", "fgmos3"]:
        text = (DESIGN / f"{cell}.sp").read_text()
        for name, value in re.findall(r"\.param (\w+) = (\S+)", text):
            weights[name] = float(value)
    if len(weights) != 5:
        raise SystemExit(f"designed weights missing from {DESIGN}: {sorted(weights)}")
    return weights


class Run:
    """One ngspice run of the stand-in deck, in a folder of its own."""

    def __init__(self, scratch, name, parameters, drop=None):
        self.folder = Path(scratch) / name
        self.folder.mkdir(parents=True)

        # Write the deck with the case's parameters
        lines = STANDIN.read_text().splitlines()[1:]
        lines = [line.replace("$ROOT", str(ROOT)).replace("$DESIGN", str(DESIGN)) for line in lines]
        if drop:
            lines = [line for line in lines if not line.startswith(drop + " ")]
        values = " ".join(f"{key}={value!r}" for key, value in parameters.items())
        deck = [f"* stand-in run {name}", f".param vstep={VSTEP} {values}"] + lines
        (self.folder / "deck.sp").write_text("\n".join(deck) + "\n")

        # Run and read every printed figure
        self.log = ngspice_run.run(self.folder, "deck.sp")
        self.figures = ngspice_run.figures(self.log)

    def failed(self):
        return ngspice_run.failed(self.log)

    def reported(self):
        return {name: value for name, value in self.figures.items() if REPORTED.search(name)}


def hand_values(parameters, design):
    """Every reported figure, computed directly from the stand-in's parameters."""
    p = parameters
    w2 = [p["w21"], p["w22"]]
    w3 = [p["w31"], p["w32"], p["w33"]]
    values = {
        "hold_start_error_mv": 1000 * abs(p["hold_offset"]),
        "reset_error_mv": 1000 * max(p["high_error"], p["low_error"]),
        "reset_error_0v_mv": 1000 * max(p["high0_error"], p["low0_error"]),
        "disturb_mv": 1000 * abs(p["disturb"]),
        "fg2_injection_mv": 1000 * abs(p["injection"]),
        "fg2_release_step_mv": 1000 * abs(p["step2"]),
        "fg3_release_step_mv": 1000 * abs(p["step3"]),
        "fg2_leak_fa": p["leak2"] * 1e15,
        "fg3_leak_fa": p["leak3"] * 1e15,
        "fg2_gate_cap_ff": p["cap2"] * 1e15,
        "fg3_gate_cap_ff": p["cap3"] * 1e15,
        "fg2_drift_mv_s": abs(p["leak2"]) / p["cap2"] * 1e3,
        "fg3_drift_mv_s": abs(p["leak3"]) / p["cap3"] * 1e3,
        "fg2_spread_pct": abs(w2[0] - w2[1]) / sum(w2) * 200,
        "fg3_spread_pct": (max(w3) - min(w3)) * 300 / sum(w3),
    }
    for index, weight in enumerate(w2, 1):
        values[f"fg2_w{index}"] = weight
        values[f"fg2_w{index}_error_pct"] = abs(weight / design[f"fgmos2_w{index}_design"] - 1) * 100
    for index, weight in enumerate(w3, 1):
        values[f"fg3_w{index}"] = weight
        values[f"fg3_w{index}_error_pct"] = abs(weight / design[f"fgmos3_w{index}_design"] - 1) * 100
    return values


def quiet():
    """A stand-in with nothing wrong."""
    return {
        "hold_offset": 0.0, "high_error": 0.0, "low_error": 0.0, "high0_error": 0.0,
        "low0_error": 0.0, "disturb": 0.05, "injection": 0.1, "step2": 0.0, "step3": 0.0,
        "leak2": 1e-16, "cap2": 75e-15, "leak3": -1e-16, "cap3": 100e-15,
        "w21": 0.3, "w22": 0.3, "w31": 0.2, "w32": 0.2, "w33": 0.2,
    }


def spread_pair(first, spread):
    """Second weight that puts a pair at the given spread in percent."""
    return first * (200 + spread) / (200 - spread)


def at_limits(factor, bounds, design):
    """A stand-in with every own row at factor times its limit."""
    p = quiet()
    p["hold_offset"] = factor * bounds["hold_start_error_mv"] / 1000
    p["high_error"] = factor * bounds["reset_error_mv"] / 1000
    p["low_error"] = 0.5 * p["high_error"]
    p["low0_error"] = factor * bounds["reset_error_0v_mv"] / 1000
    p["high0_error"] = 0.5 * p["low0_error"]
    p["injection"] = factor * bounds["fg2_injection_mv"] / 1000
    p["step2"] = factor * bounds["fg2_release_step_mv"] / 1000
    p["step3"] = -factor * bounds["fg3_release_step_mv"] / 1000
    p["leak2"] = factor * bounds["fg2_drift_mv_s"] / 1e3 * p["cap2"]
    p["leak3"] = -factor * bounds["fg3_drift_mv_s"] / 1e3 * p["cap3"]

    # Put the weights below their design when inside and above when past, so that the spread
    # does not carry the second weight's error across the limit
    error = factor * bounds["fg2_w1_error_pct"] / 100
    sign = -1 if factor < 1 else 1
    p["w21"] = design["fgmos2_w1_design"] * (1 + sign * error)
    p["w22"] = spread_pair(p["w21"], factor * bounds["fg2_spread_pct"])
    p["w31"] = design["fgmos3_w1_design"] * (1 + sign * error)
    p["w33"] = spread_pair(p["w31"], factor * bounds["fg3_spread_pct"])
    p["w32"] = (p["w31"] + p["w33"]) / 2
    return p


def near(value, hand):
    return abs(value - hand) <= 1e-3 * abs(hand) + 1e-9


def compare(run, hand):
    """Every reported figure equals its hand value, and every hand value is reported."""
    problems = []
    reported = run.reported()
    for name in sorted(set(hand) - set(reported)):
        problems.append(f"{name} not reported")
    for name in sorted(set(reported) - set(hand)):
        problems.append(f"{name} reported but not tested")
    for name in sorted(set(hand) & set(reported)):
        try:
            value = float(reported[name])
        except ValueError:
            problems.append(f"{name} = {reported[name]}")
            continue
        if not near(value, hand[name]):
            problems.append(f"{name} = {value:.6g}, hand {hand[name]:.6g}")
    return problems


def main():
    bounds = limits()
    design = designed_weights()
    failures = 0
    scratch = tempfile.mkdtemp(prefix="fg-measure-")

    def case(name, problems):
        nonlocal failures
        if problems:
            failures += 1
            print(f"  {name} ... FAILED")
            for problem in problems:
                print(f"    {problem}")
        else:
            print(f"  {name} ... ok")

    # Check every figure and every row just inside and just past its limit
    for label, factor in [("inside", 0.99), ("past", 1.01)]:
        parameters = at_limits(factor, bounds, design)
        run = Run(scratch, label, parameters)
        problems = compare(run, hand_values(parameters, design))
        for figure, bound in bounds.items():
            value = float(run.reported().get(figure, "nan"))
            if (value < bound) != (factor < 1):
                problems.append(f"{figure} = {value:.6g} against {bound}, {label}")
        case(f"every figure {label} its limit", problems)

    # Put the worse refresh error on each side in turn
    for label, high, low in [("high", 0.2e-3, 0.3e-3), ("low", 0.3e-3, 0.2e-3)]:
        parameters = dict(quiet(), high_error=high, low_error=low, high0_error=low, low0_error=high)
        run = Run(scratch, f"refresh_{label}", parameters)
        case(f"worst refresh error from the {label} instance", compare(run, hand_values(parameters, design)))

    # Place the greatest and least weight on each input of fgmos3, and both orders on fgmos2
    for order in itertools.permutations([0.200, 0.201, 0.204]):
        parameters = dict(quiet(), w31=order[0], w32=order[1], w33=order[2])
        name = "fg3_" + "_".join(str(index) for index in order).replace("0.", "")
        run = Run(scratch, name, parameters)
        case(f"fgmos3 spread with weights {order}", compare(run, hand_values(parameters, design)))
    for order in [(0.300, 0.303), (0.303, 0.300)]:
        parameters = dict(quiet(), w21=order[0], w22=order[1])
        run = Run(scratch, "fg2_" + "_".join(str(index)[2:] for index in order), parameters)
        case(f"fgmos2 spread with weights {order}", compare(run, hand_values(parameters, design)))

    # Drop one stand-in: the measurement must stop, not print a figure
    run = Run(scratch, "missing_gate", quiet(), drop="xlow")
    problems = []
    if not run.failed():
        problems.append("ngspice did not fail")
    if "no such vector as v(xlow.fg)" not in run.log:
        problems.append("no error names v(xlow.fg)")
    if re.fullmatch(r"[-+0-9.eE]+", run.figures.get("reset_error_mv", "")):
        problems.append(f"reset_error_mv printed as {run.figures['reset_error_mv']}")
    case("missing gate stops the measurement", problems)

    shutil.rmtree(scratch)
    print(f"fg_measure: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
