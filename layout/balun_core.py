"""CG/CS active balun core."""

import functools
import math

import gdstk

import kit

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# row-end dummies and the load stripes with their dummies
UNITS = [
    (NMOS, {"w": "5u", "l": "0.13u", "ng": "1"}),
    ("rppd", {"w": "5u", "l": "5.5u", "b": "0"}),
]

WIDTH = 111.8
HEIGHT = 59.0
RAIL = 2.0
VDD_RAIL = 56.4

# MIM slots: four columns in two rows, lower-left MIM corners; the core takes the upper middle
COLUMN_X = [1.0, 31.6, 54.2, 84.8]
ROW_Y = [3.0, 31.4]

# top-plate islands in the channels between the columns
CHANNEL_X = [28.5, 30.1, 52.7, 83.3]

# transistor rows
CENTRE = 55.9
ROW_X = CENTRE - 7.3
MAIN_Y = 33.4
CASCODE_Y = 39.6
DEVICE_GAP, DUMMY_GAP = 1.2, 0.25
RING = 0.6

# load stripes: dummy, A, B, B, A, dummy
STRIPE_PITCH, STRIPE_W = 5.9, 5.0
STRIPE_X0 = CENTRE - (5 * STRIPE_PITCH + STRIPE_W) / 2
STRIPE_Y = 51.0
STRIPE_NETS = ["VDDBAL", "OUTP", "OUTN", "OUTN", "OUTP", "VDDBAL"]
OUTN_TRACK, OUTP_TRACK = 48.1, 49.4
OUTP_PORT_X, OUTN_PORT_X = CENTRE - 4.0, CENTRE + 4.0
DROP, RISER = 1.6, 1.3

# bias resistors between XCS and the rows, enable inverters beside the ring
RESISTOR_X, XRBG_Y, XRBS_Y = 31.8, 23.5, 26.0
INVERTER_X, INVERTER_Y = 70.0, 33.6

# trunks and long lines
GBIAS_X, GCS_X, CAS_X, VDD_X = CHANNEL_X[0], 66.0, CHANNEL_X[3], 76.0
SOURCE_Y, GCS_Y = 31.4, 30.2
GCS_PLATE_X = 86.0
VSS_STRAPS = [48.0, 61.0]


def rect(cell, layer, x0, y0, x1, y1):
    kit.rect(cell, layer, x0, y0, x1, y1)


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(cell, layer, x0, x1, y, width):
    rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width):
    rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def stack(cell, x, y, low, high, size=0.4):
    """Single cuts from metal `low` to metal `high` at one point, with a square pad on every level."""
    first, last = kit.METALS.index(low), kit.METALS.index(high)
    for level in range(first, last + 1):
        square(cell, kit.METALS[level], x, y, size)
    for level in range(first, last):
        square(cell, kit.VIAS[level], x, y, kit.VIA_SIZE)


def contacts(cell, x0, y0, x1, y1):
    """Contacts on a 0.36 um pitch filling a box."""
    nx = max(1, int((x1 - x0 - 0.16) / 0.36) + 1)
    ny = max(1, int((y1 - y0 - 0.16) / 0.36) + 1)
    for i in range(nx):
        for j in range(ny):
            square(cell, "cont", (x0 + x1) / 2 + (i - (nx - 1) / 2) * 0.36,
                   (y0 + y1) / 2 + (j - (ny - 1) / 2) * 0.36, 0.16)


def tap(cell, x0, y0, x1, y1, substrate=True):
    rect(cell, "activ", x0, y0, x1, y1)
    rect(cell, "metal1", x0, y0, x1, y1)
    contacts(cell, x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    if substrate:
        rect(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def ring(cell, x0, y0, x1, y1):
    """A substrate tie ring whose outer edge is the given box."""
    tap(cell, x0, y0, x1, y0 + RING)
    tap(cell, x0, y1 - RING, x1, y1)
    tap(cell, x0, y0 + RING, x0 + RING, y1 - RING)
    tap(cell, x1 - RING, y0 + RING, x1, y1 - RING)


class Mos:
    """A placed MOS PCell with its strip centres, fingers and active edges in cell coordinates."""

    def __init__(self, cell, model, x, y, **size):
        device = kit.device(model, **size)
        kit.place(cell, device, x, y)
        found = {}
        for polygon in device.get_polygons():
            (a, b), (c, d) = polygon.bounding_box()
            found.setdefault((polygon.layer, polygon.datatype), set()).add((round(a, 3), round(b, 3),
                                                                             round(c, 3), round(d, 3)))
        self.cell = cell
        self.strips = sorted(round(x + (a + c) / 2, 3) for a, _, c, _ in found[kit.LAYER["metal1"]])
        self.fingers = sorted((round(x + a, 3), round(x + c, 3)) for a, _, c, _ in found[kit.LAYER["gatpoly"]])
        self.bottom = y
        self.top = y + max(d for _, _, _, d in found[kit.LAYER["activ"]])

    def extend(self, indices, y):
        """Carry strips in Metal1 to height y."""
        for index in indices:
            x = self.strips[index]
            rect(self.cell, "metal1", x - 0.08, min(y, self.bottom), x + 0.08, max(y, self.top))

    def gate_bar(self, xs, above=False):
        """A poly bar beyond one end of the fingers, contacted at xs; returns the height of the contacts."""
        first = min(self.fingers[0][0], min(xs) - 0.15)
        last = max(self.fingers[-1][1], max(xs) + 0.15)
        if above:
            y0, y1, middle = self.top + 0.17, self.top + 0.5, self.top + 0.35
        else:
            y0, y1, middle = self.bottom - 0.5, self.bottom - 0.17, self.bottom - 0.35
        rect(self.cell, "gatpoly", first, y0, last, y1)
        for x in xs:
            square(self.cell, "cont", x, middle, 0.16)
            rect(self.cell, "metal1", x - 0.15, middle - 0.15, x + 0.15, middle + 0.15)
        return middle

    def gate_bus(self, xs, above=False):
        """The gate bar with Via1 on every contact pad and a Metal2 bus along them."""
        y = self.gate_bar(xs, above)
        for x in xs:
            square(self.cell, "via1", x, y, kit.VIA_SIZE)
        rect(self.cell, "metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        return y

    def dummy(self, above, y_end):
        """Tie the gate and both strips of a one-finger dummy together and run them to height y_end."""
        a, b = self.fingers[0]
        y = self.gate_bar([(a + b) / 2], above)
        rect(self.cell, "metal1", self.strips[0] - 0.08, y - 0.15, self.strips[1] + 0.08, y + 0.15)
        self.extend([0, 1], y_end)


def draw_rows(cell):
    print("balun_core: CG and CS rows with the replica, cascodes above, dummies at the ends")
    widths = [0.81, 4.38, 0.81, 4.89, 0.81]
    gaps = [DUMMY_GAP, DEVICE_GAP, DEVICE_GAP, DUMMY_GAP]
    xs = [ROW_X]
    for width, gap in zip(widths, gaps):
        xs.append(round(xs[-1] + width + gap, 3))
    ring_x0, ring_x1 = xs[0] - 0.8 - RING, xs[-1] + widths[-1] + 0.8 + RING
    ring_y0, ring_y1 = MAIN_Y - 1.8 - RING, CASCODE_Y + 7.0 + RING
    ring(cell, ring_x0, ring_y0, ring_x1, ring_y1)
    vss_floor = ring_y0 + RING
    vss_ceiling = ring_y1 - RING

    # place the main row: dummy, XMG, XMB, XMS, dummy
    left = Mos(cell, NMOS, xs[0], MAIN_Y, w="5u", l="0.13u", ng="1")
    xmg = Mos(cell, NMOS, xs[1], MAIN_Y, w="40u", l="0.13u", ng="8")
    xmb = Mos(cell, NMOS, xs[2], MAIN_Y, w="1.45u", l="0.13u")
    xms = Mos(cell, NMOS, xs[3], MAIN_Y, w="45u", l="0.13u", ng="9")
    right = Mos(cell, NMOS, xs[4], MAIN_Y, w="5u", l="0.13u", ng="1")
    for dummy in (left, right):
        dummy.dummy(False, vss_floor)

    # tie the CS and replica sources to the ring
    xms.extend(range(0, 10, 2), vss_floor)
    xmb.extend([0], vss_floor)

    # collect the CG sources on a bar, up to Metal4 and down to the SOURCE line
    source_y = MAIN_Y - 1.05
    xmg.extend(range(0, 9, 2), source_y)
    bar = (xmg.strips[0] - 0.08, source_y - 0.25, xmg.strips[8] + 0.08, source_y + 0.25)
    rect(cell, "metal1", *bar)
    kit.via(cell, *bar, "metal1", "metal4")
    rect(cell, "metal4", xmg.strips[1], SOURCE_Y - 0.4, xmg.strips[7], source_y + 0.25)

    # gate the CG and CS devices from below, contacts between the source strips
    gbias_y = xmg.gate_bus(xmg.strips[1::2])
    gcs_y = xms.gate_bus(xms.strips[1::2])
    hline(cell, "metal2", GBIAS_X, xmg.strips[1], gbias_y, 0.3)
    hline(cell, "metal2", xms.strips[-1], GCS_X, gcs_y, 0.3)

    # join the replica drain to its gate and take IB down in Metal3
    ib_y = xmb.gate_bar([xmb.strips[1]])
    xmb.extend([1], ib_y)
    ib_x = xmb.strips[1]
    stack(cell, ib_x, ib_y, "metal1", "metal3")

    # place the cascode row over the main row, same columns
    cascode_left = Mos(cell, NMOS, xs[0], CASCODE_Y, w="5u", l="0.13u", ng="1")
    xmgc = Mos(cell, NMOS, xs[1], CASCODE_Y, w="40u", l="0.13u", ng="8")
    xmsc = Mos(cell, NMOS, xs[3], CASCODE_Y, w="45u", l="0.13u", ng="9")
    cascode_right = Mos(cell, NMOS, xs[4], CASCODE_Y, w="5u", l="0.13u", ng="1")
    for dummy in (cascode_left, cascode_right):
        dummy.dummy(True, vss_ceiling)

    # join each main drain to its cascode source on a Metal1 bar
    bar_y0, bar_y1 = MAIN_Y + 5.3, MAIN_Y + 5.9
    for lower, upper, count in ((xmg, xmgc, 8), (xms, xmsc, 9)):
        lower.extend(range(1, count + 1, 2), bar_y0)
        upper.extend(range(0, count + 1, 2), bar_y1)
        rect(cell, "metal1", lower.strips[0] - 0.08, bar_y0, lower.strips[-1] + 0.08, bar_y1)

    # gate both cascodes from above on one CAS bus
    cas_y = xmgc.gate_bar(xmgc.strips[0::2], above=True)
    xmsc.gate_bar(xmsc.strips[0::2], above=True)
    for x in xmgc.strips[0::2] + xmsc.strips[0::2]:
        square(cell, "via1", x, cas_y, kit.VIA_SIZE)
    hline(cell, "metal2", xmgc.strips[0], CAS_X, cas_y, 0.3)

    # bring the drains up to the output bars
    outputs = {}
    for name, mos, count in (("OUTP", xmgc, 8), ("OUTN", xmsc, 9)):
        y0, y1 = CASCODE_Y + 5.8, CASCODE_Y + 6.6
        mos.extend(range(1, count + 1, 2), y1)
        box = (mos.strips[1] - 0.08, y0, mos.strips[-1 if count % 2 else -2] + 0.08, y1)
        kit.via(cell, *box, "metal1", "metal3")
        outputs[name] = (box[0], box[2])
    outputs["y"] = CASCODE_Y + 5.8

    # tie the ring to the VSS rail
    for x in VSS_STRAPS:
        kit.via(cell, x - 1.0, ring_y0, x + 1.0, ring_y0 + RING, "metal1", "metal3")
        rect(cell, "metal3", x - 1.0, 0, x + 1.0, ring_y0 + RING)
    return {"gbias_y": gbias_y, "gcs_y": gcs_y, "cas_y": cas_y, "ib": (ib_x, ib_y), "outputs": outputs,
            "ring_right": ring_x1 - RING}


def draw_loads(cell, outputs):
    print("balun_core: rppd loads as one ABBA stripe group with dummies")
    stripe = kit.device("rppd", w="5u", l="5.5u", b="0")
    heads = []
    for index in range(len(STRIPE_NETS)):
        x = STRIPE_X0 + index * STRIPE_PITCH
        kit.place(cell, stripe, x, STRIPE_Y)
        heads.append(x + STRIPE_W / 2)
    bottom_head = STRIPE_Y - 0.28
    top_head = STRIPE_Y + 5.78

    # supply heads onto the VDDBAL rail
    kit.via(cell, STRIPE_X0 + 0.02, top_head - 0.2, STRIPE_X0 + 5 * STRIPE_PITCH + STRIPE_W - 0.02, top_head + 0.2,
            "metal1", "metal3")
    for x in heads:
        kit.via(cell, x - 2.4, bottom_head - 0.15, x + 2.4, bottom_head + 0.15, "metal1", "metal2")

    # tie the dummy stripes to VDDBAL at both ends
    for index in (0, 5):
        rect(cell, "metal2", heads[index] - 1.0, bottom_head - 0.15, heads[index] + 1.0, top_head)

    # drop the A and B heads onto their tracks
    for index, net in enumerate(STRIPE_NETS):
        if net == "VDDBAL":
            continue
        x = heads[index]
        track = OUTP_TRACK if net == "OUTP" else OUTN_TRACK
        rect(cell, "metal2", x - DROP / 2, track - 0.4, x + DROP / 2, bottom_head + 0.15)
        kit.via(cell, x - DROP / 2, track - 0.4, x + DROP / 2, track + 0.4, "metal2", "metal4")

    # run each track across its own stripes
    rect(cell, "metal4", heads[1] - DROP / 2, OUTP_TRACK - 0.4, heads[4] + DROP / 2, OUTP_TRACK + 0.4)
    rect(cell, "metal4", heads[2] - DROP / 2, OUTN_TRACK - 0.4, 2 * CENTRE - outputs["OUTP"][0], OUTN_TRACK + 0.4)

    # rise from the cascode drains to the tracks, mirrored about the centre
    outp_x = outputs["OUTP"][0] + RISER / 2
    for x, track in ((outp_x, OUTP_TRACK), (2 * CENTRE - outp_x, OUTN_TRACK)):
        rect(cell, "metal3", x - RISER / 2, outputs["y"], x + RISER / 2, track + 0.4)
        kit.via(cell, x - RISER / 2, track - 0.4, x + RISER / 2, track + 0.4, "metal3", "metal4")

    # take the outputs to the top edge on Metal5
    for name, x, track in (("OUTP", OUTP_PORT_X, OUTP_TRACK), ("OUTN", OUTN_PORT_X, OUTN_TRACK)):
        kit.via(cell, x - 1.0, track - 0.4, x + 1.0, track + 0.4, "metal4", "metal5")
        rect(cell, "metal5", x - 1.0, track - 0.4, x + 1.0, HEIGHT)
        kit.label(cell, "metal5", name, x, HEIGHT - 1.0)


def top_plate(cell, x, y, plate_x, low="metal3"):
    """A TopMetal1 tab from a top plate at plate_x to a Metal5 island at (x, y), stacked down to `low`."""
    rect(cell, "topmetal1", min(x - 0.82, plate_x), y - 0.82, max(x + 0.82, plate_x), y + 0.82)
    square(cell, "topvia1", x, y, 0.42)
    square(cell, "metal5", x, y, 0.8)
    stack(cell, x, y, low, "metal5")


def draw_caps(cell, nets):
    print("balun_core: MIMs in two rows, VSS plates tied to the rail")
    big = kit.device("cap_cmim", w="26u", l="26u")
    small = kit.device("cap_cmim", w="18u", l="18u")
    lower = [(big, 26.0), (small, 18.0), (big, 26.0), (big, 26.0)]  # XCBG, XCS, XCIB, XCCAS
    for x, (device, side) in zip(COLUMN_X, lower):
        kit.place(cell, device, x, ROW_Y[0])
    kit.place(cell, big, COLUMN_X[0], ROW_Y[1])  # XCIN
    kit.place(cell, big, COLUMN_X[3], ROW_Y[1])  # XCG

    # drop the VSS bottom plates of the lower row onto the rail
    for x, (_, side) in zip(COLUMN_X, lower):
        rect(cell, "metal5", x - 0.6, 0, x + side + 0.6, ROW_Y[0])
        count = int(side / 4.8)
        for step in range(count):
            left = x + side / 2 + (step - (count - 1) / 2) * 4.8 - 0.8
            kit.via(cell, left, 0.4, left + 1.6, 1.6, "metal3", "metal5")

    # tie XCBG's top plate to the GBIAS trunk
    top_plate(cell, GBIAS_X, ROW_Y[0] + 24.5, COLUMN_X[0] + 25.0)
    vline(cell, "metal3", GBIAS_X, XRBG_Y, nets["gbias_y"], 0.4)
    stack(cell, GBIAS_X, nets["gbias_y"], "metal2", "metal3")

    # join the SOURCE plates and the port
    # The port line runs under XCIN, whose bottom plate is SOURCE too, so it adds no coupling there.
    xcs_y = ROW_Y[0] + 16.0
    top_plate(cell, CHANNEL_X[1], xcs_y, COLUMN_X[1] + 1.0, "metal4")
    vline(cell, "metal4", CHANNEL_X[1], xcs_y, SOURCE_Y, 0.8)
    rect(cell, "metal4", 0, SOURCE_Y - 0.4, CHANNEL_X[3], SOURCE_Y + 0.4)
    kit.via(cell, COLUMN_X[0] + 24.5, SOURCE_Y - 0.4, COLUMN_X[0] + 26.0, SOURCE_Y + 0.4, "metal4", "metal5")
    xcg_y = SOURCE_Y + 1.2
    top_plate(cell, CHANNEL_X[3], xcg_y, COLUMN_X[3] + 1.0, "metal4")
    vline(cell, "metal4", CHANNEL_X[3], SOURCE_Y, xcg_y, 0.8)
    kit.label(cell, "metal4", "SOURCE", 0.4, SOURCE_Y)

    # bring XCIN's top plate out to the IN port
    y = ROW_Y[1] + 18.6
    top_plate(cell, CHANNEL_X[0], y, COLUMN_X[0] + 25.0)
    rect(cell, "metal3", 0, y - 0.3, CHANNEL_X[0], y + 0.3)
    rect(cell, "metal3", 0, y - 0.6, 1.2, y + 0.6)
    kit.label(cell, "metal3", "IN", 0.6, y)

    # join the CS gate, XRBS and XCG's bottom plate on GCS
    # The GCS line runs beside the SOURCE line, which is in parallel with XCG and harmless.
    head = (RESISTOR_X - 0.28, XRBS_Y)
    stack(cell, *head, "metal1", "metal4")
    vline(cell, "metal4", head[0], head[1], GCS_Y, 0.4)
    hline(cell, "metal4", head[0], GCS_PLATE_X, GCS_Y, 0.4)
    vline(cell, "metal4", GCS_PLATE_X, GCS_Y, SOURCE_Y, 0.4)
    kit.via(cell, GCS_PLATE_X - 0.5, SOURCE_Y - 0.4, GCS_PLATE_X + 0.5, SOURCE_Y + 0.4, "metal4", "metal5")
    stack(cell, GCS_X, nets["gcs_y"], "metal2", "metal3")
    vline(cell, "metal3", GCS_X, GCS_Y, nets["gcs_y"], 0.4)
    stack(cell, GCS_X, GCS_Y, "metal3", "metal4")

    # tie XCCAS's top plate to the cascode gate trunk
    y = ROW_Y[0] + 24.5
    top_plate(cell, CAS_X, y, COLUMN_X[3] + 1.0)
    vline(cell, "metal3", CAS_X, y, nets["cas_y"], 0.4)
    stack(cell, CAS_X, nets["cas_y"], "metal2", "metal3")

    # join XCIB's top plate, the replica and the IB port at the bottom edge
    top_plate(cell, CHANNEL_X[2], y, COLUMN_X[2] + 1.0)
    ib_x, ib_y = nets["ib"]
    vline(cell, "metal3", ib_x, y, ib_y, 0.4)
    hline(cell, "metal3", CHANNEL_X[2], ib_x, y, 0.4)
    rect(cell, "metal4", CHANNEL_X[2] - 0.2, 0, CHANNEL_X[2] + 0.2, y)
    kit.label(cell, "metal4", "IB", CHANNEL_X[2], 0.5)


def draw_bias(cell, nets):
    print("balun_core: bias resistors over XCS")
    resistor = kit.device("rppd", w="0.5u", l="19u", b="0")
    for y in (XRBG_Y, XRBS_Y):
        kit.place(cell, resistor, RESISTOR_X, y + 0.25, rotation=-math.pi / 2)
    left, right = RESISTOR_X - 0.28, RESISTOR_X + 19.28

    # XRBG to the GBIAS trunk
    stack(cell, left, XRBG_Y, "metal1", "metal2")
    hline(cell, "metal2", GBIAS_X, left, XRBG_Y, 0.3)
    stack(cell, GBIAS_X, XRBG_Y, "metal2", "metal3")

    # join both IB ends and take them to the IB line
    for y in (XRBG_Y, XRBS_Y):
        stack(cell, right, y, "metal1", "metal2")
    vline(cell, "metal2", right, XRBG_Y, XRBS_Y, 0.3)
    hline(cell, "metal2", right, CHANNEL_X[2], XRBS_Y, 0.3)
    stack(cell, CHANNEL_X[2], XRBS_Y, "metal2", "metal4")


def inverter(cell, x, y, pmos_width):
    """NMOS below, PMOS above on one poly line, a gate pad to the left; returns the pad and drain points."""
    Mos(cell, NMOS, x, y, w="0.5u", l="0.13u")
    Mos(cell, PMOS, x, y + 1.12, w=pmos_width, l="0.13u")
    middle = y + 0.81
    rect(cell, "gatpoly", x + 0.34, y + 0.6, x + 0.47, y + 1.0)
    rect(cell, "gatpoly", x - 0.45, middle - 0.15, x + 0.47, middle + 0.15)
    square(cell, "cont", x - 0.3, middle, 0.16)
    rect(cell, "metal1", x - 0.45, middle - 0.15, x - 0.15, middle + 0.15)
    rect(cell, "metal1", x + 0.58, y + 0.3, x + 0.74, y + 1.4)

    # sources to the taps
    rect(cell, "metal1", x + 0.07, y - 0.5, x + 0.23, y + 0.3)
    rect(cell, "metal1", x + 0.07, y + 1.3, x + 0.23, y + 3.9)
    return (x - 0.3, middle), (x + 0.66, middle)


def draw_enable(cell, ring_right):
    print("balun_core: enable inverters")
    first_gate, first_drain = inverter(cell, INVERTER_X, INVERTER_Y, "1u")         # XINV1P, XINV1N
    second_gate, second_drain = inverter(cell, INVERTER_X + 2.2, INVERTER_Y, "2u")  # XINV2P, XINV2N

    # OFF from the first drains to the second gate
    hline(cell, "metal1", first_drain[0], second_gate[0], first_drain[1], 0.3)

    # ON down from the top edge on Metal4, clear of the output tracks
    stack(cell, *first_gate, "metal1", "metal4")
    rect(cell, "metal4", first_gate[0] - 0.2, first_gate[1], first_gate[0] + 0.2, HEIGHT)
    kit.label(cell, "metal4", "ON", first_gate[0], HEIGHT - 0.5)

    # CAS from the second drains to its trunk
    x, y = second_drain
    stack(cell, x, y, "metal1", "metal2")
    hline(cell, "metal2", x, CAS_X, y, 0.3)
    stack(cell, CAS_X, y, "metal2", "metal3")

    # substrate tap, tied to the ring in Metal1
    x0, x1 = INVERTER_X - 0.6, INVERTER_X + 3.6
    tap(cell, x0, INVERTER_Y - 1.1, x1, INVERTER_Y - 0.5)
    rect(cell, "metal1", ring_right, INVERTER_Y - 1.1, x0, INVERTER_Y - 0.5)

    # well, well tap and VDDBAL trunk
    rect(cell, "nwell", x0 - 0.3, INVERTER_Y + 0.81, x1 + 0.3, INVERTER_Y + 5.2)
    tap(cell, x0, INVERTER_Y + 3.9, x1, INVERTER_Y + 4.9, substrate=False)
    kit.via(cell, x1 - 1.0, INVERTER_Y + 3.9, x1, INVERTER_Y + 4.9, "metal1", "metal3")
    hline(cell, "metal3", x1 - 0.5, VDD_X, INVERTER_Y + 4.4, 0.6)
    vline(cell, "metal3", VDD_X, INVERTER_Y + 4.4, VDD_RAIL, 0.6)


@functools.cache
def draw():
    cell = gdstk.Cell("balun_core")
    nets = draw_rows(cell)
    draw_loads(cell, nets["outputs"])
    draw_bias(cell, nets)
    draw_caps(cell, nets)
    draw_enable(cell, nets["ring_right"])

    print("balun_core: rails")
    rect(cell, "metal3", 0, 0, WIDTH, RAIL)
    rect(cell, "metal3", 0, VDD_RAIL, WIDTH, HEIGHT)
    kit.label(cell, "metal3", "VSS", 1.0, 1.0)
    kit.label(cell, "metal3", "VDDBAL", 1.0, HEIGHT - 1.0)
    return cell
