# ------------------------------------------------------------------
# test_compare.py : datasheet table against the kit
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from tiguard import compare
from tiguard.liberty import LibertyError, parse, read

ROOT  = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "compare"


def case_cell(name):
    return compare.cell_of(read(CASES / name), "CASE_X1", name)


# ---- figures -----------------------------------------------------

@pytest.mark.parametrize("name", ["slow_first.lib", "slow_last.lib"])
def test_centre_entry_of_slowest_group(name):
    values = compare.figures(case_cell(name), "A")
    assert values["rise"] == pytest.approx(533.0)
    assert values["fall"] == pytest.approx(333.0)
    assert values["cap"] == pytest.approx(2.5)
    assert values["area"] == 4.5 and values["leakage"] == 12.5


def test_missing_capacitance_fails():
    with pytest.raises(LibertyError, match="no capacitance on A"):
        compare.figures(case_cell("no_cap.lib"), "A")


def test_missing_arc_fails():
    with pytest.raises(LibertyError, match="no arc from B"):
        compare.figures(case_cell("slow_first.lib"), "B")


def test_missing_cell_fails():
    with pytest.raises(LibertyError, match="has no cell NONE_X1"):
        compare.cell_of(read(CASES / "slow_first.lib"), "NONE_X1", "slow_first.lib")


def test_missing_library_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert compare.main(["--root", str(ROOT)]) == 1
    assert "compare:" in capsys.readouterr().err


# ---- committed table ---------------------------------------------

def test_datasheet_table_current():
    own, kit = compare.paths(ROOT, os.environ["PDK_ROOT"])
    committed = (ROOT / "doc" / "kit_comparison.rst").read_text()
    assert committed == compare.rst_table(compare.rows(own, kit))


# ---- latch table -----------------------------------------------------

def test_latch_figures_take_each_table_at_its_entry():
    values = compare.latch_figures(compare.cell_of(read(CASES / "latch.lib"), "CASE_X1", "latch.lib"), "G")
    assert values["data"] == pytest.approx((110.0, 120.0))
    assert values["enable"] == pytest.approx((130.0, 140.0))
    assert values["setup_falling"] == pytest.approx((210.0, 220.0))
    assert values["hold_falling"] == pytest.approx((-230.0, -240.0))
    assert values["width"] == pytest.approx(250.0)


def test_latch_without_a_hold_group_fails():
    text = (CASES / "latch.lib").read_text().replace("hold_falling", "hold_rising")
    cell = compare.cell_of(parse(text), "CASE_X1", "latch.lib")
    with pytest.raises(LibertyError, match="pin D has no hold_falling timing group related to G"):
        compare.latch_figures(cell, "G")


def test_latch_table_current():
    own, kit = compare.paths(ROOT, os.environ["PDK_ROOT"])
    committed = (ROOT / "doc" / "latch_comparison.rst").read_text()
    assert committed == compare.latch_table(compare.latch_rows(own, kit))
