# ------------------------------------------------------------------
# sta.py : OpenSTA report reading and latch check judging
# ------------------------------------------------------------------

import re
from collections import namedtuple

SLACK   = 2e-4

Row   = namedtuple("Row", "delay time mark text")
Limit = namedtuple("Limit", "pin limit value slack met")

ROW     = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(?:([\^v])\s+)?(\S.*?)\s*$")
TOTAL   = re.compile(r"^\s+(-?\d+\.\d+)\s+(\S.*?)\s*$")
BORROW  = re.compile(r"^([A-Za-z].*?)\s+(-?\d+\.\d+)\s*$")
HEADER  = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): (.*)$")
ARRIVAL = re.compile(r"^(?:\((\S+) ([\^v])\) )?r (-?\d+\.\d+):(-?\d+\.\d+) f (-?\d+\.\d+):(-?\d+\.\d+)$")
WIDTH   = re.compile(r"^rise (\S+) fall (\S+) high (\S+) least (\S+) transition (\S+)$")
LIMIT   = re.compile(r"^(\S+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
CLOCK   = re.compile(r"^(\S+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)$")
AT_CLK  = re.compile(r"^clock (\S+) period (\d+\.\d+)$")
PHASE   = re.compile(r"^(high|low) (\d+\.\d+) least (\d+\.\d+) transition (\d+\.\d+)$")
PHASES  = ("high", "low")


class ReportError(Exception):
    pass


# ---- sections ----------------------------------------------------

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


def stray_lines(text, before):
    # warnings and errors anywhere, and any text ahead of the first section
    problems = [f"sta said: {line}" for line in text.splitlines()
                if line.startswith(("Warning", "Error", "error"))]
    return problems + [f"sta printed before the first section: {line}" for line in before if line.strip()]


# ---- paths -------------------------------------------------------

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


# ---- clock and limits --------------------------------------------

def clock(found, name="clk"):
    # period, rise and fall of one clock from report_clock_properties, in ns
    rows = {}
    for number, line in enumerate(section(found, "clock").splitlines(), 1):
        if not line.strip() or re.fullmatch(r"-+|Clock\s+Period\s+Waveform", line.strip()):
            continue
        match = CLOCK.match(line.strip())
        if not match:
            raise ReportError(f"clock, line {number} cannot be read: {line!r}")
        rows[match.group(1)] = [float(value) for value in match.groups()[1:]]
    if name not in rows:
        raise ReportError(f"section 'clock' has no clock {name}")
    period, rise, fall = rows[name]
    if period <= 0 or rise != 0 or not 0 < fall < period:
        raise ReportError(f"clock {name} must rise at 0 and fall inside its period")
    return period


def limits(found, name):
    # every pin of one report_check_types table, in the report's units
    text = section(found, name)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{name}, line {number}"
        if not line.strip() or line.strip() == name or re.fullmatch(r"-+", line.strip()):
            continue
        if re.fullmatch(r"Pin\s+Limit\s+\S+\s+Slack", line.strip()):
            continue
        match = LIMIT.match(line.strip())
        if not match:
            raise ReportError(f"{where} cannot be read: {line!r}")
        limit, value, slack = (float(value) for value in match.groups()[1:4])
        met = match.group(5) == "MET"
        if abs(limit - value - slack) > SLACK or (met and slack < -SLACK) or (not met and slack > SLACK):
            raise ReportError(f"{where}: slack {slack:g} does not follow from {line.strip()!r}")
        rows.append(Limit(match.group(1), limit, value, slack, met))
    return rows


# ---- CLK phases --------------------------------------------------

def phase_pins(found):
    # every CLK of PULSEGEN_X1 that the script printed phases for
    return sorted(name[len("clk phases "):] for name in found if name.startswith("clk phases "))


def clock_phases(found, pin):
    # the clock at one CLK, its high and low phase and their least widths, in ns
    name = f"clk phases {pin}"
    lines = [line.strip() for line in section(found, name).splitlines() if line.strip()]
    if len(lines) != 1 + len(PHASES):
        raise ReportError(f"section {name!r} has {len(lines)} lines, not {1 + len(PHASES)}")
    clock = AT_CLK.match(lines[0])
    if not clock:
        raise ReportError(f"section {name!r}, line 1 cannot be read: {lines[0]!r}")
    found_phases = {"clock": clock.group(1), "period": float(clock.group(2))}
    for number, (phase, line) in enumerate(zip(PHASES, lines[1:]), 2):
        match = PHASE.match(line)
        if not match or match.group(1) != phase:
            raise ReportError(f"section {name!r}, line {number} cannot be read: {line!r}")
        value, least, transition = (float(value) for value in match.groups()[1:])
        found_phases[phase] = {"phase": value, "least": least, "transition": transition,
                               "slack": value - least}

    period = found_phases["period"]
    high, low = (found_phases[phase]["phase"] for phase in PHASES)
    if not (0 < high and 0 < low and high + low <= period + SLACK):
        raise ReportError(f"section {name!r}: a high phase of {high:g} ns and a low phase of "
                          f"{low:g} ns do not fit in the period of {period:g} ns")
    return found_phases


def short_phases(pin, phases):
    # every phase at CLK shorter than PULSEGEN_X1's least width for it
    return [f"{pin} is {phase} for {phases[phase]['phase']:.4f} ns, below PULSEGEN_X1's least "
            f"{phase} width {phases[phase]['least']:.4f} ns, slack {phases[phase]['slack']:.4f} ns"
            for phase in PHASES if phases[phase]["slack"] < 0]


# ---- judging -----------------------------------------------------

def at_rise(time, period):
    return abs(time / period - round(time / period)) * period < SLACK


def has(rows, mark, start):
    return any(row.mark == mark and row.text.startswith(start) for row in rows)


def path_problems(path, latch, kind, width, period, pulse):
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

    # capture through P's arc from the rise of CLK, to its fall for hold
    edge, side = ("v", "fall") if kind == "hold" else ("^", "rise")
    rows = path["capture"]
    if not any(first.text.startswith("CLK (in)") and first.mark == "^"
               and second.text.startswith(f"{pulse} ") and second.mark == edge
               for first, second in zip(rows, rows[1:])):
        problems.append(f"{where}: the capture does not pass the arc from the rise of CLK to the {side} of P")

    # hold at the fall of P
    if kind == "hold":
        if not (has(path["capture"], "v", f"{pulse} ") and has(path["capture"], "v", f"{latch}/G ")
                and any(row.text == "library hold time" for row in path["capture"])):
            problems.append(f"{where}: the hold check is not taken at the fall of P")
        return problems

    # OpenSTA times a latch's setup from the opening edge and lets the data borrow
    # up to the nominal pulse width plus the latency difference of the closing
    # edge, less the setup time. With no nominal width that reaches the fall of P.
    if not (has(path["capture"], "^", f"{pulse} ") and has(path["capture"], "^", f"{latch}/G ")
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


def latch_paths(found, latch):
    # every setup and every hold path to one latch's D
    return {kind: paths(f"{kind} {latch}", section(found, f"{kind} {latch}")) for kind in ("setup", "hold")}


def latch_problems(found, latch, period, pulse):
    # one latch behind P: its G arrivals and width, and every setup and hold path
    problems = []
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
    for kind, checks in latch_paths(found, latch).items():
        delay = "max" if kind == "setup" else "min"
        if not checks:
            problems.append(f"{latch} has no {kind} check")
        for path in checks:
            if path["Path Type"] != delay or not path["Endpoint"].startswith(f"{latch} "):
                problems.append(f"{kind} {latch}: a {path['Path Type']} path to {path['Endpoint']}")
            problems += path_problems(path, latch, kind, width, period, pulse)
    return problems
