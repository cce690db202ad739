import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.area import cell_area, read_cells

CASES = Path(__file__).parent / "cases"


def test_two_levels_add_each_copy():
    cells = read_cells((CASES / "area_two_level.spice").read_text())
    area = cell_area(cells, "top")
    assert area["mos"] == pytest.approx(8.0)
    assert area["mim"] == pytest.approx(200.0)
    assert area["rppd"] == pytest.approx(10.0)


def test_one_copy_alone():
    cells = read_cells((CASES / "area_two_level.spice").read_text())
    assert cell_area(cells, "pair") == pytest.approx({"mos": 4.0, "mim": 100.0})


def test_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="not closed"):
        read_cells((CASES / "area_unclosed.spice").read_text())


def test_unknown_cell_fails():
    cells = read_cells((CASES / "area_two_level.spice").read_text())
    with pytest.raises(ValueError, match="no subcircuit"):
        cell_area(cells, "missing_top")


def test_device_without_size_fails():
    cells = read_cells(".subckt top a vss\nxn a a vss vss sg13_lv_nmos w=1u\n.ends\n")
    with pytest.raises(ValueError, match="no w and l"):
        cell_area(cells, "top")


def test_unknown_model_fails():
    cells = read_cells(".subckt top a vss\nxq a a vss unknown_device w=1u l=1u\n.ends\n")
    with pytest.raises(ValueError, match="no known device"):
        cell_area(cells, "top")
