#!/usr/bin/env python3
# ------------------------------------------------------------------
# spacing.py : listed node pair distances per cell
# ------------------------------------------------------------------

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tiguard import decks  # noqa: E402
from tiguard.netlist import NetlistError, parse_pairs  # noqa: E402

CATEGORIES = ("short", "missing")
DECK       = decks.Deck("spacing", Path(__file__).with_suffix(".drc"), CATEGORIES, None, "short")
WORD       = re.compile(r"\w+", re.ASCII)
NUMBER     = r"\d+\.\d+"

RESULT_LINES = {
    "cell":       re.compile(r"cell (\S+) (match|mismatch)"),
    "missing":    re.compile(r"missing (\S+) (.+)"),
    "pair":       re.compile(rf"pair (\S+) (\S+) (\d+) ({NUMBER}) (short|kept)"),
    "unmeasured": re.compile(r"unmeasured (\S+) (\S+) (\d+)"),
    "end":        re.compile(r"end (\d+)"),
}


@dataclass(frozen=True)
class Job:
    cell:      decks.Cell
    schematic: Path
    pairs:     tuple


@dataclass
class Outcome:
    matched:   bool
    missing:   dict = field(default_factory=dict)
    distances: dict = field(default_factory=dict)
    short:     int = 0


# ---- pair lists --------------------------------------------------

def read_job(cell, schematic, pairs_path):
    try:
        pairs = parse_pairs(pairs_path, cell.name)
    except NetlistError as error:
        raise decks.DeckError(str(error)) from error
    except (OSError, UnicodeDecodeError) as error:
        raise decks.DeckError(f"{cell.name}: cannot read pair list {pairs_path} ({error})") from error
    if not pairs:
        raise decks.DeckError(f"{cell.name}: pair list {pairs_path} lists no pair")

    seen = {}
    for first, second, distance, number in pairs:
        if not (WORD.fullmatch(first) and WORD.fullmatch(second)):
            raise decks.DeckError(f"{cell.name}: {pairs_path} line {number} names a node that "
                                  f"is not letters, digits and underscores")
        if (first, second) in seen:
            raise decks.DeckError(f"{cell.name}: {pairs_path} line {number} repeats the pair "
                                  f"of line {seen[first, second]}")
        seen[first, second] = number

    if not Path(schematic).is_file():
        raise decks.DeckError(f"{cell.name}: cannot read schematic {schematic}")
    return Job(cell, Path(schematic), tuple(pairs))


# ---- results -----------------------------------------------------

def parse_results(path, job):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError as error:
        raise decks.DeckError(f"{job.cell.name}: results {path} were not written") from error
    except (OSError, UnicodeDecodeError) as error:
        raise decks.DeckError(f"{job.cell.name}: cannot read results {path} ({error})") from error

    parsed = []
    for number, line in enumerate(lines, 1):
        for kind, pattern in RESULT_LINES.items():
            match = pattern.fullmatch(line)
            if match:
                parsed.append((kind, match.groups()))
                break
        else:
            raise decks.DeckError(f"{job.cell.name}: results {path} line {number} cannot be read: {line!r}")
    return parsed


def read_results(path, job, counts):
    name   = job.cell.name
    parsed = parse_results(path, job)
    kinds  = [kind for kind, _ in parsed]

    if kinds[:1] != ["cell"] or kinds.count("cell") != 1 or parsed[0][1][0] != name:
        raise decks.DeckError(f"{name}: results {path} do not start with the cell line of {name}")
    if kinds[-1:] != ["end"] or kinds.count("end") != 1:
        raise decks.DeckError(f"{name}: results {path} end early")
    if int(parsed[-1][1][0]) != len(job.pairs):
        raise decks.DeckError(f"{name}: results {path} hold {parsed[-1][1][0]} pairs, "
                              f"the list holds {len(job.pairs)}")

    outcome = Outcome(parsed[0][1][1] == "match")
    listed  = {node for first, second, _, _ in job.pairs for node in (first, second)}
    for kind, words in parsed:
        if kind == "missing":
            if words[0] not in listed or words[0] in outcome.missing:
                raise decks.DeckError(f"{name}: results {path} report node {words[0]} out of the list")
            outcome.missing[words[0]] = words[1]

    answers = [(kind, words) for kind, words in parsed if kind in ("pair", "unmeasured")]
    if len(answers) != len(job.pairs):
        raise decks.DeckError(f"{name}: results {path} answer {len(answers)} of {len(job.pairs)} pairs")

    for (kind, words), (first, second, distance, number) in zip(answers, job.pairs):
        if tuple(words[:3]) != (first, second, str(distance)):
            raise decks.DeckError(f"{name}: results {path} answer {' '.join(words[:2])} "
                                  f"where line {number} of the list asks for {first} {second}")
        if kind == "unmeasured":
            if first not in outcome.missing and second not in outcome.missing:
                raise decks.DeckError(f"{name}: results {path} leave {first} {second} "
                                      f"unmeasured with both nodes found")
            continue
        if first in outcome.missing or second in outcome.missing:
            raise decks.DeckError(f"{name}: results {path} measure {first} {second} "
                                  f"with a node missing")
        outcome.distances[first, second] = float(words[3]) / 1000
        outcome.short += words[4] == "short"

    # The markers of the report must agree with the results.
    if counts["short"] != outcome.short or counts["missing"] != len(outcome.missing):
        raise decks.DeckError(f"{name}: report holds {counts['short']} short and "
                              f"{counts['missing']} missing markers, the results "
                              f"{outcome.short} and {len(outcome.missing)}")
    return outcome


# ---- klayout run -------------------------------------------------

def run_job(klayout, job, folder):
    name    = job.cell.name
    request = folder / f"{name}.request"
    results = folder / f"{name}.results"
    request.write_text("".join(f"{first} {second} {distance}\n"
                               for first, second, distance, _ in job.pairs))

    variables = {"schematic": job.schematic.resolve(),
                 "pairs":     request.resolve(),
                 "results":   results.resolve()}
    counts = decks.run_deck(klayout, DECK, job.cell, folder, variables)
    return read_results(results, job, counts)


def run_jobs(jobs):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise decks.DeckError("klayout is not on PATH")

    folder  = decks.run_folder(DECK.name)
    workers = max(1, min(len(jobs), len(os.sched_getaffinity(0))))

    def attempt(job):
        try:
            return run_job(klayout, job, folder)
        except decks.DeckError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = dict(zip(jobs, pool.map(attempt, jobs)))

    errors = [outcome for outcome in outcomes.values() if isinstance(outcome, decks.DeckError)]
    if errors:
        raise decks.DeckError("\n".join(str(error) for error in errors))
    return outcomes


# ---- cells -------------------------------------------------------

def configured_jobs(config):
    cells   = decks.read_config(config)
    skipped = decks.undrawn_names()
    drawn   = [cell for cell in cells if decks.is_drawn(cell, skipped)]
    undrawn = [cell for cell in cells if cell not in drawn]
    listed  = [cell for cell in drawn if Path("cells", f"{cell.name}.pairs").is_file()]
    if undrawn:
        print("not drawn yet:", " ".join(cell.name for cell in undrawn))
    if not listed:
        raise decks.DeckError("no drawn cell of the configuration has a pair list, so nothing was measured")

    jobs, problems = [], []
    for cell in listed:
        try:
            decks.check_layout(cell)
            jobs.append(read_job(cell, Path("cells", f"{cell.name}.cdl"),
                                 Path("cells", f"{cell.name}.pairs")))
        except decks.DeckError as error:
            problems.append(str(error))
    if problems:
        raise decks.DeckError("\n".join(problems))
    return jobs


def single_job(options):
    if not decks.CELL_NAME.fullmatch(options.cell):
        raise decks.DeckError(f"cell name {options.cell!r} is not letters, digits and underscores")
    cell = decks.Cell(options.cell, Path(options.layout))
    decks.check_layout(cell)
    return [read_job(cell, Path(options.schematic), Path(options.pairs))]


# ---- extracted netlist -------------------------------------------

def netlist_nets(path):
    # Cell name and net names of the flat netlist that signoff extracted
    name, ports, elements = decks.extracted_netlist(path)
    nets = {port.upper() for port in ports}
    for line in elements:
        nets.update(word.upper() for word in line.split()[1:] if "=" not in word)
    return name, nets


def cross_check(outcomes):
    # Under signoff, the named cell's listed nodes must be nets of the netlist
    # it extracted, which keeps the schematic's net names.
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("netlist nodes: not checked, SIGNOFF_NETLIST is not set")
        return
    name, nets = netlist_nets(path)
    jobs = [job for job in outcomes if job.cell.name == name]
    if not jobs:
        raise decks.DeckError(f"{name}: the extracted netlist names a cell that has no pair list")
    listed = sorted({node for first, second, _, _ in jobs[0].pairs for node in (first, second)})
    absent = [node for node in listed if node not in nets]
    if absent:
        raise decks.DeckError(f"{name}: the extracted netlist has no net {', '.join(absent)}")
    print(f"netlist nodes: {name} holds all {len(listed)} listed nodes in the extracted netlist")


# ---- figures -----------------------------------------------------

def print_figures(outcomes):
    for job, outcome in outcomes.items():
        name = job.cell.name
        if not outcome.matched:
            print(f"{name}: layout and schematic differ, so nodes are taken where the comparison paired them")
        for node, reason in outcome.missing.items():
            print(f"{name}: node {node} missing, {reason}")

    print(f"short = {sum(outcome.short for outcome in outcomes.values())}")
    print(f"missing = {sum(len(outcome.missing) for outcome in outcomes.values())}")
    for job, outcome in outcomes.items():
        for (first, second), distance in outcome.distances.items():
            print(f"{job.cell.name}_{first}_{second}_um = {distance:.3f}")


def arguments(argv):
    parser = argparse.ArgumentParser(prog=Path(argv[0]).name,
                                     description="Measure the listed node pairs of drawn cells.")
    parser.add_argument("config", nargs="?", help="signoff configuration")
    parser.add_argument("--cell", help="one cell outside the configuration")
    parser.add_argument("--layout", help="its GDS or OASIS file")
    parser.add_argument("--schematic", help="its CDL or SPICE netlist")
    parser.add_argument("--pairs", help="its pair list")
    options = parser.parse_args(argv[1:])

    single = (options.cell, options.layout, options.schematic, options.pairs)
    if options.config and any(single):
        parser.error("give a configuration or --cell, not both")
    if not options.config and not all(single):
        parser.error("give a configuration, or --cell with --layout, --schematic and --pairs")
    return options


def main(argv):
    options = arguments(argv)
    try:
        jobs     = single_job(options) if options.cell else configured_jobs(options.config)
        outcomes = run_jobs(jobs)
        cross_check(outcomes)
    except decks.DeckError as error:
        for line in str(error).splitlines():
            print(f"{DECK.name}: {line}", file=sys.stderr)
        return 1

    print_figures(outcomes)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
