"""Rule LU.b measured as a distance.

Usage: lu_b.py GDS [--top CELL]

Finds the point of N+ Activ in the p-well that lies farthest from every p+ substrate tie, in the
Euclidean metric, and fails when that distance is above LU_b. A tie counts only where a contact
overlaps it. The distance comes from a bisection
on the radius of a polygon inscribed in a circle: the N+ area left outside the ties grown by that
polygon is empty once the radius reaches the worst distance. Exit 0 within the limit, 1 past it,
2 when the script cannot run.
"""

import math

import klayout.db as db

from layout import (CannotRun, FAILED, PASSED, flat_region, load, parse_arguments, read_layers,
                    read_rules, run, to_units)

NAME = "lu_b"
ACTIV = "Activ.drawing"
PSD = "pSD.drawing"
NSD_BLOCK = "nSD.block"
NWELL = "NWell.drawing"
CONT = "Cont.drawing"

# Measuring grid and accuracy, in um
GRID = 0.0001
SAG = 0.0005


def inscribed_polygon(radius, sag):
    """Polygon inscribed in a circle of the given radius, its sag at most sag, in measuring units.

    Each vertex is truncated toward the centre, so that the polygon stays inside the circle and
    the distance found errs on the larger side.
    """
    if radius <= 4 * sag:
        count = 64
    else:
        count = max(64, math.ceil(math.pi / math.acos(1 - sag / radius)))
    points = []
    for step in range(count):
        angle = 2 * math.pi * step / count
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def nearest_tie(ties, x, y):
    """Distance and nearest point from (x, y) to the tie polygons, in database units."""
    best = None
    for polygon in ties:
        for edge in polygon.each_edge():
            start_x, start_y = edge.p1.x, edge.p1.y
            step_x, step_y = edge.p2.x - start_x, edge.p2.y - start_y
            length2 = step_x * step_x + step_y * step_y
            along = 0.0
            if length2 > 0:
                along = ((x - start_x) * step_x + (y - start_y) * step_y) / length2
                along = min(1.0, max(0.0, along))
            near_x, near_y = start_x + along * step_x, start_y + along * step_y
            distance = math.hypot(x - near_x, y - near_y)
            if best is None or distance < best[0]:
                best = (distance, near_x, near_y)
    return best


def measure():
    arguments = parse_arguments(NAME, "Measure rule LU.b, the distance of N+ Activ from the nearest p+ tie.")
    layer_table, layers = read_layers([ACTIV, PSD, NSD_BLOCK, NWELL, CONT])
    rule_table, rules = read_rules(["LU_b"])
    limit_um = rules["LU_b"]
    print(f"{NAME}: layer table {layer_table}", flush=True)
    print(f"{NAME}: rule table {rule_table}, LU_b {limit_um:.3f} um", flush=True)

    # Read and flatten the layout
    layout, top = load(arguments.gds, arguments.top)
    dbu = layout.dbu
    print(f"{NAME}: layout {arguments.gds}, top cell {top.name}, database unit {dbu * 1000:g} nm", flush=True)
    activ = flat_region(layout, top, layers[ACTIV])
    psd = flat_region(layout, top, layers[PSD])
    nsd_block = flat_region(layout, top, layers[NSD_BLOCK])
    nwell = flat_region(layout, top, layers[NWELL])
    cont = flat_region(layout, top, layers[CONT])
    print(f"{NAME}: flattened {top.name}: Activ {activ.count()}, pSD {psd.count()}, "
          f"nSD.block {nsd_block.count()}, NWell {nwell.count()}, Cont {cont.count()} shapes", flush=True)

    # Derive N+ Activ in the p-well and the p+ ties as the kit's deck does
    limit_dbu = to_units(limit_um, dbu, "LU_b")
    chip = db.Region(top.bbox().enlarged(limit_dbu, limit_dbu))
    pwell = chip - nwell
    nactiv = activ - (psd + nsd_block)
    n_plus = (nactiv & pwell).merged()
    p_plus = (activ & psd & pwell).merged()

    # Keep only the ties that a contact overlaps. The kit's deck also counts a tie without one,
    # which would hide a ring whose contacts were removed.
    ties = p_plus.overlapping(cont)
    print(f"{NAME}: N+ Activ in the p-well {n_plus.count()} areas, p+ Activ {p_plus.count()} areas, "
          f"{ties.count()} of them contacted ties", flush=True)

    def summary(worst, verdict):
        print(f"{NAME}: summary", flush=True)
        print(f"  layout     {arguments.gds}", flush=True)
        print(f"  top cell   {top.name}", flush=True)
        print("  rule       limit      worst", flush=True)
        print(f"  LU.b       {limit_um:.3f} um  {worst}  {verdict}", flush=True)

    if n_plus.is_empty():
        print(f"{NAME}: nothing to measure, no N+ Activ in the p-well", flush=True)
        summary("no N+ Activ", "PASS")
        print(f"{NAME}: PASS nothing to measure, no N+ Activ in the p-well", flush=True)
        return PASSED

    if ties.is_empty():
        box = min((polygon.bbox() for polygon in n_plus.each()), key=lambda box: (box.left, box.bottom))
        x, y = box.center().x * dbu, box.center().y * dbu
        missing = "no p+ tie" if p_plus.is_empty() else "no contacted p+ tie"
        print(f"{NAME}: {missing} in the layout, the distance from N+ Activ at ({x:.3f}, {y:.3f}) is infinite",
              flush=True)
        if not p_plus.is_empty():
            print(f"{NAME}: {p_plus.count()} p+ Activ areas without a contact are not ties", flush=True)
        summary("infinite", "FAIL")
        print(f"{NAME}: FAIL worst infinite, {missing} for N+ Activ at ({x:.3f}, {y:.3f})", flush=True)
        return FAILED

    # Move to a measuring grid finer than the database unit
    scale = max(1, math.ceil(dbu / GRID - 1e-9))
    unit = dbu / scale
    sag = SAG / unit
    extent = (n_plus + ties).bbox()
    if max(abs(extent.left), abs(extent.right), abs(extent.bottom), abs(extent.top)) * scale >= 2 ** 30:
        raise CannotRun(f"layout too large to measure on a {unit * 1000:g} nm grid")
    magnify = db.ICplxTrans(float(scale), 0, False, 0, 0)
    n_fine = n_plus.transformed(magnify)
    ties_fine = ties.transformed(magnify)

    def left_over(radius):
        return n_fine - ties_fine.minkowski_sum(inscribed_polygon(radius, sag))

    # Settle the limit first, so that the figure and the verdict cannot disagree
    limit = limit_dbu * scale
    outside = left_over(limit)
    steps = 1
    if outside.is_empty():
        print(f"{NAME}: every N+ area lies within {limit_um:.3f} um of a tie", flush=True)
        low, high, last = 0, limit, None
    else:
        print(f"{NAME}: N+ Activ lies more than {limit_um:.3f} um from every tie", flush=True)
        low, high, last = limit, math.ceil(math.hypot(extent.width(), extent.height()) * scale) + 1, outside
        while not left_over(high).is_empty():
            high *= 2
            steps += 1

    # Bisect down to one measuring unit
    while high - low > 1:
        middle = (low + high) // 2
        outside = left_over(middle)
        steps += 1
        if outside.is_empty():
            high = middle
        else:
            low, last = middle, outside
        print(f"  step {steps}: {middle * unit:.4f} um, "
              f"{'all N+ within reach' if outside.is_empty() else 'N+ left outside'}", flush=True)
    if last is None:
        last = n_fine
    worst_um = high * unit
    print(f"{NAME}: bisection took {steps} steps, worst distance between {low * unit:.4f} "
          f"and {high * unit:.4f} um", flush=True)

    # Take the farthest vertex of the N+ left just below the worst distance
    candidates = []
    for polygon in last.each():
        for point in polygon.each_point_hull():
            x, y = point.x / scale, point.y / scale
            distance, tie_x, tie_y = nearest_tie(ties.each(), x, y)
            candidates.append((-round(distance, 3), x, y, tie_x, tie_y))
    _, x, y, tie_x, tie_y = min(candidates)
    point = f"({x * dbu:.3f}, {y * dbu:.3f})"
    tie_point = f"({tie_x * dbu:.3f}, {tie_y * dbu:.3f})"
    print(f"{NAME}: worst case: N+ Activ at {point} lies {worst_um:.3f} um from the tie at {tie_point}",
          flush=True)

    verdict = "FAIL" if high > limit else "PASS"
    summary(f"{worst_um:.3f} um", verdict)
    print(f"{NAME}: {verdict} worst {worst_um:.3f} um at {point}", flush=True)
    return FAILED if verdict == "FAIL" else PASSED


if __name__ == "__main__":
    run(NAME, measure)
