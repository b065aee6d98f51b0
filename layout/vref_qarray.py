# =============================================================================
# vref_qarray.py  Nine npn13G2 units inside a dummy ring
# =============================================================================

import os

import pya

KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_pr", "gds", "sg13g2_pr.gds")

# ---------------------------------------------------------------------------
# layers
# ---------------------------------------------------------------------------
CONT      = (6, 0)
METAL1    = (8, 0)
VIA1      = (19, 0)
METAL2    = (10, 0)
VIA2      = (29, 0)
METAL3    = (30, 0)
M1_LABEL  = (8, 25)
M3_LABEL  = (30, 25)

# ---------------------------------------------------------------------------
# geometry, nm, relative to the npn13G2 cell origin
# ---------------------------------------------------------------------------
PITCH_X      = 6700      # cell bounding box, so the pSD rings abut
PITCH_Y      = 7110
ORIGIN_X     = 3350      # cell origin above the array's lower left corner
ORIGIN_Y     = 3330
GRID         = 5

RING_LEFT    = -3150     # Activ ring of the substrate tie, 500 wide
RING_RIGHT   = 3150
RING_BOTTOM  = -3130
RING_TOP     = 3580
RING_WIDTH   = 500

COLLECTOR_Y  = (1010, 1250)      # Metal1 strips of the kit cell
BASE_Y       = (-1260, -1020)
EMITTER_Y    = (-600, 600)       # Metal2 strap through the emitter pins
STRIP_END    = 2000              # strips lengthened to reach every track

CONT_SIZE    = 160
CONT_PITCH   = 400
VIA_SIZE     = 190
PAD_WIDTH    = 600               # Metal2 landing, 0.18 um2 against M2 min area
PAD_HEIGHT   = 300
TRACK_WIDTH  = 300
MESH_HALF    = 700               # Metal1 mesh over the rings, 1.4 um bars

# Track x of base and collector for each inner row, top row first. The
# three units of a column share its six tracks, and every track runs the
# full height, so each unit carries the same Metal3 over it.
TRACKS = [(-350, 350), (-1050, 1050), (-1750, 1750)]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vref_qarray")


def layer(pair):
    return layout.layer(*pair)


def box(pair, left, bottom, right, top_edge):
    top.shapes(layer(pair)).insert(pya.Box(left, bottom, right, top_edge))


def square(pair, x, y, size):
    box(pair, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def label(pair, text, x, y):
    top.shapes(layer(pair)).insert(pya.Text(text, pya.Trans(x, y)))


# ---------------------------------------------------------------------------
# kit cell
# ---------------------------------------------------------------------------
kit = pya.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))

width = GRID * PITCH_X
height = GRID * PITCH_Y


def centre(column, row):
    return ORIGIN_X + column * PITCH_X, ORIGIN_Y + row * PITCH_Y


# ---------------------------------------------------------------------------
# units and substrate ties
# ---------------------------------------------------------------------------
# Every unit keeps the cell's own orientation, so all nine see the same
# process gradients along their emitters.
for row in range(GRID):
    for column in range(GRID):
        x, y = centre(column, row)
        top.insert(pya.CellInstArray(npn.cell_index(), pya.Trans(x, y)))

        for side_x in (RING_LEFT + RING_WIDTH // 2, RING_RIGHT - RING_WIDTH // 2):
            for offset in range(RING_BOTTOM + 250, RING_TOP - 250 + 1, CONT_PITCH):
                square(CONT, x + side_x, y + offset, CONT_SIZE)
        for side_y in (RING_BOTTOM + RING_WIDTH // 2, RING_TOP - RING_WIDTH // 2):
            for offset in range(RING_LEFT + 650, RING_RIGHT - 650 + 1, CONT_PITCH):
                square(CONT, x + offset, y + side_y, CONT_SIZE)

# ---------------------------------------------------------------------------
# vssa mesh
# ---------------------------------------------------------------------------
# Metal1 bars cover the rings between neighbours; the emitters join them
# through Metal2 straps along each row.
for column in range(GRID + 1):
    x = column * PITCH_X
    box(METAL1, max(x - MESH_HALF, 0), 0, min(x + MESH_HALF, width), height)
for row in range(GRID + 1):
    y = row * PITCH_Y
    box(METAL1, 0, max(y - MESH_HALF, 0), width, min(y + MESH_HALF, height))

for row in range(GRID):
    _, y = centre(0, row)
    box(METAL2, 0, y + EMITTER_Y[0], width, y + EMITTER_Y[1])
    for column in range(GRID + 1):
        x = min(max(column * PITCH_X, 350), width - 350)
        for dy in (-250, 250):
            square(VIA1, x, y + dy, VIA_SIZE)

label(M1_LABEL, "vssa", MESH_HALF // 2, height // 2)

# ---------------------------------------------------------------------------
# dummy ring
# ---------------------------------------------------------------------------
# Base and collector strips run out to the mesh, so every terminal of a
# dummy is on vssa.
for row in range(GRID):
    for column in range(GRID):
        if 1 <= row <= 3 and 1 <= column <= 3:
            continue
        x, y = centre(column, row)
        box(METAL1, x + RING_LEFT, y + BASE_Y[0], x - 900, y + BASE_Y[1])
        box(METAL1, x + 900, y + COLLECTOR_Y[0], x + RING_RIGHT, y + COLLECTOR_Y[1])

# ---------------------------------------------------------------------------
# units 0 to 8 and their tracks
# ---------------------------------------------------------------------------
# Unit k sits in inner row k // 3 (from the top) and inner column k % 3.
for unit in range(9):
    inner_row, inner_column = divmod(unit, 3)
    x, y = centre(1 + inner_column, 3 - inner_row)
    base_x, collector_x = TRACKS[inner_row]

    for name, strip, track_x, outward in (("b", BASE_Y, base_x, -1), ("c", COLLECTOR_Y, collector_x, 1)):
        box(METAL1, x - STRIP_END, y + strip[0], x + STRIP_END, y + strip[1])
        strip_centre = y + (strip[0] + strip[1]) // 2
        via_x = x + track_x
        square(VIA1, via_x, strip_centre, VIA_SIZE)
        square(VIA2, via_x, strip_centre, VIA_SIZE)
        inner = strip_centre - outward * (VIA_SIZE // 2 + 5)
        outer = inner + outward * PAD_HEIGHT
        box(METAL2, via_x - PAD_WIDTH // 2, min(inner, outer), via_x + PAD_WIDTH // 2, max(inner, outer))
        box(METAL3, via_x - TRACK_WIDTH // 2, 0, via_x + TRACK_WIDTH // 2, height)
        label(M3_LABEL, f"{name}{unit}", via_x, height - 200)

layout.write(output)
