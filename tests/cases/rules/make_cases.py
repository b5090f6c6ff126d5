"""Test layouts for the rule scripts.

Usage: make_cases.py FOLDER

Writes one GDS file per case into FOLDER and prints each path. Each file has one top cell, except
the one that must be refused for having two, and a database unit of 1 nm. Layer numbers and rule
values come from the kit's tables, so the cases sit just inside and just past the kit's limits.
"""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "rules"))

from layout import CannotRun, read_layers, read_rules  # noqa: E402

LAYER_NAMES = ["Activ.drawing", "pSD.drawing", "NWell.drawing", "Cont.drawing", "IND.drawing", "Metal1.drawing",
               "Metal2.drawing", "Metal3.drawing", "Metal4.drawing", "Metal5.drawing", "TopMetal2.drawing"]

# Wide-metal rules: case name, layer, rule key in the kit's table
WIDE_RULES = [("m1e", "Metal1.drawing", "M1_e"), ("m1f", "Metal1.drawing", "M1_f")]
for number in range(2, 6):
    WIDE_RULES.append((f"m{number}e", f"Metal{number}.drawing", "Mn_e"))
    WIDE_RULES.append((f"m{number}f", f"Metal{number}.drawing", "Mn_f"))
WIDE_RULES.append(("tm2br", "TopMetal2.drawing", "TM2_bR"))

STEP = 0.005


def nm(value):
    return round(value * 1000)


class Case:
    """One layout with a single top cell."""

    def __init__(self, layers, top="top"):
        self.layers = layers
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*self.layers[layer])
        (cell or self.top).shapes(index).insert(db.Box(nm(left), nm(bottom), nm(right), nm(top)))

    def place(self, parent, child, orientation, x, y):
        transformation = db.Trans(db.Vector(nm(x), nm(y))) * orientation
        parent.insert(db.CellInstArray(child.cell_index(), transformation))

    def write(self, folder, name):
        path = folder / f"{name}.gds"
        self.layout.write(str(path))
        print(path, flush=True)
        return path


def tie(case, left, bottom, cell=None, contact=True):
    """A 1 um p+ tie with its lower-left corner at (left, bottom), pSD 0.1 um around it.

    A contacted tie has a 0.16 um contact at its centre.
    """
    case.box("Activ.drawing", left, bottom, left + 1, bottom + 1, cell)
    case.box("pSD.drawing", left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1, cell)
    if contact:
        case.box("Cont.drawing", left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58, cell)


def n_plus(case, left, bottom, right, top, cell=None):
    case.box("Activ.drawing", left, bottom, right, top, cell)


def latchup_cases(folder, layers):
    """Cases for rule LU.b, with the kit's LU_b of 20 um in mind."""

    # Axis cases: a 5 nm N+ sliver facing the tie, so its nearest and farthest points agree
    for name, left in [("lu_axis_inside", 19.985), ("lu_axis_past", 20.005)]:
        case = Case(layers)
        tie(case, -1, 0)
        n_plus(case, left, 0, left + 0.005, 1)
        case.write(folder, name)

    # Diagonal case: sqrt(16^2 + 11^2) = 19.416 um from (1, 1) to (17, 12)
    case = Case(layers)
    tie(case, 0, 0)
    n_plus(case, 15, 10, 17, 12)
    case.write(folder, "lu_diagonal")

    # Long strip: one end 1 um from the tie, the far end 30 um
    case = Case(layers)
    tie(case, -1, 0)
    n_plus(case, 1, 0, 30, 1)
    case.write(folder, "lu_strip")

    # N+ inside an n-well only, and N+ without any tie
    case = Case(layers)
    case.box("NWell.drawing", 0, 0, 12, 12)
    n_plus(case, 5, 5, 7, 7)
    case.write(folder, "lu_nwell_only")
    case = Case(layers)
    n_plus(case, 5, 5, 7, 7)
    case.write(folder, "lu_no_tie")

    # Diagonal pair in a subcell rotated by 90 degrees and placed at (50, 20)
    case = Case(layers)
    pair = case.cell("pair")
    tie(case, 0, 0, pair)
    n_plus(case, 15, 10, 17, 12, pair)
    case.place(case.top, pair, db.Trans.R90, 50, 20)
    case.write(folder, "lu_rotated")

    # Diagonal pair two levels down, mirrored across the 45 degree line, then turned by 180 degrees at (100, 100)
    case = Case(layers)
    pair = case.cell("pair")
    block = case.cell("block")
    tie(case, 0, 0, pair)
    n_plus(case, 15, 10, 17, 12, pair)
    case.place(block, pair, db.Trans.M45, 0, 0)
    case.place(case.top, block, db.Trans.R180, 100, 100)
    case.write(folder, "lu_mirrored")

    # Two violations, 30 um and 25 um, with the worse one written first and then last
    for name, groups in [("lu_order_first", [30, 25]), ("lu_order_last", [25, 30])]:
        case = Case(layers)
        for place, distance in enumerate(groups):
            left = 100 * place
            tie(case, left, 0)
            n_plus(case, left + 21, 0, left + 1 + distance, 1)
        case.write(folder, name)

    # N+ 6 um from a tie without a contact, with one at its centre, with one that abuts the tie's
    # right edge from outside, and with one that overlaps that edge by 5 nm
    contacts = {
        "lu_tie_without_contact": None,
        "lu_tie_with_contact": (-0.58, 0.42),
        "lu_contact_beside_tie": (0, 0.42),
        "lu_contact_5nm_on_tie": (-0.005, 0.42),
    }
    for name, corner in contacts.items():
        case = Case(layers)
        tie(case, -1, 0, contact=False)
        if corner is not None:
            case.box("Cont.drawing", corner[0], corner[1], corner[0] + 0.16, corner[1] + 0.16)
        n_plus(case, 5, 0, 6, 1)
        case.write(folder, name)

    # N+ 6 um from a tie without a contact and 25 um from a contacted one
    case = Case(layers)
    tie(case, -1, 0, contact=False)
    tie(case, 30, 0)
    n_plus(case, 5, 0, 6, 1)
    case.write(folder, "lu_nearer_tie_uncontacted")

    # Two top cells: the diagonal case and a second cell beside it
    case = Case(layers, top="diagonal")
    tie(case, 0, 0)
    n_plus(case, 15, 10, 17, 12)
    other = case.cell("other")
    n_plus(case, 5, 5, 7, 7, other)
    case.write(folder, "two_tops")


def two_lines(case, layer, a_width, b_width, gap, run, cell=None):
    """Line A from the origin and line B beside it, their facing edges overlapping by run.

    B is shifted along its length, so that the offset and not the line length sets the parallel
    run, and each line is longer than it is wide.
    """
    length = run + 2 * max(a_width, b_width)
    case.box(layer, 0, 0, a_width, length, cell)
    case.box(layer, a_width + gap, length - run, a_width + gap + b_width, 2 * length - run, cell)


def wide_cases(folder, layers, rules):
    """Cases for the wide-metal rules on each layer."""
    for label, layer, key in WIDE_RULES:
        space, width, run = rules[key], rules[f"{key}_w"], rules[f"{key}_cr"]
        variants = {
            "gap_inside": (2 * width, 2 * width, space + STEP, 2 * run),
            "gap_past": (2 * width, 2 * width, space - STEP, 2 * run),
            "width_at": (width, width, space - 4 * STEP, 2 * run),
            "width_past": (width + STEP, width, space - 4 * STEP, 2 * run),
            "run_at": (2 * width, 2 * width, space - 4 * STEP, run),
            "run_past": (2 * width, 2 * width, space - 4 * STEP, run + STEP),
        }
        for variant, (a_width, b_width, gap, length) in variants.items():
            case = Case(layers)
            two_lines(case, layer, a_width, b_width, gap, length)
            case.write(folder, f"wide_{label}_{variant}")

    metal1 = "Metal1.drawing"

    # Two wide Metal1 lines 0.20 um apart over 2 um
    case = Case(layers)
    case.box(metal1, 0, 0, 2, 0.4)
    case.box(metal1, 0, 0.6, 2, 1.0)
    case.write(folder, "wide_two_wide_m1")

    # Narrow 0.08 um line between two 12 um wide plates, 0.25 um from each, so the plates are 0.58 um
    # apart. The line runs the plates' whole 15 um, or 12 um of 25 um and leaves 13 um free, or 16 um of
    # 25 um and leaves 9 um free.
    for name, middle in [("wide_between", 15), ("wide_partly_kept", 12), ("wide_partly_dropped", 16)]:
        case = Case(layers)
        height = 15 if name == "wide_between" else 25
        case.box(metal1, 0, 0, 12, height)
        case.box(metal1, 12.25, 0, 12.33, middle)
        case.box(metal1, 12.58, 0, 24.58, height)
        case.write(folder, name)

    # Notch of 0.20 um between the two wide arms of one U-shaped polygon
    case = Case(layers)
    case.box(metal1, 0, 0, 0.4, 3)
    case.box(metal1, 0, 0, 1, 0.4)
    case.box(metal1, 0.6, 0, 1, 3)
    case.write(folder, "wide_notch")

    # Two M1.e violations, 0.19 um and 0.21 um, with the worse one written first and then last
    for name, gaps in [("wide_order_first", [0.19, 0.21]), ("wide_order_last", [0.21, 0.19])]:
        case = Case(layers)
        for place, gap in enumerate(gaps):
            left = 10 * place
            case.box(metal1, left, 0, left + 0.4, 2)
            case.box(metal1, left + 0.4 + gap, 0, left + 0.8 + gap, 2)
        case.write(folder, name)

    # Wide Metal1 pair in a subcell rotated by 90 degrees and placed at (10, 10)
    case = Case(layers)
    pair = case.cell("pair")
    case.box(metal1, 0, 0, 0.6, 2, pair)
    case.box(metal1, 0.8, 0, 1.4, 2, pair)
    case.place(case.top, pair, db.Trans.R90, 10, 10)
    case.write(folder, "wide_rotated")

    # Wide TopMetal2 pair 4 um apart over 100 um, all of it inside an inductor area
    case = Case(layers)
    topmetal2 = "TopMetal2.drawing"
    case.box(topmetal2, 0, 0, 10, 100)
    case.box(topmetal2, 14, 0, 24, 100)
    case.box("IND.drawing", -5, -5, 29, 105)
    case.write(folder, "wide_inductor")


def fault_cases(folder, layers, valid):
    """Files that the scripts must refuse."""

    # Top cell without shapes
    case = Case(layers)
    case.write(folder, "empty")

    # Fixed bytes that are no stream format, and the first half of a valid GDS file
    garbled = folder / "garbled.gds"
    garbled.write_bytes(bytes((index * 37 + 11) % 256 for index in range(2048)))
    print(garbled, flush=True)
    truncated = folder / "truncated.gds"
    data = valid.read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    print(truncated, flush=True)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: make_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    try:
        _, layers = read_layers(LAYER_NAMES)
        keys = ["LU_b"]
        for _, _, key in WIDE_RULES:
            keys += [key, f"{key}_w", f"{key}_cr"]
        _, rules = read_rules(sorted(set(keys)))
    except CannotRun as fault:
        raise SystemExit(f"make_cases: {fault}")
    if rules["LU_b"] != 20.0:
        raise SystemExit(f"make_cases: the LU.b cases are drawn for LU_b = 20 um, the kit gives {rules['LU_b']}")

    latchup_cases(folder, layers)
    wide_cases(folder, layers, rules)
    fault_cases(folder, layers, folder / "lu_diagonal.gds")


if __name__ == "__main__":
    main()
