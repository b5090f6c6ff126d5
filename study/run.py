"""Study runner: one deck at one corner, in a run folder of its own, one ngspice thread."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"

# Corners of the specification, with the passives that go with each
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27, 1.5),
    "ss_cold": ("mos_ss", "res_wcs", "cap_wcs", 0, 1.425),
    "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 70, 1.575),
}

FIGURE = re.compile(r"^([a-z]\w*)\s*=\s*([-+0-9.eE]+)")
FAULT = re.compile(r"^Error|[Ee]rror:|too small|aborted|interrupted|no simulations run|failed!",
                   re.MULTILINE)


def header(corner, seed=None):
    mos, res, cap, temp, vdd = CORNERS[corner]
    if seed is not None:
        mos += "_mismatch"
    lines = [
        f"* {corner}, {vdd} V, {temp} C" + (f", mismatch seed {seed}" if seed is not None else ""),
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def read_log(log, returncode=0):
    """Every `name = value` line of an ngspice log, and ok or failed."""
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    status = "failed" if FAULT.search(log) or returncode != 0 else "ok"
    return figures, status


def override(body, parameters):
    """Set each NAME=VALUE on the deck's own .param line that defines NAME; a name it lacks fails."""
    lines = body.split("\n")
    for parameter in parameters:
        name, value = parameter.split("=", 1)
        pattern = re.compile(r"(^|\s)" + re.escape(name) + r"=(\{[^}]*\}|\S+)")
        hits = [k for k, line in enumerate(lines) if line.startswith(".param") and pattern.search(line)]
        if len(hits) != 1:
            raise ValueError(f"parameter {name} is defined on {len(hits)} .param lines of the deck")
        lines[hits[0]] = pattern.sub(lambda match: f"{match.group(1)}{name}={value}", lines[hits[0]])
    return "\n".join(lines)


def finished(folder, written, loop):
    """The record of an earlier run in folder, if it passed with this very deck and nothing that
    it included has changed since."""
    try:
        record = json.loads((folder / "figures.json").read_text())
        same = (folder / "run.sp").read_text() == written
        stamp = (folder / "run.sp").stat().st_mtime
    except (OSError, ValueError):
        return None
    sources = [loop, Path(__file__).resolve().parent / "parts.sp", *Path(__file__).resolve().parent.glob("*.inc")]
    if not same or record.get("status") != "ok" or any(p.stat().st_mtime > stamp for p in sources):
        return None
    record["reused"] = True
    return record


def run(deck, corner, folder, seed=None, parameters=(), loop="loop_os.sp",
        reltol="1e-4", abstol="1e-13", reuse=False):
    """Write the deck with its corner header into folder, run it, and return its figures."""
    folder = Path(folder)
    study = Path(__file__).resolve().parent
    text = Path(deck).read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$STUDY", str(study)).replace("$LOOP", str(study / loop))
    body = body.replace("$RELTOL", reltol).replace("$ABSTOL", abstol)
    body = override(body, parameters)
    written = title + "\n" + header(corner, seed) + body

    # Keep a finished run whose deck is the same and whose loop and parts are older than it
    if reuse:
        earlier = finished(folder, written, study / loop)
        if earlier is not None:
            return earlier
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(written)
    shutil.copy(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    seconds = time.time() - start
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures, status = read_log(log, result.returncode)
    record = {"deck": str(deck), "loop": loop, "corner": corner, "seed": seed,
              "parameters": list(parameters), "reltol": reltol, "abstol": abstol,
              "status": status, "seconds": round(seconds, 1), "figures": figures}
    (folder / "figures.json").write_text(json.dumps(record, indent=1))
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("corner", choices=sorted(CORNERS))
    parser.add_argument("folder")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--param", action="append", default=[])
    parser.add_argument("--loop", default="loop_os.sp")
    parser.add_argument("--reltol", default="1e-4")
    parser.add_argument("--abstol", default="1e-13")
    arguments = parser.parse_args()
    record = run(arguments.deck, arguments.corner, arguments.folder, arguments.seed, arguments.param,
                 loop=arguments.loop, reltol=arguments.reltol, abstol=arguments.abstol)
    print(json.dumps(record, indent=1))
    sys.exit(0 if record["status"] == "ok" else 1)


if __name__ == "__main__":
    main()
