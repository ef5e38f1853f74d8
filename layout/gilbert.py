"""Layout of the double-balanced Gilbert mixer with PMOS bleed."""

import functools
import math

import gdstk

import kit

UNITS = [
    ("sg13_lv_nmos", {"w": "10u", "l": "0.25u", "ng": "2"}),
    ("sg13_lv_pmos", {"w": "10u", "l": "0.5u", "ng": "1"}),
    ("sg13_lv_pmos", {"w": "6u", "l": "0.5u", "ng": "1"}),
]

WIDTH = 66.5
HEIGHT = 46.0
TRACK = 0.2
STUB = 0.16
END_PAD = (0.26, 0.32)
MID_PAD = (0.4, 0.4)
RING = 0.44

# rows under the NMOS devices
# The LO rows sit a micron below the RF and output rows, which keeps LO off the RF gates and outputs.
LON_ROW, LOP_ROW, RFN_ROW, RFP_ROW = 1.75, 2.25, 3.5, 4.0
LANE_FOOT = 2.5
OUTN_ROW, OUTP_ROW = 3.5, 4.0

# gm-node tracks
GMP_ROW, GMN_ROW = 10.67, 11.59

# bleed-row gate tracks
BLG_ROW, VTRIM_ROW = 23.1, 23.6

# plate landings and band rows
RF_LOW, RF_HIGH, LO_PLATE = 3.9, 20.7, 31.3
IB_ROW, EN_ROW = 22.3, 32.6

# bias and enable columns
EN_COLUMN, ENB_COLUMN, BLG_COLUMN, IB_COLUMN = 43.9, 44.4, 44.9, 46.065
LON_LANE, LOP_LANE = 41.9, 43.4

# REF's Metal5 landing over the replica's gate column
REF_PAD = 0.6

# gm ground line: the Metal2 bar over the gm pair, its Via1 heights on each source strip, where the
# replica's source climbs onto it, and the Metal2-to-Metal5 stack that is the VSSG port
VSSG_BAR = (5.8, 8.8)
VSSG_CUTS = (6.1, 6.7, 7.3, 7.9, 8.5)
VSSG_REPLICA_X = 47.6
VSSG_STACK = (50.2, 54.4)


def pad(cell, layer, x, y, size):
    kit.rect(cell, layer, x - size[0] / 2, y - size[1] / 2, x + size[0] / 2, y + size[1] / 2)


def cut(cell, layer, x, y, size=kit.VIA_SIZE):
    pad(cell, layer, x, y, (size, size))


def stack(cell, x, y, bottom, top, on_track=False):
    """One cut per level from metal `bottom` to metal `top`, with a pad on every metal.

    On a track the bottom metal gets no pad of its own, so that no notch opens beside a nearby stub."""
    low, high = kit.METALS.index(bottom), kit.METALS.index(top)
    for level in range(low + on_track, high + 1):
        pad(cell, kit.METALS[level], x, y, END_PAD if level in (low, high) else MID_PAD)
    for level in range(low, high):
        cut(cell, kit.VIAS[level], x, y)


def run(cell, layer, points, width=TRACK):
    """A wire whose ends reach 0.05 um further than a plain extended path, the endcap a via needs."""
    points = [tuple(point) for point in points]

    def stretch(end, inner):
        dx, dy = end[0] - inner[0], end[1] - inner[1]
        length = math.hypot(dx, dy)
        return (end[0] + 0.05 * dx / length, end[1] + 0.05 * dy / length)

    points[0] = stretch(points[0], points[1])
    points[-1] = stretch(points[-1], points[-2])
    kit.wire(cell, layer, points, width)


def strap(cell, layer, x, y0, y1, width=STUB):
    """A vertical strip, as drawn by the PCells, between two heights."""
    kit.rect(cell, layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def ring(cell, x0, y0, x1, y1, substrate):
    """A tie ring of Activ and Metal1 with contacts all round; `substrate` makes it a P+ ptap."""
    sides = [(x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)]
    for side in sides:
        kit.rect(cell, "activ", *side)
        kit.rect(cell, "metal1", *side)
    pitch = 0.4
    for index, (a0, b0, a1, b1) in enumerate(sides):
        horizontal = index < 2
        start, stop = (a0, a1) if horizontal else (b0 + RING + 0.1, b1 - RING - 0.1)
        count = int((stop - start - 0.44) / pitch) + 1
        first = (start + stop) / 2 - (count - 1) * pitch / 2
        for step in range(count):
            along = first + step * pitch
            x, y = (along, (b0 + b1) / 2) if horizontal else ((a0 + a1) / 2, along)
            cut(cell, "cont", x, y, kit.CONT_SIZE)
    if substrate:
        grow = 0.1
        for a0, b0, a1, b1 in sides:
            kit.rect(cell, "psd", a0 - grow, b0 - grow, a1 + grow, b1 + grow)


class Mos:
    """A placed MOS PCell with its active edges, Metal1 strips and gate fingers in cell coordinates."""

    def __init__(self, cell, model, x, y, mirror=False, **size):
        device = kit.device(model, **size)
        polygons = device.get_polygons()

        def boxes(layer):
            found = set()
            for polygon in polygons:
                if (polygon.layer, polygon.datatype) == kit.LAYER[layer]:
                    (a, b), (c, d) = polygon.bounding_box()
                    found.add((round(a, 3), round(b, 3), round(c, 3), round(d, 3)))
            return found

        active = max(boxes("activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
        strips = sorted({(box[0] + box[2]) / 2 for box in boxes("metal1")})
        fingers = sorted({(box[0], box[2]) for box in boxes("gatpoly")})
        width = active[2] - active[0]
        if mirror:
            kit.place(cell, device, x + width, y, rotation=math.pi, x_reflection=True)
            self.strips = sorted(round(x + width - strip, 3) for strip in strips)
            self.fingers = sorted((round(x + width - b, 3), round(x + width - a, 3)) for a, b in fingers)
        else:
            kit.place(cell, device, x, y)
            self.strips = [round(x + strip, 3) for strip in strips]
            self.fingers = [(round(x + a, 3), round(x + b, 3)) for a, b in fingers]
        self.bottom, self.top = y, y + active[3]

    def gate_centre(self, index=0):
        a, b = self.fingers[index]
        return (a + b) / 2


def gate_pad(cell, mos, finger, above):
    """A poly head with one contact and a Metal1 pad beyond the end of one finger; returns its centre."""
    a, b = mos.fingers[finger]
    centre = (a + b) / 2
    half = max(0.15, (b - a) / 2)
    if above:
        edge, sign = mos.top, 1
    else:
        edge, sign = mos.bottom, -1
    kit.rect(cell, "gatpoly", a, edge, b, edge + sign * 0.19)
    kit.rect(cell, "gatpoly", centre - half, edge + sign * 0.18, centre + half, edge + sign * 0.5)
    cut(cell, "cont", centre, edge + sign * 0.35, kit.CONT_SIZE)
    kit.rect(cell, "metal1", centre - 0.15, edge + sign * 0.2, centre + 0.15, edge + sign * 0.5)
    return centre, edge + sign * 0.35


def gate_bar(cell, mos, contacts):
    """A poly bar under the active joining every finger, contacted at the given x positions."""
    first, last = min(mos.fingers[0][0], min(contacts) - 0.15), max(mos.fingers[-1][1], max(contacts) + 0.15)
    bottom = mos.bottom
    kit.rect(cell, "gatpoly", first, bottom - 0.5, last, bottom - 0.17)
    for x in contacts:
        cut(cell, "cont", x, bottom - 0.35, kit.CONT_SIZE)
    kit.rect(cell, "metal1", min(contacts) - 0.15, bottom - 0.5, max(contacts) + 0.15, bottom - 0.2)
    return bottom - 0.35


def mim(cell, side, x, y):
    kit.place(cell, kit.device("cap_cmim", w=f"{side}u", l=f"{side}u"), x, y)


def plate_pad(cell, x, y):
    """A landing on a MIM bottom plate from Metal3, inside the MIM footprint."""
    kit.via(cell, x - 0.5, y - 0.5, x + 0.5, y + 0.5, "metal3", "metal5")


def top_drop(cell, name, y):
    """The left-edge port of a MIM top plate: TopVia1 onto a Metal5 island, down to a Metal3 port."""
    kit.via(cell, 0.3, y - 0.6, 2.4, y + 0.6, "metal3", "metal5")
    cut(cell, "topvia1", 1.12, y, 0.42)
    kit.rect(cell, "metal3", 0, y - 0.6, 2.4, y + 0.6)
    kit.label(cell, "metal3", name, 1.2, y)


def resistor(cell, length, x, y):
    """A gate-return rppd laid horizontally with its body centred on y; returns its head centres."""
    kit.place(cell, kit.device("rppd", w="0.5u", l=f"{length}u", b="0"), x, y + 0.25, rotation=-math.pi / 2)
    return (x - 0.28, y), (x + length + 0.28, y)


def port(cell, name, x0, y0, x1, y1):
    kit.rect(cell, "metal3", x0, y0, x1, y1)
    kit.label(cell, "metal3", name, (x0 + x1) / 2, (y0 + y1) / 2)


def draw_caps(cell):
    print("gilbert: coupling MIMs and their plate ports")
    # Each Metal5 bottom plate reaches 0.6 um past its MIM and is over 10 um wide, so plates side by
    # side keep 0.6 um of Metal5 between them (Mn.f): 1.8 um between the MIMs.
    mim(cell, 18, 3.3, 3.3)    # XCRP
    mim(cell, 18, 23.1, 3.3)   # XCRN
    mim(cell, 12, 15.4, 30.7)  # XCLP
    mim(cell, 12, 29.2, 30.7)  # XCLN

    # land on the bottom plates
    for x, y in [(20.7, RF_LOW), (20.7, RF_HIGH), (40.3, RF_LOW), (40.3, RF_HIGH), (26.8, LO_PLATE), (40.3, LO_PLATE)]:
        plate_pad(cell, x, y)

    # bring top plates to the left edge
    # TopMetal1 keeps 1.64 um from the other plates' TopMetal1, not just 0.6 um from their MIM.
    kit.rect(cell, "topmetal1", 23.5, 0.2, 25.14, 3.8)
    kit.rect(cell, "topmetal1", 0.2, 0.2, 25.14, 1.84)
    kit.rect(cell, "topmetal1", 0.2, 0.2, 1.84, 5.25)
    top_drop(cell, "RFN", 4.6)
    kit.rect(cell, "topmetal1", 0.3, 10.9, 4.3, 12.54)
    top_drop(cell, "RFP", 11.72)
    kit.rect(cell, "topmetal1", 0.3, 35.2, 16.4, 36.84)
    top_drop(cell, "LOP", 36.02)
    kit.rect(cell, "topmetal1", 30.0, 42.2, 31.64, 45.7)
    kit.rect(cell, "topmetal1", 0.3, 44.06, 31.64, 45.7)
    kit.rect(cell, "topmetal1", 0.3, 40.55, 1.94, 45.7)
    top_drop(cell, "LON", 41.4)


def draw_returns(cell):
    print("gilbert: gate-return resistors and the plate nets")
    rbn_left, rbn_right = resistor(cell, 19, 21.02, 23.5)   # XRBN
    rbp_left, rbp_right = resistor(cell, 19, 21.8, 25.0)    # XRBP
    rlp_left, rlp_right = resistor(cell, 38, 2.72, 26.5)    # XRLP
    rln_left, rln_right = resistor(cell, 38, 2.72, 28.0)    # XRLN

    # tie RF returns to plates and REF
    stack(cell, *rbp_left, "metal1", "metal3")
    jog = (rbn_left[1] + rbp_left[1]) / 2
    run(cell, "metal3", [(20.7, RF_HIGH), (20.7, jog), (rbp_left[0], jog), rbp_left])
    stack(cell, *rbn_right, "metal1", "metal3")
    run(cell, "metal3", [(40.3, RF_HIGH), rbn_right])
    stack(cell, *rbn_left, "metal1", "metal2")
    strap(cell, "metal2", rbn_left[0], rbn_left[1], IB_ROW, TRACK)
    stack(cell, *rbp_right, "metal1", "metal2")
    strap(cell, "metal2", rbp_right[0], rbp_right[1], IB_ROW, TRACK)
    run(cell, "metal2", [(rbn_left[0], IB_ROW), (IB_COLUMN, IB_ROW)])

    # route RF gates to the gm row
    run(cell, "metal3", [(20.7, RFP_ROW), (38.9, RFP_ROW)])
    stack(cell, 38.9, RFP_ROW, "metal2", "metal3")
    stack(cell, 40.3, RFN_ROW, "metal2", "metal3")

    # route LO gates to the quad
    run(cell, "metal3", [(40.3, LO_PLATE), (LON_LANE, LO_PLATE), (LON_LANE, LANE_FOOT)])
    stack(cell, LON_LANE, LANE_FOOT, "metal2", "metal3")
    run(cell, "metal3", [(26.8, LO_PLATE), (26.8, 29.6)])
    stack(cell, 26.8, 29.6, "metal2", "metal3")
    run(cell, "metal2", [(26.8, 29.6), (LOP_LANE, 29.6)])
    stack(cell, LOP_LANE, 29.6, "metal2", "metal3")
    run(cell, "metal3", [(LOP_LANE, 29.6), (LOP_LANE, LANE_FOOT)])
    stack(cell, LOP_LANE, LANE_FOOT, "metal2", "metal3")

    # tie the LO returns
    stack(cell, *rlp_right, "metal1", "metal2")
    run(cell, "metal2", [rlp_right, (LOP_LANE, rlp_right[1])])
    stack(cell, LOP_LANE, rlp_right[1], "metal2", "metal3")
    stack(cell, *rln_right, "metal1", "metal2")
    run(cell, "metal2", [rln_right, (LON_LANE, rln_right[1])])
    stack(cell, LON_LANE, rln_right[1], "metal2", "metal3")
    stack(cell, *rlp_left, "metal1", "metal3")
    port(cell, "VBLOP", 0, rlp_left[1] - 0.5, 2.6, rlp_left[1] + 0.5)
    stack(cell, *rln_left, "metal1", "metal3")
    run(cell, "metal3", [rln_left, (rln_left[0], rln_left[1] + 1.5)])
    port(cell, "VBLON", 0, rln_left[1] + 1.05, 2.6, rln_left[1] + 2.05)

    # bring in the enable
    port(cell, "EN", 0, EN_ROW - 0.5, 1.2, EN_ROW + 0.5)
    stack(cell, 0.6, EN_ROW, "metal2", "metal3")
    run(cell, "metal2", [(0.6, EN_ROW), (EN_COLUMN, EN_ROW)])


def draw_nmos(cell):
    print("gilbert: NMOS group, gm pair ABBA and switch quad")
    ring(cell, 43.0, 0.8, 65.44, 10.89, substrate=True)
    for x in [43.2, 46.5, 50.0, 53.5, 57.0, 60.5, 64.0]:
        kit.via(cell, x, 0.8, x + 1.0, 1.24, "metal1", "metal3")
    vss_bottom = 1.0

    # place inverter and replica; the reference diode is iq_core's, shared by both mixers
    menn = Mos(cell, "sg13_lv_nmos", 44.2, 8.8, w="0.5u", l="0.13u")
    mbr = Mos(cell, "sg13_lv_nmos", 45.6, 7.96, w="1.34u", l="0.25u", ng="1")
    strap(cell, "metal1", menn.strips[0], vss_bottom, menn.bottom)

    en_x, en_y = gate_pad(cell, menn, 0, above=True)
    stack(cell, en_x, en_y, "metal1", "metal2")
    stack(cell, EN_COLUMN, en_y, "metal2", "metal3")
    run(cell, "metal2", [(EN_COLUMN, en_y), (en_x, en_y)])
    run(cell, "metal3", [(EN_COLUMN, en_y), (EN_COLUMN, EN_ROW)])
    stack(cell, EN_COLUMN, EN_ROW, "metal2", "metal3")

    enb_y = (menn.bottom + menn.top) / 2
    stack(cell, menn.strips[1], enb_y, "metal1", "metal2")
    run(cell, "metal2", [(menn.strips[1], enb_y), (ENB_COLUMN, enb_y)], END_PAD[1])
    stack(cell, ENB_COLUMN, enb_y, "metal2", "metal3")

    blg_y = 8.3
    stack(cell, mbr.strips[1], blg_y, "metal1", "metal2")
    run(cell, "metal2", [(mbr.strips[1], blg_y), (BLG_COLUMN, blg_y)])
    stack(cell, BLG_COLUMN, blg_y, "metal2", "metal3")

    ib_x, ib_y = gate_pad(cell, mbr, 0, above=True)
    assert abs(ib_x - IB_COLUMN) < 1e-6, f"replica gate at {ib_x}, column at {IB_COLUMN}"
    stack(cell, ib_x, ib_y, "metal1", "metal3")
    run(cell, "metal3", [(IB_COLUMN, ib_y), (IB_COLUMN, IB_ROW)])
    stack(cell, IB_COLUMN, IB_ROW, "metal2", "metal3")

    # REF comes in from above on Metal5, where iq_core runs the shared reference line
    kit.via(cell, IB_COLUMN - REF_PAD / 2, IB_ROW - REF_PAD / 2, IB_COLUMN + REF_PAD / 2, IB_ROW + REF_PAD / 2,
            "metal3", "metal5")
    kit.label(cell, "metal5", "REF", IB_COLUMN, IB_ROW)

    # place XMGP, XMGN as P N N P
    gm = {}
    sources = []
    for index, name in enumerate("PNNP"):
        unit = Mos(cell, "sg13_lv_nmos", 48.6 + 2.1 * index, 5.0, w="10u", l="0.25u", ng="2")
        sources += [unit.strips[0], unit.strips[2]]
        centre = unit.strips[1]
        gate_y = gate_bar(cell, unit, [centre])
        row = RFP_ROW if name == "P" else RFN_ROW
        strap(cell, "metal1", centre, gate_y, row)
        stack(cell, centre, row, "metal1", "metal2")
        gm.setdefault(name, []).append(centre)
    run(cell, "metal2", [(38.9, RFP_ROW), (max(gm["P"]), RFP_ROW)])
    run(cell, "metal2", [(40.3, RFN_ROW), (max(gm["N"]), RFN_ROW)])
    draw_ground_line(cell, mbr, sources)

    # place switch quad S1..S4
    quad = []
    outputs = {"OUTP": [], "OUTN": []}
    gates = {"LOP": [], "LON": []}
    for index, (gate, output) in enumerate([("LOP", "OUTP"), ("LON", "OUTN"), ("LON", "OUTP"), ("LOP", "OUTN")]):
        unit = Mos(cell, "sg13_lv_nmos", 57.0 + 2.0 * index, 5.0, w="10u", l="0.2u", ng="2")
        centre = unit.strips[1]
        gate_y = gate_bar(cell, unit, [centre])
        row = LOP_ROW if gate == "LOP" else LON_ROW
        strap(cell, "metal1", centre, gate_y, row)
        stack(cell, centre, row, "metal1", "metal2")
        gates[gate].append(centre)
        out_row = OUTP_ROW if output == "OUTP" else OUTN_ROW
        for strip in (unit.strips[0], unit.strips[2]):
            strap(cell, "metal1", strip, out_row, unit.bottom)
            stack(cell, strip, out_row, "metal1", "metal2")
            outputs[output].append(strip)
        quad.append(centre)
    run(cell, "metal2", [(LOP_LANE, LANE_FOOT), (LOP_LANE, LOP_ROW), (max(gates["LOP"]), LOP_ROW)])
    run(cell, "metal2", [(LON_LANE, LANE_FOOT), (LON_LANE, LON_ROW), (max(gates["LON"]), LON_ROW)])

    # take outputs to the right edge
    run(cell, "metal2", [(min(outputs["OUTN"]), OUTN_ROW), (WIDTH - 0.6, OUTN_ROW)])
    stack(cell, WIDTH - 0.6, OUTN_ROW, "metal2", "metal3")
    run(cell, "metal3", [(WIDTH - 0.6, OUTN_ROW), (WIDTH - 0.6, 4.6)])
    port(cell, "OUTN", WIDTH - 1.2, 4.0, WIDTH, 5.2)
    run(cell, "metal2", [(min(outputs["OUTP"]), OUTP_ROW), (WIDTH - 1.8, OUTP_ROW)])
    stack(cell, WIDTH - 1.8, OUTP_ROW, "metal2", "metal3")
    run(cell, "metal3", [(WIDTH - 1.8, OUTP_ROW), (WIDTH - 1.8, 7.8)])
    port(cell, "OUTP", WIDTH - 2.0, 7.2, WIDTH, 8.4)

    # collect gm-node strips
    drains = {"GMP": gm["P"] + quad[:2], "GMN": gm["N"] + quad[2:]}
    return drains


def draw_ground_line(cell, replica, sources):
    """VSSG: the gm pair's and the replica's sources on a Metal2 bar over the pair, up to Metal5.

    They no longer reach the tie ring, which carries the logic return: iq_core joins VSSG to VSS at the
    shared diode only, so that the I and Q pairs see the same ground."""
    print("gilbert: gm ground line VSSG")
    low, high = VSSG_BAR
    kit.rect(cell, "metal2", min(sources) - END_PAD[0] / 2, low, max(sources) + END_PAD[0] / 2, high)
    for x in sources:
        for y in VSSG_CUTS:
            stack(cell, x, y, "metal1", "metal2")

    # bring the replica's source along Metal1 under its own bottom edge
    x = replica.strips[0]
    y = (low + high) / 2
    strap(cell, "metal1", x, y - 0.15, replica.bottom)
    join = VSSG_REPLICA_X
    kit.rect(cell, "metal1", x - STUB / 2, y - 0.15, join + 0.13, y + 0.15)
    stack(cell, join, y, "metal1", "metal2")
    kit.rect(cell, "metal2", join - END_PAD[0] / 2, low, min(sources), high)

    # the port: a via stack over the pair's middle
    x0, x1 = VSSG_STACK
    kit.via(cell, x0, low, x1, high, "metal2", "metal5")
    kit.label(cell, "metal5", "VSSG", (x0 + x1) / 2, (low + high) / 2)


def draw_bleed(cell):
    print("gilbert: bleed and trim row in the VH well")
    bottom = 12.2
    ring(cell, 45.76, 11.37, 65.24, 24.44, substrate=False)
    kit.rect(cell, "nwell", 45.52, 11.13, 65.48, 24.68)
    kit.rect(cell, "psd", 46.62, bottom - 0.3, 64.36, bottom + 10.3)
    vh_top = 24.2

    # place the bleed diode
    diode = Mos(cell, "sg13_lv_pmos", 46.8, bottom, w="2u", l="0.5u", ng="1")
    strap(cell, "metal1", diode.strips[0], diode.top, vh_top)
    gate_x, gate_y = gate_pad(cell, diode, 0, above=True)
    strap(cell, "metal1", diode.strips[1], diode.top, diode.top + 0.5)
    kit.rect(cell, "metal1", gate_x - 0.15, diode.top + 0.2, diode.strips[1] + 0.08, diode.top + 0.5)
    strap(cell, "metal1", gate_x, gate_y, BLG_ROW)
    stack(cell, gate_x, BLG_ROW, "metal1", "metal2")
    blg_gates = [gate_x]

    # interleave bleed and trim units
    # A and B are 10 um units of XMLP and XMLN, a and b 6 um units of XMTP and XMTN.
    pattern = ["a", "A", "B", "b", "B", "A", "b", "A", "B", "a"]
    drains = {"GMP": [], "GMN": []}
    trim_gates = []
    for index, kind in enumerate(pattern):
        mirror = index % 2 == 1
        width = "10u" if kind in "AB" else "6u"
        unit = Mos(cell, "sg13_lv_pmos", 48.6 + 1.6 * index, bottom, mirror=mirror, w=width, l="0.5u", ng="1")
        source, drain = (unit.strips[1], unit.strips[0]) if mirror else (unit.strips[0], unit.strips[1])
        strap(cell, "metal1", source, unit.top, vh_top)
        drains["GMP" if kind in "aA" else "GMN"].append(drain)
        gate_x, gate_y = gate_pad(cell, unit, 0, above=True)
        row = BLG_ROW if kind in "AB" else VTRIM_ROW
        strap(cell, "metal1", gate_x, gate_y, row)
        stack(cell, gate_x, row, "metal1", "metal2")
        (blg_gates if kind in "AB" else trim_gates).append(gate_x)
    run(cell, "metal2", [(BLG_COLUMN, BLG_ROW), (max(blg_gates), BLG_ROW)])
    stack(cell, BLG_COLUMN, BLG_ROW, "metal2", "metal3")
    run(cell, "metal2", [(min(trim_gates), VTRIM_ROW), (WIDTH - 0.6, VTRIM_ROW)])
    stack(cell, WIDTH - 0.6, VTRIM_ROW, "metal2", "metal3")
    port(cell, "VTRIM", WIDTH - 1.2, VTRIM_ROW - 0.5, WIDTH, VTRIM_ROW + 0.5)
    return drains, bottom + 0.1


def draw_gm_nodes(cell, nmos_drains, pmos_drains, pmos_y):
    """GMP and GMN: short stubs onto two tracks; a stub that must pass the other track hops on Metal3."""
    print("gilbert: gm nodes")
    nmos_y = 9.9
    for net, row in (("GMP", GMP_ROW), ("GMN", GMN_ROW)):
        xs = nmos_drains[net] + pmos_drains[net]
        run(cell, "metal2", [(min(xs), row), (max(xs), row)])
    for x in nmos_drains["GMP"]:
        stack(cell, x, nmos_y, "metal1", "metal2")
        strap(cell, "metal2", x, nmos_y, GMP_ROW, TRACK)
    for x in nmos_drains["GMN"]:
        stack(cell, x, nmos_y, "metal1", "metal3")
        run(cell, "metal3", [(x, nmos_y), (x, GMN_ROW)])
        stack(cell, x, GMN_ROW, "metal2", "metal3", on_track=True)
    for x in pmos_drains["GMN"]:
        stack(cell, x, pmos_y, "metal1", "metal2")
        strap(cell, "metal2", x, pmos_y, GMN_ROW, TRACK)
    for x in pmos_drains["GMP"]:
        stack(cell, x, pmos_y, "metal1", "metal3")
        run(cell, "metal3", [(x, pmos_y), (x, GMP_ROW)])
        stack(cell, x, GMP_ROW, "metal2", "metal3", on_track=True)
    hops = sorted(nmos_drains["GMN"] + pmos_drains["GMP"])
    assert all(b - a >= 0.5 for a, b in zip(hops, hops[1:])), f"Metal3 hops too close: {hops}"


def draw_header(cell):
    print("gilbert: supply header and enable devices in the VDDMIX well")
    bottom = 28.0
    ring(cell, 45.76, 26.74, 65.24, 34.04, substrate=False)
    kit.rect(cell, "nwell", 45.52, 26.5, 65.48, 34.28)
    vdd_top = 33.8

    pull = Mos(cell, "sg13_lv_pmos", 46.8, bottom, w="0.5u", l="0.13u")   # XMBU
    inverter = Mos(cell, "sg13_lv_pmos", 48.4, bottom, w="1u", l="0.13u")  # XMENP
    header = Mos(cell, "sg13_lv_pmos", 51.0, bottom, w="80u", l="0.13u", ng="16")

    # tie sources to the ring
    for mos in (pull, inverter):
        strap(cell, "metal1", mos.strips[0], mos.top, vdd_top)
    for strip in header.strips[0::2]:
        strap(cell, "metal1", strip, header.top, vdd_top)

    # wire EN to both gates
    en_y = bottom - 0.35
    for mos in (pull, inverter):
        x, _ = gate_pad(cell, mos, 0, above=False)
        stack(cell, x, en_y, "metal1", "metal2")
    stack(cell, EN_COLUMN, en_y, "metal2", "metal3")
    run(cell, "metal2", [(EN_COLUMN, en_y), (inverter.gate_centre(), en_y)])

    # wire the BLG pull-up
    blg_y = (pull.bottom + pull.top) / 2
    stack(cell, pull.strips[1], blg_y, "metal1", "metal2")
    run(cell, "metal2", [(pull.strips[1], blg_y), (BLG_COLUMN, blg_y)])
    stack(cell, BLG_COLUMN, blg_y, "metal2", "metal3")
    run(cell, "metal3", [(BLG_COLUMN, 8.3), (BLG_COLUMN, blg_y)])

    # wire ENB to the header gate
    enb_y = 29.3
    drain_y = (inverter.bottom + inverter.top) / 2
    stack(cell, inverter.strips[1], drain_y, "metal1", "metal2")
    bar_y = gate_bar(cell, header, [sum(finger) / 2 for finger in header.fingers])
    kit.rect(cell, "metal1", 50.5, bar_y - 0.15, header.fingers[0][0], bar_y + 0.15)
    stack(cell, 50.65, bar_y, "metal1", "metal2")
    run(cell, "metal2", [(ENB_COLUMN, enb_y), (inverter.strips[1], enb_y), (inverter.strips[1], drain_y)])
    run(cell, "metal2", [(inverter.strips[1], enb_y), (50.65, enb_y), (50.65, bar_y)])
    stack(cell, ENB_COLUMN, enb_y, "metal2", "metal3")
    run(cell, "metal3", [(ENB_COLUMN, (8.8 + 9.3) / 2), (ENB_COLUMN, enb_y)])

    # drop header drains onto VH
    strap_y = 30.5
    header_drains = header.strips[1::2]
    for strip in header_drains:
        cut(cell, "via1", strip, strap_y)
        kit.rect(cell, "metal1", strip - 0.11, strap_y - 0.15, strip + 0.11, strap_y + 0.15)
    kit.rect(cell, "metal2", header_drains[0] - 0.15, strap_y - 0.2, header_drains[-1] + 0.15, strap_y + 0.2)
    for x in (53.2, 57.3):
        kit.rect(cell, "metal2", x - 0.3, 24.0, x + 0.3, strap_y)
        kit.via(cell, x - 0.3, 24.0, x + 0.3, 24.44, "metal1", "metal2")

    # strap the ring to VDDMIX
    for x in (47.0, 55.0, 62.5):
        kit.via(cell, x, 33.6, x + 1.0, 34.04, "metal1", "metal3")
        kit.rect(cell, "metal3", x, 33.6, x + 1.0, HEIGHT - 1.0)


@functools.cache
def draw():
    cell = gdstk.Cell("gilbert")
    draw_caps(cell)
    draw_returns(cell)
    nmos_drains = draw_nmos(cell)
    pmos_drains, pmos_y = draw_bleed(cell)
    draw_gm_nodes(cell, nmos_drains, pmos_drains, pmos_y)
    draw_header(cell)

    print("gilbert: rails")
    port(cell, "VSS", 0, 0, WIDTH, 2.0)
    port(cell, "VDDMIX", 0, HEIGHT - 2.0, WIDTH, HEIGHT)
    return cell
