"""Layers, kit devices and wiring for the core's layout."""

from pathlib import Path

import gdstk

from names import device_name

LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0),
    "metal2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0),
    "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
LABEL_TYPE = 25

# via size and pitch of Via1 to Via4; TopVia1 is larger
VIA_SIZE = 0.19
VIA_SPACE = 0.29
VIA_ENCLOSURE = 0.05
CONT_SIZE = 0.16
CONT_SPACE = 0.18

_devices = {}


def load_devices(path):
    """Read the static PCell copies that pcells.py wrote."""
    library = gdstk.read_gds(str(path))
    _devices.update({cell.name: cell for cell in library.cells})
    return library


def device(model, **values):
    """The drawn cell of one sized kit device, named as in the schematic."""
    name = device_name(model, {key: str(value) for key, value in values.items()})
    if name not in _devices:
        raise KeyError(f"{name} is not among the generated devices; is it in the schematic?")
    return _devices[name]


GRID = 0.005


def snap(value):
    """A coordinate on the 5 nm drawing grid."""
    return round(value / GRID) * GRID


def boxes(cell, layer):
    """Distinct bounding boxes of one layer of a cell, left to right."""
    found = set()
    for polygon in cell.get_polygons(layer=LAYER[layer][0], datatype=LAYER[layer][1]):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add(tuple(round(value, 4) for value in (x0, y0, x1, y1)))
    return sorted(found)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def wire(cell, layer, points, width):
    """A path of one metal with square ends that reach past its end points by half the width."""
    cell.add(gdstk.FlexPath(points, width, ends="extended", simple_path=True,
                            layer=LAYER[layer][0], datatype=LAYER[layer][1]))


def _array(x0, y0, x1, y1, size, space):
    """Cut centres that fit a box, centred in it."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    return [(cx + i * pitch, cy + j * pitch) for i in range(nx) for j in range(ny)]


def via(cell, x0, y0, x1, y1, bottom, top):
    """Vias from metal `bottom` to metal `top` over a box, each metal drawn over the whole box.

    The box must leave VIA_ENCLOSURE around the cuts, so make it at least 0.29 um wide."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        rect(cell, METALS[level], x0, y0, x1, y1)
    for level in range(low, high):
        name = VIAS[level]
        size, space = (0.42, 0.42) if name == "topvia1" else (VIA_SIZE, VIA_SPACE)
        for cx, cy in _array(x0 + VIA_ENCLOSURE, y0 + VIA_ENCLOSURE, x1 - VIA_ENCLOSURE, y1 - VIA_ENCLOSURE, size, space):
            rect(cell, name, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


def label(cell, metal, text, x, y):
    """A port label on a metal's label purpose, which Magic reads as the net's name."""
    cell.add(gdstk.Label(text, (x, y), layer=LAYER[metal][0], texttype=LABEL_TYPE))


def place(cell, child, x, y, rotation=0, x_reflection=False):
    cell.add(gdstk.Reference(child, (x, y), rotation=rotation, x_reflection=x_reflection))


def write(cell, path):
    """Write one top cell with every cell under it."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
