"""gm/ID table lookup"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ["vgs_v", "id_per_w_a_um", "gm_id_per_v", "gds_id_per_v", "gm_gds", "ft_hz", "vth_v"]


@dataclass
class Table:
    path: Path
    columns: dict

    @property
    def vth(self):
        return float(np.median(self.columns["vth_v"]))


def write_table(path, columns, comment):
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")
    rows = np.column_stack([columns[name] for name in COLUMNS])
    with open(path, "w") as handle:
        handle.write(comment.rstrip("\n") + "\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6e}" for value in row) + "\n")


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"gm/ID table {path} does not exist")

    lines = [line for line in path.read_text().splitlines() if line.strip()]
    body = [line for line in lines if not line.startswith("#")]
    if not body:
        raise ValueError(f"{path}: no header line")
    names = [name.strip() for name in body[0].split(",")]
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path}: missing columns {missing}")

    # Parse every row strictly so that a cut or garbled line is not skipped silently
    values = []
    for number, line in enumerate(body[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(names):
            raise ValueError(f"{path}: row {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}: row {number} is not numeric: {line!r}") from error
    if len(values) < 2:
        raise ValueError(f"{path}: fewer than two rows")

    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")

    # Sort by VGS so that tables written in either sweep direction load alike
    data = data[np.argsort(data[:, names.index("vgs_v")], kind="stable")]
    columns = {name: data[:, k] for k, name in enumerate(names)}
    if np.any(np.diff(columns["vgs_v"]) == 0):
        raise ValueError(f"{path}: repeated vgs_v values")
    return Table(path, columns)


def _strong_branch(table):
    """Rows from the gm/ID peak upward in VGS, where gm/ID falls monotonically."""
    gm_id = table.columns["gm_id_per_v"]
    start = int(np.argmax(gm_id))
    branch = np.arange(start, len(gm_id))
    if np.any(np.diff(gm_id[branch]) >= 0):
        raise ValueError(f"{table.path}: gm/ID does not fall monotonically above its peak")
    return branch


def at_gm_id(table, gm_id, column):
    """Value of a column at a given gm/ID, interpolated on the branch above the gm/ID peak."""
    if column not in table.columns:
        raise KeyError(f"{table.path}: no column {column}")
    branch = _strong_branch(table)
    x = table.columns["gm_id_per_v"][branch][::-1]
    y = table.columns[column][branch][::-1]
    if not x[0] <= gm_id <= x[-1]:
        raise ValueError(f"{table.path}: gm/ID {gm_id} outside {x[0]:.3g} to {x[-1]:.3g}")

    # Interpolate current density and fT on a log scale; they span decades
    if column in ("id_per_w_a_um", "ft_hz") and np.all(y > 0):
        return float(np.exp(np.interp(gm_id, x, np.log(y))))
    return float(np.interp(gm_id, x, y))


def constant_current_vth(table, id_per_w):
    """VGS at which the current density first reaches id_per_w (A/um)."""
    vgs = table.columns["vgs_v"]
    density = table.columns["id_per_w_a_um"]
    above = np.nonzero(density >= id_per_w)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"{table.path}: current density {id_per_w:g} A/um not crossed in the sweep")
    k = above[0]
    fraction = (np.log(id_per_w) - np.log(density[k - 1])) / (np.log(density[k]) - np.log(density[k - 1]))
    return float(vgs[k - 1] + fraction * (vgs[k] - vgs[k - 1]))
