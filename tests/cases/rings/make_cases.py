"""Guard ring cases.

Writes the GDS cases of the ring check into the folder given on the command line, with
rules.toml naming the rings that each case cell needs, and a few broken rules and GDS files.

    python3 tests/cases/rings/make_cases.py FOLDER

Lengths are in nm on a 1 nm database unit. The pMOS cases share one plan: a pMOS at the
origin, an n+ ring of 600 nm width from 3.4 to 4.0 um out, the n-well to 7.0 um and a p+ ring
from 9.0 to 9.6 um out. A pMOS placed outside the n+ ring sits at x = 5.5 um. The nMOS and MIM
cases put an nMOS or a 2 um square of MIM at the origin in a p+ ring from 3.4 to 4.0 um out.
"""

import os
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

LAYERS = ["Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1", "MIM"]
CONTACT = 160
OUTSIDE_X = 5500
MIM = 2000

NTAP = {"outer": 4000, "width": 600, "contacts": [-2000, 0, 2000], "psd": False}
PTAP = {"outer": 9600, "width": 600, "contacts": [-4000, 0, 4000], "psd": True}
NWELL = 7000


def layer_sources():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    sources = {}
    for properties in ElementTree.parse(path).iter("properties"):
        name = properties.findtext("name") or ""
        match = re.fullmatch(r"(\d+)/(\d+)(@\d+)?", (properties.findtext("source") or "").strip())
        if name.endswith(".drawing") and match:
            sources.setdefault(name[: -len(".drawing")], (int(match[1]), int(match[2])))
    return {layer: sources[layer] for layer in LAYERS}


class Drawing:
    """Shapes of one case cell, kept as regions until the cell is written."""

    def __init__(self):
        self.layers = {layer: db.Region() for layer in LAYERS}

    def add(self, layer, *boxes):
        for box in boxes:
            self.layers[layer].insert(db.Box(*box))

    def cut(self, layer, box):
        self.layers[layer] -= db.Region(db.Box(*box))

    def nmos(self, x=0, y=0):
        self.add("Activ", (x - 1000, y - 500, x + 1000, y + 500))
        self.add("GatPoly", (x - 150, y - 800, x + 150, y + 800))

    def pmos(self, x=0, y=0):
        self.nmos(x, y)
        self.add("pSD", (x - 1200, y - 700, x + 1200, y + 700))

    def mim(self, x=0, y=0):
        half = MIM // 2
        self.add("MIM", (x - half, y - half, x + half, y + half))

    def ring(self, outer, width, contacts, psd, sides=("bottom", "top", "left", "right")):
        inner = outer - width
        frame = db.Region(db.Box(-outer, -outer, outer, outer)) - db.Region(
            db.Box(-inner, -inner, inner, inner))
        self.layers["Activ"] += frame
        self.layers["Metal1"] += frame
        if psd:
            self.layers["pSD"] += db.Region(db.Box(-outer - 200, -outer - 200, outer + 200,
                                                   outer + 200)) - db.Region(
                db.Box(-inner + 200, -inner + 200, inner - 200, inner - 200))

        # Put the contacts on the ring's centre line
        middle = outer - width // 2
        half = CONTACT // 2
        centres = {
            "bottom": [(along, -middle) for along in contacts],
            "top": [(along, middle) for along in contacts],
            "left": [(-middle, along) for along in contacts],
            "right": [(middle, along) for along in contacts],
        }
        for side in sides:
            for x, y in centres[side]:
                self.add("Cont", (x - half, y - half, x + half, y + half))

    def ntap(self, **options):
        self.ring(**{**NTAP, **options})

    def ptap(self, **options):
        self.ring(**{**PTAP, **options})

    def nwell(self):
        self.add("NWell", (-NWELL, -NWELL, NWELL, NWELL))


def guarded_pmos(ntap=True, ptap=True, **ntap_options):
    drawing = Drawing()
    drawing.pmos()
    drawing.nwell()
    if ntap:
        drawing.ntap(**ntap_options)
    if ptap:
        drawing.ptap()
    return drawing


def guarded_nmos():
    drawing = Drawing()
    drawing.nmos()
    drawing.ring(outer=4000, width=600, contacts=[-2000, 0, 2000], psd=True)
    return drawing


def guarded_mim(x=0, y=0):
    drawing = Drawing()
    drawing.mim(x, y)
    drawing.ring(outer=4000, width=600, contacts=[-2000, 0, 2000], psd=True)
    return drawing


# Cases: rings whole or missing

def pmos_ring_ok():
    return guarded_pmos()


def pmos_no_ntap():
    return guarded_pmos(ntap=False)


def pmos_no_ptap():
    return guarded_pmos(ptap=False)


# Cuts through the right side of the n+ ring, and cuts that stop 1 nm short of its outer edge

def ntap_gap():
    drawing = guarded_pmos()
    drawing.cut("Activ", (3300, 1000, 4100, 1500))
    return drawing


def ntap_gap_1nm():
    drawing = guarded_pmos()
    drawing.cut("Activ", (3300, 1000, 4100, 1001))
    return drawing


def ntap_notch_leaves_1nm():
    drawing = guarded_pmos()
    drawing.cut("Activ", (3300, 1000, 3999, 1500))
    return drawing


def psd_across_ntap():
    drawing = guarded_pmos()
    drawing.add("pSD", (3300, 1000, 4100, 1100))
    return drawing


def psd_leaves_1nm_of_ntap():
    drawing = guarded_pmos()
    drawing.add("pSD", (3300, 1000, 3999, 1100))
    return drawing


def poly_across_ntap():
    drawing = guarded_pmos()
    drawing.add("GatPoly", (3300, 1000, 4100, 1100))
    return drawing


# Contacts and strap

def ntap_no_left_contact():
    return guarded_pmos(sides=("bottom", "top", "right"))


def ntap_left_contact_flush():
    drawing = guarded_pmos(sides=("bottom", "top", "right"))
    drawing.add("Cont", (-4000, -80, -4000 + CONTACT, 80))
    return drawing


def ntap_left_contact_1nm_out():
    drawing = guarded_pmos(sides=("bottom", "top", "right"))
    drawing.add("Cont", (-4001, -80, -4001 + CONTACT, 80))
    return drawing


def strap_open():
    drawing = guarded_pmos()
    drawing.cut("Metal1", (3300, 1000, 4100, 1500))
    return drawing


def strap_gap_1nm():
    drawing = guarded_pmos()
    drawing.cut("Metal1", (3300, 1000, 4100, 1001))
    return drawing


def strap_leaves_1nm():
    drawing = guarded_pmos()
    drawing.cut("Metal1", (3300, 1000, 3999, 1500))
    return drawing


def widened_strap(drawing):
    # Widen the bottom strap outward and slot it 200 nm square, away from every contact
    drawing.add("Metal1", (-4000, -4800, 4000, -3400))
    drawing.cut("Metal1", (-100, -4700, 100, -4500))
    return drawing


def strap_slotted_closed():
    return widened_strap(guarded_pmos())


def strap_cut_with_slot():
    drawing = widened_strap(guarded_pmos())
    drawing.cut("Metal1", (3300, 3300, 4100, 4100))
    return drawing


# Wells: the n+ ring in an annular n-well, the pMOS in a well of its own in the hole

def split_wells(bridge=None):
    drawing = Drawing()
    drawing.pmos()
    drawing.layers["NWell"] += db.Region(db.Box(-NWELL, -NWELL, NWELL, NWELL)) - db.Region(
        db.Box(-3000, -3000, 3000, 3000))
    drawing.add("NWell", (-2000, -2000, 2000, 2000))
    if bridge is not None:
        drawing.add("NWell", (-500, 2000, 500, bridge))
    drawing.ntap()
    drawing.ptap()
    return drawing


def ntap_ring_other_well():
    return split_wells()


def ntap_wells_bridged():
    return split_wells(bridge=3000)


def ntap_wells_bridge_1nm_short():
    return split_wells(bridge=2999)


# Devices outside the ring, and rings inside rings

def pmos_outside_ring():
    drawing = Drawing()
    drawing.pmos(OUTSIDE_X, 0)
    drawing.nwell()
    drawing.ntap()
    drawing.ptap()
    return drawing


def two_pmos_inside_first():
    drawing = Drawing()
    drawing.pmos(0, 0)
    drawing.pmos(OUTSIDE_X, 0)
    drawing.nwell()
    drawing.ntap()
    drawing.ptap()
    return drawing


def two_pmos_outside_first():
    drawing = Drawing()
    drawing.pmos(OUTSIDE_X, 0)
    drawing.pmos(0, 0)
    drawing.nwell()
    drawing.ntap()
    drawing.ptap()
    return drawing


def nested_ntap_rings():
    drawing = guarded_pmos()
    drawing.ntap(outer=6000, contacts=[-3000, 0, 3000])
    return drawing


def nested_inner_ring_faulty():
    drawing = guarded_pmos(sides=("bottom", "top", "right"))
    drawing.ntap(outer=6000, contacts=[-3000, 0, 3000])
    return drawing


# nMOS cells

def nmos_ring_ok():
    return guarded_nmos()


def nmos_ring_on_nwell():
    drawing = guarded_nmos()
    drawing.layers["NWell"] += db.Region(db.Box(-4400, -4400, 4400, 4400)) - db.Region(
        db.Box(-3000, -3000, 3000, 3000))
    return drawing


def nmos_ring_no_pmos():
    return guarded_nmos()


def mixed_devices():
    # Set an nMOS in a p+ ring of its own to the right of the guarded pMOS
    drawing = guarded_pmos()
    nmos = guarded_nmos()
    for layer in LAYERS:
        drawing.layers[layer] += nmos.layers[layer].moved(16000, 0)
    return drawing


# MIM cells

def mim_ring_ok():
    return guarded_mim()


def mim_outside_ring():
    return guarded_mim(OUTSIDE_X, 0)


def mim_flush_with_ptap():
    return guarded_mim(3400 - MIM // 2, 0)


def mim_over_ptap_1nm():
    # Reach 1 nm over the inner edge of the ring's right side
    return guarded_mim(3401 - MIM // 2, 0)


def nmos_ring_no_mim():
    return guarded_nmos()


def stranger():
    return guarded_pmos()


# Hierarchy: the drawing inside subcells, each placed in another orientation

def place(layout, top, drawing, transforms, sources):
    parent = top
    for depth, transform in enumerate(transforms):
        child = layout.create_cell(f"{top.name}_level{depth + 1}")
        parent.insert(db.CellInstArray(child.cell_index(), transform))
        parent = child
    for layer, region in drawing.layers.items():
        parent.shapes(layout.layer(*sources[layer])).insert(region)


HIERARCHY = {
    "pmos_ring_rotated": (pmos_ring_ok, [db.Trans(db.Trans.R90, 20000, -3000)]),
    "pmos_ring_mirrored": (pmos_ring_ok, [db.Trans(db.Trans.M45, -7000, 12000),
                                          db.Trans(db.Trans.R270, 500, 0)]),
    "two_pmos_rotated": (two_pmos_inside_first, [db.Trans(db.Trans.R90, 0, 0)]),
    "no_left_contact_rotated": (ntap_no_left_contact, [db.Trans(db.Trans.R90, 0, 0)]),
    "nmos_ring_mirrored": (nmos_ring_ok, [db.Trans(db.Trans.M0, 0, 0),
                                          db.Trans(db.Trans.R180, 0, 0)]),
}

FLAT = [
    pmos_ring_ok, pmos_no_ntap, pmos_no_ptap,
    ntap_gap, ntap_gap_1nm, ntap_notch_leaves_1nm,
    psd_across_ntap, psd_leaves_1nm_of_ntap, poly_across_ntap,
    ntap_no_left_contact, ntap_left_contact_flush, ntap_left_contact_1nm_out,
    strap_open, strap_gap_1nm, strap_leaves_1nm, strap_slotted_closed, strap_cut_with_slot,
    ntap_ring_other_well, ntap_wells_bridged, ntap_wells_bridge_1nm_short,
    pmos_outside_ring, two_pmos_inside_first, two_pmos_outside_first,
    nested_ntap_rings, nested_inner_ring_faulty,
    nmos_ring_ok, nmos_ring_on_nwell, nmos_ring_no_pmos, mixed_devices,
    mim_ring_ok, mim_outside_ring, mim_flush_with_ptap, mim_over_ptap_1nm, nmos_ring_no_mim,
    stranger,
]

PMOS_RULES = [("ntap", "pmos"), ("ptap", "nwell")]
NMOS_RULES = [("ptap", "nmos")]
MIM_RULES = [("ptap", "mim")]
RULES = {
    "nmos_ring_ok": NMOS_RULES,
    "nmos_ring_on_nwell": NMOS_RULES,
    "nmos_ring_mirrored": NMOS_RULES,
    "nmos_ring_no_pmos": NMOS_RULES + [("ntap", "pmos")],
    "mixed_devices": NMOS_RULES + PMOS_RULES,
    "mim_ring_ok": MIM_RULES,
    "mim_outside_ring": MIM_RULES,
    "mim_flush_with_ptap": MIM_RULES,
    "mim_over_ptap_1nm": MIM_RULES,
    "nmos_ring_no_mim": NMOS_RULES + MIM_RULES,
}


def write_cell(folder, name, drawing, sources, transforms=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    place(layout, top, drawing, transforms, sources)
    layout.write(str(folder / f"{name}.gds"))


def write_rules(folder, names):
    lines = ["# Rings that the case cells need"]
    for name in names:
        for kind, around in RULES.get(name, PMOS_RULES):
            lines += ["", "[[ring]]", f'cell = "{name}"', f'kind = "{kind}"',
                      f'around = "{around}"']
    (folder / "rules.toml").write_text("\n".join(lines) + "\n")


def write_broken_rules(folder):
    entry = '[[ring]]\ncell = "pmos_ring_ok"\nkind = "{kind}"\naround = "{around}"\n'
    (folder / "garbled.toml").write_text('[[ring]]\ncell = "pmos_ring_ok\nkind = ntap\n')
    (folder / "unknown_key.toml").write_text(
        entry.format(kind="ntap", around="pmos") + 'width = 0.6\n')
    (folder / "unknown_kind.toml").write_text(entry.format(kind="ptab", around="nwell"))
    (folder / "unknown_target.toml").write_text(entry.format(kind="ntap", around="pmos_hv"))
    (folder / "no_entries.toml").write_text("# Rings that the case cells need\n")


def write_broken_gds(folder, sources):
    (folder / "empty.gds").write_bytes(b"")
    (folder / "garbled.gds").write_text("fgmos2 is not a GDS stream\n")
    whole = (folder / "pmos_ring_ok.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])

    # Write a library without cells
    layout = db.Layout()
    layout.dbu = 0.001
    layout.write(str(folder / "no_cells.gds"))

    # Write two top cells side by side in one file
    layout = db.Layout()
    layout.dbu = 0.001
    for case in [pmos_ring_ok, nmos_ring_ok]:
        place(layout, layout.create_cell(case.__name__), case(), (), sources)
    layout.write(str(folder / "two_tops.gds"))


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    sources = layer_sources()

    names = []
    for case in FLAT:
        write_cell(folder, case.__name__, case(), sources)
        names.append(case.__name__)
    for name, (case, transforms) in HIERARCHY.items():
        write_cell(folder, name, case(), sources, transforms)
        names.append(name)

    write_rules(folder, [name for name in names if name != "stranger"])
    write_broken_rules(folder)
    write_broken_gds(folder, sources)
    print(f"rings cases: {len(names)} cells, rules.toml and broken inputs in {folder}")


if __name__ == "__main__":
    main()
