# ------------------------------------------------------------------
# test_sta.py : OpenSTA checks of HLATN_X1 behind PULSEGEN_X1
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from collections import namedtuple
from pathlib import Path

import pytest

from tiguard import pulse

ROOT    = Path(__file__).resolve().parent.parent
SCRIPT  = ROOT / "tests" / "sta" / "pulse_clock.tcl"
SDC     = ROOT / "tests" / "sta" / "pulse_clock.sdc"
CASES   = ROOT / "tests" / "cases" / "sta"
CORNER  = "typ_1p20V_25C"
LATCHES = ("u_l1", "u_l2")
PULSE   = "u_pulse/P"
SLACK   = 2e-4

# TIGUARD_LIB_DIR points the script and these tests at another folder than lib/.
LIBS    = Path(os.environ.get("TIGUARD_LIB_DIR") or ROOT / "lib")

Row = namedtuple("Row", "delay time mark text")

ROW     = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(?:([\^v])\s+)?(\S.*?)\s*$")
TOTAL   = re.compile(r"^\s+(-?\d+\.\d+)\s+(\S.*?)\s*$")
BORROW  = re.compile(r"^([A-Za-z].*?)\s+(-?\d+\.\d+)\s*$")
HEADER  = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.*)$")
ARRIVAL = re.compile(r"^(?:\((\S+) ([\^v])\) )?r (-?\d+\.\d+):(-?\d+\.\d+) f (-?\d+\.\d+):(-?\d+\.\d+)$")
WIDTH   = re.compile(r"^rise (\S+) fall (\S+) high (\S+) least (\S+) transition (\S+)$")


class ReportError(Exception):
    pass


# ---- running -----------------------------------------------------

def run_script(folder):
    # the script's whole output on the Liberty of the folder
    sta = shutil.which("sta")
    if not sta:
        pytest.fail("sta (OpenSTA) is not on PATH, so the pulse clock script cannot run")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(SCRIPT)],
                            env=dict(os.environ, TIGUARD_LIB_DIR=str(folder)),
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


# ---- parsing -----------------------------------------------------

def sections(text):
    # report text under each "==== name" line of the script
    found, name, before = {}, None, []
    for line in text.splitlines():
        if line.startswith("==== "):
            name = line[5:].strip()
            if name in found:
                raise ReportError(f"section {name!r} appears twice")
            found[name] = []
        elif name is None:
            before.append(line)
        else:
            found[name].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}, before


def section(found, name):
    if name not in found:
        raise ReportError(f"the script printed no section {name!r}")
    return found[name]


def paths(name, text):
    # every path of one report_checks, split into launch, capture and borrowing
    found, path, part = [], None, None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{name}, line {number}"
        header = HEADER.match(line)
        if not line.strip() or re.fullmatch(r"-+|Delay\s+Time\s+Description", line.strip()):
            continue
        if line.strip() == "No paths found." and path is None:
            continue
        if header:
            if header.group(1) == "Startpoint":
                path = {"launch": [], "capture": [], "borrow": {}, "slack": None}
                found.append(path)
                part = "launch"
            elif path is None:
                raise ReportError(f"{where}: {header.group(1)} before any Startpoint")
            path[header.group(1)] = header.group(2)
            continue
        if path is None:
            raise ReportError(f"{where} cannot be read: {line!r}")
        if line.strip() == "Time Borrowing Information":
            part = "borrow"
            continue
        row, total, borrow = ROW.match(line), TOTAL.match(line), BORROW.match(line)
        if row and part in ("launch", "capture"):
            path[part].append(Row(float(row.group(1)), float(row.group(2)), row.group(3), row.group(4)))
        elif total and part != "borrow":
            label = total.group(2)
            if label == "data arrival time" and part == "launch":
                part = "capture"
            elif label == "data required time" and part == "capture":
                part = "summary"
            elif label.startswith("slack (") and part == "summary":
                path["slack"] = float(total.group(1))
            elif part != "summary":
                raise ReportError(f"{where}: {label!r} out of place")
        elif borrow and part == "borrow":
            path["borrow"][borrow.group(1)] = float(borrow.group(2))
        else:
            raise ReportError(f"{where} cannot be read: {line!r}")
    for path in found:
        missing = [key for key in ("Endpoint", "Path Type") if key not in path]
        if missing or not path["launch"] or not path["capture"] or path["slack"] is None:
            raise ReportError(f"{name}: the path from {path.get('Startpoint')} is cut short")
    return found


def gate_width(found, latch):
    # G's rise and fall arrival, its high width and the least width, in ns
    name = f"g width {latch}/G"
    match = WIDTH.match(section(found, name).strip())
    try:
        values = [float(value) for value in match.groups()] if match else None
    except ValueError:
        values = None
    if values is None:
        raise ReportError(f"section {name!r} cannot be read: {section(found, name).strip()!r}")
    return dict(zip(("rise", "fall", "high", "least", "transition"), values))


# ---- judging -----------------------------------------------------

def at_rise(time, period):
    return abs(time / period - round(time / period)) * period < SLACK


def has(rows, mark, start):
    return any(row.mark == mark and row.text.startswith(start) for row in rows)


def path_problems(path, latch, kind, width, period):
    where = f"{kind} of {latch} from {path['Startpoint'].split()[0]}"
    problems = []

    # launch at the rise of CLK
    launch = path["launch"][0]
    if launch.text != "clock clk (rise edge)" or not at_rise(launch.time, period):
        problems.append(f"{where}: launched by {launch.text} at {launch.time:g} ns, not the rise of CLK")
    if "input port" not in path["Startpoint"] and not has(path["launch"], "^", "CLK (in)"):
        problems.append(f"{where}: the launch does not pass the rise of CLK")

    # capture from the same rise of CLK
    capture = path["capture"][0]
    if not capture.text.startswith("clock clk") or not at_rise(capture.time, period):
        problems.append(f"{where}: captured by {capture.text} at {capture.time:g} ns, "
                        "which is not a rise of CLK")
    for row in path["launch"] + path["capture"]:
        if row.text.startswith("CLK (in)") and row.mark != "^":
            problems.append(f"{where}: passes the fall of CLK at {row.time:g} ns")

    # hold at the fall of P
    if kind == "hold":
        if not (has(path["capture"], "v", f"{PULSE} ") and has(path["capture"], "v", f"{latch}/G ")
                and any(row.text == "library hold time" for row in path["capture"])):
            problems.append(f"{where}: the hold check is not taken at the fall of P")
        return problems

    # OpenSTA times a latch's setup from the opening edge and lets the data borrow
    # up to the nominal pulse width plus the latency difference of the closing
    # edge, less the setup time. With no nominal width that reaches the fall of P.
    if not (has(path["capture"], "^", f"{PULSE} ") and has(path["capture"], "^", f"{latch}/G ")
            and any(row.text == "time borrowed from endpoint" for row in path["capture"])):
        problems.append(f"{where}: the setup check does not start from the rise of P")
        return problems
    borrow = path["borrow"]
    names = ("clk nominal pulse width", "clock latency difference", "library setup time", "max time borrow")
    if any(name not in borrow for name in names):
        problems.append(f"{where}: no time borrowing information")
        return problems
    nominal, latency, setup, most = (borrow[name] for name in names)
    if abs(nominal) > SLACK:
        problems.append(f"{where}: the borrowing includes a nominal pulse width of {nominal:g} ns "
                        "from the CLK waveform")
    if abs(latency - width["high"]) > SLACK:
        problems.append(f"{where}: the setup check closes {latency:.4f} ns after the rise of P, "
                        f"not at its fall {width['high']:.4f} ns after it")
    if abs(most - (nominal + latency + setup)) > SLACK:
        problems.append(f"{where}: a max time borrow of {most:g} ns is not the pulse width "
                        f"{nominal + latency:g} ns less the setup time {-setup:g} ns")
    return problems


def report_problems(text):
    period = clock_period()
    found, before = sections(text)
    problems = [f"sta said: {line}" for line in text.splitlines()
                if line.startswith(("Warning", "Error", "error"))]
    problems += [f"sta printed before the first section: {line}" for line in before if line.strip()]
    for latch in LATCHES:
        width = gate_width(found, latch)

        # every arrival at G from the rise of CLK, and G high for the least width
        for line in section(found, f"arrival {latch}/G").splitlines():
            arrival = ARRIVAL.match(line.strip())
            if not arrival:
                raise ReportError(f"arrival at {latch}/G cannot be read: {line!r}")
            if arrival.group(1) != "clk":
                problems.append(f"G of {latch} has an arrival from no clk edge: {line.strip()}")
            elif arrival.group(2) != "^":
                problems.append(f"G of {latch} has an arrival from the fall of CLK: {line.strip()}")
        if width["high"] < width["least"]:
            problems.append(f"G of {latch} is high for {width['high']:.4f} ns, below HLATN_X1's "
                            f"least G width {width['least']:.4f} ns")

        # setup and hold
        for kind, delay in (("setup", "max"), ("hold", "min")):
            name = f"{kind} {latch}"
            checks = paths(name, section(found, name))
            if not checks:
                problems.append(f"{latch} has no {kind} check")
            for path in checks:
                if path["Path Type"] != delay or not path["Endpoint"].startswith(f"{latch} "):
                    problems.append(f"{name}: a {path['Path Type']} path to {path['Endpoint']}")
                problems += path_problems(path, latch, kind, width, period)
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
    path = LIBS / f"tiguard_{CORNER}.lib"
    for latch in LATCHES:
        width = gate_width(found, latch)
        assert width["least"] * 1e3 == pytest.approx(
            pulse.liberty_gate_width(path, width["transition"] * 1e3), abs=0.02)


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


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="error: no Liberty file"):
        run_script(tmp_path)


def test_missing_sta_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(pytest.fail.Exception, match="sta \\(OpenSTA\\) is not on PATH"):
        run_script(tmp_path)
