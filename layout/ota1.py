# OTA1 from the kit's PCells: klayout -zz -r layout/ota1.py -rd out=build/gds/ota1.gds
import pya

# device sizes as in cells/ota1.spice: kind, w (um), l (um), fingers
MOS = {
    "xmpb": ("pmos", 20, 2, 2),
    "xmpt": ("pmos", 120, 2, 12),
    "xmp1a": ("pmos", 60, 1, 6),
    "xmp1b": ("pmos", 60, 1, 6),
    "xmp2a": ("pmos", 60, 1, 6),
    "xmp2b": ("pmos", 60, 1, 6),
    "xmn3a": ("nmos", 10, 1.5, 2),
    "xmn3b": ("nmos", 10, 1.5, 2),
    "xmn4a": ("nmos", 10, 1.5, 2),
    "xmn4b": ("nmos", 10, 1.5, 2),
    "xmx1": ("nmos", 40, 1.5, 8),
    "xmx2": ("nmos", 40, 1.5, 8),
    "xmrs": ("nmos", 3, 0.5, 1),
    "xcia": ("nmos", 12, 0.13, 4),
    "xcib": ("nmos", 12, 0.13, 4),
    "xcic": ("nmos", 12, 0.13, 4),
    "xcid": ("nmos", 12, 0.13, 4),
    "xcoa": ("nmos", 12, 1, 4),
    "xcob": ("nmos", 12, 1, 4),
    "xcoc": ("nmos", 12, 1, 4),
    "xcod": ("nmos", 12, 1, 4),
    "xmn6": ("nmos", 100, 1.5, 20),
    "xmn7": ("nmos", 100, 1.5, 20),
    "xmp8": ("pmos", 360, 2, 36),
    "xmp9": ("pmos", 360, 2, 36),
    "xmn6c": ("nmos", 10, 1.5, 2),
    "xmn7c": ("nmos", 10, 1.5, 2),
    "xmst": ("pmos", 0.5, 2, 1),
    "xmsa": ("pmos", 20, 1, 2),
    "xmsb": ("pmos", 20, 1, 2),
    "xmsd": ("nmos", 1, 16, 1),
    "xmsm": ("nmos", 1, 16, 1),
    "xsop": ("nmos", 0.5, 1, 1),
    "xsopb": ("pmos", 1, 1, 1),
    "xson": ("nmos", 0.5, 1, 1),
    "xsonb": ("pmos", 1, 1, 1),
    "xsgp": ("nmos", 0.5, 0.5, 1),
    "xsgn": ("nmos", 0.5, 0.5, 1),
    "xsvp": ("nmos", 0.5, 0.5, 1),
    "xsvn": ("nmos", 0.5, 0.5, 1),
    "xsbp": ("nmos", 0.5, 0.5, 1),
    "xsbn": ("nmos", 0.5, 0.5, 1),
}
# rppd: w, l (um)
RES = {
    "xrsp": (0.5, 1900),
    "xrsn": (0.5, 1900),
    "xrlg": (0.5, 0.5),
    "xrzp": (1, 7.4),
    "xrzn": (1, 7.4),
    "xrcm": (0.5, 0.5),
}
# cap_cmim: w, l (um)
CAP = {
    "xcbp": (26, 26),
    "xcbv": (26, 26),
    "xcsp": (20, 10),
    "xcsn": (20, 10),
    "xccp": (37, 40),
    "xccn": (37, 40),
    "xcmp": (16.8, 10),
    "xcmn": (16.8, 10),
    "xcrp": (8.4, 8),
    "xcrn": (8.4, 8),
}

# Magic extracts a bent rppd with about ten times its length, so xrsp and xrsn are
# straight pieces in series, which LVS merges back into one resistor each.
SEGMENTS = 76
PITCH_R = 0.68
GAP = 0.8
GRID = 0.005

out = globals().get("out", "build/gds/ota1.gds")

ly = pya.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("ota1")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0),
    "nwell": (31, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "topvia1": (125, 0), "tm1": (126, 0),
}
LAYER = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
METALS = ["m1", "m2", "m3", "m4", "m5"]
CUTS = ["via1", "via2", "via3", "via4"]


# drawing helpers
def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(layer, x1, x2, y, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, low, high, pad=0.2):
    first, last = METALS.index(low), METALS.index(high)
    for k in range(first, last):
        rect(CUTS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for k in range(first, last + 1):
        rect(METALS[k], x - pad, y - pad, x + pad, y + pad)


def via1(x, y):
    rect("m1", x - 0.13, y - 0.145, x + 0.13, y + 0.145)
    rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def place(kind, params, x, y, rotation=0):
    cell = ly.create_cell(kind, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, x, y)))
    return cell


def label(layer, x, y, name):
    number = LAYERS[layer][0]
    top.shapes(ly.layer(number, 25)).insert(pya.DText(name, x, y))
    top.shapes(ly.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


class Mos:
    """A kit MOS whose gate fingers are joined by a poly and Metal1 bar below or above."""

    def __init__(self, kind, w, l, ng, x, y, gate="bottom", dummy=False):
        place(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}, x, y)
        self.y = y
        self.wf = snap(w / ng)
        pitch = l + 0.38
        self.x1, self.x2 = x, x + ng * pitch + 0.3
        self.strips = [x + 0.15 + k * pitch for k in range(ng + 1)]
        fingers = [x + 0.34 + k * pitch for k in range(ng)]
        self.gates = [f + l / 2 for f in fingers]
        self.gy = y - 0.44 if gate == "bottom" else y + self.wf + 0.44
        # a short finger is narrower than its gate contact, so the bar reaches past the end ones
        ext = 0.1 if l < 0.3 else 0.0
        rect("poly", fingers[0] - ext, self.gy - 0.26, fingers[-1] + l + ext, self.gy + 0.26)
        for g in self.gates:
            rect("cont", g - 0.08, self.gy - 0.08, g + 0.08, self.gy + 0.08)
        rect("m1", fingers[0] - ext, self.gy - 0.11, fingers[-1] + l + ext, self.gy + 0.11)
        if dummy:
            # gate, source and drain on one net, so LVS drops the device
            edge = y + 0.3 if gate == "bottom" else y + self.wf - 0.3
            rect("m1", self.strips[0] - 0.08, self.gy, self.strips[-1] + 0.08, edge)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]

    def tap(self, strips, y, height=0.4):
        """Via1 columns from the strips to a Metal2 track centred at y."""
        count = max(1, int((height + 0.12) / 0.41))
        span = count * 0.41 - 0.22
        for x in strips:
            rect("m1", x - 0.13, y - span / 2 - 0.05, x + 0.13, y + span / 2 + 0.05)
            for k in range(count):
                yc = y - span / 2 + 0.095 + k * 0.41
                rect("via1", x - 0.095, yc - 0.095, x + 0.095, yc + 0.095)

    def gate_via(self, x):
        rect("via1", x - 0.095, self.gy - 0.095, x + 0.095, self.gy + 0.095)
        rect("m2", x - 0.2, self.gy - 0.2, x + 0.2, self.gy + 0.2)

    def riser(self, x, y):
        vwire("m1", x, self.y + self.wf - 0.2, y, 0.16)
        via1(x, y)

    def drop(self, x, y):
        vwire("m1", x, y, self.y + 0.2, 0.16)
        via1(x, y)

    def gate_stub(self, x, y):
        vwire("m1", x, min(y, self.gy) - 0.145, max(y, self.gy) + 0.145, 0.26)
        rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def rppd(w, l, x, y):
    """A straight rppd, body from (x, y); returns the centres of its two heads."""
    place("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0, "ps": "0.18u"}, x, y)
    return (x + w / 2, y - 0.28), (x + w / 2, y + l + 0.28)


def cap(name, x, y):
    """A cmim with its MIM from (x, y); returns its TopMetal1 and Metal5 plate boxes."""
    w, l = CAP[name]
    cell = place("cmim", {"w": f"{w:g}u", "l": f"{l:g}u"}, x, y)
    tm1 = cell.dbbox_per_layer(LAYER["tm1"]).moved(pya.DVector(x, y))
    return tm1, pya.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)


def island(x, y, low):
    """A top plate's way down: TopVia1 onto an M5 island clear of every plate."""
    rect("m5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    rect("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
    via(x, y, low, "m5")


def tap(kind, x, y, length, vertical):
    """A 1 um wide ntap1 or ptap1 from (x, y); returns its Metal1 box."""
    params = {"w": "1u", "l": f"{length:g}u"}
    if vertical:
        trans = pya.DCplxTrans(1, 0, False, x, y)
        cell = place(kind, params, x, y)
    else:
        trans = pya.DCplxTrans(1, 90, False, x + length, y)
        cell = place(kind, params, x + length, y, 90)
    box = cell.dbbox_per_layer(LAYER["m1"]).transformed(trans)
    return (box.left, box.bottom, box.right, box.top)


def tie(x1, y1, x2, y2, pitch=1.0):
    """Metal2 over a tap's Metal1, with a row of Via1 along it."""
    long_x = x2 - x1 > y2 - y1
    count = int((((x2 - x1) if long_x else (y2 - y1)) - 0.4) / pitch) + 1
    for k in range(count):
        if long_x:
            xc, yc = x1 + 0.2 + k * pitch, (y1 + y2) / 2
        else:
            xc, yc = (x1 + x2) / 2, y1 + 0.2 + k * pitch
        rect("via1", xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    rect("m2", x1, y1, x2, y2)


# rows of devices
def split(name):
    """A device as two parts for a common-centroid row."""
    kind, w, l, ng = MOS[name]
    half = ng // 2
    return (kind, snap(w * half / ng), l, half), (kind, snap(w * (ng - half) / ng), l, ng - half)


def width(spec):
    kind, w, l, ng = spec
    return ng * (l + 0.38) + 0.3


def dummy(kind, wf, l):
    return (kind, wf, l, 1)


def row(items, y, gate, gap=GAP, lift=None):
    """Places (key, spec, dummy) left to right, centred on x = 0; key "gap" is a spacer."""
    total = sum(spec if key == "gap" else width(spec) for key, spec, _ in items)
    x = snap(-(total + gap * (len(items) - 1)) / 2)
    placed = {}
    for key, spec, is_dummy in items:
        if key == "gap":
            x = snap(x + spec + gap)
            continue
        kind, w, l, ng = spec
        dy = lift.get(key, 0) if lift else 0
        placed[key] = Mos(kind, w, l, ng, x, y + dy, gate, is_dummy)
        x = snap(x + width(spec) + gap)
    return placed


def span(devices, margin=0.3):
    return min(d.x1 for d in devices) - margin, max(d.x2 for d in devices) + margin


Y_N2 = 0.0
Y_N1 = Y_N2 + 9.98
Y_CO = Y_N1 + 5.8
Y_CI = Y_N1 + 13.6
Y_PAIR = Y_N1 + 18.4
Y_P3 = Y_PAIR + 14.3
Y_P2 = Y_P3 + 14.2
Y_P1 = Y_P2 + 11.5
Y_N3 = Y_N2 - 8.0

# second stage and CMFB drivers
n6a, n6b = split("xmn6")
n7a, n7b = split("xmn7")
wf2 = n6a[1] / n6a[3]
N2 = row([
    ("6c", MOS["xmn6c"], False),
    ("dl", dummy("nmos", wf2, n6a[2]), True),
    ("6a", n6a, False), ("7a", n7a, False), ("7b", n7b, False), ("6b", n6b, False),
    ("dr", dummy("nmos", wf2, n6a[2]), True),
    ("7c", MOS["xmn7c"], False),
], Y_N2, "top")

# first-stage loads with the cross-coupled pair in the middle
# Each side of the pair is a series string of eight load fingers, drawn as two kit devices of
# four fingers whose inner strips stay unconnected: the half at vss (v) and the half at the
# drain (d), placed v1 v2 d2 d1 so that both strings share one centroid.
wf1 = MOS["xmn3a"][1] / MOS["xmn3a"][3]
x1v, x1d = split("xmx1")
x2v, x2d = split("xmx2")
N1 = row([
    ("dl", dummy("nmos", wf1, MOS["xmn3a"][2]), True),
    ("3a", MOS["xmn3a"], False), ("4a", MOS["xmn4a"], False),
    ("x1v", x1v, False), ("x2v", x2v, False), ("x2d", x2d, False), ("x1d", x1d, False),
    ("4b", MOS["xmn4b"], False), ("3b", MOS["xmn3b"], False),
    ("dr", dummy("nmos", wf1, MOS["xmn3a"][2]), True),
], Y_N1, "bottom")

# input pair
wfp = MOS["xmp1a"][1] / MOS["xmp1a"][3]
PAIR = row([
    ("dl", dummy("pmos", wfp, MOS["xmp1a"][2]), True),
    ("1a", MOS["xmp1a"], False), ("2a", MOS["xmp2a"], False),
    ("2b", MOS["xmp2b"], False), ("1b", MOS["xmp1b"], False),
    ("dr", dummy("pmos", wfp, MOS["xmp1a"][2]), True),
], Y_PAIR, "bottom")

# tail halves centred over the pair, the bias diode beside them
tl, tr = split("xmpt")
wf3 = tl[1] / tl[3]
P3 = row([
    ("dl", dummy("pmos", wf3, tl[2]), True),
    ("gap", width(MOS["xmpb"]), False),
    ("tl", tl, False), ("tr", tr, False), ("b", MOS["xmpb"], False),
    ("dr", dummy("pmos", wf3, tl[2]), True),
], Y_P3, "bottom")

# second-stage loads as a cross quad
p8a, p8b = split("xmp8")
p9a, p9b = split("xmp9")
wf8 = p8a[1] / p8a[3]
P2 = row([
    ("dl", dummy("pmos", wf8, p8a[2]), True),
    ("9b", p9b, False), ("8b", p8b, False),
    ("dr", dummy("pmos", wf8, p8a[2]), True),
], Y_P2, "bottom")
P1 = row([
    ("dl", dummy("pmos", wf8, p8a[2]), True),
    ("8a", p8a, False), ("9a", p9a, False),
    ("dr", dummy("pmos", wf8, p8a[2]), True),
], Y_P1, "bottom")

# CMFB switches with room for xrcm between the two sides
N3 = row([
    ("sop", MOS["xsop"], False), ("svp", MOS["xsvp"], False),
    ("sgp", MOS["xsgp"], False), ("sbp", MOS["xsbp"], False),
    ("gap", 5.18, False),
    ("sbn", MOS["xsbn"], False), ("sgn", MOS["xsgn"], False),
    ("svn", MOS["xsvn"], False), ("son", MOS["xson"], False),
], Y_N3, "bottom", gap=1.5)
X_PB = snap(N3["sop"].x1 - 5.0)
kind, w, l, ng = MOS["xsopb"]
PB = {"p": Mos(kind, w, l, ng, X_PB, Y_N3)}
kind, w, l, ng = MOS["xsonb"]
PB["n"] = Mos(kind, w, l, ng, snap(-X_PB - width(MOS["xsonb"])), Y_N3)

# vdd well edge; the output lines and vdd run down the sides just outside it
X_W1 = snap(max(P1["dr"].x2, P2["dr"].x2) + 2.6)
X_OUT = -snap(max(50.3, X_W1 + 0.68))
X_VDD = max(48.62, X_W1 - 1.0)

# second stage: vss, outp and outn over the fingers, cmg on the CMFB gate bars
Y_VSS2, Y_OP2, Y_ON2 = Y_N2 + 0.5, Y_N2 + 1.5, Y_N2 + 2.5
left, right = span(N2.values())
hwire("m2", left, right, Y_VSS2, 0.6)
for key in ("6c", "6a", "7a", "7b", "6b", "7c"):
    N2[key].tap(N2[key].sources(), Y_VSS2, 0.6)
for key in ("dl", "dr"):
    N2[key].tap(N2[key].strips, Y_VSS2, 0.6)
for key in ("6c", "6a", "6b"):
    N2[key].tap(N2[key].drains(), Y_OP2, 0.6)
for key in ("7c", "7a", "7b"):
    N2[key].tap(N2[key].drains(), Y_ON2, 0.6)
hwire("m2", min(left, X_OUT - 0.3), N2["6b"].x2 + 0.3, Y_OP2, 0.6)
hwire("m2", N2["7a"].x1 - 0.3, max(right, -X_OUT + 0.3), Y_ON2, 0.6)
Y_CMG = N2["6c"].gy
hwire("m2", N2["6c"].gates[0] - 0.2, N2["7c"].gates[-1] + 0.2, Y_CMG, 0.4)
N2["6c"].gate_via(N2["6c"].gates[0])
N2["7c"].gate_via(N2["7c"].gates[-1])

# channel between the stages: x2n and x2p to the second stage, x1n, x1p and the load gates
Y_X2N, Y_X2P = Y_N2 + 6.34, Y_N2 + 7.14
Y_X1N, Y_X1P, Y_LG = Y_N2 + 7.94, Y_N2 + 8.74, Y_N1 - 0.44
for y in (Y_X2N, Y_X2P, Y_X1N, Y_X1P):
    hwire("m2", left, right, y, 0.4)
N2["6a"].gate_stub(N2["6a"].gates[-1], Y_X2N)
N2["6b"].gate_stub(N2["6b"].gates[0], Y_X2N)
N2["7a"].gate_stub(N2["7a"].gates[0], Y_X2P)
N2["7b"].gate_stub(N2["7b"].gates[-1], Y_X2P)
for key, y in (("x1v", Y_X1P), ("x1d", Y_X1P), ("x2v", Y_X1N), ("x2d", Y_X1N)):
    N1[key].gate_stub(N1[key].gates[0], y)
hwire("m2", N1["3a"].x1, N1["3b"].x2, Y_LG, 0.4)
for key in ("3a", "4a", "4b", "3b"):
    N1[key].gate_via(N1[key].gates[0])

# loads and pair strings: vss, x1p and x1n along the top, the strings' middles lower down
Y_VSS1, Y_X1P1, Y_X1N1 = Y_N1 + 3.35, Y_N1 + 4.0, Y_N1 + 4.65
Y_MID1, Y_MID2 = Y_N1 + 1.0, Y_N1 + 1.8
left1, right1 = span(N1.values())
for y in (Y_X1P1, Y_X1N1):
    hwire("m2", left1, right1, y, 0.4)
hwire("m2", left1 - 0.8, right1 + 0.8, Y_VSS1, 0.4)
for key in ("3a", "4a", "4b", "3b"):
    N1[key].tap(N1[key].sources(), Y_VSS1)
for key in ("x1v", "x2v"):
    N1[key].tap(N1[key].strips[:1], Y_VSS1)
for key in ("dl", "dr"):
    N1[key].tap(N1[key].strips, Y_VSS1)
for key in ("3a", "3b"):
    N1[key].tap(N1[key].drains(), Y_X1N1)
for key in ("4a", "4b"):
    N1[key].tap(N1[key].drains(), Y_X1P1)
N1["x1d"].tap(N1["x1d"].strips[-1:], Y_X1N1)
N1["x2d"].tap(N1["x2d"].strips[-1:], Y_X1P1)
for low, high, y in (("x1v", "x1d", Y_MID1), ("x2v", "x2d", Y_MID2)):
    ends = [N1[low].strips[-1], N1[high].strips[0]]
    for key, x in zip((low, high), ends):
        N1[key].tap([x], y)
    hwire("m2", min(ends) - 0.2, max(ends) + 0.2, y, 0.4)

# input pair: gates below, x1n, x1p and tail over the fingers
Y_GP, Y_GN = Y_PAIR - 0.44, Y_PAIR - 1.24
Y_X1NP, Y_X1PP, Y_TAILP = Y_PAIR + 1.0, Y_PAIR + 2.0, Y_PAIR + 8.7
leftp, rightp = span(PAIR.values())
hwire("m2", PAIR["1a"].gates[0] - 0.2, PAIR["1b"].gates[-1] + 0.2, Y_GP, 0.4)
hwire("m2", PAIR["1a"].gates[0] - 0.2, PAIR["1b"].gates[-1] + 0.2, Y_GN, 0.4)
for key in ("1a", "1b"):
    for g in PAIR[key].gates:
        PAIR[key].gate_via(g)
for key in ("2a", "2b"):
    for g in PAIR[key].gates[1::2]:
        PAIR[key].gate_stub(g, Y_GN)
hwire("m2", leftp, rightp, Y_X1NP, 0.5)
hwire("m2", leftp, rightp, Y_X1PP, 0.5)
for key in ("1a", "2a", "2b", "1b"):
    PAIR[key].tap(PAIR[key].sources(), Y_TAILP, 1.2)
for key in ("dl", "dr"):
    PAIR[key].tap(PAIR[key].strips, Y_TAILP, 1.2)
for key in ("1a", "1b"):
    PAIR[key].tap(PAIR[key].drains(), Y_X1NP, 0.5)
for key in ("2a", "2b"):
    PAIR[key].tap(PAIR[key].drains(), Y_X1PP, 0.5)

# choppers between the loads and the pair, each row ABBA: the ch devices outside, the chb inside
# The input chopper's sources take inp and inn, its drains the pair's gates; the output
# chopper's sources take x1n and x1p, its drains the second-stage gates. The rows' gate lines
# face each other and join on M3 at the ends.
wfc = MOS["xcia"][1] / MOS["xcia"][3]
CO = row([("a", MOS["xcoa"], False), ("c", MOS["xcoc"], False),
          ("d", MOS["xcod"], False), ("b", MOS["xcob"], False)], Y_CO, "top")
CI = row([("a", MOS["xcia"], False), ("c", MOS["xcic"], False),
          ("d", MOS["xcid"], False), ("b", MOS["xcib"], False)], Y_CI, "bottom")
Y_CO_X1N, Y_CO_X1P, Y_CO_X2N, Y_CO_X2P = (Y_CO + 0.45 + 0.6 * k for k in range(4))
Y_CI_INP, Y_CI_INN, Y_CI_GP, Y_CI_GN = (Y_CI + 0.45 + 0.6 * k for k in range(4))
Y_CH_O, Y_CHB_O = Y_CO + wfc + 1.2, Y_CO + wfc + 1.9
Y_CH_I, Y_CHB_I = Y_CI - 1.8, Y_CI - 1.1
X_CHOP = 16.0
for y in (Y_CO_X1N, Y_CO_X1P, Y_CO_X2N, Y_CO_X2P, Y_CI_INP, Y_CI_INN, Y_CI_GP, Y_CI_GN):
    hwire("m2", -13.0 if y in (Y_CI_GP, Y_CI_GN) else span(CO.values())[0],
          13.0 if y in (Y_CI_GP, Y_CI_GN) else span(CO.values())[1], y, 0.36)
for y in (Y_CH_O, Y_CHB_O, Y_CH_I, Y_CHB_I):
    hwire("m2", -X_CHOP - 0.2, X_CHOP + 0.2, y, 0.4)
for rows, tracks in ((CO, {"a": (Y_CO_X1N, Y_CO_X2N, Y_CH_O), "b": (Y_CO_X1P, Y_CO_X2P, Y_CH_O),
                           "c": (Y_CO_X1N, Y_CO_X2P, Y_CHB_O), "d": (Y_CO_X1P, Y_CO_X2N, Y_CHB_O)}),
                     (CI, {"a": (Y_CI_INP, Y_CI_GP, Y_CH_I), "b": (Y_CI_INN, Y_CI_GN, Y_CH_I),
                           "c": (Y_CI_INP, Y_CI_GN, Y_CHB_I), "d": (Y_CI_INN, Y_CI_GP, Y_CHB_I)})):
    for key, (source, drain, gate) in tracks.items():
        device = rows[key]
        device.tap(device.sources(), source, 0.36)
        device.tap(device.drains(), drain, 0.36)
        device.gate_stub(device.gates[0], gate)
for x, low, high in ((-X_CHOP, Y_CH_O, Y_CH_I), (X_CHOP, Y_CHB_O, Y_CHB_I)):
    vwire("m3", x, low - 0.2, high + 0.2, 0.4)
    via(x, low, "m2", "m3")
    via(x, high, "m2", "m3")

# the pair's gates from the input chopper, and the second-stage gates from the output chopper
for x, low, high in ((-12.0, Y_CI_GP, Y_GP), (12.0, Y_CI_GN, Y_GN)):
    vwire("m3", x, low - 0.2, high + 0.2, 0.4)
    via(x, low, "m2", "m3")
    via(x, high, "m2", "m3")
for x, low, high in ((-5.0, Y_X2N, Y_CO_X2N), (5.0, Y_X2P, Y_CO_X2P)):
    vwire("m3", x, low - 0.2, high + 0.2, 0.4)
    via(x, low, "m2", "m3")
    via(x, high, "m2", "m3")

# substrate ties beside the chopper rows, to vss on the loads' track
X_TIEC = 17.5
for sign in (-1, 1):
    box = tap("ptap1", sign * X_TIEC - 0.5, Y_CO, Y_CI + wfc - Y_CO, True)
    tie(*box)
    vwire("m3", sign * X_TIEC, Y_N1 + 3.15, Y_CO + 0.6, 0.4)
    via(sign * X_TIEC, Y_N1 + 3.35, "m2", "m3")
    via(sign * X_TIEC, Y_CO + 0.4, "m2", "m3")

# x1n and x1p from the pair through the output chopper and the loads to the channel
for x, levels in ((-3.0, (Y_X1NP, Y_CO_X1N, Y_X1N1, Y_X1N)), (3.0, (Y_X1PP, Y_CO_X1P, Y_X1P1, Y_X1P))):
    vwire("m3", x, min(levels) - 0.2, max(levels) + 0.2, 0.4)
    for y in levels:
        via(x, y, "m2", "m3")

# tail well, tied to tail at both ends of the pair and along its top
# The pair row is over 40 um long, and the end ties alone leave its middle more than 20 um
# from a tie (LU.a). The strip along the top covers it.
X_W2 = rightp + 2.0
Y_TIEP = Y_PAIR + wfp + 0.5
rect("nwell", -X_W2, Y_PAIR - 0.5, X_W2, Y_TIEP + 1.5)
for x in (-X_W2 + 0.5, X_W2 - 1.5):
    tie(*tap("ntap1", x, Y_PAIR + 0.5, Y_TIEP + 0.5 - Y_PAIR, True))
strip_pair = tap("ntap1", -X_W2 + 1.8, Y_TIEP, 2 * X_W2 - 3.6, False)
tie(*strip_pair)
hwire("m2", -X_W2 + 0.3, X_W2 - 0.3, Y_TAILP, 1.2)

# vdd well: ntap1 on both sides, between the tail row and the loads, and on top
Y_T1 = snap(max(d.y + d.wf for d in P3.values()) + 0.7)
Y_T2 = snap(Y_P1 + wf8 + 0.7)
rect("nwell", -X_W1, Y_P3 - 0.5, X_W1, Y_T2 + 1.5)
ring_left = tap("ntap1", -X_W1 + 0.5, Y_P3, Y_T2 + 1.0 - Y_P3, True)
ring_right = tap("ntap1", X_W1 - 1.5, Y_P3, Y_T2 + 1.0 - Y_P3, True)
strip_mid = tap("ntap1", -X_W1 + 1.8, Y_T1, 2 * X_W1 - 3.6, False)
strip_top = tap("ntap1", -X_W1 + 1.8, Y_T2, 2 * X_W1 - 3.6, False)
for box in (strip_mid, strip_top):
    tie(*box)

# vdd: source tracks, the top bar and M3 on the side ties
Y_VDD3, Y_VDD2, Y_VDD1 = Y_P3 + 8.0, Y_P2 + 8.0, Y_P1 + 8.0
for y, devices in ((Y_VDD3, P3), (Y_VDD2, P2), (Y_VDD1, P1)):
    hwire("m2", -X_W1 + 0.5, X_W1 - 0.5, y, 2.0)
    for key, device in devices.items():
        device.tap(device.strips if key in ("dl", "dr") else device.sources(), y, 2.0)
rect("m2", -X_W1 + 0.5, Y_VDD1, X_W1 - 0.5, Y_T2 + 0.92)
Y_STRIP = (strip_mid[1] + strip_mid[3]) / 2
hwire("m2", -X_W1 + 0.5, X_W1 - 0.5, Y_STRIP, 0.84)
X_RING = (ring_right[0] + ring_right[2]) / 2
for x in (-X_RING, X_RING):
    vwire("m3", x, Y_VDD3 - 1.0, Y_T2 + 0.92, 0.8)
    for y in (Y_VDD3, Y_VDD2, Y_VDD1, Y_STRIP):
        for dy in (-0.21, 0.21):
            via(x, y + dy, "m1", "m3")

# ibias on the gate bars of the three rows and the diode's drain
Y_IB = [P3["tl"].gy, P2["9b"].gy, P1["8a"].gy]
Y_TAIL3, Y_VB3, Y_IB3 = Y_P3 + 1.0, Y_P3 + 2.4, Y_P3 + 3.4
for y, devices in zip(Y_IB, (P3, P2, P1)):
    active = [d for key, d in devices.items() if key not in ("dl", "dr")]
    hwire("m2", min(d.gates[0] for d in active) - 0.2, max(d.gates[-1] for d in active) + 0.2, y, 0.4)
    for device in active:
        for g in device.gates[::2]:
            device.gate_via(g)
left3, right3 = span(P3.values())
hwire("m2", left3, right3, Y_TAIL3, 1.0)
hwire("m2", left3, right3, Y_VB3, 0.5)
hwire("m2", left3, right3, Y_IB3, 0.5)
for key in ("tl", "tr"):
    P3[key].tap(P3[key].drains(), Y_TAIL3, 1.0)
P3["b"].tap(P3["b"].drains(), Y_IB3, 0.5)
X_IB = snap((P3["b"].x1 + P3["b"].x2) / 2)
vwire("m3", X_IB, Y_IB[0] - 0.2, Y_IB[2] + 0.2, 0.4)
for y in Y_IB + [Y_IB3]:
    via(X_IB, y, "m2", "m3")

# tail node
for x in (-10.0, -6.0, -2.0, 2.0, 6.0, 10.0):
    vwire("m3", x, Y_TAILP - 0.2, Y_TAIL3 + 0.2, 0.6)
    for y in (Y_TAILP, (strip_pair[1] + strip_pair[3]) / 2, Y_TAIL3):
        via(x, y, "m2", "m3")

# substrate ties under the second stage, merged with its vss track
Y_S0 = Y_N2 - 1.6
tie(*tap("ptap1", left, Y_S0, right - left, False))
rect("m2", left, Y_S0 + 0.08, right, Y_VSS2 + 0.3)
for x in (left1 - 0.6, right1 + 0.6):
    vwire("m3", x, Y_VSS2, Y_VSS1 + 0.2, 0.4)
    via(x, Y_VSS2, "m2", "m3")
    via(x, Y_VSS1, "m2", "m3")

# outputs: drain tracks of the load rows and one M3 line a side
Y_OUT1 = (Y_P1 + 1.5, Y_P1 + 3.0)
Y_OUT2 = (Y_P2 + 3.0, Y_P2 + 1.5)
for y in Y_OUT1 + Y_OUT2:
    hwire("m2", min(X_OUT - 0.3, -X_W1 + 0.5), max(-X_OUT + 0.3, X_W1 - 0.5), y, 1.0)
P1["8a"].tap(P1["8a"].drains(), Y_OUT1[0], 1.0)
P1["9a"].tap(P1["9a"].drains(), Y_OUT1[1], 1.0)
P2["8b"].tap(P2["8b"].drains(), Y_OUT2[0], 1.0)
P2["9b"].tap(P2["9b"].drains(), Y_OUT2[1], 1.0)
for x, levels in ((X_OUT, (Y_OP2, Y_OUT2[0], Y_OUT1[0])), (-X_OUT, (Y_ON2, Y_OUT2[1], Y_OUT1[1]))):
    vwire("m3", x, min(levels) - 0.3, max(levels) + 0.3, 0.6)
    for y in levels:
        via(x, y, "m2", "m3", 0.3)

# switches: refresh nodes, levels and outputs above, phases below
Y_CR, Y_CRG, Y_VOCM = Y_N3 + 1.1, Y_N3 + 1.9, Y_N3 + 2.7
Y_CMC, Y_VB, Y_OUT3 = Y_N3 + 3.5, Y_N3 + 4.3, Y_N3 + 5.1
Y_PH2, Y_PH1, Y_PH2B = Y_N3 - 1.3, Y_N3 - 2.1, Y_N3 - 2.9
X_TAP3 = {}
for side, device in PB.items():
    x_tap = device.x1 - 1.7 if side == "p" else device.x2 + 0.7
    rect("nwell", min(x_tap, device.x1) - 0.5, Y_N3 - 0.6, max(x_tap + 1.0, device.x2) + 0.5, Y_N3 + 2.6)
    box = tap("ntap1", x_tap, Y_N3, 2.0, True)
    X_TAP3[side] = snap((box[0] + box[2]) / 2)
    via(X_TAP3[side], Y_N3 + 0.4, "m1", "m4")
SWITCHES = {"p": (N3["sop"], N3["svp"], N3["sgp"], N3["sbp"], 0, 1),
            "n": (N3["son"], N3["svn"], N3["sgn"], N3["sbn"], 1, 0)}
for side, (so, sv, sg, sb, a, b) in SWITCHES.items():
    pb = PB[side]
    so.riser(so.strips[a], Y_OUT3)
    so.riser(so.strips[b], Y_CR)
    sv.riser(sv.strips[a], Y_CR)
    sv.riser(sv.strips[b], Y_VOCM)
    sg.riser(sg.strips[a], Y_CRG)
    sg.riser(sg.strips[b], Y_CMC)
    sb.riser(sb.strips[a], Y_CRG)
    sb.riser(sb.strips[b], Y_VB)
    pb.riser(pb.strips[a], Y_OUT3)
    pb.riser(pb.strips[b], Y_CR)
    ends = sorted([pb.strips[b], sv.strips[a]])
    hwire("m2", ends[0] - 0.2, ends[1] + 0.2, Y_CR, 0.4)
    ends = sorted([sg.strips[a], sb.strips[a]])
    hwire("m2", ends[0] - 0.2, ends[1] + 0.2, Y_CRG, 0.4)
    for device in (so, sg):
        device.gate_stub(device.gates[0], Y_PH2)
    for device in (sv, sb):
        device.gate_stub(device.gates[0], Y_PH1)
    pb.gate_stub(pb.gates[0], Y_PH2B)
hwire("m2", X_OUT - 0.3, N3["sop"].strips[0] + 0.2, Y_OUT3, 0.4)
hwire("m2", N3["son"].strips[1] - 0.2, -X_OUT + 0.3, Y_OUT3, 0.4)
hwire("m2", N3["sgp"].strips[1] - 0.2, N3["sgn"].strips[0] + 0.2, Y_CMC, 0.4)
hwire("m2", N3["sbp"].strips[1] - 0.2, N3["sbn"].strips[0] + 0.2, Y_VB, 0.4)
for y in (Y_PH2, Y_PH1, Y_PH2B):
    hwire("m2", X_OUT - 0.3, -X_OUT + 0.3, y, 0.4)
hwire("m2", X_OUT - 0.3, N3["svn"].strips[0] + 0.2, Y_VOCM, 0.4)
for x, y in ((X_OUT, Y_OP2), (-X_OUT, Y_ON2)):
    vwire("m3", x, Y_OUT3 - 0.3, y, 0.6)
    via(x, Y_OUT3, "m2", "m3", 0.3)

# nulling resistors beside the pair, Miller capacitors over the vdd well
Y_CC = Y_T2 + 0.9 - CAP["xccp"][1]
Y_ISLAND = Y_CC - 1.8
for sign, resistor, capacitor, y1 in ((-1, "xrzp", "xccp", Y_X2N), (1, "xrzn", "xccn", Y_X2P)):
    w, l = RES[resistor]
    low, high = rppd(w, l, snap(sign * 26.0 - w / 2), Y_ISLAND - 3.0 - l - 0.28)
    x = low[0]
    vwire("m3", x, y1, low[1], 0.4)
    via(x, y1, "m2", "m3")
    via(x, low[1], "m1", "m3")
    via(x, high[1], "m1", "m4")
    vwire("m4", x, high[1], Y_ISLAND, 0.4)
    island(x, Y_ISLAND, "m4")
    tm1, plate = cap(capacitor, -48.0 if sign < 0 else 11.0, Y_CC)
    rect("tm1", x - 0.82, Y_ISLAND, x + 0.82, tm1.bottom + 0.5)
    edge = plate.left + 0.1 if sign < 0 else plate.right - 0.1
    for y in (Y_VDD3, Y_OUT2[0]):
        rect("m5", sign * (-X_OUT + 0.4), y - 0.5, edge, y + 0.5)
        via(sign * -X_OUT, y, "m3", "m5")

# reset clamp beside the loads
kind, w, l, ng = MOS["xmrs"]
clamp = Mos(kind, w, l, ng, snap(left1 - 4.2), Y_N1 + 0.8, "top")
clamp.drop(clamp.strips[0], Y_X1N)
clamp.drop(clamp.strips[1], Y_X1P)
clamp.gate_via(clamp.gates[0])
hwire("m2", X_OUT - 0.3, clamp.gates[0] + 0.2, clamp.gy, 0.4)

# CM loop resistor between the switches, up to cmg
w, l = RES["xrcm"]
low, high = rppd(w, l, snap(N3["sbp"].x2 + 4.93) - w / 2, Y_N3 + 0.5)
vwire("m1", high[0], high[1], Y_CMC, 0.26)
via1(high[0], Y_CMC)
via(low[0], low[1], "m1", "m3")
vwire("m3", low[0], low[1], Y_CMG + 0.2, 0.4)
via(low[0], Y_CMG, "m2", "m3")

# refresh and sense capacitors over the switches
for side, sign in (("p", -1), ("n", 1)):
    so, sv, sg, sb, a, b = SWITCHES[side]
    tm1, plate = cap("xcr" + side, -47.0 if sign < 0 else 38.6, Y_N3 - 2.0)
    x_island = sign * 43.0
    x_crg = sign * 18.6
    rect("tm1", x_island - 0.82, tm1.top - 0.3, x_island + 0.82, Y_S0 + 2.12)
    island(x_island, Y_S0 + 1.3, "m4")
    hwire("m4", x_island, x_crg, Y_S0 + 1.3, 0.4)
    vwire("m4", x_crg, Y_CRG - 0.2, Y_S0 + 1.5, 0.4)
    via(x_crg, Y_CRG, "m2", "m4")
    hwire("m2", x_crg, sg.strips[a], Y_CRG, 0.4)
    x_plate = plate.right - 0.3 if sign < 0 else plate.left + 0.3
    via(x_plate, Y_CR, "m2", "m5")
    hwire("m2", x_plate, PB[side].strips[b], Y_CR, 0.4)
    tm1, plate = cap("xcm" + side, -36.4 if sign < 0 else 19.6, Y_N3 - 2.5)
    x_plate = plate.right - 0.3 if sign < 0 else plate.left + 0.3
    via(x_plate, Y_OUT3, "m2", "m5")
    hwire("m2", x_plate, so.strips[a], Y_OUT3, 0.4)
    x_island = sign * 17.9
    island(x_island, Y_CMC, "m2")
    hwire("m2", x_island, sg.strips[b], Y_CMC, 0.4)
    inner = tm1.right - 0.5 if sign < 0 else tm1.left + 0.5
    hwire("tm1", inner, x_island + sign * 0.82, Y_CMC, 1.64)

# CM resistors: x1 ends outside, mid ends in the middle beside xrlg
seg_l = snap(RES["xrsp"][1] / SEGMENTS)
Y_R0 = Y_PH2B - 0.65 - 0.43 - seg_l
X_R0 = -(1.1 + 0.5 + (SEGMENTS - 1) * PITCH_R)
heads = {}
for sign in (-1, 1):
    ends = []
    for k in range(SEGMENTS):
        x = X_R0 + PITCH_R * k
        ends.append(rppd(0.5, seg_l, snap(x if sign < 0 else -x - 0.5), Y_R0))
    for k in range(SEGMENTS - 1):
        y = ends[k][0][1] if k % 2 == 0 else ends[k][1][1]
        xs = sorted([ends[k][0][0], ends[k + 1][0][0]])
        rect("m1", xs[0] - 0.23, y - 0.15, xs[1] + 0.23, y + 0.15)
    heads[sign] = (ends[0][1], ends[-1][1])
w, l = RES["xrlg"]
lg_low, lg_high = rppd(w, l, -w / 2, Y_R0 + seg_l - l)
rect("m1", heads[-1][1][0] - 0.23, lg_high[1] - 0.15, heads[1][1][0] + 0.23, lg_high[1] + 0.15)
via(lg_low[0], lg_low[1], "m1", "m3")
vwire("m3", 0.0, lg_low[1], Y_LG + 0.2, 0.4)
via(0.0, Y_LG, "m2", "m3")

# x1n and x1p down the sides to the resistors and to xcsn, xcsp
X_X1R = max(abs(heads[-1][0][0]), -X_OUT + 1.05)
Y_XCS = Y_R0 + seg_l - 4.0
for sign, y in ((-1, Y_X1N), (1, Y_X1P)):
    x = sign * X_X1R
    head = heads[sign][0]
    via(head[0], head[1], "m1", "m3")
    hwire("m3", head[0], x, head[1], 0.4)
    vwire("m3", x, Y_XCS - 0.2, y + 0.2, 0.4)
    via(x, y, "m2", "m3")
    hwire("m2", x, sign * X_OUT, y, 0.4)

# CM bridging capacitors over the resistors, their top plates joined over mid
Y_MID = Y_R0 + seg_l - 6.0
for sign, name in ((-1, "xcsn"), (1, "xcsp")):
    tm1, plate = cap(name, -21.7 if sign < 0 else 1.7, Y_R0 + seg_l - 1.0 - CAP[name][1])
    x_plate = plate.left + 0.3 if sign < 0 else plate.right - 0.3
    via(x_plate, Y_XCS, "m3", "m5")
    hwire("m3", x_plate, sign * X_X1R, Y_XCS, 0.4)
hwire("tm1", -tm1.left - 0.5, tm1.left + 0.5, Y_MID, 1.64)
island(0.0, Y_MID, "m4")
hwire("m4", -1.1, 0.2, Y_MID, 0.4)
vwire("m4", -0.9, Y_MID, lg_high[1], 0.4)
via(-0.9, lg_high[1], "m1", "m4")

# bias decoupling over the resistors: vb and ibias come down on M4
Y_ISB = Y_R0 + 8.0
plates = {}
for sign, name, x_line in ((-1, "xcbv", -16.0), (1, "xcbp", 16.0)):
    tm1, plates[name] = cap(name, -49.5 if sign < 0 else 23.5, Y_R0 - 1.6)
    island(sign * 21.0, Y_ISB, "m4")
    rect("tm1", sign * 21.0, Y_ISB - 0.82, tm1.right - 0.5 if sign < 0 else tm1.left + 0.5, Y_ISB + 0.82)
    hwire("m4", sign * 21.0, x_line, Y_ISB, 0.4)
hwire("m2", -16.2, N3["sbp"].strips[1], Y_VB, 0.4)
# Both lines step out around the pair row. Over it they would sit above xmp1a and xmp1b
# only, and ibias, which follows vdd, would reach inp alone.
Y_STEP1, Y_STEP2 = Y_PAIR - 2.0, (Y_TIEP + Y_P3 + 1.0) / 2
for sign, y_top in ((-1, Y_VB3), (1, Y_IB[0])):
    x, x_out = sign * 16.0, sign * (X_W2 + 1.0)
    vwire("m4", x, Y_ISB - 0.2, Y_STEP1 + 0.2, 0.4)
    hwire("m4", x, x_out, Y_STEP1, 0.4)
    vwire("m4", x_out, Y_STEP1 - 0.2, Y_STEP2 + 0.2, 0.4)
    hwire("m4", x_out, x, Y_STEP2, 0.4)
    vwire("m4", x, Y_STEP2 - 0.2, y_top + 0.2, 0.4)
    via(x, y_top, "m2", "m4")
via(-16.0, Y_VB, "m2", "m4")

# vss to xcbv through a plate tab; vdd down the sides to the small wells and xcbp
Y_TAB = Y_R0 + 12.0
rect("m5", plates["xcbv"].right - 0.1, Y_TAB - 0.5, -11.6, Y_TAB + 0.5)
via(-12.0, Y_TAB, "m4", "m5")
vwire("m4", -12.0, Y_TAB, Y_S0 + 0.9, 0.4)
via(-12.0, Y_S0 + 0.9, "m2", "m4")
for sign, side in ((-1, "p"), (1, "n")):
    x = sign * X_VDD
    via(sign * X_RING, Y_VDD3, "m3", "m4")
    hwire("m4", sign * X_RING, x, Y_VDD3, 0.6)
    vwire("m4", x, (Y_N3 + 0.2) if sign < 0 else Y_TAB - 0.3, Y_VDD3 + 0.3, 0.6)
    hwire("m4", x, X_TAP3[side], Y_N3 + 0.4, 0.4)
hwire("m4", X_VDD, plates["xcbp"].right - 0.1, Y_TAB, 0.6)
via(plates["xcbp"].right - 0.3, Y_TAB, "m4", "m5")

# common-mode servo pair beside the tail row
X_SERVO = snap(P3["dr"].x2 + 1.1)
kind, w, l, ng = MOS["xmst"]
mst = Mos(kind, w, l, ng, X_SERVO, Y_P3)
wfs = MOS["xmsa"][1] / MOS["xmsa"][3]
x = snap(mst.x2 + GAP)
SERVO = {}
outer = dummy("pmos", wfs, MOS["xmsa"][2])
for key, spec, is_dummy in (("dl", outer, True), ("sa", MOS["xmsa"], False),
                            ("sb", MOS["xmsb"], False), ("dr", outer, True)):
    kind, w, l, ng = spec
    SERVO[key] = Mos(kind, w, l, ng, x, Y_P3, "bottom", is_dummy)
    x = snap(x + width(spec) + GAP)
sa, sb = SERVO["sa"], SERVO["sb"]

Y_STAIL, Y_SDIODE, Y_VBS = Y_TAIL3, Y_P3 + 3.6, Y_P3 + 4.6
X_SD = snap(SERVO["dr"].x2 + 1.2)
X_VBS = snap(X_W1 - 2.4)
X_CMG = sa.gates[-1]
hwire("m2", mst.strips[1] - 0.2, sb.strips[-1] + 0.2, Y_STAIL, 0.5)
hwire("m2", sa.drains()[0] - 0.2, X_SD + 0.2, Y_SDIODE, 0.5)
hwire("m2", sb.gates[0] - 0.2, X_VBS + 0.2, Y_VBS, 0.5)
for device in (sa, sb):
    device.tap(device.sources(), Y_STAIL, 0.5)
sa.tap(sa.drains(), Y_SDIODE, 0.5)
sb.tap(sb.drains(), Y_VBS, 0.5)
for key in ("dl", "dr"):
    SERVO[key].tap(SERVO[key].strips, Y_VDD3, 2.0)
mst.riser(mst.strips[0], Y_VDD3)
mst.riser(mst.strips[1], Y_STAIL)

# servo gates, with xmsb's gate and drain on vb
hwire("m2", P3["b"].gates[-1], mst.gates[0] + 0.2, Y_IB[0], 0.4)
mst.gate_via(mst.gates[0])
hwire("m2", right3, sb.gates[0] + 0.2, Y_VB3, 0.5)
sb.gate_via(sb.gates[0])
vwire("m3", sb.gates[0], Y_IB[0] - 0.2, Y_VBS + 0.2, 0.4)
for y in (Y_IB[0], Y_VB3, Y_VBS):
    via(sb.gates[0], y, "m2", "m3")
sa.gate_via(X_CMG)
vwire("m3", X_CMG, Y_CMG - 0.2, Y_IB[0] + 0.2, 0.4)
via(X_CMG, Y_IB[0], "m2", "m3")
via(X_CMG, Y_CMG, "m2", "m3")

# servo mirror right of xrzn, xmsd stacked over xmsm with the gate bars facing
X_MIR, Y_MIR = snap(max(X_SERVO + 4.1, right1 + 1.5)), Y_N2 + 10.0
kind, w, l, ng = MOS["xmsm"]
msm = Mos(kind, w, l, ng, X_MIR, Y_MIR, "top")
msd = Mos(kind, w, l, ng, X_MIR, snap(msm.gy + 1.44), "bottom")
rect("m1", msm.x1 + 0.34, msm.gy - 0.11, msm.x2 - 0.34, msd.gy + 0.11)
rect("m1", msd.x2 - 1.0, msd.gy - 0.11, msd.strips[1] + 0.08, msd.y + 0.3)
Y_GATES = (msm.gy + msd.gy) / 2
via1(X_SD, Y_GATES)
via(X_SD, Y_GATES, "m2", "m3")
vwire("m3", X_SD, Y_GATES - 0.2, Y_SDIODE + 0.2, 0.4)
via(X_SD, Y_SDIODE, "m2", "m3")

# mirror output up the side to xmsb's drain
msm.tap(msm.drains(), msm.y + 0.5, 0.4)
ends = sorted([msm.drains()[0], X_VBS])
hwire("m2", ends[0] - 0.2, ends[1] + 0.2, msm.y + 0.5, 0.4)
vwire("m3", X_VBS, msm.y + 0.3, Y_VBS + 0.2, 0.4)
for y in (msm.y + 0.5, Y_VBS):
    via(X_VBS, y, "m2", "m3")

# mirror sources to vss
X_VSSM = snap(X_MIR + 1.5)
for device in (msm, msd):
    device.tap(device.sources(), device.y + 0.5, 0.4)
    hwire("m2", device.sources()[0] - 0.2, X_VSSM + 0.2, device.y + 0.5, 0.4)
    via(X_VSSM, device.y + 0.5, "m2", "m3")
vwire("m3", X_VSSM, Y_VSS2 - 0.2, msd.y + 0.7, 0.4)
via(X_VSSM, Y_VSS2, "m2", "m3")

# ports; p1b has no device in the schematic and gets a stub of its own
hwire("m2", X_OUT - 0.3, X_OUT + 1.2, Y_N3 - 0.3, 0.4)
label("m2", 0.0, Y_T2 + 0.5, "vdd")
label("m2", 0.0, Y_S0 + 0.5, "vss")
label("m2", CO["a"].x1, Y_CI_INP, "inp")
label("m2", CO["a"].x1, Y_CI_INN, "inn")
label("m2", PAIR["1a"].gates[0], Y_GP, "gp")
label("m3", -X_CHOP, (Y_CH_O + Y_CH_I) / 2, "ch")
label("m3", X_CHOP, (Y_CHB_O + Y_CHB_I) / 2, "chb")
label("m3", X_OUT, Y_VSS2 + 4.0, "outp")
label("m3", -X_OUT, Y_VSS2 + 4.0, "outn")
label("m3", X_IB, Y_VDD3 + 2.0, "ibias")
label("m2", X_OUT + 0.5, Y_VOCM, "vocm")
label("m2", X_OUT + 0.5, Y_PH1, "p1")
label("m2", X_OUT + 0.5, Y_N3 - 0.3, "p1b")
label("m2", X_OUT + 0.5, Y_PH2, "p2")
label("m2", X_OUT + 0.5, Y_PH2B, "p2b")
label("m2", X_OUT + 0.5, clamp.gy, "rst")

ly.write(out)
