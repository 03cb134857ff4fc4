# ------------------------------------------------------------------
# test_gates.py : bent gate deck and its driver
# ------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

from tiguard import decks
from tiguard.rules import load, value

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import deck_layouts as layouts  # noqa: E402

DRIVER  = ROOT / "klayout" / "gates.py"
DECK    = ROOT / "klayout" / "gates.drc"
GARBLED = ROOT / "tests" / "cases" / "garbled_layout.txt"

EXPECTED = {
    "GATE_STRAIGHT": 0,
    "GATE_EXACT":    0,
    "GATE_SHORTLOW": 1,
    "GATE_SHORTTOP": 1,
    "GATE_BENT":     1,
    "GATE_TURN":     1,
    "GATE_STOPS":    1,
    "GATE_NOTCH":    1,
    "GATE_HEAD":     0,
    "GATE_TWO":      2,
    "GATE_FRAMED":   0,
    "GATE_NONE":     0,
}


@pytest.fixture(scope="module")
def gat_c():
    return value(load(), "Gat.c")


# ---- every case in one run ---------------------------------------

@pytest.fixture(scope="module")
def library(tmp_path_factory, gat_c):
    folder = tmp_path_factory.mktemp("gates")
    gds    = layouts.project(folder, list(EXPECTED))
    for case in EXPECTED:
        layouts.write_gate_case(gds, case, gat_c)

    result = layouts.run_driver(DRIVER, folder)
    return folder, result, layouts.figures(result.stdout)


def test_run_passes(library):
    folder, result, found = library
    assert result.returncode == 0, result.stderr
    assert found["undrawn"] == 0
    assert found["bent"] == sum(EXPECTED.values())
    assert len(found) == len(result.stdout.splitlines()) - 1 == len(EXPECTED) + 2


@pytest.mark.parametrize("case", list(EXPECTED))
def test_case(library, case):
    folder, result, found = library
    assert result.returncode == 0, result.stderr
    assert found[f"{case}_bent"] == EXPECTED[case]


@pytest.mark.parametrize("order", [("GATE_TWO", "GATE_BENT"), ("GATE_BENT", "GATE_TWO")])
def test_sum_both_orders(tmp_path, gat_c, order):
    gds = layouts.project(tmp_path, [*order, "LATCH_X1"], undrawn=("LATCH_X1",))
    for case in order:
        layouts.write_gate_case(gds, case, gat_c)

    result = layouts.run_driver(DRIVER, tmp_path)
    assert result.returncode == 0, result.stderr
    assert layouts.figures(result.stdout) == {
        "bent":           3,
        "GATE_TWO_bent":  2,
        "GATE_BENT_bent": 1,
        "undrawn":        1,
    }
    lines = [line for line in result.stdout.splitlines() if line.endswith(("_bent = 1", "_bent = 2"))]
    assert [line.split(" = ")[0] for line in lines] == [f"{case}_bent" for case in order]


# ---- failures ----------------------------------------------------

def test_garbled_layout(tmp_path, gat_c):
    gds = layouts.project(tmp_path, ["GATE_BAD", "GATE_STRAIGHT"])
    layouts.write_gate_case(gds, "GATE_STRAIGHT", gat_c)
    shutil.copy(GARBLED, gds / "GATE_BAD.gds")

    result = layouts.run_driver(DRIVER, tmp_path)
    assert result.returncode != 0
    assert layouts.figures(result.stdout) == {}
    assert "GATE_BAD" in result.stderr
    assert "build/gds/GATE_BAD.gds" in result.stderr


def test_deck_needs_number(tmp_path, gat_c):
    path = layouts.write_gate_case(tmp_path, "GATE_STRAIGHT", gat_c)
    deck = decks.Deck("gates", DECK, ("bent", "gate"), None, "bent")
    cell = decks.Cell("GATE_STRAIGHT", path)

    with pytest.raises(decks.DeckError, match="klayout exited"):
        decks.run_deck(shutil.which("klayout"), deck, cell, tmp_path, {"gat_c": "wide"})
