# ----------------------------------------------------------------------
# fix_gds.py
# Adds EXTBlock on rppd and the row's pSD band
# ----------------------------------------------------------------------

import sys

import klayout.db as db

source, target, name = sys.argv[1], sys.argv[2], sys.argv[3]

PSD_BAND_TOP_UM = 0.63
RPPD_EXTBLOCK_UM = 0.18
EXTBLOCK_SPACE_UM = 0.31

layout = db.Layout()
layout.read(source)
cell = layout.cell(name)
if cell is None:
    sys.exit(f"fix_gds: no cell {name} in {source}")

gatpoly = layout.layer(5, 0)
prbound = layout.layer(189, 4)
psd     = layout.layer(14, 0)
nwell   = layout.layer(31, 0)
extblk  = layout.layer(111, 0)
polyres = layout.layer(128, 0)

boundary = db.Region(cell.shapes(prbound))
if boundary.count() != 1:
    sys.exit(f"fix_gds: {name} needs one prBoundary, has {boundary.count()}")
width = boundary.bbox().right

# Magic grows the tie's pSD and the well past the cell edges.  Clip them
# to the cell, then draw the full-width band that meets the neighbour's.
band = db.Region(db.Box(0, 0, width, round(PSD_BAND_TOP_UM / layout.dbu)))
for layer, extra in ((psd, band), (nwell, db.Region())):
    shapes = db.Region(cell.shapes(layer))
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(((shapes & boundary) + extra).merged())

# Magic writes rppd without EXTBlock, which the kit's decks need
# over body and heads; blocks closer than EXTB.b are merged
bodies = db.Region(cell.begin_shapes_rec(polyres))
if not bodies.is_empty():
    heads = db.Region(cell.begin_shapes_rec(gatpoly)).interacting(bodies)
    grow = round(RPPD_EXTBLOCK_UM / layout.dbu)
    close = round(EXTBLOCK_SPACE_UM / 2 / layout.dbu)
    block = (heads + bodies).merged().sized(grow).sized(close).sized(-close)
    cell.shapes(extblk).insert(block.merged())

layout.write(target)
