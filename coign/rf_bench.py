"""The rf bench: block runs for the model, then one chain transient with the transistors and the model side by side."""

import sys
from pathlib import Path

from coign import fit, model, rf, spice, testmode
from coign.waveform import load, window

CHAIN_DECK = spice.ROOT / "benches" / "rf.sp"


def model_errors(folder):
    """The model less the transistors, in dB, per window and channel, over the same fit windows."""
    transistors = rf.rf_gains(load(Path(folder) / "rf_run.txt", ["rfin", "if_i", "if_q", "idd"]))
    behaviour = rf.rf_gains(load(Path(folder) / "rf_model.txt", ["rfin", "if_i", "if_q"]))
    return {code: {channel: fit.db(behaviour[code][channel] / transistors[code][channel]) for channel in ("i", "q")}
            for code in rf.WINDOWS}


def main():
    header, netlist, folder = spice.bench_files()
    _, values = model.block_runs(folder, header, netlist)
    Path(folder, "model_card.spice").write_text(model.card(values))

    # one chain transient for both
    text = spice.link_cosim(spice.compose(CHAIN_DECK, header, netlist), folder)
    output = spice.run(text, folder, "rf_chain", minutes=80)
    currents = spice.figures(output, ["idd_ma", "idd_linear_ma"])
    print(f"idd_ma = {currents['idd_ma']:.4f}")
    print(f"idd_linear_ma = {currents['idd_linear_ma']:.4f}")
    rf.main(folder)

    # the model against the transistors
    errors = model_errors(folder)
    for code in rf.CODES:
        print(f"model_code{code}_i_error_db = {errors[code]['i']:.3f}")
        print(f"model_code{code}_q_error_db = {errors[code]['q']:.3f}")
    print(f"model_linear15_i_error_db = {errors[rf.LINEAR]['i']:.3f}")
    print(f"model_linear15_q_error_db = {errors[rf.LINEAR]['q']:.3f}")
    print(f"model_code7_error_db = {testmode.worst(errors[7].values()):.3f}")
    print(f"linear_model_error_db = {testmode.worst(errors[rf.LINEAR].values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
