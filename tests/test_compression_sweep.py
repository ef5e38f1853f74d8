"""Compression sweep: reading the runs' logs and the 1 dB point of each run."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import compression_sweep  # noqa: E402

LEVELS = (-50, -34, -30, -27, -24, -21, -18, -15)


def _run(place, losses, levels=LEVELS):
    """Logs of one compression run with the given loss at each level."""
    place.mkdir(parents=True)
    (place / "run.log").write_text("".join(f"level{index}_dbm = {level}\n" for index, level in enumerate(levels)))
    (place / "post.log").write_text("".join(
        f"level{index}_if_mv = {10 ** ((level + 60 - loss) / 20):.5g}\nlevel{index}_loss_db = {loss:.3f}\n"
        f"level{index}_balun_loss_db = {-loss / 4:.3f}\n" for index, (level, loss) in enumerate(zip(levels, losses))))
    return place


def test_one_db_point_between_levels(tmp_path):
    print("a loss of 0.5 dB at -27 and 1.5 dB at -24 dBm puts the 1 dB point at -25.5 dBm")
    place = _run(tmp_path / "a", [0, 0.1, 0.2, 0.5, 1.5, 3, 6, 9])
    rows, summary, failed = compression_sweep.collect([(0, 0, place)])
    assert not failed and len(rows) == 8
    assert summary == [{"mode": "low-noise", "code": 0, "p1db_dbm": "-25.50", "note": ""}]
    assert rows[4]["balun_loss_db"] == "-0.375"


def test_modes_and_codes_in_either_order(tmp_path):
    print("two runs with unequal points, given in both orders, keep their own mode, code and point")
    low = _run(tmp_path / "low", [0, 0.1, 0.2, 0.5, 1.5, 3, 6, 9])
    high = _run(tmp_path / "high", [0, 0.5, 1.5, 3, 5, 7, 9, 11])
    for runs in (((0, 0, low), (15, 1, high)), ((15, 1, high), (0, 0, low))):
        _, summary, _ = compression_sweep.collect(list(runs))
        points = {(row["mode"], row["code"]): row["p1db_dbm"] for row in summary}
        assert points == {("low-noise", 0): "-25.50", ("high-IIP3", 15): "-32.00"}


def test_no_compression_is_said(tmp_path):
    place = _run(tmp_path / "a", [0, 0, 0.1, 0.1, 0.2, 0.3, 0.5, 0.9])
    _, summary, _ = compression_sweep.collect([(0, 0, place)])
    assert summary[0]["p1db_dbm"] == "" and "up to -15 dBm" in summary[0]["note"]


def test_missing_or_garbled_run_is_a_failure(tmp_path):
    print("a run without its post log, and one with a garbled figure, give no record and are listed")
    good = _run(tmp_path / "good", [0, 0.1, 0.2, 0.5, 1.5, 3, 6, 9])
    missing = _run(tmp_path / "missing", [0, 0.1, 0.2, 0.5, 1.5, 3, 6, 9])
    (missing / "post.log").unlink()
    garbled = _run(tmp_path / "garbled", [0, 0.1, 0.2, 0.5, 1.5, 3, 6, 9])
    (garbled / "post.log").write_text((garbled / "post.log").read_text().replace("level3_loss_db = 0.500",
                                                                                  "level3_loss_db = x"))
    rows, summary, failed = compression_sweep.collect([(0, 0, good), (15, 0, missing), (0, 1, garbled)])
    assert len(rows) == 8 and len(summary) == 1
    assert len(failed) == 2 and "code 15" in failed[0] and "high-IIP3" in failed[1]
    compression_sweep.write(rows, summary, failed, tmp_path / "c.csv", tmp_path / "s.csv")
    assert "# no record of code 15" in (tmp_path / "c.csv").read_text()


def test_folder_names_follow_signoff_sim():
    assert compression_sweep.folder(15, 1).name == "tt_code_15.0_linear_1.0"
