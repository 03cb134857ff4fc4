# ------------------------------------------------------------------
# test_char.py : characteriser cells, arcs, runs and tables
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tiguard import char, constraint, liberty, spice, verilog

CASES = Path(__file__).parent / "cases" / "char"
VDD   = 1.2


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
        for load in liberty.LOADS:
            edge = {"delay": value, "slew": 2 * value, "energy": value / 10}
            result.append({"state": state, "load": load, "rise": dict(edge), "fall": dict(edge),
                           "input": {"rise": 3e-3, "fall": 3e-3}})
    return result


@pytest.mark.parametrize("order", [((("A", 0),), 0.2), ((("A", 1),), 0.5)])
def test_table_takes_slowest_state_both_orders(order):
    other = ((("A", 1),), 0.5) if order[1] == 0.2 else ((("A", 0),), 0.2)
    slices = {index: copies([order, other]) for index in range(len(liberty.SLEWS))}
    arc = char.Arc("B", "Y", "negative_unate", (order[0], other[0]))
    tables = char.arc_tables(arc, slices)
    assert np.all(tables["rise", "delay"] == 0.5)
    assert np.all(tables["fall", "slew"] == 1.0)
    assert np.all(tables["rise", "energy"] == pytest.approx(0.035))


# ---- arcs from functions -----------------------------------------

def spec(function, inputs):
    return char.CellSpec("CELL", inputs + ["Y", "VDD", "VSS"], inputs, ["Y"],
                         {"Y": liberty.Function(function)})


def test_aoi21_arcs():
    found = {arc.pin: arc for arc in char.arcs(spec("!((A1&A2)|B)", ["A1", "A2", "B"]))}
    assert set(found) == {"A1", "A2", "B"}
    assert all(arc.sense == "negative_unate" for arc in found.values())
    assert found["A1"].states == ((("A2", 1), ("B", 0)),)
    assert len(found["B"].states) == 3


def test_positive_sense():
    (arc,) = char.arcs(spec("A", ["A"]))
    assert arc.sense == "positive_unate"
    assert liberty.output_edges(arc.sense) == ("rise", "fall")
    assert liberty.output_edges("negative_unate") == ("fall", "rise")


def test_non_unate_refused():
    with pytest.raises(char.CharError, match="not unate"):
        char.arcs(spec("A^B", ["A", "B"]))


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
    corner = spice.Corner("typ", "tt", VDD, 25)
    timing = {"rise_at": 0.1, "rise_end": 2.0, "fall_at": 2.0, "stop": 4.0}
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
    assert spice.subckt_ports(CASES / "LONG_X1.spice", "LONG_X1") == found.ports


def test_lef_without_size_fails():
    with pytest.raises(char.CharError, match="no SIZE"):
        char.lef_area(CASES / "NOSIZE.lef", "NAND_X1")


def test_cell_not_in_config_fails(tmp_path, capsys):
    assert char.main(["signoff/central.toml", "--work", str(tmp_path), "INV_X1", "NOPE_X1"]) == 1
    assert "does not list NOPE_X1" in capsys.readouterr().err


def test_unreadable_config_fails(tmp_path, capsys):
    assert char.main([str(tmp_path / "none.toml"), "--work", str(tmp_path)]) == 1
    assert "char: cannot read configuration" in capsys.readouterr().err


def test_undrawn_schematic_is_not_characterised(tmp_path):
    # HLATN_X1 has a schematic but no LEF or extraction; naming the drawn cells leaves it out
    corners, cells = spice.read_config("signoff/central.toml")
    assert "HLATN_X1" in cells
    specs = char.specs_for(["INV_X1"], "cells", "lef", tmp_path)
    assert [spec.name for spec in specs] == ["INV_X1"]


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
        timing = {"rise_at": 0.1, "rise_end": 0.1 + ramp + settle, "fall_at": 0.1 + ramp + settle, "ramp": ramp,
                  "stop": 0.1 + 2 * (ramp + settle)}
        return f"* settle {settle}\n", timing

    monkeypatch.setattr(char, "run_ngspice", fake_run)
    monkeypatch.setattr(char, "arc_deck", fake_deck)
    arc = char.Arc("A", "Y", "negative_unate", ((),))
    job = (spec("!A", ["A"]), spice.Corner("typ", "tt", VDD, 25), arc, 0, tmp_path / "run")
    if runs:
        assert char.arc_job(job)[6] == runs
    else:
        with pytest.raises(char.CharError, match="not settled after 3 runs"):
            char.arc_job(job)


def test_bad_data_names_the_arc(monkeypatch, tmp_path):
    def fake_run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "out.txt").write_text(" time v(in0)\n 0 0\n")
        return ""

    monkeypatch.setattr(char, "run_ngspice", fake_run)
    monkeypatch.setattr(char, "arc_deck", lambda spec, corner, arc, slew, settle: ("* deck\n", {}))
    arc = char.Arc("A", "Y", "negative_unate", ((),))
    job = (spec("!A", ["A"]), spice.Corner("typ", "tt", VDD, 25), arc, 0, tmp_path / "run")
    with pytest.raises(char.CharError, match=r"^CELL A to Y at typ, slew 0.0186 ns: ngspice wrote no data$"):
        char.arc_job(job)


# ---- next-state and pulse cells ----------------------------------

C_ELEMENT = "(A&B)|(Y&(A|B))"
INVERTING = "(!A&!B)|(Y&!(A&B))"
CORNER    = spice.Corner("typ_1p20V_25C", "tt", VDD, 25)


def held(function, inputs=("A", "B")):
    inputs = list(inputs)
    return char.CellSpec("NEXT_X1", inputs + ["Y", "VDD", "VSS"], inputs, ["Y"],
                         {"Y": liberty.Function(function)}, netlist=str(CASES / "NEXT_X1.spice"),
                         kinds={"Y": "next"})


def pulsed():
    return char.CellSpec("PULSE_X1", ["CLK", "P", "VDD", "VSS"], ["CLK"], ["P"],
                         {"P": liberty.Function("CLK")}, netlist=str(CASES / "PULSE_X1.spice"),
                         kinds={"P": "pulse"})


def test_next_and_pulse_cells_read():
    found = char.read_cell(CASES / "NEXT_X1.cdl", CASES / "NAND_X1.lef", CASES / "NEXT_X1.spice")
    assert found.inputs == ["A", "B"] and found.outputs == ["Y"]
    assert found.kinds == {"Y": "next"}
    assert found.functions["Y"].text == C_ELEMENT
    assert found.loads("Y") == liberty.LOADS

    found = char.read_cell(CASES / "PULSE_X1.cdl", CASES / "NAND_X1.lef", CASES / "PULSE_X1.spice")
    assert found.inputs == ["CLK"] and found.outputs == ["P"]
    assert found.kinds == {"P": "pulse"}
    assert found.loads("P") == liberty.PULSE_LOADS == liberty.LOADS[:5]


@pytest.mark.parametrize("name, message", [
    ("PULSE2_X1",    "PULSE P must name one input"),
    ("PULSEINV_X1",  "PULSE P must name one input"),
    ("PULSENET_X1",  "function of P names PN, not inputs"),
    ("TWICE_X1",     "output Y is described twice"),
    ("NOTOUT_X1",    "A described but not an output"),
    ("NEXTSTRAY_X1", "function of Y names Q, not inputs"),
    ("SELF_X1",      "function of Y names Y, not inputs"),
])
def test_bad_state_cells_fail(name, message):
    with pytest.raises(char.CharError, match=message):
        char.read_cell(CASES / f"{name}.cdl", CASES / "NAND_X1.lef", CASES / "none.spice")


def test_c_element_arcs():
    found = {arc.pin: arc for arc in char.arcs(held(C_ELEMENT))}
    assert set(found) == {"A", "B"}
    for pin, other in (("A", "B"), ("B", "A")):
        arc = found[pin]
        assert (arc.output, arc.sense, arc.kind) == ("Y", "positive_unate", "next")
        assert arc.states == (((other, 1),),)
        assert arc.fall_states == (((other, 0),),)
        assert arc.copies() == [(((other, 1),), ((other, 0),))]


def test_inverting_c_element_arcs():
    # The input rise still needs the other input high; the output now falls on it.
    found = {arc.pin: arc for arc in char.arcs(held(INVERTING))}
    for pin, other in (("A", "B"), ("B", "A")):
        arc = found[pin]
        assert arc.sense == "negative_unate"
        assert arc.states == (((other, 1),),) and arc.fall_states == (((other, 0),),)
        assert liberty.output_edges(arc.sense) == ("fall", "rise")


def test_next_state_refusals():
    with pytest.raises(char.CharError, match="A to Y is not unate"):
        char.arcs(held("A^Y", ["A"]))
    with pytest.raises(char.CharError, match="A moves Y on one input edge only"):
        char.arcs(held("A|Y", ["A"]))


def test_start_state_sets_the_output():
    arc = next(arc for arc in char.arcs(held(C_ELEMENT)) if arc.pin == "A")
    assert char.start_state(held(C_ELEMENT), arc, (("B", 1),)) == (("B", 0),)
    inverting = held(INVERTING)
    arc = next(arc for arc in char.arcs(inverting) if arc.pin == "A")
    assert char.start_state(inverting, arc, (("B", 1),)) == (("B", 0),)


def test_next_deck_moves_side_inputs_outside_windows():
    cell = held(C_ELEMENT)
    arc = next(arc for arc in char.arcs(cell) if arc.pin == "A")
    deck, timing = char.arc_deck(cell, CORNER, arc, liberty.SLEWS[1], 2.0)
    assert timing["rise_at"] == pytest.approx(char.START + char.PRESET)
    assert timing["fall_at"] == pytest.approx(timing["rise_end"] + char.PRESET)

    # B starts low to clear Y, is high for the A rise and low for the A fall
    side = [line for line in deck.splitlines() if line.startswith("vside0_B ")]
    assert side == [f"vside0_B side0_B 0 pwl(0 0 {char.START:g}n 0 "
                    f"{char.START + char.SIDE_RAMP:g}n {{vdd}} {timing['rise_end']:.6g}n {{vdd}} "
                    f"{timing['rise_end'] + char.SIDE_RAMP:.6g}n 0)"]
    assert char.START + char.SIDE_RAMP < timing["rise_at"]
    assert timing["rise_end"] + char.SIDE_RAMP < timing["fall_at"]
    assert len([line for line in deck.splitlines() if line.startswith("cload")]) == len(liberty.LOADS)


def test_input_ramp_of_a_deck_by_hand():
    # A slew of 0.0966 ns from 20% to 80% is a 0.161 ns ramp. The rise starts
    # at 0.1 + 0.5 ns and the fall 0.161 + 2 + 0.5 ns after it.
    cell = held(C_ELEMENT)
    arc = next(arc for arc in char.arcs(cell) if arc.pin == "A")
    deck, _timing = char.arc_deck(cell, CORNER, arc, liberty.SLEWS[1], 2.0)
    vin = [line for line in deck.splitlines() if line.startswith("vin0 ")]
    assert vin == ["vin0 in0 0 pwl(0 0 0.6n 0 0.761n {vdd} 3.261n {vdd} 3.422n 0)"]


@pytest.mark.parametrize("cell", [held(C_ELEMENT), pulsed()], ids=["next", "pulse"])
def test_input_times_run_forwards(cell):
    arc = char.arcs(cell)[0]
    for slew in (liberty.SLEWS[0], liberty.SLEWS[-1]):
        deck, _timing = char.arc_deck(cell, CORNER, arc, slew, 2.0)
        for line in deck.splitlines():
            if line.startswith("vin"):
                words = line[line.index("pwl(") + 4:-1].split()
                times = [float(word.rstrip("n")) for word in words[0::2]]
                assert times == sorted(times) and len(set(times)) == len(times), line


# ---- leakage power -----------------------------------------------

def test_leakage_power_adds_the_high_input_source(monkeypatch, tmp_path):
    cell = char.read_cell(CASES / "LONG_X1.cdl", CASES / "NAND_X1.lef", CASES / "LONG_X1.spice")
    _, states, _ = char.leakage_deck(cell, CORNER)
    assert states == [(0, 0), (0, 1), (1, 0), (1, 1)]
    currents = [(-250e-12, -40e-12), (-180e-12, -15e-12), (-120e-12, -65e-12), (-90e-12, -30e-12)]
    text = "".join(f"i(vsupply{k}) = {supply:.6e}\ni(vhigh{k}) = {high:.6e}\n"
                   for k, (supply, high) in enumerate(currents))
    monkeypatch.setattr(char, "run_ngspice", lambda folder, deck: text)
    powers = char.leakage_job((cell, CORNER, tmp_path / "leakage"))[3]

    # -(supply + high) * 1.2 V: (250 + 40) pA gives 348 pW, (180 + 15) pA 234 pW,
    # (120 + 65) pA 222 pW and (90 + 30) pA 144 pW
    assert powers == pytest.approx({(0, 0): 348.0, (0, 1): 234.0, (1, 0): 222.0, (1, 1): 144.0}, rel=1e-9)


# ---- leakage of a held output ------------------------------------

def test_c_element_leakage_states():
    cell = held(C_ELEMENT)
    assert cell.leakage_names() == ["A", "B", "Y"]
    assert char.leakage_states(cell) == [(0, 0, 0), (0, 1, 0), (0, 1, 1),
                                         (1, 0, 0), (1, 0, 1), (1, 1, 1)]
    assert spec("!(A&B)", ["A", "B"]).leakage_names() == ["A", "B"]


def leakage_text(states, offsets):
    # Printed currents for every state, then each held level plus its offset.
    lines = []
    for k in range(len(states)):
        lines += [f"i(vsupply{k}) = -1.0e-10", f"i(vhigh{k}) = 0.0"]
    for k, levels in enumerate(states):
        lines.append(f"v(held{k}_y) = {levels[-1] * VDD + offsets.get(levels, 0.0):.6e}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("state, offset, passes", [
    ((0, 1, 1), -0.099 * VDD, True),
    ((0, 1, 1), -0.101 * VDD, False),
    ((1, 0, 0), 0.099 * VDD, True),
    ((1, 0, 0), 0.101 * VDD, False),
    ((1, 1, 1), -VDD, False),
])
def test_leakage_reads_back_held_level(monkeypatch, tmp_path, state, offset, passes):
    cell = held(C_ELEMENT)
    _, states, _ = char.leakage_deck(cell, CORNER)
    text = leakage_text(states, {state: offset})
    monkeypatch.setattr(char, "run_ngspice", lambda folder, deck: text)
    job = (cell, CORNER, tmp_path / "leakage")
    if passes:
        powers = char.leakage_job(job)[3]
        assert sorted(powers) == states
        assert all(power == pytest.approx(120.0) for power in powers.values())
    else:
        condition = liberty.condition(["A", "B", "Y"], state)
        with pytest.raises(char.CharError, match=f"Y settles at .* in leakage state {condition}$"):
            char.leakage_job(job)


def test_leakage_deck_steers_held_output():
    deck, states, names = char.leakage_deck(held(C_ELEMENT), CORNER)
    nodesets = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodesets == [f".nodeset v(held{k}_Y)={levels[2] * VDD:g}" for k, levels in enumerate(states)]
    assert names[-len(states):] == [f"v(held{k}_Y)" for k in range(len(states))]


# ---- statetable --------------------------------------------------

def statetable_rows(lines):
    library = liberty.parse("library (small) {\n  cell (NEXT_X1) {\n" + "\n".join(lines) + "\n  }\n}\n")
    table = library.find("cell").find("statetable")
    return table.args, [" ".join(row.split()) for row in table.attrs["table"].split(",")]


def test_c_element_statetable():
    lines = liberty.statetable_lines(held(C_ELEMENT), "Y")
    assert lines == ['    statetable ("A B", "IQ") {',
                     '      table : "L L : - : L, \\',
                     "              L H : - : N, \\",
                     "              H L : - : N, \\",
                     '              H H : - : H";',
                     "    }"]
    assert statetable_rows(lines) == (["A B", "IQ"],
                                      ["L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"])


def test_inverting_statetable():
    _, rows = statetable_rows(liberty.statetable_lines(held(INVERTING), "Y"))
    assert rows == ["L L : - : H", "L H : - : N", "H L : - : N", "H H : - : L"]


# ---- pulse measurement -------------------------------------------

PULSE_RISE = 0.35
PULSE_FALL = 0.975
PULSE_STEP = 0.01


def pulse_data(timing, shape=None):
    # Every copy has CLK from the deck's timing and a pulse that rises over 0.1 ns
    # at 50% by PULSE_RISE and falls over 0.15 ns at 50% by PULSE_FALL, both
    # PULSE_STEP later on each next copy; shape, when given, draws P instead.
    ramp, rise_at, fall_at, stop = (timing[key] for key in ("ramp", "rise_at", "fall_at", "stop"))
    corners = [rise_at, rise_at + ramp, fall_at, fall_at + ramp]
    data = {}
    grid = np.linspace(0, stop, 20001)
    points = []
    for k in range(len(liberty.PULSE_LOADS)):
        shift = k * PULSE_STEP
        if shape is None:
            times = [0, PULSE_RISE + shift - 0.05, PULSE_RISE + shift + 0.05,
                     PULSE_FALL + shift - 0.075, PULSE_FALL + shift + 0.075, stop]
            levels = [0, 0, VDD, VDD, 0, 0]
        else:
            times, levels = shape(k)
        points.append((times, levels))
    t = np.union1d(grid, np.concatenate([corners] + [times for times, _ in points]))
    data["time"] = t * 1e-9
    for k, (times, levels) in enumerate(points):
        data[f"v(in{k})"] = np.interp(t, corners, [0, VDD, VDD, 0])
        data[f"v(out{k})"] = np.interp(t, times, levels)
        data[f"i(vsupply{k})"] = np.zeros_like(t)
        data[f"i(vin{k})"] = np.zeros_like(t)
    return data


@pytest.fixture
def pulse_timing():
    cell = pulsed()
    (arc,) = char.arcs(cell)
    _, timing = char.arc_deck(cell, CORNER, arc, liberty.SLEWS[1], 2.0)
    return cell, arc, timing


def test_pulse_arc():
    (arc,) = char.arcs(pulsed())
    assert arc == char.Arc("CLK", "P", "non_unate", ((),), ((),), "pulse")
    assert arc.copies() == [((), ())]


def test_pulse_deck_uses_pulse_loads(pulse_timing):
    cell, arc, _ = pulse_timing
    deck, timing = char.arc_deck(cell, CORNER, arc, liberty.SLEWS[1], 2.0)
    loads = [line.split()[-1] for line in deck.splitlines() if line.startswith("cload")]
    assert loads == [f"{load:g}p" for load in liberty.PULSE_LOADS]
    assert timing["rise_at"] == char.START and timing["fall_at"] == timing["rise_end"]


def test_pulse_edges_known(pulse_timing):
    cell, arc, timing = pulse_timing
    copies = char.measure_arc(pulse_data(timing), cell, CORNER, arc, timing)
    trigger = timing["rise_at"] + timing["ramp"] / 2
    assert [copy["load"] for copy in copies] == list(liberty.PULSE_LOADS)
    for k, copy in enumerate(copies):
        shift = k * PULSE_STEP
        assert copy["rise"]["delay"] == pytest.approx(PULSE_RISE + shift - trigger, abs=1e-6)
        assert copy["fall"]["delay"] == pytest.approx(PULSE_FALL + shift - trigger, abs=1e-6)
        assert copy["rise"]["slew"] == pytest.approx(0.06, abs=1e-6)
        assert copy["fall"]["slew"] == pytest.approx(0.09, abs=1e-6)


def shaped(times, levels):
    return lambda k: (times, levels)


def test_inverted_pulse_fails(pulse_timing):
    cell, arc, timing = pulse_timing
    low = shaped([0, 0.3, 0.4, 0.9, 1.0, timing["stop"]], [VDD, VDD, 0, 0, VDD, VDD])
    with pytest.raises(char.CharError, match="before CLK rises") as error:
        char.measure_arc(pulse_data(timing, low), cell, CORNER, arc, timing)
    assert not isinstance(error.value, char.SettleError)


@pytest.mark.parametrize("peak, message", [
    (0.81, None),
    (0.79, "P of copy 0 peaks at 79.0% of VDD at a load of 0.001 pF, below 80%"),
    (0.49, "P of copy 0 peaks at 49.0% of VDD"),
])
def test_pulse_below_eighty_percent_fails(pulse_timing, peak, message):
    cell, arc, timing = pulse_timing
    runt = shaped([0, 0.3, 0.4, 0.9, 1.0, timing["stop"]], [0, 0, peak * VDD, peak * VDD, 0, 0])
    if message is None:
        assert char.measure_arc(pulse_data(timing, runt), cell, CORNER, arc, timing)
    else:
        with pytest.raises(char.CharError, match=message) as error:
            char.measure_arc(pulse_data(timing, runt), cell, CORNER, arc, timing)
        assert not isinstance(error.value, char.SettleError)


def test_low_pulse_names_its_load(pulse_timing):
    # only the copy at the heaviest load falls short
    cell, arc, timing = pulse_timing
    last = len(liberty.PULSE_LOADS) - 1

    def shape(k):
        peak = 0.79 if k == last else 1.0
        return [0, 0.3, 0.4, 0.9, 1.0, timing["stop"]], [0, 0, peak * VDD, peak * VDD, 0, 0]
    with pytest.raises(char.CharError, match=f"P of copy {last} peaks at 79.0% of VDD at a load of 0.108 pF"):
        char.measure_arc(pulse_data(timing, shape), cell, CORNER, arc, timing)


@pytest.mark.parametrize("bump, passes", [(0.099, True), (0.101, False)])
def test_pulse_after_clock_fall_limit(pulse_timing, bump, passes):
    cell, arc, timing = pulse_timing
    middle = (timing["fall_at"] + timing["stop"]) / 2
    second = shaped([0, 0.3, 0.4, 0.9, 1.0, middle - 0.1, middle, middle + 0.1, timing["stop"]],
                    [0, 0, VDD, VDD, 0, 0, bump * VDD, 0, 0])
    data = pulse_data(timing, second)
    if passes:
        char.measure_arc(data, cell, CORNER, arc, timing)
    else:
        with pytest.raises(char.CharError, match="rises above 10% of VDD after CLK falls"):
            char.measure_arc(data, cell, CORNER, arc, timing)


@pytest.mark.parametrize("last, settles", [(0.019, True), (0.021, False)])
def test_pulse_settle_limit(pulse_timing, last, settles):
    cell, arc, timing = pulse_timing
    tail = shaped([0, 0.3, 0.4, 0.9, 1.0, timing["rise_end"], timing["rise_end"] + 0.1, timing["stop"]],
                  [0, 0, VDD, VDD, last * VDD, last * VDD, 0, 0])
    data = pulse_data(timing, tail)
    if settles:
        char.measure_arc(data, cell, CORNER, arc, timing)
    else:
        with pytest.raises(char.SettleError, match="P of copy 0 is .* not settled"):
            char.measure_arc(data, cell, CORNER, arc, timing)


def test_pulse_still_high_is_not_settled(pulse_timing):
    cell, arc, timing = pulse_timing
    long = shaped([0, 0.3, 0.4, timing["rise_end"] + 0.05, timing["rise_end"] + 0.15, timing["stop"]],
                  [0, 0, VDD, VDD, 0, 0])
    with pytest.raises(char.SettleError):
        char.measure_arc(pulse_data(timing, long), cell, CORNER, arc, timing)


def test_pulse_tables_have_pulse_loads():
    (arc,) = char.arcs(pulsed())
    edge = {"delay": 0.2, "slew": 0.05, "energy": 0.01}
    copies = [{"state": (), "load": load, "rise": dict(edge), "fall": dict(edge, delay=0.6)}
              for load in liberty.PULSE_LOADS]
    slices = {index: copies for index in range(len(liberty.SLEWS))}
    tables = char.arc_tables(arc, slices, liberty.PULSE_LOADS)
    assert tables["rise", "delay"].shape == (len(liberty.SLEWS), 5)
    assert np.all(tables["fall", "delay"] == 0.6)


# ---- liberty of next-state and pulse cells -----------------------

def constant_tables(loads, rise, fall):
    tables = {}
    for edge, delay in (("rise", rise), ("fall", fall)):
        tables[edge, "delay"] = np.full((len(liberty.SLEWS), len(loads)), delay)
        tables[edge, "slew"] = np.full((len(liberty.SLEWS), len(loads)), delay / 2)
        tables[edge, "energy"] = np.full((len(liberty.SLEWS), len(loads)), 0.01)
    return tables


def constant_result(cell, rise, fall):
    states = char.leakage_states(cell)
    return {"arcs": [(arc, constant_tables(cell.loads(arc.output), rise, fall)) for arc in char.arcs(cell)],
            "capacitance": {pin: (0.004, 0.005) for pin in cell.inputs},
            "leakage": {levels: 100.0 + k for k, levels in enumerate(states)}}


@pytest.fixture
def state_library():
    cells = [held(C_ELEMENT), pulsed()]
    results = {"NEXT_X1": constant_result(cells[0], 0.2, 0.3),
               "PULSE_X1": constant_result(cells[1], 0.25, 0.75)}
    text = liberty.library_text(CORNER, "tiguard_typ_1p20V_25C", cells, results)
    return liberty.parse(text)


def test_library_has_pulse_templates(state_library):
    loads = [float(load) for load in liberty.index_line(liberty.PULSE_LOADS).split(",")]
    for kind, name in (("lu_table_template", "TIMING_DELAY_7x5ds1"), ("power_lut_template", "POWER_7x5ds1"),
                       ("lu_table_template", "TIMING_DELAY_7x7ds1"), ("power_lut_template", "POWER_7x7ds1")):
        template = state_library.find(kind, name)
        assert template is not None, name
        found = [float(value) for value in dict(template.complex)["index_2"][0].split(",")]
        assert found == (loads if "7x5" in name else list(liberty.LOADS))


def test_next_cell_liberty(state_library):
    cell = state_library.find("cell", "NEXT_X1")
    table = cell.find("statetable")
    assert table.args == ["A B", "IQ"]
    assert [" ".join(row.split()) for row in table.attrs["table"].split(",")] == [
        "L L : - : L", "L H : - : N", "H L : - : N", "H H : - : H"]
    assert sorted(group.attrs["when"] for group in cell.all("leakage_power")) == [
        "!A&!B&!Y", "!A&B&!Y", "!A&B&Y", "A&!B&!Y", "A&!B&Y", "A&B&Y"]
    for name in ("A", "B"):
        assert "clock" not in cell.find("pin", name).attrs

    output = cell.find("pin", "Y")
    assert output.attrs["function"] == "IQ" and output.attrs["internal_node"] == "IQ"
    assert "pulse_clock" not in output.attrs
    for pin, other in (("A", "B"), ("B", "A")):
        groups = [group for group in output.all("timing") if group.attrs["related_pin"] == pin]
        assert sorted(group.attrs["when"] for group in groups) == sorted([other, f"!{other}"])
        by_when = {group.attrs["when"]: group for group in groups}
        rising, falling = by_when[other], by_when[f"!{other}"]
        assert [group.kind for group in rising.groups] == ["cell_rise", "rise_transition"]
        assert [group.kind for group in falling.groups] == ["cell_fall", "fall_transition"]
        assert np.all(rising.table("cell_rise") == 0.2) and np.all(falling.table("cell_fall") == 0.3)
        assert rising.table("cell_rise").shape == (7, 7)
        assert all(group.attrs["timing_sense"] == "positive_unate" for group in groups)


def test_pulse_cell_liberty(state_library):
    cell = state_library.find("cell", "PULSE_X1")
    assert cell.find("statetable") is None
    assert cell.find("pin", "CLK").attrs["clock"] == "true"
    output = cell.find("pin", "P")
    assert output.attrs["pulse_clock"] == "rise_triggered_high_pulse"
    assert "function" not in output.attrs and "internal_node" not in output.attrs
    assert output.attrs["max_capacitance"] == pytest.approx(liberty.PULSE_LOADS[-1])

    rising, falling = output.all("timing")
    for timing in (rising, falling):
        assert timing.attrs["related_pin"] == "CLK" and "when" not in timing.attrs
    assert (rising.attrs["timing_type"], rising.attrs["timing_sense"]) == ("combinational_rise", "positive_unate")
    assert (falling.attrs["timing_type"], falling.attrs["timing_sense"]) == ("combinational_fall", "negative_unate")
    assert [group.kind for group in rising.groups] == ["cell_rise", "rise_transition"]
    assert [group.kind for group in falling.groups] == ["cell_fall", "fall_transition"]
    for timing, kind, value in ((rising, "cell_rise", 0.25), (falling, "cell_fall", 0.75)):
        assert timing.find(kind).args == ["TIMING_DELAY_7x5ds1"]
        assert timing.table(kind).shape == (7, 5) and np.all(timing.table(kind) == value)
    (power,) = output.all("internal_power")
    assert power.find("rise_power").args == ["POWER_7x5ds1"]
    assert power.table("fall_power").shape == (7, 5)


def test_state_liberty_gives_verilog(state_library):
    text = verilog.module(state_library.find("cell", "NEXT_X1"), "tiguard_typ_1p20V_25C", "test")
    assert "      2'b11: IQ = 1'b1;\n" in text and "(A => Y) = (0.2000, 0.3000);" in text
    text = verilog.module(state_library.find("cell", "PULSE_X1"), "tiguard_typ_1p20V_25C", "test")
    assert "P_pulse <= #(0.2500) 1'b1;" in text and "P_pulse <= #(0.7500) 1'b0;" in text


# ---- liberty of a latch and of constraints -------------------------

LATCH_CASES = Path(__file__).parent / "cases" / "constraint"


def latch_cell():
    return char.read_cell(LATCH_CASES / "LATCH_X1.cdl", LATCH_CASES / "LATCH_X1.lef", LATCH_CASES / "LATCH_X1.spice")


def test_latch_arcs():
    data, enable = char.arcs(latch_cell())
    assert (data.pin, data.sense, data.kind) == ("D", "negative_unate", "next")
    assert data.states == ((("G", 1),),) and data.fall_states == ((("G", 1),),)
    assert (enable.pin, enable.sense, enable.kind) == ("G", "non_unate", "enable")
    assert enable.copies() == [((("D", 0),), (("D", 0),)), ((("D", 1),), (("D", 1),))]


def test_enable_deck_stores_the_opposite_level_first():
    cell = latch_cell()
    _, enable = char.arcs(cell)
    deck, timing = char.arc_deck(cell, CORNER, enable, liberty.SLEWS[0], 1.0)
    ramp = liberty.SLEWS[0] / 0.6
    # the enable starts high, closes, and opens again at rise_at
    line = next(line for line in deck.splitlines() if line.startswith("vin0 "))
    assert line.startswith(f"vin0 in0 0 pwl(0 {{vdd}} {char.START:.6g}n {{vdd}} {char.START + ramp:.6g}n 0 "
                           f"{timing['rise_at']:.6g}n 0")
    # copy 0 opens on D low, so D starts high and falls once the enable is closed
    side = next(line for line in deck.splitlines() if line.startswith("vside0_D "))
    assert side.startswith(f"vside0_D side0_D 0 pwl(0 {{vdd}} {char.START + ramp:.6g}n {{vdd}} ")
    assert timing["rise_at"] == pytest.approx(char.START + ramp + char.PRESET)


def latch_result(cell):
    result = constant_result(cell, 0.4, 0.5)
    setup = np.arange(16, dtype=float).reshape(4, 4) / 100
    result["constraints"] = {
        constraint.Check("setup", "D", "G", "rise"): setup,
        constraint.Check("setup", "D", "G", "fall"): setup + 0.5,
        constraint.Check("hold", "D", "G", "rise"): -setup,
        constraint.Check("hold", "D", "G", "fall"): -setup - 0.5,
        constraint.Check("width", "G", "G", "rise"): np.array([[0.3, 0.4, 0.6, 0.9]]),
    }
    return result


@pytest.fixture
def latch_library():
    cell = latch_cell()
    text = liberty.library_text(CORNER, "tiguard_typ_1p20V_25C", [cell], {"LATCH_X1": latch_result(cell)})
    return liberty.parse(text)


def test_latch_liberty(latch_library):
    cell = latch_library.find("cell", "LATCH_X1")
    assert cell.find("statetable") is None
    latch = cell.find("latch")
    assert latch.args == ["IQ", "IQN"] and latch.attrs == {"enable": "G", "data_in": "D"}
    output = cell.find("pin", "QN")
    assert output.attrs["function"] == "IQN"
    data, enable = output.all("timing")
    assert (data.attrs["related_pin"], data.attrs["timing_type"], data.attrs["timing_sense"]) == \
        ("D", "combinational", "negative_unate")
    assert "when" not in data.attrs
    assert (enable.attrs["related_pin"], enable.attrs["timing_type"], enable.attrs["timing_sense"]) == \
        ("G", "rising_edge", "non_unate")
    assert [group.kind for group in enable.groups] == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert cell.find("pin", "G").attrs["capacitance"] == pytest.approx(0.0045)


def test_constraint_groups(latch_library):
    cell = latch_library.find("cell", "LATCH_X1")
    setup, hold = cell.find("pin", "D").all("timing")
    assert (setup.attrs["timing_type"], setup.attrs["related_pin"]) == ("setup_falling", "G")
    assert hold.attrs["timing_type"] == "hold_falling"
    table = setup.table("rise_constraint")
    # rows by D transition, columns by G transition
    assert table[1, 2] == pytest.approx(0.06) and table[2, 1] == pytest.approx(0.09)
    assert setup.table("fall_constraint")[0, 0] == pytest.approx(0.5)
    assert hold.table("fall_constraint")[3, 3] == pytest.approx(-0.65)
    assert setup.find("rise_constraint").args == [liberty.CONSTRAINT_TEMPLATE]
    (width,) = cell.find("pin", "G").all("timing")
    assert (width.attrs["timing_type"], width.attrs["related_pin"]) == ("min_pulse_width", "G")
    assert width.find("rise_constraint").args == [liberty.WIDTH_TEMPLATE]
    assert list(width.table("rise_constraint")[0]) == pytest.approx([0.3, 0.4, 0.6, 0.9])
    assert width.find("fall_constraint") is None
    template = latch_library.find("lu_table_template", liberty.WIDTH_TEMPLATE)
    assert template.attrs == {"variable_1": "constrained_pin_transition"}


def test_clock_widths_of_a_pulse_cell():
    cell = pulsed()
    result = constant_result(cell, 0.25, 0.75)
    result["constraints"] = {constraint.Check("clock_low", "CLK", "CLK", "fall"): np.array([[0.5, 0.6, 0.7, 0.8]]),
                             constraint.Check("clock_high", "CLK", "CLK", "rise"): np.array([[0.9, 1.0, 1.1, 1.2]])}
    library = liberty.parse(liberty.library_text(CORNER, "tiguard_typ_1p20V_25C", [cell], {"PULSE_X1": result}))
    (width,) = library.find("cell", "PULSE_X1").find("pin", "CLK").all("timing")
    assert width.attrs["timing_type"] == "min_pulse_width"
    assert width.table("rise_constraint")[0, 0] == pytest.approx(0.9)
    assert width.table("fall_constraint")[0, 0] == pytest.approx(0.5)


# ---- leakage of a latch ------------------------------------------------

def test_latch_leakage_opens_on_the_wanted_level_before_closing():
    cell = latch_cell()
    deck, states, names = char.latch_leakage_deck(cell, CORNER)
    assert cell.leakage_names() == ["D", "G", "QN"]
    k = states.index((0, 0, 0))
    # QN low needs D high while G is high; G falls first, then D
    assert f"b{k}_G drive{k}_G 0 v = {{vdd}} * (1 + -1 * max(0, min(1, v(step) - 0)))" in deck
    assert f"b{k}_D drive{k}_D 0 v = {{vdd}} * (1 + -1 * max(0, min(1, v(step) - 1)))" in deck
    k = states.index((1, 1, 0))
    assert f"b{k}_G drive{k}_G 0 v = {{vdd}} * (1 + 0 * max(0, min(1, v(step) - 0)))" in deck
    assert f"b{k}_D drive{k}_D 0 v = {{vdd}} * (1 + 0 * max(0, min(1, v(step) - 1)))" in deck
    assert "dc vstep 0 2 0.05" in deck and f"meas dc m0 find i(vsupply0) at=2" in deck
    assert len(names) == 4 * len(states)


def test_latch_leakage_power_counts_high_inputs_into_the_cell(monkeypatch, tmp_path):
    cell = latch_cell()
    _, states, names = char.latch_leakage_deck(cell, CORNER)
    values = []
    for levels in states:
        # supply delivers 500 pA; D's source drives 200 pA into the pin, G's 100 pA
        values += [-500e-12, 200e-12, 100e-12]
    values += [levels[2] * VDD for levels in states]
    text = "".join(f"{name} = {value:.6e}\n" for name, value in zip(names, values))
    monkeypatch.setattr(char, "run_ngspice", lambda folder, deck: text)
    powers = char.leakage_job((cell, CORNER, tmp_path / "leakage"))[3]
    # 1.2 V times (500 + 200 D high + 100 G high) pA
    assert powers[(0, 0, 0)] == pytest.approx(600.0)
    assert powers[(1, 0, 1)] == pytest.approx(840.0)
    assert powers[(1, 1, 0)] == pytest.approx(960.0)
    assert powers[(0, 1, 1)] == pytest.approx(720.0)


def test_clock_jobs_follow_the_latch_and_pickle(tmp_path):
    import pickle
    latch = latch_cell()
    pulse = char.read_cell(CASES / "PULSE_X1.cdl", CASES / "NAND_X1.lef", CASES / "PULSE_X1.spice")
    width = constraint.Check("width", "G", "G", "rise")
    results = {("LATCH_X1", CORNER.name): {"constraints": {width: np.array([[0.2, 0.3, 0.5, 0.8]])},
                                            "capacitance": {"G": (0.004, 0.005)}}}
    jobs = char.clock_jobs([latch, pulse], [(CORNER, "case.lib")], tmp_path, results)
    assert [job[3].kind for job in jobs] == ["clock_high", "clock_low"]
    # tried at the last load of P's tables, not at the four enables of 4.5 fF each
    assert jobs[0][5] == pytest.approx(liberty.PULSE_LOADS[-1])
    assert pickle.loads(pickle.dumps(jobs))[1][5] == pytest.approx(liberty.PULSE_LOADS[-1])
    with pytest.raises(char.CharError, match="drives LATCH_X1:G, which is not a latch enable"):
        char.clock_jobs([pulse], [(CORNER, "case.lib")], tmp_path, results)


@pytest.mark.parametrize("capacitance, fits", [(0.026999, True), (0.027, True), (0.027001, False)])
def test_enables_past_the_last_load_stop_the_widths(tmp_path, capacitance, fits):
    # four enables against the last load of 0.108 pF, 1 aF either side of it
    latch = latch_cell()
    pulse = char.read_cell(CASES / "PULSE_X1.cdl", CASES / "NAND_X1.lef", CASES / "PULSE_X1.spice")
    results = {("LATCH_X1", CORNER.name): {"capacitance": {"G": (capacitance, capacitance)}}}
    if fits:
        assert len(char.clock_jobs([latch, pulse], [(CORNER, "case.lib")], tmp_path, results)) == 2
    else:
        with pytest.raises(char.CharError, match="PULSE_X1 at typ_1p20V_25C: 4 LATCH_X1:G take 108.004 fF, "
                                                 "past the last load of P's tables, 108 fF"):
            char.clock_jobs([latch, pulse], [(CORNER, "case.lib")], tmp_path, results)


