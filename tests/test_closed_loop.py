import numpy
import pytest

import closed_loop
import measure
from measure import MeasureError

PERIOD = 20e-9
STEP = 10e-12


def clock(time, edges, width):
    """A 0..1.8 V clock with 10 ps ramps, high for WIDTH after each of EDGES."""
    value = numpy.zeros_like(time)
    for edge in edges:
        value = numpy.maximum(value, numpy.clip((time - edge) / 10e-12 + 0.5, 0, 1) * numpy.clip((edge + width - time) / 10e-12 + 0.5, 0, 1))
    return 1.8 * value


def waves(errors, pump_sign=1.0, ring_skip=None, zero=0.0):
    """Reference, feedback, ring and pump waveforms with the feedback ERRORS late; the pump pushes toward ZERO."""
    cycles = len(errors)
    time = numpy.arange(0, (cycles + 1.5) * PERIOD, STEP)
    reference = PERIOD * (1 + numpy.arange(cycles))
    feedback = reference + numpy.asarray(errors)
    # sixteen ring edges in every feedback period, the last 0.3 ns before the next feedback edge
    bounds = numpy.concatenate([[feedback[0] - PERIOD], feedback, [feedback[-1] + PERIOD]])
    ring = numpy.concatenate([start + (stop - start) * numpy.arange(16) / 16 for start, stop in zip(bounds[:-1], bounds[1:])])
    if ring_skip is not None:
        ring = numpy.delete(ring, ring_skip)
    pump = numpy.zeros_like(time)
    for ref, error in zip(reference, errors):
        start, stop = min(ref, ref + error - zero), max(ref, ref + error - zero)
        pump += numpy.where((time >= start) & (time < stop), pump_sign * 100e-6 * numpy.sign(error - zero), 0.0)
    supply = numpy.full_like(time, -5e-3)
    return {"time": time, "ref": clock(time, reference, PERIOD / 2), "fb": clock(time, feedback, 4 * PERIOD / 16),
            "ph0": clock(time, ring[ring < time[-1]] - 0.3e-9, PERIOD / 32), "pump": pump, "supply": supply,
            "vctrl": numpy.full_like(time, 0.8), "cpout": numpy.full_like(time, 0.81), "xfilter.zero": numpy.full_like(time, 0.79)}


ERRORS = list(1e-9 * 0.7 ** numpy.arange(30)) + [3e-12] * 20


def test_settling_figures_of_a_known_run():
    found, error, _ = closed_loop.figures(waves(ERRORS), 0.0, 1.8)
    assert error[0] == pytest.approx(1e-9, abs=1e-12)
    assert found["lock_error_ps"] == pytest.approx(3, abs=1)
    assert found["settled_error_ps"] == pytest.approx(3, abs=1)
    assert found["settling_sign_errors"] == 0
    assert found["cycles"] == 50
    # 1000 ps x 0.7^k last lies more than 5 ps from the settled 3 ps at k = 13
    assert found["settle_us"] == pytest.approx(14 * PERIOD * 1e6, abs=1e-6)
    assert found["judged_from_us"] == pytest.approx(30 * PERIOD * 1e6, abs=1e-6)
    assert closed_loop.settled(found)


def test_a_run_still_moving_in_its_judged_cycles_has_not_settled():
    found, _, _ = closed_loop.figures(waves(list(1e-9 * 0.9 ** numpy.arange(50))), 0.0, 1.8)
    assert found["settled_spread_ps"] > 5
    assert not closed_loop.settled(found)


def test_a_pump_of_the_wrong_sign_is_caught():
    found, _, _ = closed_loop.figures(waves(ERRORS, pump_sign=-1.0), 0.0, 1.8)
    assert found["settling_sign_errors"] == found["settling_judged_cycles"] > 10


def test_swapped_reference_and_feedback_read_early():
    data = waves(ERRORS)
    data["ref"], data["fb"] = data["fb"], data["ref"]
    found, error, _ = closed_loop.figures(data, 0.0, 1.8)
    assert error[0] == pytest.approx(-1e-9, abs=1e-12)
    assert found["settling_sign_errors"] == found["settling_judged_cycles"]


def test_too_short_a_settling_run_fails():
    with pytest.raises(MeasureError):
        closed_loop.figures(waves(ERRORS[:20]), 0.0, 1.8)


def explained(data, errors, krel=0.6):
    """DATA with vctrl stepping, each feedback period, to the level that KREL gives its ring frequency
    (periods from the waveform's own crossings, which the 10 ps samples move by up to a picosecond)."""
    feedback = measure.crossings(data["time"], data["fb"], 0.9)[:len(errors)]
    levels = 0.8 + (16 / numpy.diff(feedback) / 800e6 - 1) / krel
    index = numpy.clip(numpy.searchsorted(feedback, data["time"]) - 1, 0, levels.size - 1)
    return dict(data, vctrl=levels[index])


def test_in_lock_figures_against_the_zero_charge_offset():
    errors = list(-30e-12 + 50e-12 * 0.8 ** numpy.arange(12))
    found, error, _, charge = closed_loop.in_lock(explained(waves(errors, zero=-30e-12), errors), 0.0, 1.8, -30e-12)
    assert found["count_errors"] == 0 and found["sign_errors"] == 0
    assert found["check_cycles"] == 12
    assert found["judged_cycles"] == int(numpy.count_nonzero(50e-12 * 0.8 ** numpy.arange(12) >= 10e-12))
    assert found["check_initial_ps"] == pytest.approx(20, abs=0.1)
    # vctrl explains every period's frequency, so nothing is drift
    assert found["check_offset_change_ps"] == pytest.approx(50 * (0.8 ** 11 - 1), abs=0.5)
    assert abs(found["check_drift_ps"]) < 0.05
    assert found["check_krel_per_v"] == pytest.approx(0.6, rel=0.01)
    assert found["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert charge[0] == pytest.approx(5e-15, rel=0.05) and numpy.all(charge >= 0)
    # judged against 0 instead, the cycles below 0 ps read wrong
    wrong = closed_loop.in_lock(explained(waves(errors, zero=-30e-12), errors), 0.0, 1.8, 0.0)[0]
    assert wrong["sign_errors"] == int(numpy.count_nonzero(numpy.asarray(errors) <= -10e-12))


def test_in_lock_sees_a_lost_ring_edge_and_refuses_a_dead_feedback():
    errors = list(60e-12 + 5e-12 * numpy.sin(numpy.arange(12)))
    data = explained(waves(errors, ring_skip=100), errors)
    assert closed_loop.in_lock(data, 0.0, 1.8, 0.0)[0]["count_errors"] == 1
    data["fb"] = numpy.zeros_like(data["fb"])
    with pytest.raises(MeasureError):
        closed_loop.in_lock(data, 0.0, 1.8, 0.0)


def test_start_state_of_the_first_three_periods():
    errors = [100e-12, 60e-12, 30e-12, 10e-12, 0.0]
    data = waves(errors)
    nearest = PERIOD * (1 + numpy.arange(5))
    states = closed_loop.start_state(data, nearest, numpy.asarray(errors), ["xfilter.zero"])
    assert len(states) == 3
    assert states[0]["offset_s"] == pytest.approx(100e-12)
    assert states[1]["frequency_hz"] == pytest.approx(16 / (PERIOD - 30e-12))
    assert states[2]["vctrl_v"] == pytest.approx(0.8) and states[2]["xfilter.zero_v"] == pytest.approx(0.79)
    with pytest.raises(MeasureError):
        closed_loop.start_state(data, nearest[:3], numpy.asarray(errors[:3]), [])


def test_start_state_takes_the_nodes_at_the_reference_edge():
    errors = [1e-9, 0.8e-9, 0.5e-9, 0.2e-9]
    data = waves(errors)
    # cpout rises 1 mV a nanosecond, zero falls as fast
    data["cpout"] = 0.8 + 1e6 * data["time"]
    data["xfilter.zero"] = 0.8 - 1e6 * data["time"]
    nearest = PERIOD * (1 + numpy.arange(4))
    states = closed_loop.start_state(data, nearest, numpy.asarray(errors), ["xfilter.zero"])
    assert states[0]["cpout_v"] == pytest.approx(0.8 + 1e6 * PERIOD)
    assert states[0]["xfilter.zero_v"] == pytest.approx(0.8 - 1e6 * PERIOD)
    assert states[1]["feedback_s"] == pytest.approx(2 * PERIOD + 0.8e-9)


def test_model_agreement_starts_the_model_from_the_first_state():
    errors = -0.05e-9 + 1.05e-9 * 0.7 ** numpy.arange(6)
    nearest = PERIOD * (1 + numpy.arange(6))
    states = [{"vctrl_v": 0.81, "cpout_v": 0.83, "xfilter.zero_v": 0.805}]
    seen = []

    def run(state, cycles):
        # the same loop settling at the same static offset, with a lead from the ring's trim that the
        # loop takes out
        seen.append(state)
        lead = 16 / 800e6 - 16 / (800e6 * (1 + state["trim"]))
        offsets = [state["offset_s"]]
        for cycle in range(cycles - 1):
            offsets.append(-0.05e-9 + (offsets[-1] + 0.05e-9) * 0.7 - lead * 0.9 ** cycle)
        return {"offsets_s": numpy.array(offsets)}

    found = closed_loop.model_agreement(run, states, nearest, errors, -0.05e-9, 11)
    assert seen[0]["band"] == 11 and seen[0]["n"] == 16
    assert (seen[0]["vin_v"], seen[0]["zero_v"], seen[0]["vctrl_v"]) == (0.83, 0.805, 0.81)
    assert found["step_s"] == pytest.approx(1.05e-9)
    assert found["cycles"] == 6 and found["error_pct"] < 0.01
    assert found["model_offsets_s"][0] == pytest.approx(1.0e-9)
    assert found["model_static_s"] == pytest.approx(-0.05e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        closed_loop.model_agreement(run, [{"vctrl_v": 0.81, "cpout_v": 0.83}], nearest, errors, 0.0, 11)


def test_zero_crossing_interpolates_between_the_cycles_either_side():
    offsets = numpy.array([-60, -40, -20, 0, 20]) * 1e-12
    charges = 0.1e-15 / 1e-12 * (offsets + 33e-12)
    assert closed_loop.zero_crossing(offsets, charges) == pytest.approx(-33e-12, abs=1e-15)
    assert closed_loop.zero_crossing(offsets[::-1], charges[::-1]) == pytest.approx(-33e-12, abs=1e-15)
    with pytest.raises(MeasureError):
        closed_loop.zero_crossing(offsets, numpy.abs(charges) + 1e-15)
    with pytest.raises(MeasureError):
        closed_loop.zero_crossing(offsets, charges[:-1])
    with pytest.raises(MeasureError):
        closed_loop.zero_crossing(offsets, numpy.where(offsets > 0, numpy.nan, charges))


def test_edge_times_of_a_known_ramp():
    time = numpy.arange(0, 2e-9, 1e-12)
    rise = 1.8 * numpy.clip((time - 0.5e-9) / 100e-12, 0, 1)
    width, middle = closed_loop.edge_times(time, rise, 0.0, 1.8, "rise", 0.0)
    assert width == pytest.approx(60e-12, abs=1e-13) and middle == pytest.approx(0.55e-9, abs=1e-13)
    width, middle = closed_loop.edge_times(time, 1.8 - rise, 0.0, 1.8, "fall", 0.0)
    assert width == pytest.approx(60e-12, abs=1e-13) and middle == pytest.approx(0.55e-9, abs=1e-13)
    with pytest.raises(MeasureError):
        closed_loop.edge_times(time, rise, 0.0, 1.8, "fall", 0.0)


def test_drive_wave_has_the_asked_edges():
    time = numpy.arange(0, 40e-9, 0.5e-12)
    expression = closed_loop.drive_wave(f"6.283185307 * {50e6} * (time - 5e-9)", 100e-12, 200e-12, vdd="1.8")
    wave = eval(expression, {"tanh": numpy.tanh, "sin": numpy.sin, "cos": numpy.cos, "time": time})
    fall, middle = closed_loop.edge_times(time, wave, 0.0, 1.8, "fall", 1e-9)
    rise, _ = closed_loop.edge_times(time, wave, 0.0, 1.8, "rise", middle)
    assert fall == pytest.approx(100e-12, rel=0.01)
    assert rise == pytest.approx(200e-12, rel=0.01)
    assert middle == pytest.approx(5e-9, abs=1e-12)
    # low for a quarter of the cycle
    assert numpy.mean(wave < 0.9) == pytest.approx(0.25, abs=0.01)


COUNTERS = """
.subckt counters clk b0 b1 b2 a0 a1 rst mc fb fb_logic vdd vss
XMA q d vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMP102 fb_p0 fqb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0
+ m=1
XMP103 fb_nor rst fb_p0 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 m=1
XMN102 fb_nor fqb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 m=1
XMN103 fb_nor rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 m=1
XMP105 fb fb_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.0
XMN105 fb fb_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0
XMN104 fb_b fb_nor vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XMP104 fb_b fb_nor vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.26
XMP106 fb_logic_b fb_nor vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XMN106 fb_logic_b fb_nor vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMP107 fb_logic fb_logic_b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.0
XMN107 fb_logic fb_logic_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0
.ends
"""
STAGE = ["XMN102", "XMN103", "XMN104", "XMN105", "XMP102", "XMP103", "XMP104", "XMP105"]
BRANCH = ["XMN106", "XMN107", "XMP106", "XMP107"]


def devices(text):
    return sorted(line.split()[0] for line in text.splitlines() if line.startswith("X"))


def test_output_stage_copies_the_buffer_and_the_logic_branch_back_to_the_nor():
    text, drive = closed_loop.output_stage(COUNTERS)
    assert drive == "fqb"
    lines = text.splitlines()
    assert lines[0] == ".subckt fb_stage drive rst fb fb_logic vdd vss" and lines[-1] == ".ends fb_stage"
    assert devices(text) == sorted(STAGE + BRANCH)
    assert "XMP102 fb_p0 drive vdd vdd" in text and "XMN102 fb_nor drive vss vss" in text and "XMA" not in text
    assert "XMP106 fb_logic_b fb_nor vdd vdd" in text and "XMN107 fb_logic fb_logic_b vss vss" in text


def test_output_stage_takes_a_branch_from_the_first_inverter():
    # three inverters from fb_b keep fb's sense
    branched = COUNTERS.replace("fb_logic_b fb_nor", "fb_logic_a fb_b").replace("fb_logic fb_logic_b", "fb_logic_c fb_logic_a").replace(
        ".ends", "XMP108 fb_logic fb_logic_c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4.0\n"
                 "XMN108 fb_logic fb_logic_c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.0\n.ends")
    text, drive = closed_loop.output_stage(branched)
    assert drive == "fqb" and devices(text) == sorted(STAGE + BRANCH + ["XMN108", "XMP108"])


def test_output_stage_refuses_a_chain_that_never_takes_rst():
    ring = COUNTERS.replace("fb_nor rst", "fb_nor fb").replace("XMP102 fb_p0 fqb", "XMP102 fb_p0 fb").replace(
        "XMN102 fb_nor fqb", "XMN102 fb_nor fb")
    with pytest.raises(SystemExit):
        closed_loop.output_stage(ring)
    with pytest.raises(SystemExit):
        closed_loop.output_stage(COUNTERS.replace("XMN104 fb_b fb_nor", "XMN104 fb_b fqb"))


@pytest.mark.parametrize("garble", ["no branch", "from fb", "from drive", "two inputs", "into the chain", "unseen load"])
def test_output_stage_refuses_a_logic_branch_that_its_copy_would_not_carry(garble):
    if garble == "no branch":
        text = "\n".join(line for line in COUNTERS.splitlines() if not line.startswith(("XMP106", "XMN106", "XMP107", "XMN107")))
    elif garble == "from fb":
        text = COUNTERS.replace("fb_logic_b fb_nor", "fb_logic_b fb")
    elif garble == "from drive":
        text = COUNTERS.replace("fb_logic_b fb_nor", "fb_logic_b fqb")
    elif garble == "two inputs":
        text = COUNTERS.replace("XMN107 fb_logic fb_logic_b", "XMN107 fb_logic rst")
    elif garble == "into the chain":
        text = COUNTERS.replace("XMN107 fb_logic fb_logic_b vss", "XMN107 fb_logic fb_logic_b fb_b")
    else:
        text = COUNTERS.replace(".ends", "XMX spare fb_b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1\n.ends")
    with pytest.raises(SystemExit):
        closed_loop.output_stage(text)




def test_output_stage_refuses_another_shape():
    with pytest.raises(SystemExit):
        closed_loop.output_stage(COUNTERS.replace("fb_nor rst vss vss", "fb_nor en vss vss"))
    with pytest.raises(SystemExit):
        closed_loop.output_stage(".subckt prescaler clk mc out vdd vss\n.ends\n")


# the bias filter's offset from its running value in a core run

def test_running_offset_of_a_core_run_is_read_and_held_to_its_tolerance():
    time = numpy.linspace(0.0, 100e-9, 10001)
    pr = numpy.full(time.size, 0.5364)
    data = {"time": time, "pr": pr, "prf": pr + 0.04e-3 * (time > 20e-9)}
    assert closed_loop.running_offset(data, 40e-9, 60e-9, "probe") == pytest.approx(0.04e-3)
    assert closed_loop.running_offset(data, 0.0, 20e-9, "probe") == pytest.approx(0.0, abs=1e-9)
    data["prf"] = pr - 0.3e-3 * (time > 20e-9)
    with pytest.raises(SystemExit, match="probe the filtered ring gate runs -0.3000 mV"):
        closed_loop.running_offset(data, 40e-9, 60e-9, "probe")
    assert closed_loop.running_offset({"time": time}, 40e-9, 60e-9, "probe") is None
