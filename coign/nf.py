"""Noise figure estimate from the nf bench's two .noise runs.

The RF run gives the noise factor F_rf of everything up to the mixer output current with the LO frozen.
All circuit noise at the switch input is taken as white and folded from every odd LO harmonic, so its
excess grows by pi^2/8. The IF run gives the TIA-side noise, referred to the mixer output as a current
through the transimpedance, and it is compared with the DSB source noise 2 (2/pi)^2 4 k T0 Rs |H_rf|^2.
"""

import os
import sys

import numpy as np

from coign.rawfile import load_ascii

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
FOLDING = np.pi ** 2 / 8
SOURCE_NAME = "onoise_rs"
TIA_MARKERS = ("xtiai.", "rcp", "rcn")


def contributions(spectrum):
    """Noise power density of each contributor, from a noise spectrum plot (V/sqrt(Hz) magnitudes)."""
    names = [name for name in spectrum if name.startswith("onoise_") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in spectrum or not names:
        raise ValueError("no noise contributions in the plot")

    # keep each device's total; its parts carry the device's name and a suffix
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    powers = {name[len("onoise_"):]: float(abs(spectrum[name][0]) ** 2) for name in devices}
    total = float(abs(spectrum["onoise_spectrum"][0]) ** 2)
    if abs(sum(powers.values()) - total) > 0.02 * total:
        raise ValueError(f"contributions add to {sum(powers.values()):.4g}, the total is {total:.4g}")
    return total, powers


def rf_factor(total, powers, kelvin):
    """Noise factor at RF with the source resistor taken at T0."""
    source = powers.get(SOURCE_NAME[len("onoise_"):])
    if not source:
        raise ValueError("the source resistor's contribution is missing")
    source_t0 = source * T0 / kelvin
    return 1 + (total - source) / source_t0, source_t0


def folded(factor_rf):
    """Fold the circuit's RF noise from the odd LO harmonics."""
    return 1 + FOLDING * (factor_rf - 1)


def tia_current_density(powers, transimpedance):
    """TIA-side noise at the IF output, referred to the mixer output as a current density."""
    if transimpedance <= 0:
        raise ValueError("transimpedance must be positive")
    voltage = sum(power for name, power in powers.items() if any(marker in name for marker in TIA_MARKERS))
    return voltage / transimpedance ** 2


def dsb_source_current_density(rf_transfer):
    """Source noise at the mixer output, both sidebands, after the switching's 2/pi."""
    return 2 * (2 / np.pi) ** 2 * 4 * BOLTZMANN * T0 * SOURCE_OHMS * rf_transfer ** 2


def noise_factor(factor_rf, tia_density, rf_transfer):
    """Per-channel DSB noise factor at the IF output."""
    return folded(factor_rf) + tia_density / dsb_source_current_density(rf_transfer)


def figure_from_log(path, name):
    """A 'name = value' line that the deck printed."""
    with open(path) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() == name:
                return float(parts[1])
    raise ValueError(f"{path}: no line '{name} = value'")


def report(folder, suffix, factor_rf, powers_rf, source_t0, tia_density, rf_transfer):
    """Print one mode's contributions, its factors and its noise figure."""
    factor = noise_factor(factor_rf, tia_density, rf_transfer)
    print("largest RF contributions, share of the noise factor:")
    ranked = sorted(powers_rf.items(), key=lambda item: -item[1])
    for name, power in ranked[:12]:
        print(f"  {name:50s} {power / source_t0:.4f}")
    print(f"rf_noise_factor{suffix} = {factor_rf:.4f}")
    print(f"rf_folded_factor{suffix} = {folded(factor_rf):.4f}")
    print(f"tia_share{suffix} = {tia_density / dsb_source_current_density(rf_transfer):.4f}")
    return 10 * np.log10(factor)


def main(folder):
    kelvin = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15
    log = os.path.join(folder, "run.log")
    transimpedance = figure_from_log(log, "zt_4mhz_ohm")
    _, powers_if = contributions(load_ascii(os.path.join(folder, "nf_if.raw")))
    tia_density = tia_current_density(powers_if, transimpedance)

    print("Estimate from .noise: LO frozen with one switch of each pair on; circuit noise at the switch input")
    print("folded from every odd LO harmonic (x pi^2/8); TIA-side noise from a 4 MHz run with the commutation")
    print("resistor 1/(4 f_LO C_G) per side; DSB source noise; per channel (I). The high-IIP3 mode repeats")
    print("the RF runs with LNALIN high and shares the TIA-side run.")

    # each LNA mode
    for mode, suffix, name in (("low-noise", "", "nf_db"), ("high-IIP3", "_linear", "linear_nf_db")):
        print(f"{mode} mode")
        rf_transfer = figure_from_log(log, f"hrf{suffix}_a_per_v")
        total_rf, powers_rf = contributions(load_ascii(os.path.join(folder, f"nf_rf{suffix}.raw")))
        factor_rf, source_t0 = rf_factor(total_rf, powers_rf, kelvin)
        figure = report(folder, suffix, factor_rf, powers_rf, source_t0, tia_density, rf_transfer)
        print(f"{name} = {figure:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ.get("SIGNOFF_DIR", ".")))
