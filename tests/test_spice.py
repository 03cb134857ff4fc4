# ------------------------------------------------------------------
# test_spice.py : waveform measurements, ngspice output and runs
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from tiguard import spice

CASES = Path(__file__).parent / "cases" / "char"
VDD   = 1.2


# ---- synthetic waveforms -----------------------------------------

def ramp(time_points, start, end, low, high):
    return np.interp(time_points, [start, end], [low, high])


@pytest.fixture
def waves():
    # Input ramps 1 to 2 ns (50% at 1.5); output ramps 2 to 4 ns (50% at 3.0, 20-80% 1.2 ns).
    time_points = np.linspace(0, 10, 1001)
    return {
        "time":     time_points,
        "in_rise":  ramp(time_points, 1, 2, 0, VDD),
        "in_fall":  ramp(time_points, 1, 2, VDD, 0),
        "out_rise": ramp(time_points, 2, 4, 0, VDD),
        "out_fall": ramp(time_points, 2, 4, VDD, 0),
    }


@pytest.mark.parametrize("source, sink", [("rise", "fall"), ("fall", "rise"),
                                          ("rise", "rise"), ("fall", "fall")])
def test_delay_and_slew_known(waves, source, sink):
    t = waves["time"]
    measured = spice.delay(t, waves[f"in_{source}"], waves[f"out_{sink}"], VDD, source, sink)
    assert measured == pytest.approx(1.5, abs=1e-9)
    assert spice.transition(t, waves[f"out_{sink}"], VDD, sink) == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("sink, asked", [("fall", "rise"), ("rise", "fall")])
def test_swapped_output_edge_fails(waves, sink, asked):
    t = waves["time"]
    with pytest.raises(spice.SpiceError, match="crossing"):
        spice.delay(t, waves["in_rise"], waves[f"out_{sink}"], VDD, "rise", asked)
    with pytest.raises(spice.SpiceError, match="crossing"):
        spice.transition(t, waves[f"out_{sink}"], VDD, asked)


def test_swapped_input_edge_fails(waves):
    with pytest.raises(spice.SpiceError, match="crossing"):
        spice.delay(waves["time"], waves["in_rise"], waves["out_fall"], VDD, "fall", "fall")


def test_negative_delay_is_kept(waves):
    t = waves["time"]
    early = ramp(t, 0.5, 1.5, VDD, 0)
    assert spice.delay(t, waves["in_rise"], early, VDD, "rise", "fall") == pytest.approx(-0.5)


def test_crossing_outside_window_fails(waves):
    t = waves["time"]
    with pytest.raises(spice.SpiceError):
        spice.delay(t, waves["in_rise"], waves["out_fall"], VDD, "rise", "fall", 0.0, 2.5)


def test_never_crosses_threshold(waves):
    t = waves["time"]
    short = ramp(t, 2, 4, VDD, 0.61)
    with pytest.raises(spice.SpiceError, match="no fall crossing"):
        spice.delay(t, waves["in_rise"], short, VDD, "rise", "fall")
    stuck = ramp(t, 2, 4, VDD, 0.25)
    spice.delay(t, waves["in_rise"], stuck, VDD, "rise", "fall")
    with pytest.raises(spice.SpiceError, match="no fall crossing"):
        spice.transition(t, stuck, VDD, "fall")


def test_integral_of_known_current():
    t = np.linspace(0, 4, 401)
    current = np.where((t > 1) & (t < 3), 2e-6, 0.0)
    assert spice.integral(t, current, 0, 4) == pytest.approx(4e-6, rel=1e-2)
    assert spice.integral(t, current, 2, 4) == pytest.approx(2e-6, rel=1e-2)


# ---- window energy -----------------------------------------------

def supply_current(floor_before, floor_after):
    # Floor current, then a 50 uA pulse over 3.0 to 4.0 ns with 0.1 ns edges,
    # then the floor of the state after the pulse.
    t = np.linspace(0, 8, 801)
    current = np.interp(t, [0, 3.0, 3.1, 3.9, 4.0, 8],
                        [floor_before, floor_before, floor_before + 50e-6, floor_before + 50e-6,
                         floor_after, floor_after])
    return t, current


def test_window_energy_takes_off_a_flat_leakage():
    # window 2 to 6 ns: charge 1 uA * 4 ns + 50 uA * (0.8 + 0.1) ns = 49 fC, leakage
    # (1 + 1) / 2 uA * 4 ns = 4 fC, so 45 fC * 1.2 V = 54 fJ
    t, current = supply_current(1e-6, 1e-6)
    assert spice.window_energy(t, current, VDD, 2.0, 6.0) * 1e15 == pytest.approx(54.0, rel=1e-9)


def test_window_energy_takes_off_the_mean_of_two_leakages():
    # window 2 to 6 ns: charge 1 * 1 + (1 + 51) / 2 * 0.1 + 51 * 0.8 + (51 + 3) / 2 * 0.1
    # + 3 * 2 = 53.1 fC, leakage (1 + 3) / 2 uA * 4 ns = 8 fC, so 45.1 fC * 1.2 V = 54.12 fJ
    t, current = supply_current(1e-6, 3e-6)
    assert spice.window_energy(t, current, VDD, 2.0, 6.0) * 1e15 == pytest.approx(54.12, rel=1e-9)


# ---- ngspice output ----------------------------------------------

def test_wrdata_reads():
    data = spice.read_wrdata((CASES / "good.txt").read_text())
    assert list(data) == ["time", "v(in0)", "v(out0)"]
    assert data["v(out0)"][-1] == pytest.approx(0.0)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt", "no_time.txt"])
def test_wrdata_garbled_fails(name):
    with pytest.raises(spice.SpiceError):
        spice.read_wrdata((CASES / name).read_text())


def test_printed_values():
    text = "i(vsupply0) = -3.12e-11\ni(vhigh0) = 0.0\n"
    assert spice.read_printed(text, ["i(vsupply0)", "i(vhigh0)"]) == [-3.12e-11, 0.0]
    with pytest.raises(spice.SpiceError, match="no value"):
        spice.read_printed(text, ["i(vsupply1)"])
    with pytest.raises(spice.SpiceError):
        spice.read_printed("i(vsupply0) = nonsense\n", ["i(vsupply0)"])
    with pytest.raises(spice.SpiceError):
        spice.read_printed("", ["i(vsupply0)"])


def test_ngspice_error_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    deck = "* broken\nx1 a b NOSUCHCELL\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run_ngspice(tmp_path / "run", deck)


# ---- kit, netlist and configuration ------------------------------

def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.spiceinit()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.header(spice.Corner("typ", "tt", VDD, 25), "CELL leakage")


def test_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read the extracted netlist"):
        spice.subckt_ports(tmp_path / "none.spice", "NAND_X1")


def test_cell_ports_keep_their_order_and_must_be_the_expected_ones(tmp_path):
    netlist = tmp_path / "CELL_X1.spice"
    netlist.write_text(".subckt CELL_X1 Y a VDD VSS w=1\n.ends\n")
    assert spice.cell_ports(netlist, "CELL_X1", ("A", "Y", "VDD", "VSS")) == ["Y", "A", "VDD", "VSS"]
    with pytest.raises(spice.SpiceError, match="CELL_X1 in .* has ports Y A VDD VSS, not B Y VDD VSS"):
        spice.cell_ports(netlist, "CELL_X1", ("B", "Y", "VDD", "VSS"))
    with pytest.raises(spice.SpiceError, match="has no .subckt OTHER_X1"):
        spice.cell_ports(netlist, "OTHER_X1", ("A", "Y", "VDD", "VSS"))


def test_config_corners():
    corners, cells = spice.read_config("signoff/central.toml")
    assert [corner.name for corner, _ in corners] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    assert corners[1][0].process == "ss" and corners[1][0].vdd == pytest.approx(1.08)
    assert "INV_X1" in cells


def test_config_missing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="cannot read"):
        spice.read_config(tmp_path / "none.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text('[[corner]]\nname = "typ"\nvdd = 1.2\n')
    with pytest.raises(spice.SpiceError, match="lacks"):
        spice.read_config(broken)
