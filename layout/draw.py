"""Draw the drawn leaves and iq_core into build/gds."""

import argparse
import importlib
import json
import os
import subprocess
import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import kit  # noqa: E402

LEAVES = ["gilbert", "tia_amp", "tia_feedback", "lna_core", "balun_core", "bias"]
CELLS = LEAVES + ["iq_core"]


def build_devices(modules, out):
    """Generate the kit PCells that the schematics and the layout modules name."""
    units = [unit for module in modules for unit in getattr(module, "UNITS", [])]
    out.parent.mkdir(parents=True, exist_ok=True)
    units_path = out.with_suffix(".units.json")
    units_path.write_text(json.dumps(units))
    python = os.environ.get("PYTHON_EXE", "python3")
    schematics = [str(ROOT / "circuit" / f"{cell}.spice") for cell in CELLS]
    print(f"draw: generating kit devices into {out}")

    # Give the kit's PCell library a temporary folder of its own: it writes and removes fixed file names
    # there, so two draws at once (two planted faults' builds) broke each other in /tmp.
    with tempfile.TemporaryDirectory(prefix="pcells-") as scratch:
        subprocess.run([python, str(HERE / "pcells.py"), str(out), str(units_path), *schematics], check=True,
                       stdout=subprocess.DEVNULL, env=os.environ | {"TMPDIR": scratch})
    kit.load_devices(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS, help=f"any of {' '.join(CELLS)}")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    unknown = sorted(set(args.cells) - set(CELLS))
    if unknown:
        parser.error(f"unknown cells: {' '.join(unknown)}")
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    modules = {name: importlib.import_module(name) for name in args.cells}
    tag = "_".join(args.cells) if len(args.cells) < len(CELLS) else "all"
    build_devices(modules.values(), out / "devices" / f"{tag}.gds")
    for name, module in modules.items():
        cell = module.draw()
        kit.write(cell, out / f"{name}.gds")
        if getattr(module, "GROUND_LINE", None):
            (out / f"{name}.line.json").write_text(json.dumps(module.GROUND_LINE, indent=1) + "\n")
        print(f"draw: wrote {out / name}.gds")


if __name__ == "__main__":
    main()
