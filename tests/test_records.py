"""Figures read back from bench runs."""

import pytest

from coign.records import figures, kept_rows, without_rerun_failures


def test_figures_from_both_logs(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\nidd_ma = 10.25\nnoise: 3 = 4\nwakeup_us = 5.1e-1\n")
    (tmp_path / "post.log").write_text("nf_db = -3.5\n# nf_db is per channel\n")
    assert figures(tmp_path) == {"idd_ma": pytest.approx(10.25), "wakeup_us": pytest.approx(0.51), "nf_db": pytest.approx(-3.5)}


def test_garbled_lines_are_not_figures(tmp_path):
    (tmp_path / "run.log").write_text("gain = 3 dB\ngain = nan\n= 4\n")
    assert figures(tmp_path) == {}


def test_missing_run_gives_nothing(tmp_path):
    assert figures(tmp_path / "absent") == {}


def test_kept_rows_leave_out_the_benches_run_again(tmp_path):
    record = tmp_path / "record.csv"
    record.write_text("# generated\nbench,crossing,value\nnf,fast_cold,2.5\nrf,fast_cold,43\nnf,slow_hot_bcs,5.3\n")
    assert kept_rows(record, 0, ["nf"]) == [["rf", "fast_cold", "43"]]
    assert kept_rows(record, 0, ["rf"]) == [["nf", "fast_cold", "2.5"], ["nf", "slow_hot_bcs", "5.3"]]


def test_kept_rows_without_a_record(tmp_path):
    assert kept_rows(tmp_path / "absent.csv", 0, ["nf"]) == []


def test_failures_of_benches_run_again_are_dropped():
    print("a wakeup failure goes when wakeup runs again, an rf failure stays")
    rows = [["nf", "fast_cold", "nf_db", "2.7", ""],
            ["row", "", "wakeup", "", "1 of 4 runs gave no value; see build/signoff/crossings/spec/wakeup/slow_cold_bcs/run.log"],
            ["row", "", "model_agreement", "", "4 of 4 runs gave no value; see build/signoff/crossings/spec/rf/fast_cold/run.log"]]
    assert without_rerun_failures(rows, ["wakeup"]) == [rows[0], rows[2]]
    assert without_rerun_failures(rows, ["rf"]) == [rows[0], rows[1]]
    assert without_rerun_failures(rows, ["nf"]) == rows


def test_signoff_sim_reports_a_failed_call(tmp_path, capsys):
    import shutil
    from coign import records
    print("a configuration that is not there must give a failing status, and the command is printed")
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    status = records.signoff_sim([str(tmp_path / "none.toml"), "rf"], "check")
    assert status != 0
    assert "check: running signoff sim" in capsys.readouterr().out
