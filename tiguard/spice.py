# ------------------------------------------------------------------
# spice.py : ngspice decks, runs, waveforms and measurements
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tiguard.netlist import logical_lines

DELAY_AT  = 0.5
SLEW_LOW  = 0.2
SLEW_HIGH = 0.8
OSDI      = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float


# ---- configuration -----------------------------------------------

def read_config(path):
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
        for include in ([config["include"]] if "include" in config else []):
            config = {**tomllib.loads(Path(include).read_text()), **config}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"cannot read configuration {path}: {error}") from error
    corners = []
    for entry in config.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
            libs = entry["lib"]
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: corner {entry.get('name', '?')} lacks {error}") from error
        if len(libs) != 1:
            raise SpiceError(f"{path}: corner {corner.name} names {len(libs)} Liberty files, not one")
        corners.append((corner, Path(libs[0]).name))
    if not corners:
        raise SpiceError(f"{path}: no corner")
    cells = config.get("library", {}).get("cells", [])
    return corners, cells


# ---- decks -------------------------------------------------------

def kit_folder(name):
    folder = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice" / name
    if not folder.is_dir():
        raise SpiceError(f"the kit's ngspice {name} are not at {folder}; is PDK_ROOT set?")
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


def subckt_ports(path, name):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{name}: cannot read the extracted netlist {path}") from error
    for _, line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise SpiceError(f"{name}: {path} has no .subckt {name}")


def cell_ports(path, name, expected):
    # the subcircuit's ports in its own order, which must be the expected ones
    ports = [word.upper() for word in subckt_ports(path, name) if "=" not in word]
    if sorted(ports) != sorted(expected):
        raise SpiceError(f"{name} in {path} has ports {' '.join(ports)}, not {' '.join(expected)}")
    return ports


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
        raise SpiceError(f"ngspice failed in {folder}: {detail}")
    return text


# ---- ngspice output ----------------------------------------------

def read_wrdata(text):
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError("ngspice wrote no data")
    names = lines[0]
    if names[0] != "time":
        raise SpiceError(f"ngspice data has no time column: {' '.join(names[:3])}")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise SpiceError(f"ngspice data line {number} has {len(words)} fields, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise SpiceError(f"ngspice data line {number}: {error}") from error
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise SpiceError("ngspice data time is not increasing")
    return {name: table[:, k] for k, name in enumerate(names)}


def read_wrdata_file(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise SpiceError(f"ngspice wrote no waveform file {path}") from None
    try:
        return read_wrdata(text)
    except SpiceError as error:
        raise SpiceError(f"{path}: {error}") from None


def read_printed(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([\w().\[\]@:]+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise SpiceError(f"ngspice printed {line.strip()!r}, which is not a number") from error
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SpiceError(f"ngspice printed no value for {', '.join(missing[:3])}")
    return [found[name.lower()] for name in names]


# ---- waveform measurement ----------------------------------------

def crossing(time_points, values, level, edge, after=-math.inf, before=math.inf):
    # First crossing of level in the direction of edge inside the window.
    time_points = np.asarray(time_points, dtype=float)
    values = np.asarray(values, dtype=float)
    if time_points.size < 2 or time_points.size != values.size:
        raise SpiceError("waveform has fewer than two points or unequal lengths")
    below = values < level
    if edge == "rise":
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    elif edge == "fall":
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    else:
        raise SpiceError(f"unknown edge {edge!r}")
    for k in hits:
        v0, v1 = values[k], values[k + 1]
        t0, t1 = time_points[k], time_points[k + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after <= when <= before:
            return float(when)
    raise SpiceError(f"no {edge} crossing of {level:.4g} V between {after:.4g} and {before:.4g} ns")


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


def window_energy(time_points, supply, vdd, start, end):
    # Supply energy in a window, less the leakage drawn at its two ends.
    leak_before = value_at(time_points, supply, start)
    leak_after = value_at(time_points, supply, end)
    charge = integral(time_points, supply, start, end)
    charge -= (leak_before + leak_after) / 2 * (end - start)
    return vdd * charge * 1e-9
