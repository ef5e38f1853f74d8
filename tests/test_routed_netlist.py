"""Routed netlist converter."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import routed_netlist  # noqa: E402

CASES = Path(__file__).parent / "cases"
VERILOG = (CASES / "routed_small.v").read_text()
SPEF = (CASES / "routed_small.spef").read_text()
CELLS = (CASES / "routed_cells.spice").read_text()
OPTIONS = {"subckt": "tiny", "pins": "A CLK Y B0 B1", "buses": "BUS=B", "power": "VDDD", "ground": "VSS"}

# The sequencer's ports with one cell each, converted with the script's defaults
PORTS_VERILOG = (CASES / "routed_ports.v").read_text()
PORTS_SPEF = (CASES / "routed_ports.spef").read_text()
SEQUENCER_PINS = ["EN", "TEST", "TCLK", "LINEAR", "G0", "G1", "G2", "G3", "C0", "C1", "C2", "C3",
                  "LNAON", "LNALIN", "TESTON", "VDDD", "VSS"]
COSIM_LIBRARY = Path(__file__).resolve().parents[1] / "benches" / "lib" / "sequencer_cosim.spice"


def convert(verilog=VERILOG, spef=SPEF, cells=CELLS, **changes):
    return routed_netlist.convert(verilog, spef, cells, command="make routed", **{**OPTIONS, **changes})


def parse(text):
    instances = {}
    caps = {}
    subckt = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            subckt = words[1:]
        elif words[0].startswith("x"):
            instances[words[0]] = (words[-1], words[1:-1])
        elif words[0].startswith("c"):
            assert words[2] == "VSS" and words[3].endswith("f")
            caps[words[1]] = float(words[3][:-1])
    return subckt, instances, caps


def test_cells_and_supplies():
    print("six instances of the small case, one cell with its supplies first")
    subckt, instances, caps = parse(convert())
    assert subckt == ["tiny", "A", "CLK", "Y", "B0", "B1", "VDDD", "VSS"]
    assert instances == {
        "xu1": ("inv_1", ["n1", "A", "VDDD", "VSS"]),
        "xq_0___DFF_P_": ("dff_1", ["VSS", "VDDD", "n1", "CLK", "q_0_"]),
        "xout0": ("buf_1", ["B0", "q_0_", "VDDD", "VSS"]),
        "xout1": ("buf_1", ["B1", "n1", "VDDD", "VSS"]),
        "xout2": ("buf_1", ["Y", "q_0_", "VDDD", "VSS"]),
        "xload0": ("buf_1", ["load0_X_open", "n1", "VDDD", "VSS"]),
    }


def test_total_capacitance_per_net():
    print("net totals in fF, the coupling capacitor of n1 counted to ground")
    _, _, caps = parse(convert())
    assert caps == pytest.approx({"n1": 3.0, "q_0_": 4.2, "A": 1.1, "CLK": 2.5, "Y": 0.8, "B0": 1.6, "B1": 2.0})


def test_capacitance_unit():
    print("the same case in femtofarads")
    spef = SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    _, _, caps = parse(convert(spef=spef))
    assert caps["n1"] == pytest.approx(0.003)
    assert caps["q_0_"] == pytest.approx(0.0042)


def test_header_names_the_command():
    print("first line says generated and by which command")
    first = convert().splitlines()[0]
    assert first.startswith("*") and "Generated" in first and "`make routed`" in first


def test_command_line_writes_file(tmp_path):
    print("command line on the case files")
    out = tmp_path / "tiny.spice"
    paths = [str(CASES / name) for name in ("routed_small.v", "routed_small.spef", "routed_cells.spice")]
    flags = [f"--{key}={value}" for key, value in OPTIONS.items()]
    assert routed_netlist.main(paths + [str(out)] + flags) == 0
    assert parse(out.read_text())[2]["n1"] == pytest.approx(3.0)


@pytest.mark.parametrize(
    "name, changes, message",
    [
        ("truncated Verilog", {"verilog": VERILOG[: VERILOG.index("buf_1 out2")]}, "Verilog"),
        ("assign in Verilog", {"verilog": VERILOG.replace("endmodule", "assign Y = A;\nendmodule")}, "assign"),
        ("cell outside the library", {"verilog": VERILOG.replace("inv_1 u1", "inv_9 u1")}, "inv_9"),
        ("unknown pin", {"verilog": VERILOG.replace(".Y(n1)", ".Z(n1)")}, "no pin Z"),
        ("open input", {"verilog": VERILOG.replace(" buf_1 load0 (.A(n1));\n", " buf_1 load0 ();\n")}, "input A"),
        ("undeclared net", {"verilog": VERILOG.replace(" wire n1;\n", "")}, "undeclared"),
        ("wrong design", {"spef": SPEF.replace('*DESIGN "tiny"', '*DESIGN "other"')}, "other"),
        ("no unit", {"spef": SPEF.replace("*C_UNIT 1 PF\n", "")}, "C_UNIT"),
        ("total against its capacitors", {"spef": SPEF.replace("*D_NET *1 0.003", "*D_NET *1 0.006")}, "add to"),
        ("garbled capacitor", {"spef": SPEF.replace("1 *9:Q 0.0042", "1 *9:Q zero")}, "SPEF line"),
        ("stray net", {"spef": SPEF.replace("*2 q\\[0\\]", "*2 q\\[1\\]")}, "missing from the Verilog"),
        ("routed net left out", {"spef": SPEF[: SPEF.index("*D_NET *7")]}, "missing from the SPEF"),
        ("unfinished net", {"spef": SPEF.rstrip()[: -len("*END")]}, "ends inside"),
        ("empty SPEF", {"spef": ""}, "DESIGN"),
        ("pins against ports", {"pins": "A CLK Y B0 B2"}, "do not match"),
        ("empty cell library", {"cells": "* nothing\n"}, "no .subckt"),
    ],
)
def test_garbled_input_fails(name, changes, message):
    print(f"garbled case: {name}")
    with pytest.raises(routed_netlist.NetlistError, match=message):
        convert(**changes)


def test_sequencer_pins_by_default():
    print("the sequencer's ports in the default pin order, LINEAR and LNALIN among them")
    text = routed_netlist.convert(PORTS_VERILOG, PORTS_SPEF, CELLS, command="make routed")
    subckt, instances, caps = parse(text)
    assert subckt == ["sequencer"] + SEQUENCER_PINS
    assert instances["xu_lnalin"] == ("buf_1", ["LNALIN", "LINEAR", "VDDD", "VSS"])
    assert instances["xu_lnaon"] == ("inv_1", ["LNAON", "TEST", "VDDD", "VSS"])
    assert instances["xu_code2"] == ("buf_1", ["C2", "G2", "VDDD", "VSS"])
    assert instances["xq__DFF_P_"] == ("dff_1", ["VSS", "VDDD", "EN", "TCLK", "q"])
    assert caps == pytest.approx({"EN": 2.1, "TEST": 1.1, "TCLK": 2.5, "LINEAR": 1.3, "G0": 1.0, "G1": 1.2,
                                  "G2": 1.4, "G3": 1.6, "C0": 2.0, "C1": 2.2, "C2": 2.4, "C3": 2.6,
                                  "LNAON": 0.9, "LNALIN": 1.7, "TESTON": 1.9})


def test_cosim_wrapper_has_the_same_pins():
    print("the RTL wrapper for d_cosim and the routed netlist stand in for each other")
    lines = [line.split() for line in COSIM_LIBRARY.read_text().splitlines() if line.startswith(".subckt")]
    assert lines == [[".subckt", "sequencer"] + SEQUENCER_PINS]


@pytest.mark.parametrize(
    "name, changes",
    [
        ("LNALIN left out of the netlist", {"verilog": PORTS_VERILOG.replace("    LNALIN,\n", "")
                                            .replace(" output LNALIN;\n", "").replace(".X(LNALIN)", ".X()")}),
        ("LINEAR renamed in the netlist", {"verilog": PORTS_VERILOG.replace("LINEAR", "LINEAR_N")}),
        ("pins without LINEAR and LNALIN", {"pins": "EN TEST TCLK G0 G1 G2 G3 C0 C1 C2 C3 LNAON TESTON"}),
    ],
)
def test_sequencer_pins_must_match(name, changes):
    print(f"garbled sequencer case: {name}")
    arguments = {"verilog": PORTS_VERILOG, "spef": PORTS_SPEF, "cells": CELLS, **changes}
    with pytest.raises(routed_netlist.NetlistError, match="do not match"):
        routed_netlist.convert(**arguments, command="make routed")


def test_missing_input_fails(tmp_path, capsys):
    print("missing SPEF on the command line")
    out = tmp_path / "tiny.spice"
    paths = [str(CASES / "routed_small.v"), str(tmp_path / "none.spef"), str(CASES / "routed_cells.spice")]
    assert routed_netlist.main(paths + [str(out)]) == 1
    assert not out.exists()
    assert "none.spef" in capsys.readouterr().err
