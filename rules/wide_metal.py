"""Wide-metal spacing rules measured without shielding.

Usage: wide_metal.py GDS [--top CELL]

Measures M1.e and M1.f on Metal1, Mn.e and Mn.f on Metal2 to Metal5, and TM2.bR on TopMetal2.
The wide part of a layer is the kit's, metal.sized(-w/2).sized(w/2). The edge pairs between the
metal and its wide part come from an unshielded projection check, and a pair loses only the part
of its run where other metal lies in the gap between its two edges. Exit 0 when every gap is at
least the required space, 1 when one is closer, 2 when the script cannot run.
"""

import klayout.db as db

from layout import (FAILED, PASSED, flat_region, load, parse_arguments, read_layers, read_rules,
                    run, to_units)

NAME = "wide_metal"

# Work in half database units, so that half of any width is whole
SCALE = 2

# Largest number of violations listed per rule
LISTED = 10

IND = "IND.drawing"


class Rule:
    """One wide-metal spacing rule and the figures that it takes from the rule table."""

    def __init__(self, name, layer, key, margin, exclude=None):
        self.name = name
        self.layer = layer
        self.space_key = key
        self.width_key = f"{key}_w"
        self.run_key = f"{key}_cr"
        self.margin = margin
        self.exclude = exclude


RULES = [Rule("M1.e", "Metal1.drawing", "M1_e", 1.0), Rule("M1.f", "Metal1.drawing", "M1_f", 1.0)]
for number in range(2, 6):
    RULES.append(Rule(f"M{number}.e", f"Metal{number}.drawing", "Mn_e", 1.0))
    RULES.append(Rule(f"M{number}.f", f"Metal{number}.drawing", "Mn_f", 1.0))

# Leave inductor areas out of the wide TopMetal2, as the kit's deck does
RULES.append(Rule("TM2.bR", "TopMetal2.drawing", "TM2_bR", 5.0, exclude=IND))


class Case:
    """A free stretch of a gap between metal and a wide line."""

    def __init__(self, gap, run, x, y):
        self.gap = gap
        self.run = run
        self.x = x
        self.y = y

    def order(self):
        return (self.gap, -self.run, self.x, self.y)


def subtract(start, end, blocked):
    """Parts of [start, end] outside the blocked intervals."""
    pieces = []
    position = start
    for low, high in sorted(blocked):
        if high <= position:
            continue
        if low >= end:
            break
        if low > position:
            pieces.append((position, low))
        position = max(position, high)
    if position < end:
        pieces.append((position, end))
    return pieces


def free_stretches(pair, blockers, least_run):
    """Stretches of an edge pair's run that no metal shields and that run more than least_run.

    Each stretch comes with its gap, its run, its centre and a key that is the same for the
    mirrored pair of two wide lines.
    """
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return []
    along_x, along_y = first.dx() / length, first.dy() / length
    origin_x, origin_y = first.p1.x, first.p1.y

    def along(x, y):
        return (x - origin_x) * along_x + (y - origin_y) * along_y

    # Take the overlap of the two edges' projections
    second_start = along(second.p1.x, second.p1.y)
    second_end = along(second.p2.x, second.p2.y)
    start = max(0.0, min(second_start, second_end))
    end = min(float(length), max(second_start, second_end))
    if end - start <= least_run:
        return []

    # Find the metal inside the gap
    gap_polygon = pair.polygon(0)
    gap_box = gap_polygon.bbox()
    near = db.Region()
    for polygon, box in blockers:
        if box.overlaps(gap_box):
            near.insert(polygon)
    blocked = []
    if not near.is_empty():
        for polygon in (near & db.Region(gap_polygon)).each():
            positions = [along(point.x, point.y) for point in polygon.each_point_hull()]
            blocked.append((min(positions), max(positions)))

    # Keep each free stretch that runs long enough
    second_dx, second_dy = second.dx(), second.dy()
    second_length2 = second_dx * second_dx + second_dy * second_dy
    stretches = []
    for low, high in subtract(start, end, blocked):
        if high - low <= least_run:
            continue
        ends = []
        for position in (low, high, (low + high) / 2):
            near_x = origin_x + along_x * position
            near_y = origin_y + along_y * position
            part = ((near_x - second.p1.x) * second_dx + (near_y - second.p1.y) * second_dy) / second_length2
            ends.append((near_x, near_y, second.p1.x + part * second_dx, second.p1.y + part * second_dy))
        low_end, high_end, middle = ends
        first_part = tuple(sorted([(round(low_end[0]), round(low_end[1])), (round(high_end[0]), round(high_end[1]))]))
        second_part = tuple(sorted([(round(low_end[2]), round(low_end[3])), (round(high_end[2]), round(high_end[3]))]))
        key = tuple(sorted([first_part, second_part]))
        centre = ((middle[0] + middle[2]) / 2, (middle[1] + middle[3]) / 2)
        stretches.append((key, pair.distance(), high - low, centre))
    return stretches


def measure():
    arguments = parse_arguments(NAME, "Measure the wide-metal spacing rules without shielding.")
    layer_names = sorted({rule.layer for rule in RULES} | {IND})
    layer_table, layers = read_layers(layer_names)
    rule_keys = []
    for rule in RULES:
        rule_keys += [rule.space_key, rule.width_key, rule.run_key]
    rule_table, values = read_rules(sorted(set(rule_keys)))
    print(f"{NAME}: layer table {layer_table}", flush=True)
    print(f"{NAME}: rule table {rule_table}", flush=True)

    # Read the layout
    layout, top = load(arguments.gds, arguments.top)
    dbu = layout.dbu
    unit = dbu / SCALE
    print(f"{NAME}: layout {arguments.gds}, top cell {top.name}, database unit {dbu * 1000:g} nm", flush=True)
    magnify = db.ICplxTrans(float(SCALE), 0, False, 0, 0)

    def um(value):
        return value * unit

    flat = {}
    for name in layer_names:
        flat[name] = flat_region(layout, top, layers[name]).transformed(magnify).merged()
    print(f"{NAME}: flattened {top.name}: "
          + ", ".join(f"{name.split('.')[0]} {flat[name].count()}" for name in layer_names)
          + " merged areas", flush=True)

    results = []
    for rule in RULES:
        space = to_units(values[rule.space_key], unit, rule.space_key)
        width = to_units(values[rule.width_key], unit, rule.width_key)
        least_run = to_units(values[rule.run_key], unit, rule.run_key)
        reach = space + to_units(rule.margin, unit, f"search margin of {rule.name}")
        layer_label = rule.layer.split(".")[0]
        metal = flat[rule.layer]
        heading = (f"{NAME}: {rule.name} on {layer_label}: space {um(space):.3f} um beside a line wider than "
                   f"{um(width):.3f} um over a run of more than {um(least_run):.3f} um")

        # Take the wide part as the kit's deck does
        base = metal - flat[rule.exclude] if rule.exclude else metal
        wide = base.sized(-(width // 2)).sized(width // 2)
        if wide.is_empty():
            print(f"{heading}: no wide line", flush=True)
            results.append((rule, layer_label, space, "no wide line", None))
            continue

        # Pair metal with the wide part, unshielded, and drop what other metal shields
        pairs = metal.separation_check(wide, reach, False, db.Metrics.Projection, None, least_run + 1, None, False)
        blockers = [(polygon, polygon.bbox()) for polygon in metal.each()]
        found = {}
        for pair in pairs.each():
            for key, gap, length, centre in free_stretches(pair, blockers, least_run):
                found.setdefault(key, Case(gap, length, centre[0], centre[1]))
        cases = sorted(found.values(), key=Case.order)
        print(f"{heading}: {wide.count()} wide areas, {pairs.count()} edge pairs closer than "
              f"{um(reach):.3f} um, {len(cases)} unshielded with a run over {um(least_run):.3f} um", flush=True)
        if not cases:
            results.append((rule, layer_label, space, f"no pair closer than {um(reach):.3f} um", None))
            continue

        # List the violations, closest first
        violations = [case for case in cases if case.gap < space]
        for case in violations[:LISTED]:
            print(f"  {rule.name} violation: gap {um(case.gap):.3f} um, run {um(case.run):.3f} um "
                  f"at ({um(case.x):.3f}, {um(case.y):.3f})", flush=True)
        if len(violations) > LISTED:
            print(f"  {rule.name}: {len(violations) - LISTED} more violations", flush=True)
        worst = cases[0]
        verdict = "FAIL" if worst.gap < space else "PASS"
        print(f"{NAME}: {rule.name} worst: gap {um(worst.gap):.3f} um, run {um(worst.run):.3f} um, "
              f"space {um(space):.3f} um, at ({um(worst.x):.3f}, {um(worst.y):.3f}) {verdict}", flush=True)
        results.append((rule, layer_label, space, None, worst))

    # Summarise every rule
    print(f"{NAME}: summary", flush=True)
    print(f"  layout     {arguments.gds}", flush=True)
    print(f"  top cell   {top.name}", flush=True)
    overall = None
    for rule, layer_label, space, note, worst in results:
        if worst is None:
            figure, verdict = note, "PASS"
        else:
            figure = (f"gap {um(worst.gap):.3f} run {um(worst.run):.3f} "
                      f"at ({um(worst.x):.3f}, {um(worst.y):.3f})")
            verdict = "FAIL" if worst.gap < space else "PASS"
            standing = (worst.gap - space, worst.gap, -worst.run, worst.x, worst.y)
            if overall is None or standing < overall[0]:
                overall = (standing, rule, space, worst)
        print(f"  {rule.name:<7} {layer_label:<10} space {um(space):.3f}  {figure}  {verdict}", flush=True)

    # Give the verdict on the case closest against its required space
    if overall is None:
        any_wide = any(note != "no wide line" for _, _, _, note, _ in results)
        reason = "no metal beside a wide line within reach" if any_wide else "no wide line on any layer"
        print(f"{NAME}: PASS {reason}", flush=True)
        return PASSED
    _, rule, space, worst = overall
    verdict = "FAIL" if worst.gap < space else "PASS"
    print(f"{NAME}: {verdict} worst {rule.name} gap {um(worst.gap):.3f} um (space {um(space):.3f} um, "
          f"run {um(worst.run):.3f} um) at ({um(worst.x):.3f}, {um(worst.y):.3f})", flush=True)
    return FAILED if verdict == "FAIL" else PASSED


if __name__ == "__main__":
    run(NAME, measure)
