"""Long records from the model at one corner in the low-noise mode: gain, NF, IIP3 and P1dB per code, IF response."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

from coign import fit, iip3, model, model_bench, spice
from coign.waveform import load

RECORDS_DECK = spice.ROOT / "benches" / "model_records.sp"
LEVELS = (-50, -40, -34, -30, -28, -26, -24, -22, -20, -18, -16, -14)
TWO_TONE_DBM = -50.0
RESPONSE_CODES = (0, 7, 15)
RESPONSE_MHZ = (0.5, 1.0, 2.5, 5.0, 7.5, 10.0, 15.0, 20.0)


def compression_point(levels, gains_db, drop=1.0):
    """Input level in dBm where the gain has fallen `drop` dB below its value at the lowest level.

    Linear between levels; None when the gain never falls that far.
    """
    order = np.argsort(levels)
    levels, gains_db = np.asarray(levels, float)[order], np.asarray(gains_db, float)[order]
    loss = gains_db[0] - gains_db
    for index in range(1, len(levels)):
        if loss[index] >= drop:
            share = (drop - loss[index - 1]) / (loss[index] - loss[index - 1])
            return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
    return None


def tone_gain(path):
    """Output amplitude of I at the IF from one tone run."""
    waves = load(path, ["i", "q"])
    return abs(fit.tone(waves["time"], waves["i"], model.IF_FREQUENCY, step=0.1e-9, slope=False))


def intercept(path, tone_dbm):
    """Input IP3 from a two-tone run, referred as the iip3 bench refers it."""
    waves = load(path, ["i", "q"])
    low, high, _, product = iip3.lines(waves["time"], waves["i"], waves["q"],
                                       [*iip3.TONES, iip3.IMAGE_SIDE, iip3.PRODUCT], step=0.2e-9)
    corner = iip3.pole(low, high)
    attenuation = 10 * math.log10((1 + (iip3.PRODUCT / corner) ** 2) / (1 + (iip3.TONES[1] / corner) ** 2))
    return iip3.intercept(tone_dbm, high, product, attenuation)


def response(path):
    """Output amplitude of I + jQ at each tone of the IF response run."""
    waves = load(path, ["i", "q"])
    return iip3.lines(waves["time"], waves["i"], waves["q"], [value * 1e6 for value in RESPONSE_MHZ], step=0.2e-9)


def main():
    header, netlist, folder = spice.bench_files()
    _, values = model.block_runs(folder, header, netlist)
    outputs = model_bench.run_model(folder, header, values)
    gains = model_bench.gains(folder, values)
    spice.run(spice.compose(RECORDS_DECK, header), folder, "model_records")

    # per code
    rows = []
    for code in model.CODES:
        relative = [fit.db(tone_gain(Path(folder) / f"record_tone_{code}_{level}.txt")) - level for level in LEVELS]
        point = compression_point(LEVELS, relative)
        rows.append({
            "code": code,
            "gain_db": f"{fit.db(gains[code]['i']):.3f}",
            "nf_db": f"{model_bench.noise_figure(outputs[f'output_noise{code}'], gains[code]['i'], values):.3f}",
            "iip3_dbm": f"{intercept(Path(folder) / f'record_iip3_{code}.txt', TWO_TONE_DBM):.2f}",
            "p1db_dbm": "" if point is None else f"{point:.2f}",
            "zt_test_ohm": f"{outputs[f'zt_test{code}']:.1f}",
            "pole_mhz": f"{outputs[f'pole{code}'] / 1e6:.3f}",
        })
        print(f"record code {code}: " + ", ".join(f"{key} {value}" for key, value in rows[-1].items() if key != "code"))
    with open(Path(folder) / "record_codes.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    # IF response, relative to 0.5 MHz
    with open(Path(folder) / "record_response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "if_mhz", "relative_db"])
        for code in RESPONSE_CODES:
            amplitudes = response(Path(folder) / f"record_response_{code}.txt")
            for frequency, amplitude in zip(RESPONSE_MHZ, amplitudes):
                writer.writerow([code, frequency, f"{fit.db(amplitude / amplitudes[0]):.3f}"])
                print(f"response code {code} at {frequency} MHz: {fit.db(amplitude / amplitudes[0]):.3f} dB")
    print(f"records_written = {len(rows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
