# ------------------------------------------------------------------
# test_sizing.py : HLATN_X1 sizing study figures, inputs and sizes
# ------------------------------------------------------------------

import importlib.util
import itertools
import math
import os
import re
import shutil
import string
from pathlib import Path

import numpy as np
import pytest

from tiguard import spice, strike

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "sizing"
VDD    = 1.08
LITTLE = 0.001
X1     = "ce1_path1"

spec = importlib.util.spec_from_file_location("sizing", ROOT / "benches" / "sizing.py")
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

TEMPLATE = (ROOT / sizing.SCHEMATIC).read_text()
OPENS    = sizing.PRESET_NS
CLOSES   = sizing.PRESET_NS + sizing.PULSE_PS / 1000


def need_simulator():
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit models cannot be read"


def slow_corner():
    corners = [corner for corner, _ in spice.read_config(ROOT / strike.CONFIG)[0]]
    return next(corner for corner in corners if corner.name == sizing.SLOW)


# ---- settled_at --------------------------------------------------

TIMES = np.round(np.arange(0, 3.0005, 0.001), 6)


def settled(points, level=1):
    # node through (ns, V) corners, held at the first and last value
    times, volts = zip(*points)
    return sizing.settled_at(TIMES, np.interp(TIMES, times, volts), level, VDD, CLOSES)


def ramp(start, end, begin=1.0, span=0.25):
    return [(0, start), (begin, start), (begin + span, end)]


def test_ramp_enters_band_at_its_time():
    # 0 to VDD in 250 ps, so 90% is reached 225 ps in
    assert settled(ramp(0, VDD)) == pytest.approx(1.225, abs=1e-4)


@pytest.mark.parametrize("level, start, final, finite", [
    (1, 0,   0.9 * VDD - LITTLE, False),
    (1, 0,   0.9 * VDD + LITTLE, True),
    (0, VDD, 0.1 * VDD + LITTLE, False),
    (0, VDD, 0.1 * VDD - LITTLE, True)],
    ids=["rise_outside", "rise_inside", "fall_outside", "fall_inside"])
def test_band_edge(level, start, final, finite):
    found = settled(ramp(start, final), level)
    if finite:
        assert found == pytest.approx(1.25, abs=LITTLE)
    else:
        assert found == math.inf


def test_late_node_gives_first_entry_after_close():
    # enters at 2.025 ns, leaves and enters again at 2.4 ns
    points = ramp(0, VDD, begin=1.8) + [(2.3, VDD), (2.35, 0.5), (2.4, VDD)]
    assert settled(points) == pytest.approx(2.025, abs=1e-4)
    assert settled(points) > CLOSES


def test_node_out_at_close_gives_entry_after_it():
    # inside from 1.225 ns, out from 1.65 ns past the close, back in after 2 ns
    points = ramp(0, VDD) + [(1.6, VDD), (1.65, 0.5), (2.0, 0.5), (2.05, VDD)]
    entry = 2.0 + (0.9 * VDD - 0.5) / (VDD - 0.5) * 0.05
    assert settled(points) == pytest.approx(entry, abs=1e-4)


def test_glitch_after_close_not_counted():
    points = ramp(0, VDD) + [(1.8, VDD), (1.85, 0.5), (1.9, VDD)]
    assert settled(points) == pytest.approx(1.225, abs=1e-4)


def test_glitch_before_close_gives_last_entry():
    points = ramp(0, VDD) + [(1.4, VDD), (1.45, 0.5), (1.5, VDD)]
    entry = 1.45 + (0.9 * VDD - 0.5) / (VDD - 0.5) * 0.05
    assert settled(points) == pytest.approx(entry, abs=1e-4)


def test_node_starting_inside_fails():
    with pytest.raises(spice.SpiceError, match="starts at its new level, so the deck did not preset it"):
        settled([(0, VDD), (3, VDD)])


# ---- capture_figures ---------------------------------------------

FIGURE_TIMES = np.round(np.arange(0, 8.0005, 0.001), 6)
COPIES       = ("xhigh_pin", "xhigh_max", "xlow_pin", "xlow_max")
EDGE         = sizing.EDGE_PS / 1000


def edge(at, start, end):
    # 20 ps edge centred on at (ns)
    return np.interp(FIGURE_TIMES, [at - EDGE / 2, at + EDGE / 2], [start, end])


def capture_data(late=None, d_to_ce=(400, 150), g_to_qn=(600, 330), settle=300):
    # Every column of the capture deck. late maps a copy's node to its
    # band entry in ps after G opens; the others enter at settle. C nodes
    # ramp over 200 ps and are 90% of the way 180 ps in.
    late = late or {}
    data = {"time": FIGURE_TIMES * 1e-9,
            "v(g)": edge(OPENS, 0, VDD) - edge(CLOSES, 0, VDD),
            "v(toggle)": edge(1.01, 0, VDD) - edge(4.01, 0, VDD)}
    data["v(xopen.b2)"] = data["v(toggle)"]
    data["v(xopen.ce)"] = VDD - edge(1.01 + d_to_ce[0] / 1000, 0, VDD) + edge(4.01 + d_to_ce[1] / 1000, 0, VDD)
    for copy in COPIES:
        start, end = (0, VDD) if copy.startswith("xhigh") else (VDD, 0)
        for node in ("c1", "c2"):
            entry = OPENS + late.get(f"{copy}.{node}", settle) / 1000
            data[f"v({copy}.{node})"] = np.interp(FIGURE_TIMES, [entry - 0.18, entry + 0.02], [start, end])
    for name, delay, start, end in (("high", g_to_qn[0], VDD, 0), ("low", g_to_qn[1], 0, VDD)):
        output = edge(OPENS + delay / 1000, start, end) if delay else np.full(FIGURE_TIMES.size, start)
        data[f"v(q{name}_pin)"] = data[f"v(q{name}_max)"] = output
    return data


def figures(**parameters):
    return sizing.capture_figures(capture_data(**parameters), VDD)


def test_data_holds_every_column():
    assert set(sizing.capture_vectors()) <= set(capture_data())


@pytest.mark.parametrize("late", [{"xhigh_pin.c1": 450, "xhigh_pin.c2": 400},
                                  {"xhigh_pin.c1": 400, "xhigh_pin.c2": 450}], ids=["c1_late", "c2_late"])
def test_settled_is_later_of_c1_and_c2(late):
    found = figures(late=late)
    assert found["settled_high_pin_ps"] == pytest.approx(450, abs=0.5)
    assert found["margin_high_pin_ps"] == pytest.approx(716 - 450, abs=0.5)


@pytest.mark.parametrize("copy, entry", [("xhigh_max", 500), ("xlow_pin", 550)], ids=["high_late", "low_late"])
def test_margin_is_least_of_four(copy, entry):
    found = figures(late={f"{copy}.c1": entry, f"{copy}.c2": entry - 20})
    assert found["margin_ps"] == pytest.approx(716 - entry, abs=0.5)


@pytest.mark.parametrize("d_to_ce", [(400, 150), (150, 400)], ids=["rise_slow", "fall_slow"])
def test_d_to_ce_is_greater_edge(d_to_ce):
    assert figures(d_to_ce=d_to_ce)["d_to_ce_ps"] == pytest.approx(400, abs=0.5)


# D to CE is (400, 150) ps: a captured 1 adds the 150 ps fall, a 0 the 400 ps rise
@pytest.mark.parametrize("g_to_qn, race", [((600, 330), 330 + 400), ((500, 330), 500 + 150)],
                         ids=["low_first", "high_first"])
def test_race_is_least_sum(g_to_qn, race):
    found = figures(g_to_qn=g_to_qn)
    assert found["g_to_qn_high_ps"] == pytest.approx(g_to_qn[0], abs=0.5)
    assert found["g_to_qn_low_ps"] == pytest.approx(g_to_qn[1], abs=0.5)
    assert found["race_ps"] == pytest.approx(race, abs=0.5)


def test_race_margin_and_window_by_hand():
    found = figures(late={"xlow_max.c2": 420})
    assert found["race_margin_ps"] == pytest.approx(730 - 716, abs=0.5)
    assert found["window_ps"] == pytest.approx(730 - 420, abs=0.5)


def test_qn_never_switching_leaves_no_race_window():
    found = figures(g_to_qn=(None, None))
    assert found["g_to_qn_high_ps"] == found["g_to_qn_low_ps"] == math.inf
    assert found["race_ps"] == found["race_margin_ps"] == -math.inf


def test_unsettled_node_gives_no_margin():
    # the ramp would start after the waveforms end
    found = figures(late={"xlow_pin.c1": 9000})
    assert found["settled_low_pin_ps"] == math.inf
    assert found["margin_ps"] == found["window_ps"] == -math.inf


# ---- bad inputs --------------------------------------------------

def x1_schematic(folder):
    cdl = folder / "HLATN_X1.cdl"
    cdl.write_text(sizing.schematic_text(sizing.SIZINGS[X1], TEMPLATE))
    return cdl


def canned_capture(monkeypatch, tmp_path, name):
    # the deck is not run; the case file stands for its output
    def run_ngspice(folder, deck):
        if name:
            shutil.copy(CASES / name, folder / "out.txt")
        return ""

    monkeypatch.setattr(sizing, "run_ngspice", run_ngspice)
    corner = spice.Corner(sizing.SLOW, "ss", VDD, 125)
    return sizing.capture(x1_schematic(tmp_path), corner, tmp_path)


@pytest.mark.parametrize("name, error, message", [
    ("no_ce.txt",   spice.SpiceError,   r"out\.txt: no column v\(xopen\.ce\)$"),
    ("empty.txt",   strike.StrikeError, "ngspice wrote no data"),
    ("garbled.txt", strike.StrikeError, "ngspice data line 3: could not convert"),
    (None,          strike.StrikeError, "ngspice wrote no waveform file")],
    ids=["no_column", "empty", "garbled", "no_file"])
def test_capture_output_fails(monkeypatch, tmp_path, name, error, message):
    with pytest.raises(error, match=message):
        canned_capture(monkeypatch, tmp_path, name)


def test_sizing_without_device_fails():
    devices = dict(sizing.SIZINGS[X1])
    del devices["MN3"]
    with pytest.raises(spice.SpiceError, match="device MN3 of cells/HLATN_X1.cdl has no size in the sizing"):
        sizing.schematic_text(devices, TEMPLATE)


def test_sizing_with_extra_device_fails():
    devices = sizing.SIZINGS[X1] | {"MNX9": (0.42, 0.13)}
    with pytest.raises(spice.SpiceError, match="cells/HLATN_X1.cdl lacks the device MNX9"):
        sizing.schematic_text(devices, TEMPLATE)


def test_template_without_width_fails():
    with pytest.raises(spice.SpiceError, match="MN3"):
        sizing.schematic_text(sizing.SIZINGS[X1], (CASES / "nowidth.cdl").read_text())


def test_committed_without_width_fails():
    with pytest.raises(spice.SpiceError, match="MN3"):
        sizing.committed_sizing((CASES / "nowidth.cdl").read_text())


def run_main(monkeypatch, tmp_path, *arguments):
    monkeypatch.chdir(ROOT)
    return sizing.main([*arguments, "--capture-only", "--work", str(tmp_path / "work")])


def test_unknown_sizing_returns_1(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, "no_such_sizing") == 1
    assert "sizing: no sizing no_such_sizing" in capsys.readouterr().err


def test_config_without_slow_corner_returns_1(monkeypatch, tmp_path, capsys):
    config = CASES / "typical_only.toml"
    assert run_main(monkeypatch, tmp_path, X1, "--config", str(config)) == 1
    assert f"{config} has no corner slow_1p08V_125C" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_missing_config_returns_1(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, X1, "--config", str(CASES / "no_such.toml")) == 1
    assert "cannot read configuration" in capsys.readouterr().err


# ---- sizes -------------------------------------------------------

def test_band_capacities():
    assert sizing.band_capacity() == {"sg13_lv_nmos": 910, "sg13_lv_pmos": 1330}


@pytest.mark.parametrize("width, capacity, count", [
    (4.44, 910, 6), (6.72, 1330, 6), (0.3, 910, 1), (1.48, 910, 2),
    (0.91, 910, 1), (0.92, 910, 2), (1.33, 1330, 1), (1.34, 1330, 2)])
def test_fingers(width, capacity, count):
    # 4.44 um in 5 fingers would be 888 nm each, off the 5 nm grid
    assert sizing.fingers(width, capacity) == count


def test_fingers_off_grid_fails():
    with pytest.raises(spice.SpiceError, match="0.443 um is not a positive width on the 5 nm grid"):
        sizing.fingers(0.443, 910)


def device_lines(text):
    return {words[0]: words for words in map(str.split, text.splitlines()) if words and words[0][0] == "M"}


def test_schematic_of_chosen_is_committed():
    assert sizing.schematic_text(sizing.SIZINGS[sizing.CHOSEN], TEMPLATE) == TEMPLATE


def test_schematic_writes_every_device():
    # every x1 width fits one finger: NMOS up to 0.74 um, PMOS up to 1.12 um
    lines = device_lines(sizing.schematic_text(sizing.SIZINGS[X1], TEMPLATE))
    assert set(lines) == set(sizing.BASE)
    for name, (width, length) in sizing.SIZINGS[X1].items():
        assert lines[name][6:] == [f"w={width:.3f}u", f"l={length:.3f}u", "ng=1"], name


def test_committed_sizing_is_chosen():
    assert sizing.committed_sizing(TEMPLATE) == sizing.SIZINGS[sizing.CHOSEN]


def test_x1_area_by_hand():
    # sixteen 0.42, five 0.74 and three 1.12 um devices at 0.13 um, and MN3/MP3
    area = 0.13 * (16 * 0.42 + 5 * 0.74 + 3 * 1.12) + 2 * 0.3 * 0.5
    assert sizing.device_area(sizing.SIZINGS[X1]) == pytest.approx(area, rel=1e-12)
    assert area == pytest.approx(2.0914, rel=1e-12)


def test_names_follow_parameters():
    assert list(sizing.SIZINGS) == [sizing.sizing_name(**tried) for tried in sizing.TRIED]


def test_tried_sizings_differ():
    same = [(sizing.sizing_name(**first), sizing.sizing_name(**second))
            for first, second in itertools.combinations(sizing.TRIED, 2)
            if sizing.sizing(**first) == sizing.sizing(**second)]
    assert not same


# ---- second simulation at the slow corner ------------------------

SECOND_OPENS = 2.0

@pytest.fixture(scope="module")
def study(tmp_path_factory):
    need_simulator()
    folder = tmp_path_factory.mktemp("study")
    return sizing.capture(x1_schematic(folder), slow_corner(), folder), folder


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
    assert match, f"ngspice measured no {name}"
    return float(match.group(1)) * 1e12


@pytest.fixture(scope="module")
def second(study, tmp_path_factory):
    _, study_folder = study
    corner = slow_corner()
    folder = tmp_path_factory.mktemp("second")
    header = folder / "header.sp"
    header.write_text("\n".join(spice.model_lines(corner)) + "\n")
    netlist = study_folder / "HLATN_X1.spice"
    ports = strike.read_subckt(netlist, "HLATN_X1").ports

    def nodes(data, gate, output):
        named = {"D": data, "G": gate, "QN": output, "VDD": "supply", "VSS": "0"}
        return " ".join(named[port.upper()] for port in ports)

    deck = string.Template((CASES / "second.sp").read_text()).substitute(
        HEADER=header, NETLIST=netlist, EDGE=f"{sizing.EDGE_PS:g}", WIDTH=f"{sizing.PULSE_PS:g}",
        CAPTURE=nodes("d", "g", "qn"), LOAD=nodes("qn", "low", "open_load"),
        OPEN=nodes("d", "supply", "qopen"), OPEN_LOAD=nodes("qopen", "low", "open_open"),
        HALF=f"{corner.vdd / 2:g}", HIGH=f"{0.9 * corner.vdd:g}")
    text = spice.run_ngspice(folder, deck)
    names = ("settled_c1", "settled_c2", "qn_fall", "qn_rise", "ce_fall", "ce_rise")
    found = {name: measured(text, name) for name in names}
    waves = spice.read_wrdata((folder / "waves.txt").read_text())
    print("second: " + " ".join(f"{name}={value:.1f}" for name, value in found.items()))
    return found, waves


def test_settled_high_agrees(study, second):
    figures, _ = study
    found, _ = second
    later = max(found["settled_c1"], found["settled_c2"])
    print(f"settled_high_pin_ps: study {figures['settled_high_pin_ps']:.1f}, second {later:.1f}")
    assert figures["settled_high_pin_ps"] == pytest.approx(later, rel=0.02)


@pytest.mark.parametrize("node", ["c1", "c2"])
def test_band_entry_is_the_90_percent_crossing(second, node):
    # One rise through 90% while G is high, monotonic from 50%, and no
    # exit before the close: the first crossing is the last band entry.
    _, waves = second
    time_points, values = waves["time"] * 1e9, waves[f"v(xcapture.{node})"]
    opens, closes = SECOND_OPENS, SECOND_OPENS + sizing.PULSE_PS / 1000
    high = values >= 0.9 * VDD
    window = (time_points >= opens) & (time_points <= closes)
    assert np.count_nonzero(~high[window][:-1] & high[window][1:]) == 1
    half = spice.crossing(time_points, values, VDD / 2, "rise", opens)
    entry = spice.crossing(time_points, values, 0.9 * VDD, "rise", opens)
    assert np.all(np.diff(values[(time_points >= half) & (time_points <= entry + 0.02)]) > 0)
    assert np.all(high[(time_points > entry) & (time_points <= closes)])


def test_d_to_ce_rise_agrees(study, second):
    # CE falls after D rises; that edge is the slower, so d_to_ce_ps is it
    figures, _ = study
    found, _ = second
    print(f"d_to_ce_ps: study {figures['d_to_ce_ps']:.1f}, second rise {found['ce_fall']:.1f} "
          f"fall {found['ce_rise']:.1f}")
    assert found["ce_fall"] > found["ce_rise"]
    assert figures["d_to_ce_ps"] == pytest.approx(found["ce_fall"], rel=0.02)


@pytest.mark.parametrize("name, edge", [("high", "qn_fall"), ("low", "qn_rise")])
def test_g_to_qn_agrees(study, second, name, edge):
    figures, _ = study
    found, _ = second
    print(f"g_to_qn_{name}_ps: study {figures[f'g_to_qn_{name}_ps']:.1f}, second {found[edge]:.1f}")
    assert figures[f"g_to_qn_{name}_ps"] == pytest.approx(found[edge], rel=0.02)


def test_race_agrees(study, second):
    figures, _ = study
    found, _ = second
    race = min(found["qn_fall"] + found["ce_rise"], found["qn_rise"] + found["ce_fall"])
    print(f"race_ps: study {figures['race_ps']:.1f}, second {race:.1f}")
    assert figures["race_ps"] == pytest.approx(race, rel=0.02)


def test_margin_by_hand(study):
    # G's 50% fall is 716 ps after its rise
    figures, _ = study
    assert figures["margin_high_pin_ps"] == pytest.approx(716 - figures["settled_high_pin_ps"], abs=0.5)


# ---- datasheet table ---------------------------------------------

COMMAND = "python3 benches/sizing.py ce1_path1 --capture-only"


def table_rows(text):
    # cells cut at the columns of the rule lines
    lines = text.splitlines()
    rule = next(line for line in lines if line.startswith("="))
    spans = [match.span() for match in re.finditer("=+", rule)]
    body = [line for line in lines[lines.index(rule) + 3:] if line and not line.startswith("=")]
    return [[line[start:end].strip() for start, end in spans] for line in body]


def test_row_without_strike_shows_dash():
    capture_only = {"sizing": X1, "area_um2": 2.0914, "margin_ps": 180.7, "race_margin_ps": 26.4,
                    "d_to_ce_ps": 415.2}
    struck = capture_only | {"sizing": "ce4_path2", "typ_weakest_fc": 61.2, "slow_weakest_fc": 48.6,
                             "slow_weakest": "B1 fall 1"}
    rows = table_rows(sizing.rst_table([capture_only, struck], COMMAND))
    assert rows == [[X1, "2.09", "-", "-", "-", "181", "26", "415"],
                    ["ce4_path2", "2.09", "61", "49", "B1 fall 1", "181", "26", "415"]]


def test_header_names_command():
    lines = sizing.rst_table([{"sizing": X1}], COMMAND).splitlines()
    assert lines[:2] == [".. HLATN_X1 sizings, generated by", f".. {COMMAND}"]


# ---- window share ------------------------------------------------

def test_window_share_by_hand():
    # settled 420 ps, race 730 ps: 310 ps around a middle of 575 ps
    found = figures(late={"xlow_max.c2": 420})
    assert found["settled_ps"] == pytest.approx(420, abs=0.5)
    assert found["window_share"] == pytest.approx(310 / 575, abs=0.002)


def test_closed_window_has_negative_share():
    # settled 800 ps, after the 730 ps race
    found = figures(late={"xhigh_pin.c1": 800})
    assert found["window_ps"] == pytest.approx(-70, abs=0.5)
    assert found["window_share"] == pytest.approx(-70 / 765, abs=0.002)


def test_unsettled_node_gives_no_share():
    assert figures(late={"xlow_pin.c1": 9000})["window_share"] == -math.inf


# ---- capture corners ---------------------------------------------

TYP  = "typ_1p20V_25C"
SLOW = sizing.SLOW


def corner_figures(margin, race_margin, window, share, d_to_ce):
    return {"margin_ps": margin, "race_margin_ps": race_margin, "window_ps": window,
            "window_share": share, "d_to_ce_ps": d_to_ce}


def test_one_corner_keeps_its_figures():
    alone = corner_figures(58, 28, 86, 0.12, 467)
    assert sizing.capture_row({SLOW: alone}) == alone


@pytest.mark.parametrize("order", [(TYP, SLOW), (SLOW, TYP)], ids=["typ_first", "slow_first"])
def test_several_corners_get_prefix_and_worst(order):
    by_corner = {TYP: corner_figures(27, 18, 45, 0.10, 308), SLOW: corner_figures(58, 28, 86, 0.12, 467)}
    row = sizing.capture_row({corner: by_corner[corner] for corner in order})
    assert row["typ_margin_ps"] == 27 and row["slow_margin_ps"] == 58
    assert row["typ_d_to_ce_ps"] == 308 and row["slow_d_to_ce_ps"] == 467
    assert (row["margin_ps"], row["race_margin_ps"], row["window_ps"]) == (27, 18, 45)
    assert row["window_share"] == 0.10
    assert row["d_to_ce_ps"] == 467


@pytest.mark.parametrize("order", [(TYP, SLOW), (SLOW, TYP)], ids=["typ_first", "slow_first"])
def test_worst_is_taken_figure_by_figure(order):
    # the typical corner has the lesser capture, the slow one the lesser race
    by_corner = {TYP: corner_figures(20, 40, 60, 0.2, 300), SLOW: corner_figures(50, 10, 55, 0.3, 400)}
    row = sizing.capture_row({corner: by_corner[corner] for corner in order})
    assert (row["margin_ps"], row["race_margin_ps"], row["window_ps"]) == (20, 10, 55)
    assert (row["window_share"], row["d_to_ce_ps"]) == (0.2, 400)


def test_corners_sharing_prefix_fail():
    with pytest.raises(spice.SpiceError, match="slow_1p08V_125C, slow_1p32V_m40C share a prefix"):
        sizing.capture_row({SLOW: corner_figures(1, 1, 1, 1, 1),
                            "slow_1p32V_m40C": corner_figures(2, 2, 2, 2, 2)})


def test_corner_given_twice_returns_1(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, X1, "--capture-corner", SLOW, "--capture-corner", SLOW) == 1
    assert f"--capture-corner names {SLOW} twice" in capsys.readouterr().err
    assert not (tmp_path / "work").exists()


def test_unknown_corner_returns_1(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, X1, "--capture-corner", TYP, "--capture-corner", "fast") == 1
    assert "has no corner fast" in capsys.readouterr().err


# ---- parasitics --------------------------------------------------

EXTRACTED = """* HLATN_X1, extracted
.subckt HLATN_X1 D G QN VDD VSS
X0 VSS G en1 VSS sg13_lv_nmos ad=0.19p pd=1.3u as=0.28p ps=2.4u w=0.84u l=0.13u
Cw5 D b2 1.28372e-15
Cw49 VSS ce
+ 1.15f
Cw80 ns ps 5.83e-18
.ends HLATN_X1
"""


def parasitics(tmp_path, text):
    path = tmp_path / "HLATN_X1.spice"
    path.write_text(text)
    return path


def test_capacitors_read_with_line_numbers(tmp_path):
    found = sizing.read_parasitics(parasitics(tmp_path, EXTRACTED))
    assert [(name, first, second, number) for name, first, second, _, number in found] == [
        ("Cw5", "D", "b2", 4), ("Cw49", "VSS", "ce", 5), ("Cw80", "ns", "ps", 7)]
    assert [value for _, _, _, value, _ in found] == pytest.approx([1.28372e-15, 1.15e-15, 5.83e-18])


def test_capacitors_go_before_ends_on_sizing_nets(tmp_path):
    path = parasitics(tmp_path, EXTRACTED)
    text = sizing.with_parasitics(sizing.schematic_text(sizing.SIZINGS[X1], TEMPLATE),
                                  sizing.read_parasitics(path), path)
    lines = text.splitlines()
    ends = lines.index(".ENDS")
    assert lines[ends - 4:ends] == [f"* parasitic capacitors of {path}", "Cw5 D B2 1.28372e-15",
                                    "Cw49 VSS CE 1.15e-15", "Cw80 NS PS 5.83e-18"]

    # the strike and capture decks keep the capacitors
    cdl = tmp_path / "HLATN_X1.cdl"
    cdl.write_text(text)
    assert "Cw49 VSS CE 1.15e-15" in strike.read_subckt(cdl, "HLATN_X1").text.splitlines()


def test_missing_net_fails(tmp_path):
    path = parasitics(tmp_path, EXTRACTED.replace("Cw80 ns ps", "Cw80 ns ps_1"))
    with pytest.raises(spice.SpiceError, match=r"line 7: Cw80 connects net ps_1, which the sizing's "
                                               r"HLATN_X1 lacks"):
        sizing.with_parasitics(TEMPLATE, sizing.read_parasitics(path), path)


def test_schematic_without_ends_fails(tmp_path):
    path = parasitics(tmp_path, EXTRACTED)
    text = sizing.schematic_text(sizing.SIZINGS[X1], TEMPLATE).replace(".ENDS", "")
    message = r"cells/HLATN_X1.cdl has no \.ENDS for the parasitic capacitors"
    with pytest.raises(spice.SpiceError, match=message):
        sizing.with_parasitics(text, sizing.read_parasitics(path), path)


@pytest.mark.parametrize("line", ["Cw5 D b2", "Cw5 D b2 1.28x", "Cw5 D b2 1.2e-15 m=2", "Cw5 D b2 0",
                                  "Cw5 D b2 -1e-15", "Cw5 D b2 1e-15e-3"],
                         ids=["no_value", "bad_scale", "extra_word", "zero", "negative", "garbled"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = parasitics(tmp_path, EXTRACTED.replace("Cw5 D b2 1.28372e-15", line))
    with pytest.raises(spice.SpiceError, match=rf"line 4: '{line}' is not 'Cname net net value' "
                                               rf"with a positive value"):
        sizing.read_parasitics(path)


@pytest.mark.parametrize("text, value", [("1e-21", 1e-21), ("0.5p", 5e-13), ("2fF", 2e-15),
                                         ("3F", 3e-15), (".7e-15", 7e-16), ("120a", 1.2e-16)])
def test_capacitor_values(text, value):
    assert sizing.farads(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("* nothing\n", "holds no complete .subckt HLATN_X1"),
    (".subckt HLATN_X1 D G QN VDD VSS\nCw5 D b2 1f\n", "holds no complete .subckt HLATN_X1"),
    (".subckt HLATN_X1 D G QN VDD VSS\nX0 VSS G en1 VSS sg13_lv_nmos\n.ends\n",
     ".subckt HLATN_X1 holds no capacitor"),
    (".subckt HLATN_X1 D G QN VDD VSS\nRw1 ce ce_1 12.5\nCw5 D b2 1f\n.ends\n",
     "line 2: Rw1 is neither a device nor a capacitor, so it cannot be carried over")],
    ids=["no_subckt", "no_ends", "no_capacitor", "resistor"])
def test_unusable_netlist_fails(tmp_path, text, message):
    with pytest.raises(spice.SpiceError, match=re.escape(message)):
        sizing.read_parasitics(parasitics(tmp_path, text))


def test_missing_parasitics_file_returns_1(monkeypatch, tmp_path, capsys):
    assert run_main(monkeypatch, tmp_path, X1, "--parasitics", str(tmp_path / "none.spice")) == 1
    assert "cannot read the parasitics netlist" in capsys.readouterr().err


def test_missing_net_returns_1(monkeypatch, tmp_path, capsys):
    path = parasitics(tmp_path, EXTRACTED.replace("Cw5 D b2", "Cw5 D b7"))
    assert run_main(monkeypatch, tmp_path, X1, "--parasitics", str(path)) == 1
    assert "Cw5 connects net b7, which the sizing's HLATN_X1 lacks" in capsys.readouterr().err


# ---- output buffer -----------------------------------------------

def test_basis_and_chain_sizing():
    # the strike sizing, and the chosen one that the chain bench led to
    assert sizing.sizing_name(**sizing.BASIS) == "ce6_path2_loop0.3_tg2l0.3"
    chosen = sizing.CHAIN | {"buffer": (0.3, 1.0), "buffer_pmos": (0.3, 0.3)}
    assert sizing.sizing_name(**chosen) == sizing.CHOSEN


def test_drive_multiplies_x6_only():
    basis = sizing.sizing(**sizing.BASIS)
    strong = sizing.sizing(**(sizing.BASIS | {"drive": 3}))
    assert (strong["MNX6"], strong["MPX6"]) == ((2.22, 0.13), (3.36, 0.13))
    assert {name: size for name, size in strong.items() if name not in sizing.X6_DEVICES} == \
        {name: size for name, size in basis.items() if name not in sizing.X6_DEVICES}
    assert sizing.sizing_name(**(sizing.BASIS | {"drive": 3})).endswith("_drive3")


def test_loop_width_is_named():
    # loops of equal length and other widths must not share a name
    narrow = sizing.sizing_name(**(sizing.BASIS | {"loop": (0.3, 0.3)}))
    wide = sizing.sizing_name(**(sizing.BASIS | {"loop": (0.6, 0.3)}))
    assert narrow != wide
    assert "loopw0.6l0.3" in wide
    assert len(sizing.SIZINGS) == len(sizing.TRIED)


def test_buffer_sizes_x5_only():
    basis = sizing.sizing(**sizing.BASIS)
    slow = sizing.sizing(**(sizing.BASIS | {"buffer": (0.3, 1.0)}))
    assert {name for name in basis if basis[name] != slow[name]} == {"MNX5", "MPX5"}
    assert slow["MNX5"] == slow["MPX5"] == (0.3, 1.0)
    assert sizing.sizing_name(**(sizing.BASIS | {"buffer": (0.3, 1.0)})) == "ce6_path2_loop0.3_tg2l0.3_buf1"


def test_buffer_pmos_resizes_mpx5_after_buffer():
    tried = sizing.BASIS | {"buffer": (0.3, 1.2), "buffer_pmos": (0.3, 0.5)}
    devices = sizing.sizing(**tried)
    assert (devices["MNX5"], devices["MPX5"]) == ((0.3, 1.2), (0.3, 0.5))
    assert sizing.sizing_name(**tried) == "ce6_path2_loop0.3_tg2l0.3_buf1.2_bufp0.5"
