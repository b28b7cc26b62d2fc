import subprocess

import numpy as np
import pytest

from krasp import measure
from krasp.benches import loop
from krasp.spice import read_wrdata

def simulate(tmp_path, edges, stop):
    expression = loop.reference_expression(edges, 0.7)
    deck = "\n".join([
        "* reference source",
        f"bref ref 0 v={{{expression}}}",
        "rload ref 0 1meg",
        f".tran 1p {stop * 1e9:.3f}n 0 2p",
        ".control", "run", "set wr_vecnames", "set wr_singlescale", "wrdata wave.txt v(ref)",
        ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    wave = read_wrdata(tmp_path / "wave.txt")
    return wave["time"], wave["v(ref)"]


def test_edges_land_where_asked(tmp_path):
    edges = 2e-9 + loop.T_REF * np.arange(6)
    edges[3:] += 6e-12
    time, value = simulate(tmp_path, edges, edges[-1] + 0.75 * loop.T_REF)
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    assert rise == pytest.approx(edges, abs=0.05e-12)
    assert fall == pytest.approx(edges + loop.T_REF / 2, abs=0.05e-12)
    assert value[time < edges[0] - 0.3e-9].max() < 1e-3


def test_edge_time_matches_setting(tmp_path):
    edges = 1e-9 + loop.T_REF * np.arange(2)
    time, value = simulate(tmp_path, edges, edges[-1] + 0.5e-9)
    first = (time > edges[0] - 100e-12) & (time < edges[0] + 100e-12)
    low = measure.crossings(time[first], value[first], 0.07, "rise")[0]
    high = measure.crossings(time[first], value[first], 0.63, "rise")[0]
    assert high - low == pytest.approx(loop.EDGE, rel=0.02)


def test_irregular_edges_are_refused():
    with pytest.raises(Exception):
        loop.reference_expression([1e-9, 1.5e-9, 5.5e-9], 0.7)


def test_power_up_high_phase_falls_where_asked(tmp_path):
    edges = 3e-9 + loop.T_REF * np.arange(3)
    stop = edges[-1] + 0.75 * loop.T_REF
    expression = loop.reference_expression(edges, 0.7, first_fall=1e-9)
    deck = "\n".join([
        "* reference source from power-up",
        f"bref ref 0 v={{{expression}}}",
        "rload ref 0 1meg",
        f".tran 1p {stop * 1e9:.3f}n 0 2p",
        ".control", "run", "set wr_vecnames", "set wr_singlescale", "wrdata wave.txt v(ref)",
        ".endc", ".end"])
    (tmp_path / "deck.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, check=True, capture_output=True)
    wave = read_wrdata(tmp_path / "wave.txt")
    time, value = wave["time"], wave["v(ref)"]
    assert value[time < 0.8e-9].min() > 0.7 - 1e-3
    fall = measure.crossings(time, value, 0.35, "fall")
    assert fall[0] == pytest.approx(1e-9, abs=0.05e-12)
    assert measure.crossings(time, value, 0.35, "rise") == pytest.approx(edges, abs=0.05e-12)
    between = (time > 1.2e-9) & (time < edges[0] - 0.1e-9)
    assert value[between].max() < 1e-3


def test_power_up_high_phase_must_end_before_the_first_edge():
    with pytest.raises(Exception):
        loop.reference_expression(2e-9 + loop.T_REF * np.arange(2), 0.7, first_fall=1.5e-9)
