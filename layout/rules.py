import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# name, layer, search window in um, [(wider than, run above, space)] in um
WIDE_RULES = [
    ("Metal1", (8, 0), 2.0, [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)]),
    ("Metal2", (10, 0), 2.0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal3", (30, 0), 2.0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal4", (50, 0), 2.0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("Metal5", (67, 0), 2.0, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), 10.0, [(5.0, 50.0, 5.0)]),
]

# The tie is grown by a regular polygon inscribed in the circle, so the grown shape stays inside the true
# distance (but for 1 nm of rounding) and the figure reads high by at most d * (1 / cos(pi / 128) - 1) plus
# the bisection step, 0.016 um at 20 um.
CIRCLE_POINTS = 128
TIE_STEP_UM = 0.01
NO_WIDE_PAIR_SLACK_UM = 99.0


class LayoutError(Exception):
    pass


# READING

def read_layout(path):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise LayoutError(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read as a layout: {error}") from None
    if not layout.top_cells():
        raise LayoutError(f"{path}: no top cell")
    return layout


def flat_region(layout, cell, layer):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


# LU.B: N+ OUTSIDE A WELL TO THE NEAREST SUBSTRATE TIE

def grown(region, radius):
    if radius == 0:
        return region.dup()
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
              for k in range(CIRCLE_POINTS)]
    return region.minkowski_sum(db.Polygon(points)).merged()


def worst_tie_distance(nplus, ties, dbu):
    """Smallest radius, in dbu, at which the ties grown by it cover every point of N+."""
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    low = -1
    step = max(1, round(TIE_STEP_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (nplus - grown(ties, max(middle, 0))).is_empty():
            high = middle
        else:
            low = middle
    return max(high, 0)


def measure_ties(layout, cell):
    activ = flat_region(layout, cell, ACTIV)
    if activ.is_empty():
        raise LayoutError("no Activ (1/0), so LU.b cannot be judged")

    # PWell:block is not PWell and nSD:block takes the N+ implant away, as in the kit's deck
    not_pwell = flat_region(layout, cell, NWELL) + flat_region(layout, cell, PWELL_BLOCK)
    psd = flat_region(layout, cell, PSD)
    nplus = activ - psd - flat_region(layout, cell, NSD_BLOCK) - not_pwell
    ties = ((activ & psd) - not_pwell).overlapping(flat_region(layout, cell, CONT))
    if nplus.is_empty():
        return {"nplus_areas": 0, "ties": ties.count(), "tie_um": 0.0}
    if ties.is_empty():
        raise LayoutError(f"{nplus.count()} N+ area(s) outside NWell but no substrate tie "
                          "(P+ Activ in pSD outside NWell with a Cont)")
    distance = worst_tie_distance(nplus, ties, layout.dbu) * layout.dbu
    return {"nplus_areas": nplus.count(), "ties": ties.count(), "tie_um": distance}


# SPACE BESIDE WIDE LINES

def measure_wide_space(layout, cell):
    dbu = layout.dbu
    wide_lines = 0
    pairs = 0
    narrowest = None
    worst_slack = None
    metal_found = False
    for name, layer, window, rules in WIDE_RULES:
        metal = flat_region(layout, cell, layer)
        if metal.is_empty():
            continue
        metal_found = True
        for rule_index, (width, run, space) in enumerate(rules):
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if rule_index == 0:
                wide_lines += wide.count()
            if wide.is_empty():
                continue

            # The wide part is checked against the whole merged layer, so a notch of the same polygon counts too.
            # Shielding stays off because the wide part's edges lie on the layer's own edges and would hide
            # every pair; a pair seen through a shape is never nearer than the shape itself.
            found = metal.separation_check(
                wide, round(window / dbu), metrics=db.Region.Euclidian, min_projection=round(run / dbu) + 1,
                shielded=False, zero_distance_mode=db.Region.NeverIncludeZeroDistance)
            for pair in found.each():
                distance = pair.distance() * dbu
                pairs += 1
                if narrowest is None or distance < narrowest:
                    narrowest = distance
                if worst_slack is None or distance - space < worst_slack:
                    worst_slack = distance - space
    if not metal_found:
        raise LayoutError("no shapes on Metal1 to Metal5 or TopMetal2, so the wide-line space cannot be judged")
    return {"wide_lines": wide_lines, "wide_pairs": pairs, "wide_space_um": narrowest,
            "wide_space_slack_um": worst_slack}


# REPORT

def tie_report(prefix, ties):
    return [
        f"{prefix}_nplus_areas = {ties['nplus_areas']}",
        f"{prefix}_ties = {ties['ties']}",
        f"{prefix}_tie_um = {ties['tie_um']:.2f}",
    ]


def wide_report(prefix, wide):
    lines = [
        f"{prefix}_wide_lines = {wide['wide_lines']}",
        f"{prefix}_wide_pairs = {wide['wide_pairs']}",
    ]

    # With no wide line, or none with a neighbour inside the search window, the slack reads 99 and the
    # space is left out; the two counts above say which case it is.
    if wide["wide_pairs"]:
        lines.append(f"{prefix}_wide_space_um = {wide['wide_space_um']:.2f}")
        lines.append(f"{prefix}_wide_space_slack_um = {wide['wide_space_slack_um']:.2f}")
    else:
        lines.append(f"{prefix}_wide_space_slack_um = {NO_WIDE_PAIR_SLACK_UM:.0f}")
    return lines


def measure_file(path):
    layout = read_layout(path)
    base = os.path.splitext(os.path.basename(path))[0]
    top_cells = layout.top_cells()
    lines = []
    errors = []
    for cell in top_cells:
        prefix = base if len(top_cells) == 1 else f"{base}_{cell.name}"
        for measure, report in ((measure_ties, tie_report), (measure_wide_space, wide_report)):
            try:
                lines.extend(report(prefix, measure(layout, cell)))
            except LayoutError as error:
                errors.append(f"{path}, cell {cell.name}: {error}")
    return lines, errors


def main(paths):
    if not paths:
        print("usage: rules.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        try:
            lines, errors = measure_file(path)
        except LayoutError as error:
            lines, errors = [], [str(error)]
        for line in lines:
            print(line)
        for error in errors:
            print(f"rules.py: {error}", file=sys.stderr)
        failed = failed or bool(errors)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
