import pytest

import area

NETLIST = """
.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=2 m=2
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=3 m=3
XR1 a b vss sky130_fd_pr__res_high_po W=1.41
+ L=20 mult=1 m=1
cw a vss 3f
.ends
.subckt top a b vss
x1 a b vss leaf
x2 a b vss leaf
xl a vss vss sky130_fd_sc_hd__clkbuf_4
.ends top
"""

MOS = (0.15 + 2 * area.GATE_ENDS) * (1 + 2 * area.GATE_SIDES) * 2
MIM = (10 + 2 * area.MIM_SPACING) ** 2 * 3
RES = (1.41 + 2 * area.RESISTOR_SIDES) * (20 + 2 * area.RESISTOR_HEADS)


def test_leaf_devices():
    assert area.device_total(NETLIST, "leaf") == pytest.approx(MOS + MIM + RES)


def test_instances_expand_once_each():
    assert area.device_total(NETLIST, "top") == pytest.approx(2 * (MOS + MIM + RES))


def test_fingers_share_the_width():
    one = area.device_area("sky130_fd_pr__pfet_01v8", {"w": 4.0, "l": 0.15})
    two = area.device_area("sky130_fd_pr__pfet_01v8", {"w": 4.0, "l": 0.15, "nf": 2.0})
    assert two > one


def test_unknown_subcircuit_fails():
    with pytest.raises(area.AreaError):
        area.device_total(NETLIST.replace("x2 a b vss leaf", "x2 a b vss nokit_leaf"), "top")


def test_missing_top_fails():
    with pytest.raises(area.AreaError):
        area.device_total(NETLIST, "pll_core")


def test_garbled_value_fails():
    with pytest.raises(area.AreaError):
        area.device_total(NETLIST.replace("W=1 nf=1", "W=1u5 nf=1"), "leaf")


def test_device_without_width_fails():
    with pytest.raises(area.AreaError):
        area.device_area("sky130_fd_pr__nfet_01v8", {"l": 0.15})


def test_logic_area_takes_the_last_report():
    log = "Chip area for module '\\pll_regs': 1200.5\n...\nChip area for top module '\\pll_ctrl': 5321.25\n"
    assert area.logic_area(log) == pytest.approx(5321.25)


def test_logic_area_missing_fails():
    with pytest.raises(area.AreaError):
        area.logic_area("Number of cells: 12\n")


def test_estimate_adds_wiring_and_utilisation():
    found = area.estimate(NETLIST, "leaf", 600.0)
    assert found["analog_um2"] == pytest.approx(area.ANALOG_FACTOR * (MOS + MIM + RES))
    assert found["logic_um2"] == pytest.approx(600.0 / area.LOGIC_UTILISATION)
    assert found["area_estimate_um2"] == pytest.approx(found["analog_um2"] + found["logic_um2"])


def test_extracted_resistor_takes_its_width_from_its_name():
    named = area.device_area("sky130_fd_pr__res_high_po_0p35", {"l": 28.0})
    assert named == pytest.approx(area.device_area("sky130_fd_pr__res_high_po", {"w": 0.35, "l": 28.0}))
    assert named < area.device_area("sky130_fd_pr__res_high_po_0p69", {"l": 28.0})
    with pytest.raises(area.AreaError):
        area.device_area("sky130_fd_pr__res_high_po", {"l": 28.0})
