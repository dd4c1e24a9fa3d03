"""Known-answer tests of the ladder's settling (rhivel/model.py) and its netlist lookups (rhivel/ladder.py)."""
import math

import numpy as np
import pytest

from rhivel import ladder, model


# ---- the model's settling -------------------------------------------------------------------------
def sinks(scale):
    """Stack sinks of three levels: I = scale * exp(V / v_level); a level is higher for a larger v."""
    return {level: (lambda v, s=v_level: scale * math.exp(v / s)) for level, v_level in
            (("L0", 0.05), ("L1", 0.10), ("L2", 0.20))}


def flat(amps):
    return lambda v: amps


def banks_of(held, flipped):
    return {(b, "held"): flat(held) for b in "ab"} | {(b, "flip"): flat(flipped) for b in "ab"}


@pytest.mark.parametrize("fail_b, fail_a, want", [(1.45, 1.5, "L2"), (0.9, 0.95, "L1"), (0.3, 0.35, "L0")])
def test_settle_takes_the_highest_level_under_its_bank(fail_b, fail_a, want):
    # array 1 nA, banks nil, no footer: each level's VSL is v_level ln(1 nA / 1 pA), 0.35, 0.69, 1.38 V
    stack = sinks(1e-12)
    level, vsl = model.settle(flat(1e-9), banks_of(0.0, 0.0), stack, flat(0.0), {"a": fail_a, "b": fail_b}, 0.0, 1.5)
    assert level == want
    expect = {"L0": 0.05, "L1": 0.10, "L2": 0.20}[want] * math.log(1e3)
    assert vsl[level] == pytest.approx(expect, rel=1e-6)


def test_settle_counts_the_flipped_bank_current():
    # at L1 bank b is flipped and gives 1 nA more: VSL = 0.1 ln(2 nA / 1 pA), not 0.1 ln(1000)
    stack = sinks(1e-12)
    banks = {("a", "held"): flat(0.0), ("a", "flip"): flat(0.0), ("b", "held"): flat(0.0), ("b", "flip"): flat(1e-9)}
    level, vsl = model.settle(flat(1e-9), banks, stack, flat(0.0), {"a": 0.95, "b": 0.5}, 0.0, 1.5)
    assert level == "L1"
    assert vsl["L1"] == pytest.approx(0.1 * math.log(2e3), rel=1e-6)


def test_settle_puts_the_footer_beside_the_stack():
    # a footer equal to the stack halves the level's current factor: VSL = 0.2 ln(500)
    stack = sinks(1e-12)
    level, vsl = model.settle(flat(1e-9), banks_of(0.0, 0.0), stack, stack["L2"], {"a": 2.0, "b": 2.0}, 0.0, 1.5)
    assert level == "L2"
    assert vsl["L2"] == pytest.approx(0.2 * math.log(500), rel=1e-6)


def test_settle_refuses_a_ladder_that_settles_nowhere():
    # L0's sink never reaches the array's current within the range
    stack = {level: flat(1e-15) for level in ("L0", "L1", "L2")}
    with pytest.raises(model.ModelError):
        model.settle(flat(1e-9), banks_of(0.0, 0.0), stack, flat(0.0), {"a": 0.5, "b": 0.4}, 0.0, 1.0)


# ---- the measured curves ----------------------------------------------------------------------------
def test_curve_reads_straight_lines_in_ln_i():
    v = np.array([0.0, 0.1, 0.2, 0.3])
    curve = model.Curve(v, 1e-12 * np.exp(v / 0.05), "I_stack")
    assert curve(0.15) == pytest.approx(1e-12 * math.exp(3.0), rel=1e-9)


def test_curve_of_a_signed_current_reads_in_i():
    v = np.array([0.0, 0.5, 1.0])
    curve = model.Curve(v, np.array([-2e-9, 0.0, 4e-9]), "I_bank", log=False)
    assert curve(0.25) == pytest.approx(-1e-9)
    assert curve(0.75) == pytest.approx(2e-9)


def test_curve_refuses_a_point_outside_and_a_current_without_logarithm():
    v = np.array([0.0, 0.1, 0.2, 0.3])
    curve = model.Curve(v, 1e-12 * np.exp(v / 0.05), "I_stack")
    with pytest.raises(model.ModelError):
        curve(0.5)
    with pytest.raises(model.ModelError):
        model.Curve(v, np.array([1e-12, -1e-12, 1e-12, 1e-12]), "I_stack")


# ---- node names and start states --------------------------------------------------------------------
def test_cell_nodes_follow_the_extraction():
    assert ladder.cell_nodes("xlad", "b", 3) == ("xlad.xb.q3", "xlad.xb.qb3")
    assert ladder.cell_nodes("xm.xlad", "a", 0, flat=True) == ("xm.xlad.xa_q0", "xm.xlad.xa_qb0")


def test_state_lines_flip_the_banks_above_the_level():
    line = ladder.state_lines("xlad", "L1")[0]
    assert "v(xlad.xb.q0)=0" in line and "v(xlad.xb.qb0)={vdd}" in line and "v(xlad.fail_b)={vdd}" in line
    assert "v(xlad.xa.q0)={vdd}" in line and "v(xlad.fail_a)=0" in line
    assert ladder.state_lines("xlad", "L0")[0].count("={vdd}") == 2 * (ladder.CELLS + 1)


def test_bank_held_needs_every_cell():
    values = {f"xlad.xa.q{k}": 1.2 for k in range(4)} | {f"xlad.xa.qb{k}": 0.6 for k in range(4)}
    assert ladder.bank_held(values, "xlad", "a", 1.2, 0.6)
    values["xlad.xa.q2"], values["xlad.xa.qb2"] = 0.6, 1.2
    assert not ladder.bank_held(values, "xlad", "a", 1.2, 0.6)


# ---- netlist lookups --------------------------------------------------------------------------------
STACK = """.subckt stack VSL BYP1 BYP2 VSS
XMD2a VSL VSL N2 VSS sg13_lv_nmos w=0.15u l=50u
XMB2 VSL BYP2 N2 VSS sg13_lv_nmos w=0.3u l=0.13u
XMD1a N2 N2 N1 VSS sg13_lv_nmos w=0.15u l=100u
XMB1 N2 BYP1 N1 VSS sg13_lv_nmos w=0.3u l=0.13u
XMD0a N1 N1 VSS VSS sg13_lv_nmos w=0.15u l=50u
.ends
"""
FLAT = """.subckt ladder VDD VSL FOOT VSS
X3 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=1.2u
X7 xa_q0 VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
X9 VSS n_4 n_4 VSS sg13_lv_nmos w=0.15u l=50u
X12 n_4 n_4 n_7 VSS sg13_lv_nmos w=0.15u l=50u
.ends
"""


def test_stack_bottom_is_the_diode_on_vss(tmp_path):
    path = tmp_path / "stack.spice"
    path.write_text(STACK)
    assert ladder.stack_bottom(str(path)) == "xstk.xmd0a"


def test_stack_bottom_of_the_extracted_ladder_skips_dummies_and_leakers(tmp_path):
    # a dummy with every terminal on VSS and a leaker with its gate on VSS are no diode
    path = tmp_path / "ladder.spice"
    path.write_text(FLAT)
    assert ladder.is_flat(str(path))
    assert ladder.stack_bottom_path(str(path), str(tmp_path)) == "x9"


def test_stack_bottom_refuses_two_diodes_on_vss(tmp_path):
    path = tmp_path / "stack.spice"
    path.write_text(STACK.replace("XMB1 N2 BYP1 N1 VSS", "XMB1 N2 N2 VSS VSS"))
    with pytest.raises(ladder.LadderError):
        ladder.stack_bottom(str(path))


def test_footer_bottom_finds_the_stacked_footer(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt core VSL FOOT VSS\nXa VSL FOOT FM VSS sg13_lv_nmos w=24u l=0.13u\n"
                    "Xb FM FOOT VSS VSS sg13_lv_nmos w=24u l=0.13u\nXc VSL VSL VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")
    assert ladder.footer_bottom(str(path)) == ["xb"]
