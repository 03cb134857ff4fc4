# ------------------------------------------------------------------
# netlist.py : CDL reader, device checks and fingers
# ------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from tiguard.files import write_text

MODELS = {"SG13_LV_NMOS": "n", "SG13_LV_PMOS": "p"}
SUPPLIES = {"n": "VSS", "p": "VDD"}


class NetlistError(ValueError):
    pass


@dataclass
class Finger:
    name:   str
    kind:   str
    gate:   str
    left:   str
    right:  str
    width:  int
    length: int

    def flipped(self):
        return Finger(self.name, self.kind, self.gate, self.right, self.left, self.width, self.length)


@dataclass
class Cell:
    name:    str
    ports:   list
    fingers: list = field(default_factory=list)
    nets:    set = field(default_factory=set)
    pairs:   list = field(default_factory=list)
    directions: dict = field(default_factory=dict)

    def signal_ports(self):
        return [port for port in self.ports if port not in ("VDD", "VSS")]


def nm(value_um):
    return int(round(value_um * 1000))


# ---- raw parameter check -------------------------------------------

def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def device_parameters(text, cell):
    found = {}
    for number, line in logical_lines(text):
        words = line.split()
        if not words or not words[0][:1].upper() == "M":
            continue
        keys = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                keys[key.upper()] = value
        for key in ("W", "L"):
            if key not in keys:
                raise NetlistError(f"{cell}: device {words[0]} (line {number}) has no {key}")
        found[words[0].upper()] = keys
    return found


def pin_directions(text):
    # PININFO pins and their I, O or B, as written
    found = {}
    for _, line in logical_lines(text):
        words = line.split()
        if words[:1] == ["*.PININFO"]:
            for word in words[1:]:
                pin, _, kind = word.partition(":")
                found[pin] = kind
    return found


# ---- reader --------------------------------------------------------

def read(path, band_capacity=None, least_width=0, least_length=0, grid=5):
    cell = os.path.splitext(os.path.basename(path))[0]
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{cell}: cannot read {path}: {error.strerror}")
    raw = device_parameters(text, cell)

    netlist = db.Netlist()
    try:
        netlist.read(path, db.NetlistSpiceReader())
    except RuntimeError as error:
        message = str(error).split(" in Netlist.read")[0]
        raise NetlistError(f"{cell}: {message}")
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise NetlistError(f"{cell}: {path} has no .SUBCKT {cell}")
    if list(circuit.each_subcircuit()):
        raise NetlistError(f"{cell}: subcircuit calls are not drawn; flatten the cell")

    ports = [circuit.net_for_pin(pin.id()).name for pin in circuit.each_pin()]
    for supply in ("VDD", "VSS"):
        if supply not in ports:
            raise NetlistError(f"{cell}: port {supply} is missing")
    directions = {pin.upper(): kind.upper() for pin, kind in pin_directions(text).items()}
    result = Cell(cell, ports, nets=set(ports), directions=directions)

    for device in sorted(circuit.each_device(), key=lambda d: d.expanded_name()):
        name = "M" + device.name
        model = device.device_class().name
        if model not in MODELS:
            raise NetlistError(f"{cell}: device {name} has model {model.lower()}; "
                               f"the template draws only sg13_lv_nmos and sg13_lv_pmos")
        kind = MODELS[model]
        keys = raw.get(name, {})
        terminal = lambda t: device.net_for_terminal(t).name
        drain, gate, source, bulk = terminal(2), terminal(1), terminal(0), terminal(3)
        if bulk != SUPPLIES[kind]:
            raise NetlistError(f"{cell}: device {name} has bulk {bulk}; the rings tie "
                               f"{'NMOS' if kind == 'n' else 'PMOS'} bulk to {SUPPLIES[kind]}")
        # The router leaves supply shapes to the rails and never reaches a
        # gate on them, so such a gate would be drawn floating.
        if gate in SUPPLIES.values():
            raise NetlistError(f"{cell}: device {name} has its gate on {gate}; a gate on a "
                               f"supply is not drawn, so drive it from a tie cell or a signal")
        length = nm(device.parameter("L"))
        fingers = int(float(keys.get("NG", "1")))
        copies = int(float(keys.get("M", "1")))
        if fingers < 1 or copies < 1:
            raise NetlistError(f"{cell}: device {name} has ng or m below 1")

        # The SPICE reader has already multiplied W by m.
        width = nm(device.parameter("W")) // copies
        if width * copies != nm(device.parameter("W")):
            raise NetlistError(f"{cell}: device {name} W does not split into {copies} equal copies")
        if length < least_length:
            raise NetlistError(f"{cell}: device {name} has L {length / 1000} um, below Gat.a")
        finger_width = width // fingers
        if band_capacity:
            capacity = band_capacity[kind]
            if finger_width > capacity:
                fingers = math.ceil(width / capacity)
                finger_width = width // fingers
        if finger_width * fingers != width or finger_width % grid:
            raise NetlistError(f"{cell}: device {name} W {width / 1000} um does not split "
                               f"into {fingers} equal fingers on the {grid} nm grid")
        if finger_width < least_width:
            raise NetlistError(f"{cell}: device {name} finger width {finger_width / 1000} um "
                               f"is below a contacted diffusion")
        for copy in range(copies):
            for index in range(fingers):
                label = name if copies * fingers == 1 else f"{name}.{copy * fingers + index}"
                result.fingers.append(Finger(label, kind, gate, source, drain, finger_width, length))
        result.nets.update((drain, gate, source))
    return result


# ---- node pairs ----------------------------------------------------

def parse_pairs(path, cell=None):
    cell = cell or os.path.splitext(os.path.basename(path))[0]
    pairs = []
    with open(path) as handle:
        lines = list(handle)
    for number, line in enumerate(lines, 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        try:
            first, second, distance = words[0].upper(), words[1].upper(), nm(float(words[2]))
            if len(words) != 3:
                raise ValueError
        except (IndexError, ValueError, OverflowError):
            raise NetlistError(f"{cell}: {path} line {number} is not 'NODE NODE DISTANCE'")
        pairs.append((first, second, distance, number))
    return pairs


def read_pairs(path, cell):
    pairs = []
    if not os.path.exists(path):
        return pairs
    for first, second, distance, number in parse_pairs(path, cell.name):
        for node in (first, second):
            if node not in cell.nets:
                raise NetlistError(f"{cell.name}: pair on line {number} names net {node}, "
                                   f"which the cell lacks")
        pairs.append((first, second, distance))
    cell.pairs = pairs
    return pairs


# ---- simulation netlist --------------------------------------------

def spice_text(path):
    # The kit's MOS models are subcircuits, so the M devices of a CDL become X calls.
    cell = os.path.splitext(os.path.basename(path))[0]
    try:
        text = open(path).read()
    except OSError as error:
        raise NetlistError(f"{cell}: cannot read {path}: {error.strerror}")
    lines = [f"* {cell}, simulation netlist from {os.path.basename(path)}"]
    found = False
    for _, line in logical_lines(text):
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == cell:
            found = True
        if words[0][:1].upper() == "M":
            if len(words) < 6 or words[5].upper() not in MODELS:
                raise NetlistError(f"{cell}: device {words[0]} is not an sg13_lv device")
            line = "X" + line.lstrip()
        lines.append(line)
    if not found:
        raise NetlistError(f"{cell}: {path} has no .SUBCKT {cell}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m tiguard.netlist CELL.cdl OUT.spice", file=sys.stderr)
        return 2
    try:
        text = spice_text(argv[0])
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    write_text(argv[1], text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
