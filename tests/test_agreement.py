import pathlib
import shutil
import sys

import numpy
import pytest

import agreement
from measure import MeasureError

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import sv_params  # noqa: E402
import sv_run  # noqa: E402

NOMINAL = pathlib.Path(__file__).resolve().parent / "cases" / "model_nominal.json"


def test_mean_frequency_of_the_first_periods():
    feedback = 20e-9 * numpy.arange(6)
    assert agreement.mean_frequency(feedback, 16) == pytest.approx(800e6)
    assert agreement.mean_frequency(feedback * 2, 16) == pytest.approx(400e6)
    assert agreement.mean_frequency(feedback, 12) == pytest.approx(600e6)


def test_mean_frequency_uses_only_the_first_three():
    feedback = numpy.array([0, 20e-9, 40e-9, 60e-9, 100e-9])
    assert agreement.mean_frequency(feedback, 16) == pytest.approx(800e6)


@pytest.mark.parametrize("feedback", [[0, 20e-9, 40e-9], [0, 20e-9, 10e-9, 60e-9], [0, 20e-9, numpy.nan, 60e-9]])
def test_mean_frequency_refuses_garbled_edges(feedback):
    with pytest.raises(MeasureError):
        agreement.mean_frequency(feedback, 16)


def test_node_voltages_interpolate():
    time = numpy.array([0.0, 1e-9, 2e-9])
    found = agreement.node_voltages(time, {"vctrl": [0.8, 0.9, 1.0], "zero": [0.5, 0.5, 0.7]}, 1.5e-9)
    assert found == pytest.approx({"vctrl": 0.95, "zero": 0.6})


@pytest.mark.parametrize("nodes, at", [({"vctrl": [0.8, 0.9]}, 0.5e-9), ({"vctrl": [0.8, 0.9, 1.0]}, 3e-9),
                                       ({"vctrl": [0.8, numpy.nan, 1.0]}, 0.5e-9)])
def test_node_voltages_refuse_garbled_input(nodes, at):
    with pytest.raises(MeasureError):
        agreement.node_voltages(numpy.array([0.0, 1e-9, 2e-9]), nodes, at)


def test_response_error_is_a_share_of_the_step():
    transistor = numpy.array([1010e-12, 610e-12, 210e-12, 10e-12])
    model = numpy.array([1010e-12, 655e-12, 205e-12, 5e-12])
    # offsets as they are: 45 ps at the second cycle of a 1 ns step
    assert agreement.response_error_pct(transistor, model, 1e-9) == pytest.approx(4.5)
    assert agreement.response_error_pct(transistor, model, -0.5e-9) == pytest.approx(9.0)


def test_response_error_counts_a_static_offset_the_model_lacks():
    transistor = numpy.array([50e-12, 20e-12, 0.0, -10e-12])
    # the same dynamics settling 5 ps away: the difference grows to 5 ps of a 50 ps step
    model = transistor + 5e-12 * numpy.array([0.0, 0.6, 0.9, 1.0])
    assert agreement.response_error_pct(transistor, model, 50e-12) == pytest.approx(10.0)


@pytest.mark.parametrize("where", [1, 3])
def test_response_error_takes_the_worst_cycle_wherever_it_lies(where):
    transistor = numpy.array([100e-12, 50e-12, 20e-12, 0.0])
    model = transistor.copy()
    model[where] += 30e-12
    model[4 - where] += 10e-12
    assert agreement.response_error_pct(transistor, model, 100e-12) == pytest.approx(30.0)


def test_response_error_keeps_its_sign_convention():
    transistor = numpy.array([-100e-12, -50e-12, -20e-12])
    model = numpy.array([-100e-12, -40e-12, -20e-12])
    assert agreement.response_error_pct(transistor, model, -100e-12) == pytest.approx(10.0)
    # a model that responds the wrong way round is a large error
    assert agreement.response_error_pct(transistor, -model, -100e-12) > 100


@pytest.mark.parametrize("transistor, model, step", [([1e-9, 0.5e-9, 0.0], [1e-9, 0.5e-9], 1e-9),
                                                     ([1e-9, numpy.nan, 0.0], [1e-9, 0.5e-9, 0.0], 1e-9),
                                                     ([1e-9, 0.5e-9, 0.0], [1e-9, 0.5e-9, 0.0], 0.0),
                                                     ([1e-9], [1e-9], 1e-9)])
def test_response_error_refuses_garbled_input(transistor, model, step):
    with pytest.raises(MeasureError):
        agreement.response_error_pct(transistor, model, step)


def test_floor_is_drift_and_spread_over_the_step():
    assert agreement.floor_pct(5e-12, -2e-12, 100e-12) == pytest.approx(7.0)
    assert agreement.floor_pct(-5e-12, 2e-12, -200e-12) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        agreement.floor_pct(5e-12, 2e-12, 0.0)
    with pytest.raises(MeasureError):
        agreement.floor_pct(float("nan"), 2e-12, 100e-12)


def ring_model(frequency_hz, gain=0.5, period=20e-9, divide=16):
    """A run whose feedback period is DIVIDE cycles of a ring trimmed from FREQUENCY_HZ, the offset pulled
    back by GAIN of itself each cycle, with the offset change of the ring seen through the loop."""
    calls = []

    def run(state, cycles):
        calls.append((state["trim"], state["offset_s"], cycles))
        ring = frequency_hz * (1 + state["trim"])
        offsets = [state["offset_s"]]
        for _ in range(cycles - 1):
            offsets.append(offsets[-1] * (1 - gain) + divide / ring - period)
        return {"offsets_s": numpy.array(offsets), "frequencies_hz": numpy.full(cycles, ring)}

    return run, calls


def test_model_feedback_adds_the_reference_grid():
    assert list(agreement.model_feedback([1e-9, 0.0, -1e-9], 20e-9)) == pytest.approx([1e-9, 20e-9, 39e-9])


def test_matched_run_trims_the_ring_to_the_target():
    run, calls = ring_model(790e6)
    target = agreement.mean_frequency(agreement.model_feedback(ring_model(800e6)[0]({"trim": 0.0, "offset_s": 0.0}, 4)["offsets_s"],
                                                               20e-9), 16)
    found, trim = agreement.matched_run(run, {"band": 10, "offset_s": 0.0}, 12, target, 16, 20e-9)
    assert trim == pytest.approx(800 / 790 - 1, rel=1e-4)
    assert found["offsets_s"].size == 12
    assert calls[0][0] == 0.0 and calls[-1][2] == 12
    # the trim is found on short runs
    assert all(length == agreement.PERIODS + 1 for _, _, length in calls[:-1])


def test_matched_run_trims_either_way():
    for ring, target in ((810e6, 800e6), (790e6, 800e6)):
        run, _ = ring_model(ring, gain=0.0)
        _, trim = agreement.matched_run(run, {"offset_s": 0.0}, 5, target, 16, 20e-9)
        assert trim == pytest.approx(target / ring - 1, abs=1e-6)


def test_matched_run_refuses_a_dead_ring():
    def dead(state, cycles):
        # every feedback edge at the same time
        return {"offsets_s": -20e-9 * numpy.arange(cycles)}

    with pytest.raises(MeasureError):
        agreement.matched_run(dead, {"offset_s": 0.0}, 5, 800e6, 16, 20e-9)


def test_matched_run_refuses_a_ring_that_ignores_its_trim():
    def stuck(state, cycles):
        return {"offsets_s": -2e-12 * numpy.arange(cycles)}

    with pytest.raises(MeasureError):
        agreement.matched_run(stuck, {"offset_s": 0.0}, 5, 800e6, 16, 20e-9)


def test_settled_offset_known_answer():
    offsets = numpy.concatenate([numpy.linspace(50e-12, 0, 30), numpy.full(20, -0.2e-12)])
    assert agreement.settled_offset(offsets, 50e-12) == pytest.approx(-0.2e-12)


@pytest.mark.parametrize("offsets", [numpy.linspace(50e-12, 0, 50), numpy.full(30, 0.0), numpy.array([0.0] * 45 + [numpy.nan] * 5)])
def test_settled_offset_refuses_a_run_that_has_not_settled(offsets):
    with pytest.raises(MeasureError):
        agreement.settled_offset(offsets, 50e-12)


def loop_model(static, gain=0.3, ring=800e6):
    """Offsets that decay by GAIN a cycle to STATIC; a ring trimmed away from 800 MHz adds a lead that
    the loop's integrator takes out slowly, so that the static offset stays."""
    def run(state, cycles):
        lead = 16 / 800e6 - 16 / (ring * (1 + state["trim"]))
        offsets = [state["offset_s"]]
        for cycle in range(cycles - 1):
            offsets.append(static + (offsets[-1] - static) * (1 - gain) - lead * 0.9 ** cycle)
        return {"offsets_s": numpy.array(offsets)}
    return run


def transistor_run():
    offsets = loop_model(-32e-12)({"offset_s": 18e-12, "trim": 0.0}, 10)["offsets_s"]
    return offsets, agreement.mean_frequency(agreement.model_feedback(offsets, 20e-9), 16)


def test_compare_takes_the_offsets_as_they_are():
    # the transistor run settles at -32 ps and starts 50 ps late of it; a model with the same dynamics
    # and static offset, but a ring at 790 MHz where the transistor ring runs 800 MHz, agrees
    transistor, target = transistor_run()
    found = agreement.compare(loop_model(-32e-12, ring=790e6), {"band": 10}, transistor, -32e-12, target, 16, 20e-9)
    assert found["step_s"] == pytest.approx(50e-12)
    assert found["model_static_s"] == pytest.approx(-32e-12, abs=1e-16)
    assert found["trim"] == pytest.approx(800 / 790 - 1, rel=1e-4)
    assert found["model_offsets_s"][0] == pytest.approx(18e-12)
    assert found["error_pct"] < 0.01
    assert found["cycles"] == 10


def test_compare_sees_a_static_offset_that_the_model_lacks():
    # the same dynamics settling at -0.2 ps: the trim to the first periods' frequency takes up part of
    # it, and the model still ends 11.7 ps (23 % of the step) away, growing every cycle
    transistor, target = transistor_run()
    found = agreement.compare(loop_model(-0.2e-12), {}, transistor, -32e-12, target, 16, 20e-9)
    assert found["model_static_s"] == pytest.approx(-0.2e-12, abs=1e-16)
    assert found["error_pct"] == pytest.approx(23.5, abs=0.1)
    assert found["worst_cycle"] == 9


@pytest.mark.parametrize("gain", [0.15, 0.6])
def test_compare_sees_a_model_slower_or_faster(gain):
    transistor, target = transistor_run()
    # the trim takes up part of a gain error in the first three periods
    found = agreement.compare(loop_model(-32e-12, gain=gain), {}, transistor, -32e-12, target, 16, 20e-9)
    assert found["error_pct"] > 10
    close = agreement.compare(loop_model(-32e-12, gain=0.3 + (gain - 0.3) / 10), {}, transistor, -32e-12, target, 16, 20e-9)
    assert 0.5 < close["error_pct"] < found["error_pct"] / 3


def test_compare_refuses_a_run_at_its_static_offset():
    with pytest.raises(MeasureError):
        agreement.compare(loop_model(0.0), {}, numpy.full(10, -32e-12), -32e-12, 800e6, 16, 20e-9)


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_shifted_tuning_curve_is_not_read_as_a_dynamics_error(tmp_path):
    # design review R9: the model against itself with its tuning curve 0.25 % off; started
    # as fitted it reads 17.9 % of the row's 20 % (the loop at this bandwidth), matched near 0
    params = sv_params.load(NOMINAL)
    n, band = 16, 10
    vctrl = sv_run.lock_vctrl(params, band, n * params["reference_hz"])
    state = {"band": band, "n": n, "vin_v": vctrl, "zero_v": vctrl, "vctrl_v": vctrl, "offset_s": 1e-9}
    cycles = 60

    def run(state, cycles, name=iter(range(100))):
        return sv_run.step_run(params, state, cycles, tmp_path / f"run{next(name)}")

    truth = run(dict(state, trim=0.0025), cycles)
    static = 0.0
    naive = run(dict(state, trim=0.0), cycles)
    assert agreement.response_error_pct(truth["offsets_s"], naive["offsets_s"], 1e-9 - static) > 15

    target = agreement.mean_frequency(agreement.model_feedback(truth["offsets_s"], 1 / params["reference_hz"]), n)
    matched, trim = agreement.matched_run(run, state, cycles, target, n, 1 / params["reference_hz"])
    assert trim == pytest.approx(0.0025, abs=1e-5)
    assert agreement.response_error_pct(truth["offsets_s"], matched["offsets_s"], 1e-9 - static) < 0.1
