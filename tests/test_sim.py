import os

import pytest

import sim

FAKE = """#!/usr/bin/env python3
import sys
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
    else:
        print(f"ran {command}", flush=True)
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(FAKE)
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
