"""RMS, DC and ripple sweeps of both loops over the corners, with the class-AB bias, the halved
input capacitor and the tolerance check."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweep import sweep  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
LOOPS = {"os": "loop_os.sp", "zc": "loop_zc.sp"}
CURRENTS = ["1n", "2n", "5n", "10n", "20n"]
RMS = ["rms_error_pct", "rms_error_signed_pct", "ripple_pct", "supply_na"]


def halved_loop(folder):
    """Write a copy of the offset-storing loop whose M5 has its V4 input capacitor halved (R8)."""
    study = Path(__file__).resolve().parent
    text = (study / "loop_os.sp").read_text()
    text = text.replace(".include parts.sp", f".include {study / 'parts.sp'}")
    text = text.replace(
        "xm5 v5 v5 v4 rstb vdd fgos wfg={wfg} lfg={lfg} cu={cu} trim={trim}",
        "xm5 v5 v5 v4 rstb vdd fghalf wfg={wfg} lfg={lfg} cu={cu} trim={trim}",
    )
    if "fghalf" not in text:
        raise SystemExit("rms_sweep: M5's instance line was not found in loop_os.sp")
    text += """
* Study copy only: M5 with the capacitor of its V4 input halved
.subckt fghalf d in1 in2 rstb vdd wfg=1u lfg=2u cu=2u trim=0
xc1 fg in1 cap_cmim w={cu} l={cu*(1-trim)}
xc2 fg in2 cap_cmim w={cu} l={cu/2}
xm d fg vdd vdd sg13_hv_pmos w={wfg} l={lfg} ng=1
xs fg rstb d vdd sg13_hv_pmos w=0.3u l=10u ng=1
.ends fghalf
"""
    path = Path(folder) / "loop_os_halved.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def precharged_loop(folder):
    """Write a copy of the offset-storing loop whose PRE pulls C1 to VDD, the architecture's start."""
    study = Path(__file__).resolve().parent
    text = (study / "loop_os.sp").read_text()
    text = text.replace(".include parts.sp", f".include {study / 'parts.sp'}")
    old = "xtpre cpre vc pre preb vdd vss tgate"
    if old not in text:
        raise SystemExit("rms_sweep: the precharge switch was not found in loop_os.sp")
    text = text.replace(old, "xtpre vdd vc pre preb vdd vss tgate")
    path = Path(folder) / "loop_os_precharged.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def cases(folder, short):
    """Every case of the sweep, or the one short case that make test runs."""
    if short:
        return [{"name": "rms_os_tt_10n", "deck": "rms.sp", "corner": "tt", "loop": LOOPS["os"],
                 "parameters": ["irms=10n"], "expect": RMS}]
    listed = []

    # List the rms runs
    for loop, path in LOOPS.items():
        for corner in CORNERS:
            for current in CURRENTS:
                listed.append({"name": f"rms_{loop}_{corner}_{current}", "deck": "rms.sp",
                               "corner": corner, "loop": path, "parameters": [f"irms={current}"],
                               "expect": RMS})

    # List the dc and ripple runs
    for loop, path in LOOPS.items():
        for corner in CORNERS:
            for current in ["20n", "-20n"]:
                listed.append({"name": f"dc_{loop}_{corner}_{current}", "deck": "dc.sp",
                               "corner": corner, "loop": path, "parameters": [f"idc={current}"],
                               "expect": ["dc_error_pct", "dc_error_signed_pct"]})
            listed.append({"name": f"ripple_{loop}_{corner}_10n", "deck": "ripple.sp",
                           "corner": corner, "loop": path, "parameters": ["irms=10n"],
                           "expect": ["ripple_refresh_pct"]})

    # List the class-AB bias runs, from I_Q = I_R down to nearly class B
    for label, bias in [("ir", ["wcq=100u"]), ("half", ["wcq=50u"]), ("classb", ["wcq=5u"])]:
        for current in ["1n", "20n"]:
            listed.append({"name": f"bias_{label}_{current}", "deck": "rms.sp", "corner": "tt",
                           "loop": LOOPS["os"], "parameters": [f"irms={current}"] + bias,
                           "expect": RMS})

    # List the halved-capacitor runs
    halved = halved_loop(folder)
    for current in ["1n", "10n", "20n"]:
        listed.append({"name": f"halved_{current}", "deck": "rms.sp", "corner": "tt", "loop": halved,
                       "parameters": [f"irms={current}"], "expect": RMS})

    # List the start from C1 at VDD
    precharged = precharged_loop(folder)
    for current in ["1n", "10n"]:
        listed.append({"name": f"precharged_{current}", "deck": "rms.sp", "corner": "tt",
                       "loop": precharged, "parameters": [f"irms={current}"], "expect": RMS})

    # List the tolerance check, each tolerance ten times tighter
    for current in ["1n", "20n"]:
        listed.append({"name": f"tight_reltol_{current}", "deck": "rms.sp", "corner": "tt",
                       "loop": LOOPS["os"], "parameters": [f"irms={current}"], "reltol": "1e-5",
                       "expect": RMS})
        listed.append({"name": f"tight_abstol_{current}", "deck": "rms.sp", "corner": "tt",
                       "loop": LOOPS["os"], "parameters": [f"irms={current}"], "abstol": "1e-14",
                       "expect": RMS})
    return listed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--folder", default="build/study/rms")
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--short", action="store_true", help="only the one case that make test runs")
    parser.add_argument("--reuse", action="store_true", help="keep finished runs of the same deck")
    arguments = parser.parse_args()
    folder = Path(arguments.folder).resolve()
    _, failed = sweep(cases(folder, arguments.short), folder, arguments.workers, arguments.output,
                      arguments.reuse)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
