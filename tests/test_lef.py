# ------------------------------------------------------------------
# test_lef.py : LEF pins, obstructions and antenna areas
# ------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

from tiguard import lef, template
from tiguard.__main__ import build

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
CELLS = os.path.join(ROOT, "cells")


# ---- helpers -------------------------------------------------------

def draw(tmp_path, cdl):
    out = tmp_path / "out"
    command = [sys.executable, "-m", "tiguard", "--gds", str(out), "--lef", str(out), cdl]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    name = os.path.splitext(os.path.basename(cdl))[0]
    ly = db.Layout()
    ly.read(str(out / f"{name}.gds"))
    return ly, (out / f"{name}.lef").read_text(), out / f"{name}.lef"


def lef_shapes(text):
    # {(pin name or OBS, layer): Region} in nm
    shapes = {}
    section = layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"]:
            section = words[1]
        elif words == ["OBS"]:
            section = "OBS"
        elif words == ["END"] and section == "OBS" or words == ["END", str(section)]:
            section = None
        elif words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            left, bottom, right, top = (round(float(word) * 1000) for word in words[1:5])
            shapes.setdefault((section, layer), db.Region()).insert(db.Box(left, bottom, right, top))
    return shapes


def antenna(text):
    # {pin: {keyword: um2}}
    found = {}
    pin = None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["PIN"]:
            pin = words[1]
            found[pin] = {}
        elif words[:1] in (["ANTENNAGATEAREA"], ["ANTENNADIFFAREA"]):
            assert words[2:] == ["LAYER", "Metal1", ";"]
            found[pin][words[0]] = float(words[1])
    return found


def extracted_areas(ly):
    # Gate and source/drain area of each labelled net, by connectivity in the GDS
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    layer = lambda number: l2n.make_layer(ly.layer(number, 0))
    activ, poly, cont, metal1, via1, metal2 = (layer(n) for n in (1, 5, 6, 8, 19, 10))
    labels = l2n.make_text_layer(ly.layer(8, 25))
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for region in (diffusion, poly, cont, metal1, via1, metal2):
        l2n.connect(region)
    for first, second in ((diffusion, cont), (poly, cont), (cont, metal1), (metal1, via1),
                          (via1, metal2), (metal1, labels)):
        l2n.connect(first, second)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    areas = {}
    for net in circuit.each_net():
        gate = (l2n.shapes_of_net(net, poly, True) & activ).area() / 1e6
        source_drain = l2n.shapes_of_net(net, diffusion, True).area() / 1e6
        areas[net.name] = (gate, source_drain)
    return areas


# ---- antenna areas -------------------------------------------------

def test_inverter_gate_area_not_doubled_or_swapped(tmp_path):
    # A drives one NMOS and one PMOS gate, each W x L from the CDL
    _ly, text, _path = draw(tmp_path, os.path.join(CELLS, "INV_X1.cdl"))
    figures = antenna(text)
    assert figures["A"] == {"ANTENNAGATEAREA": pytest.approx((0.74 + 1.12) * 0.13, abs=1e-4)}
    assert "ANTENNAGATEAREA" not in figures["Y"]


def test_inverter_diffusion_area_not_doubled_or_swapped(tmp_path):
    # Y is an end column of each device, W times the contacted column from the
    # gate edge to the Activ edge (Cnt.f, the contact and Cnt.c)
    t = template.derive()
    column = (t.cont_to_gate + t.cont + t.cont_activ) / 1000
    _ly, text, _path = draw(tmp_path, os.path.join(CELLS, "INV_X1.cdl"))
    figures = antenna(text)
    assert figures["Y"] == {"ANTENNADIFFAREA": pytest.approx((0.74 + 1.12) * column, abs=1e-4)}
    assert "ANTENNADIFFAREA" not in figures["A"]


def test_shared_diffusion_counted_once(tmp_path):
    # The PMOS pair of NAND2_X1 shares its Y column; the LEF must agree with
    # the areas extracted from the GDS for every signal pin.
    ly, text, _path = draw(tmp_path, os.path.join(CASES, "NAND2_X1.cdl"))
    areas = extracted_areas(ly)
    figures = antenna(text)
    assert set(figures) == {"A", "B", "Y", "VDD", "VSS"}
    for pin in ("A", "B", "Y"):
        gate, source_drain = areas[pin]
        assert figures[pin].get("ANTENNAGATEAREA", 0) == pytest.approx(gate, abs=1e-4)
        assert figures[pin].get("ANTENNADIFFAREA", 0) == pytest.approx(source_drain, abs=1e-4)
    assert areas["Y"][1] > 0 and figures["VDD"] == figures["VSS"] == {}


def test_pin_with_both_areas_in_kit_order(tmp_path):
    _ly, text, _path = draw(tmp_path, os.path.join(CELLS, "C2_X1.cdl"))
    lines = [line.strip() for line in text.splitlines()]
    start = lines.index("PIN Y")
    assert lines[start + 3].startswith("ANTENNADIFFAREA ")
    assert lines[start + 4] == "ANTENNAMODEL OXIDE1 ;"
    assert lines[start + 5].startswith("ANTENNAGATEAREA ")


def test_pin_without_antenna_data_fails():
    cell, _t, placement, _ly, metal = build(os.path.join(CELLS, "INV_X1.cdl"))
    cell.ports.append("B")
    with pytest.raises(lef.LefError, match="INV_X1: pin B"):
        lef.macro_lef(placement, metal)


# ---- obstructions --------------------------------------------------

def test_every_via1_cut_is_an_obstruction(tmp_path):
    ly, text, _path = draw(tmp_path, os.path.join(CELLS, "C2_X1.cdl"))
    cuts = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(19, 0)))
    blocked = lef_shapes(text).get(("OBS", "Via1"), db.Region())
    assert cuts.count() > 0
    for cut in cuts.each():
        assert any(cut.bbox().inside(box.bbox()) for box in blocked.each()), cut


def test_metal2_goes_to_its_own_pin_or_to_obs():
    cell, _t, placement, _ly, metal = build(os.path.join(CELLS, "C2_X1.cdl"))
    shapes = lef_shapes(lef.macro_lef(placement, metal))
    internal = db.Region()
    for net, region in metal["Metal2"].items():
        if net not in cell.ports:
            internal += region
    blocked = shapes.get(("OBS", "Metal2"), db.Region())
    assert not internal.is_empty() and (blocked ^ internal).is_empty()
    pinned = 0
    for port in cell.ports:
        drawn = metal["Metal2"].get(port, db.Region())
        written = shapes.get((port, "Metal2"), db.Region())
        assert (written ^ drawn).is_empty(), port
        assert (written & internal).is_empty() and (drawn & blocked).is_empty(), port
        pinned += not written.is_empty()
    assert pinned >= 2


def test_lef_with_obstructions_is_written(tmp_path):
    _ly, text, path = draw(tmp_path, os.path.join(CASES, "AOI_X1.cdl"))
    lines = text.splitlines()
    assert lines.index("  OBS") < lines.index("END AOI_X1")
    read = db.Layout()
    read.read(str(path))
    names = {read.get_info(index).name for index in read.layer_indexes()}
    assert {"Metal1.OBS", "Via1.OBS", "Metal2.OBS"} <= names
