"""Supply current by block: device paths, rails and sums on a small netlist."""
import pytest

from rhivel import supply

NETLIST = """
.subckt inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends
.subckt pair OUT IN VDD VSS
X1 mid IN VDD VSS inv
X2 OUT mid VDD VSS inv
.ends
.subckt top A Y VDD VSS
Xaon n1 A VDD VSS inv
Xper Y n1 VDDP VSS pair
Xhdr VDDP hdr_n VDD VDD sg13_lv_pmos w=4u l=0.2u
.ends
"""
TOP = "Xm a y vdd 0 top"


def test_paths_and_nets():
    devs = dict(supply.devices(NETLIST, TOP))
    assert len(devs) == 7
    assert devs["n.xm.xaon.xp.nsg13_lv_pmos"] == {"d": "xm.n1", "g": "a", "s": "vdd", "b": "vdd"}
    # the inner rail of the macro and an inner net two levels down
    assert devs["n.xm.xper.x2.xn.nsg13_lv_nmos"] == {"d": "y", "g": "xm.xper.mid", "s": "0", "b": "0"}
    assert devs["n.xm.xper.x1.xp.nsg13_lv_pmos"]["s"] == "xm.vddp"
    assert devs["n.xm.xhdr.nsg13_lv_pmos"] == {"d": "xm.vddp", "g": "xm.hdr_n", "s": "vdd", "b": "vdd"}


def test_probes_on_rails():
    devs = supply.devices(NETLIST, TOP)
    on_vdd = supply.probes(devs, {"vdd"})
    # the always-on inverter's PMOS source and body, the header's source and body
    assert sorted((d, t) for d, t, _ in on_vdd) == [
        ("n.xm.xaon.xp.nsg13_lv_pmos", "b"), ("n.xm.xaon.xp.nsg13_lv_pmos", "s"),
        ("n.xm.xhdr.nsg13_lv_pmos", "b"), ("n.xm.xhdr.nsg13_lv_pmos", "s")]
    on_vddp = supply.probes(devs, {"xm.vddp"})
    assert len(on_vddp) == 5   # two PMOS (source, body) and the header's drain


def test_print_and_read_round_trip():
    devs = supply.devices(NETLIST, TOP)
    probe_list = supply.probes(devs, {"vdd"})
    saves, lines = supply.print_lines(devs, probe_list, per_line=3)
    # the drains' and sources' nets are saved, so their last values can be printed
    assert saves == [".save v(xm.n1) v(vdd) v(xm.vddp)"]
    assert lines[0] == "let last = length(time) - 1"
    names = " ".join(l[6:] for l in lines[1:]).split()
    # four currents of each of the two transistors, and the three nets
    assert sorted(n for n in names if n.startswith("v(")) == ["v(vdd)[last]", "v(xm.n1)[last]", "v(xm.vddp)[last]"]
    assert len(names) == 11 and all(l.startswith("print ") for l in lines[1:])
    log = "\n".join(f"{name} = {k + 1}e-9" for k, name in enumerate(names))
    values = supply.read_values(log)
    assert len(values) == 11
    assert values["xm.n1"] == pytest.approx((names.index("v(xm.n1)[last]") + 1) * 1e-9)
    assert ("n.xm.xhdr.nsg13_lv_pmos", "g") in values


# PSP's printed terminal currents and the true ones (into each terminal), ff_hot, W 1 um, L 0.13 um,
# from single-transistor operating points against the currents of the sources that bias them
PMOS_PRINTED = {"d": 2.009800e-09, "g": -2.97242e-12, "s": -2.00515e-09, "b": -1.67680e-12}
NMOS_PRINTED = {"d": 3.836296e-09, "g": -2.23641e-12, "s": -3.83402e-09, "b": -4.40811e-14}


def values_for(dev, printed, v_d, v_s):
    out = {(dev, t): v for t, v in printed.items()}
    out.update({"nd": v_d, "ns": v_s})
    return out


@pytest.mark.parametrize("v_d, v_s, want_d, want_s", [
    (0.3, 1.32, -2.009800e-09, 2.00515e-09),    # source high: as PSP sees it
    (1.32, 0.3, 2.00515e-09, -2.009800e-09),    # drain high: PSP's frame is swapped
])
def test_pmos_terminal_currents(v_d, v_s, want_d, want_s):
    dev = "n.xm.xp.nsg13_lv_pmos"
    got = supply.terminal_currents(dev, {"d": "nd", "g": "ng", "s": "ns", "b": "nb"},
                                   values_for(dev, PMOS_PRINTED, v_d, v_s))
    assert got["d"] == pytest.approx(want_d) and got["s"] == pytest.approx(want_s)
    assert got["g"] == pytest.approx(2.97242e-12) and got["b"] == pytest.approx(1.67680e-12)


@pytest.mark.parametrize("v_d, v_s, want_d, want_s", [
    (0.3, 1.32, -3.83402e-09, 3.836296e-09),    # drain low: PSP's frame is swapped
    (1.32, 0.3, 3.836296e-09, -3.83402e-09),    # drain high: as PSP sees it
])
def test_nmos_terminal_currents(v_d, v_s, want_d, want_s):
    dev = "n.xm.xn.nsg13_lv_nmos"
    got = supply.terminal_currents(dev, {"d": "nd", "g": "ng", "s": "ns", "b": "nb"},
                                   values_for(dev, NMOS_PRINTED, v_d, v_s))
    assert got["d"] == pytest.approx(want_d) and got["s"] == pytest.approx(want_s)
    assert got["g"] == pytest.approx(-2.23641e-12)
    # the four add up to nothing
    assert sum(got.values()) == pytest.approx(0.0, abs=1e-13)


def test_sums_by_block_and_rail():
    devs = supply.devices(NETLIST, TOP)
    probe_list = supply.probes(devs, {"vdd", "xm.vddp"})
    values = {(d, t): 0.0 for d, _, _ in probe_list for t in "dgsb"}
    values.update({"vdd": 1.2, "xm.vddp": 0.3, "xm.n1": 0.0, "y": 0.0, "xm.xper.mid": 0.3})
    # as PSP prints them: a PMOS's currents with an NMOS's signs, its drain the lower end
    values[("n.xm.xaon.xp.nsg13_lv_pmos", "s")] = -3e-9
    values[("n.xm.xhdr.nsg13_lv_pmos", "s")] = -20e-9
    values[("n.xm.xhdr.nsg13_lv_pmos", "d")] = 19e-9
    values[("n.xm.xper.x1.xp.nsg13_lv_pmos", "s")] = -7e-9
    values[("n.xm.xper.x2.xp.nsg13_lv_pmos", "s")] = -12e-9
    label = supply.prefix_label({"xm.xaon.": "aon", "xm.xper.": "periphery", "xm.xhdr.": "header"})
    got = supply.by_block(devs, probe_list, values, label)
    assert got[("aon", "vdd")] == pytest.approx(3e-9)
    assert got[("header", "vdd")] == pytest.approx(20e-9)
    # what the header passes into VDDP is what the gated blocks draw from it
    assert got[("header", "xm.vddp")] == pytest.approx(-19e-9)
    assert got[("periphery", "xm.vddp")] == pytest.approx(19e-9)


def test_longest_prefix_wins():
    label = supply.prefix_label({"xm.": "macro", "xm.xctrl.xfoot.": "foot driver"})
    assert label("n.xm.xctrl.xfoot.xn0.nsg13_lv_nmos") == "foot driver"
    assert label("n.xm.xctrl.xckb.xn0.nsg13_lv_nmos") == "macro"
    with pytest.raises(RuntimeError):
        supply.prefix_label({"xm.xrow.": "rowdec"})("n.xm.xcol0.xmpb.nsg13_lv_pmos")


def test_missing_value_fails():
    devs = supply.devices(NETLIST, TOP)
    probe_list = supply.probes(devs, {"vdd"})
    with pytest.raises(RuntimeError):
        supply.by_block(devs, probe_list, {}, lambda dev: "x")


def test_wrong_port_count_fails():
    with pytest.raises(RuntimeError):
        supply.devices(NETLIST, "Xm a y vdd vddp 0 top")


def test_unknown_subcircuit_fails():
    with pytest.raises(RuntimeError):
        supply.devices(NETLIST.replace("X2 OUT mid VDD VSS inv", "X2 OUT mid VDD VSS nand"), TOP)


def test_garbled_log_reads_nothing():
    assert supply.read_values("@n.xm.x.nsg13_lv_pmos[ide] = \nnot a line") == {}
