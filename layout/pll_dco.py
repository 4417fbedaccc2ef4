# Prilok DCO layout (pll_dco), writes build/gds/pll_dco.gds
import os
import gdstk

# Device sizes, as in spice/pll_dco.sp: (W, L, fingers) in um, or a unit's W and L.
RING_P = (192, 0.13, 24)       # xip of each stage
RING_N = (96, 0.13, 12)        # xin
RING_EN = (192, 0.13, 24)      # xen, in the row of xin with the same finger
RING_HOLD_W, RING_TAP_W = 1.0, (3.0, 1.5)  # xpu, and xtp with xtn
PARK_N, PARK_P, PARK_INV = (8, 0.13, 1), (16, 0.13, 2), (1.0, 0.5)  # xparkn, xparkp, W of the en inverter, or all None
SOURCE = (1892, 0.5, 236)      # xsource
IDCO_DIODE = (880, 0.5, 110)   # xdiode
VBN_COPY = (880, 0.5, 110)     # xnmirror
SINK = (602.3, 0.5, 75)        # xsink
VBN_DIODE = (272, 0.5, 34)     # xndiode
BAND_W, BAND_L = 6.4, 3.3      # band unit, drawn as two fingers of half the width
# band units in placement order: R reference, B base leg, F fine reference, X dummy, digits the legs
BAND_ROWS = ["4 3 4 R 2 1 B B 4 3 4", "4 3 4 F R 0 2 R 4 3 4", "4 3 4 R B X 2 F 4 3 4", "4 3 4 B 2 1 B R 4 3 4"]
# series switches: gate, drain and fingers, and the width of a finger
BAND_SWITCH_W = 4.5
SWITCHES = [("vdd", "db", 5), ("band4", "dband4", 16), ("band3", "dband3", 8), ("band2", "dband2", 4), ("band1", "dband1", 2), ("band0", "dband0", 1)]
FINE_W, FINE_L = 1.0, 4.0      # fine unit
# fine columns of two units a row over sixteen rows: digits the legs, D the diode, s the split column of legs 4 to 0
FINE_COLUMNS = "8 7 8 6 8 7 8 D 5 s D 8 7 8 6 8 7 8".split()
# fine leg, sum and dump switch finger W and fingers a side, driver PMOS W and fingers, driver NMOS W
FINE_SWITCHES = [(8, 4.0, 8, 8.0, 2, 4.0), (7, 4.0, 4, 4.0, 1, 2.0), (6, 4.0, 2, 2.0, 1, 1.0), (5, 4.0, 1, 1.0, 1, 0.5),
                 (4, 2.0, 1, 1.0, 1, 0.5), (3, 1.0, 1, 1.0, 1, 0.5), (2, 0.5, 1, 1.0, 1, 0.5), (1, 0.3, 1, 1.0, 1, 0.5),
                 (0, 0.3, 1, 1.0, 1, 0.5)]
CG = (96, 0.13, 24)            # xsumcg and xdumpcg
CG_AMP = (32, 0.5, 8)          # xsumamp and xdumpamp
CG_LOAD = (1.3, 3.3)           # xsumload and xdumpload
FINE_SUM = (102.4, 3.3, 32)    # xfsum
FINE_OUT = (19.2, 3.3, 6)      # xfout, on the same gate line
FINE_MIRROR_SPAN = 35          # widest row of the two, um
BYPASS = (8, 0.13, 2)          # xbypass, with xbypassdummy at half its width
RES_W, RES_L, RES_SPAN = 0.5, 26, 27  # xfilter, and the meander's width

# gate-line capacitor, cap_cmim plates (kit: 1.5 fF/um2 and 0.04 fF/um of edge, 5625 um2 a plate)
CAP_PF = 33.8
CAP_FF_UM2, CAP_FF_UM, CAP_MAX_UM2 = 1.5, 0.04, 5625
CAP_GAP_X, CAP_GAP_Y = 2000, 600  # the wider gap leaves room for vss vias 0.81 um from the plates

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
SALBLOCK, POLYRES, EXTBLOCK = (28, 0), (128, 0), (111, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}

lib = gdstk.Library(unit=1e-6, precision=1e-9)
top = lib.new_cell("pll_dco")


def nm(microns):
    return round(microns * 1000 / 5) * 5


def rect(layer, x0, y0, x1, y1):
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    top.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer[0], datatype=layer[1]))


def label(net, metal, x, y):
    top.add(gdstk.Label(net, (x / 1000, y / 1000), layer=METAL[metal][0], texttype=25))


def cuts(layer, x0, y0, x1, y1, size=160, space=180):
    nx, ny = max(1, (x1 - x0 + space) // (size + space)), max(1, (y1 - y0 + space) // (size + space))
    ox = x0 + (x1 - x0 - nx * size - (nx - 1) * space) // 10 * 5
    oy = y0 + (y1 - y0 - ny * size - (ny - 1) * space) // 10 * 5
    for i in range(nx):
        for j in range(ny):
            rect(layer, ox + i * (size + space), oy + j * (size + space), ox + i * (size + space) + size, oy + j * (size + space) + size)


def wire(metal, x0, y0, x1, y1, width=300):
    """A straight wire between two points, its ends covering vias there."""
    h = width // 2
    rect(METAL[metal], min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


def via(x, y, low, high):
    for level in range(low, high):
        rect(VIA[level], x - 95, y - 95, x + 95, y + 95)
        for metal in (level, level + 1):
            pad = 150 if metal in (low, high) else 200
            rect(METAL[metal], x - pad, y - pad, x + pad, y + pad)


def pcon(x, y):
    rect(POLY, x - 150, y - 150, x + 150, y + 150)
    rect(CONT, x - 80, y - 80, x + 80, y + 80)
    rect(METAL[1], x - 150, y - 150, x + 150, y + 150)


def tap(x0, y0, x1, y1, well=False):
    """A substrate tie, or a well tie with well=True (the well is drawn by the caller)."""
    rect(ACTIV, x0, y0, x1, y1)
    cuts(CONT, x0 + 70, y0 + 70, x1 - 70, y1 - 70)
    rect(METAL[1], x0 + 20, y0 + 20, x1 - 20, y1 - 20)
    if not well:
        rect(PSD, x0 - 30, y0 - 30, x1 + 30, y1 + 30)


def guard(x0, y0, x1, y1, width=500):
    for box in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0 + width, x0 + width, y1 - width), (x1 - width, y0 + width, x1, y1 - width)):
        tap(*box)
    for a, b in ((x0, x0 + width), (x1 - width, x1)):
        rect(METAL[1], a + 20, y0 + 20, b - 20, y1 - 20)


def row_width(gates, l):
    return 680 + (gates - 1) * 380 + gates * l


class Row:
    """A MOS row: strips and gates from left to right, strip None being an uncontacted series node."""

    def __init__(self, x, y, w, l, gates, strips, pmos=False, low=180, high=180):
        self.y0, self.y1, self.nets = y, y + w, strips
        self.sx, self.gx, left = [], [], x
        for i, net in enumerate(strips):
            end = i in (0, len(strips) - 1)
            width = 250 if net is None else 340 if end else 380
            self.sx.append(x + (150 if i == 0 else width - 150 if end else width // 2))
            if net is not None:
                c = self.sx[-1]
                cuts(CONT, c - 80, y + 70, c + 80, y + w - 70)
                rect(METAL[1], c - 110, y, c + 110, y + w)
            x += width
            if i < len(gates):
                rect(POLY, x, y - low, x + l, y + w + high)
                self.gx.append(x + l // 2)
                x += l
        self.x0, self.x1, self.l = left, x, l
        rect(ACTIV, left, y, x, y + w)
        if pmos:
            rect(PSD, left - 180, y - 300, x + 180, y + w + 300)

    def strap(self, i, y, width=220):
        """Run strip i's metal to height y."""
        x = self.sx[i]
        rect(METAL[1], x - width // 2, min(y, self.y0), x + width // 2, max(y, self.y1))

    def straps(self, net, y, via_up=0):
        for i, n in enumerate(self.nets):
            if n == net:
                self.strap(i, y)
                if via_up:
                    via(self.sx[i], y, 1, via_up)

    def bar(self, indices, y0, y1):
        """Join the given fingers with a poly bar between heights y0 and y1."""
        half = self.l // 2
        xs = [self.gx[i] for i in indices]
        rect(POLY, min(xs) - half, y0, max(xs) + half, y1)
        for x in xs:
            rect(POLY, x - half, min(y0, self.y0), x + half, max(y1, self.y1))


# band DAC: two rows of two-finger units, then the series switches
BAND_DRAIN = {"R": "ibias", "B": "db", "F": "fgate", "X": "vss", **{k: f"dband{k}" for k in "43210"}}
BAND_TRACKS = ["db", "dband4", "dband3", "dband2", "dband1", "dband0", "fgate"]


def band_row(x, y, order):
    """One row of units over its gate tracks (ibias, gline) and substrate tie, under its drain tracks."""
    fw, l = nm(BAND_W / 2), nm(BAND_L)
    strips, gates = ["vss", "vss"], ["vss"]
    for unit in order.split():
        strips += [BAND_DRAIN[unit], "vss"]
        gates += ["vss" if unit == "X" else "ibias" if unit == "R" else "gline"] * 2
    strips.append("vss")
    gates.append("vss")
    ya = y + 2750
    row = Row(x, ya, fw, l, gates, strips, low=550)
    tracks = {"ibias": y + 1100, "gline": y + 1700} | {net: ya + fw + 700 + 600 * i for i, net in enumerate(BAND_TRACKS)}
    tap(x - 300, y, row.x1 + 300, y + 500)
    for i, net in enumerate(strips):
        if net == "ibias":  # reference units are diodes, so each drain ties to its two gates
            row.strap(i, ya - 400)
            wire(1, row.gx[i - 1], ya - 400, row.gx[i], ya - 400)
            continue
        row.strap(i, y + 400 if net == "vss" else tracks[net])
        if net != "vss":
            via(row.sx[i], tracks[net], 1, 2)
    for gx, net in zip(row.gx, gates):
        pcon(gx, ya - 400)
        rect(METAL[1], gx - 110, ya - 400, gx + 110, y + 400 if net == "vss" else tracks[net])
        if net != "vss":
            via(gx, tracks[net], 1, 2)
    for net, ty in tracks.items():
        wire(2, x - 1200, ty, row.x1 + 600 + 600 * len(BAND_TRACKS), ty)
    return row, tracks


def band(x, y):
    assert len({len(order.split()) for order in BAND_ROWS}) == 1, "band rows of equal length"
    pitch = nm(BAND_W / 2) + 7650
    rows = [band_row(x, y + pitch * n, order) for n, order in enumerate(BAND_ROWS)]
    (a, ta), (b, tb) = rows[0], rows[-1]
    wire(1, x - 400, y + 250, x - 400, y + (len(rows) - 1) * pitch + 250)
    # join the rows' tracks
    for xt, nets in ((a.x1 + 600, BAND_TRACKS), (x - 900, ["ibias", "gline"])):
        for i, net in enumerate(nets):
            for _, tracks in rows:
                via(xt + 600 * i, tracks[net], 2, 3)
            wire(3, xt + 600 * i, ta[net], xt + 600 * i, tb[net])

    # switch islands over the last row's drain tracks
    ys = tb["fgate"] + 1550
    sw_w, xi, pads = nm(BAND_SWITCH_W), x + 300, {}
    for gate, drain, fingers in SWITCHES:
        strips = [("idco", drain)[i % 2] for i in range(fingers + 1)]
        row = Row(xi, ys, sw_w, 130, [gate] * fingers, strips, high=650)
        row.bar(range(fingers), ys + sw_w + 250, ys + sw_w + 650)
        rect(POLY, xi - 500, ys + sw_w + 250, row.gx[0], ys + sw_w + 650)
        pcon(xi - 350, ys + sw_w + 450)
        pads[gate] = (xi - 350, ys + sw_w + 450)
        for i, net in enumerate(strips):
            if net == "idco":
                row.strap(i, ys + sw_w + 1250)
            else:  # down on metal 3, past the last row's own drain straps
                row.strap(i, ys - 450)
                via(row.sx[i], ys - 450, 1, 3)
                wire(3, row.sx[i], ys - 450, row.sx[i], tb[net])
                via(row.sx[i], tb[net], 2, 3)
        xi = row.x1 + 800
    rect(METAL[1], x, ys + sw_w + 1000, xi, ys + sw_w + 1500)
    return {"a": a, "b": b, "ta": ta, "tb": tb, "pads": pads, "idco_y": ys + sw_w + 1250, "x1": xi, "y1": ys + sw_w + 1500,
            "tracks_y1": max(tb.values()) + 150}


# fine DAC, one poly line per gate column across sixteen diffusion rows
FINE_TRACKS = [f"dfine{k}" for k in range(8, -1, -1)]


def fine(x, y, rows=16):
    fw, l, pitch = nm(FINE_W), nm(FINE_L), nm(FINE_W) + 400
    strips = ["vdd", "vdd"]
    for column in FINE_COLUMNS:
        strips += ["fgate" if column == "D" else "small" if column == "s" else f"dfine{column}", "vdd"]
    strips.append("vdd")
    widths = [340] + [420] * (len(strips) - 2) + [340]
    sx, gx, edge = [], [], x
    for i, width in enumerate(widths):
        sx.append(edge + (150 if i == 0 else width - 150 if i == len(widths) - 1 else width // 2))
        edge += width
        if i < len(widths) - 1:
            gx.append(edge + l // 2)
            edge += l
    x1, top_y = edge, y + (rows - 1) * pitch + fw
    small = strips.index("small")
    skip = small  # fine0 is one unit, so in the top row the unit right of the split column is left out
    for r in range(rows):
        yr = y + r * pitch
        pieces = [(x, x1)] if r < rows - 1 else [(x, gx[skip] - l // 2 - 70), (gx[skip] + l // 2 + 70, x1)]
        for a, b in pieces:
            rect(ACTIV, a, yr, b, yr + fw)
        for i, c in enumerate(sx):
            shift = 0 if r < rows - 1 or i not in (small, small + 1) else -20 if i == small else 20
            cuts(CONT, c + shift - 80, yr + 70, c + shift + 80, yr + fw - 70)
    rect(PSD, x - 180, y - 300, x1 + 180, top_y + 300)
    for i, g in enumerate(gx):
        dummy = i in (0, len(gx) - 1)
        rect(POLY, g - l // 2, y - (600 if dummy else 250), g + l // 2, top_y + 180)
    rect(POLY, gx[1] - l // 2, y - 650, gx[-2] + l // 2, y - 250)

    # drains up to the tracks, sources down to the tie, diode drains to the gate line
    tracks = {net: top_y + 1600 + 600 * i for i, net in enumerate(FINE_TRACKS)}
    for i, net in enumerate(strips):
        if net == "vdd":
            rect(METAL[1], sx[i] - 130, y - 1500, sx[i] + 130, top_y + 900)
        elif net == "fgate":
            rect(METAL[1], sx[i] - 130, y - 450, sx[i] + 130, top_y)
            via(sx[i], y - 450, 1, 2)
        elif net != "small":
            rect(METAL[1], sx[i] - 130, y, sx[i] + 130, tracks[net])
            via(sx[i], tracks[net], 1, 2)
    # The split column holds fine4 in rows 0-7, fine3 in 8-11, fine2 in 12-13, fine1 in 14 and fine0 in 15.
    # Each piece but the top one leaves sideways to its own metal 1 line over a neighbouring gate line.
    slack = (420 + l - 1420) // 30 * 10
    c, near, far = sx[small], 480 + slack, 420 + l - 460 - slack
    runs = {4: (0, 8, 3, -far), 3: (8, 12, 9, -near), 2: (12, 14, 12, far), 1: (14, 15, 14, near)}
    for k, (first, last, at, offset) in runs.items():
        rect(METAL[1], c - 130, y + first * pitch, c + 130, y + (last - 1) * pitch + fw)
        yj = y + at * pitch + fw // 2
        wire(1, c, yj, c + offset, yj)
        wire(1, c + offset, yj, c + offset, tracks[f"dfine{k}"])
        via(c + offset, tracks[f"dfine{k}"], 1, 2)
    rect(METAL[1], c - 130, y + (rows - 1) * pitch, c + 130, tracks["dfine0"])
    via(c, tracks["dfine0"], 1, 2)

    # gate bar contacts and the fgate line under the array
    for g in gx[1:-1:2]:
        pcon(g, y - 450)
        via(g, y - 450, 1, 2)
    wire(2, x, y - 450, x1, y - 450)
    for g, s in ((gx[0], sx[0]), (gx[-1], sx[-1])):
        pcon(g, y - 450)
        wire(1, s, y - 450, g, y - 450)

    # well ties under and over the array, the upper one contacted under the source straps only
    tap(x - 100, y - 1700, x1 + 100, y - 1200, well=True)
    rect(ACTIV, x - 100, top_y + 500, x1 + 100, top_y + 1000)
    for i, net in enumerate(strips):
        if net == "vdd":
            cuts(CONT, sx[i] - 80, top_y + 570, sx[i] + 80, top_y + 930)
    rect(NWELL, x - 400, y - 1940, x1 + 400, top_y + 1240)
    for net, ty in tracks.items():
        wire(2, x - 600, ty, x1 + 600, ty)
    return {"x1": x1, "tracks": tracks, "top": top_y, "fgate_y": y - 450, "vdd_y": y - 1450, "sx": sx, "gx": gx}


# sum/dump switch pairs over the fine tracks, their drivers above
def switches(x, y, tracks):
    """Switch pairs from height y; tracks holds the fine drain tracks below."""
    xi, ends = x, {}
    rail, p_top = y + 6800, y + 12000
    n_bottom = p_top + 1400
    for k, w, n, wp, ngp, wn in FINE_SWITCHES:
        w, wp, wn = nm(w), nm(wp), nm(wn)
        strips, gates = ["sum"], []
        for unit in range(n):
            gates += [f"nfine{k}", f"fine{k}"] if unit % 2 == 0 else [f"fine{k}", f"nfine{k}"]
            strips += [f"dfine{k}", "dump" if unit % 2 == 0 else "sum"]
        row = Row(xi, y, w, 130, gates, strips, pmos=True)
        on = [i for i, g in enumerate(gates) if g == f"nfine{k}"]
        off = [i for i, g in enumerate(gates) if g == f"fine{k}"]
        row.bar(on, y - 800, y - 400)
        rect(POLY, xi - 500, y - 800, row.gx[on[0]], y - 400)
        row.bar(off, y + w + 400, y + w + 800)
        rect(POLY, xi - 500, y + w + 400, row.gx[off[0]], y + w + 800)
        pcon(xi - 350, y - 600)
        pcon(xi - 350, y + w + 600)
        for i, net in enumerate(strips):
            if net.startswith("dfine"):
                row.strap(i, y - 1300)
                via(row.sx[i], y - 1300, 1, 3)
                wire(3, row.sx[i], y - 1300, row.sx[i], tracks[net])
                via(row.sx[i], tracks[net], 2, 3)
            else:
                yt = y + 5500 + 600 * (net == "dump")
                row.strap(i, yt)
                via(row.sx[i], yt, 1, 2)

        # driver inverter
        pw = wp // ngp
        p = Row(xi, p_top - pw, pw, 130, ["in"] * ngp, ["vdd", "out", "vdd"][:ngp + 1], pmos=True, high=400)
        nrow = Row(xi, n_bottom, wn, 130, ["in"], ["vss", "out"], low=700)
        rect(POLY, xi - 500, p_top + 400, p.gx[-1] + 65, p_top + 700)
        pcon(xi - 350, p_top + 550)
        rect(METAL[1], p.sx[1] - 110, p_top - pw, p.sx[1] + 110, n_bottom + wn)
        p.straps("vdd", rail + 250)
        nrow.straps("vss", n_bottom + 4700)

        # nfine up to the driver output
        wire(2, xi - 350, y - 600, xi - 1000, y - 600)
        via(xi - 350, y - 600, 1, 2)
        via(xi - 1000, y - 600, 2, 3)
        wire(3, xi - 1000, y - 600, xi - 1000, p_top + 1150)
        via(xi - 1000, p_top + 1150, 2, 3)
        wire(2, xi - 1000, p_top + 1150, p.sx[1], p_top + 1150)
        via(p.sx[1], p_top + 1150, 1, 2)
        # fine up past the driver input to the port
        via(xi - 350, y + w + 600, 1, 3)
        via(xi - 350, p_top + 550, 1, 3)
        wire(3, xi - 350, y + w + 600, xi - 350, n_bottom + 5600)
        ends[k] = (xi - 350, n_bottom + 5600)
        xi = row.x1 + 1400
    for yt in (y + 5500, y + 6100):
        wire(2, x - 600, yt, xi, yt)
    tap(x - 1200, rail, xi, rail + 500, well=True)
    tap(x - 1200, n_bottom + 4500, xi, n_bottom + 5000)
    rect(NWELL, x - 1440, y - 2000, xi + 240, p_top + 600)
    return {"x1": xi, "ports": ends, "sum_y": y + 5500, "dump_y": y + 6100, "vdd_y": rail + 250, "vss_y": n_bottom + 4750}


# folded rows
def finger(device):
    w, l, fingers = device
    return nm(w / fingers), nm(l), fingers


def folded(x, y, source, parts, span, pmos=False, diode=None, left=False):
    """Devices on one gate line with one source net, in rows filling levels no wider than span, stacked up from (x, y).

    Every level has its tie under it and each row its drain line over it, with one more tie on top. The gate line
    runs up the left side, the ties join on the right, and each drain net gets its own metal 3 line right of the
    ties (or with left, left of the gate line), reached on metal 2 at its own height over the row. The diode's
    drain line reaches the gate line at the bottom."""
    levels, xk = [[]], x
    for net, device in parts:
        w, l, n = finger(device)
        while n:
            count = min(n, (x + span - xk - 300) // (l + 380) // 2 * 2)
            if count < 2:
                levels.append([])
                xk = x
                continue
            levels[-1].append((xk, net, w, l, count))
            xk += row_width(count, l) + 1000
            n -= count
    rows, yk = [], y
    for level in levels:
        top = yk + max(w for _, _, w, _, _ in level) + 600
        for j, (xk, net, w, l, count) in enumerate(level):
            strips = ([source, net] * count)[:count + 1]
            row = Row(xk, yk, w, l, ["gate"] * count, strips, pmos=pmos)
            row.bar(range(count), yk - 800, yk - 400)
            rect(POLY, x - 500 if j == 0 else level[j - 1][0], yk - 800, row.gx[0], yk - 400)
            row.straps(source, yk - 1750)
            row.straps(net, top)
            drains = [row.sx[i] for i, strip in enumerate(strips) if strip == net]
            wire(1, drains[0], top, drains[-1], top)
            rows.append((row, yk, top + 600 * (j if left else len(level) - 1 - j), net, drains[0 if left else -1], top))
        pcon(x - 350, yk - 600)
        yk = top + 2400
    x1 = max(row.x1 for row, *_ in rows)
    ties = sorted({y0 - 1750 for _, y0, *_ in rows}) + [max(top for *_, top in rows) + 850]
    for tie in ties:
        tap(x, tie - 250, x1 + 500, tie + 250, well=pmos)
    wire(1, x1 + 350, ties[0], x1 + 350, ties[-1])
    wire(1, x - 350, y - 600, x - 350, rows[-1][1] - 600)

    # drain lines on metal 3 right of the ties
    base, nets = x1 + 1200, {}
    for net, _ in parts:
        xr = x - 1050 - 600 * len(nets) if left else base + 600 * len(nets)
        lines = [line for _, _, line, name, _, _ in rows if name == net]
        nets[net] = (xr, lines)
        for _, _, line, name, end, top in rows:
            if name == net:
                via(end, top, 1, 2)
                wire(2, end, top, end, line)
                wire(2, end, line, xr, line)
                via(xr, line, 2, 3)
        wire(3, xr, min(lines), xr, max(lines))
    if diode:
        xr, lines = nets[diode]
        via(x - 350, y - 600, 1, 2)
        wire(2, x - 350, y - 600, xr, y - 600)
        via(xr, y - 600, 2, 3)
        wire(3, xr, y - 600, xr, min(lines))
    if pmos:
        rect(NWELL, x - 700, ties[0] - 490, x1 + 740, ties[-1] + 490)
    return {"nets": nets, "x1": x1 + 650 if left else base + 600 * len(nets) - 300, "y1": ties[-1] + 250, "ties": ties,
            "tie_x": x1 + 350}


def stack_row(k, n_in, n_en):
    """Gates and strips of a stage's NMOS with its enable device below it, the enable's extra fingers spread in pairs."""
    assert n_en >= n_in and n_in % 2 == 0 == n_en % 2, "even fingers, no fewer enable than input"
    gates, strips, units, extra = [], ["sv"], n_in // 2, (n_en - n_in) // 2
    for i in range(units):
        gates += ["en", "in", "in", "en"]
        strips += [f"a{k}", f"n{k}", f"a{k}", "sv"]
        for _ in range((i + 1) * extra // units - i * extra // units):
            gates += ["en", "en"]
            strips += [f"a{k}", "sv"]
    return gates, strips


def ring(x, y):
    (wp, lp, np_), (wn, ln, nn), (_, _, ne) = finger(RING_P), finger(RING_N), finger(RING_EN)
    assert finger(RING_EN)[:2] == (wn, ln), "xin and xen share a row"
    hold, tap_p, tap_n = nm(RING_HOLD_W), nm(RING_TAP_W[0]), nm(RING_TAP_W[1])
    xc = x + 3000
    one = row_width(1, 130)
    stage_w = max(row_width(np_, lp) + 300 + one, row_width(len(stack_row(0, nn, ne)[0]), ln)) + 300 + one
    span = max(3 * stage_w + 2 * 1360, 20000)

    # sink and vbn diode, their drain lines left of the ring
    sink = folded(xc + 500, y + 3000, "vss", [("sv", SINK), ("vbn", VBN_DIODE)], span, diode="vbn", left=True)
    wire(1, sink["tie_x"], y + 250, sink["tie_x"], sink["ties"][0])
    ysv = sink["y1"] + 200
    yn0 = ysv + 1800
    yn1 = yn0 + wn
    yp0 = yn1 + 1900
    yp1 = yp0 + wp

    stages, xk = [], xc + 500
    for k in range(3):
        n, en = f"n{k}", "en" if k == 0 else "vdd"
        ip = Row(xk, yp0, wp, lp, [n] * np_, ["pv", n] * (np_ // 2) + ["pv"], pmos=True)
        gates, strips = stack_row(k, nn, ne)
        stack = Row(xk, yn0, wn, ln, gates, strips)
        ins = [stack.gx[i] for i, g in enumerate(gates) if g == "in"]
        stack.bar([i for i, g in enumerate(gates) if g == "en"], yn0 - 800, yn0 - 400)
        rect(POLY, xk - 500, yn0 - 800, stack.gx[0], yn0 - 400)
        pcon(xk - 350, yn0 - 600)
        rect(POLY, min(ip.gx + ins) - lp // 2, yn1 + 400, max(ip.gx + ins) + lp // 2, yn1 + 800)
        for g in ip.gx:
            rect(POLY, g - lp // 2, yn1 + 400, g + lp // 2, yp0)
        for g in ins:
            rect(POLY, g - ln // 2, yn1, g + ln // 2, yn1 + 800)
        ip.straps("pv", yp1 + 650)
        ip.straps(n, yn1 + 1350)
        stack.straps(n, yn1 + 1350)
        stack.straps("sv", ysv + 250)
        stack.straps(f"a{k}", yn0 + 2000, via_up=2)
        wire(2, stack.sx[1], yn0 + 2000, stack.sx[-2], yn0 + 2000)

        # hold-up device and tap inverter
        pu = Row(ip.x1 + 300, yp0, hold, 130, [en], [n, "vdd"], pmos=True, high=600)
        pcon(pu.gx[0], yp0 + hold + 450)
        pu.strap(0, yn1 + 1350)
        xt = max(pu.x1, stack.x1) + 300
        tp = Row(xt, yp0, tap_p, 130, [n], ["pv", f"ph{k}"], pmos=True)
        tn = Row(xt, yn1 - tap_n, tap_n, 130, [n], ["sv", f"ph{k}"])
        rect(PSD, ip.x1, yp0 - 300, xt, yp0 + hold + 300)
        gt = tp.gx[0]
        rect(POLY, gt - 65, yn1, gt + 65, yp0)
        rect(POLY, gt - 500, yn1 + 1200, gt, yn1 + 1500)
        pcon(gt - 350, yn1 + 1350)
        rect(METAL[1], ip.sx[1] - 110, yn1 + 1100, gt - 200, yn1 + 1600)
        tp.strap(0, yp1 + 650)
        tn.strap(0, ysv + 250)
        rect(METAL[1], tp.sx[1] - 110, yn1 - tap_n, tp.sx[1] + 110, yp0 + tap_p)
        yph = yn1 - 300 - 550 * k
        via(tp.sx[1], yph, 1, 2)
        stages.append((xk, ip, stack, pu, tp, yph))
        xk = tp.x1 + 1360

    # each stage's gate bar reaches back under the previous tap inverter's output to its gate line
    for k in (1, 2):
        gt = stages[k - 1][4].gx[0]
        rect(POLY, gt, yn1 + 400, stages[k][1].gx[0], yn1 + 800)
    x0 = stages[0][0]
    rect(POLY, x0 - 500, yn1 + 400, stages[0][1].gx[0], yn1 + 800)
    pcon(x0 - 350, yn1 + 600)
    via(x0 - 350, yn1 + 600, 1, 2)
    gt2 = stages[2][4].gx[0]
    via(gt2 - 700, yn1 + 1350, 1, 2)
    wire(2, gt2 - 700, yn1 + 1350, gt2 - 700, yn1 + 600)
    wire(2, gt2 - 700, yn1 + 600, x0 - 350, yn1 + 600)

    # rail park: its switches right of the stages, the en inverter beside the guard ring
    park_x1 = 0
    if PARK_N:
        (wpn, _, npn), (wpp, _, npp), (wi, wo) = finger(PARK_N), finger(PARK_P), (nm(PARK_INV[0]), nm(PARK_INV[1]))
        xb = xk
        pn = Row(xb, yn0, wpn, 130, ["en_b"] * npn, (["sv", "pv"] * npn)[:npn + 1], high=600)
        xp = pn.x1 + 600
        pp = Row(xp, yp0, wpp, 130, ["en"] * npp, (["pv", "sv"] * npp)[:npp + 1], pmos=True, low=600)
        xi = max(pn.x1, pp.x1) + 800
        inn = Row(xi, yn1 - wo, wo, 130, ["en"], ["en_b", "vss"])
        inp = Row(xi, yp0, wi, 130, ["en"], ["en_b", "vdd"], pmos=True)
        g = inn.gx[0]
        rect(POLY, g - 65, yn1, g + 65, yp0)
        rect(METAL[1], inn.sx[0] - 110, yn1 - wo, inn.sx[0] + 110, yp0 + wi)
        rect(POLY, g, yn1 + 1150, g + 500, yn1 + 1450)
        pcon(g + 350, yn1 + 1300)
        pcon(pn.gx[0], yn1 + 450)
        wire(1, pn.gx[0], yn1 + 450, inn.sx[0], yn1 + 450)
        pp.bar(range(npp), yp0 - 800, yp0 - 400)
        xpc = (pp.gx[0] + pp.gx[-1]) // 2
        pcon(xpc, yn1 + 1300)
        rect(POLY, xpc - 150, yn1 + 1300, xpc + 150, yp0 - 400)
        pn.straps("sv", ysv + 250)
        pp.straps("pv", yp1 + 650)
        for row, net, yv, yr in ((pn, "pv", yn0 + 1000, yp1 + 650), (pp, "sv", yp0 + 1000, ysv + 250)):
            for i, strip in enumerate(row.nets):
                if strip == net:
                    via(row.sx[i], yv, 1, 3)
                    wire(3, row.sx[i], yv, row.sx[i], yr)
                    via(row.sx[i], yr, 1, 3)
        # en from stage 0 on metal 4, then up and across on metal 2
        xe0, xe = stages[0][3].gx[0] - 250, xp + 100
        via(xe0, yn0 + 1000, 3, 4)
        wire(4, xe0, yn0 + 1000, xe, yn0 + 1000)
        via(xe, yn0 + 1000, 3, 4)
        wire(3, xe, yn0 + 1000, xe, yn1 + 1300)
        via(xe, yn1 + 1300, 2, 3)
        wire(2, xe, yn1 + 1300, g + 350, yn1 + 1300)
        via(xpc, yn1 + 1300, 1, 2)
        via(g + 350, yn1 + 1300, 1, 2)
        park_x1 = inp.x1 + 300

    ytop = yp1 + 1350
    # vdd or en to the hold-up gate and enable bar
    for k, (xk, ip, stack, pu, tp, yph) in enumerate(stages):
        xv = pu.sx[1] + 50
        via(xv, yp0 + hold // 2, 1, 3)
        wire(3, xv, yn0 - 600 if k else yp0 + hold // 2, xv, ytop)
        via(xv, ytop, 1, 3)
        via(xk - 350, yn0 - 600, 1, 2)
        if k:
            wire(2, xk - 350, yn0 - 600, xv, yn0 - 600)
            via(xv, yn0 - 600, 2, 3)
            via(pu.gx[0], yp0 + hold + 450, 1, 2)
            wire(2, pu.gx[0], yp0 + hold + 450, xv, yp0 + hold + 450)
            via(xv, yp0 + hold + 450, 2, 3)
        else:
            xe = pu.gx[0] - 250
            wire(2, x - 1500, yn0 - 600, xe, yn0 - 600)
            via(xe, yn0 - 600, 2, 3)
            wire(3, xe, yn0 - 600, xe, yp0 + hold + 450)
            via(xe, yp0 + hold + 450, 1, 3)

    if PARK_N:
        via(inp.sx[1], yp0 + wi // 2, 1, 3)
        wire(3, inp.sx[1], yp0 + wi // 2, inp.sx[1], ytop)
        via(inp.sx[1], ytop, 1, 3)

    # rails, well tie over the stages, guard ring; the source block over the ring takes pv and vbn on from the left
    x1 = max(sink["x1"], stages[-1][4].x1 + 300, park_x1)
    (xsv, sv), (xn, low) = sink["nets"]["sv"], sink["nets"]["vbn"]
    rect(METAL[1], xsv - 300, ysv, x1, ysv + 500)
    rect(METAL[1], xsv - 300, yp1 + 400, x1, yp1 + 900)
    wire(3, xsv, max(sv), xsv, ysv + 250)
    via(xsv, ysv + 250, 1, 3)
    via(xsv, yp1 + 650, 1, 3)
    tap(xc, ytop - 250, x1, ytop + 250, well=True)
    rect(NWELL, xc - 700, yn1 + 1200, x1 + 700, ytop + 490)
    xg, yg = x1 + 1500, ytop + 1450
    guard(x, y, xg, yg)
    if PARK_N:  # the inverter's source to the guard ring
        wire(1, inn.sx[1], yn1 - wo // 2, xg - 250, yn1 - wo // 2)
    # phases out to the nearer side
    ends = [x - 1500, xg + 1000, xg + 1000]
    for (xk, ip, stack, pu, tp, yph), xo in zip(stages, ends):
        wire(2, tp.sx[1], yph, xo, yph)
    return {"y0": y, "x1": xg, "y1": yg, "en": (x - 1500, yn0 - 600), "vdd_y": ytop, "block_x": xc + 500,
            "pv": (xsv, yp1 + 650), "vbn": (xn, max(low)), "ph": [(xo, s[5]) for s, xo in zip(stages, ends)]}


# gate-line filter resistor
def resistor(x, y):
    """Meander from (x, y), with its two head contacts, left then right.

    The stripe count keeps the meander near RES_SPAN wide, and the stripe length is trimmed so that
    Magic extracts the schematic's l with b=0 (Magic adds two widths for every bend)."""
    w, pitch = nm(RES_W), nm(RES_W) + 180
    stripes = 2 * max(1, round(RES_SPAN * 1000 / pitch / 2))
    while True:
        length = nm((RES_L * 1000 - 2400 - (stripes - 1) * (180 + 2 * w)) / stripes / 1000)
        if length >= 2000 or stripes == 2:
            break
        stripes -= 2
    top = y + length
    for i in range(stripes):
        xs = x + i * pitch
        rect(POLYRES, xs, y - (1200 if i in (0, stripes - 1) else 0), xs + w, top)
        if i < stripes - 1:
            yb = top if i % 2 == 0 else y - w
            rect(POLYRES, xs, yb, xs + pitch + w, yb + w)
    x1 = x + (stripes - 1) * pitch + w
    heads = []
    for xs in (x, x1 - w):
        rect(POLY, xs, y - 1630, xs + w, y - 1200)
        rect(CONT, xs + 70, y - 1560, xs + w - 70, y - 1400)
        rect(METAL[1], xs + 20, y - 1630, xs + w - 20, y - 1330)
        heads.append((xs + w // 2, y - 1480))
    rect(SALBLOCK, x - 200, y - 1200, x1 + 200, top + w + 200)
    for layer in (PSD, EXTBLOCK):
        rect(layer, x - 180, y - 1810, x1 + 180, top + w + 180)
    return {"heads": heads, "y1": top + w + 200}


def common_gate(x, y):
    """Both regulated common-gate stages from (x, y), level with the switch pairs; amplifiers and loads above the sum and dump tracks."""
    (wc, lc, nc), (wa, la, na), (wl, ll) = finger(CG), finger(CG_AMP), (nm(CG_LOAD[0]), nm(CG_LOAD[1]))
    assert wc <= 4000 and wa <= 4000, "the stages and amplifiers fit under the sum and dump tracks"
    rows, xs = {}, x
    for name, drain in (("sum", "fsum"), ("dump", "vss")):
        row = Row(xs, y, wc, lc, [f"{name}gate"] * nc, [name, drain] * (nc // 2) + [name], pmos=True)
        row.bar(range(nc), y - 800, y - 400)
        rect(POLY, xs - 500, y - 800, row.gx[0], y - 400)
        pcon(xs - 350, y - 600)
        tap(xs - 100, y - 2000, row.x1 + 100, y - 1500, well=True)
        row.straps(name, y - 1750)
        row.straps(name, y + 5500 + 600 * (name == "dump"), via_up=2)
        row.straps(drain, y + 2000, via_up=2)
        wire(2, row.sx[1], y + 2000, row.sx[-2], y + 2000)
        rect(NWELL, xs - 700, y - 2240, row.x1 + 400, y + 4400)  # the well is the stage's own source
        rows[name] = row
        xs = row.x1 + 3000

    # amplifiers in a vdd well, loads over them
    ya, xs = y + 7400, x
    yl = ya + wa + 2000
    for name in ("sum", "dump"):
        amp = Row(xs, ya, wa, la, [name] * na, ["vdd", f"{name}gate"] * (na // 2) + ["vdd"], pmos=True)
        amp.bar(range(na), ya - 800, ya - 400)
        rect(POLY, xs - 500, ya - 800, amp.gx[0], ya - 400)
        pcon(xs - 350, ya - 600)
        amp.straps("vdd", ya + wa + 750)
        amp.straps(f"{name}gate", ya + 2000, via_up=2)
        load = Row(xs, yl, wl, ll, ["gline"], [f"{name}gate", "vss"], low=600)
        pcon(load.gx[0], yl - 450)
        load.strap(1, yl + wl + 650)
        # gate line from the cg bar up past the amplifier drains to the load drain
        xg, cg = rows[name].x0 - 1000, rows[name].x0 - 350
        via(cg, y - 600, 1, 2)
        wire(2, cg, y - 600, xg, y - 600)
        via(xg, y - 600, 2, 3)
        wire(3, xg, y - 600, xg, yl + 250)
        via(xg, ya + 2000, 2, 3)
        wire(2, min(xg, amp.sx[1]), ya + 2000, max(xg, amp.sx[-2]), ya + 2000)
        via(xg, yl + 250, 2, 3)
        wire(2, xg, yl + 250, load.sx[0], yl + 250)
        via(load.sx[0], yl + 250, 1, 2)
        rows[name + "amp"], rows[name + "load"] = amp, load
        xs = amp.x1 + 1000
    # amplifier gates from the sum and dump tracks
    xs = x - 350
    via(xs, ya - 600, 1, 3)
    wire(3, xs, ya - 600, xs, y + 5500)
    via(xs, y + 5500, 2, 3)
    xd = rows["dumpamp"].x0 - 350
    via(xd, ya - 600, 1, 2)
    wire(2, xd, ya - 600, xd, y + 6100)
    x1, xw = rows["dump"].x1, max(rows["dumpamp"].x1 + 320, rows["dump"].x0 + 460)  # the vdd drop keeps clear of the dump gate line
    tap(x - 700, ya + wa + 500, xw, ya + wa + 1000, well=True)
    rect(NWELL, x - 940, ya - 900, xw + 240, ya + wa + 1240)
    tap(x - 700, yl + wl + 400, xw, yl + wl + 900)
    return {"x0": x, "x1": x1, "fsum_y": y + 2000, "vss_y": y + 2000, "fsum_x": rows["sum"].sx[-2], "vss_x": rows["dump"].sx[-2],
            "gline": [(rows[n].gx[0], yl - 450) for n in ("sumload", "dumpload")], "vdd_y": ya + wa + 750, "ptap_y": yl + wl + 650,
            "vdd_x": xw - 500}


def filter_switch(x, y):
    """Bypass switch with its half-size dummy and the inverter for the dummy, from (x, y)."""
    w, l, n = finger(BYPASS)
    dummies = n // 2
    yg, yi = y + w // 4, y + w * 3 // 4
    strips = ["gline"] * (dummies + 1) + ["ibias", "gline"] * (n // 2)
    row = Row(x, y, w, l, ["bypass_b"] * dummies + ["filter_bypass"] * n, strips, high=600)
    row.bar(range(dummies, dummies + n), y - 800, y - 400)
    row.bar(range(dummies), y + w + 300, y + w + 600)
    pcon(row.gx[0], y + w + 450)
    gate = ((row.gx[dummies] + row.gx[-1]) // 2, y - 600)
    pcon(*gate)
    for i, net in enumerate(strips):
        via(row.sx[i], yg if net == "gline" else yi, 1, 2)
    wire(2, row.sx[-2], yi, row.x0 - 1000, yi)  # ibias, on towards the resistor head
    wire(2, row.sx[0], yg, row.sx[-1], yg)
    xi = row.x1 + 1500
    p = Row(xi, y + 2500, 1000, 130, ["filter_bypass"], ["vdd", "bypass_b"], pmos=True, low=900)
    nrow = Row(xi, y, 500, 130, ["filter_bypass"], ["vss", "bypass_b"], high=900)
    rect(POLY, xi - 500, y + 1400, p.gx[0] + 65, y + 1700)
    pcon(xi - 350, y + 1550)
    rect(METAL[1], p.sx[1] - 110, y, p.sx[1] + 110, y + 3500)
    nrow.strap(0, y - 1200)
    tap(xi - 900, y + 2500, xi - 400, y + 3500, well=True)
    rect(METAL[1], xi - 880, y + 3000, p.sx[0] + 110, y + 3480)
    rect(NWELL, xi - 1140, y + 2000, p.x1 + 400, y + 3810)
    return {"row": row, "inv_p": p, "inv_n": nrow, "in": (xi - 350, y + 1550), "dummy_gate": (row.gx[0], y + w + 450),
            "gate": gate, "out_x": p.sx[1], "x1": p.x1, "vdd": (xi - 500, y + 3240), "gline_y": yg, "ibias_y": yi,
            "y1": y + max(w + 600, 3810)}


def fine_mirror(x, y):
    """The fine sum diode and its output device, from (x, y)."""
    block = folded(x, y, "vss", [("fsum", FINE_SUM), ("idco", FINE_OUT)], FINE_MIRROR_SPAN * 1000, diode="fsum")
    (xs, fsum), (xo, idco) = block["nets"]["fsum"], block["nets"]["idco"]
    return {"fsum": (xs, max(fsum)), "idco": (xo, max(idco)), "x1": block["x1"], "vss": (block["tie_x"], block["ties"][0]),
            "y1": block["y1"]}


def plate_fF(w, l):
    return CAP_FF_UM2 * w * l / 1e6 + CAP_FF_UM * 2 * (w + l) / 1000


def plate_rows(x0, x1, want, height=None):
    """Equal MIM plates across x0..x1, as few rows as hold want fF, or all that fit in height: (w, l, rows, columns)."""
    columns = -(-(x1 - x0 + CAP_GAP_X) // (75000 + CAP_GAP_X))
    w = ((x1 - x0 + CAP_GAP_X) // columns - CAP_GAP_X) // 10 * 10
    longest = min(75000, int(CAP_MAX_UM2 * 1e6 / w) // 10 * 10)
    if height is not None:
        rows = -(-(height + CAP_GAP_Y) // (longest + CAP_GAP_Y))
        l = ((height + CAP_GAP_Y) // rows - CAP_GAP_Y) // 10 * 10
        if rows * columns * plate_fF(w, l) <= want:
            return w, l, rows, columns
    rows = 1
    while True:
        l = (want / columns / rows - CAP_FF_UM * 2 * w / 1000) / (CAP_FF_UM2 * w / 1e6 + CAP_FF_UM * 2 / 1000)
        if l <= longest:
            return w, max(1200, int(l) // 10 * 10), rows, columns
        rows += 1


def plates(x0, y0, w, l, rows, columns, down=False):
    """Draw the plates from corner (x0, y0), upwards or downwards; returns their boxes."""
    boxes = []
    for r in range(rows):
        for c in range(columns):
            px = x0 + c * (w + CAP_GAP_X)
            py = y0 - (r + 1) * l - r * CAP_GAP_Y if down else y0 + r * (l + CAP_GAP_Y)
            boxes.append((px, py, px + w, py + l))
    for a, b, c, d in boxes:
        rect(MIM, a, b, c, d)
        rect(METAL[5], a - CAP_GAP_X // 2, b - 600, c + CAP_GAP_X // 2, d + 600)
        rect(TOPMETAL1, a, b, c, d)
        nx, ny = (c - a - 720 + 840) // 1260, (d - b - 720 + 840) // 1260
        ox, oy = a + (c - a - nx * 1260 + 840) // 10 * 5, b + (d - b - ny * 1260 + 840) // 10 * 5
        for i in range(nx):
            for j in range(ny):
                rect(VMIM, ox + i * 1260, oy + j * 1260, ox + i * 1260 + 420, oy + j * 1260 + 420)
    return boxes


def capacitor(parts, vb, left):
    """The gate-line capacitor over the devices beside and under the ring, and under the cell as far as it needs.

    parts are the boxes over the devices, filled in turn. The bottom plates are one vss sheet on metal 5,
    so the devices below see only vss. The vss vias under the sheet keep 0.81 um from the plates (Magic's MIM.i)."""
    want, held, kinds, upper = CAP_PF * 1000, 0, [], []
    for x0, y0, x1, y1 in parts:
        if want - held < 500:
            break
        w, l, rows, cols = plate_rows(x0, x1, want - held, y1 - y0)
        boxes = plates(x0, y0, w, l, rows, cols)
        rect(METAL[5], x0 - CAP_GAP_X // 2, y0 - 600, x1 + CAP_GAP_X // 2, max(b[3] for b in boxes) + 600)  # no sliver left by rounding
        held += len(boxes) * plate_fF(w, l)
        kinds.append((w, l, len(boxes)))
        upper.append(boxes)
    x1 = max(part[2] for part in parts)
    w, l, rows, cols = plate_rows(left, x1, want - held) if want - held >= 500 else (0, 0, 0, 0)
    lower = plates(x1 - cols * (w + CAP_GAP_X) + CAP_GAP_X, vb - 1000, w, l, rows, cols, down=True) if rows else []
    kinds.append((w, l, len(lower)))

    # top plates joined across the gaps, and the parts over the devices to their neighbours
    for boxes in upper + [lower]:
        if boxes:
            rect(TOPMETAL1, min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))
    for n, boxes in enumerate(upper):
        bottom = min(b[1] for b in boxes)
        if lower:  # only where plates lie on both sides, since top metal 1 keeps 0.6 um from other plates
            rect(TOPMETAL1, max(boxes[0][0], lower[0][0]), vb - 1000, min(boxes[-1][2], lower[-1][2]), bottom)
        if n and boxes[-1][2] < upper[0][0][0]:
            rect(TOPMETAL1, boxes[-1][2], bottom, upper[0][0][0], min(b[3] for b in upper[0] + boxes))
    every = [b for boxes in upper for b in boxes] + lower
    xs = min(b[0] for b in every)
    rect(METAL[5], xs - CAP_GAP_X // 2, vb - 1000, x1 + CAP_GAP_X // 2, vb + 1000)
    wire(4, xs + 3000, vb, x1, vb)
    for x in range(xs + 3000, x1, 10000):
        via(x, vb, 4, 5)
    return {"plates": every, "kinds": [k for k in kinds if k[2]], "top": max(b[3] for b in upper[0]), "parts": upper,
            "bottom": min(b[1] for b in every) - 600}


def main():
    bx, by = 2500, 59000
    vb = by - 3250
    dac = band(bx, by)
    osc = ring(2000, dac["y1"] + 250)

    # The filter keeps a fixed place under the stages, so that their drops to it keep their channels.
    # It stays right of the band's tracks, and the fine array right of the ring.
    to_filter = 2000 + sum(row_width(2 * n, 130) + 1400 for _, _, n, *_ in FINE_SWITCHES) + 2800 + 2780
    fx = max(osc["x1"] + 3500, dac["a"].x1 + 600 * len(BAND_TRACKS) + 5000 - to_filter)

    # filter and fine mirror right of the band, the resistor over the bypass switch and the mirror
    xr, yb = fx + to_filter, by + 500
    bypass = filter_switch(xr + 2000, yb)
    mirror = fine_mirror(bypass["x1"] + 2000, by + 2000)
    res = resistor(xr, max(by + 7000, mirror["y1"] + 2250, bypass["y1"] + 1900))
    heads = res["heads"]

    # fine array over the band's tracks and the resistor, its switches and stages above it
    fy = max(dac["tracks_y1"], res["y1"]) + 2150
    array = fine(fx, fy)
    pairs = switches(fx + 2000, array["top"] + 9000, array["tracks"])
    stages = common_gate(pairs["x1"] + 2800, array["top"] + 9000)
    for yt in (pairs["sum_y"], pairs["dump_y"]):
        wire(2, pairs["x1"], yt, stages["x1"], yt)

    # The ring's source, idco diode and its copy fold into one block over the ring and the fine stages.
    xq = osc["block_x"]
    yq = max(osc["y1"], stages["ptap_y"] + 250, pairs["vss_y"] + 250) + 2750
    src = folded(xq, yq, "vdd", [("pv", SOURCE), ("vbn", VBN_COPY), ("idco", IDCO_DIODE)], array["x1"] - xq, pmos=True, diode="idco",
                 left=True)
    (xpv, pv), (xn, vbn), (xd, _) = src["nets"]["pv"], src["nets"]["vbn"], src["nets"]["idco"]
    wire(3, xpv, osc["pv"][1], xpv, min(pv))
    wire(3, xn, osc["vbn"][1], xn, min(vbn))
    wire(2, 500, yq - 600, xd, yq - 600)

    # gline rail under the vss trunk
    rail = vb - 1300
    wire(3, bx - 300, rail, bx - 300, dac["ta"]["gline"])
    via(bx - 300, rail, 1, 3)
    hx, hy = heads[1]
    via(hx, hy, 1, 3)
    wire(3, hx, hy, hx, rail)
    via(hx, rail, 1, 3)
    row = bypass["row"]
    xg = xr + 1600
    yg = bypass["gline_y"]
    wire(2, row.sx[0], yg, xg, yg)
    via(xg, yg, 2, 3)
    wire(3, xg, yg, xg, rail)
    via(xg, rail, 1, 3)
    wire(1, bx - 300, rail, hx, rail)

    # the loads' gline down to the rail on metal 3
    (g1x, gly), (g2x, _) = stages["gline"]
    via(g2x, gly, 1, 2)
    wire(2, g1x, gly, g2x, gly)
    via(g1x, gly, 1, 5)
    wire(3, g1x, gly, g1x, rail)
    via(g1x, rail, 1, 3)

    # ibias
    wire(3, bx - 900, dac["ta"]["ibias"], bx - 900, by - 800)
    via(bx - 900, by - 800, 3, 4)
    xi = xr + 1000
    wire(4, 0, by - 800, xi, by - 800)
    yi = bypass["ibias_y"]
    wire(4, xi, by - 800, xi, yi)
    via(xi, yi, 2, 4)
    wire(2, xi, yi, heads[0][0], yi)
    via(heads[0][0], yi, 1, 2)
    wire(1, heads[0][0], yi, heads[0][0], heads[0][1])

    # fgate
    xf = dac["a"].x1 + 600 + 600 * BAND_TRACKS.index("fgate")
    wire(3, xf, dac["tb"]["fgate"], xf, array["fgate_y"])
    via(xf, array["fgate_y"], 2, 3)

    # idco
    yi = dac["idco_y"]
    wire(1, 800, yi, bx, yi)
    via(800, yi, 1, 3)
    wire(3, 800, yi, 800, yq - 600)
    via(800, yq - 600, 2, 3)
    xe = dac["x1"] - 300
    via(xe, yi, 1, 4)
    wire(4, xe, yi, mirror["idco"][0], yi)
    wire(4, mirror["idco"][0], yi, mirror["idco"][0], mirror["idco"][1])
    via(mirror["idco"][0], mirror["idco"][1], 2, 4)

    # fsum straight down, then across to the mirror's fsum line on metal 2, under the resistor head's drop
    xs, (xm, ym) = stages["fsum_x"], mirror["fsum"]
    via(xs, stages["fsum_y"], 2, 3)
    wire(3, xs, stages["fsum_y"], xs, ym)
    via(xs, ym, 2, 3)
    wire(2, xs, ym, xm, ym)

    # filter control
    (gx, gy), (ix, iy) = bypass["gate"], bypass["in"]
    via(ix, iy, 1, 2)
    wire(2, ix, gy, ix, iy)
    via(gx, gy, 1, 2)
    wire(2, gx, gy, ix, gy)
    (dx, dy), ox = bypass["dummy_gate"], bypass["out_x"]
    yo = max(dy, yb + 3950)
    via(ox, yb + 3300, 1, 2)
    wire(2, ox, yb + 3300, ox, yo)
    wire(2, ox, yo, dx, yo)
    wire(2, dx, yo, dx, dy)
    via(dx, dy, 1, 2)

    # vss trunks and spine
    vt, spine = pairs["vss_y"] + 1450, 20000
    wire(4, 300, vb, mirror["x1"], vb)
    wire(4, spine, vt, stages["vss_x"], vt)
    wire(5, spine, vb, spine, vt)
    via(spine, vb, 4, 5)
    via(spine, vt, 4, 5)
    via(spine, osc["y0"] + 250, 1, 5)  # the ring's guard closes on itself, so its bottom side is enough
    via(bx + 27500, by + 250, 1, 3)
    wire(3, bx + 27500, by + 250, bx + 27500, vb)
    via(bx + 27500, vb, 3, 4)
    for x, y in ((bypass["inv_n"].sx[0], yb - 1200), mirror["vss"]):
        via(x, y, 1, 4)
        wire(4, x, y, x, vb)
    for x, y, low in ((fx + 5000, pairs["vss_y"], 1), (stages["x0"] + 5000, stages["ptap_y"], 1), (stages["vss_x"], stages["vss_y"], 2)):
        via(x, y, low, 4)
        wire(4, x, y, x, vt)

    # vdd trunk and drops
    vd = vt + 1000
    drops = [(bx - 50, dac["pads"]["vdd"][1]), (7000, osc["vdd_y"]), (7000, src["ties"][0]), (pairs["x1"] - 300, pairs["vdd_y"]), (stages["vdd_x"], stages["vdd_y"]),
             (array["x1"] - 1000, array["vdd_y"])]
    wire(4, bx, vd, max(x for x, _ in drops), vd)
    for x, y in drops:
        via(x, y, 1, 5)
        wire(5, x, y, x, vd)
        via(x, vd, 4, 5)
    # The bypass inverter takes vdd from the fine array's lower well tie on metal 3 rather than from the trunk, to keep clear of the fsum and gline wires.
    vx, vy = bypass["vdd"]
    via(vx, vy, 1, 3)
    wire(3, vx, vy, vx, array["vdd_y"])
    via(vx, array["vdd_y"], 1, 3)

    # The capacitor keeps clear of the ring and of the vdd drops, and takes gline from the loads on top metal 1.
    x0, x1 = osc["x1"] + 2000, array["x1"] - 1000 - 200 - 600 - CAP_GAP_X // 2
    y1 = min(y for x, y in drops if x0 - 1800 < x < x1 + 1800) - 200 - 600 - 600
    y2 = min(osc["y0"] - 1700, dac["pads"]["vdd"][1] - 200 - 600 - 600)
    parts = [(x0, vb + 1000, x1, y1), (1000, vb + 1000, x0 - CAP_GAP_X, y2)]
    if src["y1"] - 600 - (vd + 1400) >= 10000:  # over the trunks and the source block
        parts.append((x0, vd + 1400, x1, src["y1"] - 600))
    cap = capacitor(parts, vb, 1000)
    rect(METAL[5], g1x - 310, gly - 310, g1x + 310, gly + 310)
    rect(TOPVIA1, g1x - 210, gly - 210, g1x + 210, gly + 210)
    rect(TOPMETAL1, g1x - 1000, cap["top"] - 1000, g1x + 1000, gly + 820)
    if len(cap["parts"]) > 2:
        rect(TOPMETAL1, g1x - 1000, gly, g1x + 1000, vd + 2400)
        wire(5, x0 + 1000, vt, x0 + 1000, vd + 1400)
        via(x0 + 1000, vt, 4, 5)

    # port labels
    label("vdd", 4, 60000, vd)
    label("vss", 4, 60000, vb)
    label("ibias", 4, 0, by - 800)
    label("en", 2, *osc["en"])
    for k, point in enumerate(osc["ph"]):
        label(f"ph{k}", 2, *point)
    for gate, point in dac["pads"].items():
        if gate != "vdd":
            label(gate, 1, *point)
    for k, point in pairs["ports"].items():
        label(f"fine{k}", 3, *point)
    label("filter_bypass", 2, ix, iy)
    return locals()


if __name__ == "__main__":
    drawn = main()
    os.makedirs("build/gds", exist_ok=True)
    lib.write_gds("build/gds/pll_dco.gds")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pll_dco: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
    total = 0
    for w, l, count in drawn["cap"]["kinds"]:
        total += count * plate_fF(w, l)
        print(f"  {count} x cap_cmim w={w / 1000:g}u l={l / 1000:g}u")
    print(f"  gate-line capacitor {total / 1000:.2f} pF")
