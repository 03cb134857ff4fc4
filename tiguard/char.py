# ------------------------------------------------------------------
# char.py : Liberty characterisation of extracted cells
# ------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import sys
import time
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from tiguard import constraint
from tiguard.constraint import Latch, Load
from tiguard.files import write_text
from tiguard.liberty import (LOADS, PULSE_LOADS, SLEWS, Function, LibertyError, condition,
                             library_text, output_edges)
from tiguard.netlist import logical_lines, pin_directions
from tiguard.spice import (DELAY_AT, SLEW_HIGH, SLEW_LOW, SpiceError, crossing, delay, header, integral,
                           read_config, read_printed, read_wrdata, run_ngspice, subckt_ports, transition,
                           value_at, window_energy)

SETTLED     = 0.02
START       = 0.1
SETTLE_BASE = 1.0
SETTLE_LOAD = 40.0
ATTEMPTS    = 3
CAP_SLEW    = 2
PRESET      = 0.5
SIDE_RAMP   = 0.02
PULSE_LOW   = 0.1
PULSE_HIGH  = SLEW_HIGH
HELD_SLACK  = 0.1
OPTIONS     = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"


class CharError(SpiceError):
    pass


@dataclass
class CellSpec:
    name:      str
    ports:     list
    inputs:    list
    outputs:   list
    functions: dict = field(default_factory=dict)
    area:      float = 0.0
    netlist:   str = ""
    kinds:     dict = field(default_factory=dict)
    latch:     Latch = None
    load:      Load = None

    def loads(self, output):
        return PULSE_LOADS if self.kinds.get(output) == "pulse" else LOADS

    def leakage_names(self):
        return self.inputs + [output for output in self.outputs if self.kinds.get(output) == "next"]


# ---- cell description --------------------------------------------

def read_cell(cdl, lef, extracted):
    name = Path(cdl).stem
    try:
        text = Path(cdl).read_text()
    except OSError as error:
        raise CharError(f"{name}: cannot read {cdl}") from error
    ports, functions, kinds, load = None, {}, {}, None
    directions = pin_directions(text)
    for _, line in logical_lines(text):
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif words[:1] in (["*.FUNCTION"], ["*.NEXT"], ["*.PULSE"]):
            pin, _, expression = line[len(words[0]):].partition("=")
            pin = pin.strip()
            if pin in functions:
                raise CharError(f"{name}: output {pin} is described twice")
            try:
                functions[pin] = Function(expression.strip())
            except LibertyError as error:
                raise CharError(f"{name}: function of {pin}: {error}") from error
            kinds[pin] = {"*.FUNCTION": "function", "*.NEXT": "next", "*.PULSE": "pulse"}[words[0]]
        elif words[:1] == ["*.LOAD"]:
            load = pulse_load(name, line)
    if ports is None:
        raise CharError(f"{name}: {cdl} has no .SUBCKT {name}")
    signals = [port for port in ports if directions.get(port) in ("I", "O")]
    missing = [port for port in ports if port not in directions]
    if missing:
        raise CharError(f"{name}: PININFO lacks {', '.join(missing)}")
    inputs = [port for port in signals if directions[port] == "I"]
    outputs = [port for port in signals if directions[port] == "O"]
    for output in outputs:
        if output not in functions:
            raise CharError(f"{name}: output {output} has no *.FUNCTION, *.NEXT or *.PULSE")
        names = set(functions[output].inputs())
        strays = names - set(inputs) - ({output} if kinds[output] == "next" else set())
        if strays:
            raise CharError(f"{name}: function of {output} names {', '.join(sorted(strays))}, not inputs")
        if kinds[output] == "pulse" and (len(names) != 1 or functions[output].text.strip() not in inputs):
            raise CharError(f"{name}: *.PULSE {output} must name one input, the trigger")
    strays = sorted(set(functions) - set(outputs))
    if strays:
        raise CharError(f"{name}: {', '.join(strays)} described but not an output")
    pulses = [output for output in outputs if kinds[output] == "pulse"]
    if pulses and load is None:
        raise CharError(f"{name}: pulse output {pulses[0]} has no *.LOAD naming the latch enables it drives")
    if load is not None and load.output not in pulses:
        raise CharError(f"{name}: *.LOAD names {load.output}, which is not a pulse output")
    latches = [latch_of(functions[output], inputs, output) for output in outputs if kinds[output] == "next"]
    latches = [latch for latch in latches if latch]
    if len(latches) > 1:
        raise CharError(f"{name}: more than one latch output")
    return CellSpec(name, ports, inputs, outputs, functions, lef_area(lef, name), extracted, kinds,
                    latches[0] if latches else None, load)


def pulse_load(name, line):
    # *.LOAD P = 4 HLATN_X1:G, the enables that a pulse drives in use
    match = re.fullmatch(r"\*\.LOAD\s+(\w+)\s*=\s*(\d+)\s+(\w+):(\w+)\s*", line)
    if not match or int(match.group(2)) < 1:
        raise CharError(f"{name}: {line.strip()!r} is not '*.LOAD OUTPUT = COUNT CELL:PIN'")
    return Load(int(match.group(2)), match.group(3), match.group(4), match.group(1))


def latch_of(function, inputs, output):
    # A next-state function is a latch where one input low holds the output
    # and high lets the other input alone set it.
    if len(inputs) != 2:
        return None
    for enable, data in (inputs, inputs[::-1]):
        holds = all(function.evaluate({enable: 0, data: level, output: stored}) == stored
                    for level in (0, 1) for stored in (0, 1))
        follows = [function.evaluate({enable: 1, data: level, output: stored})
                   for level in (0, 1) for stored in (0, 1)]
        if holds and follows in ([0, 0, 1, 1], [1, 1, 0, 0]):
            return Latch(enable, data, output)
    return None


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{name}: cannot read {path}") from error
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharError(f"{name}: {path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def specs_for(cells, cell_folder, lef_folder, extracted_folder):
    specs = []
    for name in cells:
        cdl = Path(cell_folder) / f"{name}.cdl"
        if not cdl.exists():
            continue
        specs.append(read_cell(cdl, Path(lef_folder) / f"{name}.lef",
                               Path(extracted_folder) / f"{name}.spice"))
    if not specs:
        raise CharError("no drawn cell to characterise")
    return specs


# ---- arcs --------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    pin:         str
    output:      str
    sense:       str
    states:      tuple
    fall_states: tuple = None
    kind:        str = "function"

    def copies(self):
        # Side states of the input rise and of the input fall, one pair a copy.
        if self.kind == "next":
            return list(itertools.product(self.states, self.fall_states))
        return [(state, state) for state in self.states]


def arcs(spec):
    found = []
    for output in spec.outputs:
        function = spec.functions[output]
        if spec.latch and spec.latch.output == output:
            found += latch_arcs(spec)
            continue
        if spec.kinds.get(output) == "next":
            found += next_state_arcs(spec, output)
            continue
        if spec.kinds.get(output) == "pulse":
            trigger = function.text.strip()
            found.append(Arc(trigger, output, "non_unate", ((),), ((),), "pulse"))
            continue
        for pin in spec.inputs:
            others = [other for other in spec.inputs if other != pin]
            states, senses = [], set()
            for levels in itertools.product((0, 1), repeat=len(others)):
                values = dict(zip(others, levels))
                low = function.evaluate({**values, pin: 0})
                high = function.evaluate({**values, pin: 1})
                if low != high:
                    states.append(tuple(sorted(values.items())))
                    senses.add("positive_unate" if high else "negative_unate")
            if not states:
                continue
            if len(senses) > 1:
                raise CharError(f"{spec.name}: {pin} to {output} is not unate")
            found.append(Arc(pin, output, senses.pop(), tuple(states), tuple(states)))
    return found


def latch_arcs(spec):
    # Data to output while enabled, and the enable's rise with each data level,
    # which moves the output one way or the other.
    latch = spec.latch
    levels = tuple(((latch.data, level),) for level in (0, 1))
    enable = Arc(latch.enable, latch.output, "non_unate", levels, levels, "enable")
    return next_state_arcs(spec, latch.output, [latch.data]) + [enable]


def next_state_arcs(spec, output, pins=None):
    # An input edge is an arc where, from a stable output, it moves the output;
    # its side states are kept apart for the input rise and the input fall.
    function = spec.functions[output]
    found = []
    for pin in pins or spec.inputs:
        others = [other for other in spec.inputs if other != pin]
        edges = {"rise": [], "fall": []}
        senses = set()
        for levels in itertools.product((0, 1), repeat=len(others)):
            state = tuple(sorted(zip(others, levels)))
            for before, after, edge in ((0, 1, "rise"), (1, 0, "fall")):
                for level in (0, 1):
                    values = {**dict(state), output: level}
                    stable = function.evaluate({**values, pin: before}) == level
                    moved = function.evaluate({**values, pin: after}) != level
                    if stable and moved:
                        edges[edge].append(state)
                        rising_output = not level
                        senses.add("positive_unate" if rising_output == (edge == "rise") else "negative_unate")
        if not edges["rise"] and not edges["fall"]:
            continue
        if len(senses) > 1:
            raise CharError(f"{spec.name}: {pin} to {output} is not unate")
        if not edges["rise"] or not edges["fall"]:
            raise CharError(f"{spec.name}: {pin} moves {output} on one input edge only")
        found.append(Arc(pin, output, senses.pop(), tuple(edges["rise"]), tuple(edges["fall"]), "next"))
    return found


def start_state(spec, arc, state):
    # Side levels at time zero that set the output before the input rise,
    # whatever it held: the rise state itself where it can, else another.
    function = spec.functions[arc.output]
    wanted = 0 if output_edges(arc.sense)[0] == "rise" else 1
    others = [name for name, _ in state]
    candidates = [state] + [tuple(zip(others, levels))
                            for levels in itertools.product((0, 1), repeat=len(others))]
    for candidate in candidates:
        values = {**dict(candidate), arc.pin: 0}
        if all(function.evaluate({**values, arc.output: level}) == wanted for level in (0, 1)):
            return candidate
    raise CharError(f"{spec.name}: no input state sets {arc.output} before {arc.pin} rises")


# ---- decks -------------------------------------------------------

def copy_lines(spec, ports, k, nodes):
    # One copy of the cell on its own supply; ports not named are left open.
    connected = [nodes.get(port, {"VDD": f"supply{k}", "VSS": "0"}.get(port, f"open{k}_{port}"))
                 for port in ports]
    return [f"x{k} {' '.join(connected)} {spec.name}", f"vsupply{k} supply{k} 0 {{vdd}}"]


def side_source(k, pin, levels, times):
    # Side input of a next-state arc: its start level, then the level of each
    # window, each move a short ramp that ends before the window opens.
    points = ["0", "{vdd}" if levels[0] else "0"]
    for move, (before, after) in zip(times, zip(levels, levels[1:])):
        points += [f"{move:.6g}n", "{vdd}" if before else "0",
                   f"{move + SIDE_RAMP:.6g}n", "{vdd}" if after else "0"]
    return f"vside{k}_{pin} side{k}_{pin} 0 pwl({' '.join(points)})"


def arc_deck(spec, corner, arc, slew, settle):
    ramp = slew / (SLEW_HIGH - SLEW_LOW)
    preset = PRESET if arc.kind in ("next", "enable") else 0.0
    # An enable first closes on the opposite data level, so that its rise moves the output.
    opened = START + ramp if arc.kind == "enable" else START
    rise_at = opened + preset
    rise_end = rise_at + ramp + settle
    fall_at = rise_end + preset
    stop = fall_at + ramp + settle
    ports = subckt_ports(spec.netlist, spec.name)
    vdd = corner.vdd

    lines = header(corner, f"{spec.name} {arc.pin} to {arc.output} at slew {slew:g} ns")
    lines += [f".include {Path(spec.netlist).resolve()}", "vhigh high 0 {vdd}"]
    vectors = []
    for k, ((rise_state, fall_state), load) in enumerate(itertools.product(arc.copies(), spec.loads(arc.output))):
        if arc.kind in ("next", "enable"):
            nodes = {port: f"side{k}_{port}" for port, _ in rise_state}
        else:
            nodes = {port: "high" if level else "0" for port, level in rise_state}
        nodes.update({arc.pin: f"in{k}", arc.output: f"out{k}"})
        lines += copy_lines(spec, ports, k, nodes)
        if arc.kind == "next":
            start = dict(start_state(spec, arc, rise_state))
            for port, level in rise_state:
                levels = (start[port], level, dict(fall_state)[port])
                lines.append(side_source(k, port, levels, (START, rise_end)))
        elif arc.kind == "enable":
            for port, level in rise_state:
                levels = (1 - level, level, dict(fall_state)[port])
                lines.append(side_source(k, port, levels, (opened, rise_end)))
        closing = f"{{vdd}} {START:.6g}n {{vdd}} {opened:.6g}n 0" if arc.kind == "enable" else "0"
        lines.append(f"vin{k} in{k} 0 pwl(0 {closing} {rise_at:.6g}n 0 {rise_at + ramp:.6g}n {{vdd}} "
                     f"{fall_at:.6g}n {{vdd}} {fall_at + ramp:.6g}n 0)")
        lines.append(f"cload{k} out{k} 0 {load:g}p")
        vectors += [f"v(in{k})", f"v(out{k})", f"i(vsupply{k})", f"i(vin{k})"]
    step = max(stop / 400, 0.002)
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vectors)}",
              f"tran {step / 10:.6g}n {stop:.6g}n 0 {step:.6g}n",
              f"wrdata out.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    timing = {"rise_at": rise_at, "rise_end": rise_end, "fall_at": fall_at, "stop": stop, "ramp": ramp}
    return "\n".join(lines) + "\n", timing


def leakage_states(spec):
    # Every input state, and for a held output each level that the state keeps.
    names = spec.leakage_names()
    held = names[len(spec.inputs):]
    states = []
    for levels in itertools.product((0, 1), repeat=len(names)):
        values = dict(zip(names, levels))
        if all(spec.functions[output].evaluate(values) == values[output] for output in held):
            states.append(levels)
    return states


def leakage_deck(spec, corner):
    # Each state has its own supply and its own source for the high inputs, so that the
    # gate and junction current of a high input counts as leakage as well. A held output
    # is steered to its level by a nodeset and read back.
    ports = subckt_ports(spec.netlist, spec.name)
    lines = header(corner, f"{spec.name} leakage")
    lines.append(f".include {Path(spec.netlist).resolve()}")
    names = spec.leakage_names()
    held = names[len(spec.inputs):]
    states = leakage_states(spec)
    printed = []
    for k, levels in enumerate(states):
        nodes = {port: f"high{k}" if level else "0" for port, level in zip(spec.inputs, levels)}
        nodes.update({output: f"held{k}_{output}" for output in held})
        lines += copy_lines(spec, ports, k, nodes)
        lines.append(f"vhigh{k} high{k} 0 {{vdd}}")
        printed += [f"i(vsupply{k})", f"i(vhigh{k})"]
        for output, level in zip(held, levels[len(spec.inputs):]):
            lines.append(f".nodeset v(held{k}_{output})={corner.vdd * level:g}")
    readback = [f"v(held{k}_{output})" for k in range(len(states)) for output in held]
    lines += [f".option {OPTIONS}", ".control", "op", f"print {' '.join(printed + readback)}",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states, printed + readback


def latch_leakage_deck(spec, corner):
    # A nodeset on the output cannot flip a latch's inner loop, so each state is
    # reached by a DC sweep that carries the solution from point to point: the
    # latch opens on the data level that gives the wanted output, the enable
    # falls, and only then does the data move to the state's level.
    latch = spec.latch
    ports = subckt_ports(spec.netlist, spec.name)
    lines = header(corner, f"{spec.name} leakage")
    lines += [f".include {Path(spec.netlist).resolve()}", "vstep step 0 0"]
    states = leakage_states(spec)
    names = spec.leakage_names()
    printed = []
    for k, levels in enumerate(states):
        values = dict(zip(names, levels))
        setting = next(level for level in (0, 1)
                       if spec.functions[latch.output].evaluate({latch.enable: 1, latch.data: level,
                                                                 latch.output: 0}) == values[latch.output])
        starts = {latch.enable: 1, latch.data: setting if not values[latch.enable] else values[latch.data]}
        nodes = {pin: f"pin{k}_{pin}" for pin in spec.inputs}
        nodes[latch.output] = f"held{k}_{latch.output}"
        lines += copy_lines(spec, ports, k, nodes)
        for phase, pin in enumerate((latch.enable, latch.data)):
            move = values[pin] - starts[pin]
            lines += [f"b{k}_{pin} drive{k}_{pin} 0 v = {{vdd}} * ({starts[pin]} + {move} * "
                      f"max(0, min(1, v(step) - {phase})))",
                      f"vin{k}_{pin} drive{k}_{pin} pin{k}_{pin} 0"]
        printed += [f"i(vsupply{k})"] + [f"i(vin{k}_{pin})" for pin in spec.inputs]
    readback = [f"v(held{k}_{latch.output})" for k in range(len(states))]
    measures = [f"meas dc m{index} find {vector} at=2" for index, vector in enumerate(printed + readback)]
    lines += [f".option {OPTIONS}", ".control", "dc vstep 0 2 0.05", *measures, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states, [f"m{index}" for index in range(len(measures))]


# ---- runs --------------------------------------------------------

def settled_at(time_points, sink, rail, when, vdd, output, k):
    settled = value_at(time_points, sink, when)
    if abs(settled - rail) > SETTLED * vdd:
        raise SettleError(f"{output} of copy {k} is {settled:.3f} V at {when:.3g} ns, not settled")


def pulse_edges(time_points, source, sink, vdd, start, end):
    # Both edges of the output pulse are timed from the input rise.
    trigger = crossing(time_points, source, DELAY_AT * vdd, "rise", start, end)
    rise = crossing(time_points, sink, DELAY_AT * vdd, "rise", start, end)
    fall = crossing(time_points, sink, DELAY_AT * vdd, "fall", rise, end)
    return {"rise": (rise - trigger, transition(time_points, sink, vdd, "rise", start, fall)),
            "fall": (fall - trigger, transition(time_points, sink, vdd, "fall", rise, end))}


def pulse_copy(time_points, source, sink, supply, vdd, load, windows, arc, k):
    # The rise window holds the whole pulse and the fall window none; the
    # load is charged once per pulse.
    (_, rise_start, rise_end, _), (_, fall_start, fall_end, _) = windows
    before = value_at(time_points, sink, rise_start)
    if before > PULSE_LOW * vdd:
        raise CharError(f"{arc.output} of copy {k} is {before:.3f} V before {arc.pin} rises, "
                        f"above {PULSE_LOW:.0%} of VDD")
    settled_at(time_points, sink, 0.0, rise_end, vdd, arc.output, k)
    inside = (time_points >= rise_start) & (time_points <= rise_end)
    peak = float(np.max(sink[inside], initial=0.0))
    if peak < PULSE_HIGH * vdd:
        raise CharError(f"{arc.output} of copy {k} peaks at {peak / vdd:.1%} of VDD at a load of "
                        f"{load:g} pF, below {PULSE_HIGH:.0%}")
    edges = pulse_edges(time_points, source, sink, vdd, rise_start, rise_end)
    inside = (time_points >= fall_start) & (time_points <= fall_end)
    if np.max(sink[inside], initial=0.0) > PULSE_LOW * vdd:
        raise CharError(f"{arc.output} of copy {k} rises above {PULSE_LOW:.0%} of VDD "
                        f"after {arc.pin} falls")
    energies = {"rise": window_energy(time_points, supply, vdd, rise_start, rise_end)
                - load * 1e-12 * vdd * vdd,
                "fall": window_energy(time_points, supply, vdd, fall_start, fall_end)}
    return {edge: {"delay": edges[edge][0], "slew": edges[edge][1], "energy": energies[edge] * 1e12}
            for edge in ("rise", "fall")}


def measure_arc(data, spec, corner, arc, timing):
    vdd = corner.vdd
    after_rise, after_fall = output_edges(arc.sense)
    windows = (("rise", timing["rise_at"], timing["rise_end"], after_rise),
               ("fall", timing["fall_at"], timing["stop"], after_fall))
    time_points = data["time"] * 1e9
    results = []
    for k, (states, load) in enumerate(itertools.product(arc.copies(), spec.loads(arc.output))):
        source = data[f"v(in{k})"]
        sink = data[f"v(out{k})"]
        supply = -data[f"i(vsupply{k})"]
        feed = -data[f"i(vin{k})"]
        copy = {"load": load, "input": {}}
        if arc.kind == "pulse":
            copy.update(pulse_copy(time_points, source, sink, supply, vdd, load, windows, arc, k))
        for input_edge, start, end, output_edge in windows:
            copy["input"][input_edge] = abs(integral(time_points, feed, start, end)) * 1e-9 / vdd * 1e12
            if arc.kind == "pulse":
                continue
            if arc.kind == "enable":
                # the enable's rise moves the output to the data's level; its fall leaves it there
                opened = spec.functions[arc.output].evaluate({**dict(states[0]), arc.pin: 1, arc.output: 0})
                if input_edge == "fall":
                    settled_at(time_points, sink, vdd if opened else 0.0, end, vdd, arc.output, k)
                    continue
                output_edge = "rise" if opened else "fall"
            rail = vdd if output_edge == "rise" else 0.0
            settled_at(time_points, sink, rail, end, vdd, arc.output, k)
            energy = window_energy(time_points, supply, vdd, start, end)
            if output_edge == "rise":
                energy -= load * 1e-12 * vdd * vdd
            copy[output_edge] = {
                "delay":  delay(time_points, source, sink, vdd, input_edge, output_edge, start, end),
                "slew":   transition(time_points, sink, vdd, output_edge, start, end),
                "energy": energy * 1e12,
            }
        results.append(copy)
    return results


class SettleError(CharError):
    pass


def arc_job(job):
    spec, corner, arc, index, folder = job
    context = f"{spec.name} {arc.pin} to {arc.output} at {corner.name}, slew {SLEWS[index]:g} ns"
    settle = SETTLE_BASE + SETTLE_LOAD * max(spec.loads(arc.output))
    began = time.perf_counter()
    for runs in range(1, ATTEMPTS + 1):
        deck, timing = arc_deck(spec, corner, arc, SLEWS[index], settle)
        run_ngspice(folder, deck)
        try:
            text = (folder / "out.txt").read_text()
        except OSError as error:
            raise CharError(f"{context}: ngspice wrote no data in {folder}") from error
        try:
            copies = measure_arc(read_wrdata(text), spec, corner, arc, timing)
        except SettleError as error:
            failure = error
            settle *= 2
            continue
        except SpiceError as error:
            raise CharError(f"{context}: {error}") from error
        return ("arc", spec.name, corner.name, arc, index, copies, runs, time.perf_counter() - began)
    raise CharError(f"{context}: {failure} after {ATTEMPTS} runs")


def leakage_job(job):
    spec, corner, folder = job
    began = time.perf_counter()
    if spec.latch:
        deck, states, names = latch_leakage_deck(spec, corner)
        currents = read_printed(run_ngspice(folder, deck), names)
        width = 1 + len(spec.inputs)
        # The supply, then every input's series source, of which the high ones count.
        # A series source's current flows into the cell, the supply's out of it.
        sums = []
        for k, levels in enumerate(states):
            row = currents[width * k:width * (k + 1)]
            sums += [row[0], -sum(current for current, level in zip(row[1:], levels) if level)]
        currents = sums + currents[width * len(states):]
    else:
        deck, states, names = leakage_deck(spec, corner)
        currents = read_printed(run_ngspice(folder, deck), names)
    held = spec.leakage_names()[len(spec.inputs):]
    readback = iter(currents[2 * len(states):])
    for levels in states:
        for output, level in zip(held, levels[len(spec.inputs):]):
            value = next(readback)
            if abs(value - level * corner.vdd) > HELD_SLACK * corner.vdd:
                raise CharError(f"{spec.name} at {corner.name}: {output} settles at {value:.3f} V "
                                f"in leakage state {condition(spec.leakage_names(), levels)}")
    powers = {}
    for k, state in enumerate(states):
        supply, high = currents[2 * k], currents[2 * k + 1]
        powers[state] = -(supply + high) * corner.vdd * 1e12
    if any(power < 0 for power in powers.values()):
        raise CharError(f"{spec.name} at {corner.name}: the sources take in power in leakage")
    return ("leakage", spec.name, corner.name, powers, 1, time.perf_counter() - began)


def constraint_job(job):
    spec, corner, check, folder, load = job
    try:
        table, decks, seconds = constraint.characterise_table(spec, corner, check, folder, load)
    except SpiceError as error:
        raise CharError(str(error)) from None
    return ("constraint", spec.name, corner.name, check, table, decks, seconds)


def run_job(job):
    if job[0] == "arc":
        return arc_job(job[1:])
    if job[0] == "constraint":
        return constraint_job(job[1:])
    return leakage_job(job[1:])


# ---- tables ------------------------------------------------------

def worst(values):
    values = list(values)
    if not values:
        raise CharError("no side state to choose from")
    if any(math.isnan(value) for value in values):
        raise CharError("a side state has no value")
    return max(values)


def mean(values):
    values = list(values)
    if not values:
        raise CharError("no side state to average")
    return float(np.mean(values))


def arc_tables(arc, slices, loads=LOADS):
    # Delays and transitions take the worst side state at each point, energies their mean.
    tables = {}
    for edge in ("rise", "fall"):
        for quantity in ("delay", "slew", "energy"):
            table = np.zeros((len(SLEWS), len(loads)))
            for index, copies in slices.items():
                for column, load in enumerate(loads):
                    values = [copy[edge][quantity] for copy in copies if copy["load"] == load and edge in copy]
                    pick = worst(values) if quantity != "energy" else mean(values)
                    table[index, column] = pick
            tables[edge, quantity] = table
    return tables


def pin_capacitance(copies):
    least = [copy for copy in copies if copy["load"] == LOADS[0]]
    if not least:
        raise CharError("no copy at the least load for the pin capacitance")
    rise = float(np.mean([copy["input"]["rise"] for copy in least]))
    fall = float(np.mean([copy["input"]["fall"] for copy in least]))
    return rise, fall


# ---- characterisation --------------------------------------------

def jobs_for(specs, corners, work):
    # Constraint tables of a latch go first, as they take longest.
    jobs = []
    for corner, _ in corners:
        for spec in specs:
            if not spec.inputs:
                continue
            folder = Path(work) / corner.name / spec.name
            for check in constraint.checks(spec):
                if check.kind in constraint.LATCH:
                    name = f"{check.kind}_{check.pin}_{check.edge}"
                    jobs.append(("constraint", spec, corner, check, folder / name, None))
            jobs.append(("leakage", spec, corner, folder / "leakage"))
            for arc in arcs(spec):
                for index in range(len(SLEWS)):
                    name = f"{arc.pin}_{arc.output}_s{index}"
                    jobs.append(("arc", spec, corner, arc, index, folder / name))
    order = {"constraint": 0, "arc": 1, "leakage": 2}
    jobs.sort(key=lambda job: (order[job[0]], -len(job[3].states) if job[0] == "arc" else 0))
    return jobs


def clock_jobs(specs, corners, work, results):
    # A pulse's trigger widths are tried at the pulse's max_capacitance, where
    # the fall of the trigger moves the pulse longest, so that they hold at
    # every load of its tables. The enables that it drives in use must fit
    # below that load, so the widths follow the latch's arcs of the same corner.
    jobs = []
    names = {spec.name: spec for spec in specs}
    for corner, _ in corners:
        for spec in specs:
            clocks = [check for check in constraint.checks(spec) if check.kind in constraint.CLOCK]
            if not clocks:
                continue
            load = spec.load
            latch = names.get(load.cell)
            if latch is None or not latch.latch or latch.latch.enable != load.pin:
                raise CharError(f"{spec.name}: its pulse drives {load.cell}:{load.pin}, which is not "
                                f"a latch enable characterised in this run")
            result = results[load.cell, corner.name]
            enables = load.count * float(np.mean(result["capacitance"][load.pin]))
            largest = max(spec.loads(load.output))
            if enables > largest:
                raise CharError(f"{spec.name} at {corner.name}: {load.count} {load.cell}:{load.pin} take "
                                f"{enables * 1e3:.6g} fF, past the last load of {load.output}'s tables, "
                                f"{largest * 1e3:.6g} fF")
            folder = Path(work) / corner.name / spec.name
            for check in clocks:
                jobs.append(("constraint", spec, corner, check, folder / f"{check.kind}_{check.pin}", largest))
    return jobs


def pool_run(pool, jobs, collected, runs, seconds, report, began):
    step = max(1, len(jobs) // 10)
    for done, outcome in enumerate(pool.imap_unordered(run_job, jobs), 1):
        kind, cell, corner = outcome[:3]
        key = (cell, corner)
        runs[key] = runs.get(key, 0) + outcome[-2]
        seconds[key] = seconds.get(key, 0.0) + outcome[-1]
        collected.setdefault(key, []).append(outcome)
        if done % step == 0 or done == len(jobs):
            report(f"char: {done} of {len(jobs)} decks done, {time.perf_counter() - began:.0f} s")


def characterise(specs, corners, work, workers, report=print):
    collected, runs, seconds = {}, {}, {}
    began = time.perf_counter()
    with Pool(workers) as pool:
        pool_run(pool, jobs_for(specs, corners, work), collected, runs, seconds, report, began)
        results = collect(specs, corners, collected)
        later = clock_jobs(specs, corners, work, results)
        if later:
            pool_run(pool, later, collected, runs, seconds, report, began)
            results = collect(specs, corners, collected)
    for corner, _ in corners:
        for spec in specs:
            key = (spec.name, corner.name)
            if key in runs:
                report(f"char: {spec.name} {corner.name}: {runs[key]} runs, {seconds[key]:.1f} s")
    total = sum(runs.values())
    report(f"char: {total} runs in {time.perf_counter() - began:.1f} s on {workers} workers")
    return results


def collect(specs, corners, collected):
    results = {}
    for corner, _ in corners:
        for spec in specs:
            key = (spec.name, corner.name)
            result = {"arcs": [], "capacitance": {}, "leakage": {}, "constraints": {}}
            slices = {}
            for outcome in collected.get(key, []):
                if outcome[0] == "leakage":
                    result["leakage"] = outcome[3]
                elif outcome[0] == "constraint":
                    result["constraints"][outcome[3]] = outcome[4]
                else:
                    _, _, _, arc, index, copies = outcome[:6]
                    slices.setdefault(arc, {})[index] = copies
            for arc in arcs(spec):
                if len(slices.get(arc, {})) != len(SLEWS):
                    raise CharError(f"{spec.name} at {corner.name}: {arc.pin} to {arc.output} is incomplete")
                result["arcs"].append((arc, arc_tables(arc, slices[arc], spec.loads(arc.output))))
            for pin in spec.inputs:
                copies = [copy for arc in arcs(spec) if arc.pin == pin
                          for copy in slices[arc][CAP_SLEW]]
                if not copies:
                    raise CharError(f"{spec.name}: input {pin} reaches no output")
                result["capacitance"][pin] = pin_capacitance(copies)
            results[key] = result
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiguard.char", description="Liberty from the extracted cells")
    parser.add_argument("config")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="drawn cells (default: every cell)")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--cell-folder", default="cells")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    options = parser.parse_intermixed_args(argv)
    try:
        corners, cells = read_config(options.config)
        strays = sorted(set(options.cells) - set(cells))
        if strays:
            raise CharError(f"{options.config} does not list {', '.join(strays)}")
        chosen = [cell for cell in cells if cell in options.cells] if options.cells else cells
        specs = specs_for(chosen, options.cell_folder, options.lef, options.extracted)
        results = characterise(specs, corners, options.work, options.workers)
        texts = {}
        for corner, filename in corners:
            by_cell = {spec.name: results[spec.name, corner.name] for spec in specs}
            texts[filename] = library_text(corner, Path(filename).stem, specs, by_cell)
    except SpiceError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    for filename, text in texts.items():
        write_text(Path(options.out) / filename, text)
        print(f"char: wrote {Path(options.out) / filename}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
