# ------------------------------------------------------------------
# char.py : Liberty characterisation of extracted cells
# ------------------------------------------------------------------

import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from tiguard.files import write_text
from tiguard.liberty import Function, LibertyError
from tiguard.netlist import logical_lines

SLEWS       = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOADS       = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
DELAY_AT    = 0.5
SLEW_LOW    = 0.2
SLEW_HIGH   = 0.8
SETTLED     = 0.02
START       = 0.1
SETTLE_BASE = 1.0
SETTLE_LOAD = 40.0
ATTEMPTS    = 3
CAP_SLEW    = 2
PULSE_LOADS = LOADS[:4]
PRESET      = 0.5
SIDE_RAMP   = 0.02
PULSE_LOW   = 0.1
HELD_SLACK  = 0.1
OPTIONS     = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"
OSDI        = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
GENERATOR   = "python3 -m tiguard.char"


class CharError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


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

    def loads(self, output):
        return PULSE_LOADS if self.kinds.get(output) == "pulse" else LOADS


# ---- waveform measurement ----------------------------------------

def crossing(time_points, values, level, edge, after=-math.inf, before=math.inf):
    # First crossing of level in the direction of edge inside the window.
    time_points = np.asarray(time_points, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_points.size < 2 or time_points.size != values.size:
        raise CharError("waveform has fewer than two points or unequal lengths")
    below = values < level
    if edge == "rise":
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise CharError(f"unknown edge {edge!r}")
    for k in hits:
        v0, v1 = values[k], values[k + 1]
        t0, t1 = time_points[k], time_points[k + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after <= when <= before:
            return float(when)
    raise CharError(f"no {edge} crossing of {level:.4g} V between {after:.4g} and {before:.4g} ns")


def delay(time_points, source, sink, vdd, source_edge, sink_edge, after=-math.inf, before=math.inf):
    start = crossing(time_points, source, DELAY_AT * vdd, source_edge, after, before)
    end = crossing(time_points, sink, DELAY_AT * vdd, sink_edge, after, before)
    return end - start


def transition(time_points, values, vdd, edge, after=-math.inf, before=math.inf):
    low, high = SLEW_LOW * vdd, SLEW_HIGH * vdd
    if edge == "rise":
        first = crossing(time_points, values, low, "rise", after, before)
        second = crossing(time_points, values, high, "rise", first, before)
    else:
        first = crossing(time_points, values, high, "fall", after, before)
        second = crossing(time_points, values, low, "fall", first, before)
    return second - first


def integral(time_points, values, start, end):
    time_points = np.asarray(time_points, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time_points > start) & (time_points < end)
    t = np.concatenate(([start], time_points[inside], [end]))
    v = np.interp(t, time_points, values)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)


def value_at(time_points, values, when):
    return float(np.interp(when, time_points, values))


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


# ---- ngspice output ----------------------------------------------

def read_wrdata(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise CharError("ngspice wrote no data")
    names = lines[0]
    if names[0] != "time":
        raise CharError(f"ngspice data has no time column: {' '.join(names[:3])}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise CharError(f"ngspice data line {number} has {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise CharError(f"ngspice data line {number}: {error}") from error
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise CharError("ngspice data time is not increasing")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_wrdata_file(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise CharError(f"ngspice wrote no waveform file {path}") from None
    try:
        return read_wrdata(text)
    except CharError as error:
        raise CharError(f"{path}: {error}") from None


def read_printed(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([\w().\[\]@:]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise CharError(f"ngspice printed {line.strip()!r}, which is not a number") from error
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise CharError(f"ngspice printed no value for {', '.join(missing[:3])}")
    return [found[name.lower()] for name in names]


# ---- cell description --------------------------------------------

def read_cell(cdl, lef, extracted):
    name = Path(cdl).stem
    try:
        text = Path(cdl).read_text()
    except OSError as error:
        raise CharError(f"{name}: cannot read {cdl}") from error
    ports, directions, functions, kinds = None, {}, {}, {}
    for _, line in logical_lines(text):
        words = line.split()
        if words[:1] and words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == name:
            ports = words[2:]
        elif words[:1] == ["*.PININFO"]:
            for word in words[1:]:
                pin, _, kind = word.partition(":")
                directions[pin] = kind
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
    return CellSpec(name, ports, inputs, outputs, functions, lef_area(lef, name), extracted, kinds)


def lef_area(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{name}: cannot read {path}") from error
    match = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.MULTILINE)
    if not match:
        raise CharError(f"{name}: {path} has no SIZE")
    return round(float(match.group(1)) * float(match.group(2)), 6)


def subckt_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"{name}: cannot read the extracted netlist {path}") from error
    for _, line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharError(f"{name}: {path} has no .subckt {name}")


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


def next_state_arcs(spec, output):
    # An input edge is an arc where, from a stable output, it moves the output;
    # its side states are kept apart for the input rise and the input fall.
    function = spec.functions[output]
    found = []
    for pin in spec.inputs:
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


def output_edges(sense):
    # Output edge after the input rise and after the input fall.
    return ("rise", "fall") if sense == "positive_unate" else ("fall", "rise")


# ---- decks -------------------------------------------------------

def kit_folder(name):
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice" / name
    if not folder.is_dir():
        raise CharError(f"the kit's ngspice {name} are not at {folder}; is PDK_ROOT set?")
    return folder


def header(corner, title):
    lines = [f"* {title}",
             "* ------------------------------------------------------------------",
             f"* {title.split()[0]}.sp : characterisation run at {corner.name}",
             "* ------------------------------------------------------------------"]
    return lines + model_lines(corner)


def model_lines(corner):
    # models, temperature and supply of a corner, for a header file of a study
    models = kit_folder("models")
    return [f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}",
            f".temp {corner.temp:g}",
            f".param vdd = {corner.vdd:g}"]


def spiceinit():
    osdi = kit_folder("osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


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
    preset = PRESET if arc.kind == "next" else 0.0
    rise_at = START + preset
    rise_end = rise_at + ramp + settle
    fall_at = rise_end + preset
    stop = fall_at + ramp + settle
    ports = subckt_ports(spec.netlist, spec.name)
    vdd = corner.vdd

    lines = header(corner, f"{spec.name} {arc.pin} to {arc.output} at slew {slew:g} ns")
    lines += [f".include {Path(spec.netlist).resolve()}", "vhigh high 0 {vdd}"]
    vectors = []
    for k, ((rise_state, fall_state), load) in enumerate(itertools.product(arc.copies(), spec.loads(arc.output))):
        if arc.kind == "next":
            start = dict(start_state(spec, arc, rise_state))
            nodes = {port: f"side{k}_{port}" for port, _ in rise_state}
        else:
            nodes = {port: "high" if level else "0" for port, level in rise_state}
        nodes.update({arc.pin: f"in{k}", arc.output: f"out{k}"})
        lines += copy_lines(spec, ports, k, nodes)
        if arc.kind == "next":
            for port, level in rise_state:
                levels = (start[port], level, dict(fall_state)[port])
                lines.append(side_source(k, port, levels, (START, rise_end)))
        lines.append(f"vin{k} in{k} 0 pwl(0 0 {rise_at:.6g}n 0 {rise_at + ramp:.6g}n {{vdd}} "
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


def leakage_names(spec):
    return spec.inputs + [output for output in spec.outputs if spec.kinds.get(output) == "next"]


def leakage_states(spec):
    # Every input state, and for a held output each level that the state keeps.
    names = leakage_names(spec)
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
    names = leakage_names(spec)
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


# ---- runs --------------------------------------------------------

def run_ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("out.txt", "run.log"):
        (folder / stale).unlink(missing_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=environment).returncode
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if status or errors:
        detail = errors[0] if errors else f"exit status {status}"
        raise CharError(f"ngspice failed in {folder}: {detail}")
    return text


def window_energy(time_points, supply, vdd, start, end):
    # Supply energy in a window, less the leakage drawn at its two ends.
    leak_before = value_at(time_points, supply, start)
    leak_after = value_at(time_points, supply, end)
    charge = integral(time_points, supply, start, end)
    charge -= (leak_before + leak_after) / 2 * (end - start)
    return vdd * charge * 1e-9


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
        except CharError as error:
            raise CharError(f"{context}: {error}") from error
        return ("arc", spec.name, corner.name, arc, index, copies, runs, time.perf_counter() - began)
    raise CharError(f"{context}: {failure} after {ATTEMPTS} runs")


def leakage_job(job):
    spec, corner, folder = job
    began = time.perf_counter()
    deck, states, names = leakage_deck(spec, corner)
    text = run_ngspice(folder, deck)
    currents = read_printed(text, names)
    held = leakage_names(spec)[len(spec.inputs):]
    readback = iter(currents[2 * len(states):])
    for levels in states:
        for output, level in zip(held, levels[len(spec.inputs):]):
            value = next(readback)
            if abs(value - level * corner.vdd) > HELD_SLACK * corner.vdd:
                raise CharError(f"{spec.name} at {corner.name}: {output} settles at {value:.3f} V "
                                f"in leakage state {condition(leakage_names(spec), levels)}")
    powers = {}
    for k, state in enumerate(states):
        supply, high = currents[2 * k], currents[2 * k + 1]
        powers[state] = -(supply + high) * corner.vdd * 1e12
    if any(power < 0 for power in powers.values()):
        raise CharError(f"{spec.name} at {corner.name}: the sources take in power in leakage")
    return ("leakage", spec.name, corner.name, powers, 1, time.perf_counter() - began)


def run_job(job):
    if job[0] == "arc":
        return arc_job(job[1:])
    return leakage_job(job[1:])


# ---- tables ------------------------------------------------------

def arc_tables(arc, slices, loads=LOADS):
    # Delays and transitions take the worst side state at each point, energies their mean.
    tables = {}
    for edge in ("rise", "fall"):
        for quantity in ("delay", "slew", "energy"):
            table = np.zeros((len(SLEWS), len(loads)))
            for index, copies in slices.items():
                for column, load in enumerate(loads):
                    values = [copy[edge][quantity] for copy in copies if copy["load"] == load]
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


def condition(names, levels):
    return "&".join(name if level else f"!{name}" for name, level in zip(names, levels))


# ---- liberty -----------------------------------------------------

def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def index_line(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, template, table, indent, loads=LOADS):
    pad = " " * indent
    rows = [f'{pad}    "{index_line(row)}"' for row in table]
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{index_line(SLEWS)}");',
             f'{pad}  index_2 ("{index_line(loads)}");',
             f"{pad}  values ( \\"]
    lines += [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def library_header(corner, library):
    lines = [
        f"library ({library}) {{",
        "  /* ------------------------------------------------------------------",
        f"     {library}.lib : tiguard cells at {corner.process}, {corner.vdd:g} V, {corner.temp:g} C",
        "     ------------------------------------------------------------------",
        f"     Generated by {GENERATOR} from the extracted netlists; do not edit. */",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        f"  default_max_transition : {number(SLEWS[-1])};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  voltage_map (VDD, {corner.vdd:g});",
        "  voltage_map (VSS, 0);",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        "  lu_table_template (TIMING_DELAY_7x7ds1) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{index_line(SLEWS)}");',
        f'    index_2 ("{index_line(LOADS)}");',
        "  }",
    ]
    for loads in (LOADS, PULSE_LOADS):
        delay_template, power_template = template_names(loads)
        if loads is not LOADS:
            lines += [f"  lu_table_template ({delay_template}) {{",
                      "    variable_1 : input_net_transition;",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{index_line(SLEWS)}");',
                      f'    index_2 ("{index_line(loads)}");',
                      "  }"]
        lines += [f"  power_lut_template ({power_template}) {{",
                  "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{index_line(SLEWS)}");',
                  f'    index_2 ("{index_line(loads)}");',
                  "  }"]
    return lines


def template_names(loads):
    shape = f"7x{len(loads)}ds1"
    return f"TIMING_DELAY_{shape}", f"POWER_{shape}"


def state_node(spec, output):
    held = [name for name in spec.outputs if spec.kinds.get(name) == "next"]
    return "IQ" if len(held) == 1 else f"IQ_{output}"


def statetable_lines(spec, output):
    # One row per input state: a level where the inputs set it, N where the
    # node holds, and a row per present level where the node toggles.
    function = spec.functions[output]
    node = state_node(spec, output)
    rows = []
    for levels in itertools.product((0, 1), repeat=len(spec.inputs)):
        values = dict(zip(spec.inputs, levels))
        inputs = " ".join("H" if level else "L" for level in levels)
        after = [function.evaluate({**values, output: level}) for level in (0, 1)]
        if after[0] == after[1]:
            rows.append(f"{inputs} : - : {'H' if after[0] else 'L'}")
        elif after == [False, True]:
            rows.append(f"{inputs} : - : N")
        else:
            rows += [f"{inputs} : L : H", f"{inputs} : H : L"]
    lines = [f'    statetable ("{" ".join(spec.inputs)}", "{node}") {{', "      table : \"" + rows[0]]
    lines += [f"              {row}" for row in rows[1:]]
    for k in range(len(lines) - 1, 1, -1):
        lines[k - 1] += ", \\"
    lines[-1] += '";'
    lines.append("    }")
    return lines


def timing_lines(spec, arc, tables):
    delay_template, _ = template_names(spec.loads(arc.output))
    loads = spec.loads(arc.output)
    pieces = {edge: table_lines("cell_" + edge, delay_template, tables[edge, "delay"], 8, loads)
              + table_lines(edge + "_transition", delay_template, tables[edge, "slew"], 8, loads)
              for edge in ("rise", "fall")}
    start = ["      timing () {", f'        related_pin : "{arc.pin}";']
    if arc.kind == "pulse":
        return (start + ["        timing_sense : non_unate;", "        timing_type : rising_edge;"]
                + pieces["rise"] + pieces["fall"] + ["      }"])
    if arc.kind == "function":
        return (start + [f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
                + pieces["rise"] + pieces["fall"] + ["      }"])
    lines = []
    for output_edge, states in zip(output_edges(arc.sense), (arc.states, arc.fall_states)):
        when = " | ".join(condition([name for name, _ in state], [level for _, level in state])
                          for state in states)
        lines += start + [f"        timing_sense : {arc.sense};", "        timing_type : combinational;",
                          f'        when : "{when}";'] + pieces[output_edge] + ["      }"]
    return lines


def cell_lines(spec, result):
    lines = [f"  cell ({spec.name}) {{", f"    area : {number(spec.area)};"]
    if not spec.inputs and not spec.outputs:
        lines += ["    dont_touch : true;", "    dont_use : true;", "    is_filler_cell : true;"]
    lines += ["    pg_pin (VDD) {", "      pg_type : primary_power;", "      voltage_name : VDD;", "    }",
              "    pg_pin (VSS) {", "      pg_type : primary_ground;", "      voltage_name : VSS;", "    }"]
    if spec.inputs:
        leakage = result["leakage"]
        lines.append(f"    cell_leakage_power : {number(np.mean(list(leakage.values())))};")
        for levels in sorted(leakage):
            lines += ["    leakage_power () {",
                      f'      when : "{condition(leakage_names(spec), levels)}";',
                      f"      value : {number(leakage[levels])};", "    }"]
    for output in spec.outputs:
        if spec.kinds.get(output) == "next":
            lines += statetable_lines(spec, output)
    triggers = {spec.functions[output].text.strip() for output in spec.outputs
                if spec.kinds.get(output) == "pulse"}
    for pin in spec.inputs:
        rise, fall = result["capacitance"][pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin in triggers:
            lines.append("      clock : true;")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};", "    }"]
    for output in spec.outputs:
        kind = spec.kinds.get(output, "function")
        lines += [f"    pin ({output}) {{", "      direction : output;"]
        if kind == "function":
            lines.append(f'      function : "{spec.functions[output].text}";')
        elif kind == "next":
            node = state_node(spec, output)
            lines += [f'      function : "{node}";', f'      internal_node : "{node}";']
        else:
            lines.append("      pulse_clock : rise_triggered_high_pulse;")
        lines += ["      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      max_capacitance : {number(spec.loads(output)[-1])};"]
        for arc, tables in result["arcs"]:
            if arc.output == output:
                lines += timing_lines(spec, arc, tables)
        _, power_template = template_names(spec.loads(output))
        for arc, tables in result["arcs"]:
            if arc.output != output:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            lines += table_lines("rise_power", power_template, tables["rise", "energy"], 8, spec.loads(output))
            lines += table_lines("fall_power", power_template, tables["fall", "energy"], 8, spec.loads(output))
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def library_text(corner, library, specs, results):
    lines = library_header(corner, library)
    for spec in specs:
        lines += cell_lines(spec, results[spec.name])
    lines.append("}")
    return "\n".join(lines) + "\n"


# ---- configuration -----------------------------------------------

def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        for include in ([config["include"]] if "include" in config else []):
            config = {**tomllib.loads(Path(include).read_text()), **config}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharError(f"cannot read configuration {path}: {error}") from error
    corners = []
    for entry in config.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            libs = entry["lib"]
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from error
        if len(libs) != 1:
            raise CharError(f"{path}: corner {corner.name} names {len(libs)} Liberty files, not one")
        corners.append((corner, Path(libs[0]).name))
    if not corners:
        raise CharError(f"{path}: no corner")
    cells = config.get("library", {}).get("cells", [])
    return corners, cells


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


# ---- characterisation --------------------------------------------

def jobs_for(specs, corners, work):
    jobs = []
    for corner, _ in corners:
        for spec in specs:
            if not spec.inputs:
                continue
            folder = Path(work) / corner.name / spec.name
            jobs.append(("leakage", spec, corner, folder / "leakage"))
            for arc in arcs(spec):
                for index in range(len(SLEWS)):
                    name = f"{arc.pin}_{arc.output}_s{index}"
                    jobs.append(("arc", spec, corner, arc, index, folder / name))
    jobs.sort(key=lambda job: -len(job[3].states) if job[0] == "arc" else 0)
    return jobs


def characterise(specs, corners, work, workers, report=print):
    jobs = jobs_for(specs, corners, work)
    collected, runs, seconds = {}, {}, {}
    began = time.perf_counter()
    step = max(1, len(jobs) // 10)
    with Pool(workers) as pool:
        for done, outcome in enumerate(pool.imap_unordered(run_job, jobs), 1):
            kind, cell, corner = outcome[:3]
            key = (cell, corner)
            runs[key] = runs.get(key, 0) + outcome[-2]
            seconds[key] = seconds.get(key, 0.0) + outcome[-1]
            collected.setdefault(key, []).append(outcome)
            if done % step == 0 or done == len(jobs):
                report(f"char: {done} of {len(jobs)} decks done, {time.perf_counter() - began:.0f} s")

    results = {}
    for corner, _ in corners:
        for spec in specs:
            key = (spec.name, corner.name)
            result = {"arcs": [], "capacitance": {}, "leakage": {}}
            slices = {}
            for outcome in collected.get(key, []):
                if outcome[0] == "leakage":
                    result["leakage"] = outcome[3]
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
            if key in runs:
                report(f"char: {spec.name} {corner.name}: {runs[key]} runs, {seconds[key]:.1f} s")
    total = sum(runs.values())
    report(f"char: {total} runs in {time.perf_counter() - began:.1f} s on {workers} workers")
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
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1
    for filename, text in texts.items():
        write_text(Path(options.out) / filename, text)
        print(f"char: wrote {Path(options.out) / filename}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
