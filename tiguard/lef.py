# ------------------------------------------------------------------
# lef.py : LEF abstract from the drawn shapes
# ------------------------------------------------------------------

import klayout.db as db

SITE = "TgSite"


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


def macro_lef(cell, t, width, metal):
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell.name} 0 0 ;",
        f"  SIZE {um(width)} BY {um(t.height)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE} ;",
    ]
    kinds = directions(cell)
    for port in cell.ports:
        direction, use = kinds[port]
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines.append("    PORT")
        for layer in ("Metal1", "Metal2"):
            region = metal[layer].get(port)
            if region is not None and not region.is_empty():
                lines += rect_lines(layer, region, "      ")
        lines += ["    END", f"  END {port}"]
    obstruction = []
    for layer in ("Metal1", "Metal2"):
        region = db.Region()
        for net, shapes in metal[layer].items():
            if net not in cell.ports:
                region += shapes
        if not region.is_empty():
            obstruction += rect_lines(layer, region.merged(), "    ")
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {cell.name}", "END LIBRARY", ""]
    return "\n".join(lines)
