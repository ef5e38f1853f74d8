"""Long records from the model at one corner in both LNA modes: gain, NF, IIP3 and P1dB per code, IF response."""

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
# the high-IIP3 mode's levels lie 10 dB above the low-noise mode's, as its compression does
MODE_SHIFT = {"ln": 0.0, "lin": 10.0}
MODE_NAMES = {"ln": "low-noise", "lin": "high-IIP3"}
# the RF path sets the 1 dB compression where it loses at least half of that dB on its own
STAGE_SHARE_DB = 0.5
SOURCE_OHM = 50.0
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


def pin_amplitude(level_dbm, rin, source=SOURCE_OHM):
    """Pin amplitude of a tone of `level_dbm` available from the source, into the model's input resistance."""
    return math.sqrt(8 * source * 1e-3 * 10 ** (level_dbm / 10)) * rin / (rin + source)


def compressing_stage(values, mode, point_dbm):
    """The stage that sets the 1 dB compression at `point_dbm`: the RF path where its own describing function loses
    at least STAGE_SHARE_DB there, otherwise the TIA's output swing, the model's only other compression."""
    suffix = "" if mode == "ln" else "_lin"
    amplitude = pin_amplitude(point_dbm, values["rin"])
    loss = -fit.db(float(model.knee_gain(amplitude, values[f"vx_rf{suffix}"], values[f"px_rf{suffix}"])))
    return "RF path" if loss >= STAGE_SHARE_DB else "TIA output swing"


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


def mode_rows(folder, values, outputs, mode):
    """One record row per code in one LNA mode: "ln" for low-noise, "lin" for high-IIP3."""
    shift = MODE_SHIFT[mode]
    gains = model_bench.gains(folder, values, "model_gain" if mode == "ln" else "model_gain_lin")
    noise, suffix = ("output_noise", "") if mode == "ln" else ("output_noise_lin", "_lin")
    rows = []
    for code in model.CODES:
        levels = [level + shift for level in LEVELS]
        relative = [fit.db(tone_gain(Path(folder) / f"record_tone_{mode}_{code}_{level}.txt")) - (level + shift)
                    for level in LEVELS]
        point = compression_point(levels, relative)
        rows.append({
            "mode": MODE_NAMES[mode],
            "code": code,
            "gain_db": f"{fit.db(gains[code]['i']):.3f}",
            "nf_db": f"{model_bench.noise_figure(outputs[f'{noise}{code}'], gains[code]['i'], values, suffix):.3f}",
            "iip3_dbm": f"{intercept(Path(folder) / f'record_iip3_{mode}_{code}.txt', TWO_TONE_DBM + shift):.2f}",
            "p1db_dbm": "" if point is None else f"{point:.2f}",
            "p1db_stage": "" if point is None else compressing_stage(values, mode, point),
            "zt_test_ohm": f"{outputs[f'zt_test{code}']:.1f}",
            "pole_mhz": f"{outputs[f'pole{code}'] / 1e6:.3f}",
        })
        print(f"record {MODE_NAMES[mode]} code {code}: " + ", ".join(f"{key} {value}" for key, value in rows[-1].items()
                                                                      if key not in ("mode", "code")))
    return rows


def main():
    header, netlist, folder = spice.bench_files()
    _, values = model.block_runs(folder, header, netlist, compression=True)
    outputs = model_bench.run_model(folder, header, values)
    spice.run(spice.compose(RECORDS_DECK, header), folder, "model_records")

    # per code, both modes
    rows = mode_rows(folder, values, outputs, "ln") + mode_rows(folder, values, outputs, "lin")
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
