# ------------------------------------------------------------------
# block.py : timing summary and gate-level run of the block
# ------------------------------------------------------------------

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from tiguard.files import write_text
from tiguard.rst import simple_table
from tiguard.sta import (PHASES, ReportError, clock, clock_phases, gate_width, latch_paths, latch_problems,
                         limits, phase_pins, sections, short_phases, stray_lines)

ROOT       = Path(__file__).resolve().parent.parent
CORNERS    = ("typ_1p20V_25C", "slow_1p08V_125C")
LATCHES    = ("u_l1", "u_l2", "u_l3", "u_l4")
PULSE      = "u_pulse/P"
PULSE_CLK  = "u_pulse/CLK"
DRIVERS    = ("u_aoi/Y", "u_celem/Y", "u_inv/Y", PULSE, "u_l1/QN", "u_l2/QN", "u_l3/QN", "u_l4/QN")
CHECKS     = {"max capacitance": ("fF", 1e3), "max slew": ("ns", 1.0)}
REPORT     = "sta_{corner}.rpt"
LATCH_HEAD = ["corner", "latch", "setup slack (ns)", "hold slack (ns)", "G high (ns)", "least G (ns)"]
PIN_HEAD   = ["corner", "check", "pin", "value", "limit", "slack", "status"]
PHASE_HEAD = ["corner", "pin", "phase", "SDC phase (ns)", "least width (ns)", "slack (ns)"]

BENCH      = ROOT / "block" / "first_release_tb.v"
MODELS     = ROOT / "verilog"
STAGES     = len(LATCHES)
LINE       = re.compile(r"^pulse (\d+) d0 ([01xz]) qn ([01xz]) ([01xz]) ([01xz]) ([01xz])$")
EXPECT     = ("expect qn of stage k after pulse n = not qn of stage k-1 after pulse n-1, "
              "stage 1 = not d0")

# iverilog runs no timing checks and annotates no TIMINGCHECK of an SDF file;
# these messages are expected and every other one fails the run.
COMPILE    = re.compile(r"^\S+\.v:\d+: warning: Timing checks are not supported\.$")
SDF_NOTE   = re.compile(r"^SDF WARNING: \S+:\d+: TIMINGCHECK not supported\.$")


class BlockError(Exception):
    pass


# ---- timing reports ----------------------------------------------

def read_report(folder, corner):
    path = Path(folder) / REPORT.format(corner=corner)
    if not path.is_file():
        raise BlockError(f"no report {path}")
    return path.read_text()


def corner_summary(text, corner):
    # worst slacks, G width and pin limits of one corner
    found, before = sections(text)
    problems = [f"{corner}: {problem}" for problem in stray_lines(text, before)]
    period = clock(found)

    # latches
    latches = {}
    for latch in LATCHES:
        width = gate_width(found, latch)
        problems += [f"{corner}: {problem}" for problem in latch_problems(found, latch, period, PULSE)]
        worst = {}
        for kind, checks in latch_paths(found, latch).items():
            if checks:
                path = min(checks, key=lambda path: path["slack"])
                worst[kind] = (path["slack"], path["Startpoint"].split()[0])
        latches[latch] = {"setup": worst.get("setup"), "hold": worst.get("hold"),
                          "high": width["high"], "least": width["least"]}

    # CLK phases of every PULSEGEN_X1, u_pulse's among them
    phases = {pin: clock_phases(found, pin) for pin in sorted(set(phase_pins(found)) | {PULSE_CLK})}

    # pin limits
    pins = {}
    for name in CHECKS:
        rows = limits(found, name)
        listed = {row.pin for row in rows}
        problems += [f"{corner}: {name} does not list {pin}" for pin in DRIVERS if pin not in listed]
        pins[name] = rows
    return {"corner": corner, "latches": latches, "phases": phases, "pins": pins, "problems": problems}


def chain_worst(summary, kind):
    # worst slack of one kind over the chain, with its latch
    found = [(values[kind][0], latch) for latch, values in summary["latches"].items() if values[kind]]
    return min(found) if found else None


def least_phase(summary):
    # least slack of a CLK phase over every PULSEGEN_X1, with its pin and phase
    found = [(values[phase]["slack"], pin, phase) for pin, values in summary["phases"].items()
             for phase in PHASES]
    return min(found) if found else None


def findings(summaries):
    # (fails, text) for every negative slack and every limit violation; a slack
    # is a figure of the block, while a pin past its Liberty limit fails, and so
    # does a CLK phase below PULSEGEN_X1's least width
    found = []
    for summary in summaries:
        corner = summary["corner"]
        for latch, values in summary["latches"].items():
            for kind in ("setup", "hold"):
                if values[kind] and values[kind][0] < 0:
                    slack, start = values[kind]
                    found.append((False, f"{kind} VIOLATED at {corner}: {latch}/D from {start}, "
                                         f"slack {slack:.4f} ns"))
        for pin, phases in summary["phases"].items():
            found += [(True, f"CLK phase VIOLATED at {corner}: {text}") for text in short_phases(pin, phases)]
        for name, rows in summary["pins"].items():
            unit, scale = CHECKS[name]
            for row in rows:
                if not row.met:
                    found.append((True, f"{name} VIOLATED at {corner}: {row.pin} "
                                        f"{row.value * scale:.2f} {unit} against "
                                        f"{row.limit * scale:.2f} {unit}, slack "
                                        f"{row.slack * scale:.2f} {unit}"))
    return found


def slack_text(value):
    return "none" if value is None else f"{value[0]:.4f}"


def latch_rows(summaries):
    rows = []
    for summary in summaries:
        for latch, values in summary["latches"].items():
            rows.append([summary["corner"], latch, slack_text(values["setup"]), slack_text(values["hold"]),
                         f"{values['high']:.4f}", f"{values['least']:.4f}"])
        setup, hold = chain_worst(summary, "setup"), chain_worst(summary, "hold")
        rows.append([summary["corner"], "chain",
                     f"{setup[0]:.4f} ({setup[1]})" if setup else "none",
                     f"{hold[0]:.4f} ({hold[1]})" if hold else "none", "", ""])
    return rows


def pin_rows(summaries):
    # every violation, and P's load at each corner whether it is met or not
    rows = []
    for summary in summaries:
        for name, found in summary["pins"].items():
            unit, scale = CHECKS[name]
            for row in found:
                watched = name == "max capacitance" and row.pin == PULSE
                if row.met and not watched:
                    continue
                status = "met" if row.met else "violated"
                rows.append([summary["corner"], name, row.pin, f"{row.value * scale:.2f} {unit}",
                             f"{row.limit * scale:.2f} {unit}", f"{row.slack * scale:.2f} {unit}", status])
    return rows


def phase_rows(summaries):
    rows = []
    for summary in summaries:
        for pin, values in summary["phases"].items():
            for phase in PHASES:
                rows.append([summary["corner"], pin, phase, f"{values[phase]['phase']:.4f}",
                             f"{values[phase]['least']:.4f}", f"{values[phase]['slack']:.4f}"])
        least = least_phase(summary)
        rows.append([summary["corner"], "least", "", "", "",
                     f"{least[0]:.4f} ({least[1]} {least[2]})" if least else "none"])
    return rows


def timing_rst(summaries, folder):
    return "\n".join([
        f".. Generated by python3 -m tiguard.block timing {folder}; do not edit.",
        "",
        "The table below gives the worst setup and hold slack at D of each latch, and the high",
        "width of P at its G against the least G width of HLATN_X1.",
        "",
        simple_table(LATCH_HEAD, latch_rows(summaries)),
        "",
        "The table below gives the high and low phase of the SDC clock at CLK of each PULSEGEN_X1",
        "against the least widths that its Liberty gives at the transition of CLK.",
        "",
        simple_table(PHASE_HEAD, phase_rows(summaries)),
        "",
        "The table below gives every max_capacitance and max_slew violation, and the load of P.",
        "",
        simple_table(PIN_HEAD, pin_rows(summaries)),
        ""])


def timing(folder, rst=None):
    summaries = [corner_summary(read_report(folder, corner), corner) for corner in CORNERS]

    print(simple_table(LATCH_HEAD, latch_rows(summaries)))
    print()
    print(simple_table(PHASE_HEAD, phase_rows(summaries)))
    print()
    print(simple_table(PIN_HEAD, pin_rows(summaries)))
    print()
    if rst:
        write_text(rst, timing_rst(summaries, folder))

    problems = [problem for summary in summaries for problem in summary["problems"]]
    found = findings(summaries)
    failing = sum(fails for fails, _ in found)
    for problem in problems:
        print(f"problem: {problem}")
    for fails, text in found:
        print(f"finding, {'fails' if fails else 'does not fail'}: {text}")
    if problems or failing:
        print(f"timing: FAIL, {len(problems)} problems and {failing} findings that fail")
        return 1
    print("timing: PASS" + (f", {len(found)} negative slacks reported" if found else ""))
    return 0


# ---- layout of the routed block -----------------------------------

FIGURES    = "6_final_figures.txt"
VIOLATIONS = "5_route_drc.rpt"
NUMBERS    = ("die_um2", "core_um2", "cells_um2", "fill_um2")
COUNTS     = ("rows", "instances", "fills", "antenna_nets")
LEAST_ROWS = 3
UPRIGHT    = {"R0", "MY"}
FLIPPED    = {"MX", "R180"}
VIOLATION  = re.compile(r"^violation type: (.+)$")
DETAIL     = re.compile(r"^(srcs: .*|bbox = \(.*\) on Layer \S+)$")


def router_violations(folder):
    # the detailed router's list, one "violation type" line and its details each
    path = Path(folder) / VIOLATIONS
    if not path.is_file():
        raise BlockError(f"no router report {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        kind = VIOLATION.match(text)
        if kind:
            found.append(kind.group(1))
        elif not (DETAIL.match(text) and found):
            raise BlockError(f"{path.name}, line {number} cannot be read: {line!r}")
    return found


def layout_figures(folder):
    path = Path(folder) / FIGURES
    if not path.is_file():
        raise BlockError(f"no figures {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        name = words[0]
        try:
            if len(words) != 2 or name in figures:
                raise ValueError
            figures[name] = float(words[1]) if name in NUMBERS else int(words[1])
        except ValueError:
            raise BlockError(f"{path.name}, line {number} cannot be read: {line!r}") from None
        if name not in NUMBERS + COUNTS and not name.startswith("orient_"):
            raise BlockError(f"{path.name}, line {number}: unknown figure {name}")
    missing = [name for name in NUMBERS + COUNTS if name not in figures]
    if missing:
        raise BlockError(f"{path.name} has no {', '.join(missing)}")
    return figures


def layout_problems(figures, violations):
    problems = []
    if violations:
        problems.append(f"the detailed router left {len(violations)} violations "
                        f"({', '.join(sorted(set(violations)))})")
    if figures["antenna_nets"]:
        problems.append(f"{figures['antenna_nets']} nets break the antenna rules")
    if figures["rows"] < LEAST_ROWS:
        problems.append(f"{figures['rows']} rows, fewer than {LEAST_ROWS}")
    gap = figures["core_um2"] - figures["cells_um2"] - figures["fill_um2"]
    if abs(gap) > 1e-3:
        problems.append(f"{gap:.4f} um2 of the core is neither cell nor fill")
    orients = {name[len("orient_"):] for name, count in figures.items() if name.startswith("orient_") and count}
    if not orients & UPRIGHT or not orients & FLIPPED:
        problems.append(f"the cells sit only in {', '.join(sorted(orients)) or 'no orientation'}, "
                        "not in both flips")
    return problems


def layout_rows(figures, violations):
    utilisation = figures["cells_um2"] / figures["core_um2"]
    orients = ", ".join(f"{name[len('orient_'):]} {count}" for name, count in sorted(figures.items())
                        if name.startswith("orient_"))
    return [["die area", f"{figures['die_um2']:.2f} um2"],
            ["core area", f"{figures['core_um2']:.2f} um2"],
            ["cell area", f"{figures['cells_um2']:.2f} um2"],
            ["utilisation", f"{100 * utilisation:.1f} %"],
            ["rows", str(figures["rows"])],
            ["cells", f"{figures['instances']} ({orients})"],
            ["FILL_X1 cells", str(figures["fills"])],
            ["router violations", str(len(violations))],
            ["antenna violations", str(figures["antenna_nets"])]]


def layout(folder, rst=None):
    figures, violations = layout_figures(folder), router_violations(folder)
    table = simple_table(["figure", "value"], layout_rows(figures, violations))
    print(table)
    if rst:
        write_text(rst, "\n".join([
            f".. Generated by python3 -m tiguard.block route {folder}; do not edit.", "",
            "The table below gives the figures of the routed block.", "", table, ""]))
    problems = layout_problems(figures, violations)
    for problem in problems:
        print(f"problem: {problem}")
    if problems:
        print(f"route: FAIL, {len(problems)} problems")
        return 1
    print("route: PASS")
    return 0


# ---- gate-level run ----------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BlockError(f"{name} is not on PATH, so the gate-level run cannot be made")
    return path


def simulate(folder, sdf, models, work):
    # compile and run the bench, and return what vvp printed
    netlist = Path(folder) / "6_final.v"
    for path in (netlist, Path(sdf), BENCH):
        if not path.is_file():
            raise BlockError(f"no file {path}")
    cells = sorted(Path(models).glob("*.v"))
    if not cells:
        raise BlockError(f"no cell models in {models}")
    iverilog, vvp = tool("iverilog"), tool("vvp")

    # The SDF values are taken at their minimum, because a bit that runs through
    # two stages in one pulse is a race that short delays make worse.
    image = Path(work) / "first_release_tb.vvp"
    command = [iverilog, "-gspecify", "-ginterconnect", "-Tmin", f'-DSDF="{Path(sdf).resolve()}"',
               "-o", str(image), str(BENCH), str(netlist), *map(str, cells)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BlockError(f"iverilog ended with status {result.returncode}:\n{result.stderr.strip()}")
    unexpected = [line for line in (result.stdout + result.stderr).splitlines()
                  if line.strip() and not COMPILE.match(line.strip())]
    if unexpected:
        raise BlockError("iverilog said:\n" + "\n".join(unexpected))

    result = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise BlockError(f"vvp ended with status {result.returncode}:\n{result.stderr.strip()}")
    return result.stdout


def chain_lines(text):
    # pulse rows and the count of SDF timing checks left out
    rows, skipped, ended = [], 0, False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if ended:
            raise BlockError(f"line {number} follows the expect line: {line!r}")
        if SDF_NOTE.match(line):
            skipped += 1
            continue
        if line == EXPECT:
            ended = True
            continue
        match = LINE.match(line)
        if not match:
            raise BlockError(f"line {number} cannot be read: {line!r}")
        pulse = int(match.group(1))
        if pulse != len(rows) + 1:
            raise BlockError(f"line {number}: pulse {pulse} follows pulse {len(rows)}")
        rows.append((pulse, match.group(2), list(match.groups()[2:])))
    if not rows:
        raise BlockError("the bench printed no pulse")
    if not ended:
        raise BlockError(f"the bench output ends after pulse {len(rows)}, before its expect line")
    if len(rows) < STAGES + 2:
        raise BlockError(f"{len(rows)} pulses cannot fill the chain and move a bit through it")
    return rows, skipped


def inverse(bit):
    return {"0": "1", "1": "0"}[bit]


def chain_problems(rows):
    # one bit one stage a pulse, inverted at every stage
    problems = []
    for index, (pulse, d0, stages) in enumerate(rows):
        if d0 not in "01":
            problems.append(f"pulse {pulse}: d0 is {d0}")
        for stage in range(1, STAGES + 1):
            value = stages[stage - 1]
            if pulse < stage:
                continue
            if value not in "01":
                problems.append(f"pulse {pulse}: stage {stage} is {value} after the chain has filled")
                continue
            before = d0 if stage == 1 else rows[index - 1][2][stage - 2]
            if before not in "01" or value == inverse(before):
                continue
            if stage == 1:
                problems.append(f"pulse {pulse}: stage 1 holds {value}, not the inverse of d0 {d0}")
            elif stages[stage - 2] in "01" and value == inverse(stages[stage - 2]):
                problems.append(f"pulse {pulse}: stage {stage} holds the inverse of what stage "
                                f"{stage - 1} took in the same pulse, so a bit moved two stages in one pulse")
            else:
                problems.append(f"pulse {pulse}: stage {stage} holds {value}, not the inverse of "
                                f"stage {stage - 1} after pulse {pulse - 1}")

    # at least one 0 and one 1 through all four stages
    passed = {d0 for index, (_, d0, _) in enumerate(rows) if index + STAGES <= len(rows)}
    if not problems and passed != {"0", "1"}:
        problems.append(f"only {' and '.join(sorted(passed)) or 'no bit'} passed all {STAGES} stages")
    return problems


def gate(folder, sdf, models=MODELS, work=None):
    with tempfile.TemporaryDirectory() as scratch:
        text = simulate(folder, sdf, models, work or scratch)
    rows, skipped = chain_lines(text)

    for pulse, d0, stages in rows:
        print(f"pulse {pulse:2d}  d0 {d0}  qn {' '.join(stages)}")
    print(f"SDF: cell delays and interconnect annotated, {skipped} TIMINGCHECK blocks not "
          "annotated; iverilog runs no timing checks")
    problems = chain_problems(rows)
    for problem in problems:
        print(f"problem: {problem}")
    if problems:
        print(f"gate: FAIL, {len(problems)} problems")
        return 1
    print(f"gate: PASS, one bit one stage a pulse over {len(rows)} pulses")
    return 0


# ---- command line ------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiguard.block",
                                     description="timing summary and gate-level run of the block")
    commands = parser.add_subparsers(dest="command", required=True)
    routed = commands.add_parser("route", help="router violations and figures of the block")
    routed.add_argument("folder", help="folder of 5_route_drc.rpt and 6_final_figures.txt")
    routed.add_argument("--rst", help="datasheet table to write")
    summary = commands.add_parser("timing", help="both corners' sta reports, judged")
    summary.add_argument("folder", help="folder of sta_<corner>.rpt")
    summary.add_argument("--rst", help="datasheet table to write")
    simulation = commands.add_parser("gate", help="the routed chain in iverilog")
    simulation.add_argument("folder", help="folder of 6_final.v")
    simulation.add_argument("--sdf", required=True, help="SDF file of the routed block")
    simulation.add_argument("--models", default=str(MODELS), help="folder of the cell models")
    simulation.add_argument("--work", help="folder for the compiled bench")
    options = parser.parse_args(argv)

    try:
        if options.command == "route":
            return layout(options.folder, options.rst)
        if options.command == "timing":
            return timing(options.folder, options.rst)
        return gate(options.folder, options.sdf, options.models, options.work)
    except (BlockError, ReportError, OSError) as error:
        print(f"block {options.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
