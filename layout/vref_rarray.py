# =============================================================================
# vref_rarray.py  Common-centroid rppd unit array of the core
# =============================================================================
import pya

# -----------------------------------------------------------------------------
# Units and placement
# -----------------------------------------------------------------------------
UNIT_W = "1u"
UNIT_L = "17.4u"

PITCH_X    = 2.0        # column pitch, equal 1 um gaps on every unit
ACTIVE     = 49         # units per row between the two end dummies
ROWS       = 3
HEAD_BELOW = -0.43      # unit head bars, from the PCell, body starts at y = 0
HEAD_ABOVE = 17.83
BODY_TOP   = 17.4

# Level trim: the R2 unit at the centre of the middle row is shorter, as in
# spice/gen_rarray.py. Its upper head sits lower and its stub runs down to it.
TRIM_L      = "15.26u"
TRIM_ROW    = 1
TRIM_COLUMN = ACTIVE // 2

# Strings: name, start net, end net, units in rows 0, 1, 2
STRINGS = {
    "r1a": ("va",  "vssa", (18, 18, 18)),
    "r1b": ("vb",  "vssa", (18, 18, 18)),
    "r0":  ("vb",  "vq2",  (2, 4, 2)),
    "r2":  ("vbg", "vssa", (11, 9, 11)),
}

# R0 columns of each half row, counted from the centre column outwards.
# They are spread so that the second moment of R0 about the centre is close
# to that of the 54-unit strings.
R0_OFFSETS = {0: (14,), 1: (6, 19)}

# Wiring
# Every head has one stub and one Via1 to its track, so that wiring scales
# with the unit count. Tracks, Via2 and spines do not. R0 links span up to
# 28 columns, so they and every string end run on wide tracks and land on
# via arrays, which keeps the extracted ratios within 0.05 % of nominal.
NARROW_W    = 0.32      # links of the long strings, a few columns each
WIDE_W      = 1.60      # R0 links and every string end
TRACK_SPACE = 0.32
TRACK_GAP   = 1.0       # end-to-end gap of two segments on one track
STUB_W      = 0.32
STUB_BELOW  = 0.80      # stub centre in a column, heads of the row below
STUB_ABOVE  = 0.20      # stub centre in a column, heads of the row above
VIA         = 0.19
VIA_PITCH   = 0.41
CHANNEL_END = 0.60      # head bar to the first or last track

# Substrate ring and pins
RING_W      = 1.0
RING_GAP    = 2.2       # outer dummy poly to ring diffusion
TAP_GAP     = 0.5       # corner gaps of the ring, pSD kept apart
SPINE_W     = 2.00
SPINE_PITCH = 2.60
SPINE_NETS  = ["vbg", "vq2", "vb", "va"]


# -----------------------------------------------------------------------------
# Half-row patterns
# -----------------------------------------------------------------------------
def row_pattern(row):
    """Unit names of one row, mirror-symmetric about its centre column."""
    half = ACTIVE // 2
    counts = {name: STRINGS[name][2][row] for name in STRINGS}
    centre = "r2"
    half_counts = {name: (counts[name] - (1 if name == centre else 0)) // 2
                   for name in counts}

    slots = [None] * half
    offsets = R0_OFFSETS[0 if row != 1 else 1]
    for offset in offsets:
        slots[half - offset] = "r0"
    placed = {name: 0 for name in half_counts}
    placed["r0"] = len(offsets)

    # even spread of the rest, largest deficit first
    others = [name for name in ("r1a", "r1b", "r2")]
    free = [i for i in range(half) if slots[i] is None]
    total = sum(half_counts[name] for name in others)
    for k, i in enumerate(free):
        best = max(others, key=lambda name: half_counts[name] * (k + 1) / total - placed[name])
        slots[i] = best
        placed[best] += 1

    return slots + [centre] + slots[::-1]


# -----------------------------------------------------------------------------
# Series chains
# -----------------------------------------------------------------------------
def build_chain(name, columns):
    """Orders one string's units so that every series link stays in one channel.

    columns[r] lists the string's active columns in row r.  Returns the chain
    as (row, column, entry channel, exit channel) in series order.
    """
    n0, n1, n2 = (len(columns[r]) for r in range(ROWS))
    chain = []

    def run(row, cols, entry):
        channel = entry
        for c in cols:
            other = row + 1 if channel == row else row
            chain.append((row, c, channel, other))
            channel = other
        return channel

    if n1 % 2:
        # odd middle row: rows in turn, bottom to top
        entry = 0 if n0 % 2 else 1
        exit0 = run(0, sorted(columns[0]), entry)
        assert exit0 == 1
        exit1 = run(1, sorted(columns[1], reverse=True), 1)
        assert exit1 == 2
        run(2, sorted(columns[2]), 2)
    else:
        # even middle row: split it into two odd parts around row 2
        assert n0 % 2 == 0 and n2 % 2 == 0 and n1 >= 2
        middle = sorted(columns[1])
        part_a = n1 // 2 if (n1 // 2) % 2 else n1 // 2 - 1
        right, left = middle[n1 - part_a:], middle[:n1 - part_a]
        run(0, sorted(columns[0]), 1)
        run(1, sorted(right, reverse=True), 1)
        run(2, sorted(columns[2], reverse=True), 2)
        run(1, sorted(left), 2)
    return chain


# -----------------------------------------------------------------------------
# Layout
# -----------------------------------------------------------------------------
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("vref_rarray")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


METAL1, METAL2, METAL3 = layer(8), layer(10), layer(30)
VIA1, VIA2 = layer(19), layer(29)
METAL1_LABEL, METAL3_LABEL = layer(8, 25), layer(30, 25)


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(target, x, y):
    box(target, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


unit = layout.create_cell("rppd", "SG13_dev", {"w": UNIT_W, "l": UNIT_L, "b": "0"})
trimmed = layout.create_cell("rppd", "SG13_dev", {"w": UNIT_W, "l": TRIM_L, "b": "0"})


def head_above(row, c):
    """Upper head bar of the unit in row, column c."""
    if (row, c) == (TRIM_ROW, TRIM_COLUMN):
        return HEAD_ABOVE - BODY_TOP + float(TRIM_L.rstrip("u"))
    return HEAD_ABOVE
tap_cache = {}


def tap(x, y, width, length):
    key = (width, length)
    if key not in tap_cache:
        tap_cache[key] = layout.create_cell("ptap1", "SG13_dev",
                                            {"w": f"{width}u", "l": f"{length}u"})
    top.insert(pya.DCellInstArray(tap_cache[key].cell_index(), pya.DTrans(x, y)))


# rows of units
patterns = [row_pattern(r) for r in range(ROWS)]
for name in STRINGS:
    for r in range(ROWS):
        assert patterns[r].count(name) == STRINGS[name][2][r], (name, r)
assert patterns[TRIM_ROW][TRIM_COLUMN] == "r2"

columns = {name: [[c for c, p in enumerate(patterns[r]) if p == name] for r in range(ROWS)]
           for name in STRINGS}
chains = {name: build_chain(name, columns[name]) for name in STRINGS}

# channel k lies below row k; its tracks are assigned once the segments are known
segments = {k: [] for k in range(ROWS + 1)}


def column_x(c):
    """Left edge of active column c; column 0 of the array is the end dummy."""
    return (c + 1) * PITCH_X


def head_x(row, c, channel):
    return column_x(c) + (STUB_ABOVE if channel == row else STUB_BELOW)


x_left_edge = column_x(-1)
x_right_edge = column_x(ACTIVE) + 1.0
ring_left = -RING_GAP - RING_W
ring_right = x_right_edge + RING_GAP
spine_x = {net: ring_left - 1.4 - i * SPINE_PITCH for i, net in enumerate(SPINE_NETS)}

for name, chain in chains.items():
    start_net, end_net = STRINGS[name][0], STRINGS[name][1]
    link_width = WIDE_W if name == "r0" else NARROW_W
    for i, (row, c, entry, exit_) in enumerate(chain):
        if i == 0:
            x = head_x(row, c, entry)
            segments[entry].append({"net": start_net, "heads": [(row, c, x)], "to": "spine",
                                    "width": WIDE_W})
        if i + 1 < len(chain):
            row2, c2, entry2, _ = chain[i + 1]
            assert entry2 == exit_, (name, i)
            segments[exit_].append({"net": f"{name}_{i + 1}",
                                    "heads": [(row, c, head_x(row, c, exit_)),
                                              (row2, c2, head_x(row2, c2, entry2))],
                                    "to": None, "width": link_width})
        else:
            x = head_x(row, c, exit_)
            side = "left" if x < (x_left_edge + x_right_edge) / 2 else "right"
            target = "spine" if end_net != "vssa" else "ring_" + side
            segments[exit_].append({"net": end_net, "heads": [(row, c, x)], "to": target,
                                    "width": WIDE_W})


def extent(segment):
    xs = [h[2] for h in segment["heads"]]
    lo, hi = min(xs) - 0.3, max(xs) + 0.3
    if segment["to"] == "spine":
        lo = spine_x[segment["net"]] - SPINE_W / 2 - 0.1
    elif segment["to"] == "ring_left":
        lo = ring_left + 0.1
    elif segment["to"] == "ring_right":
        hi = ring_right + RING_W - 0.1
    return lo, hi


# left-edge track assignment in each channel, narrow tracks below wide ones
tracks = {}
for k, items in segments.items():
    tracks[k] = []
    for width in (NARROW_W, WIDE_W):
        ends = []
        first = len(tracks[k])
        for segment in sorted((s for s in items if s["width"] == width), key=lambda s: extent(s)[0]):
            lo, hi = extent(segment)
            for t, last in enumerate(ends):
                if last + TRACK_GAP <= lo:
                    segment["track"] = first + t
                    ends[t] = hi
                    break
            else:
                segment["track"] = first + len(ends)
                ends.append(hi)
        tracks[k] += [width] * len(ends)

# row and channel heights
channel_height = {k: 2 * CHANNEL_END + sum(tracks[k]) + TRACK_SPACE * max(len(tracks[k]) - 1, 0)
                  for k in tracks}
row_y = []
y = channel_height[0] - HEAD_BELOW
for r in range(ROWS):
    row_y.append(y)
    y += HEAD_ABOVE + channel_height[r + 1] - HEAD_BELOW
channel_bottom = {0: 0.0}
for k in range(1, ROWS + 1):
    channel_bottom[k] = row_y[k - 1] + HEAD_ABOVE
y_top = channel_bottom[ROWS] + channel_height[ROWS]


def track_y(k, t):
    widths = tracks[k]
    return channel_bottom[k] + CHANNEL_END + sum(widths[:t]) + TRACK_SPACE * t + widths[t] / 2


def via_array(target, x, y):
    for dx in (-VIA_PITCH / 2, VIA_PITCH / 2):
        for dy in (-VIA_PITCH / 2, VIA_PITCH / 2):
            via(target, x + dx, y + dy)


# units and end dummies
for r in range(ROWS):
    for c in range(-1, ACTIVE + 1):
        cell = trimmed if (r, c) == (TRIM_ROW, TRIM_COLUMN) else unit
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(column_x(c), row_y[r])))

# substrate ring on vssa, Metal1 over the taps
ring_bottom = -RING_GAP - RING_W
ring_top = y_top + RING_GAP
height = ring_top + RING_W - ring_bottom
tap(ring_left, ring_bottom, RING_W, round(height, 2))
tap(ring_right, ring_bottom, RING_W, round(height, 2))
inner = ring_right - (ring_left + RING_W) - 2 * TAP_GAP
tap(ring_left + RING_W + TAP_GAP, ring_bottom, round(inner, 2), RING_W)
tap(ring_left + RING_W + TAP_GAP, ring_top, round(inner, 2), RING_W)
for x1, y1, x2, y2 in [
    (ring_left + 0.08, ring_bottom + 0.08, ring_right + RING_W - 0.08, ring_bottom + RING_W - 0.08),
    (ring_left + 0.08, ring_top + 0.08, ring_right + RING_W - 0.08, ring_top + RING_W - 0.08),
]:
    box(METAL1, x1, y1, x2, y2)

# end dummies to the ring at both heads
for r in range(ROWS):
    for head_bottom, head_top in [(HEAD_BELOW, HEAD_BELOW + 0.3), (HEAD_ABOVE - 0.3, HEAD_ABOVE)]:
        y1, y2 = row_y[r] + head_bottom, row_y[r] + head_top
        box(METAL1, ring_left + 0.5, y1, column_x(-1) + 0.5, y2)
        box(METAL1, column_x(ACTIVE) + 0.5, y1, ring_right + 0.5, y2)

# pin spines
for net, x in spine_x.items():
    box(METAL3, x - SPINE_W / 2, 0.0, x + SPINE_W / 2, y_top)
    top.shapes(METAL3_LABEL).insert(pya.DText(net, x, y_top / 2))
top.shapes(METAL1_LABEL).insert(pya.DText("vssa", ring_left + RING_W / 2, y_top / 2))

# tracks, stubs and vias
for k, items in segments.items():
    for segment in items:
        ty = track_y(k, segment["track"])
        half = segment["width"] / 2
        lo, hi = extent(segment)
        box(METAL2, lo, ty - half, hi, ty + half)
        for row, c, x in segment["heads"]:
            if k == row:
                y_head = row_y[row] + HEAD_BELOW + 0.3
                box(METAL1, x - STUB_W / 2, ty - VIA / 2 - 0.05, x + STUB_W / 2, y_head)
            else:
                y_head = row_y[row] + head_above(row, c) - 0.3
                box(METAL1, x - STUB_W / 2, y_head, x + STUB_W / 2, ty + VIA / 2 + 0.05)
            via(VIA1, x, ty)
        if segment["to"] == "spine":
            via_array(VIA2, spine_x[segment["net"]], ty)
        elif segment["to"] == "ring_left":
            via_array(VIA1, ring_left + RING_W / 2, ty)
        elif segment["to"] == "ring_right":
            via_array(VIA1, ring_right + RING_W / 2, ty)

layout.write(output)
print("tracks per channel:", {k: len(v) for k, v in tracks.items()})
print("rows:", ["".join({"r1a": "a", "r1b": "b", "r0": "0", "r2": "2"}[p] for p in pattern)
                for pattern in patterns])
