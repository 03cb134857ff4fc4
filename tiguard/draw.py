# ------------------------------------------------------------------
# draw.py : template, devices and wiring into GDS
# ------------------------------------------------------------------

import itertools

import klayout.db as db

from tiguard.route import M1

LAYERS = {
    "Activ":      (1, 0),
    "GatPoly":    (5, 0),
    "Cont":       (6, 0),
    "Metal1":     (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.txt": (8, 25),
    "Metal2":     (10, 0),
    "pSD":        (14, 0),
    "Via1":       (19, 0),
    "NWell":      (31, 0),
    "prBoundary": (189, 4),
}


# ---- template ------------------------------------------------------

def rail_contacts(p, y, width):
    # One contact at each site centre, so that rows sharing a rail put theirs on the same spots.
    t = p.template
    half = t.cont // 2
    for site in range(width // t.site_width):
        x = site * t.site_width + t.site_width // 2
        p.add("Cont", x - half, y - half, x + half, y + half)


def template_shapes(p, has_pmos):
    t, width, height = p.template, p.width, p.template.height
    side = t.side_ring_width // 2
    rail = t.rail_ring_width // 2
    psd = t.ring_psd_half

    # p+ ring around the NMOS band
    p_middle = t.p_ring_bottom
    p_top = p_middle + t.side_ring_width
    p.add("Activ", -side, -rail, width + side, rail)
    p.add("Activ", -side, -rail, side, p_top)
    p.add("Activ", width - side, -rail, width + side, p_top)
    p.add("Activ", -side, p_middle, width + side, p_top)
    centre = p_middle + t.side_ring_width // 2
    p.add("pSD", -psd, t.ring_psd_bottom, width + psd, -t.ring_psd_bottom)
    p.add("pSD", -psd, t.ring_psd_bottom, psd, centre + psd)
    p.add("pSD", width - psd, t.ring_psd_bottom, width + psd, centre + psd)
    p.add("pSD", -psd, centre - psd, width + psd, centre + psd)
    if width - 2 * psd < t.psd_space:
        p.add("pSD", -psd, t.ring_psd_bottom, width + psd, centre + psd)
    rail_contacts(p, 0, width)

    # n+ ring around the PMOS band
    n_bottom = t.n_ring_bottom
    p.add("Activ", -side, height - rail, width + side, height + rail)
    p.add("Activ", -side, n_bottom, side, height + rail)
    p.add("Activ", width - side, n_bottom, width + side, height + rail)
    p.add("Activ", -side, n_bottom, width + side, n_bottom + t.side_ring_width)
    p.add("NWell", -t.nwell_side, t.nwell_y, width + t.nwell_side, t.nwell_top)
    rail_contacts(p, height, width)
    if has_pmos:
        p.add("pSD", t.pmos_psd_x, t.pmos_psd_y, width - t.pmos_psd_x, t.pmos_psd_top)

    # rails
    half = t.rail_width // 2
    p.add("Metal1", 0, -half, width, half, "VSS")
    p.add("Metal1", 0, height - half, width, height + half, "VDD")
    p.add("prBoundary", 0, 0, width, height)


# ---- wiring --------------------------------------------------------

def wiring_shapes(p, routes):
    t = p.template
    grid = t.pitch_m2 // 2
    wire = t.m1_width // 2
    wire2 = t.m2_width // 2
    for net in sorted(routes):
        route = routes[net]
        xy = lambda node: (node[1] * grid, node[2] * t.pitch_m1)
        for node in sorted(route.wires):
            x, y = xy(node)
            if node[0] == M1:
                p.add("Metal1", x - wire, y - wire, x + wire, y + wire, net)
        for first, second in sorted(route.edges):
            (x1, y1), (x2, y2) = xy(first), xy(second)
            if first[0] == M1:
                p.add("Metal1", min(x1, x2) - wire, min(y1, y2) - wire,
                      max(x1, x2) + wire, max(y1, y2) + wire, net)
            else:
                p.add("Metal2", min(x1, x2) - wire2, min(y1, y2) - wire2,
                      max(x1, x2) + wire2, max(y1, y2) + wire2, net)
        flat = route.flat()
        for m, k in sorted(route.vias):
            x, y = m * grid, k * t.pitch_m1
            p.add("Via1", x - t.via1 // 2, y - t.via1 // 2, x + t.via1 // 2, y + t.via1 // 2)
            p.add("Metal1", x - t.via_pad_long // 2, y - t.via_pad_short // 2,
                  x + t.via_pad_long // 2, y + t.via_pad_short // 2, net)
            across, along = t.m2_pad_short // 2, t.m2_pad_long // 2
            if (m, k) in flat:
                across, along = along, across
            p.add("Metal2", x - across, y - along, x + across, y + along, net)
        if route.access is not None:
            x, y = xy(route.access)
            p.add("Metal1", x - t.via_pad_long // 2, y - t.via_pad_short // 2,
                  x + t.via_pad_long // 2, y + t.via_pad_short // 2, net)


# ---- nets ----------------------------------------------------------

def closed(region, space):
    # Fill same-net gaps narrower than the space rule so that a net is one clean polygon.
    return region.sized(space // 2).sized(-(space // 2)).merged()


def neck_fills(boxes, width, clear=None):
    # Where two shapes of a net overlap by less than the width rule in both
    # directions, the notches at the overlap's outer corners leave a diagonal
    # neck; each notch is filled up to the rule's width, within both shapes' spans.
    # Either fill alone widens the neck, so where clear() refuses one because
    # it would come too close to another net, only the other is kept.
    fills = []
    for first, second in itertools.combinations(boxes, 2):
        overlap = first & second
        if overlap.empty() or overlap.width() >= width or overlap.height() >= width:
            continue
        if overlap == first or overlap == second:
            continue
        found = []
        covered = lambda x, y: first.contains(db.Point(x, y)) or second.contains(db.Point(x, y))
        for x, y, sx, sy in ((overlap.left, overlap.bottom, -1, -1), (overlap.right, overlap.bottom, 1, -1),
                             (overlap.left, overlap.top, -1, 1), (overlap.right, overlap.top, 1, 1)):
            if covered(x + sx, y + sy):
                continue
            along_x = [box for box in (first, second) if box.contains(db.Point(x + sx, y - sy))]
            along_y = [box for box in (first, second) if box.contains(db.Point(x - sx, y + sy))]
            if not along_x or not along_y:
                continue
            fill = db.Box(x, y, x + sx * width, y + sy * width)
            span = db.Box(along_x[0].left, along_y[0].bottom, along_x[0].right, along_y[0].top)
            found.append(fill & span)
        if clear is not None:
            found = [fill for fill in found if clear(fill)] or found
        fills += found
    return fills


def corner_fills(region, space, width, grid, clear):
    # Closing leaves two corners of one net closer than the space rule where
    # the gap between them opens to the outside, as beside a landing pad one
    # grid step off a bend. The box that each such edge pair spans is filled,
    # grown on the grid to the width rule on both sides so that it leaves no
    # neck, where it keeps clear of other nets.
    fills = []
    for pair in region.space_check(space).each():
        box = pair.bbox()
        if box.width() <= 0 or box.height() <= 0:
            continue
        # the pair holds only the parts of its edges within the rule, off the grid
        box = db.Box(box.left // grid * grid, box.bottom // grid * grid,
                     -(-box.right // grid) * grid, -(-box.top // grid) * grid)
        grow_x = -(-max(0, width - box.width()) // (2 * grid)) * grid
        grow_y = -(-max(0, width - box.height()) // (2 * grid)) * grid
        box = box.enlarged(grow_x, grow_y)
        if clear(box):
            fills.append(box)
    return fills


def clear_of(others, space):
    # a fill may neither touch nor come within the space rule of other nets' metal
    def clear(box):
        region = db.Region(box)
        return region.interacting(others).is_empty() and region.separation_check(others, space).is_empty()
    return clear


def grow_to_area(region, area, grid):
    # Lengthen a piece of metal below the area rule along its longer side.
    result = db.Region()
    for polygon in region.each():
        result.insert(polygon)
        if polygon.area() >= area:
            continue
        box = polygon.bbox()
        if box.width() >= box.height():
            need = -(-area // box.height()) - box.width()
            side = -(-need // (2 * grid)) * grid
            result.insert(db.Box(box.left - side, box.bottom, box.right + side, box.top))
        else:
            need = -(-area // box.width()) - box.height()
            side = -(-need // (2 * grid)) * grid
            result.insert(db.Box(box.left, box.bottom - side, box.right, box.top + side))
    return result.merged()


def net_regions(p, layer, space, area, width):
    grid = p.template.grid
    regions = {}
    boxes = {}
    for shape in p.shapes:
        if shape.layer == layer:
            regions.setdefault(shape.net, db.Region()).insert(shape.box)
            boxes.setdefault(shape.net, []).append(shape.box)
    result = {}
    for net, region in regions.items():
        if net is not None:
            others = db.Region()
            for other, shapes in regions.items():
                if other != net:
                    others += shapes
            for fill in neck_fills(boxes[net], width, clear_of(others, space)):
                region.insert(fill)
        if net is None:
            result[net] = region.merged()
            continue
        region = closed(region.merged(), space)
        fills = corner_fills(region, space, width, grid, clear_of(others, space))
        if fills:
            region = closed(region + db.Region(fills), space)
        result[net] = grow_to_area(region, area, grid)
    return result


# ---- layout --------------------------------------------------------

def layout(p, routes):
    t = p.template
    wiring_shapes(p, routes)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(p.cell.name)
    index = {name: ly.layer(*numbers) for name, numbers in LAYERS.items()}

    plain = {}
    for shape in p.shapes:
        if shape.layer in ("Metal1", "Metal2"):
            continue
        plain.setdefault(shape.layer, db.Region()).insert(shape.box)
    for name in sorted(plain):
        top.shapes(index[name]).insert(plain[name].merged())

    metal = {}
    for layer, space, least, width in (("Metal1", t.m1_space, t.m1_area, t.m1_width),
                                       ("Metal2", t.m2_space, t.m2_area, t.m2_width)):
        metal[layer] = net_regions(p, layer, space, least, width)
        for net in sorted(metal[layer], key=str):
            top.shapes(index[layer]).insert(metal[layer][net])

    for net in p.cell.ports:
        region = metal["Metal1"].get(net)
        if region is None:
            continue
        top.shapes(index["Metal1.pin"]).insert(region)
        if net in routes and routes[net].access is not None:
            node = routes[net].access
            x, y = node[1] * t.pitch_m2 // 2, node[2] * t.pitch_m1
        elif net == "VSS":
            x, y = p.width // 2, 0
        else:
            x, y = p.width // 2, t.height
        top.shapes(index["Metal1.txt"]).insert(db.Text(net, db.Trans(x, y)))
    return ly, metal


def write_gds(ly, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    ly.write(path, options)
