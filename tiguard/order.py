# ------------------------------------------------------------------
# order.py : diffusion-sharing transistor order
# ------------------------------------------------------------------

import itertools

import networkx as nx

EXHAUSTIVE = 7
BEAM = 64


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

def columns(cell):
    # Pair NMOS and PMOS fingers on the same gate net, in name order.
    by_gate = {}
    for finger in cell.fingers:
        by_gate.setdefault(finger.gate, {"n": [], "p": []})[finger.kind].append(finger)
    result = []
    for gate in sorted(by_gate):
        nmos, pmos = by_gate[gate]["n"], by_gate[gate]["p"]
        for index in range(max(len(nmos), len(pmos))):
            result.append((nmos[index] if index < len(nmos) else None,
                           pmos[index] if index < len(pmos) else None))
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


def apply(sequence, flips_n, flips_p):
    placed = []
    for (nmos, pmos), flip_n, flip_p in zip(sequence, flips_n, flips_p):
        placed.append((nmos.flipped() if nmos and flip_n else nmos,
                       pmos.flipped() if pmos and flip_p else pmos))
    return placed


# ---- search --------------------------------------------------------

def candidates(cell, count=16):
    base = columns(cell)
    if not base:
        return [[]]
    found = []
    bound = sum(least_strips([f for f in cell.fingers if f.kind == kind]) for kind in "np")
    if len(base) <= EXHAUSTIVE:
        for order in itertools.permutations(range(len(base))):
            sequence = [base[index] for index in order]
            breaks, flips_n, flips_p = score(sequence)
            found.append((breaks, order, apply(sequence, flips_n, flips_p)))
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
                    grown.append((trial, score([base[i] for i in trial])[0]))
            grown.sort(key=lambda item: (item[1], item[0]))
            beam = grown[:BEAM]
        for order, _cost in beam:
            sequence = [base[index] for index in order]
            breaks, flips_n, flips_p = score(sequence)
            found.append((breaks, order, apply(sequence, flips_n, flips_p)))
    found.sort(key=lambda item: (item[0], item[1]))
    return [placed for _breaks, _order, placed in found[:count]]
