"""Second measurements of the FG bench's drift figures.

The bench gives each gate's drift as its DC leakage at the reset voltage over its capacitance.
Here the same extracted cells are run twice more at tt and ff_hot:
  - with 1 pA injected into the free gate after a release, whose slope must equal
    (1 pA + leakage) / capacitance from the bench within 2 %;
  - with the switch alone, copied from the extracted cell, on the same gate-referred supply,
    whose leakage must equal the bench's within 10 %.
"""

import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import ngspice_run

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ff_hot"]
INJECTED = 1e-12

# Island of the bench's leak instances with the gate free: reset from -1.0 V, held at 0 V,
# released over 100 us, then 1 pA into each gate from 1 ms
INJECTION = """
.param ireset=2n vin=0.8
vsupply island_vdd island_vss {vdd}
rin in_source in 1k
vin in_source island_vss {vin}
rreference island_vss 0 1e15
creference island_vss 0 1u
rrstb rstb_source rstb 1k
vrstb rstb_source island_vss pwl(0 -1.0 5u -1.0 6u 0 500u 0 600u {vdd})
xgate2 island_vdd island_vss 0 0 rstb in in fgmos2
isink2 0 island_vss {ireset}
iinject2 0 xgate2.fg pwl(0 0 1000u 0 1001u %(current)g)
xgate3 island_vdd island_vss 0 0 rstb in in in fgmos3
isink3 0 island_vss {ireset}
iinject3 0 xgate3.fg pwl(0 0 1000u 0 1001u %(current)g)
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 gmin=1e-18 method=gear trtol=1 itl1=1000 gminsteps=20
.tran 1u 2m 0 10u
.meas tran start2 find v(xgate2.fg) at=1100u
.meas tran end2 find v(xgate2.fg) at=1900u
.meas tran slope2_v_s param='(end2-start2)/800e-6'
.meas tran start3 find v(xgate3.fg) at=1100u
.meas tran end3 find v(xgate3.fg) at=1900u
.meas tran slope3_v_s param='(end3-start3)/800e-6'
.end
"""

# The extracted device and switch alone: the device sets the supply at its reset point, and the
# switch's gate-side terminal is held on node 0 through a source
SWITCH_ALONE = """
.param ireset=2n
vsupply island_vdd island_vss {vdd}
rreference island_vss 0 1e15
%(device)s
isink 0 island_vss {ireset}
%(switch)s
vsense gate 0 0
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 gmin=1e-18 method=gear
.tran 1n 2n
.meas tran switch_leak find i(vsense) at=0
.end
"""


def number(values, name, where):
    try:
        return float(values[name])
    except (KeyError, ValueError):
        raise SystemExit(f"{name} missing or unreadable in {where}: {values.get(name)}")


def spice(folder, name, text):
    """Run one deck in its folder; a fault in the log is an error."""
    (folder / f"{name}.sp").write_text(text)
    log = ngspice_run.run(folder, f"{name}.sp")
    (folder / f"{name}.log").write_text(log)
    if ngspice_run.failed(log):
        raise SystemExit(f"ngspice failed on {folder / name}.sp")
    return ngspice_run.figures(log)


def device_cards(cells):
    """The FG device and the reset switch of fgmos2, renamed onto the island's nodes."""
    body = cells.split(".subckt fgmos2", 1)[1].split(".ends", 1)[0]
    device = re.search(r"^X\w+ D fg VDD VDD sg13_hv_pmos .*$", body, re.MULTILINE)
    switch = re.search(r"^X\w+ R RSTB fg VDD sg13_hv_pmos .*$", body, re.MULTILINE)
    if not device or not switch:
        raise SystemExit("device or switch card not found in the extracted fgmos2")
    device_card = re.sub(r"^X\w+ D fg VDD VDD", "xdevice 0 0 island_vdd island_vdd", device.group(0))
    switch_card = re.sub(r"^X\w+ R RSTB fg VDD", "xswitch 0 island_vdd gate island_vdd", switch.group(0))
    return device_card, switch_card


def main():
    scratch = Path(tempfile.mkdtemp(prefix="fg-drift-"))
    failures = 0
    for corner in CORNERS:
        # Run the bench itself on the extracted cells
        out = scratch / corner
        result = subprocess.run(
            ["signoff", "sim", "signoff/rmsdc.toml", "fg", "--corner", corner, "--out", str(out)],
            cwd=ROOT, capture_output=True, text=True,
        )
        run = out / "spec" / "fg" / corner
        if not (run / "run.log").exists():
            raise SystemExit(f"the bench did not run at {corner}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        bench = ngspice_run.figures((run / "run.log").read_text())
        header = (run / "run.sp").read_text().split(".include cells.spice", 1)[0]
        cells = (run / "cells.spice").read_text()

        # Inject 1 pA into each free gate
        folder = scratch / f"inject_{corner}"
        folder.mkdir()
        (folder / "cells.spice").write_text(cells)
        injected = spice(folder, "inject", header + ".include cells.spice\n" + INJECTION % {"current": INJECTED})
        for cell in ["2", "3"]:
            leak = number(bench, f"fg{cell}_leak_fa", run) * 1e-15
            capacitance = number(bench, f"fg{cell}_gate_cap_ff", run) * 1e-15
            slope = number(injected, f"slope{cell}_v_s", folder)
            expected = (INJECTED + leak) / capacitance
            status = "ok" if abs(slope / expected - 1) <= 0.02 else "FAILED"
            failures += status != "ok"
            print(f"{corner}: fgmos{cell} slope {slope:.4g} V/s with 1 pA, from the bench {expected:.4g} V/s "
                  f"({capacitance * 1e15:.2f} fF) ... {status}")

        # Hold the switch alone at the bench's operating point
        folder = scratch / f"switch_{corner}"
        folder.mkdir()
        (folder / "cells.spice").write_text(cells)
        device, switch = device_cards(cells)
        alone = spice(folder, "switch", header + SWITCH_ALONE % {"device": device, "switch": switch})
        leak = number(bench, "fg2_leak_fa", run)
        switch_leak = number(alone, "switch_leak", folder) * 1e15
        status = "ok" if abs(switch_leak / leak - 1) <= 0.1 else "FAILED"
        failures += status != "ok"
        print(f"{corner}: switch alone leaks {switch_leak:.4g} fA, the bench's fgmos2 gate {leak:.4g} fA ... {status}")

    shutil.rmtree(scratch)
    print(f"fg_drift: {failures} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
