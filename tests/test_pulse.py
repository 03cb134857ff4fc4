# ------------------------------------------------------------------
# test_pulse.py : pulse bench measurements, inputs and runs
# ------------------------------------------------------------------

import os
import re
import shutil
import string
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tiguard import pulse, routed, spice

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases" / "pulse"
BLOCK  = Path(__file__).parent / "cases" / "block"
SPEFS  = Path(__file__).parent / "cases" / "routed"
VDD    = 1.2
CORNER = "typ_1p20V_25C"

# TIGUARD_LIB_DIR points the project Liberty tests at another folder than lib/.
LIBS   = Path(os.environ.get("TIGUARD_LIB_DIR") or ROOT / "lib")


# ---- synthetic waveforms -----------------------------------------

def trapezoid(time_points, start, ramp, flat, peak):
    # Rises from start, stays at peak for flat, then falls; all in ns.
    corners = [start, start + ramp, start + ramp + flat, start + 2 * ramp + flat]
    return np.interp(time_points, corners, [0, peak, peak, 0])


def waves(peak=VDD, start=0.4, ramp=0.1, flat=0.2):
    # CLK rises at 0.2 ns (50% at 0.345 ns) and falls at 3.49 ns (50% at 3.635 ns).
    time_points = np.arange(0, 7.0005, 0.001)
    clock = np.interp(time_points, [0.2, 0.49, 3.49, 3.78], [0, VDD, VDD, 0])
    return time_points, clock, trapezoid(time_points, start, ramp, flat, peak)


def test_known_width_and_height():
    # 50% at 0.45 and 0.75 ns
    figures = pulse.pulse_figures(*waves(), VDD)
    assert figures["width_ps"] == pytest.approx(300, abs=0.5)
    assert figures["height_pct"] == pytest.approx(100, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(105, abs=0.5)
    assert figures["fall_ps"] == pytest.approx(405, abs=0.5)


def test_low_pulse_fails_with_its_peak():
    with pytest.raises(pulse.PulseError, match="never crosses 50%.*peak is 40.0%") as caught:
        pulse.pulse_figures(*waves(peak=0.4 * VDD), VDD)
    assert caught.value.figures == {"height_pct": pytest.approx(40, abs=0.01)}


def test_threshold_edges():
    figures = pulse.pulse_figures(*waves(peak=0.51 * VDD), VDD)
    assert 200 < figures["width_ps"] < 300
    assert figures["height_pct"] == pytest.approx(51, abs=0.01)
    with pytest.raises(pulse.PulseError, match="peak is 49.0%"):
        pulse.pulse_figures(*waves(peak=0.49 * VDD), VDD)


def test_inverted_pulse_fails():
    time_points, clock, high = waves()
    with pytest.raises(pulse.PulseError, match="inverted"):
        pulse.pulse_figures(time_points, clock, VDD - high, VDD)


def test_pulse_high_at_clock_fall_fails():
    with pytest.raises(pulse.PulseError, match="still above 50% of VDD when CLK falls"):
        pulse.pulse_figures(*waves(flat=3.2), VDD)


@pytest.mark.parametrize("bump, fails", [(0.11, True), (0.09, False), (0.6, True)])
def test_second_pulse_limit(bump, fails):
    time_points, clock, first = waves()
    second = trapezoid(time_points, 4.2, 0.1, 0.2, bump * VDD)
    if fails:
        with pytest.raises(pulse.PulseError, match="second pulse on P after CLK falls"):
            pulse.pulse_figures(time_points, clock, first + second, VDD)
    else:
        assert pulse.pulse_figures(time_points, clock, first + second, VDD)["width_ps"] > 0


def test_flat_clock_fails():
    time_points, _, first = waves()
    with pytest.raises(pulse.PulseError, match="CLK never rises"):
        pulse.pulse_figures(time_points, np.zeros_like(time_points), first, VDD)


# ---- ngspice output ----------------------------------------------

def test_waves_read():
    time_points, clock, high = pulse.read_waves(CASES / "good.txt", 2.0, VDD)
    assert time_points[-1] == pytest.approx(2.0)
    assert high[1] == pytest.approx(VDD)


@pytest.mark.parametrize("name, stop, vdd, message", [
    ("garbled.txt", 2.0, VDD,  "data line 3"),
    ("empty.txt",   2.0, VDD,  "no data"),
    ("missing.txt", 2.0, VDD,  "no waveform file"),
    ("no_p.txt",    2.0, VDD,  "no column v\\(p\\)"),
    ("good.txt",    2.5, VDD,  "end at 2 ns, before 2.5 ns"),
    ("good.txt",    2.0, 1.08, "not SIGNOFF_VDD 1.08 V"),
])
def test_bad_waves_fail(name, stop, vdd, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.read_waves(CASES / name, stop, vdd)


# ---- load and netlist --------------------------------------------

def test_latch_load():
    # four G pins of 2 fF
    assert pulse.latch_load(CASES / "latch.lib") == pytest.approx(8.0)
    assert pulse.latch_load(CASES / "pulsegen_ps.lib") == pytest.approx(8.0)


@pytest.mark.parametrize("name, message", [("nocell.lib", "nocell.lib: no cell HLATN_X1 for the latch load"),
                                           ("nopin.lib", "nopin.lib: cell HLATN_X1 has no pin G"),
                                           ("nocap.lib", "G of HLATN_X1 has no positive capacitance"),
                                           ("missing.lib", "missing.lib for the latch load does not exist")])
def test_bad_load_fails(name, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.latch_load(CASES / name)


MAX_CAP = ("      pulse_clock : rise_triggered_high_pulse;\n",
           "      pulse_clock : rise_triggered_high_pulse;\n      max_capacitance : {};\n")


def capped(folder, value, name="pulsegen.lib"):
    # the made-up library, whose tables end at 21 fF, under a max_capacitance
    return variant(folder, [(MAX_CAP[0], MAX_CAP[1].format(value))], name)


def test_load_limits_in_fF(tmp_path):
    for path, limits in ((CASES / "pulsegen_wire.lib", (30.0, 41.0)),
                         (capped(tmp_path, "0.03"), (30.0, 21.0)),
                         (capped(tmp_path, "30", "pulsegen_ps.lib"), (30.0, 21.0))):
        assert pulse.from_liberty(path, pulse.load_limit, path) == pytest.approx(limits)


@pytest.mark.parametrize("latches, wire, passes", [
    # 1 aF either side of max_capacitance, 30 fF, below the last column of 41 fF
    (8.0,   21.999, True),
    (8.0,   22.0,   True),
    (8.0,   22.001, False),
    (8.001, 22.0,   False),
])
def test_load_at_max_capacitance(latches, wire, passes):
    path = CASES / "pulsegen_wire.lib"
    if passes:
        assert pulse.check_load(path, latches, wire) == pytest.approx(latches + wire)
    else:
        with pytest.raises(pulse.PulseError) as caught:
            pulse.check_load(path, latches, wire)
        message = str(caught.value)
        load = f"{latches + wire:.6g}"
        assert message.startswith(f"PULSEGEN_X1 pin P at pulsegen_wire: a load of {load} fF (4 HLATN_X1 G pins, ")
        assert f"{latches:.6g} fF, and {wire:.6g} fF of routed wire" in message
        # only the limit that the load passes
        assert message.endswith("is past max_capacitance, 30 fF")


@pytest.mark.parametrize("wire, passes", [(12.999, True), (13.001, False)])
def test_load_at_the_last_column(tmp_path, wire, passes):
    # a max_capacitance of 30 fF past the tables' last column, 21 fF
    path = capped(tmp_path, "0.03")
    if passes:
        assert pulse.check_load(path, 8.0, wire) == pytest.approx(8.0 + wire)
    else:
        message = ("PULSEGEN_X1 pin P at variant: a load of 21.001 fF (4 HLATN_X1 G pins, 8 fF, and 13.001 fF of "
                   "routed wire) is past the last column of its tables, 21 fF")
        with pytest.raises(pulse.PulseError, match=re.escape(message) + "$"):
            pulse.check_load(path, 8.0, wire)


def test_load_past_both_limits_names_both(tmp_path):
    # max_capacitance 20 fF and the last column 21 fF, both passed by 22 fF
    message = ("a load of 22 fF (4 HLATN_X1 G pins, 8 fF, and 14 fF of routed wire) is past "
               "max_capacitance, 20 fF and the last column of its tables, 21 fF")
    with pytest.raises(pulse.PulseError, match=re.escape(message) + "$"):
        pulse.check_load(capped(tmp_path, "0.02"), 8.0, 14.0)


@pytest.mark.parametrize("value, message", [
    (None,    "pulsegen.lib: pin P of PULSEGEN_X1 has no positive max_capacitance"),
    ("0",     "variant.lib: pin P of PULSEGEN_X1 has no positive max_capacitance"),
    ("-0.03", "variant.lib: pin P of PULSEGEN_X1 has no positive max_capacitance"),
    ("many",  "variant.lib: pin P of PULSEGEN_X1 has no positive max_capacitance"),
])
def test_bad_max_capacitance_fails(tmp_path, value, message):
    path = CASES / "pulsegen.lib" if value is None else capped(tmp_path, value)
    with pytest.raises(pulse.PulseError, match=re.escape(message)):
        pulse.check_load(path, 8.0, 1.0)


def test_load_limit_without_its_liberty_fails(tmp_path):
    with pytest.raises(pulse.PulseError, match="missing.lib of the corner does not exist"):
        pulse.check_load(tmp_path / "missing.lib", 8.0, 1.0)


def test_load_limit_without_a_load_unit_fails(tmp_path):
    path = variant(tmp_path, [("  capacitive_load_unit (1,pf);\n", "")], "pulsegen_wire.lib")
    with pytest.raises(pulse.PulseError, match=re.escape("no single capacitive_load_unit (SCALE, UNIT)")):
        pulse.check_load(path, 8.0, 1.0)


def test_ports_follow_the_subckt_line():
    ports = pulse.subckt_ports(CASES / "continued.spice")
    assert ports == ["VSS", "P", "VDD", "CLK"]
    deck = pulse.deck_text(CORNER, "header.spice", "cells.spice", ports, 8.0, pulse.clock_timing())
    assert "xpulse  0 p supply clk PULSEGEN_X1" in deck
    assert deck.startswith("* PULSEGEN_X1")


@pytest.mark.parametrize("name, message", [("noclock.spice", "has ports A P VDD VSS"),
                                           ("INV_X1.spice", "no .subckt PULSEGEN_X1"),
                                           ("missing.spice", "cannot read")])
def test_bad_netlist_fails(name, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.subckt_ports(CASES / name)


# ---- command -----------------------------------------------------

def bench_root(folder, library=CASES / "pulsegen_wire.lib", spef=None):
    # a project root whose corner Liberty is a made-up one, routed where a SPEF is given
    (folder / "lib").mkdir(parents=True)
    shutil.copy(library, folder / "lib" / f"tiguard_{CORNER}.lib")
    if spef:
        (folder / "build" / "block").mkdir(parents=True)
        shutil.copy(spef, folder / "build" / "block" / "6_final.spef")
    return folder


def bench(folder, root=ROOT, **settings):
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    environment.update({"SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": CORNER,
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "25", "SIGNOFF_PROCESS": "tt",
                        "PYTHONPATH": os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))})
    environment.update({f"SIGNOFF_{name.upper()}": str(value) for name, value in settings.items()})
    return subprocess.run([sys.executable, "-m", "tiguard.pulse"], cwd=root, env=environment,
                          capture_output=True, text=True)


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"bench printed {line!r}"
        found[match.group(1)] = float(match.group(2))
    return found


def test_command_without_netlist_fails(tmp_path):
    result = bench(tmp_path, header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr


def test_command_without_cell_fails(tmp_path):
    result = bench(tmp_path, netlist=CASES / "INV_X1.spice", header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert "no .subckt PULSEGEN_X1" in result.stderr
    assert "width_ps" not in result.stdout


def test_command_ngspice_error_fails(tmp_path):
    # The header lacks the kit models, so the cell's devices are unknown.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    result = bench(tmp_path / "bench", bench_root(tmp_path / "root"),
                   netlist=CASES / "continued.spice", header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr
    assert "width_ps" not in result.stdout


def test_command_takes_the_routed_wire(tmp_path):
    # The block's P net loads the bench, which stops at ngspice for want of the kit models.
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    root = bench_root(tmp_path / "root", spef=BLOCK / "6_final.spef")
    result = bench(tmp_path / "bench", root, netlist=CASES / "continued.spice", header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert figures(result.stdout) == pytest.approx({"load_ff": 4 * 2.0 + 5.62621, "wire_ff": 5.62621})
    assert "pulse: routed wire on P from net p of u_pulse/P in build/block/6_final.spef" in result.stderr
    assert "ngspice failed" in result.stderr


@pytest.mark.parametrize("edits, spef, message", [
    ([("max_capacitance : 0.03;", "max_capacitance : 0.02;")], None,
     "pulse: PULSEGEN_X1 pin P at tiguard_typ_1p20V_25C: a load of 22 fF (4 HLATN_X1 G pins, 8 fF, and "
     "14 fF of routed wire) is past max_capacitance, 20 fF\n"),
    ([("      max_capacitance : 0.03;\n", "")], None,
     "lib/tiguard_typ_1p20V_25C.lib: pin P of PULSEGEN_X1 has no positive max_capacitance"),
    ([], SPEFS / "pin_cap.spef",
     'build/block/6_final.spef: *DESIGN_FLOW does not say "PIN_CAP NONE"'),
    ([], SPEFS / "no_driver.spef",
     "build/block/6_final.spef: no net is driven by P of a PULSEGEN_X1"),
])
def test_command_fails_on_its_load(tmp_path, edits, spef, message):
    library = variant(tmp_path, edits, "pulsegen_wire.lib")
    result = bench(tmp_path / "bench", bench_root(tmp_path / "root", library, spef),
                   netlist=CASES / "continued.spice", header=CASES / "nomodels.spice")
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("name, value, message", [("VDD", "1.2V", "SIGNOFF_VDD '1.2V' is not a number"),
                                                  ("HEADER", "none.spice", "header none.spice does not exist")])
def test_bad_setting_fails(monkeypatch, capsys, tmp_path, name, value, message):
    settings = {"NETLIST": CASES / "continued.spice", "HEADER": CASES / "nomodels.spice",
                "DIR": tmp_path, "CORNER": CORNER, "VDD": "1.2", name: value}
    for key, setting in settings.items():
        monkeypatch.setenv(f"SIGNOFF_{key}", str(setting))
    assert pulse.main() == 1
    printed = capsys.readouterr()
    assert message in printed.err and printed.out == ""


def test_command_without_latch_fails(tmp_path):
    result = bench(tmp_path / "bench", bench_root(tmp_path / "root", CASES / "nocell.lib"),
                   netlist=CASES / "continued.spice", header=CASES / "nomodels.spice")
    assert result.returncode != 0
    assert "no cell HLATN_X1 for the latch load" in result.stderr
    assert result.stdout == ""


def test_command_prints_height_of_low_pulse(monkeypatch, capsys):
    monkeypatch.setattr(pulse, "run", lambda: pulse.print_figures(
        pulse.pulse_figures(*waves(peak=0.4 * VDD), VDD)))
    assert pulse.main() == 1
    printed = capsys.readouterr()
    assert printed.out == "height_pct = 40\n"
    assert "peak is 40.0% of VDD" in printed.err


# ---- second measurement ------------------------------------------

def signoff_header(path, models):
    # Same lines as the header that signoff writes for the typical corner
    lines = ["* typ_1p20V_25C",
             f".lib {models}/cornerMOSlv.lib mos_tt",
             f".lib {models}/cornerMOShv.lib mos_tt",
             f".lib {models}/cornerRES.lib res_typ",
             f".lib {models}/cornerCAP.lib cap_typ",
             f".lib {models}/cornerHBT.lib hbt_typ",
             f".lib {models}/cornerDIO.lib dio_tt",
             f".include {models}/sg13g2_bondpad.lib",
             ".option seed=1",
             ".temp 25",
             ".param vdd=1.2"]
    path.write_text("\n".join(lines) + "\n")


def test_width_matches_ngspice_measure(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set: the kit models cannot be read"
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"

    # schematic netlist and header
    netlist = tmp_path / "PULSEGEN_X1.spice"
    made = subprocess.run([sys.executable, "-m", "tiguard.netlist", "cells/PULSEGEN_X1.cdl", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    header = tmp_path / "header.spice"
    signoff_header(header, models)

    # The bench starts in a root whose Liberty is made up, so it runs to the end and
    # then fails on the comparison; the schematic netlist has no Liberty of its own.
    # The root has no routed block, so P carries the stated wire.
    root = bench_root(tmp_path / "root")
    result = bench(tmp_path / "bench", root, netlist=netlist, header=header)
    assert result.returncode == 1, result.stderr
    assert "the Liberty disagrees with the bench: liberty_rise_err_pct" in result.stderr
    assert "pulse: routed wire on P from no routed block" in result.stderr
    measured = figures(result.stdout)
    assert measured["load_ff"] == pytest.approx(4 * 2.0 + 14)
    assert measured["wire_ff"] == pytest.approx(14)
    assert {figure for figure, *_ in pulse.COMPARISONS} <= set(measured)
    assert {f"liberty_{name}_{edge}_err_pct" for name in ("unbroken", "unbroken_low")
            for edge in ("rise", "fall")} <= set(measured)
    assert {name for name in TRIALS if "_short" not in name} <= set(measured)
    assert measured["clk_high_ps"] == pytest.approx(900)
    assert measured["clk_low_ps"] == pytest.approx(600)

    # ngspice measure on its own deck, with copies on the stated widths and both references
    ports = next(line.split()[2:] for line in netlist.read_text().splitlines()
                 if line.upper().startswith(".SUBCKT PULSEGEN_X1"))
    copies = {}
    for copy, suffix in (("NODES", ""), ("HIGH_NODES", "_high"), ("UNBROKEN_NODES", "_unbroken"),
                         ("LOW_NODES", "_low"), ("UNBROKEN_LOW_NODES", "_unbroken_low")):
        nodes = {"CLK": f"clk{suffix}", "P": f"p{suffix}", "VDD": "vdd", "VSS": "0"}
        copies[copy] = " ".join(nodes[port] for port in ports)
    ramp = 0.0186 / 0.6
    deck = string.Template((CASES / "second.sp").read_text()).substitute(
        HEADER=header, NETLIST=netlist, **copies,
        VDD=VDD, HALF=VDD / 2, RAMP=f"{0.174 / 0.6:.6g}", LOAD=f"{measured['load_ff']:.6g}",
        TRIAL_RAMP=f"{ramp:.6g}", TRIAL_FLAT=f"{measured['clk_high_ps'] / 1e3 - ramp:.6g}",
        LOW_PERIOD=f"{3 + ramp + measured['clk_low_ps'] / 1e3:.6g}", REST_PERIOD=f"{6 + 2 * ramp:.6g}")
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spice.spiceinit())
    second = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert second.returncode == 0, second.stdout[-2000:]
    times = {}
    for name in ("width", "high_fall", "unbroken_rise", "unbroken_fall",
                 "low_rise", "low_fall", "unbroken_low_rise", "unbroken_low_fall"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", second.stdout, re.MULTILINE)
        assert match, f"ngspice measured no {name}:\n{second.stdout[-2000:]}"
        times[name] = float(match.group(1)) * 1e12

    # P's fall after the high trial's CLK rise is the unbroken fall and its shift
    assert measured["width_ps"] == pytest.approx(times["width"], rel=0.02)
    assert measured["p_rise_unbroken_ps"] == pytest.approx(times["unbroken_rise"], rel=0.02)
    assert measured["p_fall_unbroken_ps"] == pytest.approx(times["unbroken_fall"], rel=0.02)
    high_fall = measured["p_fall_unbroken_ps"] + measured["p_fall_moved_high_ps"]
    assert high_fall == pytest.approx(times["high_fall"], rel=0.02)

    # P's edges after the low trial's second CLK rise are the low reference's and their shifts
    for edge in ("rise", "fall"):
        reference = measured[f"p_{edge}_unbroken_low_ps"]
        assert reference == pytest.approx(times[f"unbroken_low_{edge}"], rel=0.02)
        assert reference + measured[f"p_{edge}_moved_low_ps"] == pytest.approx(times[f"low_{edge}"], rel=0.02)

    # Shifts are judged against a 2 ps slack, so both decks must agree on them far closer than 2%.
    shifts = {"p_fall_moved_high_ps": times["high_fall"] - times["unbroken_fall"],
              "p_rise_moved_low_ps":  times["low_rise"] - times["unbroken_low_rise"],
              "p_fall_moved_low_ps":  times["low_fall"] - times["unbroken_low_fall"]}
    assert {name: measured[name] for name in shifts} == pytest.approx(shifts, abs=0.5)
    for edge in ("rise", "fall"):
        apart = measured[f"p_{edge}_unbroken_low_ps"] - measured[f"p_{edge}_unbroken_ps"]
        assert apart == pytest.approx(times[f"unbroken_low_{edge}"] - times[f"unbroken_{edge}"], abs=0.5)


# ---- edges, energy and leakage -----------------------------------

def test_transitions_of_known_edges():
    # 0.1 ns ramps, so 20-80% takes 60 ps each way
    figures = pulse.transition_figures(*waves(), VDD)
    assert figures["rise_transition_ps"] == pytest.approx(60, abs=0.5)
    assert figures["fall_transition_ps"] == pytest.approx(60, abs=0.5)


def test_transition_of_low_pulse_fails():
    with pytest.raises(pulse.PulseError, match="P does not rise through 20% to 80% of VDD"):
        pulse.transition_figures(*waves(peak=0.7 * VDD), VDD)


def currents(time_points):
    # 250 pA supply and 10 pA CLK leakage, with triangles of known charge on the edges
    drawn = 250e-12 + np.interp(time_points, [0.5, 0.65, 0.8], [0, 200e-6, 0])
    drawn += np.interp(time_points, [4.0, 4.1, 4.2], [0, 100e-6, 0])
    fed = 10e-12 + np.interp(time_points, [0.2, 0.345, 0.49], [0, 48e-6, 0])
    fed -= np.interp(time_points, [3.49, 3.635, 3.78], [0, 40e-6, 0])
    return -drawn, -fed


def test_known_energy_capacitance_and_leakage():
    time_points, clock, _ = waves()
    figures = pulse.power_figures(time_points, clock, *currents(time_points), VDD, 10.0,
                                  pulse.clock_timing())
    # 30 fC on the rise less 10 fF at 1.2 V, 10 fC on the fall
    assert figures["energy_rise_fj"] == pytest.approx(36 - 14.4, rel=1e-3)
    assert figures["energy_fall_fj"] == pytest.approx(12, rel=1e-3)
    # 6.96 fC and 5.8 fC over 1.2 V
    assert figures["capacitance_rise_ff"] == pytest.approx(5.8, rel=1e-3)
    assert figures["capacitance_fall_ff"] == pytest.approx(5.8 / 1.2, rel=1e-3)
    assert figures["leakage_low_pw"] == pytest.approx(300)
    assert "leakage_high_pw" not in figures


def test_held_leakage():
    assert pulse.held_leakage("i(vheld) = -2.500000e-10\n", VDD)["leakage_high_pw"] == pytest.approx(300)


@pytest.mark.parametrize("text", ["", "i(vheld) = nonsense\n", "i(vother) = -2.5e-10\n"])
def test_held_leakage_missing_or_garbled_fails(text):
    with pytest.raises(pulse.PulseError, match="leakage with CLK high"):
        pulse.held_leakage(text, VDD)


def test_short_currents_fail():
    time_points, clock, _ = waves()
    supply, fed = currents(time_points)
    with pytest.raises(pulse.PulseError, match="unequal lengths"):
        pulse.power_figures(time_points, clock, supply[:-1], fed, VDD, 10.0, pulse.clock_timing())
    cut = time_points < 5
    with pytest.raises(pulse.PulseError, match="do not hold the CLK edges"):
        pulse.power_figures(time_points[cut], clock[cut], supply[cut], fed[cut], VDD, 10.0,
                            pulse.clock_timing())


def test_currents_read():
    supply, fed = pulse.read_currents(CASES / "currents.txt")
    assert supply[1] == pytest.approx(-2e-4) and fed[2] == pytest.approx(3e-5)
    with pytest.raises(pulse.PulseError, match="no column i\\(vsupply\\), i\\(vclk\\)"):
        pulse.read_currents(CASES / "good.txt")


# ---- CLK width trials --------------------------------------------

WIDTHS = {"clk_high_ps": 900.0, "clk_low_ps": 600.0}
RAMP   = 0.0186 / 0.6

# P's rise and fall after the judged CLK rise of each copy, in ps
EDGES = {"unbroken":     (120.0, 820.0),
         "unbroken_low": (122.0, 818.0),
         "high":         (120.0, 820.5),
         "high_short":   (120.0, 780.0),
         "low":          (123.0, 817.5),
         "low_short":    (122.0, 848.0)}

# figures of trials that go the right way
TRIALS = {"p_rise_unbroken_ps":         120.0,
          "p_fall_unbroken_ps":         820.0,
          "p_rise_unbroken_low_ps":     122.0,
          "p_fall_unbroken_low_ps":     818.0,
          "clk_high_ps":                900.0,
          "p_fall_moved_high_ps":       0.5,
          "clk_high_short_ps":          630.0,
          "p_fall_moved_high_short_ps": -40.0,
          "clk_low_ps":                 600.0,
          "p_rise_moved_low_ps":        1.0,
          "p_fall_moved_low_ps":        -0.5,
          "clk_low_short_ps":           420.0,
          "p_rise_moved_low_short_ps":  0.0,
          "p_fall_moved_low_short_ps":  30.0}


def planned(name):
    return next(trial for trial in pulse.trial_plan(WIDTHS) if trial["name"] == name)


def levels_wave(time_points, levels):
    # a trial's CLK from its plan, in V
    times = [0] + [when for when, _ in levels]
    return np.interp(time_points, times, [0] + [VDD * level for _, level in levels])


def judged_rise(trial):
    # 50% of the CLK rise that the trial's edges follow, in ns
    start, top = trial["levels"][0 if trial["rises"] == 1 else 4:][:2]
    return (start[0] + top[0]) / 2


def trial_waves(plan, edges):
    # CLK of each copy, and P on 0.1 ns ramps through its 50% edges; a copy
    # without edges gets a bump to 40% of VDD, and one that rises twice a
    # first pulse
    time_points = np.arange(0, 10.0005, 0.001)
    columns = {}
    for trial in plan:
        name = trial["name"]
        clock = levels_wave(time_points, trial["levels"])
        rise, fall = edges[name] or EDGES["unbroken"]
        start = judged_rise(trial) + rise / 1e3 - 0.05
        pulse_wave = trapezoid(time_points, start, 0.1, (fall - rise) / 1e3 - 0.1,
                               VDD if edges[name] else 0.4 * VDD)
        if trial["rises"] == 2:
            pulse_wave += trapezoid(time_points, trial["levels"][0][0] + 0.3, 0.1, 0.6, VDD)
        columns[f"v(clk_{name})"], columns[f"v(p_{name})"] = clock, pulse_wave
    return time_points, columns


def write_waves(path, time_points, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time_points * 1e-9] + list(columns.values()))
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trial_plan_widths_at_half_swing():
    plan = pulse.trial_plan(WIDTHS)
    assert [trial["name"] for trial in plan] == ["unbroken", "unbroken_low",
                                                 "high", "high_short", "low", "low_short"]
    time_points = np.arange(0, 10.0005, 0.0005)
    for trial, width in zip(plan[2:], (900, 630, 600, 420)):
        clock = levels_wave(time_points, trial["levels"])
        if trial["phase"] == "high":
            start = spice.crossing(time_points, clock, VDD / 2, "rise")
            end = spice.crossing(time_points, clock, VDD / 2, "fall", start)
        else:
            start = spice.crossing(time_points, clock, VDD / 2, "fall")
            end = spice.crossing(time_points, clock, VDD / 2, "rise", start)
        assert (end - start) * 1e3 == pytest.approx(width, abs=1e-6)
        assert trial["width"] * 1e3 == pytest.approx(width)
        # 20-80% of the CLK edge takes the trial's transition
        assert spice.transition(time_points, clock, VDD, "rise") == pytest.approx(0.0186, abs=1e-3)


def test_every_copy_settles_after_its_last_edge():
    plan = pulse.trial_plan(WIDTHS)
    stops = {trial["name"]: trial["stop"] for trial in plan}
    assert stops == pytest.approx({trial["name"]: trial["levels"][-1][0] + pulse.SETTLE for trial in plan})
    # the low reference's second rise ends last
    assert max(stops.values()) == pytest.approx(stops["unbroken_low"]) == pytest.approx(9.293, abs=1e-3)


def test_unbroken_copy_rises_once_and_stays_high():
    unbroken = pulse.trial_plan(WIDTHS)[0]
    assert unbroken["name"] == pulse.REFERENCES["high"]
    assert (unbroken["phase"], unbroken["width"], unbroken["rises"]) == (None, None, 1)
    time_points = np.arange(0, 10.0005, 0.0005)
    clock = levels_wave(time_points, unbroken["levels"])
    rise = spice.crossing(time_points, clock, VDD / 2, "rise")
    assert rise == pytest.approx(judged_rise(planned("high")))
    assert spice.transition(time_points, clock, VDD, "rise") == pytest.approx(0.0186, abs=1e-3)
    with pytest.raises(spice.SpiceError):
        spice.crossing(time_points, clock, VDD / 2, "fall", rise)


def test_low_reference_rests_low_as_long_as_high():
    reference = pulse.trial_plan(WIDTHS)[1]
    assert reference["name"] == pulse.REFERENCES["low"]
    assert (reference["phase"], reference["width"], reference["rises"]) == (None, None, 2)

    # the low trials' first high phase, then 3 ns low after the ramp and a rise that stays
    levels = reference["levels"]
    assert levels[:4] == planned("low")["levels"][:4]
    assert levels[2][0] - levels[1][0] == pytest.approx(pulse.HIGH)
    assert levels[4][0] - levels[3][0] == pytest.approx(pulse.HIGH)
    assert [level for _, level in levels] == [0, 1, 1, 0, 0, 1]

    # both phases last HIGH and a ramp at 50%
    time_points = np.arange(0, 10.0005, 0.0005)
    clock = levels_wave(time_points, levels)
    first = spice.crossing(time_points, clock, VDD / 2, "rise")
    fall = spice.crossing(time_points, clock, VDD / 2, "fall", first)
    second = spice.crossing(time_points, clock, VDD / 2, "rise", fall)
    assert fall - first == pytest.approx(pulse.HIGH + RAMP, abs=1e-6)
    assert second - fall == pytest.approx(pulse.HIGH + RAMP, abs=1e-6)
    assert second == pytest.approx(judged_rise(reference))
    assert spice.transition(time_points, clock, VDD, "rise", fall) == pytest.approx(0.0186, abs=1e-3)
    with pytest.raises(spice.SpiceError):
        spice.crossing(time_points, clock, VDD / 2, "fall", second)


def test_trial_width_shorter_than_its_ramp_fails():
    # 70% of 44 ps is 30.8 ps, just short of the 31 ps ramp
    assert len(pulse.trial_plan({"clk_high_ps": 44.4, "clk_low_ps": 600.0})) == 6
    message = "CLK high width 30.8 ps is shorter than the trial's 31 ps CLK ramp"
    with pytest.raises(pulse.PulseError, match=message):
        pulse.trial_plan({"clk_high_ps": 44.0, "clk_low_ps": 600.0})


def test_trial_deck_has_a_copy_and_clock_per_trial():
    plan = pulse.trial_plan(WIDTHS)
    deck = pulse.trial_deck_text(CORNER, "header.spice", "cells.spice", ["VSS", "P", "VDD", "CLK"], 8.0, plan)
    assert deck.startswith("* PULSEGEN_X1 CLK width trials")
    for trial in plan:
        name = trial["name"]
        assert re.search(rf"^x{name}\s+0 p_{name} trial clk_{name} PULSEGEN_X1$", deck, re.MULTILINE)
        assert re.search(rf"^vclk_{name}\s+clk_{name} 0 pwl\(0 0 0.2n 0 ", deck, re.MULTILINE)
        assert re.search(rf"^cload_{name}\s+p_{name} 0 {{load}}$", deck, re.MULTILINE)
    assert re.search(r"^vclk_unbroken\s+clk_unbroken 0 pwl\(0 0 0.2n 0 0.231n \{vdd\}\)$", deck, re.MULTILINE)
    assert re.search(r"^vclk_unbroken_low\s+clk_unbroken_low 0 pwl\(0 0 0.2n 0 0.231n \{vdd\} 3.231n \{vdd\} "
                     r"3.262n 0 6.262n 0 6.293n \{vdd\}\)$", deck, re.MULTILINE)
    assert deck.count("PULSEGEN_X1\n") == 6
    assert "tran 0.0005n 9.293n 0 0.005n" in deck


def test_trial_figures_from_waves(tmp_path):
    # the high trial's rise moves 30 ps, which its phase does not hold
    plan = pulse.trial_plan(WIDTHS)
    edges = EDGES | {"high": (150.0, 820.5), "low_short": None}
    path = write_waves(tmp_path / "out.txt", *trial_waves(plan, edges))
    figures, missing = pulse.trial_figures(path, plan, VDD)
    expected = {name: value for name, value in TRIALS.items() if "low_short" not in name}
    assert figures == pytest.approx(expected | {"clk_low_short_ps": 420.0}, abs=0.01)
    assert missing == ["low_short"]
    assert pulse.width_failures(figures, missing, CORNER) == []


HIGH_MOVES  = "PULSEGEN_X1 pin CLK, high width 900 ps at typ_1p20V_25C: P moves its"
LOW_MOVES   = "PULSEGEN_X1 pin CLK, low width 600 ps at typ_1p20V_25C: P moves its"
HIGH_SHORT  = ("PULSEGEN_X1 pin CLK, high width 900 ps at typ_1p20V_25C: 30% short of it, at 630 ps, "
               "P's fall still")
LOW_SHORT   = ("PULSEGEN_X1 pin CLK, low width 600 ps at typ_1p20V_25C: 30% short of it, at 420 ps, "
               "P's rise and fall still")

# references 3 ps apart on both edges
APART = EDGES | {"unbroken": (120.0, 820.0), "unbroken_low": (123.0, 817.0)}


@pytest.mark.parametrize("name, like, message", [
    ("low",  "unbroken_low", None),
    ("low",  "unbroken",     f"{LOW_MOVES} rise by -3 ps and its fall by +3 ps from long phases, more than 2 ps"),
    ("high", "unbroken",     None),
    ("high", "unbroken_low", f"{HIGH_MOVES} fall by -3 ps from long phases, more than 2 ps"),
])
def test_each_phase_is_held_to_its_own_reference(tmp_path, name, like, message):
    plan = pulse.trial_plan(WIDTHS)
    path = write_waves(tmp_path / "out.txt", *trial_waves(plan, APART | {name: APART[like]}))
    figures, missing = pulse.trial_figures(path, plan, VDD)
    assert missing == []
    failures = pulse.width_failures(figures, missing, CORNER)
    assert failures == ([] if message is None else [message])


def test_edges_are_taken_from_the_judged_clk_rise():
    # the low trial's first pulse follows the first rise, the judged one the second
    low = planned("low")
    time_points, columns = trial_waves([low], {"low": (130.0, 450.0)})
    clock, wave = columns["v(clk_low)"], columns["v(p_low)"]
    second = pulse.trial_edges(time_points, clock, wave, VDD, 2)
    assert second == pytest.approx({"rise": 130.0, "fall": 450.0}, abs=0.01)
    first = pulse.trial_edges(time_points, clock, wave, VDD, 1)
    first_rise = (low["levels"][0][0] + low["levels"][1][0]) / 2
    assert first == pytest.approx({"rise": (0.55 - first_rise) * 1e3, "fall": (1.25 - first_rise) * 1e3},
                                  abs=0.01)


def test_low_reference_edges_follow_its_second_rise():
    # the pulse after the first rise is not the reference
    reference = planned("unbroken_low")
    time_points, columns = trial_waves([reference], {"unbroken_low": (124.0, 815.0)})
    edges = pulse.trial_edges(time_points, columns["v(clk_unbroken_low)"], columns["v(p_unbroken_low)"], VDD, 2)
    assert edges == pytest.approx({"rise": 124.0, "fall": 815.0}, abs=0.01)


def test_trial_where_p_stays_low_has_no_edges():
    low = planned("low")
    time_points, columns = trial_waves([low], {"low": None})
    assert pulse.trial_edges(time_points, columns["v(clk_low)"], columns["v(p_low)"], VDD, 2) is None


@pytest.mark.parametrize("edit, message", [
    ("stuck",        "CLK high trial: P is still above 50% of VDD at the end, 10 ns"),
    ("column",       "no column v\\(p_low_short\\)"),
    ("low column",   "no column v\\(clk_unbroken_low\\)"),
    ("short",        "waveforms end at 9.2 ns, before 9.293 ns"),
    ("flat",         "CLK low trial: CLK rises through 50% of VDD only 1 of 2 times"),
    ("flat low",     "CLK unbroken low trial: CLK rises through 50% of VDD only 1 of 2 times"),
    ("unbroken",     "PULSEGEN_X1 pin P never rises through 50% of VDD in the reference copy unbroken "
                     "of the CLK high trials"),
    ("unbroken_low", "PULSEGEN_X1 pin P never rises through 50% of VDD in the reference copy unbroken_low "
                     "of the CLK low trials"),
])
def test_bad_trial_waves_fail(tmp_path, edit, message):
    plan = pulse.trial_plan(WIDTHS)
    time_points, columns = trial_waves(plan, EDGES | ({edit: None} if edit in EDGES else {}))
    if edit == "stuck":
        columns["v(p_high)"] = np.where(time_points > 0.6, VDD, 0.0)
    elif edit == "column":
        del columns["v(p_low_short)"]
    elif edit == "low column":
        del columns["v(clk_unbroken_low)"]
    elif edit == "short":
        # past every trial's stop, short of the low reference's
        cut = time_points <= 9.2005
        time_points, columns = time_points[cut], {name: wave[cut] for name, wave in columns.items()}
    elif edit == "flat":
        columns["v(clk_low)"] = levels_wave(time_points, planned("low")["levels"][:4])
    elif edit == "flat low":
        columns["v(clk_unbroken_low)"] = levels_wave(time_points, planned("unbroken_low")["levels"][:4])
    with pytest.raises(pulse.PulseError, match=message):
        pulse.trial_figures(write_waves(tmp_path / "out.txt", time_points, columns), plan, VDD)


@pytest.mark.parametrize("name", ["unbroken", "unbroken_low"])
def test_plan_without_a_reference_fails(tmp_path, name):
    plan = [trial for trial in pulse.trial_plan(WIDTHS) if trial["name"] != name]
    path = write_waves(tmp_path / "out.txt", *trial_waves(plan, EDGES))
    with pytest.raises(pulse.PulseError, match=f"the trial plan has no reference copy {name}$"):
        pulse.trial_figures(path, plan, VDD)


def test_missing_trial_waves_fail(tmp_path):
    with pytest.raises(pulse.PulseError, match="no waveform file"):
        pulse.trial_figures(tmp_path / "out.txt", pulse.trial_plan(WIDTHS), VDD)


def test_trials_that_go_the_right_way_pass():
    assert pulse.width_failures(TRIALS, [], CORNER) == []


@pytest.mark.parametrize("edits, message", [
    # each held edge at the stated width, 1 ps either side of the 2 ps slack and on it
    ({"p_fall_moved_high_ps": 1.0},  None),
    ({"p_fall_moved_high_ps": -1.0}, None),
    ({"p_fall_moved_high_ps": 2.0},  None),
    ({"p_fall_moved_high_ps": 3.0},  f"{HIGH_MOVES} fall by +3 ps from long phases, more than 2 ps"),
    ({"p_fall_moved_high_ps": -3.0}, f"{HIGH_MOVES} fall by -3 ps from long phases"),
    ({"p_rise_moved_low_ps": 1.0},   None),
    ({"p_rise_moved_low_ps": -1.0},  None),
    ({"p_rise_moved_low_ps": -2.0},  None),
    ({"p_rise_moved_low_ps": 3.0},   f"{LOW_MOVES} rise by +3 ps from long phases, more than 2 ps"),
    ({"p_rise_moved_low_ps": -3.0},  f"{LOW_MOVES} rise by -3 ps"),
    ({"p_fall_moved_low_ps": 1.0},   None),
    ({"p_fall_moved_low_ps": -1.0},  None),
    ({"p_fall_moved_low_ps": 3.0},   f"{LOW_MOVES} fall by +3 ps"),
    ({"p_fall_moved_low_ps": -3.0},  f"{LOW_MOVES} fall by -3 ps"),
    ({"p_rise_moved_low_ps": 3.0, "p_fall_moved_low_ps": -3.0},
     f"{LOW_MOVES} rise by +3 ps and its fall by -3 ps from long phases"),
    # a high phase holds the fall alone
    ({"p_rise_moved_high_ps": 50.0}, None),
    # 30% short, some held edge must move past the slack
    ({"p_fall_moved_high_short_ps": 3.0},  None),
    ({"p_fall_moved_high_short_ps": -3.0}, None),
    ({"p_fall_moved_high_short_ps": 2.0},  HIGH_SHORT),
    ({"p_fall_moved_high_short_ps": 1.0},  HIGH_SHORT),
    ({"p_fall_moved_high_short_ps": -1.0}, HIGH_SHORT),
    ({"p_fall_moved_high_short_ps": 0.5, "p_rise_moved_high_short_ps": 50.0}, HIGH_SHORT),
    ({"p_fall_moved_low_short_ps": 3.0},   None),
    ({"p_fall_moved_low_short_ps": -3.0},  None),
    ({"p_fall_moved_low_short_ps": 1.0},   LOW_SHORT),
    ({"p_fall_moved_low_short_ps": -1.0},  LOW_SHORT),
    ({"p_fall_moved_low_short_ps": 0.0, "p_rise_moved_low_short_ps": 3.0},  None),
    ({"p_fall_moved_low_short_ps": 0.0, "p_rise_moved_low_short_ps": -3.0}, None),
    ({"p_fall_moved_low_short_ps": 0.0, "p_rise_moved_low_short_ps": 1.0},  LOW_SHORT),
    ({"p_fall_moved_low_short_ps": 0.0, "p_rise_moved_low_short_ps": -1.0}, LOW_SHORT),
])
def test_width_rule_edges(edits, message):
    failures = pulse.width_failures(TRIALS | edits, [], CORNER)
    if message is None:
        assert failures == []
    else:
        assert len(failures) == 1 and failures[0].startswith(message)


@pytest.mark.parametrize("edits, message", [
    ({"p_fall_moved_high_short_ps": 1.0},
     f"{HIGH_SHORT} lies within 2 ps of those after long phases"),
    ({"p_fall_moved_low_short_ps": -1.0},
     f"{LOW_SHORT} lie within 2 ps of those after long phases"),
])
def test_short_width_messages(edits, message):
    assert pulse.width_failures(TRIALS | edits, [], CORNER) == [message]


def lost(name):
    # the figures of a trial in which P never rises
    return {figure: value for figure, value in TRIALS.items() if not figure.endswith(f"_moved_{name}_ps")}


@pytest.mark.parametrize("name, message", [
    ("high",       "PULSEGEN_X1 pin CLK, high width 900 ps at typ_1p20V_25C: P never rises through 50% of VDD"),
    ("low",        "PULSEGEN_X1 pin CLK, low width 600 ps at typ_1p20V_25C: P never rises through 50% of VDD"),
    ("high_short", None),
    ("low_short",  None),
])
def test_trial_where_p_never_rises(name, message):
    # lost at the stated width fails, and 30% short of it counts as moved
    failures = pulse.width_failures(lost(name), [name], CORNER)
    assert failures == ([] if message is None else [message])


@pytest.mark.parametrize("name, message", [
    ("high", "PULSEGEN_X1 pin CLK, high width 900 ps at typ_1p20V_25C: P never rises through 50% of VDD"),
    ("low",  "PULSEGEN_X1 pin CLK, low width 600 ps at typ_1p20V_25C: P never rises through 50% of VDD"),
    ("high_short", None),
    ("low_short",  None),
])
def test_trial_where_p_never_rises_from_waves(tmp_path, name, message):
    plan = pulse.trial_plan(WIDTHS)
    path = write_waves(tmp_path / "out.txt", *trial_waves(plan, EDGES | {name: None}))
    figures, missing = pulse.trial_figures(path, plan, VDD)
    assert missing == [name]
    assert not any(figure.endswith(f"_moved_{name}_ps") for figure in figures)
    assert pulse.width_failures(figures, missing, CORNER) == ([] if message is None else [message])


def test_every_wrong_trial_is_named():
    wrong = TRIALS | {"p_fall_moved_high_ps": 3.0, "p_fall_moved_low_short_ps": 1.0}
    failures = pulse.width_failures(wrong, [], "slow_1p08V_125C")
    assert [failure.split(":")[0] for failure in failures] == [
        "PULSEGEN_X1 pin CLK, high width 900 ps at slow_1p08V_125C",
        "PULSEGEN_X1 pin CLK, low width 600 ps at slow_1p08V_125C"]


def test_command_fails_on_a_wrong_width(monkeypatch, capsys):
    wrong = TRIALS | {"p_fall_moved_low_short_ps": 1.5}
    failures = pulse.width_failures(wrong, [], CORNER)
    monkeypatch.setattr(pulse, "run", lambda: (pulse.print_figures(wrong), pulse.judge(STATED, STATED, failures)))
    assert pulse.main() == 1
    printed = capsys.readouterr()
    assert "p_fall_moved_low_short_ps = 1.5\n" in printed.out and "p_fall_unbroken_ps = 820\n" in printed.out
    assert "p_rise_unbroken_low_ps = 122\n" in printed.out
    assert "liberty_rise_err_pct = 0\n" in printed.out
    assert f"pulse: {LOW_SHORT}" in printed.err
    assert "the Liberty disagrees" not in printed.err


# ---- liberty -----------------------------------------------------

# At 0.174 ns and 10 fF the point lies 0.74 of the way from 0.1 to 0.2 ns
# and 0.45 of the way from 1 to 21 fF.
STATED = {"rise_ps":             293.0,
          "fall_ps":             683.0,
          "rise_transition_ps":  52.8,
          "fall_transition_ps":  39.0,
          "energy_rise_fj":      33.28,
          "energy_fall_fj":      19.48,
          "capacitance_rise_ff": 6.0,
          "capacitance_fall_ff": 5.8,
          "leakage_low_pw":      280.0,
          "leakage_high_pw":     270.0}


@pytest.mark.parametrize("name", ["pulsegen.lib", "pulsegen_ps.lib"])
def test_liberty_interpolated_by_hand(name):
    stated = pulse.liberty_figures(CASES / name, 10.0)
    assert stated == pytest.approx(STATED)


def test_liberty_at_the_trial_transition():
    # At 18.6 ps and 22 fF the point lies on the first slew row, 0.05 of the
    # way from 21 to 41 fF.
    stated = pulse.liberty_figures(CASES / "pulsegen_wire.lib", 22.0, pulse.TRIAL_SLEW)
    assert stated == pytest.approx(STATED | {"rise_ps":            1005.0,
                                             "fall_ps":            1621.0,
                                             "rise_transition_ps": 62.0,
                                             "fall_transition_ps": 51.0,
                                             "energy_rise_fj":     34.2,
                                             "energy_fall_fj":     18.0})


@pytest.mark.parametrize("name, message", [
    ("nopulsegen.lib",  "nopulsegen.lib: no cell PULSEGEN_X1"),
    ("noleakage.lib",   "PULSEGEN_X1 has no leakage_power when !CLK"),
    ("nofallpower.lib", "has no fall_power table"),
    ("thresholds.lib",  "slew_lower_threshold_pct_rise is 10.0, the bench measures at 20"),
    ("garbled.lib",     "garbled.lib: line 92: end of text inside timing"),
    ("missing.lib",     "Liberty file .*missing.lib of the corner does not exist"),
])
def test_bad_liberty_fails(name, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.liberty_figures(CASES / name, 10.0)


def variant(folder, edits, name="pulsegen.lib"):
    # the made-up library with each edit made exactly once
    text = (CASES / name).read_text()
    for old, new in edits:
        assert text.count(old) == 1, f"{old!r} is not in {name} exactly once"
        text = text.replace(old, new)
    path = folder / "variant.lib"
    path.write_text(text)
    return path


RISE_ARC = ('''        timing_sense : positive_unate;
        timing_type : combinational_rise;''')
FALL_ARC = ('''        timing_sense : negative_unate;
        timing_type : combinational_fall;''')


@pytest.mark.parametrize("edits, message", [
    ([(RISE_ARC, "        timing_sense : non_unate;\n        timing_type : rising_edge;")],
     "timing group from CLK on line 68 is of type rising_edge, not combinational_rise or combinational_fall"),
    ([(RISE_ARC, "        timing_sense : non_unate;\n        timing_type : combinational_rise;")],
     "is combinational_rise with timing_sense non_unate, not positive_unate"),
    ([(FALL_ARC, "        timing_type : combinational_fall;")],
     "is combinational_fall with timing_sense None, not negative_unate"),
    ([(FALL_ARC, "        timing_sense : negative_unate;\n        timing_type : combinational;")],
     "is of type combinational, not combinational_rise or combinational_fall"),
    ([("        cell_rise (DELAY_3x2) {", "        cell_fall (DELAY_3x2) {")],
     "is combinational_rise but holds a cell_fall table"),
    ([('''      timing () {
        related_pin : "CLK";
        timing_sense : negative_unate;''', '''      timing () {
        related_pin : "D";
        timing_sense : negative_unate;''')],
     "pin P of PULSEGEN_X1 has no combinational_fall timing group from CLK"),
    ([('''      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;''', '''      timing () {
        related_pin : "CLK D";
        timing_sense : positive_unate;''')],
     "pin P of PULSEGEN_X1 has no combinational_rise timing group from CLK"),
])
def test_pulse_arcs_of_another_form_fail(tmp_path, edits, message):
    with pytest.raises(pulse.PulseError, match=message):
        pulse.liberty_figures(variant(tmp_path, edits), 10.0)


def arc_groups(text):
    # the text of P's two timing groups, from the rise group to the internal power
    start = text.index("        cell_rise (DELAY_3x2)")
    return text[text.rindex("      timing () {", 0, start):text.index("      internal_power", start)]


def test_old_single_arc_fails():
    # the former form, one rising_edge group with all four tables
    text = (CASES / "pulsegen.lib").read_text()
    both = arc_groups(text)
    single = (both.replace(RISE_ARC, "        timing_sense : non_unate;\n        timing_type : rising_edge;")
                  .replace("      }\n      timing () {\n        related_pin : \"CLK\";\n" + FALL_ARC + "\n", ""))
    assert single.count("timing ()") == 1 and single.count("related_pin") == 1
    with pytest.raises(pulse.liberty.LibertyError, match="is of type rising_edge"):
        pulse.stated_figures(pulse.liberty.parse(text.replace(both, single)), "single.lib", 10.0)


def test_duplicated_arc_fails():
    text = (CASES / "pulsegen.lib").read_text()
    both = arc_groups(text)
    fall = both[both.index("      timing () {", 1):]
    with pytest.raises(pulse.liberty.LibertyError,
                       match="on line 98 is a second combinational_fall group, after line 83"):
        pulse.stated_figures(pulse.liberty.parse(text.replace(both, both + fall)), "twice.lib", 10.0)


def test_project_liberty_has_every_figure():
    for corner in ("typ_1p20V_25C", "slow_1p08V_125C"):
        path = LIBS / pulse.LIBERTY.format(corner=corner).split("/")[-1]
        load = pulse.latch_load(path)
        assert 0 < load <= pulse.liberty.PULSE_LOADS[-1] * 1e3
        stated = pulse.liberty_figures(path, load)
        assert set(stated) == set(STATED)
        assert 0 < stated["rise_ps"] < stated["fall_ps"]
        widths = pulse.liberty_clock_widths(path)
        assert set(widths) == {"clk_high_ps", "clk_low_ps"}
        assert pulse.from_liberty(path, gate_width, stated["rise_transition_ps"]) > 0
        # at the references' CLK transition
        assert set(pulse.liberty_figures(path, load, pulse.TRIAL_SLEW)) == set(STATED)


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_project_liberty_takes_the_latches_and_stated_wire(corner):
    # the load of a bench run without a routed block
    path = LIBS / pulse.LIBERTY.format(corner=corner).split("/")[-1]
    load = pulse.latch_load(path)
    assert pulse.check_load(path, load, routed.STATED_FF) == pytest.approx(load + routed.STATED_FF)


@pytest.mark.parametrize("name", ["pulsegen.lib", "pulsegen_ps.lib"])
def test_clock_widths_at_the_trial_transition(name):
    # the first entry of each table, in ps
    assert pulse.liberty_clock_widths(CASES / name) == pytest.approx({"clk_high_ps": 900, "clk_low_ps": 600})


def gate_width(library, transition_ps):
    # least high width of HLATN_X1's G at a transition, in ps
    time_ps = pulse.unit_scale(library, "time_unit", "s") * 1e12
    gate = pulse.cell_pin(library, "HLATN_X1", "G")
    group = pulse.only_group(gate, "timing", "G", "min_pulse_width", "HLATN_X1")
    return pulse.width_at(library, group, "rise_constraint", transition_ps / time_ps) * time_ps


@pytest.mark.parametrize("name", ["pulsegen.lib", "pulsegen_ps.lib"])
@pytest.mark.parametrize("transition, least", [
    # 41.4 of the 497.76 ps from the first point to the second, from 400 to 500 ps
    (60.0,  408.317),
    # 383.64 of the 746.64 ps from the second point to the third, from 500 to 600 ps
    (900.0, 551.382),
    (18.6,  400.0),
    (2507.4, 800.0),
])
def test_gate_width_interpolated_by_hand(name, transition, least):
    assert pulse.from_liberty(CASES / name, gate_width, transition) == pytest.approx(least, abs=1e-3)


@pytest.mark.parametrize("transition, message", [
    (18.5,   "the transition 0.0185 is outside its index 0.0186 to 2.5074"),
    (2507.6, "the transition 2.5076 is outside its index 0.0186 to 2.5074"),
])
def test_gate_width_outside_its_index_fails(transition, message):
    with pytest.raises(pulse.PulseError, match=f"pulsegen.lib: rise_constraint table on line 126: {message}"):
        pulse.from_liberty(CASES / "pulsegen.lib", gate_width, transition)


CLOCK_GROUP = '''        related_pin : "CLK";
        timing_type : min_pulse_width;'''


@pytest.mark.parametrize("edits, message", [
    ([(CLOCK_GROUP, CLOCK_GROUP.replace("min_pulse_width", "minimum_period"))],
     "pin CLK of PULSEGEN_X1 has 0 timing groups from CLK of type min_pulse_width, not one"),
    ([(CLOCK_GROUP, CLOCK_GROUP + "\n      }\n      timing () {\n" + CLOCK_GROUP)],
     "pin CLK of PULSEGEN_X1 has 2 timing groups from CLK of type min_pulse_width, not one"),
    ([("fall_constraint (WIDTH_4)", "fall_transition (WIDTH_4)")],
     "timing group on line 52 has no fall_constraint table"),
    ([('values ("0.60, 0.70, 0.80, 1.00")', 'values ("0.60, 0.70, 0.8x, 1.00")')],
     "fall_constraint table row '0.60, 0.70, 0.8x, 1.00' is not a list of numbers"),
    ([('values ("0.90, 1.00, 1.10, 1.30")', 'values ("0.90, 1.00, 1.10")')],
     "rise_constraint table on line 55: values are 1x3, the index 1x4"),
    ([('values ("0.90, 1.00, 1.10, 1.30")', 'values ("0.90", "1.00", "1.10", "1.30")')],
     "values are 4x1, the index 1x4"),
    ([('values ("0.90, 1.00, 1.10, 1.30")', 'values ("0, 1.00, 1.10, 1.30")')],
     "rise_constraint table on line 55 holds a width that is not positive"),
    ([("rise_constraint (WIDTH_4) {\n          index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");\n"
       "          values (\"0.90",
       "rise_constraint (WIDTH_5) {\n          index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");\n"
       "          values (\"0.90")],
     "rise_constraint table on line 55 names no template of the library"),
    ([("    variable_1 : constrained_pin_transition;\n",
       "    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n")],
     "template WIDTH_4 does not index constrained_pin_transition alone"),
    ([('time_unit : "1ns"', 'time_unit : "one ns"')],
     "time_unit 'one ns' is not a number and a prefixed s"),
])
def test_bad_clock_width_fails(tmp_path, edits, message):
    with pytest.raises(pulse.PulseError, match=re.escape(message)):
        pulse.liberty_clock_widths(variant(tmp_path, edits))


@pytest.mark.parametrize("edits, message", [
    ([("cell (HLATN_X1)", "cell (LATN_X1)")], "variant.lib: no cell HLATN_X1"),
    ([("    pin (G) {", "    pin (GATE) {")], "cell HLATN_X1 has no pin G"),
    ([('        related_pin : "G";', '        related_pin : "D";')],
     "pin G of HLATN_X1 has 0 timing groups from G of type min_pulse_width, not one"),
    ([("        rise_constraint (WIDTH_4) {\n          index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");\n"
       "          values (\"0.40",
       "        fall_constraint (WIDTH_4) {\n          index_1 (\"0.0186, 0.51636, 1.263, 2.5074\");\n"
       "          values (\"0.40")],
     "timing group on line 123 has no rise_constraint table"),
    ([('index_1 ("0.0186, 0.51636, 1.263, 2.5074");\n          values ("0.40',
       'index_1 ("0.0186, 1.263, 0.51636, 2.5074");\n          values ("0.40')],
     "rise_constraint table on line 126: the transition index is not two or more rising points"),
])
def test_bad_gate_width_fails(tmp_path, edits, message):
    with pytest.raises(pulse.PulseError, match=re.escape(message)):
        pulse.from_liberty(variant(tmp_path, edits), gate_width, 60.0)


def test_bilinear_between_and_on_points():
    slews, loads = [0.1, 0.2, 0.4], [1.0, 21.0]
    values = [[1, 3], [5, 7], [9, 11]]
    assert pulse.bilinear(slews, loads, values, 0.3, 6.0) == pytest.approx(7 + 0.5)
    assert pulse.bilinear(slews, loads, values, 0.2, 21.0) == pytest.approx(7)
    assert pulse.bilinear(slews, loads, values, 0.4, 1.0) == pytest.approx(9)


@pytest.mark.parametrize("slews, loads, values, slew, load, message", [
    ([0.1, 0.2], [1.0, 21.0], [[1, 2], [3, 4]], 0.25, 5.0, "slew 0.25 is outside its index 0.1 to 0.2"),
    ([0.1, 0.2], [1.0, 21.0], [[1, 2], [3, 4]], 0.15, 0.5, "load 0.5 is outside its index 1 to 21"),
    ([0.1, 0.2], [1.0, 21.0], [[1, 2, 3], [3, 4, 5]], 0.15, 5.0, "values are 2x3, the indexes 2x2"),
    ([0.2, 0.1], [1.0, 21.0], [[1, 2], [3, 4]], 0.15, 5.0, "slew index is not two or more rising"),
    ([0.1, 0.2], [1.0], [[1], [3]], 0.15, 1.0, "load index is not two or more rising"),
])
def test_bad_table_fails(slews, loads, values, slew, load, message):
    with pytest.raises(pulse.liberty.LibertyError, match=message):
        pulse.bilinear(slews, loads, values, slew, load)


# ---- comparison --------------------------------------------------

def compared(name, stated, measured):
    return pulse.compare(STATED | {name: stated}, STATED | {name: measured})


@pytest.mark.parametrize("stated, measured, passes", [
    (104.9, 100.0, True),  (105.1, 100.0, False),
    (95.1,  100.0, True),  (94.9,  100.0, False),
    (21.9,  20.0,  True),  (22.1,  20.0,  False),
    (18.1,  20.0,  True),  (17.9,  20.0,  False),
])
def test_delay_tolerance(stated, measured, passes):
    # 5% decides at 100 ps, 2 ps at 20 ps
    figures, failures = compared("fall_transition_ps", stated, measured)
    assert figures["liberty_fall_transition_err_pct"] == pytest.approx(100 * (stated / measured - 1))
    assert not failures if passes else len(failures) == 1
    if not passes:
        assert failures[0].startswith("liberty_fall_transition_err_pct = ")
        assert f"the Liberty gives {stated:g} ps, the bench {measured:g} ps" in failures[0]


@pytest.mark.parametrize("stated, passes", [(13.4, True), (13.6, False), (10 / 1.34, True), (10 / 1.36, False)])
def test_energy_factor(stated, passes):
    figures, failures = compared("energy_rise_fj", stated, 10.0)
    assert figures["liberty_energy_rise_ratio"] == pytest.approx(stated / 10)
    assert not failures if passes else len(failures) == 1
    if not passes:
        assert "liberty_energy_rise_ratio" in failures[0] and "the bench 10 fJ" in failures[0]


@pytest.mark.parametrize("first, second", [(13.6, 10.0), (13.4, 10.0), (290.0, 300.0)])
def test_factor_in_either_order(first, second):
    assert pulse.factor_apart(first, second) == pulse.factor_apart(second, first)
    for name in ("capacitance_fall_ff", "leakage_high_pw"):
        assert bool(compared(name, first, second)[1]) == bool(compared(name, second, first)[1])


def test_opposite_signs_fail():
    assert pulse.factor_apart(-1.0, 1.0) == float("inf")
    assert compared("energy_fall_fj", -19.0, 19.0)[1]
    assert not compared("energy_fall_fj", 0.0, 0.0)[1]


def test_judge_prints_every_comparison(capsys):
    pulse.judge(STATED, STATED)
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == [figure for figure, *_ in pulse.COMPARISONS]


def test_command_fails_on_disagreement(monkeypatch, capsys):
    monkeypatch.setattr(pulse, "run", lambda: pulse.judge(STATED | {"leakage_high_pw": 40000.0}, STATED))
    assert pulse.main() == 1
    printed = capsys.readouterr()
    assert "liberty_leakage_high_ratio = 148.148" in printed.out
    assert "liberty_leakage_high_ratio = 148.1: the Liberty gives 4e+04 pW, the bench 270 pW" in printed.err
