# ------------------------------------------------------------------
# order.py : diffusion-sharing transistor order
# ------------------------------------------------------------------

import itertools
import math
import random

import networkx as nx

EXHAUSTIVE   = 7
BEAM         = 64
ANNEAL_STEPS = 12000
ANNEAL_SEED  = 1
HOT, COLD    = 3.0, 0.05

# weights of the routing terms against one diffusion break, for cells with pairs
CONGESTION_WEIGHT = 3
FRAGMENT_WEIGHT   = 3


# ---- diffusion graph ---------------------------------------------

def diffusion_graph(fingers):
    graph = nx.MultiGraph()
    for finger in fingers:
        graph.add_edge(finger.left, finger.right, key=finger.name, gate=finger.gate)
    return graph


def least_strips(fingers):
    # Each connected part of a band's diffusion graph needs a strip for each pair of odd nodes.
    graph = diffusion_graph(fingers)
    strips = 0
    for part in nx.connected_components(graph):
        odd = sum(1 for node in part if graph.degree(node) % 2)
        strips += max(1, odd // 2)
    return strips


# ---- columns -------------------------------------------------------

def listed(cell):
    return {frozenset(pair[:2]) for pair in cell.pairs}


def apart(first, second, pairs):
    return any(frozenset((a, b)) in pairs
               for a in (first.left, first.right) for b in (second.left, second.right))


def match(nmos, pmos, pairs):
    # NMOS and PMOS fingers of one gate share a column in name order; a finger
    # whose diffusion is listed against its partner's takes the next free one,
    # or a column of its own.
    free = list(pmos)
    result = []
    for index, finger in enumerate(nmos):
        choices = ([pmos[index]] if index < len(pmos) else []) + free
        partner = next((p for p in choices if p in free and not apart(finger, p, pairs)), None)
        if partner is not None:
            free.remove(partner)
        result.append((finger, partner))
    return result + [(None, finger) for finger in free]


def columns(cell):
    by_gate = {}
    for finger in cell.fingers:
        by_gate.setdefault(finger.gate, {"n": [], "p": []})[finger.kind].append(finger)
    pairs = listed(cell)
    result = []
    for gate in sorted(by_gate):
        result += match(by_gate[gate]["n"], by_gate[gate]["p"], pairs)
    return result


def band_cost(sequence, band):
    # Best flips of one band by dynamic programming; returns (breaks, flips).
    states = {None: (0, [])}
    for column in sequence:
        finger = column[band]
        if finger is None:
            best = min(states.values())
            states = {None: (best[0], best[1] + [False])}
            continue
        new = {}
        for flip in (False, True):
            placed = finger.flipped() if flip else finger
            for previous, (cost, flips) in states.items():
                shared = previous is not None and previous == placed.left
                option = (cost + (0 if shared else 1), flips + [flip])
                if placed.right not in new or option < new[placed.right]:
                    new[placed.right] = option
        states = new
    return min(states.values())


def score(sequence):
    breaks_n, flips_n = band_cost(sequence, 0)
    breaks_p, flips_p = band_cost(sequence, 1)
    return breaks_n + breaks_p, flips_n, flips_p


def crowding(sequence, spans):
    # For each listed pair and band, the columns by which the closest two
    # fingers of its nodes fall short of the span the pair asks for.
    if not spans:
        return 0
    cost = 0
    for band in (0, 1):
        where = {}
        for index, column in enumerate(sequence):
            finger = column[band]
            if finger is not None:
                for net in {finger.left, finger.right}:
                    where.setdefault(net, []).append(index)
        for (first, second), span in spans.items():
            shortfalls = [span - abs(i - j) for i in where.get(first, ()) for j in where.get(second, ())]
            cost += max([0] + shortfalls)
    return cost


def congestion(sequence):
    # Nets that cross each boundary between columns: the widest cut, and the mean
    ends = {}
    for index, column in enumerate(sequence):
        for finger in column:
            if finger is None:
                continue
            for net in (finger.gate, finger.left, finger.right):
                if net not in ("VDD", "VSS"):
                    first, last = ends.get(net, (index, index))
                    ends[net] = (min(first, index), max(last, index))
    cuts = [0] * len(sequence)
    for first, last in ends.values():
        for boundary in range(first, last):
            cuts[boundary] += 1
    return max(cuts) + sum(cuts) / len(cuts)


def fragments(sequence):
    # Runs of columns on one gate net beyond the first; a run is joined along
    # the gate contact rows, while each further run needs a wire across the others.
    runs = {}
    previous = set()
    for column in sequence:
        gates = {finger.gate for finger in column if finger is not None}
        for gate in gates - previous:
            runs[gate] = runs.get(gate, 0) + 1
        previous = gates
    return sum(count - 1 for count in runs.values())


def cost(sequence, spans):
    if not spans:
        return score(sequence)[0]
    return (score(sequence)[0] + crowding(sequence, spans)
            + CONGESTION_WEIGHT * congestion(sequence) + FRAGMENT_WEIGHT * fragments(sequence))


def apply(sequence, flips_n, flips_p):
    placed = []
    for (nmos, pmos), flip_n, flip_p in zip(sequence, flips_n, flips_p):
        placed.append((nmos.flipped() if nmos and flip_n else nmos,
                       pmos.flipped() if pmos and flip_p else pmos))
    return placed


# ---- search --------------------------------------------------------

def mutate(order, rng):
    # swap two columns, move one, or reverse a run of them
    order = list(order)
    i, j = sorted(rng.sample(range(len(order)), 2))
    kind = rng.randrange(3)
    if kind == 0:
        order[i], order[j] = order[j], order[i]
    elif kind == 1:
        order.insert(j, order.pop(i))
    else:
        order[i:j + 1] = reversed(order[i:j + 1])
    return tuple(order)


def temperature(step):
    # falls geometrically from HOT at the first step to COLD after the last
    return HOT * (COLD / HOT) ** (step / ANNEAL_STEPS)


def anneal(base, spans, start, count):
    # Listed pairs pull a good order far from the greedy one, so it is annealed
    # from the beam's best with a fixed seed and step count.
    rng = random.Random(ANNEAL_SEED)
    total = lambda order: cost([base[index] for index in order], spans)
    current = tuple(start)
    current_cost = total(current)
    seen = {current: current_cost}
    for step in range(ANNEAL_STEPS):
        heat = temperature(step)
        trial = mutate(current, rng)
        trial_cost = seen[trial] if trial in seen else total(trial)
        seen[trial] = trial_cost
        if trial_cost <= current_cost or rng.random() < math.exp((current_cost - trial_cost) / heat):
            current, current_cost = trial, trial_cost
    # Orders that differ only by swapping equal fingers are one order
    ranked = sorted(seen.items(), key=lambda item: (item[1], item[0]))
    kept, signatures = [], set()
    for order, _cost in ranked:
        signature = tuple(signature_of(base[index]) for index in order)
        if signature not in signatures:
            signatures.add(signature)
            kept.append(order)
        if len(kept) == count:
            break
    return kept


def signature_of(column):
    return tuple(None if finger is None else
                 (finger.gate, frozenset((finger.left, finger.right)), finger.width, finger.length)
                 for finger in column)


def ranked(base, order, spans):
    # (breaks and crowding, order, placed columns with their best flips)
    sequence = [base[index] for index in order]
    breaks, flips_n, flips_p = score(sequence)
    return breaks + crowding(sequence, spans), order, apply(sequence, flips_n, flips_p)


def candidates(cell, count=16, spans=None):
    # spans: least column distance for each listed pair of nets, (first, second): columns
    base = columns(cell)
    if not base:
        return [[]]
    spans = spans or {}
    found = []
    bound = sum(least_strips([f for f in cell.fingers if f.kind == kind]) for kind in "np")
    if len(base) <= EXHAUSTIVE:
        for order in itertools.permutations(range(len(base))):
            found.append(ranked(base, order, spans))
            if sum(1 for item in found if item[0] <= bound) >= count:
                break
    else:
        beam = [((), 0)]
        for _ in range(len(base)):
            grown = []
            for order, _cost in beam:
                for index in range(len(base)):
                    if index in order:
                        continue
                    trial = order + (index,)
                    grown.append((trial, cost([base[i] for i in trial], spans)))
            grown.sort(key=lambda item: (item[1], item[0]))
            beam = grown[:BEAM]
        orders = [order for order, _cost in beam]
        if spans:
            orders = anneal(base, spans, orders[0], count)
        for order in orders:
            found.append(ranked(base, order, spans))
    found.sort(key=lambda item: (item[0], item[1]))
    return [placed for _total, _order, placed in found[:count]]
