"""Report tables: reads the records that make study writes under build/study/ and prints the
tables of study/REPORT.md in Markdown. A missing record or figure stops it."""

import argparse
import json
import sys
from pathlib import Path

CORNERS = ["tt", "ss_cold", "ff_hot"]
CURRENTS = ["1n", "2n", "5n", "10n", "20n"]
GATES = ["fg1", "fg2", "fg3", "fg4", "fg5", "fg6"]
LOOP_GATES = ["xm1", "xm2", "xm3", "xm4", "xm5", "xm6", "g", "g6"]


class Missing(Exception):
    pass


def load(folder, name):
    path = Path(folder) / name
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Missing(f"cannot read {path}: {error}")


def figure(records, name, key):
    """One figure of one named run of a sweep; a failed run or a missing figure stops the tables."""
    matches = [record for record in records if record.get("name") == name]
    if len(matches) != 1:
        raise Missing(f"run {name} appears {len(matches)} times")
    record = matches[0]
    if record.get("status") != "ok":
        raise Missing(f"run {name} has status {record.get('status')}")
    if key not in record.get("figures", {}):
        raise Missing(f"run {name} has no figure {key}")
    return record["figures"][key]


def amps(current):
    return current[:-1] + " nA"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def rms_tables(records):
    out = []

    # Tabulate the rms error of both resets over the corners
    rows = []
    for current in CURRENTS:
        row = [amps(current)]
        for loop in ["os", "zc"]:
            row += [f"{figure(records, f'rms_{loop}_{corner}_{current}', 'rms_error_signed_pct'):+.2f}"
                    for corner in CORNERS]
        rows.append(row)
    out.append("Signed RMS error in percent, rms bench (`rms.sp`), runs `rms_<reset>_<corner>_<irms>`\n")
    out.append(table(["irms"] + [f"{loop} {corner}" for loop in ["os", "zc"] for corner in CORNERS], rows))

    # Tabulate supply and ripple
    rows = []
    for loop in ["os", "zc"]:
        for corner in CORNERS:
            rows.append([loop, corner,
                         f"{figure(records, f'rms_{loop}_{corner}_20n', 'supply_na'):.1f}",
                         f"{figure(records, f'rms_{loop}_{corner}_10n', 'ripple_pct'):.2f}",
                         f"{figure(records, f'ripple_{loop}_{corner}_10n', 'ripple_refresh_pct'):.2f}",
                         f"{figure(records, f'dc_{loop}_{corner}_20n', 'dc_error_signed_pct'):+.2f}",
                         f"{figure(records, f'dc_{loop}_{corner}_-20n', 'dc_error_signed_pct'):+.2f}"])
    out.append("\nSupply current at 20 nA rms, ripple at 10 nA rms after the refresh and over a window "
               "that holds it (`ripple.sp`), and the error of a 20 nA DC input of each sign with a refresh "
               "while it is present (`dc.sp`)\n")
    out.append(table(["Reset", "Corner", "Supply at 20 nA (nA)", "Ripple (%)", "Ripple with refresh (%)",
                      "DC +20 nA (%)", "DC -20 nA (%)"], rows))

    # Tabulate the class-AB bias
    rows = []
    for label, name in [("I_Q = I_R", "bias_ir"), ("I_Q = I_R / 2", "bias_half"),
                        ("I_Q = I_R / 4, chosen", None), ("I_Q = I_R / 20, near class B", "bias_classb")]:
        cells = [label]
        for current in ["1n", "20n"]:
            run_name = name + "_" + current if name else f"rms_os_tt_{current}"
            cells += [f"{figure(records, run_name, 'rms_error_signed_pct'):+.2f}",
                      f"{figure(records, run_name, 'ripple_pct'):.2f}",
                      f"{figure(records, run_name, 'supply_na'):.1f}"]
        rows.append(cells)
    out.append("\nClass-AB bias I_Q at tt, offset-storing reset, runs `bias_<setting>_<irms>`\n")
    out.append(table(["Bias", "Error 1 nA (%)", "Ripple 1 nA (%)", "Supply 1 nA (nA)",
                      "Error 20 nA (%)", "Ripple 20 nA (%)", "Supply 20 nA (nA)"], rows))

    # Tabulate the halved capacitor, the start from VDD and the tolerance check
    rows = [[amps(current), f"{figure(records, f'halved_{current}', 'rms_error_signed_pct'):+.2f}",
             f"{figure(records, f'rms_os_tt_{current}', 'rms_error_signed_pct'):+.2f}"]
            for current in ["1n", "10n", "20n"]]
    out.append("\nM5's V4 input capacitor halved, tt, runs `halved_<irms>`\n")
    out.append(table(["irms", "Halved (%)", "Sound (%)"], rows))
    rows = [[amps(current), f"{figure(records, f'precharged_{current}', 'rms_error_signed_pct'):+.2f}",
             f"{figure(records, f'precharged_{current}', 'supply_na'):.1f}"] for current in ["1n", "10n"]]
    out.append("\nC1 precharged to VDD at power-up instead of the reference copy, tt, runs "
               "`precharged_<irms>`\n")
    out.append(table(["irms", "Error (%)", "Supply (nA)"], rows))
    rows = []
    for current in ["1n", "20n"]:
        base = figure(records, f"rms_os_tt_{current}", "rms_error_signed_pct")
        rows.append([amps(current), f"{base:+.3f}",
                     f"{figure(records, f'tight_reltol_{current}', 'rms_error_signed_pct') - base:+.3f}",
                     f"{figure(records, f'tight_abstol_{current}', 'rms_error_signed_pct') - base:+.3f}"])
    out.append("\nTolerance check at tt, offset-storing reset: the change of the error when reltol goes from "
               "1e-4 to 1e-5 and abstol from 1e-13 to 1e-14, runs `tight_<tolerance>_<irms>`\n")
    out.append(table(["irms", "Error (%)", "reltol 1e-5 (points)", "abstol 1e-14 (points)"], rows))

    # Tabulate the run times by kind
    kinds = {}
    for record in records:
        kind = record["name"].split("_")[0]
        if record["name"].startswith("rms_"):
            kind = f"rms {amps(record['parameters'][0].split('=')[1])}"
        kinds.setdefault(kind, []).append(record["seconds"])
    rows = [[kind, len(times), f"{sum(times) / len(times):.0f}", f"{max(times):.0f}"]
            for kind, times in kinds.items()]
    out.append("\nWall time of one ngspice run, by kind, with five to seven runs sharing the machine\n")
    out.append(table(["Kind", "Runs", "Mean (s)", "Longest (s)"], rows))
    return "".join(out)


def reset_tables(data):
    results = data["results"]
    out = []

    # Tabulate reset voltages and time constants
    rows = []
    for name, reference in results["references"].items():
        gates = reference["gates"]
        taus = [gates[gate]["tail_tau_us"] for gate in GATES + ["g", "g6"] if gates[gate].get("tail_tau_us")]
        rows.append([name, f"{reference['vlow']:.0f}",
                     f"{min(gates[g]['reset_v'] for g in GATES):.4f}",
                     f"{gates['g']['reset_v']:.4f}", f"{min(taus):.0f} to {max(taus):.0f}"])
    out.append("Reset voltages and tail time constants, 10 ms reference pulse (`reset.sp`)\n")
    out.append(table(["Run", "RSTB low (V)", "FG gates (V)", "G (V)", "Tail tau (us)"], rows))

    # Tabulate the error at the end of the pulse and the turn-off steps
    rows = []
    for case in results["sweep"]:
        fg_error = max(abs(case["error_mv"][gate]) for gate in GATES)
        fg_step = max(abs(case["step_mv"][gate]) for gate in GATES)
        rows.append([case["run"], f"{fg_error:.2f}", f"{case['error_mv']['g']:+.2f}",
                     f"{case['error_mv']['g6']:+.2f}", f"{fg_step:.2f}", f"{case['step_mv']['g']:+.1f}",
                     f"{case['step_mv']['g6']:+.1f}", f"{case['iout_change_pct']:+.2f}"])
    out.append("\nGate error at the end of the pulse and turn-off step, largest of the six FG gates, "
               "and of the sinks' gates g and g6, and the change of I_out against the 100 us release from 0 V, "
               "runs `<corner>_v<RSTB low>_tr<T_R>_e<edge>`\n")
    out.append(table(["Run", "FG error (mV)", "g error (mV)", "g6 error (mV)", "FG step (mV)",
                      "g step (mV)", "g6 step (mV)", "I_out change (%)"], rows))

    # Tabulate the settled release and the start from wrong charge
    rows = [[case["run"], f"{case['iout_change_pct']:+.2f}", f"{case['iout_error_pct']:+.2f}"]
            for case in results["settled"]]
    out.append("\nI_out 8 ms after the release, against the 100 us release from 0 V, and against the DC "
               "input of 10 nA\n")
    out.append(table(["Run", "I_out change (%)", "I_out error (%)"], rows))
    rows = []
    for case in results["wrong"]:
        rows.append([case["run"], f"{max(abs(case['initial_error_mv'][g]) for g in GATES):.1f}",
                     f"{max(abs(case['error_mv'][g]) for g in GATES):.3f}", f"{case['error_mv']['g']:+.3f}",
                     f"{case['error_mv']['g6']:+.3f}"])
    out.append("\nGates started from wrong charge at ss_cold, error left at the end of the pulse\n")
    out.append(table(["Run", "Start error, FG (mV)", "End error, FG (mV)", "End error, g (mV)",
                      "End error, g6 (mV)"], rows))
    return "".join(out)


def loopdc_tables(data):
    out = []

    # Tabulate leakage, capacitance and sensitivity per gate
    for current, inject in data["inject"].items():
        rows = []
        for gate in LOOP_GATES:
            values = inject["gates"][gate]
            rows.append([gate, f"{values['gate_v']:.3f}", f"{values['switch_leak_fa']:+.2f}",
                         f"{values['cap_ff']:.1f}", f"{values['drift_mv_s']:+.0f}",
                         f"{values['sens_pct_per_fc']:+.1f}", f"{values['sens_spread_pct_per_fc']:.1f}"])
        out.append(f"\nGate leakage and sensitivity at ff_hot, DC input {amps(current)}, I_out "
                   f"{inject['iout_na']:.2f} nA (`inject.sp`)\n")
        out.append(table(["Gate", "V (V)", "Leak (fA)", "C (fF)", "Drift (mV/s)", "dI_out/I_out (%/fC)",
                          "Noise (%/fC)"], rows))
    rows = []
    for current, inject in data["inject"].items():
        for case, label in [("own_leak", "each gate its own (spread)"),
                            ("equal_leak_same_sign", "the largest on every gate (equal)"),
                            ("equal_leak_worst_sign", "the largest on every gate, worst signs (bound)")]:
            drift = inject["drift"][case]
            rows.append([amps(current), label] + [f"{drift['drift_pct'][t]:.3f}" for t in ["10ms", "40ms", "100ms"]]
                        + [f"{drift['refresh_ms_for_1pct']:.1f}"])
    out.append("\nOutput drift from leakage at ff_hot\n")
    out.append(table(["Input", "Leakage", "10 ms (%)", "40 ms (%)", "100 ms (%)", "Refresh for 1 % (ms)"], rows))

    # Tabulate the poles
    poles = data["poles"]
    rows = []
    for node, values in poles["nodes"].items():
        if values.get("floating"):
            rows.append([node, "floating gate, follows v6", "", ""])
            continue
        rows.append([node, f"{values['pole_khz']:.1f}", f"{values['c_slope_ff']:.1f}", f"{values['g_ns']:.2f}"])
    out.append(f"\nPoles at tt with C1 held at I_out = {poles['held_iout_na']:.3f} nA and IIN = 0 (`poles.sp`)\n")
    out.append(table(["Node", "Pole (kHz)", "C (fF)", "g (nS)"], rows))
    parts = poles["q3_by_parts"]
    out.append(f"\nq3 by its parts: I = {parts['current_na']:.3f} nA, n U_T = {parts['nut_mv']:.1f} mV, "
               f"C = {parts['cap_ff']:.0f} fF, I / (2 pi n U_T C) = {parts['pole_khz']:.2f} kHz against "
               f"{poles['nodes']['q3']['pole_khz']:.2f} kHz simulated.\n")

    # Tabulate the power-up
    rows = []
    for corner, values in data["powerup"].items():
        cells = [corner]
        for key in ["iref_settle_ms", "release_ms", "gates_settle_ms", "iout_settle_ms", "iout_final_na"]:
            cells.append(f"{values[key]:.2f}" if key in values else "failed")
        rows.append(cells)
    out.append("\nPower-up from a VDD ramp with a 10 nA rms input, times from the start of the ramp "
               "(`powerup.sp`). A cell reads failed where the run failed or the figure never came\n")
    out.append(table(["Corner", "IREF line settled (ms)", "Release (ms)", "Gates settled (ms)",
                      "I_out within 1 % (ms)", "Final I_out (nA)"], rows))
    return "".join(out)


def merge(parts):
    """One Monte Carlo record from the runs of each reset."""
    summary = {}
    for part in parts:
        summary.update(part["summary"])
    return {"summary": summary}


def montecarlo_tables(data):
    rows = []
    for name, entry in data["summary"].items():
        rows.append([name, entry.get("samples_ok"), " ".join(map(str, entry.get("failed_seeds", []))) or "none",
                     f"{entry['e0_pct']:+.2f}", f"{entry['worst_pct']:+.2f} (seed {entry['worst_seed']})",
                     f"{entry['mean_pct']:+.2f}", f"{entry['sigma_pct']:.2f}", f"{entry['r4_pct']:.2f}",
                     "yes" if entry["r4_pass"] and abs(entry["worst_pct"]) <= 6 else "no",
                     f"{entry['seconds_mean']:.0f}"])
    out = "Monte Carlo at tt, seeds 1 to 40, `rms.sp` with the kit's mismatch library (`montecarlo.py`)\n"
    return out + table(["Set", "Samples", "Failed seeds", "e_0 (%)", "Worst (%)", "Mean (%)", "Sigma (%)",
                        "abs(e_0) + 3.3 sigma (%)", "Inside 6 %", "Run time (s)"], rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", nargs="?", default="build/study")
    arguments = parser.parse_args()
    try:
        sections = [
            ("RMS, DC and ripple", rms_tables(load(arguments.folder, "rms.json"))),
            ("Reset", reset_tables(load(arguments.folder, "reset.json"))),
            ("Leakage, poles and power-up", loopdc_tables(load(arguments.folder, "loopdc.json"))),
            ("Monte Carlo", montecarlo_tables(merge([load(arguments.folder, "montecarlo_os.json"),
                                                     load(arguments.folder, "montecarlo_zc.json")]))),
        ]
    except (Missing, KeyError, TypeError) as error:
        print(f"tables: {error}")
        sys.exit(1)
    for title, text in sections:
        print(f"### {title}\n\n{text}")


if __name__ == "__main__":
    main()
