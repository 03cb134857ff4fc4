# ------------------------------------------------------------------
# __main__.py : draw cells from their CDL netlists
# ------------------------------------------------------------------

import argparse
import os
import sys

from tiguard import draw, lef, netlist, order, place, route, rules, template
from tiguard.files import write_atomic, write_text

CANDIDATES = 16


# ---- one cell ------------------------------------------------------

def spacing_ok(p, pairs):
    # Least edge distance between the source or drain diffusion of each listed pair.
    boxes = {}
    for net, box in p.diffusion:
        boxes.setdefault(net, []).append(box)
    for first, second, distance in pairs:
        for a in boxes.get(first, []):
            for b in boxes.get(second, []):
                dx = max(a.left - b.right, b.left - a.right, 0)
                dy = max(a.bottom - b.top, b.bottom - a.top, 0)
                if dx * dx + dy * dy < distance * distance:
                    return False
    return True


def build(cdl, table=None):
    t = template.derive(table, os.path.splitext(os.path.basename(cdl))[0])
    least = t.cont + 2 * t.cont_activ
    cell = netlist.read(cdl, t.band_capacity(), least, t.gate_length, t.grid)
    netlist.read_pairs(os.path.splitext(cdl)[0] + ".pairs", cell)

    failure = None
    for sequence in order.candidates(cell, CANDIDATES):
        placement = place.place(cell, t, sequence)
        if not spacing_ok(placement, cell.pairs):
            failure = failure or place.PlaceError(f"{cell.name}: no order keeps the listed pairs apart")
            continue
        try:
            routes = route.route(placement) if sequence else {}
        except route.RouteError as error:
            failure = failure or error
            continue
        has_pmos = any(finger.kind == "p" for finger in cell.fingers)
        draw.template_shapes(placement, has_pmos)
        ly, metal = draw.layout(placement, routes)
        return cell, t, placement, ly, metal
    raise failure


# ---- command -------------------------------------------------------

ERRORS = (netlist.NetlistError, place.PlaceError, route.RouteError,
          rules.RuleError, template.TemplateError)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tiguard")
    parser.add_argument("cdl", nargs="+")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--rules", default=None, help="rule table (default: the committed one)")
    args = parser.parse_args(argv)

    try:
        table = rules.load(args.rules)
        built = [build(path, table) for path in args.cdl]
    except ERRORS as error:
        print(f"tiguard: {error}", file=sys.stderr)
        return 1

    for cell, t, placement, ly, metal in built:
        write_atomic(os.path.join(args.gds, cell.name + ".gds"), lambda name: draw.write_gds(ly, name))
        write_text(os.path.join(args.lef, cell.name + ".lef"),
                   lef.macro_lef(cell, t, placement.width, metal))
        print(f"{cell.name:<12} {placement.width / 1000:.2f} x {t.height / 1000:.2f} um "
              f"({placement.width // t.site_width} sites)")
    if built:
        write_text(os.path.join(args.lef, "site.lef"), lef.site_lef(built[0][1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
