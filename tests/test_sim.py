import os
import pathlib
import threading

import pytest

import sim

# a stand-in for ngspice: it burns the CPU seconds that the deck's burn line gives, writes to both
# streams and exits with the code given there
FAKE = """#!/usr/bin/env python3
import sys, time
words = [line.split() for line in open(sys.argv[2]) if line.startswith("burn ")][0]
start = time.process_time()
while time.process_time() - start < float(words[1]):
    pass
print("ran " + sys.argv[2])
print("note on stderr", file=sys.stderr)
sys.exit(int(words[2]))
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(FAKE)
    (binary / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(sim, "PARTS", {})
    return tmp_path


def test_ngspice_gives_both_streams_in_order_and_the_exit(fake):
    (fake / "deck.sp").write_text("burn 0.0 3\n")
    code, output = sim.ngspice("deck.sp", fake)
    assert code == 3
    assert output == "ran deck.sp\nnote on stderr\n"


def test_cpu_counts_under_the_part_of_the_thread(fake):
    (fake / "long.sp").write_text("burn 0.4 0\n")
    (fake / "short.sp").write_text("burn 0.1 0\n")
    found = {}

    def side(name, deck):
        found[name] = sim.counted(name, lambda: sim.ngspice(deck, fake))

    threads = [threading.Thread(target=side, args=("long", "long.sp")), threading.Thread(target=side, args=("short", "short.sp"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    # each run's own CPU, though they ran side by side
    assert sim.PARTS["long"] == pytest.approx(0.4, abs=0.15)
    assert sim.PARTS["short"] == pytest.approx(0.1, abs=0.1)
    assert sim.PARTS["long"] > 2 * sim.PARTS["short"]


def test_cpu_outside_a_part_is_not_counted(fake):
    (fake / "deck.sp").write_text("burn 0.05 0\n")
    sim.ngspice("deck.sp", fake)
    assert sim.PARTS == {}
    assert sim.counted("fit", lambda: 7) == 7
    assert sim.PARTS == {}


def test_run_fails_on_a_bad_exit(fake, monkeypatch):
    monkeypatch.setattr(sim, "models", lambda: "* models\n")
    monkeypatch.setattr(sim, "cells", lambda levels=(): "* cells\n")
    with pytest.raises(sim.SimulationError):
        sim.run("deck", "burn 0.0 1", where=fake)
    assert (fake / "deck.log").read_text().startswith("ran deck.sp")
