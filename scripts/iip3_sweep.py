#!/usr/bin/env python3
"""Two-tone IIP3 sweep over tone levels and corners."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
# The top level stays below the tones' 1 dB compression, since the tone gain at -30 dBm is 0.6 to
# 0.9 dB below its small-signal value at every corner.
LEVELS = (-55, -50, -45, -40, -35, -30)
# One transient holds both windows, and the high-IIP3 window's tones lie 10 dB above the low-noise
# window's (the bench's ptone_linear), since that mode takes about 10 dB more before its products and its
# compression show. A sweep of ptone gives both modes' records.
MODES = {
    "low-noise": {"prefix": "", "offset": 0.0, "output": Path("runs/iip3.csv"),
                  "summary": Path("runs/iip3_summary.csv")},
    "high-iip3": {"prefix": "linear_", "offset": 10.0, "output": Path("runs/iip3_linear.csv"),
                  "summary": Path("runs/iip3_linear_summary.csv")},
}
OUT = Path("build/signoff/iip3_sweep")
OUTPUT = MODES["low-noise"]["output"]
SUMMARY = MODES["low-noise"]["summary"]
PRODUCT_SLOPE = 3.0
TONE_SLOPE = 1.0
TOLERANCE = 0.3
COMPRESSION_DB = 1.0
NEEDED = ("iip3_dbm", "if_6mhz_dbv", "if_10mhz_dbv")
LINE = r"^iip3 (\w+) {parameter}=(-?[0-9.]+): (.*)$"
FIGURE = re.compile(r"^([\w+-]+)=(-?[0-9]+(?:\.[0-9]*)?(?:e[-+]?[0-9]+)?)$")
FIELDS = ["corner", "tone_dbm", "iip3_dbm", "model_iip3_dbm", "product_dbv", "tone_dbv", "compression_db",
          "slope_pair", "slope", "tone_slope", "flag", "failure"]


def parse(text, parameter="ptone", prefix="", offset=0.0):
    """Figures or the failure of each (corner, level) run that signoff sim printed.

    Only the figures of one mode are kept, named without the mode's prefix, under the mode's tone level:
    the swept level plus `offset`.
    """
    results = {}
    pattern = re.compile(LINE.format(parameter=parameter))
    for line in text.splitlines():
        found = pattern.match(line.strip())
        if not found:
            continue
        corner, level, rest = found.group(1), float(found.group(2)) + offset, found.group(3)

        # take the figures only if every item of the line reads as one
        items = [FIGURE.match(item.strip()) for item in rest.split(",")]
        if not all(items):
            results[(corner, level)] = ({}, rest[:200])
            continue
        figures = {item.group(1)[len(prefix):]: float(item.group(2)) for item in items
                   if item.group(1).startswith(prefix)}
        missing = [name for name in NEEDED if name not in figures]
        results[(corner, level)] = (figures, "no " + ", ".join(missing) + " printed" if missing else "")
    return results


def corner_rows(corner, levels, results):
    """Record lines of one corner, each with the slopes from its level to the next one up."""
    levels = sorted(float(level) for level in levels)
    runs = {}
    for level in levels:
        figures, failure = results.get((corner, level), ({}, "no result printed"))
        runs[level] = (figures, failure)

    # take the small-signal tone gain at the lowest level with a figure
    gains = {level: figures["if_6mhz_dbv"] - level for level, (figures, failure) in runs.items() if not failure}
    reference = gains[min(gains)] if gains else None

    rows = []
    for index, level in enumerate(levels):
        figures, failure = runs[level]
        row = dict.fromkeys(FIELDS, "")
        row.update(corner=corner, tone_dbm=f"{level:g}", failure=failure)
        if not failure:
            model = figures.get("model_iip3_dbm")
            row.update(model_iip3_dbm="" if model is None else f"{model:.2f}")
            row.update(iip3_dbm=f"{figures['iip3_dbm']:.2f}", product_dbv=f"{figures['if_10mhz_dbv']:.3f}",
                       tone_dbv=f"{figures['if_6mhz_dbv']:.3f}", compression_db=f"{reference - gains[level]:.3f}")
        if index + 1 == len(levels):
            row["flag"] = "top level, no level above"
            rows.append(row)
            continue

        upper = levels[index + 1]
        row["slope_pair"] = f"{level:g} to {upper:g}"
        absent = [f"{point:g}" for point in (level, upper) if runs[point][1]]
        if absent:
            row["flag"] = "no figure at " + " and ".join(absent) + " dBm"
            rows.append(row)
            continue

        # slopes of the product and the tone in dB per dB of tone level
        upper_figures = runs[upper][0]
        slope = (upper_figures["if_10mhz_dbv"] - figures["if_10mhz_dbv"]) / (upper - level)
        tone_slope = (upper_figures["if_6mhz_dbv"] - figures["if_6mhz_dbv"]) / (upper - level)
        row.update(slope=f"{slope:.3f}", tone_slope=f"{tone_slope:.3f}")
        reasons = []
        if abs(slope - PRODUCT_SLOPE) > TOLERANCE:
            reasons.append(f"product slope {slope:.2f}, not {PRODUCT_SLOPE:g} within {TOLERANCE:g}")
        if abs(tone_slope - TONE_SLOPE) > TOLERANCE:
            reasons.append(f"tone slope {tone_slope:.2f}, not {TONE_SLOPE:g} within {TOLERANCE:g}")
        for point in (level, upper):
            compression = reference - gains[point]
            if compression >= COMPRESSION_DB:
                reasons.append(f"tone compressed {compression:.2f} dB at {point:g} dBm")
        row["flag"] = " and ".join(reasons)
        rows.append(row)
    return rows


def quote(rows):
    """IIP3 of one corner as the mean over the levels whose slopes pass, with those levels."""
    passing = [row for row in rows if row["slope"] and not row["flag"]]
    if not passing:
        return None, []
    values = [float(row["iip3_dbm"]) for row in passing]
    return sum(values) / len(values), [row["tone_dbm"] for row in passing]


def worst(quotes):
    """Lowest quoted IIP3 and its corner, or None with the corners that have no quote."""
    missing = [corner for corner, (value, _) in quotes.items() if value is None]
    if missing or not quotes:
        return None, missing
    corner = min(quotes, key=lambda name: quotes[name][0])
    return (quotes[corner][0], corner), []


def status(rows, quotes, returncode):
    """Exit status: a failed run, a corner without a quote or a failed signoff call fails the sweep."""
    failed = any(row["failure"] for row in rows)
    unquoted = any(value is None for value, _ in quotes.values())
    return 1 if failed or unquoted or returncode != 0 or not rows else 0


def write(rows, quotes, mode="low-noise", output=OUTPUT, summary=SUMMARY):
    output.parent.mkdir(exist_ok=True)
    with output.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/iip3_sweep.py (make iip3), {mode} mode, code 0, every drawn leaf from its "
                     "extraction with merged fingers; model_iip3_dbm is the Verilog-A model's intercept from the same "
                     "tones in the same transient, its parameters from block runs at the corner\n")
        handle.write("# slope and tone_slope are the changes of the 10 MHz product and the 6 MHz tone in dB per dB of tone "
                     "level from this level to the next one up (slope_pair), and compression_db is the drop of the tone "
                     "gain from the lowest level\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    with summary.open("w", newline="") as handle:
        handle.write(f"# generated by scripts/iip3_sweep.py (make iip3) from {output}: the IIP3 of a corner is the mean "
                     f"of iip3_dbm over the levels whose product slope is {PRODUCT_SLOPE:g} within {TOLERANCE:g} dB/dB, "
                     f"whose tone slope is {TONE_SLOPE:g} within {TOLERANCE:g} and whose tones are compressed by less "
                     f"than {COMPRESSION_DB:g} dB\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "iip3_dbm", "levels_dbm", "note"])
        for corner, (value, levels) in quotes.items():
            if value is None:
                writer.writerow([corner, "", "", "no level with a passing slope"])
            else:
                writer.writerow([corner, f"{value:.2f}", " ".join(levels), ""])


def record(mode, corners, levels, text, returncode):
    """Rows, quotes and the record files of one mode; returns the mode's exit status."""
    settings = MODES[mode]
    levels = [level + settings["offset"] for level in levels]
    results = parse(text, "ptone", settings["prefix"], settings["offset"])
    rows, quotes = [], {}
    for corner in corners:
        lines = corner_rows(corner, levels, results)
        rows += lines
        quotes[corner] = quote(lines)
        for line in lines:
            print(f"iip3 sweep: {mode} {corner} {line['tone_dbm']} dBm: slope {line['slope'] or '-'}, "
                  f"tone slope {line['tone_slope'] or '-'}, {line['flag'] or 'passes'}", flush=True)
    write(rows, quotes, mode, settings["output"], settings["summary"])

    failed = [row for row in rows if row["failure"]]
    print(f"iip3 sweep: {mode}: {len(rows) - len(failed)} of {len(rows)} runs gave their figures, in "
          f"{settings['output']} and {settings['summary']}")
    for corner, (value, passing) in quotes.items():
        print(f"iip3 sweep: {mode} {corner}: " + (f"{value:.2f} dBm from {', '.join(passing)} dBm" if value is not None
                                                  else "no level with a passing slope"))
    lowest, missing = worst(quotes)
    print(f"iip3 sweep: {mode}: " + (f"lowest quoted {lowest[0]:.2f} dBm at {lowest[1]}" if lowest
                                     else "no lowest figure, no quote at " + ", ".join(missing)))
    return status(rows, quotes, returncode)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mode", choices=["both", *sorted(MODES)], default="both",
                        help="LNA mode whose records are written; one transient holds both windows")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, comma-separated")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners: {' '.join(unknown)}")
    modes = sorted(MODES) if args.mode == "both" else [args.mode]

    # run every corner and level in one call, so that signoff spreads the runs over the cores
    command = ["signoff", "sim", "signoff/frontend.toml", "iip3", "--corner", ",".join(corners),
               "--at", "ptone=" + ",".join(str(level) for level in LEVELS), "--out", str(OUT)]
    print("iip3 sweep: running", " ".join(command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, timeout=6 * 3600)
    print(result.stdout, flush=True)
    return max(record(mode, corners, LEVELS, result.stdout, result.returncode) for mode in modes)


if __name__ == "__main__":
    sys.exit(main())
