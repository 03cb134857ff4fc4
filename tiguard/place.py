# ------------------------------------------------------------------
# place.py : columns, x positions and fixed shapes
# ------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from tiguard.rst import simple_table

SPREAD_STEPS = 400
SUPPLY = {0: "VSS", 1: "VDD"}
BAND = {0: "NMOS", 1: "PMOS"}


class PlaceError(ValueError):
    pass


@dataclass
class Shape:
    layer: str
    box:   db.Box
    net:   str = None


@dataclass
class Placement:
    cell:      object
    template:  object
    width:     int = 0
    shapes:    list = field(default_factory=list)
    strips:    list = field(default_factory=list)
    diffusion: list = field(default_factory=list)
    spans:     list = field(default_factory=list)
    xs:        list = field(default_factory=list)
    sequence:  list = field(default_factory=list)
    gaps:      dict = field(default_factory=dict)
    pair_gaps: dict = field(default_factory=dict)
    shared:    list = field(default_factory=list)

    def add(self, layer, left, bottom, right, top, net=None):
        shape = Shape(layer, db.Box(left, bottom, right, top), net)
        self.shapes.append(shape)
        return shape


def snap_up(value, step):
    return -(-value // step) * step


def snap_down(value, step):
    return value // step * step


# ---- nets that need a contact --------------------------------------

def contact_needed(cell, sequence):
    uses = {}
    for port in cell.ports:
        uses[port] = uses.get(port, 0) + 2
    for column in sequence:
        for finger in column:
            if finger is None:
                continue
            uses[finger.gate] = uses.get(finger.gate, 0) + 2
            for net in (finger.left, finger.right):
                uses[net] = uses.get(net, 0) + 1
    return lambda net: uses.get(net, 0) > 2


# ---- x positions ---------------------------------------------------

def outline(t, finger):
    # GatPoly width of a column: the gate, or the contact head where that is wider
    return max(t.head, finger.length)


def positions(cell, t, sequence, gaps=None):
    # gaps: extra x before a column, in steps of the column grid, for listed pairs
    needs = contact_needed(cell, sequence)
    grid = t.pitch_m2 // 2
    gaps = gaps or {}
    xs = []
    last = {0: None, 1: None}
    shared = []
    for index, column in enumerate(sequence):
        least = max(t.gate_x + f.length // 2 for f in column if f is not None)
        joins = [None, None]
        for band, finger in enumerate(column):
            if finger is None:
                continue
            half = finger.length // 2
            reach = half + t.cont_to_gate + t.cont + t.cont_activ
            previous = last[band]
            if previous is not None and previous[0] == index - 1:
                before = previous[1]
                x_before = xs[index - 1]
                least = max(least, x_before + outline(t, before) // 2 + t.gate_space
                            + outline(t, finger) // 2)
                if before.right == finger.left:
                    contacted = needs(finger.left)
                    joins[band] = contacted
                    if contacted:
                        least = max(least, x_before + before.length // 2 + 2 * t.cont_to_gate
                                    + t.cont + half)
                    else:
                        least = max(least, x_before + before.length // 2 + t.gate_space + half)
                    continue
            if previous is None:
                least = max(least, t.activ_x + reach)
            else:
                before = previous[1]
                edge = (xs[previous[0]] + before.length // 2 + t.cont_to_gate + t.cont
                        + t.cont_activ)
                least = max(least, edge + t.activ_space + reach)
        x = snap_up(least, grid) + gaps.get(index, 0) * grid
        xs.append(x)
        shared.append(joins)
        for band, finger in enumerate(column):
            if finger is not None:
                last[band] = (index, finger)
    return xs, shared, needs


# ---- shapes --------------------------------------------------------

def band_range(t, band, width):
    if band == 0:
        return t.nmos_bottom, t.nmos_bottom + width
    return t.pmos_top - width, t.pmos_top


def contact_stack(p, band, x, bottom, top, net):
    t = p.template
    span = top - bottom - 2 * t.cont_activ
    count = (span + t.cont_pitch - t.cont) // t.cont_pitch
    if count < 1:
        raise PlaceError(f"{p.cell.name}: diffusion of net {net} is too narrow for a contact")
    total = count * t.cont_pitch - (t.cont_pitch - t.cont)
    start = snap_down(bottom + (top - bottom - total) // 2, t.grid)
    half = t.cont // 2
    for index in range(count):
        y = start + index * t.cont_pitch
        p.add("Cont", x - half, y, x + half, y + t.cont)
    strip = p.add("Metal1", x - half, start - t.m1_endcap, x + half, start + total + t.m1_endcap, net)
    p.strips.append((band, x, net, strip))
    if net == SUPPLY[band]:
        if band == 0:
            p.add("Metal1", x - half, 0, x + half, strip.box.bottom, net)
        else:
            p.add("Metal1", x - half, strip.box.top, x + half, t.height, net)
    elif net in SUPPLY.values():
        raise PlaceError(f"{p.cell.name}: net {net} reaches the {BAND[band]} band; "
                         f"the template ties it only to its own rail")


def gate_shapes(p, band, x, finger):
    t = p.template
    bottom, top = band_range(t, band, finger.width)
    half = finger.length // 2
    head = t.head // 2
    pad = t.cont // 2 + t.m1_endcap
    if band == 0:
        y = t.n_gate_track * t.pitch_m1
        p.add("GatPoly", x - half, bottom - t.poly_endcap, x + half, y - head)
    else:
        y = t.p_gate_track * t.pitch_m1
        p.add("GatPoly", x - half, y + head, x + half, top + t.poly_endcap)
    p.add("GatPoly", x - head, y - head, x + head, y + head)
    p.add("Cont", x - t.cont // 2, y - t.cont // 2, x + t.cont // 2, y + t.cont // 2)
    p.add("Metal1", x - t.cont // 2, y - pad, x + t.cont // 2, y + pad, finger.gate)


def shared_contact_x(t, x_before, before, x, finger):
    # Halfway between the gate centres, moved only where a long gate leaves
    # one side short of Cnt.f.
    low = snap_up(x_before + before.length // 2 + t.cont_to_gate + t.cont // 2, t.grid)
    high = snap_down(x - finger.length // 2 - t.cont_to_gate - t.cont // 2, t.grid)
    middle = snap_down((x_before + x) // 2, t.grid)
    return min(max(middle, low), high)


def place(cell, t, sequence, gaps=None):
    p = Placement(cell, t)
    if not sequence:
        p.width = t.site_width
        return p
    xs, shared, needs = positions(cell, t, sequence, gaps)
    p.xs, p.sequence, p.gaps, p.shared = xs, sequence, dict(gaps or {}), shared
    right_edge = 0
    for band in (0, 1):
        previous = None
        for index, column in enumerate(sequence):
            finger = column[band]
            if finger is None:
                continue
            x = xs[index]
            half = finger.length // 2
            reach = half + t.cont_to_gate + t.cont // 2
            bottom, top = band_range(t, band, finger.width)
            joined = previous is not None and previous[0] == index - 1 and shared[index][band] is not None
            first = index - 1 if joined else index
            if joined:
                x_before, before = xs[index - 1], previous[1]
                low, high = band_range(t, band, min(before.width, finger.width))
                left = x_before
                if before.width < finger.width:
                    left = x_before + before.length // 2 + t.poly_activ
                p.add("Activ", left, bottom, x, top)
                start = x_before + before.length // 2
                if shared[index][band]:
                    contact_stack(p, band, shared_contact_x(t, x_before, before, x, finger),
                                  low, high, finger.left)
            else:
                left_x = x - reach
                start = left_x - t.cont // 2 - t.cont_activ
                p.add("Activ", start, bottom, x, top)
                contact_stack(p, band, left_x, bottom, top, finger.left)
            following = None
            if index + 1 < len(sequence):
                following = sequence[index + 1][band]
            last = index
            if following is not None and shared[index + 1][band] is not None:
                last = index + 1
                right = xs[index + 1]
                if following.width < finger.width:
                    right = xs[index + 1] - following.length // 2 - t.poly_activ
                p.add("Activ", x, bottom, right, top)
                end = xs[index + 1] - following.length // 2
            else:
                right_x = x + reach
                edge = right_x + t.cont // 2 + t.cont_activ
                p.add("Activ", x, bottom, edge, top)
                end = edge
                contact_stack(p, band, right_x, bottom, top, finger.right)
                right_edge = max(right_edge, edge + t.activ_x)
            right_edge = max(right_edge, x + half + t.gate_x)
            p.diffusion.append((finger.left, db.Box(start, bottom, x - half, top)))
            p.diffusion.append((finger.right, db.Box(x + half, bottom, end, top)))
            p.spans.append((band, first, index))
            p.spans.append((band, index, last))
            gate_shapes(p, band, x, finger)
            previous = (index, finger)
    p.width = snap_up(right_edge, t.site_width)
    return p


# ---- listed pairs --------------------------------------------------

def box_gap(a, b):
    return max(a.left - b.right, b.left - a.right, 0), max(a.bottom - b.top, b.bottom - a.top, 0)


def short_pairs(p, pairs):
    # Each (pair, piece, piece) whose diffusions lie closer than the pair asks,
    # edge to edge; a piece is (box, (band, first column, last column)).
    pieces = {}
    for (net, box), span in zip(p.diffusion, p.spans):
        pieces.setdefault(net, []).append((box, span))
    found = []
    for pair in pairs:
        first, second, distance = pair
        for a in pieces.get(first, []):
            for b in pieces.get(second, []):
                dx, dy = box_gap(a[0], b[0])
                if dx * dx + dy * dy < distance * distance:
                    found.append((pair, a, b))
    return found


def spacing_ok(p, pairs):
    return not short_pairs(p, pairs)


def gap_column(p, left, right):
    # The column before which extra x moves the right piece away from the left
    # one; a column boundary that no shared strip crosses is taken first.
    low, high = left[1][2] + 1, right[1][1]
    if low > high:
        return None
    strips = set(p.spans)
    crossing = lambda j: sum(1 for _band, first, last in strips if first == j - 1 and last == j)
    middle = (low + high) / 2
    return min(range(low, high + 1), key=lambda j: (crossing(j), abs(j - middle), j))


def spread(cell, t, sequence, gaps=None):
    # Place, then open gaps between columns until every listed pair is met.
    grid = t.pitch_m2 // 2
    gaps = dict(gaps or {})
    given = dict(gaps)
    for _ in range(SPREAD_STEPS):
        p = place(cell, t, sequence, gaps)
        short = short_pairs(p, cell.pairs)
        if not short:
            p.pair_gaps = {column: steps - given.get(column, 0) for column, steps in gaps.items()
                           if steps > given.get(column, 0)}
            return p
        (first, second, distance), a, b = short[0]
        if a[1][2] >= b[1][1]:
            a, b = b, a
        column = gap_column(p, a, b)
        if column is None:
            raise PlaceError(f"{cell.name}: pair {first} {second} cannot be kept {distance / 1000} um "
                             f"apart in this order; their diffusions share a column")
        dx, dy = box_gap(a[0], b[0])
        need = math.isqrt(distance * distance - dy * dy - 1) + 1 - dx
        gaps[column] = gaps.get(column, 0) + -(-need // grid)
    raise PlaceError(f"{cell.name}: listed pairs still short after {SPREAD_STEPS} gaps")


# ---- room for the router -------------------------------------------

def widen(p, crowded):
    # One Metal2 pitch more before the first column right of the x where the
    # router left most congestion.
    gaps = dict(p.gaps)
    x = max(sorted(set(crowded)), key=crowded.count)
    column = next((index for index, left in enumerate(p.xs) if left > x), None)
    if column:
        gaps[column] = gaps.get(column, 0) + 2
    return gaps


# ---- width by column -----------------------------------------------

JOIN = {None: "break", False: "shared", True: "contacted"}


def column_rows(p):
    # (column, NMOS, PMOS, x, pitch, left side per band, pair gap, router gap) in um
    grid = p.template.pitch_m2 // 2
    rows = []
    previous = 0
    for index, (column, x) in enumerate(zip(p.sequence, p.xs)):
        names = [finger.name if finger else "" for finger in column]
        sides = []
        for band, finger in enumerate(column):
            if finger is None:
                sides.append("")
            elif index == 0:
                sides.append("edge")
            else:
                sides.append(JOIN[p.shared[index][band]])
        pair = p.pair_gaps.get(index, 0) * grid
        router = p.gaps.get(index, 0) * grid - pair
        rows.append((index, names[0], names[1], x, x - previous, sides[0], sides[1], pair, router))
        previous = x
    return rows


def column_table(p):
    head = ("column", "NMOS", "PMOS", "x (um)", "pitch (um)", "NMOS left", "PMOS left",
            "pair gap (um)", "router gap (um)")
    um = lambda value: f"{value / 1000:.2f}"
    body = [(str(index), nmos or "-", pmos or "-", um(x), um(pitch), left_n or "-", left_p or "-",
             um(pair) if pair else "", um(router) if router else "")
            for index, nmos, pmos, x, pitch, left_n, left_p, pair, router in column_rows(p)]
    body.append(("edge", "", "", um(p.width), um(p.width - p.xs[-1]), "", "", "", ""))
    return simple_table(head, body)
