#!/usr/bin/env python3
"""Routed sequencer as a SPICE subcircuit."""

import argparse
import re
import sys
from pathlib import Path

SUBCKT = "sequencer"
PINS = "EN TEST TCLK LINEAR G0 G1 G2 G3 C0 C1 C2 C3 LNAON LNALIN TESTON"
BUSES = "GAIN=G CODE=C"
POWER = "VDDD"
GROUND = "VSS"
CELL_POWER = "VDD"
CELL_GROUND = "VSS"

# Relative tolerance between a SPEF net's total and the sum of its capacitors
SUM_TOLERANCE = 1e-3

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6}


class NetlistError(Exception):
    pass


# Kit cells


def read_cells(text):
    """Pin order of each kit cell, and the pins that reach a transistor gate."""
    cells = {}
    name = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if name is not None or len(fields) < 2:
                raise NetlistError(f"cell library line {number}: unexpected .subckt")
            name = fields[1]
            pins = [field for field in fields[2:] if "=" not in field]
            cells[name] = {"pins": pins, "gates": set()}
        elif keyword == ".ends":
            if name is None:
                raise NetlistError(f"cell library line {number}: .ends outside a cell")
            name = None
        elif name is not None and keyword.startswith(("x", "m")) and len(fields) >= 6:
            # Devices are drain gate source bulk model, so the gate is the third field
            cells[name]["gates"].add(fields[2])
    if name is not None:
        raise NetlistError(f"cell library ends inside {name}")
    if not cells:
        raise NetlistError("cell library holds no .subckt")
    return cells


# Structural Verilog

TOKEN = re.compile(
    r"\s+|//[^\n]*|/\*.*?\*/"
    r"|(?P<token>\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBdDhHoO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]:;,.={}])",
    re.S,
)


def tokenize(text):
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"Verilog line {line}: cannot read {text[position:position + 20]!r}")
        if match.group("token"):
            tokens.append(match.group("token"))
        position = match.end()
    return tokens


def plain(name):
    """Net name without Verilog or SPEF escapes."""
    if name.startswith("\\"):
        return name[1:]
    return name.replace("\\", "")


class Reader:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        token = self.peek()
        if token is None:
            raise NetlistError("Verilog ends early")
        if expected is not None and token != expected:
            raise NetlistError(f"Verilog: expected {expected!r}, found {token!r}")
        self.index += 1
        return token

    def name(self):
        token = self.take()
        if not re.match(r"\\|[A-Za-z_]", token):
            raise NetlistError(f"Verilog: expected a name, found {token!r}")
        return token

    def number(self):
        token = self.take()
        if not token.isdigit():
            raise NetlistError(f"Verilog: expected a number, found {token!r}")
        return int(token)

    def net(self):
        name = plain(self.name())
        if self.peek() == "[":
            self.take("[")
            bit = self.number()
            self.take("]")
            name = f"{name}[{bit}]"
        return name


def read_verilog(text):
    """Module name, port bits with directions, and instances of one flat module."""
    reader = Reader(tokenize(text))
    reader.take("module")
    module = plain(reader.name())
    declared = []
    reader.take("(")
    while reader.peek() != ")":
        declared.append(plain(reader.name()))
        if reader.peek() == ",":
            reader.take(",")
    reader.take(")")
    reader.take(";")

    ports = {}
    wires = set()
    instances = []
    while True:
        keyword = reader.take()
        if keyword == "endmodule":
            break
        if keyword in ("input", "output", "inout", "wire"):
            width = None
            if reader.peek() == "[":
                reader.take("[")
                high = reader.number()
                reader.take(":")
                low = reader.number()
                reader.take("]")
                width = (high, low)
            while True:
                name = plain(reader.name())
                if width is None:
                    bits = [name]
                else:
                    step = 1 if width[1] >= width[0] else -1
                    bits = [f"{name}[{bit}]" for bit in range(width[0], width[1] + step, step)]
                if keyword == "wire":
                    wires.update(bits)
                else:
                    if name not in declared:
                        raise NetlistError(f"Verilog: {keyword} {name} is not in the port list")
                    for bit in bits:
                        ports[bit] = keyword
                if reader.peek() == ",":
                    reader.take(",")
                    continue
                reader.take(";")
                break
            continue
        if not re.match(r"[A-Za-z_]", keyword) or keyword in ("assign", "module", "reg", "supply0", "supply1"):
            raise NetlistError(f"Verilog: cannot read a statement starting {keyword!r}")

        # Instance with named connections
        cell = keyword
        instance = plain(reader.name())
        connections = {}
        reader.take("(")
        while reader.peek() != ")":
            reader.take(".")
            pin = reader.name()
            reader.take("(")
            if reader.peek() != ")":
                if pin in connections:
                    raise NetlistError(f"Verilog: {instance} connects pin {pin} twice")
                connections[pin] = reader.net()
            reader.take(")")
            if reader.peek() == ",":
                reader.take(",")
        reader.take(")")
        reader.take(";")
        instances.append((cell, instance, connections))

    if reader.peek() is not None:
        raise NetlistError(f"Verilog: {reader.peek()!r} after endmodule")
    missing = set(declared) - {bit.split("[")[0] for bit in ports}
    if missing:
        raise NetlistError(f"Verilog: ports without a direction: {' '.join(sorted(missing))}")
    for cell, instance, connections in instances:
        for net in connections.values():
            if net not in ports and net not in wires:
                raise NetlistError(f"Verilog: {instance} uses undeclared net {net}")
    return module, ports, instances


# Parasitics


def read_spef(text):
    """Design name and total capacitance in farads of each net."""
    design = None
    scale = None
    names = {}
    totals = {}
    section = None
    net = None
    summed = 0.0
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("//"):
            continue
        keyword = fields[0]
        try:
            if keyword == "*DESIGN":
                design = fields[1].strip('"')
            elif keyword == "*C_UNIT":
                scale = float(fields[1]) * UNITS[fields[2].upper()]
            elif keyword == "*NAME_MAP":
                section = "names"
            elif keyword in ("*PORTS", "*POWER_NETS", "*GROUND_NETS", "*DEFINE", "*PDEFINE"):
                section = "header"
            elif keyword == "*D_NET":
                if scale is None:
                    raise NetlistError("no *C_UNIT before the first net")
                if net is not None:
                    raise NetlistError(f"net {net} has no *END")
                net = plain(names.get(fields[1], fields[1]))
                if net in totals:
                    raise NetlistError(f"net {net} listed twice")
                totals[net] = float(fields[2]) * scale
                summed = 0.0
                section = "net"
            elif keyword == "*CAP":
                section = "cap"
            elif keyword in ("*CONN", "*RES", "*INDUC"):
                section = "net"
            elif keyword == "*END":
                if net is None:
                    raise NetlistError("*END outside a net")
                if summed and abs(summed - totals[net]) > SUM_TOLERANCE * totals[net]:
                    raise NetlistError(f"net {net}: capacitors add to {summed:.4g} F, total says {totals[net]:.4g} F")
                net = None
                section = None
            elif section == "names" and re.fullmatch(r"\*\d+", keyword) and len(fields) == 2:
                names[keyword] = fields[1]
            elif section == "cap":
                if len(fields) not in (3, 4):
                    raise NetlistError("capacitor line has neither 3 nor 4 fields")
                summed += float(fields[-1]) * scale
            elif not keyword.startswith("*") and section not in ("net", "header"):
                raise NetlistError("line outside a section")
        except (IndexError, KeyError, ValueError) as error:
            raise NetlistError(f"SPEF line {number}: cannot read {line.strip()!r} ({error})") from None
        except NetlistError as error:
            raise NetlistError(f"SPEF line {number}: {error}") from None
    if net is not None:
        raise NetlistError(f"SPEF ends inside net {net}")
    if design is None:
        raise NetlistError("SPEF has no *DESIGN")
    if not totals:
        raise NetlistError("SPEF holds no net")
    return design, totals


# SPICE


def node(name):
    """SPICE node for a Verilog net."""
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(verilog, spef, cells, command, subckt=SUBCKT, pins=PINS, buses=BUSES, power=POWER, ground=GROUND):
    """SPICE text of the routed netlist."""
    module, ports, instances = read_verilog(verilog)
    design, totals = read_spef(spef)
    library = read_cells(cells)
    if design != module:
        raise NetlistError(f"SPEF is for {design}, Verilog for {module}")

    # Map port bits to the subcircuit's pins
    pin_list = pins.split()
    prefixes = dict(pair.split("=") for pair in buses.split())
    nodes = {}
    for bit in ports:
        match = re.fullmatch(r"(.*)\[(\d+)\]", bit)
        if match and match.group(1) in prefixes:
            nodes[bit] = prefixes[match.group(1)] + match.group(2)
        else:
            nodes[bit] = bit
    if sorted(nodes.values()) != sorted(pin_list):
        raise NetlistError(f"ports {' '.join(sorted(nodes.values()))} do not match pins {' '.join(sorted(pin_list))}")

    # Name the inner nets and check that no two fall on one node
    used = {name.lower(): name for name in nodes.values()}
    used[power.lower()] = power
    used[ground.lower()] = ground
    for cell, instance, connections in instances:
        for net in connections.values():
            if net in nodes:
                continue
            spice = node(net)
            if spice.lower() in used:
                raise NetlistError(f"net {net} and {used[spice.lower()]} would share node {spice}")
            used[spice.lower()] = net
            nodes[net] = spice

    # Instances with their power pins
    lines = []
    connected = {}
    names = set()
    for cell, instance, connections in instances:
        if cell not in library:
            raise NetlistError(f"{instance} is a {cell}, which is not in the kit's cell library")
        order = library[cell]["pins"]
        unknown = set(connections) - set(order)
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {' '.join(sorted(unknown))}")
        spice_name = "x" + node(instance)
        if spice_name.lower() in names:
            raise NetlistError(f"two instances named {spice_name}")
        names.add(spice_name.lower())
        terminals = []
        for pin in order:
            if pin == CELL_POWER:
                terminals.append(power)
            elif pin == CELL_GROUND:
                terminals.append(ground)
            elif pin in connections:
                net = connections[pin]
                terminals.append(nodes[net])
                connected[net] = connected.get(net, 0) + 1
            elif pin in library[cell]["gates"]:
                raise NetlistError(f"{instance}: input {pin} of {cell} is left open")
            else:
                spice = f"{node(instance)}_{pin}_open"
                if spice.lower() in used:
                    raise NetlistError(f"open pin {instance}.{pin} would share node {spice}")
                used[spice.lower()] = spice
                terminals.append(spice)
        lines.append(f"{spice_name} {' '.join(terminals)} {cell}")

    # Check each routed net against the parasitics
    routed = {net for net, count in connected.items() if count + (net in ports) >= 2}
    stray = set(totals) - set(nodes)
    if stray:
        raise NetlistError(f"SPEF nets missing from the Verilog: {' '.join(sorted(stray))}")
    unrouted = routed - set(totals)
    if unrouted:
        raise NetlistError(f"routed nets missing from the SPEF: {' '.join(sorted(unrouted))}")

    # One capacitor to ground per net
    caps = []
    for net in sorted(totals, key=lambda name: nodes[name]):
        if totals[net] <= 0:
            raise NetlistError(f"net {net} has no capacitance")
        caps.append(f"c{nodes[net]} {nodes[net]} {ground} {totals[net] * 1e15:.6g}f")

    header = [
        f"* Generated by `{command}` (scripts/routed_netlist.py), do not edit",
        f"* {len(lines)} kit cells from the routed {module}, each net's total capacitance from its SPEF to {ground}",
        f".subckt {subckt} {' '.join(pin_list)} {power} {ground}",
    ]
    footer = [f".ends {subckt}", ""]
    return "\n".join(header + lines + ["", "* wire capacitance, coupling to other nets included"] + caps + footer)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path, help="routed netlist, 6_final.v")
    parser.add_argument("spef", type=Path, help="its parasitics, 6_final.spef")
    parser.add_argument("cells", type=Path, help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("out", type=Path)
    parser.add_argument("--command", default="make routed", help="command named in the header")
    parser.add_argument("--subckt", default=SUBCKT)
    parser.add_argument("--pins", default=PINS, help="signal pins in order")
    parser.add_argument("--buses", default=BUSES, help="bus=prefix pairs, GAIN[0] becoming G0")
    parser.add_argument("--power", default=POWER)
    parser.add_argument("--ground", default=GROUND)
    args = parser.parse_args(argv)

    try:
        texts = [path.read_text() for path in (args.verilog, args.spef, args.cells)]
        spice = convert(*texts, command=args.command, subckt=args.subckt, pins=args.pins, buses=args.buses,
                        power=args.power, ground=args.ground)
    except (OSError, NetlistError) as error:
        print(f"routed_netlist: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(spice)
    count = sum(1 for line in spice.splitlines() if line.startswith("x"))
    print(f"routed_netlist: wrote {args.out}, {count} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
