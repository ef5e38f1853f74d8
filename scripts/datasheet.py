#!/usr/bin/env python3
"""Datasheet curves and the table of electrical characteristics, from the recorded runs in runs/."""

import csv
import math
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
RUNS = Path("runs")
DOC = Path("doc")
SIZE = (6.0, 3.4)
WAKEUP_SIGNALS = ("lna", "balun", "mixer", "tia", "bias", "cm_i", "cm_q")
MODES = {"low-noise": "-", "high-IIP3": "--"}
ANTENNA_GAINS_DB = (15.0, 20.0, 25.0)
ANTENNA_NF_DB = 1.0
SUPPLY_PINS = ("vddlna", "vddsteer", "vddbal", "vddmix", "vddtia", "vddbias", "vddd")


def read(path):
    """Rows of a record, skipping its comment lines; a missing record fails."""
    if not path.is_file():
        raise SystemExit(f"plots: no record {path}")
    with path.open() as handle:
        return list(csv.DictReader(line for line in handle if not line.startswith("#")))


def signoff_figures():
    """Figures of the recorded signoff run as {(bench, corner): {name: value}}."""
    found = defaultdict(dict)
    for row in read(RUNS / "signoff_frontend.csv"):
        if row["figure"]:
            found[(row["bench"], row["corner"])][row["figure"]] = float(row["value"])
    return found


def label(axis, x, y, title=None, legend=True, **grid):
    """Axis labels, title, legend and grid of one panel."""
    axis.set_xlabel(x)
    axis.set_ylabel(y)
    if title:
        axis.set_title(title, fontsize=9)
    if legend:
        axis.legend(fontsize=6)
    axis.grid(alpha=0.3, **grid)


def finish(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: {path}")


def gain_plot(codes, figures):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        for mode, style in MODES.items():
            rows = [row for row in codes if row["corner"] == corner and row["mode"] == mode]
            left.plot([int(row["code"]) for row in rows], [float(row["gain_db"]) for row in rows], style,
                      color=COLOURS[corner], label=f"{corner}, model" if mode == "low-noise" else None)
        measured = figures.get(("rf", corner), {})
        if "linear_gain_code15_db" in measured:
            left.plot([15], [measured["linear_gain_code15_db"]], "s", color=COLOURS[corner], markersize=4)
        points = [(code, measured[f"rf_code{code}_i_db"]) for code in (0, 7, 15) if f"rf_code{code}_i_db" in measured]
        left.plot([code for code, _ in points], [value for _, value in points], "o", color=COLOURS[corner])
        test = figures.get(("testmode", corner), {})
        impedances = [test.get(f"zt_i{code}_kohm") for code in range(16)]
        if all(value is not None for value in impedances):
            right.plot(range(16), impedances, color=COLOURS[corner], label=corner)
    label(left, "gain code", "conversion gain (dB)", "RF, I channel; high-IIP3 dashed")
    label(right, "gain code", "transimpedance (kohm)", "test mode, I channel")
    finish(figure, "datasheet_gain.png")


def response_plot(response):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for code, style in (("0", ":"), ("15", "-")):
            rows = [row for row in response if row["corner"] == corner and row["code"] == code]
            axis.semilogx([float(row["if_mhz"]) for row in rows], [float(row["relative_db"]) for row in rows],
                          style, color=COLOURS[corner], label=f"{corner}, code {code}")
    axis.set_xlabel("IF (MHz)")
    axis.set_ylabel("gain against 0.5 MHz (dB)")
    axis.legend(fontsize=6, ncol=2)
    axis.grid(alpha=0.3, which="both")
    finish(figure, "datasheet_if_response.png")


def noise_plot(codes, figures):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        for mode, style in MODES.items():
            rows = [row for row in codes if row["corner"] == corner and row["mode"] == mode]
            axis.plot([int(row["code"]) for row in rows], [float(row["nf_db"]) for row in rows], style,
                      color=COLOURS[corner], label=f"{corner}, model" if mode == "low-noise" else None)
        for name, marker in (("nf_db", "o"), ("linear_nf_db", "s")):
            estimate = figures.get(("nf", corner), {}).get(name)
            if estimate is not None:
                axis.plot([15], [estimate], marker, color=COLOURS[corner], markersize=4)
    label(axis, "gain code", "DSB noise figure (dB)", "low-noise solid, high-IIP3 dashed")
    finish(figure, "datasheet_nf.png")


def wakeup_plot(figures):
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.8 / len(CORNERS)
    for index, corner in enumerate(CORNERS):
        found = figures.get(("wakeup", corner), {})
        times = [found.get(f"{signal}_settle_us", float("nan")) for signal in WAKEUP_SIGNALS]
        axis.bar([position + index * width for position in range(len(WAKEUP_SIGNALS))], times, width,
                 color=COLOURS[corner], label=corner)
    axis.set_xticks([position + 0.4 - width / 2 for position in range(len(WAKEUP_SIGNALS))])
    axis.set_xticklabels(WAKEUP_SIGNALS, fontsize=8)
    axis.set_ylabel("time to 1 % of final (us)")
    axis.axhline(2.0, color="grey", linestyle="--", linewidth=0.8)
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3, axis="y")
    finish(figure, "datasheet_wakeup.png")


def linearity_plot(compression, codes, sweeps):
    """Gain against input level (transistors, with the model's 1 dB points) and IIP3 against tone level."""
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    colours = {"0": "tab:green", "15": "tab:purple"}
    for (mode, code), style in (((mode, code), style) for mode, style in MODES.items() for code in ("0", "15")):
        rows = [row for row in compression if row["mode"] == mode and row["code"] == code]
        left.plot([float(row["level_dbm"]) for row in rows], [-float(row["loss_db"]) for row in rows], style,
                  marker=".", color=colours[code], label=f"{mode}, code {code}")
        model = [row for row in codes if row["corner"] == "tt" and row["mode"] == mode and row["code"] == code]
        if model and model[0]["p1db_dbm"]:
            left.plot([float(model[0]["p1db_dbm"])], [-1.0], "x", color=colours[code], markersize=7)
    left.axhline(-1.0, color="grey", linestyle=":", linewidth=0.8)
    left.set_ylim(-4, 0.5)
    label(left, "input level (dBm)", "gain change (dB)", "tt; x: model's 1 dB point")
    for (mode, style), rows in zip(MODES.items(), sweeps):
        for corner in CORNERS:
            points = [row for row in rows if row["corner"] == corner and row["iip3_dbm"]]
            right.plot([float(row["tone_dbm"]) for row in points], [float(row["iip3_dbm"]) for row in points], style,
                       marker=".", color=COLOURS[corner], label=corner if mode == "low-noise" else None)
            model = [row for row in points if row["model_iip3_dbm"]]
            right.plot([float(row["tone_dbm"]) for row in model], [float(row["model_iip3_dbm"]) for row in model],
                       "x", color=COLOURS[corner], markersize=5)
    label(right, "level per tone (dBm)", "IIP3 (dBm)", "code 0; high-IIP3 dashed; x: model")
    finish(figure, "datasheet_linearity.png")


def system_noise_figure(receiver_db, antenna_gain_db, antenna_nf_db=ANTENNA_NF_DB):
    """Noise figure of an active antenna ahead of the receiver, by Friis: F = F_a + (F_rx - 1) / G_a."""
    factor = 10 ** (antenna_nf_db / 10) + (10 ** (receiver_db / 10) - 1) / 10 ** (antenna_gain_db / 10)
    return 10 * math.log10(factor)


def system_table(figures, label):
    """System noise figure with an active antenna, from the nf bench's estimate at each corner."""
    lines = [
        ".. This file is generated by scripts/datasheet.py from runs/signoff_frontend.csv; do not edit it.",
        "",
        f"Receiver noise figures from the nf bench in {label} (transistors), cascaded by Friis behind an "
        f"active antenna of {ANTENNA_NF_DB:g} dB noise figure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Mode",
        "     - Antenna net gain (dB)",
        *[f"     - {corner}" for corner in CORNERS],
        "     - Unit",
    ]
    for mode, name in (("low-noise", "nf_db"), ("high-IIP3", "linear_nf_db")):
        receiver = [figures.get(("nf", corner), {}).get(name) for corner in CORNERS]
        if all(value is None for value in receiver):
            raise SystemExit(f"datasheet: nf.{name} is in no corner of the record")
        lines += [f"   * - {mode}", "     - none (receiver alone)", *[f"     - {number(value)}" for value in receiver],
                  "     - dB"]
        for gain in ANTENNA_GAINS_DB:
            values = [None if value is None else system_noise_figure(value, gain) for value in receiver]
            lines += [f"   * - {mode}", f"     - {gain:g}", *[f"     - {number(value)}" for value in values], "     - dB"]
    path = DOC / "system_nf.rst"
    path.write_text("\n".join(lines) + "\n")
    print(f"datasheet: {path}")


def supply_table(rows):
    """Active supply current of each pin at each supply level, both modes, from runs/supply_current.csv."""
    lines = [
        ".. This file is generated by scripts/datasheet.py from runs/supply_current.csv; do not edit it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Mode",
        "     - Supply (V)",
        *[f"     - {pin.upper()}" for pin in SUPPLY_PINS],
        "     - Total",
    ]
    if not rows:
        raise SystemExit("datasheet: runs/supply_current.csv holds no rows")
    for row in rows:
        lines += [f"   * - {row['mode']}", f"     - {row['vdd_v']}",
                  *[f"     - {float(row[pin + '_ma']):.3f}" for pin in SUPPLY_PINS], f"     - {float(row['total_ma']):.3f}"]
    path = DOC / "supply_current.rst"
    path.write_text("\n".join(lines) + "\n")
    print(f"datasheet: {path}")


# parameter, condition, bench, figure, unit, source
CHARACTERISTICS = (
    ("Conversion gain, lower of I and Q", "code 15", "rf", "gain_code15_db", "dB", "transistors"),
    ("Conversion gain, I", "code 7", "rf", "rf_code7_i_db", "dB", "transistors"),
    ("Conversion gain, I", "code 0", "rf", "rf_code0_i_db", "dB", "transistors"),
    ("Gain of I + jQ at +4 MHz", "code 15", "rf", "gain_wanted_db", "dB", "transistors"),
    ("Image below the wanted sideband", "code 15, no mismatch", "rf", "image_rejection_db", "dB", "transistors"),
    ("Test-mode gain range", "code 0 to 15", "testmode", "range_db", "dB", "transistors"),
    ("Smallest test-mode step", "", "testmode", "min_step_db", "dB", "transistors"),
    ("Test-mode step less RF step", "code 0 against 15", "rf", "track_code0_db", "dB", "transistors"),
    ("Test-mode step less RF step", "code 7 against 15", "rf", "track_code7_db", "dB", "transistors"),
    ("Test-mode transimpedance, I", "code 15", "testmode", "zt_i15_kohm", "kohm", "transistors"),
    ("Noise figure, DSB estimate", "code 15", "nf", "nf_db", "dB", "transistors"),
    ("S11", "1575.42 MHz", "sparam", "s11_db", "dB", "transistors"),
    ("Active supply current", "code 15", "rf", "idd_ma", "mA", "transistors"),
    ("Power-down supply current", "EN low", "powerdown", "idd_ua", "uA", "transistors"),
    ("Wake-up to 1 % of final", "EN rising, code 0", "wakeup", "wakeup_us", "us", "transistors"),
    ("Lowest phase margin of the TIA loops", "codes 0, 7, 15", "stability", "pm_min_deg", "deg", "transistors"),
    ("Input IP3", "code 0, -40 dBm tones", "iip3", "iip3_dbm", "dBm", "transistors"),
    ("LNA current change, 1.08 to 1.32 V", "LO static, both LNA pins", "lna_op", "lna_supply_change_pct", "%",
     "transistors"),
    ("High-IIP3 conversion gain, lower of I and Q", "code 15", "rf", "linear_gain_code15_db", "dB", "transistors"),
    ("Gain step, low-noise less high-IIP3", "code 15", "rf", "linear_gain_step_db", "dB", "transistors"),
    ("High-IIP3 noise figure, DSB estimate", "code 15", "nf", "linear_nf_db", "dB", "transistors"),
    ("High-IIP3 S11", "1575.42 MHz", "sparam", "linear_s11_db", "dB", "transistors"),
    ("High-IIP3 input IP3", "code 0, -30 dBm tones", "iip3", "linear_iip3_dbm", "dBm", "transistors"),
    ("VDDSTEER current, LINEAR high", "active, no RF", "lna_op", "steer_on_ma", "mA", "transistors"),
    ("VDDSTEER current, LINEAR low", "active, no RF", "lna_op", "steer_off_ua", "uA", "transistors"),
    ("Conversion gain", "code 15", "model", "model_gain15_db", "dB", "model"),
    ("Noise figure", "code 15", "model", "model_nf_db", "dB", "model"),
    ("Input IP3", "code 0, -40 dBm tones", "iip3", "model_iip3_dbm", "dBm", "model"),
    ("High-IIP3 conversion gain", "code 15", "model", "model_gain15_lin_db", "dB", "model"),
    ("High-IIP3 noise figure", "code 15", "model", "model_nf_lin_db", "dB", "model"),
    ("High-IIP3 input IP3", "code 0, -30 dBm tones", "iip3", "linear_model_iip3_dbm", "dBm", "model"),
    ("IF pole", "code 15", "model", "model_pole15_mhz", "MHz", "model"),
    ("IF pole spread over codes", "", "model", "model_pole_spread_pct", "%", "model"),
    ("Model less transistors, conversion gain", "code 7", "rf", "model_code7_error_db", "dB", "model and transistors"),
    ("Model less transistors, high-IIP3 gain", "code 15", "rf", "linear_model_error_db", "dB", "model and transistors"),
    ("Model less transistors, IIP3", "code 0, -40 dBm tones", "iip3", "model_iip3_error_db", "dB",
     "model and transistors"),
    ("Model less transistors, high-IIP3 IIP3", "code 0, -30 dBm tones", "iip3", "linear_model_iip3_error_db", "dB",
     "model and transistors"),
)


def number(value):
    return "" if value is None else f"{value:.4g}"


def characteristics(figures, label):
    """The electrical characteristics as an RST table, one column per corner."""
    lines = [
        ".. This file is generated by scripts/datasheet.py from runs/signoff_frontend.csv; do not edit it.",
        "",
        f"Figures from {label}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Parameter",
        "     - Condition",
        *[f"     - {corner}" for corner in CORNERS],
        "     - Unit",
        "     - Source",
        "     - Bench",
    ]
    for name, condition, bench, figure, unit, source in CHARACTERISTICS:
        values = [figures.get((bench, corner), {}).get(figure) for corner in CORNERS]
        if all(value is None for value in values):
            raise SystemExit(f"datasheet: {bench}.{figure} is in no corner of the record")
        lines += [f"   * - {name}", f"     - {condition}", *[f"     - {number(value)}" for value in values],
                  f"     - {unit}", f"     - {source}", f"     - {bench}"]
    path = DOC / "characteristics.rst"
    path.write_text("\n".join(lines) + "\n")
    print(f"datasheet: {path}")


def record_label():
    """The record's own description of its run, from its header line."""
    first = (RUNS / "signoff_frontend.csv").read_text().splitlines()[0]
    return first.split(" from ", 1)[1] if " from " in first else "the recorded signoff run"


def main():
    figures = signoff_figures()
    characteristics(figures, record_label())
    system_table(figures, record_label())
    supply_table(read(RUNS / "supply_current.csv"))
    codes = read(RUNS / "model_codes.csv")
    linearity_plot(read(RUNS / "compression.csv"), codes, [read(RUNS / "iip3.csv"), read(RUNS / "iip3_linear.csv")])
    response = read(RUNS / "model_if_response.csv")
    gain_plot(codes, figures)
    response_plot(response)
    noise_plot(codes, figures)
    wakeup_plot(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
