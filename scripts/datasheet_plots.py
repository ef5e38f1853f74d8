#!/usr/bin/env python3
"""Datasheet curves from the recorded runs in runs/, written as small PNG files in doc/."""

import csv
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


def finish(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plots: {path}")


def gain_plot(codes, figures):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        rows = [row for row in codes if row["corner"] == corner]
        left.plot([int(row["code"]) for row in rows], [float(row["gain_db"]) for row in rows],
                  color=COLOURS[corner], label=f"{corner}, model")
        measured = figures.get(("rf", corner), {})
        points = [(code, measured[f"rf_code{code}_i_db"]) for code in (0, 7, 15) if f"rf_code{code}_i_db" in measured]
        left.plot([code for code, _ in points], [value for _, value in points], "o", color=COLOURS[corner])
        test = figures.get(("testmode", corner), {})
        impedances = [test.get(f"zt_i{code}_kohm") for code in range(16)]
        if all(value is not None for value in impedances):
            right.plot(range(16), impedances, color=COLOURS[corner], label=corner)
    left.set_xlabel("gain code")
    left.set_ylabel("conversion gain (dB)")
    left.set_title("RF, I channel", fontsize=9)
    left.legend(fontsize=6)
    left.grid(alpha=0.3)
    right.set_xlabel("gain code")
    right.set_ylabel("transimpedance (kohm)")
    right.set_title("test mode, I channel", fontsize=9)
    right.legend(fontsize=6)
    right.grid(alpha=0.3)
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
        rows = [row for row in codes if row["corner"] == corner]
        axis.plot([int(row["code"]) for row in rows], [float(row["nf_db"]) for row in rows],
                  color=COLOURS[corner], label=f"{corner}, model")
        estimate = figures.get(("nf", corner), {}).get("nf_db")
        if estimate is not None:
            axis.plot([15], [estimate], "o", color=COLOURS[corner])
    axis.set_xlabel("gain code")
    axis.set_ylabel("DSB noise figure (dB)")
    axis.legend(fontsize=6)
    axis.grid(alpha=0.3)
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


def main():
    figures = signoff_figures()
    codes = read(RUNS / "model_codes.csv")
    response = read(RUNS / "model_if_response.csv")
    gain_plot(codes, figures)
    response_plot(response)
    noise_plot(codes, figures)
    wakeup_plot(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
