"""Second run of a deck that lost its step (shimstep/spice.py), against a stand-in ngspice."""

import os
import stat

import pytest

from shimstep import spice

# A stand-in ngspice: it loses its step on a deck holding "LOSE", fails outright on "BREAK", and otherwise
# prints the deck's name.
FAKE = """#!/bin/sh
if grep -q LOSE "$2"; then echo "doAnalyses: TRAN:  Timestep too small; time = 1.2e-05"; exit 1; fi
if grep -q BREAK "$2"; then echo "Error: unknown subckt xbad"; exit 1; fi
echo "ran $2"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return tmp_path


def test_a_deck_that_runs_is_run_once(fake_ngspice, capsys):
    text, _ = spice.run("first\n", fake_ngspice, "deck", retry=("second LOSE\n", "smaller steps"))
    assert "ran deck.sp" in text
    assert not (fake_ngspice / "deck_retry.sp").exists()
    assert capsys.readouterr().out == ""


def test_a_lost_step_runs_the_retry_and_says_so(fake_ngspice, capsys):
    text, _ = spice.run("first LOSE\n", fake_ngspice, "deck", retry=("second\n", "smaller steps"))
    assert "ran deck_retry.sp" in text
    printed = capsys.readouterr().out
    assert "deck: ngspice lost its step" in printed and "smaller steps" in printed
    assert "deck_retry: ran to its end" in printed


def test_a_lost_step_without_a_retry_or_twice_fails(fake_ngspice):
    with pytest.raises(spice.StepLost):
        spice.run("first LOSE\n", fake_ngspice, "deck")
    with pytest.raises(spice.StepLost):
        spice.run("first LOSE\n", fake_ngspice, "deck", retry=("second LOSE\n", "smaller steps"))


def test_another_failure_is_not_run_again(fake_ngspice):
    with pytest.raises(spice.SimulationError) as raised:
        spice.run("first BREAK\n", fake_ngspice, "deck", retry=("second\n", "smaller steps"))
    assert not isinstance(raised.value, spice.StepLost)
    assert not (fake_ngspice / "deck_retry.sp").exists()
