# ------------------------------------------------------------------
# test_compare.py : datasheet table against the kit
# ------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from tiguard import compare
from tiguard.liberty import LibertyError, read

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
