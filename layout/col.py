# col: Lirsam's column drawn on IHP SG13G2 (cells/col.sp): 16 six-transistor cells on BL/BLB and the
# column's slice of the header bank at the foot. Run: `make layout`, i.e.
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/col.py
# It places the kit's SG13_dev PCells (nmos, pmos) one at a time and draws the wires, taps and port
# labels itself, and writes build/gds/col.gds (top cell `col`). Units: um, on a 5 nm grid.
#
# Floor plan (x across the column, y along it):
#   - column pitch W = 5.72 um; VSS on Metal2 lines centred on both column edges (neighbours share them)
#   - a cell = two half-cells, mirror images about the column's centre line x = XC; each half has, from
#     its outer edge: BL (or BLB) on Metal2, access and driver NMOS stacked along y, the load PMOS next to
#     the centre in one n-well strip on VDDA that runs the whole array; the two loads share their source
#     (VM) diffusion on the centre line. Cross-coupling: QB to the left gates on Metal1 below the loads,
#     Q to the right gates on Metal2 above them (the only wires that are not mirrored)
#   - rows mirrored in pairs about the pair's middle line, where the n-well tie (VDDA) and the substrate
#     ties (VSS, at both column edges) sit: ties in every cell pair
#   - word lines: Metal1 rails along x at the outer edges of each pair, contacted on the access gates
#   - VM and VDDA: Metal3 lines along the column near its centre. VM is the column's own piece: no
#     shape of it reaches either edge, so abutted columns keep separate VMs. VDDA crosses the whole
#     width on Metal4 at the foot, and BS_N, DCL_N1..3 and VSS on Metal1 at the foot, so columns abut
#   - header slice (cells/hdr.sp) at the foot: the cut-off row (XK1, XK2 side by side, sources on a
#     Metal2 strap to VDDA, drains on the header rail VH), then Q1, then paths 1, 2, 3 (switch + 1,
#     2, 3 diodes); Q1 and the switches take their sources from VH, a Metal2 line at the left; one
#     n-well on VDDA, each gate on its control rail below its row. KILL's rail (Metal1, labelled)
#     stops short of both edges: each column has its own KILL, reached from above inside the column
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "col.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("col")

L = {name: ly.layer(n, d) for name, (n, d) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25)}.items()}

W = 5.72          # column pitch
XC = W / 2        # centre line: the two loads' shared VM source
PAIR = 5.6        # height of a pair of mirrored rows
YM = 2.8          # a pair's middle line (ties), from the pair's base
NPAIR = 8
HTOP = NPAIR * PAIR


def um(v):
    return int(round(v * 1000))


def box(layer, x1, y1, x2, y2, cell=None):
    (cell or top).shapes(L[layer]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                                 um(max(x1, x2)), um(max(y1, y2))))


def sq(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


# ---- devices: one PCell variant per size, each instance placed on its own -----------------------
_variants = {}


def device(kind, w, l):
    key = (kind, w, l)
    if key not in _variants:
        cell = ly.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": "1"})
        if cell is None:
            raise SystemExit(f"col.py: the kit's SG13_dev {kind} PCell is missing (KLAYOUT_PATH?)")
        _variants[key] = cell
    return _variants[key]


def place(kind, w, l, x, y, mirror_x=None, mirror_y=None):
    """Place a device with its origin at (x, y) in its own frame, then mirror the placement about
    the vertical line x = mirror_x and/or the horizontal line y = mirror_y."""
    cell = device(kind, w, l)
    t = pya.DCplxTrans(1.0, 0, False, x, y)
    if mirror_x is not None:   # x -> 2*mx - x
        t = pya.DCplxTrans(1.0, 180, True, 2 * mirror_x, 0) * t
    if mirror_y is not None:   # y -> 2*my - y
        t = pya.DCplxTrans(1.0, 0, True, 0, 2 * mirror_y) * t
    top.insert(pya.DCellInstArray(cell.cell_index(), t))


class Frame:
    """Coordinates of one half-cell, mapped to the column: mirrored about XC for the right half and
    about the pair's middle line for the upper row of a pair."""

    def __init__(self, base, right, upper):
        self.base, self.right, self.upper = base, right, upper

    def x(self, v):
        return 2 * XC - v if self.right else v

    def y(self, v):
        return self.base + (2 * YM - v if self.upper else v)

    def box(self, layer, x1, y1, x2, y2):
        box(layer, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def sq(self, layer, x, y, half):
        sq(layer, self.x(x), self.y(y), half)

    def place(self, kind, w, l, x, y):
        place(kind, w, l, x, self.base + y, XC if self.right else None,
              self.base + YM if self.upper else None)


def via1(x, y):        # Metal1 pad, Via1, Metal2 pad (pads 0.31 square: M1.d min. area 0.09 um2)
    sq("Metal1", x, y, 0.155)
    sq("Via1", x, y, 0.095)
    sq("Metal2", x, y, 0.155)


def via2(x, y):
    sq("Metal2", x, y, 0.145)
    sq("Via2", x, y, 0.095)
    sq("Metal3", x, y, 0.145)


def via3(x, y):
    sq("Metal3", x, y, 0.145)
    sq("Via3", x, y, 0.095)
    sq("Metal4", x, y, 0.145)


def polycont(x, y):    # poly pad, contact, Metal1 pad
    sq("GatPoly", x, y, 0.15)
    sq("Cont", x, y, 0.08)
    sq("Metal1", x, y, 0.13)


def ptap(x, y):        # substrate tie: P+ Activ, contact, Metal1
    sq("Activ", x, y, 0.18)
    sq("pSD", x, y, 0.28)
    sq("Cont", x, y, 0.08)
    sq("Metal1", x, y, 0.155)


def ntap(x, y):        # n-well tie: N+ Activ in the n-well, contact, Metal1
    sq("Activ", x, y, 0.18)
    sq("Cont", x, y, 0.08)
    sq("Metal1", x, y, 0.155)


def label(layer, x, y, text):
    top.shapes(L[layer + ".text"]).insert(pya.Text(text, um(x), um(y)))
    sq(layer + ".pin", x, y, 0.05)


# ---- half-cell geometry (left half of the lower row of a pair; the others are its mirrors) ------
XQ = 1.30                    # Q column (drains of access, driver; Metal1 to the load's drain)
AX, AY = XQ - 0.75, 0.60     # access NMOS 0.15/0.16 origin: BL terminal at x 0.70, Q terminal at XQ
DX, DY = XQ - 0.66, 1.40     # driver NMOS 0.50/0.13 origin: VSS terminal at x 0.79, Q terminal at XQ
PX, PY = XQ + 0.82, 1.50     # load PMOS 0.15/0.15 origin: Q terminal at 2.27, VM terminal at XC
XBL = 0.70                   # BL line (Metal2) and the access device's BL contact
XVM, XVDDA = XC - 0.30, XC + 0.30   # VM and VDDA lines (Metal3)
YWL = 0.25                   # word-line rail centre (Metal1) and the access gate's contact
assert abs(PX + 0.74 - XC) < 1e-9


def half_cell(f):
    f.place("nmos", "0.15u", "0.16u", AX, AY)        # access
    f.place("nmos", "0.5u", "0.13u", DX, DY)         # driver
    f.place("pmos", "0.15u", "0.15u", PX, PY)        # load
    # access gate down to the word line
    f.box("GatPoly", AX + 0.37, AY - 0.105, AX + 0.53, YWL)
    f.sq("GatPoly", AX + 0.45, YWL, 0.15)
    f.sq("Cont", AX + 0.45, YWL, 0.08)
    # BL: access terminal to the bitline
    f.sq("Metal1", XBL, AY + 0.15, 0.155)
    f.sq("Via1", XBL, AY + 0.15, 0.095)
    # Q column: access and driver drains, up to a pad at y 2.25; and across to the load's drain
    f.box("Metal1", XQ - 0.08, AY + 0.02, XQ + 0.08, 2.395)
    f.box("Metal1", XQ - 0.08, 1.52, PX + 0.23, 1.78)
    # driver source to VSS: Metal1 to the column edge, Via1 to the VSS line
    f.box("Metal1", -0.145, 1.505, DX + 0.23, 1.795)
    f.sq("Via1", 0.0, 1.65, 0.095)
    # the inverter's gate: driver gate and load gate joined by a poly bar above the devices
    f.box("GatPoly", DX + 0.34, 1.99, PX + 0.52, 2.15)
    f.box("GatPoly", PX + 0.37, PY + 0.40, PX + 0.52, 2.15)
    # and a poly pad below the load gate (contacted on the left half only)
    f.box("GatPoly", PX + 0.37, 1.30, PX + 0.52, PY)
    f.sq("GatPoly", PX + 0.445, 1.20, 0.15)
    # ties in the pair's middle: substrate at the column edge
    f.sq("Activ", 0.0, YM, 0.18)
    f.sq("pSD", 0.0, YM, 0.28)
    f.sq("Cont", 0.0, YM, 0.08)
    f.sq("Metal1", 0.0, YM, 0.155)
    f.sq("Via1", 0.0, YM, 0.095)


def cell_row(base, upper):
    left, right = Frame(base, False, upper), Frame(base, True, upper)
    half_cell(left)
    half_cell(right)
    # VM: the loads' shared source on the centre line, Via1, Metal2 to the VM line, Via2
    left.sq("Metal1", XC, PY + 0.15, 0.155)
    left.sq("Via1", XC, PY + 0.15, 0.095)
    left.box("Metal2", XVM - 0.145, PY + 0.005, XC + 0.145, PY + 0.295)
    left.sq("Via2", XVM, PY + 0.15, 0.095)
    # QB (right half's Q column) to the left half's gate: Metal1 below the loads
    left.sq("Cont", PX + 0.445, 1.20, 0.08)
    left.box("Metal1", PX + 0.295, 1.02, 2 * XC - XQ + 0.08, 1.30)
    # Q (left half's Q column) to the right half's gate: Metal2 above the loads, on a poly pad
    # raised from the right half's gate bar
    xg = 2 * XC - (PX + 0.445)       # right half's gate pad x, mirror of the left's lower pad
    left.sq("Via1", XQ, 2.25, 0.095)
    left.sq("Metal1", XQ, 2.25, 0.155)
    left.box("Metal2", XQ - 0.145, 2.105, xg + 0.145, 2.395)
    left.box("GatPoly", xg - 0.15, 2.10, xg + 0.15, 2.40)
    left.sq("Cont", xg, 2.25, 0.08)
    left.sq("Metal1", xg, 2.25, 0.155)
    left.sq("Via1", xg, 2.25, 0.095)


for p in range(NPAIR):
    base = p * PAIR
    cell_row(base, False)
    cell_row(base, True)
    # n-well tie on VDDA in the pair's middle, on the VDDA line
    # (its Metal2 pad is 0.6 x 0.26 for M2.d, min. area 0.144 um2)
    ntap(XVDDA, base + YM)
    sq("Via1", XVDDA, base + YM, 0.095)
    box("Metal2", XVDDA - 0.30, base + YM - 0.13, XVDDA + 0.30, base + YM + 0.13)
    sq("Via2", XVDDA, base + YM, 0.095)
    # word-line rails, the whole column width
    for r, y in ((2 * p, base + YWL), (2 * p + 1, base + PAIR - YWL)):
        box("Metal1", 0.0, y - 0.13, W, y + 0.13)
        label("Metal1", 0.10, y, f"WL{r}")

# n-well strip of the loads, the whole array
box("NWell", PX - 0.31, 1.19, 2 * XC - PX + 0.31, HTOP - 1.19)

# bitlines, VSS lines, VM and VDDA lines
box("Metal2", XBL - 0.15, AY, XBL + 0.15, HTOP)
box("Metal2", W - XBL - 0.15, AY, W - XBL + 0.15, HTOP)
label("Metal2", XBL, HTOP - 0.10, "BL")
label("Metal2", W - XBL, HTOP - 0.10, "BLB")
box("Metal3", XVM - 0.15, -0.20, XVM + 0.15, HTOP)
box("Metal3", XVDDA - 0.15, -0.75, XVDDA + 0.15, HTOP)
label("Metal3", XVM, HTOP - 0.10, "VM")
label("Metal3", XVDDA, HTOP - 0.10, "VDDA")

# ---- header slice at the foot (cells/hdr.sp) -----------------------------------------------------
XL_, XR_ = 0.80, 4.97        # header rail VH (left) and VM (right) Metal2 lines of the header
YVMJ, YVDJ = -0.05, -0.60    # Metal2 jog from the VM line, Metal2 strap to the VDDA line
X0 = XL_ - 0.15              # origin of Q1 and of each switch: left (VH) terminal at XL_
XK0 = X0 + 1.20              # origin of the cut-off device XK1 (XK2 1.20 further right)
YK = -1.65                   # cut-off row: XK1, XK2 1.3/0.13, right of and above Q1
YQ = -2.90                   # Q1 1.2/0.3: its VM strap (Metal1) passes under the KILL rail
Y1, Y2, Y3 = -4.50, -6.10, -7.70
YVSS = -8.65

# VM: Metal2 jog from the header's VM line to the Metal3 VM line (VM stops inside the column: each
# column's VM is its own piece, so nothing of it reaches either edge)
box("Metal2", XVM - 0.145, YVMJ - 0.145, XR_ + 0.145, YVMJ + 0.145)
sq("Via2", XVM, YVMJ, 0.095)
box("Metal2", XR_ - 0.15, Y3, XR_ + 0.15, YVMJ)
# VDDA: Metal2 strap from the header n-well tie over the cut-off devices' sources to the Metal3
# VDDA line, and the Metal4 bar across the whole width there, so that columns abut
XNT = X0 + 0.35              # the header n-well tie, above Q1
box("Metal2", XNT - 0.145, YVDJ - 0.145, XK0 + 1.20 + 0.15 + 0.145, YVDJ + 0.145)
ntap(XNT, YVDJ)
sq("Via1", XNT, YVDJ, 0.095)
via2(XVDDA, YVDJ)
sq("Via3", XVDDA, YVDJ, 0.095)
box("Metal4", 0.0, YVDJ - 0.13, W, YVDJ + 0.13)
# VH: the Metal2 line of the sources of Q1 and the switches, and a strap to the cut-off drains
box("Metal2", XL_ - 0.155, Y3, XL_ + 0.155, YK + 0.25 + 0.145)
box("Metal2", XL_ - 0.155, YK + 0.25 - 0.145, XK0 + 1.20 + 0.66 + 0.145, YK + 0.25 + 0.145)

# cut-off switch XK1, XK2 (gate KILL): drains (VH) on the outer terminals, sources (VDDA) on the
# inner ones; one pSD over both (their own would leave a notch between them)
for i in range(2):
    xo = XK0 + 1.20 * i
    place("pmos", "1.3u", "0.13u", xo, YK)
    xvh, xvd = (xo + 0.15, xo + 0.66) if i == 0 else (xo + 0.66, xo + 0.15)
    via1(xvh, YK + 0.25)
    via1(xvd, YVDJ)
    box("GatPoly", xo + 0.34, YK - 0.62, xo + 0.47, YK)
    sq("GatPoly", xo + 0.405, YK - 0.47, 0.15)
    sq("Cont", xo + 0.405, YK - 0.47, 0.08)
    sq("Metal1", xo + 0.405, YK - 0.47, 0.13)
box("pSD", XK0 - 0.18, YK - 0.30, XK0 + 1.20 + 0.99, YK + 1.60)
# KILL: a Metal1 rail inside the column, clear of both edges (each column has its own KILL)
XKILL1, XKILL2 = XK0, W - 0.40
box("Metal1", XKILL1, YK - 0.47 - 0.13, XKILL2, YK - 0.47 + 0.13)
label("Metal1", XKILL2 - 0.20, YK - 0.47, "KILL")

# Q1: VH on the left terminal, VM on the right (Metal1 across to the VM line), gate on BS_N
place("pmos", "1.2u", "0.3u", X0, YQ)
via1(XL_, YQ + 0.60)
box("Metal1", X0 + 0.75, YQ + 0.155, XR_ + 0.145, YQ + 0.445)
sq("Via1", XR_, YQ + 0.30, 0.095)
sq("Metal2", XR_, YQ + 0.30, 0.145)
box("GatPoly", X0 + 0.34, YQ - 0.62, X0 + 0.64, YQ)
sq("Cont", X0 + 0.49, YQ - 0.47, 0.08)
rails = [("BS_N", YQ - 0.47)]


def path(k, yb):
    """Switch k (0.3/0.13, gate DCL_Nk) and k diode-connected PMOS 0.15/0.13 in series, VH to VM."""
    place("pmos", "0.3u", "0.13u", X0, yb)
    via1(XL_, yb + 0.15)
    box("GatPoly", X0 + 0.34, yb - 0.62, X0 + 0.47, yb)
    sq("GatPoly", X0 + 0.405, yb - 0.47, 0.15)
    sq("Cont", X0 + 0.405, yb - 0.47, 0.08)
    rails.append((f"DCL_N{k}", yb - 0.47))
    prev = X0 + 0.66          # the switch's right terminal (node Ak)
    for i in range(k):
        dx = X0 + 1.20 * (i + 1)
        place("pmos", "0.15u", "0.13u", dx, yb)
        box("Metal1", prev - 0.08, yb + 0.02, dx + 0.23, yb + 0.28)     # previous node to source
        # gate to drain: poly pad above the gate, Metal1 across and down to the drain
        box("GatPoly", dx + 0.37, yb + 0.40, dx + 0.50, yb + 0.55)
        sq("GatPoly", dx + 0.435, yb + 0.65, 0.15)
        sq("Cont", dx + 0.435, yb + 0.65, 0.08)
        box("Metal1", dx + 0.29, yb + 0.505, dx + 0.80, yb + 0.795)
        box("Metal1", dx + 0.64, yb + 0.02, dx + 0.80, yb + 0.795)
        prev = dx + 0.72
    # the last drain is VM (Metal1 at least 0.05 beyond the via: V1.c1)
    box("Metal1", min(prev - 0.08, XR_ - 0.155), yb + 0.005, XR_ + 0.155, yb + 0.295)
    # one pSD over the row's devices (their own pSD would leave notches: pSD.b)
    box("pSD", X0 - 0.18, yb - 0.225, X0 + 1.20 * k + 0.87 + 0.18, yb + 0.525)
    sq("Via1", XR_, yb + 0.15, 0.095)
    sq("Metal2", XR_, yb + 0.15, 0.145)


path(1, Y1)
path(2, Y2)
path(3, Y3)
box("NWell", X0 - 0.31, Y3 - 0.31, X0 + 3 * 1.20 + 0.87 + 0.31, YK + 1.61)

# control rails and the VSS rail across the column, VSS lines at both edges, substrate ties
for name, y in rails:
    box("Metal1", 0.0, y - 0.13, W, y + 0.13)
    label("Metal1", 0.10, y, name)
box("Metal1", 0.0, YVSS - 0.13, W, YVSS + 0.13)
for x in (0.0, W):
    box("Metal2", x - 0.15, YVSS - 0.145, x + 0.15, HTOP)
    ptap(x, YVSS)
    sq("Via1", x, YVSS, 0.095)
label("Metal2", 0.0, HTOP - 0.10, "VSS")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"col.py: wrote {OUT}: {W:.2f} x {HTOP - YVSS + 0.28:.2f} um")
