# ------------------------------------------------------------------
# chain.py : pulsed HLATN_X1 chain, capture and race margins
# ------------------------------------------------------------------

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiguard import liberty, routed, spice, strike
from tiguard.bench import BenchError, corner_settings, print_figures, setting

LATCH        = "HLATN_X1"
PULSE        = "PULSEGEN_X1"
LATCH_PORTS  = ("D", "G", "QN", "VDD", "VSS")
PULSE_PORTS  = ("CLK", "P", "VDD", "VSS")
INNER        = ("b1", "b2", "c1", "c2", "ce", "qb")
STAGES       = 4
MAX_LOAD_PF  = liberty.LOADS[-1]
CONFIG       = "signoff/central.limits.toml"
EXTRACTED    = "build/extracted/{cell}.spice"

# clock and data, in ns
CLOCK_SLEW   = 0.174
SLEW_SHARE   = 0.6
START        = 0.3
HIGH         = 2.0
LOW          = 2.0
DATA_RAMP    = 0.02
IDEAL_DELAY  = 0.3
IDEAL_EDGE   = 0.05
PULSES       = 2

# measurement
SETTLED      = 0.1
MAX_STEP     = 0.02
OPTIONS      = "noinit klu method=gear reltol=1e-3"

# window search on an ideal pulse, in ps
SEARCH_RUNS  = 8
SEARCH_TOL   = 2.0
STRETCH      = 50.0


class ChainError(BenchError):
    pass


class Unswitched(ChainError):
    # a stage that does not take its new bit
    pass


# ---- chain -------------------------------------------------------

@dataclass(frozen=True)
class Instance:
    # One chain of STAGES latches on its own gate net. The last QN sees one
    # D pin ("pin") or the Liberty maximum load ("max"). Shadows are
    # transparent copies of the next stage, fed from each QN by a unity
    # VCVS so that they load nothing, for the time at which a new QN has
    # passed into CE. width_ps None means that PULSEGEN_X1 drives the gates.
    name:     str
    load:     str
    shadows:  bool
    width_ps: float = None

    def gate(self):
        return f"g_{self.name}"

    def output(self, stage):
        return f"q_{self.name}{stage}"

    def stage(self, stage):
        return f"x{self.name}{stage}"

    def shadow(self, stage):
        # the copy of stage + 1, fed from the QN of stage
        return f"x{self.name}s{stage}"


def clock_plan():
    ramp = CLOCK_SLEW / SLEW_SHARE
    rises = [START + k * (2 * ramp + HIGH + LOW) for k in range(PULSES)]
    falls = [rise + ramp + HIGH for rise in rises]
    # each pulse is judged from the middle of its CLK rise to the next one
    starts = [rise + ramp / 2 for rise in rises]
    stop = rises[-1] + 2 * ramp + HIGH + LOW / 2
    ends = starts[1:] + [stop]
    data_at = falls[0] + ramp + LOW / 2
    return {"ramp": ramp, "rises": rises, "falls": falls, "starts": starts, "ends": ends,
            "stop": stop, "data_at": data_at}


def new_levels(pulse):
    # Every stage holds B = 0 (QN high) before the first pulse, so QN falls
    # on the first pulse and rises on the second.
    bit = 1 if pulse % 2 == 0 else 0
    return {"c1": bit, "c2": bit, "qn": 1 - bit}


def edge_name(pulse):
    return "fall" if new_levels(pulse)["qn"] == 0 else "rise"


def pwl(points):
    return "pwl(" + " ".join(f"{when:.6g}n {level}" for when, level in points) + ")"


def clock_source(plan):
    points = [(0, "0")]
    for rise, fall in zip(plan["rises"], plan["falls"]):
        points += [(rise, "0"), (rise + plan["ramp"], "{vdd}"),
                   (fall, "{vdd}"), (fall + plan["ramp"], "0")]
    return pwl(points)


def data_source(plan):
    # D of the first stage equals the stored QN, so that every stage changes
    at = plan["data_at"]
    return pwl([(0, "{vdd}"), (at, "{vdd}"), (at + DATA_RAMP, "0")])


def ideal_source(plan, width_ps, edges):
    # 50% of the rise IDEAL_DELAY after the middle of each CLK rise, 50% of
    # the fall width_ps later; edges are 0-100% ramps in ns
    rise_ramp, fall_ramp = edges
    points = [(0, "0")]
    for start in plan["starts"]:
        rise = start + IDEAL_DELAY
        fall = rise + width_ps / 1000
        if fall - fall_ramp / 2 <= rise + rise_ramp / 2:
            raise ChainError(f"an ideal pulse of {width_ps:.4g} ps is shorter than its edges")
        points += [(rise - rise_ramp / 2, "0"), (rise + rise_ramp / 2, "{vdd}"),
                   (fall - fall_ramp / 2, "{vdd}"), (fall + fall_ramp / 2, "0")]
    return pwl(points)


def instance_lines(instance, plan, latch_ports, pulse_ports, edges, wire_ff=0.0):
    def call(name, nodes, ports, cell):
        return f"{name} {' '.join(nodes[port.upper()] for port in ports)} {cell}"

    lines = [f"* {instance.name}: last QN at {'one D pin' if instance.load == 'pin' else 'the maximum load'}"]
    gate = instance.gate()
    if instance.width_ps is None:
        nodes = {"CLK": "clk", "P": gate, "VDD": "supply", "VSS": "0"}
        lines.append(call(f"xpulse_{instance.name}", nodes, pulse_ports, PULSE))
        lines.append(f"cwire_{instance.name} {gate} 0 {wire_ff:.6g}f")
    else:
        lines.append(f"vg_{instance.name} {gate} 0 {ideal_source(plan, instance.width_ps, edges)}")

    data = "data"
    for stage in range(1, STAGES + 1):
        nodes = {"D": data, "G": gate, "QN": instance.output(stage), "VDD": "supply", "VSS": "0"}
        lines.append(call(instance.stage(stage), nodes, latch_ports, LATCH))
        held = {"b1": 0, "b2": 0, "c1": 0, "c2": 0, "ce": "{vdd}", "qb": 0}
        lines.append(".ic " + " ".join(f"v({instance.stage(stage)}.{node})={level}"
                                       for node, level in held.items())
                     + f" v({instance.output(stage)})={{vdd}}")
        data = instance.output(stage)

    last = instance.output(STAGES)
    if instance.load == "pin":
        nodes = {"D": last, "G": "0", "QN": f"open_{instance.name}", "VDD": "supply", "VSS": "0"}
        lines.append(call(f"xload_{instance.name}", nodes, latch_ports, LATCH))
    else:
        lines.append(f"cload_{instance.name} {last} 0 {MAX_LOAD_PF:g}p")

    for stage in range(1, STAGES + 1) if instance.shadows else ():
        copy = f"sd_{instance.name}{stage}"
        lines.append(f"e_{instance.name}{stage} {copy} 0 {instance.output(stage)} 0 1")
        nodes = {"D": copy, "G": "high", "QN": f"sq_{instance.name}{stage}", "VDD": "supply", "VSS": "0"}
        lines.append(call(instance.shadow(stage), nodes, latch_ports, LATCH))
    return lines


def vectors(instances):
    saved = ["v(clk)", "v(data)"]
    for instance in instances:
        saved.append(f"v({instance.gate()})")
        for stage in range(1, STAGES + 1):
            saved += [f"v({instance.output(stage)})", f"v({instance.stage(stage)}.c1)",
                      f"v({instance.stage(stage)}.c2)"]
            if instance.shadows:
                saved.append(f"v({instance.shadow(stage)}.ce)")
    return saved


def deck_text(title, header, latch_netlist, pulse_netlist, ports, instances, plan, edges=None, wire_ff=0.0):
    latch_ports, pulse_ports = ports
    lines = [f"* {title}",
             "* ------------------------------------------------------------------",
             "* deck.sp : pulsed HLATN_X1 chain",
             "* ------------------------------------------------------------------",
             f".include {Path(header).resolve()}",
             f".include {Path(latch_netlist).resolve()}"]
    if any(instance.width_ps is None for instance in instances):
        lines.append(f".include {Path(pulse_netlist).resolve()}")
    lines += ["",
              "vsupply supply 0 {vdd}",
              "vhigh   high 0 {vdd}",
              f"vclk    clk 0 {clock_source(plan)}",
              f"vdata   data 0 {data_source(plan)}",
              ""]
    for instance in instances:
        lines += instance_lines(instance, plan, latch_ports, pulse_ports, edges or (IDEAL_EDGE,) * 2, wire_ff)
        lines.append("")
    saved = vectors(instances)
    lines += [f".option {OPTIONS}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(saved)}",
              f"tran {MAX_STEP / 10:.6g}n {plan['stop']:.6g}n 0 {MAX_STEP:.6g}n",
              f"wrdata out.txt {' '.join(saved)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---- netlists ----------------------------------------------------

def ordered_ports(path, cell, expected):
    if not Path(path).is_file():
        raise ChainError(f"the extracted netlist of {cell}, {path}, does not exist")
    try:
        return spice.cell_ports(path, cell, expected)
    except spice.SpiceError as error:
        raise ChainError(str(error)) from None


def check_nets(path):
    # the bench presets and probes these nets inside every latch
    nets = strike.read_subckt(path, LATCH).nets()
    missing = [net.upper() for net in INNER if net not in nets]
    if missing:
        raise ChainError(f"{LATCH} in {path} has no net {', '.join(missing)}")


# ---- measurement -------------------------------------------------

def settled_at(time_points, values, level, vdd, closes):
    # Last entry into the band of SETTLED * VDD around the new rail before
    # the gate closes; the charge that TG3 and TG4 inject as they open
    # afterwards is not counted. A node still outside at the close is
    # settled when it first enters the band after it, and never if it
    # does not.
    time_points = np.asarray(time_points, dtype=float)
    offset = np.asarray(values, dtype=float) - level * vdd
    inside = np.abs(offset) <= SETTLED * vdd
    if inside[0]:
        raise Unswitched("a capture node starts at its new level")
    entries = np.nonzero(~inside[:-1] & inside[1:])[0]
    before = [k for k in entries if time_points[k + 1] <= closes]
    held = np.interp(closes, time_points, np.abs(offset)) <= SETTLED * vdd
    if held and before:
        k = before[-1]
    else:
        after = [k for k in entries if time_points[k + 1] > closes]
        if not after:
            return math.inf
        k = after[0]
    edge = SETTLED * vdd * np.sign(offset[k])
    return float(time_points[k] + (edge - offset[k]) * (time_points[k + 1] - time_points[k])
                 / (offset[k + 1] - offset[k]))


def column(data, vector):
    if vector not in data:
        raise ChainError(f"ngspice wrote no column {vector}")
    return data[vector]


def span(time_points, start, end):
    inside = (time_points >= start) & (time_points <= end)
    if np.count_nonzero(inside) < 2:
        raise ChainError(f"the waveforms hold no points between {start:.4g} and {end:.4g} ns")
    return inside


def closing(time_points, gate, vdd, start, end, name):
    try:
        rise = spice.crossing(time_points, gate, vdd / 2, "rise", start, end)
        fall = spice.crossing(time_points, gate, vdd / 2, "fall", rise, end)
    except spice.SpiceError:
        raise ChainError(f"the gate of the {name} chain does not pulse through 50% of VDD "
                         f"between {start:.4g} and {end:.4g} ns") from None
    return rise, fall


def stage_capture(data, instance, stage, pulse, plan, vdd, closes):
    # ps from C1 and C2 settled to the 50% fall of G; Unswitched where the
    # stage does not end the pulse holding its new bit
    time_points = data["time"] * 1e9
    inside = span(time_points, plan["starts"][pulse], plan["ends"][pulse])
    levels = new_levels(pulse)
    where = f"stage {stage} of the {instance.name} chain on pulse {pulse + 1} (QN {edge_name(pulse)})"
    settled, ends = [], {}
    for node in ("c1", "c2"):
        values = column(data, f"v({instance.stage(stage)}.{node})")[inside]
        ends[node] = float(values[-1])
        try:
            settled.append(settled_at(time_points[inside], values, levels[node], vdd, closes))
        except Unswitched:
            raise Unswitched(f"{where}: {node.upper()} is at its new level before the pulse") from None
    # a node may still be settling at the end, but must lie on its new side
    ends["qn"] = float(column(data, f"v({instance.output(stage)})")[inside][-1])
    wrong = [f"{node.upper()} ends at {value:.3f} V" for node, value in ends.items()
             if (value > vdd / 2) != bool(levels[node])]
    if wrong or math.isinf(max(settled)):
        detail = ", ".join(wrong) or "C1 or C2 never settles"
        raise Unswitched(f"{where} never switches: {detail}")
    return (closes - max(settled)) * 1000


def stage_race(data, instance, stage, pulse, plan, vdd, closes):
    # ps from the 50% fall of G to the new QN of this stage passing the
    # next stage's filtered path, read on the transparent shadow's CE
    time_points = data["time"] * 1e9
    start, end = plan["starts"][pulse], plan["ends"][pulse]
    values = column(data, f"v({instance.shadow(stage)}.ce)")
    # the shadow's D follows this stage's QN, so its CE ends at the old QN
    edge = "rise" if new_levels(pulse)["qn"] == 0 else "fall"
    try:
        passed = spice.crossing(time_points, values, vdd / 2, edge, start, end)
    except spice.SpiceError:
        raise Unswitched(f"the new QN of stage {stage} of the {instance.name} chain on pulse {pulse + 1} "
                         f"never reaches the next stage's CE") from None
    return (passed - closes) * 1000


def least(margins):
    # the smallest value and its case; ties keep the first case
    if not margins:
        raise ChainError("no margin to choose from")
    if any(math.isnan(value) for value in margins.values()):
        raise ChainError("a margin is not a number")
    case = min(margins, key=lambda key: margins[key])
    return margins[case], case


def gate_figures(data, instance, plan, vdd):
    # per pulse: 50% rise and fall of G, and its 20-80% edges
    time_points = data["time"] * 1e9
    gate = column(data, f"v({instance.gate()})")
    found = []
    for pulse in range(PULSES):
        start, end = plan["starts"][pulse], plan["ends"][pulse]
        rise, fall = closing(time_points, gate, vdd, start, end, instance.name)
        try:
            edges = (spice.transition(time_points, gate, vdd, "rise", start, fall),
                     spice.transition(time_points, gate, vdd, "fall", rise, end))
        except spice.SpiceError:
            raise ChainError(f"the gate of the {instance.name} chain has no full 20-80% edges "
                             f"on pulse {pulse + 1}") from None
        found.append({"rise": rise, "fall": fall, "width_ps": (fall - rise) * 1000, "edges": edges})
    return found


def measure(data, instances, plan, vdd, strict=True):
    # Capture and race margins of every stage, pulse and instance. With
    # strict False a stage that does not switch is recorded, not raised.
    captures, races, gates, unswitched = {}, {}, {}, {}
    for instance in instances:
        gates[instance.name] = gate_figures(data, instance, plan, vdd)
        for pulse in range(PULSES):
            closes = gates[instance.name][pulse]["fall"]
            for stage in range(1, STAGES + 1):
                key = (instance.name, stage, edge_name(pulse))
                try:
                    if instance.shadows:
                        races[key] = stage_race(data, instance, stage, pulse, plan, vdd, closes)
                    captures[key] = stage_capture(data, instance, stage, pulse, plan, vdd, closes)
                except Unswitched as error:
                    if strict:
                        raise
                    unswitched[key] = str(error)
    return {"captures": captures, "races": races, "gates": gates, "unswitched": unswitched}


# ---- runs --------------------------------------------------------

@dataclass
class Setup:
    header:  Path
    corner:  str
    vdd:     float
    latch:   Path
    pulse:   Path
    ports:   tuple
    folder:  Path
    wire_ff: float = 0.0


def simulate(setup, instances, name, edges=None):
    plan = clock_plan()
    title = f"{LATCH} chain at {setup.corner}, {name}"
    deck = deck_text(title, setup.header, setup.latch, setup.pulse, setup.ports, instances, plan, edges,
                     setup.wire_ff)
    folder = setup.folder / name
    began = time.perf_counter()
    try:
        spice.run_ngspice(folder, deck)
        data = spice.read_wrdata_file(folder / "out.txt")
    except spice.SpiceError as error:
        raise ChainError(str(error)) from None
    seconds = time.perf_counter() - began
    final = data["time"][-1] * 1e9
    if final < plan["stop"] * (1 - 1e-6):
        raise ChainError(f"{folder / 'out.txt'}: waveforms end at {final:.4g} ns, before {plan['stop']:.4g} ns")
    return data, plan, seconds


def pulse_instances():
    return [Instance("pin", "pin", True), Instance("max", "max", True)]


def trial(setup, widths, name, edges):
    # ideal pulses on chains of both loads, one chain a width; returns the
    # least capture and race margin of each width, None where a bit is lost
    instances = [Instance(f"w{k}", "max" if kind == "cap" else "pin", True, width)
                 for k, (kind, width) in enumerate(widths)]
    data, plan, seconds = simulate(setup, instances, name, edges)
    found = measure(data, instances, plan, setup.vdd, strict=False)
    outcomes = []
    for instance in instances:
        lost = [message for key, message in found["unswitched"].items() if key[0] == instance.name]
        captures = {key: value for key, value in found["captures"].items() if key[0] == instance.name}
        races = {key: value for key, value in found["races"].items() if key[0] == instance.name}
        # The first stage's D is ideal, so its capture and race hold whatever
        # the later stages did: a chain that loses a bit where the first stage
        # captured in time was hit by the new bit of a stage before.
        first_race = {key: value for key, value in races.items() if key[1] == 1}
        first_capture = {key: value for key, value in captures.items() if key[1] == 1}
        outcomes.append({"capture": None if lost else least(captures)[0],
                         "race": least(races)[0] if len(races) == STAGES * PULSES else None,
                         "first_race": least(first_race)[0] if len(first_race) == PULSES else None,
                         "first_capture": least(first_capture)[0] if len(first_capture) == PULSES else None,
                         "lost": lost[0] if lost else None})
    return outcomes, seconds


def captured(outcome):
    return outcome["lost"] is None and outcome["capture"] >= 0


def workable(outcome):
    return captured(outcome) and outcome["race"] is not None and outcome["race"] >= 0


def too_long(outcome):
    if outcome["first_race"] is not None and outcome["first_race"] < 0:
        return True
    return outcome["lost"] is not None and (outcome["first_capture"] or -1) >= 0


def find_workable(setup, width, edges, report):
    # Stretch an ideal pulse until both chains capture before it closes and
    # close before the race, and cut it back where it was too long; once a
    # width on each side is known, bisect between them.
    short = long = None
    for run in range(1, SEARCH_RUNS + 1):
        (cap, race), seconds = trial(setup, [("cap", width), ("race", width)], f"find{run}", edges)
        if workable(cap) and workable(race):
            report(f"window run {run}: {width:.1f} ps works, {seconds:.1f} s")
            return width, cap, race
        if too_long(cap) or too_long(race):
            long = width if long is None else min(long, width)
            report(f"window run {run}: {width:.1f} ps is too long, {seconds:.1f} s")
            races = [value for value in (cap["first_race"], race["first_race"]) if value is not None]
            step = min(races) - SEARCH_TOL if races and min(races) < 0 else -STRETCH / 5
        else:
            short = width if short is None else max(short, width)
            report(f"window run {run}: {width:.1f} ps is too short, {seconds:.1f} s")
            margins = [value for value in (cap["capture"], race["capture"]) if value is not None]
            step = max(STRETCH / 5, -min(margins)) if margins and min(margins) < 0 else STRETCH
        width += step
        if short is not None and long is not None:
            if long - short <= 2 * SEARCH_TOL:
                break
            if not short < width < long:
                width = (short + long) / 2
    detail = cap["lost"] or race["lost"] or "no margin"
    raise ChainError(f"no ideal pulse works on every stage: at {width:.1f} ps {detail}")


def candidate(good, bad, estimate):
    # The estimate where it lies well inside the bracket. A bound that the
    # estimate overshot usually lies just inside it, so the next try is a
    # short step back from the failed width, then the bracket's middle.
    if bad is None:
        return estimate
    low, high = sorted((good, bad))
    if low + SEARCH_TOL < estimate < high - SEARCH_TOL:
        return estimate
    step = max(3 * SEARCH_TOL, (high - low) / 8)
    near = bad + (step if bad < good else -step)
    return near if low + SEARCH_TOL < near < high - SEARCH_TOL else (low + high) / 2


def bracketed(side):
    return side["bad"] is not None and abs(side["good"] - side["bad"]) <= 2 * SEARCH_TOL + 1e-6


def search_window(setup, width, edges, report):
    # Above the capture bound the capture margin grows one for one with the
    # width, and the shadows' CE does not depend on it, so one working run
    # places both bounds. Each bound is then bracketed by pulses SEARCH_TOL
    # either side of it, and bisected where a bit is lost inside it.
    width, cap, race = find_workable(setup, width, edges, report)
    sides = {"cap":  {"good": width, "bad": None, "margin": cap["capture"], "sign": -1},
             "race": {"good": width, "bad": None, "margin": race["race"], "sign": 1}}
    for run in range(1, SEARCH_RUNS + 1):
        widths = []
        for kind, side in sides.items():
            if not bracketed(side):
                middle = candidate(side["good"], side["bad"], side["good"] + side["sign"] * side["margin"])
                widths += [(kind, middle - SEARCH_TOL), (kind, middle + SEARCH_TOL)]
        outcomes, seconds = trial(setup, widths, f"check{run}", edges)
        report(f"window check {run}: {', '.join(f'{tried:.1f}' for _, tried in widths)} ps, {seconds:.1f} s")
        for (kind, tried), outcome in zip(widths, outcomes):
            side = sides[kind]
            works = captured(outcome) if kind == "cap" else workable(outcome)
            closer = (tried < side["good"]) if kind == "cap" else (tried > side["good"])
            if works and closer:
                side.update(good=tried, margin=outcome["capture"] if kind == "cap" else outcome["race"])
            elif not works and (side["bad"] is None or (tried > side["bad"] if kind == "cap" else tried < side["bad"])):
                side["bad"] = tried
        if all(bracketed(side) for side in sides.values()):
            return tuple((side["good"] + side["bad"]) / 2 for side in sides.values())
    raise ChainError(f"the window's bounds were not bracketed within {SEARCH_TOL:g} ps "
                     f"in {SEARCH_RUNS} checks")


def describe(case):
    name, stage, edge = case
    return f"stage {stage} of the {name} chain, QN {edge}"


def shift_errors(found):
    # cases that lose their bit or whose new QN passes the next stage's
    # filtered path before G closes, each counted once
    raced = {case for case, margin in found["races"].items() if margin < 0}
    return len(raced | set(found["unswitched"]))


def pulse_run(setup, report):
    # PULSEGEN_X1 on both chains: the margins where every stage switched
    instances = pulse_instances()
    data, plan, seconds = simulate(setup, instances, "pulse")
    report(f"chain run with {PULSE}: {seconds:.1f} s")
    found = measure(data, instances, plan, setup.vdd, strict=False)
    widths = [gate["width_ps"] for gates in found["gates"].values() for gate in gates]
    figures = {"pulse_ps": min(widths), "wire_ff": setup.wire_ff}

    if not found["unswitched"]:
        capture, capture_case = least(found["captures"])
        race, race_case = least(found["races"])
        figures |= {"capture_margin_ps": capture, "race_margin_ps": race}
        report(f"capture margin {capture:+.1f} ps at {describe(capture_case)}, "
               f"race margin {race:+.1f} ps at {describe(race_case)}, pulse {min(widths):.1f} ps")
    else:
        report(f"with {PULSE}: {next(iter(found['unswitched'].values()))}")
    return figures, found


def shift_figures(setup, report):
    # the pulse run alone, with its count of lost and raced bits
    figures, found = pulse_run(setup, report)
    figures["errors"] = shift_errors(found)
    report(f"{figures['errors']} of {len(pulse_instances()) * STAGES * PULSES} cases lose or race a bit, "
           f"pulse {figures['pulse_ps']:.1f} ps")
    return figures


def chain_figures(setup, report):
    # PULSEGEN_X1 on both chains, then the window of an ideal pulse
    figures, found = pulse_run(setup, report)
    pin = found["gates"]["pin"][0]
    edges = tuple(edge / SLEW_SHARE for edge in pin["edges"])
    complete = not found["unswitched"]

    # a run that worked starts the search where its capture margin puts the bound
    start = figures["pulse_ps"] + (max(0.0, -figures["capture_margin_ps"]) + SEARCH_TOL if complete else STRETCH)
    capture_bound, race_bound = search_window(setup, start, edges, report)
    middle = (capture_bound + race_bound) / 2
    figures |= {"earliest_ps": capture_bound, "latest_ps": race_bound,
                "window_ps": race_bound - capture_bound,
                "pulse_offset_ps": figures["pulse_ps"] - middle}
    return figures, found["unswitched"]


def ideal_figures(setup, width_ps, report):
    # one ideal pulse on both chains, for studies and test cases
    instances = [Instance("pin", "pin", True, width_ps), Instance("max", "max", True, width_ps)]
    data, plan, seconds = simulate(setup, instances, "ideal")
    report(f"chain run with an ideal pulse of {width_ps:g} ps: {seconds:.1f} s")
    found = measure(data, instances, plan, setup.vdd, strict=False)
    figures = {}
    if found["races"]:
        figures["race_margin_ps"], case = least(found["races"])
        report(f"least race margin at {describe(case)}")
    if not found["unswitched"]:
        figures["capture_margin_ps"], case = least(found["captures"])
        report(f"least capture margin at {describe(case)}")
    return figures, found["unswitched"]


# ---- command -----------------------------------------------------

def pulse_netlist(options, latch):
    # signoff extracts the bench's own cell; PULSEGEN_X1 is taken beside it,
    # or from the project's extraction when signoff wrote only the latch
    if options.pulse:
        return Path(options.pulse)
    beside = Path(latch).parent / f"{PULSE}.spice"
    return beside if beside.is_file() else Path(EXTRACTED.format(cell=PULSE))


def run(options, report):
    work = Path(options.work or os.environ.get("SIGNOFF_DIR") or "build/chain")
    if options.corner:
        corner = options.corner
        header, vdd = strike.study_corners(options.config, [corner], work)[corner]
        latch = Path(options.latch or EXTRACTED.format(cell=LATCH))
    else:
        header, corner, vdd = corner_settings()
        latch = Path(options.latch or setting("SIGNOFF_NETLIST"))
    pulse = pulse_netlist(options, latch)
    ports = (ordered_ports(latch, LATCH, LATCH_PORTS),
             ordered_ports(pulse, PULSE, PULSE_PORTS) if options.ideal_ps is None else None)
    check_nets(latch)
    report(f"{LATCH} from {latch}" + ("" if options.ideal_ps is not None else f", {PULSE} from {pulse}"))
    # an ideal pulse is a source, which no wire loads
    wire = 0.0
    if options.ideal_ps is None:
        wire, source = routed.wire_load(options.spef)
        report(f"routed wire on P: {wire:.4g} fF from {source}")
    setup = Setup(header, corner, vdd, latch, pulse, ports, work, wire)

    # a shift run is judged by its count, so a lost bit does not stop it
    unswitched = {}
    if options.shift:
        figures = shift_figures(setup, report)
    elif options.ideal_ps is None:
        figures, unswitched = chain_figures(setup, report)
    else:
        figures, unswitched = ideal_figures(setup, options.ideal_ps, report)
    print_figures(figures)
    if unswitched:
        raise ChainError("; ".join(list(unswitched.values())[:3]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiguard.chain",
                                     description=f"{PULSE} driving a chain of {STAGES} {LATCH}")
    parser.add_argument("--latch", help=f"extracted {LATCH} (default: SIGNOFF_NETLIST)")
    parser.add_argument("--pulse", help=f"extracted {PULSE} (default: beside the latch, "
                                        f"else {EXTRACTED.format(cell=PULSE)})")
    parser.add_argument("--config", default=CONFIG, help="corners, outside signoff")
    parser.add_argument("--corner", help="a corner of the config, outside signoff")
    drive = parser.add_mutually_exclusive_group()
    drive.add_argument("--ideal-ps", type=float, help="drive the chains with an ideal pulse of this width")
    drive.add_argument("--shift", action="store_true",
                       help=f"the {PULSE} run alone: count the stages that lose or race a bit, no window")
    parser.add_argument("--work", help="run folders (default: SIGNOFF_DIR or build/chain)")
    parser.add_argument("--spef", default=routed.SPEF, help="the block's parasitics, for the routed wire on P "
                                                           f"(default: {routed.SPEF}, else {routed.STATED_FF:g} fF)")
    options = parser.parse_args(argv)
    try:
        run(options, lambda line: print(f"chain: {line}", file=sys.stderr, flush=True))
    except (BenchError, spice.SpiceError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
