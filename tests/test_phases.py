import math

import numpy
import pytest

import oscillator
from measure import MeasureError
from phases import (GAIN, HEAD_CYCLES, SPACING, SURVEY_LOW, TARGET, VMID, first_control, gain,
                    head_frequency, next_control, spacing_errors)

PERIOD = 8 * SPACING
STEP = 1e-12
HIGH = 1.8


def phase_waves(period=PERIOD, shifts=None, fall_shifts=None, duty=0.5, cycles=26, invert=()):
    """Eight square waves with 20 ps linear edges, ph_k delayed by k/8 of PERIOD plus its shift in seconds.

    SHIFTS moves both edges of a phase, FALL_SHIFTS its falling edges only; either maps phase to a shift or
    to {cycle: shift} for one cycle alone."""
    time = numpy.arange(0.0, cycles * period, STEP)
    waves = []
    for k in range(8):
        value = numpy.zeros_like(time)
        for cycle in range(-1, cycles + 1):
            rise = cycle * period + k * period / 8
            fall = rise + duty * period
            for extra, moved in ((shifts, "both"), (fall_shifts, "fall")):
                shift = (extra or {}).get(k, 0.0)
                if isinstance(shift, dict):
                    shift = shift.get(cycle, 0.0)
                fall += shift
                rise += shift if moved == "both" else 0.0
            value += numpy.clip((time - rise) / 20e-12 + 0.5, 0, 1) - numpy.clip((time - fall) / 20e-12 + 0.5, 0, 1)
        waves.append(HIGH * (1 - value if k in invert else value))
    return time, waves


def judged(time, waves, start=1e-9, cycles=20):
    return spacing_errors(time, waves, HIGH / 2, start, cycles)


def test_ideal_phases_give_zero():
    found = judged(*phase_waves())
    for edge in ("rise", "fall"):
        assert found[edge][0] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("shift", [2e-12, -3e-12])
def test_one_shifted_phase_gives_its_shift(shift):
    found = judged(*phase_waves(shifts={3: shift}))
    for edge in ("rise", "fall"):
        error, signed, _, k = found[edge]
        assert error == pytest.approx(abs(shift), abs=1e-15)
        # the gap into ph3 grows with a late ph3, the gap out of it shrinks
        assert (k, signed) in ((2, pytest.approx(shift, abs=1e-15)), (3, pytest.approx(-shift, abs=1e-15)))


def test_a_shift_in_one_cycle_is_found():
    found = judged(*phase_waves(shifts={6: {9: 2.5e-12}}))
    assert found["rise"][0] == pytest.approx(2.5e-12, abs=1e-15)
    # the first judged cycle starts at ph0's second rise, after 1 ns
    assert found["rise"][2] == 8


def test_worst_is_picked_in_both_orders():
    first = judged(*phase_waves(shifts={2: 1e-12, 6: -4e-12}))
    second = judged(*phase_waves(shifts={2: -4e-12, 6: 1e-12}))
    assert first["rise"][0] == pytest.approx(4e-12, abs=1e-15)
    assert second["rise"][0] == pytest.approx(4e-12, abs=1e-15)
    assert first["rise"][3] in (5, 6) and second["rise"][3] in (1, 2)


def test_rising_and_falling_edges_are_judged_apart():
    fall_late = judged(*phase_waves(fall_shifts={4: 3e-12}))
    assert fall_late["rise"][0] == pytest.approx(0.0, abs=1e-15)
    assert fall_late["fall"][0] == pytest.approx(3e-12, abs=1e-15)
    both = judged(*phase_waves(shifts={1: 1.5e-12}, fall_shifts={1: -1e-12}))
    assert both["rise"][0] == pytest.approx(1.5e-12, abs=1e-15)
    assert both["fall"][0] == pytest.approx(0.5e-12, abs=1e-15)


def test_a_wrong_period_is_caught():
    found = judged(*phase_waves(period=1.3e-9))
    for edge in ("rise", "fall"):
        assert found[edge][0] == pytest.approx(1.3e-9 / 8 - SPACING, abs=1e-15)


def test_swapped_phases_are_caught():
    time, waves = phase_waves()
    waves[3], waves[4] = waves[4], waves[3]
    found = judged(time, waves)
    # ph3 comes a spacing after ph4, so the gap from ph3 to ph4 is minus one spacing
    assert found["rise"][0] == pytest.approx(2 * SPACING, abs=1e-15)
    assert found["rise"][1] < 0 and found["rise"][3] == 3


def test_a_swapped_edge_is_caught():
    # ph5 inverted: its rising edge stands 0.4 of a period from its place
    found = judged(*phase_waves(duty=0.4, invert=(5,)))
    assert found["rise"][0] == pytest.approx(0.4 * PERIOD, abs=1e-15)


def test_the_ring_order_ph7_to_ph0_is_judged():
    found = judged(*phase_waves(shifts={0: 2e-12}))
    assert found["rise"][0] == pytest.approx(2e-12, abs=1e-15)
    assert found["rise"][3] in (0, 7)


def test_too_few_cycles_raise():
    time, waves = phase_waves(cycles=15)
    with pytest.raises(MeasureError):
        judged(time, waves)


def test_a_missing_wave_raises():
    time, waves = phase_waves()
    with pytest.raises(MeasureError):
        judged(time, waves[:7])


def test_a_flat_wave_raises():
    time, waves = phase_waves()
    waves[2] = numpy.zeros_like(time)
    with pytest.raises(MeasureError):
        judged(time, waves)


def test_a_wave_that_stops_raises():
    time, waves = phase_waves()
    waves[6] = numpy.where(time > 12e-9, 0.0, waves[6])
    with pytest.raises(MeasureError):
        judged(time, waves)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards"])
def test_a_garbled_wave_raises(damage):
    time, waves = phase_waves()
    if damage == "nan":
        waves[1] = waves[1].copy()
        waves[1][500] = numpy.nan
    elif damage == "short":
        waves[1] = waves[1][:-3]
    else:
        time = time.copy()
        time[[100, 101]] = time[[101, 100]]
    with pytest.raises(MeasureError):
        judged(time, waves)


def test_head_frequency_counts_from_the_first_rise_after_start():
    time, waves = phase_waves(period=1.3e-9)
    frequency, periods = head_frequency(time, waves[0], HIGH / 2, start=6e-9)
    assert periods == HEAD_CYCLES
    assert frequency == pytest.approx(1 / 1.3e-9, rel=1e-9)


def test_head_frequency_takes_the_periods_there_are():
    # rises at 3.75, 5, 6.25 and 7.5 ns before the waves end at 8.75 ns
    time, waves = phase_waves(cycles=7)
    frequency, periods = head_frequency(time, waves[0], HIGH / 2, start=3e-9)
    assert periods == 3
    assert frequency == pytest.approx(1 / PERIOD, rel=1e-9)
    with pytest.raises(MeasureError):
        head_frequency(time, waves[0], HIGH / 2, start=7e-9)


def test_the_head_counts_from_its_first_rise_to_its_last():
    # the first rise after 6 ns is cycle 5's; a late one shortens the count, a late end lengthens it
    last = 5 + HEAD_CYCLES
    for cycle, sign in ((5, -1), (last, 1)):
        time, waves = phase_waves(shifts={0: {cycle: 4e-12}})
        frequency, _ = head_frequency(time, waves[0], HIGH / 2, start=6e-9)
        assert frequency == pytest.approx(HEAD_CYCLES / (HEAD_CYCLES * PERIOD + sign * 4e-12), rel=1e-9)
    time, waves = phase_waves(shifts={0: {last + 1: 4e-12}})
    assert head_frequency(time, waves[0], HIGH / 2, start=6e-9)[0] == pytest.approx(1 / PERIOD, rel=1e-9)


@pytest.fixture
def process(monkeypatch):
    def at(name):
        for variable in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS"):
            monkeypatch.delenv(variable, raising=False)
        monkeypatch.setenv("CORNER", name)
    at("tt")
    return at


def test_gain_follows_the_table_of_the_process_and_holds_at_the_ends(process):
    for name in ("tt", "ss", "ff"):
        process(name)
        table = GAIN[name]
        for vctrl, value in table:
            assert gain(vctrl) == pytest.approx(value)
        assert gain((table[0][0] + table[1][0]) / 2) == pytest.approx((table[0][1] + table[1][1]) / 2)
        assert gain(0.3) == pytest.approx(table[0][1]) and gain(1.5) == pytest.approx(table[-1][1])
    process("sf")
    assert gain(0.9) == pytest.approx(GAIN["tt"][1][1])


def test_first_control_lands_on_vmid_when_the_line_reads_low_by_its_offset(process):
    assert first_control(TARGET / (1 + SURVEY_LOW)) == pytest.approx(VMID)
    assert first_control(TARGET / (1 + SURVEY_LOW) * math.exp(-0.01 * gain(VMID))) == pytest.approx(VMID + 0.01)


def test_next_control_steps_on_the_gain_from_one_run_and_by_secant_after(process):
    ring = lambda vctrl: TARGET * math.exp(gain(0.8) * (vctrl - 0.8))  # noqa: E731
    assert next_control([(0.8, ring(0.8) * 1.004)]) == pytest.approx(0.8 - math.log(1.004) / gain(0.8))
    assert next_control([(0.79, ring(0.79))]) == pytest.approx(0.8, abs=2e-4)
    points = [(0.81, 803e6), (0.805, 801e6)]
    assert next_control(points) == oscillator.secant(points, TARGET) == pytest.approx(0.8025)


class JudgedSession:
    """sim.Session of the judged runs: every tran writes eight phases at TARGET and prints an operating point
    whose bias filter starts 20 mV off unless the deck starts prf at pr."""
    made = []

    def __init__(self, name, body, title=None, where=None, netlist=None):
        self.where, self.body, self.closed, self.spent = where, body, False, 0.0
        JudgedSession.made.append(self)

    def command(self, *lines):
        self.spent += 1.0
        output = ""
        for line in lines:
            if line.startswith("tran"):
                settled = "v(xbias.prf)=0.5654" in self.body
                output = (f"Initial Transient Solution\n-----\n\nNode Voltage\n---- -------\nxbias.pr 0.5654\n"
                          f"xbias.prf {0.5654 if settled else 0.5854}\n\n")
            elif line.startswith("wrdata"):
                time, waves = phase_waves(cycles=40)
                numpy.savetxt(self.where / line.split()[1], numpy.column_stack([column for wave in waves for column in (time, wave)]))
        return output

    def cpu(self):
        return self.spent

    def close(self):
        self.closed = True
        return 0


def test_a_judged_run_whose_bias_filter_starts_off_is_made_again_from_pr(monkeypatch, tmp_path):
    import bias_filter
    import phases
    JudgedSession.made = []
    bias_filter.STARTS.clear()
    bias_filter.RERUNS.clear()
    monkeypatch.setattr(phases.sim, "Session", JudgedSession)
    monkeypatch.setenv("CORNER", "tt")
    netlist = ".subckt bias en fast ib_cp ib_ring vmid vdd vss\nxr5 prf prm vss res\n.ends\n"
    vctrl, data, heads, cpu = phases.judged(12, 0.81, {"vctrl": 0.81}, netlist, tmp_path)
    first, second = JudgedSession.made
    assert first.closed and second.closed and ".ic v(xbias.prm)=0.5654 v(xbias.prf)=0.5654" in second.body
    assert vctrl == 0.81 and len(heads) == 1 and heads[0][1] == pytest.approx(TARGET, rel=1e-6)
    # the closed session's batch counts before the kept run, which is the new session's head and the resume
    assert cpu == (1.0, 2.0)
    assert len(bias_filter.RERUNS) == 1 and bias_filter.RERUNS[0][1] == pytest.approx(0.02)
    bias_filter.STARTS.clear()
    bias_filter.RERUNS.clear()
