"""The mismatch record keeps each design's lines under its label."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import mismatch  # noqa: E402


def test_labelled_lines_are_read_in_order(tmp_path):
    record = tmp_path / "mismatch.csv"
    record.write_text("# a comment\ndesign,sample,image_rejection_db,failure\n"
                      "after,1,40.37,\nbefore,1,27.82,\nbefore,2,,no figure\n")
    assert mismatch.read_record(record) == [["after", "1", "40.37", ""], ["before", "1", "27.82", ""],
                                            ["before", "2", "", "no figure"]]


def test_an_unlabelled_record_reads_as_one_design(tmp_path):
    record = tmp_path / "mismatch.csv"
    record.write_text("sample,image_rejection_db,failure\n1,23.10,\n")
    assert mismatch.read_record(record) == [["", "1", "23.10", ""]]


def test_no_record_is_empty(tmp_path):
    assert mismatch.read_record(tmp_path / "none.csv") == []


def test_a_garbled_record_fails(tmp_path):
    record = tmp_path / "mismatch.csv"
    record.write_text("design,sample,rejection\nafter,1,40.37\n")
    with pytest.raises(KeyError):
        mismatch.read_record(record)


def test_a_run_needs_a_label():
    with pytest.raises(SystemExit):
        mismatch.main([])
