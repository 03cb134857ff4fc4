# ------------------------------------------------------------------
# test_rings.py : guard ring deck and its driver
# ------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

from tiguard import decks

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import deck_layouts as layouts  # noqa: E402

DRIVER  = ROOT / "klayout" / "rings.py"
GARBLED = ROOT / "tests" / "cases" / "garbled_layout.txt"

EXPECTED = {
    "RING_CLOSED":  0,
    "RING_PGAP":    1,
    "RING_NGAP":    1,
    "RING_NOPSD":   1,
    "RING_NONE":    2,
    "RING_POLYCUT": 1,
    "RING_OUTSIDE": 1,
    "RING_NBULAY":  2,
    "FILL_CLOSED":  0,
    "FILL_PGAP":    1,
    "FILL_EMPTY":   2,
}

CATEGORIES = ("pring_open", "pring_gate", "nring_open", "nring_gate", "nbulay", "gate")


def assert_failed(result):
    assert result.returncode != 0
    assert layouts.figures(result.stdout) == {}


# ---- every case in one run ---------------------------------------

@pytest.fixture(scope="module")
def library(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rings")
    gds    = layouts.project(folder, list(EXPECTED))
    for case in EXPECTED:
        layouts.write_ring_case(gds, case)

    stale = folder / "build" / "decks" / "rings" / "STALE.lyrdb"
    stale.parent.mkdir(parents=True)
    stale.write_text("left from an earlier run\n")

    result = layouts.run_driver(DRIVER, folder)
    return folder, result, layouts.figures(result.stdout)


def test_run_passes(library):
    folder, result, found = library
    assert result.returncode == 0, result.stderr
    assert found["undrawn"] == 0
    assert found["open"] == sum(EXPECTED.values())


@pytest.mark.parametrize("case", list(EXPECTED))
def test_case(library, case):
    folder, result, found = library
    assert result.returncode == 0, result.stderr
    assert found[f"{case}_open"] == EXPECTED[case]


def test_reports_kept(library):
    folder, result, found = library
    reports = folder / "build" / "decks" / "rings"
    assert sorted(path.stem for path in reports.glob("*.lyrdb")) == sorted(EXPECTED)


def test_poly_cut_opens_ring(library):
    folder, result, found = library
    report = folder / "build" / "decks" / "rings" / "RING_POLYCUT.lyrdb"
    counts = decks.read_report(report, CATEGORIES)
    assert counts["pring_open"] == 1
    assert counts["nring_open"] == counts["nring_gate"] == 0


def test_every_line_read(library):
    folder, result, found = library
    assert len(found) == len(result.stdout.splitlines()) - 1 == len(EXPECTED) + 2
    assert "netlist count: not run, SIGNOFF_NETLIST is not set" in result.stdout


# ---- sums and configuration --------------------------------------

@pytest.mark.parametrize("order", [("RING_NONE", "RING_PGAP"), ("RING_PGAP", "RING_NONE")])
def test_sum_both_orders(tmp_path, order):
    gds = layouts.project(tmp_path, list(order))
    for case in order:
        layouts.write_ring_case(gds, case)

    result = layouts.run_driver(DRIVER, tmp_path)
    assert result.returncode == 0, result.stderr
    assert layouts.figures(result.stdout) == {
        "open":           3,
        "RING_NONE_open": 2,
        "RING_PGAP_open": 1,
        "undrawn":        0,
    }
    names = [line.split(" = ")[0] for line in result.stdout.splitlines() if " = " in line]
    assert names[1:3] == [f"{case}_open" for case in order]


def test_undrawn_and_entry(tmp_path):
    layouts.project(tmp_path, ["RING_NBULAY", "LATCH_X1", "DFF_X1"],
                    undrawn=("LATCH_X1", "DFF_X1"),
                    entries=[("RING_NBULAY", "layouts/nbulay.gds")])
    (tmp_path / "layouts").mkdir()
    shutil.move(layouts.write_ring_case(tmp_path / "layouts", "RING_NBULAY"),
                tmp_path / "layouts" / "nbulay.gds")

    result = layouts.run_driver(DRIVER, tmp_path)
    assert result.returncode == 0, result.stderr
    assert "not drawn yet: LATCH_X1 DFF_X1" in result.stdout.splitlines()
    assert layouts.figures(result.stdout) == {"open": 2, "RING_NBULAY_open": 2, "undrawn": 2}


def run_with_schematic(folder, undrawn_text=None):
    # LATCH_X1 has a schematic and no layout
    gds = layouts.project(folder, ["RING_CLOSED", "LATCH_X1"])
    layouts.write_ring_case(gds, "RING_CLOSED")
    if undrawn_text is not None:
        (folder / "cells" / "undrawn.txt").write_text(undrawn_text)
    return layouts.run_driver(DRIVER, folder)


def test_schematic_listed_as_undrawn(tmp_path):
    result = run_with_schematic(tmp_path, "# sized, not drawn\nLATCH_X1  # latch\n")
    assert result.returncode == 0, result.stderr
    assert "not drawn yet: LATCH_X1" in result.stdout.splitlines()
    assert layouts.figures(result.stdout) == {"open": 0, "RING_CLOSED_open": 0, "undrawn": 1}


def test_schematic_not_listed_is_checked(tmp_path):
    # without the list, a schematic with no layout is a drawn cell whose layout is missing
    result = run_with_schematic(tmp_path)
    assert result.returncode == 1
    assert "LATCH_X1: cannot read layout" in result.stderr


# ---- failures ----------------------------------------------------

def test_garbled_layout(tmp_path):
    gds = layouts.project(tmp_path, ["RING_CLOSED", "RING_BAD"])
    layouts.write_ring_case(gds, "RING_CLOSED")
    shutil.copy(GARBLED, gds / "RING_BAD.gds")

    result = layouts.run_driver(DRIVER, tmp_path)
    assert_failed(result)
    assert "RING_BAD" in result.stderr
    assert "build/gds/RING_BAD.gds" in result.stderr


def test_truncated_layout(tmp_path):
    gds  = layouts.project(tmp_path, ["RING_CLOSED"])
    path = layouts.write_ring_case(gds, "RING_CLOSED")
    path.write_bytes(path.read_bytes()[:200])

    result = layouts.run_driver(DRIVER, tmp_path)
    assert_failed(result)
    assert "RING_CLOSED: klayout exited" in result.stderr


def test_missing_layout(tmp_path):
    layouts.project(tmp_path, ["RING_CLOSED"])

    result = layouts.run_driver(DRIVER, tmp_path)
    assert_failed(result)
    assert "RING_CLOSED" in result.stderr
    assert "build/gds/RING_CLOSED.gds" in result.stderr


def test_nothing_drawn(tmp_path):
    layouts.project(tmp_path, ["LATCH_X1"], undrawn=("LATCH_X1",))

    result = layouts.run_driver(DRIVER, tmp_path)
    assert_failed(result)
    assert "nothing was checked" in result.stderr


def test_no_klayout(tmp_path):
    gds = layouts.project(tmp_path, ["RING_CLOSED"])
    layouts.write_ring_case(gds, "RING_CLOSED")
    (tmp_path / "bin").mkdir()

    result = layouts.run_driver(DRIVER, tmp_path, path=tmp_path / "bin")
    assert_failed(result)
    assert "klayout is not on PATH" in result.stderr


# ---- stand-in klayout --------------------------------------------

REPORT_HEAD = "<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
DECLARED    = "".join(f"<category><name>{name}</name></category>" for name in CATEGORIES)
FULL_REPORT = REPORT_HEAD + f"<categories>{DECLARED}</categories><items/></report-database>\n"

FAKES = {
    "exit":     ("", 3, "", "klayout exited with 3"),
    "error":    (FULL_REPORT, 0, "ERROR: cannot save", "klayout reported an error"),
    "silent":   ("", 0, "", "was not written"),
    "garbage":  ("not xml at all", 0, "", "cannot be parsed"),
    "category": (FULL_REPORT.replace("<category><name>nbulay</name></category>", ""), 0, "",
                 "lacks categories nbulay"),
    "item":     (FULL_REPORT.replace("<items/>", "<items><item><category>stray</category></item></items>"), 0, "",
                 "cannot be read"),
}


@pytest.mark.parametrize("fault", list(FAKES))
def test_klayout_faults(tmp_path, fault):
    text, code, complaint, message = FAKES[fault]
    gds = layouts.project(tmp_path, ["RING_CLOSED"])
    layouts.write_ring_case(gds, "RING_CLOSED")

    binary = tmp_path / "bin" / "klayout"
    binary.parent.mkdir()
    binary.write_text("\n".join([
        f"#!{sys.executable}",
        "import sys",
        "report = [item[7:] for item in sys.argv if item.startswith('report=')][0]",
        f"text = {text!r}",
        "if text:",
        "    open(report, 'w').write(text)",
        f"print({complaint!r}, file=sys.stderr)",
        f"sys.exit({code})",
    ]) + "\n")
    binary.chmod(0o755)

    result = layouts.run_driver(DRIVER, tmp_path, path=binary.parent)
    assert_failed(result)
    assert message in result.stderr


# ---- count against the extracted netlist -------------------------

NETLIST = """* RING_CLOSED, extracted
.subckt RING_CLOSED VDD VSS
X0 a g VSS VSS sg13_lv_nmos w=0.74u l=0.13u
{more}.ends RING_CLOSED
"""


@pytest.mark.parametrize("more, passes", [
    ("X1 b g VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n", True),
    ("", False),
    ("X1 b g VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nX2 c g VDD VDD sg13_lv_pmos w=1.12u l=0.13u\n", False),
])
def test_gates_against_netlist(tmp_path, more, passes):
    gds = layouts.project(tmp_path, ["RING_CLOSED"])
    layouts.write_ring_case(gds, "RING_CLOSED")
    netlist = tmp_path / "RING_CLOSED.spice"
    netlist.write_text(NETLIST.format(more=more))

    result = layouts.run_driver(DRIVER, tmp_path, netlist=netlist)
    if passes:
        assert result.returncode == 0, result.stderr
        assert "netlist count: RING_CLOSED has 2 gates and 2 extracted devices" in result.stdout
    else:
        assert_failed(result)
        assert "RING_CLOSED: the deck found 2 gates" in result.stderr


@pytest.mark.parametrize("text, words", [
    ("X0 a g VSS VSS sg13_lv_nmos\n", "holds no .subckt"),
    (".subckt OTHER_X1 VDD VSS\n.ends\n", "OTHER_X1: the extracted netlist names a cell that is not drawn"),
])
def test_garbled_netlist(tmp_path, text, words):
    gds = layouts.project(tmp_path, ["RING_CLOSED"])
    layouts.write_ring_case(gds, "RING_CLOSED")
    netlist = tmp_path / "bad.spice"
    netlist.write_text(text)

    result = layouts.run_driver(DRIVER, tmp_path, netlist=netlist)
    assert_failed(result)
    assert words in result.stderr


def test_missing_netlist(tmp_path):
    gds = layouts.project(tmp_path, ["RING_CLOSED"])
    layouts.write_ring_case(gds, "RING_CLOSED")

    result = layouts.run_driver(DRIVER, tmp_path, netlist=tmp_path / "absent.spice")
    assert_failed(result)
    assert "cannot read the extracted netlist" in result.stderr


# ---- run folder --------------------------------------------------

def test_run_folder_per_signoff_run(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    first, second = tmp_path / "typ", tmp_path / "slow"
    monkeypatch.setenv("SIGNOFF_DIR", str(first))
    one = decks.run_folder("rings")
    (one / "INV_X1.lyrdb").write_text("kept\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(second))
    two = decks.run_folder("rings")
    assert one == first / "decks" / "rings" and two == second / "decks" / "rings"
    assert (one / "INV_X1.lyrdb").read_text() == "kept\n"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert decks.run_folder("rings") == Path("build") / "decks" / "rings"
