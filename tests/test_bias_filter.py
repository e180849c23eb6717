import shutil
import subprocess

import numpy
import pytest

import bias_filter
import oscillator
import sim
from bias_filter import FilterError

BIAS = ".subckt bias en fast ib_cp ib_ring vmid vdd vss\nxr4 prm pr vss res\nxr5 prf prm vss res\n.ends\n"
STANDIN = ".subckt bias en fast ib_cp ib_ring vmid vdd vss\ni1 vdd ib_ring 1m\n.ends\n"


def point(pr, prf, bias="xbias", prm=None):
    """One operating point as ngspice prints it, with the bias's three filter nodes and a branch current."""
    return (f"\nInitial Transient Solution\n--------------------------\n\nNode                                   Voltage\n"
            f"----                                   -------\nvctrl                                     0.85\n"
            f"{bias}.pr                              {pr}\n{bias}.st                           9.66228e-08\n"
            f"{bias}.prf                             {prf}\n{bias}.prm                             {prm if prm is not None else prf}\n"
            f"vsup#branch                           -0.0012\n\n\nNo. of Data Rows : 59\n")


@pytest.fixture(autouse=True)
def empty_record():
    bias_filter.STARTS.clear()
    bias_filter.RERUNS.clear()
    yield
    bias_filter.STARTS.clear()
    bias_filter.RERUNS.clear()


def test_a_settled_start_passes_and_an_unsettled_one_fails_with_its_offset():
    assert bias_filter.check("tuning", point(0.565449, 0.565449)) == 0.0
    assert bias_filter.check("tuning", point(0.565449, 0.5658)) == pytest.approx(0.351e-3)
    # the run at 1.15 V of the tuning bench at ff with passives high
    with pytest.raises(FilterError, match=r"\+54\.079 mV"):
        bias_filter.check("tuning", point(0.565982, 0.620061))
    with pytest.raises(FilterError, match=r"-2\.000 mV"):
        bias_filter.check("tuning", point(0.5660, 0.5640))
    # 1 mV is the tolerance, not 0.5 or 2
    bias_filter.check("tuning", point(0.5, 0.5009))
    with pytest.raises(FilterError):
        bias_filter.check("tuning", point(0.5, 0.5011))


def test_the_worst_operating_point_is_taken_in_either_order():
    small, large = point(0.5336, 0.5338), point(0.5340, 0.5310)
    assert bias_filter.worst(bias_filter.offsets(small + large))[1] == pytest.approx(-3e-3)
    assert bias_filter.worst(bias_filter.offsets(large + small))[1] == pytest.approx(-3e-3)
    assert bias_filter.offsets(small + large) == [(0.5336, pytest.approx(0.2e-3)), (0.5340, pytest.approx(-3e-3))]
    for output in (small + large, large + small):
        with pytest.raises(FilterError, match=r"-3\.000 mV"):
            bias_filter.check("phases", output)
    # prm is not prf, and xbias.pr does not match xbias.prf or xbias.prm
    assert bias_filter.offsets(point(0.5, 0.5, prm=0.7)) == [(0.5, 0.0)]


def test_the_bias_instance_path_is_the_decks():
    output = point(0.55, 0.58, bias="xcore.xbias")
    assert bias_filter.offsets(output, "xcore.xbias") == [(0.55, pytest.approx(0.03))]
    with pytest.raises(FilterError, match="no xbias.pr, xbias.prf"):
        bias_filter.offsets(output)


@pytest.mark.parametrize("output", [
    "",
    "Doing analysis at TEMP = 27.0\nNo. of Data Rows : 59\n",
    "\nInitial Transient Solution\n----\n\n\n",
    point(0.5, 0.5).replace("xbias.prf", "xbias.other"),
    point(0.5, 0.5).replace("xbias.pr ", "xbias.pq "),
    point(0.5, "0.5x"),
    point(0.5, "nan"),
    point(0.5, "0.5 0.6"),
    point(0.5, 0.5) + point(0.5, 0.5).replace("xbias.prf", "xbias.other"),
])
def test_a_missing_or_garbled_operating_point_fails(output):
    with pytest.raises(FilterError):
        bias_filter.check("tuning", output)
    with pytest.raises(FilterError):
        bias_filter.settled("tuning", lambda lines: output)


def test_settling_takes_pr_from_the_least_offset_point():
    settled, unsettled = point(0.565449, 0.565450), point(0.565982, 0.620061)
    for output in (settled + unsettled, unsettled + settled):
        assert bias_filter.settling(output) == ".ic v(xbias.prm)=0.565449 v(xbias.prf)=0.565449"
    assert bias_filter.settling(point(0.55, 0.58, bias="xcore.xbias"), "xcore.xbias") == \
        ".ic v(xcore.xbias.prm)=0.55 v(xcore.xbias.prf)=0.55"


def test_a_settled_start_runs_once():
    calls = []
    output = bias_filter.settled("vco", lambda lines: calls.append(lines) or point(0.56, 0.5601))
    assert calls == [""] and output == point(0.56, 0.5601)
    assert bias_filter.STARTS == [("vco", pytest.approx(0.1e-3))] and bias_filter.RERUNS == []


def test_an_unsettled_start_is_run_again_from_pr_and_checked():
    calls = []
    answers = {"": point(0.565982, 0.620061), ".ic v(xbias.prm)=0.565982 v(xbias.prf)=0.565982": point(0.565449, 0.565982)}
    output = bias_filter.settled("tuning_window", lambda lines: calls.append(lines) or answers[lines])
    assert calls == ["", ".ic v(xbias.prm)=0.565982 v(xbias.prf)=0.565982"]
    assert output == answers[calls[1]]
    assert bias_filter.RERUNS == [("tuning_window", pytest.approx(54.079e-3), pytest.approx(0.533e-3))]
    lines = bias_filter.report()
    assert lines[-2:] == ["bias_filter_offset_mv = 0.5330", "bias_filter_reruns = 1"]
    assert "started +54.079 mV" in lines[0]


def test_a_start_still_unsettled_after_its_rerun_fails_with_both_offsets():
    outputs = iter([point(0.5, 0.55), point(0.5, 0.52)])
    with pytest.raises(FilterError, match=r"after \+50\.000 mV.*starts \+20\.000 mV"):
        bias_filter.settled("tuning", lambda lines: next(outputs))
    assert bias_filter.STARTS == []


def test_a_deck_without_the_filter_is_not_checked():
    assert bias_filter.settled("tuning", lambda lines: "no operating point", bias=None) == "no operating point"
    assert bias_filter.instance(BIAS) == "xbias" and bias_filter.instance(BIAS.upper(), "xcore.xbias") == "xcore.xbias"
    assert bias_filter.instance(STANDIN) is None and bias_filter.instance("") is None
    assert oscillator.bias_of("xcore.xvco", BIAS) == "xcore.xbias" and oscillator.bias_of("xvco", BIAS) == "xbias"
    assert oscillator.bias_of("xvco", STANDIN) is None


def test_the_report_gives_the_largest_kept_offset_and_fails_with_none():
    with pytest.raises(FilterError):
        bias_filter.report()
    for first, second in ((0.2e-3, -0.7e-3), (-0.7e-3, 0.2e-3)):
        bias_filter.STARTS.clear()
        bias_filter.record("a", first)
        bias_filter.record("b", second)
        assert bias_filter.report() == ["bias_filter_offset_mv = -0.7000", "bias_filter_reruns = 0"]


def test_a_session_made_again_closes_the_first():
    made = []

    class Session:
        def __init__(self, lines):
            self.lines, self.closed = lines, False
            made.append(self)

        def command(self):
            return point(0.56, 0.60) if not self.lines else point(0.56, 0.56)

        def close(self):
            self.closed = True

    session, output = bias_filter.session("ring_start", Session, lambda opened: opened.command())
    assert session is made[1] and made[0].closed and not made[1].closed
    assert made[1].lines == ".ic v(xbias.prm)=0.56 v(xbias.prf)=0.56" and output == point(0.56, 0.56)
    made.clear()
    with pytest.raises(FilterError):
        bias_filter.session("ring_start", lambda lines: Session(""), lambda opened: opened.command())
    assert all(item.closed for item in made)


class HeldSession:
    """sim.Session for oscillator.Held: each tran prints an operating point, unsettled unless the deck holds prf."""
    made = []

    def __init__(self, name, body, title=None, where=None, netlist=None):
        self.where, self.body, self.closed = where, body, False
        HeldSession.made.append(self)

    def command(self, *lines):
        if not any(line.startswith("tran") for line in lines):
            return ""
        import numpy
        stop = float([line for line in lines if line.startswith("tran")][0].split()[2])
        time = numpy.arange(0, stop, 5e-12)
        wave = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 700e6 * time)
        path = [line for line in lines if line.startswith("wrdata")][0].split()[1]
        numpy.savetxt(self.where / path, numpy.column_stack([time, wave]))
        return point(0.56, 0.56 if "v(xbias.prf)=0.56" in self.body else 0.61)

    def close(self):
        self.closed = True
        return 0


def test_held_oscillator_runs_start_the_filter_again(monkeypatch, tmp_path):
    HeldSession.made = []
    monkeypatch.setattr(oscillator.sim, "Session", HeldSession)
    with oscillator.Held(0.85, {"vctrl": 0.85}, BIAS, tmp_path, "vmid") as held:
        assert held.frequency(5, 4, 650e6) == pytest.approx(700e6, rel=1e-4)
        assert held.frequency(6, 4, 650e6) == pytest.approx(700e6, rel=1e-4)
    first, second = HeldSession.made
    assert first.closed and ".ic v(xbias.prm)=0.56 v(xbias.prf)=0.56" in second.body
    assert [offset for _, offset in bias_filter.STARTS] == [0.0, 0.0] and len(bias_filter.RERUNS) == 1


DECK = """bias filter start
.subckt bias vdd
rtop vdd pr 2.2k
rdiode pr 0 1k
rr4 prm pr 240k
rr5 prf prm 240k
cgate prf 0 17p
.ends
vdd vdd 0 1.76
xbias vdd bias
.tran 1n 10n
{lines}
.control
run
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_prints_a_start_that_the_check_reads(tmp_path):
    def attempt(lines):
        deck = tmp_path / "deck.sp"
        deck.write_text(DECK.format(lines=lines or ".ic v(xbias.prm)=0.6 v(xbias.prf)=0.6"))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode == 0
        return done.stdout

    # held 50 mV off for the operating point (which pulls pr up by 0.14 mV through 240 kohm), then from pr
    assert bias_filter.offsets(attempt(""))[0][1] == pytest.approx(0.05, abs=2e-4)
    output = bias_filter.settled("deck", attempt)
    assert bias_filter.offsets(output) == [(pytest.approx(0.55, abs=1e-6), pytest.approx(0.0, abs=2e-4))]
    assert bias_filter.RERUNS[0][1] == pytest.approx(0.05, abs=2e-4)
    # a run that skips its operating point (uic) prints none, and fails
    deck = tmp_path / "uic.sp"
    deck.write_text(DECK.format(lines="").replace(".tran 1n 10n", ".tran 1n 10n uic"))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    with pytest.raises(FilterError, match="no operating point"):
        bias_filter.check("uic", done.stdout)


# offset from the running value once the ring runs

def kicked(offset, decay=6e-6, ripple=2e-3):
    """prf and pr of a running ring: prf OFFSET from pr, decaying with DECAY, both with a 1.25 ns ripple."""
    time = numpy.linspace(0.0, 300e-9, 30001)
    wave = ripple * numpy.sin(2 * numpy.pi * 800e6 * time)
    pr = 0.5364 + 0.1 * wave
    prf = pr + offset * numpy.exp(-time / decay) + wave
    return time, prf, pr


def test_running_offset_is_the_mean_over_the_span():
    time, prf, pr = kicked(-0.92e-3)
    found = bias_filter.running(time, prf, pr, 40e-9, 60e-9)
    expected = -0.92e-3 * numpy.mean(numpy.exp(-numpy.linspace(40e-9, 60e-9, 1001) / 6e-6))
    assert found == pytest.approx(expected, abs=2e-6)
    assert bias_filter.running(time, prf, pr, 40e-9, 60e-9) < 0


def test_running_offset_keeps_its_sign_and_size():
    time, prf, pr = kicked(0.4e-3)
    assert bias_filter.running(time, prf, pr, 40e-9, 60e-9) == pytest.approx(0.4e-3 * numpy.exp(-50e-9 / 6e-6), rel=1e-3)
    time, prf, pr = kicked(0.8e-3)
    assert bias_filter.running(time, prf, pr, 40e-9, 60e-9) == pytest.approx(0.8e-3 * numpy.exp(-50e-9 / 6e-6), rel=1e-3)


def test_running_offset_with_a_span_inside_one_sample_step():
    time = numpy.array([0.0, 1e-9, 2e-9])
    pr = numpy.zeros(3)
    prf = numpy.array([0.0, 1e-3, 2e-3])
    assert bias_filter.running(time, prf, pr, 0.25e-9, 0.75e-9) == pytest.approx(0.5e-3)


@pytest.mark.parametrize("change", ["empty", "short", "nan", "outside"])
def test_running_offset_of_a_garbled_run_fails(change):
    time, prf, pr = kicked(-0.9e-3)
    start, stop = 40e-9, 60e-9
    if change == "empty":
        time, prf, pr = [], [], []
    elif change == "short":
        prf = prf[:-5]
    elif change == "nan":
        prf = prf.copy()
        prf[100] = numpy.nan
    else:
        stop = 400e-9
    with pytest.raises(FilterError):
        bias_filter.running(time, prf, pr, start, stop)


# a start of prf set on purpose off pr

def test_a_start_is_judged_against_its_target():
    output = point(0.5364, 0.5373)
    assert bias_filter.check("probe", output, tolerance=1e-4, target=0.9e-3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(FilterError, match=r"starts \+0\.900 mV"):
        bias_filter.check("probe", output, tolerance=1e-4)
    with pytest.raises(FilterError, match=r"starts \+1\.800 mV"):
        bias_filter.check("probe", output, tolerance=1e-4, target=-0.9e-3)


def test_start_lines_put_prf_at_its_target_and_prm_halfway():
    assert bias_filter.start_lines(0.5, 1e-3, "xcore.xbias") == ".ic v(xcore.xbias.prm)=0.5005 v(xcore.xbias.prf)=0.501"
    assert bias_filter.start_lines(0.5, -1e-3) == ".ic v(xbias.prm)=0.4995 v(xbias.prf)=0.499"


def test_a_start_off_its_target_is_run_again_at_its_target():
    calls = []
    first = bias_filter.start_lines(0.5, 0.9e-3)
    again = bias_filter.start_lines(0.51, 0.9e-3)
    answers = {first: point(0.51, 0.53), again: point(0.51, 0.5109)}
    output = bias_filter.settled("check", lambda lines: calls.append(lines) or answers[lines], target=0.9e-3, lines=first)
    assert calls == [first, again] and output == answers[again]
    assert bias_filter.RERUNS == [("check", pytest.approx(19.1e-3), pytest.approx(0.0, abs=1e-9))]
