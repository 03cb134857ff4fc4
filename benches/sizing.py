#!/usr/bin/env python3
# ------------------------------------------------------------------
# sizing.py : HLATN_X1 sizings by strike, capture margin and area
# ------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiguard import chain, liberty, netlist, strike, template as cell_template  # noqa: E402
from tiguard.spice import SpiceError, crossing, model_lines, read_config, run_ngspice  # noqa: E402
from tiguard.files import write_text  # noqa: E402
from tiguard.rst import simple_table  # noqa: E402

SCHEMATIC   = Path("cells/HLATN_X1.cdl")
REFERENCE   = Path("cells/LATN_X1.cdl")
SLOW        = "slow_1p08V_125C"
MARGIN      = 1.5
# PULSEGEN_X1 schematic pulse at the slow corner (signoff sim ... pulse --schematic)
PULSE_PS    = 716.0
EDGE_PS     = 20.0
PRESET_NS   = 1.0
SETTLE_NS   = 4.0
MAX_LOAD_PF = liberty.LOADS[-1]
STEP_NS     = 0.002
DATA_AT_NS  = 1.0
DATA_GAP_NS = 3.0
SCALES      = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}

# ---- sizings -----------------------------------------------------
# Each sizing changes W and L (um) of named devices of the x1 sizing,
# which has the kit's widths; ce multiplies the C-element widths.

CE_DEVICES    = {"MP4": 1.12, "MP5": 1.12, "MN4": 0.74, "MN5": 0.74}
LOOP_DEVICES  = ("MNX3", "MPX3", "MNX4", "MPX4")
GATE_DEVICES  = ("MNT3", "MPT3", "MNT4", "MPT4")
HYST_DEVICES  = ("MN3", "MP3")
X5_DEVICES    = ("MNX5", "MPX5")
X6_DEVICES    = ("MNX6", "MPX6")
PATH_DEVICES  = ("MNT1", "MPT1", "MNT2", "MPT2", "MNE1", "MPE1", "MNE2", "MPE2")

BASE = {"MNE1": (0.42, 0.13), "MPE1": (0.42, 0.13), "MNE2": (0.42, 0.13), "MPE2": (0.42, 0.13),
        "MNT1": (0.74, 0.13), "MPT1": (0.74, 0.13), "MNT2": (0.42, 0.13), "MPT2": (0.42, 0.13),
        "MN3":  (0.3, 0.5),   "MP3":  (0.3, 0.5),
        "MP4":  (1.12, 0.13), "MP5":  (1.12, 0.13), "MN4":  (0.74, 0.13), "MN5":  (0.74, 0.13),
        "MNX3": (0.42, 0.13), "MPX3": (0.42, 0.13), "MNX4": (0.42, 0.13), "MPX4": (0.42, 0.13),
        "MNT3": (0.42, 0.13), "MPT3": (0.42, 0.13), "MNT4": (0.42, 0.13), "MPT4": (0.42, 0.13),
        "MNX5": (0.42, 0.13), "MPX5": (0.42, 0.13), "MNX6": (0.74, 0.13), "MPX6": (1.12, 0.13)}


def scaled(width, factor):
    return round(width * factor / 0.005) * 0.005


def sizing(ce=1, path=1, loop=None, gate=None, hysteresis=None, filter_length=None, buffer=None,
           buffer_pmos=None, drive=1):
    # path multiplies TG1, TG2 and the enable inverters that drive them;
    # filter_length lengthens TG2, the filtered path; buffer sizes X5 and
    # buffer_pmos then resizes MPX5 alone; drive multiplies X6
    devices = dict(BASE)
    for name, width in CE_DEVICES.items():
        devices[name] = (scaled(width, ce), 0.13)
    for name in PATH_DEVICES:
        devices[name] = (scaled(BASE[name][0], path), BASE[name][1])
    for name in X6_DEVICES:
        devices[name] = (scaled(BASE[name][0], drive), BASE[name][1])
    for name in ("MNT2", "MPT2") if filter_length else ():
        devices[name] = (devices[name][0], filter_length)
    for names, size in ((LOOP_DEVICES, loop), (GATE_DEVICES, gate), (HYST_DEVICES, hysteresis),
                        (X5_DEVICES, buffer), (("MPX5",), buffer_pmos)):
        for name in names if size else ():
            devices[name] = size
    return devices


def sizing_name(ce=1, path=1, loop=None, gate=None, hysteresis=None, filter_length=None, buffer=None,
                buffer_pmos=None, drive=1):
    # a loop of other than 0.3 um width is named by its width and length
    parts = [f"ce{ce:g}", f"path{path:g}"]
    if loop:
        parts.append(f"loop{loop[1]:g}" if loop[0] == 0.3 else f"loopw{loop[0]:g}l{loop[1]:g}")
    parts += [f"gate{gate[1]:g}"] if gate else []
    parts += [f"hyst{hysteresis[1]:g}"] if hysteresis else []
    parts += [f"tg2l{filter_length:g}"] if filter_length else []
    parts += [f"buf{buffer[1]:g}"] if buffer else []
    parts += [f"bufp{buffer_pmos[1]:g}"] if buffer_pmos else []
    parts += [f"drive{drive:g}"] if drive != 1 else []
    return "_".join(parts)


# Slow loops (loop), slow feedback gates (gate), a weaker hysteresis pair
# (hyst), wider input paths (path) and a longer TG2 (tg2l) were tried
# around wider C-elements (ce); the long devices are 0.3 um wide.
TRIED = [dict(),
         dict(ce=4, loop=(0.3, 1.0)),
         dict(ce=2, loop=(0.3, 1.0)),
         dict(ce=2, loop=(0.3, 0.5)),
         dict(ce=3, loop=(0.3, 0.7)),
         dict(ce=4, loop=(0.3, 0.7)),
         dict(ce=4, gate=(0.3, 1.0)),
         dict(ce=4, gate=(0.3, 1.0), hysteresis=(0.3, 1.0)),
         dict(ce=4, loop=(0.3, 0.5), gate=(0.3, 0.5)),
         dict(ce=4, path=2),
         dict(path=2),
         dict(ce=4, path=2, loop=(0.3, 0.7)),
         dict(ce=4, path=3, loop=(0.3, 0.7)),
         dict(ce=6, path=3, loop=(0.3, 0.3))]
TRIED += [dict(ce=ce, path=path, loop=(0.3, loop), filter_length=filter_length)
          for ce in (4, 5, 6) for path in (1, 2) for loop in (0.3, 0.5) for filter_length in (None, 0.3)]
TRIED += [dict(ce=6, path=1.5, loop=(0.3, 0.3)),
          dict(ce=6, path=1.5, loop=(0.3, 0.3), filter_length=0.2),
          dict(ce=6, path=2, loop=(0.3, 0.4), filter_length=0.3),
          dict(ce=6, path=2, loop=(0.3, 0.3), filter_length=0.25),
          dict(ce=7, path=2, loop=(0.3, 0.3), filter_length=0.3)]

# A slower X5, a longer TG2 and faster loops were tried from the strike
# sizing (BASIS), with the drawn cell's capacitors, to widen the pulse window.
BASIS = dict(ce=6, path=2, loop=(0.3, 0.3), filter_length=0.3)
TRIED += [BASIS | dict(buffer=(0.3, length)) for length in (0.5, 1.0, 1.5, 2.0)]
TRIED += [BASIS | dict(filter_length=length) for length in (0.4, 0.5)]
TRIED += [BASIS | dict(loop=(0.3, length)) for length in (0.13, 0.2)]
TRIED += [BASIS | dict(buffer=(0.3, 1.2)),
          BASIS | dict(loop=(0.3, 0.2), buffer=(0.3, 1.0)),
          BASIS | dict(loop=(0.3, 0.13), buffer=(0.3, 0.5))]

# QN falls late through a long MPX5 while the race is set by QN rising,
# so MPX5 is kept shorter than MNX5.
TRIED += [BASIS | dict(buffer=(0.3, length), buffer_pmos=(0.3, 0.5)) for length in (1.0, 1.2)]
TRIED += [BASIS | dict(buffer=(0.3, 1.5), buffer_pmos=(0.3, 0.7)),
          BASIS | dict(loop=(0.3, 0.2), buffer=(0.3, 1.0), buffer_pmos=(0.3, 0.5)),
          BASIS | dict(loop=(0.3, 0.2), buffer=(0.3, 1.0), buffer_pmos=(0.3, 0.3)),
          BASIS | dict(loop=(0.3, 0.13), buffer=(0.3, 0.7), buffer_pmos=(0.3, 0.3))]
# The chain bench on the drawn and extracted cells then needed a QN that
# drives the next stage's D firmly (drive), wider loops and a weaker
# hysteresis pair to capture through it, and a QN that rises late.
CHAIN = BASIS | dict(loop=(0.6, 0.3), hysteresis=(0.3, 1.0), drive=3)
TRIED += [CHAIN | dict(buffer=(0.3, 0.5)),
          CHAIN | dict(buffer=(0.3, 1.0), buffer_pmos=(0.3, 0.3))]
SIZINGS = {sizing_name(**tried): sizing(**tried) for tried in TRIED}
CHOSEN  = "ce6_path2_loopw0.6l0.3_hyst1_tg2l0.3_buf1_bufp0.3_drive3"


# ---- schematic ---------------------------------------------------

def band_capacity():
    # by model name, from the generator's own template
    capacity = cell_template.derive(None, "HLATN_X1").band_capacity()
    return {model.lower(): capacity[kind] for model, kind in netlist.MODELS.items()}


def fingers(width, capacity):
    # the fewest equal fingers on the 5 nm grid that fit the band, as the generator draws them
    width_nm = round(width * 1000)
    if width_nm % 5 or width_nm <= 0:
        raise SpiceError(f"W {width:g} um is not a positive width on the 5 nm grid")
    count = max(1, math.ceil(width_nm / capacity - 1e-9))
    while width_nm % count or (width_nm // count) % 5:
        count += 1
    return count


def schematic_text(devices, template):
    # W, L and fingers of every device line replaced from the sizing
    lines, seen = [], set()
    capacity = band_capacity()
    for line in template.splitlines():
        words = line.split()
        if words and words[0] in devices:
            width, length = devices[words[0]]
            keys = {word.split("=", 1)[0].lower() for word in words[6:] if "=" in word}
            if not {"w", "l", "ng"} <= keys:
                raise SpiceError(f"device {words[0]} of {SCHEMATIC} lacks w=, l= or ng=")
            count = fingers(width, capacity[words[5].lower()])
            line = re.sub(r"\bw=\S+", f"w={width:.3f}u", line, flags=re.IGNORECASE)
            line = re.sub(r"\bl=\S+", f"l={length:.3f}u", line, flags=re.IGNORECASE)
            line = re.sub(r"\bng=\S+", f"ng={count}", line, flags=re.IGNORECASE)
            seen.add(words[0])
        elif words and words[0][:1].upper() == "M":
            raise SpiceError(f"device {words[0]} of {SCHEMATIC} has no size in the sizing")
        lines.append(line)
    missing = sorted(set(devices) - seen)
    if missing:
        raise SpiceError(f"{SCHEMATIC} lacks the device {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def device_area(devices):
    return sum(width * length for width, length in devices.values())


def committed_sizing(template):
    # the sizing that cells/HLATN_X1.cdl holds
    try:
        devices = netlist.device_parameters(template, SCHEMATIC.stem)
        return {name: (float(keys["W"].rstrip("uU")), float(keys["L"].rstrip("uU")))
                for name, keys in devices.items()}
    except netlist.NetlistError as error:
        raise SpiceError(str(error)) from None
    except ValueError as error:
        raise SpiceError(f"{SCHEMATIC}: W or L is not a number in um: {error}") from None


# ---- parasitics --------------------------------------------------

def farads(text):
    # a SPICE value with an optional scale letter and unit
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([afpn]?)f?", text.lower())
    if not match:
        return None
    value = float(match.group(1)) * SCALES[match.group(2)]
    return value if math.isfinite(value) and value > 0 else None


def read_parasitics(path):
    # capacitors of the HLATN_X1 subcircuit of an extracted netlist
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpiceError(f"cannot read the parasitics netlist {path}: {error}") from None
    capacitors, inside, ended = [], False, False
    for number, line in netlist.logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].upper() == SCHEMATIC.stem:
            inside = True
        elif inside and keyword == ".ends":
            ended = True
            break
        elif inside and keyword[0] == "c":
            value = farads(words[3]) if len(words) == 4 else None
            if value is None:
                raise SpiceError(f"{path} line {number}: '{line.strip()[:60]}' is not "
                                f"'Cname net net value' with a positive value")
            capacitors.append((words[0], words[1], words[2], value, number))
        elif inside and keyword[0] not in "mx":
            raise SpiceError(f"{path} line {number}: {words[0]} is neither a device nor a "
                            f"capacitor, so it cannot be carried over")
    if not ended:
        raise SpiceError(f"{path} holds no complete .subckt {SCHEMATIC.stem}")
    if not capacitors:
        raise SpiceError(f"{path}: .subckt {SCHEMATIC.stem} holds no capacitor")
    return capacitors


def with_parasitics(text, capacitors, source):
    # Capacitors go in before .ENDS, on the sizing's own spelling of each net.
    # Node 0 is global ground and needs no net of the cell.
    nets = {"0": "0"}
    for _, line in netlist.logical_lines(text):
        words = line.split()
        if words and words[0].upper() == ".SUBCKT":
            nets |= {word.lower(): word for word in words[2:]}
        elif words and words[0][:1].upper() == "M":
            nets |= {word.lower(): word for word in words[1:5]}
    added = [f"* parasitic capacitors of {source}"]
    for name, first, second, value, number in capacitors:
        for net in (first, second):
            if net.lower() not in nets:
                raise SpiceError(f"{source} line {number}: {name} connects net {net}, which the "
                                f"sizing's {SCHEMATIC.stem} lacks")
        added.append(f"{name} {nets[first.lower()]} {nets[second.lower()]} {value:.6g}")
    lines = text.splitlines()
    ends = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == ".ENDS"]
    if not ends:
        raise SpiceError(f"{SCHEMATIC} has no .ENDS for the parasitic capacitors")
    lines[ends[-1]:ends[-1]] = added
    return "\n".join(lines) + "\n"


# ---- capture -----------------------------------------------------

def capture_deck(header, netlist, ports, pulse_ps=PULSE_PS):
    # Four copies capture a new bit through an ideal pulse, with one D pin
    # or the largest Liberty load on QN; a fifth is transparent for D to CE.
    rise = PRESET_NS
    fall = rise + pulse_ps / 1000
    edge = EDGE_PS / 1000
    stop = fall + SETTLE_NS
    pulse = (f"pwl(0 0 {rise - edge / 2:.6g}n 0 {rise + edge / 2:.6g}n {{vdd}} "
             f"{fall - edge / 2:.6g}n {{vdd}} {fall + edge / 2:.6g}n 0)")
    data_rise = DATA_AT_NS
    data_fall = DATA_AT_NS + DATA_GAP_NS
    toggle = (f"pwl(0 0 {data_rise:.6g}n 0 {data_rise + edge:.6g}n {{vdd}} "
              f"{data_fall:.6g}n {{vdd}} {data_fall + edge:.6g}n 0)")

    def copy(name, data, gate, output):
        nodes = {"D": data, "G": gate, "QN": output, "VDD": "supply", "VSS": "0"}
        return f"{name} {' '.join(nodes[port.upper()] for port in ports)} HLATN_X1"

    lines = ["* HLATN_X1 capture through an ideal pulse, schematic sizing",
             "* ------------------------------------------------------------------",
             "* capture.sp : C1 and C2 settled before the pulse closes",
             "* ------------------------------------------------------------------",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "vsupply supply 0 {vdd}",
             f"vg g 0 {pulse}",
             "vhigh high 0 {vdd}",
             "vlow  low  0 0",
             f"vtoggle toggle 0 {toggle}"]
    saved = ["v(g)", "v(toggle)"]
    for data, stored in (("high", 0), ("low", 1)):
        for load in ("pin", "max"):
            name = f"x{data}_{load}"
            lines.append(copy(name, data, "g", f"q{data}_{load}"))
            levels = {"B1": stored, "B2": stored, "C1": stored, "C2": stored, "CE": 1 - stored}
            lines.append(".ic " + " ".join(f"v({name}.{node.lower()})={'{vdd}' if level else 0}"
                                           for node, level in levels.items()))
            if load == "pin":
                lines.append(copy(f"xload_{data}", f"q{data}_{load}", "low", f"open_{data}"))
            else:
                lines.append(f"cload_{data} q{data}_{load} 0 {MAX_LOAD_PF:g}p")
            saved += [f"v({name}.c1)", f"v({name}.c2)", f"v(q{data}_{load})"]
    lines.append(copy("xopen", "toggle", "high", "qopen"))
    lines.append(copy("xload_open", "qopen", "low", "open_open"))
    saved += ["v(xopen.ce)", "v(xopen.b2)"]
    lines += strike.control_lines(strike.OPTIONS, saved, STEP_NS, max(stop, data_fall + SETTLE_NS))
    return "\n".join(lines) + "\n"


def settled_at(time_points, values, level, vdd, closes):
    # as the chain bench takes it
    try:
        return chain.settled_at(time_points, values, level, vdd, closes)
    except chain.ChainError as error:
        raise SpiceError(f"{error}, so the deck did not preset it") from None


def capture_figures(data, vdd, pulse_ps=PULSE_PS):
    time_points = data["time"] * 1e9
    closes = crossing(time_points, data["v(g)"], vdd / 2, "fall")
    figures = {}
    for name, level in (("high", 1), ("low", 0)):
        for load in ("pin", "max"):
            copy = f"x{name}_{load}"
            settled = max(settled_at(time_points, data[f"v({copy}.{node})"], level, vdd, closes)
                          for node in ("c1", "c2"))
            figures[f"settled_{name}_{load}_ps"] = (settled - PRESET_NS) * 1000
            figures[f"margin_{name}_{load}_ps"] = (closes - settled) * 1000
    figures["margin_ps"] = min(value for key, value in figures.items() if key.startswith("margin_"))

    # D to CE through the filtered path, with G high
    opens = crossing(time_points, data["v(g)"], vdd / 2, "rise")
    delays = {}
    for edge, ce_edge, at in (("rise", "fall", DATA_AT_NS), ("fall", "rise", DATA_AT_NS + DATA_GAP_NS)):
        data_at = crossing(time_points, data["v(toggle)"], vdd / 2, edge, at - 0.1)
        try:
            ce_at = crossing(time_points, data["v(xopen.ce)"], vdd / 2, ce_edge, data_at)
        except SpiceError:
            ce_at = math.inf
        delays[edge] = (ce_at - data_at) * 1000
    figures["d_to_ce_ps"] = max(delays.values())

    # A captured 1 makes QN fall, so the next stage sees D fall, and the
    # pulse must close before that fall has passed its filtered path.
    races = []
    for name, qn_edge, next_edge in (("high", "fall", "fall"), ("low", "rise", "rise")):
        try:
            qn_at = crossing(time_points, data[f"v(q{name}_pin)"], vdd / 2, qn_edge, opens)
        except SpiceError:
            qn_at = math.inf
        figures[f"g_to_qn_{name}_ps"] = (qn_at - opens) * 1000
        races.append(figures[f"g_to_qn_{name}_ps"] + delays[next_edge])
    # a latch that never switches QN has no window at all
    figures["race_ps"] = -math.inf if math.isinf(max(races)) else min(races)
    figures["race_margin_ps"] = figures["race_ps"] - pulse_ps
    settled = max(value for key, value in figures.items() if key.startswith("settled_"))
    figures["window_ps"] = -math.inf if math.isinf(settled) else figures["race_ps"] - settled
    figures["settled_ps"] = settled
    middle = (figures["race_ps"] + settled) / 2
    finite = math.isfinite(figures["window_ps"]) and middle > 0
    figures["window_share"] = figures["window_ps"] / middle if finite else -math.inf
    return figures


def capture(cdl, corner, folder, pulse_ps=PULSE_PS):
    subckt = strike.read_subckt(cdl, "HLATN_X1")
    spice = folder / "HLATN_X1.spice"
    write_text(spice, subckt.text)
    header = folder / "header.sp"
    write_text(header, "\n".join(model_lines(corner)) + "\n")
    run_ngspice(folder, capture_deck(header, spice, subckt.ports, pulse_ps))
    data = strike.read_waves(folder / "out.txt")
    missing = [vector for vector in capture_vectors() if vector not in data]
    if missing:
        raise SpiceError(f"{folder / 'out.txt'}: no column {', '.join(missing)}")
    return capture_figures(data, corner.vdd, pulse_ps)


def corner_prefixes(corners):
    # typ_1p20V_25C gives typ
    prefixes = {corner: corner.split("_")[0] for corner in corners}
    if len(set(prefixes.values())) < len(prefixes):
        raise SpiceError(f"the capture corners {', '.join(corners)} share a prefix")
    return prefixes


def capture_row(by_corner):
    # One corner keeps its figures as they are. Several get a corner
    # prefix, and the figures of the table are the worst corner's.
    if len(by_corner) == 1:
        return dict(next(iter(by_corner.values())))
    row = {}
    for corner, prefix in corner_prefixes(by_corner).items():
        row |= {f"{prefix}_{key}": value for key, value in by_corner[corner].items()}
    for key in ("margin_ps", "race_margin_ps", "window_ps", "window_share"):
        row[key] = min(figures[key] for figures in by_corner.values())
    row["d_to_ce_ps"] = max(figures["d_to_ce_ps"] for figures in by_corner.values())
    return row


def capture_vectors():
    vectors = ["v(g)", "v(toggle)", "v(xopen.ce)"]
    for name in ("high", "low"):
        vectors += [f"v(q{name}_pin)"]
        for load in ("pin", "max"):
            vectors += [f"v(x{name}_{load}.c1)", f"v(x{name}_{load}.c2)"]
    return vectors


# ---- study -------------------------------------------------------

def reference_ceilings(headers, work, workers):
    reference = strike.prepare("LATN_X1", REFERENCE, work / "LATN_X1")
    found, ceilings, _ = strike.strike_all([reference], headers, work / "LATN_X1", workers,
                                           report=lambda line: None)
    for corner, value in ceilings.items():
        least = strike.least(strike.at_bound(reference.latch, found["LATN_X1", corner]))[0]
        print(f"{corner}: latn_min_fc = {least:.4g}, ceiling_fc = {value:g}, "
              f"target {MARGIN * value:g} fC", flush=True)
    return ceilings


def strike_figures(cdl, headers, ceilings, folder, workers, nets):
    target = strike.prepare("HLATN_X1", cdl, folder, nets)
    found, _, failed = strike.strike_all([target], headers, folder, workers,
                                         ceilings=ceilings, report=lambda line: None)
    write_text(folder / "strike.csv", strike.report_rows([target], headers, found, failed))
    figures = {}
    for corner in headers:
        charges = strike.at_bound(target.latch, found["HLATN_X1", corner])
        value, case = strike.least(charges)
        short = corner.split("_")[0]
        figures[f"{short}_weakest_fc"] = value
        figures[f"{short}_weakest"] = f"{case.net.upper()} {case.sense} {case.state()}"
        figures[f"{short}_upsets"] = len(failed["HLATN_X1", corner])
        figures[f"{short}_below_target"] = sum(1 for charge in charges.values()
                                               if charge <= MARGIN * ceilings[corner])
    return figures


def row_text(row):
    return " ".join(f"{key}={value:.4g}" if isinstance(value, float) else f"{key}={value}"
                    for key, value in row.items())


# columns of the datasheet table: heading, key, format
COLUMNS = (("sizing",             "sizing",         "{}"),
           ("area (um2)",         "area_um2",       "{:.2f}"),
           ("weakest typ (fC)",   "typ_weakest_fc", "{:.0f}"),
           ("weakest slow (fC)",  "slow_weakest_fc", "{:.0f}"),
           ("weakest case",       "slow_weakest",   "{}"),
           ("capture (ps)",       "margin_ps",      "{:.0f}"),
           ("race (ps)",          "race_margin_ps", "{:.0f}"),
           ("D to CE (ps)",       "d_to_ce_ps",     "{:.0f}"))


def rst_table(rows, command):
    head = [heading for heading, _, _ in COLUMNS]
    cells = [[form.format(row[key]) if key in row else "-" for _, key, form in COLUMNS]
             for row in rows]
    lines = [".. HLATN_X1 sizings, generated by", f".. {command}", "", simple_table(head, cells)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="HLATN_X1 sizings by strike, capture margin and area")
    parser.add_argument("sizings", nargs="*", help="names of SIZINGS (default: all)")
    parser.add_argument("--config", default=strike.CONFIG)
    parser.add_argument("--work", default="build/sizing")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--capture-only", action="store_true")
    parser.add_argument("--nets", help="HLATN_X1 nets to strike, comma-separated (default: all)")
    parser.add_argument("--rst", help="write the table of sizings for the datasheet")
    parser.add_argument("--capture-corner", action="append", default=[],
                        help=f"corner of the capture run, once a corner (default: {SLOW}); "
                             "with several, the figures get a corner prefix")
    parser.add_argument("--pulse-ps", type=float, default=PULSE_PS,
                        help="width of the ideal pulse at 50%% of VDD, at every capture corner; "
                             "the settled time is the capture bound only if the pulse outlasts it")
    parser.add_argument("--parasitics", metavar="NETLIST",
                        help="add the capacitors of an extracted HLATN_X1 to every sizing before "
                             "its capture and strike runs; an approximation, because a resized "
                             "cell's wiring differs from the drawn one")
    options = parser.parse_intermixed_args(argv)
    argv = sys.argv[1:] if argv is None else list(argv)
    work = Path(options.work)
    names = options.sizings or list(SIZINGS)
    nets = options.nets.split(",") if options.nets else None
    try:
        unknown = [name for name in names if name not in SIZINGS]
        if unknown:
            raise SpiceError(f"no sizing {', '.join(unknown)}")
        template = SCHEMATIC.read_text()
        capacitors = read_parasitics(options.parasitics) if options.parasitics else []
        corners = {corner.name: corner for corner, _ in read_config(options.config)[0]}
        wanted = options.capture_corner or [SLOW]
        twice = sorted({name for name in wanted if wanted.count(name) > 1})
        if twice:
            raise SpiceError(f"--capture-corner names {', '.join(twice)} twice")
        unknown = [name for name in wanted if name not in corners]
        if unknown:
            raise SpiceError(f"{options.config} has no corner {', '.join(unknown)}")
        chosen = [corners[name] for name in wanted]
        prefixes = corner_prefixes(wanted)
        headers = strike.study_corners(options.config, [], work)
        ceilings = {} if options.capture_only else reference_ceilings(headers, work, options.workers)

        rows = []
        for name in names:
            devices = SIZINGS[name]
            folder = work / name
            cdl = folder / "HLATN_X1.cdl"
            text = schematic_text(devices, template)
            if capacitors:
                text = with_parasitics(text, capacitors, options.parasitics)
            write_text(cdl, text)
            row = {"sizing": name, "area_um2": device_area(devices)}
            by_corner = {}
            for corner in chosen:
                place = folder / ("capture" if len(chosen) == 1 else f"capture_{prefixes[corner.name]}")
                by_corner[corner.name] = capture(cdl, corner, place, options.pulse_ps)
            row |= capture_row(by_corner)
            if not options.capture_only:
                row["nets"] = options.nets or "all"
                row |= strike_figures(cdl, headers, ceilings, folder, options.workers, nets)
            rows.append(row)
            print(row_text(row), flush=True)
        write_text(work / "sizing.txt", "\n".join(row_text(row) for row in rows) + "\n")
        if options.rst:
            write_text(options.rst, rst_table(rows, "python3 benches/sizing.py " + " ".join(argv)))
    except (SpiceError, strike.StrikeError, OSError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
