# ------------------------------------------------------------------
# test_generator.py : generator inputs, limits and determinism
# ------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

from tiguard import netlist, order, place, route, template
from tiguard.draw import clear_of, closed, corner_fills, neck_fills
from tiguard.__main__ import build, placements
from tiguard.place import spacing_ok

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def draw(tmp_path, *cells, extra=()):
    out = tmp_path / "out"
    command = [sys.executable, "-m", "tiguard", "--gds", str(out), "--lef", str(out), *extra]
    command += [os.path.join(CASES, cell + ".cdl") if "/" not in cell else cell for cell in cells]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return result, out


# ---- bad inputs ----------------------------------------------------

@pytest.mark.parametrize("cell, words", [
    ("GARBLED_X1", ["GARBLED_X1", "four nodes", "line 3"]),
    ("MODEL_X1",   ["MODEL_X1", "MN0", "sg13_hv_nmos"]),
    ("NOWIDTH_X1", ["NOWIDTH_X1", "MN0", "no W"]),
    ("NOLENGTH_X1", ["NOLENGTH_X1", "MP0", "no L"]),
    ("PAIR_X1",    ["PAIR_X1", "net QN"]),
    ("DANGLE_X1",  ["DANGLE_X1", "port B"]),
    ("NARROW_X1",  ["NARROW_X1", "MN0", "0.295"]),
    ("SPLIT_X1",   ["SPLIT_X1", "MN0", "3 equal copies"]),
    ("TIED_X1",    ["TIED_X1", "MN0", "gate on VDD"]),
    ("NOFINGER_X1", ["NOFINGER_X1", "MN0", "ng or m below 1"]),
    ("NOCOPY_X1",  ["NOCOPY_X1", "M=0"]),
])
def test_bad_input_fails_cleanly(tmp_path, cell, words):
    result, out = draw(tmp_path, cell)
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in result.stderr
    assert not out.exists() or not list(out.iterdir())


def test_missing_file_fails(tmp_path):
    result, out = draw(tmp_path, str(tmp_path / "ABSENT_X1.cdl"))
    assert result.returncode == 1
    assert "ABSENT_X1" in result.stderr
    assert not out.exists()


def test_rule_missing_from_table(tmp_path):
    table = tmp_path / "rules.csv"
    with open(os.path.join(ROOT, "rules", "sg13g2_rules.csv")) as source, open(table, "w") as target:
        target.writelines(line for line in source if not line.startswith("Cnt.f,"))
    result, out = draw(tmp_path, "INV_X1", extra=["--rules", str(table)])
    assert result.returncode == 1
    assert "Cnt.f" in result.stderr
    assert not out.exists() or not list(out.iterdir())


def test_one_bad_cell_writes_nothing(tmp_path):
    result, out = draw(tmp_path, os.path.join(ROOT, "cells", "INV_X1.cdl"), "NOWIDTH_X1")
    assert result.returncode == 1
    assert not out.exists() or not list(out.iterdir())


# ---- limits --------------------------------------------------------

def test_contacted_width_is_the_least(tmp_path):
    result, out = draw(tmp_path, "CONTACT_X1")
    assert result.returncode == 0, result.stderr


def test_band_width_splits_into_fingers():
    t = template.derive()
    capacity = {"n": t.nmos_top - t.nmos_bottom, "p": t.pmos_top - t.pmos_bottom}
    full = netlist.read(os.path.join(CASES, "FULL_X1.cdl"), capacity, 300, 130)
    wide = netlist.read(os.path.join(CASES, "WIDE_X1.cdl"), capacity, 300, 130)
    assert capacity["p"] == 1330
    assert [f.width for f in full.fingers if f.kind == "p"] == [1330]
    assert [f.width for f in wide.fingers if f.kind == "p"] == [670, 670]


def test_template_height_and_tracks():
    t = template.derive()
    assert t.height == 5040
    assert (t.pin_track_low, t.pin_track_high) == (2, 10)
    assert t.n_gate_track < t.p_gate_track


# ---- order and spacing ---------------------------------------------

def nand2():
    return netlist.read(os.path.join(CASES, "NAND2_X1.cdl"))


def test_order_shares_the_series_node():
    cell = nand2()
    best = order.candidates(cell, 1)[0]
    assert order.score(best)[0] == 2
    assert len(best) == 2


def test_order_picks_least_in_both_orders():
    for reverse in (False, True):
        cell = netlist.read(os.path.join(CASES, "AOI_X1.cdl"))
        if reverse:
            cell.fingers.reverse()
        scores = [order.score(sequence)[0] for sequence in order.candidates(cell, 16)]
        assert scores == sorted(scores)
        assert scores[0] == 2 and scores[-1] == 3


def test_order_puts_a_listed_pair_apart_by_hand():
    # GAP_X1's three inverters need two strips a band in every order; with Y1
    # and Y2 asked two columns apart, only C's inverter between them meets it.
    cell = netlist.read(os.path.join(CASES, "GAP_X1.cdl"))
    for pair in (("Y1", "Y2"), ("Y2", "Y1")):
        found = order.candidates(cell, 6, {pair: 2})
        assert [column[0].gate for column in found[0]] in (["A", "C", "B"], ["B", "C", "A"])
        assert [order.score(sequence)[0] + order.crowding(sequence, {pair: 2}) for sequence in found] \
            == [4, 4, 6, 6, 6, 6]


def test_anneal_cools_from_hot_to_cold():
    assert order.temperature(0) == pytest.approx(3.0)
    assert order.temperature(order.ANNEAL_STEPS // 2) == pytest.approx((3.0 * 0.05) ** 0.5)
    assert order.temperature(order.ANNEAL_STEPS) == pytest.approx(0.05)


def least_distance(p, first, second):
    least = None
    for net_a, a in p.diffusion:
        for net_b, b in p.diffusion:
            if (net_a, net_b) != (first, second):
                continue
            dx = max(a.left - b.right, b.left - a.right, 0)
            dy = max(a.bottom - b.top, b.bottom - a.top, 0)
            distance = (dx * dx + dy * dy) ** 0.5
            least = distance if least is None else min(least, distance)
    return least


def test_spacing_holds_at_the_least_distance_and_fails_past_it():
    t = template.derive()
    cell = nand2()
    p = place.place(cell, t, order.candidates(cell, 1)[0])
    near = int(least_distance(p, "N1", "VSS"))
    far = int(least_distance(p, "N1", "VDD"))
    assert near < far
    assert spacing_ok(p, [("N1", "VSS", near), ("N1", "VDD", far)])
    for pairs in ([("N1", "VSS", near + 5), ("N1", "VDD", far)],
                  [("N1", "VDD", far), ("N1", "VSS", near + 5)],
                  [("N1", "VSS", near), ("N1", "VDD", far + 5)]):
        assert not spacing_ok(p, pairs)


def test_uncontacted_node_has_diffusion():
    t = template.derive()
    cell = nand2()
    p = place.place(cell, t, order.candidates(cell, 1)[0])
    assert "N1" not in {net for _band, _x, net, _strip in p.strips}
    assert least_distance(p, "N1", "Y") is not None


# ---- router --------------------------------------------------------

def pad_placement(name, sites, pads):
    # a Metal1 pad of 0.16 um at each (net, column, track)
    t = template.derive()
    p = place.Placement(netlist.Cell(name, ["VDD", "VSS"]), t)
    p.width = sites * t.site_width
    for net, m, k in pads:
        x, y = m * t.pitch_m2 // 2, k * t.pitch_m1
        p.add("Metal1", x - 80, y - 80, x + 80, y + 80, net)
    return p


def crossing_placement(nets):
    return pad_placement("CROSS_X1", 1, [(net, 1, k) for net, low, high in nets for k in (low, high)])


def test_router_joins_two_terminals():
    routes = route.route(crossing_placement([("A", 2, 10)]))
    assert {(node[1], node[2]) for node in routes["A"].wires} >= {(1, 2), (1, 10)}


def test_router_fails_when_nets_must_cross():
    nets = [("A", 2, 10), ("B", 5, 7), ("C", 3, 9)]
    with pytest.raises(route.RouteError) as error:
        route.route(crossing_placement(nets))
    assert "CROSS_X1" in str(error.value)


def test_metal1_neighbours_conflict_on_both_sides():
    # 0.24 um apart, two Metal1 wires keep 0.08 um, below M1.b
    for left, right in (("A", "B"), ("B", "A")):
        routes = {left: route.Route(nodes={(route.M1, 5, 3)}), right: route.Route(nodes={(route.M1, 6, 3)})}
        assert route.overuse(routes) == {(route.M1, 5, 3), (route.M1, 6, 3)}
    apart = {"A": route.Route(nodes={(route.M1, 5, 3)}), "B": route.Route(nodes={(route.M1, 7, 3)})}
    assert route.overuse(apart) == set()


@pytest.mark.parametrize("mirror", [False, True])
def test_router_keeps_clear_of_a_wire_beside_it(mirror):
    # A runs straight up column 4. C's pad blocks B's column 6 at track 6, and
    # B's short way round, column 5, lies within M1.b of A, so B goes round the
    # far side through column 9. Mirrored, A's wire lies on B's other side.
    column = (lambda m: 12 - m) if mirror else (lambda m: m)
    pads = (("A", 4, 2), ("A", 4, 10), ("B", 6, 3), ("B", 6, 9), ("C", 7, 6))
    routes = route.route(pad_placement("BESIDE_X1", 6, [(net, column(m), k) for net, m, k in pads]))
    assert routes["A"].wires == {(route.M1, column(4), k) for k in range(2, 11)}
    columns = {m for _layer, m, _k in routes["B"].wires}
    assert column(5) not in columns and column(9) in columns and not routes["B"].vias


# ---- determinism ---------------------------------------------------

def test_same_inputs_same_bytes(tmp_path):
    first, out_first = draw(tmp_path / "one", os.path.join(ROOT, "cells", "INV_X1.cdl"))
    second, out_second = draw(tmp_path / "two", os.path.join(ROOT, "cells", "INV_X1.cdl"))
    assert first.returncode == 0 and second.returncode == 0
    for name in ("INV_X1.gds", "INV_X1.lef"):
        assert (out_first / name).read_bytes() == (out_second / name).read_bytes()


# ---- labels --------------------------------------------------------

def test_supply_labels_lie_on_their_own_rails():
    _cell, t, placement, ly, metal = build(os.path.join(ROOT, "cells", "INV_X1.cdl"))
    texts = {}
    for shape in ly.top_cell().shapes(ly.layer(8, 25)).each():
        texts[shape.text.string] = shape.text.trans.disp
    rails = {"VSS": 0, "VDD": t.height}
    for net, y in rails.items():
        spot = texts[net]
        assert spot.y == y, net
        probe = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
        assert not metal["Metal1"][net].interacting(probe).is_empty(), net
        assert 0 < spot.x < placement.width, net


# ---- datasheet table -----------------------------------------------

def test_datasheet_template_table_is_current():
    committed = open(os.path.join(ROOT, "doc", "template.rst")).read()
    assert committed == template.rst_table(template.derive())


def test_least_strips_bound():
    cell = netlist.read(os.path.join(CASES, "AOI_X1.cdl"))
    nmos = [f for f in cell.fingers if f.kind == "n"]
    pmos = [f for f in cell.fingers if f.kind == "p"]
    assert (order.least_strips(nmos), order.least_strips(pmos)) == (1, 1)
    assert order.least_strips(nmos[:1] + nmos[2:]) == 1
    assert order.least_strips([]) == 0


def test_multiplier_is_not_counted_twice():
    cell = netlist.read(os.path.join(CASES, "COPIES_X1.cdl"))
    assert [(f.kind, f.width) for f in cell.fingers] == [("n", 740), ("n", 740), ("p", 1120)]


@pytest.mark.parametrize("width, height", [(1.33, 5040), (1.335, 5460)])
def test_height_grows_just_past_the_pmos_limit(monkeypatch, width, height):
    monkeypatch.setattr(template, "X1_PMOS_W", width)
    assert template.derive().height == height


def test_template_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(template.TemplateError, match="tech LEF"):
        template.derive()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(template.TemplateError, match="PDK_ROOT"):
        template.derive()


@pytest.mark.parametrize("second, near", [
    ((260, 0, 360, 100), True),
    ((280, 0, 380, 100), False),
    ((227, 227, 300, 300), True),
    ((228, 228, 300, 300), False),
])
def test_spacing_to_fixed_metal(second, near):
    first = (0, 0, 100, 100)
    assert route.closer_than(first, second, 180) is near
    assert route.closer_than(second, first, 180) is near


# ---- Metal1 corner fill --------------------------------------------

SPACE = 180


def bend_beside_pad(gap):
    # A bend's arm whose top corner lies gap nm left of, and 5 nm below, the
    # corner of a landing pad on the same net: the notch opens to the
    # outside, so closing leaves it, as drawn in PULSEGEN_X1.
    return closed(db.Region([db.Box(5560, 550, 5720, 1150), db.Box(5720, 760, 6080, 920),
                             db.Box(5920, 760, 6080, 1155), db.Box(5720 + gap, 1155, 6010 + gap, 1365)]),
                  SPACE)


@pytest.mark.parametrize("gap, filled", [(135, True), (175, True), (180, False)])
def test_corner_fill_closes_a_notch_that_opens_outward(gap, filled):
    region = bend_beside_pad(gap)
    assert (region.space_check(SPACE).count() > 0) is filled
    fills = corner_fills(region, SPACE, RULE, 5, lambda box: True)
    assert all(coordinate % 5 == 0 for box in fills for coordinate in (box.left, box.bottom, box.right, box.top))
    assert bool(fills) is filled
    mended = closed(region + db.Region(fills), SPACE)
    assert mended.space_check(SPACE).count() == 0
    assert mended.width_check(RULE).count() == 0


def test_corner_fill_keeps_clear_of_another_net():
    region = bend_beside_pad(135)
    other = db.Region(db.Box(5700, 1300, 5800, 1500))
    assert corner_fills(region, SPACE, RULE, 5, clear_of(other, SPACE)) == []
    far = db.Region(db.Box(5200, 2000, 5300, 2200))
    assert corner_fills(region, SPACE, RULE, 5, clear_of(far, SPACE))


# ---- Metal1 neck fill ----------------------------------------------

RULE = 160


def width_errors(boxes):
    region = db.Region()
    for box in boxes:
        region.insert(box)
    return region.merged().width_check(RULE).count()


def fills_both_orders(first, second):
    forward = sorted(str(box) for box in neck_fills([first, second], RULE))
    backward = sorted(str(box) for box in neck_fills([second, first], RULE))
    assert forward == backward
    return neck_fills([first, second], RULE)


@pytest.mark.parametrize("second", [
    db.Box(160, 140, 360, 340),
    db.Box(-160, -140, 40, 60),
    db.Box(-160, 140, 40, 340),
    db.Box(160, -140, 360, 60),
])
def test_corner_overlap_is_filled(second):
    # 40 x 60 nm overlaps at each corner of the first box, one order or the other
    first = db.Box(0, 0, 200, 200)
    overlap = first & second
    assert sorted((overlap.width(), overlap.height())) == [40, 60]
    assert width_errors([first, second]) > 0
    fills = fills_both_orders(first, second)
    assert len(fills) == 2
    assert width_errors([first, second, *fills]) == 0


@pytest.mark.parametrize("span, filled", [(RULE - 1, True), (RULE, False)])
def test_neck_fill_width_limit(span, filled):
    # Overlaps of 40 x span and of span x 40
    pairs = ((db.Box(0, 0, 200, 400), db.Box(160, 400 - span, 360, 600)),
             (db.Box(0, 0, 400, 200), db.Box(400 - span, 160, 600, 360)))
    for first, second in pairs:
        overlap = first & second
        assert sorted((overlap.width(), overlap.height())) == [40, span]
        fills = fills_both_orders(first, second)
        assert bool(fills) is filled
        assert width_errors([first, second, *fills]) == 0


def test_full_width_overlap_gets_no_fill():
    assert fills_both_orders(db.Box(0, 0, 160, 400), db.Box(0, 300, 400, 460)) == []


def test_box_inside_another_gets_no_fill():
    outer = db.Box(0, 0, 400, 400)
    assert fills_both_orders(outer, db.Box(50, 50, 100, 100)) == []
    assert fills_both_orders(outer, db.Box(100, 100, 300, 300)) == []


# ---- simulation netlist from a CDL ---------------------------------

def test_spice_text_calls_the_kit_subcircuits():
    text = netlist.spice_text(os.path.join(ROOT, "cells", "INV_X1.cdl"))
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == ".SUBCKT INV_X1 A Y VDD VSS"
    assert lines[1].startswith("XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u")
    assert lines[2].startswith("XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u")
    assert lines[-1] == ".ENDS"


@pytest.mark.parametrize("cell, words", [("MODEL_X1", "not an sg13_lv device"),
                                         ("NOSUBCKT_X1", "has no .SUBCKT NOSUBCKT_X1")])
def test_spice_text_refuses(tmp_path, cell, words):
    source = os.path.join(ROOT, "tests", "cases", f"{cell}.cdl")
    with pytest.raises(netlist.NetlistError, match=words):
        netlist.spice_text(str(source))
    result = subprocess.run([sys.executable, "-m", "tiguard.netlist", str(source), str(tmp_path / "out.spice")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and words in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_spice_text_missing_file(tmp_path):
    with pytest.raises(netlist.NetlistError, match="cannot read"):
        netlist.spice_text(str(tmp_path / "GONE_X1.cdl"))


# ---- listed pairs --------------------------------------------------

def placed(name, pairs=True):
    t = template.derive()
    path = os.path.join(CASES, name + ".cdl")
    cell = netlist.read(path, t.band_capacity(), t.cont + 2 * t.cont_activ, t.gate_length, t.grid)
    if pairs:
        netlist.read_pairs(os.path.splitext(path)[0] + ".pairs", cell)
    return cell, t, placements(cell, t)[0][0]


def test_pair_opens_a_gap():
    cell, t, p = placed("GAP_X1")
    assert spacing_ok(p, cell.pairs)
    assert p.gaps and all(steps > 0 for steps in p.gaps.values())
    assert least_distance(p, "Y1", "Y2") >= 2500
    closed = place.place(cell, t, p.sequence)
    assert not spacing_ok(closed, cell.pairs)


def test_competing_pairs_put_the_shared_node_at_an_end():
    cell, t, p = placed("COMPETE_X1")
    assert len(cell.pairs) == 2
    assert spacing_ok(p, cell.pairs)
    holding = [index for index, column in enumerate(p.sequence)
               if any(finger and "Y2" in (finger.left, finger.right) for finger in column)]
    assert holding in ([0], [len(p.sequence) - 1])


def test_pair_in_one_column_fails_with_its_names(tmp_path):
    result, out = draw(tmp_path, "CLOSE_X1")
    assert result.returncode == 1
    for word in ("CLOSE_X1", "pair Y1 VSS", "0.5 um"):
        assert word in result.stderr
    assert not out.exists() or not list(out.iterdir())


def test_gap_only_where_a_pair_is_short():
    cell, t, p = placed("GAP_X1")
    steps = sum(p.gaps.values())
    grid = t.pitch_m2 // 2
    short = place.place(cell, t, p.sequence, {column: count - 1 for column, count in p.gaps.items()})
    assert least_distance(short, "Y1", "Y2") < 2500 <= least_distance(p, "Y1", "Y2")
    assert least_distance(p, "Y1", "Y2") - least_distance(short, "Y1", "Y2") == grid
    assert steps >= 1


def test_pair_gap_in_the_column_table():
    # Y1 and Y2 lie 1.58 um apart when closed, so 2.5 um asks 0.92 um more:
    # four steps of 0.24 um, 0.96 um in all, before the column between them
    cell, t, p = placed("GAP_X1")
    assert least_distance(place.place(cell, t, p.sequence), "Y1", "Y2") == 1580
    rows = place.column_rows(p)
    assert [row[7] for row in rows] == [0, 960, 0]
    assert [row[8] for row in rows] == [0, 0, 0]
    line = next(line for line in place.column_table(p).splitlines() if line.startswith("1 "))
    assert line.split()[-1] == "0.96"


def test_pair_columns_avoid_listed_partners():
    cell = netlist.read(os.path.join(ROOT, "cells", "HLATN_X1.cdl"))
    netlist.read_pairs(os.path.join(ROOT, "cells", "HLATN_X1.pairs"), cell)
    listed = order.listed(cell)
    for nmos, pmos in order.columns(cell):
        if nmos and pmos:
            assert not order.apart(nmos, pmos, listed)


# ---- long gates ----------------------------------------------------

def test_long_gate_columns_keep_contact_and_poly_space():
    cell, t, p = placed("SLOW_X1", pairs=False)
    assert {finger.length for finger in cell.fingers} == {130, 500}
    poly = db.Region()
    for shape in p.shapes:
        if shape.layer == "GatPoly":
            poly.insert(shape.box)
    poly.merge()
    activ = db.Region([shape.box for shape in p.shapes if shape.layer == "Activ"])
    contacts = db.Region([shape.box for shape in p.shapes if shape.layer == "Cont"]) & activ
    assert not contacts.is_empty()
    assert contacts.separation_check(poly, t.cont_to_gate).count() == 0
    assert contacts.separation_check(poly, t.cont_to_gate + 5).count() > 0
    assert poly.space_check(t.gate_space).count() == 0


def test_shared_contact_moves_off_a_long_gate():
    t = template.derive()
    long = netlist.Finger("M0", "n", "A", "Y", "VSS", 740, 500)
    short = netlist.Finger("M1", "n", "B", "VSS", "Z", 740, 130)
    least = 500 // 2 + 130 // 2 + 2 * t.cont_to_gate + t.cont
    for before, after in ((long, short), (short, long)):
        x = place.shared_contact_x(t, 0, before, least, after)
        assert x - t.cont // 2 - before.length // 2 >= t.cont_to_gate
        assert least - after.length // 2 - (x + t.cont // 2) >= t.cont_to_gate


# ---- room for the router -------------------------------------------

def test_widen_takes_the_most_crowded_place_in_either_order():
    cell, t, p = placed("GAP_X1", pairs=False)
    middle = (p.xs[0] + p.xs[1]) // 2
    late = (p.xs[1] + p.xs[2]) // 2
    for crowded in ([middle, late, late], [late, late, middle]):
        assert place.widen(p, crowded) == {2: 2}


def test_via_pad_follows_its_metal2():
    along_x = route.Route(vias={(3, 4)}, edges={((route.M2, 3, 4), (route.M2, 5, 4))}, outer=(1, 9))
    outer = route.Route(vias={(1, 4)}, edges={((route.M2, 1, 4), (route.M2, 3, 4))}, outer=(1, 9))
    along_y = route.Route(vias={(1, 4)}, edges={((route.M2, 1, 4), (route.M2, 1, 5))})
    assert along_x.upright() == set() and along_x.flat() == {(3, 4)}
    assert outer.upright() == {(1, 4)}
    assert along_y.upright() == {(1, 4)}


def test_neck_fill_kept_clear_of_another_net():
    # The lower-right fill would come 0.1 um from another net's pad, so only
    # the upper-left one is drawn, and it alone clears the width rule.
    first, second = db.Box(0, 0, 200, 200), db.Box(160, 140, 360, 340)
    pad = db.Region(db.Box(460, -200, 700, 40))
    fills = neck_fills([first, second], RULE, clear_of(pad, 180))
    assert [str(box) for box in fills] == ["(0,200;160,340)"]
    assert width_errors([first, second, *fills]) == 0
    # with the pad further off, both are drawn as before
    far = db.Region(db.Box(560, -200, 800, -60))
    assert len(neck_fills([first, second], RULE, clear_of(far, 180))) == 2


def test_neck_fill_kept_where_both_would_be_close():
    first, second = db.Box(0, 0, 200, 200), db.Box(160, 140, 360, 340)
    crowd = db.Region(db.Box(-300, -300, 700, -100)) + db.Region(db.Box(-300, 400, 700, 700))
    assert len(neck_fills([first, second], RULE, clear_of(crowd, 180))) == 2


# ---- pin directions in the LEF ---------------------------------------

def test_lef_direction_follows_pininfo_for_a_gate_input():
    from tiguard.lef import directions
    from tiguard.netlist import Cell, Finger
    fingers = [Finger("MNT", "n", "G", "D", "B1", 300, 130)]
    stated = Cell("TG_X1", ["D", "G", "B1", "VDD", "VSS"], fingers,
                  directions={"D": "I", "G": "I", "B1": "O", "VDD": "B", "VSS": "B"})
    assert directions(stated)["D"] == ("INPUT", "SIGNAL")
    assert directions(stated)["B1"] == ("OUTPUT", "SIGNAL")
    unstated = Cell("TG_X1", ["D", "G", "B1", "VDD", "VSS"], fingers)
    assert directions(unstated)["D"] == ("OUTPUT", "SIGNAL")
    assert directions(unstated)["G"] == ("INPUT", "SIGNAL")


def test_pininfo_is_read_from_the_cdl():
    from tiguard.netlist import read
    cell = read(os.path.join(os.path.dirname(__file__), "..", "cells", "HLATN_X1.cdl"))
    assert cell.directions["D"] == "I" and cell.directions["QN"] == "O"
