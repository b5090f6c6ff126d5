"""Shared loading for the rule scripts.

Reads the kit's layer table and rule values, the command line and the GDS file, and gives the
flat shapes of a named layer of the top cell. Anything that stops a script from measuring raises
CannotRun, which the scripts turn into exit code 2.
"""

import argparse
import json
import math
import os
import re
import sys
import traceback
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYER_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"

# Exit codes
PASSED = 0
FAILED = 1
CANNOT_RUN = 2


class CannotRun(Exception):
    """A fault that stops a script before it can give a verdict."""


class Arguments(argparse.ArgumentParser):
    """Command-line parser that reports its faults as CannotRun."""

    def error(self, message):
        raise CannotRun(f"{message}; {self.format_usage().strip()}")


def parse_arguments(name, description, argv=None, rules=None):
    """Read the GDS path and the optional top cell from the command line.

    A script that reads its own rules file passes the help text of a required --rules FILE.
    """
    parser = Arguments(prog=name, description=description, allow_abbrev=False)
    parser.add_argument("gds", help="GDS file to measure")
    if rules is not None:
        parser.add_argument("--rules", type=Path, required=True, metavar="FILE", help=rules)
    parser.add_argument("--top", help="top cell to flatten, needed when the file has several")
    return parser.parse_args(argv)


def kit_file(relative):
    """Path of a file in the kit, under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CannotRun("PDK_ROOT is not set, so the kit's layer and rule tables cannot be found")
    path = Path(root) / relative
    if not path.is_file():
        raise CannotRun(f"kit file missing: {path}")
    return path


def read_layers(names):
    """Layer and datatype of each named layer, from the kit's layer properties file."""
    path = kit_file(LAYER_TABLE)
    try:
        tree = ElementTree.parse(path)
    except (ElementTree.ParseError, OSError) as fault:
        raise CannotRun(f"layer table {path} cannot be parsed: {fault}") from None

    # Collect every named entry
    sources = {}
    for entry in tree.getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name is None or source is None:
            continue
        sources.setdefault(name.strip(), []).append(source.strip())

    # Parse the entries that the script uses
    layers = {}
    for name in names:
        found = set(sources.get(name, []))
        if not found:
            raise CannotRun(f"layer table {path} has no entry {name}")
        if len(found) > 1:
            raise CannotRun(f"layer table {path} gives {name} several sources: {sorted(found)}")
        source = found.pop()
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", source)
        if not match:
            raise CannotRun(f"layer table {path} gives {name} the unreadable source '{source}'")
        layers[name] = (int(match.group(1)), int(match.group(2)))
    return path, layers


def read_rules(names):
    """Value of each named rule in um, from the kit's rule table."""
    path = kit_file(RULE_TABLE)
    try:
        table = json.loads(path.read_text())
    except (ValueError, OSError) as fault:
        raise CannotRun(f"rule table {path} cannot be parsed: {fault}") from None
    rules = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(rules, dict):
        raise CannotRun(f"rule table {path} has no drc_rules section")

    values = {}
    for name in names:
        value = rules.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CannotRun(f"rule table {path} has no numeric value for {name}: {value!r}")
        if not math.isfinite(value) or value <= 0:
            raise CannotRun(f"rule table {path} gives {name} the value {value}, not a positive length")
        values[name] = float(value)
    return path, values


def load(gds, top):
    """Read the GDS file and pick its top cell."""
    path = Path(gds)
    if not path.is_file():
        raise CannotRun(f"GDS file missing: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as fault:
        raise CannotRun(f"GDS file {gds} cannot be read: {fault}") from None

    # Pick the top cell
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise CannotRun(f"GDS file {gds} has no cell named {top}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise CannotRun(f"GDS file {gds} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(cell.name for cell in tops))
            raise CannotRun(f"GDS file {gds} has several top cells ({names}); name one with --top")
        cell = tops[0]

    if cell.bbox().empty():
        raise CannotRun(f"top cell {cell.name} of {gds} holds no shapes")
    return layout, cell


def flat_region(layout, cell, layer):
    """All shapes of one layer under the top cell, flattened through every instance."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def to_units(value, unit, name):
    """A length in um as a whole number of layout units."""
    count = value / unit
    if abs(count - round(count)) > 1e-6:
        raise CannotRun(f"{name} = {value} um is not a whole number of {unit * 1000:g} nm units")
    return round(count)


def run(name, measure, verdict_last=False):
    """Call a script's measurement and exit with its code, or 2 when it cannot run.

    A script whose last line must always be its verdict sets verdict_last. A fault or a crash is
    then reported on one line, NAME: FAIL cannot run, with no traceback after it.
    """
    try:
        code = measure()
    except CannotRun as fault:
        if verdict_last:
            print(f"{name}: FAIL cannot run: {fault}", flush=True)
        else:
            print(f"{name}: cannot run: {fault}", flush=True)
            print(f"{name}: CANNOT RUN", flush=True)
        sys.exit(CANNOT_RUN)

    # Keep a crash apart from a failed check, whose code is 1
    except Exception as fault:
        if verdict_last:
            print(f"{name}: FAIL cannot run: the check crashed: {type(fault).__name__}: {fault}",
                  flush=True)
        else:
            traceback.print_exc()
            print(f"{name}: CANNOT RUN, the script stopped on an error", flush=True)
        sys.exit(CANNOT_RUN)
    sys.exit(code)
