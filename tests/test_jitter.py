import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import jitter  # noqa: E402

PERIOD = 1.25e-9


def sensitivity(phase):
    """A made-up impulse sensitivity (s/C) with a mean, like the ring's."""
    return 300.0 * numpy.cos(2 * math.pi * phase) - 180.0


def kicked_wave(times, signs, offset=0.1, step=1e-12):
    """Eight phases of a ring whose edges move later by SIGNS x KICK_CHARGE x sensitivity at each kick's phase."""
    time = numpy.arange(0.0, times[-1] + (jitter.KICK_SPACING + 1) * PERIOD, step)
    phase = lambda at: at / PERIOD + offset  # noqa: E731
    moved = time.copy()
    for kick, sign in zip(times + jitter.KICK_WIDTH / 2, signs):
        late = sign * jitter.KICK_CHARGE * sensitivity((phase(kick) - 0.25) % 1.0)
        moved -= numpy.where(time > kick, late, 0.0)
    wave = {"time": time}
    for k in range(8):
        wave[f"ph{k}"] = numpy.sin(2 * math.pi * phase(moved) - k * math.pi / 4)
    return wave


def test_kick_runs_share_every_phase_once():
    found, signs = [], []
    for run in range(jitter.KICK_RUNS):
        times, run_signs = jitter.kick_times(PERIOD, run)
        assert times[0] == pytest.approx(jitter.KICK_FIRST + run * PERIOD / jitter.KICK_RUNS)
        assert numpy.all(run_signs[1:] == -run_signs[:-1])
        found.append(((times - jitter.KICK_FIRST) / PERIOD) % 1.0)
        signs.append(run_signs)
    steps = numpy.sort(numpy.round(numpy.concatenate(found) * jitter.KICKS, 6))
    assert steps == pytest.approx(numpy.arange(jitter.KICKS))
    assert numpy.sum(numpy.concatenate(signs)) == 0


def test_first_run_keeps_the_single_schedule():
    times, _ = jitter.kick_times(PERIOD)
    index = numpy.arange(jitter.KICKS // jitter.KICK_RUNS)
    assert times == pytest.approx(jitter.KICK_FIRST + index * (jitter.KICK_SPACING + 1 / jitter.KICKS) * PERIOD)


def test_sensitivity_recovered_from_every_run():
    kicked = []
    for run in range(jitter.KICK_RUNS):
        times, signs = jitter.kick_times(PERIOD, run)
        kicked.append((kicked_wave(times, signs), times, signs))
    phases, found, periods, residual = jitter.isf(kicked)
    assert phases.size == jitter.KICKS
    assert numpy.diff(numpy.sort(phases)) == pytest.approx(numpy.full(jitter.KICKS - 1, 1 / jitter.KICKS), abs=2e-3)
    assert found == pytest.approx(sensitivity(phases), abs=3.0)
    assert periods == pytest.approx(numpy.full(jitter.KICK_RUNS, PERIOD), rel=1e-4)
    assert residual < 0.05e-12


def test_kicked_ring_off_frequency_fails():
    assert jitter.on_frequency([PERIOD]) == [PERIOD]
    with pytest.raises(jitter.BenchError):
        jitter.on_frequency([PERIOD, 1.05 * PERIOD])
