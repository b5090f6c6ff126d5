"""Tests of the study's runner, sweep check and measurements."""

import json
import os
import sys
import tempfile
from pathlib import Path

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root / "study"))
import check_short  # noqa: E402
import halved_estimate  # noqa: E402
import loopdc  # noqa: E402
import montecarlo  # noqa: E402
import numpy  # noqa: E402
import reset_sweep  # noqa: E402
import run  # noqa: E402
import sweep  # noqa: E402
import tables  # noqa: E402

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

# Keep an earlier run only for the same deck, a passed status and unchanged sources
print("case reuse of a finished run")
with tempfile.TemporaryDirectory() as folder:
    folder = Path(folder)
    loop_file = folder / "loop.sp"
    loop_file.write_text("* loop")
    (folder / "run.sp").write_text("deck text")
    (folder / "figures.json").write_text(json.dumps({"status": "ok", "figures": {"x": 1.0}}))
    expect("keeps the same deck", run.finished(folder, "deck text", loop_file) is not None)
    expect("reruns a changed deck", run.finished(folder, "other text", loop_file) is None)
    os.utime(loop_file, (os.path.getmtime(folder / "run.sp") + 10,) * 2)
    expect("reruns after the loop changed", run.finished(folder, "deck text", loop_file) is None)
    os.utime(loop_file, (os.path.getmtime(folder / "run.sp") - 10,) * 2)
    (folder / "figures.json").write_text(json.dumps({"status": "failed", "figures": {}}))
    expect("reruns a failed run", run.finished(folder, "deck text", loop_file) is None)
    (folder / "figures.json").write_text("{garbled")
    expect("reruns a garbled record", run.finished(folder, "deck text", loop_file) is None)

# Judge the short case against the rms_error row
print("case short-case check")
expect("passes 4.99 %", check_short.verdict([record(-4.99)]) == [])
expect("fails 5.01 %", check_short.verdict([record(5.01)]) != [])
expect("fails -5.01 %", check_short.verdict([record(-5.01)]) != [])
expect("fails a failed run", check_short.verdict([record(1.0, status="failed")]) != [])
expect("fails a missing figure", check_short.verdict([record(1.0, figures={"ripple_pct": 1})]) != [])
expect("fails no record", check_short.verdict([]) != [])
expect("fails two records", check_short.verdict([record(1.0), record(2.0)]) != [])

# Reduce a Monte Carlo set to its worst sample, sigma and R4 sum
print("case Monte Carlo summary")


def sample(seed, error, status="ok"):
    return {"set": "os_1n", "deck": "rms.sp", "loop": "loop_os.sp", "parameters": ["irms=1n"],
            "seed": seed, "status": status, "seconds": 10.0,
            "figures": {"rms_error_signed_pct": error, "ripple_pct": 0.5}}


errors = [1.0, -4.0, 2.0, 0.5]
for label, order in [("worst last", errors), ("worst first", sorted(errors, key=abs, reverse=True))]:
    records = [sample(None, 0.5)] + [sample(k + 1, e) for k, e in enumerate(order)]
    entry = montecarlo.summarize(records)["os_1n"]
    expect(f"picks -4.0 % with the {label}", entry["worst_pct"] == -4.0)
expect("sigma of the samples", abs(entry["sigma_pct"] - 2.6575) < 1e-3, str(entry["sigma_pct"]))
expect("R4 sum", abs(entry["r4_pct"] - (0.5 + 3.3 * entry["sigma_pct"])) < 1e-9)
inside = montecarlo.summarize([sample(None, 0.0), sample(1, 1.28), sample(2, -1.28)])["os_1n"]
past = montecarlo.summarize([sample(None, 0.0), sample(1, 1.30), sample(2, -1.30)])["os_1n"]
expect("passes R4 just inside 6 %", inside["r4_pass"], str(inside["r4_pct"]))
expect("fails R4 just past 6 %", not past["r4_pass"], str(past["r4_pct"]))
broken = montecarlo.summarize([sample(None, 0.0), sample(1, 0.1), sample(2, 0.2), sample(3, 9.0, "failed")])
expect("fails a set with a failed seed", broken["os_1n"]["failed_seeds"] == [3]
       and not broken["os_1n"]["r4_pass"])

# Turn sensitivities and leakages into output drift (fresh review, G1)
print("case drift from leakage")
gates = loopdc.GATES
one = loopdc.drift_table({g: (1.0 if g == gates[0] else 0.0) for g in gates},
                         {g: 1.0 for g in gates})["own_leak"]
expect("1 fA on a gate of 1 %/fC drifts 1 %/s", abs(one["rate_pct_per_ms"] - 1e-3) < 1e-12,
       str(one["rate_pct_per_ms"]))
expect("and takes 1 s to 1 %", abs(one["refresh_ms_for_1pct"] - 1000) < 1e-6)
pad = [0] * (len(gates) - 2)
mixed = loopdc.drift_table({g: s for g, s in zip(gates, [2, -1] + pad)},
                           {g: l for g, l in zip(gates, [3, 5] + pad)})
expect("own leakage sums signed terms", abs(mixed["own_leak"]["rate_pct_per_ms"] - 1e-3) < 1e-12)
expect("worst signs add magnitudes of the largest leak",
       abs(mixed["equal_leak_worst_sign"]["rate_pct_per_ms"] - 15e-3) < 1e-12)
swapped = loopdc.drift_table({g: s for g, s in zip(gates, [-1, 2] + pad)},
                             {g: l for g, l in zip(gates, [5, 3] + pad)})
expect("takes the largest leak in either order",
       swapped["equal_leak_worst_sign"]["rate_pct_per_ms"] == mixed["equal_leak_worst_sign"]["rate_pct_per_ms"])

# Recover time constants from synthetic decays
print("case time constants")


def synthetic(tau, error):
    """Samples of a gate settling to 0.8 V from error with time constant tau, as reset.sp prints."""
    values = {"g_end": 0.8, "g_before": 0.8 + error}
    for k, t in enumerate(reset_sweep.EARLY):
        values[f"g_e{k:02d}"] = 0.8 + error * numpy.exp(-(t + 1.1e-6) / tau)
    for k, f in enumerate(reset_sweep.FRACTIONS):
        values[f"g_s{k:02d}"] = 0.8 + error * numpy.exp(-(f * 10e-3 + 1.1e-6) / tau)
    return values


for tau in [180e-6, 540e-6]:
    found = reset_sweep.decay(synthetic(tau, -0.03), "g", 10e-3)
    expect(f"tail of {tau * 1e6:.0f} us", abs(found["tail_tau_us"] - tau * 1e6) / (tau * 1e6) < 0.02,
           str(found["tail_tau_us"]))
    expect(f"1/e time of {tau * 1e6:.0f} us", abs(found["one_over_e_us"] - tau * 1e6) / (tau * 1e6) < 0.1,
           str(found["one_over_e_us"]))
t = numpy.linspace(0, 200e-6, 20001)
node = numpy.where(t < 50e-6, 1.0, 1.0 + 1e-3 * (1 - numpy.exp(-(t - 50e-6) / 10e-6)))
step = loopdc.exponential(t, node, 50e-6, 150e-6, 10e-12)
expect("node conductance 10 nS", abs(step["g_ns"] - 10) < 0.2, str(step["g_ns"]))
expect("node capacitance 100 fF", abs(step["c_slope_ff"] - 100) < 5, str(step["c_slope_ff"]))
expect("node pole 15.9 kHz", abs(step["pole_khz"] - 15.92) < 0.4, str(step["pole_khz"]))
expect("settles where the last sample leaves the band",
       loopdc.settle_time(numpy.array([0, 1, 2, 3.0]), numpy.array([5, 1.2, 1.05, 1.0]), 0.1, 1.0) == 1.0)

# Fail a sweep run that lacks a figure it must print
print("case sweep with a missing figure")


def fake_run(folder, **arguments):
    return {"status": "ok", "seconds": 1.0, "figures": {"rms_error_pct": 1.0}}


sweep.run.run, real_run = fake_run, sweep.run.run
with tempfile.TemporaryDirectory() as folder:
    listed = [{"name": "whole", "deck": "rms.sp", "corner": "tt", "expect": ["rms_error_pct"]},
              {"name": "short", "deck": "rms.sp", "corner": "tt", "expect": ["rms_error_pct", "ripple_pct"]}]
    records, failed = sweep.sweep(listed, folder, 1, Path(folder) / "out.json")
    expect("fails the run without ripple_pct", failed == ["short"], str(failed))
    written = json.loads((Path(folder) / "out.json").read_text())
    expect("writes both records", [r["name"] for r in written] == ["whole", "short"])
sweep.run.run = real_run

# Settle the hand model of the halved capacitor
print("case halved-capacitor estimate")
for irms in [0.5, 10.0]:
    sound = halved_estimate.settle(irms, 0.25, 0.81, False)
    expect(f"the sound loop returns {irms} units", abs(sound - irms) / irms < 1e-3, str(sound))
low = halved_estimate.settle(0.5, 0.25, 0.81, True)
high = halved_estimate.settle(10.0, 0.25, 0.81, True)
expect("the halved loop reads low at 1 nA and high at 20 nA", low < 0.5 < 10.0 < high, f"{low} {high}")

# Refuse a report table with a failed, missing or doubled run
print("case report tables")
listed = [{"name": "a", "status": "ok", "figures": {"x": 1.0}},
          {"name": "b", "status": "failed", "figures": {"x": 2.0}},
          {"name": "c", "status": "ok", "figures": {"x": 3.0}},
          {"name": "c", "status": "ok", "figures": {"x": 4.0}}]
expect("reads a figure", tables.figure(listed, "a", "x") == 1.0)
for name, key, label in [("b", "x", "a failed run"), ("a", "y", "a missing figure"),
                         ("d", "x", "a missing run"), ("c", "x", "a doubled run")]:
    try:
        tables.figure(listed, name, key)
        expect(f"refuses {label}", False, "was accepted")
    except tables.Missing:
        expect(f"refuses {label}", True)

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
