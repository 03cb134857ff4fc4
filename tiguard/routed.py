# ------------------------------------------------------------------
# routed.py : routed wire load of P from the block's parasitics
# ------------------------------------------------------------------

import re
from pathlib import Path

from tiguard.bench import BenchError

SPEF     = "build/block/6_final.spef"
CELL     = "PULSEGEN_X1"
PIN      = "P"
UNITS_FF = {"FF": 1.0, "PF": 1e3, "NF": 1e6}
SECTIONS = {"*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS", "*CONN", "*CAP", "*RES", "*INDUC", "*END"}

# Wire on P where a bench runs without the block: four HLATN_X1 of 26.9 um
# in two rows take 8 fF to 14 fF of Metal1 and Metal2 at the platform's
# wire capacitance, so the bench takes the upper end.
STATED_FF = 14.0


class RoutedError(BenchError):
    pass


# ---- parasitics ----------------------------------------------------

def read_spef(path):
    # {net: (total in fF, [(instance, pin, cell)])} of every D_NET
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise RoutedError(f"cannot read the block's parasitics {path}") from None
    flow = re.search(r"^\*DESIGN_FLOW\s+(.*)$", text, re.MULTILINE)
    if not flow or '"PIN_CAP NONE"' not in flow.group(1):
        # a total that holds the pin capacitance would count the enables twice
        raise RoutedError(f"{path}: *DESIGN_FLOW does not say \"PIN_CAP NONE\", so a net's total "
                          "may hold its pins")
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if not unit or unit.group(2).upper() not in UNITS_FF:
        raise RoutedError(f"{path}: no *C_UNIT in FF, PF or NF")
    try:
        scale = float(unit.group(1)) * UNITS_FF[unit.group(2).upper()]
    except ValueError:
        raise RoutedError(f"{path}: *C_UNIT scale {unit.group(1)!r} is not a number") from None

    names, nets, net, section = {}, {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0].startswith("*") and words[0][1:].isdigit() and section == "*NAME_MAP":
            names[words[0]] = words[1] if len(words) > 1 else ""
        elif words[0] == "*D_NET":
            if len(words) != 3:
                raise RoutedError(f"{path}, line {number}: *D_NET needs a net and its total")
            try:
                total = float(words[2]) * scale
            except ValueError:
                raise RoutedError(f"{path}, line {number}: total {words[2]!r} is not a number") from None
            net = names.get(words[1], words[1])
            nets[net] = (total, [])
            section = words[0]
        elif words[0] == "*I" and section == "*CONN":
            if len(words) < 5 or words[3] != "*D" or ":" not in words[1]:
                raise RoutedError(f"{path}, line {number}: *I needs INSTANCE:PIN, a direction and *D CELL")
            instance, _, pin = words[1].rpartition(":")
            nets[net][1].append((names.get(instance, instance), pin, words[4]))
        elif words[0] in SECTIONS:
            section = words[0]
            if section == "*CONN" and net is None:
                raise RoutedError(f"{path}, line {number}: *CONN outside a *D_NET")
            if section == "*END":
                net = None
    return nets


def driven_wires(path, cell=CELL, pin=PIN):
    # routed capacitance in fF of each net that the pin of an instance of the cell drives
    wires = {}
    for net, (total, connections) in read_spef(path).items():
        drivers = [instance for instance, name, master in connections if master == cell and name == pin]
        for instance in drivers:
            wires[f"{instance}/{pin}"] = (net, total)
    if not wires:
        raise RoutedError(f"{path}: no net is driven by {pin} of a {cell}")
    return wires


# ---- load of a bench -----------------------------------------------

def wire_load(path=SPEF):
    # the greatest routed load on P in the block, or the stated wire where
    # the block has not been routed; returns fF and where it came from
    path = Path(path)
    if not path.exists():
        return STATED_FF, f"no routed block ({path}), so the stated {STATED_FF:g} fF"
    wires = driven_wires(path)
    driver, (net, total) = max(wires.items(), key=lambda item: (item[1][1], item[0]))
    return total, f"net {net} of {driver} in {path}"
