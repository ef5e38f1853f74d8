"""Space beside wide metal lines: cells drawn here with known spaces, and inputs it must refuse."""

import json
import os
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import wide_space  # noqa: E402

METAL = {"M1": 8, "M2": 10, "M5": 67}


def draw(path, boxes, name="cell", twice=False):
    """One top cell of (metal, x0, y0, x1, y1) boxes in um; with twice, the boxes sit in a child placed twice."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    child = gdstk.Cell(name + "_child" if twice else name)
    for metal, x0, y0, x1, y1 in boxes:
        child.add(gdstk.rectangle((x0, y0), (x1, y1), layer=METAL[metal], datatype=0))
    library.add(child)
    if twice:
        top = gdstk.Cell(name)
        top.add(gdstk.Reference(child, (0, 0)), gdstk.Reference(child, (0, 100)))
        library.add(top)
    library.write_gds(str(path))
    return path


def table():
    return wide_space.rules(Path(os.environ["PDK_ROOT"]) / wide_space.RULE_TABLE)


def found(path):
    return wide_space.faults(path, table())[0]


def test_kit_rule_values():
    rules = {name: (space, width, run) for name, _, space, width, run in table()}
    assert rules["M5.f"] == pytest.approx((0.6, 10.0, 10.0))
    assert rules["M2.e"] == pytest.approx((0.24, 0.39, 1.0))
    assert rules["M1.e"] == pytest.approx((0.22, 0.3, 1.0))
    assert len(rules) == 10


def test_two_wide_plates_too_close(tmp_path):
    print("two 19.2 um Metal5 plates 0.4 um apart: one M5.f fault midway, reported once")
    cell = draw(tmp_path / "plates.gds", [("M5", 2.7, 2.7, 21.9, 21.9), ("M5", 22.3, 2.7, 41.5, 21.9)])
    assert found(cell) == [("M5.f", pytest.approx(0.4), pytest.approx(22.1), pytest.approx(12.3))]


def test_space_of_the_rule_passes_and_less_fails(tmp_path):
    at_rule = draw(tmp_path / "at.gds", [("M5", 0, 0, 19.2, 19.2), ("M5", 19.8, 0, 39.0, 19.2)])
    assert found(at_rule) == []
    under = draw(tmp_path / "under.gds", [("M5", 0, 0, 19.2, 19.2), ("M5", 19.795, 0, 38.995, 19.2)])
    assert [fault[:2] for fault in found(under)] == [("M5.f", pytest.approx(0.595))]


def test_wide_beside_narrow_in_both_orders(tmp_path):
    print("a 0.5 um line 0.4 um from a 19.2 um plate, on its right and then on its left")
    right = draw(tmp_path / "right.gds", [("M5", 0, 0, 19.2, 19.2), ("M5", 19.6, 0, 20.1, 19.2)])
    left = draw(tmp_path / "left.gds", [("M5", 0, 0, 0.5, 19.2), ("M5", 0.9, 0, 20.1, 19.2)])
    assert found(right) == [("M5.f", pytest.approx(0.4), pytest.approx(19.4), pytest.approx(9.6))]
    assert found(left) == [("M5.f", pytest.approx(0.4), pytest.approx(0.7), pytest.approx(9.6))]


def test_short_run_and_narrow_lines_pass(tmp_path):
    print("two plates 0.4 um apart facing over 9 um only, and two 0.38 um Metal2 lines 0.22 um apart")
    short = draw(tmp_path / "short.gds", [("M5", 0, 0, 19.2, 9.0), ("M5", 19.6, 0, 38.8, 9.0)])
    narrow = draw(tmp_path / "narrow.gds", [("M2", 0, 0, 0.38, 5), ("M2", 0.6, 0, 0.98, 5)])
    assert found(short) == []
    assert found(narrow) == []


def test_lower_metals_take_their_own_rules(tmp_path):
    print("0.5 um Metal2 lines 0.22 um apart over 5 um (M2.e, 0.24 um); 0.35 um Metal1 lines 0.2 um apart (M1.e, 0.22 um)")
    metal2 = draw(tmp_path / "m2.gds", [("M2", 0, 0, 0.5, 5), ("M2", 0.72, 0, 1.22, 5)])
    metal1 = draw(tmp_path / "m1.gds", [("M1", 0, 0, 0.35, 5), ("M1", 0.55, 0, 0.9, 5)])
    assert [fault[:2] for fault in found(metal2)] == [("M2.e", pytest.approx(0.22))]
    assert [fault[:2] for fault in found(metal1)] == [("M1.e", pytest.approx(0.2))]


def test_faults_inside_placed_children_are_found_at_each_place(tmp_path):
    cell = draw(tmp_path / "twice.gds", [("M5", 2.7, 2.7, 21.9, 21.9), ("M5", 22.3, 2.7, 41.5, 21.9)], twice=True)
    assert [fault[3] for fault in found(cell)] == [pytest.approx(12.3), pytest.approx(112.3)]


def test_exit_status(tmp_path, capsys):
    good = draw(tmp_path / "good.gds", [("M5", 0, 0, 19.2, 19.2), ("M5", 19.8, 0, 39.0, 19.2)], name="good")
    bad = draw(tmp_path / "bad.gds", [("M5", 0, 0, 19.2, 19.2), ("M5", 19.6, 0, 38.8, 19.2)], name="bad")
    assert wide_space.main([str(good)]) == 0
    assert wide_space.main([str(good), str(bad)]) == 1
    assert "bad M5.f: 0.400 um at (19.400, 9.600)" in capsys.readouterr().out


def test_missing_or_garbled_input_fails(tmp_path, monkeypatch):
    cell = draw(tmp_path / "good.gds", [("M5", 0, 0, 19.2, 19.2)])
    assert wide_space.main([str(tmp_path / "absent.gds")]) == 2
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file\n")
    assert wide_space.main([str(garbled)]) == 2

    no_metal = gdstk.Library()
    no_metal.add(gdstk.Cell("empty").add(gdstk.rectangle((0, 0), (20, 20), layer=36, datatype=0)))
    no_metal.write_gds(str(tmp_path / "no_metal.gds"))
    assert wide_space.main([str(tmp_path / "no_metal.gds")]) == 2

    library = gdstk.Library()
    library.add(gdstk.Cell("one"), gdstk.Cell("two"))
    library.write_gds(str(tmp_path / "two_tops.gds"))
    assert wide_space.main([str(tmp_path / "two_tops.gds")]) == 2

    rules = json.loads((Path(os.environ["PDK_ROOT"]) / wide_space.RULE_TABLE).read_text())
    del rules["drc_rules"]["Mn_f_cr"]
    (tmp_path / "rules.json").write_text(json.dumps(rules))
    assert wide_space.main([str(cell), "--rules", str(tmp_path / "rules.json")]) == 2
    (tmp_path / "broken.json").write_text("{")
    assert wide_space.main([str(cell), "--rules", str(tmp_path / "broken.json")]) == 2

    monkeypatch.delenv("PDK_ROOT")
    assert wide_space.main([str(cell)]) == 2
