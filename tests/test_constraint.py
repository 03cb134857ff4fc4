# ------------------------------------------------------------------
# test_constraint.py : constraint bisection and trial judging
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tiguard import char, constraint, liberty, spice
from tiguard.constraint import Check, ConstraintError

CASES  = Path(__file__).parent / "cases" / "constraint"
CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD    = 1.2


def threshold(boundary, log=None):
    # a trial that passes at and above the boundary
    def trial(offsets):
        if log is not None:
            log.append(list(offsets))
        return [offset >= boundary for offset in offsets]
    return trial


# ---- bisection ---------------------------------------------------

@pytest.mark.parametrize("boundary", [0.4137, -0.4093, 0.0, 0.0009])
def test_search_closes_on_the_boundary_from_above(boundary):
    value, runs = constraint.search(threshold(boundary), boundary + 0.005, 0.016)
    assert boundary <= value <= boundary + max(constraint.TOLERANCE, constraint.SHARE * abs(value)) + 1e-12
    assert runs <= 4


def test_search_steps_out_of_a_bracket_on_either_side():
    for boundary in (0.5, -0.5):
        log = []
        value, _ = constraint.search(threshold(boundary, log), 0.0, 0.016)
        assert boundary <= value <= boundary + constraint.SHARE * abs(value) + 1e-12
        assert len(log) >= 3


def test_search_stops_at_the_tolerance_just_reached():
    # 1.9 ps apart closes, 2.1 ps apart does not
    closed, runs = constraint.search(threshold(0.0995), 0.0995, 0.00095, copies=2, share=0, tolerance=0.002)
    assert (closed, runs) == (pytest.approx(0.10045), 1)
    wider = constraint.search(threshold(0.0995), 0.0995, 0.00105, copies=2, share=0, tolerance=0.002)
    assert wider[1] == 2


def test_search_that_never_closes_fails():
    with pytest.raises(ConstraintError, match="did not close in 4 runs"):
        constraint.search(lambda offsets: [False] * len(offsets), 0.0, 0.016, runs=4)


def test_search_refuses_a_pass_at_the_floor():
    with pytest.raises(ConstraintError, match="passes at the least offset"):
        constraint.search(lambda offsets: [True] * len(offsets), 0.01, 0.016, floor=0.0)


def test_search_keeps_the_conservative_side_of_a_non_monotone_trial():
    # a lone pass below a failure is not taken as the boundary
    def trial(offsets):
        return [offset >= 0.3 or 0.1 <= offset < 0.11 for offset in offsets]
    value, _ = constraint.search(trial, 0.2, 0.1, copies=5)
    assert value >= 0.3


def test_search_judged_copies_must_match():
    with pytest.raises(ConstraintError, match="judged 2 copies of 3"):
        constraint.search(lambda offsets: [True, False], 0.0, 0.016, copies=3)


# ---- table walk ------------------------------------------------------

def test_guess_from_the_neighbours():
    table = np.array([[1.0, 2.0, np.nan], [4.0, np.nan, np.nan]])
    assert constraint.guess(table, 0, 0) is None
    assert constraint.guess(table, 0, 2) == 3.0
    assert constraint.guess(table, 1, 1) == 5.0


def test_walk_follows_a_plane_in_few_runs():
    plane = lambda row, column: 0.3 + 0.05 * row - 0.02 * column
    table, runs = constraint.walk(lambda row, column, offsets: [offset >= plane(row, column) for offset in offsets],
                                  (4, 4), (-0.2, 0.8))
    expected = np.fromfunction(np.vectorize(plane), (4, 4))
    assert np.all(table >= expected) and np.all(table - expected <= 0.0041)
    assert runs <= 15 * 3 + 6


def test_walk_names_the_entry_that_fails():
    def entry(row, column, offsets):
        return [False] * len(offsets) if (row, column) == (1, 2) else [offset >= 0.1 for offset in offsets]
    with pytest.raises(ConstraintError, match="entry 1,2: the bracket did not close"):
        constraint.walk(entry, (4, 4), (-0.2, 0.8), runs=9)


# ---- judging ---------------------------------------------------------

def waves(finals, stop=8.0):
    time_points = np.array([0.0, stop / 2, stop])
    data = {"time": time_points * 1e-9}
    for k, final in enumerate(finals):
        data[f"v(out{k})"] = np.array([VDD / 2, VDD / 2, final])
    return data


def test_latch_output_within_a_tenth_of_the_supply():
    copies = [{"offset": 0.1, "expected": 1}, {"offset": 0.2, "expected": 1},
              {"offset": 0.3, "expected": 0}, {"offset": 0.4, "expected": 0}]
    finals = [VDD * 0.901, VDD * 0.899, VDD * 0.099, VDD * 0.101]
    assert constraint.latch_outcomes(waves(finals), copies, VDD, 8.0) == [True, False, True, False]


@pytest.mark.parametrize("levels", [(True, False), (False, True)])
def test_width_trial_needs_both_data_levels(levels):
    # the least width is the greater of the two data levels' own
    copies = [{"offset": 0.2, "expected": 1}, {"offset": 0.2, "expected": 0},
              {"offset": 0.3, "expected": 1}, {"offset": 0.3, "expected": 0}]
    high, low = levels
    finals = [VDD if high else 0.0, 0.0 if low else VDD, VDD, 0.0]
    assert constraint.latch_outcomes(waves(finals), copies, VDD, 8.0) == [False, True]


def clock_waves(copies):
    # CLK of each copy rises at 0.2 ns; P rises 0.3 ns after CLK's 50% and
    # falls at the given time after it; a copy of None has no pulse.
    # (rises, fall in ns, second_rise) with second_rise for a low phase trial
    time_points = np.linspace(0, 6, 6001)
    data = {"time": time_points * 1e-9}
    for k, (fall, second, rise_delay) in enumerate(copies):
        clock_points = [0, 0.19, 0.21]
        clock_levels = [0, 0, VDD]
        if second is not None:
            clock_points += [second - 0.5, second - 0.49, second - 0.01, second + 0.01, 6]
            clock_levels += [VDD, 0, 0, VDD, VDD]
        else:
            clock_points += [6]
            clock_levels += [VDD]
        data[f"v(clock{k})"] = np.interp(time_points, clock_points, clock_levels)
        pulse = np.zeros_like(time_points)
        if fall is not None:
            starts = (second if second is not None else 0.2) + rise_delay
            ends = (second if second is not None else 0.2) + fall
            pulse = np.interp(time_points, [0, starts - 0.01, starts + 0.01, ends - 0.01, ends + 0.01, 6],
                              [0, 0, VDD, VDD, 0, 0])
            if second is not None:
                # the first pulse, from rest, with the reference's edges
                pulse += np.interp(time_points, [0, 0.49, 0.51, 0.99, 1.01, 6], [0, 0, VDD, VDD, 0, 0])
        data[f"v(out{k})"] = pulse
    return data


HIGH = Check("clock_high", "CLK", "CLK", "rise")
LOW  = Check("clock_low", "CLK", "CLK", "fall")


@pytest.mark.parametrize("fall, passes", [
    # the reference falls 0.8 ns after CLK; 0.1 ps either side of the 2 ps
    # slack less its 0.5 ps guard, both senses
    (0.801, True), (0.799, True), (0.8014, True), (0.7986, True),
    (0.8016, False), (0.7984, False), (0.8021, False), (0.5, False), (None, False),
])
def test_high_trial_holds_the_fall_within_the_guarded_slack(fall, passes):
    data = clock_waves([(0.8, None, 0.3), (fall, None, 0.3)])
    assert constraint.clock_outcomes(data, [{}, {}], VDD, HIGH, 0.1) == [passes]


def test_high_trial_judges_the_fall_alone():
    # a rise 10 ps late with the fall in place still passes a high phase
    data = clock_waves([(0.8, None, 0.3), (0.8, None, 0.31)])
    assert constraint.clock_outcomes(data, [{}, {}], VDD, HIGH, 0.1) == [True]


@pytest.mark.parametrize("rise, fall, passes", [
    (0.3, 0.8, True), (0.3014, 0.8, True), (0.2986, 0.8014, True),
    (0.3016, 0.8, False), (0.2984, 0.8, False), (0.3, 0.8016, False), (0.3, 0.7984, False),
])
def test_low_trial_holds_both_edges_of_the_next_pulse(rise, fall, passes):
    # the judged pulses follow the second CLK rise, at 3.5 ns in the reference
    # and at 3 ns in the trial; their edges are timed from that rise
    data = clock_waves([(0.8, 3.5, 0.3), (fall, 3.0, rise)])
    assert constraint.clock_outcomes(data, [{}, {}], VDD, LOW, 0.1) == [passes]


def test_low_trial_without_a_second_pulse_fails():
    data = clock_waves([(0.8, 3.5, 0.3), (0.8, 3.0, 0.3)])
    # only the first pulse: the pulse after the second rise is lost
    data["v(out1)"] = np.interp(data["time"] * 1e9, [0, 0.49, 0.51, 0.99, 1.01, 6], [0, 0, VDD, VDD, 0, 0])
    assert constraint.clock_outcomes(data, [{}, {}], VDD, LOW, 0.1) == [False]


@pytest.mark.parametrize("check, reference", [(HIGH, (None, None, 0.3)), (LOW, (None, 3.5, 0.3))])
def test_reference_that_never_rises_stops_the_trial(check, reference):
    data = clock_waves([reference, (0.8, 3.0 if check is LOW else None, 0.3)])
    with pytest.raises(ConstraintError, match="P never rises through 50% of VDD in the copy with long CLK phases"):
        constraint.clock_outcomes(data, [{}, {}], VDD, check, 0.1, "P")


def test_low_reference_is_judged_after_its_own_long_low_phase():
    # a reference whose second pulse comes 2.1 ps late fails a trial that
    # matches the first pulse, and passes one 1 ps late
    late = clock_waves([(0.8021, 3.5, 0.3021), (0.8, 3.0, 0.3)])
    assert constraint.clock_outcomes(late, [{}, {}], VDD, LOW, 0.1) == [False]
    near = clock_waves([(0.8021, 3.5, 0.3021), (0.801, 3.0, 0.301)])
    assert constraint.clock_outcomes(near, [{}, {}], VDD, LOW, 0.1) == [True]


def test_pulse_stuck_high_fails_the_trial():
    data = clock_waves([(0.8, None, 0.3), (0.8, None, 0.3)])
    data["v(out1)"] = np.where(data["time"] * 1e9 > 0.5, VDD, 0.0)
    with pytest.raises(ConstraintError, match="still above 50% of VDD at the end of the run"):
        constraint.clock_outcomes(data, [{}, {}], VDD, HIGH, 0.1)


def test_clock_copies_start_with_an_unbroken_phase():
    copies, starts, stop = constraint.clock_copies(HIGH, (0.0186, 0.0186), [0.5, 0.7])
    assert stop == pytest.approx(starts + 0.7 + 0.0186 / 0.6 / 2 + constraint.CLOCK_TAIL)
    assert [copy["offset"] for copy in copies] == [None, 0.5, 0.7]
    # copy 0 rises once and stays high
    assert [level for _, level in copies[0]["clock"][1]] == ["0", "{vdd}"]
    assert len(copies[1]["clock"][1]) == 4
    low, _, low_stop = constraint.clock_copies(LOW, (0.0186, 0.0186), [0.5, 0.7])
    assert [len(copy["clock"][1]) for copy in low] == [6, 6, 6]
    # the reference's low phase is as long as its high phase, 3 ns flat
    ramp = 0.0186 / 0.6
    reference = [when for when, _ in low[0]["clock"][1]]
    assert reference[3] - reference[2] == pytest.approx(ramp)
    assert reference[4] - reference[3] == pytest.approx(constraint.LONG_PHASE)
    assert low_stop == pytest.approx(starts + 2 * (constraint.LONG_PHASE + ramp) + ramp / 2 + constraint.CLOCK_TAIL)


@pytest.mark.parametrize("slew", [0.0186, 2.5074])
def test_low_phase_copies_run_forwards(slew):
    # at the slowest edge the ramp (4.18 ns) outlasts the long high phase's
    # flat part, and the points must still rise in time
    copies, starts, _ = constraint.clock_copies(LOW, (slew, slew), [0.05, 2.0])
    for copy in copies:
        times = [when for when, _ in copy["clock"][1]]
        assert times == sorted(times) and len(set(times)) == len(times)
    # CLK stays at VDD for the long high phase between its edges
    rising, falling = copies[1]["clock"][1][1], copies[1]["clock"][1][2]
    assert rising[1] == falling[1] == "{vdd}"
    assert falling[0] - rising[0] == pytest.approx(constraint.LONG_PHASE)


# ---- waveforms -----------------------------------------------------------

def test_pulse_points_keep_the_half_supply_width():
    wide = constraint.pulse_points(1.0, 0.5, 0.2, True)
    assert [when for when, _ in wide] == pytest.approx([0.9, 1.1, 1.4, 1.6])
    narrow = constraint.pulse_points(1.0, 0.1, 0.2, True)
    # a triangle that crosses half the supply at 1.0 and 1.1 ns
    assert [when for when, _ in narrow] == pytest.approx([0.9, 1.05, 1.2])
    assert narrow[1][1] == "{vdd*0.75}"


# ---- cells -----------------------------------------------------------------

def test_latch_found_from_the_next_state_function():
    function = liberty.Function("(G&!D)|(!G&QN)")
    assert char.latch_of(function, ["D", "G"], "QN") == constraint.Latch("G", "D", "QN")
    assert char.latch_of(liberty.Function("(A&B)|((A|B)&Y)"), ["A", "B"], "Y") is None
    assert char.latch_of(liberty.Function("(E&D)|(!E&Q)"), ["E", "D"], "Q") == constraint.Latch("E", "D", "Q")


def test_checks_of_a_latch_and_a_pulse():
    latch = char.read_cell(CASES / "LATCH_X1.cdl", CASES / "LATCH_X1.lef", CASES / "LATCH_X1.spice")
    kinds = [(check.kind, check.edge) for check in constraint.checks(latch)]
    assert kinds == [("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"), ("width", "rise")]
    assert [check.pin for check in constraint.checks(latch)] == ["D"] * 4 + ["G"]


@pytest.mark.parametrize("name, message", [
    ("NOLOAD_X1",  "pulse output P has no \\*.LOAD"),
    ("BADLOAD_X1", "is not '\\*.LOAD OUTPUT = COUNT CELL:PIN'"),
])
def test_pulse_load_refusals(name, message):
    with pytest.raises(char.CharError, match=message):
        char.read_cell(CASES / f"{name}.cdl", CASES / "LATCH_X1.lef", CASES / "LATCH_X1.spice")


def test_table_that_never_closes_names_cell_and_pin(tmp_path, monkeypatch):
    latch = char.read_cell(CASES / "LATCH_X1.cdl", CASES / "LATCH_X1.lef", CASES / "LATCH_X1.spice")

    def stuck(folder, deck):
        # every copy ends at half the supply, so no offset passes
        copies = deck.count("\nx")
        names = " ".join(f"v(out{k})" for k in range(copies))
        rows = [f"{when:.6e} " + " ".join("0.6" for _ in range(copies)) for when in (0.0, 1e-6)]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "out.txt").write_text(f"time {names}\n" + "\n".join(rows) + "\n")
        return ""
    monkeypatch.setattr(constraint, "run_ngspice", stuck)
    monkeypatch.setattr(constraint, "RUNS", 3)
    check = Check("setup", "D", "G", "rise")
    with pytest.raises(ConstraintError, match="LATCH_X1 setup rise of D at G at typ_1p20V_25C: entry 0,0"):
        constraint.characterise_table(latch, CORNER, check, tmp_path, runs=3)


PULSE_CASES = Path(__file__).parent / "cases" / "char"


def pulse_cell():
    return char.read_cell(PULSE_CASES / "PULSE_X1.cdl", PULSE_CASES / "NAND_X1.lef", PULSE_CASES / "PULSE_X1.spice")


def flat_run(level):
    # every copy's trigger rises at 0.2 ns and again at 0.8 ns, and every
    # output steps from 0 to level with the first rise and stays there
    clock = {0.0: 0.0, 0.1: 0.0, 0.3: VDD, 0.5: VDD, 0.6: 0.0, 0.7: 0.0, 0.9: VDD, 1000.0: VDD}

    def run(folder, deck):
        copies = deck.count("\nvclock")
        names = " ".join(f"v(clock{k}) v(out{k})" for k in range(copies))
        rows = [f"{when * 1e-9:.6e} " + " ".join(f"{high} {level if when > 0.1 else 0.0}" for _ in range(copies))
                for when, high in clock.items()]
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "out.txt").write_text(f"time {names}\n" + "\n".join(rows) + "\n")
        return ""
    return run


@pytest.mark.parametrize("kind, edge", [("clock_high", "rise"), ("clock_low", "fall")])
def test_pulse_that_never_rises_names_cell_pin_and_entry(tmp_path, monkeypatch, kind, edge):
    # P held at 49% of VDD in every copy, the one with long phases too
    monkeypatch.setattr(constraint, "run_ngspice", flat_run(0.49 * VDD))
    check = Check(kind, "CLK", "CLK", edge)
    message = (f"PULSE_X1 {kind} {edge} of CLK at CLK at typ_1p20V_25C: entry 0,0: P never rises "
               "through 50% of VDD in the copy with long CLK phases")
    with pytest.raises(ConstraintError, match=message):
        constraint.characterise_table(pulse_cell(), CORNER, check, tmp_path, 0.108)


def test_clock_width_that_never_closes_names_cell_pin_and_entry(tmp_path, monkeypatch):
    # P steps to 51% of VDD once the trigger is high and never falls again, so
    # every copy, the one with long phases first, leaves P above half the supply
    monkeypatch.setattr(constraint, "run_ngspice", flat_run(0.51 * VDD))
    check = Check("clock_high", "CLK", "CLK", "rise")
    with pytest.raises(ConstraintError, match="PULSE_X1 clock_high rise of CLK at CLK at typ_1p20V_25C: "
                                              "entry 0,0: the pulse is still above 50% of VDD"):
        constraint.characterise_table(pulse_cell(), CORNER, check, tmp_path, 0.108)


def test_clock_bracket_that_never_closes_names_the_entry(tmp_path, monkeypatch):
    # every trial fails, so the search steps out until its runs are spent
    monkeypatch.setattr(constraint, "run_ngspice", lambda folder, deck: "")
    monkeypatch.setattr(constraint, "clock_outcomes", lambda data, copies, *rest: [False] * (len(copies) - 1))
    monkeypatch.setattr(constraint, "read_wrdata", lambda text: {"time": np.array([0.0, 1.0])})
    (tmp_path / "out.txt").write_text("time\n0\n")
    check = Check("clock_low", "CLK", "CLK", "fall")
    with pytest.raises(ConstraintError, match="PULSE_X1 clock_low fall of CLK at CLK at typ_1p20V_25C: entry 0,0: "
                                              "the bracket did not close in 3 runs"):
        constraint.characterise_table(pulse_cell(), CORNER, check, tmp_path, 0.108, runs=3)


def test_garbled_ngspice_output_fails(tmp_path, monkeypatch):
    latch = char.read_cell(CASES / "LATCH_X1.cdl", CASES / "LATCH_X1.lef", CASES / "LATCH_X1.spice")

    def garbled(folder, deck):
        Path(folder).mkdir(parents=True, exist_ok=True)
        (Path(folder) / "out.txt").write_text("time v(out0)\n0 x\n1 2\n")
        return ""
    monkeypatch.setattr(constraint, "run_ngspice", garbled)
    with pytest.raises(ConstraintError, match="LATCH_X1 setup rise of D at G"):
        constraint.characterise_table(latch, CORNER, Check("setup", "D", "G", "rise"), tmp_path)


# ---- known answer ----------------------------------------------------------

def boundary(tmp_path, cell, kind, edge, centre):
    spec = char.read_cell(CASES / f"{cell}.cdl", CASES / "LATCH_X1.lef", CASES / f"{cell}.spice")
    run = constraint.trial_runner(spec, CORNER, Check(kind, "D", "G", edge), tmp_path / f"{cell}_{kind}")
    value, _ = constraint.search(lambda offsets: run((0.0186, 0.0186), offsets), centre, 0.1, runs=8)
    return value


@pytest.mark.parametrize("kind, edge, shift", [("setup", "rise", 0.2), ("hold", "fall", -0.2)])
def test_ideal_delay_ahead_of_a_latch_moves_its_constraint(tmp_path, kind, edge, shift):
    plain = boundary(tmp_path, "LATCH_X1", kind, edge, 0.0)
    delayed = boundary(tmp_path, "DELAYED_X1", kind, edge, plain + shift)
    assert delayed - plain == pytest.approx(shift, abs=0.005)


# ---- second simulation of the committed tables -------------------------------

ROOT      = Path(__file__).parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "HLATN_X1.spice"
TYPICAL   = ROOT / "lib" / "tiguard_typ_1p20V_25C.lib"


def committed_entry(kind, edge):
    # HLATN_X1's table entry at D transition 0.51636 ns and G transition 0.0186 ns
    cell = liberty.read(TYPICAL).find("cell", "HLATN_X1")
    timing = next(group for group in cell.find("pin", "D").all("timing")
                  if group.attrs["timing_type"] == f"{kind}_falling")
    return float(timing.table(f"{edge}_constraint")[1, 0])


def sweep(tmp_path, kind, edge, value):
    # Nine D edges 4 ps apart, the middle one at the table's value; returns
    # the arrivals (ns before G falls) and the final QN of each.
    header = tmp_path / "header.sp"
    header.write_text("\n".join(spice.model_lines(CORNER)) + "\n")
    old = "0" if edge == "rise" else "{vdd}"
    new = "{vdd}" if edge == "rise" else "0"
    sign = 1 if kind == "setup" else -1
    arrivals = [value + sign * 0.004 * (k - 4) for k in range(9)]
    middles = [3.0 - sign * arrival for arrival in arrivals]
    ramp = 0.51636 / 0.6
    sources = [f"vd{k} d{k} 0 pwl(0 {old} {middle - ramp / 2:.6f}n {old} {middle + ramp / 2:.6f}n {new})"
               for k, middle in enumerate(middles)]
    stop = max(middles) + ramp / 2 + 5.0
    deck = (CASES / "sweep.sp").read_text().format(header=header, latch=EXTRACTED.resolve(),
                                                   sources="\n".join(sources), stop=f"{stop:.3f}",
                                                   end=f"{stop + 0.05:.3f}")
    text = spice.run_ngspice(tmp_path / f"sweep_{kind}", deck)
    finals = spice.read_printed(text, [f"q{k}" for k in range(9)])
    return arrivals, finals


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_committed_entry_agrees_with_a_sweep(tmp_path, kind, edge):
    # QN ends at the new level where D came early enough (setup) and keeps the
    # old level where D changed late enough (hold). The table's value must sit
    # within 8 ps of the sweep's boundary; the other edge of G lies a pulse away.
    value = committed_entry(kind, edge)
    arrivals, finals = sweep(tmp_path, kind, edge, value)
    captured = 0.0 if edge == "rise" else VDD
    kept = VDD - captured
    wanted = captured if kind == "setup" else kept
    passed = [abs(final - wanted) <= 0.1 * VDD for final in finals]
    assert not all(passed), "the sweep never crossed the boundary"
    boundary = min(arrival for arrival, ok in zip(arrivals, passed) if ok)
    assert all(ok for arrival, ok in zip(arrivals, passed) if arrival > value + 0.008)
    assert boundary == pytest.approx(value, abs=0.008)


# ---- least CLK high width against a stepped deck -------------------------------

PULSE_EXTRACTED = ROOT / "build" / "extracted" / "PULSEGEN_X1.spice"
STEPS           = 20


def stepped_falls(tmp_path, highs, load_ff):
    # P's 50% fall in ns for each CLK high phase, the first one unbroken
    ports = spice.subckt_ports(PULSE_EXTRACTED, "PULSEGEN_X1")
    nodes = {"CLK": "clk", "P": "p", "VDD": "supply", "VSS": "0"}
    header = tmp_path / "header.sp"
    header.write_text("\n".join(spice.model_lines(CORNER)) + "\n")
    copies = [f"x{k} p{k} supply trial high={high:.6f}n" for k, high in enumerate(highs)]
    measures = [f".meas tran fall{k} when v(p{k})={VDD / 2:g} fall=1" for k in range(len(highs))]
    deck = (ROOT / "tests" / "cases" / "pulse" / "clk_high_steps.sp").read_text().format(
        header=header, netlist=PULSE_EXTRACTED.resolve(), ramp=f"{0.0186 / 0.6:.6g}", load=f"{load_ff:.6g}",
        ports=" ".join(nodes[port] for port in ports), copies="\n".join(copies),
        measures="\n".join(measures), stop="2.5")
    text = spice.run_ngspice(tmp_path / "steps", deck)
    return spice.read_printed(text, [f"fall{k}" for k in range(len(highs))])


def test_least_clk_high_width_by_stepping(tmp_path):
    # PULSEGEN_X1's least CLK high width at a 0.0186 ns transition against a
    # deck that shortens the high phase in 2 ps steps from the table value and
    # reads where P's fall first moves by more than 2 ps from an unbroken
    # phase's. The bisection stops up to 2% above the point where the fall
    # has moved by the guarded 1.5 ps, which lies up to 10 ps above the 2 ps
    # boundary, so the table must lie no further than that above it; half or
    # twice the width, or a width set by P's rise, lies far outside.
    library = liberty.read(TYPICAL)
    group = next(timing for timing in library.find("cell", "PULSEGEN_X1").find("pin", "CLK").all("timing")
                 if timing.attrs["timing_type"] == "min_pulse_width")
    least = float(group.table("rise_constraint")[0, 0])
    # at the last load of its tables, as the characteriser tries it
    load_ff = liberty.PULSE_LOADS[-1] * 1e3
    highs = [20.0] + [least - 0.002 * k for k in range(STEPS)]
    falls = stepped_falls(tmp_path, highs, load_ff)

    held = [abs(fall - falls[0]) <= 2e-12 for fall in falls[1:]]
    assert held[0], f"P's fall moves at the table's own width, {least * 1e3:.1f} ps"
    assert not all(held), f"P's fall holds {2 * (STEPS - 1)} ps below the table's width"
    boundary = highs[1 + held.index(False) - 1]
    assert least - max(0.02 * least, 0.002) - 0.010 - 0.004 <= boundary <= least
