# ------------------------------------------------------------------
# deck_layouts.py : small layouts for the ring and gate decks
# ------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

# ---- layers and grid ---------------------------------------------

LAYERS = {
    "activ":   (1, 0),
    "gatpoly": (5, 0),
    "nsd":     (7, 0),
    "psd":     (14, 0),
    "nwell":   (31, 0),
    "nbulay":  (32, 0),
}

DBU       = 0.001
GRID      = 0.005
EXTENSION = 0.3

# ---- frame (um) --------------------------------------------------

RING_WIDTH = 0.36
PRING      = (0.0, 0.0, 3.0, 2.4)
NRING      = (0.0, 3.1, 3.0, 5.5)
NWELL      = (-0.4, 2.7, 3.4, 5.9)
NMOS       = (0.9, 0.8, 2.1, 1.6)
PMOS       = (0.9, 3.9, 2.1, 4.7)
POLY_X     = (1.43, 1.57)


def region(left, bottom, right, top):
    return db.Region(db.DBox(left, bottom, right, top).to_itype(DBU))


def grow(box, margin):
    left, bottom, right, top = box
    return (left - margin, bottom - margin, right + margin, top + margin)


def ring(box, width, gap=0.0):
    left, bottom, right, top = box
    loop = region(*box) - region(left + width, bottom + width, right - width, top - width)
    if gap:
        middle = round((left + right) / 2, 3)
        loop -= region(middle, bottom - 0.1, middle + gap, bottom + width + 0.1)
    return loop


class Sketch:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def add(self, layer, shapes):
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shapes)

    def box(self, layer, *box):
        self.add(layer, region(*box))

    def write(self, path):
        self.layout.write(str(path))


# ---- rings -------------------------------------------------------

def p_ring(sketch, gap=0.0, psd=True):
    sketch.add("activ", ring(PRING, RING_WIDTH, gap))
    if psd:
        sketch.add("psd", ring(grow(PRING, 0.1), RING_WIDTH + 0.2))


def n_ring(sketch, gap=0.0):
    sketch.box("nwell", *NWELL)
    sketch.add("activ", ring(NRING, RING_WIDTH, gap))


# ---- devices -----------------------------------------------------

def nmos(sketch, low=EXTENSION, high=EXTENSION, shift=0.0):
    left, bottom, right, top = NMOS
    sketch.box("activ", left + shift, bottom, right + shift, top)
    sketch.box("nsd", left + shift - 0.1, bottom - 0.1, right + shift + 0.1, top + 0.1)
    sketch.box("gatpoly", POLY_X[0] + shift, bottom - low, POLY_X[1] + shift, top + high)


def pmos(sketch, low=EXTENSION, high=EXTENSION):
    left, bottom, right, top = PMOS
    sketch.box("nwell", *NWELL)
    sketch.box("activ", left, bottom, right, top)
    sketch.box("psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
    sketch.box("gatpoly", POLY_X[0], bottom - low, POLY_X[1], top + high)


def frame(sketch, p_gap=0.0, n_gap=0.0, psd=True, rings=True, devices=True,
          nmos_caps=(EXTENSION, EXTENSION), pmos_caps=(EXTENSION, EXTENSION)):
    if rings:
        p_ring(sketch, p_gap, psd)
        n_ring(sketch, n_gap)
    if devices:
        nmos(sketch, *nmos_caps)
        pmos(sketch, *pmos_caps)


# ---- ring cases --------------------------------------------------

def ring_poly_cut(sketch):
    frame(sketch)
    sketch.box("gatpoly", 2.3, 1.9, 2.44, 2.6)


def ring_outside(sketch):
    frame(sketch)
    nmos(sketch, shift=3.5)


def ring_nbulay(sketch):
    frame(sketch)
    sketch.box("nbulay", 0.2, 0.2, 1.0, 1.0)
    sketch.box("nbulay", 1.8, 3.3, 2.6, 4.1)


RING_CASES = {
    "RING_CLOSED":  lambda sketch: frame(sketch),
    "RING_PGAP":    lambda sketch: frame(sketch, p_gap=GRID),
    "RING_NGAP":    lambda sketch: frame(sketch, n_gap=GRID),
    "RING_NOPSD":   lambda sketch: frame(sketch, psd=False),
    "RING_NONE":    lambda sketch: frame(sketch, rings=False),
    "RING_POLYCUT": ring_poly_cut,
    "RING_OUTSIDE": ring_outside,
    "RING_NBULAY":  ring_nbulay,
    "FILL_CLOSED":  lambda sketch: frame(sketch, devices=False),
    "FILL_PGAP":    lambda sketch: frame(sketch, p_gap=GRID, devices=False),
    "FILL_EMPTY":   lambda sketch: None,
}

# ---- gate cases --------------------------------------------------

def gate_bent(sketch, gat_c):
    left, bottom, right, top = NMOS
    sketch.box("activ", *NMOS)
    sketch.box("gatpoly", POLY_X[0], bottom - EXTENSION, POLY_X[1], 1.2)
    sketch.box("gatpoly", POLY_X[0], 1.06, right + EXTENSION, 1.2)


def gate_turn(sketch, gat_c):
    left, bottom, right, top = NMOS
    sketch.box("activ", *NMOS)
    sketch.box("gatpoly", POLY_X[0], bottom - EXTENSION, POLY_X[1], top + 0.1)
    sketch.box("gatpoly", POLY_X[0], top + 0.02, right + EXTENSION, top + 0.1)


def gate_stops(sketch, gat_c):
    left, bottom, right, top = NMOS
    sketch.box("activ", *NMOS)
    sketch.box("gatpoly", POLY_X[0], bottom - EXTENSION, POLY_X[1], 1.3)


def gate_notch(sketch, gat_c):
    left, bottom, right, top = NMOS
    sketch.add("activ", region(*NMOS) - region(1.5, 1.4, 1.6, top))
    sketch.box("gatpoly", POLY_X[0], bottom - EXTENSION, POLY_X[1], top + EXTENSION)


def gate_head(sketch, gat_c):
    left, bottom, right, top = NMOS
    nmos(sketch, gat_c, gat_c)
    sketch.box("gatpoly", 1.32, top + gat_c, 1.68, top + gat_c + 0.36)
    sketch.box("gatpoly", 1.32, bottom - gat_c - 0.36, 1.68, bottom - gat_c)


def gate_two(sketch, gat_c):
    gate_bent(sketch, gat_c)
    pmos(sketch, EXTENSION, gat_c - GRID)


GATE_CASES = {
    "GATE_STRAIGHT": lambda sketch, gat_c: frame(sketch, rings=False),
    "GATE_EXACT":    lambda sketch, gat_c: frame(sketch, rings=False, nmos_caps=(gat_c, gat_c),
                                                 pmos_caps=(gat_c, gat_c)),
    "GATE_SHORTLOW": lambda sketch, gat_c: frame(sketch, rings=False, nmos_caps=(gat_c - GRID, EXTENSION)),
    "GATE_SHORTTOP": lambda sketch, gat_c: frame(sketch, rings=False, pmos_caps=(EXTENSION, gat_c - GRID)),
    "GATE_BENT":     gate_bent,
    "GATE_TURN":     gate_turn,
    "GATE_STOPS":    gate_stops,
    "GATE_NOTCH":    gate_notch,
    "GATE_HEAD":     gate_head,
    "GATE_TWO":      gate_two,
    "GATE_FRAMED":   lambda sketch, gat_c: frame(sketch),
    "GATE_NONE":     lambda sketch, gat_c: frame(sketch, devices=False),
}

# ---- writing -----------------------------------------------------

def write_ring_case(folder, case, cell=None):
    sketch = Sketch(cell or case)
    RING_CASES[case](sketch)
    path = Path(folder) / f"{cell or case}.gds"
    sketch.write(path)
    return path


def write_gate_case(folder, case, gat_c, cell=None):
    sketch = Sketch(cell or case)
    GATE_CASES[case](sketch, gat_c)
    path = Path(folder) / f"{cell or case}.gds"
    sketch.write(path)
    return path


# ---- test projects -----------------------------------------------

FIGURE = re.compile(r"^(\w+) = (-?\d+)$")


def project(folder, cells, undrawn=(), entries=()):
    folder = Path(folder)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "build" / "gds").mkdir(parents=True, exist_ok=True)
    for name in cells:
        if name not in undrawn:
            (folder / "cells" / f"{name}.cdl").write_text(f".SUBCKT {name} VDD VSS\n.ENDS\n")

    listed = ", ".join(f'"{name}"' for name in cells)
    lines  = ["[library]", f"cells  = [{listed}]", 'layout = "build/gds/{cell}.gds"']
    for name, layout in entries:
        lines += ["", "[[cell]]", f'name   = "{name}"', f'layout = "{layout}"']
    (folder / "signoff.toml").write_text("\n".join(lines) + "\n")
    return folder / "build" / "gds"


def run_driver(driver, folder, path=None, netlist=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_NETLIST", None)
    environment.pop("SIGNOFF_DIR", None)
    if path is not None:
        environment["PATH"] = str(path)
    if netlist is not None:
        environment["SIGNOFF_NETLIST"] = str(netlist)

    # Python runs with -S so that the driver sees the standard library only.
    return subprocess.run([sys.executable, "-S", str(driver), "signoff.toml"],
                          cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=600)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = int(match.group(2))
    return found


def main():
    parser = argparse.ArgumentParser(description="Write the deck test layouts.")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--gat-c", type=float, required=True, help="Gat.c in um")
    arguments = parser.parse_args()

    arguments.folder.mkdir(parents=True, exist_ok=True)
    for case in RING_CASES:
        print(write_ring_case(arguments.folder, case))
    for case in GATE_CASES:
        print(write_gate_case(arguments.folder, case, arguments.gat_c))


if __name__ == "__main__":
    main()
