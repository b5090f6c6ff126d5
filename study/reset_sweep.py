"""Reset sweep: the offset-storing reset of the whole loop, run by reset.sp at three corners.

Runs every case, three at a time unless --jobs says otherwise, reduces the figures to gate errors, turn-off steps, I_out shifts
and gate time constants, and writes them to one JSON file. Exits non-zero if a run failed or a
figure is missing.
"""

import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY))
import run  # noqa: E402

DECK = STUDY / "reset.sp"
GATES = ["fg1", "fg2", "fg3", "fg4", "fg5", "fg6", "g", "g6"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
DRIVES = ["0", "-1"]
PULSES = ["0.3m", "1m", "3m"]
EDGES = ["1u", "10u", "100u"]
REFERENCE_PULSE = "10m"
BASE_EDGE = "100u"
WRONG_CORNER = "ss_cold"
PARALLEL = 3
RELTOL = "1e-4"
ABSTOL = "1e-13"
IDC = 10e-9
FINE_STEP = "0.5u"
RETRY_STEP = "1u"
CHECK = ("ss_cold", "0", "0.3m", "1u")
SETTLED_PULSE = "1m"
SETTLED_EDGES = ["10u", "100u"]
SETTLED_TIME = "8m"

# Sample times of reset.sp, counted from ts
EARLY = [1e-6, 2e-6, 5e-6, 10e-6, 20e-6, 50e-6, 100e-6]
FRACTIONS = [0.001, 0.003, 0.01, 0.02, 0.03, 0.05, 0.07, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8]

# Errors below this are at the simulator's resolution and are left out of the tail fit
FLOOR = 3e-5
CEILING = 3e-3


def seconds(text):
    scale = {"m": 1e-3, "u": 1e-6}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def plan():
    """List every run as (name, corner, parameters, kind)."""
    cases = []
    for corner in CORNERS:
        for drive in DRIVES:
            cases.append((f"reference_{corner}_v{drive}", corner,
                          [f"tr={REFERENCE_PULSE}", f"tedge={BASE_EDGE}", f"vlow={drive}"], "reference"))
    for drive in DRIVES:
        for pulse in [REFERENCE_PULSE] + PULSES:
            cases.append((f"wrong_{WRONG_CORNER}_v{drive}_tr{pulse}", WRONG_CORNER,
                          [f"tr={pulse}", f"tedge={BASE_EDGE}", f"vlow={drive}", "wrong=1"], "wrong"))
    for corner in CORNERS:
        for drive in DRIVES:
            for edge in SETTLED_EDGES:
                cases.append((f"settled_{corner}_v{drive}_tr{SETTLED_PULSE}_e{edge}", corner,
                              [f"tr={SETTLED_PULSE}", f"tedge={edge}", f"vlow={drive}", f"tset={SETTLED_TIME}"],
                              "settled"))
    corner, drive, pulse, edge = CHECK
    cases.append((f"check_{corner}_v{drive}_tr{pulse}_e{edge}", corner,
                  [f"tr={pulse}", f"tedge={edge}", f"vlow={drive}", f"tstep={FINE_STEP}"], "check"))
    for corner in CORNERS:
        for drive in DRIVES:
            for pulse in PULSES:
                for edge in EDGES:
                    cases.append((f"{corner}_v{drive}_tr{pulse}_e{edge}", corner,
                                  [f"tr={pulse}", f"tedge={edge}", f"vlow={drive}"], "sweep"))
    return cases


def execute(case, root, reuse=False):
    name, corner, parameters, kind = case
    record = run.run(DECK, corner, root / name, parameters=parameters, reltol=RELTOL, abstol=ABSTOL,
                     reuse=reuse)

    # Repeat a failed run once at a finer step. At 2 us a few tt runs stop with a time step too
    # small on IREF where SEL falls, and 1 us gets through.
    retried = record["status"] != "ok" and not any(p.startswith("tstep=") for p in parameters)
    if retried:
        print(f"      {name} failed at the sweep step, repeating at tstep={RETRY_STEP}", flush=True)
        record = run.run(DECK, corner, root / name, parameters=parameters + [f"tstep={RETRY_STEP}"],
                         reltol=RELTOL, abstol=ABSTOL, reuse=reuse)
    record.update(name=name, kind=kind, retried=retried)
    return record


def decay(figures, gate, pulse):
    """Return the tail time constant and the 1/e time of one gate during a long reset."""
    final = figures[f"{gate}_end"]
    points = [(t, figures[f"{gate}_e{k:02d}"]) for k, t in enumerate(EARLY)]
    points += [(f * pulse, figures[f"{gate}_s{k:02d}"]) for k, f in enumerate(FRACTIONS)]
    points.sort()

    # Fit ln|error| on the tail, between the resolution floor and a few mV
    tail = [(t, v - final) for t, v in points if FLOOR < abs(v - final) < CEILING and t >= 50e-6]
    tau_tail = None
    if len(tail) >= 2:
        sign = math.copysign(1, tail[-1][1])
        tail = [(t, e) for t, e in tail if math.copysign(1, e) == sign]
    if len(tail) >= 2:
        xs = [t for t, _ in tail]
        ys = [math.log(abs(e)) for _, e in tail]
        mx, my = sum(xs) / len(xs), sum(ys) / len(ys)
        slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sum((x - mx) ** 2 for x in xs)
        tau_tail = -1 / slope if slope < 0 else None

    # Find where the error first falls below 1/e of its value just before RSTB falls, 1.1 us before ts
    first = figures[f"{gate}_before"] - final
    trace = [(0.0, first)] + [(t + 1.1e-6, v - final) for t, v in points]
    tau_one = None
    for (ta, ea), (tb, eb) in zip(trace, trace[1:]):
        if abs(eb) <= abs(first) / math.e:
            level = math.log(abs(first) / math.e)
            low, high = math.log(max(abs(ea), 1e-12)), math.log(max(abs(eb), 1e-12))
            tau_one = ta + (tb - ta) * (low - level) / (low - high) if low != high else tb
            break
    return {"reset_v": final, "initial_error_mv": first * 1e3, "tail_tau_us": tau_tail and tau_tail * 1e6,
            "tail_points": len(tail), "one_over_e_us": tau_one and tau_one * 1e6}


def require(figures, names, name, missing):
    for key in names:
        if key not in figures:
            missing.append(f"{name}: {key}")


def reduce(records):
    """Turn the run records into the study's results; return them with the list of missing figures."""
    by_name = {r["name"]: r for r in records}
    missing = [f"{r['name']}: run {r['status']}" for r in records if r["status"] != "ok"]
    results = {"references": {}, "sweep": [], "settled": [], "wrong": [], "time_constants": {}}

    # Check every figure the reduction reads
    gate_keys = [f"{g}_{s}" for g in GATES for s in ("before", "start", "end", "step_mv")]
    sample_keys = [f"{g}_e{k:02d}" for g in GATES for k in range(len(EARLY))]
    sample_keys += [f"{g}_s{k:02d}" for g in GATES for k in range(len(FRACTIONS))]
    for r in records:
        keys = gate_keys + ["iout_mean", "iout_early", "iref_flat_mv", "iref_t3"]
        if r["kind"] != "sweep":
            keys += sample_keys
        require(r["figures"], keys, r["name"], missing)
    if missing:
        return results, missing

    # Reduce the long references to reset voltages and time constants
    for corner in CORNERS:
        for drive in DRIVES:
            name = f"reference_{corner}_v{drive}"
            figures = by_name[name]["figures"]
            results["references"][name] = {
                "run": name, "corner": corner, "vlow": float(drive),
                "iref_flat_mv": figures["iref_flat_mv"], "iout_na": figures["iout_mean"] * 1e9,
                "gates": {g: decay(figures, g, seconds(REFERENCE_PULSE)) for g in GATES}}
    for drive in DRIVES:
        name = f"wrong_{WRONG_CORNER}_v{drive}_tr{REFERENCE_PULSE}"
        results["time_constants"][name] = {g: decay(by_name[name]["figures"], g, seconds(REFERENCE_PULSE))
                                           for g in GATES}

    # Compare each sweep case with its reference and its base edge
    for r in records:
        if r["kind"] != "sweep":
            continue
        corner = r["corner"]
        pulse, edge, drive = (p.split("=")[1] for p in r["parameters"][:3])
        reference = by_name[f"reference_{corner}_v{drive}"]["figures"]
        base = by_name[f"{corner}_v0_tr{pulse}_e{BASE_EDGE}"]["figures"]
        figures = r["figures"]
        results["sweep"].append({
            "run": r["name"], "corner": corner, "tr": pulse, "tedge": edge, "vlow": float(drive),
            "error_mv": {g: (figures[f"{g}_end"] - reference[f"{g}_end"]) * 1e3 for g in GATES},
            "step_mv": {g: figures[f"{g}_step_mv"] for g in GATES},
            "iout_na": figures["iout_mean"] * 1e9,
            "iout_change_pct": (figures["iout_mean"] / base["iout_mean"] - 1) * 100,
            "iout_error_pct": (figures["iout_mean"] / IDC - 1) * 100,
            "iout_drift_pct": (figures["iout_mean"] / figures["iout_early"] - 1) * 100,
            "iref_flat_mv": figures["iref_flat_mv"]})

    # Compare the fine-step run with the same case at the sweep's step
    corner, drive, pulse, edge = CHECK
    fine = by_name[f"check_{corner}_v{drive}_tr{pulse}_e{edge}"]["figures"]
    coarse = by_name[f"{corner}_v{drive}_tr{pulse}_e{edge}"]["figures"]
    results["check"] = {
        "runs": [f"check_{corner}_v{drive}_tr{pulse}_e{edge}", f"{corner}_v{drive}_tr{pulse}_e{edge}"],
        "end_difference_mv": {g: (coarse[f"{g}_end"] - fine[f"{g}_end"]) * 1e3 for g in GATES},
        "step_difference_mv": {g: coarse[f"{g}_step_mv"] - fine[f"{g}_step_mv"] for g in GATES},
        "iout_difference_pct": (coarse["iout_mean"] / fine["iout_mean"] - 1) * 100}

    # Compare the settled runs with the base edge and drive
    for r in records:
        if r["kind"] != "settled":
            continue
        corner = r["corner"]
        pulse, edge, drive = (p.split("=")[1] for p in r["parameters"][:3])
        base = by_name[f"settled_{corner}_v0_tr{pulse}_e{BASE_EDGE}"]["figures"]
        figures = r["figures"]
        results["settled"].append({
            "run": r["name"], "corner": corner, "tr": pulse, "tedge": edge, "vlow": float(drive),
            "tset": SETTLED_TIME, "iout_na": figures["iout_mean"] * 1e9,
            "iout_change_pct": (figures["iout_mean"] / base["iout_mean"] - 1) * 100,
            "iout_error_pct": (figures["iout_mean"] / IDC - 1) * 100,
            "iout_drift_pct": (figures["iout_mean"] / figures["iout_early"] - 1) * 100,
            "step_mv": {g: figures[f"{g}_step_mv"] for g in GATES}})

    # Compare each wrong-charge case with its own long reset
    for drive in DRIVES:
        reference = by_name[f"wrong_{WRONG_CORNER}_v{drive}_tr{REFERENCE_PULSE}"]["figures"]
        for pulse in PULSES:
            name = f"wrong_{WRONG_CORNER}_v{drive}_tr{pulse}"
            figures = by_name[name]["figures"]
            results["wrong"].append({
                "run": name, "corner": WRONG_CORNER, "tr": pulse, "tedge": BASE_EDGE, "vlow": float(drive),
                "initial_error_mv": {g: (figures[f"{g}_before"] - reference[f"{g}_end"]) * 1e3 for g in GATES},
                "error_mv": {g: (figures[f"{g}_end"] - reference[f"{g}_end"]) * 1e3 for g in GATES},
                "iout_na": figures["iout_mean"] * 1e9})
    return results, missing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", help="JSON file for the results")
    parser.add_argument("--root", default="/tmp/study-reset/runs", help="folder for the run folders")
    parser.add_argument("--reuse", action="store_true", help="keep runs of the same case that ended well")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="ngspice processes at a time")
    arguments = parser.parse_args()
    root = Path(arguments.root)
    cases = plan()
    print(f"reset sweep: {len(cases)} runs of {DECK.name}, {arguments.jobs} at a time, in {root}", flush=True)

    # Run the cases, long references first
    start = time.time()
    records = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(execute, case, root, arguments.reuse) for case in cases]
        for future in as_completed(futures):
            record = future.result()
            records.append(record)
            print(f"[{len(records):3d}/{len(cases)}] {record['name']:36s} {record['status']:6s} "
                  f"{record['seconds']:6.1f} s", flush=True)

    # Reduce and write
    records.sort(key=lambda r: r["name"])
    results, missing = reduce(records)
    output = {"deck": str(DECK), "loop": "loop_os.sp", "reltol": RELTOL, "abstol": ABSTOL,
              "idc": IDC, "wall_seconds": round(time.time() - start, 1), "missing": missing,
              "results": results, "runs": records}
    Path(arguments.output).write_text(json.dumps(output, indent=1))
    print(f"wrote {arguments.output} after {output['wall_seconds']} s", flush=True)
    for item in missing:
        print(f"missing {item}", flush=True)
    sys.exit(1 if missing else 0)


if __name__ == "__main__":
    main()
