import pytest

from measure import MeasureError
from phase_buffer import SHIFT, cell_devices, central_slopes, combined, shifted, threshold_sigma

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

NETLIST = """** sch_path: phase_buffer.sch
.subckt phase_buffer in out tap vdd vss
*.PININFO in:I out:O tap:O vdd:B vss:B
XM1 first in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143 sa=0 sb=0
+ sd=0 mult=1 m=1
XM2 first in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=7.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 nrd=0.03867 nrs=0.03867 sa=0
+ sb=0 sd=0 mult=1 m=1
XM3 out first vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=9 nf=1 mult=1 m=1
.ends
"""


# kit figures: 3.356 mV um (nfet) with its geometry terms, 5.856 mV um (pfet) without
@pytest.mark.parametrize("model, width, length, sigma_mv", [
    (NFET, 3.0, 0.15, 8.35), (NFET, 0.65, 0.15, 32.2), (NFET, 12.0, 0.15, 3.60),
    (PFET, 2.6, 0.15, 9.38), (PFET, 0.65, 0.15, 18.75)])
def test_threshold_sigma(model, width, length, sigma_mv):
    assert threshold_sigma(model, width, length) * 1e3 == pytest.approx(sigma_mv, rel=3e-3)


@pytest.mark.parametrize("model, width, length", [("sky130_fd_pr__nfet_01v8_lvt", 1.0, 0.15), (NFET, 0.0, 0.15), (PFET, 1.0, -0.15)])
def test_threshold_sigma_refuses(model, width, length):
    with pytest.raises(MeasureError):
        threshold_sigma(model, width, length)


def test_cell_devices():
    devices = cell_devices(NETLIST)
    assert devices == {"XM1": ("first", "in", PFET, 7.0, 0.15), "XM2": ("first", "in", NFET, 7.5, 0.15),
                       "XM3": ("out", "first", PFET, 9.0, 0.3)}


@pytest.mark.parametrize("text", ["", NETLIST.replace("phase_buffer", "other"), NETLIST.replace("W=9 ", ""),
                                  NETLIST.replace("XM", "RM")])
def test_cell_devices_refuses(text):
    with pytest.raises(MeasureError):
        cell_devices(text)


def test_shifted_moves_one_gate():
    text = shifted(NETLIST, "XM2", 0.01, "copy")
    lines = text.splitlines()
    assert lines[0] == ".subckt copy in out tap vdd vss"
    assert "vshift in_shifted in 0.01" in lines
    assert any(line.startswith("XM2 first in_shifted vss vss ") for line in lines)
    assert any(line.startswith("XM1 first in vdd vdd ") for line in lines)
    assert lines.index("vshift in_shifted in 0.01") < [line.split()[0] for line in lines].index("XM2")
    assert shifted(NETLIST, "XM3", -0.01, "other").count("vshift first_shifted first -0.01") == 1


@pytest.mark.parametrize("device", ["XM9", "XM"])
def test_shifted_refuses_a_missing_device(device):
    with pytest.raises(MeasureError):
        shifted(NETLIST, device, 0.01, "copy")


def test_central_slopes():
    copies = [("XM1", 1, "a"), ("XM1", -1, "b"), ("XM2", 1, "c"), ("XM2", -1, "d")]
    # XM1 moves the rise 1 ps earlier for +SHIFT and 1 ps later for -SHIFT; XM2 the fall, 3 ps later and 1 ps earlier
    found = {"rise0": 5e-9, "fall0": 5.6e-9, "rise1": 5e-9 - 1e-12, "fall1": 5.6e-9, "rise2": 5e-9 + 1e-12, "fall2": 5.6e-9,
             "rise3": 5e-9, "fall3": 5.6e-9 + 3e-12, "rise4": 5e-9, "fall4": 5.6e-9 - 1e-12}
    slopes = central_slopes(found, copies)
    assert slopes[("XM1", "rise")] == pytest.approx(-2e-12 / (2 * SHIFT))
    assert slopes[("XM1", "fall")] == pytest.approx(0.0, abs=1e-15)
    assert slopes[("XM2", "fall")] == pytest.approx(4e-12 / (2 * SHIFT))
    assert slopes[("XM2", "rise")] == pytest.approx(0.0, abs=1e-15)


def test_central_slopes_refuses_missing_input():
    copies = [("XM1", 1, "a"), ("XM1", -1, "b")]
    with pytest.raises(MeasureError):
        central_slopes({"rise0": 1.0, "fall0": 1.0, "rise1": 1.0, "fall1": 1.0}, copies)
    with pytest.raises(MeasureError):
        central_slopes({"rise0": 1.0, "fall0": 1.0, "rise1": 1.0, "fall1": 1.0}, copies[:1])


def test_combined():
    assert combined([3.0, 4.0]) == pytest.approx(5.0)
    assert combined([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        combined([])
