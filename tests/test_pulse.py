# ------------------------------------------------------------------
# test_pulse.py : pulse bench measurements, inputs and runs
# ------------------------------------------------------------------

import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tiguard import pulse, spice

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "pulse"
VDD    = 1.2
CORNER = "typ_1p20V_25C"


# ---- synthetic waveforms -----------------------------------------

def trapezoid(time_points, start, ramp, flat, peak):
    # Rises from start, stays at peak for flat, then falls; all in ns.
    corners = [start, start + ramp, start + ramp + flat, start + 2 * ramp + flat]
    return np.interp(time_points, corners, [0, peak, peak, 0])


def waves(peak=VDD, start=0.4, ramp=0.1, flat=0.2):
    # CLK rises at 0.2 ns (50% at 0.345 ns) and falls at 3.49 ns (50% at 3.635 ns).
    time_points = np.arange(0, 7.0005, 0.001)
    clock = np.interp(time_points, [0.2, 0.49, 3.49, 3.78], [0, VDD, VDD, 0])
    return time_points, clock, trapezoid(time_points, start, ramp, flat, peak)


def test_known_width_and_height():
    # 50% at 0.45 and 0.75 ns
    figures = pulse.pulse_figures(*waves(), VDD)
    assert figures["width_ps"] == pytest.approx(300, abs=0.5)
    assert figures["height_pct"] == pytest.approx(100, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(105, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(405, abs=0.5)


def test_low_pulse_fails_with_its_peak():
    with pytest.raises(pulse.PulseError, match="never crosses 50%.*peak is 40.0%") as caught:
        pulse.pulse_figures(*waves(peak=0.4 * VDD), VDD)
    assert caught.value.figures == {"height_pct": pytest.approx(40, abs=0.01)}


def test_threshold_edges():
    figures = pulse.pulse_figures(*waves(peak=0.51 * VDD), VDD)
    assert 200 < figures["width_ps"] < 300
    assert figures["height_pct"] == pytest.approx(51, abs=0.01)
    with pytest.raises(pulse.PulseError, match="peak is 49.0%"):
        pulse.pulse_figures(*waves(peak=0.49 * VDD), VDD)


def test_inverted_pulse_fails():
    time_points, clock, high = waves()
    with pytest.raises(pulse.PulseError, match="inverted"):
        pulse.pulse_figures(time_points, clock, VDD - high, VDD)


def test_pulse_high_at_clock_fall_fails():
    with pytest.raises(pulse.PulseError, match="still above 50% of VDD when CLK falls"):
        pulse.pulse_figures(*waves(flat=3.2), VDD)


@pytest.mark.parametrize("bump, fails", [(0.11, True), (0.09, False), (0.6, True)])
def test_second_pulse_limit(bump, fails):
    time_points, clock, first = waves()
    second = trapezoid(time_points, 4.2, 0.1, 0.2, bump * VDD)
    if fails:
        with pytest.raises(pulse.PulseError, match="second pulse on P after CLK falls"):
            pulse.pulse_figures(time_points, clock, first + second, VDD)
    else:
        assert pulse.pulse_figures(time_points, clock, first + second, VDD)["width_ps"] > 0


def test_flat_clock_fails():
    time_points, _, first = waves()
    with pytest.raises(pulse.PulseError, match="CLK never rises"):
        pulse.pulse_figures(time_points, np.zeros_like(time_points), first, VDD)


# ---- ngspice output ----------------------------------------------

def test_waves_read():
    time_points, clock, high = pulse.read_waves(CASES / "good.txt", 2.0, VDD)
    assert time_points[-1] == pytest.approx(2.0)
    assert high[1] == pytest.approx(VDD)


@pytest.mark.parametrize("name, stop, vdd, message", [
    ("garbled.txt", 2.0, VDD,  "data line 3"),
    ("empty.txt",   2.0, VDD,  "no data"),
    ("missing.txt", 2.0, VDD,  "no waveform file"),
    ("no_p.txt",    2.0, VDD,  "no column v\\(p\\)"),
    ("good.txt",    2.5, VDD,  "end at 2 ns, before 2.5 ns"),
    ("good.txt",    2.0, 1.08, "not SIGNOFF_VDD 1.08 V"),
])
def test_bad_waves_fail(name, stop, vdd, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.read_waves(CASES / name, stop, vdd)


# ---- load and netlist --------------------------------------------

def test_latch_load():
    assert pulse.latch_load(CASES / "latch.lib") == pytest.approx(8.0)


@pytest.mark.parametrize("name, message", [("nocell.lib", "no cell sg13g2_dlhq_1"),
                                           ("nocap.lib", "GATE of sg13g2_dlhq_1 has no positive capacitance"),
                                           ("missing.lib", "does not exist")])
def test_bad_load_fails(name, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.latch_load(CASES / name)


def test_kit_load_is_near_nine_femtofarads():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit library cannot be read"
    assert pulse.latch_load(pulse.kit_liberty(CORNER)) == pytest.approx(4 * 2.28336)


def test_kit_liberty_of_unknown_kit_fails(monkeypatch):
    with pytest.raises(pulse.PulseError, match="sg13g2_stdcell_nokit.lib for the latch load does not exist"):
        pulse.latch_load(pulse.kit_liberty("nokit"))
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pulse.PulseError, match="PDK_ROOT is not set"):
        pulse.kit_liberty(CORNER)

def test_ports_follow_the_subckt_line():
    ports = pulse.subckt_ports(CASES / "continued.spice")
    assert ports == ["VSS", "P", "VDD", "CLK"]
    deck = pulse.deck_text(CORNER, "header.spice", "cells.spice", ports, 8.0, pulse.clock_timing())
    assert "xpulse  0 p supply clk PULSEGEN_X1" in deck
    assert deck.startswith("* PULSEGEN_X1")


@pytest.mark.parametrize("name, message", [("noclock.spice", "has ports A P VDD VSS"),
                                           ("INV_X1.spice", "no .subckt PULSEGEN_X1"),
                                           ("missing.spice", "cannot read")])
def test_bad_netlist_fails(name, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.subckt_ports(CASES / name)


# ---- command -----------------------------------------------------

def bench(folder, root=ROOT, **settings):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": CORNER,
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt",
                        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))})
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in settings.items()})
    return subprocess.run([sys.executable, "-m", "tiguard.pulse"], cwd=root, env=environment,
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"bench printed {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def test_command_without_netlist_fails(tmp_path):
    result = bench(tmp_path, header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr


def test_command_without_cell_fails(tmp_path):
    result = bench(tmp_path, netlist=CASES / "INV_X1.spice", header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert "no .subckt PULSEGEN_X1" in result.stderr
    assert "width_ps" not in result.stdout


def test_command_ngspice_error_fails(tmp_path):
    # The header lacks the kit models, so the cell's devices are unknown.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    result = bench(tmp_path, netlist=CASES / "continued.spice", header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "width_ps" not in result.stdout


@pytest.mark.parametrize("name, value, message", [("VDD", "1.2V", "SIGNOFF_VDD '1.2V' is not a number"),
                                                  ("HEADER", "none.spice", "header none.spice does not exist")])
def test_bad_setting_fails(monkeypatch, capsys, tmp_path, name, value, message):
    settings = {"NETLIST": CASES / "continued.spice", "HEADER": CASES / "nomodels.spice",
                "DIR": tmp_path, "CORNER": CORNER, "VDD": "1.2", name: value}
    for key, setting in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(setting))
    assert pulse.main() == 1
    printed = capsys.readouterr()
    assert message in printed.err and printed.out == ""

def test_command_prints_height_of_low_pulse(monkeypatch, capsys):
    monkeypatch.setattr(pulse, "run", lambda: pulse.print_figures(
        pulse.pulse_figures(*waves(peak=0.4 * VDD), VDD)))
    assert pulse.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "height_pct = 40\n"
    assert "peak is 40.0% of VDD" in printed.err


# ---- second measurement ------------------------------------------

def signoff_header(path, models):
    # Same lines as the header that signoff writes for the typical corner
    lines = ["* typ_1p20V_25C",
             f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ",
             f".lib {models}/cornerDIO.lib dio_tt",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1",
             ".temp 25",
             ".param vdd=1.2"]
    path.write_text("\n".join(lines) + "\n")


def test_width_matches_ngspice_measure(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit models cannot be read"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

    # schematic netlist and header
    netlist = tmp_path / "PULSEGEN_X1.spice"
    made = subprocess.run([sys.executable, "-m", "tiguard.netlist", "cells/PULSEGEN_X1.cdl", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    header = tmp_path / "header.spice"
    signoff_header(header, models)

    # The bench starts in a root whose Liberty is made up, so it runs to the end and
    # then fails on the comparison; the schematic netlist has no Liberty of its own.
    root = tmp_path / "root"
    (root / "lib").mkdir(parents=True)
    shutil.copy(CASES / "pulsegen.lib", root / "lib" / f"tiguard_{CORNER}.lib")
    result = bench(tmp_path / "bench", root, netlist=netlist, header=header)
    assert result.returncode == 1, result.stderr
    assert "the Liberty disagrees with the bench: liberty_rise_err_pct" in result.stderr
    measured = figures(result.stdout)
    assert measured["load_ff"] == pytest.approx(4 * 2.28336)
    assert {figure for figure, *_ in pulse.COMPARISONS} <= set(measured)

    # ngspice measure on its own deck
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines()
                 if line.upper().startswith(".SUBCKT PULSEGEN_X1"))
    nodes = {"CLK": "clk", "P": "p", "VDD": "vdd", "VSS": "0"}
    deck = string.Template((CASES / "second.sp").read_text()).substitute(
        HEADER=header, NETLIST=netlist, NODES=" ".join(nodes[port] for port in ports),
        VDD=VDD, HALF=VDD / 2, RAMP=f"{0.174 / 0.6:.6g}", LOAD=f"{measured['load_ff']:.6g}")
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    second = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert second.returncode == 0, second.stdout[-2000:]
    match = re.search(r"^width\s*=\s*(\S+)", second.stdout, re.MULTILINE)
    assert match, f"ngspice measured no width:\n{second.stdout[-2000:]}"
    width = float(match.group(1)) * 1e12

    assert measured["width_ps"] == pytest.approx(width, rel=0.02)



# ---- edges, energy and leakage -----------------------------------

def test_transitions_of_known_edges():
    # 0.1 ns ramps, so 20-80% takes 60 ps each way
    figures = pulse.transition_figures(*waves(), VDD)
    assert figures["rise_transition_ps"] == pytest.approx(60, abs=0.5)
    assert figures["fall_transition_ps"] == pytest.approx(60, abs=0.5)


def test_transition_of_low_pulse_fails():
    with pytest.raises(pulse.PulseError, match="P does not rise through 20% to 80% of VDD"):
        pulse.transition_figures(*waves(peak=0.7 * VDD), VDD)


def currents(time_points):
    # 250 pA supply and 10 pA CLK leakage, with triangles of known charge on the edges
    drawn = 250e-12 + np.interp(time_points, [0.5, 0.65, 0.8], [0, 200e-6, 0])
    drawn += np.interp(time_points, [4.0, 4.1, 4.2], [0, 100e-6, 0])
    fed = 10e-12 + np.interp(time_points, [0.2, 0.345, 0.49], [0, 48e-6, 0])
    fed -= np.interp(time_points, [3.49, 3.635, 3.78], [0, 40e-6, 0])
    return -drawn, -fed


def test_known_energy_capacitance_and_leakage():
    time_points, clock, _ = waves()
    figures = pulse.power_figures(time_points, clock, *currents(time_points), VDD, 10.0,
                                  pulse.clock_timing())
    # 30 fC on the rise less 10 fF at 1.2 V, 10 fC on the fall
    assert figures["energy_rise_fj"] == pytest.approx(36 - 14.4, rel=1e-3)
    assert figures["energy_fall_fj"] == pytest.approx(12, rel=1e-3)
    # 6.96 fC and 5.8 fC over 1.2 V
    assert figures["capacitance_rise_ff"] == pytest.approx(5.8, rel=1e-3)
    assert figures["capacitance_fall_ff"] == pytest.approx(5.8 / 1.2, rel=1e-3)
    assert figures["leakage_low_pw"] == pytest.approx(300)
    assert "leakage_high_pw" not in figures


def test_held_leakage():
    assert pulse.held_leakage("i(vheld) = -2.500000e-10\n", VDD)["leakage_high_pw"] == pytest.approx(300)


@pytest.mark.parametrize("text", ["", "i(vheld) = nonsense\n", "i(vother) = -2.5e-10\n"])
def test_held_leakage_missing_or_garbled_fails(text):
    with pytest.raises(pulse.PulseError, match="leakage with CLK high"):
        pulse.held_leakage(text, VDD)


def test_short_currents_fail():
    time_points, clock, _ = waves()
    supply, fed = currents(time_points)
    with pytest.raises(pulse.PulseError, match="unequal lengths"):
        pulse.power_figures(time_points, clock, supply[:-1], fed, VDD, 10.0, pulse.clock_timing())
    cut = time_points < 5
    with pytest.raises(pulse.PulseError, match="do not hold the CLK edges"):
        pulse.power_figures(time_points[cut], clock[cut], supply[cut], fed[cut], VDD, 10.0,
                            pulse.clock_timing())


def test_currents_read():
    supply, fed = pulse.read_currents(CASES / "currents.txt")
    assert supply[1] == pytest.approx(-2e-4) and fed[2] == pytest.approx(3e-5)
    with pytest.raises(pulse.PulseError, match="no column i\\(vsupply\\), i\\(vclk\\)"):
        pulse.read_currents(CASES / "good.txt")


# ---- liberty -----------------------------------------------------

# At 0.174 ns and 10 fF the point lies 0.74 of the way from 0.1 to 0.2 ns
# and 0.45 of the way from 1 to 21 fF.
STATED = {"rise_ps":             293.0,
          "fall_ps":             683.0,
          "rise_transition_ps":  52.8,
          "fall_transition_ps":  39.0,
          "energy_rise_fj":      33.28,
          "energy_fall_fj":      19.48,
          "capacitance_rise_ff": 6.0,
          "capacitance_fall_ff": 5.8,
          "leakage_low_pw":      280.0,
          "leakage_high_pw":     270.0}


@pytest.mark.parametrize("name", ["pulsegen.lib", "pulsegen_ps.lib"])
def test_liberty_interpolated_by_hand(name):
    stated = pulse.liberty_figures(CASES / name, 10.0)
    assert stated == pytest.approx(STATED)


@pytest.mark.parametrize("name, message", [
    ("nopulsegen.lib",  "nopulsegen.lib: no cell PULSEGEN_X1"),
    ("norising.lib",    "pin P of PULSEGEN_X1 has 0 timing groups from CLK of type rising_edge"),
    ("noleakage.lib",   "PULSEGEN_X1 has no leakage_power when !CLK"),
    ("nofallpower.lib", "has no fall_power table"),
    ("thresholds.lib",  "slew_lower_threshold_pct_rise is 10.0, the bench measures at 20"),
    ("garbled.lib",     "garbled.lib: line 66: end of text inside timing"),
    ("missing.lib",     "Liberty file .*missing.lib of the corner does not exist"),
])
def test_bad_liberty_fails(name, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.liberty_figures(CASES / name, 10.0)


def test_project_liberty_has_every_figure():
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        stated = pulse.liberty_figures(ROOT / pulse.LIBERTY.format(corner=corner), 9.0)
        assert set(stated) == set(STATED)
        assert 0 < stated["rise_ps"] < stated["fall_ps"]


def test_bilinear_between_and_on_points():
    slews, loads = [0.1, 0.2, 0.4], [1.0, 21.0]
    values = [[1, 3], [5, 7], [9, 11]]
    assert pulse.bilinear(slews, loads, values, 0.3, 6.0) == pytest.approx(7 + 0.5)
    assert pulse.bilinear(slews, loads, values, 0.2, 21.0) == pytest.approx(7)
    assert pulse.bilinear(slews, loads, values, 0.4, 1.0) == pytest.approx(9)


@pytest.mark.parametrize("slews, loads, values, slew, load, message", [
    ([0.1, 0.2], [1.0, 21.0], [[1, 2], [3, 4]], 0.25, 5.0, "slew 0.25 is outside its index 0.1 to 0.2"),
    ([0.1, 0.2], [1.0, 21.0], [[1, 2], [3, 4]], 0.15, 0.5, "load 0.5 is outside its index 1 to 21"),
    ([0.1, 0.2], [1.0, 21.0], [[1, 2, 3], [3, 4, 5]], 0.15, 5.0, "values are 2x3, the indexes 2x2"),
    ([0.2, 0.1], [1.0, 21.0], [[1, 2], [3, 4]], 0.15, 5.0, "slew index is not two or more rising"),
    ([0.1, 0.2], [1.0], [[1], [3]], 0.15, 1.0, "load index is not two or more rising"),
])
def test_bad_table_fails(slews, loads, values, slew, load, message):
    with pytest.raises(pulse.liberty.LibertyError, match=message):
        pulse.bilinear(slews, loads, values, slew, load)


# ---- comparison --------------------------------------------------

def compared(name, stated, measured):
    return pulse.compare(STATED | {name: stated}, STATED | {name: measured})


@pytest.mark.parametrize("stated, measured, passes", [
    (104.9, 100.0, True),  (105.1, 100.0, False),
    (95.1,  100.0, True),  (94.9,  100.0, False),
    (21.9,  20.0,  True),  (22.1,  20.0,  False),
    (18.1,  20.0,  True),  (17.9,  20.0,  False),
])
def test_delay_tolerance(stated, measured, passes):
    # 5% decides at 100 ps, 2 ps at 20 ps
    figures, failures = compared("fall_transition_ps", stated, measured)
    assert figures["liberty_fall_transition_err_pct"] == pytest.approx(100 * (stated / measured - 1))
    assert not failures if passes else len(failures) == 1
    if not passes:
        assert failures[0].startswith("liberty_fall_transition_err_pct = ")
        assert f"the Liberty gives {stated:g} ps, the bench {measured:g} ps" in failures[0]


@pytest.mark.parametrize("stated, passes", [(13.4, True), (13.6, False), (10 / 1.34, True), (10 / 1.36, False)])
def test_energy_factor(stated, passes):
    figures, failures = compared("energy_rise_fj", stated, 10.0)
    assert figures["liberty_energy_rise_ratio"] == pytest.approx(stated / 10)
    assert not failures if passes else len(failures) == 1
    if not passes:
        assert "liberty_energy_rise_ratio" in failures[0] and "the bench 10 fJ" in failures[0]


@pytest.mark.parametrize("first, second", [(13.6, 10.0), (13.4, 10.0), (290.0, 300.0)])
def test_factor_in_either_order(first, second):
    assert pulse.factor_apart(first, second) == pulse.factor_apart(second, first)
    for name in ("capacitance_fall_ff", "leakage_high_pw"):
        assert bool(compared(name, first, second)[1]) == bool(compared(name, second, first)[1])


def test_opposite_signs_fail():
    assert pulse.factor_apart(-1.0, 1.0) == float("inf")
    assert compared("energy_fall_fj", -19.0, 19.0)[1]
    assert not compared("energy_fall_fj", 0.0, 0.0)[1]


def test_judge_prints_every_comparison(capsys):
    pulse.judge(STATED, STATED)
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == [figure for figure, *_ in pulse.COMPARISONS]


def test_command_fails_on_disagreement(monkeypatch, capsys):
    monkeypatch.setattr(pulse, "run", lambda: pulse.judge(STATED | {"leakage_high_pw": 40000.0}, STATED))
    assert pulse.main() == 1
    printed = capsys.readouterr()
    assert "liberty_leakage_high_ratio = 148.148" in printed.out
    assert "liberty_leakage_high_ratio = 148.1: the Liberty gives 4e+04 pW, the bench 270 pW" in printed.err
