# =============================================================================
# vref_pair.py  Cross-quad hv PMOS input pair with dummies
# =============================================================================
import pya

# -----------------------------------------------------------------------------
# Devices and placement
# -----------------------------------------------------------------------------
DEVICE = {"w": "20u", "l": "2u", "ng": "1"}

# Slots of each row, left to right. The halves have their own source and
# bulk nets, so every device sits in a well island of its own. The eight
# islands are identical, which gives every active device the same well
# edges, and every device has its source on the left.
ROWS = [
    ["dummy", "a", "b", "dummy"],
    ["dummy", "b", "a", "dummy"],
]
HALVES = {
    "a": {"gate": "inn", "source": "sn", "drain": "dn"},
    "b": {"gate": "inp", "source": "sp", "drain": "dp"},
    "dummy": {"gate": "vdda", "source": "vdda", "drain": "vdda"},
}

# PCell geometry, relative to its origin
ACTIV_W     = 2.68
ACTIV_H     = 20.0
GATE_X      = (0.34, 2.34)
POLY_END    = 20.18
SOURCE_X    = (0.07, 0.23)
DRAIN_X     = (2.45, 2.61)

# Well island around one device, its n-well tie along the source side so
# that no part of the channel is more than 20 um from it (LU.a)
WELL_MARGIN = 0.62
TAP_X       = (-1.5, -0.5)
ISLAND_X    = (TAP_X[0] - WELL_MARGIN, ACTIV_W + WELL_MARGIN)
ISLAND_Y    = (-WELL_MARGIN, 21.1)
# The DRC deck grows nBuLay under wells this wide and wants 3.2 um of PWell
# between those of different nets (NBL.c), more than NW.b1's 1.8 um.
WELL_SPACE  = 3.3

PITCH_X = ISLAND_X[1] - ISLAND_X[0] + WELL_SPACE + 0.08
PITCH_Y = ISLAND_Y[1] - ISLAND_Y[0] + WELL_SPACE + 0.08

# Gate contact above the channel
GATE_POLY_TOP = 20.58
GATE_CONT_Y   = (20.35, 20.51)
GATE_PAD_Y    = (20.30, 20.56)
CONT          = 0.16
CONT_PITCH    = 0.34

# Wiring
VIA         = 0.19
VIA_PITCH   = 0.41
LINE_W      = 0.80
PAD_H       = 0.39
COLUMN_W    = 0.80
COLUMN_GAP  = 0.60

# Metal2 lines of a row, height above the device origin. Every line
# crosses all four devices, so both halves carry the same metal.
BODY_LINES = {"sn": 2.5, "dn": 6.5, "vdda": 10.0, "sp": 13.5, "dp": 17.5}
GATE_LINES = {"inn": 21.7, "inp": 22.8}

COLUMN_NETS = ["dp", "sp", "vdda", "dn", "sn", "inp", "inn"]


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vref_pair")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


GATPOLY, CONTACT, METAL1, METAL2, METAL3 = layer(5), layer(6), layer(8), layer(10), layer(30)
VIA1, VIA2 = layer(19), layer(29)
NWELL, THICK_OXIDE = layer(31), layer(44)
METAL3_LABEL = layer(30, 25)


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(target, x, y):
    box(target, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via_array(target, x, y):
    for dx in (-VIA_PITCH / 2, VIA_PITCH / 2):
        for dy in (-VIA_PITCH / 2, VIA_PITCH / 2):
            via(target, x + dx, y + dy)


device = layout.create_cell("pmosHV", "SG13_dev", DEVICE)
well_tie = layout.create_cell("ntap1", "SG13_dev", {"w": f"{TAP_X[1] - TAP_X[0]:.2f}u", "l": f"{ACTIV_H}u"})

column_x = {net: ISLAND_X[0] - COLUMN_GAP - COLUMN_W / 2 - i * (COLUMN_W + COLUMN_GAP)
            for i, net in enumerate(COLUMN_NETS)}
line_left = min(column_x.values()) - COLUMN_W / 2
line_right = (len(ROWS[0]) - 1) * PITCH_X + ISLAND_X[1]
line_y = {net: [] for net in COLUMN_NETS}

for r, row in enumerate(ROWS):
    y0 = r * PITCH_Y
    for c, role in enumerate(row):
        x0 = c * PITCH_X
        nets = HALVES[role]

        # device, well island and tie
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(x0, y0)))
        top.insert(pya.DCellInstArray(well_tie.cell_index(), pya.DTrans(x0 + TAP_X[0], y0)))
        for target in (NWELL, THICK_OXIDE):
            box(target, x0 + ISLAND_X[0], y0 + ISLAND_Y[0], x0 + ISLAND_X[1], y0 + ISLAND_Y[1])

        # bulk on the source through the tie
        box(METAL1, x0 + TAP_X[1] - 0.3, y0 - 0.35, x0 + SOURCE_X[1], y0 + 0.4)

        # gate contact row
        box(GATPOLY, x0 + GATE_X[0], y0 + POLY_END - 0.01, x0 + GATE_X[1], y0 + GATE_POLY_TOP)
        cx = x0 + GATE_X[0] + 0.07
        while cx + CONT <= x0 + GATE_X[1] - 0.07 + 1e-6:
            box(CONTACT, cx, y0 + GATE_CONT_Y[0], cx + CONT, y0 + GATE_CONT_Y[1])
            cx += CONT_PITCH
        box(METAL1, x0 + GATE_X[0], y0 + GATE_PAD_Y[0], x0 + GATE_X[1], y0 + GATE_PAD_Y[1])

        # source and drain to their lines
        for strip, net in ((SOURCE_X, nets["source"]), (DRAIN_X, nets["drain"])):
            x = x0 + (strip[0] + strip[1]) / 2
            y = y0 + BODY_LINES[net]
            box(METAL1, x - 0.15, y - PAD_H / 2, x + 0.15, y + PAD_H / 2)
            via(VIA1, x, y)

        # gate: riser to its line, or on the source for a dummy
        gate_x = x0 + (GATE_X[0] + GATE_X[1]) / 2
        if role == "dummy":
            box(METAL1, x0 + SOURCE_X[0], y0 + ACTIV_H - 0.2, x0 + GATE_X[0] + 0.16, y0 + GATE_PAD_Y[1])
        else:
            y = y0 + GATE_LINES[nets["gate"]]
            box(METAL1, gate_x - 0.15, y0 + GATE_PAD_Y[0], gate_x + 0.15, y + PAD_H / 2)
            via(VIA1, gate_x, y)

    # lines of this row
    for net, height in list(BODY_LINES.items()) + list(GATE_LINES.items()):
        y = y0 + height
        box(METAL2, line_left, y - LINE_W / 2, line_right, y + LINE_W / 2)
        via_array(VIA2, column_x[net], y)
        line_y[net].append(y)

# pin columns joining the two rows
for net, x in column_x.items():
    y_low, y_high = min(line_y[net]) - LINE_W / 2, max(line_y[net]) + LINE_W / 2
    box(METAL3, x - COLUMN_W / 2, y_low, x + COLUMN_W / 2, y_high)
    top.shapes(METAL3_LABEL).insert(pya.DText(net, x, (y_low + y_high) / 2))

layout.write(output)
print("cell:", top.dbbox())
