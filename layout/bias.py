"""Bias distribution and test injectors."""

import functools
import math

import gdstk

import kit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# XMO1's unit width, which the LNA bias fault narrows here and in the schematic
LNA_UNIT_WIDTH = "8u"

UNITS = [(PMOS, {"w": LNA_UNIT_WIDTH, "l": "1u"})]

# drawing rules
RING = 0.44
TRACK = 0.3
PITCH = 0.6
STUB = 0.16
VIA_PAD = (0.26, 0.32)
MID_PAD = 0.4
BUS = 0.8
GAP = 0.6
SPINE_PITCH = 0.7
SPINE_X0 = 1.6
WELL_GAP = 2.2

# nets that run between rows on Metal3 spines, left to right
SPINES = ["IBIAS", "ITEST", "EN", "ENB", "TESTON", "TSB", "PG", "TG", "VHB", "VHT", "VBLO", "VBLOP", "VBLON",
          "VCM", "IB_LNA", "IB_BAL", "IB_MIXI", "IB_MIXQ", "IB_TIAI", "IB_TIAQ"]
PORTS = ["IBIAS", "EN", "TESTON", "ITEST", "IB_LNA", "IB_BAL", "IB_MIXI", "IB_MIXQ", "IB_TIAI", "IB_TIAQ", "VCM",
         "VBLOP", "VBLON", "ITPI", "ITNI", "ITPQ", "ITNQ"]
RING_X = SPINE_X0 + len(SPINES) * SPINE_PITCH + 0.4

# A unit is (name, model, w, l, ng, strip nets left to right, gate net); "*" is the row's ring net.
# Every mirror unit keeps its drain on the left strip, so that current flows the same way in all of them.
# XMM1's two units flank XMM0, and the tester pair sits beside them within the same dummies.
DUMMY_N = ("dummy", NMOS, "2u", "1u", None, ["*", "*"], "*")
NMOS_ROW = [
    DUMMY_N,
    ("XMM1", NMOS, "2u", "1u", None, ["PG", "*"], "IBIAS"),
    ("XMM0", NMOS, "2u", "1u", None, ["IBIAS", "*"], "IBIAS"),
    ("XMM1", NMOS, "2u", "1u", None, ["PG", "*"], "IBIAS"),
    ("XMT1", NMOS, "2u", "1u", None, ["TG", "*"], "ITEST"),
    ("XMT0", NMOS, "2u", "1u", None, ["ITEST", "*"], "ITEST"),
    DUMMY_N,
    1.0,
    ("XMMPD", NMOS, "1u", "0.13u", None, ["IBIAS", "*"], "ENB"),
    ("XMTPD", NMOS, "1u", "0.13u", None, ["ITEST", "*"], "TSB"),
    ("XMENN", NMOS, "0.5u", "0.13u", None, ["ENB", "*"], "EN"),
    ("XMTSN", NMOS, "0.5u", "0.13u", None, ["TSB", "*"], "TESTON"),
    ("XMD1", NMOS, "0.5u", "0.13u", None, ["IB_LNA", "*"], "ENB"),
    ("XMD2", NMOS, "0.5u", "0.13u", None, ["IB_BAL", "*"], "ENB"),
    ("XMD3", NMOS, "0.5u", "0.13u", None, ["IB_MIXI", "*"], "ENB"),
    ("XMD4", NMOS, "0.5u", "0.13u", None, ["IB_MIXQ", "*"], "ENB"),
    ("XMD5", NMOS, "0.5u", "0.13u", None, ["IB_TIAI", "*"], "ENB"),
    ("XMD6", NMOS, "0.5u", "0.13u", None, ["IB_TIAQ", "*"], "ENB"),
    ("XMD7", NMOS, "0.5u", "0.13u", None, ["VBLO", "*"], "ENB"),
    ("XMREP", NMOS, "2u", "0.2u", None, ["VBLO", "VCM"], "VBLO"),
    ("XMLPD", NMOS, "0.5u", "0.13u", None, ["VBLOP", "*"], "ENB"),
    ("XMLND", NMOS, "1u", "0.13u", None, ["VBLON", "*"], "TESTON"),
    ("XMLNE", NMOS, "0.5u", "0.13u", None, ["VBLON", "*"], "ENB"),
]
NMOS_SD = ["IBIAS", "PG", "ITEST", "TG", "ENB", "TSB", "IB_LNA", "IB_BAL", "IB_MIXI", "IB_MIXQ", "IB_TIAI",
           "IB_TIAQ", "VBLO", "VBLOP", "VBLON", "VCM"]
NMOS_GATES = ["IBIAS", "ITEST", "ENB", "TSB", "EN", "TESTON", "VBLO"]

# The mirror row is centred on the master diode XMP0. The I and Q outputs stand at equal distances either
# side of it, nearest the centre, and a second dummy at the left end balances XMO1's ninth unit on the right.
DUMMY_P = ("dummy", PMOS, "8u", "1u", None, ["*", "*"], "*")
LNA = ("XMO1", PMOS, LNA_UNIT_WIDTH, "1u", None, ["IB_LNA", "*"], "PG")


def output(name, net):
    return (name, PMOS, "8u", "1u", None, [net, "*"], "PG")


MIRROR_ROW = [
    DUMMY_P, DUMMY_P, LNA, LNA, LNA, LNA,
    output("XMO2", "IB_BAL"), output("XMO5", "IB_TIAI"), output("XMO3", "IB_MIXI"),
    output("XMP0", "PG"),
    output("XMO4", "IB_MIXQ"), output("XMO6", "IB_TIAQ"), output("XMO7", "VBLO"),
    LNA, LNA, LNA, LNA, LNA, DUMMY_P,
]
MIRROR_SD = ["VHB", "PG", "IB_LNA", "IB_BAL", "IB_TIAI", "IB_MIXI", "IB_MIXQ", "IB_TIAQ", "VBLO"]
MIRROR_GATES = ["PG"]

# test injectors, I to the left of the tester diode XMT2 and Q in the mirror positions to its right
DUMMY_T = ("dummy", PMOS, "4u", "1u", None, ["*", "*"], "*")


def injector(name, net, gate):
    return (name, PMOS, "4u", "1u", None, [net, "*"], gate)


INJECTOR_ROW = [
    DUMMY_T,
    injector("XMIN1", "ITNI", "PG"), injector("XMIP1", "ITPI", "TG"),
    injector("XMT2", "TG", "TG"),
    injector("XMIP2", "ITPQ", "TG"), injector("XMIN2", "ITNQ", "PG"),
    DUMMY_T,
]
INJECTOR_SD = ["VHT", "ITNI", "ITPI", "TG", "ITPQ", "ITNQ"]
INJECTOR_GATES = ["TG", "PG"]

# headers, pull-ups, inverter PMOS and LO gate returns on the supply well
SUPPLY_ROW = [
    ("XMHB", PMOS, "20u", "0.13u", "4", ["*", "VHB", "*", "VHB", "*"], "ENB"),
    ("XMTH", PMOS, "8u", "0.13u", "2", ["*", "VHT", "*"], "TSB"),
    ("XMPU", PMOS, "0.5u", "0.13u", None, ["PG", "*"], "EN"),
    ("XMTU", PMOS, "0.5u", "0.13u", None, ["TG", "*"], "TESTON"),
    ("XMENP", PMOS, "1u", "0.13u", None, ["ENB", "*"], "EN"),
    ("XMTSP", PMOS, "1u", "0.13u", None, ["TSB", "*"], "TESTON"),
    ("XMLPP", PMOS, "2u", "0.13u", None, ["VBLO", "VBLOP"], "TESTON"),
    ("XMLPU", PMOS, "2u", "0.13u", None, ["VBLOP", "*"], "TSB"),
    ("XMLNP", PMOS, "2u", "0.13u", None, ["VBLO", "VBLON"], "TESTON"),
]
SUPPLY_SD = ["VHB", "VHT", "PG", "TG", "ENB", "TSB", "VBLO", "VBLOP", "VBLON"]
SUPPLY_GATES = ["ENB", "TSB", "EN", "TESTON"]


class Bias:
    """The top cell with its wiring helpers and the tracks collected for each net."""

    def __init__(self):
        self.top = gdstk.Cell("bias")
        self.tracks = []

    def rect(self, layer, x0, y0, x1, y1):
        kit.rect(self.top, layer, kit.snap(x0), kit.snap(y0), kit.snap(x1), kit.snap(y1))

    def square(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, x, y, low, high):
        """Single cuts from metal `low` up to metal `high` at one point, with a pad on every level."""
        first, last = kit.METALS.index(low), kit.METALS.index(high)
        for level in range(first, last + 1):
            metal = kit.METALS[level]
            if metal == "metal1":
                self.square(metal, x, y, *VIA_PAD)
            elif metal in ("metal2", "metal3") and level in (first, last):
                self.square(metal, x, y, TRACK, TRACK)
            else:
                self.square(metal, x, y, MID_PAD)
        for level in range(first, last):
            self.square(kit.VIAS[level], x, y, kit.VIA_SIZE)

    def tap_ring(self, x0, y0, x1, y1, substrate):
        """A tie ring of Activ and Metal1 with contacts all round; `substrate` makes it a P+ ptap."""
        sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
        for side in sides:
            self.rect("activ", *side)
            self.rect("metal1", *side)
            if substrate:
                self.rect("psd", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)
        pitch = 0.4
        for index, (a0, b0, a1, b1) in enumerate(sides):
            horizontal = index < 2
            start, stop = (a0, a1) if horizontal else (b0 + RING + 0.1, b1 - RING - 0.1)
            count = int((stop - start - 0.44) / pitch) + 1
            first = (start + stop) / 2 - (count - 1) * pitch / 2
            for step in range(count):
                along = first + step * pitch
                x, y = (along, (b0 + b1) / 2) if horizontal else ((a0 + a1) / 2, along)
                self.square("cont", x, y, kit.CONT_SIZE)

    def track(self, net, y, x):
        """Note a Metal2 track of `net` at height y that must reach x."""
        for entry in self.tracks:
            if entry[0] == net and entry[1] == y:
                entry[2].append(x)
                return
        self.tracks.append((net, y, [x]))


class Mos:
    """A placed transistor with its strips and fingers in top-cell coordinates."""

    def __init__(self, bias, model, x, y, w, l, ng=None):
        values = {"w": w, "l": l}
        if ng:
            values["ng"] = ng
        cell = kit.device(model, **values)
        kit.place(bias.top, cell, x, y)
        self.strips = [round(x + (x0 + x1) / 2, 4) for x0, _, x1, _ in kit.boxes(cell, "metal1")]
        self.fingers = [(round(x + x0, 4), round(x + x1, 4)) for x0, _, x1, _ in kit.boxes(cell, "gatpoly")]
        active = max(kit.boxes(cell, "activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        self.x0, self.x1 = x, x + active[2]
        self.bottom, self.top = y, y + active[3]


class Row:
    """One row of devices in its own tie ring, source/drain tracks below it and gate tracks above it.

    A row with a `feed` takes its sources on a wide Metal2 bus instead of the ring, and that bus is fed at
    the named device only, so that the source drop stays symmetric about it."""

    def __init__(self, bias, y0, units, sd_nets, gate_nets, ring_net, well, extra=0.0, feed=None):
        self.bias, self.ring_net, self.well, self.feed = bias, ring_net, well, feed
        self.bus_y = y0 + RING + 0.85
        self.bus_xs = []
        floor = y0 + RING + (1.8 if feed else 0.6)
        self.sd_y = {net: floor + index * PITCH for index, net in enumerate(sd_nets)}
        self.active_y = floor + (len(sd_nets) - 1) * PITCH + 0.75
        tallest = max(float(unit[2][:-1]) / int(unit[4] or 1) for unit in units if not isinstance(unit, float))
        first_gate = self.active_y + tallest + 1.0
        self.gate_y = {net: first_gate + index * PITCH for index, net in enumerate(gate_nets)}
        self.extra_y = first_gate + (len(gate_nets) - 1) * PITCH + 0.6
        self.y0, self.y1 = y0, self.extra_y + extra + RING
        self.x0 = RING_X
        self.devices = []
        x = self.x0 + RING + 0.8
        for unit in units:
            if isinstance(unit, float):
                x += unit
                continue
            name, model, w, l, ng, strips, gate = unit
            mos = Mos(bias, model, x, self.active_y, w, l, ng)
            self.devices.append((name, mos, strips, gate))
            x = mos.x1 + GAP
        self.x1 = x - GAP + 0.8 + RING

    def close(self):
        """Draw the ring, the well and the implant, and wire every device."""
        bias = self.bias
        bias.tap_ring(self.x0, self.y0, self.x1, self.y1, substrate=self.well is None)
        if self.well:
            bias.rect("nwell", self.x0 - 0.24, self.y0 - 0.24, self.x1 + 0.24, self.y1 + 0.24)
            first, last = self.devices[0][1], self.devices[-1][1]
            tallest = max(mos.top for _, mos, _, _ in self.devices)
            bias.rect("psd", first.x0 - 0.3, self.active_y - 0.3, last.x1 + 0.3, tallest + 0.3)
        for name, mos, strips, gate in self.devices:
            for x, net in zip(mos.strips, strips):
                self.strip(x, mos.bottom, net)
            self.gate(mos, gate)
        if self.feed:
            self.source_bus()

    def source_bus(self):
        """The sources' bus, fed from the ring net's track through one Metal3 drop at the feed device's gate."""
        bias = self.bias
        half = BUS / 2
        bias.rect("metal2", min(self.bus_xs) - 0.2, self.bus_y - half, max(self.bus_xs) + 0.2, self.bus_y + half)
        mos = next(mos for name, mos, _, _ in self.devices if name == self.feed)
        x = sum(mos.fingers[0]) / 2
        y = self.sd_y[self.ring_net]
        bias.via(x, y, "metal2", "metal3")
        bias.via(x, self.bus_y, "metal2", "metal3")
        bias.rect("metal3", x - TRACK / 2, self.bus_y, x + TRACK / 2, y)
        bias.track(self.ring_net, y, x)

        # tie the well ring to the same track
        ring_x = self.x0 + RING / 2
        bias.via(ring_x, y, "metal1", "metal2")

    def strip(self, x, bottom, net):
        bias = self.bias
        if net == "*" and self.feed:
            bias.rect("metal1", x - STUB / 2, self.bus_y, x + STUB / 2, bottom + 0.05)
            bias.via(x, self.bus_y, "metal1", "metal2")
            self.bus_xs.append(x)
            return
        if net == "*":
            bias.rect("metal1", x - STUB / 2, self.y0 + RING - 0.1, x + STUB / 2, bottom + 0.05)
            return
        y = self.sd_y[net]
        bias.rect("metal1", x - STUB / 2, y, x + STUB / 2, bottom + 0.05)
        bias.via(x, y, "metal1", "metal2")
        bias.track(net, y, x)

    def gate(self, mos, net):
        """A poly bar over the fingers' top ends, contacted over each finger, and a Metal1 stub up to its net."""
        bias = self.bias
        edge = mos.top
        left, right = mos.fingers[0][0], mos.fingers[-1][1]
        centres = [(a + b) / 2 for a, b in mos.fingers]
        left, right = min(left, centres[0] - 0.15), max(right, centres[-1] + 0.15)
        bias.rect("gatpoly", left, edge + 0.18, right, edge + 0.52)
        for x in centres:
            bias.square("cont", x, edge + 0.36, kit.CONT_SIZE)
        bias.rect("metal1", min(centres) - 0.15, edge + 0.21, max(centres) + 0.15, edge + 0.51)
        x = centres[len(centres) // 2]
        if net == "*":
            bias.rect("metal1", x - STUB / 2, edge + 0.3, x + STUB / 2, self.y1 - RING + 0.1)
            return
        y = self.gate_y[net]
        bias.rect("metal1", x - STUB / 2, edge + 0.3, x + STUB / 2, y)
        bias.via(x, y, "metal1", "metal2")
        bias.track(net, y, x)


def spine_x(net):
    return SPINE_X0 + SPINES.index(net) * SPINE_PITCH


def resistor(bias, length, x, y):
    """An rppd laid along x with its body centred on y; returns its head centres."""
    kit.place(bias.top, kit.device("rppd", w="0.5u", l=f"{length}u", b="0"), x, y + 0.25, rotation=-math.pi / 2)
    return (x - 0.28, y), (x + length + 0.28, y)


def draw_vcm(bias, nmos):
    """XRCM along the top of the NMOS ring and XCCM over the NMOS row; returns the landing's right edge."""
    print("bias: XRCM and XCCM")

    # tie the resistor's VSS end to the ring and its VCM end to a track
    res_y = nmos.extra_y + 0.5
    vcm_head, vss_head = resistor(bias, 31, nmos.x0 + RING + 1.2, res_y)
    bias.rect("metal1", vss_head[0] - 0.15, res_y, vss_head[0] + 0.15, nmos.y1 - RING + 0.1)
    bias.via(*vcm_head, "metal1", "metal2")
    bias.track("VCM", res_y, vcm_head[0])

    # place the MIM with its bottom plate over the VSS rail
    mim_x, mim_y = nmos.x1 - 26.6, 1.0
    kit.place(bias.top, kit.device("cap_cmim", w="26u", l="26u"), mim_x, mim_y)
    for index in range(5):
        x = mim_x + 2.0 + 5.5 * index
        kit.via(bias.top, x, 0.1, x + 1.0, 1.1, "metal3", "metal5")

    # bring the top plate out to an island beyond the ring, down to the VCM track
    island = nmos.x1 + 2.2
    vcm_y = nmos.sd_y["VCM"]
    bias.rect("topmetal1", mim_x + 24.8, vcm_y - 0.82, island + 0.82, vcm_y + 0.82)
    bias.via(island, vcm_y, "metal2", "metal5")
    bias.square("metal5", island, vcm_y, 0.9)
    bias.square("topvia1", island, vcm_y, 0.42)
    bias.track("VCM", vcm_y, island)
    return island + 1.2


def draw_tracks(bias):
    """Every track out to its net's spine, and one track of each port on to the left edge."""
    print("bias: tracks, spines and ports")
    spans = {}
    labelled = set()
    for net, y, xs in sorted(bias.tracks, key=lambda entry: entry[1]):
        left = spine_x(net) if net in SPINES else None
        if net in PORTS and net not in labelled:
            left = 0.0
            labelled.add(net)
            bias.rect("metal3", 0.0, y - TRACK / 2, 0.8, y + TRACK / 2)
            bias.square("via2", 0.4, y, kit.VIA_SIZE)
            kit.label(bias.top, "metal3", net, 0.4, y)
        if left is None:
            raise ValueError(f"{net} has nowhere to go")
        bias.rect("metal2", left - TRACK / 2, y - TRACK / 2, max(xs) + TRACK / 2, y + TRACK / 2)
        if net in SPINES:
            bias.square("via2", spine_x(net), y, kit.VIA_SIZE)
            low, high = spans.get(net, (y, y))
            spans[net] = (min(low, y), max(high, y))
    missing = sorted(set(PORTS) - labelled)
    if missing:
        raise ValueError(f"ports without a track: {missing}")
    for net, (low, high) in spans.items():
        bias.rect("metal3", spine_x(net) - TRACK / 2, low - TRACK / 2, spine_x(net) + TRACK / 2, high + TRACK / 2)


def build():
    bias = Bias()

    # place the rows bottom up
    print("bias: NMOS row with the master and tester mirrors")
    nmos = Row(bias, 0.6, NMOS_ROW, NMOS_SD, NMOS_GATES, "VSS", None, extra=1.4)
    print("bias: PMOS mirror row around XMP0")
    mirror = Row(bias, nmos.y1 + WELL_GAP, MIRROR_ROW, MIRROR_SD, MIRROR_GATES, "VHB", "nwell", feed="XMP0")
    print("bias: test injectors around XMT2")
    injectors = Row(bias, mirror.y1 + WELL_GAP + 0.5, INJECTOR_ROW, INJECTOR_SD, INJECTOR_GATES, "VHT", "nwell",
                    feed="XMT2")
    print("bias: supply well with headers, pull-ups and gate returns")
    supply = Row(bias, injectors.y1 + WELL_GAP + 0.5, SUPPLY_ROW, SUPPLY_SD, SUPPLY_GATES, "VDDBIAS", "nwell")
    rows = [nmos, mirror, injectors, supply]
    for row in rows:
        row.close()
    width = max([row.x1 for row in rows] + [draw_vcm(bias, nmos)])
    draw_tracks(bias)

    # draw the rails and tie the outer rings to them
    height = supply.y1 + 1.5
    bias.rect("metal3", 0, 0, width, 1.2)
    bias.rect("metal3", 0, height - 2.0, width, height)
    for x in range(int(nmos.x0 + 1), int(nmos.x1 - 1), 4):
        kit.via(bias.top, x, nmos.y0, x + 1.0, nmos.y0 + RING, "metal1", "metal3")
    for x in range(int(supply.x0 + 1), int(supply.x1 - 1), 4):
        kit.via(bias.top, x, supply.y1 - RING, x + 1.0, supply.y1, "metal1", "metal3")
    kit.label(bias.top, "metal3", "VSS", 1.0, 0.6)
    kit.label(bias.top, "metal3", "VDDBIAS", 1.0, height - 1.0)
    print(f"bias: {width:.2f} x {height:.2f} um")
    return bias


@functools.cache
def draw():
    return build().top
