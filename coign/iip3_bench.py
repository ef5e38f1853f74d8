"""The iip3 bench: one two-tone transient on the transistors, and the same tones through the model."""

import os
import re
import sys

from coign import iip3, model, spice

DECK = spice.ROOT / "benches" / "iip3.sp"
MODEL_DECK = spice.ROOT / "benches" / "iip3_model.sp"
# the tone levels that `signoff sim --at` may set. A command bench's header comes before the deck's own
# defaults, so the levels are written into both decks' .param lines.
LEVELS = ("ptone", "ptone_linear")


def set_levels(text, environment):
    """The deck with each tone level that signoff set for this run in place of its default."""
    for name in LEVELS:
        value = environment.get(f"SIGNOFF_{name.upper()}")
        if value is None:
            continue
        text, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={float(value):g}", text)
        if count != 1:
            raise spice.SimulationError(f"the deck has {count} '.param {name}=' lines, not one")
    return text


def main():
    header, netlist, folder = spice.bench_files()
    _, values = model.block_runs(folder, header, netlist, compression=True)
    (folder / "model_card.spice").write_text(model.card(values))
    output = spice.run(set_levels(spice.compose(MODEL_DECK, header), os.environ), folder, "iip3_model")
    spice.figures(output, ["model_run"])
    text = spice.link_cosim(spice.compose(DECK, header, netlist), folder)
    spice.run(set_levels(text, os.environ), folder, "iip3_chain", minutes=80)
    return iip3.main(folder, "iip3_chain.log")


if __name__ == "__main__":
    sys.exit(main())
