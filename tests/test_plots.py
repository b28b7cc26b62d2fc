import json

import numpy as np
import pytest

from krasp import plots
from krasp.benches import phases
from krasp.logic.glue import STATE
from krasp.model.params import T_REF
from krasp.spice import SimulationError

VDD = 0.7
T = 250e-12
S = T / 10


# PHASE SPACING

def write_wave(folder, offsets, step=2e-12):
    folder.mkdir(parents=True)
    t = np.arange(0, phases.SETTLE + 6 * T, step)
    columns = [t]
    for k in range(10):
        columns.append(VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (t - k * S - offsets[k] - 7e-12) / T))
    names = ["time"] + [f"v(ph{k})" for k in range(10)]
    np.savetxt(folder / "wave.txt", np.column_stack(columns), header=" ".join(names), comments="")


def test_spacings_of_a_known_wave(tmp_path):
    offsets = np.zeros(10)
    offsets[3] = 2e-12
    write_wave(tmp_path / "seed01_spacing0", offsets)
    gaps = plots.run_spacings(tmp_path / "seed01_spacing0", VDD)
    assert gaps.shape == (phases.CYCLES, 10)
    assert gaps[:, 2] == pytest.approx(S + 2e-12, abs=0.02e-12)
    assert gaps[:, 3] == pytest.approx(S - 2e-12, abs=0.02e-12)
    assert gaps[:, 0] == pytest.approx(S, abs=0.02e-12)
    assert gaps[:, 9] == pytest.approx(S, abs=0.02e-12)


def test_last_spacing_run_of_each_seed(tmp_path):
    for name in ("seed01_spacing2", "seed01_spacing10", "seed01_short", "seed01_tune_b11",
                 "seed02_spacing1", "seed02_spacing0", "nominal_spacing0"):
        (tmp_path / name).mkdir()
    runs = plots.spacing_runs(tmp_path, seeds=[1, 2])
    assert [path.name for path in runs.values()] == ["seed01_spacing10", "seed02_spacing1",
                                                     "nominal_spacing0"]


def test_missing_spacing_runs_fail(tmp_path):
    (tmp_path / "seed01_spacing0").mkdir()
    (tmp_path / "seed02_short").mkdir()
    with pytest.raises(plots.PlotError, match="seed02, nominal"):
        plots.spacing_runs(tmp_path, seeds=[1, 2])
    with pytest.raises(SimulationError):
        plots.run_spacings(tmp_path / "seed01_spacing0", VDD)


# COLD START

def write_start(folder, name, lock_cycle, record=True, trace=True):
    folder.mkdir(exist_ok=True)
    cycles = 200
    state = np.full(cycles, STATE["HANDOVER"])
    state[:2] = STATE["OFF"]
    state[lock_cycle:] = STATE["LOCKED"]
    lock = (np.arange(cycles) >= lock_cycle).astype(int)
    enable = (np.arange(cycles) >= 2).astype(int)
    phase_error = np.where(np.arange(cycles) < 100, 50e-12, -3e-12)
    if trace:
        np.savez(folder / f"{name}.npz", state=state, lock=lock, en=enable,
                 phase_error=phase_error, band=np.full(cycles, 15),
                 vctrl=np.full(cycles, 0.37))
    if record:
        time = round((lock_cycle - 2) * T_REF * 1e6, 4)
        with open(folder / "cases.jsonl", "a") as stream:
            stream.write(json.dumps({"name": name, "passed": True, "misses": [],
                                     "figures": {"cold_start_us": time}}) + "\n")


@pytest.mark.parametrize("slow", ["a", "b"])
def test_slowest_cold_start_is_picked(tmp_path, slow):
    write_start(tmp_path / "group0", "a", 170 if slow == "a" else 150)
    write_start(tmp_path / "group1", "b", 170 if slow == "b" else 150)
    entry, trace, figures = plots.worst_cold_start(tmp_path, names=("a", "b"))
    assert entry["name"] == slow
    assert figures["time"] == pytest.approx(168 * T_REF)
    assert figures["settle_cycle"] == 98
    assert trace["band"][0] == 15


def test_cold_start_without_its_run_fails(tmp_path):
    write_start(tmp_path / "group0", "a", 150)
    with pytest.raises(plots.PlotError, match="no record of b"):
        plots.worst_cold_start(tmp_path, names=("a", "b"))
    write_start(tmp_path / "group1", "b", 170, trace=False)
    with pytest.raises(plots.PlotError, match="b.npz is missing"):
        plots.worst_cold_start(tmp_path, names=("a", "b"))


def test_cold_start_record_and_trace_must_agree(tmp_path):
    write_start(tmp_path / "group0", "a", 150, record=False)
    with open(tmp_path / "group0" / "cases.jsonl", "w") as stream:
        stream.write(json.dumps({"name": "a", "figures": {"cold_start_us": 1.2}}) + "\n")
    with pytest.raises(plots.PlotError, match="its record"):
        plots.worst_cold_start(tmp_path, names=("a",))


def test_state_spans():
    spans = plots.state_spans([0, 0, 1, 1, 1, 2, 5])
    assert spans == [("OFF", 0, 2), ("BIAS", 2, 5), ("SEARCH", 5, 6), ("LOCKED", 6, 7)]


# INPUTS

def test_corner_supply():
    assert plots.corner_vdd("ss") == pytest.approx(0.665)
    assert plots.corner_vdd("ff") == pytest.approx(0.735)
    with pytest.raises(plots.PlotError):
        plots.corner_vdd("sf")


def test_phase_noise_without_a_mode_fails(tmp_path):
    offsets = np.logspace(5, 8, 31)
    np.savez(tmp_path / "phase_noise.npz", offset_hz=offsets, ss_total=-100 - 0 * offsets,
             ss_ring_white=-110 - 0 * offsets)
    with pytest.raises(plots.PlotError, match="fb_total"):
        plots.phase_noise(tmp_path, "tt", tmp_path / "out.png")
    assert not (tmp_path / "out.png").exists()
    with pytest.raises(FileNotFoundError):
        plots.phase_noise(tmp_path / "none", "tt", tmp_path / "out.png")


def test_generator_on_an_empty_run_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SimulationError, match="band00"):
        plots.main([str(tmp_path / "spec"), str(tmp_path / "out")])
    assert not list((tmp_path / "out").glob("*.png"))
    with pytest.raises(plots.PlotError):
        plots.main([str(tmp_path / "none"), str(tmp_path / "out")])
