# ------------------------------------------------------------------
# pulse.py : PULSEGEN_X1 pulse bench and its Liberty cross-check
# ------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from tiguard import liberty, routed, spice
from tiguard.bench import BenchError, corner_settings, print_figures, setting
from tiguard.spice import SpiceError, crossing, integral, read_printed, read_wrdata_file, run_ngspice

CELL         = "PULSEGEN_X1"
PORTS        = ("CLK", "P", "VDD", "VSS")
NODES        = {"CLK": "clk", "P": "p", "VDD": "supply", "VSS": "0"}
HELD         = {"CLK": "held", "P": "held_p", "VDD": "held", "VSS": "0"}
LATCH        = "HLATN_X1"
LATCH_PIN    = "G"
LATCHES      = 4
SLEW         = 0.174
SLEW_SHARE   = 0.6
START        = 0.2
HIGH         = 3.0
SETTLE       = 3.0
STEP         = 0.002
THRESHOLD    = 0.5
QUIET        = 0.1
SUPPLY_SLACK = 1e-3
OPTIONS      = "noinit klu method=gear reltol=1e-4 abstol=1e-12"
VOLTAGES     = ("v(clk)", "v(p)", "v(supply)")
CURRENTS     = ("i(vsupply)", "i(vclk)")
VECTORS      = VOLTAGES + CURRENTS
UNITS_FF     = {"ff": 1.0, "pf": 1e3, "nf": 1e6}

# CLK width trials
TRIAL_SLEW    = 0.0186
SHORT         = 0.7
EDGE_SLACK    = 2.0
TRIAL_STEP    = 0.005
TRIAL_OPTIONS = "noinit klu method=gear reltol=1e-3 abstol=1e-12"
PHASES        = {"high": "rise_constraint", "low": "fall_constraint"}
HELD_EDGES    = {"high": ("fall",), "low": ("rise", "fall")}
REFERENCES    = {"high": "unbroken", "low": "unbroken_low"}

# Liberty comparison
LIBERTY      = "lib/tiguard_{corner}.lib"
SLEW_LOW     = 0.2
SLEW_HIGH    = 0.8
DELAY_SHARE  = 0.05
DELAY_FLOOR  = 2.0
FACTOR       = 1.35
PREFIXES     = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
THRESHOLDS   = {"input_threshold_pct_rise":       100 * THRESHOLD,
                "input_threshold_pct_fall":       100 * THRESHOLD,
                "output_threshold_pct_rise":      100 * THRESHOLD,
                "output_threshold_pct_fall":      100 * THRESHOLD,
                "slew_lower_threshold_pct_rise":  100 * SLEW_LOW,
                "slew_lower_threshold_pct_fall":  100 * SLEW_LOW,
                "slew_upper_threshold_pct_rise":  100 * SLEW_HIGH,
                "slew_upper_threshold_pct_fall":  100 * SLEW_HIGH,
                "slew_derate_from_library":       1.0}
AXES         = {"input_net_transition":         "slew",
                "input_transition_time":        "slew",
                "total_output_net_capacitance": "load"}
TEMPLATES    = ("lu_table_template", "power_lut_template")
WIDTH_AXIS   = "constrained_pin_transition"

# figure, measured and stated value, kind, unit
COMPARISONS  = (("liberty_rise_err_pct",             "rise_ps",             "delay",  "ps"),
                ("liberty_fall_err_pct",             "fall_ps",             "delay",  "ps"),
                ("liberty_rise_transition_err_pct",  "rise_transition_ps",  "delay",  "ps"),
                ("liberty_fall_transition_err_pct",  "fall_transition_ps",  "delay",  "ps"),
                ("liberty_energy_rise_ratio",        "energy_rise_fj",      "factor", "fJ"),
                ("liberty_energy_fall_ratio",        "energy_fall_fj",      "factor", "fJ"),
                ("liberty_capacitance_rise_ratio",   "capacitance_rise_ff", "factor", "fF"),
                ("liberty_capacitance_fall_ratio",   "capacitance_fall_ff", "factor", "fF"),
                ("liberty_leakage_low_ratio",        "leakage_low_pw",      "factor", "pW"),
                ("liberty_leakage_high_ratio",       "leakage_high_pw",     "factor", "pW"))


class PulseError(BenchError):
    def __init__(self, message, figures=None):
        super().__init__(message)
        self.figures = figures or {}


# ---- load --------------------------------------------------------

def load_unit_ff(library, path):
    units = [args for name, args in library.complex if name == "capacitive_load_unit"]
    if len(units) != 1 or len(units[0]) != 2:
        raise PulseError(f"{path}: no single capacitive_load_unit (SCALE, UNIT)")
    scale, unit = units[0]
    if unit.strip().lower() not in UNITS_FF:
        raise PulseError(f"{path}: capacitive_load_unit {unit.strip()} is not ff, pf or nf")
    try:
        return float(scale) * UNITS_FF[unit.strip().lower()]
    except ValueError:
        raise PulseError(f"{path}: capacitive_load_unit scale {scale!r} is not a number") from None


def read_library(path, purpose):
    path = Path(path)
    if not path.is_file():
        raise PulseError(f"the Liberty file {path} {purpose} does not exist")
    try:
        return liberty.read(path)
    except liberty.LibertyError as error:
        # the reader names the file itself
        raise PulseError(str(error)) from None


def latch_load(path):
    library = read_library(path, "for the latch load")
    cell = library.find("cell", LATCH)
    if cell is None:
        raise PulseError(f"{path}: no cell {LATCH} for the latch load")
    pin = cell.find("pin", LATCH_PIN)
    if pin is None:
        raise PulseError(f"{path}: cell {LATCH} has no pin {LATCH_PIN}")
    capacitance = pin.attrs.get("capacitance")
    if not isinstance(capacitance, float) or capacitance <= 0:
        raise PulseError(f"{path}: pin {LATCH_PIN} of {LATCH} has no positive capacitance")
    return LATCHES * capacitance * load_unit_ff(library, path)


# ---- deck --------------------------------------------------------

def subckt_ports(path):
    try:
        return spice.cell_ports(path, CELL, PORTS)
    except SpiceError as error:
        raise PulseError(str(error)) from None


def clock_timing():
    ramp = SLEW / SLEW_SHARE
    rise_at = START
    fall_at = rise_at + ramp + HIGH
    stop = fall_at + ramp + SETTLE
    return {"ramp": ramp, "rise_at": rise_at, "fall_at": fall_at, "stop": stop}


def deck_text(corner, header, netlist, ports, load_ff, timing):
    ramp, rise_at, fall_at = timing["ramp"], timing["rise_at"], timing["fall_at"]
    clock = (f"pwl(0 0 {rise_at:.6g}n 0 {rise_at + ramp:.6g}n {{vdd}} "
             f"{fall_at:.6g}n {{vdd}} {fall_at + ramp:.6g}n 0)")
    lines = [f"* {CELL} pulse into {LATCHES} latch gates at {corner}",
             "* ------------------------------------------------------------------",
             f"* deck.sp : {CELL} pulse width and height bench",
             "* ------------------------------------------------------------------",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".param load = {load_ff:.6g}f",
             "",
             f"xpulse  {' '.join(NODES[port] for port in ports)} {CELL}",
             "vsupply supply 0 {vdd}",
             f"vclk    clk 0 {clock}",
             "cload   p 0 {load}",
             "",
             "* a second copy held with CLK high, for its leakage at the operating point",
             f"xheld   {' '.join(HELD[port] for port in ports)} {CELL}",
             "vheld   held 0 {vdd}",
             "",
             f".option {OPTIONS}",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"save {' '.join(VECTORS)} i(vheld)",
             f"tran {STEP / 10:.6g}n {timing['stop']:.6g}n 0 {STEP:.6g}n",
             f"wrdata out.txt {' '.join(VECTORS)}",
             "op",
             "print i(vheld)",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def trial_plan(widths):
    # One copy per CLK width tried, in ns, after two references with long
    # phases alone. A high trial rises once and is held to the copy whose CLK
    # rises once and stays high. A low trial rises, stays high as long as the
    # main copy, falls and rises again after the width, and is held to the
    # copy whose low phase is as long as its high phase, because after a
    # pulse the stack nodes take far longer than a clock cycle to return to
    # rest. The CLK edge
    # is the first entry of the width index, so the stated width needs no
    # interpolation and a high phase 30% short still reaches VDD.
    ramp = TRIAL_SLEW / SLEW_SHARE
    fall_at = START + ramp + HIGH
    rising = [(START, 0), (START + ramp, 1)]
    plan = [{"name": REFERENCES["high"], "phase": None, "width": None, "levels": rising, "rises": 1},
            {"name": REFERENCES["low"], "phase": None, "width": None, "rises": 2,
             "levels": rising + [(fall_at, 1), (fall_at + ramp, 0),
                                 (fall_at + ramp + HIGH, 0), (fall_at + 2 * ramp + HIGH, 1)]}]
    for phase in PHASES:
        for share, suffix in ((1.0, ""), (SHORT, "_short")):
            width = widths[f"clk_{phase}_ps"] * share / 1e3
            if width < ramp:
                raise PulseError(f"the CLK {phase} width {width * 1e3:.4g} ps is shorter than "
                                 f"the trial's {ramp * 1e3:.4g} ps CLK ramp")
            if phase == "high":
                levels = [(START, 0), (START + ramp, 1), (START + width, 1), (START + width + ramp, 0)]
            else:
                rise_at = fall_at + width
                levels = rising + [(fall_at, 1), (fall_at + ramp, 0), (rise_at, 0), (rise_at + ramp, 1)]
            plan.append({"name": f"{phase}{suffix}", "phase": phase, "width": width,
                         "levels": levels, "rises": 1 if phase == "high" else 2})
    for trial in plan:
        trial["stop"] = trial["levels"][-1][0] + SETTLE
    return plan


def trial_deck_text(corner, header, netlist, ports, load_ff, plan):
    stop = max(trial["stop"] for trial in plan)
    lines = [f"* {CELL} CLK width trials into {LATCHES} latch gates at {corner}",
             "* ------------------------------------------------------------------",
             f"* deck.sp : {CELL} least CLK high and low width bench",
             "* ------------------------------------------------------------------",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".param load = {load_ff:.6g}f",
             "",
             f"{'vtrial':<17} trial 0 {{vdd}}"]
    vectors = []
    for trial in plan:
        name = trial["name"]
        nodes = {"CLK": f"clk_{name}", "P": f"p_{name}", "VDD": "trial", "VSS": "0"}
        points = " ".join(f"{when:.6g}n {'{vdd}' if level else '0'}" for when, level in trial["levels"])
        lines += ["",
                  f"{'x' + name:<17} {' '.join(nodes[port] for port in ports)} {CELL}",
                  f"{'vclk_' + name:<17} clk_{name} 0 pwl(0 0 {points})",
                  f"{'cload_' + name:<17} p_{name} 0 {{load}}"]
        vectors += [f"v(clk_{name})", f"v(p_{name})"]
    lines += ["",
              f".option {TRIAL_OPTIONS}",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(vectors)}",
              f"tran {TRIAL_STEP / 10:.6g}n {stop:.6g}n 0 {TRIAL_STEP:.6g}n",
              f"wrdata out.txt {' '.join(vectors)}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---- waveforms ---------------------------------------------------

def read_columns(path, vectors):
    try:
        data = read_wrdata_file(path)
    except SpiceError as error:
        raise PulseError(str(error)) from None
    missing = [vector for vector in vectors if vector not in data]
    if missing:
        raise PulseError(f"{path}: no column {', '.join(missing)}")
    return data


def read_waves(path, stop, vdd):
    path = Path(path)
    data = read_columns(path, VOLTAGES)
    time_points = data["time"] * 1e9
    if time_points[-1] < stop * (1 - 1e-6):
        raise PulseError(f"{path}: waveforms end at {time_points[-1]:.4g} ns, before {stop:.4g} ns")
    # supply against SIGNOFF_VDD
    supply = data["v(supply)"]
    if np.max(np.abs(supply - vdd)) > SUPPLY_SLACK:
        raise PulseError(f"{path}: the supply is {supply[0]:.4g} V, not SIGNOFF_VDD {vdd:g} V; "
                         "the header's vdd disagrees")
    return time_points, data["v(clk)"], data["v(p)"]


def read_currents(path):
    # Both in A, positive into the source's positive node
    data = read_columns(path, CURRENTS)
    return data["i(vsupply)"], data["i(vclk)"]


# ---- measurement -------------------------------------------------

def first_crossing(time_points, values, level, edge, after, before):
    try:
        return crossing(time_points, values, level, edge, after, before)
    except SpiceError:
        return None


def peak_pct(time_points, values, vdd, start, end):
    inside = (time_points >= start) & (time_points <= end)
    if not inside.any():
        raise PulseError(f"no waveform point between {start:.4g} and {end:.4g} ns")
    return float(np.max(values[inside])) / vdd * 100


def pulse_figures(time_points, clock, pulse, vdd):
    # times in ns, levels in V
    time_points = np.asarray(time_points, dtype=float)
    clock = np.asarray(clock, dtype=float)
    pulse = np.asarray(pulse, dtype=float)
    if time_points.size < 2 or not time_points.size == clock.size == pulse.size:
        raise PulseError("waveforms have fewer than two points or unequal lengths")
    half, quiet = THRESHOLD * vdd, QUIET * vdd
    end = float(time_points[-1])

    # clock edges
    clock_rise = first_crossing(time_points, clock, half, "rise", -np.inf, np.inf)
    if clock_rise is None:
        raise PulseError("CLK never rises through 50% of VDD")
    clock_fall = first_crossing(time_points, clock, half, "fall", clock_rise, np.inf)
    if clock_fall is None:
        raise PulseError("CLK never falls through 50% of VDD after its rise")

    # P low before the edge
    before = float(np.interp(clock_rise, time_points, pulse))
    if before > quiet:
        raise PulseError(f"P is at {before / vdd * 100:.1f}% of VDD when CLK rises, "
                         f"above {QUIET * 100:g}%; the pulse is inverted or P starts high")

    # pulse edges
    height = peak_pct(time_points, pulse, vdd, clock_rise, clock_fall)
    rise = first_crossing(time_points, pulse, half, "rise", clock_rise, clock_fall)
    if rise is None:
        raise PulseError(f"P never crosses 50% of VDD while CLK is high; "
                         f"its peak is {height:.1f}% of VDD", {"height_pct": height})
    fall = first_crossing(time_points, pulse, half, "fall", rise, clock_fall)
    if fall is None:
        raise PulseError(f"P is still above 50% of VDD when CLK falls at {clock_fall:.4g} ns")
    height = peak_pct(time_points, pulse, vdd, rise, fall)

    # The quiet window opens once P has dropped below 10% after the pulse, so a slow
    # tail across the CLK fall is not taken for a second pulse.
    settled = first_crossing(time_points, pulse, quiet, "fall", fall, end)
    if settled is None:
        raise PulseError(f"P does not return below {QUIET * 100:g}% of VDD after the pulse")
    later = time_points > max(settled, clock_fall)
    if later.any() and float(np.max(pulse[later])) > quiet:
        index = int(np.argmax(np.where(later, pulse, -np.inf)))
        raise PulseError(f"a second pulse on P after CLK falls at {clock_fall:.4g} ns: "
                         f"{pulse[index] / vdd * 100:.1f}% of VDD at {time_points[index]:.4g} ns")

    return {"rise_ps":    (rise - clock_rise) * 1e3,
            "fall_ps":    (fall - clock_rise) * 1e3,
            "width_ps":   (fall - rise) * 1e3,
            "height_pct": height}


def transition_figures(time_points, clock, pulse, vdd):
    # 20-80% edges of the pulse that follows the first CLK rise
    time_points = np.asarray(time_points, dtype=float)
    clock_rise = first_crossing(time_points, clock, THRESHOLD * vdd, "rise", -np.inf, np.inf)
    if clock_rise is None:
        raise PulseError("CLK never rises through 50% of VDD")
    figures, after = {}, clock_rise
    for edge in ("rise", "fall"):
        try:
            slew = spice.transition(time_points, pulse, vdd, edge, after)
        except SpiceError as error:
            raise PulseError(f"P does not {edge} through {SLEW_LOW:.0%} to {SLEW_HIGH:.0%} of VDD "
                             f"after {after:.4g} ns, so its transitions cannot be measured ({error})") from None
        figures[f"{edge}_transition_ps"] = slew * 1e3
        # the fall is searched from the rise's upper crossing
        after = spice.crossing(time_points, pulse, SLEW_HIGH * vdd, "rise", clock_rise)
    return figures


def trial_edges(time_points, clock, pulse, vdd, rises):
    # P's rise and fall in ps from the given rise of CLK, at 50%, or None
    # where P stays below 50% after it
    time_points = np.asarray(time_points, dtype=float)
    half = THRESHOLD * vdd
    clock_rise = -np.inf
    for count in range(rises):
        clock_rise = first_crossing(time_points, clock, half, "rise", clock_rise, np.inf)
        if clock_rise is None:
            raise PulseError(f"CLK rises through 50% of VDD only {count} of {rises} times")
        clock_rise += 1e-9  # past this crossing
    rise = first_crossing(time_points, pulse, half, "rise", clock_rise, np.inf)
    if rise is None:
        return None
    fall = first_crossing(time_points, pulse, half, "fall", rise, np.inf)
    if fall is None:
        raise PulseError(f"P is still above 50% of VDD at the end, {time_points[-1]:.4g} ns")
    return {"rise": (rise - clock_rise) * 1e3, "fall": (fall - clock_rise) * 1e3}


def trial_figures(path, plan, vdd):
    # CLK widths tried, and how far each edge that a width holds moved from
    # its reference's, in ps; a trial in which P never rises gets no shift
    # and is listed under "missing"
    path = Path(path)
    vectors = [f"v({node}_{trial['name']})" for trial in plan for node in ("clk", "p")]
    data = read_columns(path, vectors)
    time_points = data["time"] * 1e9
    stop = max(trial["stop"] for trial in plan)
    if time_points[-1] < stop * (1 - 1e-6):
        raise PulseError(f"{path}: waveforms end at {time_points[-1]:.4g} ns, before {stop:.4g} ns")
    edges = {}
    for trial in plan:
        name = trial["name"]
        try:
            edges[name] = trial_edges(time_points, data[f"v(clk_{name})"], data[f"v(p_{name})"],
                                      vdd, trial["rises"])
        except PulseError as error:
            raise PulseError(f"CLK {name.replace('_', ' ')} trial: {error}") from None
    figures, missing = {}, []
    for phase, name in REFERENCES.items():
        if name not in edges:
            raise PulseError(f"the trial plan has no reference copy {name}")
        if edges[name] is None:
            raise PulseError(f"{CELL} pin P never rises through 50% of VDD in the reference copy {name} "
                             f"of the CLK {phase} trials")
        figures |= {f"p_{edge}_{name}_ps": edges[name][edge] for edge in ("rise", "fall")}
    for trial in plan:
        name = trial["name"]
        if trial["phase"] is None:
            continue
        figures[f"clk_{name}_ps"] = trial["width"] * 1e3
        if edges[name] is None:
            missing.append(name)
            continue
        reference = edges[REFERENCES[trial["phase"]]]
        for edge in HELD_EDGES[trial["phase"]]:
            figures[f"p_{edge}_moved_{name}_ps"] = edges[name][edge] - reference[edge]
    return figures, missing


def width_failures(figures, missing, corner):
    # At the stated width every edge that it holds stays within EDGE_SLACK of
    # the reference's, and a share short of it one moves further or P is lost.
    failures = []
    for phase, held in HELD_EDGES.items():
        stated, short = figures[f"clk_{phase}_ps"], figures[f"clk_{phase}_short_ps"]
        named = " and ".join(held)
        if phase in missing:
            failures.append(f"{CELL} pin CLK, {phase} width {stated:.4g} ps at {corner}: "
                            f"P never rises through 50% of VDD")
        else:
            moved = [f"its {edge} by {figures[f'p_{edge}_moved_{phase}_ps']:+.4g} ps" for edge in held
                     if abs(figures[f"p_{edge}_moved_{phase}_ps"]) > EDGE_SLACK]
            if moved:
                failures.append(f"{CELL} pin CLK, {phase} width {stated:.4g} ps at {corner}: P moves "
                                f"{' and '.join(moved)} from long phases, more than {EDGE_SLACK:g} ps")
        if f"{phase}_short" not in missing and all(
                abs(figures[f"p_{edge}_moved_{phase}_short_ps"]) <= EDGE_SLACK for edge in held):
            failures.append(f"{CELL} pin CLK, {phase} width {stated:.4g} ps at {corner}: {1 - SHORT:.0%} "
                            f"short of it, at {short:.4g} ps, P's {named} {'still lie' if len(held) > 1 else 'still lies'} within "
                            f"{EDGE_SLACK:g} ps of those after long phases")
    return failures


def held_leakage(text, vdd):
    # The held copy's source feeds its supply and its CLK pin.
    try:
        current = read_printed(text, ["i(vheld)"])[0]
    except SpiceError as error:
        raise PulseError(f"leakage with CLK high: {error}") from None
    return {"leakage_high_pw": -current * vdd * 1e12}


def window_energy_fj(time_points, drawn, vdd, start, end):
    # as the characteriser takes it, in fJ
    return spice.window_energy(time_points, drawn, vdd, start, end) * 1e15


def power_figures(time_points, clock, supply_current, clock_current, vdd, load_ff, timing):
    # times in ns, currents in A into the sources' positive nodes
    time_points = np.asarray(time_points, dtype=float)
    clock = np.asarray(clock, dtype=float)
    drawn = -np.asarray(supply_current, dtype=float)
    fed = -np.asarray(clock_current, dtype=float)
    if not time_points.size == clock.size == drawn.size == fed.size:
        raise PulseError("currents and waveforms have unequal lengths")
    rise_at, fall_at, stop = timing["rise_at"], timing["fall_at"], timing["stop"]
    if not time_points[0] <= rise_at < fall_at < stop * (1 - 1e-6) <= time_points[-1]:
        raise PulseError(f"waveforms from {time_points[0]:.4g} to {time_points[-1]:.4g} ns "
                         f"do not hold the CLK edges at {rise_at:.4g} and {fall_at:.4g} ns")

    # Leakage with CLK low just before the rise. With CLK high the stack nodes
    # are still settling for microseconds after the pulse, so that leakage
    # comes from the held copy's operating point instead.
    power = (drawn * vdd + fed * clock) * 1e12
    figures = {"leakage_low_pw": float(np.interp(rise_at, time_points, power))}

    # energy and input charge of each CLK edge
    windows = {"rise": (rise_at, fall_at), "fall": (fall_at, min(stop, time_points[-1]))}
    for edge, (start, end) in windows.items():
        energy = window_energy_fj(time_points, drawn, vdd, start, end)
        if edge == "rise":
            energy -= load_ff * vdd * vdd
        figures[f"energy_{edge}_fj"] = energy
        figures[f"capacitance_{edge}_ff"] = abs(integral(time_points, fed, start, end)) / vdd * 1e6
    return figures


# ---- liberty -----------------------------------------------------

def unit_scale(library, name, base):
    text = library.attrs.get(name)
    if text is None:
        raise liberty.LibertyError(f"no {name}")
    match = re.fullmatch(rf"\s*([0-9]*\.?[0-9]+)\s*([{''.join(PREFIXES)}]?){base}\s*",
                         str(text), re.IGNORECASE)
    if not match or match.group(2) not in PREFIXES:
        raise liberty.LibertyError(f"{name} {text!r} is not a number and a prefixed {base}")
    return float(match.group(1)) * PREFIXES[match.group(2)]


def check_thresholds(library):
    # Liberty's defaults are the bench's own thresholds.
    for name, value in THRESHOLDS.items():
        stated = library.attrs.get(name, value)
        if not isinstance(stated, float) or not math.isclose(stated, value):
            raise liberty.LibertyError(f"{name} is {stated!r}, the bench measures at {value:g}")


def table_axes(library, table):
    # The template names which index is the slew and which the load.
    if not table.args:
        raise liberty.LibertyError(f"{table.kind} table on line {table.line} names no template")
    templates = [found for kind in TEMPLATES if (found := library.find(kind, table.args[0]))]
    if not templates:
        raise liberty.LibertyError(f"{table.kind} table on line {table.line}: "
                                   f"no template {table.args[0]}")
    axes = [AXES.get(templates[0].attrs.get(name)) for name in ("variable_1", "variable_2")]
    if sorted(map(str, axes)) != ["load", "slew"]:
        raise liberty.LibertyError(f"template {table.args[0]} does not index slew and load")
    return axes


def bilinear(slews, loads, values, slew, load):
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    values = np.asarray(values, dtype=float)
    if values.shape != (slews.size, loads.size):
        raise liberty.LibertyError(f"values are {values.shape[0]}x{values.shape[1]}, "
                                   f"the indexes {slews.size}x{loads.size}")
    weights, corners = [], []
    for name, index, point in (("slew", slews, slew), ("load", loads, load)):
        if index.size < 2 or np.any(np.diff(index) <= 0):
            raise liberty.LibertyError(f"the {name} index is not two or more rising points")
        # A point on an end of the index, written to six digits, stays inside it.
        slack = 1e-6 * (index[-1] - index[0])
        if not index[0] - slack <= point <= index[-1] + slack:
            raise liberty.LibertyError(f"the {name} {point:.6g} is outside its index "
                                       f"{index[0]:.6g} to {index[-1]:.6g}")
        lower = int(np.clip(np.searchsorted(index, point, side="right") - 1, 0, index.size - 2))
        weights.append((point - index[lower]) / (index[lower + 1] - index[lower]))
        corners.append(lower)
    (row, column), (across, down) = corners, weights
    block = values[row:row + 2, column:column + 2]
    return float((1 - across) * ((1 - down) * block[0, 0] + down * block[0, 1])
                 + across * ((1 - down) * block[1, 0] + down * block[1, 1]))


def interpolate(library, group, kind, slew, load):
    table = group.find(kind)
    if table is None:
        raise liberty.LibertyError(f"{group.kind} group on line {group.line} has no {kind} table")
    axes = table_axes(library, table)
    indexes = [table.index("index_1"), table.index("index_2")]
    values = group.table(kind)
    if axes[0] == "load":
        indexes, values = indexes[::-1], values.T
    try:
        return bilinear(*indexes, values, slew, load)
    except liberty.LibertyError as error:
        raise liberty.LibertyError(f"{kind} table on line {table.line}: {error}") from None


def related(group, trigger):
    return str(group.attrs.get("related_pin", "")).split() == [trigger]


def only_group(pin, kind, trigger, timing_type=None, cell=CELL):
    found = [group for group in pin.all(kind) if related(group, trigger)
             and (timing_type is None or group.attrs.get("timing_type") == timing_type)]
    described = f"{kind} groups from {trigger}" + (f" of type {timing_type}" if timing_type else "")
    if len(found) != 1:
        raise liberty.LibertyError(f"pin {pin.name} of {cell} has {len(found)} {described}, not one")
    return found[0]


def width_table(library, group, kind):
    # one row of widths over the constrained pin's transition
    table = group.find(kind)
    if table is None:
        raise liberty.LibertyError(f"{group.kind} group on line {group.line} has no {kind} table")
    template = library.find("lu_table_template", table.args[0]) if table.args else None
    if template is None:
        raise liberty.LibertyError(f"{kind} table on line {table.line} names no template of the library")
    if template.attrs.get("variable_1") != WIDTH_AXIS or "variable_2" in template.attrs:
        raise liberty.LibertyError(f"template {template.name} does not index {WIDTH_AXIS} alone")
    index = table.index("index_1")
    values = group.table(kind)
    if values.shape != (1, index.size):
        raise liberty.LibertyError(f"{kind} table on line {table.line}: values are "
                                   f"{values.shape[0]}x{values.shape[1]}, the index 1x{index.size}")
    if index.size < 2 or np.any(np.diff(index) <= 0):
        raise liberty.LibertyError(f"{kind} table on line {table.line}: "
                                   "the transition index is not two or more rising points")
    if np.any(values <= 0):
        raise liberty.LibertyError(f"{kind} table on line {table.line} holds a width that is not positive")
    return index, values[0], table.line


def width_at(library, group, kind, transition):
    # straight-line interpolation between the two neighbouring index points
    index, values, line = width_table(library, group, kind)
    slack = 1e-6 * (index[-1] - index[0])
    if not index[0] - slack <= transition <= index[-1] + slack:
        raise liberty.LibertyError(f"{kind} table on line {line}: the transition {transition:.6g} "
                                   f"is outside its index {index[0]:.6g} to {index[-1]:.6g}")
    return float(np.interp(transition, index, values))


def cell_pin(library, cell_name, pin_name):
    cell = library.find("cell", cell_name)
    if cell is None:
        raise liberty.LibertyError(f"no cell {cell_name}")
    pin = cell.find("pin", pin_name)
    if pin is None:
        raise liberty.LibertyError(f"cell {cell_name} has no pin {pin_name}")
    return pin


def clock_widths(library):
    # least high and low widths of CLK at the trial's transition, in ps
    time_ps = unit_scale(library, "time_unit", "s") * 1e12
    clock = cell_pin(library, CELL, "CLK")
    group = only_group(clock, "timing", "CLK", "min_pulse_width")
    return {f"clk_{phase}_ps": width_at(library, group, kind, TRIAL_SLEW * 1e3 / time_ps) * time_ps
            for phase, kind in PHASES.items()}


def pin_number(pin, name):
    value = pin.attrs.get(name)
    if not isinstance(value, float):
        raise liberty.LibertyError(f"pin {pin.name} of {CELL} has no {name}")
    return value


def leakage_states(cell, trigger):
    # Each leakage_power group is placed by the CLK levels at which its when holds.
    names = {(0,): "leakage_low_pw", (1,): "leakage_high_pw"}
    states = {}
    for group in cell.all("leakage_power"):
        when = liberty.Function(str(group.attrs.get("when", "1")))
        if when.inputs() not in ([], [trigger]):
            raise liberty.LibertyError(f"leakage_power on line {group.line} depends on "
                                       f"{' '.join(when.inputs())}, not {trigger} alone")
        levels = tuple(level for level in (0, 1) if when.evaluate({trigger: level}))
        if levels not in names:
            continue
        if names[levels] in states:
            raise liberty.LibertyError(f"two leakage_power groups hold when {when.text}")
        value = group.attrs.get("value")
        if not isinstance(value, float):
            raise liberty.LibertyError(f"leakage_power on line {group.line} has no value")
        states[names[levels]] = value
    for levels, name in names.items():
        if name not in states:
            when = trigger if levels[0] else f"!{trigger}"
            raise liberty.LibertyError(f"{CELL} has no leakage_power when {when}")
    return states


def stated_figures(library, path, load_ff, slew_ns=SLEW):
    # Each figure in the bench's units, at a CLK transition and load
    cap_ff = load_unit_ff(library, path)
    time_ps = unit_scale(library, "time_unit", "s") * 1e12
    volt = unit_scale(library, "voltage_unit", "V")
    leakage_pw = unit_scale(library, "leakage_power_unit", "W") * 1e12
    energy_fj = cap_ff * volt * volt
    check_thresholds(library)

    cell = library.find("cell", CELL)
    if cell is None:
        raise liberty.LibertyError(f"no cell {CELL}")
    pins = {name: cell_pin(library, CELL, name) for name in ("CLK", "P")}
    slew, load = slew_ns * 1e3 / time_ps, load_ff / cap_ff

    arcs = liberty.pulse_arcs(pins["P"], "CLK", f"pin P of {CELL}")
    rise, fall = arcs["combinational_rise"], arcs["combinational_fall"]
    power = only_group(pins["P"], "internal_power", "CLK")
    figures = {}
    for name, group, kind, scale in (("rise_ps",             rise,  "cell_rise",       time_ps),
                                     ("fall_ps",             fall,  "cell_fall",       time_ps),
                                     ("rise_transition_ps",  rise,  "rise_transition", time_ps),
                                     ("fall_transition_ps",  fall,  "fall_transition", time_ps),
                                     ("energy_rise_fj",      power, "rise_power",      energy_fj),
                                     ("energy_fall_fj",      power, "fall_power",      energy_fj)):
        figures[name] = interpolate(library, group, kind, slew, load) * scale
    for edge in ("rise", "fall"):
        figures[f"capacitance_{edge}_ff"] = pin_number(pins["CLK"], f"{edge}_capacitance") * cap_ff
    for name, value in leakage_states(cell, "CLK").items():
        figures[name] = value * leakage_pw
    return figures


def from_liberty(path, reader, *args):
    path = Path(path)
    library = read_library(path, "of the corner")
    try:
        return reader(library, *args)
    except liberty.LibertyError as error:
        raise PulseError(f"{path}: {error}") from None


def liberty_figures(path, load_ff, slew_ns=SLEW):
    return from_liberty(path, stated_figures, Path(path), load_ff, slew_ns)


def load_limit(library, path):
    # P's max_capacitance and the last load of its delay tables, in fF
    cap_ff = load_unit_ff(library, path)
    pin = cell_pin(library, CELL, "P")
    limit = pin.attrs.get("max_capacitance")
    if not isinstance(limit, float) or limit <= 0:
        raise liberty.LibertyError(f"pin P of {CELL} has no positive max_capacitance")
    group = liberty.pulse_arcs(pin, "CLK", f"pin P of {CELL}")["combinational_rise"]
    table = group.find("cell_rise")
    if table is None:
        raise liberty.LibertyError(f"pin P of {CELL} has no cell_rise table")
    axes = table_axes(library, table)
    last = table.index("index_1" if axes[0] == "load" else "index_2")[-1]
    return limit * cap_ff, last * cap_ff


def check_load(path, latches_ff, wire_ff):
    # The load must lie inside P's tables, or their edges are extrapolated.
    limit, last = from_liberty(path, load_limit, Path(path))
    load = latches_ff + wire_ff
    passed = [f"{name}, {value:.6g} fF" for name, value in (("max_capacitance", limit),
                                                              ("the last column of its tables", last))
              if load > value * (1 + 1e-9)]
    if passed:
        raise PulseError(f"{CELL} pin P at {Path(path).stem}: a load of {load:.6g} fF ({LATCHES} {LATCH} "
                         f"{LATCH_PIN} pins, {latches_ff:.6g} fF, and {wire_ff:.6g} fF of routed wire) is past "
                         + " and ".join(passed))
    return load


def liberty_clock_widths(path):
    return from_liberty(path, clock_widths)


# ---- comparison --------------------------------------------------

def delay_apart(stated, measured):
    # signoff's arcs tolerance: 5% of the simulated value or 2 ps, whichever is larger
    allowed = max(DELAY_SHARE * abs(measured), DELAY_FLOOR)
    error_pct = 100 * (stated - measured) / abs(measured) if measured else math.inf
    return error_pct, abs(stated - measured) <= allowed


def factor_apart(first, second):
    # The larger ratio of two values of one sign; values of opposite sign are never close.
    if first == second:
        return 1.0
    if first * second <= 0:
        return math.inf
    return max(first / second, second / first)


def ratio(stated, measured):
    if stated == measured:
        return 1.0
    return stated / measured if measured else math.inf


def compare(stated, measured):
    figures, failures = {}, []
    for figure, name, kind, unit in COMPARISONS:
        if kind == "delay":
            figures[figure], passed = delay_apart(stated[name], measured[name])
            allowed = f"{DELAY_SHARE * 100:g}% or {DELAY_FLOOR:g} ps"
        else:
            figures[figure] = ratio(stated[name], measured[name])
            passed = factor_apart(stated[name], measured[name]) <= FACTOR
            allowed = f"a factor of {FACTOR:g}"
        if not passed:
            failures.append(f"{figure} = {figures[figure]:.4g}: the Liberty gives "
                            f"{stated[name]:.4g} {unit}, the bench {measured[name]:.4g} {unit}, "
                            f"more than {allowed} apart")
    return figures, failures


def judge(stated, measured, others=()):
    figures, failures = compare(stated, measured)
    print_figures(figures)
    messages = list(others)
    if failures:
        messages.append("the Liberty disagrees with the bench: " + "; ".join(failures))
    if messages:
        raise PulseError("; ".join(messages))


# ---- command -----------------------------------------------------

def run():
    # settings
    netlist = setting("SIGNOFF_NETLIST")
    header, corner, vdd = corner_settings()
    folder = Path(setting("SIGNOFF_DIR"))

    # ports, the enables and routed wire on P, and the CLK widths from the corner's Liberty
    library_path = LIBERTY.format(corner=corner)
    ports = subckt_ports(netlist)
    latches = latch_load(library_path)
    wire, source = routed.wire_load()
    print(f"pulse: routed wire on P from {source}", file=sys.stderr, flush=True)
    load = check_load(library_path, latches, wire)
    widths = liberty_clock_widths(library_path)
    print_figures({"load_ff": load, "wire_ff": wire})

    # simulation
    timing = clock_timing()
    try:
        log = run_ngspice(folder, deck_text(corner, header, netlist, ports, load, timing))
    except SpiceError as error:
        raise PulseError(str(error)) from None
    waves = read_waves(folder / "out.txt", timing["stop"], vdd)
    figures = pulse_figures(*waves, vdd)
    print_figures(figures)

    # own edges, energy and leakage
    time_points, clock, _ = waves
    more = transition_figures(*waves, vdd)
    more |= power_figures(time_points, clock, *read_currents(folder / "out.txt"), vdd, load, timing)
    more |= held_leakage(log, vdd)
    print_figures(more)

    # CLK width trials against the edges after long phases
    plan = trial_plan(widths)
    try:
        run_ngspice(folder / "trials", trial_deck_text(corner, header, netlist, ports, load, plan))
    except SpiceError as error:
        raise PulseError(str(error)) from None
    trials, missing = trial_figures(folder / "trials" / "out.txt", plan, vdd)
    print_figures(trials)
    others = width_failures(trials, missing, corner)

    # the references against the Liberty at the trials' CLK transition
    stated = liberty_figures(library_path, load, TRIAL_SLEW)
    for name in REFERENCES.values():
        for edge in ("rise", "fall"):
            measured = trials[f"p_{edge}_{name}_ps"]
            error_pct, passed = delay_apart(stated[f"{edge}_ps"], measured)
            print_figures({f"liberty_{name}_{edge}_err_pct": error_pct})
            if not passed:
                others.append(f"CLK to P {edge} at a CLK transition of {TRIAL_SLEW * 1e3:g} ps: the Liberty "
                              f"gives {stated[f'{edge}_ps']:.4g} ps, the {name} copy {measured:.4g} ps")

    # Liberty of the corner against the same run
    judge(liberty_figures(library_path, load), figures | more, others)


def main():
    try:
        run()
    except BenchError as error:
        print_figures(getattr(error, "figures", {}))
        print(f"pulse: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
