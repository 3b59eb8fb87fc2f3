import inspect
import os
import stat
import subprocess

import pytest

from rovant import bench
from rovant.ngspice import MeasurementError


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    # a stand-in for ngspice on PATH: copies the deck's first line to its log, prints text, exits with code
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\nhead -n 1 \"$2\"\nprintf '%b' '{text}'\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")


def test_run_writes_the_deck_and_returns_the_log(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "dout = 0.5\\n")
    folder = tmp_path / "run"
    log = bench.run("Rovant test deck\n.end\n", str(folder))
    assert log.splitlines() == ["Rovant test deck", "dout = 0.5"]
    assert (folder / "run.sp").read_text() == "Rovant test deck\n.end\n"
    assert (folder / "run.log").read_text() == log


@pytest.mark.parametrize("text, code", [
    ("Error: no such vector v(vosp)\\n", 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 1.4e-06\\n", 0),
    ("tran simulation(s) aborted\\n", 0),
    ("", 1),
])
def test_run_fails_on_an_ngspice_error(tmp_path, monkeypatch, text, code):
    fake_ngspice(tmp_path, monkeypatch, text, code)
    with pytest.raises(MeasurementError):
        bench.run("Rovant test deck\n.end\n", str(tmp_path / "run"))


def test_run_has_no_time_out_of_its_own(tmp_path, monkeypatch):
    # the bench's minutes in signoff's configuration is the only time-out
    seen = {}

    def record(argv, **options):
        seen.update(options)
        return subprocess.CompletedProcess(argv, 0, "", "")

    monkeypatch.setattr(bench.subprocess, "run", record)
    bench.run("Rovant test deck\n.end\n", str(tmp_path / "run"))
    assert "timeout" not in seen
    assert list(inspect.signature(bench.run).parameters) == ["deck", "folder"]


def test_compose_puts_the_header_first_and_the_parameters_last(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    deck = bench.compose("Title", "body\n", {"dl": 0, "code": 8}).splitlines()
    assert deck == ["Title", ".include /h/header.spice", ".include /h/cells.spice", "body",
                    ".param dl=0 code=8", ".end"]


def test_compose_without_the_header_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_NETLIST", "/h/cells.spice")
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        bench.compose("Title", "body\n", {})


def test_expand_of_a_missing_file_fails():
    with pytest.raises(MeasurementError, match="can't read"):
        bench.expand("benches/no_such_deck.sp")
