"""Tests of the study's runner, sweep check and measurements."""

import json
import sys
import tempfile
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "study"))
import check_short  # noqa: E402
import run  # noqa: E402

failures = []


def expect(name, condition, detail=""):
    print(f"  {name}: {'ok' if condition else 'FAILED ' + detail}")
    if not condition:
        failures.append(name)


def record(error, status="ok", figures=None):
    values = {"rms_error_pct": abs(error), "rms_error_signed_pct": error, "ripple_pct": 0.5,
              "supply_na": 75.0}
    if figures is not None:
        values = figures
    return {"name": "rms_os_tt_10n", "status": status, "figures": values}


# Override parameters on the deck's own .param lines
print("case override")
deck = ".param irms=10n fin=10k\n.param tau1={c1*nut/(2*irms)}\nx1 a b rmsdc"
expect("sets a value", ".param irms=1n fin=10k" in run.override(deck, ["irms=1n"]))
expect("leaves a use alone", "{c1*nut/(2*irms)}" in run.override(deck, ["irms=1n"]))
for bad, label in [(["ir=1n"], "an unknown name"), (["irms=1n"], "a name on two lines")]:
    text = deck if label == "an unknown name" else deck + "\n.param irms=2n"
    try:
        run.override(text, bad)
        expect(f"refuses {label}", False, "was accepted")
    except ValueError:
        expect(f"refuses {label}", True)

# Read figures and faults from a log
print("case logs")
figures, status = run.read_log("rms_error_signed_pct=  2.08732e+01\niout_mean = 1e-9\n")
expect("reads a long name", figures.get("rms_error_signed_pct") == 20.8732)
expect("reads a short name", figures.get("iout_mean") == 1e-9 and status == "ok")
for log, label in [("doAnalyses: TRAN:  Timestep too small", "a stalled step"),
                   ("meas tran vc_end find v(x1.vc) at=6m failed!", "a failed measure"),
                   ("Error: no such vector x1.cdum", "a missing vector")]:
    expect(f"fails {label}", run.read_log(log)[1] == "failed")
expect("fails a crash", run.read_log("iout_mean = 1e-9", returncode=1)[1] == "failed")

# Judge the short case against the rms_error row
print("case short-case check")
expect("passes 4.99 %", check_short.verdict([record(-4.99)]) == [])
expect("fails 5.01 %", check_short.verdict([record(5.01)]) != [])
expect("fails -5.01 %", check_short.verdict([record(-5.01)]) != [])
expect("fails a failed run", check_short.verdict([record(1.0, status="failed")]) != [])
expect("fails a missing figure", check_short.verdict([record(1.0, figures={"ripple_pct": 1})]) != [])
expect("fails no record", check_short.verdict([]) != [])
expect("fails two records", check_short.verdict([record(1.0), record(2.0)]) != [])

# Compare the bench's figures with the hand values of a synthetic output
print("case measurements against the hand values")
with tempfile.TemporaryDirectory() as folder:
    result = run.run(root / "tests/cases/study/measure.sp", "tt", Path(folder) / "measure")
    values = result["figures"]
    print(f"  simulated error {values.get('rms_error_pct')} %, ripple {values.get('ripple_pct')} %, "
          f"supply {values.get('supply_na')} nA")
    expect("run passes", result["status"] == "ok")
    expect("error 3.0 %", abs(values.get("rms_error_pct", 0) - 3.0) < 0.01)
    expect("signed error +3.0 %", abs(values.get("rms_error_signed_pct", 0) - 3.0) < 0.01)
    expect("ripple 19.42 %", abs(values.get("ripple_pct", 0) - 200 / 10.3) < 0.05)
    expect("supply 100 nA", abs(values.get("supply_na", 0) - 100) < 0.01)

print(f"study tests: {len(failures)} failed" + (": " + " ".join(failures) if failures else ""))
sys.exit(1 if failures else 0)
