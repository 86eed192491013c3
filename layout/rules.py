# ---------------------------------------------------------------------------
# rules.py  latch-up tie distance and wide-metal spacing on a GDS
# ---------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE layout/rules.py LAYOUT.gds [TOPCELL]

import sys

import klayout.db as db

# ---------------------------------------------------------------------------
# Layers and limits
# ---------------------------------------------------------------------------

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)

TIE_DISTANCE = 20.0

# layer, wide above, run above, space; then the 10 um class of each layer
WIDE_METAL = [
    ("Metal1",    (8, 0),   0.30, 1.0,  0.22),
    ("Metal2",    (10, 0),  0.39, 1.0,  0.24),
    ("Metal3",    (30, 0),  0.39, 1.0,  0.24),
    ("Metal4",    (50, 0),  0.39, 1.0,  0.24),
    ("Metal5",    (67, 0),  0.39, 1.0,  0.24),
    ("Metal1",    (8, 0),   10.0, 10.0, 0.60),
    ("Metal2",    (10, 0),  10.0, 10.0, 0.60),
    ("Metal3",    (30, 0),  10.0, 10.0, 0.60),
    ("Metal4",    (50, 0),  10.0, 10.0, 0.60),
    ("Metal5",    (67, 0),  10.0, 10.0, 0.60),
    ("TopMetal2", (134, 0), 5.0,  50.0, 5.0),
]


class LayoutError(Exception):
    pass


def read_layout(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("cannot read %s: %s" % (path, error))
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError("%s has no cell %s" % (path, top_name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError("%s has %d top cells; name one" % (path, len(tops)))
        top = tops[0]
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def microns(layout, value):
    return int(round(value / layout.dbu))


# ---------------------------------------------------------------------------
# LU.b: every part of an N+ area outside a well near a substrate tie
# ---------------------------------------------------------------------------

# The tie distance of the farthest N+ point is found by growing the ties in
# 0.25 um steps, so the figure is exact to that step.
def tie_distance(layout, top):
    activ = region(layout, top, ACTIV)
    if activ.is_empty():
        raise LayoutError("the layout holds no active area, so LU.b has nothing to measure")
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    contacts = region(layout, top, CONT)

    nplus = activ - psd - nwell
    ties = (activ & psd - nwell).interacting(contacts)
    if nplus.is_empty():
        return 0, ties.count(), 0.0, db.Region()
    if ties.is_empty():
        return nplus.count(), 0, float("inf"), nplus

    outside = nplus - ties.sized(microns(layout, TIE_DISTANCE), 2)
    step = 0.25
    reach = 0.0
    while True:
        uncovered = nplus - ties.sized(microns(layout, reach), 2)
        if uncovered.is_empty():
            break
        reach += step
    return nplus.count(), ties.count(), reach, outside


# ---------------------------------------------------------------------------
# Wide-metal spacing
# ---------------------------------------------------------------------------

def wide_spacing(layout, top, layer, wide, run, space):
    metal = region(layout, top, layer)
    if metal.is_empty():
        return 0, []
    half = microns(layout, wide / 2) + 1
    wide_part = metal.sized(-half).sized(half) & metal
    if wide_part.is_empty():
        return 0, []
    pairs = metal.space_check(microns(layout, space), False, db.Region.Projection,
                              None, microns(layout, run) + 1)
    # a pair counts where one of its edges runs along the wide part
    grown = wide_part.sized(1)
    faults = []
    for pair in pairs.each():
        along = [db.Edges(edge).inside_part(grown).length() for edge in (pair.first, pair.second)]
        if max(along) > 10:
            faults.append(pair)
    return wide_part.count(), faults


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def main(arguments):
    if len(arguments) not in (1, 2):
        raise LayoutError("usage: rules.py LAYOUT.gds [TOPCELL]")
    layout, top = read_layout(arguments[0], arguments[1] if len(arguments) == 2 else None)
    print("rules: %s, top cell %s" % (arguments[0], top.name))
    failed = False

    areas, ties, reach, outside = tie_distance(layout, top)
    status = "pass" if outside.is_empty() else "FAIL"
    failed |= not outside.is_empty()
    print("%s LU.b  %d N+ areas outside a well, %d substrate ties, farthest N+ point %.2f um "
          "from a tie (limit %.1f um)" % (status, areas, ties, reach, TIE_DISTANCE))
    for polygon in outside.each():
        box = polygon.bbox().to_dtype(layout.dbu)
        print("      beyond the limit: %s" % box)

    for name, layer, wide, run, space in WIDE_METAL:
        lines, faults = wide_spacing(layout, top, layer, wide, run, space)
        status = "pass" if not faults else "FAIL"
        failed |= bool(faults)
        print("%s %-9s %d parts wider than %.2f um, %d spaces under %.2f um over a run "
              "above %.1f um" % (status, name, lines, wide, len(faults), space, run))
        for pair in faults[:10]:
            print("      %s" % pair.to_dtype(layout.dbu))
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except LayoutError as error:
        print("rules: error: %s" % error, file=sys.stderr)
        sys.exit(2)
