"""Cell names of sized kit devices."""

import re

PCELL = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}


def device_name(model, values):
    """Name of the static cell that holds one sized device."""
    parts = [PCELL[model]] + [f"{key}{values[key]}" for key in ("w", "l", "ng", "b") if key in values]
    return re.sub(r"[^A-Za-z0-9_]", "p", "_".join(parts))
