# ------------------------------------------------------------------
# test_sta.py : OpenSTA checks of HLATN_X1 behind PULSEGEN_X1
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tiguard import liberty, pulse
from tiguard.sta import (ReportError, clock_phases, gate_width, latch_problems, paths, phase_pins, section,
                         sections, short_phases, stray_lines)

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "tests" / "sta" / "pulse_clock.tcl"
SDC     = ROOT / "tests" / "sta" / "pulse_clock.sdc"
PHASES  = ROOT / "tests" / "sta" / "clock_phases.tcl"
NARROW  = ROOT / "tests" / "sta" / "narrow_clock.sdc"
EVEN    = ROOT / "tests" / "sta" / "even_clock.sdc"
CLK     = "u_pulse/CLK"
CASES   = ROOT / "tests" / "cases" / "sta"
CORNER  = "typ_1p20V_25C"
LATCHES = ("u_l1", "u_l2")
PULSE   = "u_pulse/P"

# TIGUARD_LIB_DIR points the script and these tests at another folder than lib/.
LIBS    = Path(os.environ.get("TIGUARD_LIB_DIR") or ROOT / "lib")


# ---- running -----------------------------------------------------

def run_script(folder, script=SCRIPT, sdc=None):
    # the script's whole output on the Liberty of the folder
    sta = shutil.which("sta")
    if not sta:
        pytest.fail(f"sta (OpenSTA) is not on PATH, so {script.name} cannot run")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            env=dict(os.environ, TIGUARD_LIB_DIR=str(folder), TIGUARD_SDC=str(sdc or "")),
                            capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        pytest.fail(f"sta ended with status {result.returncode}:\n"
                    f"{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return result.stdout


def clock_period():
    # CLK's period from the SDC, in ns, with its fall inside the period
    match = re.search(r"-period (\S+) -waveform \{(\S+) (\S+)\}", SDC.read_text())
    if not match:
        raise ReportError(f"{SDC.name} has no create_clock with -period and -waveform")
    period, rise, fall = (float(value) for value in match.groups())
    if rise != 0 or not 0 < fall < period:
        raise ReportError(f"{SDC.name}: CLK must rise at 0 and fall inside its period")
    return period


# ---- judging -----------------------------------------------------

def report_problems(text):
    period = clock_period()
    found, before = sections(text)
    problems = stray_lines(text, before)
    for latch in LATCHES:
        problems += latch_problems(found, latch, period, PULSE)
    return problems


# ---- project Liberty ---------------------------------------------

@pytest.fixture(scope="module")
def project_report():
    return run_script(LIBS)


def test_latch_checks_at_the_fall_of_p(project_report):
    assert report_problems(project_report) == []


def test_both_latches_are_checked(project_report):
    found, _ = sections(project_report)
    for latch in LATCHES:
        for kind in ("setup", "hold"):
            assert paths(f"{kind} {latch}", section(found, f"{kind} {latch}")), f"{latch} has no {kind} check"


def test_least_gate_width_is_the_liberty_one(project_report):
    # OpenSTA's width check against the bench's reading of the same table
    found, _ = sections(project_report)
    library = liberty.read(LIBS / f"tiguard_{CORNER}.lib")
    time_ps = pulse.unit_scale(library, "time_unit", "s") * 1e12
    enable = pulse.cell_pin(library, "HLATN_X1", "G")
    group = pulse.only_group(enable, "timing", "G", "min_pulse_width", "HLATN_X1")
    for latch in LATCHES:
        width = gate_width(found, latch)
        least_ps = pulse.width_at(library, group, "rise_constraint", width["transition"] * 1e3 / time_ps) * time_ps
        assert width["least"] * 1e3 == pytest.approx(least_ps, abs=0.02)


# ---- made-up Liberty ---------------------------------------------

ARCS = '''        timing_sense : positive_unate;
        timing_type : combinational_rise;'''


def case_report(folder, edits=()):
    # the script on the made-up Liberty with each edit made exactly once
    text = (CASES / "pulse_pair.lib").read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in pulse_pair.lib exactly once"
        text = text.replace(old, new)
    (folder / f"tiguard_{CORNER}.lib").write_text(text)
    return run_script(folder)


def one_group(kind, sense):
    # P's two groups made one, with all four tables
    text = (CASES / "pulse_pair.lib").read_text()
    start = text.index(ARCS)
    end = text.index("        cell_fall (DELAY_2x2)")
    joined = text[start:end]
    return [(joined, f"        timing_sense : {sense};\n        timing_type : {kind};\n"
             + joined[len(ARCS) + 1:joined.rindex("      }\n      timing () {")] + "\n")]


def test_made_up_liberty_passes(tmp_path):
    report = case_report(tmp_path)
    assert report_problems(report) == []
    found, _ = sections(report)
    assert gate_width(found, "u_l2") == pytest.approx(
        {"rise": 0.303, "fall": 1.103, "high": 0.8, "least": 0.61019, "transition": 0.04364}, abs=1e-4)


def test_non_unate_arc_gives_checks_from_the_fall_of_clk(tmp_path):
    found = report_problems(case_report(tmp_path, one_group("combinational", "non_unate")))
    assert "G of u_l1 has an arrival from the fall of CLK: (clk v) r 4.3030:4.3030 f 5.1030:5.1030" in found
    assert any("passes the fall of CLK at 4 ns" in problem for problem in found)
    assert any("which is not a rise of CLK" in problem for problem in found)


def test_rising_edge_arc_gives_no_latch_check(tmp_path):
    found = report_problems(case_report(tmp_path, one_group("rising_edge", "non_unate")))
    for latch in LATCHES:
        assert f"{latch} has no setup check" in found and f"{latch} has no hold check" in found
        assert f"G of {latch} has an arrival from no clk edge: r 0.0000:0.0000 f 0.0000:0.0000" in found


@pytest.mark.parametrize("least, fails", [(0.799, False), (0.8, False), (0.801, True)])
def test_gate_width_limit(tmp_path, least, fails):
    # P is high for 0.8 ns at both G pins
    table = 'values ("0.60, 0.90");'
    found = report_problems(case_report(tmp_path, [(table, f'values ("{least}, {least}");')]))
    message = f"G of u_l1 is high for 0.8000 ns, below HLATN_X1's least G width {least:.4f} ns"
    assert (message in found) == fails
    assert len(found) == (2 if fails else 0)


def test_nominal_pulse_width_is_caught(tmp_path):
    report = case_report(tmp_path).replace("clk nominal pulse width                 0.0000",
                                           "clk nominal pulse width                 4.0000")
    assert any("a nominal pulse width of 4 ns" in problem for problem in report_problems(report))


def test_hold_at_the_rise_of_p_is_caught(tmp_path):
    report = case_report(tmp_path)
    hold = report[report.index("==== hold u_l2"):report.index("==== arrival u_l1/G")]
    moved = hold.replace(f"v {PULSE} (PULSEGEN_X1)", f"^ {PULSE} (PULSEGEN_X1)")
    found = report_problems(report.replace(hold, moved))
    assert "hold of u_l2 from u_l1: the hold check is not taken at the fall of P" in found


# ---- broken output -----------------------------------------------

@pytest.mark.parametrize("old, new, message", [
    ("==== hold u_l2\n", "", "the script printed no section 'hold u_l2'"),
    ("==== g width u_l1/G\n", "", "the script printed no section 'g width u_l1/G'"),
    ("             8.3030   slack (MET)", "             8.3x30   slack (MET)",
     "setup u_l1, line 27 cannot be read"),
    ("rise 0.3030 fall 1.1030", "rise 0.3030 fall 1.1O30", "section 'g width u_l1/G' cannot be read"),
    ("(clk ^) r 0.3030:0.3030", "(clk ^) r 0.3030", "arrival at u_l1/G cannot be read"),
    ("Startpoint: DIN (input port clocked by clk)\n", "",
     "setup u_l1, line 1: Endpoint before any Startpoint"),
])
def test_broken_output_fails(tmp_path, old, new, message):
    report = case_report(tmp_path)
    assert old in report
    with pytest.raises(ReportError, match=re.escape(message)):
        report_problems(report.replace(old, new, 1))


def test_cut_path_fails(tmp_path):
    # the hold report of u_l1 ends after the launch of its first path
    report = case_report(tmp_path)
    start = report.index("==== hold u_l1")
    cut = report.index("data arrival time", start) + len("data arrival time\n")
    message = "hold u_l1: the path from DIN (input port clocked by clk) is cut short"
    with pytest.raises(ReportError, match=re.escape(message)):
        report_problems(report[:cut] + report[report.index("==== setup u_l2"):])


# ---- CLK phases of PULSEGEN_X1 -----------------------------------

def phase_report(sdc, folder=LIBS):
    text = run_script(folder, PHASES, sdc)
    found, before = sections(text)
    assert stray_lines(text, before) == []
    return found


def liberty_widths(transition):
    # least high and low widths of CLK in the project Liberty, in ns
    library = liberty.read(LIBS / f"tiguard_{CORNER}.lib")
    clock = library.find("cell", "PULSEGEN_X1").find("pin", "CLK")
    group = next(group for group in clock.all("timing") if group.attrs.get("timing_type") == "min_pulse_width")
    widths = {}
    for phase, kind in (("high", "rise_constraint"), ("low", "fall_constraint")):
        index = group.find(kind).index("index_1")
        widths[phase] = float(np.interp(transition, index, group.table(kind)[0]))
    return widths


@pytest.fixture(scope="module")
def narrow_phases():
    return phase_report(NARROW)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: OpenSTA checks a least pulse width only at the clock pin of a "
                          "register or latch, so it reports none at CLK of PULSEGEN_X1; the block's "
                          "comparison of the SDC phases with the widths of CLK stands in")
def test_opensta_checks_clk_width(narrow_phases):
    checks = section(narrow_phases, "min pulse width")
    assert CLK in checks and "VIOLATED" in checks


def test_narrow_high_phase_fails(narrow_phases):
    assert phase_pins(narrow_phases) == [CLK]
    phases = clock_phases(narrow_phases, CLK)
    assert (phases["clock"], phases["period"], phases["high"]["phase"], phases["low"]["phase"]) == \
        ("clk", 10.0, 0.2, 9.8)
    least = phases["high"]["least"]
    assert short_phases(CLK, phases) == [
        f"{CLK} is high for 0.2000 ns, below PULSEGEN_X1's least high width {least:.4f} ns, "
        f"slack {0.2 - least:.4f} ns"]


def test_narrow_low_phase_fails(tmp_path):
    sdc = tmp_path / "low.sdc"
    sdc.write_text(NARROW.read_text().replace("-waveform {0 0.2}", "-waveform {0 9.8}"))
    phases = clock_phases(phase_report(sdc), CLK)
    assert (phases["high"]["phase"], phases["low"]["phase"]) == (9.8, 0.2)
    found = short_phases(CLK, phases)
    assert len(found) == 1 and found[0].startswith(f"{CLK} is low for 0.2000 ns, below")


def test_even_clock_passes():
    phases = clock_phases(phase_report(EVEN), CLK)
    assert (phases["high"]["phase"], phases["low"]["phase"]) == (5.0, 5.0)
    assert short_phases(CLK, phases) == []


def test_least_clk_widths_are_the_liberty_ones(narrow_phases):
    phases = clock_phases(narrow_phases, CLK)
    for phase in ("high", "low"):
        widths = liberty_widths(phases[phase]["transition"])
        assert phases[phase]["least"] == pytest.approx(widths[phase], abs=2e-5)


def test_missing_low_width_fails(tmp_path):
    # PULSEGEN_X1's CLK without its fall_constraint table
    text = (LIBS / f"tiguard_{CORNER}.lib").read_text()
    start = text.index("fall_constraint (", text.index("cell (PULSEGEN_X1)"))
    end = text.index("}\n", start) + 2
    (tmp_path / f"tiguard_{CORNER}.lib").write_text(text[:start] + text[end:])
    with pytest.raises(pytest.fail.Exception, match=f"error: no single low width check at {CLK}"):
        phase_report(EVEN, tmp_path)


def test_missing_sdc_fails():
    with pytest.raises(pytest.fail.Exception, match="error: TIGUARD_SDC names no SDC file"):
        run_script(LIBS, PHASES)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="error: no Liberty file"):
        run_script(tmp_path)


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="sta \\(OpenSTA\\) is not on PATH"):
        run_script(tmp_path)
