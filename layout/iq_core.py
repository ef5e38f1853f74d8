"""I and Q mixer and TIA core."""

import functools
import json

import gdstk

import gilbert
import kit
import tia_amp
import tia_feedback

UNITS = gilbert.UNITS + tia_amp.UNITS + tia_feedback.UNITS

GRID = 0.005
TRACK = 0.3
GROUND_TRACK = 0.2
PAD = 0.3
RAIL = 2.0
STRAP = 3.0

# shared trunks on Metal3 at the left edge; every branch leaves them on Metal4
TRUNK_X = {"C3": 1.0, "C2": 2.0, "C1": 3.0, "C0": 4.0, "VCM": 5.0, "EN": 6.0, "VBLON": 7.0, "VBLOP": 8.0,
           "RFN": 10.5, "RFP": 13.5}
SUPPLY_X = {"VDDTIA": 16.0, "VDDMIX": 20.0, "VSS": 24.0}
MIXER_X = 31.0

# The RF trunks stand 2.5 um or more from their neighbours and start at the I mixer, with their
# ports on the left edge, because side coupling on them loads the balun at 1.6 GHz.
EDGE_TRUNKS = {"RFP", "RFN"}

# gaps beside tia_amp and between the rows
MIXER_GAP = 4.0
FEEDBACK_GAP = 7.5
ROW_GAP = 4.0

# ITP climbs to the tia_feedback INP height here, clear of the amp's Metal4 pads and sense plates
GROUND_JOG_X = 64.0

# mixer ports whose Metal3 tab already carries a Metal4 pad (top-plate drops)
PADDED = {"RFP", "RFN", "LOP", "LON"}

# Shared gm reference, in the free space above the I mixer.
# The gm ground line runs on Metal5 from the I pair's VSSG stack to the Q pair's, and is tapped at its
# midpoint, the tee, by one Metal4 strap to the VSS trunk: the only point where it joins VSS.
LINE_WIDTH = 3.0
TEE_STRAP = 3.0
# REF runs on Metal5 from one mixer's REF landing to the other's
REF_WIDTH = 0.6
# the diode stands right of the line, above the tee, inside its own tie ring
DIODE_GAP = 2.2
DIODE_RISE = 5.0
DIODE_CLEAR = 0.8
# the MIM left of REF, centred on the tee, its bottom plate on the tee strap
MIM_SIDE = 18
MIM_X = 52.0
# IB_MIX comes in from the left edge on Metal4 at this height, clear of every branch of the I row
IB_MIX_Y = 100.0

# sheet resistance of Metal2 to Metal5 and one Via1 to Via4 cut, typical, from the kit's extraction
# rules; the estimate of the line is written beside the GDS for the mismatch bench
METAL_OHM_SQ = 0.088
VIA_OHM = 9.0
GROUND_LINE = {}

CHANNELS = {
    "I": {"LOP": "LOIP", "LON": "LOIN", "IB_TIA": "IB_TIAI",
          "ITP": "ITPI", "ITN": "ITNI", "OUTP": "IFIP", "OUTN": "IFIN"},
    "Q": {"LOP": "LOQP", "LON": "LOQN", "IB_TIA": "IB_TIAQ",
          "ITP": "ITPQ", "ITN": "ITNQ", "OUTP": "IFQN", "OUTN": "IFQP"},
}


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def pins(cell):
    """Port centres of a leaf, read from its own labels."""
    return {text.text: text.origin for text in cell.labels}


def size(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return x1 - x0, y1 - y0


def hline(cell, layer, x0, x1, y, width=TRACK):
    kit.rect(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(cell, layer, x, y0, y1, width=TRACK):
    kit.rect(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def drop(cell, x, y):
    """One Via3 from a Metal4 line onto a Metal3 tab."""
    kit.via(cell, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2, "metal3", "metal4")


class Trunks:
    """Vertical Metal3 trunks of the shared nets, grown as branches are added."""

    def __init__(self):
        self.span = {}

    def branch(self, cell, net, x1, y, padded=False):
        """A Metal4 branch from the trunk to a leaf port at (x1, y)."""
        x0 = TRUNK_X[net]
        drop(cell, x0, y)
        if padded:
            hline(cell, "metal4", x0, x1 + 0.6, y)
        else:
            hline(cell, "metal4", x0, x1, y)
            drop(cell, x1, y)
        low, high = self.span.get(net, (y, y))
        self.span[net] = (min(low, y), max(high, y))

    def draw(self, cell):
        for net, x in TRUNK_X.items():
            low, high = self.span[net]
            if net in EDGE_TRUNKS:
                kit.rect(cell, "metal3", x - TRACK / 2, low - TRACK / 2, x + TRACK / 2, high + TRACK / 2)
                hline(cell, "metal4", TRACK / 2, x, low)
                kit.label(cell, "metal4", net, 0.3, low)
            else:
                kit.rect(cell, "metal3", x - TRACK / 2, 0, x + TRACK / 2, high + TRACK / 2)
                kit.label(cell, "metal3", net, x, 0.5)


def draw_row(cell, trunks, base, names, leaves, tops):
    """One channel: mixer, amplifier and feedback network side by side, joined."""
    mixer, amp, feedback = leaves
    mixer_pins, amp_pins, feedback_pins = (pins(leaf) for leaf in leaves)
    mixer_width, mixer_height = size(mixer)
    amp_width, amp_height = size(amp)
    feedback_height = size(feedback)[1]

    # place the leaves, mixer outputs straddling the amp inputs
    rise = snap((amp_pins["INP"][1] + amp_pins["INN"][1] - mixer_pins["OUTP"][1] - mixer_pins["OUTN"][1]) / 2)
    mixer_x, mixer_y = MIXER_X, snap(base + rise)
    amp_x = snap(mixer_x + mixer_width + MIXER_GAP)
    feedback_x = snap(amp_x + amp_width + FEEDBACK_GAP)
    kit.place(cell, mixer, mixer_x, mixer_y)
    kit.place(cell, amp, amp_x, base)
    kit.place(cell, feedback, feedback_x, base)

    def at(origin_x, origin_y, leaf_pins, name):
        x, y = leaf_pins[name]
        return origin_x + x, origin_y + y

    def mixer_pin(name):
        return at(mixer_x, mixer_y, mixer_pins, name)

    def amp_pin(name):
        return at(amp_x, base, amp_pins, name)

    def feedback_pin(name):
        return at(feedback_x, base, feedback_pins, name)

    mixer_right = snap(mixer_x + mixer_width)
    amp_right = snap(amp_x + amp_width)

    # feed the mixer inputs, shared ones from the trunks
    for port in ("RFP", "RFN", "VBLOP", "VBLON", "EN"):
        x, y = mixer_pin(port)
        trunks.branch(cell, port, x, y, padded=port in PADDED)
    for port, net in (("LOP", names["LOP"]), ("LON", names["LON"])):
        x, y = mixer_pin(port)
        if port in PADDED:
            hline(cell, "metal4", TRACK / 2, x + 0.6, y)
        else:
            hline(cell, "metal4", TRACK / 2, x, y)
            drop(cell, x, y)
        kit.label(cell, "metal4", net, 0.3, y)

    # feed the amplifier controls and bias
    for port in ("EN", "C0", "C1", "C2", "C3", "VCM"):
        trunks.branch(cell, port, *amp_pin(port))
    x, y = amp_pin("IB")
    hline(cell, "metal4", TRACK / 2, x, y)
    drop(cell, x, y)
    kit.label(cell, "metal4", names["IB_TIA"], 0.3, y)

    # run the feedback codes across the amplifier
    for port in ("C0", "C1", "C2", "C3"):
        trunks.branch(cell, port, *feedback_pin(port))

    # join ITN, mixer OUTN up to the feedback INN height
    ground_n, ground_p, trim = mixer_right + 1.0, mixer_right + 2.0, mixer_right + 3.0
    x, y = mixer_pin("OUTN")
    amp_n = amp_pin("INN")
    feedback_n = feedback_pin("INN")
    hline(cell, "metal3", x, ground_n, y)
    drop(cell, ground_n, y)
    vline(cell, "metal4", ground_n, y, feedback_n[1], GROUND_TRACK)
    hline(cell, "metal4", ground_n, amp_n[0], amp_n[1], GROUND_TRACK)
    drop(cell, *amp_n)
    hline(cell, "metal4", ground_n, feedback_n[0], feedback_n[1], GROUND_TRACK)
    drop(cell, *feedback_n)
    kit.label(cell, "metal4", names["ITN"], ground_n, (y + amp_n[1]) / 2)

    # join ITP, mixer OUTP down to the amp INP
    x, y = mixer_pin("OUTP")
    amp_p = amp_pin("INP")
    feedback_p = feedback_pin("INP")
    jog = amp_x + GROUND_JOG_X
    hline(cell, "metal3", x, ground_p, y)
    drop(cell, ground_p, y)
    vline(cell, "metal4", ground_p, y, amp_p[1], GROUND_TRACK)
    hline(cell, "metal4", ground_p, jog, amp_p[1], GROUND_TRACK)
    drop(cell, *amp_p)
    vline(cell, "metal4", jog, amp_p[1], feedback_p[1], GROUND_TRACK)
    hline(cell, "metal4", jog, feedback_p[0], feedback_p[1], GROUND_TRACK)
    drop(cell, *feedback_p)
    kit.label(cell, "metal4", names["ITP"], ground_p, (y + amp_p[1]) / 2)

    # route the trim voltage on Metal3
    x, y = mixer_pin("VTRIM")
    target = amp_pin("VTRIM")
    kit.wire(cell, "metal3", [(x, y), (trim, y), (trim, target[1]), target], TRACK)

    # tie CMO to CMG
    cmg, cmo = amp_pin("CMG"), amp_pin("CMO")
    kit.rect(cell, "metal3", amp_right - 0.6, cmg[1] - 0.25, amp_right + 0.6, cmo[1] + 0.25)

    # route the outputs, OUTN inside OUTP
    for port, column in (("OUTN", amp_right + 5.4), ("OUTP", amp_right + 6.4)):
        start, end = amp_pin(port), feedback_pin(port)
        kit.wire(cell, "metal3", [start, (column, start[1]), (column, end[1]), end], TRACK)
        kit.label(cell, "metal3", names[port], column, (start[1] + end[1]) / 2)

    # strap VDDTIA to the trunk
    strap_x = amp_right + 1.4
    amp_rail = base + amp_height - RAIL
    top_rail = base + feedback_height - RAIL
    kit.rect(cell, "metal3", amp_right, amp_rail, strap_x + STRAP, amp_rail + RAIL)
    kit.rect(cell, "metal3", strap_x, amp_rail, strap_x + STRAP, top_rail + RAIL)
    kit.rect(cell, "metal3", strap_x, top_rail, feedback_x, top_rail + RAIL)
    kit.via(cell, strap_x, top_rail, strap_x + STRAP, top_rail + RAIL, "metal3", "metal4")
    supply = SUPPLY_X["VDDTIA"]
    kit.rect(cell, "metal4", supply, top_rail, strap_x + STRAP, top_rail + RAIL)
    kit.via(cell, supply, top_rail, supply + STRAP, top_rail + RAIL, "metal3", "metal4")
    tops["VDDTIA"] = max(tops.get("VDDTIA", 0.0), top_rail + RAIL)

    # strap VDDMIX over the VSS trunk
    supply = SUPPLY_X["VDDMIX"]
    mixer_rail = mixer_y + mixer_height - RAIL
    landing = SUPPLY_X["VSS"] + STRAP + 0.7
    kit.via(cell, landing, mixer_rail, mixer_x, mixer_rail + RAIL, "metal3", "metal4")
    kit.rect(cell, "metal4", supply, mixer_rail, mixer_x, mixer_rail + RAIL)
    kit.via(cell, supply, mixer_rail, supply + STRAP, mixer_rail + RAIL, "metal3", "metal4")
    tops["VDDMIX"] = max(tops.get("VDDMIX", 0.0), mixer_rail + RAIL)

    # tie the VSS rails to the trunk
    supply = SUPPLY_X["VSS"]
    kit.rect(cell, "metal3", supply, base, amp_x, base + RAIL)
    kit.rect(cell, "metal3", amp_right, base, feedback_x, base + RAIL)
    kit.rect(cell, "metal3", supply, mixer_y, mixer_x, mixer_y + RAIL)
    tops["VSS"] = max(tops.get("VSS", 0.0), mixer_y + RAIL)

    return {"mixer": (mixer_x, mixer_y), "amp": (amp_x, base), "feedback": (feedback_x, base),
            "height": feedback_height, "width": feedback_x + size(feedback)[0]}


def cuts(x0, y0, x1, y1):
    """How many Via1 to Via4 cuts kit.via puts in a box."""
    return len(kit._array(x0 + kit.VIA_ENCLOSURE, y0 + kit.VIA_ENCLOSURE, x1 - kit.VIA_ENCLOSURE,
                          y1 - kit.VIA_ENCLOSURE, kit.VIA_SIZE, kit.VIA_SPACE))


def draw_reference(cell, mixer, origins):
    """One gm reference diode for both mixers, its MIM, REF to both mixers and the gm ground line."""
    print("iq_core: shared gm reference and gm ground line")
    leaf = pins(mixer)
    (ix, iy), (qx, qy) = origins["I"], origins["Q"]
    vssg_x, vssg_y = leaf["VSSG"]
    ref_x, ref_y = leaf["REF"]
    x = snap(ix + vssg_x)
    assert abs(qx - ix) < 1e-6, "the ground line is straight only for mixers one above the other"

    # the ground line, over both VSSG stacks, and its tee midway between them
    stack_low, stack_high = gilbert.VSSG_BAR
    i_top, q_bottom = iy + stack_high, qy + stack_low
    tee = snap((iy + qy) / 2 + vssg_y)
    kit.rect(cell, "metal5", x - LINE_WIDTH / 2, iy + stack_low, x + LINE_WIDTH / 2, qy + stack_high)

    # the tee strap to the VSS trunk on Metal4, and the VSS join there
    vss = SUPPLY_X["VSS"]
    low, high = tee - TEE_STRAP / 2, tee + TEE_STRAP / 2
    kit.rect(cell, "metal4", vss, low, x + LINE_WIDTH / 2, high)
    kit.via(cell, x - LINE_WIDTH / 2, low, x + LINE_WIDTH / 2, high, "metal4", "metal5")
    kit.via(cell, vss, low, vss + STRAP, high, "metal3", "metal4")

    # REF from the I mixer's landing to the Q mixer's
    rx = snap(ix + ref_x)
    kit.rect(cell, "metal5", rx - REF_WIDTH / 2, iy + ref_y - REF_WIDTH / 2, rx + REF_WIDTH / 2, qy + ref_y + REF_WIDTH / 2)

    # the diode: both 20 uA currents, sources on the tie ring, drain and gates joined under it
    dx, dy = snap(x + LINE_WIDTH / 2 + DIODE_GAP + DIODE_CLEAR + gilbert.RING), snap(tee + DIODE_RISE)
    diode = gilbert.Mos(cell, "sg13_lv_nmos", dx, dy, w="2.68u", l="0.25u", ng="2")
    gate_y = gilbert.gate_bar(cell, diode, [diode.strips[1]])
    gilbert.strap(cell, "metal1", diode.strips[1], gate_y, diode.bottom)
    x0, y0 = dx - DIODE_CLEAR - gilbert.RING, gate_y - 0.15 - DIODE_CLEAR - gilbert.RING
    x1, y1 = diode.strips[-1] + 0.3 + DIODE_CLEAR + gilbert.RING, diode.top + DIODE_CLEAR + gilbert.RING
    gilbert.ring(cell, x0, y0, x1, y1, substrate=True)
    for strip in (diode.strips[0], diode.strips[-1]):
        gilbert.strap(cell, "metal1", strip, diode.top, y1 - gilbert.RING)

    # the ring's left side onto the line, above REF's Metal4 so that the two never meet
    kit.via(cell, x0, diode.top - 0.2, x0 + gilbert.RING, y1, "metal1", "metal5")
    kit.rect(cell, "metal5", x + LINE_WIDTH / 2, diode.top - 0.2, x0 + gilbert.RING, y1)

    # the diode's gate and drain to REF on Metal4, under the line
    gx = diode.strips[1]
    gilbert.stack(cell, gx, gate_y, "metal1", "metal4")
    hline(cell, "metal4", rx, gx, gate_y)
    kit.via(cell, rx - REF_WIDTH / 2, gate_y - 0.3, rx + REF_WIDTH / 2, gate_y + 0.3, "metal4", "metal5")

    # the MIM: bottom plate on the tee strap, top plate onto REF through TopVia1
    gilbert.mim(cell, MIM_SIDE, MIM_X, tee - MIM_SIDE / 2)
    kit.via(cell, MIM_X + 1.0, low, MIM_X + MIM_SIDE - 1.0, high, "metal4", "metal5")
    kit.rect(cell, "metal5", rx - 0.85, tee - 0.6, rx + 0.85, tee + 0.6)
    gilbert.cut(cell, "topvia1", rx, tee, 0.42)
    kit.rect(cell, "topmetal1", MIM_X + MIM_SIDE - 2.0, tee - 0.82, rx + 0.85, tee + 0.82)

    # IB_MIX, the port of both bias currents, from the left edge to REF
    hline(cell, "metal4", TRACK / 2, rx, IB_MIX_Y)
    kit.via(cell, rx - REF_WIDTH / 2, IB_MIX_Y - 0.3, rx + REF_WIDTH / 2, IB_MIX_Y + 0.3, "metal4", "metal5")
    kit.label(cell, "metal4", "IB_MIX", 0.3, IB_MIX_Y)

    # hand estimate of each branch, from its VSSG stack's edge to the tee centre, and of the path
    # inside the mixer, the cuts from the source strips up the stack, the same in both; the short
    # Metal2 bar between them is left out
    line = {"I": tee - i_top, "Q": q_bottom - tee}
    stack_x0, stack_x1 = gilbert.VSSG_STACK
    per_level = cuts(stack_x0, stack_low, stack_x1, stack_high)
    sources = 8 * len(gilbert.VSSG_CUTS)
    inside = VIA_OHM / sources + 3 * VIA_OHM / per_level
    estimate = {
        "about": "hand estimate of the gm ground line of iq_core from its drawn metal, written by layout/iq_core.py",
        "sheet_ohm_sq": METAL_OHM_SQ, "via_ohm": VIA_OHM, "line_width_um": LINE_WIDTH,
        "mixer_ohm": round(inside, 4),
        "branches": {channel: {"length_um": round(length, 3), "line_ohm": round(METAL_OHM_SQ * length / LINE_WIDTH, 4)}
                     for channel, length in line.items()},
    }
    print(f"iq_core: ground line tee at y {tee:.2f}, branches I {line['I']:.2f} um, Q {line['Q']:.2f} um, "
          f"{estimate['branches']['I']['line_ohm']:.3f} and {estimate['branches']['Q']['line_ohm']:.3f} ohm, "
          f"{inside:.3f} ohm inside each mixer")
    return estimate


def report(channel, row):
    origins = ", ".join(f"{leaf} at ({row[leaf][0]:.3f}, {row[leaf][1]:.3f})" for leaf in ("mixer", "amp", "feedback"))
    print(f"iq_core: {channel} row {origins}")


@functools.cache
def draw():
    cell = gdstk.Cell("iq_core")
    leaves = (gilbert.draw(), tia_amp.draw(), tia_feedback.draw())
    trunks = Trunks()
    tops = {}

    # draw the rows, I at the bottom
    print("iq_core: I row")
    row = draw_row(cell, trunks, 0.0, CHANNELS["I"], leaves, tops)
    report("I", row)
    origins = {"I": row["mixer"]}
    print("iq_core: Q row")
    base = snap(row["height"] + ROW_GAP)
    row = draw_row(cell, trunks, base, CHANNELS["Q"], leaves, tops)
    report("Q", row)
    origins["Q"] = row["mixer"]
    GROUND_LINE.update(draw_reference(cell, leaves[0], origins))

    # draw the trunks and supply straps
    print("iq_core: trunks")
    trunks.draw(cell)
    for net, x in SUPPLY_X.items():
        kit.rect(cell, "metal3", x, 0, x + STRAP, tops[net])
        kit.label(cell, "metal3", net, x + STRAP / 2, 1.0)
    print(f"iq_core: {row['width']:.2f} x {base + row['height']:.2f} um")
    return cell
