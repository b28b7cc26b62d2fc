import re
from pathlib import Path

import numpy as np
import pytest

from krasp.benches import loop
from krasp.measure import MeasurementError
from krasp.spice import Corner, SimulationError


def corner(tmp_path):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "netlist.sp"
    for path in (header, netlist):
        path.write_text("* empty\n")
    return Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, header, netlist, Path(tmp_path))


def prepared(tmp_path, target=(0.36, 0.36, 0.3806), charge=(0.351, 0.3601, 0.3805)):
    whole = loop.WholeLoop(corner(tmp_path))
    whole.target = np.array(target)
    whole.charge = np.array(charge)
    return whole


def initial(deck):
    line = next(line for line in deck.splitlines() if line.startswith(".ic"))
    return {name: float(value) for name, value in re.findall(r"v\(([\w.]+)\)=([-\d.e+]+)", line)}


def rise_time(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(f"b_{name} "))
    return float(re.search(r"time-([\d.]+)p", line).group(1)) * 1e-12


def power_up_wave(levels, stop=loop.POWER_UP_STOP + 0.1e-9):
    time = np.linspace(0.0, stop, 2001)
    wave = {"time": time}
    for node, level in zip(loop.TRANSISTOR_NODES, levels):
        # a start transient that is over before the landing window
        wave[node] = level + 5e-3 * np.exp(-time / 20e-12)
    return wave


# DECK

def test_deck_needs_its_power_up_start(tmp_path):
    whole = loop.WholeLoop(corner(tmp_path))
    with pytest.raises(SimulationError):
        whole.deck(6, 0.36, loop.OPEN_LOOP, 3e-9 + loop.T_REF * np.arange(2), 12e-9,
                   whole.vectors(False))


def test_trim_step_moves_the_filter_charge_alone(tmp_path):
    whole = prepared(tmp_path)
    deck = whole.deck(6, 0.3612, loop.OPEN_LOOP, 3e-9 + loop.T_REF * np.arange(2), 12e-9,
                      whole.vectors(False))
    values = initial(deck)
    assert values["vctrl"] == pytest.approx(0.351 + 1.2e-3, abs=1e-9)
    assert values["xdut.xfilter.vint"] == pytest.approx(0.3601 + 1.2e-3, abs=1e-9)
    assert values["xdut.nbias"] == pytest.approx(0.3805, abs=1e-9)
    assert values["xdut.p0"] == loop.RING_KICK and values["xdut.p5"] == -loop.RING_KICK
    assert " uic" in deck and "v(xdut.nbias)" in deck.split("wrdata")[-1]
    lower = initial(whole.deck(6, 0.3590, loop.OPEN_LOOP, 3e-9 + loop.T_REF * np.arange(2),
                               12e-9, whole.vectors(False)))
    assert lower["vctrl"] == pytest.approx(0.351 - 1.0e-3, abs=1e-9)


def test_pumps_enable_around_the_first_edge_of_a_closed_run(tmp_path):
    whole = prepared(tmp_path)
    edges = 7.2e-9 + loop.T_REF * np.arange(5)
    deck = whole.deck(6, 0.36, loop.SUBSAMPLING, edges, edges[-1] + 3e-9, whole.vectors(True))
    assert rise_time(deck, "ss_en") == pytest.approx(edges[0] - loop.SS_ENABLE_EARLY, abs=1e-15)
    assert rise_time(deck, "cp_en") == pytest.approx(edges[0] + loop.CP_ENABLE_DELAY, abs=1e-15)
    opened = whole.deck(6, 0.36, loop.OPEN_LOOP, edges, edges[-1] + 3e-9, whole.vectors(False))
    assert "v_ss_en ss_en 0 0" in opened and "v_cp_en cp_en 0 0" in opened


def test_first_edges_clear_the_reference_high_phase(tmp_path):
    whole = prepared(tmp_path)
    edges = whole.first_edge + loop.T_REF * np.arange(2)
    whole.deck(6, 0.36, loop.OPEN_LOOP, edges, loop.FIRST_TRIM_TIME, whole.vectors(False))
    with pytest.raises(SimulationError):
        loop.reference_expression(loop.FIRST_EDGE_MIN + loop.T_REF * np.arange(2), 0.7,
                                  loop.REF_FALL)


# LANDING

def test_landing_corrects_the_charge_by_its_miss(tmp_path):
    whole = prepared(tmp_path)
    miss = np.array([+30e-6, -45e-6, +5e-6])
    wanted = np.array([0.3612, 0.3612, 0.3806])
    ok = whole.landed(power_up_wave(wanted + miss), 0.3612, lambda message: None)
    assert not ok
    assert whole.target == pytest.approx(wanted, abs=1e-12)
    assert whole.charge == pytest.approx(np.array([0.351, 0.3601, 0.3805]) + 1.2e-3
                                         * np.array([1, 1, 0]) - miss, abs=2e-8)


def test_landing_within_tolerance_either_side(tmp_path):
    for sign in (1, -1):
        whole = prepared(tmp_path)
        near = np.array([0.36, 0.36, 0.3806]) + sign * np.array([10e-6, -12e-6, 3e-6])
        assert whole.landed(power_up_wave(near), 0.36, lambda message: None)


def test_landing_needs_the_power_up_and_every_node(tmp_path):
    whole = prepared(tmp_path)
    with pytest.raises(MeasurementError):
        whole.landed(power_up_wave([0.36, 0.36, 0.3806], stop=0.5e-9), 0.36, print)
    wave = power_up_wave([0.36, 0.36, 0.3806])
    del wave["v(xdut.nbias)"]
    with pytest.raises(KeyError):
        whole.landed(wave, 0.36, print)


def test_decks_started_by_initial_conditions_land_as_asked(tmp_path):
    deck = loop.LoopDeck(corner(tmp_path))
    assert deck.prepare(6, 0.36, print) is None
    assert deck.landed({}, 0.36, print)
    assert deck.first_edge == loop.FIRST_REF_AT


# CLOSED RUN EDGES

def test_closed_edges_start_off_lock_and_no_earlier_than_asked():
    taps = 1.0e-9 + loop.T_OUT * np.arange(80)
    divs = np.array([taps[20] + 90e-12, taps[36] + 90e-12])
    zero = 27e-12
    edges = loop.closed_edges(taps, zero, divs, 4, 3e-9)
    assert edges[0] == pytest.approx(taps[20] - zero - loop.START_ERROR, abs=1e-15)
    assert np.diff(edges) == pytest.approx(np.full(3, loop.T_REF))
    later = loop.closed_edges(taps, zero, divs, 4, 7e-9)
    assert later[0] >= 7e-9
    assert later[0] == pytest.approx(taps[36] - zero - loop.START_ERROR, abs=1e-15)
    with pytest.raises(SimulationError):
        loop.closed_edges(taps, zero, divs[:0], 4, 3e-9)
