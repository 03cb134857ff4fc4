# ------------------------------------------------------------------
# test_capture.py : capture path figures, deck and second measurement
# ------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

from tiguard import spice

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "capture"
VDD    = 1.2
CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)

# 50% crossings of G opening twice, then of D rising and falling, ns
EVENTS = (4.05, 9.05, 13.55, 18.55)

SIZINGS = {"x1": ("x1.ce", "x1.c1", "x1.c2", "qn1"),
           "hard": ("xh.ce", "xh.c1", "xh.c2", "qnh")}

spec = importlib.util.spec_from_file_location("capture", ROOT / "benches" / "capture.py")
capture = importlib.util.module_from_spec(spec)
spec.loader.exec_module(capture)


def need_simulator():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit models cannot be read"


# ---- printed figures ---------------------------------------------

GOOD = (CASES / "good.txt").read_text()


def test_good_log():
    found = capture.figures(GOOD)
    assert list(found) == [f"{sizing}_{name}" for sizing in ("x1", "hard") for name in capture.NAMES]
    assert found["x1_g_to_ce_ps"] == 339.241
    assert found["x1_race_ps"] == 534.951
    assert found["hard_g_to_settled_ps"] == 772.959
    assert found["hard_race_ps"] == 589.75


def test_largest_finite_figure_passes():
    text = GOOD.replace("capture.x1_d_to_ce_ps = 300.14", "capture.x1_d_to_ce_ps = 1.7e308")
    assert capture.figures(text)["x1_d_to_ce_ps"] == 1.7e308


def test_missing_figure_fails():
    text = GOOD.replace("capture.hard_race_ps = 589.75\n", "")
    with pytest.raises(spice.SpiceError, match=r"printed no value for capture\.hard_race_ps$"):
        capture.figures(text)


def test_empty_value_is_missing():
    # ngspice echoes nothing after the = when the vector was never made
    text = GOOD.replace("capture.x1_g_to_qn_ps = 451.942", "capture.x1_g_to_qn_ps = ")
    with pytest.raises(spice.SpiceError, match=r"printed no value for capture\.x1_g_to_qn_ps$"):
        capture.figures(text)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_figure_not_finite_fails(value):
    text = GOOD.replace("capture.hard_d_to_settled_ps = 732.4", f"capture.hard_d_to_settled_ps = {value}")
    with pytest.raises(spice.SpiceError, match=r"capture\.hard_d_to_settled_ps = -?(nan|inf) is not finite"):
        capture.figures(text)


@pytest.mark.parametrize("value", ["451.942ps", "$&gqn", "4.5.1"])
def test_figure_not_a_number_fails(value):
    text = GOOD.replace("capture.x1_g_to_qn_ps = 451.942", f"capture.x1_g_to_qn_ps = {value}")
    with pytest.raises(spice.SpiceError, match=r"x1_g_to_qn_ps = .* is not a number"):
        capture.figures(text)


def test_empty_log_fails():
    with pytest.raises(spice.SpiceError, match=r"printed no value for capture\.x1_g_to_ce_ps, capture\.x1_g_to_settled_ps, capture\.x1_d_to_ce_ps$"):
        capture.figures("")


# ---- deck measures on set edges ----------------------------------

# Delays in ps after each event, as (CE, C1, C2, QN). In FIRST the
# rising D is the slower sense after G and after D, C2 settles last
# after G and C1 after D, and the race with the captured rise is the
# shorter. SECOND swaps each of these.
FIRST  = ((300, 360, 380, 420), (200, 250, 240, 310), (260, 330, 320, 350), (100, 210, 220, 260))
SECOND = ((210, 245, 255, 305), (310, 385, 365, 430), (110, 225, 215, 265), (270, 325, 335, 355))


def expected(delays):
    ce, c1, c2, qn = zip(*delays)
    return {"g_to_ce_ps":       max(ce[0], ce[1]),
            "g_to_settled_ps":  max(c1[0], c2[0], c1[1], c2[1]),
            "d_to_ce_ps":       max(ce[2], ce[3]),
            "d_to_settled_ps":  max(c1[2], c2[2], c1[3], c2[3]),
            "g_to_qn_ps":       max(qn[0], qn[1]),
            "race_ps":          min(qn[0] + ce[3], qn[1] + ce[2])}


def stub_parameters(delays):
    words = []
    for event, (start, edges) in enumerate(zip(EVENTS, delays), 1):
        for name, delay in zip(("ce", "ca", "cb", "q"), edges):
            words.append(f"{name}{event}={start + delay / 1000:.6g}n")
    return " ".join(words)


def stub_deck(x1_delays, hard_delays):
    # The deck's own stimulus and control block with the cell replaced
    deck, count = re.subn(r"^\.subckt capture .*?^\.ends\n", lambda _: (CASES / "stub.sp").read_text(),
                          capture.DECK.read_text(), flags=re.MULTILINE | re.DOTALL)
    assert count == 1, "capture.sp has no single .subckt capture"
    for instance, delays in (("x1", x1_delays), ("xh", hard_delays)):
        pattern = rf"^{instance} .* capture\b.*$"
        deck, count = re.subn(pattern, lambda match: f"{match.group(0)} {stub_parameters(delays)}",
                              deck, flags=re.MULTILINE)
        assert count == 1, f"capture.sp has no single instance {instance} of capture"
    return deck


@pytest.mark.parametrize("x1_delays, hard_delays", [(FIRST, SECOND), (SECOND, FIRST)],
                         ids=["x1_first", "x1_second"])
def test_deck_picks_worst_and_least(tmp_path, x1_delays, hard_delays):
    need_simulator()
    (tmp_path / "header.sp").write_text(f".param vdd = {VDD:g}\n")
    found = capture.figures(spice.run_ngspice(tmp_path, stub_deck(x1_delays, hard_delays)))
    for sizing, delays in (("x1", x1_delays), ("hard", hard_delays)):
        for name, value in expected(delays).items():
            assert found[f"{sizing}_{name}"] == pytest.approx(value, abs=0.5), f"{sizing}_{name}"


# ---- second measurement at the typical corner --------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    need_simulator()
    folder = tmp_path_factory.mktemp("capture") / CORNER.name
    found = capture.run(CORNER, folder)
    waves = spice.read_wrdata((folder / "waves.txt").read_text())
    return found, waves


def edge(waves, node, fraction, direction, after, before):
    # time in ps of the first crossing of fraction * VDD in the window
    return spice.crossing(waves["time"] * 1e12, waves[f"v({node})"], fraction * VDD, direction, after, before)


def second_measurement(waves, sizing):
    ce, c1, c2, qn = SIZINGS[sizing]
    first, second, third, fourth = (3500, 8500), (8500, 13000), (13000, 18000), (18000, 23000)
    open_rise = edge(waves, "g", 0.5, "rise", *first)
    open_fall = edge(waves, "g", 0.5, "rise", *second)
    d_rise = edge(waves, "d", 0.5, "rise", *third)
    d_fall = edge(waves, "d", 0.5, "fall", *fourth)

    # C1 and C2 settle high after a captured rise, low after a fall
    settled_rise = max(edge(waves, node, 0.9, "rise", open_rise, first[1]) for node in (c1, c2))
    settled_fall = max(edge(waves, node, 0.1, "fall", open_fall, second[1]) for node in (c1, c2))
    g_to_settled = max(settled_rise - open_rise, settled_fall - open_fall)

    # QN after each capture against CE after D moves the other way
    qn_fall = edge(waves, qn, 0.5, "fall", open_rise, first[1]) - open_rise
    qn_rise = edge(waves, qn, 0.5, "rise", open_fall, second[1]) - open_fall
    ce_fall = edge(waves, ce, 0.5, "fall", d_rise, third[1]) - d_rise
    ce_rise = edge(waves, ce, 0.5, "rise", d_fall, fourth[1]) - d_fall
    race = min(qn_fall + ce_rise, qn_rise + ce_fall)
    return {"g_to_settled_ps": g_to_settled, "race_ps": race}


@pytest.mark.parametrize("sizing", ["x1", "hard"])
def test_second_measurement_agrees(typical, sizing):
    found, waves = typical
    second = second_measurement(waves, sizing)
    print(f"{sizing}: deck {found[f'{sizing}_g_to_settled_ps']:.3f} {found[f'{sizing}_race_ps']:.3f}, "
          f"waves {second['g_to_settled_ps']:.3f} {second['race_ps']:.3f}")
    for name, value in second.items():
        assert found[f"{sizing}_{name}"] == pytest.approx(value, rel=0.02), f"{sizing}_{name}"


def test_figures_follow_physics(typical):
    found, _ = typical
    for sizing in ("x1", "hard"):
        assert found[f"{sizing}_g_to_settled_ps"] > found[f"{sizing}_g_to_ce_ps"] > 0
        assert found[f"{sizing}_d_to_settled_ps"] > found[f"{sizing}_d_to_ce_ps"] > 0
    assert found["hard_g_to_settled_ps"] > found["x1_g_to_settled_ps"]
    assert found["hard_d_to_settled_ps"] > found["x1_d_to_settled_ps"]
