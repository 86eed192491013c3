#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gds_layers.py  adds EXTBlock and nSD to Magic's poly resistors
# ---------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE layout/gds_layers.py IN.gds OUT.gds

import sys

import klayout.db as db

GATPOLY  = (5, 0)
NSD      = (7, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

ENCLOSURE = 0.18    # Rhi.c, Rhi.e, Rppd.d
NOTCH     = 0.155   # half of EXTB.b

# Magic's GDS cannot tell rhigh from rppd, so the cells are recognised by the
# names that its device generator gives them (rhigh_XXXXXX, rppd_XXXXXX).
KINDS = {"rhigh": (EXTBLOCK, NSD), "rppd": (EXTBLOCK,)}

source, target = sys.argv[1:3]
layout = db.Layout()
layout.read(source)
grow, notch = (round(value / layout.dbu) for value in (ENCLOSURE, NOTCH))

found = dict.fromkeys(KINDS, 0)
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    body = db.Region(cell.shapes(layout.layer(*POLYRES)))
    if kind not in KINDS or body.is_empty():
        continue

    # Body and contact heads, grown as the kit's PCell draws them
    heads = db.Region(cell.shapes(layout.layer(*GATPOLY))).interacting(body)
    cover = (body + heads).merged().sized(grow).sized(notch).sized(-notch)
    for layer in KINDS[kind]:
        cell.shapes(layout.layer(*layer)).insert(cover)
    found[kind] += 1

layout.write(target)
print("gds_layers: " + ", ".join(f"{count} {kind} cells" for kind, count in found.items()))
