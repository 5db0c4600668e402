"""lttc comparator core, placed from the kit's PCells and wired by hand (units um)."""

import sys

import klayout.db as db

import kit

layout = kit.new_layout()
top = layout.create_cell("lttc")
layer = {name: layout.layer(*number) for name, number in kit.LAYERS.items()}
CUT = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4"}


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pin(metal, text, x1, y1, x2, y2):
    rect(metal + "pin", x1, y1, x2, y2)
    top.shapes(layer[metal + "pin"]).insert(db.DText(text, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def centre(box):
    return (box.left + box.right) / 2


class Device:
    """One PCell instance, with its source and drain Metal1, gate poly and Activ in top coordinates."""

    def __init__(self, kind, x, y, flip=False, turn=False, **size):
        params = {key: f"{value}u" for key, value in size.items()}
        if kind in ("nmos", "pmos"):
            params["ng"] = "1"
        cell = layout.create_cell(kind, "SG13_dev", params)
        activ = cell.dbbox_per_layer(layer["activ"])
        if turn:
            trans = db.DCplxTrans(1, 90, False, x + activ.height(), y)
        elif flip:
            trans = db.DCplxTrans(1, 180, True, x + activ.width(), y)
        else:
            trans = db.DCplxTrans(1, 0, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        if kind in ("nmos", "pmos"):
            metal = sorted({(s.dbox.left, s.dbox.bottom, s.dbox.right, s.dbox.top) for s in cell.shapes(layer["m1"]).each()})
            self.s = trans * db.DBox(*metal[0])
            self.d = trans * db.DBox(*metal[-1])
            self.g = trans * next(cell.shapes(layer["poly"]).each()).dbox
            self.activ = trans * activ


def contact(x, y, poly=True):
    """Contact with its Metal1 pad, on a poly pad unless the poly is already there."""
    rect("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    rect("m1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)
    if poly:
        rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via(x, y, lower="m1", upper="m2", across=False):
    """Via with its lower pad long along x (along y when across)."""
    rect(CUT[lower], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    long, short = (0.105, 0.145) if across else (0.145, 0.105)
    rect(lower, x - long, y - short, x + long, y + short)
    rect(upper, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def column(box, y):
    """Extend a source or drain Metal1 column to y."""
    rect("m1", box.left, min(box.bottom, y), box.right, max(box.top, y))


def track(metal, y, x1, x2):
    rect(metal, x1, y - 0.145, x2, y + 0.145)


def riser(metal, x, y1, y2):
    half = 0.08 if metal == "m1" else 0.145
    rect(metal, x - half, y1, x + half, y2)


# floorplan
PITCH = 1.4                  # matched slots
YN, YP = 0.0, 1.7            # NMOS and PMOS Activ bottoms of the matched rows
MID, UPPER, LOWER = 1.1, 1.36, 0.84   # tracks in the gap between the rows
LINES = {"vout": 2.75, "vref": 3.27, "nsense": -0.55, "nref": -1.07}
S1H_TRACK, S1_TRACK = 3.77, 4.3      # Metal2 from S1P to the restoring chain
S1B_TRACK, S1F_TRACK = -1.6, -2.12   # Metal2 from S1N to the restoring chain
XR = 8.68                    # restoring chain
XF, YF = 1.85, -8.4           # footer block
LEFT, RIGHT, BOTTOM, TOP = -1.3, 16.4, -9.61, 5.9   # guard ring

# matched rows: dummy, A, B, B, A, dummy with M1/M3 on top and M2/M4 below
pmos = [Device("pmos", i * PITCH, YP, flip=i >= 3, w=0.5, l=0.5) for i in range(6)]
nmos = [Device("nmos", i * PITCH, YN, flip=i >= 3, w=0.5, l=0.5) for i in range(6)]

# V_REF' gates, one poly bar each side of VX, contacted on the diode columns
for i in range(1, 5):
    rect("poly", pmos[i].g.left, nmos[i].g.top, pmos[i].g.right, pmos[i].g.bottom)
for a, b in ((1, 2), (3, 4)):
    rect("poly", pmos[a].g.left, MID - 0.15, pmos[b].g.right, MID + 0.15)
for i in (1, 4):
    column(pmos[i].d, nmos[i].d.bottom)
    contact(centre(pmos[i].d), MID, poly=False)

# sources of the pairs on Metal2 lines above and below the rows
for net, slots, row in (("vref", (1, 4), pmos), ("vout", (2, 3), pmos), ("nref", (1, 4), nmos), ("nsense", (2, 3), nmos)):
    for i in slots:
        column(row[i].s, LINES[net])
        via(centre(row[i].s), LINES[net], across=True)
    track("m2", LINES[net], centre(row[slots[0]].s) - 0.2, centre(row[slots[1]].s) + 0.2)

# dummies: gate, source and drain on the well or substrate tie
for device, y in ((pmos[0], 2.48), (pmos[5], 2.48), (nmos[0], -0.28), (nmos[5], -0.28)):
    rect("poly", device.g.left, y, device.g.right, device.g.bottom if y < 0 else device.g.top)
    contact(centre(device.g), y)
    rect("poly", device.g.left, y - 0.15, device.g.right, y + 0.15)
    rect("m1", min(device.s.left, device.d.left), y - 0.13, max(device.s.right, device.d.right), y + 0.13)
    column(device.s, y)
    column(device.d, y)
for device in (pmos[0], pmos[5]):
    column(device.s, 4.8)
    column(device.d, 4.8)
rect("m1", LEFT + 0.1, -0.41, nmos[0].s.right, -0.15)
column(nmos[5].d, -0.9)

# VX: the sense drains and one short neck up to S1P and down to S1N
vx_x = (pmos[2].d.left + pmos[3].d.right) / 2
for row in (pmos, nmos):
    rect("m1", row[2].d.left, row[2].d.bottom, row[3].d.right, row[2].d.top)
rect("m1", vx_x - 0.13, -0.38, vx_x + 0.13, 2.58)
s1p = Device("pmos", vx_x - 0.435, 2.76, w=0.15, l=0.13)
s1n = Device("nmos", vx_x - 0.435, -0.85, w=0.15, l=0.13)
contact(vx_x, 2.45)
contact(vx_x, -0.25)
rect("poly", s1p.g.left, 2.45, s1p.g.right, s1p.g.bottom)
rect("poly", s1n.g.left, -0.25, s1n.g.right, s1n.g.top)

# first stage out to the restoring chain: S1H and S1 above, S1 and S1F below
column(s1p.s, S1H_TRACK)
via(centre(s1p.s), S1H_TRACK, across=True)
column(s1p.d, S1_TRACK)
via(centre(s1p.d), S1_TRACK, across=True)
column(s1n.d, S1B_TRACK)
via(centre(s1n.d), S1B_TRACK, across=True)
column(s1n.s, S1F_TRACK)
via(centre(s1n.s), S1F_TRACK, across=True)

# restoring chain, PMOS on VDD and NMOS on VSS, gates joined across the gap
s1h = Device("pmos", XR, YP, w=0.15, l=1)
s1e = Device("pmos", XR + 2.0, YP, w=0.15, l=0.13)
s2p = Device("pmos", XR + 3.6, YP, w=0.3, l=0.13)
dp = Device("pmos", XR + 4.8, YP, w=0.6, l=0.13)
dbp = Device("pmos", XR + 6.0, YP, w=0.6, l=0.13)
s1f = Device("nmos", XR + 1.565, 0.2, w=0.15, l=1)
s2n = Device("nmos", XR + 3.57, 0.2, w=0.15, l=0.13)
dn = Device("nmos", XR + 4.8, 0.2, w=0.3, l=0.13)
dbn = Device("nmos", XR + 6.0, 0.2, w=0.3, l=0.13)

rect("poly", s1e.g.left, s1f.g.top, s1e.g.right, s1e.g.bottom)    # EN
for p, n in ((s2p, s2n), (dp, dn), (dbp, dbn)):
    rect("poly", p.g.left, n.g.top, p.g.right, p.g.bottom)
    rect("m1", min(p.d.left, n.d.left), n.d.bottom, max(p.d.right, n.d.right), p.d.top)

# gate taps in the gap, each on the source side of its gate
for gate, y in ((s2p, LOWER), (dp, UPPER), (dbp, LOWER)):
    contact(gate.g.left - 0.19, y)
    rect("poly", gate.g.left - 0.34, y - 0.15, gate.g.right, y + 0.15)
column(s1e.s, LOWER)                                               # S1
rect("m1", s1e.s.left, LOWER - 0.13, s2p.g.left - 0.06, LOWER + 0.13)
rect("m1", dbp.g.left - 0.54, LOWER - 0.13, dbp.g.left - 0.06, LOWER + 0.13)
via(centre(s1e.s), LOWER, across=True)
via(dbp.g.left - 0.39, LOWER)
track("m2", LOWER, XR + 1.07, dbp.g.left - 0.24)
rect("m1", s2p.d.left, UPPER - 0.13, dp.g.left - 0.06, UPPER + 0.13)  # S2

# first-stage nodes arriving from the centre
track("m2", S1H_TRACK, centre(s1p.s) - 0.145, centre(s1h.d) + 0.145)
riser("m2", centre(s1h.d), s1h.d.bottom + 0.1, S1H_TRACK)
via(centre(s1h.d), s1h.d.bottom + 0.13, across=True)
rect("m1", s1h.d.left - 0.025, s1h.d.bottom, s1h.d.right + 0.025, YP + 0.5)
track("m2", S1_TRACK, centre(s1p.d) - 0.145, centre(s1e.s) + 0.145)
riser("m2", centre(s1e.s), LOWER, S1_TRACK)
track("m2", S1B_TRACK, centre(s1n.d) - 0.145, XR + 1.33)
riser("m2", XR + 1.2, S1B_TRACK, LOWER)
track("m2", S1F_TRACK, centre(s1n.s) - 0.145, centre(s1f.d) + 0.145)
riser("m2", centre(s1f.d), S1F_TRACK, s1f.d.top - 0.18)
via(centre(s1f.d), s1f.d.top - 0.18, across=True)
rect("m1", s1f.d.left - 0.025, 0.05, s1f.d.right + 0.025, s1f.d.top + 0.02)

# S1H gate on VSS through the S1F source
rect("poly", s1h.g.left, 0.15, s1h.g.right, s1h.g.bottom)
contact(centre(s1h.g), 0.3, poly=False)
rect("m1", centre(s1h.g), 0.17, s1f.s.right, 0.43)

# EN on the S1F gate from below, on Metal3 across the first-stage tracks
en_x = centre(s1e.g)
rect("poly", en_x - 0.15, -0.43, en_x + 0.15, s1f.g.bottom)
contact(en_x, -0.28, poly=False)
rect("m1", en_x - 0.13, -0.47, en_x + 0.13, -0.1)
via(en_x, -0.25, across=True)
via(en_x, -0.6, "m2", "m3")
riser("m2", en_x, -0.745, -0.1)

# supplies of the restoring chain
for device in (s1h, s1e, s2p, dp, dbp):
    column(device.d if device is s1e else device.s, 4.8)
for device in (s1f, s2n, dn, dbn):
    column(device.s, -0.85)

# footers: dummy, F1a, F2a, F2b, F1b, dummy, turned so that their drains face the lines
f1a, f2a, f2b, f1b = (Device("nmos", XF + 0.51 * i, YF, turn=True, w=0.15, l=5) for i in range(4))
dummies = (Device("nmos", XF - 1.0, YF, turn=True, w=0.15, l=5), Device("nmos", XF + 2.53, YF, turn=True, w=0.15, l=5))
ym = (f1a.g.bottom + f1a.g.top) / 2

rect("poly", f1a.g.left - 0.3, ym - 0.15, f1a.g.left, ym + 0.15)   # EN tabs, one each side
rect("poly", f1b.g.right, ym - 0.15, f1b.g.right + 0.3, ym + 0.15)
tab_x = f1b.g.right + 0.15
rect("cont", tab_x - 0.08, ym - 0.08, tab_x + 0.08, ym + 0.08)
rect("m1", tab_x - 0.08, YF - 0.745, tab_x + 0.08, ym + 0.13)
via(tab_x, YF - 0.6, across=True)
track("m2", YF - 0.6, tab_x - 0.145, en_x + 0.145)
via(en_x, YF - 0.6, "m2", "m3")
riser("m3", en_x, YF - 0.745, -0.455)

for device, net in ((f1a, "nref"), (f2a, "nsense")):              # F1a and F2a to the lines
    riser("m1", centre(device.d), device.d.bottom, LINES[net])
    via(centre(device.d), LINES[net], across=True)
track("m2", LINES["nsense"], centre(f2a.d) - 0.145, centre(nmos[2].s))

rect("m1", f2a.s.left, f2a.s.bottom, f2b.s.right, f2a.s.top)       # F2 midpoint
for device in (f1a, f1b):                                          # F1 midpoint on Metal2
    rect("m1", device.s.left, YF - 0.22, device.s.right, device.s.top)
    via(centre(device.s), YF - 0.075, across=True)
track("m2", YF - 0.075, centre(f1a.s) - 0.145, centre(f1b.s) + 0.145)

for device in (f2b, f1b):                                          # F2b and F1b to VSS
    rect("m1", device.d.left, device.d.bottom, device.d.right, YF + 5.9)
    via(centre(device.d), YF + 5.715, across=True)
for device, side in zip(dummies, (-1, 1)):
    edge = device.g.left if side < 0 else device.g.right
    tie_x = edge + side * 0.15
    rect("poly", edge, ym - 0.15, edge + side * 0.3, ym + 0.15)
    rect("cont", tie_x - 0.08, ym - 0.08, tie_x + 0.08, ym + 0.08)
    rect("m1", tie_x - 0.08, device.s.bottom, tie_x + 0.08, YF + 5.9)
    for end in (device.s, device.d):
        rect("m1", min(tie_x, end.left), end.bottom, max(tie_x, end.right), end.top)
    column(device.s, BOTTOM + 0.2)
via(tie_x, YF + 5.715, across=True)
track("m2", YF + 5.715, centre(f2b.d) - 0.145, tie_x + 0.145)

# MIM capacitor on V_REF', its top plate up a stack on each diode column
Device("cmim", 7.6, BOTTOM + 0.6, w=7, l=7)
for i in (1, 4):
    x = centre(pmos[i].d)
    via(x, LOWER, across=True)
    for lower, upper in (("m2", "m3"), ("m3", "m4"), ("m4", "m5")):
        via(x, LOWER, lower, upper)
    track("m2", LOWER, x - 0.3, x + 0.3)
    for name in ("m3", "m4"):
        rect(name, x - 0.2, LOWER - 0.2, x + 0.2, LOWER + 0.2)
    rect("m5", x - 0.31, LOWER - 0.31, x + 0.31, LOWER + 0.31)
    rect("topvia1", x - 0.21, LOWER - 0.21, x + 0.21, LOWER + 0.21)
rect("topmetal1", centre(pmos[1].d) - 0.63, LOWER - 0.82, centre(pmos[4].d) + 0.63, LOWER + 0.82)
rect("topmetal1", centre(pmos[4].d) - 1.01, BOTTOM + 5.61, centre(pmos[4].d) + 0.63, LOWER)
rect("topmetal1", centre(pmos[4].d) - 1.01, BOTTOM + 5.61, 8.3, BOTTOM + 7.25)

# bottom plate on VSS through a stack on the substrate tie strip
x, y = 15.6, -0.85
rect("m5", x - 0.7, BOTTOM + 7.5, x + 0.3, y + 0.35)
rect("m1", x - 0.15, y - 0.145, x + 0.15, y + 0.145)
via(x, y)
for lower, upper in (("m2", "m3"), ("m3", "m4"), ("m4", "m5")):
    via(x, y, lower, upper)
for name in ("m2", "m3", "m4"):
    rect(name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

# wells, taps and guard ring
rect("nwell", pmos[0].activ.left - 0.31, YP - 0.31, dbp.activ.right + 0.31, 4.7)
rect("psd", pmos[0].activ.left - 0.18, YP - 0.3, dbp.activ.right + 0.18, YP + 0.9)
Device("ntap1", -0.2, 4.52, w=round(dbp.activ.right + 0.3, 2), l=0.6)
Device("ptap1", 7.0, -1.0, w=round(RIGHT - 7.4, 2), l=0.3)
rect("m1", RIGHT - 0.6, -0.98, RIGHT + 0.1, -0.72)
# The side strips stop short of the corners, so that no two PCells' contacts meet there.
sides = ((LEFT, BOTTOM, RIGHT + 0.3, BOTTOM + 0.3), (LEFT, TOP, RIGHT + 0.3, TOP + 0.3),
         (LEFT, BOTTOM + 0.67, LEFT + 0.3, TOP - 0.37), (RIGHT, BOTTOM + 0.67, RIGHT + 0.3, TOP - 0.37))
for x1, y1, x2, y2 in sides:
    Device("ptap1", x1, y1, w=round(x2 - x1, 2), l=round(y2 - y1, 2))
for x1, y1, x2, y2 in ((LEFT, BOTTOM, RIGHT, BOTTOM), (LEFT, TOP, RIGHT, TOP), (LEFT, BOTTOM, LEFT, TOP), (RIGHT, BOTTOM, RIGHT, TOP)):
    rect("m1", x1 + 0.02, y1 + 0.02, x2 + 0.28, y2 + 0.28)

# ports
pin("m2", "vref", centre(pmos[1].s), LINES["vref"] - 0.13, centre(pmos[1].s) + 0.6, LINES["vref"] + 0.13)
pin("m2", "vout", centre(pmos[2].s), LINES["vout"] - 0.13, centre(pmos[2].s) + 0.6, LINES["vout"] + 0.13)
pin("m2", "en", XF + 2.5, YF - 0.73, XF + 3.1, YF - 0.47)
pin("m2", "vrefp", centre(pmos[1].d) - 0.3, LOWER - 0.13, centre(pmos[1].d) + 0.3, LOWER + 0.13)
pin("m1", "d", dp.d.left, 0.9, dp.d.right, 1.2)
pin("m1", "db", dbp.d.left, 0.9, dbp.d.right, 1.2)
rect("m1", 1.0, 4.62, 3.0, 4.9)
pin("m1", "vdd", 1.0, 4.62, 3.0, 4.9)
pin("m1", "vss", 1.0, TOP + 0.07, 3.0, TOP + 0.23)

layout.write(sys.argv[1])
