# ------------------------------------------------------------------
# test_char.py : characteriser measurements and inputs
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from tiguard import char

CASES = Path(__file__).parent / "cases" / "char"
VDD   = 1.2


# ---- synthetic waveforms -----------------------------------------

def ramp(time_points, start, end, low, high):
    return np.interp(time_points, [start, end], [low, high])


@pytest.fixture
def waves():
    # Input ramps 1 to 2 ns (50% at 1.5); output ramps 2 to 4 ns (50% at 3.0, 20-80% 1.2 ns).
    time_points = np.linspace(0, 10, 1001)
    return {
        "time":     time_points,
        "in_rise":  ramp(time_points, 1, 2, 0, VDD),
        "in_fall":  ramp(time_points, 1, 2, VDD, 0),
        "out_rise": ramp(time_points, 2, 4, 0, VDD),
        "out_fall": ramp(time_points, 2, 4, VDD, 0),
    }


@pytest.mark.parametrize("source, sink", [("rise", "fall"), ("fall", "rise"),
                                          ("rise", "rise"), ("fall", "fall")])
def test_delay_and_slew_known(waves, source, sink):
    t = waves["time"]
    measured = char.delay(t, waves[f"in_{source}"], waves[f"out_{sink}"], VDD, source, sink)
    assert measured == pytest.approx(1.5, abs=1e-9)
    assert char.transition(t, waves[f"out_{sink}"], VDD, sink) == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("sink, asked", [("fall", "rise"), ("rise", "fall")])
def test_swapped_output_edge_fails(waves, sink, asked):
    t = waves["time"]
    with pytest.raises(char.CharError, match="crossing"):
        char.delay(t, waves["in_rise"], waves[f"out_{sink}"], VDD, "rise", asked)
    with pytest.raises(char.CharError, match="crossing"):
        char.transition(t, waves[f"out_{sink}"], VDD, asked)


def test_swapped_input_edge_fails(waves):
    with pytest.raises(char.CharError, match="crossing"):
        char.delay(waves["time"], waves["in_rise"], waves["out_fall"], VDD, "fall", "fall")


def test_negative_delay_is_kept(waves):
    t = waves["time"]
    early = ramp(t, 0.5, 1.5, VDD, 0)
    assert char.delay(t, waves["in_rise"], early, VDD, "rise", "fall") == pytest.approx(-0.5)


def test_crossing_outside_window_fails(waves):
    t = waves["time"]
    with pytest.raises(char.CharError):
        char.delay(t, waves["in_rise"], waves["out_fall"], VDD, "rise", "fall", 0.0, 2.5)


def test_never_crosses_threshold(waves):
    t = waves["time"]
    short = ramp(t, 2, 4, VDD, 0.61)
    with pytest.raises(char.CharError, match="no fall crossing"):
        char.delay(t, waves["in_rise"], short, VDD, "rise", "fall")
    stuck = ramp(t, 2, 4, VDD, 0.25)
    char.delay(t, waves["in_rise"], stuck, VDD, "rise", "fall")
    with pytest.raises(char.CharError, match="no fall crossing"):
        char.transition(t, stuck, VDD, "fall")


def test_integral_of_known_current():
    t = np.linspace(0, 4, 401)
    current = np.where((t > 1) & (t < 3), 2e-6, 0.0)
    assert char.integral(t, current, 0, 4) == pytest.approx(4e-6, rel=1e-2)
    assert char.integral(t, current, 2, 4) == pytest.approx(2e-6, rel=1e-2)


# ---- worst and mean side state -----------------------------------

@pytest.mark.parametrize("values", [[0.31, 0.45, 0.28], [0.45, 0.28, 0.31], [0.28, 0.31, 0.45]])
def test_worst_state_in_any_order(values):
    assert char.worst(values) == 0.45


def test_worst_of_nothing_fails():
    with pytest.raises(char.CharError):
        char.worst([])
    with pytest.raises(char.CharError):
        char.worst([0.1, float("nan")])


def copies(values):
    # One copy per side state at every load, each edge with the given delay.
    result = []
    for state, value in values:
        for load in char.LOADS:
            edge = {"delay": value, "slew": 2 * value, "energy": value / 10}
            result.append({"state": state, "load": load, "rise": dict(edge), "fall": dict(edge),
                           "input": {"rise": 3e-3, "fall": 3e-3}})
    return result


@pytest.mark.parametrize("order", [((("A", 0),), 0.2), ((("A", 1),), 0.5)])
def test_table_takes_slowest_state_both_orders(order):
    other = ((("A", 1),), 0.5) if order[1] == 0.2 else ((("A", 0),), 0.2)
    slices = {index: copies([order, other]) for index in range(len(char.SLEWS))}
    arc = char.Arc("B", "Y", "negative_unate", (order[0], other[0]))
    tables = char.arc_tables(arc, slices)
    assert np.all(tables["rise", "delay"] == 0.5)
    assert np.all(tables["fall", "slew"] == 1.0)
    assert np.all(tables["rise", "energy"] == pytest.approx(0.035))


# ---- arcs from functions -----------------------------------------

def spec(function, inputs):
    return char.CellSpec("CELL", inputs + ["Y", "VDD", "VSS"], inputs, ["Y"],
                         {"Y": char.Function(function)})


def test_aoi21_arcs():
    found = {arc.pin: arc for arc in char.arcs(spec("!((A1&A2)|B)", ["A1", "A2", "B"]))}
    assert set(found) == {"A1", "A2", "B"}
    assert all(arc.sense == "negative_unate" for arc in found.values())
    assert found["A1"].states == ((("A2", 1), ("B", 0)),)
    assert len(found["B"].states) == 3


def test_positive_sense():
    (arc,) = char.arcs(spec("A", ["A"]))
    assert arc.sense == "positive_unate"
    assert char.output_edges(arc.sense) == ("rise", "fall")
    assert char.output_edges("negative_unate") == ("fall", "rise")


def test_non_unate_refused():
    with pytest.raises(char.CharError, match="not unate"):
        char.arcs(spec("A^B", ["A", "B"]))


# ---- ngspice output ----------------------------------------------

def test_wrdata_reads():
    data = char.read_wrdata((CASES / "good.txt").read_text())
    assert list(data) == ["time", "v(in0)", "v(out0)"]
    assert data["v(out0)"][-1] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt", "no_time.txt"])
def test_wrdata_garbled_fails(name):
    with pytest.raises(char.CharError):
        char.read_wrdata((CASES / name).read_text())


def test_printed_values():
    text = "i(vsupply0) = -3.12e-11\ni(vhigh0) = 0.0\n"
    assert char.read_printed(text, ["i(vsupply0)", "i(vhigh0)"]) == [-3.12e-11, 0.0]
    with pytest.raises(char.CharError, match="no value"):
        char.read_printed(text, ["i(vsupply1)"])
    with pytest.raises(char.CharError):
        char.read_printed("i(vsupply0) = nonsense\n", ["i(vsupply0)"])
    with pytest.raises(char.CharError):
        char.read_printed("", ["i(vsupply0)"])


def test_ngspice_error_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = "* broken\nx1 a b NOSUCHCELL\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(char.CharError, match="ngspice failed"):
        char.run_ngspice(tmp_path / "run", deck)


# ---- settling ----------------------------------------------------

def settle_data(last):
    # One copy of an inverter whose output stops at last volts after the input rise.
    t = np.linspace(0, 4, 401)
    source = np.interp(t, [0.1, 0.2, 2.0, 2.1], [0, VDD, VDD, 0])
    sink = np.interp(t, [0.15, 0.6, 2.05, 2.5], [VDD, last, last, VDD])
    zero = np.zeros_like(t)
    return {"time": t * 1e-9, "v(in0)": source, "v(out0)": sink,
            "i(vsupply0)": zero, "i(vin0)": zero}


@pytest.mark.parametrize("last, settles", [(0.019 * VDD, True), (0.021 * VDD, False)])
def test_settle_limit(monkeypatch, last, settles):
    monkeypatch.setattr(char, "LOADS", (0.001,))
    arc = char.Arc("A", "Y", "negative_unate", ((),))
    corner = char.Corner("typ", "tt", VDD, 25)
    timing = {"rise_at": 0.1, "fall_at": 2.0, "stop": 4.0}
    cell = spec("!A", ["A"])
    if settles:
        char.measure_arc(settle_data(last), cell, corner, arc, timing)
    else:
        with pytest.raises(char.SettleError):
            char.measure_arc(settle_data(last), cell, corner, arc, timing)


# ---- cell and configuration --------------------------------------

def test_cell_reads(tmp_path):
    found = char.read_cell(CASES / "NAND_X1.cdl", CASES / "NAND_X1.lef", tmp_path / "none.spice")
    assert found.inputs == ["A", "B"] and found.outputs == ["Y"]
    assert found.area == pytest.approx(2.4 * 5.04)


@pytest.mark.parametrize("name, message", [("NOFUNC_X1", "no \\*.FUNCTION"),
                                           ("NOPIN_X1", "PININFO lacks"),
                                           ("STRAY_X1", "not inputs"),
                                           ("BADFUNC_X1", "function of Y")])
def test_bad_cells_fail(name, message):
    with pytest.raises(char.CharError, match=message):
        char.read_cell(CASES / f"{name}.cdl", CASES / "NAND_X1.lef", CASES / "none.spice")


def test_continued_port_lines():
    found = char.read_cell(CASES / "LONG_X1.cdl", CASES / "NAND_X1.lef", CASES / "LONG_X1.spice")
    assert found.ports == ["A", "B", "Y", "VDD", "VSS"]
    assert char.subckt_ports(CASES / "LONG_X1.spice", "LONG_X1") == found.ports


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(char.CharError, match="PDK_ROOT"):
        char.spiceinit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(char.CharError, match="PDK_ROOT"):
        char.header(char.Corner("typ", "tt", VDD, 25), "CELL leakage")


def test_lef_without_size_fails():
    with pytest.raises(char.CharError, match="no SIZE"):
        char.lef_area(CASES / "NOSIZE.lef", "NAND_X1")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(char.CharError, match="cannot read the extracted netlist"):
        char.subckt_ports(tmp_path / "none.spice", "NAND_X1")


def test_config_corners():
    corners, cells = char.read_config("signoff/central.toml")
    assert [corner.name for corner, _ in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert corners[1][0].process == "ss" and corners[1][0].vdd == pytest.approx(1.08)
    assert "INV_X1" in cells


def test_config_missing_fails(tmp_path):
    with pytest.raises(char.CharError, match="cannot read"):
        char.read_config(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text('[[corner]]\nname = "typ"\nvdd = 1.2\n')
    with pytest.raises(char.CharError, match="lacks"):
        char.read_config(broken)


# ---- settling retries --------------------------------------------

def settle_text(settle):
    # The inverter's output needs 20 ns to reach its rail; windows shorter than that fail.
    t = np.linspace(0, 2 * (0.2 + settle) + 0.1, 2001)
    fall_at = 0.1 + 0.1 / 0.6 + settle
    reach = min(0.1 + 20.0, fall_at)
    source = np.interp(t, [0.1, 0.1 + 0.1 / 0.6, fall_at, fall_at + 0.1 / 0.6], [0, VDD, VDD, 0])
    level = 0.0 if reach < fall_at else 0.05 * VDD
    sink = np.interp(t, [0.15, reach, fall_at + 0.05, fall_at + 0.5], [VDD, level, level, VDD])
    rows = [" time v(in0) v(out0) i(vsupply0) i(vin0)"]
    rows += [f" {a * 1e-9:.9e} {b:.6e} {c:.6e} 0 0" for a, b, c in zip(t, source, sink)]
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("base, runs", [(6.0, 3), (3.0, None)])
def test_settle_retries_by_count(monkeypatch, tmp_path, base, runs):
    monkeypatch.setattr(char, "LOADS", (0.001,))
    monkeypatch.setattr(char, "SETTLE_BASE", base)
    monkeypatch.setattr(char, "SETTLE_LOAD", 0.0)
    monkeypatch.setattr(char, "SLEWS", (0.1,))
    monkeypatch.setattr(char, "subckt_ports", lambda path, name: ["A", "Y", "VDD", "VSS"])

    def fake_run(folder, deck):
        settle = float(deck.split("settle ")[1].split()[0])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "out.txt").write_text(settle_text(settle))
        return ""

    def fake_deck(spec, corner, arc, slew, settle):
        ramp = slew / 0.6
        timing = {"rise_at": 0.1, "fall_at": 0.1 + ramp + settle, "ramp": ramp,
                  "stop": 0.1 + 2 * (ramp + settle)}
        return f"* settle {settle}\n", timing

    monkeypatch.setattr(char, "run_ngspice", fake_run)
    monkeypatch.setattr(char, "arc_deck", fake_deck)
    arc = char.Arc("A", "Y", "negative_unate", ((),))
    job = (spec("!A", ["A"]), char.Corner("typ", "tt", VDD, 25), arc, 0, tmp_path / "run")
    if runs:
        assert char.arc_job(job)[6] == runs
    else:
        with pytest.raises(char.CharError, match="not settled after 3 runs"):
            char.arc_job(job)
