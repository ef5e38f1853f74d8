"""Merge the fingers of extracted transistors back into one device each."""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class NetlistError(ValueError):
    """An extracted netlist that this script can't read."""


def value(text):
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text}")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def joined_lines(text):
    """Physical lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def merge(text):
    """(merged netlist text, fingers before, devices after) of one extracted subcircuit."""
    out, groups, inside, before, after = [], OrderedDict(), False, 0, 0
    for line in joined_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(".ends without .subckt")
            after += len(groups)
            out.extend(device_lines(groups))
            out.append(line)
            inside = False
            continue
        if not inside or head.startswith("*"):
            out.append(line)
            continue
        plain = [word for word in words if "=" not in word]
        if head.startswith("x") and len(plain) == 6 and MOS.match(plain[5]):
            before += 1
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in values or "l" not in values:
                raise NetlistError(f"transistor without w or l: {line}")
            if value(values.get("m", "1")) != 1:
                raise NetlistError(f"transistor with a multiplier: {line}")
            extra = " ".join(f"{k}={v}" for k, v in values.items() if k not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps"))
            drain, gate, source, body = plain[1:5]
            ends = tuple(sorted((drain, source)))
            key = (plain[5], ends, gate, body, round(value(values["l"]) * 1e9))
            group = groups.setdefault(key, {"name": plain[0], "nets": (drain, gate, source, body), "w": 0.0, "ng": 0,
                                            "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "l": values["l"],
                                            "extra": extra})
            group["w"] += value(values["w"])
            group["ng"] += int(value(values.get("ng", "1")))
            same_way = (drain, source) == (group["nets"][0], group["nets"][2])
            for area, other in (("ad", "as"), ("pd", "ps")):
                group[area] += value(values.get(area if same_way else other, "0"))
                group[other] += value(values.get(other if same_way else area, "0"))
            continue
        out.append(line)
    if inside:
        raise NetlistError(".subckt without .ends")
    if before == 0:
        raise NetlistError("no transistor found")
    return "\n".join(out) + "\n", before, after


def device_lines(groups):
    lines = []
    for (model, *_), group in groups.items():
        drain, gate, source, body = group["nets"]
        lines.append(f"{group['name']} {drain} {gate} {source} {body} {model} w={group['w'] * 1e6:.6g}u l={group['l']} "
                     f"ng={group['ng']} ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                     f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {group['extra']}".rstrip())
    groups.clear()
    return lines


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(f"* merged from {Path(source).name} by scripts/merge_fingers.py; generated, not edited\n" + text)
    print(f"merge_fingers: {source}: {before} fingers into {after} transistors, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED MERGED")
    main(sys.argv[1], sys.argv[2])
