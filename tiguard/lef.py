# ------------------------------------------------------------------
# lef.py : LEF abstract from the drawn shapes
# ------------------------------------------------------------------

import klayout.db as db

from tiguard.place import band_range

SITE = "TgSite"


class LefError(ValueError):
    pass


def um(value):
    text = f"{value / 1000:.3f}".rstrip("0").rstrip(".")
    return text if text != "-0" else "0"


def rectangles(region):
    boxes = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def rect_lines(layer, region, indent):
    lines = [f"{indent}LAYER {layer} ;"]
    for box in rectangles(region):
        lines.append(f"{indent}  RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
    return lines


# A port's PININFO direction wins: an input that reaches diffusion through a
# transmission gate would otherwise be taken as driven.
def directions(cell):
    stated = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
    driven = set()
    for finger in cell.fingers:
        driven.update((finger.left, finger.right))
    result = {}
    for port in cell.ports:
        if port == "VDD":
            result[port] = ("INOUT", "POWER")
        elif port == "VSS":
            result[port] = ("INOUT", "GROUND")
        else:
            inferred = "OUTPUT" if port in driven else "INPUT"
            result[port] = (stated.get(cell.directions.get(port), inferred), "SIGNAL")
    return result


# ---- antenna areas -------------------------------------------------

def drawn(p, layer):
    region = db.Region()
    for shape in p.shapes:
        if shape.layer == layer:
            region.insert(shape.box)
    return region.merged()


def area_um2(area):
    # nm2 to um2 at 4 decimals, rounded half up in integers
    steps = (area + 50) // 100
    return f"{steps // 10000}.{steps % 10000:04d}".rstrip("0").rstrip(".")


def gate_areas(p):
    # Each finger's gate is the GatPoly over Activ polygon at its column and band.
    gates = drawn(p, "GatPoly") & drawn(p, "Activ")
    found = {}
    for x, column in zip(p.xs, p.sequence):
        for band, finger in enumerate(column):
            if finger is None:
                continue
            bottom, top = band_range(p.template, band, finger.width)
            y = (bottom + top) // 2
            probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
            found[finger.gate] = found.get(finger.gate, 0) + gates.interacting(probe).area()
    return found


def diffusion_areas(p):
    # The source and drain sides of the fingers pick each net's share of the
    # drawn Activ outside the gates. They stay inside the device bands, so the
    # guard rings drop out, and a side shared by two fingers counts once.
    open_activ = drawn(p, "Activ") - drawn(p, "GatPoly")
    sides = {}
    for net, box in p.diffusion:
        sides.setdefault(net, db.Region()).insert(box)
    return {net: (open_activ & region).area() for net, region in sides.items()}


def antenna_lines(p):
    gates, diffusions = gate_areas(p), diffusion_areas(p)
    found = {}
    for port in p.cell.signal_ports():
        gate, diffusion = gates.get(port, 0), diffusions.get(port, 0)
        if not gate and not diffusion:
            raise LefError(f"{p.cell.name}: pin {port} reaches neither a gate nor diffusion, "
                           f"so it has no antenna data")
        lines = []
        if diffusion:
            lines.append(f"    ANTENNADIFFAREA {area_um2(diffusion)} LAYER Metal1 ;")
        if gate:
            lines += ["    ANTENNAMODEL OXIDE1 ;",
                      f"      ANTENNAGATEAREA {area_um2(gate)} LAYER Metal1 ;"]
        found[port] = lines
    return found


# ---- LEF text ------------------------------------------------------

def site_lef(t):
    return "\n".join([
        "VERSION 5.8 ;",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {um(t.site_width)} BY {um(t.height)} ;",
        f"END {SITE}",
        "END LIBRARY",
        ""])


def internal(cell, nets):
    region = db.Region()
    for net, shapes in nets.items():
        if net not in cell.ports:
            region += shapes
    return region.merged()


def macro_lef(p, metal):
    cell, t = p.cell, p.template
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(p.width)} BY {um(t.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    kinds = directions(cell)
    antenna = antenna_lines(p)

    # pins
    for port in cell.ports:
        direction, use = kinds[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += antenna.get(port, [])
        lines.append("    PORT")
        for layer in ("Metal1", "Metal2"):
            region = metal[layer].get(port)
            if region is not None and not region.is_empty():
                lines += rect_lines(layer, region, "      ")
        lines += ["    END", f"  END {port}"]

    # obstructions
    # Every Via1 cut is an obstruction, a pin net's too, because the pins carry metal only.
    obstruction = []
    for layer, region in (("Metal1", internal(cell, metal["Metal1"])), ("Via1", drawn(p, "Via1")),
                          ("Metal2", internal(cell, metal["Metal2"]))):
        if not region.is_empty():
            obstruction += rect_lines(layer, region, "    ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)
