# ------------------------------------------------------------------
# test_chain.py : chain bench margins, inputs and runs
# ------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from tiguard import chain, spice

ROOT      = Path(__file__).parent.parent
CASES     = Path(__file__).parent / "cases" / "chain"
EXTRACTED = ROOT / "build" / "extracted" / "HLATN_X1.spice"
CONFIG    = ROOT / "signoff" / "central.toml"
TYPICAL   = "typ_1p20V_25C"
VDD       = 1.2
PLAN      = chain.clock_plan()
STEP      = 0.001



# ---- synthetic waveforms -----------------------------------------

def edge(time_points, at, start, end, ramp=0.02):
    # from start to end along a ramp centred on at, in ns and V
    return np.interp(time_points, [at - ramp / 2, at + ramp / 2], [start, end])


def settling(time_points, settles):
    # a node that reaches 10% of VDD from its new rail at settles[pulse]:
    # the ramp's 90% point for a rise and 10% point for a fall
    values = np.zeros_like(time_points)
    for pulse, settled in enumerate(settles):
        bit = chain.new_levels(pulse)["c1"]
        old, new = (1 - bit) * VDD, bit * VDD
        ramp = 0.1
        # a linear ramp is 80% of the way across 0.4 * ramp after its middle
        middle = settled - 0.4 * ramp
        start = PLAN["starts"][pulse]
        inside = time_points >= start
        values[inside] = edge(time_points[inside], middle, old, new, ramp)
    return values


def synthetic(instance, closes, settles, passes, never=None):
    # closes[pulse]: 50% fall of G; settles[stage][pulse]: C1 and C2 settled;
    # passes[stage][pulse]: the shadow's CE at 50%, all in ns
    time_points = np.arange(0, PLAN["stop"] + STEP / 2, STEP)
    data = {"time": time_points * 1e-9}
    gate = np.zeros_like(time_points)
    for pulse, close in enumerate(closes):
        rise = PLAN["starts"][pulse] + 0.3
        gate = np.maximum(gate, np.interp(time_points, [rise - 0.01, rise + 0.01, close - 0.01, close + 0.01],
                                          [0, VDD, VDD, 0]))
    data[f"v({instance.gate()})"] = gate
    for stage in range(1, chain.STAGES + 1):
        nodes = settling(time_points, settles[stage])
        if never == stage:
            nodes = np.zeros_like(time_points)
        data[f"v({instance.stage(stage)}.c1)"] = nodes
        data[f"v({instance.stage(stage)}.c2)"] = nodes
        data[f"v({instance.output(stage)})"] = VDD - nodes
        shadow = np.zeros_like(time_points)
        for pulse, passed in enumerate(passes[stage]):
            if pulse == 0:
                shadow = edge(time_points, passed, 0, VDD)
            else:
                shadow = np.where(time_points >= PLAN["starts"][1], edge(time_points, passed, VDD, 0), shadow)
        data[f"v({instance.shadow(stage)}.ce)"] = shadow
    return data


PIN = chain.Instance("pin", "pin", True)


def uniform(close_offset=0.0, settle_offset=0.0, pass_offset=0.0):
    # every stage alike: G closes 0.6 ns after it opens, C settles 0.1 ns
    # before the close and the shadow's CE passes 0.2 ns after it
    closes = [PLAN["starts"][pulse] + 0.9 + close_offset for pulse in range(chain.PULSES)]
    settles = {stage: [close - 0.1 + settle_offset for close in closes] for stage in range(1, 5)}
    passes = {stage: [close + 0.2 + pass_offset for close in closes] for stage in range(1, 5)}
    return closes, settles, passes


# ---- measurement -------------------------------------------------

def test_known_margins():
    found = chain.measure(synthetic(PIN, *uniform()), [PIN], PLAN, VDD)
    assert set(found["captures"]) == {("pin", stage, edge) for stage in range(1, 5) for edge in ("fall", "rise")}
    for value in found["captures"].values():
        assert value == pytest.approx(100, abs=0.5)
    for value in found["races"].values():
        assert value == pytest.approx(200, abs=0.5)
    assert [gate["width_ps"] for gate in found["gates"]["pin"]] == pytest.approx([600, 600], abs=0.5)


@pytest.mark.parametrize("sign", [1, -1])
def test_capture_margin_either_side_of_zero(sign):
    # C settles 1 ps before or after the close
    closes, settles, passes = uniform()
    settles[3][1] = closes[1] - 0.001 * sign
    found = chain.measure(synthetic(PIN, closes, settles, passes), [PIN], PLAN, VDD)
    value, case = chain.least(found["captures"])
    assert case == ("pin", 3, "rise")
    assert value == pytest.approx(sign * 1.0, abs=0.3)


@pytest.mark.parametrize("sign", [1, -1])
def test_race_margin_either_side_of_zero(sign):
    # the shadow's CE passes 1 ps after or before the close
    closes, settles, passes = uniform()
    passes[2][0] = closes[0] + 0.001 * sign
    found = chain.measure(synthetic(PIN, closes, settles, passes), [PIN], PLAN, VDD)
    value, case = chain.least(found["races"])
    assert case == ("pin", 2, "fall")
    assert value == pytest.approx(sign * 1.0, abs=0.3)


def test_least_in_both_orders():
    first = {("pin", 1, "fall"): 3.0, ("max", 4, "rise"): -2.0}
    second = dict(reversed(list(first.items())))
    assert chain.least(first) == (-2.0, ("max", 4, "rise"))
    assert chain.least(second) == (-2.0, ("max", 4, "rise"))
    assert chain.least({("pin", 1, "fall"): 1.0, ("pin", 2, "fall"): 5.0}) == (1.0, ("pin", 1, "fall"))
    assert chain.least({("pin", 2, "fall"): 5.0, ("pin", 1, "fall"): 1.0}) == (1.0, ("pin", 1, "fall"))


def test_least_refuses_nothing_and_nan():
    with pytest.raises(chain.ChainError, match="no margin"):
        chain.least({})
    with pytest.raises(chain.ChainError, match="not a number"):
        chain.least({("pin", 1, "fall"): float("nan")})


def test_stage_that_never_switches_fails():
    data = synthetic(PIN, *uniform(), never=3)
    with pytest.raises(chain.Unswitched, match=r"stage 3 of the pin chain on pulse 1 \(QN fall\)"):
        chain.measure(data, [PIN], PLAN, VDD)
    found = chain.measure(data, [PIN], PLAN, VDD, strict=False)
    assert ("pin", 3, "fall") in found["unswitched"]
    assert ("pin", 3, "fall") not in found["captures"]


def test_stage_that_switches_back_fails():
    # C1 settles, then falls back before the next pulse
    data = synthetic(PIN, *uniform())
    time_points = data["time"] * 1e9
    late = (time_points > PLAN["starts"][0] + 2.0) & (time_points < PLAN["starts"][1])
    data["v(xpin2.c1)"] = np.where(late, 0.0, data["v(xpin2.c1)"])
    with pytest.raises(chain.Unswitched, match=r"stage 2 of the pin chain on pulse 1 .*C1 ends at 0\.000 V"):
        chain.measure(data, [PIN], PLAN, VDD)


def test_missing_column_fails():
    data = synthetic(PIN, *uniform())
    del data["v(xpins4.ce)"]
    with pytest.raises(chain.ChainError, match=r"no column v\(xpins4\.ce\)"):
        chain.measure(data, [PIN], PLAN, VDD)


def test_gate_that_never_closes_fails():
    data = synthetic(PIN, *uniform())
    data["v(g_pin)"] = np.full_like(data["time"], VDD)
    with pytest.raises(chain.ChainError, match="gate of the pin chain does not pulse"):
        chain.measure(data, [PIN], PLAN, VDD)


# ---- deck --------------------------------------------------------

def test_deck_presets_and_wires_the_chain(tmp_path):
    ports = (list(chain.LATCH_PORTS), list(chain.PULSE_PORTS))
    instances = [chain.Instance("pin", "pin", True), chain.Instance("max", "max", True, 600.0)]
    deck = chain.deck_text("title", tmp_path / "h.sp", tmp_path / "l.spice", tmp_path / "p.spice",
                           ports, instances, PLAN)
    assert "xpulse_pin clk g_pin supply 0 PULSEGEN_X1" in deck
    assert "xpin1 data g_pin q_pin1 supply 0 HLATN_X1" in deck
    assert "xpin2 q_pin1 g_pin q_pin2 supply 0 HLATN_X1" in deck
    assert "xload_pin q_pin4 0 open_pin supply 0 HLATN_X1" in deck
    assert f"cload_max q_max4 0 {chain.MAX_LOAD_PF:g}p" in deck
    assert "e_pin2 sd_pin2 0 q_pin2 0 1" in deck
    assert "xpins2 sd_pin2 high sq_pin2 supply 0 HLATN_X1" in deck
    assert re.search(r"^vg_max g_max 0 pwl\(", deck, re.MULTILINE)
    assert deck.count(".ic ") == 8


def test_pulsegen_gates_carry_the_routed_wire(tmp_path):
    ports = (list(chain.LATCH_PORTS), list(chain.PULSE_PORTS))
    instances = [chain.Instance("pin", "pin", True), chain.Instance("max", "max", True, 600.0)]
    deck = chain.deck_text("title", tmp_path / "h.sp", tmp_path / "l.spice", tmp_path / "p.spice",
                           ports, instances, PLAN, wire_ff=5.62621)
    assert re.findall(r"^cwire_.*$", deck, re.MULTILINE) == ["cwire_pin g_pin 0 5.62621f"]


def test_ideal_gates_carry_no_wire(tmp_path):
    ports = (list(chain.LATCH_PORTS), None)
    instances = [chain.Instance("pin", "pin", True, 600.0), chain.Instance("max", "max", True, 600.0)]
    deck = chain.deck_text("title", tmp_path / "h.sp", tmp_path / "l.spice", tmp_path / "p.spice",
                           ports, instances, PLAN, wire_ff=5.62621)
    assert "cwire" not in deck and "PULSEGEN_X1" not in deck


def test_setup_wire_reaches_the_deck(tmp_path, monkeypatch):
    decks = []

    def fake_run(folder, deck):
        decks.append(deck)
        raise spice.SpiceError("stopped after the deck")
    monkeypatch.setattr(spice, "run_ngspice", fake_run)
    setup = chain.Setup(tmp_path / "h.sp", TYPICAL, VDD, tmp_path / "l.spice", tmp_path / "p.spice",
                        (list(chain.LATCH_PORTS), list(chain.PULSE_PORTS)), tmp_path, 14.0)
    with pytest.raises(chain.ChainError, match="stopped after the deck"):
        chain.simulate(setup, chain.pulse_instances(), "pulse")
    assert re.findall(r"^cwire_.*$", decks[0], re.MULTILINE) == ["cwire_pin g_pin 0 14f", "cwire_max g_max 0 14f"]


def test_chain_figures_print_the_wire(tmp_path, monkeypatch):
    # both chains from synthetic waves, and a window found elsewhere
    data = synthetic(PIN, *uniform())
    data |= {name: wave for name, wave in synthetic(chain.Instance("max", "max", True), *uniform()).items()
             if name != "time"}
    monkeypatch.setattr(chain, "simulate", lambda setup, instances, name, edges=None: (data, PLAN, 1.0))
    monkeypatch.setattr(chain, "search_window", lambda setup, width, edges, report: (580.0, 700.0))
    setup = chain.Setup(tmp_path / "h.sp", TYPICAL, VDD, tmp_path / "l.spice", tmp_path / "p.spice",
                        (list(chain.LATCH_PORTS), list(chain.PULSE_PORTS)), tmp_path, 5.62621)
    figures, unswitched = chain.chain_figures(setup, lambda line: None)
    assert unswitched == {}
    assert figures["wire_ff"] == 5.62621
    assert figures["pulse_ps"] == pytest.approx(600, abs=0.5)


# ---- shift errors --------------------------------------------------

def both_chains(closes, settles, passes, never=None):
    # the pin and max chains of a shift run, alike
    data = synthetic(PIN, closes, settles, passes, never)
    data |= {name: wave for name, wave in
             synthetic(chain.Instance("max", "max", True), closes, settles, passes, never).items() if name != "time"}
    return data


def shift_run(tmp_path, monkeypatch, data):
    monkeypatch.setattr(chain, "simulate", lambda setup, instances, name, edges=None: (data, PLAN, 1.0))
    setup = chain.Setup(tmp_path / "h.sp", TYPICAL, VDD, tmp_path / "l.spice", tmp_path / "p.spice",
                        (list(chain.LATCH_PORTS), list(chain.PULSE_PORTS)), tmp_path, 4.97)
    return chain.shift_figures(setup, lambda line: None)


@pytest.mark.parametrize("sign, errors", [(1, 0), (-1, 2)])
def test_race_either_side_of_the_close_counts(tmp_path, monkeypatch, sign, errors):
    # stage 2's new QN passes the next stage 1 ps after or before G closes,
    # in both chains
    closes, settles, passes = uniform()
    passes[2][0] = closes[0] + 0.001 * sign
    figures = shift_run(tmp_path, monkeypatch, both_chains(closes, settles, passes))
    assert figures["errors"] == errors
    assert figures["race_margin_ps"] == pytest.approx(sign * 1.0, abs=0.3)


def test_lost_and_raced_stage_counts_once(tmp_path, monkeypatch):
    # Stage 3 never switches, so it loses its bit on both pulses in both
    # chains; its race on pulse 1 is the same case. Four by hand.
    closes, settles, passes = uniform()
    passes[3][0] = closes[0] - 0.05
    figures = shift_run(tmp_path, monkeypatch, both_chains(closes, settles, passes, never=3))
    assert figures["errors"] == 4
    assert "capture_margin_ps" not in figures and "race_margin_ps" not in figures
    assert figures["pulse_ps"] == pytest.approx(600, abs=0.5)


def test_clean_shift_prints_both_margins(tmp_path, monkeypatch):
    figures = shift_run(tmp_path, monkeypatch, both_chains(*uniform()))
    assert figures["errors"] == 0
    assert figures["capture_margin_ps"] == pytest.approx(100, abs=0.5)
    assert figures["race_margin_ps"] == pytest.approx(200, abs=0.5)
    assert figures["wire_ff"] == 4.97


def test_shift_and_ideal_pulse_refused_together(tmp_path):
    with pytest.raises(SystemExit):
        chain.main(["--corner", TYPICAL, "--config", str(CONFIG), "--shift", "--ideal-ps", "600",
                    "--work", str(tmp_path)])


def test_shift_exits_zero_on_lost_bits(tmp_path, monkeypatch, capsys):
    # the count is the judged figure, so lost bits print it and pass
    monkeypatch.setattr(chain.routed, "wire_load", lambda *args: (4.97, "stated"))
    monkeypatch.setattr(chain, "ordered_ports", lambda path, cell, expected: list(expected))
    closes, settles, passes = uniform()
    data = both_chains(closes, settles, passes, never=1)
    monkeypatch.setattr(chain, "simulate", lambda setup, instances, name, edges=None: (data, PLAN, 1.0))
    status = chain.main(["--latch", str(inner_latch(tmp_path)), "--corner", TYPICAL, "--config", str(CONFIG),
                         "--shift", "--work", str(tmp_path / "run")])
    assert status == 0
    assert figures(capsys.readouterr().out)["errors"] == 4


def test_shift_fails_on_a_failed_simulation(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(chain.routed, "wire_load", lambda *args: (4.97, "stated"))
    monkeypatch.setattr(chain, "ordered_ports", lambda path, cell, expected: list(expected))

    def fake_run(folder, deck):
        raise spice.SpiceError("ngspice stopped")
    monkeypatch.setattr(spice, "run_ngspice", fake_run)
    status = chain.main(["--latch", str(inner_latch(tmp_path)), "--corner", TYPICAL, "--config", str(CONFIG),
                         "--shift", "--work", str(tmp_path / "run")])
    assert status == 1
    assert "ngspice stopped" in capsys.readouterr().err


def test_ideal_pulse_shorter_than_its_edges_fails():
    with pytest.raises(chain.ChainError, match="shorter than its edges"):
        chain.ideal_source(PLAN, 30.0, (0.05, 0.05))


# ---- inputs ------------------------------------------------------

def test_missing_netlist_fails(tmp_path, capsys):
    status = chain.main(["--latch", str(tmp_path / "none.spice"), "--corner", TYPICAL,
                         "--config", str(CONFIG), "--work", str(tmp_path / "run")])
    assert status == 1
    assert re.search(r"the extracted netlist of HLATN_X1, .*none\.spice, does not exist",
                     capsys.readouterr().err)


def test_netlist_without_inner_net_fails(tmp_path):
    netlist = tmp_path / "HLATN_X1.spice"
    netlist.write_text(".subckt HLATN_X1 D G QN VDD VSS\n"
                       "X0 QN D VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")
    with pytest.raises(chain.ChainError, match="has no net B1, B2, C1, C2, CE, QB"):
        chain.check_nets(netlist)


def inner_latch(folder):
    # a latch netlist with every net that the bench presets and probes
    netlist = folder / "HLATN_X1.spice"
    netlist.write_text(".subckt HLATN_X1 D G QN VDD VSS\n"
                       "X0 B1 D VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X1 B2 G B1 VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X2 C1 B2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X3 C2 C1 VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X4 CE C2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X5 QB CE VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n"
                       "X6 QN QB VSS VSS sg13_lv_nmos w=0.42u l=0.13u\n.ends\n")
    return netlist


@pytest.mark.parametrize("name, message", [
    ("pin_cap.spef",   '*DESIGN_FLOW does not say "PIN_CAP NONE"'),
    ("no_driver.spef", "no net is driven by P of a PULSEGEN_X1"),
])
def test_bad_parasitics_fail(tmp_path, capsys, name, message):
    # the parasitics are read before PULSEGEN_X1 is simulated
    pulse = tmp_path / "PULSEGEN_X1.spice"
    pulse.write_text(".subckt PULSEGEN_X1 CLK P VDD VSS\nR1 CLK P 1k\n.ends\n")
    status = chain.main(["--latch", str(inner_latch(tmp_path)), "--pulse", str(pulse), "--corner", TYPICAL,
                         "--config", str(CONFIG), "--spef", str(ROOT / "tests" / "cases" / "routed" / name),
                         "--work", str(tmp_path / "run")])
    assert status == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "run" / "pulse").exists()


def test_ideal_pulse_reads_no_parasitics(tmp_path, monkeypatch):
    # a chain driven by an ideal source has no wire, so a broken file is not read
    read = []
    monkeypatch.setattr(chain.routed, "wire_load", lambda *args: read.append(args) or (14.0, "stated"))
    monkeypatch.setattr(chain, "ideal_figures", lambda setup, width, report: ({"wire": setup.wire_ff}, {}))
    status = chain.main(["--latch", str(inner_latch(tmp_path)), "--corner", TYPICAL, "--config", str(CONFIG),
                         "--ideal-ps", "600", "--spef", str(ROOT / "tests" / "cases" / "routed" / "pin_cap.spef"),
                         "--work", str(tmp_path / "run")])
    assert status == 0 and read == []


@pytest.mark.parametrize("text, message", [
    ("", "ngspice wrote no data"),
    ("time v(clk)\n0 0\n1e-9 nonsense\n2e-9 0\n", "line 3"),
    ("time v(clk)\n0 0\n1e-9\n2e-9 0\n", "has 1 fields"),
    ("time v(clk)\n0 0\n1e-9 0\n2e-9 0\n", "waveforms end at 2 ns"),
])
def test_garbled_ngspice_output_fails(tmp_path, monkeypatch, text, message):
    def fake_run(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "out.txt").write_text(text)
        return ""
    monkeypatch.setattr(spice, "run_ngspice", fake_run)
    setup = chain.Setup(tmp_path / "h.sp", TYPICAL, VDD, tmp_path / "l.spice", tmp_path / "p.spice",
                        (list(chain.LATCH_PORTS), None), tmp_path)
    with pytest.raises(chain.ChainError, match=message):
        chain.simulate(setup, [chain.Instance("pin", "pin", True, 600.0)], "ideal")


# ---- runs on the extracted latch -----------------------------------
# These need build/extracted from make, and fail without it.

def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}


def test_pulse_past_the_race_prints_a_negative_race_margin(tmp_path, capsys):
    chain.main(["--corner", TYPICAL, "--config", str(CONFIG), "--ideal-ps", "900",
                "--work", str(tmp_path)])
    printed = figures(capsys.readouterr().out)
    assert printed["race_margin_ps"] < 0


def test_pulse_short_of_capture_prints_a_negative_capture_margin(tmp_path, capsys):
    status = chain.main(["--corner", TYPICAL, "--config", str(CONFIG), "--ideal-ps", "540",
                         "--work", str(tmp_path)])
    printed = figures(capsys.readouterr().out)
    assert status == 0
    assert printed["capture_margin_ps"] < 0
    assert printed["race_margin_ps"] > 0


def test_margins_agree_with_a_meas_deck(tmp_path):
    # The bench's ideal run and a hand-written .meas deck on the same
    # extracted latch. Stage 2 captures in 300 ps more on a rising QN than
    # on a falling one and the fourth stage's race differs from the first
    # stage's by the maximum load, so 1 ps catches a swapped edge or stage.
    corner = next(corner for corner, _ in spice.read_config(CONFIG)[0] if corner.name == TYPICAL)
    header = tmp_path / "header.sp"
    header.write_text("\n".join(spice.model_lines(corner)) + "\n")
    deck = (CASES / "meas_chain.sp").read_text().format(header=header, latch=EXTRACTED.resolve())
    text = spice.run_ngspice(tmp_path / "meas", deck)
    capture, race = spice.read_printed(text, ["capture", "race"])

    setup = chain.Setup(header, TYPICAL, VDD, EXTRACTED, None, (chain.ordered_ports(EXTRACTED, "HLATN_X1",
                        chain.LATCH_PORTS), None), tmp_path / "bench")
    instance = chain.Instance("max", "max", True, 700.0)
    data, plan, _ = chain.simulate(setup, [instance], "ideal", (0.05, 0.05))
    found = chain.measure(data, [instance], plan, VDD, strict=False)
    assert found["captures"][("max", 2, "fall")] == pytest.approx(capture, abs=1.0)
    assert found["races"][("max", 4, "fall")] == pytest.approx(race, abs=1.0)
    assert abs(found["captures"][("max", 2, "rise")] - capture) > 1.0
    assert abs(found["races"][("max", 1, "fall")] - race) > 1.0


# ---- window search -----------------------------------------------

def fake_trial(capture_bound, race_bound, lost_above):
    # capture margins grow one for one above the capture bound, the shadow's
    # race margin falls one for one, and bits are lost above lost_above
    calls = []

    def trial(setup, widths, name, edges):
        calls.append(widths)
        outcomes = []
        for kind, width in widths:
            short = width < capture_bound - 20
            lost = width > lost_above or short
            outcomes.append({"capture": None if lost else width - capture_bound,
                             "race": None if lost else race_bound - width,
                             "first_race": race_bound - width,
                             "first_capture": None if short else width - capture_bound,
                             "lost": "a lost bit" if lost else None})
        return outcomes, 0.0
    return trial, calls


@pytest.mark.parametrize("start", [550.0, 650.0, 800.0])
def test_window_search_finds_both_bounds(monkeypatch, start):
    # the race bound from the shadows is 700 ps, but bits are lost above 690 ps
    trial, calls = fake_trial(600.0, 700.0, 690.0)
    monkeypatch.setattr(chain, "trial", trial)
    earliest, latest = chain.search_window(None, start, (0.05, 0.05), lambda line: None)
    assert earliest == pytest.approx(600.0, abs=chain.SEARCH_TOL)
    assert latest == pytest.approx(690.0, abs=chain.SEARCH_TOL)
    assert len(calls) <= chain.SEARCH_RUNS * 2


def test_window_search_without_a_window_fails(monkeypatch):
    trial, _ = fake_trial(600.0, 580.0, 580.0)
    monkeypatch.setattr(chain, "trial", trial)
    with pytest.raises(chain.ChainError, match="no ideal pulse works on every stage"):
        chain.search_window(None, 550.0, (0.05, 0.05), lambda line: None)
