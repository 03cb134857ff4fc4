# ------------------------------------------------------------------
# test_liberty.py : Liberty reader and boolean functions
# ------------------------------------------------------------------

import itertools
import os
from pathlib import Path

import numpy as np
import pytest

from tiguard import liberty
from tiguard.liberty import Function, LibertyError

CASES   = Path(__file__).resolve().parent / "cases" / "liberty"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def kit_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: the kit library cannot be read"
    return Path(root)


# ---- hand-written library ----------------------------------------

def test_small_library():
    library = liberty.read(CASES / "small.lib")
    assert library.kind == "library"
    assert library.name == "small_typ"

    # simple and complex attributes
    assert library.attrs["delay_model"] == "table_lookup"
    assert library.attrs["time_unit"] == "1ns"
    assert library.attrs["nom_voltage"] == 1.2
    assert library.attrs["comment"] == "inverter, nand and filler; commas kept"
    assert ("capacitive_load_unit", ["1", "pf"]) in library.complex

    # last statement without its semicolon
    template = library.find("lu_table_template", "delay_2x3")
    assert ("index_2", ["0.001, 0.01, 0.1"]) in template.complex
    assert library.find("cell", "FILL_X1").attrs == {"area": 1.8}

    # nested groups
    cell = library.find("cell", "NAND2_X1")
    assert cell.attrs["area"] == 7.2576
    assert [pin.name for pin in cell.all("pin")] == ["A", "B", "Y"]
    assert cell.find("pin", "Z") is None
    output = cell.find("pin", "Y")
    assert output.attrs["function"] == "!(A&B)"

    # tables, a 1-row one included
    timing = output.find("timing")
    assert timing.args == []
    assert ("values", ["1, 2, 3", "4, 5, 6"]) in timing.find("cell_rise").complex
    assert np.array_equal(timing.table("cell_rise"), [[1, 2, 3], [4, 5, 6]])
    assert timing.table("cell_fall").shape == (1, 1)
    with pytest.raises(LibertyError, match="rise_transition"):
        timing.table("rise_transition")


def test_kit_library():
    path = kit_root() / KIT_LIB
    assert path.is_file(), f"{path} is missing"
    library = liberty.read(path)

    cell = library.find("cell", "sg13g2_inv_1")
    assert cell is not None
    assert cell.attrs["area"] == 5.4432

    timing = cell.find("pin", "Y").find("timing")
    assert timing.attrs["related_pin"] == "A"
    table = timing.table("cell_rise")
    assert table.shape == (7, 7)
    assert table[0, 0] == 0.0205647

    # quoted string continued over lines
    gate = library.find("cell", "sg13g2_lgcp_1").find("statetable")
    assert gate.args == ["CLK GATE", "int_GATE"]
    assert "\\" not in gate.attrs["table"]


# ---- garbled text ------------------------------------------------

@pytest.mark.parametrize("text, line, words", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n}\n",  5, "missing '}'"),
    ("library (x) {\n  area : 1;\n}\n}\n",               4, "after the library"),
    ("",                                                1, "empty text"),
    ("  /* nothing */\n\n",                             3, "empty text"),
    ("library (x) {\n  area 5.0;\n}\n",                 2, "neither ':' nor '('"),
    ("cell (x) {\n  area : 1;\n}\n",                    1, "library"),
    ("library (x) {\n  area : 1\n  cell_footprint : inv;\n}\n", 3, "';'"),
    ("library (x) {\n  comment : \"open;\n}\n",         2, "not closed"),
    ("library (x) {\n  /* open\n}\n",                   2, "not closed"),
    ("library (x) {\n  index_1 (\"1\" \"2\");\n}\n",    2, "',' or ')'"),
])
def test_garbled_text(text, line, words):
    with pytest.raises(LibertyError) as error:
        liberty.parse(text)
    message = str(error.value)
    assert f"line {line}:" in message
    assert words in message


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="absent.lib"):
        liberty.read(tmp_path / "absent.lib")


# ---- boolean functions -------------------------------------------

def test_aoi21_truth_table():
    function = Function("!((A1&A2)|B)")
    assert function.inputs() == ["A1", "A2", "B"]
    assert function.text == "!((A1&A2)|B)"
    for a1, a2, b in itertools.product((0, 1), repeat=3):
        values = {"A1": a1, "A2": a2, "B": b}
        assert function.evaluate(values) == (not ((a1 and a2) or b))
    assert function.evaluate({"A1": 1, "A2": 1, "B": 0}) is False


def rows(*names):
    for bits in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, bits))


@pytest.mark.parametrize("text, same", [
    ("A'",       "!A"),
    ("A B",      "A&B"),
    ("A*B",      "A&B"),
    ("A+B",      "A|B"),
    ("A|B&C",    "A|(B&C)"),
    ("A^B&C",    "A^(B&C)"),
    ("A|B^C",    "A|(B^C)"),
    ("!A&B",     "(!A)&B"),
    ("(A B)'+C", "!(A&B)|C"),
])
def test_same_function(text, same):
    function, reference = Function(text), Function(same)
    assert function.inputs() == reference.inputs()
    for values in rows(*reference.inputs()):
        assert function.evaluate(values) == reference.evaluate(values)


def test_precedence_differs_from_left_to_right():
    values = {"A": 1, "B": 1, "C": 0}
    assert Function("A|B&C").evaluate({"A": 1, "B": 0, "C": 0}) is True
    assert Function("A^B&C").evaluate(values) is True
    assert Function("(A^B)&C").evaluate(values) is False


def test_constants_and_verilog():
    assert Function("1").evaluate({}) is True
    assert Function("0").inputs() == []
    assert Function("!((A1&A2)|B)").verilog() == "~((A1 & A2) | B)"
    assert Function("!(A)").verilog() == "~A"
    assert Function("(!S*A0)+(S*A1)").verilog() == "(~S & A0) | (S & A1)"
    assert Function("A''").verilog() == "~(~A)"
    assert Function("0").verilog() == "1'b0"


@pytest.mark.parametrize("text", ["A&", "(A", "A B)", "", "A ? B", "A&&B", "2"])
def test_garbled_function(text):
    with pytest.raises(LibertyError):
        Function(text)


def test_missing_value():
    with pytest.raises(LibertyError, match="B"):
        Function("A&B").evaluate({"A": 1})
