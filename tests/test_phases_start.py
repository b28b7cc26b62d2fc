"""The phases bench's start order: a seed's later runs begin with the start that worked."""

import pytest

from krasp.benches import phases
from krasp.spice import SimulationError


@pytest.fixture
def calls(monkeypatch):
    tried = []

    def fake_ring_run(corner, name, text):
        mode = text(0.38)
        tried.append((name, mode))
        if mode == "half" and name.startswith("seed25"):
            raise SimulationError("timestep too small")
        return mode

    monkeypatch.setattr(phases.ring, "run_guessed", fake_ring_run)
    monkeypatch.setattr(phases, "deck", lambda corner, *args, guess, start_mode: start_mode)
    monkeypatch.setattr(phases, "_WORKED", {})
    return tried


def test_seed_keeps_the_start_that_worked(calls):
    assert phases.run_guessed(None, "seed25_probe", None, 25) == "p0"
    assert phases.run_guessed(None, "seed25_frequency", None, 25) == "p0"
    assert [mode for name, mode in calls] == ["half", "p0", "p0"]


def test_other_seeds_begin_with_the_half_start(calls):
    phases.run_guessed(None, "seed25_probe", None, 25)
    assert phases.run_guessed(None, "seed03_probe", None, 3) == "half"


def test_the_ring_without_mismatch_keeps_the_order(calls, monkeypatch):
    def half_fails_once(corner, name, text):
        mode = text(0.38)
        calls.append((name, mode))
        if mode == "half" and name == "table_00":
            raise SimulationError("timestep too small")
        return mode

    monkeypatch.setattr(phases.ring, "run_guessed", half_fails_once)
    assert phases.run_guessed(None, "table_00", None, None) == "p0"
    assert phases.run_guessed(None, "table_08", None, None) == "half"


def test_every_start_failing_raises(calls, monkeypatch):
    def always_fail(corner, name, text):
        text(0.38)
        raise SimulationError("no operating point")

    monkeypatch.setattr(phases.ring, "run_guessed", always_fail)
    with pytest.raises(SimulationError):
        phases.run_guessed(None, "seed07_probe", None, 7)
    assert 7 not in phases._WORKED
