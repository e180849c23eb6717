import os
import threading

import pytest

import sim

# a stand-in for ngspice in pipe mode: it answers each command line, and fails or ends on request
SESSION = """#!/usr/bin/env python3
import sys, time
count = 0
for line in sys.stdin:
    count += 1
    command = line.strip()
    print(f"ngspice {count} -> {command}", flush=True)
    if command.startswith("echo "):
        print(command[5:], flush=True)
    elif command == "fail":
        print("Error: the analysis failed", flush=True)
    elif command == "crash":
        sys.exit(3)
    elif command == "quit":
        sys.exit(0)
    elif command.startswith("burn "):
        start = time.process_time()
        while time.process_time() - start < float(command.split()[1]):
            pass
        print("burnt", flush=True)
    else:
        print(f"ran {command}", flush=True)
"""

# a stand-in for ngspice: it burns the CPU seconds that the deck's burn line gives, writes to both
# streams and exits with the code given there
BATCH = """#!/usr/bin/env python3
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
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(SESSION)
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_session_runs_batches_in_order_and_logs_them(fake_ngspice):
    with sim.Session("held", "r1 a b 1k", where=fake_ngspice, netlist="") as session:
        first = session.command("alter v1 dc = 1", "tran 10p 1n")
        second = session.command("wrdata out.txt v(a)")
    assert "ran alter v1 dc = 1" in first and "ran tran 10p 1n" in first and "wrdata" not in first
    assert "ran wrdata out.txt v(a)" in second and "tran" not in second
    assert "r1 a b 1k" in (fake_ngspice / "held.sp").read_text()
    assert "ran tran 10p 1n" in (fake_ngspice / "held.log").read_text()


def test_session_fails_on_an_error_or_an_early_end(fake_ngspice):
    session = sim.Session("held", "r1 a b 1k", where=fake_ngspice, netlist="")
    with pytest.raises(sim.SimulationError):
        session.command("tran 10p 1n", "fail")
    with pytest.raises(sim.SimulationError):
        session.command("crash")
    assert session.close() == 3
    with pytest.raises(sim.SimulationError):
        with sim.Session("held", "r1 a b 1k", where=fake_ngspice, netlist="") as other:
            other.command("crash")


def test_session_cpu_grows_with_the_work_done(fake_ngspice):
    with sim.Session("held", "r1 a b 1k", where=fake_ngspice, netlist="") as session:
        before = session.cpu()
        session.command("burn 0.3")
        assert 0.25 <= session.cpu() - before < 1.0


@pytest.fixture
def fake(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    (binary / "ngspice").write_text(BATCH)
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


def test_logic_load_puts_the_clock_root_and_its_route_on_the_net_alone():
    lines = sim.logic_load("fbl").splitlines()
    assert "croute fbl 0 5e-14" in lines
    assert "xroot fbl 0 0 vroot vroot root_out sky130_fd_sc_hd__clkbuf_4" in lines
    assert "vroot vroot 0 {vdd}" in lines
    assert not any(" fb_logic " in line or " vdd " in line for line in lines)
