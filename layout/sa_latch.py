"""StrongARM latch sa_latch, drawn from the kit's PCells and wired by hand."""

import sys

import klayout.db as db

import kit

# layers
ACTIV = kit.LAYERS["activ"]
POLY = kit.LAYERS["poly"]
CONT = kit.LAYERS["cont"]
PSD = kit.LAYERS["psd"]
NWELL = kit.LAYERS["nwell"]
METAL1 = kit.LAYERS["m1"]
METAL1_TEXT = kit.LAYERS["m1text"]
VIA1 = kit.LAYERS["via1"]
METAL2 = kit.LAYERS["m2"]
VIA2 = kit.LAYERS["via2"]
METAL3 = kit.LAYERS["m3"]
METAL3_PIN = kit.LAYERS["m3pin"]
METAL3_TEXT = kit.LAYERS["m3text"]

# grid (um)
PITCH = 0.51  # source to drain of a one-finger PCell
TRACK_PITCH = 0.42
COL0 = 1.65  # first terminal column, clear of the 1 um ntap ring

# Fingers as (name, width, left terminal, right terminal, gate, mirrored), or
# a gap in columns. A finger takes three columns: left, right and gate contact,
# or gate first when mirrored, so each pair is drawn ABBA and symmetric about
# its centre. The PMOS groups sit over the NMOS groups that share their nets,
# and in the cross-coupled pairs no OUTM column is next to an OUTP column.
NMOS_ROW = [
    ("mg4", 0.6, "vss", "gs", "en", False),
    ("mg3", 0.6, "gs", "clkn", "clk", False),
    ("mg6", 0.5, "vss", "clkg", "clkn", False),
    ("mt", 1.0, "vss", "tail", "clkg", False),
    1,
    ("mi1a", 0.3, "x1", "tail", "d", False),
    ("mi2a", 0.3, "x2", "tail", "db", False),
    ("mi2b", 0.3, "tail", "x2", "db", True),
    ("mi1b", 0.3, "tail", "x1", "d", True),
    1,
    ("mn1a", 0.3, "outm", "x1", "outp", False),
    ("mn2a", 0.3, "outp", "x2", "outm", False),
    ("mn2b", 0.3, "x2", "outp", "outm", True),
    ("mn1b", 0.3, "x1", "outm", "outp", True),
    1,
    ("ms4", 0.6, "vss", "s1", "qb", False),
    ("ms3", 0.6, "s1", "q", "outm", False),
    ("ms8", 0.6, "vss", "s2", "q", False),
    ("ms7", 0.6, "s2", "qb", "outp", False),
]

PMOS_ROW = [
    ("mg2", 0.3, "vdd", "clkn", "en", False),
    ("mg1", 0.3, "clkn", "vdd", "clk", False),
    ("mg5", 1.0, "vdd", "clkg", "clkn", False),
    4,
    ("mr3", 0.3, "x1", "vdd", "clkg", False),
    ("mr4", 0.3, "x2", "vdd", "clkg", False),
    ("mr2", 0.3, "vdd", "outp", "clkg", True),
    ("mr1", 0.3, "vdd", "outm", "clkg", True),
    1,
    ("mp1a", 0.3, "outm", "vdd", "outp", False),
    ("mp2a", 0.3, "outp", "vdd", "outm", False),
    ("mp2b", 0.3, "vdd", "outp", "outm", True),
    ("mp1b", 0.3, "vdd", "outm", "outp", True),
    1,
    ("ms2", 0.3, "vdd", "q", "qb", False),
    ("ms1", 0.3, "vdd", "q", "outm", False),
    ("ms6", 0.3, "vdd", "qb", "q", False),
    ("ms5", 0.3, "vdd", "qb", "outp", False),
]

# Metal3 tracks from the NMOS side up, shared where the nets do not overlap.
# Where an NMOS and a PMOS stub of two nets share a column, the PMOS net's
# track is at least two above, so the stubs stay apart.
TRACKS = {
    "gs": 0, "tail": 0, "s1": 0, "s2": 0,
    "en": 1, "clk": 1, "d": 1,
    "db": 2, "q": 2,
    "clkn": 3, "x1": 3, "qb": 3,
    "x2": 4,
    "clkg": 5, "outm": 5,
    "outp": 6,
}
PORTS = ["clk", "en", "d", "db", "q"]

# rows, bottom to top; gate contacts face the outer ring strips, the channel
# runs over the inner ones
PTAP_W = 0.78
NTAP_W = 1.0
NMOS_W = max(f[1] for f in NMOS_ROW if not isinstance(f, int))
PMOS_W = max(f[1] for f in PMOS_ROW if not isinstance(f, int))
Y_PTAP = 0.0
NMOS_TOP = Y_PTAP + PTAP_W + 0.45 + 0.41 + NMOS_W
Y_PTAP_TOP = NMOS_TOP + 0.35
Y_NTAP = Y_PTAP_TOP + PTAP_W + 0.75  # buried layer 0.5 um clear of the substrate ties
Y_PMOS = Y_NTAP + NTAP_W + 0.5
Y_NTAP_TOP = Y_PMOS + PMOS_W + 0.41 + 0.45
Y_TRACK0 = NMOS_TOP + 0.35

layout = kit.new_layout()


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def column(index):
    return COL0 + index * PITCH


def via(cell, layer, x, y):
    box(cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(cell, pcell, x, y, **params):
    variant = layout.create_cell(pcell, "SG13_dev", {k: str(v) for k, v in params.items()})
    cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))


def draw_row(cell, row, kind):
    """Place one row of fingers and return its terminals that go to the channel."""
    stubs = []
    col = 0
    for finger in row:
        if isinstance(finger, int):
            col += finger
            continue
        name, width, left, right, gate, mirrored = finger
        gate_col = col if mirrored else col + 2
        left_col = col + 1 if mirrored else col
        x_left = column(left_col)
        x_gate = column(gate_col)
        if kind == "nmos":
            y0 = NMOS_TOP - width
            y_jog = (y0 - 0.40, y0 - 0.10)
        else:
            y0 = Y_PMOS
            y_jog = (y0 + width + 0.10, y0 + width + 0.40)
        y_gate = (y_jog[0] + y_jog[1]) / 2
        place(cell, kind, x_left - 0.15, y0, model=f"sg13_lv_{kind}",
              w=f"{width:.2f}u", l="0.13u", ng=1)

        # gate contact beside the finger
        x_poly = x_left + 0.19
        if mirrored:
            box(cell, POLY, x_gate - 0.15, y_jog[0], x_poly + 0.13, y_jog[1])
        else:
            box(cell, POLY, x_poly, y_jog[0], x_gate + 0.15, y_jog[1])
        box(cell, CONT, x_gate - 0.08, y_gate - 0.08, x_gate + 0.08, y_gate + 0.08)
        box(cell, METAL1, x_gate - 0.15, y_gate - 0.16, x_gate + 0.15, y_gate + 0.16)
        via(cell, VIA1, x_gate, y_gate)
        stubs.append((gate, x_gate, y_gate, kind))

        # source and drain pads, Metal1 widened for the via and the M1 area rule
        for net, x in ((left, x_left), (right, x_left + PITCH)):
            if kind == "nmos":
                pad = (y0 - 0.15, y0 + width)
                rail = (Y_PTAP + 0.3, y0 + width)
            else:
                pad = (y0, y0 + width + 0.15)
                rail = (y0, Y_NTAP_TOP + 0.5)
            if net in ("vss", "vdd"):
                box(cell, METAL1, x - 0.105, rail[0], x + 0.105, rail[1])
                continue
            box(cell, METAL1, x - 0.105, pad[0], x + 0.105, pad[1])
            y_via = y0 + width / 2
            via(cell, VIA1, x, y_via)
            stubs.append((net, x, y_via, kind))
        col += 3
    return stubs, col


def draw_ring(cell, pcell, x1, y1, x2, y2, strip, implant):
    """Guard ring of four tap strips, closed by plain diffusion at the corners and Metal1 all round."""
    gap = 0.2  # keeps the contacts of two strips 0.18 um apart
    place(cell, pcell, x1, y1, w=f"{x2 - x1:.3f}u", l=f"{strip:.3f}u")
    place(cell, pcell, x1, y2 - strip, w=f"{x2 - x1:.3f}u", l=f"{strip:.3f}u")
    side = y2 - y1 - 2 * strip - 2 * gap
    for x in (x1, x2 - strip):
        place(cell, pcell, x, y1 + strip + gap, w=f"{strip:.3f}u", l=f"{side:.3f}u")
        for y in (y1 + strip, y2 - strip - gap):
            box(cell, ACTIV, x, y, x + strip, y + gap)
            if implant:
                box(cell, implant, x - 0.03, y - 0.03, x + strip + 0.03, y + gap + 0.03)
    inset = 0.03
    box(cell, METAL1, x1 + inset, y1 + inset, x2 - inset, y1 + strip - inset)
    box(cell, METAL1, x1 + inset, y2 - strip + inset, x2 - inset, y2 - inset)
    for x in (x1, x2 - strip):
        box(cell, METAL1, x + inset, y1 + inset, x + strip - inset, y2 - inset)


top = layout.create_cell("sa_latch")

# devices
nmos_stubs, nmos_cols = draw_row(top, NMOS_ROW, "nmos")
pmos_stubs, pmos_cols = draw_row(top, PMOS_ROW, "pmos")
width = column(max(nmos_cols, pmos_cols) - 1) + COL0

# guard rings, substrate around the NMOS row and the n-well around the PMOS row
draw_ring(top, "ptap1", 0.0, Y_PTAP, width, Y_PTAP_TOP + PTAP_W, PTAP_W, PSD)
draw_ring(top, "ntap1", 0.0, Y_NTAP, width, Y_NTAP_TOP + NTAP_W, NTAP_W, None)
box(top, NWELL, -0.24, Y_NTAP - 0.24, width + 0.24, Y_NTAP_TOP + NTAP_W + 0.24)
box(top, PSD, 1.2, Y_PMOS - 0.3, width - 1.2, Y_PMOS + PMOS_W + 0.55)

# stubs on Metal2, tracks on Metal3
spans = {}
stub_runs = {}
for net, x, y, kind in nmos_stubs + pmos_stubs:
    y_track = Y_TRACK0 + TRACKS[net] * TRACK_PITCH
    run = (min(y, y_track) - 0.145, max(y, y_track) + 0.145)
    for other, other_run in stub_runs.get(round(x, 3), []):
        if other != net and run[0] < other_run[1] + 0.21 and other_run[0] < run[1] + 0.21:
            sys.exit(f"sa_latch: Metal2 stubs of {net} and {other} collide at x = {x:.3f}")
    stub_runs.setdefault(round(x, 3), []).append((net, run))
    box(top, METAL2, x - 0.1, run[0], x + 0.1, run[1])
    via(top, VIA2, x, y_track)
    low, high = spans.get(net, (x, x))
    spans[net] = (min(low, x), max(high, x))
for net, (low, high) in spans.items():
    if high - low < 0.8:  # Metal3 minimum area
        spans[net] = (low - 0.4, high + 0.4)
track_runs = {}
for net, (low, high) in sorted(spans.items()):
    for other, (other_low, other_high) in track_runs.get(TRACKS[net], []):
        if low < other_high + 0.7 and other_low < high + 0.7:
            sys.exit(f"sa_latch: Metal3 tracks of {net} and {other} overlap")
    track_runs.setdefault(TRACKS[net], []).append((net, (low, high)))
for net, (low, high) in spans.items():
    y_track = Y_TRACK0 + TRACKS[net] * TRACK_PITCH
    box(top, METAL3, low - 0.145, y_track - 0.1, high + 0.145, y_track + 0.1)

# port labels
for net in PORTS:
    y_track = Y_TRACK0 + TRACKS[net] * TRACK_PITCH
    x = spans[net][0]
    box(top, METAL3_PIN, x - 0.1, y_track - 0.1, x + 0.1, y_track + 0.1)
    top.shapes(layout.layer(*METAL3_TEXT)).insert(db.DText(net, x, y_track))
top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("vss", width / 2, Y_PTAP + PTAP_W / 2))
top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText("vdd", width / 2, Y_NTAP_TOP + NTAP_W / 2))

layout.write(sys.argv[1])
