"""Kit PCells for every device of the drawn leaves."""

import json
import os
import sys
from pathlib import Path

KLAYOUT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

sys.path.insert(0, str(Path(__file__).parent))
from names import PCELL, device_name  # noqa: E402


def devices(schematics):
    """Every distinct kit device of the schematics, with its PCell parameters."""
    found = {}
    for path in schematics:
        for line in Path(path).read_text().splitlines():
            words = line.split(";")[0].split()
            if not words or not words[0][0] in "Xx":
                continue
            model = next((word for word in words if word in PCELL), None)
            if model is None:
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            values = {key: values[key] for key in ("w", "l", "ng", "b") if key in values}
            found[device_name(model, values)] = (model, values)
    return found


def main(out, units, schematics):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    made = {}
    wanted = devices(schematics)
    for model, values in json.loads(Path(units).read_text()):
        wanted[device_name(model, values)] = (model, values)
    for name, (model, values) in sorted(wanted.items()):
        params = {key: value for key, value in values.items() if key in ("w", "l")}
        if "ng" in values:
            params["ng"] = int(values["ng"])
        if "b" in values:
            params["b"] = int(values["b"])
        variant = layout.create_cell(PCELL[model], "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell for {name}")
        static = layout.create_cell(name)
        static.copy_tree(variant)
        made[name] = static.cell_index()
        print(f"pcells: {name}")

    # write the static copies only
    options = db.SaveLayoutOptions()
    options.clear_cells()
    for index in made.values():
        options.add_cell(index)
    layout.write(out, options)
    Path(out).with_suffix(".json").write_text(json.dumps(sorted(made)))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
