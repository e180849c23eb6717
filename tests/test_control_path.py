import math

import numpy
import pytest

import control_path
from control_path import FitError

F0 = 800e6
STEP_AT = 14e-9
STOP = 59e-9
SIZE = 0.01
GAIN = 0.6 * F0


def edge_times(phase, stop, count_from=0.0):
    """Times where PHASE(t), increasing, passes each whole cycle, by bisection."""
    edges = []
    cycle = math.ceil(phase(0.0) + 1e-12)
    while True:
        low, high = 0.0, stop
        if phase(high) < cycle:
            return numpy.array(edges)
        for _ in range(80):
            middle = (low + high) / 2
            if phase(middle) < cycle:
                low = middle
            else:
                high = middle
        edges.append((low + high) / 2)
        cycle += 1


def runs(pole, gain=GAIN, offset=0.3):
    """Held and stepped edge series of a ring whose frequency follows a first-order lag of a 10 mV step."""
    tau = 1 / (2 * math.pi * pole)

    def held(t):
        return F0 * t + offset

    def stepped(t):
        late = max(t - STEP_AT, 0.0)
        return held(t) + gain * SIZE * (late - tau * (1 - math.exp(-late / tau)))

    return edge_times(held, STOP), edge_times(stepped, STOP)


def drive():
    grid = numpy.arange(STEP_AT - 5e-9, STOP + 1e-12, control_path.GRID)
    return grid, numpy.where(grid > STEP_AT, SIZE, 0.0)


def fitted(pole, gain=GAIN):
    held, stepped = runs(pole, gain)
    times, lead, frequency = control_path.phase_lead(held, stepped, STEP_AT)
    grid, step = drive()
    late = times >= STEP_AT + control_path.SETTLED
    return control_path.fit_pole(times[late], lead[late], grid, step), frequency


@pytest.mark.parametrize("pole", [80e6, 40e6, 160e6])
def test_known_pole_and_gain(pole):
    found, frequency = fitted(pole)
    assert frequency == pytest.approx(F0, rel=1e-9)
    assert found["pole_hz"] == pytest.approx(pole, rel=0.01)
    assert found["gain_hz_per_v"] == pytest.approx(GAIN, rel=0.002)


def test_a_factor_of_two_is_seen():
    slow, _ = fitted(40e6)
    fast, _ = fitted(80e6)
    assert fast["pole_hz"] / slow["pole_hz"] == pytest.approx(2.0, rel=0.02)


def test_lead_has_the_sign_of_the_step():
    held, stepped = runs(80e6)
    times, lead, _ = control_path.phase_lead(held, stepped, STEP_AT)
    assert lead[times < STEP_AT].max() == pytest.approx(0.0, abs=1e-9)
    assert lead[-1] > 0.1


def test_swapped_runs_fail():
    held, stepped = runs(80e6)
    times, lead, _ = control_path.phase_lead(stepped, held, STEP_AT)
    grid, step = drive()
    with pytest.raises(FitError):
        control_path.fit_pole(times, lead, grid, step)


def test_lost_edge_fails():
    held, stepped = runs(80e6)
    with pytest.raises(FitError):
        control_path.phase_lead(held, numpy.delete(stepped, 30), STEP_AT)


@pytest.mark.parametrize("change", ["nan", "unsorted", "short"])
def test_garbled_edges_fail(change):
    held, stepped = runs(80e6)
    if change == "nan":
        stepped[20] = numpy.nan
    elif change == "unsorted":
        stepped[[20, 21]] = stepped[[21, 20]]
    else:
        stepped = stepped[:5]
    with pytest.raises(FitError):
        control_path.phase_lead(held, stepped, STEP_AT)


def test_no_edges_before_the_step_fails():
    held, stepped = runs(80e6)
    late = held > STEP_AT
    with pytest.raises(FitError):
        control_path.phase_lead(held[late], stepped[late], STEP_AT)


def test_flat_drive_and_noise_fail():
    held, stepped = runs(80e6)
    times, lead, _ = control_path.phase_lead(held, stepped, STEP_AT)
    grid, step = drive()
    with pytest.raises(FitError):
        control_path.fit_pole(times, lead, grid, numpy.zeros_like(step))
    noise = numpy.random.default_rng(1).normal(0.0, 0.05, lead.size)
    with pytest.raises(FitError):
        control_path.fit_pole(times, noise, grid, step)
    with pytest.raises(FitError):
        control_path.fit_pole(times, lead[:-1], grid, step)


def source_and_runs(text):
    lines = text.splitlines()
    source = next(line for line in lines if line.startswith("vvc "))
    return source, [line for line in lines if line.startswith(("tran ", "wrdata ", "alter "))]


def test_one_run_alone_matches_its_part_of_the_pair():
    both, pair = source_and_runs(control_path.deck(10, 0.9))
    stepped, alone = source_and_runs(control_path.deck(10, 0.9, kinds=("stepped",)))
    assert stepped == both and alone == pair[:2]
    held, alone = source_and_runs(control_path.deck(10, 0.9, kinds=("held",)))
    assert held.split("pwl(")[1].rstrip(")") == pair[2].split("[")[2].strip(" ]")
    assert alone == pair[3:]


def test_shorter_run_ends_after_the_step():
    _, alone = source_and_runs(control_path.deck(10, 0.9, kinds=("held",), after=30e-9))
    assert alone[0].split()[2] == f"{STEP_AT + 30e-9:g}"
