"""gm/ID table tests"""

from pathlib import Path

import pytest

from coign import gmid

CASES = Path(__file__).parent / "cases"
SYNTHETIC = CASES / "gmid_synthetic.csv"
REVERSED = CASES / "gmid_synthetic_reversed.csv"


@pytest.fixture(params=[SYNTHETIC, REVERSED], ids=["rising", "falling"])
def table(request):
    print(f"loading {request.param.name}")
    return gmid.load_table(request.param)


# Check values on and between grid points
def test_known_answers(table):
    assert gmid.at_gm_id(table, 12, "id_per_w_a_um") == pytest.approx(1e-6 * 10 ** 0.6, rel=1e-6)
    assert gmid.at_gm_id(table, 12, "ft_hz") == pytest.approx(1e9 * 10 ** 1.2, rel=1e-6)
    assert gmid.at_gm_id(table, 13.2, "id_per_w_a_um") == pytest.approx(1e-6 * 10 ** 0.525, rel=1e-6)
    assert gmid.at_gm_id(table, 13.2, "ft_hz") == pytest.approx(1e9 * 10 ** 1.05, rel=1e-6)
    assert gmid.at_gm_id(table, 13.2, "gm_gds") == pytest.approx(20.5, rel=1e-9)
    assert gmid.at_gm_id(table, 13.2, "vgs_v") == pytest.approx(0.525, rel=1e-9)
    assert table.vth == pytest.approx(0.4)


# Check the branch above the gm/ID peak is used
def test_strong_inversion_branch(table):
    assert gmid.at_gm_id(table, 6, "vgs_v") == pytest.approx(0.975, rel=1e-9)
    assert gmid.at_gm_id(table, 6, "gm_gds") == pytest.approx(29.5, rel=1e-9)


# Check the constant-current threshold
def test_constant_current_vth(table):
    assert gmid.constant_current_vth(table, 1e-6 * 10 ** 0.33) == pytest.approx(0.33, abs=1e-9)
    with pytest.raises(ValueError):
        gmid.constant_current_vth(table, 1e-3)


# Check out-of-range requests raise
def test_out_of_range(table):
    with pytest.raises(ValueError):
        gmid.at_gm_id(table, 25, "ft_hz")
    with pytest.raises(ValueError):
        gmid.at_gm_id(table, 3, "ft_hz")
    with pytest.raises(KeyError):
        gmid.at_gm_id(table, 12, "no_such_column")


# Check bad files raise clear errors
def test_missing_file():
    with pytest.raises(FileNotFoundError, match="does not exist"):
        gmid.load_table(CASES / "gmid_absent.csv")


def test_garbled_file():
    with pytest.raises(ValueError, match="row 7"):
        gmid.load_table(CASES / "gmid_garbled.csv")


def test_missing_column(tmp_path):
    text = SYNTHETIC.read_text().replace("ft_hz", "ft")
    path = tmp_path / "no_ft.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match="missing columns"):
        gmid.load_table(path)


# Check a table round-trips through the writer
def test_write_and_load(tmp_path, table):
    path = tmp_path / "copy.csv"
    gmid.write_table(path, table.columns, "# copy")
    copy = gmid.load_table(path)
    assert gmid.at_gm_id(copy, 13.2, "ft_hz") == pytest.approx(1e9 * 10 ** 1.05, rel=1e-5)
