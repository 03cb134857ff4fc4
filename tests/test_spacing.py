# ------------------------------------------------------------------
# test_spacing.py : pair spacing deck and its driver
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from tiguard import decks, draw
from tiguard.__main__ import build
from tiguard.netlist import NetlistError, parse_pairs

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import deck_layouts as layouts  # noqa: E402

DRIVER  = ROOT / "klayout" / "spacing.py"
CASES   = ROOT / "tests" / "cases" / "spacing"
GARBLED = ROOT / "tests" / "cases" / "garbled_layout.txt"
KIT     = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"

CATEGORIES = ("short", "missing")
FIGURE     = re.compile(r"^(\w+) = (\d+(?:\.\d+)?)$")

# ---- small layouts (nm) ------------------------------------------

LAYERS = {
    "activ":      (1, 0),
    "gatpoly":    (5, 0),
    "cont":       (6, 0),
    "metal1":     (8, 0),
    "metal1_pin": (8, 2),
    "metal1_txt": (8, 25),
    "metal2":     (10, 0),
    "psd":        (14, 0),
    "via1":       (19, 0),
}

FINGER = 1000
STEP   = 5
GATE   = (435, 565)


class Drawing:
    def __init__(self, name, mirror=False):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top   = self.layout.create_cell(name)
        self.cell  = self.top
        self.trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0)

    def child(self, name):
        self.cell = self.layout.create_cell(name)
        self.top.insert(db.CellInstArray(self.cell.cell_index(), db.Trans()))

    def box(self, layer, left, bottom, right, top):
        shapes = self.cell.shapes(self.layout.layer(*LAYERS[layer]))
        shapes.insert(db.Box(left, bottom, right, top).transformed(self.trans))

    def port(self, net, x, y):
        self.box("metal1_pin", x - 50, y - 50, x + 50, y + 50)
        shapes = self.cell.shapes(self.layout.layer(*LAYERS["metal1_txt"]))
        shapes.insert(db.Text(net, db.Trans(x, y)).transformed(self.trans))


def finger(drawing, x, left, right, y=0):
    drawing.box("activ", x, y, x + FINGER, y + 740)
    drawing.box("gatpoly", x + GATE[0], y - 180, x + GATE[1], y + 1000)
    drawing.box("gatpoly", x + 400, y + 1000, x + 600, y + 1300)
    drawing.box("cont", x + 420, y + 1070, x + 580, y + 1230)
    drawing.box("metal1", x + 380, y + 1030, x + 620, y + 1270)
    for side, net in ((x + 140, left), (x + 700, right)):
        drawing.box("cont", side, y + 290, side + 160, y + 450)
        drawing.box("metal1", side - 40, y + 200, side + 200, y + 540)
        if net == "VSS":
            drawing.box("metal1", side - 40, -1100, side + 200, y + 540)


def draw_space(path, name, gap, lift=None, mirror=False, far_first=False, second=True, child=False):
    # Y2 ends at x 1000; Y1 starts gap and gap + 2000 to its right, and
    # with a lift, Y2 sits that far above the top of Y1.
    drawing = Drawing(name, mirror)
    near    = FINGER + gap
    far     = near + 2 * FINGER
    y       = 0 if lift is None else 740 + lift
    if second:
        if child:
            drawing.child("Y2_FINGER")
        finger(drawing, 0, "VSS", "Y2", y)
        drawing.port("A2", 500, y + 1150)
        drawing.port("Y2", 780, y + 370)
        drawing.cell = drawing.top

    for x in (far, near) if far_first else (near, far):
        finger(drawing, x, "Y1", "VSS")

    # gates of Y1 on Metal1, drains on Metal2
    drawing.box("metal1", near + 380, 1030, far + 620, 1270)
    for x in (near, far):
        drawing.box("via1", x + 125, 275, x + 315, 465)
    drawing.box("metal2", near + 100, 250, far + 340, 490)
    drawing.port("A1", near + 500, 1150)
    drawing.port("Y1", near + 220, 370)

    # p+ tap and VSS rail under the fingers
    left, right = (-200 if second else near - 200), far + FINGER + 200
    drawing.box("activ", left, -1100, right, -800)
    drawing.box("psd", left - 100, -1200, right + 100, -700)
    drawing.box("metal1", left, -1100, right, -800)
    for x in range(left + 100, right - 260, 500):
        drawing.box("cont", x, -1030, x + 160, -870)
    drawing.port("VSS", left + 200, -950)

    drawing.layout.write(str(path))
    return path


# ---- test projects -----------------------------------------------

def space_cell(folder, name, pairs, **drawing):
    cdl = (CASES / "SPACE_X1.cdl").read_text().replace("SPACE_X1", name)
    (folder / "cells" / f"{name}.cdl").write_text(cdl)
    (folder / "cells" / f"{name}.pairs").write_text(pairs)
    return draw_space(folder / "build" / "gds" / f"{name}.gds", name, **drawing)


def space_project(folder, cases, others=(), undrawn=()):
    layouts.project(folder, list(cases) + list(others), undrawn=undrawn)
    for name, (pairs, drawing) in cases.items():
        space_cell(folder, name, pairs, **drawing)


def run_driver(folder, *arguments, path=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = str(path)
    arguments = arguments or ("signoff.toml",)
    return subprocess.run([sys.executable, str(DRIVER), *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True, timeout=300)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def assert_failed(result):
    assert result.returncode != 0
    assert figures(result.stdout) == {}


PAIR = "# node node distance\nY1 Y2 0.6\n"

# ---- pair list reader --------------------------------------------

def test_parse_pairs(tmp_path):
    path = tmp_path / "CELL_X1.pairs"
    path.write_text("# node node um\n\nqint  QINT_b 2.0  # storage\nA B 0.3\n")
    assert parse_pairs(path) == [("QINT", "QINT_B", 2000, 3), ("A", "B", 300, 4)]

    path.write_text("A B 0.3\nA B\n")
    with pytest.raises(NetlistError, match="CELL_X1: .* line 2 is not 'NODE NODE DISTANCE'"):
        parse_pairs(path)


# ---- exact distance ----------------------------------------------
# SPACE_SLANT is exactly 0.6 um away corner to corner (0.36 by 0.48).

@pytest.fixture(scope="module")
def exact(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spacing")
    space_project(folder, {
        "SPACE_EXACT": (PAIR, {"gap": 600}),
        "SPACE_SHORT": (PAIR, {"gap": 600 - STEP}),
        "SPACE_SLANT": (PAIR, {"gap": 360, "lift": 480}),
    }, others=["PLAIN_X1", "LATCH_X1"], undrawn=["LATCH_X1"])
    return folder, run_driver(folder)


def test_exact_and_one_step_short(exact):
    folder, result = exact
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "short":                1,
        "missing":              0,
        "SPACE_EXACT_Y1_Y2_um": 0.6,
        "SPACE_SHORT_Y1_Y2_um": 0.595,
        "SPACE_SLANT_Y1_Y2_um": 0.6,
    }
    assert "not drawn yet: LATCH_X1" in result.stdout.splitlines()


def test_short_markers(exact):
    folder, result = exact
    reports = folder / "build" / "decks" / "spacing"
    assert decks.read_report(reports / "SPACE_EXACT.lyrdb", CATEGORIES) == {"short": 0, "missing": 0}
    assert decks.read_report(reports / "SPACE_SHORT.lyrdb", CATEGORIES) == {"short": 1, "missing": 0}
    assert decks.read_report(reports / "SPACE_SLANT.lyrdb", CATEGORIES) == {"short": 0, "missing": 0}
    assert not (reports / "PLAIN_X1.lyrdb").exists()


# ---- missing nodes -----------------------------------------------

@pytest.mark.parametrize("pairs, drawing, found, reason", [
    pytest.param(PAIR + "Y1 QN 0.6\n", {"gap": 600}, {"SPACE_CASE_Y1_Y2_um": 0.6},
                 "node QN missing, the schematic has no net QN", id="schematic"),
    pytest.param(PAIR, {"gap": 600, "second": False}, {},
                 "node Y2 missing, net Y2 matches no layout net", id="layout"),
])
def test_missing_node(tmp_path, pairs, drawing, found, reason):
    space_project(tmp_path, {"SPACE_CASE": (pairs, drawing)})

    result = run_driver(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"short": 0, "missing": 1, **found}
    assert f"SPACE_CASE: {reason}" in result.stdout.splitlines()


# ---- least of several pieces -------------------------------------

def test_least_distance_both_orders(tmp_path):
    # Y1 has a near and a far piece, drawn near first and far first;
    # SPACE_CHILD holds the whole Y2 device, port label too, in a subcell.
    pairs = "Y1 Y2 1.0\nY2 Y1 1.0\n"
    space_project(tmp_path, {
        "SPACE_NEAR":  (pairs, {"gap": 600}),
        "SPACE_FAR":   (pairs, {"gap": 600, "mirror": True, "far_first": True}),
        "SPACE_CHILD": (pairs, {"gap": 600, "far_first": True, "child": True}),
    })

    result = run_driver(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "short":   6,
        "missing": 0,
        **{f"{name}_{pair}_um": 0.6 for name in ("SPACE_NEAR", "SPACE_FAR", "SPACE_CHILD")
           for pair in ("Y1_Y2", "Y2_Y1")},
    }


# ---- failures ----------------------------------------------------

def test_garbled_layout(tmp_path):
    space_project(tmp_path, {"SPACE_GOOD": (PAIR, {"gap": 600}), "SPACE_BAD": (PAIR, {"gap": 600})})
    shutil.copy(GARBLED, tmp_path / "build" / "gds" / "SPACE_BAD.gds")

    result = run_driver(tmp_path)
    assert_failed(result)
    assert "SPACE_BAD: layout build/gds/SPACE_BAD.gds is not a GDSII or OASIS stream" in result.stderr


def test_truncated_layout(tmp_path):
    space_project(tmp_path, {"SPACE_CASE": (PAIR, {"gap": 600})})
    path = tmp_path / "build" / "gds" / "SPACE_CASE.gds"
    path.write_bytes(path.read_bytes()[:200])

    result = run_driver(tmp_path)
    assert_failed(result)
    assert "SPACE_CASE: klayout exited" in result.stderr


@pytest.mark.parametrize("pairs, message", [
    pytest.param("Y1 Y2\n", "line 1 is not 'NODE NODE DISTANCE'", id="short"),
    pytest.param(PAIR + "Y1 Y2 0.6 0.7\n", "line 3 is not 'NODE NODE DISTANCE'", id="long"),
    pytest.param(PAIR + "Y1 Y2 far\n", "line 3 is not 'NODE NODE DISTANCE'", id="word"),
    pytest.param(PAIR + "Y1 Y2 0.6\n", "line 3 repeats the pair of line 2", id="twice"),
    pytest.param("# nothing\n", "lists no pair", id="empty"),
])
def test_garbled_pairs(tmp_path, pairs, message):
    space_project(tmp_path, {"SPACE_CASE": (pairs, {"gap": 600})})

    result = run_driver(tmp_path)
    assert_failed(result)
    assert message in result.stderr


def test_nothing_measured(tmp_path):
    layouts.project(tmp_path, ["PLAIN_X1"])

    result = run_driver(tmp_path)
    assert_failed(result)
    assert "nothing was measured" in result.stderr


def test_no_klayout(tmp_path):
    space_project(tmp_path, {"SPACE_CASE": (PAIR, {"gap": 600})})
    (tmp_path / "bin").mkdir()

    result = run_driver(tmp_path, path=tmp_path / "bin")
    assert_failed(result)
    assert "klayout is not on PATH" in result.stderr


# ---- stand-in klayout --------------------------------------------

DECLARED = "".join(f"<category><name>{name}</name></category>" for name in CATEGORIES)
REPORT   = f"<report-database><categories>{DECLARED}</categories><items/></report-database>\n"
RESULTS  = "cell SPACE_CASE match\npair Y1 Y2 600 600.000 kept\nend 1\n"

FAKES = {
    "crash":     (REPORT, RESULTS, 3, "klayout exited with 3"),
    "silent":    (REPORT, None, 0, "were not written"),
    "unparsed":  (REPORT, RESULTS.replace("kept", "fine"), 0, "line 2 cannot be read"),
    "early":     (REPORT, RESULTS.replace("end 1\n", ""), 0, "end early"),
    "unanswered": (REPORT, "cell SPACE_CASE match\nend 1\n", 0, "answer 0 of 1 pairs"),
    "markers":   (REPORT, RESULTS.replace("kept", "short"), 0, "report holds 0 short"),
}


@pytest.mark.parametrize("fault", list(FAKES))
def test_klayout_faults(tmp_path, fault):
    report, results, code, message = FAKES[fault]
    space_project(tmp_path, {"SPACE_CASE": (PAIR, {"gap": 600})})

    binary = tmp_path / "bin" / "klayout"
    binary.parent.mkdir()
    binary.write_text("\n".join([
        f"#!{sys.executable}",
        "import sys",
        "values = dict(item.split('=', 1) for item in sys.argv if '=' in item)",
        f"open(values['report'], 'w').write({report!r})",
        f"if {results!r} is not None:",
        f"    open(values['results'], 'w').write({results!r})",
        f"sys.exit({code})",
    ]) + "\n")
    binary.chmod(0o755)

    result = run_driver(tmp_path, path=binary.parent)
    assert_failed(result)
    assert message in result.stderr


def test_usage(tmp_path):
    result = run_driver(tmp_path, "signoff.toml", "--cell", "SPACE_CASE")
    assert result.returncode == 2
    assert figures(result.stdout) == {}


# ---- kit latch ---------------------------------------------------

def test_kit_latch_inner_nodes(tmp_path):
    # sg13g2_dlhq_1 carries labels on its ports only
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit latch cannot be read"
    result = run_driver(tmp_path, "--cell", "sg13g2_dlhq_1",
                        "--layout", str(KIT / "gds" / "sg13g2_stdcell.gds"),
                        "--schematic", str(KIT / "cdl" / "sg13g2_stdcell.cdl"),
                        "--pairs", str(CASES / "sg13g2_dlhq_1.pairs"))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"short": 1, "missing": 0, "sg13g2_dlhq_1_QINT_QINT_B_um": 0.795}


# ---- generated cell ----------------------------------------------

def box_distance(first, second):
    dx = max(first.left - second.right, second.left - first.right, 0)
    dy = max(first.bottom - second.top, second.bottom - first.top, 0)
    return (dx * dx + dy * dy) ** 0.5


def generated(tmp_path, cdl):
    # Draw a case cell with the generator and measure it with the deck
    cell, template, placement, layout, metal = build(str(cdl))
    gds = tmp_path / f"{cell.name}.gds"
    draw.write_gds(layout, str(gds))
    result = run_driver(tmp_path, "--cell", cell.name, "--layout", str(gds),
                        "--schematic", str(cdl), "--pairs", str(cdl.with_suffix(".pairs")))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["short"] == found["missing"] == 0
    return cell, template, placement, found


def placed_distance(placement, first, second):
    boxes = {net: [box for name, box in placement.diffusion if name == net] for net in (first, second)}
    return min(box_distance(one, two) for one in boxes[first] for two in boxes[second])


def test_generated_cell(tmp_path):
    cell, template, placement, found = generated(tmp_path, CASES / "INVPAIR_X1.cdl")
    assert cell.pairs == [("Y1", "Y2", 300)]
    least = placed_distance(placement, "Y1", "Y2")
    assert abs(found["INVPAIR_X1_Y1_Y2_um"] * 1000 - least) <= 10


def test_generated_gap(tmp_path):
    # a pair that the place step meets by opening a gap between columns
    cell, template, placement, found = generated(tmp_path, ROOT / "tests" / "cases" / "GAP_X1.cdl")
    assert placement.pair_gaps
    least = placed_distance(placement, "Y1", "Y2")
    assert 2500 <= least < 2500 + template.pitch_m2 // 2
    assert abs(found["GAP_X1_Y1_Y2_um"] * 1000 - least) <= 10
    assert placed_distance(placement, "Y1", "Y3") < least - 500


# ---- extracted netlist under signoff -----------------------------

def load_driver():
    import importlib.util
    spec = importlib.util.spec_from_file_location("spacing_driver", DRIVER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def netlist_case(tmp_path, nets):
    path = tmp_path / "extracted.spice"
    path.write_text("* TWO_X1, extracted\n.subckt TWO_X1 A Y VDD VSS\n"
                    f"X0 {nets} A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends TWO_X1\n")
    return path


def outcomes(driver):
    job = driver.Job(decks.Cell("TWO_X1", Path("TWO_X1.gds")), Path("TWO_X1.cdl"),
                     (("Y", "N1", 600, 1),))
    return {job: driver.Outcome(True)}


def test_listed_nodes_in_the_extracted_netlist(tmp_path, monkeypatch, capsys):
    driver = load_driver()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_case(tmp_path, "Y N1")))
    driver.cross_check(outcomes(driver))
    assert "TWO_X1 holds all 2 listed nodes" in capsys.readouterr().out

    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist_case(tmp_path, "Y N2")))
    with pytest.raises(decks.DeckError, match="no net N1"):
        driver.cross_check(outcomes(driver))

    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    with pytest.raises(decks.DeckError, match="cannot read"):
        driver.cross_check(outcomes(driver))


def test_extracted_netlist_of_another_cell(tmp_path, monkeypatch):
    driver = load_driver()
    path = netlist_case(tmp_path, "Y N1")
    path.write_text(path.read_text().replace("TWO_X1", "OTHER_X1"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(path))
    with pytest.raises(decks.DeckError, match="no pair list"):
        driver.cross_check(outcomes(driver))
