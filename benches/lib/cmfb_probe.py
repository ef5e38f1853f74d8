"""Probed copy of tia_amp for the output common-mode loop."""

import re
import sys
from pathlib import Path

GATE_DEVICES = ("XM8P", "XM8N")


def probed_copy(cells):
    # cut the tia_amp subcircuit out of the cells that this run simulates
    lines = cells.splitlines()
    start = next(k for k, line in enumerate(lines) if re.match(r"\.subckt\s+tia_amp\s", line, re.I))
    end = next(k for k in range(start, len(lines)) if re.match(r"\.ends", lines[k], re.I))
    body = lines[start:end + 1]
    if len(body) > 1 and body[1].startswith("+"):
        raise SystemExit("tia_amp port list continues on a second line; extend the probe script")

    # split the CMFB gate line: the amplifier drives CMD, the output sources hang on CMG
    out = []
    found = 0
    for line in body:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            fields[1] = "tia_amp_cmprobe"
            line = " ".join(fields) + " CMD CMG"
        elif fields and fields[0].upper() in GATE_DEVICES:
            if fields[2].upper() != "CMC":
                raise SystemExit(f"{fields[0]} gate is {fields[2]}, not CMC")
            fields[2] = "CMG"
            line = " ".join(fields)
            found += 1
        else:
            line = re.sub(r"(?<![\w.])CMC(?![\w.])", "CMD", line, flags=re.I)
        out.append(line)
    if found != len(GATE_DEVICES):
        raise SystemExit("output common-mode gate devices not found in tia_amp")
    return "\n".join(out) + "\n"


def main():
    root = Path(sys.argv[1])
    run = Path.cwd()
    print("cmfb_probe: writing tia_amp_cmprobe.spice and stability_cm.cir in", run)
    (run / "tia_amp_cmprobe.spice").write_text(probed_copy((run / "cells.spice").read_text()))

    # reuse this run's model and corner lines
    header = []
    for line in (run / "run.sp").read_text().splitlines():
        header.append(line)
        if line.strip().lower().startswith(".include cells.spice"):
            break
    else:
        raise SystemExit("run.sp has no cells include")
    bench = (root / "benches/lib/stability_cm.cir").read_text()
    deck = "\n".join(header) + "\n.include tia_amp_cmprobe.spice\n" + bench + "\n.end\n"
    (run / "stability_cm.cir").write_text(deck)


if __name__ == "__main__":
    main()
