"""Guard ring check.

Reads which guard rings each cell needs from a rules file, flattens the top cell of a GDS and
checks that every target of each requirement lies in the hole of a closed, contacted and
strapped ring of the kind named. A target is a pMOS or nMOS gate, a merged n-well or a merged
MIM plate.

    python3 rules/rings.py GDS --rules rules/rings.toml [--top CELL]

A ring is a merged ntap or ptap polygon with a hole, taken from Activ less the Activ under
GatPoly. It holds a target that lies inside its outer edge and does not overlap it. Each contact
wholly on the ring counts for the side of the ring's bounding box nearest to it, and every side
needs one. One Metal1 polygon must cover all the ring's contacts and have a hole around every
target that the ring holds. An ntap ring must also share its merged n-well with each target it
holds. Every ring that holds a target must pass, so a faulty inner ring fails even inside a
sound outer one.

Exit 0 when every requirement holds, 1 when a ring is missing, open or faulty or a target lies
outside, 2 when the check cannot run.
"""

import sys
import tomllib
from pathlib import Path

import klayout.db as db

# Find layout.py beside this file, also when a test loads the script as a module from elsewhere
sys.path.insert(0, str(Path(__file__).resolve().parent))

from layout import CannotRun, FAILED, PASSED, flat_region, load, parse_arguments, read_layers, run

NAME = "rings"
LAYERS = ["Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "MIM"]
KINDS = {
    "ntap": "Activ without pSD inside NWell",
    "ptap": "Activ with pSD outside NWell",
}
TARGETS = {
    "pmos": "GatPoly over Activ with pSD inside NWell",
    "nmos": "GatPoly over Activ without pSD outside NWell",
    "nwell": "NWell",
    "mim": "MIM",
}
RULE_KEYS = {"cell", "kind", "around"}
SIDES = ["bottom", "top", "left", "right"]


# Reading the inputs

def read_layer_table():
    table, found = read_layers([f"{name}.drawing" for name in LAYERS])
    return table, {name: found[f"{name}.drawing"] for name in LAYERS}


def read_rules(path):
    if not path.is_file():
        raise CannotRun(f"rules file missing: {path}")
    try:
        with open(path, "rb") as stream:
            table = tomllib.load(stream)
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise CannotRun(f"rules file {path} is not TOML: {error}")

    unknown = sorted(set(table) - {"ring"})
    if unknown:
        raise CannotRun(f"rules file {path}: unknown key {', '.join(unknown)}")
    entries = table.get("ring")
    if not isinstance(entries, list) or not entries:
        raise CannotRun(f"rules file {path} has no [[ring]] entries")

    # Check each entry's keys and values
    rules = []
    for number, entry in enumerate(entries, 1):
        where = f"rules file {path}, ring {number}"
        if not isinstance(entry, dict):
            raise CannotRun(f"{where} is not a table")
        unknown = sorted(set(entry) - RULE_KEYS)
        if unknown:
            raise CannotRun(f"{where}: unknown key {', '.join(unknown)}")
        missing = sorted(RULE_KEYS - set(entry))
        if missing:
            raise CannotRun(f"{where}: no {', '.join(missing)}")
        for key in sorted(RULE_KEYS):
            if not isinstance(entry[key], str) or not entry[key]:
                raise CannotRun(f"{where}: {key} is not a name")
        if entry["kind"] not in KINDS:
            raise CannotRun(f"{where}: unknown kind '{entry['kind']}' (ntap or ptap)")
        if entry["around"] not in TARGETS:
            raise CannotRun(f"{where}: unknown target '{entry['around']}'"
                            " (pmos, nmos, nwell or mim)")
        rule = (entry["cell"], entry["kind"], entry["around"])
        if rule in rules:
            raise CannotRun(f"{where}: {rule[1]} around {rule[2]} of {rule[0]} is listed twice")
        rules.append(rule)
    return rules


# Geometry

def derive(layout, cell, sources):
    # Merge each layer, so that touching shapes form one ring, contact or strap
    layers = {name: flat_region(layout, cell, source).merged()
              for name, source in sources.items()}
    nwell = layers["NWell"]
    psd = layers["pSD"]

    # Split Activ into gates and the diffusion beside them
    gate = layers["Activ"] & layers["GatPoly"]
    diffusion = layers["Activ"] - layers["GatPoly"]

    return {
        "ntap": ((diffusion - psd) & nwell).merged(),
        "ptap": ((diffusion & psd) - nwell).merged(),
        "pmos": ((gate & psd) & nwell).merged(),
        "nmos": ((gate - psd) - nwell).merged(),
        "nwell": nwell,
        "mim": layers["MIM"],
        "Cont": layers["Cont"],
        "Metal1": layers["Metal1"],
    }


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def microns(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; "
            f"{box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def nearest_side(box, point):
    distances = {
        "bottom": point.y - box.bottom,
        "top": box.top - point.y,
        "left": point.x - box.left,
        "right": box.right - point.x,
    }
    return min(SIDES, key=lambda side: distances[side])


def encloses(outline, target):
    return (db.Region(target) - db.Region(outline)).is_empty()


class Ring:
    def __init__(self, polygon, contacts, metal):
        self.polygon = polygon
        self.region = db.Region(polygon)
        self.hull = db.Region(hull(polygon))
        self.metal = metal

        # Count the contacts wholly on the ring by the side of its bounding box nearest each.
        # The nearest side rather than a band cut at the hole's bounding box keeps a notch in
        # the ring's inner edge from widening the hole's box over a whole side.
        self.contacts = contacts.inside(self.region)
        self.sides = dict.fromkeys(SIDES, 0)
        for contact in self.contacts.each():
            self.sides[nearest_side(polygon.bbox(), contact.bbox().center())] += 1

        self.strap = None
        self.faults = [f"no contact on the {side} side" for side in SIDES if self.sides[side] == 0]

    def holds(self, target):
        shape = db.Region(target)
        return (shape - self.hull).is_empty() and (shape & self.region).is_empty()

    def find_strap(self, targets):
        # Take only a hole that encloses every target the ring holds. A hole elsewhere in the
        # metal, such as a slot in a widened strap, says nothing about whether the strap is closed.
        if self.contacts.is_empty():
            self.faults.append("no Metal1 strap, as it has no contact")
            return
        for piece in self.metal.each():
            if not (self.contacts - db.Region(piece)).is_empty():
                continue
            for number in range(piece.holes()):
                hole = db.Polygon(list(piece.each_point_hole(number)))
                if all(encloses(hole, target) for target in targets):
                    self.strap = piece
                    return
        self.faults.append("no closed Metal1 strap over all its contacts and around what it holds")

    def check_well(self, targets, wells, around, dbu):
        # Find the merged n-well that the ring lies in
        well = next((piece for piece in wells.each()
                     if (self.region - db.Region(piece)).is_empty()), None)
        if well is None:
            self.faults.append("lies in no single n-well")
            return
        for target in targets:
            if not encloses(well, target):
                self.faults.append(f"{around} {microns(target.bbox(), dbu)} lies outside"
                                   f" the ring's n-well {microns(well.bbox(), dbu)}, so the ring"
                                   f" does not tie it")


# The check of one requirement

def check_requirement(cell_name, kind, around, shapes, dbu):
    print(f"{cell_name}: {kind} ring ({KINDS[kind]}) around every {around} ({TARGETS[around]})")
    targets = list(shapes[around].each())
    if not targets:
        print(f"  FAIL {cell_name} has no {around}, so the {kind} ring around it cannot be checked")
        return False

    polygons = list(shapes[kind].each())
    rings = [Ring(p, shapes["Cont"], shapes["Metal1"]) for p in polygons if p.holes()]
    open_shapes = [p for p in polygons if not p.holes()]
    print(f"  {len(targets)} {around}, {len(rings)} closed {kind} ring"
          f"{'' if len(rings) == 1 else 's'}, {len(open_shapes)} {kind} shape"
          f"{'' if len(open_shapes) == 1 else 's'} without a hole")

    # Assign each target to the rings that hold it
    holders = [[ring for ring in rings if ring.holds(target)] for target in targets]

    # Check the strap and the well of each ring that holds a target
    for ring in rings:
        inside = [target for target, held in zip(targets, holders) if ring in held]
        if not inside:
            continue
        ring.find_strap(inside)
        if kind == "ntap":
            ring.check_well(inside, shapes["nwell"], around, dbu)

    # Report each ring that holds a target
    for ring in rings:
        inside = [target for target, held in zip(targets, holders) if ring in held]
        if not inside:
            continue
        sides = ", ".join(f"{side} {ring.sides[side]}" for side in SIDES)
        strap = "strapped" if ring.strap is not None else "not strapped"
        names = ", ".join(f"{around} {microns(target.bbox(), dbu)}" for target in inside)
        print(f"  {'FAIL' if ring.faults else 'ok  '} {kind} ring"
              f" {microns(ring.polygon.bbox(), dbu)}: contacts {sides}, Metal1 {strap};"
              f" holds {names}")
        for fault in ring.faults:
            print(f"       {fault}")

    # Report the targets that sit in no ring
    passed = not any(ring.faults for held in holders for ring in held)
    for target, held in zip(targets, holders):
        if held:
            continue
        passed = False
        print(f"  FAIL {around} {microns(target.bbox(), dbu)} sits outside every {kind} ring")
        for shape in open_shapes:
            if target.bbox().inside(shape.bbox()):
                print(f"       the {kind} shape {microns(shape.bbox(), dbu)} around it is open"
                      f" (it has no hole)")
    return passed


def check():
    arguments = parse_arguments(NAME, "Check the guard rings that each cell needs.",
                                rules="rules file that names the rings each cell needs")
    table, sources = read_layer_table()
    rules = read_rules(arguments.rules)
    layout, cell = load(arguments.gds, arguments.top)
    requirements = [(kind, around) for name, kind, around in rules if name == cell.name]
    if not requirements:
        raise CannotRun(f"cell {cell.name} is not named in {arguments.rules}")

    layer_list = ", ".join(f"{name} {sources[name][0]}/{sources[name][1]}" for name in LAYERS)
    print(f"rings: {arguments.gds}, top cell {cell.name}, database unit {layout.dbu:g} um")
    print(f"rings: layers from {table}: {layer_list}")
    print(f"rings: {len(requirements)} requirement{'s' if len(requirements) != 1 else ''}"
          f" for {cell.name} in {arguments.rules}")

    shapes = derive(layout, cell, sources)
    failed = []
    for kind, around in requirements:
        if not check_requirement(cell.name, kind, around, shapes, layout.dbu):
            failed.append(f"{kind} around {around}")

    if failed:
        print(f"rings: FAIL {cell.name}: {len(failed)} of {len(requirements)} requirements failed"
              f" ({', '.join(failed)})")
        return FAILED
    count = len(requirements)
    print(f"rings: PASS {cell.name}: {count} requirement{'s hold' if count != 1 else ' holds'}")
    return PASSED


if __name__ == "__main__":
    run(NAME, check, verdict_last=True)
