# ------------------------------------------------------------------
# place.py : columns, x positions and fixed shapes
# ------------------------------------------------------------------

from dataclasses import dataclass, field

import klayout.db as db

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

def positions(cell, t, sequence):
    needs = contact_needed(cell, sequence)
    grid = t.pitch_m2 // 2
    xs = []
    last = {0: None, 1: None}
    shared = []
    for index, column in enumerate(sequence):
        length = max(f.length for f in column if f is not None)
        least = t.gate_x + length // 2
        joins = [None, None]
        for band, finger in enumerate(column):
            if finger is None:
                continue
            reach = length // 2 + t.cont_to_gate + t.cont + t.cont_activ
            previous = last[band]
            if previous is not None and previous[0] == index - 1:
                before = previous[1]
                x_before = xs[index - 1]
                least = max(least, x_before + t.head + t.gate_space)
                if before.right == finger.left:
                    contacted = needs(finger.left)
                    joins[band] = contacted
                    if contacted:
                        least = max(least, x_before + length + 2 * t.cont_to_gate + t.cont)
                    else:
                        least = max(least, x_before + length + t.gate_space)
                    continue
            if previous is None:
                least = max(least, t.activ_x + reach)
            else:
                edge = xs[previous[0]] + length // 2 + t.cont_to_gate + t.cont + t.cont_activ
                least = max(least, edge + t.activ_space + reach)
        x = snap_up(least, grid)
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


def place(cell, t, sequence):
    p = Placement(cell, t)
    if not sequence:
        p.width = t.site_width
        return p
    xs, shared, needs = positions(cell, t, sequence)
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
            if joined:
                x_before, before = xs[index - 1], previous[1]
                low, high = band_range(t, band, min(before.width, finger.width))
                left = x_before
                if before.width < finger.width:
                    left = x_before + before.length // 2 + t.poly_activ
                p.add("Activ", left, bottom, x, top)
                start = x_before + before.length // 2
                if shared[index][band]:
                    middle = snap_down((x_before + x) // 2, t.grid)
                    contact_stack(p, band, middle, low, high, finger.left)
            else:
                left_x = x - reach
                start = left_x - t.cont // 2 - t.cont_activ
                p.add("Activ", start, bottom, x, top)
                contact_stack(p, band, left_x, bottom, top, finger.left)
            following = None
            if index + 1 < len(sequence):
                following = sequence[index + 1][band]
            if following is not None and shared[index + 1][band] is not None:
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
            gate_shapes(p, band, x, finger)
            previous = (index, finger)
    p.width = snap_up(right_edge, t.site_width)
    return p
