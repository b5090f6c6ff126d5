"""Loop DC study: gate leakage and drift, node poles, and power-up of the offset-storing loop.

Usage: python3 loopdc.py RESULTS.json [--folder /tmp/study-loopdc/runs] [--reuse]
Runs inject.sp (ff_hot), poles.sp (tt) and powerup.sp (ss_cold, tt) on loop_os.sp, and the small
leakage, capacitance and slope decks that this script writes from their operating points.
"""

import argparse
import json
import math
import re
import sys
import threading
import time
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY))
import run  # noqa: E402

LOOP = "loop_os.sp"
RELTOL = "1e-4"
ABSTOL = "1e-14"
SMALL_RELTOL = "1e-6"
SMALL_ABSTOL = "1e-16"
PROCESSES = threading.Semaphore(2)
REUSE = False
GATES = ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "g", "g6"]
SINK_GATES = {"g": "n5d", "g6": "n6d"}
INJECT_CASES = {"1n": ["idc=1n", "nsettle=20", "nwindow=6", "tstep=2u"],
                "10n": ["idc=10n"], "20n": ["idc=20n"]}

# At 1 nA the windows are long and the gates' integration error at reltol 1e-4 is as large as
# the pulse's step, so the held run there takes a three times longer pulse and reltol 1e-5.
HELD_CASES = {"1n": (["tp=60u"], "1e-5"), "10n": ([], RELTOL), "20n": ([], RELTOL)}
POLE_NODES = "v4 v5 v6 g d1 d2 d3 k1 k2 k3 sum q3 n5d n6d".split()
START = time.time()
failures = []


def say(text):
    print(f"[{time.time() - START:6.0f} s] {text}", flush=True)


def simulate(name, deck, corner, folder, parameters=(), reltol=RELTOL, abstol=ABSTOL, reusable=True):
    """Run one deck under the process limit and record a failed run. With --reuse the runner keeps
    a finished run whose deck and loop files are unchanged. The written decks always rerun."""
    with PROCESSES:
        say(f"start {name} ({corner} {' '.join(parameters)})")
        record = run.run(deck, corner, Path(folder) / name, parameters=list(parameters), loop=LOOP,
                         reltol=reltol, abstol=abstol, reuse=REUSE and reusable)
    say(f"{'reuse' if record.get('reused') else 'done '} {name}: {record['status']} in {record['seconds']} s")
    if record["status"] != "ok":
        failures.append(name)
    return record


# Loop netlist, read at run time

def loop_text():
    lines = (STUDY / LOOP).read_text().split("\n")
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def loop_parameters():
    """Default parameters of the rmsdc subcircuit."""
    header = next(line for line in loop_text() if line.startswith(".subckt rmsdc"))
    return dict(re.findall(r"(\w+)=(\S+)", header))


def loop_instances():
    body, inside = [], False
    for line in loop_text():
        if line.startswith(".subckt rmsdc"):
            inside = True
        elif line.startswith(".ends"):
            inside = False
        elif inside and line[:1].lower() == "x":
            body.append(line.split())
    return body


def deck_parameter(deck, name):
    text = (STUDY / deck).read_text()
    return re.search(r"(^|\s)" + name + r"=(\S+)", text, re.MULTILINE).group(2)


def parameter_lines(extra=None):
    values = dict(loop_parameters())
    values.update(extra or {})
    return ".param " + " ".join(f"{key}={value}" for key, value in values.items()) + "\n"


def part_copies(node, voltages, reference, tag):
    """Copy every loop part that touches node; its node terminals go on one source per part,
    the others on sources at their operating voltage less reference."""
    text, sources = "", set()
    for fields in loop_instances():
        name = fields[0]
        position = max(k for k, field in enumerate(fields) if "=" not in field)
        model = fields[position]
        terminals, rest = fields[1:position], fields[position:]
        if node not in terminals or model in ("tgate", "fgos", "fgout"):
            continue
        port = f"{tag}_{name}"
        mapped = []
        for terminal in terminals:
            if terminal == node:
                mapped.append(port)
            else:
                mapped.append(f"{tag}_at_{terminal}")
                sources.add(terminal)
        text += f"x{tag}_{name} {' '.join(mapped)} {' '.join(rest)}\n"
        text += f"v{tag}_{name} {port} 0 sin({voltages[node] - reference:.7f} 10m 50k)\n"
    for terminal in sorted(sources):
        value = voltages[terminal] - reference
        text += f"v{tag}_at_{terminal} {tag}_at_{terminal}_s 0 {value:.7f}\nr{tag}_at_{terminal} {tag}_at_{terminal}_s {tag}_at_{terminal} 1k\n"
    return text, [f"v{tag}_{fields[0]}" for fields in loop_instances()
                  if node in fields and f"x{tag}_{fields[0]}" in text]


def capacitance_meas(tag, sources):
    """Capacitance from the 10 mV 50 kHz sine: currents at its rising and falling zero crossings."""
    text = ""
    for source in sources:
        text += f".meas tran {source}_up find i({source}) at=20u\n.meas tran {source}_down find i({source}) at=10u\n"
    total = " + ".join(f"({s}_down-{s}_up)" for s in sources)
    text += f".meas tran {tag}_cap_ff param='({total})/2/3141.5927*1e15'\n"
    return text


# Part 1a: leakage and capacitance of each gate at the inject run's operating point

def fg_cells():
    """Each FG instance of the loop: its nodes, cell and parameters as the loop writes them."""
    cells = {}
    for fields in loop_instances():
        if fields[0] in GATES:
            position = max(k for k, field in enumerate(fields) if "=" not in field)
            name, drain, in1, in2 = fields[:4]
            cells[name] = {"d": drain, "in1": in1, "in2": in2, "cell": " ".join(fields[position:])}
    return cells


def leak_deck(figures, path):
    voltage = {key[3:]: value for key, value in figures.items() if key.startswith("op_")}
    voltage["vss"], voltage["rst"] = 0.0, 0.0
    vdd = voltage["vdd"]
    text = ("Gate leakage and capacitance at the loop's operating point\n"
            "* Written by loopdc.py. Ideal sources hold every terminal. Each copy sits on a supply\n"
            "* referred to its gate, which a source holds at node 0, so the source's current at the\n"
            "* operating point is the gate's leakage. A 10 mV 50 kHz sine on the gate gives its capacitance.\n"
            ".include $STUDY/parts.sp\n" + parameter_lines({"trim": deck_parameter("inject.sp", "trim")}))
    meas = ""
    for name, cell in fg_cells().items():
        gate = voltage[f"fg{name[2:]}"]
        drain = voltage[cell["d"]] - gate
        text += f"\n* {name}: gate {gate:.5f} V, switch drain {voltage[cell['d']]:.5f} V\n"
        text += f"vsw_{name} sw_{name} 0 0\nvsw_{name}_d sw_{name}_d 0 {drain:.7f}\nvsw_{name}_b sw_{name}_b 0 {vdd - gate:.7f}\n"
        text += f"xsw_{name} sw_{name} sw_{name}_b sw_{name}_d sw_{name}_b sg13_hv_pmos w=0.3u l=10u ng=1\n"
        for terminal in ("d", "in1", "in2"):
            text += f"vcell_{name}_{terminal} cell_{name}_{terminal}s 0 {voltage[cell[terminal]] - gate:.7f}\n"
            text += f"rcell_{name}_{terminal} cell_{name}_{terminal}s cell_{name}_{terminal} 1k\n"
        text += f"vcell_{name}_vdd cell_{name}_vdd 0 {vdd - gate:.7f}\n"
        text += f"xcell_{name} cell_{name}_d cell_{name}_in1 cell_{name}_in2 cell_{name}_vdd cell_{name}_vdd {cell['cell']}\n"
        text += f"vcell_{name} xcell_{name}.fg 0 sin(0 10m 50k)\n"
        meas += (f".meas tran {name}_switch_leak find i(vsw_{name}) at=0\n"
                 f".meas tran {name}_switch_leak_fa param='{name}_switch_leak*1e15'\n"
                 f".meas tran {name}_cell_leak find i(vcell_{name}) at=0\n"
                 f".meas tran {name}_cell_leak_fa param='{name}_cell_leak*1e15'\n")
        meas += capacitance_meas(name, [f"vcell_{name}"])
    for node, source in SINK_GATES.items():
        gate = voltage[node]
        text += f"\n* {node}: gate {gate:.5f} V, switch source {voltage[source]:.5f} V\n"
        text += (f"vsw_{node} sw_{node} 0 0\nvsw_{node}_s sw_{node}_s 0 {voltage[source] - gate:.7f}\n"
                 f"vsw_{node}_r sw_{node}_r 0 {-gate:.7f}\n")
        text += f"xsw_{node} sw_{node} sw_{node}_r sw_{node}_s sw_{node}_r sg13_hv_nmos w=0.3u l=10u ng=1\n"
        parts, sources = part_copies(node, voltage, gate, f"c{node}")
        text += parts
        meas += (f".meas tran {node}_switch_leak find i(vsw_{node}) at=0\n"
                 f".meas tran {node}_switch_leak_fa param='{node}_switch_leak*1e15'\n")
        for source_name in sources:
            meas += f".meas tran {source_name}_at0 find i({source_name}) at=0\n"
        meas += f".meas tran {node}_cell_leak_fa param='(" + "+".join(f"{s}_at0" for s in sources) + ")*1e15'\n"
        meas += capacitance_meas(node, sources)
    text += ("\n.options reltol=$RELTOL abstol=$ABSTOL vntol=1e-12 gmin=1e-18 method=gear itl1=1000 gminsteps=20\n"
             ".tran 0.2u 20u\n\n* Read leakage at the operating point, capacitance from the sine\n"
             + meas + ".end\n")
    Path(path).write_text(text)
    return path


def sensitivity(figures):
    """Change of I_out per charge on each gate, in % of I_out per fC (1 pA for 1 ms), and its
    uncertainty, half the part of the two steps that does not reverse with the pulse."""
    iout = figures["op_iout"]
    charge_fc = 1e-12 * figures["pulse_ms"] * 1e-3 * 1e15
    result, spread = {}, {}
    for k, gate in enumerate(GATES, 1):
        a, b, c = (figures[f"iout_{k}{s}"] for s in "abc")
        result[gate] = ((b - a) - (c - b)) / 2 / iout * 100 / charge_fc
        spread[gate] = abs(c - a) / 2 / iout * 100 / charge_fc
    return result, spread


def drift_table(sensitivities, leaks):
    """Output drift over 10, 40 and 100 ms and the refresh interval for 1 %, per leakage case.
    Sensitivities are in % per fC and leakages in fA, so their product is in % per s."""
    largest = max(abs(value) for value in leaks.values())
    rates = {  # % per ms
        "own_leak": sum(sensitivities[g] * leaks[g] * 1e-3 for g in GATES),
        "equal_leak_same_sign": sum(sensitivities[g] for g in GATES) * largest * 1e-3,
        "equal_leak_worst_sign": sum(abs(sensitivities[g]) for g in GATES) * largest * 1e-3,
    }
    table = {}
    for case, rate in rates.items():
        table[case] = {"rate_pct_per_ms": rate,
                       "drift_pct": {f"{t}ms": rate * t for t in (10, 40, 100)},
                       "refresh_ms_for_1pct": (1.0 / abs(rate)) if rate else math.inf}
    return table


def inject_chain(label, parameters, folder, results):
    record = simulate(f"inject_{label}", STUDY / "inject.sp", "ff_hot", folder, parameters)
    entry = {"run": record}
    results["inject"][label] = entry
    if record["status"] != "ok":
        return
    figures = record["figures"]
    deck = leak_deck(figures, Path(folder) / f"leak_{label}.sp")
    leak = simulate(f"leak_{label}", deck, "ff_hot", folder, reltol=SMALL_RELTOL, abstol=SMALL_ABSTOL,
                    reusable=False)
    entry["leak_run"] = leak
    if leak["status"] != "ok":
        return
    lf = leak["figures"]
    try:
        compensation = [f"icomp{k}={-lf[f'{gate}_switch_leak']:.4e}" for k, gate in enumerate(GATES, 1)]
    except KeyError as missing:
        failures.append(f"leak_{label}: figure {missing} missing")
        return
    extra, reltol = HELD_CASES[label]
    held = simulate(f"inject_{label}_compensated", STUDY / "inject.sp", "ff_hot", folder,
                    parameters + extra + compensation, reltol=reltol)
    entry["compensated_run"] = held
    if held["status"] != "ok":
        return
    try:
        entry["transient_drift_pct_per_window"] = [(figures[f"iout_{k}c"] - figures[f"iout_{k}a"]) / 2
                                                   / figures["op_iout"] * 100 for k in range(1, len(GATES) + 1)]
        entry["window_ms"] = figures["window_ms"]
        figures = held["figures"]
        sens, spread = sensitivity(figures)
        gates = {}
        for k, gate in enumerate(GATES, 1):
            node = gate if gate in SINK_GATES else f"fg{gate[2:]}"
            cap = lf[f"{gate}_cap_ff"]
            step = figures[f"step_{node}"] - figures[f"base_{node}"]
            gates[gate] = {
                "gate_v": figures[f"op_{node}"],
                "switch_leak_fa": lf[f"{gate}_switch_leak_fa"],
                "cell_leak_fa": lf[f"{gate}_cell_leak_fa"],
                "cap_ff": cap,
                "cap_from_pulse_ff": 1e-12 * figures["pulse_ms"] * 1e-3 / step * 1e15 if step else None,
                "drift_mv_s": lf[f"{gate}_switch_leak_fa"] * 1e-15 / (cap * 1e-15) * 1e3,
                "injection_v_s": 1e-12 / (cap * 1e-15),
                "sens_pct_per_fc": sens[gate],
                "sens_spread_pct_per_fc": spread[gate],
            }
        leaks = {g: gates[g]["switch_leak_fa"] for g in GATES}  # fA
        entry["iout_na"] = figures["op_iout"] * 1e9
        entry["gates"] = gates
        entry["drift"] = drift_table(sens, leaks)
    except KeyError as missing:
        failures.append(f"inject_{label}: figure {missing} missing")


# Part 2: node poles at tt

def time_constant(t, v, start, settle):
    v0 = np.interp(start, t, v)
    delta = np.interp(start + settle, t, v) - v0
    level = v0 + (1 - math.exp(-1)) * delta
    after = np.flatnonzero((t > start) & ((v - level) * np.sign(delta) >= 0))
    if not after.size:
        return math.nan, delta
    k = after[0]
    return float(t[k - 1] + (level - v[k - 1]) / (v[k] - v[k - 1]) * (t[k] - t[k - 1]) - start), delta


def exponential(t, v, start, window, step):
    """Conductance, capacitance and time constant of one node from its step response. The held
    loop drifts slowly, so the node's drift is taken out first: for a fast node from the second
    half of its window, for a slow one from the 100 us before the step. The final value is then
    read at eight time constants."""
    inside = (t >= start - 100e-6) & (t <= start + window)
    t, v = t[inside], v[inside]
    tau, _ = time_constant(t, v, start, window - 1e-6)
    if tau < window / 20:
        late = start + window / 2
        drift = (np.interp(start + window - 1e-6, t, v) - np.interp(late, t, v)) / (window / 2 - 1e-6)
    else:
        drift = (np.interp(start, t, v) - np.interp(start - 100e-6, t, v)) / 100e-6
    v = v - drift * (t - start)
    settle = window - 1e-6
    for _ in range(4):
        tau, delta = time_constant(t, v, start, settle)
        if math.isnan(tau):
            return {"delta_mv": delta * 1e3, "tau_us": math.nan}
        settle = min(8 * tau, window - 1e-6)
    short = max(tau / 50, 2e-9)
    initial = np.interp(start + short, t, v) - np.interp(start, t, v)
    conductance = step / delta
    return {"delta_mv": delta * 1e3, "drift_mv_per_ms": drift, "g_ns": conductance * 1e9, "tau_us": tau * 1e6,
            "c_slope_ff": step * short / initial * 1e15,
            "c_tau_ff": conductance * tau * 1e15,
            "pole_khz": 1 / (2 * math.pi * tau) / 1e3,
            "pole_slope_khz": conductance / (2 * math.pi * step * short / initial) / 1e3}


def read_columns(path, count):
    data = np.loadtxt(path)
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def slope_deck(figures, path):
    """q3 by parts: its device current, n U_T from 1x and 2x that current, and each part's capacitance."""
    voltage = {key[3:]: value for key, value in figures.items() if key.startswith("op_")}
    voltage["vss"] = 0.0
    diode = next(f for f in loop_instances() if f[0] == "xm9")
    rest = " ".join(diode[5:])
    text = ("q3 by parts: device current, n U_T and capacitance at the held operating point\n"
            "* Written by loopdc.py. Ideal sources and CCCS copies stand in for the loop around xm9.\n"
            + parameter_lines() +
            f"vqa qa 0 {voltage['q3']:.7f}\nxqa qa qa 0 0 {rest}\n"
            f"fqb qb 0 vqa 1\nxqb qb qb 0 0 {rest}\n"
            f"fqc qc 0 vqa 2\nxqc qc qc 0 0 {rest}\n")
    parts, sources = part_copies("q3", voltage, 0.0, "cq")
    text += parts
    text += ("\n.options reltol=$RELTOL abstol=$ABSTOL vntol=1e-12 gmin=1e-18 method=gear\n.tran 0.2u 20u\n\n"
             "* Read the current, the slope and the capacitance\n"
             ".meas tran q3_current find i(vqa) at=0\n.meas tran q3_v1 find v(qb) at=0\n"
             ".meas tran q3_v2 find v(qc) at=0\n.meas tran q3_nut_mv param='(q3_v2-q3_v1)/log(2)*1e3'\n"
             + capacitance_meas("q3", sources) + ".end\n")
    Path(path).write_text(text)
    return path


def poles_chain(folder, results):
    record = simulate("poles_tt", STUDY / "poles.sp", "tt", folder)
    entry = {"run": record}
    results["poles"] = entry
    if record["status"] != "ok":
        return
    figures = record["figures"]
    try:
        t, columns = read_columns(Path(folder) / "poles_tt" / "poles.dat", len(POLE_NODES) + 1)
        window = figures["window_us"] * 1e-6
        first = figures["step_start_ms"] * 1e-3
        step = float(deck_parameter("poles.sp", "istep").rstrip("p")) * 1e-12
        nodes = {}
        for k, node in enumerate(POLE_NODES):
            start = first + 2 * k * window
            if node == "g":
                rise = np.interp(start + 5e-6, t, columns[k]) - np.interp(start, t, columns[k])
                nodes[node] = {"floating": True, "rise_mv_in_5us": rise * 1e3,
                               "c_slope_ff": step * 5e-6 / rise * 1e15}
            else:
                nodes[node] = exponential(t, columns[k], start, window, step)
            nodes[node]["v"] = figures[f"op_{node}"]
        entry["held_iout_na"] = figures["held_iout"] * 1e9
        entry["nodes"] = nodes
    except (KeyError, OSError, ValueError) as problem:
        failures.append(f"poles: {problem}")
        return
    deck = slope_deck(figures, Path(folder) / "slope_tt.sp")
    slope = simulate("slope_tt", deck, "tt", folder, reltol=SMALL_RELTOL, abstol=SMALL_ABSTOL,
                    reusable=False)
    entry["slope_run"] = slope
    if slope["status"] != "ok":
        return
    sf = slope["figures"]
    try:
        current = -sf["q3_current"]
        nut = sf["q3_nut_mv"] * 1e-3
        cap = sf["q3_cap_ff"] * 1e-15
        entry["q3_by_parts"] = {"current_na": current * 1e9, "nut_mv": nut * 1e3, "cap_ff": cap * 1e15,
                                "diode_v_check_mv": (sf["q3_v1"] - figures["op_q3"]) * 1e3,
                                "pole_khz": current / (2 * math.pi * nut * cap) / 1e3,
                                "g_ns": current / nut * 1e9}
    except KeyError as missing:
        failures.append(f"slope_tt: figure {missing} missing")


# Part 3: power-up

def settle_time(t, v, band, final):
    outside = np.abs(v - final) > band
    return float(t[outside][-1]) if outside.any() else float(t[0])


def period_means(t, v, start, period):
    edges = np.arange(start, t[-1] - period / 2, period)
    ends, means = [], []
    for a in edges:
        b = a + period
        if b > t[-1] + 1e-12:
            break
        inside = (t >= a) & (t <= b)
        tt = np.concatenate(([a], t[inside], [b]))
        vv = np.concatenate(([np.interp(a, t, v)], v[inside], [np.interp(b, t, v)]))
        ends.append(b)
        means.append(np.trapezoid(vv, tt) / period)
    return np.array(ends), np.array(means)


def powerup_chain(corner, folder, results):
    entry = {}
    results["powerup"][corner] = entry
    first = simulate(f"powerup_{corner}_reference", STUDY / "powerup.sp", corner, folder,
                     ["tpu=12m", "tafter=100u"])
    entry["reference_run"] = first
    if first["status"] != "ok":
        return
    t, (iref, *_) = read_columns(Path(folder) / f"powerup_{corner}_reference" / "powerup.dat", 9)
    held = t <= 12e-3
    final = iref[held][-1]
    settle = settle_time(t[held], iref[held], 1e-3, final)
    entry["iref_final_v"] = float(final)
    entry["iref_settle_ms"] = settle * 1e3
    entry["iref_change_last_ms_mv"] = float((final - np.interp(11e-3, t, iref)) * 1e3)
    tpu = math.ceil(settle * 1e4) / 1e4
    entry["tpu_ms"] = tpu * 1e3
    second = simulate(f"powerup_{corner}", STUDY / "powerup.sp", corner, folder,
                      [f"tpu={tpu * 1e3:.1f}m", "tafter=5m"])
    entry["run"] = second
    if second["status"] != "ok":
        return
    t, columns = read_columns(Path(folder) / f"powerup_{corner}" / "powerup.dat", 9)
    period = 1 / 10e3
    release = tpu + 100e-6 + 10e-6
    entry["iref_settle_run_ms"] = settle_time(t, columns[0], 1e-3, columns[0][-1]) * 1e3
    gates = {}
    for k, gate in enumerate(GATES, 1):
        ends, means = period_means(t, columns[k], release, period)
        gates[gate] = {"final_v": float(means[-1]),
                       "settle_ms": settle_time(ends, means, 1e-3, means[-1]) * 1e3}
    ends, means = period_means(t, columns[8], release, period)
    entry["gates"] = gates
    entry["gates_settle_ms"] = max(g["settle_ms"] for g in gates.values())
    entry["iout_final_na"] = float(means[-1] * 1e9)
    entry["iout_last5_spread_pct"] = float((means[-5:].max() - means[-5:].min()) / means[-1] * 100)
    entry["iout_settle_ms"] = settle_time(ends, means, 0.01 * abs(means[-1]), means[-1]) * 1e3
    entry["release_ms"] = tpu * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("results")
    parser.add_argument("--folder", default="/tmp/study-loopdc/runs")
    parser.add_argument("--reuse", action="store_true", help="keep runs of the folder that finished ok")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time")
    arguments = parser.parse_args()
    global REUSE, PROCESSES
    REUSE = arguments.reuse
    PROCESSES = threading.Semaphore(arguments.jobs)
    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    results = {"loop": LOOP, "reltol": RELTOL, "abstol": ABSTOL, "small_reltol": SMALL_RELTOL,
               "small_abstol": SMALL_ABSTOL, "inject": {}, "powerup": {}}

    # Start the chains, slowest first
    chains = [threading.Thread(target=inject_chain, args=("1n", INJECT_CASES["1n"], folder, results)),
              threading.Thread(target=powerup_chain, args=("ss_cold", folder, results)),
              threading.Thread(target=poles_chain, args=(folder, results)),
              threading.Thread(target=powerup_chain, args=("tt", folder, results)),
              threading.Thread(target=inject_chain, args=("10n", INJECT_CASES["10n"], folder, results)),
              threading.Thread(target=inject_chain, args=("20n", INJECT_CASES["20n"], folder, results))]
    for chain in chains:
        chain.start()
        time.sleep(0.5)
    for chain in chains:
        chain.join()

    # Check that every figure arrived
    expected = [("inject", label, "drift") for label in INJECT_CASES]
    expected += [("powerup", corner, "iout_settle_ms") for corner in ("ss_cold", "tt")]
    for group, key, figure in expected:
        if figure not in results[group].get(key, {}):
            failures.append(f"{group} {key}: {figure} missing")
    if "q3_by_parts" not in results.get("poles", {}):
        failures.append("poles: q3_by_parts missing")
    results["failures"] = failures
    Path(arguments.results).write_text(json.dumps(results, indent=1, default=str))
    say(f"wrote {arguments.results}, {len(failures)} failures")
    for failure in failures:
        say(f"FAIL {failure}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()
