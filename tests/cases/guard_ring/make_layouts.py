import sys
from pathlib import Path

import klayout.db as db

# SKY130 GDS LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)

# GEOMETRY
# Lengths are in um, the ring cell's own coordinates unless the top cell is named.
RING = (-1.0, -1.0, 10.0, 4.0)  # outer edge of the tap
RING_WIDTH = 0.41
GAP = (1.0, 2.0)                 # rows of the cut in the right side
PLACE = (20.0, 30.0)             # ring cell in the top cell
TIE_X = 4.5                      # mcon and met1 stub to vss
STUB_END = -3.0
VSS_X = 12.0                     # vss label, in the top cell


def paint(layout, cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def square(layout, cell, layer, x, y, size):
    paint(layout, cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def nfet(layout, cell, x, y):
    paint(layout, cell, DIFF, x, y, x + 2.0, y + 1.0)
    paint(layout, cell, NSDM, x - 0.125, y - 0.125, x + 2.125, y + 1.125)
    paint(layout, cell, POLY, x + 0.85, y - 0.3, x + 1.15, y + 1.3)


def draw_devices(layout, cell):
    nfet(layout, cell, 1.0, 1.0)

    # PFET AND ITS WELL TAP
    paint(layout, cell, NWELL, 4.0, 0.4, 8.4, 2.6)
    paint(layout, cell, DIFF, 4.6, 1.0, 6.6, 2.0)
    paint(layout, cell, PSDM, 4.475, 0.875, 6.725, 2.125)
    paint(layout, cell, POLY, 5.45, 0.7, 5.75, 2.3)
    paint(layout, cell, TAP, 7.4, 1.0, 7.8, 2.0)
    paint(layout, cell, NSDM, 7.275, 0.875, 7.925, 2.125)

    # SUBSTRATE TAP INSIDE THE RING
    paint(layout, cell, TAP, 1.0, 2.7, 2.0, 3.1)
    paint(layout, cell, PSDM, 0.875, 2.575, 2.125, 3.225)


def draw_ring(layout, cell, gap):
    x1, y1, x2, y2 = RING
    width = RING_WIDTH
    sides = [(x1, y1, x1 + width, y2), (x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2)]
    if gap:
        sides += [(x2 - width, y1, x2, GAP[0]), (x2 - width, GAP[1], x2, y2)]
    else:
        sides.append((x2 - width, y1, x2, y2))
    for sx1, sy1, sx2, sy2 in sides:
        paint(layout, cell, TAP, sx1, sy1, sx2, sy2)
        paint(layout, cell, PSDM, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        paint(layout, cell, LI, sx1 + 0.12, sy1 + 0.12, sx2 - 0.12, sy2 - 0.12)

    # CONTACTS ALONG THE BOTTOM AND TOP
    x = x1 + 0.7
    while x < x2 - 0.7:
        for y in (y1 + width / 2, y2 - width / 2):
            square(layout, cell, LICON, x, y, 0.17)
        x += 0.5


def draw_tie(layout, cell):
    y = RING[1] + RING_WIDTH / 2
    square(layout, cell, MCON, TIE_X, y, 0.17)
    paint(layout, cell, MET1, TIE_X - 0.15, STUB_END, TIE_X + 0.15, y + 0.15)


def draw_top(layout, top, ring_cell):
    x0, y0 = PLACE
    top.insert(db.DCellInstArray(ring_cell.cell_index(), db.DTrans(x0, y0)))

    # VSS WIRE
    x = x0 + TIE_X
    y = y0 + STUB_END + 0.2
    square(layout, top, VIA, x, y, 0.26)
    paint(layout, top, MET2, VSS_X - 0.2, y - 0.15, x + 0.2, y + 0.15)
    square(layout, top, VIA, VSS_X, y, 0.26)
    paint(layout, top, MET1, VSS_X - 0.3, y - 0.3, VSS_X + 0.3, y + 0.3)
    top.shapes(layout.layer(*MET1_LABEL)).insert(db.DText("vss", db.DTrans(VSS_X, y)))

    # VDD PAD
    paint(layout, top, MET1, VSS_X - 0.3, y0 + 5.0, VSS_X + 0.3, y0 + 5.6)
    top.shapes(layout.layer(*MET1_LABEL)).insert(db.DText("vdd", db.DTrans(VSS_X, y0 + 5.3)))


# CASES

def make(folder, name, ring=True, gap=False, tie=True, devices=True, stray=False, wide=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ph_ring")
    ring_cell = layout.create_cell("ph_ring_osc")
    if devices:
        draw_devices(layout, ring_cell)
    if ring:
        draw_ring(layout, ring_cell, gap)
    if tie:
        draw_tie(layout, ring_cell)
    if stray:
        nfet(layout, ring_cell, 12.0, 1.0)
    draw_top(layout, top, ring_cell)

    # A closed top-level ring around the whole block and another device of the top cell.
    if wide:
        x0, y0 = PLACE
        nfet(layout, top, x0 + 12.0, y0 + 1.0)
        outer = db.DBox(x0 - 3.0, y0 - 5.0, x0 + 16.0, y0 + 6.0)
        frame = db.Region(outer.to_itype(layout.dbu)) - db.Region(outer.enlarged(-0.41, -0.41).to_itype(layout.dbu))
        top.shapes(layout.layer(*TAP)).insert(frame)
        top.shapes(layout.layer(*PSDM)).insert(frame.sized(125))
        x = x0 + TIE_X
        y = outer.bottom + RING_WIDTH / 2
        paint(layout, top, LI, x - 0.3, outer.bottom + 0.12, x + 0.3, outer.bottom + RING_WIDTH - 0.12)
        square(layout, top, LICON, x, y, 0.17)
        square(layout, top, MCON, x, y, 0.17)
        paint(layout, top, MET1, x - 0.15, y - 0.15, x + 0.15, y0 + STUB_END + 0.35)
    layout.write(str(folder / f"{name}.gds"))


def main(folder):
    folder.mkdir(parents=True, exist_ok=True)
    make(folder, "clean")
    make(folder, "gap", gap=True)
    make(folder, "no_ring", ring=False)
    make(folder, "floating", tie=False)
    make(folder, "outside", stray=True)
    make(folder, "no_devices", devices=False)
    make(folder, "wide", gap=True, wide=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_layouts.py FOLDER")
    main(Path(sys.argv[1]))
