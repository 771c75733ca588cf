# sense_core layout

import os
import pya

OUT = os.environ.get("SENSE_CORE_GDS", "build/gds/sense_core.gds")

lay = pya.Layout()
lay.technology_name = "sg13g2"
lay.dbu = 0.001
top = lay.create_cell("sense_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "Via1": (19, 0), "Metal2": (10, 0), "Metal2.text": (10, 25), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.text": (30, 25), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal4.text": (50, 25), "NWell": (31, 0), "ThickGateOx": (44, 0), "TopMetal1": (126, 0), "Metal5": (67, 0),
}
L = {name: lay.layer(*spec) for name, spec in LAYERS.items()}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4"]
VIAS = ["Via1", "Via2", "Via3"]

# unit device: every pass unit, the replica and every dummy
UNIT_W, UNIT_L = 8.0, 10.0
PITCH_X, PITCH_Y = 11.0, 12.0


def box(layer, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(L[layer + ".text"]).insert(pya.DText(text, x, y))


def via(level, x, y, cell=None):
    """Via between Metal(level) and Metal(level + 1), with pads on both."""
    half = 0.095
    box(VIAS[level - 1], x - half, y - half, x + half, y + half, cell)
    for metal in (METALS[level - 1], METALS[level]):
        pad = 0.155 if metal == "Metal1" else 0.195
        box(metal, x - pad, y - pad, x + pad, y + pad, cell)


def stack(x, y, levels, cell=None):
    for level in levels:
        via(level, x, y, cell)


def pcell(name, **params):
    cell = lay.create_cell(name, "SG13_dev", {k: v for k, v in params.items()})
    if cell is None:
        raise SystemExit("sense_core.py: the kit has no PCell " + name)
    return cell


class Mos:
    """A placed MOS PCell: strips (source and drain columns) and gate fingers in layout um."""

    def __init__(self, master, x, y, w, l, ng=1, cell=None):
        (cell or top).insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))
        self.x, self.y, self.l, self.ng = x, y, l, ng
        self.wf = w / ng
        self.step = l + 0.38
        self.cell = cell

    def strip(self, k):
        return self.x + 0.15 + k * self.step

    def finger(self, k):
        return self.x + 0.34 + k * self.step + self.l / 2

    @property
    def top(self):
        return self.y + self.wf

    def widen(self, k, vias=None):
        """Widen strip k in Metal1 and cover it in Metal2 with a column of Via1."""
        xc = self.strip(k)
        box("Metal1", xc - 0.18, self.y, xc + 0.18, self.top, self.cell)
        count = vias or max(1, int(self.wf))
        for i in range(count):
            yc = self.y + self.wf * (i + 0.5) / count
            via(1, xc, yc, self.cell)
        box("Metal2", xc - 0.195, self.y + self.wf * 0.5 / count - 0.195,
            xc + 0.195, self.y + self.wf * (count - 0.5) / count + 0.195, self.cell)
        return xc

    def head(self, k, side, offset=None):
        """Poly contact on gate finger k, above (side +1) or below (side -1) the active,
        optionally moved sideways to x = offset. Returns the contact centre."""
        xf = self.finger(k)
        half = min(0.5, self.l / 2)
        edge = self.top if side > 0 else self.y
        xc = xf if offset is None else offset
        box("GatPoly", xf - half, edge, xf + half, edge + side * 0.72, self.cell)
        if offset is not None:
            box("GatPoly", min(xf - half, xc - 0.25), edge + side * 0.30,
                max(xf + half, xc + 0.25), edge + side * 0.72, self.cell)
        yc = edge + side * 0.50
        box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08, self.cell)
        box("Metal1", xc - 0.16, yc - 0.16, xc + 0.16, yc + 0.16, self.cell)
        return xc, yc


def m2(x, y1, y2, width=0.39):
    box("Metal2", x - width / 2, y1, x + width / 2, y2)


def m3(y, x1, x2, width=0.4):
    box("Metal3", x1, y - width / 2, x2, y + width / 2)


def drop(x, y_from, y_track):
    """Metal2 from a terminal at y_from to a Metal3 track, with the Via2 there."""
    m2(x, y_from, y_track)
    via(2, x, y_track)


# ---- device masters, one PCell each ----
unit = pcell("pmosHV", w="8u", l="10u", ng="1")
tail = pcell("pmosHV", w="4u", l="20u", ng="1")
pair = pcell("pmosHV", w="4u", l="2u", ng="1")
cascode = pcell("pmosHV", w="20u", l="1u", ng="4")
small_p = pcell("pmosHV", w="0.6u", l="0.5u", ng="1")
mirror = pcell("nmosHV", w="1u", l="4u", ng="1")
switch = pcell("nmosHV", w="2u", l="0.5u", ng="1")
small_n = pcell("nmosHV", w="0.6u", l="0.5u", ng="1")
probe = pcell("rsil", w="0.5u", l="1u")
cap = pcell("cmim", w="20u", l="20u")
ntap_array_h = pcell("ntap1", w="59.68u", l="1u")
ntap_array_v = pcell("ntap1", w="1u", l="%gu" % (PITCH_Y * 4 + 8.0 + 2.4))
ntap_array_row = pcell("ntap1", w="57.08u", l="1u")
ntap_vdd = pcell("ntap1", w="24.18u", l="1u")
ntap_tail = pcell("ntap1", w="13.18u", l="1u")
ntap_x = pcell("ntap1", w="5.82u", l="1u")
ptap_row = pcell("ptap1", w="41u", l="1u")

# ---- pass array: 3 x 3 units with the replica at the centre, one ring of dummies ----
# rows of Metal3 across the array: VDD for sources, RES for pass drains, X for the replica
ROW_VDD, ROW_RES, ROW_X = 1.2, 4.0, 6.8
units = {}
for j in range(5):
    for i in range(5):
        core = 1 <= i <= 3 and 1 <= j <= 3
        role = "replica" if (i, j) == (2, 2) else ("pass" if core else "dummy")
        wrapper = lay.create_cell("unit_%s_%d_%d" % (role, i, j))
        ox, oy = PITCH_X * i, PITCH_Y * j
        dev = Mos(unit, 0, 0, UNIT_W, UNIT_L, cell=wrapper)
        source = dev.widen(0, vias=8)
        drain = dev.widen(1, vias=8)
        gate = dev.head(0, +1)
        top.insert(pya.DCellInstArray(wrapper.cell_index(), pya.DTrans(ox, oy)))
        units[(i, j)] = (role, ox, oy, source, drain, gate)

        # sources to the VDD row; drains by role
        via(2, ox + source, oy + ROW_VDD)
        drain_row = {"pass": ROW_RES, "replica": ROW_X, "dummy": ROW_VDD}[role]
        via(2, ox + drain, oy + drain_row)

        # dummy gates to their own source
        if role == "dummy":
            box("Metal1", ox + source - 0.18, oy + dev.top, ox + source + 0.18, oy + gate[1] + 0.16)
            box("Metal1", ox + source - 0.18, oy + gate[1] - 0.16, ox + gate[0] + 0.16, oy + gate[1] + 0.16)

ARRAY_X2 = PITCH_X * 4 + UNIT_L + 0.68
ARRAY_Y2 = PITCH_Y * 4 + UNIT_W
for j in range(5):
    oy = PITCH_Y * j
    m3(oy + ROW_VDD, -2.5, ARRAY_X2, width=0.8)
    m3(oy + ROW_RES, 0.0, 58.8, width=0.8)
m3(PITCH_Y * 2 + ROW_X, PITCH_X * 2, 61.0, width=0.8)

# PG: one Metal1 gate line a core row, joined by a Metal4 spine
PG_X = PITCH_X * 1 + 5.34 + PITCH_X / 2
for j in (1, 2, 3):
    oy = PITCH_Y * j
    gy = oy + units[(1, j)][5][1]
    box("Metal1", PITCH_X + units[(1, j)][5][0] - 0.16, gy - 0.16, PITCH_X * 3 + units[(3, j)][5][0] + 0.16, gy + 0.16)
    stack(PG_X, gy, (1, 2, 3))
box("Metal4", PG_X - 0.2, PITCH_Y + 8.34, PG_X + 0.2, ARRAY_Y2 + 4.0)
label("Metal4", "PG", PG_X, ARRAY_Y2 + 3.5)

# well, ties and spines of the array: a ring, and a tie between every two rows
box("NWell", -3.2, -3.2, ARRAY_X2 + 3.2, ARRAY_Y2 + 3.2)
box("ThickGateOx", -0.62, -0.62, ARRAY_X2 + 0.62, ARRAY_Y2 + 0.62)
for x, y, master in ((-2.5, -2.5, ntap_array_h), (-2.5, ARRAY_Y2 + 1.5, ntap_array_h),
                     (-2.5, -1.2, ntap_array_v), (ARRAY_X2 + 1.5, -1.2, ntap_array_v)):
    top.insert(pya.DCellInstArray(master.cell_index(), pya.DTrans(x, y)))
for j in range(4):
    top.insert(pya.DCellInstArray(ntap_array_row.cell_index(), pya.DTrans(-1.2, PITCH_Y * j + 10.0)))
    box("Metal1", -2.42, PITCH_Y * j + 10.03, -1.12, PITCH_Y * j + 10.97)
    box("Metal1", ARRAY_X2 + 0.8, PITCH_Y * j + 10.03, ARRAY_X2 + 2.42, PITCH_Y * j + 10.97)
for x in (-2.42, ARRAY_X2 + 1.58):
    box("Metal1", x, -2.47, x + 0.84, -0.9)
    box("Metal1", x, ARRAY_Y2 + 0.9, x + 0.84, ARRAY_Y2 + 2.47)
box("Metal2", -2.5, -6.7, -1.5, ARRAY_Y2 + 2.5)
for k in range(12):
    via(1, -2.0, -1.5 + 4.4 * k)
for j in range(5):
    via(2, -2.0, PITCH_Y * j + ROW_VDD)
label("Metal2", "VDD", -2.0, ARRAY_Y2 + 2.0)

box("Metal2", 58.0, -10.7, 58.8, ARRAY_Y2 + 2.5)
for j in range(5):
    via(2, 58.4, PITCH_Y * j + ROW_RES)
label("Metal2", "RES", 58.4, ARRAY_Y2 + 2.0)

# ---- sense amplifier below the array ----
# upper tracks (Metal3) between the array and the PMOS row
T_TAIL, T_VBP, T_RES, T_XG, T_X, T_ENH, T_VDD = -12.5, -11.5, -10.5, -9.5, -8.5, -7.5, -6.5
# middle tracks between the PMOS and NMOS rows, lower tracks below the NMOS row; GC's only
# neighbour along its length is NM, since a step on ENB coupled into GC stalled the enable edge
T_NM, T_GC, T_ENH2, T_ISR, T_ENB = -20.5, -21.5, -22.5, -23.5, -24.5
T_NS = -30.5
TAP_Y = -13.0
P_TOP = -14.0
N_TOP = -27.0

# tail 4/20 and the enable inverter's PMOS in a well at VDD
mt1 = Mos(tail, 0.0, P_TOP - 4.0, 4.0, 20.0)
mep = Mos(small_p, 23.0, P_TOP - 0.6, 0.6, 0.5)
box("NWell", -0.62, -18.62, 24.8, TAP_Y + 1.24)
top.insert(pya.DCellInstArray(ntap_vdd.cell_index(), pya.DTrans(0.0, TAP_Y)))

x = mt1.widen(0)
drop(x, mt1.y, T_VDD)
via(1, x, TAP_Y + 0.5)
x = mt1.widen(1)
drop(x, mt1.y, T_TAIL)
gx, gy = mt1.head(0, +1)
via(1, gx, gy)
drop(gx, gy, T_VBP)

x = mep.widen(0, vias=1)
drop(x, mep.y, T_VDD)
via(1, x, TAP_Y + 0.5)
x = mep.widen(1, vias=1)
drop(x, mep.top, T_ENB)
gx, gy = mep.head(0, +1, offset=22.4)
via(1, gx, gy)
drop(gx, gy, T_ENH)

# input pair 8/2 as two 4/2 fingers each, A B B A, in its own well at TAIL
pair_x = [28.0, 31.5, 35.0, 38.5]
box("NWell", 27.38, -18.62, 41.8, TAP_Y + 1.24)
top.insert(pya.DCellInstArray(ntap_tail.cell_index(), pya.DTrans(28.0, TAP_Y)))
for k, px in enumerate(pair_x):
    a_side = k in (0, 3)
    dev = Mos(pair, px, P_TOP - 4.0, 4.0, 2.0)
    x = dev.widen(0)
    drop(x, dev.y, T_TAIL)
    via(1, x, TAP_Y + 0.5)
    x = dev.widen(1)
    drop(x, dev.top, T_NM if a_side else T_GC)
    gx, gy = dev.head(0, +1)
    via(1, gx, gy)
    drop(gx, gy, T_RES if a_side else T_XG)

# loop-gain probe break between X and the pair's gate
probe_x, probe_y = 44.5, -15.5
top.insert(pya.DCellInstArray(probe.cell_index(), pya.DTrans(pya.DTrans.R90, pya.DVector(probe_x, probe_y))))
x_side = probe_x + 0.2
xg_side = probe_x - 1.2
for xc in (x_side, xg_side):
    via(1, xc, probe_y + 0.25)
drop(x_side, probe_y + 0.25, T_X)
drop(xg_side, probe_y + 0.25, T_XG)

# cascode 20/1 as four 5/1 fingers, in its own well at X
mcas = Mos(cascode, 47.0, P_TOP - 5.0, 20.0, 1.0, ng=4)
box("NWell", 46.38, -19.62 - 0.72, 53.44, TAP_Y + 1.24)
top.insert(pya.DCellInstArray(ntap_x.cell_index(), pya.DTrans(47.0, TAP_Y)))
for k in range(5):
    x = mcas.widen(k)
    if k % 2 == 0:
        drop(x, mcas.y, T_X)
        via(1, x, TAP_Y + 0.5)
    else:
        drop(x, mcas.top, T_ISR)
heads = [mcas.head(k, -1) for k in range(4)]
box("Metal1", heads[0][0] - 0.16, heads[0][1] - 0.16, heads[-1][0] + 0.16, heads[0][1] + 0.16)
via(1, heads[0][0], heads[0][1])
drop(heads[0][0], heads[0][1], T_GC)

# NMOS mirror 2/4 as two 1/4 fingers each, A B B A, gates on one line at NM
mirror_x = [26.0, 31.5, 37.0, 42.5]
box("ThickGateOx", 25.73, N_TOP - 1.52, 47.45, N_TOP + 0.52)
mirror_heads = []
for k, nx in enumerate(mirror_x):
    a_side = k in (0, 3)
    dev = Mos(mirror, nx, N_TOP - 1.0, 1.0, 4.0)
    x = dev.widen(0, vias=1)
    drop(x, dev.top, T_NS)
    x = dev.widen(1, vias=1)
    drop(x, dev.y, T_NM if a_side else T_GC)
    mirror_heads.append(dev.head(0, +1))
box("Metal1", mirror_heads[0][0] - 0.16, mirror_heads[0][1] - 0.16,
    mirror_heads[-1][0] + 0.16, mirror_heads[0][1] + 0.16)
via(1, mirror_heads[0][0], mirror_heads[0][1])
drop(mirror_heads[0][0], mirror_heads[0][1], T_NM)

# enable switch 2/0.5, GC pull-down and the inverter's NMOS, sources on the substrate tie
PTAP_Y = -34.5
top.insert(pya.DCellInstArray(ptap_row.cell_index(), pya.DTrans(14.0, PTAP_Y)))
vss_y = PTAP_Y + 0.5


def small_nmos(master, x, w, drain_track, gate_track, gate_offset, drain_up):
    dev = Mos(master, x, N_TOP - w, w, 0.5)
    xd = dev.widen(0, vias=1)
    if drain_up:
        drop(xd, dev.y, drain_track)
    else:
        drop(xd, dev.top, drain_track)
    xs = dev.widen(1, vias=1)
    m2(xs, vss_y, dev.top)
    via(1, xs, vss_y)
    gx, gy = dev.head(0, +1, offset=gate_offset)
    via(1, gx, gy)
    drop(gx, gy, gate_track)
    return dev


small_nmos(switch, 20.0, 2.0, T_NS, T_ENH2, 21.9, drain_up=False)
small_nmos(small_n, 16.0, 0.6, T_ENB, T_ENH2, 17.9, drain_up=True)
small_nmos(small_n, 53.0, 0.6, T_GC, T_ENB, 54.9, drain_up=True)

# GC capacitor 600 fF: top plate GC, bottom plate VSS
cap_x, cap_y = 57.0, -36.0
top.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(cap_x, cap_y)))
gc_stack = pcell("via_stack", b_layer="Metal3", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
top.insert(pya.DCellInstArray(gc_stack.cell_index(), pya.DTrans(55.3, T_GC)))
box("TopMetal1", 54.48, T_GC - 0.82, cap_x + 1.0, T_GC + 0.82)
vss_stack = pcell("via_stack", b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
top.insert(pya.DCellInstArray(vss_stack.cell_index(), pya.DTrans(61.0, cap_y - 1.8)))
box("Metal5", 60.0, cap_y - 2.4, 62.0, cap_y)
box("Metal1", 54.5, PTAP_Y, 55.0, vss_y + 0.5)
box("Metal1", 54.5, cap_y - 2.1, 61.3, cap_y - 1.5)
box("Metal1", 54.5, cap_y - 2.1, 55.0, PTAP_Y + 1.0)

# tracks
m3(T_TAIL, 20.3, 38.9)
m3(T_VBP, -7.0, 10.6)
m3(T_RES, 29.1, 58.8)
m3(T_XG, 32.6, 43.5)
m3(T_X, 44.4, 61.0)
m3(T_ENH, -5.6, 22.6)
m3(T_VDD, -2.5, 23.4)
m3(T_NM, 28.1, 47.3)
m3(T_GC, 33.8, 55.6)
m3(T_ENB, 15.9, 55.1)
m3(T_ENH2, -5.6, 22.1)
m3(T_ISR, 48.3, 56.5)
m3(T_NS, 19.9, 42.9)

# VDD, RES and X from the tracks to the array
via(2, -2.0, T_VDD)
via(2, 58.4, T_RES)
box("Metal2", 60.2, T_X - 0.2, 61.0, PITCH_Y * 2 + ROW_X + 0.4)
via(2, 60.6, T_X)
via(2, 60.6, PITCH_Y * 2 + ROW_X)

# ENH from the enable inverter's track down to the switch gates
box("Metal2", -5.4, T_ENH2 - 0.2, -5.0, T_ENH + 0.2)
via(2, -5.2, T_ENH)
via(2, -5.2, T_ENH2)

# ports and probed nets
label("Metal3", "VBP", -6.5, T_VBP)
label("Metal3", "ENH", -5.2, T_ENH)
label("Metal3", "ISR", 56.0, T_ISR)
label("Metal1", "VSS", 30.0, vss_y)
label("Metal2", "X", 60.6, 0.0)
label("Metal3", "XG", 40.0, T_XG)
label("Metal3", "GC", 45.0, T_GC)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
lay.write(OUT)
print("sense_core.py: wrote %s, %.1f x %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
