"""Layout of the LNA core."""

import functools
import math

import gdstk

import kit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# finger arrays: M1 with its end dummies, the replica between two dummies, and both cascodes in one diffusion
UNITS = [
    (NMOS, {"w": "110u", "l": "0.13u", "ng": "22"}),
    (NMOS, {"w": "15u", "l": "0.13u", "ng": "3"}),
    (NMOS, {"w": "300u", "l": "0.13u", "ng": "60"}),
]

WIDTH = 120.0
HEIGHT = 112.6
PITCH = 0.51
FINGER = 5.0
CUT = 0.19
TRACK = 0.3

# transistor block: M2 island, M1 island, replica island and pull-down, ring
X2 = 51.0
X1 = X2 + 19 * PITCH
XB = X1 + 23 * PITCH
XP = X1 + 15.0
Y1 = 29.3
DRAIN_BAR = (Y1 + FINGER + 0.2, Y1 + FINGER + 0.96)
Y2 = DRAIN_BAR[1] + 0.2
RING = (49.3, 27.4, 83.6, 42.74)

# the replica's cascode right of the pull-down, its source net DB in Metal2 under the row's middle,
# and its gate's route to VDDLNA: up in Metal4 past the cascodes, across in Metal5 onto the logic's rail
XM = 81.7
DB_Y = Y1 + 0.6
VDD_HEAD_Y = Y1 + FINGER + 0.55
VDD_RAIL_Y = 50.4
VDD_DROP_X = 109.0
RING_WIDTH = 0.44

# bars across the fingers, Metal2 doubled in Metal3
SOURCE_BAR = (Y1 + 0.3, Y1 + 2.3)
IB_BAR = (Y1 + 2.7, Y1 + 4.7)
OUT_BAR = (Y2 + 0.3, Y2 + 2.3)
STEER_BAR = (Y2 + 2.7, Y2 + 4.7)

# M2 drain strips left to right, A for OUT and B for VDDSTEER, mirrored about the middle;
# the end strips serve one finger each and every other strip two
M2_DRAINS = "ABABBABBABBABBABABBABBABBABBABA"

# gate tracks above the cascodes and the logic bundle to their right
CAS_Y = Y2 + FINGER + 0.35
CASB_Y = Y2 + FINGER + 1.19
BUNDLE = {"CAS": CAS_Y, "CASB": CASB_Y, "OFF": 42.45, "LINOFF": 43.25, "LNAON": 44.05, "LNALIN": 44.85}

# columns right of the block
IB_X, OFF_X, CAS_X, CASB_X = 84.4, 85.6, 86.4, 93.0
PLATE_ISLAND_Y = 51.8

# inverters as (name, input, output, PMOS width)
INVERTERS = [
    ("XINV1", "LNAON", "OFF", "1u"),
    ("XINV2", "OFF", "CAS", "2u"),
    ("XINV3", "LNALIN", "LINOFF", "1u"),
    ("XINV4", "LINOFF", "CASB", "2u"),
]
LOGIC_X, LOGIC_PITCH = 100.0, 2.4
YN = 46.4
YP = YN + 1.3

# MIM corners
XCDC_AT = (2.0, 4.0)
XCEX_AT = (59.0, 4.0)
XCT_AT = (87.0, 2.0)
XCSTEER_AT = (2.0, 54.0)
XCCAS_AT = (63.0, 54.0)
XCCASB_AT = (91.6, 54.0)
XCIB_AT = (63.0, 82.6)


def square(cell, layer, x, y, size):
    kit.rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high, half=0.2):
    """Single cuts from metal `low` up to metal `high` at one point, with a square pad on every level."""
    first, last = kit.METALS.index(low), kit.METALS.index(high)
    for level in range(first, last + 1):
        square(cell, kit.METALS[level], x, y, 2 * half)
    for level in range(first, last):
        square(cell, kit.VIAS[level], x, y, CUT)


def hline(cell, layer, x0, x1, y, width=TRACK):
    kit.rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=TRACK):
    kit.rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def via_column(cell, x, y0, y1):
    """Via1 cuts up a PCell strip between two heights, on a Metal1 strip widened to hold them."""
    kit.rect(cell, "metal1", x - 0.105, y0, x + 0.105, y1)
    count = int((y1 - y0 - 0.1 - CUT) / 0.48) + 1
    start = (y0 + y1) / 2 - (count - 1) * 0.24
    for index in range(count):
        square(cell, "via1", x, start + index * 0.48, CUT)


def top_via(cell, x0, y0, x1, y1):
    """TopVia1 cuts over a Metal5 island, 0.1 um inside it."""
    size, pitch = 0.42, 0.84
    nx = max(1, int((x1 - x0 - 0.2 - size) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 0.2 - size) / pitch) + 1)
    for i in range(nx):
        for j in range(ny):
            square(cell, "topvia1", (x0 + x1) / 2 + (i - (nx - 1) / 2) * pitch,
                   (y0 + y1) / 2 + (j - (ny - 1) / 2) * pitch, size)


def plate_drop(cell, x0, y0, x1, y1, low, tab):
    """A MIM top plate brought down: a TopMetal1 tab onto a Metal5 island, stacked down to metal `low`."""
    kit.via(cell, x0, y0, x1, y1, low, "metal5")
    top_via(cell, x0, y0, x1, y1)
    kit.rect(cell, "topmetal1", *tab)


def contacts(cell, x0, y0, x1, y1, pitch=0.36):
    """Contacts along the long side of a box."""
    horizontal = x1 - x0 >= y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.16 - 0.14) / pitch) + 1)
    middle = ((x0 + x1) / 2, (y0 + y1) / 2)
    for index in range(count):
        offset = (index - (count - 1) / 2) * pitch
        x, y = (middle[0] + offset, middle[1]) if horizontal else (middle[0], middle[1] + offset)
        square(cell, "cont", x, y, 0.16)


def ptap(cell, x0, y0, x1, y1):
    kit.rect(cell, "activ", x0, y0, x1, y1)
    kit.rect(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    kit.rect(cell, "metal1", x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)


def ntap(cell, x0, y0, x1, y1):
    kit.rect(cell, "activ", x0, y0, x1, y1)
    kit.rect(cell, "metal1", x0, y0, x1, y1)
    contacts(cell, x0, y0, x1, y1)


def ring(cell, x0, y0, x1, y1, width=RING_WIDTH):
    """A substrate tie ring whose outer edge is the given box."""
    ptap(cell, x0, y0, x1, y0 + width)
    ptap(cell, x0, y1 - width, x1, y1)
    ptap(cell, x0, y0 + width, x0 + width, y1 - width)
    ptap(cell, x1 - width, y0 + width, x1, y1 - width)


def strip_x(x0, index):
    """Centre of one source/drain strip of a PCell placed at x0."""
    return x0 + 0.15 + PITCH * index


def finger_x(x0, index):
    """Left and right edge of one gate finger of a PCell placed at x0."""
    return x0 + 0.34 + PITCH * index, x0 + 0.47 + PITCH * index


def poly_head(cell, centre, y0, y1):
    """A contacted poly head 0.3 um wide under or over one finger end."""
    kit.rect(cell, "gatpoly", centre - 0.15, y0, centre + 0.15, y1)
    square(cell, "cont", centre, (y0 + y1) / 2, 0.16)


def mim(cell, side, corner):
    kit.place(cell, kit.device("cap_cmim", w=f"{side}u", l=f"{side}u"), *corner)


def draw_input_row(cell):
    print("lna_core: input row, replica, M1, the gate pull-down and the replica's cascode")
    kit.place(cell, kit.device(NMOS, w="110u", l="0.13u", ng="22"), X1, Y1)
    kit.place(cell, kit.device(NMOS, w="15u", l="0.13u", ng="3"), XB, Y1)
    kit.place(cell, kit.device(NMOS, w="1u", l="0.13u"), XP, Y1)
    gate_low, gate_high = Y1 - 0.52, Y1 - 0.17
    pad_low, pad_high = Y1 - 0.5, Y1 - 0.2
    inner_bottom = RING[1] + RING_WIDTH

    # join M1's 20 gates with one poly bar under the row
    first, last = finger_x(X1, 1)[0], finger_x(X1, 20)[1]
    kit.rect(cell, "gatpoly", first - 0.1, gate_low, last + 0.1, gate_high)
    for index in range(1, 21):
        square(cell, "cont", sum(finger_x(X1, index)) / 2, Y1 - 0.35, 0.16)
    kit.rect(cell, "metal1", first - 0.08, pad_low, last + 0.08, pad_high)
    count = int((last - first - 0.3) / 0.48) + 1
    for index in range(count):
        square(cell, "via1", (first + last) / 2 + (index - (count - 1) / 2) * 0.48, Y1 - 0.35, CUT)

    # tie M1's end dummies to SOURCE
    # A gate on SOURCE puts all three terminals of an end dummy on one net, which LVS drops. A gate on VSS
    # would leave a device that the schematic lacks.
    for finger, strip, x0, x1 in ((0, 0, X1 + 0.07, X1 + 0.58), (21, 22, X1 + 10.95, X1 + 11.45)):
        poly_head(cell, sum(finger_x(X1, finger)) / 2, gate_low, gate_high)
        kit.rect(cell, "metal1", x0, pad_low, x1, pad_high)
        sx = strip_x(X1, strip)
        kit.rect(cell, "metal1", sx - 0.08, pad_low, sx + 0.08, Y1)

    # collect M1's sources on a Metal2 plate and Metal3 above it
    sources = [0] + list(range(1, 22, 2)) + [22]
    for strip in sources:
        via_column(cell, strip_x(X1, strip), SOURCE_BAR[0] + 0.05, SOURCE_BAR[1] - 0.05)
    kit.via(cell, X1, SOURCE_BAR[0], X1 + 11.5, SOURCE_BAR[1], "metal2", "metal3")

    # carry M1's drains up into the drain bar
    for strip in range(2, 21, 2):
        sx = strip_x(X1, strip)
        kit.rect(cell, "metal1", sx - 0.08, Y1 + FINGER - 0.1, sx + 0.08, DRAIN_BAR[0] + 0.1)

    # the replica's gate and its right end finger on IB, the replica's drain strip on DB, its left dummy to VSS
    first, last = finger_x(XB, 1)[0], finger_x(XB, 2)[1]
    kit.rect(cell, "gatpoly", first, gate_low, last, gate_high)
    square(cell, "cont", (first + last) / 2, Y1 - 0.35, 0.16)
    kit.rect(cell, "metal1", XB + 0.95, pad_low, XB + 1.76, pad_high)
    sx = strip_x(XB, 3)
    kit.rect(cell, "metal1", sx - 0.08, pad_low, sx + 0.08, Y1)
    via_column(cell, sx, IB_BAR[0] + 0.05, IB_BAR[1] - 0.05)
    kit.rect(cell, "metal2", XB + 0.95, IB_BAR[0], IB_X + 0.5, IB_BAR[1])
    via_column(cell, strip_x(XB, 2), DB_Y - 0.25, DB_Y + 0.25)
    poly_head(cell, sum(finger_x(XB, 0)) / 2, gate_low, gate_high)
    kit.rect(cell, "metal1", XB + 0.07, inner_bottom - 0.1, XB + 0.74, pad_high)
    for strip in (0, 1):
        sx = strip_x(XB, strip)
        kit.rect(cell, "metal1", sx - 0.08, pad_low, sx + 0.08, Y1)

    # pull GATE to VSS from OFF
    head = sum(finger_x(XP, 0)) / 2
    poly_head(cell, head, Y1 + 1.17, Y1 + 1.52)
    kit.rect(cell, "metal1", head - 0.17, Y1 + 1.2, head + 0.17, Y1 + 1.5)
    square(cell, "via1", head, Y1 + 1.35, CUT)
    hline(cell, "metal2", head, OFF_X, Y1 + 1.35)
    source, drain = strip_x(XP, 0), strip_x(XP, 1)
    kit.rect(cell, "metal1", source - 0.08, inner_bottom - 0.1, source + 0.08, Y1 + 0.1)
    kit.rect(cell, "metal1", drain - 0.08, pad_low, drain + 0.08, Y1 + 0.1)
    kit.rect(cell, "metal1", drain - 0.105, pad_low, drain + 0.105, pad_high)
    square(cell, "via1", drain, Y1 - 0.35, CUT)

    # run GATE along the row in Metal2, out to the pull-down
    kit.rect(cell, "metal2", 60.6, inner_bottom + 0.2, drain + 0.15, pad_high)

    # the replica's cascode at the row's right end: drain on the IB bar, source on DB, gate up to VDDLNA
    kit.place(cell, kit.device(NMOS, w="5u", l="0.13u"), XM, Y1)
    source, drain = strip_x(XM, 0), strip_x(XM, 1)
    via_column(cell, drain, IB_BAR[0] + 0.05, IB_BAR[1] - 0.05)
    via_column(cell, source, DB_Y - 0.25, DB_Y + 0.25)
    hline(cell, "metal2", strip_x(XB, 2), source, DB_Y)
    head = sum(finger_x(XM, 0)) / 2
    poly_head(cell, head, Y1 + FINGER + 0.17, Y1 + FINGER + 0.93)
    stack(cell, head, VDD_HEAD_Y, "metal1", "metal4")
    vline(cell, "metal4", head, VDD_HEAD_Y, VDD_RAIL_Y)
    stack(cell, head, VDD_RAIL_Y, "metal4", "metal5")
    hline(cell, "metal5", head, VDD_DROP_X, VDD_RAIL_Y, 0.4)
    stack(cell, VDD_DROP_X, VDD_RAIL_Y, "metal3", "metal5")


def draw_cascodes(cell):
    print("lna_core: M2A and M2B interdigitated on DRAIN")
    fingers = {kind: sum(1 if index in (0, len(M2_DRAINS) - 1) else 2
                         for index, found in enumerate(M2_DRAINS) if found == kind) for kind in "AB"}
    assert fingers == {"A": 22, "B": 38} and M2_DRAINS == M2_DRAINS[::-1], fingers
    kit.place(cell, kit.device(NMOS, w="300u", l="0.13u", ng="60"), X2, Y2)

    # share the drain bar with M1, strapped in Metal2
    left, right = strip_x(X2, 1) - 0.08, strip_x(X2, 59) + 0.08
    kit.rect(cell, "metal1", left, DRAIN_BAR[0], right, DRAIN_BAR[1])
    kit.rect(cell, "metal2", left, DRAIN_BAR[0], right, DRAIN_BAR[1])
    count = int((right - left - 0.3) / 0.48) + 1
    for index in range(count):
        square(cell, "via1", (left + right) / 2 + (index - (count - 1) / 2) * 0.48, sum(DRAIN_BAR) / 2, CUT)
    for strip in range(1, 60, 2):
        sx = strip_x(X2, strip)
        kit.rect(cell, "metal1", sx - 0.08, DRAIN_BAR[1] - 0.1, sx + 0.08, Y2 + 0.1)

    # drains onto OUT and VDDSTEER bars
    top = Y2 + FINGER
    for index, kind in enumerate(M2_DRAINS):
        sx = strip_x(X2, 2 * index)
        if kind == "A":
            via_column(cell, sx, OUT_BAR[0] + 0.05, OUT_BAR[1] - 0.05)
        else:
            via_column(cell, sx, STEER_BAR[0] + 0.05, STEER_BAR[1] - 0.05)

    # double both bars in Metal3 for the supply current
    kit.via(cell, 47.4, STEER_BAR[0], X2 + 30.9, STEER_BAR[1], "metal2", "metal3")
    kit.via(cell, X2, OUT_BAR[0], 91.0, OUT_BAR[1], "metal2", "metal3")

    # gate each drain strip's pair of fingers, CAS under the A drains and CASB under the B drains
    for index, kind in enumerate(M2_DRAINS):
        sx = strip_x(X2, 2 * index)
        if index == 0:
            x0, x1 = sx + 0.1, sx + 0.41
        elif index == len(M2_DRAINS) - 1:
            x0, x1 = sx - 0.41, sx - 0.1
        else:
            x0, x1 = sx - 0.32, sx + 0.32
        middle = (x0 + x1) / 2
        kit.rect(cell, "gatpoly", x0, top + 0.17, x1, top + 0.52)
        square(cell, "cont", middle, CAS_Y, 0.16)
        pad = min(0.3, (x1 - x0) / 2)
        kit.rect(cell, "metal1", middle - pad, top + 0.2, middle + pad, top + 0.5)
        if kind == "A":
            square(cell, "via1", middle, CAS_Y, CUT)
        else:
            kit.rect(cell, "metal1", middle - 0.15, top + 0.2, middle + 0.15, CASB_Y + 0.2)
            square(cell, "via1", middle, CASB_Y, CUT)
    hline(cell, "metal2", X2 + 0.2, LOGIC_X + LOGIC_PITCH + 1.1, CAS_Y)
    hline(cell, "metal2", X2 + 0.2, LOGIC_X + 3 * LOGIC_PITCH + 1.1, CASB_Y)


def draw_block_ring(cell):
    print("lna_core: substrate ring and VSS")
    ring(cell, *RING)

    # strap the ring down to the VSS rail
    x0, y0 = 79.0, RING[1]
    kit.via(cell, x0, y0, 82.0, y0 + RING_WIDTH, "metal1", "metal3")
    kit.rect(cell, "metal3", x0, 0, 82.0, y0 + RING_WIDTH)


def draw_input_match(cell):
    print("lna_core: DC block, Cex, gate return and ports")
    mim(cell, 44.5, XCDC_AT)
    mim(cell, 19, XCEX_AT)

    # RFIN on the DC block's top plate, LG on its bottom plate
    kit.rect(cell, "topmetal1", 0, 22.0, XCDC_AT[0] + 0.5, 28.0)
    kit.label(cell, "topmetal1", "RFIN", 1.0, 25.0)
    kit.rect(cell, "metal5", 20.0, 0, 26.0, XCDC_AT[1])
    kit.label(cell, "metal5", "LG", 23.0, 1.0)

    # GATE from Cex's top plate, down to the port and up to M1's gate bar
    ex, ey = XCEX_AT
    kit.rect(cell, "topmetal1", ex + 1.0, 0, ex + 4.0, ey + 0.5)
    kit.label(cell, "topmetal1", "GATE", ex + 2.5, 1.0)
    plate_drop(cell, 60.6, 24.0, 62.4, 25.8, "metal2", (ex + 1.0, ey + 18.5, ex + 4.0, 26.4))
    kit.rect(cell, "metal2", 60.6, 24.0, 62.4, Y1 - 0.2)

    # SOURCE from M1's plate down onto Cex's bottom plate, and to the port
    kit.rect(cell, "metal3", 64.7, 19.0, 71.7, SOURCE_BAR[1])
    kit.via(cell, 64.7, 19.0, 71.7, 23.0, "metal3", "metal5")
    kit.rect(cell, "metal5", ex + 14.0, 0, ex + 18.0, ey)
    kit.label(cell, "metal5", "SOURCE", ex + 16.0, 1.0)

    # gate return from IB, laid below the ring
    y = 25.5
    x = 63.68
    kit.place(cell, kit.device("rppd", w="0.5u", l="19u", b="0"), x, y + 0.25, rotation=-math.pi / 2)
    gate_head, ib_head = x - 0.28, x + 19.28
    square(cell, "via1", gate_head, y, CUT)
    hline(cell, "metal2", 62.0, gate_head, y)
    square(cell, "via1", ib_head, y, CUT)
    hline(cell, "metal2", ib_head, IB_X, y)
    kit.via(cell, IB_X - 0.3, y - 0.3, IB_X + 0.3, y + 0.3, "metal2", "metal4")


def draw_outputs(cell):
    print("lna_core: tank and steering MIMs")
    mim(cell, 31, XCT_AT)
    mim(cell, 58, XCSTEER_AT)

    # OUT onto the tank's top plate, and to the right edge
    tx, ty = XCT_AT
    plate_drop(cell, 88.0, OUT_BAR[0], 91.0, OUT_BAR[1], "metal3", (88.0, ty + 30.5, 91.0, OUT_BAR[1] + 0.5))
    kit.rect(cell, "topmetal1", tx + 30.5, 14.0, WIDTH, 20.0)
    kit.label(cell, "topmetal1", "OUT", WIDTH - 1.0, 17.0)

    # VDDSTEER up the left side onto the steering MIM
    kit.via(cell, 47.4, STEER_BAR[0], 49.2, 51.0, "metal3", "metal4")
    bottom = XCSTEER_AT[1]
    plate_drop(cell, 47.6, 51.0, 49.2, 52.6, "metal3", (47.2, 50.6, 49.6, bottom + 0.5))
    kit.label(cell, "topmetal1", "VDDSTEER", 30.0, bottom + 57.0)


def draw_bias_caps(cell):
    print("lna_core: RF grounds of CAS, CASB and IB")
    for at in (XCCAS_AT, XCCASB_AT, XCIB_AT):
        mim(cell, 26, at)

    # CAS and CASB up from the bundle
    for name, x in (("CAS", CAS_X), ("CASB", CASB_X)):
        y = BUNDLE[name]
        stack(cell, x, y, "metal2", "metal3")
        vline(cell, "metal3", x, y, PLATE_ISLAND_Y)
        plate_drop(cell, x - 0.8, PLATE_ISLAND_Y - 0.8, x + 0.8, PLATE_ISLAND_Y + 0.8, "metal3",
                   (x - 1.1, PLATE_ISLAND_Y - 1.2, x + 1.1, XCCAS_AT[1] + 0.5))

    # IB from the replica and the gate return up to its MIM and the port
    kit.via(cell, IB_X - 0.4, Y1 + 2.9, IB_X + 0.4, Y1 + 4.5, "metal2", "metal4")
    vline(cell, "metal4", IB_X, 25.5, 49.9, 0.6)
    hline(cell, "metal4", IB_X, 95.0, 49.9, 0.6)
    vline(cell, "metal4", 95.0, 49.9, 95.8, 0.6)
    plate_drop(cell, 94.0, 94.8, 96.0, 96.8, "metal4", (XCIB_AT[0] + 25.5, 94.0, 96.8, 97.6))
    hline(cell, "metal4", 95.0, WIDTH - 0.3, 95.8, 0.6)
    kit.label(cell, "metal4", "IB", WIDTH - 0.6, 95.8)


def inverter(cell, x, pmos_width):
    """One inverter, NMOS below and PMOS above a shared gate pad; returns the input and output points."""
    kit.place(cell, kit.device(NMOS, w="0.5u", l="0.13u"), x, YN)
    kit.place(cell, kit.device(PMOS, w=pmos_width, l="0.13u"), x, YP)
    height = float(pmos_width[:-1])

    # gate pad between the two devices
    kit.rect(cell, "gatpoly", x + 0.34, YN + 0.5, x + 0.47, YP)
    kit.rect(cell, "gatpoly", x + 0.1, YN + 0.75, x + 0.47, YN + 1.05)
    square(cell, "cont", x + 0.25, YN + 0.9, 0.16)
    kit.rect(cell, "metal1", x + 0.07, YN + 0.7, x + 0.39, YN + 1.1)

    # drains joined, output to the right
    kit.rect(cell, "metal1", x + 0.58, YN + 0.4, x + 0.74, YP + 0.1)
    kit.rect(cell, "metal1", x + 0.58, YN + 0.7, x + 1.3, YN + 1.1)

    # sources to the taps
    kit.rect(cell, "metal1", x + 0.07, YN - 0.6, x + 0.23, YN + 0.1)
    kit.rect(cell, "metal1", x + 0.07, YP + height - 0.1, x + 0.23, YP + 2.5)
    return (x + 0.24, YN + 0.9), (x + 1.1, YN + 0.9)


def draw_logic(cell):
    print("lna_core: enable and steering inverters")
    ends = {}
    for index, (_, source, target, pmos_width) in enumerate(INVERTERS):
        x = LOGIC_X + LOGIC_PITCH * index
        gate, output = inverter(cell, x, pmos_width)
        for net, (px, py) in ((source, gate), (target, output)):
            stack(cell, px, py, "metal1", "metal3", half=0.15)
            kit.rect(cell, "metal2", px - 0.15, py - 0.25, px + 0.15, py + 0.25)
            vline(cell, "metal3", px, py, BUNDLE[net])
            stack(cell, px, BUNDLE[net], "metal2", "metal3", half=0.15)
            low, high = ends.get(net, (px, px))
            ends[net] = (min(low, px), max(high, px))

    # bundle tracks, OFF out to the pull-down, the inputs out to their ports
    right = LOGIC_X + LOGIC_PITCH * len(INVERTERS)
    for net in ("OFF", "LINOFF"):
        low, high = ends[net]
        hline(cell, "metal2", OFF_X if net == "OFF" else low, high, BUNDLE[net])
    stack(cell, OFF_X, BUNDLE["OFF"], "metal2", "metal4")
    vline(cell, "metal4", OFF_X, Y1 + 1.35, BUNDLE["OFF"])
    stack(cell, OFF_X, Y1 + 1.35, "metal2", "metal4")
    for net in ("LNAON", "LNALIN"):
        hline(cell, "metal2", LOGIC_X, WIDTH - 0.15, BUNDLE[net])
        kit.label(cell, "metal2", net, WIDTH - 0.5, BUNDLE[net])

    # taps, well and supply
    ptap(cell, LOGIC_X - 0.4, YN - 1.0, right, YN - 0.5)
    kit.rect(cell, "metal1", right - 0.5, YN - 1.0, WIDTH - 0.3, YN - 0.5)
    stack(cell, WIDTH - 0.7, YN - 0.75, "metal1", "metal5", half=0.25)
    ntap(cell, LOGIC_X - 0.4, YP + 2.4, right, YP + 3.0)
    kit.rect(cell, "nwell", LOGIC_X - 0.8, YP - 0.45, right + 0.4, YP + 3.4)
    kit.via(cell, right - 1.2, YP + 2.4, right, YP + 3.0, "metal1", "metal3")
    kit.rect(cell, "metal3", right - 1.2, YP + 2.4, WIDTH, YP + 3.0)
    kit.label(cell, "metal3", "VDDLNA", WIDTH - 0.5, YP + 2.7)


def draw_ground(cell):
    print("lna_core: VSS rail and plane")
    kit.rect(cell, "metal3", 78.5, 0, WIDTH, 1.2)
    kit.label(cell, "metal3", "VSS", 100.0, 0.6)
    kit.rect(cell, "metal5", XCT_AT[0] - 0.6, 0, WIDTH, 1.4)
    kit.via(cell, 87.0, 0.1, 118.0, 1.1, "metal3", "metal5")

    # join every VSS bottom plate in Metal5, clear of IB's landing
    kit.rect(cell, "metal5", WIDTH - 1.4, 0, WIDTH, XCCAS_AT[1] + 26.6)
    kit.rect(cell, "metal5", 1.4, XCCAS_AT[1] - 0.6, WIDTH, XCCAS_AT[1] + 26.6)
    kit.rect(cell, "metal5", 1.4, XCCAS_AT[1] + 26.6, XCIB_AT[0] + 27.2, HEIGHT)


@functools.cache
def draw():
    cell = gdstk.Cell("lna_core")
    draw_input_row(cell)
    draw_cascodes(cell)
    draw_block_ring(cell)
    draw_input_match(cell)
    draw_outputs(cell)
    draw_bias_caps(cell)
    draw_logic(cell)
    draw_ground(cell)
    return cell
