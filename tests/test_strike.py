# ------------------------------------------------------------------
# test_strike.py : strike bench sources, rules, figures and runs
# ------------------------------------------------------------------

import dataclasses
import math
import os
import re
import shutil
import string
from pathlib import Path

import pytest

from tiguard import spice, strike

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "strike"
CORNER = "typ_1p20V_25C"
VDD    = 1.2
HALF   = VDD / 2
TENTH  = VDD / 10
LITTLE = 0.001

LATN  = strike.LATCHES["LATN_X1"]
SENSE = strike.Latch("SENSE_X1", "sense", "D", "G", "QN", True, (("NA", True),), 100.0)
FLOAT = strike.Latch("FLOAT_X1", "float", "D", "G", "QN", True, (), 100.0)

FALL = strike.Case("b", "fall", 1, 1)
RISE = strike.Case("b", "rise", 1, 1)


# ---- helpers -----------------------------------------------------

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit models cannot be read"
    folder = tmp_path_factory.mktemp("corner")
    return strike.study_corners(ROOT / strike.CONFIG, [CORNER], folder)[CORNER]


def cell(latch, path, folder):
    subckt = strike.read_subckt(path, latch.name)
    netlist = folder / f"{latch.name}.spice"
    netlist.write_text(subckt.text)
    return subckt, netlist


def nets_of(latch, path):
    return strike.struck_nets(latch, strike.read_subckt(path, latch.name))


def kit_cdl():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit netlist cannot be read"
    return Path(os.environ["PDK_ROOT"]) / strike.KIT_CDL


def judged(name, stored=1):
    path = CASES / name
    runs = [(strike.Case("b", "fall", stored, stored), 20.0)]
    return strike.judge_runs(LATN, runs, strike.read_waves(path), VDD, path)


def targets(*names):
    return [strike.Target(strike.LATCHES[name], None, None, []) for name in names]


# ---- strike source -----------------------------------------------

@pytest.mark.parametrize("charge_fc, peak", [(18.0, 100e-6), (45.0, 250e-6)])
def test_peak_current_gives_back_the_charge(charge_fc, peak):
    # 18 fC over tf - tr = 180 ps is 100 uA
    assert strike.peak_current(charge_fc) == pytest.approx(peak, rel=1e-9, abs=0)
    assert strike.peak_current(charge_fc) * 180e-12 * 1e15 == pytest.approx(charge_fc, rel=1e-9)


def test_source_ends_follow_the_sense():
    assert strike.strike_source("ia", "b", "fall", 18.0, 0.2) == "ia b 0 exp(0 0.0001 0.2n 20p 0.2n 200p)"
    assert strike.strike_source("ib", "b", "rise", 18.0, 0.2) == "ib 0 b exp(0 0.0001 0.2n 20p 0.2n 200p)"


def test_source_charge_and_sign_in_ngspice(typical, tmp_path):
    # A fall source draws its charge out of the node, so i(vfall) is negative.
    deck = string.Template((CASES / "charge.sp").read_text()).substitute(
        HEADER=typical[0],
        FALL=strike.strike_source("ifall", "fall", "fall", 15.0, 0.2),
        RISE=strike.strike_source("irise", "rise", "rise", 40.0, 0.2))
    spice.run_ngspice(tmp_path, deck)
    data = strike.read_waves(tmp_path / "out.txt")
    assert len(data["time"]) < 1000
    end = data["time"][-1]
    assert spice.integral(data["time"], data["i(vfall)"] * 1e15, 0, end) == pytest.approx(-15.0, rel=0.01)
    assert spice.integral(data["time"], data["i(vrise)"] * 1e15, 0, end) == pytest.approx(40.0, rel=0.01)


# ---- struck nets -------------------------------------------------

def test_senses_of_a_case_cell():
    assert nets_of(SENSE, CASES / "SENSE_X1.cdl") == {"NA": ("fall",), "NS": ("fall",),
                                                      "PS": ("rise",), "QN": ("fall", "rise")}


def test_continued_lines_become_calls():
    subckt = strike.read_subckt(CASES / "SENSE_X1.cdl", "SENSE_X1")
    assert subckt.ports == ["D", "G", "QN", "VDD", "VSS"]
    assert "XP2 PS G VDD VDD sg13_lv_pmos  w=1.12u l=0.13u ng=1" in subckt.text.splitlines()
    assert not re.search(r"^M", subckt.text, re.MULTILINE)


def test_senses_of_hlatn():
    nets = nets_of(strike.LATCHES["HLATN_X1"], ROOT / "cells/HLATN_X1.cdl")
    assert nets["NS"] == ("fall",)
    assert nets["PS"] == ("rise",)
    assert nets["CE"] == ("fall", "rise")
    assert "QN" in nets
    assert not {"d", "g", "vdd", "vss"} & {net.lower() for net in nets}


def test_senses_of_kit_latch():
    nets = nets_of(strike.LATCHES["sg13g2_dlhq_1"], kit_cdl())
    assert nets["net7"] == nets["net9"] == ("fall",)
    assert nets["net4"] == nets["net8"] == ("rise",)


EXTRACTED = """* SENSE_X1, extracted by Magic
.subckt SENSE_X1 D G QN VDD VSS
X0 na G D VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
X1 QN na VSS VSS sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
X2 QN na VDD VDD sg13_lv_pmos ad=83.99999f pd=1u as=0.1p ps=1u w=0.42u l=0.13u pre_layout=0
Cw0 na QN 2.2e-16
.ends SENSE_X1
"""


def test_extracted_netlist_kept_as_written(tmp_path):
    path = tmp_path / "SENSE_X1.spice"
    path.write_text(EXTRACTED)
    subckt = strike.read_subckt(path, "SENSE_X1")
    lines = subckt.text.splitlines()
    assert lines[1:] == EXTRACTED.splitlines()[2:-1] + [".ends"]
    assert strike.struck_nets(SENSE, subckt) == {"na": ("fall",), "QN": ("fall", "rise")}


def test_cases_cover_both_bits_and_data():
    cases = strike.cases_for(SENSE, {"ps": ("rise",)})
    assert [case.state() for case in cases] == ["s0d0", "s0d1", "s1d1", "s1d0"]


# ---- deck --------------------------------------------------------

def test_deck_holds_each_copy_with_its_own_strike():
    subckt = strike.read_subckt(ROOT / "cells/LATN_X1.cdl", "LATN_X1")
    runs = [(strike.Case("qn", "rise", 0, 1), 10.0), (strike.Case("b", "fall", 1, 0), 20.0)]
    lines = strike.deck_text(LATN, subckt, "header.sp", "LATN_X1.spice", CORNER, runs).splitlines()
    assert lines[0].startswith("* LATN_X1 strikes")
    assert "x0 data1 hold out0 supply 0 LATN_X1" in lines
    assert "x1 data0 hold out1 supply 0 LATN_X1" in lines
    assert ".ic v(out0)={vdd} v(x0.b)=0 v(x0.bn)={vdd} v(x0.c)=0" in lines
    assert ".ic v(out1)=0 v(x1.b)={vdd} v(x1.bn)=0 v(x1.c)={vdd}" in lines
    assert any(line.startswith("istrike0 0 out0 exp(") for line in lines)
    assert any(line.startswith("istrike1 x1.b 0 exp(") for line in lines)


# ---- work folders ------------------------------------------------

def test_each_folder_runs_just_its_own_cases(tmp_path):
    cases = strike.cases_for(SENSE, {"ps": ("rise",), "na": ("fall", "rise")})
    target = strike.Target(SENSE, None, None, cases)
    corners = {"typ_1p20V_25C": ("typ.sp", 1.2), "slow_1p08V_125C": ("slow.sp", 1.08)}
    jobs = strike.bisect_jobs([target], corners, tmp_path)
    assert len(jobs) == 2 * 4
    for corner in corners:
        ran = []
        for _kind, _latch, _subckt, _header, _netlist, where, _vdd, job_cases, _ceiling, folder in jobs:
            if where != corner:
                continue
            assert folder.parent == tmp_path / corner / "SENSE_X1"
            assert {f"{case.net}_s{case.stored}" for case in job_cases} == {folder.name}, folder
            ran += job_cases
        assert sorted(ran, key=repr) == sorted(cases, key=repr)


# ---- fail rule ---------------------------------------------------

@pytest.mark.parametrize("before, after, fails", [(VDD, HALF + LITTLE, False),
                                                  (VDD, HALF - LITTLE, True),
                                                  (0.0, HALF - LITTLE, False),
                                                  (0.0, HALF + LITTLE, True)])
def test_output_limit(before, after, fails):
    assert strike.upset(before, after, [VDD], [VDD], VDD) is fails


@pytest.mark.parametrize("before, after, fails", [(VDD, VDD - TENTH + LITTLE, False),
                                                  (VDD, VDD - TENTH - LITTLE, True),
                                                  (0.0, TENTH - LITTLE, False),
                                                  (0.0, TENTH + LITTLE, True)])
def test_storage_limit(before, after, fails):
    assert strike.upset(0.0, 0.0, [before], [after], VDD) is fails


@pytest.mark.parametrize("moved, fails", [(TENTH - LITTLE, False), (TENTH + LITTLE, True)])
def test_second_storage_node_alone(moved, fails):
    assert strike.upset(0.0, 0.0, [VDD, 0.0, VDD], [VDD, moved, VDD], VDD) is fails


def test_missing_storage_value_fails():
    with pytest.raises(strike.StrikeError, match="2 storage values before the strike but 1 after"):
        strike.upset(0.0, 0.0, [VDD, 0.0], [VDD], VDD)


def test_nan_output_fails():
    with pytest.raises(strike.StrikeError, match="not a finite number"):
        strike.upset(VDD, math.nan, [], [], VDD)


# ---- figures -----------------------------------------------------

@pytest.mark.parametrize("charges", [{"a": 30.0, "b": 20.0}, {"b": 20.0, "a": 30.0}])
def test_least_of_unequal_charges(charges):
    assert strike.least(charges) == (20.0, "b")


def test_least_of_nothing_fails():
    with pytest.raises(strike.StrikeError, match="no strike case to choose from"):
        strike.least({})


@pytest.mark.parametrize("charges", [{FALL: 20.0, RISE: 30.0}, {RISE: 30.0, FALL: 20.0},
                                     {FALL: 30.0, RISE: 20.0}, {RISE: 20.0, FALL: 30.0}])
def test_case_figure_takes_the_smaller_sense(charges):
    assert strike.case_figures(LATN, charges) == {"latn_x1_b_s1d1_fc": 20.0}


@pytest.mark.parametrize("least_fc, ceiling_fc", [(11.999, 120.0), (12.0, 120.0), (12.001, 130.0)])
def test_ceiling_steps(least_fc, ceiling_fc):
    assert strike.ceiling(least_fc) == ceiling_fc


@pytest.mark.parametrize("least_fc", [0.0, -5.0, math.nan])
def test_ceiling_of_no_charge_fails(least_fc):
    with pytest.raises(strike.StrikeError, match="is not positive"):
        strike.ceiling(least_fc)


@pytest.mark.parametrize("latn", [{FALL: 30.0, RISE: 20.0}, {RISE: 20.0, FALL: 30.0}])
def test_corner_figures_printed(capsys, latn):
    held = strike.Case("ce", "fall", 0, 0)
    flipped = strike.Case("ce", "rise", 1, 1)
    found = {("LATN_X1", CORNER): {**latn, strike.Case("qn", "fall", 0, 0): None},
             ("HLATN_X1", CORNER): {held: None, flipped: 300.0}}
    failed = {("HLATN_X1", CORNER): {flipped: [200.0]}}
    figures, notes = strike.corner_figures(targets("LATN_X1", "HLATN_X1"), CORNER, found,
                                           {CORNER: strike.ceiling(20.0)}, failed)
    strike.print_figures(figures)
    printed = capsys.readouterr().out.splitlines()
    assert {"latn_min_fc = 20", "ceiling_fc = 200", "ceiling_ratio = 10", "hlatn_upsets = 1",
            "hlatn_min_fc = 300"} <= set(printed)
    assert figures["ceiling_ratio"] >= 10
    assert "LATN_X1 qn fall s0d0 holds at the 500 fC bound" in notes
    assert "HLATN_X1 ce fall s0d0 holds at the 1000 fC bound" in notes


def test_reference_that_holds_every_case_fails():
    found = {("LATN_X1", CORNER): {FALL: None, RISE: None}}
    with pytest.raises(strike.StrikeError, match="LATN_X1 holds every strike up to 500 fC"):
        strike.reference_holds(found, CORNER)
    found["LATN_X1", CORNER][FALL] = 18.0
    strike.reference_holds(found, CORNER)


# ---- bad inputs --------------------------------------------------

def test_case_on_a_missing_net_fails():
    with pytest.raises(strike.StrikeError, match="SENSE_X1 lacks the net NOPE"):
        strike.cases_for(SENSE, nets_of(SENSE, CASES / "SENSE_X1.cdl"), only=["NOPE"])


@pytest.mark.parametrize("change, message", [
    ({"storage": (("B", True),)}, "SENSE_X1 lacks the storage net B"),
    ({"enable": "CLK"},           "SENSE_X1 has no port CLK"),
])
def test_latch_on_missing_net_fails(change, message):
    with pytest.raises(strike.StrikeError, match=message):
        nets_of(dataclasses.replace(SENSE, **change), CASES / "SENSE_X1.cdl")


@pytest.mark.parametrize("name, cell_name, message", [
    ("missing.cdl",      "SENSE_X1",     "cannot read the netlist .*missing.cdl"),
    ("binary.cdl",       "SENSE_X1",     "cannot read the netlist .*binary.cdl.*utf-8"),
    ("TRUNCATED_X1.cdl", "TRUNCATED_X1", "line 'MN0 QN D' is not an sg13_lv device"),
    ("SENSE_X1.cdl",     "FLOAT_X1",     "holds no .subckt FLOAT_X1"),
    ("NOENDS_X1.cdl",    "NOENDS_X1",    ".subckt NOENDS_X1 has no .ends"),
    ("CALL_X1.cdl",      "CALL_X1",      "line 'XI0 NB QN VDD VSS INV_X1' is not an sg13_lv device"),
    ("NODEVICE_X1.cdl",  "NODEVICE_X1",  "NODEVICE_X1 has no sg13_lv device"),
])
def test_bad_netlist_fails(name, cell_name, message):
    with pytest.raises(strike.StrikeError, match=message):
        strike.read_subckt(CASES / name, cell_name)


def test_waves_judged():
    assert judged("good.txt") == [False]
    assert judged("upset.txt") == [True]


def test_copy_off_its_state_before_the_strike_fails():
    with pytest.raises(strike.StrikeError, match=r"copy 0 \(b s0d0\) has v\(out0\) at 0 V before the strike"):
        judged("good.txt", stored=0)


@pytest.mark.parametrize("name, message", [
    ("garbled.txt",   "garbled.txt: ngspice data line 3: could not convert"),
    ("short_row.txt", "short_row.txt: ngspice data line 3 has 4 fields, not 5"),
    ("empty.txt",     "empty.txt: ngspice wrote no data"),
    ("missing.txt",   "ngspice wrote no waveform file .*missing.txt"),
    ("nan.txt",       r"nan.txt: column v\(x0.b\) holds a value that is not finite"),
    ("no_c.txt",      r"no_c.txt: no column v\(x0.c\)"),
    ("early.txt",     "early.txt: waveforms end at 5 ns, before the judgement at 5.2 ns"),
])
def test_bad_waves_fail(name, message):
    with pytest.raises(strike.StrikeError, match=message):
        judged(name)


def test_bare_cell_without_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(strike.StrikeError, match="LATN_X1 names no netlist and SIGNOFF_NETLIST is not set"):
        strike.cell_paths(["LATN_X1"])
    assert strike.cell_paths(["sg13g2_dlhq_1"]) == {"sg13g2_dlhq_1": kit_cdl()}
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(strike.StrikeError, match="PDK_ROOT is not set"):
        strike.cell_paths(["sg13g2_dlhq_1"])


def test_signoff_corner(monkeypatch, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd = 1.08\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_1p08V_125C")
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert strike.signoff_corner() == {"slow_1p08V_125C": (header, 1.08)}


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_VDD",    "1.08V", "SIGNOFF_VDD '1.08V' is not a number"),
    ("SIGNOFF_HEADER", "gone.sp", "the header gone.sp does not exist"),
])
def test_bad_signoff_setting_fails(monkeypatch, tmp_path, capsys, name, value, message):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd = 1.08\n")
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_CORNER": "slow_1p08V_125C",
                "SIGNOFF_VDD": "1.08", name: value}
    for key, text in settings.items():
        monkeypatch.setenv(key, text)
    assert strike.main(["--cell", f"LATN_X1={ROOT / 'cells/LATN_X1.cdl'}",
                        "--work", str(tmp_path / "work")]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("entry, message", [
    (f"NOPE_X1={CASES / 'SENSE_X1.cdl'}", "no strike table for NOPE_X1"),
    (f"LATN_X1={CASES / 'missing.cdl'}",  "cannot read the netlist"),
])
def test_command_with_bad_cell_fails(monkeypatch, capsys, tmp_path, entry, message):
    monkeypatch.chdir(ROOT)
    assert strike.main(["--cell", entry, "--corner", CORNER, "--work", str(tmp_path), "--workers", "1"]) == 1
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""


def test_table_files_default_and_named():
    assert strike.table_files([], ["LATN_X1", "HLATN_X1"]) == {
        "LATN_X1": "strike_LATN_X1.rst", "HLATN_X1": "strike_HLATN_X1.rst"}
    assert strike.table_files(["HLATN_X1=strike_HLATN_X1_extracted"], ["LATN_X1", "HLATN_X1"]) == {
        "LATN_X1": "strike_LATN_X1.rst", "HLATN_X1": "strike_HLATN_X1_extracted.rst"}


@pytest.mark.parametrize("entries, message", [
    (["HLATN_X1"],                        "'HLATN_X1' is not NAME=STEM"),
    (["HLATN_X1="],                       "'HLATN_X1=' is not NAME=STEM"),
    (["HLATN_X1=extracted.rst"],          "'HLATN_X1=extracted.rst' is not NAME=STEM"),
    (["HLATN_X1=../doc/extracted"],       "'HLATN_X1=../doc/extracted' is not NAME=STEM"),
    (["=extracted"],                      "'=extracted' names no cell of --cell"),
    (["NOPE_X1=extracted"],               "'NOPE_X1=extracted' names no cell of --cell"),
    (["HLATN_X1=first", "HLATN_X1=next"], "names HLATN_X1 twice"),
    (["HLATN_X1=strike_LATN_X1"],         "two cells would write the same table"),
])
def test_bad_table_name_fails(entries, message):
    with pytest.raises(strike.StrikeError, match=re.escape(message)):
        strike.table_files(entries, ["LATN_X1", "HLATN_X1"])


@pytest.mark.parametrize("extra, message", [
    (["--rst-name", "LATN_X1=extracted"],                 "--rst-name needs --rst"),
    (["--rst", "tables", "--rst-name", "LATN_X1=a/b"],   "'LATN_X1=a/b' is not NAME=STEM"),
])
def test_command_with_bad_table_name_fails(monkeypatch, capsys, tmp_path, extra, message):
    # both fail before any strike is run
    monkeypatch.chdir(ROOT)
    assert strike.main(["--cell", f"LATN_X1={ROOT / 'cells/LATN_X1.cdl'}", "--corner", CORNER,
                        "--work", str(tmp_path), "--workers", "1"] + extra) == 1
    printed = capsys.readouterr()
    assert message in printed.err
    assert printed.out == ""
    assert not (tmp_path / "strike.csv").exists()


# ---- runs --------------------------------------------------------

def test_critical_charge_of_a_floating_node(typical, tmp_path):
    # QN at VDD flips past C VDD / 2 = 12 fC; the off NMOS adds about 0.3 fF,
    # and QN at 0 is held by the drain diode, which a swapped sense would not do.
    header, vdd = typical
    subckt, netlist = cell(FLOAT, CASES / "FLOAT_X1.spice", tmp_path)
    cases = strike.cases_for(FLOAT, strike.struck_nets(FLOAT, subckt))
    found = strike.bisect(FLOAT, subckt, header, netlist, CORNER, vdd, cases, tmp_path / "bisect")
    for case, charge in found.items():
        if case.stored == 0:
            assert charge == pytest.approx(20.0 * VDD / 2, rel=0.05)
        else:
            assert charge is None


def test_floating_node_falls_by_charge_over_capacitance(typical, tmp_path):
    header, vdd = typical
    subckt, netlist = cell(FLOAT, CASES / "FLOAT_X1.spice", tmp_path)
    runs = [(strike.Case("qn", "fall", 0, 0), 15.0)]
    assert strike.simulate(FLOAT, subckt, header, netlist, CORNER, vdd, runs, tmp_path / "run") == [True]
    data = strike.read_waves(tmp_path / "run" / "out.txt")
    after = spice.value_at(data["time"] * 1e9, data["v(out0)"], 5.2)
    assert after == pytest.approx(VDD - 15.0 / 20.0, abs=0.03)


def test_critical_charge_of_latn_b(typical, tmp_path):
    # A schematic run gives 18.7 fC for B discharged while it holds 1.
    header, vdd = typical
    subckt, netlist = cell(LATN, ROOT / "cells/LATN_X1.cdl", tmp_path)
    cases = [case for case in strike.cases_for(LATN, strike.struck_nets(LATN, subckt), only=["B"])
             if case.stored == 1]
    found = strike.bisect(LATN, subckt, header, netlist, CORNER, vdd, cases, tmp_path / "bisect")
    for case, charge in found.items():
        if case.sense == "fall":
            assert 10.0 < charge < 40.0
        else:
            assert charge is None


def test_command_on_a_case_cell(typical, monkeypatch, capsys, tmp_path):
    monkeypatch.chdir(ROOT)
    monkeypatch.setitem(strike.LATCHES, "FLOAT_X1", FLOAT)
    command = ["--cell", f"FLOAT_X1={CASES / 'FLOAT_X1.spice'}", "--corner", CORNER,
               "--work", str(tmp_path), "--workers", "1",
               "--rst", str(tmp_path / "tables"), "--rst-name", "FLOAT_X1=strike_FLOAT_X1_extracted"]
    assert strike.main(command) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in printed)
    assert float(figures["float_min_fc"]) == pytest.approx(12.0, rel=0.05)
    assert figures["float_x1_qn_s1d1_fc"] == "100"
    rows = (tmp_path / "strike.csv").read_text().splitlines()
    assert len(rows) == 5
    assert sum(row.split(",")[7] == "1" for row in rows[1:]) == 2

    # the table goes under its given name, with the command in its head
    assert [path.name for path in (tmp_path / "tables").iterdir()] == ["strike_FLOAT_X1_extracted.rst"]
    table = (tmp_path / "tables" / "strike_FLOAT_X1_extracted.rst").read_text().splitlines()
    assert table[1] == ".. python3 -m tiguard.strike " + " ".join(command)
