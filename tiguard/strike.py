# ------------------------------------------------------------------
# strike.py : single-net charge strikes on latches, by bisection
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

import numpy as np

from tiguard import spice
from tiguard.bench import BenchError, corner_settings, print_figures
from tiguard.spice import SpiceError, read_wrdata_file, run_ngspice, value_at
from tiguard.files import write_text
from tiguard.netlist import MODELS, logical_lines
from tiguard.rst import simple_table

TR_PS          = 20.0
TF_PS          = 200.0
STRIKE_AT      = 0.2
BEFORE_AT      = 0.1
JUDGE_AFTER    = 5.0
STOP_SLACK     = 0.05
MAX_STEP       = 0.01
STEPS          = 12
OUTPUT_SHARE   = 0.5
STORAGE_SHARE  = 0.1
HELD_SHARE     = 0.1
CEILING_FACTOR = 10
CEILING_GRID   = 10.0
TRIES          = (1.0, 0.5, 0.25)
OPTIONS        = "noinit klu method=gear reltol=1e-4"
SUPPLIES       = ("vdd", "vss")
SENSES         = {"n": "fall", "p": "rise"}
KIT_CDL        = "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
CONFIG         = "signoff/central.limits.toml"


class StrikeError(BenchError):
    pass


# ---- latches -----------------------------------------------------

@dataclass(frozen=True)
class Latch:
    name:     str
    label:    str
    data:     str
    enable:   str
    output:   str
    inverted: bool
    storage:  tuple
    bound_fc: float

    def level(self, node, stored):
        # a storage node follows the stored bit or its complement
        follows = dict(self.storage)[node]
        return stored if follows else 1 - stored

    def output_level(self, stored):
        return 1 - stored if self.inverted else stored


# The enable of each latch is transparent high, so G = 0 holds.
LATCHES = {
    "LATN_X1":       Latch("LATN_X1", "latn", "D", "G", "QN", True,
                           (("B", True), ("BN", False), ("C", True)), 500.0),
    "HLATN_X1":      Latch("HLATN_X1", "hlatn", "D", "G", "QN", True,
                           (("B1", True), ("B2", True), ("C1", True), ("C2", True), ("CE", False)),
                           1000.0),
    "sg13g2_dlhq_1": Latch("sg13g2_dlhq_1", "kit", "D", "GATE", "Q", False,
                           (("qint", True), ("qint_b", False)), 500.0),
}
REFERENCE = "LATN_X1"
HARDENED  = "HLATN_X1"


@dataclass(frozen=True)
class Case:
    net:    str
    sense:  str
    stored: int
    data:   int

    def state(self):
        return f"s{self.stored}d{self.data}"


# ---- netlist -----------------------------------------------------

@dataclass
class Subckt:
    name:    str
    ports:   list
    devices: list
    text:    str

    def nets(self):
        found = {port.lower() for port in self.ports}
        for _, nodes, _ in self.devices:
            found.update(node.lower() for node in nodes)
        return found


def read_subckt(path, name):
    # The kit's MOS models are subcircuits, so M devices become X calls.
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise StrikeError(f"cannot read the netlist {path}: {error}") from None
    body, ports, inside = [], None, False
    for _, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word for word in words[2:] if "=" not in word]
            inside = True
            body = [f".subckt {name} {' '.join(ports)}"]
            continue
        if not inside:
            continue
        if keyword == ".ends":
            body.append(".ends")
            break
        body.append(line)
    else:
        if inside:
            raise StrikeError(f"{path}: .subckt {name} has no .ends")
        raise StrikeError(f"{path} holds no .subckt {name}")

    devices, converted = [], [body[0]]
    for line in body[1:-1]:
        words = line.split()
        first = words[0][0].lower()
        if first in "mx":
            model = words[5].upper() if len(words) > 5 else ""
            if model not in MODELS:
                raise StrikeError(f"{path}: {name} line '{line.strip()[:60]}' is not an "
                                  f"sg13_lv device; flatten the cell")
            devices.append((words[0], tuple(words[1:5]), MODELS[model]))
            line = "X" + line.lstrip()[1:] if first == "m" else line
        converted.append(line)
    converted.append(".ends")
    if not devices:
        raise StrikeError(f"{path}: {name} has no sg13_lv device")
    return Subckt(name, ports, devices, "\n".join(converted) + "\n")


def struck_nets(latch, subckt):
    # every net with diffusion but the supplies and the inputs, in the senses its diffusion gives
    ports = {port.lower() for port in subckt.ports}
    for pin in (latch.data, latch.enable, latch.output, *SUPPLIES):
        if pin.lower() not in ports:
            raise StrikeError(f"{subckt.name} has no port {pin}")
    nets = subckt.nets()
    for node, _ in latch.storage:
        if node.lower() not in nets:
            raise StrikeError(f"{subckt.name} lacks the storage net {node}")

    # nets keep the netlist's spelling; ngspice and the lookups ignore case
    kinds, spelling = {}, {}
    for _, (drain, _, source, _), kind in subckt.devices:
        for net in (drain, source):
            kinds.setdefault(net.lower(), set()).add(kind)
            spelling.setdefault(net.lower(), net)
    skipped = {latch.data.lower(), latch.enable.lower(), *SUPPLIES}
    if latch.output.lower() not in kinds:
        raise StrikeError(f"{subckt.name}: the output {latch.output} touches no diffusion")
    return {spelling[net]: tuple(SENSES[kind] for kind in sorted(kinds[net]))
            for net in sorted(kinds) if net not in skipped}


def cases_for(latch, nets, only=None):
    if only:
        spelling = {net.lower(): net for net in nets}
        missing = [net for net in only if net.lower() not in spelling]
        if missing:
            raise StrikeError(f"{latch.name} lacks the net {', '.join(missing)}, "
                              f"or it has no diffusion")
        nets = {spelling[net.lower()]: nets[spelling[net.lower()]] for net in only}
    return [Case(net, sense, stored, data)
            for net, senses in nets.items() for sense in senses
            for stored in (0, 1) for data in (stored, 1 - stored)]


# ---- deck --------------------------------------------------------

def peak_current(charge_fc):
    # I0 of I0 (exp(-t/tf) - exp(-t/tr)), whose integral is I0 (tf - tr)
    return charge_fc * 1e-15 / ((TF_PS - TR_PS) * 1e-12)


def strike_source(name, node, sense, charge_fc, at_ns):
    # A current source drives from its first node through itself to its second.
    ends = f"{node} 0" if sense == "fall" else f"0 {node}"
    return (f"{name} {ends} exp(0 {peak_current(charge_fc):.9g} "
            f"{at_ns:g}n {TR_PS:g}p {at_ns:g}n {TF_PS:g}p)")


def node_vectors(latch, k):
    return [f"v(out{k})"] + [f"v(x{k}.{node.lower()})" for node, _ in latch.storage]


def deck_text(latch, subckt, header, netlist, corner, runs):
    stop = STRIKE_AT + JUDGE_AFTER + STOP_SLACK
    fixed = {latch.enable.lower(): "hold", "vdd": "supply", "vss": "0"}
    lines = [f"* {latch.name} strikes at {corner}, {len(runs)} copies",
             "* ------------------------------------------------------------------",
             "* deck.sp : one struck net a copy, judged 5 ns after the strike",
             "* ------------------------------------------------------------------",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "",
             "vsupply supply 0 {vdd}",
             "vhold   hold   0 0",
             "vdata0  data0  0 0",
             "vdata1  data1  0 {vdd}",
             ""]
    saved = []
    for k, (case, charge) in enumerate(runs):
        roles = fixed | {latch.data.lower(): f"data{case.data}", latch.output.lower(): f"out{k}"}
        nodes = [roles.get(port.lower(), f"open{k}_{port.lower()}") for port in subckt.ports]
        outer = {port.lower(): node for port, node in zip(subckt.ports, nodes)}
        levels = [(f"out{k}", latch.output_level(case.stored))]
        levels += [(f"x{k}.{node.lower()}", latch.level(node, case.stored))
                   for node, _ in latch.storage]
        levels = " ".join(f"v({node})={'{vdd}' if level else 0}" for node, level in levels)
        struck = outer.get(case.net.lower(), f"x{k}.{case.net.lower()}")
        lines += [f"* {case.net} {case.sense} {case.state()} {charge:.6g} fC",
                  f"x{k} {' '.join(nodes)} {subckt.name}",
                  f".ic {levels}",
                  strike_source(f"istrike{k}", struck, case.sense, charge, STRIKE_AT)]
        saved += node_vectors(latch, k)
    return "\n".join(lines + [""] + control_lines(OPTIONS, saved, MAX_STEP, stop)) + "\n"


def control_lines(options, saved, step_ns, stop_ns):
    # one transient, its saved vectors written to out.txt
    return [f".option {options}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(saved)}",
            f"tran {step_ns:g}n {stop_ns:.6g}n",
            f"wrdata out.txt {' '.join(saved)}",
            "quit",
            ".endc",
            ".end"]


# ---- judgement ---------------------------------------------------

def upset(output_before, output_after, storage_before, storage_after, vdd):
    # QN off by more than VDD/2, or a storage node off by more than 10% of VDD
    if len(storage_before) != len(storage_after):
        raise StrikeError(f"{len(storage_before)} storage values before the strike "
                          f"but {len(storage_after)} after")
    values = [output_before, output_after, *storage_before, *storage_after]
    if not all(math.isfinite(value) for value in values):
        raise StrikeError("a node value around the strike is not a finite number")
    if abs(output_after - output_before) > OUTPUT_SHARE * vdd:
        return True
    return any(abs(after - before) > STORAGE_SHARE * vdd
               for before, after in zip(storage_before, storage_after))


def read_waves(path):
    try:
        data = read_wrdata_file(path)
    except SpiceError as error:
        raise StrikeError(str(error)) from None
    for name, values in data.items():
        if not np.all(np.isfinite(values)):
            raise StrikeError(f"{path}: column {name} holds a value that is not finite")
    return data


def judge_runs(latch, runs, data, vdd, path):
    time_points = data["time"] * 1e9
    judged = STRIKE_AT + JUDGE_AFTER
    if time_points[-1] < judged:
        raise StrikeError(f"{path}: waveforms end at {time_points[-1]:.4g} ns, "
                          f"before the judgement at {judged:.4g} ns")
    outcomes = []
    for k, (case, charge) in enumerate(runs):
        vectors = node_vectors(latch, k)
        missing = [vector for vector in vectors if vector not in data]
        if missing:
            raise StrikeError(f"{path}: no column {', '.join(missing)}")
        before = [value_at(time_points, data[vector], BEFORE_AT) for vector in vectors]
        after = [value_at(time_points, data[vector], judged) for vector in vectors]

        # each copy must hold its state before it is struck
        expected = [latch.output_level(case.stored)]
        expected += [latch.level(node, case.stored) for node, _ in latch.storage]
        for vector, value, level in zip(vectors, before, expected):
            if abs(value - level * vdd) > HELD_SHARE * vdd:
                raise StrikeError(f"{path}: copy {k} ({case.net} {case.state()}) has {vector} at "
                                  f"{value:.4g} V before the strike, not near {level * vdd:.4g} V")
        outcomes.append(upset(before[0], after[0], before[1:], after[1:], vdd))
    return outcomes


def simulate(latch, subckt, header, netlist, corner, vdd, runs, folder):
    try:
        run_ngspice(folder, deck_text(latch, subckt, header, netlist, corner, runs))
    except SpiceError as error:
        raise StrikeError(str(error)) from None
    return judge_runs(latch, runs, read_waves(folder / "out.txt"), vdd, folder / "out.txt")


# ---- bisection ---------------------------------------------------

def bisect(latch, subckt, header, netlist, corner, vdd, cases, folder):
    # Returns the least charge found to upset each case, or None where the bound holds.
    bound = latch.bound_fc
    upsets = simulate(latch, subckt, header, netlist, corner, vdd,
                      [(case, bound) for case in cases], folder)
    low = {case: 0.0 for case in cases}
    high = {case: bound for case in cases}
    active = [case for case, hit in zip(cases, upsets) if hit]
    for _ in range(STEPS):
        if not active:
            break
        runs = [(case, (low[case] + high[case]) / 2) for case in active]
        for (case, charge), hit in zip(runs, simulate(latch, subckt, header, netlist,
                                                      corner, vdd, runs, folder)):
            if hit:
                high[case] = charge
            else:
                low[case] = charge
    held = {case for case, hit in zip(cases, upsets) if not hit}
    return {case: None if case in held else high[case] for case in cases}


def tries(latch, subckt, header, netlist, corner, vdd, cases, ceiling, folder):
    runs = [(case, ceiling * share) for case in cases for share in TRIES]
    hits = simulate(latch, subckt, header, netlist, corner, vdd, runs, folder)
    failed = {}
    for (case, charge), hit in zip(runs, hits):
        if hit:
            failed.setdefault(case, []).append(charge)
    return failed


def run_job(job):
    kind, latch, subckt, header, netlist, corner, vdd, cases, extra, folder = job
    if kind == "bisect":
        return kind, latch.name, corner, bisect(latch, subckt, header, netlist, corner, vdd,
                                                cases, folder)
    return kind, latch.name, corner, tries(latch, subckt, header, netlist, corner, vdd,
                                           cases, extra, folder)


# ---- figures -----------------------------------------------------

def least(charges):
    # the smallest charge and its case; a case that held the bound counts at the bound
    if not charges:
        raise StrikeError("no strike case to choose from")
    return min(((value, case) for case, value in charges.items()),
               key=lambda item: (item[0], str(item[1])))


def ceiling(least_fc):
    if not least_fc > 0:
        raise StrikeError(f"the least LATN_X1 charge {least_fc} fC is not positive")
    steps = math.ceil(CEILING_FACTOR * least_fc / CEILING_GRID - 1e-9)
    return steps * CEILING_GRID


def figure_name(text):
    return re.sub(r"[^a-z0-9_]", "_", text.lower())


def case_figures(latch, charges):
    # the least over senses, per net, stored bit and D
    figures = {}
    for case, value in charges.items():
        name = figure_name(f"{latch.name}_{case.net}_{case.state()}_fc")
        figures[name] = min(figures.get(name, math.inf), value)
    return dict(sorted(figures.items()))


def at_bound(latch, found):
    return {case: latch.bound_fc if value is None else value for case, value in found.items()}


# ---- study -------------------------------------------------------

@dataclass
class Target:
    latch:   Latch
    subckt:  Subckt
    netlist: Path
    cases:   list


def prepare(name, path, work, only=None):
    if name not in LATCHES:
        raise StrikeError(f"no strike table for {name}; the bench knows {', '.join(LATCHES)}")
    latch = LATCHES[name]
    subckt = read_subckt(path, name)
    cases = cases_for(latch, struck_nets(latch, subckt), only)
    netlist = Path(work) / f"{name}.spice"
    write_text(netlist, subckt.text)
    return Target(latch, subckt, netlist, cases)


def bisect_jobs(targets, corners, work):
    # One job, and one work folder, for each net and stored bit; HLATN_X1's first
    jobs = []
    for corner, (header, vdd) in corners.items():
        for target in targets:
            for net, stored in dict.fromkeys((case.net, case.stored) for case in target.cases):
                cases = [case for case in target.cases if (case.net, case.stored) == (net, stored)]
                folder = Path(work) / corner / target.latch.name / f"{figure_name(net)}_s{stored}"
                jobs.append(("bisect", target.latch, target.subckt, header, target.netlist,
                             corner, vdd, cases, None, folder))
    jobs.sort(key=lambda job: job[1].name != HARDENED)
    return jobs


def strike_all(targets, corners, work, workers, ceilings=None, report=print):
    # corners: name -> (header path, vdd); ceilings, where given, stand for LATN_X1's
    jobs = bisect_jobs(targets, corners, work)
    found = {}
    with Pool(workers) as pool:
        for done, (_, name, corner, result) in enumerate(pool.imap_unordered(run_job, jobs), 1):
            found.setdefault((name, corner), {}).update(result)
            report(f"strike: {done} of {len(jobs)} nets done")

        # HLATN_X1 at the ceiling, a half and a quarter of it
        failed, ceilings = {}, dict(ceilings or {})
        names = {target.latch.name for target in targets}
        if REFERENCE in names:
            for corner in corners:
                charges = at_bound(LATCHES[REFERENCE], found[REFERENCE, corner])
                ceilings[corner] = ceiling(least(charges)[0])
        jobs = []
        for corner, (header, vdd) in corners.items():
            for target in targets:
                if target.latch.name != HARDENED or corner not in ceilings:
                    continue
                for net in dict.fromkeys(case.net for case in target.cases):
                    cases = [case for case in target.cases if case.net == net]
                    folder = Path(work) / corner / target.latch.name / f"tries_{figure_name(net)}"
                    jobs.append(("tries", target.latch, target.subckt, header, target.netlist,
                                 corner, vdd, cases, ceilings[corner], folder))
        for _, name, corner, result in pool.imap_unordered(run_job, jobs):
            failed.setdefault((name, corner), {}).update(result)
    return found, ceilings, failed


def corner_figures(targets, corner, found, ceilings, failed):
    figures, notes = {}, []
    for target in targets:
        latch = target.latch
        charges = at_bound(latch, found[latch.name, corner])
        figures |= case_figures(latch, charges)
        for case, value in found[latch.name, corner].items():
            if value is None:
                notes.append(f"{latch.name} {case.net} {case.sense} {case.state()} holds "
                             f"at the {latch.bound_fc:g} fC bound")
        figures[f"{latch.label}_min_fc"] = least(charges)[0]
    if corner in ceilings:
        least_fc = figures["latn_min_fc"]
        figures["ceiling_fc"] = ceilings[corner]
        figures["ceiling_ratio"] = ceilings[corner] / least_fc
    if (HARDENED, corner) in failed:
        figures["hlatn_upsets"] = len(failed[HARDENED, corner])
    return figures, notes


def reference_holds(found, corner):
    if all(value is None for value in found[REFERENCE, corner].values()):
        raise StrikeError(f"{REFERENCE} holds every strike up to "
                          f"{LATCHES[REFERENCE].bound_fc:g} fC at {corner}, so it sets no ceiling")


def report_rows(targets, corners, found, failed):
    rows = ["cell,corner,net,sense,stored,d,charge_fc,holds_bound,fails_at"]
    for corner in corners:
        for target in targets:
            latch = target.latch
            for case in target.cases:
                value = found[latch.name, corner][case]
                charges = failed.get((latch.name, corner), {}).get(case, [])
                rows.append(f"{latch.name},{corner},{case.net},{case.sense},{case.stored},"
                            f"{case.data},{latch.bound_fc if value is None else value:.4f},"
                            f"{int(value is None)},{' '.join(f'{c:g}' for c in charges)}")
    return "\n".join(rows) + "\n"


# ---- tables ------------------------------------------------------

def rst_table(target, corners, found):
    # one row a net and sense, one column a corner, stored bit and D
    states = [f"s{stored}d{data}" for stored in (0, 1) for data in (0, 1)]
    head = ["net", "sense"] + [f"{short} {state}" for short in corners.values() for state in states]
    rows = []
    for net, sense in dict.fromkeys((case.net, case.sense) for case in target.cases):
        row = [net, sense]
        for corner in corners:
            for state in states:
                case = Case(net, sense, int(state[1]), int(state[3]))
                value = found[target.latch.name, corner].get(case, math.nan)
                row.append(f">{target.latch.bound_fc:g}" if value is None else f"{value:.1f}")
        rows.append(row)
    return simple_table(head, rows)


def rst_text(target, corners, found, command):
    short = {corner: corner.split("_")[0] for corner in corners}
    lines = [f".. {target.latch.name} critical charges in fC, generated by", f".. {command}", "",
             rst_table(target, short, found), ""]
    return "\n".join(lines)


# ---- command -----------------------------------------------------

def kit_netlist():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrikeError("PDK_ROOT is not set, so the kit latch netlist cannot be found")
    return Path(root) / KIT_CDL


def study_corners(config, names, work):
    try:
        corners = spice.read_config(config)[0]
    except SpiceError as error:
        raise StrikeError(str(error)) from None
    chosen = {}
    for corner, _ in corners:
        if names and corner.name not in names:
            continue
        header = Path(work) / corner.name / "header.sp"
        try:
            write_text(header, "\n".join(spice.model_lines(corner)) + "\n")
        except SpiceError as error:
            raise StrikeError(str(error)) from None
        chosen[corner.name] = (header, corner.vdd)
    unknown = [name for name in names if name not in chosen]
    if unknown:
        raise StrikeError(f"{config} has no corner {', '.join(unknown)}")
    return chosen


def signoff_corner():
    header, corner, vdd = corner_settings()
    return {corner: (header, vdd)}


def cell_paths(entries):
    # NAME=PATH; a bare NAME is the netlist signoff gives, and the kit latch is read in place
    paths = {}
    for entry in entries:
        name, _, path = entry.partition("=")
        if not path:
            if name == "sg13g2_dlhq_1":
                path = kit_netlist()
            elif os.environ.get("SIGNOFF_NETLIST"):
                path = os.environ["SIGNOFF_NETLIST"]
            else:
                raise StrikeError(f"{name} names no netlist and SIGNOFF_NETLIST is not set")
        paths[name] = Path(path)
    return paths


def table_files(entries, names):
    # NAME=STEM; a cell without an entry writes strike_NAME.rst
    files = {name: f"strike_{name}.rst" for name in names}
    named = set()
    for entry in entries:
        name, _, stem = entry.partition("=")
        if not re.fullmatch(r"[A-Za-z0-9_-]+", stem):
            raise StrikeError(f"--rst-name '{entry}' is not NAME=STEM, with a stem of letters, "
                              f"digits, '_' and '-' and no .rst")
        if name not in files:
            raise StrikeError(f"--rst-name '{entry}' names no cell of --cell")
        if name in named:
            raise StrikeError(f"--rst-name names {name} twice")
        named.add(name)
        files[name] = f"{stem}.rst"
    if len(set(files.values())) < len(files):
        raise StrikeError(f"two cells would write the same table: {', '.join(sorted(files.values()))}")
    return files


def run(options):
    work = Path(options.work or os.environ.get("SIGNOFF_DIR") or "build/strike")
    if options.corner or not os.environ.get("SIGNOFF_CORNER"):
        corners = study_corners(options.config, options.corner, work)
    else:
        corners = signoff_corner()
    only = [net for net in options.nets.split(",") if net] if options.nets else None
    paths = cell_paths(options.cell)
    if options.rst_name and not options.rst:
        raise StrikeError("--rst-name needs --rst, the folder of the tables")
    tables = table_files(options.rst_name, paths)
    targets = [prepare(name, path, work, only if name == HARDENED else None)
               for name, path in paths.items()]

    found, ceilings, failed = strike_all(targets, corners, work, options.workers,
                                         report=lambda line: print(line, file=sys.stderr))
    write_text(work / "strike.csv", report_rows(targets, corners, found, failed))
    if options.rst:
        command = "python3 -m tiguard.strike " + " ".join(options.argv)
        for target in targets:
            write_text(Path(options.rst) / tables[target.latch.name],
                       rst_text(target, corners, found, command))
    for corner in corners:
        figures, notes = corner_figures(targets, corner, found, ceilings, failed)
        if len(corners) > 1:
            print(f"# {corner}")
        print_figures(figures)
        for note in notes:
            print(f"strike: {note}", file=sys.stderr)
        if REFERENCE in {target.latch.name for target in targets}:
            reference_holds(found, corner)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tiguard.strike",
                                     description="critical charge of every net of a latch")
    parser.add_argument("--cell", action="append", required=True,
                        help="NAME=NETLIST, once a cell; LATN_X1 sets the ceiling")
    parser.add_argument("--config", default=CONFIG, help="corners, outside signoff")
    parser.add_argument("--corner", action="append", default=[], help="one corner of the config")
    parser.add_argument("--nets", help="HLATN_X1 nets to strike, comma-separated (default: all)")
    parser.add_argument("--work", help="run folders (default: SIGNOFF_DIR or build/strike)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--rst", help="folder for the tables of critical charge, one file a cell")
    parser.add_argument("--rst-name", action="append", default=[], metavar="NAME=STEM",
                        help="file name of a cell's table, without .rst (default: strike_NAME)")
    options = parser.parse_args(argv)
    options.argv = sys.argv[1:] if argv is None else list(argv)
    try:
        run(options)
    except BenchError as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
