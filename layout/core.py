# ----------------------------------------------------------------
# core.py: addivq_core layout, kit PCells, KLayout
# ----------------------------------------------------------------
# Units: um. Devices are the kit's PCells, one at a time; wiring is drawn here.
# Layers: M2 row tracks, M3 vertical straps, M4 buses, M5/TopMetal1 MIMs and pins.

import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.insert(0, os.path.join(KIT, "python"))
sys.path.insert(0, os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import pya                                   # noqa: E402
import sg13g2_pycell_lib                     # noqa: E402,F401  registers SG13_dev

LY = pya.Layout()
LY.dbu = 0.001
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "NWell": (31, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = {"Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "TopMetal1": (126, 2)}
TXT = {"Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "TopMetal1": (126, 25)}
_pc = {}


def L(name):
    return LY.layer(*LAYERS[name])


def pcell(name, **par):
    key = (name, tuple(sorted(par.items())))
    if key not in _pc:
        _pc[key] = LY.create_cell(name, "SG13_dev", dict(par))
    return _pc[key]


def put(cell, child, x, y, mx=False, rot=0):
    t = pya.DCplxTrans(1, rot, mx, x, y)
    cell.insert(pya.DCellInstArray(child.cell_index(), t))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L(layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, b, t, x, y, nx=1, ny=1):
    """Kit via stack centred at x, y."""
    put(cell, pcell("via_stack", b_layer=b, t_layer=t, vn_columns=nx, vn_rows=ny), x, y)


def vstack(cell, b, t, x, y):
    """Via stack with pads large enough for the area rules on every layer between."""
    order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    via(cell, b, t, x, y)
    for m in order[order.index(b):order.index(t) + 1]:
        box(cell, m, x - 0.3, y - 0.15, x + 0.3, y + 0.15)


def label(cell, layer, net, x1, y1, x2, y2):
    cell.shapes(LY.layer(*PIN[layer])).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(LY.layer(*TXT[layer])).insert(pya.DText(net, (x1 + x2) / 2, (y1 + y2) / 2))


# ---- transistor rows
def mos_row(name, kind, w, l, ng, devs, pitch, sd, gates, grow=1):
    """A row of one device size. devs: (S, D, G) a device; sd: net -> track ys in the
    active; gates: net -> track y above it (grow=1) or below (grow=-1).
    Returns the cell and its tracks: (net, layer, y, x1, x2)."""
    cell = LY.create_cell(name)
    wf, fp = w / ng, l + 0.38                 # finger width, finger pitch
    dev = pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
    span = {}
    top = wf if grow > 0 else 0.0
    for i, (s, d, g) in enumerate(devs):
        x0 = i * pitch
        put(cell, dev, x0, 0)
        for k in range(ng + 1):               # S, D columns: vias to tracks
            net = s if k % 2 == 0 else d
            cx = x0 + 0.15 + k * fp
            for y in sd[net]:
                box(cell, "Metal1", cx - 0.145, y - 0.105, cx + 0.145, y + 0.105)
                via(cell, "Metal1", "Metal2", cx, y)
            span.setdefault((net, "sd"), []).append(cx)
        # gate: poly bar, contacts over each D column, M1 pad, riser to its track
        py = wf + 0.18 if grow > 0 else -0.48
        box(cell, "GatPoly", x0 + 0.34, py, x0 + 0.34 + (ng - 1) * fp + l, py + 0.30)
        for k in range(1, ng + 1, 2):
            cx = x0 + 0.15 + k * fp
            box(cell, "Cont", cx - 0.08, py + 0.07, cx + 0.08, py + 0.23)
        box(cell, "Metal1", x0 + 0.34, py + 0.02, x0 + 0.34 + (ng - 1) * fp + l, py + 0.28)
        gx = x0 + 0.15 + fp
        gy = gates[g]
        box(cell, "Metal1", gx - 0.145, min(py + 0.02, gy - 0.15), gx + 0.145, max(py + 0.28, gy + 0.15))
        via(cell, "Metal1", "Metal2", gx, gy)
        span.setdefault((g, "g"), []).extend([gx, x0 + 0.34 + (ng - 1) * fp + l - 0.145])
    if kind == "pmos":                        # one implant over the row
        box(cell, "pSD", -0.18, -0.3, (len(devs) - 1) * pitch + ng * fp + 0.22, wf + 0.3)
    tracks = []
    for (net, kindt), xs in span.items():
        ys = sd[net] if kindt == "sd" else [gates[net]]
        for y in ys:
            x1, x2 = min(xs) - 0.145, max(xs) + 0.145
            if x2 - x1 < 0.6:
                c = round((x1 + x2) / 2 / 0.005) * 0.005
                x1, x2 = c - 0.3, c + 0.3
            box(cell, "Metal2", x1, y - 0.14, x2, y + 0.14)
            tracks.append((net, y, x1, x2))
    return cell, tracks


def tap_ring(cell, kind, x1, y1, x2, y2, wb):
    """Guard ring of kit tap PCells, bars wb wide, outer edge x1 y1 x2 y2."""
    tap = "ptap1" if kind == "p" else "ntap1"
    for (a, b, c, d) in [(x1, y1, x2, y1 + wb), (x1, y2 - wb, x2, y2),
                         (x1, y1 + wb, x1 + wb, y2 - wb), (x2 - wb, y1 + wb, x2, y2 - wb)]:
        put(cell, pcell(tap, w=f"{c - a:.2f}u", l=f"{d - b:.2f}u"), a, b)
    for (a, b, c, d) in [(x1, y1, x2, y1 + wb), (x1, y2 - wb, x2, y2), (x1, y1, x1 + wb, y2), (x2 - wb, y1, x2, y2)]:
        box(cell, "Metal1", a + 0.05, b + 0.05, c - 0.05, d - 0.05)   # one ring of metal


def strap(cell, x, y1, y2, stops):
    """M3 strap at x from y1 to y2; stops: (y, 'M2' or 'M4') where it lands."""
    box(cell, "Metal3", x - 0.145, min(y1, y2), x + 0.145, max(y1, y2))
    for y, to in stops:
        vstack(cell, "Metal2" if to == "M2" else "Metal3", "Metal3" if to == "M2" else "Metal4", x, y)


def mim(cell, w, x, y):
    """Kit cap_cmim, lower left corner of its MIM at x, y."""
    put(cell, pcell("cmim", w=f"{w:g}u", l=f"{w:g}u"), x, y)


def schematic_sizes():
    """MIM sizes from the schematic, which LVS holds the layout to."""
    sizes = {}
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", "addivq_core.sp")
    for line in open(path):
        f = line.split()
        if not f or not (f[0].startswith(("XCF", "XB")) or f[0].startswith("XT") and "cap_cmim" in f):
            continue
        for key in ("w=", "wc="):
            for t in f[1:]:
                if t.startswith(key):
                    sizes[f[0]] = float(t[len(key):].rstrip("u"))
    return sizes


SIZES = schematic_sizes()


# ---- floorplan (doc/floorplan.md): I left, Q right, mirrored about x = 0
MP = 1.92                                     # device pitch in rows
XM, YM = -11.70, 31.5                         # mixer bottom row origin
XP = 48.12                                    # pair rows: first device at -XP (I), +XP (Q)
YP = YM + 4.26                                # pair rows level with the top mixer row
LV = {1: 42.7, 2: 45.0, 3: 48.4, 4: 50.7}     # tank bus levels (centres), 0.8 wide
SH = [41.3, 46.7, 52.5]                       # vss: below, between I and Q levels, above
YC = (LV[1] + LV[2]) / 2                      # midway between each half's own levels
XB = 63.0                                     # buses to +-XB, shields and frame beyond
CTL = {"t2": 53.75, "tb2": 54.75, "t1": 55.75, "tb1": 56.75, "t0": 57.75, "tb0": 58.75}
YU = 59.5                                     # bank units
UNITS = [(-64, "I", 0), (-46, "Q", 1), (-28, "I", 2), (10, "Q", 2), (28, "I", 1), (46, "Q", 0)]
# I/Q trim: a column beyond each end of the buses, I left, Q right; u runs out from
# the frame at XF. n units above the buses, p units below, their mirror image about YC;
# v runs out from YC. Slots keep 30 % of room over the schematic's MIMs.
XF = XB + 3.0                                 # frame
WA = [4.2, 5.9, 8.3, 11.8]                    # room for MIM a (node a to vss), bits 0..3
WM = [1.5, 2.1, 3.0, 4.2]                     # room for MIM m (tank to a)
UA = 0.9 + WA[3]                              # a's outer edge, its switch below it
UM = UA + 3.74                                # m's inner edge, under the node's spine
US = UM + 0.77                                # TopMetal1 spine, landed on the node's bus
UO = UM + WM[3] + 0.6                         # outer edge
UR = [3.4, 2.6, 1.8, 1.0]                     # gate risers, bits 0..3
VT = 2.0                                      # spine landing
V0 = [3.2]                                    # slots: a's bottom plate from V0
for _w in WA[:-1]:
    V0.append(round(V0[-1] + _w + 1.8, 3))
YT = {3: 86.0, 2: 87.0, 1: 88.0, 0: 89.0}    # ti, tq lines
XE = XF + US + 0.4                            # levels 1 and 2 out to the spines
# Bus segments: the I and Q nets swap levels at the centre, so that each half sees
# its own tank on levels 1 and 2 and the other on 3 and 4 (mirror image).
SEG = {1: [("ip", -XE, -1.15), ("qp", 1.15, XE)], 3: [("qp", -XB, -3.65), ("ip", -1.85, XB)],
       2: [("in", -XE, 6.85), ("qn", 8.15, XE)], 4: [("qn", -XB, 5.15), ("in", 6.15, XB)]}


def level(net, x):
    for lv, segs in SEG.items():
        for n, a, b in segs:
            if n == net and a + 0.4 <= x <= b - 0.4:
                return lv
    raise ValueError(f"no {net} bus at x = {x}")


def tank_strap(top, net, x, y0, stops_m2):
    """M3 from a row's M2 tracks up to the net's bus."""
    yl = LV[level(net, x)]
    strap(top, x, y0, yl, [(y, "M2") for y in stops_m2] + [(yl, "M4")])


def band(top):
    for y in SH:
        box(top, "Metal4", -XB - 3.2, y - 0.3, XB + 3.2, y + 0.3)
    for lv, segs in SEG.items():
        for net, a, b in segs:
            box(top, "Metal4", a, LV[lv] - 0.4, b, LV[lv] + 0.4)
    # ip 1 -> 3 on M5; qp 3 -> 1 on TopMetal1
    box(top, "Metal5", -1.8, LV[1], -1.2, LV[3])
    via(top, "Metal4", "Metal5", -1.5, LV[1])
    via(top, "Metal4", "Metal5", -1.5, LV[3])
    tm_path(top, [(-4.0, LV[3]), (1.5, LV[3]), (1.5, LV[1])])
    # in 2 -> 4 on M5; qn 4 -> 2 on TopMetal1
    box(top, "Metal5", 6.2, LV[2], 6.8, LV[4])
    via(top, "Metal4", "Metal5", 6.5, LV[2])
    via(top, "Metal4", "Metal5", 6.5, LV[4])
    tm_path(top, [(4.8, LV[4]), (8.5, LV[4]), (8.5, LV[2])])
    for name, y in CTL.items():
        box(top, "Metal4", -XB, y - 0.25, XB, y + 0.25)
        label(top, "Metal4", name, -XB, y - 0.25, -XB + 1.0, y + 0.25)


def tm_landing(top, x, y):
    put(top, pcell("via_stack", b_layer="Metal4", t_layer="TopMetal1", vn_columns=2, vn_rows=2,
                   vt1_columns=1, vt1_rows=1), x, y)


def tm_path(top, pts):
    """TopMetal1 path 1.64 wide, landed on M4 at both ends."""
    for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
        box(top, "TopMetal1", min(x1, x2) - 0.82, min(y1, y2) - 0.82, max(x1, x2) + 0.82, max(y1, y2) + 0.82)
    tm_landing(top, *pts[0])
    tm_landing(top, *pts[-1])


def mixers(top):
    """2 x 2 common centroid: XPM1 (gp) top left, XPM2 (gn) top right, XPM3 (gp)
    bottom right, XPM4 (gn) bottom left; the top row half a pitch right so that
    each row's gate risers pass between the other row's devices."""
    bl, br = ("ip", "qn", "gn"), ("qn", "in", "gp")
    tl, tr = ("qp", "ip", "gp"), ("in", "qp", "gn")
    bot, _ = mos_row("mix_bot", "pmos", 4, 0.13, 2, [bl] * 6 + [br] * 6, MP,
                     {"ip": [1.7], "in": [1.7], "qn": [0.3]},
                     {"gn": 2.85, "gp": 3.35})
    tp, _ = mos_row("mix_top", "pmos", 4, 0.13, 2, [tl] * 6 + [tr] * 6, MP,
                    {"qp": [0.3], "ip": [1.7], "in": [1.7]},
                    {"gp": 3.35 - 4.26, "gn": 2.85 - 4.26}, grow=-1)
    put(top, bot, XM, YM)
    put(top, tp, XM + 0.96, YM + 4.26)
    # gate lines across both rows, out to the left
    for net, y, xs in (("gp", YM + 3.35, -15.0), ("gn", YM + 2.85, -15.8)):
        box(top, "Metal2", xs - 0.145, y - 0.14, XM + 23.6, y + 0.14)
        strap(top, xs, y, YM - 2.6, [(y, "M2")])
        label(top, "Metal3", net, xs - 0.145, YM - 2.6, xs + 0.145, YM - 2.0)
    # vdd shields between the gate lines and each row's tracks: without them gp saw
    # the top row's qp track and gn the bottom row's ip, in tracks, and the phase moved 0.24 deg
    for y in (YM + 2.30, YM + 3.88):
        box(top, "Metal2", XM - 1.75, y - 0.1, XM + 24.85, y + 0.1)
        for x in (XM - 1.6, XM + 24.7):
            vstack(top, "Metal1", "Metal2", x, y)
    # tank straps: bottom row between its devices, top row between its own
    for i, net in ((0, "ip"), (4, "ip"), (6, "in"), (9, "in"), (1, "qn"), (10, "qn")):
        ys = {"ip": [1.7], "in": [1.7], "qn": [0.3]}[net]
        tank_strap(top, net, XM + i * MP + 1.62, YM + ys[0], [YM + y for y in ys])
    for j, net in ((3, "ip"), (5, "ip"), (7, "in"), (11, "in"), (2, "qp"), (8, "qp")):
        ys = {"ip": [1.7], "in": [1.7], "qp": [0.3]}[net]
        tank_strap(top, net, XM + j * MP + 0.66, YP + ys[0], [YP + y for y in ys])
    # n-well, ntap ring to vdd
    x1, x2, y1, y2 = XM - 2.1, XM + 25.2, YM - 2.1, YM + 8.1
    box(top, "NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)
    tap_ring(top, "n", x1, y1, x2, y2, 1.0)
    box(top, "Metal4", x1, y1 + 0.1, x2, y1 + 0.9)
    for x in range(int(x1) + 2, int(x2) - 1, 3):
        vstack(top, "Metal1", "Metal4", x, y1 + 0.5)
    label(top, "Metal4", "vdd", x1, y1 + 0.1, x1 + 1.0, y1 + 0.9)


def pairs(top):
    """Cross-coupled pairs, ABBA x 4; Q the mirror image of I."""
    for side, p, n in ((-1, "ip", "in"), (1, "qp", "qn")):
        a, b = ("cs", p, n), ("cs", n, p)
        row, _ = mos_row(f"pair_{p[0]}", "nmos", 4, 0.13, 2, [a, b, b, a] * 4, MP,
                         {p: [0.25], "cs": [1.0], n: [1.75]}, {n: 2.33, p: 3.4})
        if side < 0:
            put(top, row, -XP, YP)
        else:
            put(top, row, XP, YP, mx=True, rot=180)
        gx = lambda xl: side * (XP - xl)       # noqa: E731  local x -> global
        for k in (0, 1, 4, 5, 8, 9, 12, 13):  # tank: drain and gate tracks together
            net, ys = (p, [0.25, 3.4]) if k % 4 == 1 else (n, [1.75, 2.33])
            tank_strap(top, net, gx(k * MP + 1.62), YP + ys[0], [YP + y for y in ys])
        for i in range(0, 16, 2):             # cs down to its bus
            strap(top, gx(i * MP + 0.66), YP + 1.0, 28.1, [(YP + 1.0, "M2"), (28.1, "M4")])
        # ptap ring, to the band's first shield
        xo, xi = side * (XP + 1.4), side * (XP - 15 * MP - 1.32 - 1.4)
        tap_ring(top, "p", min(xo, xi), YP - 1.4, max(xo, xi), YP + 4.4, 0.6)
        xs = xo - side * 0.3
        vstack(top, "Metal1", "Metal2", xs, YP + 1.3)
        strap(top, xs, YP + 1.3, SH[0], [(YP + 1.3, "M2"), (SH[0], "M4")])
    box(top, "Metal4", -XP - 0.2, 27.5, XP + 0.2, 28.7)
    label(top, "Metal4", "cs", -1.0, 27.5, 1.0, 28.7)


def fixed_mims(top):
    """Fixed tank MIM over the pair rows, tab centred; bottom plate to the first shield."""
    for side, nets in ((-1, ("ip", "in")), (1, ("qp", "qn"))):
        for k, net in enumerate(nets):
            w = SIZES["XCF" + net.upper()]
            xc = side * (42.18 - 10.0 * k)
            mim(top, w, round((xc - w / 2) / 0.005) * 0.005, 32.6)     # 5 nm grid
            lv = LV[level(net, xc)]
            # tab over the whole MIM: a MIM under 2.5 um leaves its own top plate under TM1.a
            box(top, "TopMetal1", xc - 0.82, 32.6, xc + 0.82, lv + 0.82)
            tm_landing(top, xc, lv)
            box(top, "Metal5", xc - 0.5, 32.6 + w, xc + 0.5, SH[0] + 0.3)
            via(top, "Metal4", "Metal5", xc, SH[0])


def tail(top):
    """Shared tail, 50 fingers; td MIMs either side; vss line over the ring."""
    x0, y0 = -19.65, 16.0
    row, _ = mos_row("tail", "nmos", 200, 0.4, 50, [("vss", "td", "vbt")], 50,
                     {"vss": [0.5, 2.5], "td": [1.5, 3.5]}, {"vbt": -0.33}, grow=-1)
    put(top, row, x0, y0)
    col = lambda k: x0 + 0.15 + k * 0.78      # noqa: E731
    for k in (1, 9, 17, 33, 41, 49):          # td down to its bus; 25 left to vbt
        strap(top, col(k), y0 + 3.5, 13.0, [(y0 + 1.5, "M2"), (y0 + 3.5, "M2"), (13.0, "M4")])
    for k in (4, 12, 20, 30, 38, 46):         # vss up to its line
        strap(top, col(k), y0 + 0.5, 21.4, [(y0 + 0.5, "M2"), (y0 + 2.5, "M2"), (21.4, "M4")])
    strap(top, col(25), y0 - 0.33, 10.0, [(y0 - 0.33, "M2")])
    label(top, "Metal3", "vbt", col(25) - 0.145, 10.0, col(25) + 0.145, 10.6)
    tap_ring(top, "p", -21.1, 14.3, 21.1, 21.5, 0.6)
    box(top, "Metal4", -XB - 3.2, 21.0, XB + 3.2, 21.8)
    for x in [-20.8, 20.8] + [col(25 + d) for d in (-17, -9, 0, 9, 17)]:
        vstack(top, "Metal1", "Metal4", x, 21.2)
    box(top, "Metal4", -27.5, 12.4, 27.5, 13.6)
    label(top, "Metal4", "td", -1.0, 12.4, 1.0, 13.6)
    # 2 pF as two 1 pF MIMs: td on top, vss below
    w = 25.8
    for side in (-1, 1):
        x1 = -55.9 if side < 0 else 55.9 - w
        mim(top, w, x1, 0.6)
        xt = side * 27.2
        box(top, "TopMetal1", min(xt, side * 30.5), 12.18, max(xt, side * 30.5), 13.82)
        tm_landing(top, xt, 13.0)
        xf = side * (XB + 3.0)
        box(top, "Metal5", min(xf, side * 56.0), 5.0, max(xf, side * 56.0), 6.0)
        vstack(top, "Metal3", "Metal5", xf, 5.5)


def shunts(top):
    """3 kohm across each tank, under the buses' outer ends, midway between the
    tank's two levels: p head out and down to level 1, n head in and up to level 2."""
    seg = pcell("rppd", w="1u", l="11.4u")
    for side in (-1, 1):
        put(top, seg, side * 56.0 + 5.7, YC - 0.5, rot=90)     # body 50.3 ... 61.7 out
        for xh, a, b, lv in ((62.4, 61.9, 62.7, 1), (49.6, 49.3, 50.1, 2)):
            x = side * xh
            box(top, "Metal1", side * a, YC - 0.3, side * b, YC + 0.3)
            vstack(top, "Metal1", "Metal2", x, YC)
            strap(top, x, YC, LV[lv], [(YC, "M2"), (LV[lv], "M4")])


def frame(top):
    """vss: M3 verticals at both sides, landing on every vss line."""
    for side in (-1, 1):
        x = side * (XB + 3.0)
        box(top, "Metal3", x - 0.3, 0.0, x + 0.3, YC + V0[3] + 1.2)
        for y in SH + [21.4]:
            via(top, "Metal3", "Metal4", x, y)
    label(top, "Metal3", "vss", -XB - 3.3, 0.0, -XB - 2.7, 1.0)


def bank_unit(top, x0, side, bit, wc, p, n):
    """One graded unit: switch in its ring, two MIMs, the 10 + 40 kohm dividers.
    side = -1 draws the mirror image."""
    X = (lambda xl: x0 + xl) if side > 0 else (lambda xl: x0 + 18.0 - xl)  # noqa: E731
    def B(layer, a, b, c, d):                 # noqa: E306
        box(top, layer, X(a), b, X(c), d)
    # switch: a drain (MIM A), b source (MIM B), gate t
    ys = YU + 1.6
    sw, _ = mos_row("bank_sw", "nmos", 24, 0.13, 8, [("b", "a", "t")], 6,
                    {"a": [0.5, 2.5], "b": [1.0, 2.0]}, {"t": -0.33}, grow=-1)
    xs = 6.81 if side > 0 else 18.0 - 6.81 - 4.38
    put(top, sw, x0 + xs, ys)
    tap_ring(top, "p", x0 + 5.41, YU + 0.1, x0 + 12.59, YU + 5.6, 0.6)
    strap(top, X(6.0), YU + 0.4, SH[-1], [(SH[-1], "M4")])
    vstack(top, "Metal1", "Metal3", X(6.0), YU + 0.4)
    tname, tbname = f"t{bit}", f"tb{bit}"
    strap(top, X(8.3), ys - 0.33, CTL[tname], [(ys - 0.33, "M2"), (CTL[tname], "M4")])
    # MIMs: A (p) at the outer edge, B (n) at the inner; bottom plates to the switch
    ym = YU + 7.0
    mim(top, wc, X(1.0) if side > 0 else X(1.0 + wc), ym)
    mim(top, wc, X(17.0 - wc) if side > 0 else X(17.0), ym)
    B("Metal5", 0.4, ym - 1.1, 7.85, ym)
    B("Metal5", 10.15, ym - 1.1, 17.6, ym)
    for xl, y1 in ((7.5, ys + 0.5), (10.5, ys + 1.0)):
        vstack(top, "Metal3", "Metal5", X(xl), ym - 0.8)
        strap(top, X(xl), y1, ym - 0.8, [(y1, "M2"), (y1 + 1.0 if xl == 10.5 else y1 + 2.0, "M2")])
    # top plates down to the tank buses
    for xl, net in ((2.22, p), (15.78, n)):
        xg = X(xl)
        lv = LV[level(net, xg)]
        box(top, "TopMetal1", xg - 0.82, lv - 0.82, xg + 0.82, ym + wc / 2)
        tm_landing(top, xg, lv)
    # dividers: 10 kohm to tb and 40 kohm (4 x 10) to vss on each side
    yr = ym + 6.67 + 0.6 + 1.6
    seg = pcell("rppd", w="0.5u", l="20u")
    for k in range(10):
        xl = 1.5 + 1.6 * k
        put(top, seg, X(xl) if side > 0 else X(xl + 0.5), yr)
    hx = lambda k: (1.5 + 1.6 * k + 0.02, 1.5 + 1.6 * k + 0.48)  # noqa: E731
    yb, yt = yr - 0.28, yr + 20.28
    for k, y in ((0, yb), (2, yb), (4, yb), (6, yb), (8, yb), (1, yt), (3, yt), (5, yt), (7, yt)):
        B("Metal1", hx(k)[0], y - 0.15, hx(k + 1)[1], y + 0.15)
    for xl, y in ((2.5, yb), (15.3, yb)):      # a, b: down to the bottom plates
        vstack(top, "Metal1", "Metal5", X(xl), y)
        B("Metal5", xl - 0.35, ym + wc + 0.4 if xl < 9 else ym + wc + 0.4, xl + 0.35, y + 0.3)
    # vss from the divider foot to the ring
    vstack(top, "Metal1", "Metal2", X(8.3), yb)
    strap(top, X(8.3), yb, YU + 5.3, [(yb, "M2"), (YU + 5.3, "M2")])
    vstack(top, "Metal1", "Metal2", X(8.3), YU + 5.3)
    # tb: both tops joined on M2, then down to the control line
    for k in (0, 9):
        via(top, "Metal1", "Metal2", X(sum(hx(k)) / 2), yt)
    B("Metal2", sum(hx(0)) / 2 - 0.2, yt - 0.14, sum(hx(9)) / 2 + 0.2, yt + 0.14)
    strap(top, X(9.7), yt, CTL[tbname], [(yt, "M2"), (CTL[tbname], "M4")])


def banks(top):
    # Right half: Q units mirrored, I1 not, so that facing MIMs give all four of the
    # ring's links, not two (doc/failures.md, 18).
    for x0, half, bit in UNITS:
        p, n = ("ip", "in") if half == "I" else ("qp", "qn")
        wc = SIZES[f"XB{half}{bit}"]
        bank_unit(top, x0, 1 if x0 < 0 or half == "I" else -1, bit, wc, p, n)


def trims(top):
    """I/Q trim units: bit k's m under its node's spine, a nearer the core with the
    switch under it; m's bottom plate and a's top plate meet on a TopVia1 between them."""
    rows = {}
    for side, half in ((-1, "I"), (1, "Q")):
        X = lambda u: side * (XF + u)         # noqa: E731
        for sv, pn in ((-1, "P"), (1, "N")):
            Y = lambda v: YC + sv * v         # noqa: E731
            def B(layer, u1, v1, u2, v2):     # noqa: E306
                box(top, layer, X(u1), Y(v1), X(u2), Y(v2))
            # spine: landed on the node's bus (v = 1.15), over every m
            B("Metal4", US - 0.4, 1.15, US + 0.4, VT)
            tm_landing(top, X(US), Y(VT))
            B("TopMetal1", UM - 0.1, VT - 0.82, UM + 1.59, V0[3] + 1.0)
            for k in range(4):
                name = f"XT{half}{k}{pn}"
                wa, wm = SIZES[name + "A"], SIZES[name + "M"]
                if wa > WA[k] or wm > WM[k]:
                    raise ValueError(f"{name}: MIMs {wa}, {wm} outgrow their slot")
                v0 = V0[k]
                for w, u1 in ((wa, UA - wa), (wm, UM)):
                    x, y = X(u1), Y(v0 + 0.6)
                    mim(top, w, min(x, X(u1 + w)), min(y, Y(v0 + 0.6 + w)))
                B("TopMetal1", UM - 0.1, v0 + 0.5, max(UM + 1.59, UM + wm + 0.1), v0 + 0.7 + wm)
                # a: m's bottom plate out to a TopVia1 under a's top plate
                B("Metal5", UA + 0.84, v0 + 0.6, UM, v0 + 2.9)
                put(top, pcell("via_stack", b_layer="Metal5", t_layer="TopMetal1",
                               vt1_columns=1, vt1_rows=1), X(UA + 1.15), Y(v0 + 1.42))
                B("TopMetal1", UA - 2.0, v0 + 0.6, UA + 1.97, v0 + 2.6)
                # a's bottom plate to the frame
                B("Metal5", -0.3, v0 + 0.1, UA - wa - 0.3, v0 + 1.1)
                vstack(top, "Metal3", "Metal5", X(0), Y(v0 + 0.6))
                # switch: 2^k x 4 um, in its ring under a
                ng = 2 ** (k + 1)
                wk = ng * 0.51 + 0.3
                if k not in rows:
                    rows[k], _ = mos_row(f"trim_sw{k}", "nmos", 2 * ng, 0.13, ng, [("vss", "a", "t")], 0,
                                         {"a": [0.5], "vss": [1.5]}, {"t": -0.33}, grow=-1)
                ur, vr = UA - 0.8 - wk, v0 + 1.8
                put(top, rows[k], X(ur), Y(vr), mx=side * sv < 0, rot=180 if side < 0 else 0)
                u1, u2 = UA + 0.6 - wk - 2.8, UA + 0.6
                tap_ring(top, "p", min(X(u1), X(u2)), min(Y(v0 + 0.3), Y(v0 + 5.0)),
                         max(X(u1), X(u2)), max(Y(v0 + 0.3), Y(v0 + 5.0)), 0.6)
                vstack(top, "Metal1", "Metal5", X(UA - 1.0), Y(v0 + 0.6))     # ring to a's plate
                B("Metal2", ur + 0.5, vr + 0.36, UA + 2.8, vr + 0.64)         # drain to m's plate
                vstack(top, "Metal2", "Metal5", X(UA + 2.5), Y(vr + 0.5))
                B("Metal2", u1, vr + 1.36, ur + 0.5, vr + 1.64)               # source to the ring
                vstack(top, "Metal1", "Metal2", X(u1 + 0.3), Y(vr + 1.5))
                B("Metal2", UR[k] - 0.3, vr - 0.47, ur + 0.8, vr - 0.19)      # gate to its riser
                vstack(top, "Metal2", "Metal3", X(UR[k]), Y(vr - 0.33))
        # risers from the p unit up through the n unit to the bit's line
        for k in range(4):
            x, y = X(UR[k]), YT[k]
            box(top, "Metal3", x - 0.145, YC - V0[k] - 1.47, x + 0.145, y)
            vstack(top, "Metal3", "Metal4", x, y)
            box(top, "Metal4", X(UR[k] - 0.3), y - 0.25, X(UO), y + 0.25)
            label(top, "Metal4", f"t{half.lower()}{k}", min(X(UO - 1.0), X(UO)), y - 0.25,
                  max(X(UO - 1.0), X(UO)), y + 0.25)


def pins(top):
    """Tank pins on TopMetal1 at the spines' landings, facing the inductors."""
    for side, p, n in ((-1, "ip", "in"), (1, "qp", "qn")):
        for sv, net in ((-1, p), (1, n)):
            x, y = side * (XF + US), YC + sv * VT
            label(top, "TopMetal1", net, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def build(path):
    top = LY.create_cell("addivq_core")
    band(top)
    mixers(top)
    pairs(top)
    fixed_mims(top)
    tail(top)
    shunts(top)
    frame(top)
    banks(top)
    trims(top)
    pins(top)
    LY.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/layout/addivq_core.gds")
