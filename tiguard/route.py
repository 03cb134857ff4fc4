# ------------------------------------------------------------------
# route.py : negotiated-congestion grid router, Metal1 and Metal2
# ------------------------------------------------------------------

import heapq
from dataclasses import dataclass, field

M1, M2     = 0, 1
ITERATIONS = 40
STALL      = 10
VIA_COST   = 2000
M2_FACTOR  = 3
PRESSURE   = 1.6


class RouteError(ValueError):
    def __init__(self, message, crowded=()):
        super().__init__(message)
        self.crowded = crowded


@dataclass
class Route:
    nodes:  set = field(default_factory=set)
    edges:  set = field(default_factory=set)
    vias:   set = field(default_factory=set)
    wires:  set = field(default_factory=set)
    access: tuple = None
    outer:  tuple = ()

    def flat(self):
        # A via with Metal2 along x takes a pad long in x, as narrow as the wire
        # in y, except in the outermost Metal2 columns, where a pad long in x
        # would come within Mn.b of the neighbour's across the cell side.
        along_x = set()
        for first, second in self.edges:
            if first[0] == M2 and first[2] == second[2]:
                along_x |= {first[1:], second[1:]}
        return {(m, k) for m, k in self.vias & along_x if m not in self.outer}

    def upright(self):
        return self.vias - self.flat()


# ---- geometry -------------------------------------------------------

def gap(a, b):
    # Largest of the x and y gaps between two boxes (negative when they overlap).
    dx = max(a[0] - b[2], b[0] - a[2])
    dy = max(a[1] - b[3], b[1] - a[3])
    return dx, dy


def closer_than(a, b, space):
    dx, dy = gap(a, b)
    if dx < 0 and dy < 0:
        return True
    if dx >= space or dy >= space:
        return False
    return max(dx, 0) ** 2 + max(dy, 0) ** 2 < space * space


def touches(a, b):
    dx, dy = gap(a, b)
    return dx <= 0 and dy <= 0


def box_of(shape):
    box = shape.box
    return (box.left, box.bottom, box.right, box.top)


# ---- grid ----------------------------------------------------------

class Grid:
    def __init__(self, placement):
        t = placement.template
        self.t = t
        self.cell = placement.cell.name
        self.columns = range(1, placement.width // (t.pitch_m2 // 2))
        self.tracks = range(t.pin_track_low, t.pin_track_high + 1)
        self.fixed = [(shape.net, box_of(shape)) for shape in placement.shapes
                      if shape.layer == "Metal1"]
        self.space = t.m1_space
        self.bucket = t.pitch_m2
        self.buckets = {}
        for net, shape in self.fixed:
            for key in self.keys(shape):
                self.buckets.setdefault(key, []).append((net, shape))
        self.seen = {}
        half = t.m1_width // 2
        self.wire = (half, half)
        self.pad = (t.via_pad_long // 2, t.via_pad_short // 2)

    def xy(self, m, k):
        return m * self.t.pitch_m2 // 2, k * self.t.pitch_m1

    def node_box(self, m, k, half):
        x, y = self.xy(m, k)
        return (x - half[0], y - half[1], x + half[0], y + half[1])

    def keys(self, box):
        # fixed Metal1 is filed by x, so that a query reads only its neighbours
        return range((box[0] - self.space) // self.bucket, (box[2] + self.space) // self.bucket + 1)

    def near(self, box):
        found = set()
        for key in self.keys(box):
            for net, shape in self.buckets.get(key, ()):
                if net not in found and closer_than(box, shape, self.space):
                    found.add(net)
        return found

    def exists(self, layer, m, k):
        if m not in self.columns or k not in self.tracks:
            return False
        return layer == M1 or m % 2 == 1

    def usable(self, net, box):
        key = (net, box)
        if key not in self.seen:
            self.seen[key] = self.near(box) <= {net}
        return self.seen[key]

    def node_ok(self, net, layer, m, k):
        if layer == M2:
            return True
        return self.usable(net, self.node_box(m, k, self.wire))

    def via_ok(self, net, m, k):
        return m % 2 == 1 and self.usable(net, self.node_box(m, k, self.pad))

    def edge_ok(self, net, layer, a, b):
        if layer == M2:
            return True
        first = self.node_box(a[0], a[1], self.wire)
        second = self.node_box(b[0], b[1], self.wire)
        box = (min(first[0], second[0]), min(first[1], second[1]),
               max(first[2], second[2]), max(first[3], second[3]))
        return self.usable(net, box)

    def attached(self, net, shape):
        nodes = set()
        for m in self.columns:
            for k in self.tracks:
                if touches(self.node_box(m, k, self.wire), shape) and self.node_ok(net, M1, m, k):
                    nodes.add((M1, m, k))
        return nodes

    def access(self, net):
        nodes = set()
        for m in self.columns:
            for k in self.tracks:
                if self.exists(M2, m, k) and self.via_ok(net, m, k) and self.node_ok(net, M1, m, k):
                    nodes.add((M1, m, k))
        return nodes


def conflicts(node):
    # Metal1 neighbours across x are closer than M1.b
    layer, m, k = node
    if layer == M1:
        return [(M1, m - 1, k), (M1, m + 1, k)]
    return []


def flat_conflicts(m, k):
    # Two pads long in x in neighbouring Metal2 columns lie closer than Mn.b
    return [(m - 2, k), (m + 2, k)]


def via_conflicts(m, k):
    # A Via1 pad long in y leaves Metal2 of another net on the next track of the
    # same column closer than Mn.b; two plain wires there are clear.
    return [(M2, m, k - 1), (M2, m, k + 1)]


# ---- terminals -----------------------------------------------------

def terminal_groups(grid, placement):
    groups = {}
    for shape in placement.shapes:
        if shape.layer != "Metal1" or shape.net is None or shape.net in ("VDD", "VSS"):
            continue
        nodes = grid.attached(shape.net, box_of(shape))
        if not nodes:
            raise RouteError(f"{grid.cell}: net {shape.net} has a terminal that no track reaches")
        groups.setdefault(shape.net, []).append(nodes)
    return groups


# ---- maze search ---------------------------------------------------

def neighbours(grid, net, node):
    layer, m, k = node
    if layer == M1:
        steps = [((M1, m - 1, k), 240), ((M1, m + 1, k), 240),
                 ((M1, m, k - 1), 420), ((M1, m, k + 1), 420)]
        if grid.exists(M2, m, k) and grid.via_ok(net, m, k):
            steps.append(((M2, m, k), VIA_COST))
    else:
        steps = [((M2, m - 2, k), 480 * M2_FACTOR), ((M2, m + 2, k), 480 * M2_FACTOR),
                 ((M2, m, k - 1), 420 * M2_FACTOR), ((M2, m, k + 1), 420 * M2_FACTOR)]
        if grid.via_ok(net, m, k):
            steps.append(((M1, m, k), VIA_COST))
    for target, cost in steps:
        if not grid.exists(target[0], target[1], target[2]):
            continue
        if target[0] == layer and not grid.edge_ok(net, layer, node[1:], target[1:]):
            continue
        if not grid.node_ok(net, *target):
            continue
        yield target, cost


def search(grid, net, tree, targets, penalty):
    heap = [(0, node) for node in sorted(tree)]
    heapq.heapify(heap)
    cost = {node: 0 for node in tree}
    back = {}
    while heap:
        distance, node = heapq.heappop(heap)
        if distance > cost.get(node, float("inf")):
            continue
        if node in targets:
            path = [node]
            while path[-1] in back:
                path.append(back[path[-1]])
            return path
        for target, step in neighbours(grid, net, node):
            total = distance + step + penalty(target, target[0] != node[0])
            if total < cost.get(target, float("inf")):
                cost[target] = total
                back[target] = node
                heapq.heappush(heap, (total, target))
    return None


def route_net(grid, net, groups, penalty):
    # groups: (nodes, whole); a whole group is one fixed shape and joins the tree entire.
    odd = [m for m in grid.columns if m % 2 == 1]
    route = Route(outer=(odd[0], odd[-1]) if odd else ())
    tree = set(groups[0][0])
    remaining = list(groups[1:])
    while True:
        remaining = [(nodes, whole) for nodes, whole in remaining if not nodes & tree]
        if not remaining:
            break
        targets = set().union(*(nodes for nodes, _whole in remaining))
        path = search(grid, net, tree, targets, penalty)
        if path is None:
            raise RouteError(f"{grid.cell}: cannot route net {net}")
        for nodes, whole in remaining:
            if path[0] in nodes and whole:
                tree |= nodes
        for first, second in zip(path, path[1:]):
            if first[0] == second[0]:
                route.edges.add(tuple(sorted((first, second))))
            else:
                route.vias.add(first[1:])
        route.wires |= set(path)
        tree |= set(path)
    route.nodes = tree
    return route


# ---- negotiation ---------------------------------------------------

def route(placement):
    grid = Grid(placement)
    groups = {net: [(nodes, True) for nodes in shapes]
              for net, shapes in terminal_groups(grid, placement).items()}
    ports = set(placement.cell.signal_ports())
    nets = sorted(set(groups) | ports)
    for net in nets:
        if net not in groups:
            raise RouteError(f"{grid.cell}: port {net} has no device terminal")
        if net in ports:
            access = grid.access(net)
            if not access:
                raise RouteError(f"{grid.cell}: net {net} has no pin access point")
            groups[net].append((access, False))

    history = {}
    pressure = 1.0
    routes = {}
    usage = {}
    via_usage = {}
    flat_usage = {}
    best, since = None, 0
    for _ in range(ITERATIONS):
        for net in nets:
            if net in routes:
                old = routes.pop(net)
                for node in old.nodes:
                    usage[node].discard(net)
                for m, k in old.upright():
                    via_usage[(m, k)].discard(net)
                for m, k in old.flat():
                    flat_usage[(m, k)].discard(net)

            def penalty(node, via=False, net=net):
                others = set(usage.get(node, ()))
                for other in conflicts(node):
                    others |= usage.get(other, set())
                layer, m, k = node
                if layer == M2:
                    for other in via_conflicts(m, k):
                        others |= via_usage.get(other[1:], set())
                if via:
                    for other in via_conflicts(m, k):
                        others |= usage.get(other, set())
                    for other in flat_conflicts(m, k):
                        others |= flat_usage.get(other, set())
                others.discard(net)
                return int((1 + history.get(node, 0)) * pressure * 1000 * len(others))

            routes[net] = route_net(grid, net, groups[net], penalty)
            for node in routes[net].nodes:
                usage.setdefault(node, set()).add(net)
            for m, k in routes[net].upright():
                via_usage.setdefault((m, k), set()).add(net)
            for m, k in routes[net].flat():
                flat_usage.setdefault((m, k), set()).add(net)
        overused = overuse(routes)
        if best is None or len(overused) < best:
            best, since = len(overused), 0
        since += 1
        if not overused:
            for net in ports:
                routes[net].access = pick_access(grid, routes[net], groups[net][-1][0])
            return routes
        if since > STALL:
            break
        for node in overused:
            history[node] = history.get(node, 0) + 1
        pressure *= PRESSURE
    worst = sorted({net for node in overused for net in node_users(routes, node)})
    raise RouteError(f"{grid.cell}: cannot route net {worst[0] if worst else '?'} "
                     f"(congestion left after {ITERATIONS} passes or {STALL} without progress)",
                     sorted(m * grid.t.pitch_m2 // 2 for _layer, m, _k in overused))


def node_users(routes, node):
    return {net for net, route in routes.items() if node in route.nodes}


def overuse(routes):
    owner = {}
    bad = set()
    for net in sorted(routes):
        for node in routes[net].nodes:
            owner.setdefault(node, set()).add(net)
    for node, users in owner.items():
        if len(users) > 1:
            bad.add(node)
        for other in conflicts(node):
            if owner.get(other, set()) - users:
                bad.add(node)
    flats = {}
    for net in sorted(routes):
        for m, k in routes[net].upright():
            for other in via_conflicts(m, k):
                if owner.get(other, set()) - {net}:
                    bad.add((M2, m, k))
        for spot in routes[net].flat():
            flats.setdefault(spot, set()).add(net)
    for (m, k), nets in flats.items():
        for other in flat_conflicts(m, k):
            if flats.get(other, set()) - nets:
                bad.add((M2, m, k))
    return bad


def pick_access(grid, route, access):
    choices = sorted(route.nodes & access,
                     key=lambda node: (abs(node[2] - sum(grid.tracks) // len(grid.tracks)), node[1]))
    return choices[0]
