import math
import pathlib
import sys

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop_filter  # noqa: E402
from fit import FitError  # noqa: E402

GRID = fit.VCTRL


def table(centre=800e6, krel=0.6, step=1.1):
    """Sixteen bands 10 % apart, band 10 at CENTRE at 0.85 V, each rising linearly with vctrl."""
    rows = []
    for band in range(16):
        at_vmid = centre * step ** (band - 10)
        rows.append([at_vmid * (1 + krel * (level - 0.85)) for level in GRID])
    return rows


# lock point

def test_lock_point_known_answer():
    band, vctrl = fit.lock_point(GRID, table(centre=790e6), 0.85)
    assert band == 10
    assert vctrl == pytest.approx(0.85 + (800 / 790 - 1) / 0.6, abs=1e-9)


@pytest.mark.parametrize("centre, expected", [(780e6, 10), (760e6, 11)])
def test_lock_point_takes_the_nearer_band_either_side(centre, expected):
    # 780 MHz is nearer than 858 MHz; 760 MHz is farther than 836 MHz
    band, vctrl = fit.lock_point(GRID, table(centre=centre), 0.85)
    assert band == expected
    assert 0.55 <= vctrl <= 1.15


def test_lock_point_follows_vmid():
    rows = table(centre=790e6)
    assert fit.lock_point(GRID, rows, 0.80)[0] == 10
    assert fit.lock_point(GRID, rows, 0.95)[0] == 10


def test_lock_point_refuses_a_falling_band():
    rows = table(centre=800e6)
    rows[10] = rows[10][::-1]
    with pytest.raises(FitError):
        fit.lock_point(GRID, rows, 0.85)


def test_lock_point_takes_a_band_that_falls_only_beyond_the_window():
    rows = table(centre=790e6)
    rows[10][GRID.index(1.25)] = rows[10][GRID.index(1.15)] * 0.96
    band, vctrl = fit.lock_point(GRID, rows, 0.85)
    assert band == 10
    assert vctrl == pytest.approx(0.85 + (800 / 790 - 1) / 0.6, abs=1e-9)
    rows[10][GRID.index(1.15)] = rows[10][GRID.index(1.00)] * 0.99
    with pytest.raises(FitError):
        fit.lock_point(GRID, rows, 0.85)


def test_band_row_checks_the_window_only():
    rows = table(centre=790e6)
    found = {(band, level): rows[band][index] for band in range(16) for index, level in enumerate(GRID)}
    found[(10, 1.25)] = found[(10, 1.15)] * 0.96
    found[(10, 0.45)] = found[(10, 0.55)] * 1.01
    assert fit.band_row(found, 10)[-1] == pytest.approx(found[(10, 1.15)] * 0.96)
    found[(10, 0.70)] = found[(10, 0.55)] * 0.99
    with pytest.raises(FitError):
        fit.band_row(found, 10)


def test_worst_keeps_the_sign_in_both_orders():
    assert fit.worst([0.01, -0.03, 0.02]) == -0.03
    assert fit.worst([0.02, -0.03, 0.01][::-1]) == -0.03
    assert fit.worst([-0.01, 0.04]) == 0.04
    with pytest.raises(FitError):
        fit.worst([])


# ring schedule and slots

def test_schedule_covers_every_band_with_enough_periods():
    starts, stop, step = fit.ring_schedule(0.45)
    assert len(starts) == 16 and numpy.all(numpy.diff(starts) > 0) and stop > starts[-1]
    slots = numpy.diff(list(starts) + [stop])
    for band, slot in enumerate(slots):
        assert slot >= (fit.SETTLE_PERIODS + fit.MEASURE_PERIODS) * fit.period_guess(band, 0.45) * (1 - 1e-9)
    assert 8e-12 <= step <= 20e-12


def differential(frequency, time, delay=0.0):
    wave = {"time": time}
    for k in range(8):
        wave[f"ph{k}"] = 0.6 + 0.6 * numpy.sin(2 * math.pi * frequency * (time - delay) - k * math.pi / 4)
    return wave


def test_slot_frequency_known_answer():
    time = numpy.arange(0, 20e-9, 5e-12)
    wave = differential(700e6, time)
    assert fit.slot_frequency(wave, 2e-9, 18e-9, 3e-9) == pytest.approx(700e6, rel=1e-4)
    assert fit.slot_frequency(differential(350e6, time), 2e-9, 18e-9, 3e-9) == pytest.approx(350e6, rel=1e-4)


def test_slot_without_edges_fails():
    time = numpy.arange(0, 20e-9, 5e-12)
    wave = differential(700e6, time)
    for k in range(8):
        wave[f"ph{k}"] = numpy.full_like(time, 0.9)
    with pytest.raises(fit.measure.MeasureError):
        fit.slot_frequency(wave, 2e-9, 18e-9, 3e-9)


def test_first_edge_known_answer():
    time = numpy.arange(0, 10e-9, 2e-12)
    wave = differential(800e6, time, delay=2e-9)
    wave["en"] = numpy.where(time > 1.8e-9, 1.8, 0.0)
    # ph0 - ph4 crosses zero every half period, at 2.0 ns the first time after en
    assert fit.first_edge(wave) == pytest.approx(0.2e-9, abs=3e-12)
    wave["en"] = numpy.zeros_like(time)
    with pytest.raises(FitError):
        fit.first_edge(wave)


# pump

def pump_waves(up=100e-6, down=98e-6, preset=7400.0, vmid=0.85, leak=2e-12):
    grid = numpy.array(fit.PUMP_VCTRL, dtype=float)
    return {"up": {"time": grid, "i": numpy.full_like(grid, up)},
            "down": {"time": grid, "i": numpy.full_like(grid, -down)},
            "idle": {"time": grid, "i": numpy.full_like(grid, leak), "vmid": numpy.full_like(grid, vmid)},
            "preset": {"time": grid, "i": (vmid - grid) / preset, "vmid": numpy.full_like(grid, vmid)}}


def test_pump_figures_known_answer():
    found = fit.pump_figures(pump_waves(vmid=0.83))
    assert found["up_a"][0] == pytest.approx(100e-6) and found["down_a"][-1] == pytest.approx(98e-6)
    assert found["preset_ohm"] == pytest.approx(7400.0, rel=1e-9)
    assert found["leak_a"] == pytest.approx(2e-12)
    assert found["vmid_v"] == pytest.approx(0.83)


@pytest.mark.parametrize("change", ["down_sign", "no_crossing", "grid"])
def test_garbled_pump_sweeps_fail(change):
    waves = pump_waves()
    if change == "down_sign":
        waves["down"]["i"] = -waves["down"]["i"]
    elif change == "no_crossing":
        waves["preset"]["i"] = numpy.abs(waves["preset"]["i"]) + 1e-9
    else:
        waves["up"]["time"] = waves["up"]["time"][:-1]
        waves["up"]["i"] = waves["up"]["i"][:-1]
    with pytest.raises(FitError):
        fit.pump_figures(waves)


def pump_current(sign, tail_charge, idle=5e-9):
    time = numpy.arange(0, 60e-9, 5e-12)
    start, width = 20e-9, fit.PULSE + fit.PULSE_EDGE
    current = numpy.where((time >= start + fit.PULSE_EDGE / 2) & (time < start + width + fit.PULSE_EDGE / 2), sign * 100e-6, 0.0)
    finish = start + fit.PULSE + 2 * fit.PULSE_EDGE
    tau = 4e-9
    after = time > finish
    current = current + numpy.where(after, sign * tail_charge / tau * numpy.exp(-(time - finish) / tau), 0.0)
    return time, current + idle, start, finish, tau


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_tail_fraction_known_answer(sign):
    time, current, start, finish, tau = pump_current(sign, 2e-15)
    # share of the tail between 5 and 20 ns, against the 1.05 ns pulse plus the tail's first 5 ns
    tail = 2e-15 * (math.exp(-5e-9 / tau) - math.exp(-20e-9 / tau))
    pulse = 100e-6 * (fit.PULSE + fit.PULSE_EDGE) + 2e-15 * (1 - math.exp(-5e-9 / tau))
    assert fit.tail_fraction(time, current, start) == pytest.approx(tail / pulse, rel=0.005)


def test_tail_against_the_pulse_is_negative():
    time, current, start, _, _ = pump_current(1.0, -2e-15)
    assert fit.tail_fraction(time, current, start) < 0


def test_tail_without_a_pulse_fails():
    time = numpy.arange(0, 60e-9, 5e-12)
    with pytest.raises(FitError):
        fit.tail_fraction(time, numpy.full_like(time, 1e-9), 20e-9)


# detector

def rows_for(widths, threshold):
    return [{"up_width": width, "pe": width > threshold} for width in widths]


def test_window_known_answer_in_both_orders():
    widths = [0.50e-9 + 0.1e-9 * index for index in range(12)]
    window, resolution = fit.window(rows_for(widths, 1.23e-9))
    assert window == pytest.approx(1.25e-9) and resolution == pytest.approx(0.1e-9)
    assert fit.window(rows_for(widths[::-1], 1.23e-9))[0] == pytest.approx(1.25e-9)


@pytest.mark.parametrize("threshold", [0.1e-9, 5e-9])
def test_window_that_never_changes_fails(threshold):
    widths = [0.50e-9 + 0.1e-9 * index for index in range(12)]
    with pytest.raises(FitError):
        fit.window(rows_for(widths, threshold))


def test_window_that_flickers_fails():
    rows = rows_for([0.5e-9 + 0.1e-9 * index for index in range(12)], 1.0e-9)
    rows[2]["pe"] = True
    with pytest.raises(FitError):
        fit.window(rows)


def square(time, edges, width, level=1.8, ramp=20e-12):
    value = numpy.zeros_like(time)
    for edge in edges:
        value = numpy.maximum(value, numpy.clip((time - edge) / ramp + 0.5, 0, 1) * numpy.clip((edge + width - time) / ramp + 0.5, 0, 1))
    return level * value


def test_detector_cycles_known_answer():
    time = numpy.arange(0, fit.PFD_START + 5 * fit.PERIOD, 2e-12)
    cycles = range(5)
    refs = [fit.PFD_START + 50e-12 + cycle * fit.PERIOD for cycle in cycles]
    fbs = [ref + 300e-12 for ref in refs]
    wave = {"time": time, "ref": square(time, refs, 10e-9), "fb": square(time, fbs, 10e-9),
            "up": square(time, [ref + 100e-12 for ref in refs], 500e-12),
            "dn": square(time, [fb + 110e-12 for fb in fbs], 190e-12),
            "pe": numpy.zeros_like(time)}
    rows = fit.detector_cycles(wave, 5, 1.8)
    assert len(rows) == 5 - fit.PFD_SETTLE
    for row in rows:
        assert row["up_width"] == pytest.approx(500e-12, abs=1e-12)
        assert row["dn_width"] == pytest.approx(190e-12, abs=1e-12)
        assert row["up_delay"] == pytest.approx(100e-12, abs=1e-12)
        assert row["dn_delay"] == pytest.approx(110e-12, abs=1e-12)
        assert not row["pe"]
    wave["dn"] = numpy.zeros_like(time)
    with pytest.raises(FitError):
        fit.detector_cycles(wave, 5, 1.8)


# divider

def test_latency_known_answer_and_missing_edges():
    time = numpy.arange(0, 60e-9, 2e-12)
    period = 1.25e-9
    clocks = [1e-9 + k * period for k in range(45)]
    outs = [clocks[k] + 0.3e-9 for k in range(0, 45, 4)]
    feedback = [outs[k] + 0.8e-9 for k in (3, 7)]
    clock = square(time, clocks, period / 2)
    prescaled = square(time, outs, 2 * period)
    fb = square(time, feedback, 2 * period)
    value, spread = fit.latency(time, clock, prescaled, fb, 0.9, 5e-9)
    assert value == pytest.approx(1.1e-9, abs=2e-12)
    assert spread < 2e-12
    with pytest.raises(FitError):
        fit.latency(time, clock, prescaled, square(time, feedback[:1], 2 * period), 0.9, 5e-9)


def ramps(time, starts, rise, high=1.8, width=5e-9):
    """Trapezoid pulses from each of STARTS with linear edges of RISE (0 to 100 %)."""
    wave = numpy.zeros_like(time)
    for start in starts:
        up = numpy.clip((time - start) / rise, 0, 1)
        down = numpy.clip((time - start - width) / rise, 0, 1)
        wave += high * (up - down)
    return wave


def test_rise_time_known_answer_and_missing_edges():
    time = numpy.arange(0, 40e-9, 1e-12)
    # 20 to 80 % of a 250 ps linear edge is 150 ps; the edge before AFTER is left out
    wave = ramps(time, [2e-9, 12e-9, 22e-9], 250e-12) + ramps(time, [32e-9], 500e-12)
    assert fit.rise_time(time, wave, 1.8, 10e-9) == pytest.approx((150e-12 * 2 + 300e-12) / 3, abs=1e-12)
    assert fit.rise_time(time, ramps(time, [12e-9], 250e-12), 1.8, 10e-9) == pytest.approx(150e-12, abs=1e-12)
    with pytest.raises(FitError):
        fit.rise_time(time, wave, 1.8, 38e-9)
    with pytest.raises(FitError):
        fit.rise_time(time, ramps(time, [12e-9], 2e-9), 1.8, 10e-9)


# bias

def bias_current(error, tau, final=1e-3):
    time = numpy.arange(0, fit.EN_AT + fit.BIAS_WAIT + fit.DECAY, 5e-9)
    fall = fit.EN_AT + fit.BIAS_WAIT
    rise = final * (1 - numpy.exp(-numpy.clip(time - fit.EN_AT, 0, None) / 0.15e-6))
    current = numpy.where(time < fall, rise, final * (1 + error * numpy.exp(-(time - fall) / tau)))
    return time, current, final, fall


def test_bias_figures_known_answer():
    time, current, final, fall = bias_current(-3e-4, 5.4e-6)
    found = fit.bias_figures(time, current, final, 0.85, fall)
    assert found["start_s"] == pytest.approx(0.15e-6 * math.log(100), abs=10e-9)
    assert found["fast_error"] == pytest.approx(-3e-4, rel=1e-3)
    assert found["slow_tau_s"] == pytest.approx(5.4e-6, rel=1e-3)
    assert found["vmid_v"] == 0.85
    doubled = fit.bias_figures(*bias_current(-3e-4, 10.8e-6)[:3], 0.85, fall)
    assert doubled["slow_tau_s"] == pytest.approx(10.8e-6, rel=1e-3)


def test_bias_error_that_changes_sign_fails():
    time, current, final, fall = bias_current(-3e-4, 5.4e-6)
    after = time > fall + 3e-6
    current[after] = final * (1 + 1e-4)
    with pytest.raises(FitError):
        fit.bias_figures(time, current, final, 0.85, fall)


def test_bias_that_never_settles_fails():
    time, current, final, fall = bias_current(-3e-4, 5.4e-6)
    with pytest.raises(FitError):
        fit.bias_figures(time, current * 0.5, final, 0.85, fall)


# filter from the netlist

CORE = """
.subckt pll_core ref en vctrl vdd vss
xcp up upb dn dnb cp_en preset vmid ib_cp cpout vdd vss cp
xfilter cpout vctrl vss loop_filter
cwcp cpout vss 10f
cwvc vctrl vss 10f
cwfb fb vss 10f
.ends pll_core
"""

FILTER = """.subckt loop_filter in vctrl vss
XC1 in vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=2 m=2
XR2 zero in vss sky130_fd_pr__res_high_po W=1.41 L=16.13 mult=1 m=1
XC2 zero vss sky130_fd_pr__cap_mim_m3_1 W=29.85 L=29.85 MF=31 m=31
XR3 vctrl in vss sky130_fd_pr__res_high_po W=1.41 L=70.57 mult=1 m=1
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 W=18.92 L=18.92 MF=1 m=1
.ends
"""


def test_filter_parts_known_answer():
    parts, kit = fit.filter_parts(FILTER, ".temp 27\n" + "\n".join(
        f".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_{name}.spice"
        for name in ("fet_tt", "res_nom", "cap_nom")), CORE)
    substrate = {name: loop_filter.high_po_capacitance(1.41, length) for name, length in (("r2", 16.13), ("r3", 70.57))}
    assert parts["c1_f"] == pytest.approx(2 * 2e-15 * 20.15 ** 2 + (substrate["r2"] + substrate["r3"]) / 2 + 10e-15)
    assert parts["c2_f"] == pytest.approx(31 * 2e-15 * 30.0 ** 2 + substrate["r2"] / 2)
    assert parts["c3_f"] == pytest.approx(2e-15 * 19.07 ** 2 + substrate["r3"] / 2 + 10e-15)
    assert parts["r2_ohm"] == pytest.approx(loop_filter.high_po_resistance(1.41, 16.13))
    assert parts["r3_ohm"] == pytest.approx(loop_filter.high_po_resistance(1.41, 70.57))
    assert kit.temp == 27


def test_filter_nets_and_wires():
    assert fit.filter_nets(CORE) == ("cpout", "vctrl")
    assert fit.wire_capacitance(CORE, ("cpout", "vctrl", "fb")) == pytest.approx({"cpout": 10e-15, "vctrl": 10e-15, "fb": 10e-15})
    with pytest.raises(FitError):
        fit.filter_nets(CORE.replace("loop_filter", "other_filter"))
    with pytest.raises(ValueError):
        fit.filter_nets("* no core here\n")


# the assembled parameters

def test_fit_writes_exactly_the_parameter_keys(monkeypatch, tmp_path):
    import loop

    rows = table(centre=790e6)

    def ring(levels, reference, where):
        where.mkdir(parents=True, exist_ok=True)
        (where / "ring.log").write_text(LOG)
        return {(band, level): rows[band][GRID.index(level)] for band in range(16) for level in levels}, 0.3e-9

    waves = pump_waves()
    monkeypatch.setattr(fit, "netlist_text", lambda: FILTER)
    monkeypatch.setattr(fit, "header_text", lambda: ".temp 27\n" + "\n".join(
        f".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_{name}.spice" for name in ("fet_tt", "res_nom", "cap_nom")))
    monkeypatch.setattr(fit, "ring_levels", ring)
    monkeypatch.setattr(fit, "pump_static", lambda where: fit.pump_figures(waves))
    monkeypatch.setattr(fit, "pump_tail", lambda where: {("up", 0.85): -1e-3, ("down", 0.85): 5e-4})
    monkeypatch.setattr(fit, "detector", lambda where: {"reset_s": 250e-12, "delay_s": 300e-12, "skew_s": -15e-12,
                                                        "window_s": 1.15e-9, "window_resolution_s": 12.5e-12})
    monkeypatch.setattr(fit, "divider", lambda where: {"latency_s": 0.63e-9, "fb_rise_s": 150e-12})
    charged = []
    stub_charge(monkeypatch, charged)
    monkeypatch.setattr(fit, "bias", lambda where: {"vmid_v": 0.85, "start_s": 0.75e-6, "fast_error": 5e-4, "slow_tau_s": 5.5e-6})
    monkeypatch.setattr(fit, "port_capacitance", lambda where, vctrl: 19e-15)
    starts = []
    monkeypatch.setattr(fit.control_path, "measure_path",
                        lambda netlist, band, vctrl, where, start: starts.append(start) or {"pole_hz": 82e6, "krel_per_v": 0.58})
    found = fit.fit(tmp_path)
    assert starts[0].startswith(".nodeset") and "v(vctrl)=0.872497" in starts[0]
    loop.check_fitted(found)
    assert set(found) == {"reference_hz", *loop.FITTED}
    for block, keys in loop.FITTED.items():
        assert list(found[block]) == list(keys), block
    assert found["ring"]["vctrl_v"] == GRID
    assert found["ring"]["frequency_hz"][10][3] == pytest.approx(790e6)
    assert found["pump"]["tail_fraction"] == pytest.approx(1e-3)
    assert found["filter"]["port_f"] == pytest.approx(19e-15)
    assert found["ring"]["pole_hz"] == 82e6
    # the charge at the fixed levels and the lock point, with the divider's feedback edge
    assert charged == [("charge", [0.55, 0.85, 0.8711, 1.15], 150e-12)]
    assert found["pfd"]["skew_s"] == -15e-12
    assert found["pump"]["charge"]["vctrl_v"] == [0.55, 0.85, 0.8711, 1.15]
    assert found["pump"]["charge"]["width_s"][0][0] == pytest.approx(-300e-12 - 15e-12)


# the ring of one band alone

def test_schedule_of_one_band():
    starts, stop, step = fit.ring_schedule(0.85, None, [11])
    assert starts == [fit.RING_FIRST]
    assert stop == pytest.approx(fit.RING_FIRST + (fit.SETTLE_PERIODS + fit.MEASURE_PERIODS) * fit.period_guess(11, 0.85))
    assert step == 20e-12


def test_deck_of_one_band_holds_its_code(monkeypatch):
    monkeypatch.setattr(fit.tuning, "netlist_text", lambda: "")
    levels = [0.85, 0.45, 1.25]
    deck, schedules = fit.ring_deck(levels, None, [11])
    assert "alter @vband" not in deck
    assert [line for line in deck.splitlines() if line.startswith("alter vvc")] == ["alter vvc dc=0.85", "alter vvc dc=0.45", "alter vvc dc=1.25"]
    assert deck.count("\ntran ") == 3 and len(schedules) == 3
    # band 11 is 1011: bits 0, 1 and 3 high
    sources = {line.split()[0]: line for line in deck.splitlines() if line.startswith("vband")}
    assert "{1*vdd}" in sources["vband0"] and "{0*vdd}" in sources["vband2"] and "{1*vdd}" in sources["vband3"]


def test_ring_levels_of_one_band_read_each_level(monkeypatch, tmp_path):
    levels = [0.85, 0.45, 1.25]
    frequencies = {0.85: 830e6, 0.45: 600e6, 1.25: 1020e6}
    schedules = [fit.ring_schedule(level, None, [11]) for level in levels]
    monkeypatch.setattr(fit.tuning, "netlist_text", lambda: "")
    monkeypatch.setattr(fit.sim, "run", lambda *args, **kwargs: "")

    def wave(path, names):
        index = int(pathlib.Path(path).stem[4:])
        time = numpy.arange(0, schedules[index][1], 2e-12)
        found = differential(frequencies[levels[index]], time, delay=0.7e-9)
        found["en"] = numpy.where(time > 0.55e-9, 1.8, 0.0)
        return found

    monkeypatch.setattr(fit.sim, "table", wave)
    table, start = fit.ring_levels(levels, None, tmp_path, [11])
    assert set(table) == {(11, level) for level in levels}
    for level in levels:
        assert table[(11, level)] == pytest.approx(frequencies[level], rel=1e-4)
    # ph0 - ph4 first crosses zero at 0.7 ns, en crossed mid-swing at 0.55 ns
    assert start == pytest.approx(0.15e-9, abs=3e-12)


def test_band_row_on_the_grid():
    rows = table()
    found = {(11, level): rows[11][index] for index, level in enumerate(GRID)}
    assert fit.band_row(found, 11) == pytest.approx(rows[11])
    with pytest.raises(FitError):
        fit.band_row({key: value for key, value in found.items() if key[1] != 0.70}, 11)
    with pytest.raises(FitError):
        fit.band_row(found, 10)
    falling = dict(found)
    falling[(11, 1.00)] = falling[(11, 0.85)] * 0.99
    with pytest.raises(FitError):
        fit.band_row(falling, 11)


def stub_charge(monkeypatch, runs):
    """The charge runs replaced by a straight 0.1 fC/ps curve through -30 ps; RUNS records each run's levels and edge."""
    import test_pump_charge

    def measure_levels(where, levels, fbrise, jobs=1, dense=True):
        runs.append(("charge", list(levels), fbrise))
        return {level: test_pump_charge.synthetic(-30e-12, 0.1e-15 / 1e-12) for level in levels}

    monkeypatch.setattr(fit.pump_charge, "measure_levels", measure_levels)
    monkeypatch.setattr(fit.pump_charge, "check", lambda params, measured, where: {
        "error_c": 0.01e-15, "error_pct": 0.1, "reference_c": 10e-15, "worst_level_v": 0.85, "worst_offset_s": 0.0})


def stub_blocks(monkeypatch, rows, measured):
    waves = pump_waves()

    def ring(levels, reference, where, bands=fit.BANDS, point=None):
        measured.append(("ring", reference, tuple(bands)))
        measured.extend([("point", point)] if point else [])
        where.mkdir(parents=True, exist_ok=True)
        (where / "ring.log").write_text(LOG)
        return {(band, level): rows[band][GRID.index(level)] for band in bands for level in levels}, 0.3e-9

    def path(netlist, band, vctrl, where, start=""):
        measured.append((band, vctrl))
        measured.extend([("start", start)] if start else [])
        return {"pole_hz": 82e6, "krel_per_v": 0.58}

    def transient(netlist, kind, band, vctrl, where, start="", after=fit.control_path.AFTER):
        measured.append(("transient", kind, band, vctrl, start.startswith(".nodeset")))
        return kind

    def fit_runs(held, stepped):
        assert (held, stepped) == ("held", "stepped")
        return {"pole_hz": 82e6, "krel_per_v": 0.58}

    monkeypatch.setattr(fit, "netlist_text", lambda: FILTER)
    monkeypatch.setattr(fit, "header_text", lambda: ".temp 27\n" + "\n".join(
        f".include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_{name}.spice" for name in ("fet_tt", "res_nom", "cap_nom")))
    monkeypatch.setattr(fit, "ring_levels", ring)
    monkeypatch.setattr(fit, "pump_static", lambda where: fit.pump_figures(waves))
    monkeypatch.setattr(fit, "pump_tail", lambda where: {("up", 0.85): -1e-3, ("down", 0.85): 5e-4})
    def detector(where, fine=True):
        measured.append(("detector", fine))
        return {"reset_s": 250e-12, "delay_s": 300e-12, "skew_s": 10e-12, "window_s": 1.15e-9 if fine else 1.2e-9,
                "window_resolution_s": 12.5e-12 if fine else 100e-12}

    monkeypatch.setattr(fit, "detector", detector)
    monkeypatch.setattr(fit, "divider", lambda where: {"latency_s": 0.63e-9, "fb_rise_s": 140e-12})
    stub_charge(monkeypatch, measured)
    monkeypatch.setattr(fit, "bias", lambda where: {"vmid_v": 0.85, "start_s": 0.75e-6, "fast_error": 5e-4, "slow_tau_s": 5.5e-6})
    monkeypatch.setattr(fit, "port_capacitance", lambda where, vctrl: 19e-15)
    monkeypatch.setattr(fit.control_path, "measure_path", path)
    monkeypatch.setattr(fit.control_path, "transient", transient)
    monkeypatch.setattr(fit.control_path, "fit_runs", fit_runs)


def test_fit_of_one_band_leaves_the_other_rows_null(monkeypatch, tmp_path):
    import loop
    import sv_params

    rows = table(centre=790e6)
    measured = []
    stub_blocks(monkeypatch, rows, measured)
    found, extra = fit.fit_band(tmp_path, 11, 0.81, 75e6)
    assert [band for band, row in enumerate(found["ring"]["frequency_hz"]) if row is not None] == [11]
    assert found["ring"]["frequency_hz"][11] == pytest.approx(rows[11])
    assert found["ring"]["pole_hz"] == 75e6
    # one band, periods guessed; the detector's coarse pass alone; no pole run
    assert sorted(measured, key=str) == [("charge", [0.55, 0.81, 0.85, 1.15], 140e-12), ("detector", False), ("ring", None, (11,))]
    assert found["pfd"]["window_s"] == 1.2e-9 and found["pfd"]["reset_s"] == 250e-12
    assert found["filter"]["port_f"] == pytest.approx(19e-15)
    assert found["pump"]["tail_fraction"] == pytest.approx(1e-3)
    assert extra["band"] == 11
    checked = sv_params.load(found)
    assert sv_params.fitted_bands(checked) == [11]
    # the loop model reads the fitted band and refuses the others
    loop.check_fitted(found)
    assert loop.fitted_loop(found, 16, 11, 0.81)["bandwidth_hz"] > 0
    with pytest.raises(ValueError):
        loop.fitted_loop(found, 16, 10, 0.81)


def test_fit_of_one_band_measures_the_pole_when_not_given(monkeypatch, tmp_path):
    measured = []
    stub_blocks(monkeypatch, table(), measured)
    found, _ = fit.fit_band(tmp_path, 4, 0.9)
    assert (4, 0.9) in measured
    assert found["ring"]["pole_hz"] == 82e6


@pytest.mark.parametrize("vctrl, period", [(0.95, 1.12 / 800e6), (0.80, 1 / 800e6)])
def test_fit_of_one_band_sizes_its_slots_from_a_given_frequency(monkeypatch, tmp_path, vctrl, period):
    measured = []
    stub_blocks(monkeypatch, table(), measured)
    fit.fit_band(tmp_path, 11, vctrl, 75e6, frequency_hz=800e6)
    reference = [entry[1] for entry in measured if entry[0] == "ring"][0]
    # the period at vmid: longer than at a vctrl above it
    assert reference == {11: pytest.approx(period)}
    with pytest.raises(FitError):
        fit.fit_band(tmp_path, 11, vctrl, 75e6, frequency_hz=0.0)


@pytest.mark.parametrize("band, pole", [(16, 75e6), (-1, 75e6), (11, 0.0), (11, -75e6)])
def test_fit_of_one_band_refuses_a_bad_band_or_pole(monkeypatch, tmp_path, band, pole):
    stub_blocks(monkeypatch, table(), [])
    with pytest.raises(FitError):
        fit.fit_band(tmp_path, band, 0.9, pole)


def test_detector_without_its_fine_pass(monkeypatch, tmp_path):
    start, step, count = fit.COARSE
    offsets = [start] * fit.PFD_SETTLE + [start + step * index for index in range(count)]
    calls = []

    def wave(path, names):
        time = numpy.arange(0, fit.PFD_START + len(offsets) * fit.PERIOD, 2e-12)
        refs = [fit.PFD_START + 50e-12 + cycle * fit.PERIOD for cycle in range(len(offsets))]
        fbs = [ref + offset for ref, offset in zip(refs, offsets)]
        # up and dn 120 ps after their edges, both reset 210 ps after the later; pe for pulses over 1.23 ns
        ups = [(ref + 120e-12, fb + 330e-12 - ref - 120e-12) for ref, fb in zip(refs, fbs)]
        found = {"time": time, "ref": square(time, refs, 10e-9), "fb": square(time, fbs, 10e-9),
                 "up": sum(square(time, [begin], width) for begin, width in ups),
                 "dn": square(time, [fb + 135e-12 for fb in fbs], 195e-12), "pe": numpy.zeros_like(time)}
        for (begin, width), ref in zip(ups, refs):
            if width > 1.23e-9:
                found["pe"] = numpy.where((time > begin + width) & (time < ref + fit.PERIOD - 1e-9), 1.8, found["pe"])
        return found

    monkeypatch.setattr(fit.sim, "run", lambda name, *args, **kwargs: calls.append(name))
    monkeypatch.setattr(fit.sim, "table", wave)
    found = fit.detector(tmp_path, fine=False)
    assert calls == ["detector_coarse"]
    # dn lags its edge 15 ps more than up
    assert found["reset_s"] == pytest.approx(195e-12, abs=2e-12)
    assert found["delay_s"] == pytest.approx(127.5e-12, abs=2e-12)
    assert found["skew_s"] == pytest.approx(15e-12, abs=1e-12)
    assert found["window_resolution_s"] == pytest.approx(100e-12, abs=1e-12)
    assert abs(found["window_s"] - 1.23e-9) <= 50e-12


# operating points

LOG = """
Circuit: ring at a held control voltage

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
vctrl                                 0.872497
XRING.BK01                               1.278
xring.sn                           1.33393e-08
vsup#branch                        -0.00277135

No. of Data Rows : 2364

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
"""


def test_operating_point_reads_the_first_table():
    point = fit.operating_point(LOG)
    assert point == {"vdd": 1.89, "vctrl": 0.872497, "xring.bk01": 1.278, "xring.sn": 1.33393e-08}


@pytest.mark.parametrize("text", [
    "no table here",
    LOG.replace("0.872497", "0.87x"),
    LOG.replace("0.872497", "0.872497 V"),
    LOG.replace("0.872497", "nan"),
    LOG.split("vdd   ")[0] + "\n\n",
])
def test_garbled_operating_point_fails(text):
    with pytest.raises(FitError):
        fit.operating_point(text)


def test_nodeset_lines_hold_every_node():
    point = {f"xring.n{index}": 0.1 * index + 1e-9 for index in range(40)}
    lines = fit.nodeset(point).splitlines()
    assert lines[0].startswith(".nodeset v(xring.n0)=1e-09")
    assert all(line.startswith("+ ") for line in lines[1:]) and all(len(line) <= 100 for line in lines)
    words = " ".join(line.lstrip(".nodeset+ ") for line in lines).split()
    assert len(words) == 40
    again = {word[2:word.index(")")]: float(word.split("=")[1]) for word in words}
    assert again == pytest.approx(point, rel=1e-5)


def test_ring_deck_starts_each_level_from_the_given_point(monkeypatch):
    monkeypatch.setattr(fit.tuning, "netlist_text", lambda: "")
    deck, _ = fit.ring_deck([0.85, 0.45], None, [11], {"vdd": 1.8, "xring.sn": 0.25})
    lines = deck.splitlines()
    assert lines.index(".nodeset v(vdd)=1.8 v(xring.sn)=0.25") < lines.index(".control")
    assert ".nodeset" not in fit.ring_deck([0.85, 0.45], None, [11])[0]


def test_fit_of_one_band_passes_the_point_to_its_ring(monkeypatch, tmp_path):
    measured = []
    stub_blocks(monkeypatch, table(), measured)
    fit.fit_band(tmp_path, 11, 0.81, 75e6, point={"vdd": 1.8})
    assert ("point", {"vdd": 1.8}) in measured


# slots of the model bench

def test_short_slots_are_sized_from_the_shape_around_vmid():
    assert fit.shape(0.85) == 1.0
    assert fit.shape(0.55) == pytest.approx(1.30)
    assert fit.shape(1.25) == pytest.approx(0.82)
    assert fit.shape(0.45, fit.FULL) == pytest.approx(1.80) and fit.shape(1.25, fit.FULL) == 1.0
    reference = {band: 1.25e-9 for band in range(16)}
    starts, stop, step = fit.ring_schedule(0.55, reference, [6, 7], fit.SHORT)
    assert starts[0] == fit.SHORT.first
    assert stop - starts[1] == pytest.approx(fit.SHORT.measure * 1.05 * 1.25e-9 * 1.30)
    assert step == 20e-12


def switched(frequency, time, switch, early):
    """Eight phases at FREQUENCY whose first period after SWITCH runs at EARLY instead."""
    phase = numpy.where(time < switch, frequency * (time - switch),
                        numpy.minimum(early * (time - switch), 1.0) + numpy.maximum(frequency * (time - switch - 1 / early), 0.0))
    wave = {"time": time}
    for k in range(8):
        wave[f"ph{k}"] = 0.6 + 0.6 * numpy.sin(2 * math.pi * phase - k * math.pi / 4)
    return wave


def test_slot_drops_the_period_after_the_switch():
    time = numpy.arange(0, 12e-9, 2e-12)
    wave = switched(800e6, time, 2e-9, 720e6)
    # 2.4 periods of 800 MHz after the switch, and the first crossing of each series dropped
    assert fit.slot_frequency(wave, 2e-9, 2e-9 + 2.4 / 800e6, 0.0, 1, 1, False) == pytest.approx(800e6, rel=1e-4)
    # counted from the switch, the slow period pulls the mean down
    assert fit.slot_frequency(wave, 2e-9, 2e-9 + 4 / 800e6, 0.0, 1, 0, True) < 790e6


def test_slot_without_a_whole_period_in_any_series_fails():
    time = numpy.arange(0, 12e-9, 2e-12)
    wave = switched(800e6, time, 2e-9, 800e6)
    with pytest.raises(fit.measure.MeasureError):
        fit.slot_frequency(wave, 2e-9, 2e-9 + 1.5 / 800e6, 0.0, 1, 1, False)
    # every series must hold its period unless told otherwise
    with pytest.raises(fit.measure.MeasureError):
        fit.slot_frequency(wave, 2e-9, 2e-9 + 2.4 / 800e6, 0.0, 1, 1, True)


def test_deck_gives_each_level_its_own_bands(monkeypatch):
    monkeypatch.setattr(fit.tuning, "netlist_text", lambda: "")
    deck, schedules = fit.ring_deck([0.55, 1.15], {band: 1.25e-9 for band in range(16)}, {0.55: [6, 9], 1.15: [7]}, slots=fit.SHORT)
    assert ".options klu method=trap" in deck
    assert [len(starts) for starts, _, _ in schedules] == [2, 1]
    alters = [line for line in deck.splitlines() if line.startswith("alter @vband0")]
    # band 6 then 9 at 0.55 V (bit 0: 0 then 1), band 7 alone at 1.15 V (bit 0: 1)
    assert alters[0].split("[ ")[1].split()[:2] == ["0", "0"] and alters[0].rstrip(" ]").endswith("1.8")
    assert alters[1] == "alter @vband0[pwl] = [ 0 1.8 ]"


# band search

def test_search_known_answer():
    rows = table(centre=790e6)

    def at(band):
        return rows[band][GRID.index(0.85)]

    # 8 kept, 12 dropped, 10 kept, 11 dropped; then 10 against 11
    assert fit.search_bands(at, 800e6) == ([8, 10, 11, 12], [10])
    # a trial within the spread goes both ways: 10 dropped leads through 9 to the choice of 9 and 10
    visited, kept = fit.search_bands(at, 794e6, 0.025)
    assert visited == [8, 9, 10, 11, 12] and kept == [10]


@pytest.mark.parametrize("lower, upper, nearer", [(780e6, 830e6, 10), (770e6, 820e6, 11)])
def test_search_final_choice_within_the_spread_keeps_both(lower, upper, nearer):
    # the search ends at code 10; the two distances to 800 MHz differ by 10 MHz, 1.25 %
    frequencies = {band: 800e6 * 1.1 ** (band - 10.5) for band in range(16)}
    frequencies.update({10: lower, 11: upper})
    assert fit.search_bands(frequencies.get, 800e6) == ([8, 10, 11, 12], [nearer])
    assert fit.search_bands(frequencies.get, 800e6, 0.0, 0.011)[1] == [nearer]
    assert fit.search_bands(frequencies.get, 800e6, 0.0, 0.02)[1] == [10, 11]


def test_search_keeps_the_code_found_on_a_tie_either_way():
    frequencies = {band: 100e6 * (band + 1) for band in range(16)}
    # 750 MHz: code 6 (700 MHz) and 7 (800 MHz) lie 50 MHz away
    assert fit.search_bands(frequencies.get, 750e6) == ([4, 6, 7, 8], [6])
    assert fit.search_bands(frequencies.get, 750e6, 0.0, 0.01)[1] == [6, 7]


def test_lock_point_refuses_a_visited_band_without_a_row():
    rows = table(centre=790e6)
    for band in (0, 1, 2, 3, 15):
        rows[band] = None
    assert fit.lock_point(GRID, rows, 0.85)[0] == 10
    rows[12] = None
    with pytest.raises(FitError):
        fit.lock_point(GRID, rows, 0.85)


# the plan of the model bench's ring runs

@pytest.mark.parametrize("low, high, levels", [
    (0.80, 0.8501, [0.70, 0.85, 1.00]), (0.8027, 0.8077, [0.70, 0.85]), (0.8877, 0.8927, [0.85, 1.00]), (0.85, 0.85, [0.85])])
def test_levels_around_known_answers(low, high, levels):
    assert fit.levels_around(low, high) == levels


@pytest.mark.parametrize("low, high", [(0.40, 0.85), (0.85, 1.30), (0.9, 0.8)])
def test_levels_around_refuses_voltages_off_the_grid(low, high):
    with pytest.raises(FitError):
        fit.levels_around(low, high)


def test_plan_gives_kept_bands_the_window_and_visited_ones_vmid():
    rows = table(centre=790e6)

    def at(band):
        return float(numpy.interp(0.8077, GRID, rows[band]))

    plan, kept, chosen = fit.ring_plan(0.8077, at, [800e6, 700e6], 0.0, 0.0)
    assert kept == [9, 10] and chosen == {800e6: [10], 700e6: [9]}
    assert plan[10] == plan[9] == [0.55, 0.70, 0.85, 1.00, 1.15]
    # the first trial's code from 50 mV under vmid, the others around vmid alone
    assert plan[8] == [0.70, 0.85] and plan[12] == [0.70, 0.85]
    assert set(plan) == {8, 9, 10, 11, 12}
    plan, _, _ = fit.ring_plan(0.8501, at, [800e6], 0.0, 0.0)
    assert plan[8] == [0.70, 0.85, 1.00] and plan[12] == [0.70, 0.85, 1.00]
    plan, _, _ = fit.ring_plan(0.8927, at, [800e6], 0.0, 0.0)
    assert plan[8] == [0.70, 0.85, 1.00] and plan[12] == [0.85, 1.00]


def test_probe_periods_are_linear_in_the_code():
    periods = fit.probe_periods({(0, 0.85): 500e6, (15, 0.85): 1000e6})
    assert periods[0] == pytest.approx(2e-9) and periods[15] == pytest.approx(1e-9)
    assert periods[5] == pytest.approx(2e-9 - 1e-9 / 3)
    with pytest.raises(FitError):
        fit.probe_periods({(0, 0.85): 500e6})
    with pytest.raises(FitError):
        fit.probe_periods({(0, 0.85): 500e6, (15, 0.85): 0.0})


def test_plan_runs_leave_out_what_was_measured():
    plan = {8: [0.70, 0.85], 10: [0.55, 0.70, 0.85]}
    assert fit.plan_runs(plan, {(8, 0.85): 1.0}) == {0.55: [10], 0.70: [8, 10], 0.85: [10]}
    assert fit.plan_runs(plan, {(8, 0.70): 1, (8, 0.85): 1, (10, 0.55): 1, (10, 0.70): 1, (10, 0.85): 1}) == {}


def test_fill_rows_known_answer():
    rows = table(centre=790e6)
    window = fit.window_levels()
    measured = {(10, level): rows[10][GRID.index(level)] for level in window}
    measured.update({(12, 0.85): 960e6, (12, 1.00): 1050e6})
    filled, note = fit.fill_rows(measured, {10: window, 12: [0.85, 1.00]}, [10])
    # kept: measured over the window, linear beyond it
    assert filled[10][1:6] == [rows[10][GRID.index(level)] for level in window]
    assert filled[10][0] == pytest.approx(rows[10][1] - (rows[10][2] - rows[10][1]) * 0.1 / 0.15)
    assert filled[10][6] == pytest.approx(rows[10][5] + (rows[10][5] - rows[10][4]) * 0.1 / 0.15)
    # visited: measured points kept, the others from band 10 scaled at the nearest measured level
    assert filled[12][3:5] == [960e6, 1050e6]
    assert filled[12][2] == pytest.approx(filled[10][2] * 960e6 / filled[10][3])
    assert filled[12][6] == pytest.approx(filled[10][6] * 1050e6 / filled[10][4])
    assert [band for band, row in enumerate(filled) if row is None] == [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 11, 13, 14, 15]
    assert note.startswith("bands 10 measured from 0.55 to 1.15 V")
    assert "band 12 measured at 0.85 1 V only, its other points scaled from band 10" in note
    assert note.endswith("bands 0 1 2 3 4 5 6 7 8 9 11 13 14 15 not run")


def test_fill_rows_refuses_an_incomplete_or_falling_window():
    rows = table(centre=790e6)
    window = fit.window_levels()
    measured = {(10, level): rows[10][GRID.index(level)] for level in window}
    with pytest.raises(FitError):
        fit.fill_rows({key: value for key, value in measured.items() if key[1] != 1.15}, {10: window}, [10])
    falling = dict(measured)
    falling[(10, 1.00)] = falling[(10, 0.85)] * 0.99
    with pytest.raises(FitError):
        fit.fill_rows(falling, {10: window}, [10])
    with pytest.raises(FitError):
        fit.fill_rows(measured, {10: window}, [])
    with pytest.raises(FitError):
        fit.fill_rows(measured, {10: window, 12: [0.85]}, [10])


def test_resolve_targets():
    frequencies = {15: 960e6}
    assert fit.resolve([600e6, (15, 0.96)], frequencies.get) == [600e6, pytest.approx(1000e6)]
    for bad in (0.0, -1e6, (15, 0.0)):
        with pytest.raises(FitError):
            fit.resolve([bad], frequencies.get)


# the queue of runs

def test_runs_start_by_priority_then_order():
    started = []
    with fit.Runs(1) as runs:
        for name, priority in (("a", 2), ("b", 0), ("c", 1), ("d", 0)):
            runs.add(name, lambda name=name: started.append(name) or name.upper(), priority)
        assert runs.wait(["c"]) == {"c": "C"}
        assert started == ["b", "d", "c"]
        assert runs.wait(["a", "b"]) == {"a": "A", "b": "B"}
    assert started == ["b", "d", "c", "a"]


def test_runs_wait_for_their_inputs():
    started = []

    def task(name):
        return lambda *inputs: started.append(name) or (name, inputs)

    with fit.Runs(1) as runs:
        runs.add("first", task("first"), 2)
        runs.add("after", task("after"), 0, after=["first"])
        runs.add("free", task("free"), 1)
        runs.add("other", task("other"), 1)
        assert runs.wait(["after"]) == {"after": ("after", (("first", ()),))}
        # the run that waits starts only once its input is done, and then by its priority
        assert started == ["free", "other", "first", "after"]
        runs.add("last", task("last"), 3, after=["free", "after"])
        runs.add("next", task("next"), 1)
        assert runs.wait(["last", "next"])["last"] == ("last", (("free", ()), ("after", (("first", ()),))))
        assert started[4:] == ["next", "last"]
        with pytest.raises(ValueError):
            runs.add("orphan", task("orphan"), 0, after=["missing"])


def test_runs_raise_a_failure_and_refuse_unknown_or_twice_added_names():
    def fail():
        raise FitError("broken run")

    with fit.Runs(2) as runs:
        runs.add("good", lambda: 1)
        runs.add("bad", fail)
        with pytest.raises(ValueError):
            runs.add("good", lambda: 2)
        with pytest.raises(ValueError):
            runs.wait(["missing"])
        with pytest.raises(FitError, match="broken run"):
            runs.wait(["good", "bad"])


def test_runs_count_the_part_of_each_run(monkeypatch):
    parts = []
    monkeypatch.setattr(fit.sim, "counted", lambda part, task: parts.append(part) or task())
    with fit.Runs(2) as runs:
        runs.add("ring", lambda: 1, 0, "fit")
        runs.add("other", lambda: 2)
        runs.wait(["ring", "other"])
    assert sorted(parts, key=str) == [None, "fit"]


# the model bench's fit

def linear_table(centre=790e6, krel=0.6):
    """Sixteen bands with periods linear in the code, as the ring's, band 10 at CENTRE at 0.85 V."""
    rows = []
    for band in range(16):
        at_vmid = 1 / (1 / centre - (band - 10) * 0.09e-9)
        rows.append([at_vmid * (1 + krel * (level - 0.85)) for level in GRID])
    return rows


def test_planned_fit_runs_only_the_planned_slots(monkeypatch, tmp_path):
    import loop
    import sv_params

    rows = linear_table()
    measured = []
    stub_blocks(monkeypatch, rows, measured)
    ran = []

    def ring(levels, reference, where, bands=fit.BANDS, point=None, slots=fit.FULL, model_lines=None):
        assert slots == fit.SHORT and len(levels) == 1
        ran.extend((band, levels[0]) for band in bands)
        where.mkdir(parents=True, exist_ok=True)
        (where / "ring.log").write_text(LOG)
        return {(band, level): rows[band][GRID.index(level)] for band in bands for level in levels}, 0.3e-9

    monkeypatch.setattr(fit, "ring_levels", ring)
    told = []
    found, extra = fit.fit_details(tmp_path, 2, [700e6, 800e6], measured=lambda *args: told.append(args))
    # the probe, then every band that the two searches visit: around vmid (0.85 V, so from 0.70 V
    # up) or, for a band that they may keep, over the window
    assert ran[:2] == [(0, 0.85), (15, 0.85)]
    assert len(ran) == len(set(ran))
    assert extra["kept_bands"] == [8, 10] and extra["lock_band"] == 10
    assert extra["chosen"] == {700e6: [8], 800e6: [10]}
    assert {band for band, _ in ran[2:]} == {4, 6, 7, 8, 9, 10, 11, 12}
    for band in (8, 10):
        assert {level for code, level in ran[2:] if code == band} == set(fit.window_levels())
    assert {level for band, level in ran[2:] if band == 12} == {0.70, 0.85}
    assert [band for band, row in enumerate(found["ring"]["frequency_hz"]) if row is not None] == [4, 6, 7, 8, 9, 10, 11, 12]
    assert found["ring"]["frequency_hz"][10][1:6] == [rows[10][index] for index in range(1, 6)]
    assert found["ring"]["frequency_hz"][12][2:4] == [rows[12][2], rows[12][3]]
    assert told[0][1] == extra["chosen"] and told[0][0] == found["ring"]["frequency_hz"]
    loop.check_fitted(found)
    assert sv_params.fitted_bands(sv_params.load(found)) == [4, 6, 7, 8, 9, 10, 11, 12]
    assert "band 12 measured at 0.7 0.85 V only" in extra["ring_note"]
    # the charge at the fixed levels, then at the lock point unless it lies near one of them
    charged = sorted(level for entry in measured if entry[0] == "charge" for level in entry[1])
    assert charged == found["pump"]["charge"]["vctrl_v"] == fit.pump_charge.levels(extra["lock_vctrl_v"])
    assert all(entry[2] == 140e-12 for entry in measured if entry[0] == "charge")
    # the control path's two transients as runs of their own, at the lock point, from the probe's point
    assert sorted(entry for entry in measured if entry[0] == "transient") == [
        ("transient", kind, 10, extra["lock_vctrl_v"], True) for kind in ("held", "stepped")]
    assert found["ring"]["pole_hz"] == 82e6 and extra["control_krel_per_v"] == 0.58


def test_visit_levels_reach_further_down_for_the_first_trial():
    assert fit.visit_levels(fit.FIRST_TRIAL, 0.8077) == [0.70, 0.85]
    assert fit.visit_levels(fit.FIRST_TRIAL, 0.8927) == [0.70, 0.85, 1.00]
    assert fit.visit_levels(12, 0.8927) == [0.85, 1.00]
    assert fit.visit_levels(12, 0.8501) == [0.70, 0.85, 1.00]
