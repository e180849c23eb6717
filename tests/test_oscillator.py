import re

import numpy
import pytest

import oscillator
from measure import MeasureError


def test_count_frequency_over_whole_periods():
    time = numpy.arange(0, 60e-9, 2e-12)
    wave = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 800e6 * time)
    assert oscillator.count_frequency(time, wave, 0.9) == pytest.approx(800e6, rel=1e-5)
    slow = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 400e6 * time)
    assert oscillator.count_frequency(time, slow, 0.9) == pytest.approx(400e6, rel=1e-5)
    with pytest.raises(MeasureError):
        oscillator.count_frequency(time[:5000], wave[:5000], 0.9)


def test_secant_step_on_either_side():
    line = [(0.75, 760e6), (0.95, 840e6)]
    assert oscillator.secant(line, 800e6) == pytest.approx(0.85)
    assert oscillator.secant(line[::-1], 800e6) == pytest.approx(0.85)
    # the third run lies high; the step uses the run below the target
    points = line + [(0.85, 804e6)]
    assert oscillator.secant(points, 800e6) == pytest.approx(0.85 - 4e6 * 0.1 / 44e6)
    with pytest.raises(MeasureError):
        oscillator.secant([(0.75, 800e6), (0.95, 800e6)], 790e6)


# band search

def bands(at_vmid_10=790e6, step=1.1):
    """Sixteen bands STEP apart at vmid, band 10 at AT_VMID_10."""
    return {code: at_vmid_10 * step ** (code - 10) for code in range(16)}


def test_search_known_answer_and_margin():
    table = bands()
    asked = []
    band, margin = oscillator.search(lambda code: asked.append(code) or table[code])
    # trials 8, 12, 10, 11 keep 8 and 10; band 11 runs 869 MHz, farther than band 10's 790 MHz
    assert band == 10 and asked == [8, 12, 10, 11]
    assert margin == pytest.approx(min(abs(table[code] / 800e6 - 1) for code in (8, 12, 10, 11)))


@pytest.mark.parametrize("at_vmid_10, expected", [(780e6, 10), (760e6, 11)])
def test_search_takes_the_nearer_of_the_final_two_either_side(at_vmid_10, expected):
    table = bands(at_vmid_10)
    band, margin = oscillator.search(table.get)
    assert band == expected
    distances = [abs(table[code] - 800e6) for code in (10, 11)]
    assert margin <= abs(distances[0] - distances[1]) / 800e6 + 1e-12


def test_search_margin_reads_a_trial_near_the_target():
    table = bands(799.2e6)
    assert oscillator.search(table.get)[1] == pytest.approx(1e-3, rel=1e-6)


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan")])
def test_search_refuses_a_dead_trial(value):
    table = bands()
    table[12] = value
    with pytest.raises(MeasureError):
        oscillator.search(table.get)


def kicked_ring(table, calls, kick=-0.9e-3, residual=0.0):
    """A stand-in for vco_frequency: TABLE's band at vmid, 0.6 /V about it; the ring's start leaves prf KICK
    from its running value, and a lifted start RESIDUAL."""
    def frequency(band, vctrl, netlist, where, runs=None, points=None, periods=oscillator.COUNT_PERIODS, slowest=None, lift=None,
                  offsets=None):
        calls.append((band, round(vctrl, 3), periods, lift))
        if offsets is not None:
            offsets[(band, round(vctrl, 6), periods, None if lift is None else round(lift, 7))] = \
                kick + (0.0 if lift is None else lift + residual)
        if runs is not None:
            runs[(band, round(vctrl, 6), periods, lift)] = 0
        return table[band] * (1 + 0.6 * (vctrl - oscillator.VMID))
    return frequency


def test_preset_counts_again_when_a_decision_is_close(monkeypatch, tmp_path):
    table = bands(799.5e6)
    calls = []
    monkeypatch.setattr(oscillator, "vco_frequency", kicked_ring(table, calls))
    band, vctrl, points, _, margin, lift, residual, _ = oscillator.preset("", tmp_path)
    trials = [call for call in calls if call[1] == oscillator.VMID]
    assert {call[2] for call in trials} == {oscillator.TRIAL_PERIODS, oscillator.COUNT_PERIODS}
    assert band == 10 and margin < oscillator.SEARCH_MARGIN
    assert vctrl == pytest.approx(oscillator.VMID + (800 / 799.5 - 1) / 0.6, abs=1e-6)
    # far from every threshold, the short trials decide alone
    calls.clear()
    table.update(bands(790e6))
    oscillator.preset("", tmp_path)
    assert {call[2] for call in calls if call[1] == oscillator.VMID} == {oscillator.TRIAL_PERIODS}


def test_preset_lifts_the_filter_for_the_control_voltage_runs(monkeypatch, tmp_path):
    calls = []
    monkeypatch.setattr(oscillator, "vco_frequency", kicked_ring(bands(790e6), calls, kick=-0.87e-3))
    found = oscillator.preset("", tmp_path)
    assert found.lift == pytest.approx(0.87e-3) and found.residual == pytest.approx(0.0, abs=1e-12)
    assert all(call[3] is None for call in calls if call[1] == oscillator.VMID)
    lifted = [call for call in calls if call[3] is not None]
    assert len(lifted) == 3 and all(call[0] == found.band and call[3] == pytest.approx(0.87e-3) for call in lifted)


def test_a_lifted_run_off_its_running_value_is_made_again_with_its_lift_corrected(monkeypatch, tmp_path):
    calls = []
    kicked = kicked_ring(bands(790e6), calls, kick=-0.9e-3)

    # the kick grows by 3 mV a volt above vmid, as the ring's supply node moves with vctrl
    def frequency(band, vctrl, *args, lift=None, offsets=None, **keys):
        value = kicked(band, vctrl, *args, lift=lift, offsets=offsets, **keys)
        key = next(reversed(offsets))
        offsets[key] += 3e-3 * (oscillator.VMID - vctrl)
        return value

    monkeypatch.setattr(oscillator, "vco_frequency", frequency)
    found = oscillator.preset("", tmp_path)
    lifts = {call[1]: [] for call in calls if call[3] is not None}
    for call in calls:
        if call[3] is not None:
            lifts[call[1]].append(call[3])
    # the first run below vmid takes vmid's lift and is made again; above vmid the line through both is right
    assert lifts[0.75] == [pytest.approx(0.9e-3), pytest.approx(0.6e-3)]
    assert lifts[0.95] == [pytest.approx(1.2e-3)]
    assert found.lift == pytest.approx(0.9e-3 - 3e-3 * (oscillator.VMID - found.vctrl), abs=1e-7)
    assert abs(found.residual) <= 1e-9


@pytest.mark.parametrize("residual", [0.15e-3, -0.15e-3])
def test_preset_fails_when_a_lifted_run_stays_off_its_running_value(monkeypatch, tmp_path, residual):
    kicked = kicked_ring(bands(790e6), [])

    # a lift that does not reach prf
    def frequency(band, vctrl, *args, lift=None, offsets=None, **keys):
        value = kicked(band, vctrl, *args, lift=lift, offsets=offsets, **keys)
        if lift is not None:
            offsets[next(reversed(offsets))] = residual
        return value

    monkeypatch.setattr(oscillator, "vco_frequency", frequency)
    with pytest.raises(SystemExit, match=re.escape(f"{1e3 * residual:+.4f} mV from its running value")):
        oscillator.preset("", tmp_path)


def test_ring_kicks_take_each_vctrls_longest_run_less_its_lift():
    offsets = {(10, 0.85, 4, None): -0.80e-3, (10, 0.85, 8, None): -0.90e-3, (11, 0.85, 8, None): -0.5e-3,
               (10, 0.75, 8, 0.0012): 0.02e-3}
    for order in (offsets, dict(reversed(list(offsets.items())))):
        kicks = oscillator.ring_kicks(order, 10)
        assert kicks == {0.85: pytest.approx(-0.90e-3), 0.75: pytest.approx(-1.18e-3)}
    assert oscillator.ring_kicks(offsets, 11) == {0.85: pytest.approx(-0.5e-3)}
    assert oscillator.ring_kicks(offsets, 12) == {}


def test_ring_lift_is_linear_between_the_nearest_kicks():
    kicks = {0.75: -1.2e-3, 0.85: -0.9e-3, 0.95: -0.6e-3}
    assert oscillator.ring_lift(kicks, 0.85) == pytest.approx(0.9e-3)
    assert oscillator.ring_lift(kicks, 0.80) == pytest.approx(1.05e-3)
    assert oscillator.ring_lift(kicks, 0.93) == pytest.approx(0.66e-3)
    assert oscillator.ring_lift(kicks, 1.00) == pytest.approx(0.45e-3)
    assert oscillator.ring_lift({0.85: -0.9e-3}, 1.0) == pytest.approx(0.9e-3)
    assert oscillator.ring_lift({}, 0.85) is None


# runs in one process

def forced_output(count):
    """ngspice output of forced_points: each run's operating point."""
    return "".join(f"Initial Transient Solution\n------\n\nNode  Voltage\n----  -------\nvctrl  {0.8 + 0.1 * index}\nvdd  1.8\n\n"
                   for index in range(count))


def test_forced_points_reads_each_point(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(oscillator.sim, "run", lambda name, body, **keys: decks.append(body) or forced_output(2))
    found = oscillator.forced_points([0.8, 0.9], "", tmp_path)
    assert found[0.8]["vctrl"] == pytest.approx(0.8) and found[0.9]["vctrl"] == pytest.approx(0.9)
    assert decks[0].index("alter vctrl dc = 0.8") < decks[0].index("alter vctrl dc = 0.9")
    assert ".ic" not in decks[0]


def test_forced_points_refuses_a_missing_point(monkeypatch, tmp_path):
    monkeypatch.setattr(oscillator.sim, "run", lambda name, body, **keys: forced_output(1))
    with pytest.raises(SystemExit):
        oscillator.forced_points([0.8, 0.9], "", tmp_path)
    garbled = forced_output(2).replace("vdd  1.8", "vdd  high")
    monkeypatch.setattr(oscillator.sim, "run", lambda name, body, **keys: garbled)
    with pytest.raises(oscillator.fit.FitError):
        oscillator.forced_points([0.8, 0.9], "", tmp_path)


RING = ".subckt ring ph0 vss\nXCB00 ph0 bk00 sky130_fd_pr__cap_mim_m3_1 W=2 L=2\n.ends\n"


class FakeSession:
    """sim.Session that writes a ring of FREQUENCY (Hz) at band 5 and twice it otherwise, for as long as each tran asks."""
    commands = []

    def __init__(self, name, body, title=None, where=None, netlist=None):
        self.where, self.body = where, body

    def command(self, *lines):
        FakeSession.commands.append(lines)
        tran = [line for line in lines if line.startswith("tran")]
        if tran:
            stop = float(tran[0].split()[2])
            band = sum(int(float(line.split("=")[1]) > 0) << int(line.split()[1][5:]) for line in lines if line.startswith("alter vband"))
            frequency = 700e6 if band == 5 else 1.4e9
            time = numpy.arange(0, stop, 5e-12)
            wave = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * frequency * time)
            path = [line for line in lines if line.startswith("wrdata")][0].split()[1]
            numpy.savetxt(self.where / path, numpy.column_stack([time, wave]))
        return ""

    def close(self):
        return 0


def test_held_runs_set_the_band_and_size_the_run(monkeypatch, tmp_path):
    FakeSession.commands = []
    monkeypatch.setattr(oscillator.sim, "Session", FakeSession)
    with oscillator.Held(0.85, {"vctrl": 0.85}, RING, tmp_path, "vmid") as held:
        assert ".nodeset v(vctrl)=0.85" in held.session.body and ".ic" not in held.session.body
        assert held.frequency(5, 4, 650e6) == pytest.approx(700e6, rel=1e-4)
        assert held.frequency(6, 4, 650e6, 0.925) == pytest.approx(1.4e9, rel=1e-4)
    runs = [lines for lines in FakeSession.commands if any(line.startswith("tran") for line in lines)]
    assert "alter vband0 dc = 1.8" in runs[0] and "alter vband1 dc = 0" in runs[0] and "alter vband2 dc = 1.8" in runs[0]
    assert "alter vctrl dc = 0.85" in runs[0] and "alter vctrl dc = 0.925" in runs[1]
    stop = float([line for line in runs[0] if line.startswith("tran")][0].split()[2])
    assert stop == pytest.approx(oscillator.COUNT_START + 5.5 / 650e6, rel=1e-5)


def test_held_run_too_short_runs_again_longer(monkeypatch, tmp_path):
    FakeSession.commands = []
    monkeypatch.setattr(oscillator.sim, "Session", FakeSession)
    with oscillator.Held(0.85, {"vctrl": 0.85}, RING, tmp_path, "vmid") as held:
        # sized for a ring three times as fast as band 5's
        assert held.frequency(5, 8, 2.1e9) == pytest.approx(700e6, rel=1e-4)
    stops = [float(line.split()[2]) for lines in FakeSession.commands for line in lines if line.startswith("tran")]
    assert len(stops) == 2 and stops[1] == pytest.approx(2 * stops[0])


def ring_run(monkeypatch, tmp_path, frequency):
    """sim.run that writes phase 0 of a ring at FREQUENCY for as long as each deck's transient asks; the stops it saw."""
    stops = []

    def run(name, body, **keys):
        stop = float(re.search(r"(?m)^\.tran 10p (\S+)", body).group(1))
        stops.append(stop)
        time = numpy.arange(0, stop, 5e-12)
        numpy.savetxt(tmp_path / "oscillator.txt", numpy.column_stack([time, 0.9 + 0.9 * numpy.sin(2 * numpy.pi * frequency * time)]))
        return ""

    monkeypatch.setattr(oscillator.sim, "run", run)
    monkeypatch.setattr(oscillator.sim, "corner", lambda: {"vdd": 1.8})
    return stops


def test_vco_run_sized_for_the_slowest_frequency_asked(monkeypatch, tmp_path):
    stops = ring_run(monkeypatch, tmp_path, 1.3e9)
    assert oscillator.vco_frequency(15, 1.15, "", tmp_path, slowest=1e9) == pytest.approx(1.3e9, rel=1e-4)
    assert oscillator.vco_frequency(15, 1.15, "", tmp_path) == pytest.approx(1.3e9, rel=1e-4)
    periods = oscillator.COUNT_PERIODS + 1.5
    assert stops == pytest.approx([oscillator.COUNT_START + periods / 1e9, oscillator.COUNT_START + periods / oscillator.SLOWEST])


def test_vco_run_too_short_for_its_count_runs_again_longer(monkeypatch, tmp_path):
    stops = ring_run(monkeypatch, tmp_path, 1.3e9)
    assert oscillator.vco_frequency(15, 1.15, "", tmp_path, slowest=3e9) == pytest.approx(1.3e9, rel=1e-4)
    assert len(stops) == 2 and stops[1] == pytest.approx(2 * stops[0])


def test_vco_runs_of_the_transistor_ring_start_from_the_nearest_operating_point(monkeypatch, tmp_path):
    decks = []

    def run(name, body, **keys):
        decks.append(body)
        time = numpy.arange(0, 40e-9, 5e-12)
        numpy.savetxt(tmp_path / "oscillator.txt", numpy.column_stack([time, 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 1e9 * time)]))
        vctrl = float(body.split("vctrl vctrl 0 ")[1].split()[0])
        return forced_output(1).replace("vctrl  0.8", f"vctrl  {vctrl}")

    monkeypatch.setattr(oscillator.sim, "run", run)
    monkeypatch.setattr(oscillator.sim, "corner", lambda: {"vdd": 1.8})
    points = {}
    oscillator.vco_frequency(15, 0.85, RING, tmp_path, points=points)
    oscillator.vco_frequency(3, 0.95, RING, tmp_path, points=points)
    oscillator.vco_frequency(3, 0.75, RING, tmp_path, points=points)
    # the first run finds its own point, each later one starts from the nearest run's, and no node has an
    # initial condition
    assert ".nodeset" not in decks[0]
    assert ".nodeset v(vctrl)=0.85" in decks[1] and ".nodeset v(vctrl)=0.85" in decks[2]
    assert sorted(points) == [0.75, 0.85, 0.95] and all(".ic" not in body for body in decks)
