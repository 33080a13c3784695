"""tempo_sampler layout: two bootstrapped switches and their Cs in common centroid"""
import pathlib
import sys

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20),
    "capm": (89, 44),
}
# label and pin purposes of each routing layer
LABEL = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
PIN = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}

# Devices of one bootstrapped switch, as in circuits/tempo_sampler.spice:
# kind, W, L, fingers (each finger at most 2 um wide, so one row height),
# low threshold, and the nets on drain, gate, source. The drain takes the
# outer strips unless outer="s" (MTOP: G in the middle, one strip's junction).
BOOT = {
    "MS":   dict(kind="n", w=16, l=0.15, nf=8, d="VIN", g="G", s="VOUT"),
    "MIN":  dict(kind="n", w=2, l=0.15, nf=1, d="VIN", g="G", s="CBB"),
    "MCBB": dict(kind="n", w=2, l=0.15, nf=1, d="CBB", g="S1BD", s="VSS"),
    "MCHG": dict(kind="p", w=2, l=0.35, nf=1, d="CBT", g="G", s="VDD"),
    "MTOP": dict(kind="p", w=4, l=1, nf=2, lvt=True, d="G", g="X", s="CBT", outer="s"),
    "MXD":  dict(kind="n", w=1, l=0.35, nf=1, lvt=True, d="X", g="X", s="XS"),
    "MX1":  dict(kind="n", w=1, l=0.15, nf=1, d="XS", g="S1N", s="CBB"),
    "MX2":  dict(kind="n", w=0.42, l=0.5, nf=1, d="X", g="G", s="CBB"),
    "MXP":  dict(kind="p", w=4, l=0.35, nf=2, lvt=True, d="X", g="S1P", s="VDD", outer="s"),
    "MG1":  dict(kind="n", w=12, l=0.15, nf=6, lvt=True, d="G", g="VDD", s="GM", outer="s"),
    "MG2":  dict(kind="n", w=8, l=0.15, nf=4, d="GM", g="S1B", s="GS"),
    "MGD":  dict(kind="n", w=32, l=0.15, nf=16, d="GS", g="GS", s="VSS"),
    "MLG":  dict(kind="p", w=0.42, l=4, nf=1, lvt=True, d="GS", g="VDD", s="VDD"),
}
CB = 13.0        # boost capacitor XCB, square side (um)
CX = 4.5         # XCX on the top PMOS's gate
CG = 6.0         # XCG from S1N to GM
CS_UNIT = 11.0   # one of the four Cs units a side
# Row from the outer edge inwards: the VDD well with its n-tap, the NMOS with
# substrate taps ("T") between groups, then the floating (CBT) well and MIN
# and MS innermost, next to the Cs array, so that G and CBT stay short (their
# capacitance lowers the boost). "J:NET" is a met3 jumper between the net's
# two tracks; "|" closes a well.
ROW = ["nT:VDD", "MXP", "MLG", "|", "T", "J:X", "MXD", "MX1", "J:S1N", "MGD",
       "J:GS", "MG2", "T", "MCBB", "J:VSS", "J:VDD", "MX2", "nT:CBT", "MCHG",
       "MTOP", "|", "MG1", "J:G", "MIN", "MS", "T"]
# Horizontal tracks (met2) above the row (drains and sources) and below it
# (gates), nearest first; G lies between quiet or co-moving tracks, and an
# empty slot ("") keeps its long lower track away from the next one. The
# SHARED ones run on to the other switch. S1N's upper track only takes it
# from its jumper to XCG.
UPPER = ["VIN", "VOUT", "G", "CBT", "CBB", "X", "XS", "GM", "GS", "VDD", "VSS", "S1N"]
LOWER = ["G", "", "VDD", "GS", "X", "VSS", "S1N", "S1P", "S1B", "S1BD"]
SHARED = ["VDD", "VSS", "S1N", "S1P", "S1B", "S1BD"]

SD = 0.29        # source/drain strip: contact 0.17 and 0.06 to gate and edge
PITCH = 0.6      # met2 track pitch
TRACK = 0.23     # met2 track width


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Sheet:
    """A gdstk cell with drawing functions in um."""

    def __init__(self, lib, name):
        self.cell = lib.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        lay, dt = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """As many cuts as fit in the box, centred."""
        nx = max(1, int((x1 - x0 - size) / (size + space) + 1e-6) + 1)
        ny = max(1, int((y1 - y0 - size) / (size + space) + 1e-6) + 1)
        ox = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
        oy = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (size + space), oy + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    # via stacks: cut and pads, from one routing level to the next
    STEP = {"li": ("mcon", 0.17, 0.33, "m1", 0.32),
            "m1": ("via1", 0.15, 0.32, "m2", 0.32),
            "m2": ("via2", 0.20, 0.37, "m3", 0.50),
            "m3": ("via3", 0.20, 0.50, "m4", 0.50),
            "m4": ("via4", 0.80, 1.18, "m5", 2.00)}
    ORDER = ["li", "m1", "m2", "m3", "m4", "m5"]

    def via(self, x, y, lo, hi):
        for level in self.ORDER[self.ORDER.index(lo):self.ORDER.index(hi)]:
            cut, size, pad_lo, upper, pad_hi = self.STEP[level]
            self.square(level, x, y, pad_lo)
            self.square(cut, x, y, size)
            self.square(upper, x, y, pad_hi)

    def hwire(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def label(self, layer, text, x, y, w=0.3, h=0.3):
        self.box(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        lay, dt = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x - w / 2), snap(y - h / 2)),
                                      (snap(x + w / 2), snap(y + h / 2)), layer=lay, datatype=dt))
        lay, dt = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=lay, texttype=dt))


def sd_column(sh, x, y0, height, end=0.06):
    """A contacted strip of diffusion or tap: licons at least `end` from its
    ends, li and mcons over them."""
    n = int((height - 2 * end - 0.17) / 0.34 + 1e-6) + 1
    span = n * 0.17 + (n - 1) * 0.17
    yc0 = snap(y0 + (height - span) / 2)
    for i in range(n):
        sh.square("licon", x, yc0 + 0.085 + i * 0.34, 0.17)
    li0, li1 = yc0 - 0.08, yc0 + span + 0.08
    sh.box("li", x - 0.085, li0, x + 0.085, li1)
    sh.cuts("mcon", x - 0.085, li0, x + 0.085, li1, 0.17, 0.19)


def mos(sh, x0, dev):
    """One transistor, fingers side by side, diffusion from y = 0; returns its
    strips [(x, net)], its gate pad (x, y) and its right edge."""
    wf = dev["w"] / dev["nf"]
    l, nf = dev["l"], dev["nf"]
    length = nf * l + (nf + 1) * SD
    sh.box("diff", x0, 0, x0 + length, wf)
    sh.box("nsdm" if dev["kind"] == "n" else "psdm", x0 - 0.125, -0.125, x0 + length + 0.125, wf + 0.125)
    if dev.get("lvt"):
        sh.box("lvtn", x0 - 0.18, -0.18, x0 + length + 0.18, wf + 0.18)
    strips = []
    for i in range(nf + 1):
        x = x0 + SD / 2 + i * (SD + l)
        sd_column(sh, x, 0, wf)
        first, second = ("s", "d") if dev.get("outer") == "s" else ("d", "s")
        strips.append((snap(x), dev[first] if i % 2 == 0 else dev[second]))
    # gates down to a poly bar with a contact under each finger
    gx = [x0 + SD + i * (SD + l) + l / 2 for i in range(nf)]
    for x in gx:
        sh.box("poly", x - l / 2, -0.22, x + l / 2, wf + 0.13)
    bar0 = min(gx[0] - l / 2, gx[0] - 0.165)
    bar1 = max(gx[-1] + l / 2, gx[-1] + 0.165)
    sh.box("poly", bar0, -0.55, bar1, -0.22)
    for x in gx:
        sh.square("licon", x, -0.38, 0.17)
        sh.square("mcon", x, -0.38, 0.17)
    sh.box("npc", bar0 - 0.02, -0.585, bar1 + 0.02, -0.175)
    sh.box("li", gx[0] - 0.165, -0.465, gx[-1] + 0.165, -0.295)
    sh.box("m1", gx[0] - 0.16, -0.53, gx[-1] + 0.16, -0.23)
    gate = (snap((gx[0] + gx[-1]) / 2), -0.38)
    return strips, gate, x0 + length


def tap(sh, x, height, kind):
    """A tap strip: p+ to the substrate ("p") or n+ in a well ("n")."""
    sh.box("tap", x - SD / 2, 0, x + SD / 2, height)
    sh.box("psdm" if kind == "p" else "nsdm", x - SD / 2 - 0.125, -0.125, x + SD / 2 + 0.125, height + 0.125)
    sd_column(sh, x, 0, height, end=0.12)


def mim(sh, x0, y0, side, margin=0.2, grow=0.0):
    """One cap_mim_m3_1 unit: capm on a met3 plate (grown by `grow` to the
    left, for a contact beside a small unit), via3 array to the met4 top
    plate; returns the capm box."""
    x1, y1 = x0 + side, y0 + side
    sh.box("capm", x0, y0, x1, y1)
    sh.box("m3", x0 - margin - grow, y0 - margin, x1 + margin, y1 + margin)
    sh.cuts("via3", x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3, 0.2, 0.2)
    sh.box("m4", x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    return (x0, y0, x1, y1)


def bootstrap(lib):
    """One bootstrapped switch, its input at the left (outer) end and VOUT at
    the right (inner) end, its two MIMs over the inner part of the row."""
    sh = Sheet(lib, "tempo_bootstrap")
    height = max(d["w"] / d["nf"] for d in BOOT.values())
    up = {net: snap(height + 0.8 + k * PITCH) for k, net in enumerate(UPPER)}
    lo = {net: snap(-1.0 - k * PITCH) for k, net in enumerate(LOWER)}
    ups, los = {n: [] for n in UPPER}, {n: [] for n in LOWER if n}
    jumpers = {}

    def strip(x, net):
        """A drain, source or tap strip up to its track."""
        sh.box("m1", x - 0.115, -0.06, x + 0.115, up[net])
        sh.via(x, up[net], "m1", "m2")
        ups[net].append(x)

    x, well0, last = 0.0, None, 0.0
    for n, item in enumerate(ROW):
        if item == "|":
            well1 = last + 0.18
            sh.box("nwell", well0, -0.3, well1, height + 0.3)
            x = well1 + (1.3 if ROW[n + 1].startswith("nT") else 0.6)
        elif item.startswith("nT:"):
            well0 = x
            x += 0.18
            tap(sh, x + SD / 2, height, "n")
            strip(x + SD / 2, item[3:])
            last = x + SD
            x += SD + 0.5
        elif item == "T":
            tap(sh, x + SD / 2, height, "p")
            strip(x + SD / 2, "VSS")
            last = x + SD
            x += SD + 0.5
        elif item.startswith("J:"):
            jumpers[item[2:]] = snap(x + 0.2)
            x += 0.4 + 0.6
        else:
            dev = BOOT[item]
            prev = BOOT.get(ROW[n - 1], {})
            if dev.get("lvt") and prev.get("lvt"):
                # one low-threshold implant over two neighbours (its spacing)
                h = min(dev["w"] / dev["nf"], prev["w"] / prev["nf"])
                sh.box("lvtn", last, -0.18, x, h + 0.18)
            strips, (gx, gy), last = mos(sh, x, dev)
            for sx, net in strips:
                strip(sx, net)
            sh.box("m1", gx - 0.15, lo[dev["g"]], gx + 0.15, gy)
            sh.via(gx, lo[dev["g"]], "m1", "m2")
            los[dev["g"]].append(gx)
            x = last + 0.7
    right = snap(last + 0.5)
    for net, xj in jumpers.items():
        sh.via(xj, up[net], "m2", "m3")
        sh.via(xj, lo[net], "m2", "m3")
        sh.vwire("m3", xj, lo[net], up[net], 0.5)
        ups[net].append(xj)
        los[net].append(xj)

    # MIMs: CB (CBT on top, CBB the met3 plate) over the CBT well and MS, CX
    # (X on top, the plate on VSS) beside the X jumper, CG (S1N on top, GM
    # the plate, grown to the left for its contact) beside CX; each plate and
    # top reaches its track, clear of the jumpers
    y_cap = snap(up[UPPER[-1]] + 1.8)
    cb_x = snap(right - 1.5 - CB)
    cx_x = snap(jumpers["X"] + 1.0)
    cg_x = snap(cx_x + CX + 2.0)
    mim(sh, cb_x, y_cap, CB)
    mim(sh, cx_x, y_cap, CX)
    mim(sh, cg_x, y_cap, CG, grow=0.4)
    taken = list(jumpers.values())
    # each riser somewhere in [lo, hi], 0.85 from the jumpers and the others,
    # its via 0.5 from the strips' vias on its track or stacked on one
    for layer, lo_x, hi_x, net in [("m3", cb_x + 0.6, cb_x + CB - 0.6, "CBB"),
                                   ("m4", cb_x + 0.6, cb_x + CB - 0.6, "CBT"),
                                   ("m3", cx_x + 0.6, cx_x + CX - 0.6, "VSS"),
                                   ("m4", cx_x + 0.6, cx_x + CX - 0.6, "X"),
                                   ("m3", cg_x - 0.35, cg_x + CG - 0.6, "GM"),
                                   ("m4", cg_x + 0.6, cg_x + CG - 0.6, "S1N")]:
        grid = [snap(lo_x + 0.05 * i) for i in range(int((hi_x - lo_x) / 0.05 + 1e-6) + 1)]
        xt = next(x for x in sorted(grid + [xs for xs in ups[net] if lo_x <= xs <= hi_x])
                  if all(abs(x - xo) > 0.85 for xo in taken)
                  and all(not 0.005 < abs(x - xs) < 0.5 for xs in ups[net]))
        taken.append(xt)
        sh.vwire(layer, xt, up[net], y_cap + 1.0, 0.5)
        sh.via(xt, up[net], "m2", layer)
        ups[net].append(xt)

    # tracks: VIN to the outer edge (INP), VOUT and the shared ones to the
    # inner edge
    left = -1.0
    for net, xs in ups.items():
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if net == "VIN":
            x0 = left
        if net == "VOUT":
            x1 = right
        sh.hwire("m2", x0, x1, up[net], TRACK)
    for net, xs in los.items():
        x0, x1 = min(xs) - 0.3, max(xs) + 0.3
        if net in SHARED:
            x1 = right
        sh.hwire("m2", x0, x1, lo[net], TRACK)
    assert cg_x + CG + 1.6 < jumpers["VSS"] < cb_x - 1.6
    return dict(cell=sh.cell, up=up, lo=lo, left=left, right=right, riser=jumpers["VSS"],
                top=y_cap + CB + 0.3, bottom=lo[LOWER[-1]] - 0.5)


# Cs array: two columns of four active units on either side of a channel,
# ABBA beside BAAB (A = the P side), ringed by dummy units; top plates (met4)
# reach the summing-node buses (met5), input plates (met3) the plate buses
# (met2) in the channel.
ACTIVE = {("L", 1): "P", ("L", 2): "N", ("L", 3): "N", ("L", 4): "P",
          ("R", 1): "N", ("R", 2): "P", ("R", 3): "P", ("R", 4): "N"}
GAP = 1.8        # capm to capm: 1.34 from a unit to an unrelated met3 plate
HALF = 5.6       # channel half-width at the capm edges
SUM_X = 3.6      # summing-node buses (met5, 2 um wide), at -SUM_X (P), +SUM_X (N)
CS_X = 1.8       # input-plate buses (met2), at -CS_X (P), +CS_X (N)
CROSS = 2.5      # offset of the crossing tabs from a row's centre


def cs_array(sh, ya):
    """Draws the array with its bottom capm edge at ya; returns its outline."""
    pitch = CS_UNIT + GAP
    col_x = {"LD": -HALF - 2 * CS_UNIT - GAP, "L": -HALF - CS_UNIT,
             "R": HALF, "RD": HALF + CS_UNIT + GAP}
    row_y = [ya + j * pitch for j in range(6)]
    for (side, j), net in ACTIVE.items():
        x0, y0 = col_x[side], row_y[j]
        mim(sh, x0, y0, CS_UNIT)
        yc = y0 + CS_UNIT / 2
        crossing = (side == "L") != (net == "P")
        if crossing:
            up_first = (j == 2) == (side == "L")
            yc += CROSS if up_first else -CROSS
        inward = 1 if side == "L" else -1
        edge = x0 + CS_UNIT if side == "L" else x0
        sign = -1 if net == "P" else 1
        sum_x, cs_x = sign * SUM_X, sign * CS_X
        # top plate to the summing-node bus, input plate to its bus
        sh.hwire("m4", edge - inward * 0.4, sum_x + inward * 0.6, yc, 1.2)
        sh.via(sum_x, yc, "m4", "m5")
        sh.hwire("m3", edge - inward * 0.2, cs_x + inward * 0.25, yc, 0.5)
        sh.via(cs_x, yc, "m2", "m3")
    # dummies on the ring: both plates of each on VSS, one met3 sheet a half
    dummies = [(c, j) for c in ("LD", "RD") for j in range(6)] + \
              [(c, j) for c in ("L", "R") for j in (0, 5)]
    for c, j in dummies:
        x0, y0 = col_x[c], row_y[j]
        mim(sh, x0, y0, CS_UNIT)
        # a via3 column beside the capm, on the sheet, on the side away
        # from the channel
        xv = x0 - 0.7 if c in ("LD", "L") else x0 + CS_UNIT + 0.7
        sh.cuts("via3", xv - 0.1, y0 + 0.3, xv + 0.1, y0 + CS_UNIT - 0.3, 0.2, 0.2)
        sh.box("m4", xv + (0.2 if xv > x0 else -0.2), y0 + 0.2, x0 + CS_UNIT / 2, y0 + CS_UNIT - 0.2)
    for sign in (-1, 1):
        outer = sign * (HALF + 2 * CS_UNIT + GAP + 1.2)
        inner_d = sign * (HALF + CS_UNIT + GAP - 0.2)
        inner = sign * (HALF - 0.2)
        sh.box("m3", outer, row_y[0] - 0.2, inner_d, row_y[5] + CS_UNIT + 0.2)
        for j in (0, 5):
            sh.box("m3", outer, row_y[j] - 0.2, inner, row_y[j] + CS_UNIT + 0.2)
    return dict(x0=-(HALF + 2 * CS_UNIT + GAP + 1.2), x1=HALF + 2 * CS_UNIT + GAP + 1.2,
                y0=row_y[0] - 0.2, y1=row_y[5] + CS_UNIT + 0.2,
                tab_y0=row_y[1] + CS_UNIT / 2 - CROSS)


XC = 4.5         # inner edge of each bootstrap from the axis


def tempo_sampler(lib):
    boot = bootstrap(lib)
    sh = Sheet(lib, "tempo_sampler")
    shift = boot["right"] + XC
    sh.cell.add(gdstk.Reference(boot["cell"], (-shift, 0)))
    sh.cell.add(gdstk.Reference(boot["cell"], (shift, 0), rotation=3.141592653589793, x_reflection=True))
    up, lo = boot["up"], boot["lo"]
    # shared tracks across the axis
    for net in SHARED:
        sh.hwire("m2", -XC - 0.2, XC + 0.2, lo[net], TRACK)
    arr = cs_array(sh, snap(boot["top"] + 3.0))
    top = arr["y1"] + 2.0
    for sign, side in ((-1, "P"), (1, "N")):
        # VOUT on to the plate bus, which runs up the channel
        sh.hwire("m2", sign * XC, sign * (CS_X - 0.25), up["VOUT"], TRACK)
        sh.vwire("m2", sign * CS_X, up["VOUT"] - TRACK / 2, top, 0.5)
        sh.vwire("m5", sign * SUM_X, arr["tab_y0"] - 1.0, top, 2.0)
        sh.label("m2", "CS" + side, sign * CS_X, top - 0.5, 0.5, 0.5)
        sh.label("m5", "SUM" + side, sign * SUM_X, top - 1.0, 2.0, 2.0)
        # the dummies' sheet down to the switch's VSS jumper, between its MIMs
        xr = sign * (shift - boot["riser"])
        assert arr["x0"] + 0.5 < -abs(xr) < arr["x0"] + CS_UNIT
        sh.vwire("m3", xr, up["VSS"], arr["y0"] + 0.5, 0.5)
        xin = sign * (shift - boot["left"] - 0.3)
        sh.label("m2", "IN" + side, xin, up["VIN"])
    for net in SHARED:
        sh.label("m2", net, 0, lo[net])
    return sh.cell


def main():
    out = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tempo_sampler.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    lib = gdstk.Library("tempo_sampler", unit=1e-6, precision=1e-9)
    tempo_sampler(lib)
    lib.write_gds(out)


if __name__ == "__main__":
    main()
