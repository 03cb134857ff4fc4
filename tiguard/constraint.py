# ------------------------------------------------------------------
# constraint.py : setup, hold and pulse widths by staggered bisection
# ------------------------------------------------------------------

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiguard.liberty import CONSTRAINT_SLEWS, LOADS
from tiguard.spice import (DELAY_AT, SLEW_HIGH, SLEW_LOW, SpiceError, crossing, header, read_wrdata,
                           run_ngspice, subckt_ports, value_at)

LEAD       = 0.1
HOLD_FOR   = 5.0
LEVEL      = 0.1
COPIES     = 2
TOLERANCE  = 0.002
SHARE      = 0.02
SPAN       = 0.016
LEAST_SPAN = 0.004
RUNS       = 12
STEP       = 0.05
CLOCK_STEP = 0.005
LONG_PHASE = 3.0
CLOCK_TAIL = 2.5
EDGE_SLACK = 0.002
EDGE_GUARD = 0.0005
OPTIONS    = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=7 abstol=1.2e-09"

# where a table's first entry starts, in ns; a wider boundary is reached by widening
FIRST      = {"setup": (-0.2, 0.8), "hold": (-0.8, 0.2), "width": (0.1, 1.1),
              "clock_high": (0.4, 1.6), "clock_low": (0.1, 1.1)}
LATCH      = ("setup", "hold", "width")
CLOCK      = ("clock_high", "clock_low")


class ConstraintError(SpiceError):
    pass


@dataclass(frozen=True)
class Check:
    kind:    str
    pin:     str
    related: str
    edge:    str

    def label(self):
        return f"{self.kind} {self.edge} of {self.pin} at {self.related}"


@dataclass(frozen=True)
class Latch:
    enable: str
    data:   str
    output: str


@dataclass(frozen=True)
class Load:
    count:  int
    cell:   str
    pin:    str
    output: str


def checks(spec):
    # constraint tables of a latch (setup, hold, G width) and of a pulse generator's trigger
    found = []
    if spec.latch:
        latch = spec.latch
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                found.append(Check(kind, latch.data, latch.enable, edge))
        found.append(Check("width", latch.enable, latch.enable, "rise"))
    for output in spec.outputs:
        if spec.kinds.get(output) == "pulse":
            trigger = spec.functions[output].text.strip()
            found += [Check("clock_high", trigger, trigger, "rise"), Check("clock_low", trigger, trigger, "fall")]
    return found


# ---- bisection ---------------------------------------------------

def search(trial, centre, span, tolerance=TOLERANCE, share=SHARE, copies=COPIES, runs=RUNS, floor=None):
    # A trial passes at and above the boundary. The first run spreads its copies over
    # the bracket, ends included; later runs split the gap between the greatest failing
    # and the least passing offset, or step out past the side that all copies left.
    passes, fails = [], []
    points = list(np.linspace(centre - span, centre + span, copies))
    width = 2 * span
    for run in range(1, runs + 1):
        if floor is not None:
            points = [max(point, floor) for point in points]
        outcomes = trial(points)
        if len(outcomes) != len(points):
            raise ConstraintError(f"a run judged {len(outcomes)} copies of {len(points)}")
        for point, passed in zip(points, outcomes):
            (passes if passed else fails).append(point)
        failing = max(fails) if fails else None
        above = [point for point in passes if failing is None or point > failing]
        passing = min(above) if above else None
        if failing is not None and passing is not None:
            if passing - failing <= max(tolerance, share * abs(passing)):
                return passing, run
            points = list(np.linspace(failing, passing, copies + 2)[1:-1])
        elif failing is None:
            if floor is not None and passing <= floor:
                raise ConstraintError(f"passes at the least offset {floor * 1e3:.1f} ps")
            width *= 2
            points = list(np.linspace(passing - width, passing, copies + 1)[:-1])
        else:
            width *= 2
            points = list(np.linspace(failing, failing + width, copies + 1)[1:])
    low = f"{max(fails) * 1e3:.1f} ps" if fails else "none"
    high = f"{min(passes) * 1e3:.1f} ps" if passes else "none"
    raise ConstraintError(f"the bracket did not close in {runs} runs (greatest failing offset {low}, "
                          f"least passing {high})")


def guess(table, row, column):
    # Next entry from its neighbours: the entry above plus the step along the row.
    if row == 0 and column == 0:
        return None
    if row == 0:
        step = table[0, column - 1] - table[0, column - 2] if column > 1 else 0.0
        return table[0, column - 1] + step
    if column == 0:
        step = table[row - 1, 0] - table[row - 2, 0] if row > 1 else 0.0
        return table[row - 1, 0] + step
    return table[row - 1, column] + table[row, column - 1] - table[row - 1, column - 1]


def walk(entry, shape, first, span=SPAN, least_span=LEAST_SPAN, **options):
    # Every entry of a table in order, each bracketed around its neighbours' guess,
    # the bracket twice as wide as the last guess missed by.
    table = np.full(shape, np.nan)
    runs, missed = 0, None
    for row in range(shape[0]):
        for column in range(shape[1]):
            predicted = guess(table, row, column)
            if predicted is None:
                centre, half = (first[0] + first[1]) / 2, (first[1] - first[0]) / 2
            else:
                centre = predicted
                half = span if missed is None else min(span, max(least_span, 2 * missed))
            try:
                table[row, column], used = search(lambda offsets: entry(row, column, offsets),
                                                  centre, half, **options)
            except ConstraintError as error:
                raise ConstraintError(f"entry {row},{column}: {error}") from None
            if predicted is not None:
                missed = abs(table[row, column] - predicted)
            runs += used
    return table, runs


# ---- waveforms ---------------------------------------------------

def ramp(slew):
    return slew / (SLEW_HIGH - SLEW_LOW)


def edge_points(middle, rising, length):
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [(middle - length / 2, low), (middle + length / 2, high)]


def pulse_points(start, width, length, high):
    # A pulse whose edges cross half the supply width apart; where the edges
    # overlap it is a triangle that peaks between them.
    base, top = ("0", "{vdd}") if high else ("{vdd}", "0")
    if width >= length:
        return [(start - length / 2, base), (start + length / 2, top),
                (start + width - length / 2, top), (start + width + length / 2, base)]
    reached = 0.5 + width / (2 * length)
    peak = f"{{vdd*{reached:.6g}}}" if high else f"{{vdd*{1 - reached:.6g}}}"
    return [(start - length / 2, base), (start + width / 2, peak), (start + width + length / 2, base)]


def source_line(name, node, initial, points):
    words = ["0", initial]
    for when, level in points:
        words += [f"{when:.6g}n", level]
    return f"{name} {node} 0 pwl({' '.join(words)})"


def level(value):
    return "{vdd}" if value else "0"


# ---- trial decks ---------------------------------------------------

def latch_level(spec, data, stored):
    latch = spec.latch
    return int(spec.functions[latch.output].evaluate({latch.enable: 1, latch.data: data, latch.output: stored}))


def latch_copies(spec, check, slews, offsets):
    # Each copy gets its enable and data waveforms; the expected output level is
    # read at the end. A width trial runs with both data levels.
    data_slew, enable_slew = slews
    enable_ramp = ramp(enable_slew)
    copies = []
    if check.kind in ("setup", "hold"):
        data_ramp = ramp(data_slew)
        old = 0 if check.edge == "rise" else 1
        if check.kind == "setup":
            closes = LEAD + max(enable_ramp / 2, max(offsets) + data_ramp / 2)
            moves = [closes - offset for offset in offsets]
        else:
            closes = LEAD + max(enable_ramp / 2, max(-offset for offset in offsets) + data_ramp / 2)
            moves = [closes + offset for offset in offsets]
        ends = max([closes + enable_ramp / 2] + [move + data_ramp / 2 for move in moves])
        expected = latch_level(spec, 1 - old if check.kind == "setup" else old, 0)
        for offset, move in zip(offsets, moves):
            copies.append({"offset": offset, "expected": expected,
                           "enable": ("{vdd}", edge_points(closes, False, enable_ramp)),
                           "data": (level(old), edge_points(move, not old, data_ramp))})
        return copies, ends + HOLD_FOR
    data_ramp = ramp(CONSTRAINT_SLEWS[0])
    closes = LEAD + enable_ramp / 2
    moves = closes + enable_ramp / 2 + LEAD + data_ramp / 2
    opens = moves + data_ramp / 2 + LEAD + enable_ramp / 2
    for offset in offsets:
        for new in (1, 0):
            points = edge_points(closes, False, enable_ramp) + pulse_points(opens, offset, enable_ramp, True)
            copies.append({"offset": offset, "expected": latch_level(spec, new, 0),
                           "enable": ("{vdd}", points),
                           "data": (level(1 - new), edge_points(moves, bool(new), data_ramp))})
    return copies, opens + max(offsets) + enable_ramp / 2 + HOLD_FOR


def clock_copies(check, slews, offsets):
    # A high phase starts from rest. A low phase follows a pulse and a long
    # high phase, as in use, and the pulse after it is judged. Copy 0 has
    # the long phases alone and gives the edges that the others are held to.
    clock_ramp = ramp(slews[1])
    starts = LEAD + clock_ramp / 2
    # Long phases are held at their level for LONG_PHASE, so that the slowest
    # edges never overlap.
    long_phase = LONG_PHASE + clock_ramp
    rising = edge_points(starts, True, clock_ramp)
    copies = []
    for offset in [None] + list(offsets):
        if check.kind == "clock_high":
            points = rising if offset is None else pulse_points(starts, offset, clock_ramp, True)
        else:
            low = long_phase if offset is None else offset
            points = rising + pulse_points(starts + long_phase, low, clock_ramp, False)
        copies.append({"offset": offset, "clock": ("0", points)})
    last = starts + max(offsets)
    if check.kind == "clock_low":
        last = starts + long_phase + max(max(offsets), long_phase)
    return copies, starts, last + clock_ramp / 2 + CLOCK_TAIL


def trial_deck(spec, corner, check, slews, offsets, load=None):
    ports = subckt_ports(spec.netlist, spec.name)
    lines = header(corner, f"{spec.name} {check.label()} at slews {slews[0]:g}, {slews[1]:g} ns")
    lines += [f".include {Path(spec.netlist).resolve()}", "vsupply supply 0 {vdd}"]
    vectors = []
    if check.kind in LATCH:
        copies, stop = latch_copies(spec, check, slews, offsets)
        latch = spec.latch
        for k, copy in enumerate(copies):
            nodes = {latch.enable: f"enable{k}", latch.data: f"data{k}", latch.output: f"out{k}"}
            lines.append(instance_line(spec, ports, k, nodes))
            lines.append(source_line(f"venable{k}", f"enable{k}", *copy["enable"]))
            lines.append(source_line(f"vdata{k}", f"data{k}", *copy["data"]))
            lines.append(f"cload{k} out{k} 0 {LOADS[0]:g}p")
            vectors.append(f"v(out{k})")
        timing = {"stop": stop}
    else:
        copies, starts, stop = clock_copies(check, slews, offsets)
        output = next(name for name in spec.outputs if spec.kinds.get(name) == "pulse")
        for k, copy in enumerate(copies):
            nodes = {check.pin: f"clock{k}", output: f"out{k}"}
            lines.append(instance_line(spec, ports, k, nodes))
            lines.append(source_line(f"vclock{k}", f"clock{k}", *copy["clock"]))
            lines.append(f"cload{k} out{k} 0 {load:.6g}p")
            vectors += [f"v(clock{k})", f"v(out{k})"]
        timing = {"stop": stop, "starts": starts}
    # Only QN's last level judges a latch trial, but a pulse's width is timed,
    # and near the least width it moves many times faster than the trigger's.
    step = STEP if check.kind in LATCH else CLOCK_STEP
    timing["stop"] = float(f"{stop:.6g}")
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vectors)}",
              f"tran {step / 10:.6g}n {timing['stop']:.6g}n 0 {step:.6g}n",
              f"wrdata out.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", copies, timing


def instance_line(spec, ports, k, nodes):
    connected = [nodes.get(port, {"VDD": "supply", "VSS": "0"}.get(port, f"open{k}_{port}")) for port in ports]
    return f"x{k} {' '.join(connected)} {spec.name}"


# ---- judging -----------------------------------------------------

def latch_outcomes(data, copies, vdd, stop):
    time_points = data["time"] * 1e9
    outcomes = []
    for k, copy in enumerate(copies):
        final = value_at(time_points, data[f"v(out{k})"], stop)
        outcomes.append(abs(final - copy["expected"] * vdd) <= LEVEL * vdd)
    # both data levels of a width trial must pass
    per_offset = {}
    for copy, passed in zip(copies, outcomes):
        per_offset[copy["offset"]] = per_offset.get(copy["offset"], True) and passed
    return [per_offset[offset] for offset in dict.fromkeys(copy["offset"] for copy in copies)]


def pulse_edges(time_points, clock, pulse, vdd, rises, after):
    # rise and fall of the pulse after the given rise of the trigger, from that
    # rise, or None where the pulse never rises through half the supply
    trigger = after
    for count in range(rises):
        trigger = crossing(time_points, clock, DELAY_AT * vdd, "rise", trigger + (1e-6 if count else 0.0))
    try:
        rise = crossing(time_points, pulse, DELAY_AT * vdd, "rise", trigger)
    except SpiceError:
        return None
    try:
        fall = crossing(time_points, pulse, DELAY_AT * vdd, "fall", rise)
    except SpiceError:
        raise ConstraintError(f"the pulse is still above {DELAY_AT:.0%} of VDD at the end of the run, "
                              f"{time_points[-1]:.4g} ns") from None
    return rise - trigger, fall - trigger


# edges that each check holds to those of copy 0
HELD_EDGES = {"clock_high": ("fall",), "clock_low": ("rise", "fall")}


def clock_outcomes(data, copies, vdd, check, starts, output="P"):
    # A copy passes where the edges that its check names lie within EDGE_SLACK
    # of copy 0's, less EDGE_GUARD. Near the least widths an edge moves by
    # about 1.3 ps a 100 ps of phase, and other decks with their own step
    # control read it up to 0.3 ps apart, so the guard keeps the table value
    # inside the 2 ps for them too. A copy whose pulse never rises fails.
    time_points = data["time"] * 1e9
    after = starts - 1e-3
    rises = 1 if check.kind == "clock_high" else 2
    reference = pulse_edges(time_points, data["v(clock0)"], data["v(out0)"], vdd, rises, after)
    if reference is None:
        raise ConstraintError(f"{output} never rises through {DELAY_AT:.0%} of VDD in the copy "
                              f"with long {check.pin} phases")
    reference = dict(zip(("rise", "fall"), reference))
    outcomes = []
    for k in range(1, len(copies)):
        edges = pulse_edges(time_points, data[f"v(clock{k})"], data[f"v(out{k})"], vdd, rises, after)
        if edges is None:
            outcomes.append(False)
            continue
        edges = dict(zip(("rise", "fall"), edges))
        outcomes.append(all(abs(edges[edge] - reference[edge]) <= EDGE_SLACK - EDGE_GUARD
                            for edge in HELD_EDGES[check.kind]))
    return outcomes


# ---- tables ------------------------------------------------------

def table_shape(check):
    if check.kind in ("setup", "hold"):
        return (len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
    return (1, len(CONSTRAINT_SLEWS))


def entry_slews(check, row, column):
    # (constrained pin slew, related pin slew) of a table entry
    if check.kind in ("setup", "hold"):
        return CONSTRAINT_SLEWS[row], CONSTRAINT_SLEWS[column]
    return CONSTRAINT_SLEWS[column], CONSTRAINT_SLEWS[column]


def trial_runner(spec, corner, check, folder, load=None):
    # Runs one deck of staggered copies at the given slews and judges each offset.
    decks = [0]

    def run(slews, offsets):
        decks[0] += 1
        deck, trial, timing = trial_deck(spec, corner, check, slews, offsets, load)
        run_ngspice(Path(folder), deck)
        try:
            text = (Path(folder) / "out.txt").read_text()
        except OSError as error:
            raise ConstraintError(f"ngspice wrote no data in {folder}") from error
        data = read_wrdata(text)
        if data["time"][-1] * 1e9 < timing["stop"] * (1 - 1e-6):
            raise ConstraintError(f"ngspice stopped at {data['time'][-1] * 1e9:.4g} ns, "
                                  f"before {timing['stop']:.4g} ns")
        if check.kind in LATCH:
            return latch_outcomes(data, trial, corner.vdd, timing["stop"])
        output = next(name for name in spec.outputs if spec.kinds.get(name) == "pulse")
        return clock_outcomes(data, trial, corner.vdd, check, timing["starts"], output)
    run.decks = decks
    return run


def characterise_table(spec, corner, check, folder, load=None, **options):
    began = time.perf_counter()
    run = trial_runner(spec, corner, check, folder, load)
    floor = 0.0 if check.kind not in ("setup", "hold") else None
    try:
        table, _ = walk(lambda row, column, offsets: run(entry_slews(check, row, column), offsets),
                        table_shape(check), FIRST[check.kind], floor=floor, **options)
    except SpiceError as error:
        raise ConstraintError(f"{spec.name} {check.label()} at {corner.name}: {error}") from None
    return table, run.decks[0], time.perf_counter() - began
