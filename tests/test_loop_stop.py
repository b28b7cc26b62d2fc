from types import SimpleNamespace

import pytest

from krasp.benches import loop


def test_a_run_that_fails_at_its_stop_is_run_again_a_little_longer(tmp_path, monkeypatch):
    corner = SimpleNamespace(rundir=tmp_path)
    calls = []

    def fake_run(corner, name, deck):
        calls.append((name, deck))
        if name == "probe":
            (tmp_path / name).mkdir()
            (tmp_path / name / "run.log").write_text(
                "doAnalyses: TRAN:  Timestep too small; time = 2.0308e-08, timestep = 2.5e-24")
            raise loop.SimulationError("probe: ngspice exited 1")
        return "wave"

    monkeypatch.setattr(loop, "run_deck", fake_run)
    assert loop.run_to_stop(corner, "probe", lambda end: end, 20.308e-9) == "wave"
    assert calls[1] == ("probe_end", pytest.approx(20.308e-9 + loop.END_NUDGE))


def test_a_run_that_fails_before_its_stop_fails(tmp_path, monkeypatch):
    corner = SimpleNamespace(rundir=tmp_path)

    def fake_run(corner, name, deck):
        (tmp_path / name).mkdir(exist_ok=True)
        (tmp_path / name / "run.log").write_text(
            "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 2.5e-24")
        raise loop.SimulationError(f"{name}: ngspice exited 1")

    monkeypatch.setattr(loop, "run_deck", fake_run)
    with pytest.raises(loop.SimulationError, match="probe: ngspice exited 1"):
        loop.run_to_stop(corner, "probe", lambda end: end, 20.308e-9)
