# ============================================================================
# vref_route.py  Riso, 1 mm shielded route and 60 um pad
# ============================================================================
import pya

CELL = "vref_route"
LIBRARY = "SG13_dev"

# ---- layers (GDS number, datatype) ----
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2_TEXT = (134, 25)

# ---- geometry, um ----
RISO_W = "2u"
RISO_L = "15u"
ROUTE_START = 18.0        # Via1 at the Riso end
ROUTE_LENGTH = 1002.0     # Metal2 from that via to the stack at the pad
ROUTE_WIDTH = 2.0
SHIELD_WIDTH = 6.0
SHIELD_START = 20.5
PAD_DIAMETER = 60.0
PAD_STACK_GAP = 8.0       # stack centre to pad edge
PLANE_MARGIN = 8.0        # Metal1 plane beyond the pad, above Pad.fR (7)
TIE_PITCH = 100.0
TIE_CLEAR_PAD = 15.0      # Activ to Passiv opening, above Pad.d1R (11.2)


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(um(x1), um(y1), um(x2), um(y2))


def place(top, cell, x, y, rotation=0):
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotation, False, um(x), um(y))))


def region_of(layout, top, layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(CELL)
metal1 = layout.layer(*METAL1)
metal2 = layout.layer(*METAL2)
topmetal1 = layout.layer(*TOPMETAL1)

# ---------------------------------------------------------------------------
# Riso
# ---------------------------------------------------------------------------
# The PCell's body runs along y; R270 turns it along the route, with the
# terminal at x < 0 on port a and the one past x = 15 um on the route.
riso = layout.create_cell("rppd", LIBRARY, {"w": RISO_W, "l": RISO_L, "b": "0"})
place(top, riso, 0.0, 1.0, 3)
terminals = sorted(
    (pya.Region(top.begin_shapes_rec(metal1)).merged().each()),
    key=lambda polygon: polygon.bbox().left,
)
left_terminal, right_terminal = terminals[0].bbox(), terminals[-1].bbox()

# ---- port a ----
top.shapes(metal1).insert(pya.Box(um(-4.0), um(-0.5), left_terminal.right, um(0.5)))
top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text("a", pya.Trans(um(-3.5), 0)))

# ---- Riso to route ----
top.shapes(metal1).insert(pya.Box(right_terminal.left, um(-0.98), um(ROUTE_START + 0.6), um(0.98)))
via1 = layout.create_cell("via_stack", LIBRARY, {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 3, "vn_rows": 3})
place(top, via1, ROUTE_START, 0.0)

# ---------------------------------------------------------------------------
# route
# ---------------------------------------------------------------------------
route_end = ROUTE_START + ROUTE_LENGTH
top.shapes(metal2).insert(box(ROUTE_START - 0.6, -ROUTE_WIDTH / 2, route_end + 0.9, ROUTE_WIDTH / 2))
stack = layout.create_cell(
    "via_stack", LIBRARY,
    {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 4, "vn_rows": 4, "vt1_columns": 2, "vt1_rows": 2},
)
place(top, stack, route_end, 0.0)

# ---------------------------------------------------------------------------
# pad
# ---------------------------------------------------------------------------
# Octagonal 60 um pad on TopMetal2 with the TopMetal1 anchoring ring and
# TopVia2 of the kit's cell, over a Metal1 plane on vss: the "60 um Metal1"
# pad of "Simulating Bondpads Using the Sonnet EM Simulator", section 5.
pad_x = route_end + PAD_STACK_GAP + PAD_DIAMETER / 2
pad = layout.create_cell(
    "bondpad", LIBRARY,
    {"shape": "octagon", "diameter": f"{PAD_DIAMETER:g}u", "topMetal": "TM2", "bottomMetal": "TM1",
     "stack": "t", "fill": "nil", "padType": "bondpad"},
)
place(top, pad, pad_x, 0.0)
top.shapes(topmetal1).insert(box(route_end, -2.0, pad_x - PAD_DIAMETER / 2 + 2.0, 2.0))
top.shapes(layout.layer(*TOPMETAL2_TEXT)).insert(pya.Text("b", pya.Trans(um(pad_x), 0)))

# ---------------------------------------------------------------------------
# vss shield and substrate ties
# ---------------------------------------------------------------------------
plane_half = PAD_DIAMETER / 2 + PLANE_MARGIN
plane = pya.Region(box(pad_x - plane_half, -plane_half, pad_x + plane_half, plane_half))
shield = pya.Region(box(SHIELD_START, -SHIELD_WIDTH / 2, pad_x, SHIELD_WIDTH / 2))
top.shapes(metal1).insert((plane + shield).merged())
top.shapes(layout.layer(*METAL1_TEXT)).insert(pya.Text("vss", pya.Trans(um(SHIELD_START + 1.0), 0)))

# A row of ptap1 under the shield every TIE_PITCH ties it and the rppd bulk
# to the substrate; none comes nearer the pad opening than Pad.d1R allows.
tie = layout.create_cell("ptap1", LIBRARY, {"w": "4u", "l": "1u"})
last_tie = pad_x - PAD_DIAMETER / 2 - TIE_CLEAR_PAD - 4.0
x = SHIELD_START + 1.5
while x <= last_tie:
    place(top, tie, x, -0.5)
    x += TIE_PITCH

layout.write(output)
