# ------------------------------------------------------------------
# decks.py : KLayout deck runs over the drawn cells
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

TIMEOUT   = 300
STREAMS   = (b"\x00\x06\x00\x02", b"%SEMI-OASIS\r\n", b"\x1f\x8b")
CELL_NAME = re.compile(r"\w+", re.ASCII)
UNDRAWN   = Path("cells", "undrawn.txt")


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name:   str
    layout: Path


@dataclass(frozen=True)
class Deck:
    name:       str
    script:     Path
    categories: tuple
    score:      object
    figure:     str
    variables:  object = dict


# ---- configuration -----------------------------------------------

def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DeckError(f"cannot read configuration {path}: {error}") from error

    library = config.get("library", {})
    entries = config.get("cell", [])
    if not isinstance(library, dict):
        raise DeckError(f"{path}: library must be a table ([library])")
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise DeckError(f"{path}: cell must be an array of tables ([[cell]])")

    names   = library.get("cells", [])
    pattern = library.get("layout")
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise DeckError(f"{path}: [library] cells must be a list of names")
    if len(set(names)) != len(names):
        raise DeckError(f"{path}: [library] cells lists a cell twice")

    names   = list(names)
    layouts = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str):
            raise DeckError(f"{path}: [[cell]] entry without a name")
        if name not in names:
            names.append(name)
        if "layout" in entry:
            layouts[name] = entry["layout"]

    cells = []
    for name in names:
        if not CELL_NAME.fullmatch(name):
            raise DeckError(f"{path}: cell name {name!r} is not letters, digits and underscores")
        layout = layouts.get(name)
        if layout is None and isinstance(pattern, str):
            layout = pattern.replace("{cell}", name)
        if not isinstance(layout, str) or not layout:
            raise DeckError(f"{name}: {path} gives no layout file")
        cells.append(Cell(name, Path(layout)))

    if not cells:
        raise DeckError(f"{path}: no cells listed")
    return cells


def undrawn_names():
    # schematics sized but not drawn yet; the Makefile reads the same list
    if not UNDRAWN.is_file():
        return set()
    try:
        return {line.split("#", 1)[0].strip() for line in UNDRAWN.read_text().splitlines()} - {""}
    except (OSError, UnicodeDecodeError) as error:
        raise DeckError(f"cannot read {UNDRAWN}: {error}") from error


def is_drawn(cell, undrawn=frozenset()):
    return Path("cells", f"{cell.name}.cdl").is_file() and cell.name not in undrawn


def check_layout(cell):
    try:
        with open(cell.layout, "rb") as handle:
            head = handle.read(16)
    except OSError as error:
        raise DeckError(f"{cell.name}: cannot read layout {cell.layout} ({error.strerror})") from error
    if not head.startswith(STREAMS):
        raise DeckError(f"{cell.name}: layout {cell.layout} is not a GDSII or OASIS stream")


# ---- klayout run -------------------------------------------------

def run_folder(name):
    # signoff runs the bench once per corner at the same time, each in its own SIGNOFF_DIR.
    base = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else Path("build")
    folder = base / "decks" / name
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
    except OSError as error:
        raise DeckError(f"cannot empty run folder {folder} ({error})") from error
    return folder


def first_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if line.startswith("ERROR")]
    return (errors or lines or ["no output"])[0]


def run_deck(klayout, deck, cell, folder, variables):
    report  = folder / f"{cell.name}.lyrdb"
    log     = folder / f"{cell.name}.log"

    # KLayout takes a relative report path from the folder of the
    # input layout, so both paths are handed over absolute.
    command = [klayout, "-b", "-r", str(deck.script),
               "-rd", f"input={cell.layout.resolve()}",
               "-rd", f"topcell={cell.name}",
               "-rd", f"report={report.resolve()}"]
    for key, value in variables.items():
        command += ["-rd", f"{key}={value}"]

    try:
        result = subprocess.run(command, capture_output=True, text=True,
                                errors="replace", timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise DeckError(f"{cell.name}: klayout timed out after {TIMEOUT} s") from error
    except OSError as error:
        raise DeckError(f"{cell.name}: cannot start klayout ({error})") from error

    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise DeckError(f"{cell.name}: klayout exited with {result.returncode} on "
                        f"{cell.layout}: {first_error(output)} (log {log})")

    # An error while the report is saved still ends with exit code 0.
    if any(line.startswith("ERROR") for line in output.splitlines()):
        raise DeckError(f"{cell.name}: klayout reported an error on "
                        f"{cell.layout}: {first_error(output)} (log {log})")
    return read_report(report, deck.categories)


# ---- report ------------------------------------------------------

def unquote(text):
    text = (text or "").strip()
    if len(text) > 1 and text[0] == text[-1] == "'":
        return text[1:-1]
    return text


def read_report(path, categories):
    try:
        root = ElementTree.parse(path).getroot()
    except FileNotFoundError as error:
        raise DeckError(f"report {path} was not written") from error
    except (OSError, ElementTree.ParseError) as error:
        raise DeckError(f"report {path} cannot be parsed ({error})") from error
    if root.tag != "report-database":
        raise DeckError(f"report {path} is not a marker database")

    declared = [unquote(element.findtext("name")) for element in root.findall("categories/category")]
    missing  = [name for name in categories if name not in declared]
    unknown  = [name for name in declared if name not in categories]
    if missing:
        raise DeckError(f"report {path} lacks categories {', '.join(missing)}")
    if unknown:
        raise DeckError(f"report {path} has unknown categories {', '.join(unknown)}")

    counts = dict.fromkeys(categories, 0)
    for item in root.findall("items/item"):
        category     = unquote(item.findtext("category"))
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if category not in counts or not multiplicity.isdigit():
            raise DeckError(f"report {path} has an item that cannot be read "
                            f"(category {category!r}, multiplicity {multiplicity!r})")
        counts[category] += int(multiplicity)
    return counts


# ---- extracted netlist -------------------------------------------

DEVICE = re.compile(r"^[XM]\S*\s.*\bsg13_lv_[np]mos\b", re.IGNORECASE)


def extracted_netlist(path):
    # Cell name, ports and element lines of the flat netlist that signoff extracted
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise DeckError(f"cannot read the extracted netlist {path} ({reason})") from error
    name, ports, elements = None, [], []
    for line in lines:
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and len(words) > 1:
            name, ports = words[1], words[2:]
        elif name and words and not words[0].startswith(("*", "+", ".")):
            elements.append(line)
    if name is None:
        raise DeckError(f"the extracted netlist {path} holds no .subckt")
    return name, ports, elements


def netlist_devices(path):
    # Cell name and MOS device count of the netlist that signoff extracted.
    name, _ports, elements = extracted_netlist(path)
    return name, sum(1 for line in elements if DEVICE.match(line))


def cross_check(results):
    # Under signoff, the named cell's gates must match its extracted devices one for one.
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path:
        print("netlist count: not run, SIGNOFF_NETLIST is not set")
        return
    name, devices = netlist_devices(path)
    counts = {cell.name: result for cell, result in results.items()}
    if name not in counts:
        raise DeckError(f"{name}: the extracted netlist names a cell that is not drawn")
    gates = counts[name]["gate"]
    if gates != devices:
        raise DeckError(f"{name}: the deck found {gates} gates, the extracted netlist holds "
                        f"{devices} devices")
    print(f"netlist count: {name} has {gates} gates and {devices} extracted devices")


# ---- driver ------------------------------------------------------

def check_cells(deck, cells, variables):
    klayout = shutil.which("klayout")
    if klayout is None:
        raise DeckError("klayout is not on PATH")

    folder  = run_folder(deck.name)
    workers = max(1, min(len(cells), len(os.sched_getaffinity(0))))

    def attempt(cell):
        try:
            return run_deck(klayout, deck, cell, folder, variables)
        except DeckError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = dict(zip(cells, pool.map(attempt, cells)))

    errors = [result for result in results.values() if isinstance(result, DeckError)]
    if errors:
        raise DeckError("\n".join(str(error) for error in errors))
    return results


def main(argv, deck):
    if len(argv) != 2:
        print(f"usage: {Path(argv[0]).name} CONFIGURATION", file=sys.stderr)
        return 2

    try:
        cells   = read_config(argv[1])
        skipped = undrawn_names()
        drawn   = [cell for cell in cells if is_drawn(cell, skipped)]
        undrawn = [cell for cell in cells if cell not in drawn]
        if undrawn:
            print("not drawn yet:", " ".join(cell.name for cell in undrawn))
        if not drawn:
            raise DeckError("no cell of the configuration is drawn yet, so nothing was checked")

        problems = []
        for cell in drawn:
            try:
                check_layout(cell)
            except DeckError as error:
                problems.append(str(error))
        if problems:
            raise DeckError("\n".join(problems))

        results = check_cells(deck, drawn, deck.variables())
        cross_check(results)
    except DeckError as error:
        for line in str(error).splitlines():
            print(f"{deck.name}: {line}", file=sys.stderr)
        return 1

    scores = {cell.name: deck.score(counts) for cell, counts in results.items()}
    print(f"{deck.figure} = {sum(scores.values())}")
    for name, score in scores.items():
        print(f"{name}_{deck.figure} = {score}")
    print(f"undrawn = {len(undrawn)}")
    return 0
