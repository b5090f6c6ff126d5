"""ngspice runs for the script tests: one thread, the kit's start-up file, printed figures."""

import os
import re
import shutil
import subprocess
from pathlib import Path

FIGURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)")
FAULT = re.compile(r"^Error|[Ee]rror:|too small|aborted|failed", re.MULTILINE)


def run(folder, deck):
    """Run one deck in its folder with the kit's .spiceinit beside it, and return the log."""
    folder = Path(folder)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)

    # Hold ngspice to one thread, which OMP_NUM_THREADS alone does not
    with open(folder / ".spiceinit", "a") as init:
        init.write("set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True, text=True,
    )
    return result.stdout + result.stderr


def figures(log):
    """Every `name = value` line of a log, the value as printed."""
    values = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


def failed(log):
    return FAULT.search(log) is not None
