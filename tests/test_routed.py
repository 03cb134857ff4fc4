# ------------------------------------------------------------------
# test_routed.py : routed wire load of P from parasitics
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from tiguard import routed

CASES   = Path(__file__).parent / "cases" / "routed"
FIXTURE = Path(__file__).parent / "cases" / "block" / "6_final.spef"


# ---- block fixture -----------------------------------------------

def test_fixture_p_by_hand():
    # net *10 is p, 0.00562621 of a 1 pF unit, and u_pulse drives it from P
    text = FIXTURE.read_text()
    assert re.search(r"^\*C_UNIT 1 PF$", text, re.MULTILINE)
    assert re.search(r"^\*10 p$", text, re.MULTILINE) and re.search(r"^\*21 u_pulse$", text, re.MULTILINE)
    assert re.search(r"^\*D_NET \*10 0\.00562621$", text, re.MULTILINE)
    assert re.search(r"^\*I \*21:P O \*D PULSEGEN_X1$", text, re.MULTILINE)

    wire, source = routed.wire_load(FIXTURE)
    assert wire == pytest.approx(5.62621, abs=1e-9)
    assert source == f"net p of u_pulse/P in {FIXTURE}"
    assert routed.driven_wires(FIXTURE) == {"u_pulse/P": ("p", pytest.approx(5.62621, abs=1e-9))}


def test_stated_wire_covers_the_fixture():
    assert routed.STATED_FF >= routed.wire_load(FIXTURE)[0]


def test_missing_parasitics_give_the_stated_wire(tmp_path):
    path = tmp_path / "build" / "block" / "6_final.spef"
    wire, source = routed.wire_load(path)
    assert wire == routed.STATED_FF == 14.0
    assert source == f"no routed block ({path}), so the stated 14 fF"


# ---- small cases -------------------------------------------------

@pytest.mark.parametrize("name", ["small.spef", "ff_unit.spef"])
def test_capacitance_unit_scales(name):
    # 7.31 fF written as 0.00731 of a 1 pF unit and as 7.31 of a 1 fF unit
    wire, source = routed.wire_load(CASES / name)
    assert wire == pytest.approx(7.31, abs=1e-9)
    assert source == f"net p of u_pulse/P in {CASES / name}"


def test_every_net_is_read_with_its_connections():
    nets = routed.read_spef(CASES / "small.spef")
    assert set(nets) == {"CLK", "p"}
    assert nets["CLK"][0] == pytest.approx(1.5)
    assert nets["p"][1] == [("u_pulse", "P", "PULSEGEN_X1"), ("u_l1", "G", "HLATN_X1"),
                            ("u_l2", "G", "HLATN_X1")]


@pytest.mark.parametrize("name, driver, net", [("greater_first.spef",  "u_pulse_a", "pa"),
                                               ("greater_second.spef", "u_pulse_b", "pb")])
def test_greatest_of_two_drivers(name, driver, net):
    # 9.1 fF against 6.2 fF, the greater one first and second
    assert set(routed.driven_wires(CASES / name)) == {"u_pulse_a/P", "u_pulse_b/P"}
    wire, source = routed.wire_load(CASES / name)
    assert wire == pytest.approx(9.1, abs=1e-9)
    assert source == f"net {net} of {driver}/P in {CASES / name}"


# ---- refusals ----------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("pin_cap.spef",        '*DESIGN_FLOW does not say "PIN_CAP NONE"'),
    ("no_flow.spef",        '*DESIGN_FLOW does not say "PIN_CAP NONE"'),
    ("no_c_unit.spef",      "no *C_UNIT in FF, PF or NF"),
    ("odd_c_unit.spef",     "no *C_UNIT in FF, PF or NF"),
    ("c_unit_scale.spef",   "*C_UNIT scale 'one' is not a number"),
    ("d_net_short.spef",    "line 25: *D_NET needs a net and its total"),
    ("d_net_total.spef",    "line 25: total '0.0073l' is not a number"),
    ("i_short.spef",        "line 27: *I needs INSTANCE:PIN, a direction and *D CELL"),
    ("i_no_pin.spef",       "line 27: *I needs INSTANCE:PIN, a direction and *D CELL"),
    ("conn_outside.spef",   "line 25: *CONN outside a *D_NET"),
    ("conn_after_end.spef", "line 36: *CONN outside a *D_NET"),
    ("no_driver.spef",      "no net is driven by P of a PULSEGEN_X1"),
])
def test_bad_parasitics_fail(name, message):
    with pytest.raises(routed.RoutedError, match=re.escape(f"{CASES / name}")) as caught:
        routed.wire_load(CASES / name)
    assert message in str(caught.value)


def test_unreadable_parasitics_fail(tmp_path):
    # a folder where the file should be exists but cannot be read
    path = tmp_path / "6_final.spef"
    path.mkdir()
    with pytest.raises(routed.RoutedError, match="cannot read the block's parasitics"):
        routed.wire_load(path)
