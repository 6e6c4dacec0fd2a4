"""Tests of the whole-modulator runner"""

import subprocess

import pytest

from essora import spice_run
from essora.measure import MeasureError

HEADER = "* tt\n.temp 27\n.param vdd=1.2\n"
READ_BACK = "run_temp_c = 85\nrun_vshunt_v = 0.02\nrun_code = 34\n"


def fake_ngspice(code, log, decks):
    """A stand-in for subprocess.run that keeps the deck and returns the given exit code and log."""

    def run(argv, cwd, capture_output, text):
        decks.append((cwd / argv[-1]).read_text())
        return subprocess.CompletedProcess(argv, code, stdout=log, stderr="")

    return run


def test_deck_ends_with_the_chosen_parameters(tmp_path):
    deck = spice_run.write_deck(tmp_path, HEADER, "cells.spice", {"vshunt": 0.02, "code": 34}, temp=85)
    text = deck.read_text()
    print("deck written:", deck)
    assert text.splitlines()[-2] == ".param vshunt=0.02 code=34"
    assert ".temp 85" in text and ".temp 27" not in text
    assert "xdut " in text and ".include cells.spice" in text


def test_a_finished_run_passes(tmp_path, monkeypatch):
    decks = []
    log = "ones = 0.7\n" + READ_BACK
    monkeypatch.setattr(spice_run.subprocess, "run", fake_ngspice(0, log, decks))
    found = spice_run.simulate(tmp_path, HEADER, "cells.spice", {"vshunt": 0.02, "code": 34}, temp=85)
    assert len(decks) == 1 and (tmp_path / "run.log").read_text() == log
    assert found == {"run_temp_c": 85, "run_vshunt_v": 0.02, "run_code": 34}
    assert "v=temper" in decks[0] and ".meas tran run_code " in decks[0]


def test_a_header_without_its_temperature_line_fails(tmp_path):
    # a header that sets the temperature by an option leaves nothing for .temp to replace
    for header in ("* tt\n.options temp=27\n", "* tt\n.temp 27\n.temp 27\n"):
        with pytest.raises(MeasureError, match=".temp lines"):
            spice_run.write_deck(tmp_path, header, "cells.spice", {"vshunt": 0.02}, temp=-40)


@pytest.mark.parametrize("line, wrong", [
    ("run_temp_c = 27", "temperature 27 C, not 85 C"),
    ("run_vshunt_v = 0.0199", "shunt voltage 0.0199 V"),
    ("run_vshunt_v = -0.02", "shunt voltage -0.02 V"),
    ("run_code = 32", "trim code 32, not 34"),
])
def test_a_run_at_other_settings_fails(tmp_path, monkeypatch, line, wrong):
    name = line.split()[0]
    log = "\n".join(line if row.startswith(name) else row for row in READ_BACK.splitlines()) + "\n"
    print("log read back:", log.replace("\n", "; "))
    monkeypatch.setattr(spice_run.subprocess, "run", fake_ngspice(0, log, []))
    with pytest.raises(MeasureError, match=wrong):
        spice_run.simulate(tmp_path, HEADER, "cells.spice", {"vshunt": 0.02, "code": 34}, temp=85)


def test_a_run_that_logs_no_read_back_fails(tmp_path, monkeypatch):
    log = "\n".join(READ_BACK.splitlines()[:2]) + "\n"
    monkeypatch.setattr(spice_run.subprocess, "run", fake_ngspice(0, log, []))
    with pytest.raises(MeasureError, match="run_code"):
        spice_run.simulate(tmp_path, HEADER, "cells.spice", {"vshunt": 0.02, "code": 34}, temp=85)


@pytest.mark.parametrize("code, log", [
    (0, "doAnalyses: TRAN:  Timestep too small; time = 2.9e-05\n"),
    (1, "Error: unknown subckt essora\n"),
    (0, "tran simulation(s) aborted\n"),
])
def test_a_failed_run_fails(tmp_path, monkeypatch, code, log):
    monkeypatch.setattr(spice_run.subprocess, "run", fake_ngspice(code, log, []))
    with pytest.raises(MeasureError, match="ngspice failed"):
        spice_run.simulate(tmp_path, HEADER, "cells.spice", {})
