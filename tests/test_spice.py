import os
import stat

import pytest

from ravagc import spice
from ravagc.waves import MeasureError


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice stand-in that prints the log held in LOG_TEXT and exits with EXIT_STATUS."""
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text('#!/bin/sh\nprintf "%s\\n" "$LOG_TEXT"\nexit "${EXIT_STATUS:-0}"\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    folder = tmp_path / "run"
    folder.mkdir()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(name, str(path))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return folder


def test_clean_run_returns_the_folder(fake_ngspice, monkeypatch):
    monkeypatch.setenv("LOG_TEXT", "Note: Dynamic gmin stepping completed")
    assert spice.run("clean", "title\n.end\n", settled_start=True) == fake_ngspice


def test_transient_fallback_fails_a_settled_start(fake_ngspice, monkeypatch):
    monkeypatch.setenv("LOG_TEXT", "Note: Transient op started\nNote: Transient op finished successfully")
    assert spice.run("plain", "title\n.end\n") == fake_ngspice
    with pytest.raises(MeasureError, match="transient"):
        spice.run("settled", "title\n.end\n", settled_start=True)


def test_error_in_log_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("LOG_TEXT", "doAnalyses: TRAN:  Timestep too small; time = 5e-08")
    with pytest.raises(MeasureError, match="Timestep too small"):
        spice.run("stopped", "title\n.end\n")


def test_exit_status_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("LOG_TEXT", "")
    monkeypatch.setenv("EXIT_STATUS", "1")
    with pytest.raises(MeasureError, match="exit status 1"):
        spice.run("crashed", "title\n.end\n")


def test_compose_puts_parameters_after_the_title(fake_ngspice, tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("my title\nbody line\n")
    deck = spice.compose(template, {"vforce": 0.6793})
    lines = deck.splitlines()
    assert lines[0] == "my title"
    assert ".param vforce=0.6793" in lines
    assert lines.index(".param vforce=0.6793") < lines.index("body line")


def test_compose_outside_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    template = tmp_path / "template.sp"
    template.write_text("my title\n")
    with pytest.raises(MeasureError):
        spice.compose(template, {})
