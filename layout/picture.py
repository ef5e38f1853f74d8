"""Picture of a drawn layout for the documentation."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
WIDTH = 1000


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args()

    # load the kit technology and its layer colours
    print(f"picture: technology from {TECH}")
    technology = db.Technology()
    technology.load(str(TECH / "sg13g2.lyt"))
    db.Technology.register_technology(technology)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # show every level of the hierarchy
    print(f"picture: reading {args.gds}")
    index = view.load_layout(args.gds, technology.name)
    view.load_layer_props(str(TECH / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()

    # keep the aspect of the top cell
    box = view.cellview(index).cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    print(f"picture: {box.width():.1f} x {box.height():.1f} um at {args.width} x {height} px")
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    print(f"picture: wrote {args.png} ({Path(args.png).stat().st_size / 1000:.0f} kB)")


if __name__ == "__main__":
    main()
