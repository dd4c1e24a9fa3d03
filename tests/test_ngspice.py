"""Tests of the NMOS finder in rhivel/ngspice.py."""
from pathlib import Path

import pytest

from rhivel import ngspice

CASES = Path(__file__).parent / "cases"

FLAT = """* extracted
.subckt core BL WL FOOT VDD VSL VSS
X0 xarr_xr0_xc0_qb xarr_xr0_xc0_q VSL VSS sg13_lv_nmos w=0.4u l=0.13u
X7 VSS FOOT VSL VSS sg13_lv_nmos w=1.5u l=0.13u
X9 VSL FOOT VSS VSS sg13_lv_nmos w=1.5u
+ l=0.13u
X12 VSS VSL VSL VSS sg13_lv_nmos w=0.15u l=50u
X13 BL WL xarr_xr0_xc0_q VSS sg13_lv_nmos w=0.15u l=1.2u
.ends core
"""

HIERARCHY = """* schematic
.subckt sbgen VSL FOOT VSS
XMF VSL FOOT VSS VSS sg13_lv_nmos w=12u l=0.13u ng=8 m=1
XMC VSL VSL VSS VSS sg13_lv_nmos w=0.15u l=50u ng=1 m=1
.ends sbgen
.subckt cell BL WL VDD VSL VSS
XMN Q QB VSL VSS sg13_lv_nmos w=0.4u l=0.13u
.ends cell
.subckt core BL WL FOOT VDD VSL VSS
Xarr BL WL VDD VSL VSS cell
Xsb VSL FOOT VSS sbgen
.ends core
"""


def write(name, text):
    CASES.mkdir(exist_ok=True)
    path = CASES / f"{name}.spice"
    path.write_text(text)
    return str(path)


def test_flat_core_either_channel_order():
    found = ngspice.find_nmos_touching(write("core_flat", FLAT), "core", "VSS")
    assert found == [("x7", "FOOT"), ("x9", "FOOT"), ("x12", "VSL")]


def test_schematic_hierarchy():
    found = ngspice.find_nmos_touching(write("core_hierarchy", HIERARCHY), "core", "VSS")
    assert found == [("xsb.xmf", "FOOT"), ("xsb.xmc", "VSL")]


def test_another_port():
    found = ngspice.find_nmos_touching(write("core_hierarchy", HIERARCHY), "core", "VSL")
    # a gate on a net inside a subcircuit, no port of `top`, has no name at the top
    assert found == [("xarr.xmn", None), ("xsb.xmf", "FOOT"), ("xsb.xmc", "VSL")]


def test_no_subcircuit_fails():
    with pytest.raises(RuntimeError):
        ngspice.find_nmos_touching(write("core_no_top", HIERARCHY), "ladder", "VSS")
