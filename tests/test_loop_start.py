import numpy as np
import pytest

from krasp.benches import loop
from krasp.measure import MeasurementError

T_OUT = loop.T_OUT


# DIVIDER DELAY

def ripple(tap=85e-12, stage=30e-12, count=40):
    """Rises of a ring, tap 3 and a ripple divide-by-16 whose stages toggle on rises."""
    ring = 0.1e-9 + T_OUT * np.arange(count)
    taps = ring + tap
    rises = [taps]
    clock = taps
    for _ in range(4):
        toggles = clock + stage
        clock = toggles[1::2]
        rises.append(clock)
    return ring, rises


def test_divider_delay_walks_the_chain():
    ring, (taps, q0, q1, q2, div) = ripple()
    delay = loop.divider_delay(ring, taps, [q0, q1, q2], div[0])
    assert delay == pytest.approx(85e-12 + 4 * 30e-12, abs=1e-15)


def test_divider_delay_beyond_a_ring_period():
    ring, (taps, q0, q1, q2, div) = ripple(stage=70e-12)
    delay = loop.divider_delay(ring, taps, [q0, q1, q2], div[0])
    assert delay == pytest.approx(85e-12 + 4 * 70e-12, abs=1e-15)
    assert delay > T_OUT


def test_divider_delay_needs_every_stage():
    ring, (taps, q0, q1, q2, div) = ripple()
    with pytest.raises(MeasurementError):
        loop.divider_delay(ring, taps, [q0, np.array([]), q2], div[0])
    with pytest.raises(MeasurementError):
        loop.divider_delay(ring[ring > div[0]], taps, [q0, q1, q2], div[0])


# P0 EDGE

def test_crossing_slope_of_a_known_ramp():
    time = np.linspace(0, 2e-9, 20001)
    value = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * time)
    slope = loop.crossing_slope(time, value, 0.35, 0.3e-9)
    assert slope == pytest.approx(0.35 * 2 * np.pi * 4e9, rel=1e-3)
    assert loop.crossing_slope(time, 0.7 - value, 0.35, 0.3e-9) == pytest.approx(slope, rel=1e-3)


def test_crossing_slope_needs_crossings():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        loop.crossing_slope(time, np.full(100, 0.2), 0.35, 0.0)


# FIRST COUNTED EDGE

def open_edges(period=T_OUT * 1.0001, first=1.55e-9, rises=15, div_after=6):
    ring = first + period * np.arange(rises)
    div = np.array([ring[div_after] + 140e-12])
    return ring, div, period


def test_first_edge_repeats_the_settled_state():
    ring, div, period = open_edges()
    edge = loop.first_counted_edge(ring, div, 13e-12, -110e-12, 2.5e-9)
    # div comes 140 ps after rise 6, so rise 7 (and every 16th after it) puts
    # div 110 ps ahead of a reference 13 ps ahead of that rise
    assert edge == pytest.approx(ring[7] - 13e-12, abs=1e-15)
    later = loop.first_counted_edge(ring, div, 13e-12, -110e-12, 3.5e-9)
    assert later == pytest.approx(ring[7] + 16 * period - 13e-12, abs=1e-15)


def test_first_edge_moves_one_ring_period_with_the_path():
    ring, div, period = open_edges()
    early = loop.first_counted_edge(ring, div, 13e-12, -110e-12, 2.5e-9)
    later = loop.first_counted_edge(ring, div, 13e-12, -110e-12 - period, 2.5e-9)
    assert later - early == pytest.approx(period, abs=1e-15)


def test_first_edge_needs_a_ring_near_four_gigahertz():
    ring, div, _ = open_edges(period=T_OUT * 1.5)
    with pytest.raises(MeasurementError):
        loop.first_counted_edge(ring, div, 13e-12, -110e-12, 2.5e-9)
    ring, div, _ = open_edges()
    with pytest.raises(MeasurementError):
        loop.first_counted_edge(ring, div[:0], 13e-12, -110e-12, 2.5e-9)


# BAND TABLE

def test_band_table_interpolates_and_extends():
    measured = {8: 3.0e9, 12: 3.5e9, 16: 4.2e9}
    table = loop.band_table(measured)
    assert len(table) == 32
    assert table[12] == pytest.approx(3.5e9)
    assert 3.0e9 < table[10] < 3.5e9
    assert table[0] < table[7] < 3.0e9 and table[31] > 4.2e9
    assert np.all(np.diff(table) > 0)
    with pytest.raises(MeasurementError):
        loop.band_table({8: 3.0e9})


# FILTER LOAD

def filter_runs(tau=5.7e-9, cycles=10, delay=0.64e-9, width=0.3e-9):
    """Two transistor runs whose difference across R1 jumps at each pump pulse and
    decays with tau in between, with the ring's ripple on vctrl."""
    t = np.arange(0.0, 4e-9 * (cycles + 1), 1e-12)
    marks = 1e-9 + 4e-9 * np.arange(cycles + 1)
    across = np.zeros_like(t)
    for mark in marks[:-1]:
        after = t >= mark + delay
        across[after] += -150e-6 * np.exp(-(t[after] - mark - delay) / tau)
    ripple = 2e-3 * np.sin(2 * np.pi * t / T_OUT)
    p0 = 0.35 + 0.35 * np.sin(2 * np.pi * t / T_OUT - np.pi / 2)
    wave = {"time": t, "v(xdut.p0)": p0, "v(vctrl)": 0.36 + across + ripple,
            "v(xdut.xfilter.vint)": np.full_like(t, 0.36)}
    still = dict(wave, **{"v(vctrl)": 0.36 + ripple})
    return wave, still, marks, (delay, width)


def test_filter_time_constant_from_the_decay_between_pulses():
    wave, still, marks, pulse = filter_runs()
    assert loop.filter_time_constant(wave, still, marks, 0.35, pulse) == pytest.approx(5.7e-9,
                                                                                        rel=0.02)


def test_filter_time_constant_needs_a_decay():
    wave, still, marks, pulse = filter_runs()
    with pytest.raises(MeasurementError):
        loop.filter_time_constant(still, still, marks, 0.35, pulse)


def test_loaded_c2_gives_back_the_time_constant():
    r1, c1 = 4.4e3, 24e-12
    c2 = loop.loaded_c2(5.7e-9, r1, c1)
    assert r1 * c1 * c2 / (c1 + c2) == pytest.approx(5.7e-9)
    with pytest.raises(MeasurementError):
        loop.loaded_c2(r1 * c1, r1, c1)
