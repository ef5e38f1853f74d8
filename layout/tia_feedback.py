"""Code-switched feedback network of the TIA."""

import functools
import math

import gdstk

import kit

UNITS = []

# unit array
COLUMNS, ROWS = 8, 5
PITCH_X, PITCH_Y = 29.7, 27.6
ARRAY_X, ARRAY_Y = 24.5, 3.0
HEIGHT = 142.0
WIDTH = 261.0
CAP = 25.8

# P and N columns alternate, mirrored about the centre; a column keeps one side so that
# plates on the two outputs face each other only across the wide column gaps
SIDES = "PNPNNPNP"
ROW_GROUPS = ["33333333", "22110022", "AAAAAAAA", "22DD1122", "33333333"]

# resistor stripes, one P/N pair per group entry, mirrored about the centre pair
STRIPE_GROUPS = "3A23132A3" + "0" + "3A23132A3"
STRIPE_PITCH = 2.0
STRIPE_Y = ARRAY_Y + PITCH_Y + 0.2

# row tracks on Metal3 and spines on Metal2 under the first column
TRACK_START, TRACK_PITCH, TRACK_WIDTH = 1.5, 1.0, 0.4
SPINES = ["OUTN", "UPA", "UP0", "UP1", "UP2", "UP3", "VSS", "UN3", "UN2", "UN1", "UN0", "UNA", "OUTP"]
SPINE_X0, SPINE_PITCH, SPINE_WIDTH = ARRAY_X + 0.7, 0.9, 0.5

# bottom plate drop inside a unit, top plate island in the gap to its right
PLATE_DROP_X = 13.5
ISLAND_X = 27.45

# switches, code inverters and their lines
SWITCH_P_X, SWITCH_N_X = 14.0, 18.6
SWITCHES = [("0", 4, 44.0), ("1", 8, 50.6), ("A", 16, 60.7), ("2", 16, 76.6), ("3", 32, 92.6)]
INVERTER_X, INVERTER_Y, INVERTER_PITCH = 3.2, 8.0, 5.0
VSS_LINE_X, VDD_LINE_X = 5.3, 6.5
GATE_LINE_X = {"0": 8.6, "1": 9.6, "2": 10.6, "3": 11.6, "A": VDD_LINE_X}
PORT_Y = {"INP": 49.2, "INN": 59.3, "OUTP": 127.0, "OUTN": 133.0}

CUT = {"cont": 0.16, "via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
LEVELS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]


def square(cell, layer, x, y, size):
    kit.rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, low, high, pad=0.4, bare_low=False):
    """Single cuts from metal `low` up to metal `high` at one point, with a pad on every level."""
    first, last = LEVELS.index(low), LEVELS.index(high)
    for level in range(first, last + 1):
        if level > first or not bare_low:
            square(cell, LEVELS[level], x, y, pad)
    for level in range(first, last):
        square(cell, kit.VIAS[level], x, y, CUT[kit.VIAS[level]])


def hline(cell, layer, x0, x1, y, width):
    kit.rect(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vline(cell, layer, x, y0, y1, width):
    kit.rect(cell, layer, x - width / 2, y0, x + width / 2, y1)


def contacts(cell, x0, y0, x1, y1):
    """A row or column of contacts along a box, 0.34 um apart."""
    if x1 - x0 >= y1 - y0:
        count = int((x1 - x0 - 0.16) / 0.34) + 1
        start = (x0 + x1) / 2 - (count - 1) * 0.17
        for index in range(count):
            square(cell, "cont", start + index * 0.34, (y0 + y1) / 2, 0.16)
    else:
        count = int((y1 - y0 - 0.16) / 0.34) + 1
        start = (y0 + y1) / 2 - (count - 1) * 0.17
        for index in range(count):
            square(cell, "cont", (x0 + x1) / 2, start + index * 0.34, 0.16)


def ptap(cell, x0, y0, x1, y1):
    kit.rect(cell, "activ", x0, y0, x1, y1)
    kit.rect(cell, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    kit.rect(cell, "metal1", x0, y0, x1, y1)
    contacts(cell, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)


def guard_ring(cell, x0, y0, x1, y1, width=0.6):
    """A substrate tie ring with its inner edge on the given box."""
    ptap(cell, x0 - width, y0 - width, x1 + width, y0)
    ptap(cell, x0 - width, y1, x1 + width, y1 + width)
    ptap(cell, x0 - width, y0, x0, y1)
    ptap(cell, x1, y0, x1 + width, y1)


def unit_net(side, group):
    return "VSS" if group == "D" else f"U{side}{group}"


def output_net(side, group):
    return "VSS" if group == "D" else {"P": "OUTN", "N": "OUTP"}[side]


def spine_x(net):
    return SPINE_X0 + SPINES.index(net) * SPINE_PITCH


def units():
    """Every MIM site as (row, column, side, group)."""
    return [(row, column, SIDES[column], ROW_GROUPS[row][column])
            for row in range(ROWS) for column in range(COLUMNS)]


def stripes():
    """Every resistor stripe as (index, side, group), dummies at both ends."""
    found = [(0, "P", "D")]
    for pair, group in enumerate(STRIPE_GROUPS):
        order = "PN" if pair <= len(STRIPE_GROUPS) // 2 else "NP"
        found += [(2 * pair + 1, order[0], group), (2 * pair + 2, order[1], group)]
    found.append((len(found), "P", "D"))
    return found


def row_nets():
    """Track slots of each row: the P side, VSS or a gap, then the N side mirrored."""
    nets = [set() for _ in range(ROWS)]
    for row, _, side, group in units():
        nets[row] |= {unit_net(side, group), output_net(side, group)}
    for _, side, group in stripes():
        nets[1].add(unit_net(side, group))
        nets[3].add(output_net(side, group))
    middle = SPINES.index("VSS")
    return [[net for net in SPINES[:middle] if net in found] + ["VSS" if "VSS" in found else None]
            + [net for net in SPINES[middle + 1:] if net in found] for found in nets]


def switch(cell, ng, x, bottom):
    """One rotated NMOS switch: fingers run along x, source/drain strips 0.88 um apart in y."""
    length = 0.88 * ng + 0.3
    top = bottom + length
    kit.place(cell, kit.device("sg13_lv_nmos", w=f"{3 * ng}u", l="0.5u", ng=str(ng)),
              x, top, rotation=-math.pi / 2)

    # gate bar with one contact per finger
    fingers = [top - 0.59 - 0.88 * index for index in range(ng)]
    kit.rect(cell, "gatpoly", x + 3.1, fingers[-1] - 0.25, x + 3.6, fingers[0] + 0.25)
    for y in fingers:
        square(cell, "cont", x + 3.35, y, 0.16)
    kit.rect(cell, "metal1", x + 3.22, fingers[-1] - 0.13, x + 3.48, fingers[0] + 0.13)

    # Put the input on the inner strips: the virtual ground then carries the smaller junction area.
    strips = [top - 0.15 - 0.88 * index for index in range(ng + 1)]
    for index, y in enumerate(strips):
        stack(cell, x + (0.75 if index % 2 else 2.25), y, "metal1", "metal2")
    vline(cell, "metal2", x + 2.25, strips[-1] - 0.2, strips[0] + 0.2, 0.4)


def free_levels(bottom, top, busy, count):
    """Heights inside a switch, 0.8 um from every track and from each other, nearest the middle first."""
    middle = (bottom + top) / 2
    candidates = sorted((bottom + 0.6 + 0.1 * step for step in range(int((top - bottom - 1.2) / 0.1) + 1)),
                        key=lambda y: abs(y - middle))
    chosen = []
    for y in candidates:
        if all(abs(y - other) >= 0.8 for other in busy + chosen):
            chosen.append(y)
        if len(chosen) == count:
            return sorted(chosen)
    raise ValueError(f"no free levels in switch at {bottom:.2f}")


def inverter(cell, x, y, gate_line):
    """One code inverter: NMOS below, PMOS above, a shared gate pad between them."""
    kit.place(cell, kit.device("sg13_lv_nmos", w="0.15u", l="0.13u", ng="1"), x, y)
    kit.place(cell, kit.device("sg13_lv_pmos", w="0.3u", l="0.13u", ng="1"), x, y + 1.0)

    # gate pad
    kit.rect(cell, "gatpoly", x + 0.1, y + 0.38, x + 0.5, y + 0.85)
    square(cell, "cont", x + 0.25, y + 0.61, 0.16)
    kit.rect(cell, "metal1", x + 0.08, y + 0.465, x + 0.4, y + 0.755)

    # drains joined, output up to Metal3
    kit.rect(cell, "metal1", x + 0.62, y + 0.1, x + 0.78, y + 1.2)
    stack(cell, x + 0.705, y + 1.18, "metal1", "metal3")
    hline(cell, "metal3", x + 0.56, gate_line + 0.2, y + 1.18, 0.3)

    # sources to the taps
    kit.rect(cell, "metal1", x + 0.07, y - 0.85, x + 0.23, y + 0.1)
    kit.rect(cell, "metal1", x + 0.07, y + 1.2, x + 0.23, y + 2.05)

    # substrate tie to the VSS line
    ptap(cell, x - 0.1, y - 1.2, x + 1.0, y - 0.7)
    hline(cell, "metal1", x - 0.1, VSS_LINE_X + 0.3, y - 0.95, 0.3)
    stack(cell, VSS_LINE_X, y - 0.95, "metal1", "metal2", pad=0.3)

    # well tie to the VDDTIA line
    kit.rect(cell, "nwell", x - 0.34, y + 0.69, x + 1.24, y + 2.64)
    kit.rect(cell, "activ", x - 0.1, y + 1.9, x + 1.0, y + 2.4)
    contacts(cell, x, y + 2.07, x + 0.9, y + 2.23)
    hline(cell, "metal1", x - 0.1, VDD_LINE_X + 0.3, y + 2.15, 0.3)
    stack(cell, VDD_LINE_X, y + 2.15, "metal1", "metal2", pad=0.3)


@functools.cache
def draw():
    cell = gdstk.Cell("tia_feedback")
    nets = row_nets()

    def track_y(row, net):
        return ARRAY_Y + row * PITCH_Y + TRACK_START + nets[row].index(net) * TRACK_PITCH

    track_ends = {}
    spine_span = {}

    def hook(row, net, x):
        key = (row, net)
        track_ends[key] = max(track_ends.get(key, 0.0), x)

    def reach(net, y):
        low, high = spine_span.get(net, (y, y))
        spine_span[net] = (min(low, y), max(high, y))

    # capacitor array
    print("tia_feedback: MIM array")
    mim = kit.device("cap_cmim", w="25.8u", l="25.8u")
    for row, column, side, group in units():
        x, y = ARRAY_X + column * PITCH_X, ARRAY_Y + row * PITCH_Y
        kit.place(cell, mim, x, y)

        # bottom plate down to its output track
        bottom_y = track_y(row, output_net(side, group))
        stack(cell, x + PLATE_DROP_X, bottom_y, "metal3", "metal5", bare_low=True)
        hook(row, output_net(side, group), x + PLATE_DROP_X)

        # top plate out to an island in the gap, then down to its unit track
        top_y = track_y(row, unit_net(side, group))
        island = x + ISLAND_X
        kit.rect(cell, "topmetal1", x + CAP - 0.8, top_y - 0.82, island + 0.82, top_y + 0.82)
        square(cell, "topvia1", island, top_y, 0.42)
        square(cell, "metal5", island, top_y, 0.9)
        stack(cell, island, top_y, "metal3", "metal5", bare_low=True)
        hook(row, unit_net(side, group), island)

    # resistor stripes under the array, unit end at the bottom
    print("tia_feedback: resistor stripes")
    resistor = kit.device("rppd", w="1u", l="62u", b="0")
    centre = ARRAY_X + ((COLUMNS - 1) * PITCH_X + CAP) / 2
    all_stripes = stripes()
    for index, side, group in all_stripes:
        x = centre + (index - (len(all_stripes) - 1) / 2) * STRIPE_PITCH
        kit.place(cell, resistor, x - 0.5, STRIPE_Y)
        for head, row, net in ((STRIPE_Y - 0.28, 1, unit_net(side, group)),
                               (STRIPE_Y + 62.28, 3, output_net(side, group))):
            target = track_y(row, net)
            stack(cell, x, head, "metal1", "metal2", pad=0.3, bare_low=True)
            vline(cell, "metal2", x, min(head, target) - 0.15, max(head, target) + 0.15, 0.3)
            stack(cell, x, target, "metal2", "metal3", pad=0.3, bare_low=True)
            hook(row, net, x)

    # row tracks back to their spines, each as long as its mirror net's
    mirror = dict(zip(SPINES, reversed(SPINES)))
    for (row, net), end in track_ends.items():
        y = track_y(row, net)
        end = max(end, track_ends.get((row, mirror[net]), 0.0))
        hline(cell, "metal3", spine_x(net) - SPINE_WIDTH / 2, end + 0.3, y, TRACK_WIDTH)
        stack(cell, spine_x(net), y, "metal2", "metal3", pad=TRACK_WIDTH)
        reach(net, y)
    busy = sorted(track_y(row, net) for row in range(ROWS) for net in nets[row])

    # switches, one pair per group, P column on the left
    print("tia_feedback: switches")
    gate_levels = {}
    for group, ng, bottom in SWITCHES:
        for x in (SWITCH_P_X, SWITCH_N_X):
            switch(cell, ng, x, bottom)
        gate_y, p_y, n_y = free_levels(bottom, bottom + 0.88 * ng + 0.3, busy, 3)
        gate_levels[group] = gate_y

        # gate line across both columns
        hline(cell, "metal3", GATE_LINE_X[group] - 0.2, SWITCH_N_X + 3.55, gate_y, 0.4)
        stack(cell, GATE_LINE_X[group], gate_y, "metal2", "metal3")
        for x in (SWITCH_P_X, SWITCH_N_X):
            stack(cell, x + 3.35, gate_y, "metal1", "metal3", bare_low=True)

        # unit sides out to their spines
        for x, y, side in ((SWITCH_P_X, p_y, "P"), (SWITCH_N_X, n_y, "N")):
            net = unit_net(side, group)
            stack(cell, x + 2.25, y, "metal2", "metal3")
            hline(cell, "metal3", x + 2.05, spine_x(net) + SPINE_WIDTH / 2, y, 0.4)
            stack(cell, spine_x(net), y, "metal2", "metal3", pad=0.4)
            reach(net, y)
    low = SWITCHES[0][2]
    high = SWITCHES[-1][2] + 0.88 * SWITCHES[-1][1] + 0.3
    for x in (SWITCH_P_X, SWITCH_N_X):
        vline(cell, "metal2", x + 0.75, low, high, 0.4)
    guard_ring(cell, SWITCH_P_X - 1.0, low - 1.6, SWITCH_N_X + 4.4, high + 1.0)
    vline(cell, "metal2", SWITCH_P_X - 1.3, 0.5, low - 1.7, 0.4)
    stack(cell, SWITCH_P_X - 1.3, low - 1.9, "metal1", "metal2")
    stack(cell, SWITCH_P_X - 1.3, 1.0, "metal2", "metal3")

    # code inverters, each beside its C port
    print("tia_feedback: code inverters")
    for bit in range(4):
        y = INVERTER_Y + bit * INVERTER_PITCH
        line = GATE_LINE_X[str(bit)]
        inverter(cell, INVERTER_X, y, line)
        stack(cell, line, y + 1.18, "metal2", "metal3", pad=0.4)
        vline(cell, "metal2", line, y + 1.0, gate_levels[str(bit)] + 0.2, 0.4)

        # C port
        port = f"C{bit}"
        kit.rect(cell, "metal3", 0, y + 0.61 - 0.6, 1.2, y + 0.61 + 0.6)
        kit.label(cell, "metal3", port, 0.6, y + 0.61)
        stack(cell, 0.6, y + 0.61, "metal2", "metal3")
        hline(cell, "metal2", 0.4, INVERTER_X + 0.4, y + 0.61, 0.3)
        stack(cell, INVERTER_X + 0.25, y + 0.61, "metal1", "metal2", pad=0.29, bare_low=True)
    top_inverter = INVERTER_Y + 3 * INVERTER_PITCH
    guard_ring(cell, 2.5, INVERTER_Y - 2.8, 7.4, top_inverter + 3.2)
    vline(cell, "metal2", VSS_LINE_X, 0.5, top_inverter - 0.6, 0.6)
    stack(cell, VSS_LINE_X, INVERTER_Y - 3.1, "metal1", "metal2")
    stack(cell, VSS_LINE_X, 1.0, "metal2", "metal3")
    vline(cell, "metal2", VDD_LINE_X, INVERTER_Y + 1.9, HEIGHT - 0.5, 0.6)
    stack(cell, VDD_LINE_X, HEIGHT - 1.0, "metal2", "metal3")

    # input ports onto the switch columns, outputs onto their spines
    print("tia_feedback: ports and rails")
    for net, x in (("INP", SWITCH_P_X + 0.75), ("INN", SWITCH_N_X + 0.75)):
        y = PORT_Y[net]
        kit.rect(cell, "metal3", 0, y - 0.6, 1.2, y + 0.6)
        hline(cell, "metal3", 0, x + 0.2, y, 0.6)
        stack(cell, x, y, "metal2", "metal3")
        kit.label(cell, "metal3", net, 0.6, y)
    for net in ("OUTP", "OUTN"):
        y = PORT_Y[net]
        kit.rect(cell, "metal3", 0, y - 0.6, 1.2, y + 0.6)
        hline(cell, "metal3", 0, spine_x(net) + SPINE_WIDTH / 2, y, 0.6)
        stack(cell, spine_x(net), y, "metal2", "metal3", pad=0.5)
        kit.label(cell, "metal3", net, 0.6, y)
        reach(net, y)

    # dummies tie to the VSS rail
    stack(cell, spine_x("VSS"), 1.0, "metal2", "metal3", pad=0.5)
    reach("VSS", 1.0)

    # spines
    for net, (start, end) in spine_span.items():
        vline(cell, "metal2", spine_x(net), start - 0.25, end + 0.25, SPINE_WIDTH)

    # supply rails
    kit.rect(cell, "metal3", 0, 0, WIDTH, 2.0)
    kit.rect(cell, "metal3", 0, HEIGHT - 2.0, WIDTH, HEIGHT)
    kit.label(cell, "metal3", "VSS", 1.0, 1.0)
    kit.label(cell, "metal3", "VDDTIA", 1.0, HEIGHT - 1.0)
    return cell
