"""Supply sweep: reading the runs' logs and the change of each pin's current over the supply."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import supply_sweep  # noqa: E402


def _log(path, scale):
    """A supply run's log whose currents are a base set times `scale`, the high-IIP3 mode's LNA halved."""
    base = {"vddlna": 3.6, "vddsteer": 0.0, "vddbal": 1.5, "vddmix": 1.4, "vddtia": 3.4, "vddbias": 0.33, "vddd": 0.01}
    lines = []
    for tag, lna in (("ln", 1.0), ("lin", 0.5)):
        values = dict(base, vddlna=base["vddlna"] * lna, vddsteer=base["vddlna"] * (1 - lna))
        lines += [f"{pin}_{tag}_ma = {value * scale:.6g}" for pin, value in values.items()]
        lines.append(f"idd_{tag}_ma = {sum(values.values()) * scale:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_rows_and_changes_known_answer(tmp_path):
    print("currents 10 % higher at 1.32 V than at 1.08 V give +10 % at every pin that draws current")
    runs = [(1.08, _log(tmp_path / "a.log", 1.0)), (1.32, _log(tmp_path / "b.log", 1.1))]
    rows, failed = supply_sweep.collect(runs)
    assert not failed and len(rows) == 4
    assert rows[1]["mode"] == "high-IIP3" and float(rows[1]["vddsteer_ma"]) == pytest.approx(1.8)
    change = supply_sweep.changes(rows)
    assert change["low-noise"]["vddlna_ma"] == pytest.approx(10.0, abs=1e-3)
    assert change["high-IIP3"]["total_ma"] == pytest.approx(10.0, abs=1e-3)
    assert "vddsteer_ma" not in change["low-noise"]


def test_changes_in_either_order(tmp_path):
    print("the runs given high supply first still count from the lowest supply; a falling current is negative")
    runs = [(1.32, _log(tmp_path / "b.log", 0.9)), (1.08, _log(tmp_path / "a.log", 1.0))]
    rows, _ = supply_sweep.collect(runs)
    assert supply_sweep.changes(rows)["low-noise"]["vddtia_ma"] == pytest.approx(-10.0, abs=1e-3)


def test_missing_or_garbled_log_is_a_failure(tmp_path):
    garbled = _log(tmp_path / "g.log", 1.0)
    garbled.write_text(garbled.read_text().replace("vddtia_lin_ma = 3.4", "vddtia_lin_ma = nan?"))
    rows, failed = supply_sweep.collect([(1.2, tmp_path / "none.log"), (1.32, garbled),
                                         (1.08, _log(tmp_path / "a.log", 1.0))])
    assert len(rows) == 2 and len(failed) == 2
    assert failed[0].startswith("1.2 V") and failed[1].startswith("1.32 V")
    supply_sweep.write(rows, failed, tmp_path / "s.csv")
    assert "# no record at 1.2 V" in (tmp_path / "s.csv").read_text()


def test_folder_names_follow_signoff_sim():
    assert supply_sweep.folder(1.08).name == "tt_vdd_1.08"
