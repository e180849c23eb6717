import math

import numpy
import pytest

import measure
import pump
from measure import MeasureError


# zero-charge offset

@pytest.mark.parametrize("slope", [0.1e-15 / 1e-12, -0.1e-15 / 1e-12])
def test_zero_offset_of_a_line_either_sign(slope):
    offsets = numpy.array([-60e-12, -20e-12, 20e-12, 60e-12])
    charges = slope * (offsets - (-12e-12))
    assert measure.zero_crossing(offsets, charges) == pytest.approx(-12e-12, abs=1e-15)


def test_zero_offset_in_any_order():
    offsets = numpy.array([20e-12, -60e-12, 60e-12, -20e-12])
    charges = 0.1e-3 * (offsets - 7e-12)
    assert measure.zero_crossing(offsets, charges) == pytest.approx(7e-12, abs=1e-15)
    assert measure.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(7e-12, abs=1e-15)


def test_zero_offset_takes_the_secant_pair():
    # coarse cycles, then one near the first answer: the nearest pair across zero is used
    offsets = [-60e-12, -20e-12, 20e-12, -4.1e-12]
    charges = [-6.8e-15, -2.1e-15, 3.6e-15, -0.05e-15]
    expected = -4.1e-12 + 0.05 * (24.1e-12) / 3.65
    assert measure.zero_crossing(offsets, charges) == pytest.approx(expected, abs=1e-16)


def test_zero_offset_without_a_sign_change_is_none():
    assert measure.zero_crossing([-60e-12, -20e-12, 20e-12], [1e-15, 2e-15, 3e-15]) is None


@pytest.mark.parametrize("offsets, charges", [
    ([-20e-12, 20e-12], [-1e-15, numpy.nan]),
    ([-20e-12, 20e-12, 60e-12], [-1e-15, 1e-15]),
    ([-20e-12, -20e-12], [-1e-15, 1e-15]),
    ([1e-12], [1e-15]),
])
def test_zero_offset_refuses_garbled_cycles(offsets, charges):
    with pytest.raises(MeasureError):
        measure.zero_crossing(offsets, charges)


# worst of the window

def test_largest_magnitude_either_order_and_sign():
    assert pump.largest_magnitude([3e-12, -9e-12, 5e-12]) == -9e-12
    assert pump.largest_magnitude([5e-12, -9e-12, 3e-12][::-1]) == -9e-12
    assert pump.largest_magnitude([-2e-12, 8e-12]) == 8e-12
    assert pump.largest_magnitude([8e-12, -2e-12]) == 8e-12


@pytest.mark.parametrize("values", [[], [1.0, numpy.nan], [[1.0, 2.0]]])
def test_largest_magnitude_refuses_garbled_values(values):
    with pytest.raises(MeasureError):
        pump.largest_magnitude(values)


# ripple and spur

def ripple_wave(amplitude, drift=0.0, harmonic=0.0, cycles=3):
    # uneven steps, as a transient writes them
    rng = numpy.random.default_rng(7)
    time = numpy.cumsum(rng.uniform(5e-12, 40e-12, int(cycles * pump.PERIOD / 20e-12)))
    time = time[time <= cycles * pump.PERIOD]
    angle = 2 * numpy.pi * time / pump.PERIOD
    value = 0.85 + amplitude * numpy.sin(angle + 0.3) + harmonic * numpy.cos(2 * angle) + drift * time
    return time, value


def test_ripple_amplitude_of_a_known_sine():
    time, value = ripple_wave(5e-6)
    assert pump.ripple_amplitude(time, value, pump.PERIOD) == pytest.approx(5e-6, rel=2e-3)


def test_ripple_amplitude_ignores_drift_and_harmonics():
    # a drift of 1 mV a microsecond, 20 uV over a cycle, would add 6 uV without the chord
    time, value = ripple_wave(5e-6, drift=1e3, harmonic=20e-6)
    assert pump.ripple_amplitude(time, value, pump.PERIOD) == pytest.approx(5e-6, rel=5e-3)


def test_ripple_amplitude_over_several_periods():
    time, value = ripple_wave(5e-6, drift=1e3, harmonic=20e-6, cycles=6)
    assert pump.ripple_amplitude(time, value, pump.PERIOD, periods=4) == pytest.approx(5e-6, rel=5e-3)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, pump.PERIOD, periods=6)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, pump.PERIOD, periods=0)


def test_ripple_amplitude_refuses_a_short_or_garbled_wave():
    time, value = ripple_wave(5e-6)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, 2.5 * pump.PERIOD)
    value[10] = numpy.nan
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time, value, pump.PERIOD)
    with pytest.raises(MeasureError):
        pump.ripple_amplitude(time[:-1], value, pump.PERIOD)


def test_spur_of_a_known_ripple():
    # 1 GHz/V and 100 uV at 50 MHz: modulation index 2e-3, sideband 1e-3, -60 dBc
    time, value = ripple_wave(100e-6)
    amplitude = pump.ripple_amplitude(time, value, pump.PERIOD)
    assert pump.spur_dbc(1e9, amplitude) == pytest.approx(-60.0, abs=0.02)
    assert pump.spur_dbc(500e6, 4e-6) == pytest.approx(20 * math.log10(2e-5), abs=1e-9)


@pytest.mark.parametrize("gain, amplitude", [(0.0, 1e-6), (1e9, -1e-6), (math.nan, 1e-6), (1e9, None)])
def test_spur_refuses_a_bad_input(gain, amplitude):
    with pytest.raises(MeasureError):
        pump.spur_dbc(gain, amplitude)


# lock point on the tuning curve

def test_chord_of_a_known_line_in_either_order():
    points = [(0.85, 700e6), (0.925, 733.75e6)]
    level, gain = pump.chord(points, 720e6)
    assert gain == pytest.approx(450e6, rel=1e-9)
    assert level == pytest.approx(0.85 + 20e6 / 450e6, abs=1e-9)
    assert pump.chord(points[::-1], 720e6) == pytest.approx((level, gain))
    # below both points
    assert pump.chord(points, 691e6)[0] == pytest.approx(0.83, abs=1e-9)


@pytest.mark.parametrize("points", [
    [(0.85, 700e6), (0.925, 690e6)],
    [(0.85, 700e6), (0.85, 720e6)],
    [(0.85, 700e6)],
    [(0.85, 700e6), (0.925, math.nan)],
])
def test_chord_refuses_a_falling_or_garbled_pair(points):
    with pytest.raises(MeasureError):
        pump.chord(points, 700e6)


def test_expected_frequency_from_the_period_line():
    known = {8: 1 / 1.5e-9, 12: 1 / 1.3e-9}
    assert pump.expected(known, 10, 800e6) == pytest.approx(1 / 1.4e-9, rel=1e-9)
    assert pump.expected(known, 14, 800e6) == pytest.approx(1 / 1.2e-9, rel=1e-9)
    assert pump.expected({8: 700e6}, 12, 800e6) == 800e6


# mismatch samples

@pytest.mark.parametrize("line, expected", [(".param MC_MM_SWITCH=1", True), (".param MC_MM_SWITCH=0", False)])
def test_mismatch_sample_from_the_models(tmp_path, monkeypatch, line, expected):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n{line}\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert pump.mismatch_sample() is expected


# charge deck

def deck_lines(levels, zero_prefix="tran1."):
    """Lines as bench/pump_charge.sp prints them, for LEVELS = [(cycles, zero), ...]."""
    lines = []
    for index, (cycles, zero) in enumerate(levels):
        for offset, charge in cycles:
            lines += [f"const.index = {index:e}", f"tran1.coarse_offset = {offset:e}", f"tran1.coarse_charge = {charge:e}"]
        lines += [f"const.index = {index:e}", f"{zero_prefix}zero = {zero:e}"]
    return lines


def line_cycles(zero, offsets=(-60e-12, 0.0, 60e-12), slope=0.1e-3):
    return [(offset, slope * (offset - zero)) for offset in offsets]


def test_charge_table_reads_every_level_in_order():
    output = "\n".join(["Initial Transient Solution", "vdd  1.8"] + deck_lines([(line_cycles(-7e-12), -7e-12), (line_cycles(12e-12), 12e-12)]))
    table = pump.charge_table(output, 2, central=True)
    assert [level["zero"] for level in table] == pytest.approx([-7e-12, 12e-12])
    assert table[1]["coarse"][0] == pytest.approx((-60e-12, 0.1e-3 * -72e-12))
    assert measure.zero_crossing(*zip(*table[0]["coarse"])) == pytest.approx(-7e-12, abs=1e-16)


@pytest.mark.parametrize("garble", ["drop_level", "drop_line", "swap", "nan", "text", "index"])
def test_charge_table_refuses_a_garbled_printout(garble):
    lines = deck_lines([(line_cycles(-7e-12), -7e-12), (line_cycles(12e-12), 12e-12)])
    if garble == "drop_level":
        lines = lines[:11]
    elif garble == "drop_line":
        del lines[13]
    elif garble == "swap":
        lines[1], lines[2] = lines[2], lines[1]
    elif garble == "nan":
        lines[2] = "tran1.coarse_charge = nan"
    elif garble == "text":
        lines[2] = "tran1.coarse_charge = 1.2e-15x"
    elif garble == "index":
        lines[11] = "const.index = 0.000000e+00"
    with pytest.raises(MeasureError):
        pump.charge_table("\n".join(lines), 2, central=True)


FEEDBACK = "bdrive drive 0 v = 0\nxout drive 0 fb vdd 0 fb_stage\n.subckt fb_stage drive rst fb vdd vss\n.ends fb_stage"


def test_charge_deck_sets_its_lines_and_refuses_a_missing_one(tmp_path, monkeypatch):
    title, body = pump.charge_deck([0.55, 1.15], True, False, FEEDBACK)
    assert title.startswith("detector and pump charge")
    assert "set levels = ( 0.55 1.15 )" in body and "set central = 1" in body and "set dense = 0" in body
    assert not any(line.strip() == ".end" for line in body.splitlines())
    assert body.endswith("\n\n" + FEEDBACK + "\n") and "bfb" not in body and "fb_src" not in body and "cwfb fb 0 10f" in body
    for garbled in (pump.CHARGE_DECK.read_text().replace("set central = 0\n", ""),
                    pump.CHARGE_DECK.read_text().replace("rfb fb_src fb 50\n", ""),
                    pump.CHARGE_DECK.read_text().replace("rfb fb_src fb 50\n", "rfb fb_src fb 50\nbfb fb_src 0 v = 0\nrfb fb_src fb 50\n")):
        deck = tmp_path / "deck.sp"
        deck.write_text(garbled)
        monkeypatch.setattr(pump, "CHARGE_DECK", deck)
        with pytest.raises(MeasureError):
            pump.charge_deck([0.55], True, False, FEEDBACK)


def fake_charge_runs(zeros, calls):
    """pump.charge_runs on charges that rise 0.1 fC/ps through ZEROS[level]."""
    def runs(where, levels, central, feedback):
        calls.append((list(levels), central))
        offsets = (-60e-12, 0.0, 60e-12) if central else (-300e-12, -150e-12, -60e-12, 0.0, 60e-12, 150e-12, 300e-12)
        return [line_cycles(zeros[level], offsets) for level in levels]
    return runs


def test_phase_error_known_zeros_and_a_second_run_beyond_the_central_offsets(tmp_path, monkeypatch):
    zeros = {0.55: -7e-12, 0.85: 90e-12, 1.15: -30e-12}
    calls = []
    monkeypatch.setattr(pump, "charge_runs", fake_charge_runs(zeros, calls))
    found, points = pump.phase_error(tmp_path, FEEDBACK, levels=tuple(zeros))
    assert found == pytest.approx(zeros, abs=1e-16)
    assert calls == [([0.55, 0.85, 1.15], True), ([0.85], False)]
    assert len(points[0.85]) == 7 and len(points[0.55]) == 3


def test_phase_error_fails_without_a_sign_change(tmp_path, monkeypatch):
    monkeypatch.setattr(pump, "charge_runs", fake_charge_runs({0.55: -7e-12, 0.85: 400e-12}, []))
    with pytest.raises(MeasureError):
        pump.phase_error(tmp_path, FEEDBACK, levels=(0.55, 0.85))


# feedback edge

EDGES = {"drive_fall": 100e-12, "drive_rise": 200e-12, "stage_delay": 177e-12}


def drive(offset, edges=EDGES):
    time = numpy.arange(0, 40e-9, 0.1e-12)
    lines = pump.feedback_lines(edges, ".subckt fb_stage drive rst fb vdd vss\n.ends fb_stage", offset).splitlines()
    assert lines[1] == "xout drive 0 fb vdd 0 fb_stage" and lines[2].startswith(".subckt fb_stage")
    expression = lines[0].split(" v = ", 1)[1].replace("v(vdd)", "1.8")
    return time, eval(expression, {"tanh": numpy.tanh, "sin": numpy.sin, "cos": numpy.cos, "time": time})


@pytest.mark.parametrize("offset", [-20e-12, 7e-12])
def test_feedback_drive_edges_and_lead(offset):
    time, wave = drive(offset)
    falls = [measure.crossings(time, wave, fraction * 1.8, "fall")[0] for fraction in (0.8, 0.5, 0.2)]
    assert falls[2] - falls[0] == pytest.approx(100e-12, rel=1e-3)
    assert falls[1] == pytest.approx(pump.FIRST + 50e-12 + offset - 177e-12, abs=1e-14)
    rises = [measure.crossings(time, wave, fraction * 1.8, "rise") for fraction in (0.2, 0.5, 0.8)]
    rises = [edges[edges > falls[1]][0] for edges in rises]
    assert rises[2] - rises[0] == pytest.approx(200e-12, rel=1e-3)
    assert rises[1] == pytest.approx(falls[1] + pump.PERIOD / 4, abs=1e-14)


def test_feedback_drive_takes_an_expression():
    line = pump.feedback_lines(EDGES, "", "v(offset)").splitlines()[0]
    assert "- (v(offset))" in line


@pytest.mark.parametrize("edges", [
    {"drive_fall": 100e-12, "drive_rise": 200e-12},
    {"drive_fall": 100e-12, "drive_rise": float("nan"), "stage_delay": 177e-12},
    {"drive_fall": -100e-12, "drive_rise": 200e-12, "stage_delay": 177e-12},
    {"drive_fall": "100p", "drive_rise": 200e-12, "stage_delay": 177e-12},
])
def test_feedback_drive_refuses_garbled_edges(edges):
    with pytest.raises(MeasureError):
        pump.feedback_lines(edges, "", 0.0)


def probe_waves(delay=177e-12, fb_rise=45e-12, fall=100e-12, rise=200e-12, first=28e-9):
    """fb and the drive of the probe run: the drive low for 5 ns from FIRST - DELAY, fb high while it is low."""
    time = numpy.arange(0, 35e-9, 0.5e-12)

    def edge(at, width):
        return 0.5 * (1 + numpy.tanh(2 * math.atanh(0.6) * (time - at) / width))

    low = edge(first - delay, fall) * (1 - edge(first - delay + 5e-9, rise))
    fb = edge(first, fb_rise) * (1 - edge(first + 5e-9, fb_rise))
    return time, 1.8 * fb, 1.8 * (1 - low)


def test_probe_edges_of_known_waves():
    found = pump.probe_edges(*probe_waves(), 1.8)
    assert found["fb_rise"] == pytest.approx(45e-12, rel=1e-3)
    assert found["drive_fall"] == pytest.approx(100e-12, rel=1e-3)
    assert found["drive_rise"] == pytest.approx(200e-12, rel=1e-3)
    assert found["stage_delay"] == pytest.approx(177e-12, abs=1e-14)


def test_probe_edges_take_the_first_edge_after_the_reset():
    time, fb, drive = probe_waves()
    early = (time > 1e-9) & (time < 2e-9)
    fb[early] = 1.8
    found = pump.probe_edges(time, fb, drive, 1.8)
    assert found["stage_delay"] == pytest.approx(177e-12, abs=1e-14)


@pytest.mark.parametrize("garble", ["no edge", "drive after fb", "cut"])
def test_probe_edges_refuse_garbled_waves(garble):
    time, fb, drive = probe_waves()
    if garble == "no edge":
        fb = numpy.zeros_like(fb)
    elif garble == "drive after fb":
        time, fb, drive = probe_waves(delay=-100e-12)
    elif garble == "cut":
        keep = time < 28.5e-9
        time, fb, drive = time[keep], fb[keep], drive[keep]
    with pytest.raises(MeasureError):
        pump.probe_edges(time, fb, drive, 1.8)


# settled ripple

def locked_wave(amplitudes):
    """ref edges every period from 15 ns, and vctrl with AMPLITUDES[k] of 50 MHz in cycle k."""
    time = numpy.arange(0, pump.FIRST + (len(amplitudes) - 0.5) * pump.PERIOD + 1e-9, 10e-12)
    edges = pump.FIRST + 50e-12 + pump.PERIOD * numpy.arange(len(amplitudes))
    phase = (time - edges[0]) / pump.PERIOD
    ref = 1.8 * (numpy.mod(phase, 1.0) < 0.5)
    cycle = numpy.clip(numpy.floor(phase + 0.5).astype(int), 0, len(amplitudes) - 1)
    vctrl = 0.85 + numpy.asarray(amplitudes)[cycle] * numpy.sin(2 * numpy.pi * phase)
    return {"time": time, "ref": ref, "vctrl": vctrl}


def test_last_windows_of_a_known_ripple():
    data = locked_wave([9e-6, 6e-6, 5e-6, 5e-6, 3e-6, 4e-6])
    assert pump.last_windows(data, 1.8, window=2) == pytest.approx([5e-6, 3.5e-6], rel=5e-3)
    assert pump.last_windows(data, 1.8, window=1) == pytest.approx([3e-6, 4e-6], rel=5e-3)
    with pytest.raises(MeasureError):
        pump.last_windows(data, 1.8, window=3)


# ring runs

class FakeHeld:
    """oscillator.Held on a table (tuned)."""
    calls = []

    def __init__(self, vctrl, start, netlist, where, name):
        self.vctrl = vctrl
        assert start == {"vctrl": vctrl}

    def frequency(self, band, periods, slowest, vctrl=None):
        vctrl = self.vctrl if vctrl is None else vctrl
        FakeHeld.calls.append((band, vctrl, periods, slowest))
        return tuned(band, vctrl)

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False


def tuned(band, vctrl, at_vmid=660e6, step=1.12):
    """Band k runs AT_VMID * STEP ** (k - 10) at vmid, with a relative gain of 0.6 /V."""
    return at_vmid * step ** (band - 10) * (1 + 0.6 * (vctrl - 0.85))


def test_oscillators_bands_locks_and_gains_on_a_known_ring(tmp_path, monkeypatch):
    FakeHeld.calls = []
    monkeypatch.setattr(pump.oscillator, "forced_points", lambda vctrls, netlist, where: {vctrl: {"vctrl": vctrl} for vctrl in vctrls})
    monkeypatch.setattr(pump.oscillator, "Held", FakeHeld)
    found, runs = pump.oscillators("", tmp_path)
    for divide, point in found.items():
        target = divide * pump.FREF
        band, margin = pump.oscillator.search(lambda code: tuned(code, 0.85), target)
        assert point["band"] == band
        # whole counts only where a decision lies close
        assert point["periods"] == (pump.TRIAL_PERIODS if margin >= pump.SEARCH_MARGIN else pump.COUNT_PERIODS)
        assert tuned(band, point["vctrl"]) == pytest.approx(target, rel=1e-9)
        assert point["gain"] == pytest.approx(0.6 * tuned(band, 0.85), rel=1e-9)
        # the second run lies on the side of the lock, a third only beyond it
        assert (point["points"][1][0] - 0.85) * (point["vctrl"] - 0.85) > 0
        assert len(point["points"]) == (3 if abs(point["vctrl"] - 0.85) > pump.GAIN_SPAN else 2)
    assert {point["periods"] for point in found.values()} == {pump.TRIAL_PERIODS, pump.COUNT_PERIODS}
    assert any(len(point["points"]) == 3 for point in found.values())
    assert runs == len({call[:3] for call in FakeHeld.calls}) == len(FakeHeld.calls)
    # no run was sized for a ring faster than it
    assert all(slowest < tuned(band, vctrl) for band, vctrl, _, slowest in FakeHeld.calls)


@pytest.mark.parametrize("waves, expected", [
    ({4: [9e-6, 6e-6, 5e-6, 5.1e-6]}, 5.1e-6),
    ({4: [9e-6, 6e-6, 4e-6, 5e-6], 8: [9e-6, 6e-6, 5e-6, 5e-6, 5e-6, 5e-6, 5e-6, 5.05e-6]}, 5.05e-6),
    ({4: [9e-6, 6e-6, 4e-6, 5e-6], 8: [9e-6, 6e-6, 5e-6, 5e-6, 5e-6, 5e-6, 4e-6, 5e-6]}, None),
])
def test_ripple_runs_again_until_it_repeats(tmp_path, monkeypatch, waves, expected):
    asked = []
    monkeypatch.setattr(pump.closed_loop, "filter_capacitors", lambda netlist: ([], ["zero"]))
    monkeypatch.setattr(pump.sim, "corner", lambda: {"vdd": 1.8})
    monkeypatch.setattr(pump.sim, "run", lambda name, body, **keys: asked.append(body.count("tran")) or "")

    def table(path, names):
        cycles = pump.RIPPLE_CYCLES[len(asked) - 1]
        return locked_wave(waves[cycles])

    monkeypatch.setattr(pump.sim, "table", table)
    if expected is None:
        with pytest.raises(MeasureError):
            pump.ripple("", tmp_path, 0.85, 0.0, "ripple_12", (EDGES, ""))
    else:
        amplitude, _ = pump.ripple("", tmp_path, 0.85, 0.0, "ripple_12", (EDGES, ""))
        assert amplitude == pytest.approx(expected, rel=5e-3)
    assert len(asked) == len(waves)


def test_ripple_refuses_a_run_that_did_not_start_at_its_voltage(tmp_path, monkeypatch):
    monkeypatch.setattr(pump.closed_loop, "filter_capacitors", lambda netlist: ([], ["zero"]))
    monkeypatch.setattr(pump.sim, "corner", lambda: {"vdd": 1.8})
    monkeypatch.setattr(pump.sim, "run", lambda name, body, **keys: "")
    monkeypatch.setattr(pump.sim, "table", lambda path, names: locked_wave([5e-6] * 4))
    with pytest.raises(MeasureError):
        pump.ripple("", tmp_path, 0.80, 0.0, "ripple_12", (EDGES, ""))
