"""Figures read back from bench runs."""

import pytest

from coign.records import figures


def test_figures_from_both_logs(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\nidd_ma = 10.25\nnoise: 3 = 4\nwakeup_us = 5.1e-1\n")
    (tmp_path / "post.log").write_text("nf_db = -3.5\n# nf_db is per channel\n")
    assert figures(tmp_path) == {"idd_ma": pytest.approx(10.25), "wakeup_us": pytest.approx(0.51), "nf_db": pytest.approx(-3.5)}


def test_garbled_lines_are_not_figures(tmp_path):
    (tmp_path / "run.log").write_text("gain = 3 dB\ngain = nan\n= 4\n")
    assert figures(tmp_path) == {}


def test_missing_run_gives_nothing(tmp_path):
    assert figures(tmp_path / "absent") == {}
