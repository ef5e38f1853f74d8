"""Two-stage differential TIA amplifier."""

import functools
import math

import gdstk

import kit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# merged finger arrays: matched pairs with their dummies, and small pairs that share a diffusion
UNITS = [
    (NMOS, {"w": "126u", "l": "0.13u", "ng": "18"}),
    (NMOS, {"w": "39u", "l": "0.13u", "ng": "6"}),
    (NMOS, {"w": "36u", "l": "2u", "ng": "6"}),
    (NMOS, {"w": "16u", "l": "0.5u", "ng": "4"}),
    (NMOS, {"w": "4u", "l": "2u", "ng": "2"}),
    (NMOS, {"w": "0.6u", "l": "0.13u", "ng": "2"}),
    (PMOS, {"w": "150u", "l": "0.25u", "ng": "20"}),
    (PMOS, {"w": "7.5u", "l": "0.25u", "ng": "1"}),
    (PMOS, {"w": "32u", "l": "1u", "ng": "8"}),
    (PMOS, {"w": "4u", "l": "1u", "ng": "1"}),
    (PMOS, {"w": "330u", "l": "0.5u", "ng": "66"}),
    (PMOS, {"w": "48u", "l": "0.25u", "ng": "6"}),
    (PMOS, {"w": "8u", "l": "0.25u", "ng": "2"}),
    (PMOS, {"w": "8u", "l": "0.5u", "ng": "2"}),
    (PMOS, {"w": "0.6u", "l": "0.13u", "ng": "2"}),
    ("rppd", {"w": "0.5u", "l": "39u", "b": "0"}),
]

# drawing rules
CUT = 0.19
PAD = 0.29
TRACK = 0.29
STUB = 0.2
PITCH = 0.55
GAP = 0.8

# floorplan: rows, channels and the Metal3 columns that cross them
WIDTH = 71.6
HEIGHT = 64.0
Y_N1 = 2.0
Y_N2 = 17.0
Y_LOGIC = 23.2
Y_PB = 40.8
Y_PA = 56.8
RISE = 2.6
X_LOGIC = 17.0
X_RES = 29.4
Y_RES = 23.6
RES_PITCH = 1.35
X_IN, X_VCM, X_EN = 1.8, 2.5, 3.3
X_VBP1, X_VBS, X_VTRIM, X_VBP2 = 5.70, 8.56, 33.9, 39.67
X_X, X_DSUP, X_DS = 11.63, 14.39, 18.45
X_TS = [21.0, 23.5, 26.0, 28.5]
X_A1P, X_A1N = 31.19, 32.45
X_SC = 35.0
X_OUTP, X_OUTN = 44.0, 45.0
X_DA, X_DB = 52.0, 62.0
X_CMO = 56.91
Y_OUTP, Y_OUTN = 44.0, 47.0
Y_CMO = 57.5



class Mos:
    """A placed transistor cell, with its source/drain strips and fingers in top-cell coordinates."""

    def __init__(self, amp, model, x, y, w, l, ng=None):
        values = {"w": w, "l": l}
        if ng:
            values["ng"] = ng
        self.amp = amp
        cell = kit.device(model, **values)
        kit.place(amp.top, cell, x, y)
        self.strips = [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in kit.boxes(cell, "metal1")]
        self.fingers = [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in kit.boxes(cell, "gatpoly")]
        self.x0 = x
        self.x1 = x + max(box[2] for box in kit.boxes(cell, "activ"))
        self.bottom = min(box[1] for box in self.strips)
        self.top = max(box[3] for box in self.strips)
        self.poly_bottom = min(box[1] for box in self.fingers)
        self.poly_top = max(box[3] for box in self.fingers)

    def sx(self, index):
        """Centre of one source/drain strip."""
        x0, _, x1, _ = self.strips[index]
        return kit.snap((x0 + x1) / 2)

    def gate(self, first, last, side="top"):
        """Poly bar with contacts and Metal1 over fingers first..last; returns the Metal1 box."""
        fx0, fx1 = self.fingers[first][0], self.fingers[last][2]
        if fx1 - fx0 < 0.3:
            middle = (fx0 + fx1) / 2
            fx0, fx1 = middle - 0.15, middle + 0.15
        if side == "top":
            low = kit.snap(max(self.poly_top, self.top + 0.16))
            self.amp.rect("gatpoly", fx0, self.poly_top - 0.01, fx1, low + 0.34)
            cy0, my0 = low + 0.09, low + 0.02
        else:
            high = kit.snap(min(self.poly_bottom, self.bottom - 0.16))
            self.amp.rect("gatpoly", fx0, high - 0.34, fx1, self.poly_bottom + 0.01)
            cy0, my0 = high - 0.25, high - 0.32
        count = max(1, int((fx1 - fx0 - 0.3) / 0.36) + 1)
        start = (fx0 + fx1) / 2 - (count - 1) * 0.18
        for index in range(count):
            cx = start + index * 0.36
            self.amp.rect("cont", cx - 0.08, cy0, cx + 0.08, cy0 + 0.16)
        mx0, mx1 = fx0, fx1
        if mx1 - mx0 < 0.32:
            mx0, mx1 = (fx0 + fx1) / 2 - 0.16, (fx0 + fx1) / 2 + 0.16
        box = (kit.snap(mx0), kit.snap(my0), kit.snap(mx1), kit.snap(my0 + 0.3))
        self.amp.rect("metal1", *box)
        return box

    def tie(self, finger, strip, side="top"):
        """Tie a dummy finger's gate to one of its own strips."""
        box = self.gate(finger, finger, side)
        x0, y0, x1, y1 = self.strips[strip]
        if side == "top":
            self.amp.rect("metal1", x0, y1 - 0.1, x1, box[3])
        else:
            self.amp.rect("metal1", x0, box[1], x1, y0 + 0.1)
        self.amp.rect("metal1", min(x0, box[0]), box[1], max(x1, box[2]), box[3])

    def diode(self, strip, box):
        """Join a strip to the gate bar above or below it."""
        x0, y0, x1, y1 = self.strips[strip]
        if box[1] > y1:
            self.amp.rect("metal1", x0, y1 - 0.1, x1, box[3])
        else:
            self.amp.rect("metal1", x0, box[1], x1, y0 + 0.1)
        self.amp.rect("metal1", min(x0, box[0]), box[1], max(x1, box[2]), box[3])

    def strap(self, strips, y):
        """Via1 on the listed strips at height y and a Metal2 bus over them."""
        xs = [self.sx(index) for index in strips]
        for x in xs:
            self.amp.rect("metal1", x - 0.105, y - PAD / 2, x + 0.105, y + PAD / 2)
            self.amp.cut("via1", x, y)
        self.amp.rect("metal2", min(xs) - PAD / 2, y - TRACK / 2, max(xs) + PAD / 2, y + TRACK / 2)

    def extend(self, strips, y):
        """Carry the listed strips in Metal1 to height y."""
        for index in strips:
            x0, y0, x1, y1 = self.strips[index]
            self.amp.rect("metal1", x0, min(y, y0), x1, max(y, y1))


class Amp:
    """The drawing: the top cell with wiring helpers."""

    def __init__(self):
        self.top = gdstk.Cell("tia_amp")

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.top, layer, kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))

    def cut(self, layer, x, y, size=CUT):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high):
        """Stacked vias at one point; pads on the metals between are tall, since a lone square one is under area."""
        metals = kit.METALS[kit.METALS.index(low):kit.METALS.index(high) + 1]
        for metal in metals:
            half = 0.26 if metal not in (low, high) else PAD / 2
            self.rect(metal, x - PAD / 2, y - half, x + PAD / 2, y + half)
        for metal in metals[:-1]:
            self.cut(kit.VIAS[kit.METALS.index(metal)], x, y)

    def h(self, layer, x0, x1, y, width=TRACK):
        self.rect(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)

    def v(self, layer, x, y0, y1, width=TRACK):
        self.rect(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)

    def stub(self, box, x, y):
        """A Metal1 drop from a gate bar at x to height y, landing on Metal2."""
        self.v("metal1", x, (box[1] + box[3]) / 2, y, STUB)
        self.via(x, y, "metal1", "metal2")

    def riser(self, x, y0, y1, low0="metal2", low1="metal2"):
        """A Metal3 line at x between two landings, each stacked up from its own metal."""
        self.via(x, y0, low0, "metal3")
        self.via(x, y1, low1, "metal3")
        self.v("metal3", x, y0, y1)

    def tap(self, x0, y0, x1, y1, substrate=True):
        """A tie strip with P+ implant for the substrate.

        Contacts sit on a fixed grid, so where two strips overlap they share contacts instead of forming a bar."""
        self.rect("activ", x0, y0, x1, y1)
        if substrate:
            self.rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        self.rect("metal1", x0, y0, x1, y1)
        step = 0.36
        for i in range(int(x0 / step) + 1, int(x1 / step) + 1):
            for j in range(int(y0 / step) + 1, int(y1 / step) + 1):
                if x0 + 0.16 <= i * step <= x1 - 0.16 and y0 + 0.16 <= j * step <= y1 - 0.16:
                    self.cut("cont", i * step, j * step, 0.16)

    def lift(self, x, y0, y1):
        """From a strip at y0 up in Metal2 to Metal3 at y1, clear of the rail below."""
        self.via(x, y0, "metal1", "metal2")
        self.rect("metal2", x - PAD / 2, y0 - PAD / 2, x + PAD / 2, max(y1, y0 + 0.25) + PAD / 2)
        self.via(x, y1, "metal2", "metal3")

    def pimplant(self, devices):
        """Bridge the P+ implant between neighbouring PMOS so no narrow gap is left."""
        for left, right in zip(devices, devices[1:]):
            y0 = max(left.bottom, right.bottom) - 0.3
            y1 = min(left.top, right.top) + 0.3
            self.rect("psd", left.x1, y0, right.x0, y1)

    def mos(self, name, model, x, y, *values):
        placed = Mos(self, model, x, y, *values)
        setattr(self, name, placed)
        return placed

    def row(self, x, y, specs, gap=GAP):
        """Place transistors left to right from x, active areas starting at height y; a number is extra space."""
        placed = []
        for spec in specs:
            if isinstance(spec, (int, float)):
                x += spec
                continue
            placed.append(self.mos(spec[0], spec[1], x, y, *spec[2:]))
            x = placed[-1].x1 + gap
        return placed


def c1(index):
    """Height of a Metal2 track in the channel between the NMOS rows."""
    return 10.0 + PITCH * index


def c3(index):
    """Height of a Metal2 track in the channel between the PMOS rows."""
    return 49.85 + PITCH * index


def rise(amp, mos, strip):
    """Lift a strip of the lower NMOS row to Metal3 above the VSS rail."""
    x = mos.sx(strip)
    if mos.top - mos.bottom < 0.5:
        mos.extend([strip], mos.bottom - 0.25)
    y = min((mos.bottom + mos.top) / 2, RISE)
    amp.lift(x, y, RISE)


def landing(mos):
    """Height for a via on a strip of the upper NMOS row, clear of its gate bar."""
    return mos.bottom + (0.5 if mos.top - mos.bottom > 1 else 0.15)


def stubs(amp, mos, groups, side, track):
    """Gate bars over finger groups, each dropped to its channel track."""
    for first, last, index in groups:
        box = mos.gate(first, last, side)
        amp.stub(box, kit.snap((box[0] + box[2]) / 2), track(index))


def wire_nmos(amp):
    """Sources, gates and series links of the two NMOS rows."""
    floor, ceiling = 1.3, 21.7

    # tie sources and dummies to the substrate
    for name, strips in [("xmb", [0, 2, 4]), ("xml4", [0]), ("xml1", [0]), ("xml2", [0]), ("xml3", [0]),
                         ("xml5", [0]), ("xms", [0, 1, 3, 5, 6]), ("xmx", [0]), ("xm3", [0, 1, 3, 5, 6]),
                         ("xmb2", [0]), ("xm5", [0] + list(range(1, 18, 2)) + [18]), ("xmnam", [1]),
                         ("xmnbc", [1]), ("xmnd", [1])]:
        getattr(amp, name).extend(strips, floor)
    for name in ["xms", "xm3", "xm5"]:
        mos = getattr(amp, name)
        mos.tie(0, 0)
        mos.tie(len(mos.fingers) - 1, len(mos.strips) - 1)
    for name in ["xmnib", "xmnx", "xmncm1"]:
        getattr(amp, name).extend([0], ceiling)

    # join the reference and its copies to IB
    ib = amp.xmb.gate(0, 3)
    amp.xmb.diode(1, ib)
    amp.stub(ib, 3.87, c1(0))
    for name in ["xml4", "xml1", "xml2", "xml3", "xml5"]:
        mos = getattr(amp, name)
        box = mos.gate(0, 0)
        amp.stub(box, (box[0] + box[2]) / 2, c1(0))
    amp.h("metal2", 0.6, amp.xml5.fingers[0][2], c1(0))
    amp.riser(amp.xmnib.sx(1), c1(0), amp.xmnib.bottom + 0.15, "metal2", "metal1")

    # drop the tail units onto their switches
    amp.riser(amp.xmb.sx(3), 4.0, Y_N2 + 0.5, "metal1", "metal1")
    for low, high in [("xml4", "xmse"), ("xml1", "xmw1"), ("xml2", "xmw2"), ("xml3", "xmw3"), ("xml5", "xmw5"),
                      ("xmx", "xmxe"), ("xmb2", "xmb2e")]:
        lower, upper = getattr(amp, low), getattr(amp, high)
        rise(amp, lower, 1)
        amp.via(lower.sx(1), landing(upper), "metal1", "metal3")
        amp.v("metal3", lower.sx(1), RISE, landing(upper))
    for name in ["xmnib", "xmnx", "xmncm1"]:
        getattr(amp, name).extend([1], Y_N2 + 0.6)

    # collect the tail switches into LS
    amp.h("metal2", amp.xml4.sx(1), amp.xmw5.sx(1), c1(5))
    amp.via(amp.xml4.sx(1), c1(5), "metal2", "metal3")
    for name in ["xmw1", "xmw2", "xmw3", "xmw5"]:
        mos = getattr(amp, name)
        amp.riser(mos.sx(1), c1(5), landing(mos), "metal2", "metal1")

    # gate the switches
    for name, net in [("xmb1e", 11), ("xmse", 11), ("xmxe", 11), ("xmb2e", 11), ("xmnib", 10), ("xmnx", 10),
                      ("xmncm1", 10), ("xmw1", 9), ("xmw2", 8), ("xmw3", 7), ("xmw5", 6)]:
        mos = getattr(amp, name)
        box = mos.gate(0, 0, "bottom")
        amp.stub(box, (box[0] + box[2]) / 2, c1(net))

    # mirror the sense pair: DS diode and X output
    ds = amp.xms.gate(1, 4)
    amp.xms.diode(2, ds)
    amp.stub(ds, ds[0] + 0.3, c1(0))
    amp.h("metal2", X_DS, ds[0] + 0.3, c1(0))
    amp.via(X_DS, c1(0), "metal2", "metal3")
    amp.via(amp.xms.sx(4), 3.0, "metal1", "metal3")
    amp.v("metal3", amp.xms.sx(4), 3.0, amp.xmnx.bottom + 0.15)
    amp.via(amp.xmnx.sx(1), amp.xmnx.bottom + 0.15, "metal1", "metal3")
    amp.via(amp.xms.sx(4), c1(1), "metal2", "metal3")
    box = amp.xmx.gate(0, 0)
    amp.stub(box, (box[0] + box[2]) / 2, c1(1))
    amp.h("metal2", amp.xms.sx(4), (box[0] + box[2]) / 2, c1(1))

    # bias the loads and their replica from CM1
    for mos, first, last in [(amp.xm3, 1, 4), (amp.xmb2, 0, 0)]:
        box = mos.gate(first, last)
        amp.stub(box, (box[0] + box[2]) / 2, c1(2))
    amp.h("metal2", amp.xm3.fingers[1][0] + 0.5, amp.xmb2.sx(0) + 0.2, c1(2))
    amp.via(amp.xmncm1.sx(1), c1(2), "metal2", "metal3")
    amp.via(amp.xmncm1.sx(1), amp.xmncm1.bottom + 0.15, "metal1", "metal3")

    # take A1P and A1N from the loads to the output gates
    for strip, track in [(2, 0), (4, 1)]:
        x = amp.xm3.sx(strip)
        amp.via(x, 5.0 + track, "metal1", "metal3")
        amp.via(x, c1(track), "metal2", "metal3")
        amp.h("metal2", x, amp.xm5.x1, c1(track))

    # gate the output pair in ABBA finger pairs, A1P on track 0, A1N on 1
    for first, last, track in [(1, 2, 0), (3, 6, 1), (7, 10, 0), (11, 14, 1), (15, 16, 0)]:
        box = amp.xm5.gate(first, last)
        amp.stub(box, (box[0] + box[2]) / 2, c1(track))
    amp.xm5.strap([2, 8, 10, 16], 3.0)
    amp.xm5.strap([4, 6, 12, 14], 4.0)

    # wire the common-mode amplifier's NMOS side
    da = amp.xmnam.gate(0, 1)
    amp.xmnam.diode(0, da)
    amp.stub(da, amp.xmnam.fingers[0][2] + 0.3, c1(0))
    rise(amp, amp.xmnd, 2)
    amp.via(amp.xmnd.sx(2), c1(0), "metal2", "metal3")
    amp.v("metal3", amp.xmnd.sx(2), RISE, c1(0))
    amp.h("metal2", X_DA, amp.xmnd.sx(2), c1(0))
    db = amp.xmnbc.gate(0, 1)
    amp.xmnbc.diode(2, db)
    amp.rect("metal1", amp.xmnam.strips[2][0], 3.3, amp.xmnme.strips[0][2], 3.6)
    amp.rect("metal1", amp.xmnce.strips[1][0], 2.2, amp.xmnbc.strips[0][2], 2.5)
    amp.rect("metal1", amp.xmnbc.strips[2][0], 2.0, amp.xmnd.strips[0][2], 2.3)
    for mos, track in [(amp.xmnme, 11), (amp.xmnce, 11), (amp.xmnd, 10)]:
        box = mos.gate(0, len(mos.fingers) - 1)
        amp.stub(box, (box[0] + box[2]) / 2, c1(track))

    # run the switch gate lines along the channel
    amp.h("metal2", X_EN, amp.xmnce.sx(0) + 0.255, c1(11))
    amp.h("metal2", amp.xmnib.fingers[0][0], amp.xmnd.x1 - 0.66, c1(10))
    for index, name in enumerate(["xmw1", "xmw2", "xmw3", "xmw5"]):
        mos = getattr(amp, name)
        amp.h("metal2", mos.fingers[0][0] + 0.065, X_LOGIC + 2.0 * (index + 1) + 0.705, c1(9 - index))


def wire_logic(amp):
    """Five inverters, each on one poly line; inputs drop from the pins in Metal3, outputs go down to the channel."""
    middle = Y_LOGIC + 0.86
    for index, name in enumerate(["en", "i0", "i1", "i2", "i3"]):
        x = X_LOGIC + 2.0 * index
        low, high = getattr(amp, f"xm{name}n"), getattr(amp, f"xm{name}p")
        amp.rect("gatpoly", x + 0.37, low.poly_top - 0.01, x + 0.5, high.poly_bottom + 0.01)
        amp.rect("gatpoly", x, middle - 0.15, x + 0.5, middle + 0.15)
        amp.cut("cont", x + 0.18, middle, 0.16)
        amp.rect("metal1", x, middle - 0.13, x + 0.36, middle + 0.13)
        amp.via(x + 0.18, middle, "metal1", "metal3")
        amp.rect("metal1", x + 0.61, low.bottom + 0.05, x + 0.8, high.top - 0.05)
        amp.via(x + 0.705, middle, "metal1", "metal3")
        low.extend([0], 22.3)
        high.extend([0], Y_LOGIC + 2.5)
        track = c1(10 - index)
        amp.v("metal3", x + 0.705, track, middle)
        amp.via(x + 0.705, track, "metal2", "metal3")
    amp.tap(X_LOGIC - 1.3, 22.4, X_LOGIC - 0.8, Y_LOGIC + 0.8)
    amp.tap(X_LOGIC + 9.9, 22.4, X_LOGIC + 10.4, Y_LOGIC + 0.8)
    amp.tap(X_LOGIC - 0.2, Y_LOGIC + 2.3, X_LOGIC + 9.3, Y_LOGIC + 3.1, substrate=False)
    amp.rect("nwell", X_LOGIC - 0.5, Y_LOGIC + 1.15, X_LOGIC + 9.6, Y_LOGIC + 3.4)


def wire_pmos(amp):
    """Sources, gates and buses of the two PMOS rows and the channel between them."""
    floor, ceiling = 40.1, 62.7

    # tie sources and dummies to the wells
    for name, strips in [("xmsl", [0, 1]), ("xmsr", [0, 1]), ("xm1l", [0, 1]), ("xm1r", [0, 1]),
                         ("xm7", [0, 1, 3, 5, 7, 9, 10]), ("xm8", [0, 1, 3, 5, 6]), ("xmp2", [0]),
                         ("xmpc21", [1]), ("xmpcbc", [1])]:
        getattr(amp, name).extend(strips, floor)
    for name, strips in [("xmtd", [0]), ("xmpcts", [1]), ("xmpst", [1]), ("xmt", [0] + list(range(1, 66, 2))),
                         ("xmpbf", [1])]:
        getattr(amp, name).extend(strips, ceiling)
    for name, first, last in [("xmsl", 0, 0), ("xmsr", 0, 1), ("xm1l", 0, 0), ("xm1r", 0, 1), ("xm7", 0, 0),
                              ("xm7", 9, 10), ("xm8", 0, 0), ("xm8", 5, 6)]:
        getattr(amp, name).tie(first, last)
    amp.xmt.tie(0, 0, "bottom")

    # gate the sense pairs in the order XMSR1 XMSI1 XMSI2 XMSR2, VCM on track 0, INP on 1, INN on 2
    stubs(amp, amp.xmsp, [(0, 1, 0), (2, 3, 1), (4, 5, 2), (6, 7, 0)], "top", c3)

    # gate the input pair as finger pairs ABBAABBAAB
    stubs(amp, amp.xm1, [(0, 1, 1), (2, 5, 2), (6, 9, 1), (10, 13, 2), (14, 17, 1), (18, 19, 2)], "top", c3)
    amp.h("metal2", X_VCM, amp.xmcab.x1, c3(0))
    amp.h("metal2", X_IN, amp.xm1.x1, c3(1))
    amp.h("metal2", X_IN, amp.xm1.x1, c3(2))

    # join the sense pair's sources, X and DS
    amp.xmsp.strap([0, 2, 4, 6, 8], 41.4)
    amp.xmsp.strap([3, 5], 42.4)
    amp.xmsp.strap([1, 7], 43.4)

    # collect the input pair's sources and drains
    amp.xm1.strap(list(range(0, 21, 2)), 41.4)
    amp.xm1.strap([1, 7, 9, 15, 17], 45.0)
    amp.xm1.strap([3, 5, 11, 13, 19], 46.2)
    for x in X_TS:
        amp.riser(x, 41.4, 59.5)

    # gate the common-mode pair, VCM on track 0 and SC on 5
    stubs(amp, amp.xmcab, [(0, 0, 5), (1, 1, 0)], "top", c3)
    amp.via(amp.xmcab.sx(0), 41.5, "metal1", "metal3")
    amp.via(amp.xmcab.sx(2), 41.5, "metal1", "metal3")
    amp.via(amp.xmcab.sx(1), 43.2, "metal1", "metal3")
    amp.riser(amp.xmcab.sx(1), c3(7), 43.2)
    amp.h("metal2", amp.xmcab.sx(1), amp.xmt.sx(66), c3(7))

    # gate the output sources, VBP2 on track 4 and CMG on 6
    stubs(amp, amp.xm7, [(1, 8, 4)], "top", c3)
    stubs(amp, amp.xm8, [(1, 4, 6)], "top", c3)
    amp.xm7.strap([2, 8], Y_OUTP)
    amp.xm8.strap([2], Y_OUTP)
    amp.xm7.strap([4, 6], Y_OUTN)
    amp.xm8.strap([4], Y_OUTN)
    amp.h("metal2", amp.xm7.sx(2), WIDTH - 0.6, Y_OUTP)
    amp.h("metal2", amp.xm7.sx(4), WIDTH - 0.6, Y_OUTN)
    vbp2 = amp.xmp2.gate(0, 0)
    amp.xmp2.diode(1, vbp2)
    amp.stub(vbp2, amp.xmp2.sx(1) + 0.05, c3(4))
    amp.h("metal2", X_VBP2, amp.xmp2.sx(1) + 0.05, c3(4))
    amp.rect("metal1", amp.xmp2.strips[1][0], 40.82, amp.xmpc21.strips[0][2], 41.08)

    # clamp the gate lines to the supply while EN is low
    stubs(amp, amp.xmpc21, [(0, 1, 3)], "top", c3)
    stubs(amp, amp.xmpcbc, [(0, 1, 3)], "top", c3)
    stubs(amp, amp.xmpcts, [(0, 1, 3)], "bottom", c3)
    amp.h("metal2", X_EN, amp.xmpcbc.sx(1), c3(3))
    for mos, strip in [(amp.xmpc21, 2), (amp.xmpcbc, 0), (amp.xmpcbc, 2)]:
        mos.extend([strip], 40.55)
    amp.via(amp.xmpc21.sx(2), 40.9, "metal1", "metal3")
    amp.v("metal3", amp.xmpc21.sx(2), 40.9, c3(10))
    amp.via(amp.xmpc21.sx(2), c3(10), "metal2", "metal3")
    amp.via(amp.xmpcbc.sx(0), 40.9, "metal1", "metal3")
    amp.v("metal3", amp.xmpcbc.sx(0), 40.9, c3(11))
    amp.via(amp.xmpcbc.sx(0), c3(11), "metal2", "metal3")
    amp.via(amp.xmpcbc.sx(2), 40.9, "metal1", "metal2")
    amp.h("metal2", amp.xmpcbc.sx(2), X_CMO, 40.9)
    amp.via(X_CMO, 40.9, "metal2", "metal3")

    # gate the upper row, VBS on track 8, VTRIM on 9, VBP1 on 10, PB on 11
    vtrim = amp.xmtd.gate(0, 0, "bottom")
    amp.xmtd.diode(1, vtrim)
    amp.stub(vtrim, amp.xmtd.sx(1), c3(9))
    amp.h("metal2", amp.xmtd.sx(1), X_VTRIM, c3(9))
    amp.rect("metal1", amp.xmtd.strips[1][0], Y_PA + 0.02, amp.xmpcts.strips[0][2], Y_PA + 0.28)
    amp.rect("metal1", amp.xmpcts.strips[2][0], Y_PA + 0.02, amp.xmpst.strips[0][2], Y_PA + 0.28)
    vbs = amp.xmpst.gate(0, 1, "bottom")
    amp.xmpst.diode(0, vbs)
    amp.stub(vbs, amp.xmpst.sx(1), c3(8))
    amp.h("metal2", amp.xmpst.sx(1), X_VBS, c3(8))
    amp.via(amp.xmpst.sx(2), 58.5, "metal1", "metal3")
    amp.v("metal3", amp.xmpst.sx(2), 41.4, 58.5)
    amp.via(amp.xmpst.sx(2), 41.4, "metal2", "metal3")
    vbp1 = amp.xmt.gate(1, 65, "bottom")
    for strip in [2, 4]:
        amp.xmt.diode(strip, vbp1)
    amp.stub(vbp1, 10.0, c3(10))
    amp.h("metal2", X_VBP1, amp.xmpc21.sx(2), c3(10))
    amp.xmt.strap(list(range(6, 65, 2)), 59.5)
    amp.via(amp.xmt.sx(66), 60.5, "metal1", "metal3")
    amp.v("metal3", amp.xmt.sx(66), c3(7), 60.5)
    amp.via(amp.xmt.sx(66), c3(7), "metal2", "metal3")
    pb = amp.xmpbf.gate(0, 1, "bottom")
    amp.xmpbf.diode(0, pb)
    amp.stub(pb, amp.xmpbf.sx(1), c3(11))
    amp.h("metal2", amp.xmpcbc.sx(0), amp.xmpbf.sx(1), c3(11))
    amp.via(amp.xmpbf.sx(2), Y_CMO, "metal1", "metal2")
    amp.h("metal2", X_CMO, WIDTH - 0.6, Y_CMO)


def resistor(amp, row, length):
    """A poly resistor segment lying along x in the band; returns its left and right head centres."""
    y = Y_RES + RES_PITCH * row
    cell = kit.device("rppd", w="0.5u", l=length, b="0")
    size = float(length[:-1])
    kit.place(amp.top, cell, X_RES + size, y, rotation=math.pi / 2)
    return (X_RES - 0.28, y + 0.25), (X_RES + size + 0.28, y + 0.25)


def wire_band(amp):
    """Sense resistors in the band between the NMOS and PMOS halves, and the wiring across it."""
    heads = [resistor(amp, row, "32u" if row == 4 else "39u") for row in range(11)]
    left = [head[0] for head in heads]
    right = [head[1] for head in heads]

    # chain the 39 um segments into XR3P/N and XRSP/N
    for a, b, side in [(0, 1, right), (2, 3, right), (5, 6, left), (6, 7, right), (7, 8, left), (8, 9, right),
                       (9, 10, left), (1, 2, left)]:
        x, y0 = side[a]
        amp.rect("metal1", x - 0.15, y0 - 0.23, x + 0.15, side[b][1] + 0.23)

    # join loads, resistors and input-pair drains on A1P and A1N
    amp.v("metal3", amp.xm3.sx(2), 5.0, left[0][1])
    amp.via(amp.xm3.sx(2), left[0][1], "metal2", "metal3")
    amp.via(left[0][0], left[0][1], "metal1", "metal2")
    amp.h("metal2", left[0][0], amp.xm3.sx(2), left[0][1])
    amp.riser(X_A1P, left[0][1], 45.0)
    amp.v("metal3", amp.xm3.sx(4), 6.0, left[3][1])
    amp.via(amp.xm3.sx(4), left[3][1], "metal2", "metal3")
    amp.via(left[3][0], left[3][1], "metal1", "metal2")
    amp.h("metal2", left[3][0], amp.xm3.sx(4), left[3][1])
    amp.riser(X_A1N, left[3][1], 46.2)

    # take CM1 to the two middle heads
    y = (left[1][1] + left[2][1]) / 2
    amp.via(left[1][0], y, "metal1", "metal2")
    x = amp.xmncm1.sx(1)
    amp.v("metal3", x, c1(2), y)
    amp.via(x, y, "metal2", "metal3")
    amp.h("metal2", left[1][0], x, y)

    # carry X and DS up to the sense pair
    amp.v("metal3", amp.xms.sx(4), amp.xmnx.bottom + 0.15, 29.0)
    amp.via(amp.xms.sx(4), 29.0, "metal2", "metal3")
    amp.h("metal2", X_X, amp.xms.sx(4), 29.0)
    amp.riser(X_X, 29.0, 42.4)
    amp.v("metal3", X_DS, c1(0), 32.0)
    amp.via(X_DS, 32.0, "metal2", "metal3")
    amp.h("metal2", X_DSUP, X_DS, 32.0)
    amp.riser(X_DSUP, 32.0, 43.4)

    # raise the inverters' supply and the bias lines
    amp.riser(26.1, Y_LOGIC + 2.7, 39.8, "metal1", "metal1")
    amp.riser(X_EN, c1(11), c3(3))
    amp.riser(X_VBP1, amp.xmb1e.bottom + 0.5, c3(10), "metal1", "metal2")
    amp.riser(X_VBS, amp.xmse.bottom + 0.5, c3(8), "metal1", "metal2")
    amp.riser(X_VTRIM, amp.xmxe.bottom + 0.5, c3(9), "metal1", "metal2")
    amp.riser(X_VBP2, amp.xmb2e.bottom + 0.5, c3(4), "metal1", "metal2")

    # carry DA and DB up to the PMOS pair
    amp.riser(X_DA, c1(0), 25.2)
    amp.h("metal2", amp.xmcab.sx(0), X_DA, 25.2)
    amp.riser(amp.xmcab.sx(0), 25.2, 41.5, "metal2", "metal3")
    db = (X_DB, 4.37)
    amp.via(*db, "metal1", "metal3")
    amp.via(X_DB, 28.6, "metal2", "metal3")
    amp.v("metal3", X_DB, db[1], 28.6)
    amp.h("metal2", amp.xmcab.sx(2), X_DB, 28.6)
    amp.riser(amp.xmcab.sx(2), 28.6, 41.5, "metal2", "metal3")

    # run SC to the common-mode pair
    y = (left[7][1] + left[8][1]) / 2
    amp.via(left[7][0], y, "metal1", "metal2")
    amp.h("metal2", left[7][0], X_SC, y)
    amp.riser(X_SC, y, c3(5))
    amp.h("metal2", X_SC, 51.0, c3(5))

    # join CMO: amplifier, resistor, clamp and pin
    amp.via(X_CMO, 4.0, "metal1", "metal3")
    amp.v("metal3", X_CMO, 4.0, Y_CMO)
    amp.via(X_CMO, Y_CMO, "metal2", "metal3")
    amp.via(right[4][0], right[4][1], "metal1", "metal2")
    amp.h("metal2", X_CMO, right[4][0], right[4][1])
    amp.via(X_CMO, right[4][1], "metal2", "metal3")

    # raise PB to the channel
    rise(amp, amp.xmnce, 0)
    amp.v("metal3", amp.xmnce.sx(0), RISE, c3(11))
    amp.via(amp.xmnce.sx(0), c3(11), "metal2", "metal3")

    # join outputs, sense resistors and pins
    amp.riser(X_OUTP, 3.0, Y_OUTP)
    amp.riser(X_OUTN, 4.0, Y_OUTN)
    amp.via(right[5][0], right[5][1], "metal1", "metal3")
    amp.v("metal3", right[5][0], right[5][1], Y_OUTP)
    amp.via(right[5][0], Y_OUTP, "metal2", "metal3")
    amp.via(right[10][0], right[10][1], "metal1", "metal2")
    amp.h("metal2", right[10][0], 69.4, right[10][1])
    amp.riser(69.4, right[10][1], Y_OUTN)
    return left, right


def mim(amp, size, x, y):
    """A MIM capacitor with its lower-left MIM corner at (x, y)."""
    kit.place(amp.top, kit.device("cap_cmim", w=size, l=size), x, y)


def top_plate(amp, x, y, low, plate_edge):
    """Bring a top plate down: a TopMetal1 tab from the plate edge to a Metal5 island at (x, y)."""
    amp.via(x, y, low, "metal5")
    amp.rect("metal5", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
    amp.cut("topvia1", x, y, 0.42)
    amp.rect("topmetal1", x - 0.82, min(y - 0.82, plate_edge), x + 0.82, max(y + 0.82, plate_edge))


def wire_caps(amp, cmr):
    """MIM capacitors over the rows.

    A top plate leaves through a TopMetal1 tab to a Metal5 island beside its bottom plate, so the Metal4 pad of
    that landing sits just outside the capacitor's footprint."""
    # place the nulling resistors under the Miller capacitors' tabs
    for x, net in [(40.6, 0), (52.6, 1)]:
        kit.place(amp.top, kit.device("rppd", w="1u", l="2u", b="0"), x + 0.5, 17.9)
        amp.riser(x + 1.0, c1(net), 17.62, "metal2", "metal1")
    amp.h("metal2", amp.xm5.x1, 53.6, c1(1))

    # place the Miller capacitors, bottom plates on OUTP and OUTN
    mim(amp, "17.5u", 31.8, 1.2)
    mim(amp, "17.5u", 51.3, 1.2)
    amp.via(X_OUTP, 6.0, "metal3", "metal5")
    amp.h("metal2", amp.xm5.sx(14), 51.5, 4.0)
    amp.via(51.5, 4.0, "metal2", "metal5")
    top_plate(amp, 41.6, 20.18, "metal1", 18.0)
    top_plate(amp, 53.6, 20.18, "metal1", 18.0)

    # place the sense capacitors over the PMOS channel
    mim(amp, "8u", 39.0, 49.6)
    mim(amp, "8u", 50.6, 49.6)
    amp.via(42.0, c3(5), "metal2", "metal5")
    amp.via(51.0, c3(5), "metal2", "metal5")
    amp.v("metal3", X_OUTP, Y_OUTP, 48.2)
    top_plate(amp, X_OUTP, 48.2, "metal3", 50.3)
    amp.riser(55.5, Y_OUTN, 48.2, "metal2", "metal3")
    top_plate(amp, 55.5, 48.2, "metal3", 50.3)

    # place XCX, bottom plate on VSS
    mim(amp, "28.3u", 1.2, 1.2)
    top_plate(amp, X_X, 31.0, "metal3", 28.5)

    # place XCCM, bottom plate on VDDTIA
    mim(amp, "30u", 1.2, 33.4)
    amp.via(*cmr, "metal1", "metal3")
    amp.v("metal3", cmr[0], cmr[1], 31.8)
    top_plate(amp, cmr[0], 31.8, "metal3", 34.0)


def wire_rails(amp):
    """Rails, guard rings, and ties from the rings and the large capacitors' bottom plates to the rails."""
    amp.rect("metal3", 0, 0, WIDTH, 2.0)
    amp.rect("metal3", 0, HEIGHT - 2.0, WIDTH, HEIGHT)

    # ring the NMOS half in substrate ties
    amp.tap(0.6, 0.6, WIDTH - 0.6, 1.4)
    amp.tap(0.6, 0.6, 1.4, 22.4)
    amp.tap(WIDTH - 1.4, 0.6, WIDTH - 0.6, 22.4)
    amp.tap(0.6, 21.6, WIDTH - 0.6, 22.4)

    # ring the PMOS well in well ties
    amp.rect("nwell", 0.3, 38.8, WIDTH - 0.3, HEIGHT - 0.3)
    amp.tap(0.6, 39.4, WIDTH - 0.6, 40.2, substrate=False)
    amp.tap(0.6, 39.4, 1.4, HEIGHT - 0.6, substrate=False)
    amp.tap(WIDTH - 1.4, 39.4, WIDTH - 0.6, HEIGHT - 0.6, substrate=False)
    amp.tap(0.6, HEIGHT - 1.4, WIDTH - 0.6, HEIGHT - 0.6, substrate=False)

    # stack the rings and the bottom plates of XCX and XCCM onto the rails
    for index in range(18):
        x = 2.5 + 4.0 * index
        amp.via(x, 1.0, "metal1", "metal3")
        amp.via(x, HEIGHT - 1.0, "metal1", "metal3")
    for x in [4.0, 9.0, 14.0, 19.0, 24.0, 28.0]:
        amp.via(x, 1.0, "metal3", "metal5")
        amp.via(x, HEIGHT - 1.0, "metal3", "metal5")
    kit.label(amp.top, "metal3", "VSS", WIDTH / 2, 1.0)
    kit.label(amp.top, "metal3", "VDDTIA", WIDTH / 2, HEIGHT - 1.0)


def port(amp, name, y, right=False):
    """A labelled Metal3 pin on the left or right edge, tied to the Metal2 line at its height."""
    x0 = WIDTH - 1.2 if right else 0.0
    amp.rect("metal3", x0, y - 0.5, x0 + 1.2, y + 0.5)
    amp.via(x0 + 0.6, y, "metal2", "metal3")
    kit.label(amp.top, "metal3", name, x0 + 0.6, y)


def wire_ports(amp):
    """Pins on the edges; the inverter inputs drop to their gate pads in Metal3."""
    port(amp, "IB", c1(0))
    for index, (name, y) in enumerate([("EN", 26.9), ("C0", 29.9), ("C1", 32.9), ("C2", 35.9), ("C3", 38.9)]):
        port(amp, name, y)
        x = X_LOGIC + 2.0 * index + 0.18
        amp.h("metal2", 0.6, x, y)
        amp.via(x, y, "metal2", "metal3")
        amp.v("metal3", x, Y_LOGIC + 0.86, y)
    amp.via(X_EN, 26.9, "metal2", "metal3")

    # step the input pins over to their tracks in Metal3; INP and INN alike
    for name, y, x, track in [("VCM", 44.4, X_VCM, 0), ("INP", 47.4, X_IN, 1), ("INN", 53.4, X_IN, 2)]:
        amp.rect("metal3", 0.0, y - 0.5, 1.2, y + 0.5)
        kit.label(amp.top, "metal3", name, 0.6, y)
        amp.h("metal3", 0.6, x, y)
        amp.v("metal3", x, y, c3(track))
        amp.via(x, c3(track), "metal2", "metal3")
    port(amp, "VTRIM", 58.3)
    amp.h("metal2", 0.6, amp.xmtd.sx(1), 58.3)
    amp.via(amp.xmtd.sx(1), 58.3, "metal1", "metal2")

    # place the right-edge pins
    port(amp, "OUTP", Y_OUTP, right=True)
    port(amp, "OUTN", Y_OUTN, right=True)
    port(amp, "CMG", c3(6), right=True)
    amp.h("metal2", amp.xm8.fingers[1][0], WIDTH - 0.6, c3(6))
    port(amp, "CMO", Y_CMO, right=True)


def build():
    amp = Amp()

    # place the NMOS rows, each series switch right above its partner
    amp.row(2.4, Y_N1, [
        ("xmb", NMOS, "16u", "0.5u", "4"),
        ("xml4", NMOS, "0.8u", "0.5u"), ("xml1", NMOS, "0.2u", "0.5u"), ("xml2", NMOS, "0.4u", "0.5u"),
        ("xml3", NMOS, "0.8u", "0.5u"), ("xml5", NMOS, "1.6u", "0.5u"),
        ("xms", NMOS, "36u", "2u", "6"),
        ("xmx", NMOS, "6u", "0.5u"),
        ("xm3", NMOS, "39u", "0.13u", "6"),
        ("xmb2", NMOS, "1.73u", "0.13u"),
        ("xm5", NMOS, "126u", "0.13u", "18"),
        ("xmnam", NMOS, "4u", "2u", "2"), ("xmnme", NMOS, "4u", "0.13u"),
        ("xmnce", NMOS, "1u", "0.13u"), ("xmnbc", NMOS, "4u", "2u", "2"),
        ("xmnd", NMOS, "0.6u", "0.13u", "2"),
    ])
    above = [("xmb1e", "xmb", 3, "1u"), ("xmse", "xml4", 1, "2u"), ("xmw1", "xml1", 1, "0.5u"),
             ("xmw2", "xml2", 1, "0.5u"), ("xmw3", "xml3", 1, "0.5u"), ("xmw5", "xml5", 1, "1u"),
             ("xmnx", "xms", 4, "0.3u"), ("xmxe", "xmx", 1, "2u"), ("xmb2e", "xmb2", 1, "1u")]
    for name, partner, strip, width in above:
        left = 0.66 if name == "xmnx" else 0.15
        amp.mos(name, NMOS, getattr(amp, partner).sx(strip) - left, Y_N2, width, "0.13u")
    amp.mos("xmnib", NMOS, 6.4, Y_N2, "0.3u", "0.13u")
    amp.mos("xmncm1", NMOS, 36.94, Y_N2, "0.3u", "0.13u")
    wire_nmos(amp)

    # place the inverters
    for index, name in enumerate(["en", "i0", "i1", "i2", "i3"]):
        x = X_LOGIC + 2.0 * index
        amp.mos(f"xm{name}n", NMOS, x, Y_LOGIC, "0.15u", "0.13u")
        amp.mos(f"xm{name}p", PMOS, x + 0.03, Y_LOGIC + 1.5, "0.3u", "0.13u")
    wire_logic(amp)

    # place the PMOS rows
    lower = amp.row(2.4, Y_PB, [
        ("xmsl", PMOS, "4u", "1u", "1"), -0.3, ("xmsp", PMOS, "32u", "1u", "8"), -0.3,
        ("xmsr", PMOS, "4u", "1u", "1"),
        ("xm1l", PMOS, "7.5u", "0.25u", "1"), -0.3, ("xm1", PMOS, "150u", "0.25u", "20"), -0.3,
        ("xm1r", PMOS, "7.5u", "0.25u", "1"),
        ("xmcab", PMOS, "8u", "0.25u", "2"),
        ("xm7", PMOS, "75u", "0.25u", "10"),
        ("xm8", PMOS, "48u", "0.25u", "6"),
        ("xmp2", PMOS, "1.25u", "0.25u"),
        ("xmpc21", PMOS, "0.6u", "0.13u", "2"),
        ("xmpcbc", PMOS, "0.6u", "0.13u", "2"),
    ])
    upper = amp.row(2.4, Y_PA, [
        ("xmtd", PMOS, "3u", "0.5u"),
        ("xmpcts", PMOS, "0.6u", "0.13u", "2"),
        ("xmpst", PMOS, "8u", "0.25u", "2"),
        ("xmt", PMOS, "330u", "0.5u", "66"),
        ("xmpbf", PMOS, "8u", "0.5u", "2"),
    ], gap=0.6)
    amp.pimplant(lower)
    amp.pimplant(upper)
    wire_pmos(amp)
    left, _ = wire_band(amp)
    wire_caps(amp, left[4])
    wire_rails(amp)
    wire_ports(amp)
    return amp


@functools.cache
def draw():
    return build().top
