"""Monte Carlo of the RMS bench: 40 fixed mismatch seeds at tt, both resets, 1 nA and 20 nA.

Usage: python3 study/montecarlo.py RESULT.json [--jobs 3] [--seeds 40] [--resets os,zc] [--no-wide] [--reuse]

Before the runs, a check deck confirms that the kit's mismatch library draws a different threshold
shift per instance and per seed, and a capacitor probe shows whether cap_cmim mismatch is active.
"""

import argparse
import json
import math
import os
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY))
import run  # noqa: E402

WORK = Path("/tmp/study-montecarlo")
SEEDS = range(1, 41)
LIMIT_PCT = 6.0
COVERAGE = 3.3
RELTOL, ABSTOL = "1e-4", "1e-13"
MODELS = run.MODELS

# Check deck: the loop held in its reset with SEL high, device parameters read per instance
CHECK_DECK = """Mismatch check: loop held in its reset with SEL high
* Ideal sources hold the controls and supply; only the kit devices of the loop vary.
.include $LOOP
.param ir=2n
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref {ir}
vrstb rstb 0 0
vrst rst 0 {vdd}
vsel sel 0 {vdd}
vselb selb 0 0
vhld hld 0 0
vhldb hldb 0 {vdd}
vpre pre 0 {vdd}
vpreb preb 0 0
iin 0 iin 0
vout iout 0 0.5
x1 vdd vss iin iout iref rstb rst sel selb hld hldb pre preb rmsdc
.control
op
let copy1_delvto = @n.x1.xcr1.nsg13_hv_nmos[delvto]
let copy2_delvto = @n.x1.xcr2.nsg13_hv_nmos[delvto]
let sink5_delvto = @n.x1.xn5.nsg13_hv_nmos[delvto]
let sink6_delvto = @n.x1.xn6.nsg13_hv_nmos[delvto]
let m5_delvto = @n.x1.xm5.xm.nsg13_hv_pmos[delvto]
let m6_delvto = @n.x1.xm6.xm.nsg13_hv_pmos[delvto]
let m5_fg = v(x1.xm5.fg)
let m6_fg = v(x1.xm6.fg)
let m5_c2 = @c.x1.xm5.xc2.c1[capacitance]
let m6_c2 = @c.x1.xm6.xc2.c1[capacitance]
print copy1_delvto copy2_delvto sink5_delvto sink6_delvto m5_delvto m6_delvto
print m5_fg m6_fg m5_c2 m6_c2
.endc
.end
"""

# Capacitor probe: three 2 x 2 um units with the kit's cap mismatch corner, outside the runner
CAP_PROBE = """Capacitor probe: three 2 x 2 um cap_cmim units with cap_typ_mismatch
* An ideal source biases the units; the runner's header selects cap_typ, so this deck loads the
* mismatch corner itself.
.lib {models}/cornerCAP.lib cap_typ_mismatch
.option seed={seed}
vbias a 0 1
xc1 a 0 cap_cmim w=2u l=2u
xc2 a 0 cap_cmim w=2u l=2u
xc3 a 0 cap_cmim w=2u l=2u
.control
op
let unit1 = @c.xc1.c1[capacitance]
let unit2 = @c.xc2.c1[capacitance]
let unit3 = @c.xc3.c1[capacitance]
print unit1 unit2 unit3
.endc
.end
"""

LOOPS = {"os": "loop_os.sp", "zc": "loop_zc.sp"}
CURRENTS = ["1n", "20n"]


def write_wide_bench():
    """Write rms_wide.sp into the work folder from the current rms.sp, with the sinks at 4/8 um."""
    lines = (STUDY / "rms.sp").read_text().split("\n")
    hits = [k for k, line in enumerate(lines) if line.startswith("x1 ") and " rmsdc" in line]
    if len(hits) != 1:
        raise RuntimeError(f"rms.sp has {len(hits)} rmsdc instance lines, expected one")
    lines[hits[0]] += "\n+ wsink=4u lsink=8u"
    lines[0] = "RMS bench with the splitter sinks N5, N6 and N7 at 4/8 um, written from rms.sp"
    lines.insert(1, "* Written by montecarlo.py at run time. Only the sink size on the x1 line differs from rms.sp.")
    WORK.mkdir(parents=True, exist_ok=True)
    path = WORK / "rms_wide.sp"
    path.write_text("\n".join(lines))
    return path


def run_checks():
    """Run the mismatch check deck and the capacitor probe, and judge them."""
    folder = WORK / "check"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "check.sp"
    deck.write_text(CHECK_DECK)
    records = {}
    for seed in (None, 1, 2):
        name = "typical" if seed is None else f"seed{seed}"
        records[name] = run.run(deck, "tt", folder / name, seed=seed, reltol=RELTOL, abstol=ABSTOL)
        print(f"check {name}: {records[name]['status']} {records[name]['figures']}", flush=True)

    probes = {}
    for seed in (1, 2):
        probe_folder = folder / f"cap_seed{seed}"
        probe_folder.mkdir(parents=True, exist_ok=True)
        (probe_folder / "cap.sp").write_text(CAP_PROBE.format(models=MODELS, seed=seed))
        environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"),
                           PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=probe_folder, env=environment,
                                capture_output=True, text=True)
        values = {}
        for line in (result.stdout + result.stderr).splitlines():
            match = run.FIGURE.match(line)
            if match:
                values[match.group(1)] = float(match.group(2))
        probes[f"seed{seed}"] = values
        print(f"cap probe seed {seed}: {values}", flush=True)

    verdicts = []
    cap_mismatch_in_header = None

    def judge(name, passed):
        verdicts.append({"check": name, "passed": bool(passed)})
        print(f"  {'PASS' if passed else 'FAIL'} {name}", flush=True)

    keys = ["copy1_delvto", "copy2_delvto", "sink5_delvto", "sink6_delvto", "m5_delvto", "m6_delvto"]
    complete = all(r["status"] == "ok" and all(k in r["figures"] for k in keys + ["m5_c2", "m6_c2"])
                   for r in records.values())
    judge("check runs complete", complete)
    if complete:
        typical, one, two = (records[n]["figures"] for n in ("typical", "seed1", "seed2"))
        judge("typical run has no threshold shift", all(typical[k] == 0 for k in keys))
        judge("instances differ within a seed",
              one["copy1_delvto"] != one["copy2_delvto"] and one["m5_delvto"] != one["m6_delvto"]
              and one["sink5_delvto"] != one["sink6_delvto"])
        judge("seeds differ", all(one[k] != two[k] for k in keys))
        cap_mismatch_in_header = not (one["m5_c2"] == one["m6_c2"] == two["m5_c2"] == typical["m5_c2"])
        print(f"  cap_cmim mismatch in the runner's header: {'yes' if cap_mismatch_in_header else 'no'}",
              flush=True)
    units = [probes.get("seed1", {}).get(f"unit{k}") for k in (1, 2, 3)]
    judge("kit cap mismatch varies per instance when selected",
          None not in units and len(set(units)) == 3)
    return {"runs": records, "cap_probe": probes, "verdicts": verdicts,
            "cap_mismatch_in_header": cap_mismatch_in_header}


def capacitor_share(reset, irms, ir=2e-9, unit_sigma=0.005, parasitic=0.2, samples=1000, points=128, seed=1):
    """Estimate the output error that cap_cmim mismatch alone adds, from a model of the ideal loop.

    Each FG device sums two 2 x 2 um units (unit_sigma = 1 % / sqrt(4 um2)) and a fixed parasitic
    share of its gate capacitance, mostly the pMOS gate to its bulk. The splitter is ideal (Ip In =
    I_R^2) and the devices are in weak inversion. The offset-storing reset cancels the offsets at I_R,
    so a weight error only scales the log-current excursions. The zero-charge reset stores no offset,
    so a weight error scales the whole FG voltage, VDD - V_FG = 0.531 V at I_R over n U_T = 33.7 mV.
    Returns the mean and sigma of the signed error in percent.
    """
    import numpy as np

    rng = np.random.default_rng(seed)
    eps = rng.normal(0.0, unit_sigma, size=(6, 2, samples, 1))
    parasitic_units = 2 * parasitic / (1 - parasitic)
    total = 2 + eps[:, 0] + eps[:, 1] + parasitic_units
    first, second = (1 + eps[:, 0]) / total, (1 + eps[:, 1]) / total
    phase = (np.arange(points) + 0.5) / points
    iin = irms * math.sqrt(2) * np.sin(2 * np.pi * phase)[None, :]
    ip = iin / 2 + np.sqrt(iin ** 2 / 4 + ir ** 2)
    inn = ip - iin
    shift = 0.0 if reset == "os" else 0.531 / 0.0337
    m1, m2, m3, m4, m5, m6 = range(6)

    # Solve avg(I1 + I2 - 2 I3) = I_f for I_f, one bisection per sample
    def excess(i_f):
        x4 = (np.log(i_f / ir) + shift) / (first[m4] + second[m4])
        x5 = (np.log(ip / ir) + shift - second[m5] * x4) / first[m5]
        x6 = (np.log(inn / ir) + shift - second[m6] * x4) / first[m6]
        i1 = ir * np.exp((first[m1] + second[m1]) * x5 - shift)
        i2 = ir * np.exp((first[m2] + second[m2]) * x6 - shift)
        i3 = ir * np.exp(first[m3] * x5 + second[m3] * x6 - shift)
        return (i1 + i2 - 2 * i3).mean(axis=1, keepdims=True) - i_f

    low, high = np.full((samples, 1), irms / 10), np.full((samples, 1), irms * 10)
    for _ in range(80):
        middle = np.sqrt(low * high)
        above = excess(middle) > 0
        low, high = np.where(above, middle, low), np.where(above, high, middle)
    error = (np.sqrt(low * high) / irms - 1) * 100
    return {"mean_pct": float(error.mean()), "sigma_pct": float(error.std(ddof=1))}


def capacitor_estimate():
    """Tabulate the capacitor share for both resets and currents, at parasitic shares 0.1 to 0.3."""
    table = {}
    for reset in LOOPS:
        for current, value in (("1n", 1e-9), ("20n", 20e-9)):
            table[f"{reset}_{current}"] = {f"p{share}": capacitor_share(reset, value, parasitic=share)
                                          for share in (0.1, 0.2, 0.3)}
    return table


def plan(wide_deck, seeds, resets):
    """List every run: the typical run and the seeds of each set, then the wide-sink set."""
    jobs = []
    sets = [(f"{reset}_{current}", STUDY / "rms.sp", LOOPS[reset], current)
            for current in CURRENTS for reset in resets]
    # Run the typical runs first, then take the seeds in turn across the sets of each reset, the
    # first reset named first, so that a stopped batch leaves its sets with the same seeds
    for name, deck, loop, current in sets:
        jobs.append({"set": name, "deck": deck, "loop": loop, "irms": current, "seed": None})
    for reset in resets:
        for seed in seeds:
            for name, deck, loop, current in sets:
                if loop == LOOPS[reset]:
                    jobs.append({"set": name, "deck": deck, "loop": loop, "irms": current, "seed": seed})
    if wide_deck is not None:
        jobs += [{"set": "os_1n_wide", "deck": wide_deck, "loop": LOOPS["os"], "irms": "1n", "seed": seed}
                 for seed in [None, *seeds]]
    return jobs


def execute(job, reuse=False):
    label = "typical" if job["seed"] is None else f"seed{job['seed']:02d}"
    folder = WORK / "runs" / job["set"] / label

    try:
        record = run.run(job["deck"], "tt", folder, seed=job["seed"], parameters=[f"irms={job['irms']}"],
                         loop=job["loop"], reltol=RELTOL, abstol=ABSTOL, reuse=reuse)
    except Exception as error:  # a crash of one run must not stop the batch
        record = {"deck": str(job["deck"]), "loop": job["loop"], "corner": "tt", "seed": job["seed"],
                  "parameters": [f"irms={job['irms']}"], "status": f"failed: {error}", "seconds": 0,
                  "figures": {}}
    record["set"] = job["set"]
    record["folder"] = str(folder)
    if "rms_error_signed_pct" not in record["figures"] and record["status"] == "ok":
        record["status"] = "failed: rms_error_signed_pct missing"
    return record


def summarize(records):
    """Reduce each set to e_0, the worst seed, mean and sigma of the signed error, and the R4 sum."""
    summary = {}
    for name in dict.fromkeys(r["set"] for r in records):
        members = [r for r in records if r["set"] == name]
        first = members[0]
        typical = next((r for r in members if r["seed"] is None), None)
        samples = [r for r in members if r["seed"] is not None]
        good = [r for r in samples if r["status"] == "ok"]
        errors = [r["figures"]["rms_error_signed_pct"] for r in good]
        entry = {"deck": Path(first["deck"]).name, "loop": first["loop"], "corner": "tt",
                 "parameters": first["parameters"], "reltol": RELTOL, "abstol": ABSTOL,
                 "typical_status": typical["status"] if typical else "not run",
                 "failed_seeds": sorted(r["seed"] for r in samples if r["status"] != "ok"),
                 "samples_ok": len(good)}
        if typical and typical["status"] == "ok":
            entry["e0_pct"] = typical["figures"]["rms_error_signed_pct"]
        if len(errors) >= 2:
            worst = max(good, key=lambda r: abs(r["figures"]["rms_error_signed_pct"]))
            entry.update({
                "worst_pct": worst["figures"]["rms_error_signed_pct"], "worst_seed": worst["seed"],
                "mean_pct": statistics.mean(errors), "sigma_pct": statistics.stdev(errors),
                "ripple_max_pct": max(r["figures"]["ripple_pct"] for r in good),
            })
            if "e0_pct" in entry:
                entry["r4_pct"] = abs(entry["e0_pct"]) + COVERAGE * entry["sigma_pct"]
                entry["r4_pass"] = entry["r4_pct"] <= LIMIT_PCT and not entry["failed_seeds"]
        entry["seconds_mean"] = statistics.mean(r["seconds"] for r in members)
        entry["seconds_total"] = sum(r["seconds"] for r in members)
        summary[name] = entry
    return summary


def main():
    global WORK
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("result")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--seeds", type=int, default=len(SEEDS), help="run seeds 1 to N")
    parser.add_argument("--resets", default="os,zc", help="resets to run, from os and zc")
    parser.add_argument("--no-wide", action="store_true", help="skip the 4/8 um sink set")
    parser.add_argument("--work", default=str(WORK), help="folder for the checks and the run folders")
    parser.add_argument("--reuse", action="store_true",
                        help="keep finished runs whose deck and loop files are unchanged")
    arguments = parser.parse_args()
    WORK = Path(arguments.work)
    start = time.time()

    # Check the mismatch machinery
    print("mismatch checks", flush=True)
    checks = run_checks()

    # Estimate the capacitor share, which the runner's header leaves out
    capacitors = capacitor_estimate()
    for name, row in capacitors.items():
        print(f"capacitor share {name}: " + ", ".join(f"{k} sigma {v['sigma_pct']:.2f} %" for k, v in row.items()),
              flush=True)

    # Run every set in parallel
    wide_deck = None if arguments.no_wide else write_wide_bench()
    seeds = list(SEEDS)[:arguments.seeds]
    resets = arguments.resets.split(",")
    jobs = plan(wide_deck, seeds, resets)
    print(f"{len(jobs)} runs on {arguments.jobs} ngspice processes", flush=True)
    records = []

    # Write the result file after every run, so that a stopped batch still leaves its figures
    def publish(final=False):
        order = {(job["set"], job["seed"]): k for k, job in enumerate(jobs)}
        done = sorted(records, key=lambda r: order[(r["set"], r["seed"])])
        summary = summarize(done) if done else {}
        result = {"corner": "tt", "seeds": seeds, "limit_pct": LIMIT_PCT, "coverage": COVERAGE,
                  "complete": final, "runs_planned": len(jobs), "runs_done": len(done),
                  "wall_seconds": round(time.time() - start, 1),
                  "cpu_seconds": round(sum(r["seconds"] for r in done), 1),
                  "checks": checks, "capacitor_estimate": capacitors, "summary": summary, "runs": done}
        Path(arguments.result).write_text(json.dumps(result, indent=1, default=str))
        return summary

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = [pool.submit(execute, job, arguments.reuse) for job in jobs]
        for future in as_completed(futures):
            record = future.result()
            records.append(record)
            error = record["figures"].get("rms_error_signed_pct")
            shown = "missing" if error is None else f"{error:+.3f} %"
            print(f"[{len(records)}/{len(jobs)}] {record['set']} seed {record['seed']}: "
                  f"{record['status']}, {shown}, {record['seconds']} s", flush=True)
            publish()

    # Reduce and report
    summary = publish(final=True)
    for name, entry in summary.items():
        print(f"{name}: e0 {entry.get('e0_pct')}, worst {entry.get('worst_pct')} (seed {entry.get('worst_seed')}), "
              f"mean {entry.get('mean_pct')}, sigma {entry.get('sigma_pct')}, "
              f"|e0|+3.3 sigma {entry.get('r4_pct')}, failed {entry['failed_seeds']}", flush=True)
    wall = time.time() - start
    cpu = sum(r["seconds"] for r in records)
    print(f"wrote {arguments.result}, wall {wall:.0f} s, run time summed {cpu:.0f} s", flush=True)

    failed = [r for r in records if r["status"] != "ok"]
    checks_failed = [v for v in checks["verdicts"] if not v["passed"]]
    missing = [n for n, e in summary.items() if "r4_pct" not in e]
    if failed or checks_failed or missing:
        print(f"FAILED: {len(failed)} runs, {len(checks_failed)} checks, sets without a figure {missing}")
        sys.exit(1)


if __name__ == "__main__":
    main()
