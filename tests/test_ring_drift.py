import pathlib
import re
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parent.parent / "bench" / "ring_drift.sp"


def measures():
    """The deck's measure lines, from its label to the end."""
    lines = [line.strip() for line in DECK.read_text().splitlines()]
    first = lines.index("* measures")
    last = lines.index(".end")
    return lines[first + 1:last]


def run(tmp_path, sources):
    """The measure lines on SOURCES (ph0 and ph4 of a ring) after a 2.002 us transient, with the deck's own
    difference of the two; printed values and the output."""
    difference = next(line for line in DECK.read_text().splitlines() if line.startswith("bring "))
    deck = "\n".join(["drift measures on known sources", *sources, difference, "rring ring 0 1meg",
                      ".tran 50p 2.002u 0 50p", *measures(), ".end", ""])
    (tmp_path / "drift.sp").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "drift.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    text = output.stdout + output.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+_mhz|drift_pct)\s*=\s*([-+0-9.eE]+)\s*$", text)}, text


def ring(before, after, change=1.2e-6, stop=None):
    """ph0 and ph4 of a ring at BEFORE (Hz) up to CHANGE and AFTER from there, phase continuous; it stops at STOP."""
    phase = f"(time < {change} ? {before} * time : {before} * {change} + {after} * (time - {change}))"
    wave = f"sin(2 * pi * {phase})"
    if stop is not None:
        wave = f"(time < {stop} ? {wave} : 0)"
    return [f"bph0 ph0 0 v = 0.9 + 0.9 * {wave}", f"bph4 ph4 0 v = 0.9 - 0.9 * {wave}",
            "rph0 ph0 0 1k", "rph4 ph4 0 1k"]


def test_known_frequency_and_drift(tmp_path):
    found, _ = run(tmp_path, ring(100e6, 100.05e6))
    assert found["early_mhz"] == pytest.approx(100.0, rel=1e-6)
    assert found["late_mhz"] == pytest.approx(100.05, rel=1e-6)
    assert found["drift_pct"] == pytest.approx(0.05, rel=1e-3)


def test_falling_drift_reads_the_windows_in_order(tmp_path):
    found, _ = run(tmp_path, ring(100.05e6, 100e6))
    assert found["early_mhz"] == pytest.approx(100.05, rel=1e-6)
    assert found["late_mhz"] == pytest.approx(100.0, rel=1e-6)
    assert found["drift_pct"] == pytest.approx(100 * (1 - 100 / 100.05), rel=1e-3)


def test_a_change_inside_the_early_window_is_seen(tmp_path):
    # from 0.6 us on the ring runs 0.1 % faster; the early window holds half of each
    found, _ = run(tmp_path, ring(100e6, 100.1e6, change=0.6e-6))
    assert 100.03 < found["early_mhz"] < 100.07
    assert found["drift_pct"] == pytest.approx(0.05, abs=0.02)


def test_steady_ring_reads_no_drift(tmp_path):
    found, _ = run(tmp_path, ring(437e6, 437e6))
    assert found["early_mhz"] == pytest.approx(437.0, rel=1e-6)
    assert found["drift_pct"] < 1e-3


def test_a_ring_that_stops_fails(tmp_path):
    found, text = run(tmp_path, ring(100e6, 100e6, stop=1.0e-6))
    assert "drift_pct" not in found
    assert re.search(r"(?m)^drift_pct\s*=\s*failed", text)


def test_a_missing_phase_fails(tmp_path):
    found, text = run(tmp_path, ring(100e6, 100e6)[:1] + ["rph0 ph0 0 1k"])
    assert "drift_pct" not in found
    assert re.search(r"(?im)error", text)
