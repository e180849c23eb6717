import numpy
import pytest

import ring_start
from measure import MeasureError

ENABLED = 5e-9


def ring(stop, period=1e-9, slow=(), swing=0.6, step=5e-12):
    """A differential ring wave from ENABLED, its first cycles stretched by the factors in SLOW."""
    time = numpy.arange(0.0, stop, step)
    lengths = [period * factor for factor in slow] + [period] * int(stop / period + 2)
    starts = ENABLED + numpy.concatenate([[0.0], numpy.cumsum(lengths)])
    cycle = numpy.searchsorted(starts, time, side="right") - 1
    phase = numpy.where(cycle >= 0, (time - starts[cycle.clip(0)]) / numpy.take(lengths, cycle.clip(0)), 0.0)
    # each cycle rises through zero at its quarter, so the first rising edge comes a quarter period after enable
    wave = -swing * numpy.cos(2 * numpy.pi * phase)
    return time, numpy.where(time >= ENABLED, wave, -swing)


def test_start_is_the_first_edge_of_a_steady_ring():
    time, wave = ring(30e-9)
    assert ring_start.start_time(time, wave, ENABLED) == pytest.approx(0.25e-9, abs=1e-12)


def test_start_waits_for_the_stretched_cycles():
    time, wave = ring(30e-9, slow=(1.5, 1.3))
    # the first two rising edges start periods more than 10 % long
    assert ring_start.start_time(time, wave, ENABLED) == pytest.approx(0.25e-9 + 2.8e-9, abs=1e-12)


def test_start_refuses_a_ring_that_did_not_run():
    time, wave = ring(10e-9, period=2e-9)
    with pytest.raises(MeasureError):
        ring_start.start_time(time, wave, ENABLED)


def test_shown_needs_the_steady_periods_after_the_start():
    time, wave = ring(40e-9)
    for periods in (4, ring_start.STEADY - 1, ring_start.STEADY):
        cut = time < ENABLED + 0.25e-9 + (periods + 0.5) * 1e-9
        assert ring_start.shown(time[cut], wave[cut], ENABLED) == (periods >= ring_start.STEADY)
    # a shorter record gives the start of the whole one
    cut = time < ENABLED + (ring_start.STEADY + 1) * 1e-9
    assert ring_start.start_time(time[cut], wave[cut], ENABLED) == ring_start.start_time(time, wave, ENABLED)


def operating_point(prf):
    return f"Initial Transient Solution\n----\n\nNode Voltage\n---- -------\nxbias.pr 0.5654\nxbias.prf {prf}\n\n"


class FakeSession:
    """sim.Session whose transient writes a ring of PERIOD from en at ENABLED, up to the points each pause allows;
    its operating point has the bias filter 30 mV off unless the deck starts prf at pr."""
    commands = []
    bodies = []
    period = 1e-9

    def __init__(self, name, body, title=None, where=None, netlist=None):
        self.where, self.limit, self.stop, self.step = where, None, None, None
        self.settled = FakeSession.settled or "v(xbias.prf)=0.5654" in body
        FakeSession.bodies.append(body)

    def command(self, *lines):
        FakeSession.commands.append(lines)
        output = ""
        for line in lines:
            words = line.split()
            if line.startswith("stop after"):
                self.limit = int(words[2])
            elif line.startswith("tran"):
                self.step, self.stop = 5e-12, float(words[2])
                output = operating_point(0.5654 if self.settled else 0.5954)
            elif line.startswith("wrdata"):
                time, wave = ring(self.stop + self.step / 2, period=FakeSession.period, step=self.step)
                time[-1] = self.stop
                kept = slice(0, self.limit)
                en = numpy.where(time >= ENABLED, 1.8, 0.0)
                columns = [time, 0.9 + wave / 2, time, 0.9 - wave / 2, time, en]
                numpy.savetxt(self.where / words[1], numpy.column_stack(columns)[kept])
        return output

    def close(self):
        return 0

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        self.close()


def run(monkeypatch, tmp_path, period, settled=True):
    FakeSession.commands, FakeSession.bodies, FakeSession.period, FakeSession.settled = [], [], period, settled
    monkeypatch.setattr(ring_start.sim, "Session", FakeSession)
    monkeypatch.setattr(ring_start.tuning, "bias_instance", lambda: "xbias")
    monkeypatch.setattr(ring_start.sim, "corner", lambda: {"vdd": 1.8})
    return ring_start.run_to_start("case", "", ENABLED + ring_start.RUN, ring_start.STEP, "v(ph0) v(ph4) v(en)",
                                   ["ph0", "ph4", "en"], tmp_path)


def test_run_ends_once_the_start_is_shown(monkeypatch, tmp_path):
    wave, enabled = run(monkeypatch, tmp_path, 1e-9)
    assert enabled == pytest.approx(ENABLED, abs=5e-12)
    assert ring_start.shown(wave["time"], wave["ph0"] - wave["ph4"], enabled)
    # ended within a chunk of showing it, long before the whole run
    assert wave["time"][-1] < ENABLED + 0.25e-9 + ring_start.STEADY * 1e-9 + ring_start.CHUNK * 5e-12
    pauses = [line for lines in FakeSession.commands for line in lines if line.startswith("stop after")]
    assert pauses == [f"stop after {ring_start.CHUNK * (index + 1)}" for index in range(len(pauses))]
    assert sum(line == "resume" for lines in FakeSession.commands for line in lines) == len(pauses) - 1
    assert all(lines[0] == "delete all" for lines in FakeSession.commands[1:])
    assert len(FakeSession.bodies) == 1


def test_run_too_slow_to_show_the_start_goes_to_the_end(monkeypatch, tmp_path):
    wave, enabled = run(monkeypatch, tmp_path, 5e-9)
    assert wave["time"][-1] == pytest.approx(ENABLED + ring_start.RUN)
    with pytest.raises(MeasureError):
        ring_start.start_time(wave["time"], wave["ph0"] - wave["ph4"], enabled)


def test_a_run_whose_bias_filter_starts_off_is_made_again_from_pr(monkeypatch, tmp_path):
    wave, enabled = run(monkeypatch, tmp_path, 1e-9, settled=False)
    assert ring_start.shown(wave["time"], wave["ph0"] - wave["ph4"], enabled)
    assert len(FakeSession.bodies) == 2 and ".ic v(xbias.prm)=0.5654 v(xbias.prf)=0.5654" in FakeSession.bodies[1]
    # the first batch, operating point and all, is made again in the new session
    assert [line for line in FakeSession.commands[1] if line.startswith("tran")] == \
        [line for line in FakeSession.commands[0] if line.startswith("tran")]
