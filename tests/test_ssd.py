import numpy as np
import pytest

from krasp import ssd
from krasp.measure import MeasurementError


# SWEEP FITS

def clipped_line(offsets, zero, slope, limit):
    return np.clip(-slope * (offsets - zero), -limit, limit)


def test_zero_crossing_of_falling_line():
    offsets = np.arange(-20e-12, 21e-12, 5e-12)
    values = -0.04e12 * (offsets - 3e-12)
    assert ssd.zero_crossing(offsets, values) == pytest.approx(3e-12, abs=1e-15)


def test_zero_crossing_ignores_order():
    offsets = np.array([10e-12, -10e-12, 0.0, 5e-12])
    values = -0.04e12 * (offsets - 2e-12)
    assert ssd.zero_crossing(offsets, values) == pytest.approx(2e-12, abs=1e-15)


def test_zero_crossing_refuses_rising_sweep():
    offsets = np.arange(-20e-12, 21e-12, 5e-12)
    with pytest.raises(MeasurementError):
        ssd.zero_crossing(offsets, 0.04e12 * offsets + 0.01)


def test_zero_crossing_refuses_sweep_without_zero():
    offsets = np.arange(-20e-12, 21e-12, 5e-12)
    with pytest.raises(MeasurementError):
        ssd.zero_crossing(offsets, 0.5 - 0.01e12 * offsets)


def test_zero_crossing_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        ssd.zero_crossing([0.0, 1e-12, 2e-12], [0.1, np.nan, -0.1])
    with pytest.raises(MeasurementError):
        ssd.zero_crossing([0.0, 1e-12], [0.1, -0.1])
    with pytest.raises(MeasurementError):
        ssd.zero_crossing([0.0, 1e-12, 1e-12], [0.1, 0.0, -0.1])


def test_slope_uses_points_near_centre():
    offsets = np.arange(-40e-12, 41e-12, 2.5e-12)
    values = clipped_line(offsets, 0.0, 40e9, 0.4)
    assert ssd.slope_at(offsets, values, 0.0, 5e-12) == pytest.approx(-40e9, rel=1e-9)


def test_slope_needs_three_points():
    offsets = np.arange(-40e-12, 41e-12, 10e-12)
    with pytest.raises(MeasurementError):
        ssd.slope_at(offsets, -offsets, 0.0, 5e-12)


def test_linear_range_of_clipped_line():
    # clipping at 0.4 V and 40 mV/ps leaves the line 20% low at 12.5 ps
    offsets = np.arange(-40e-12, 41e-12, 0.5e-12)
    values = clipped_line(offsets, 0.0, 40e9, 0.4)
    reach = ssd.linear_range(offsets, values, 0.0, -40e9)
    assert reach == pytest.approx(12.5e-12, rel=0.01)


def test_linear_range_takes_the_nearer_side():
    offsets = np.arange(-40e-12, 41e-12, 0.5e-12)
    line = -40e9 * offsets
    for near, far in ((0.2, 0.6), (0.6, 0.2)):
        values = np.where(offsets > 0, np.maximum(line, -near), np.minimum(line, far))
        reach = ssd.linear_range(offsets, values, 0.0, -40e9)
        assert reach == pytest.approx(min(near, far) / 40e9 / 0.8, rel=0.01)


def test_linear_range_fails_when_never_left():
    offsets = np.arange(-10e-12, 11e-12, 1e-12)
    with pytest.raises(MeasurementError):
        ssd.linear_range(offsets, -40e9 * offsets, 0.0, -40e9)


# WAVEFORM READINGS

def test_cycle_charge_of_returning_pulse():
    # +2 uA for 100 ps, then -1 uA for 100 ps
    time = np.array([0, 1e-10, 1e-10 + 1e-15, 2e-10, 2e-10 + 1e-15, 4e-10])
    current = np.array([2e-6, 2e-6, -1e-6, -1e-6, 0.0, 0.0])
    net, returning = ssd.cycle_charge(time, current, 0.0, 4e-10)
    assert net == pytest.approx(0.1e-15, rel=1e-3)
    assert returning == pytest.approx(0.1e-15, rel=1e-3)


def test_cycle_charge_keeps_sign():
    time = np.linspace(0, 1e-9, 11)
    net, returning = ssd.cycle_charge(time, -np.full(11, 1e-6), 0.0, 1e-9)
    assert net == pytest.approx(-1e-15)
    assert returning == pytest.approx(0.0, abs=1e-24)


def test_cycle_charge_splits_a_ramp_through_zero():
    time = np.array([0.0, 1e-9])
    net, returning = ssd.cycle_charge(time, np.array([-1e-6, 1e-6]), 0.0, 1e-9)
    assert net == pytest.approx(0.0, abs=1e-24)
    assert returning == pytest.approx(0.25e-15, rel=1e-9)


def test_cycle_charge_refuses_window_outside_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        ssd.cycle_charge(time, np.zeros(11), 0.5e-9, 1.5e-9)
    with pytest.raises(MeasurementError):
        ssd.cycle_charge(time, np.full(11, np.nan), 0.0, 1e-9)


def test_pulses_after_reads_delay_and_width():
    time = np.array([0, 1e-9, 1.45e-9, 1.47e-9, 1.75e-9, 1.77e-9, 3e-9])
    pulse = np.array([0, 0, 0, 0.7, 0.7, 0, 0])
    delay, width = ssd.pulses_after(time, pulse, 0.7, [1e-9], 1.5e-9)
    assert delay[0] == pytest.approx(0.46e-9)
    assert width[0] == pytest.approx(0.30e-9)


def test_pulses_after_fails_without_pulse():
    time = np.linspace(0, 3e-9, 31)
    with pytest.raises(MeasurementError):
        ssd.pulses_after(time, np.zeros(31), 0.7, [1e-9], 1.5e-9)


def test_edge_time_of_ramp():
    time = np.array([0, 1e-9, 1.01e-9, 2e-9])
    value = np.array([0, 0, 0.7, 0.7])
    assert ssd.edge_time(time, value, 0.7)[0] == pytest.approx(8e-12)


def test_values_at_refuses_reading_outside_run():
    with pytest.raises(MeasurementError):
        ssd.values_at([0.0, 1e-9], [0.0, 1.0], [2e-9])


# STIMULUS

def test_ring_rises_shift_by_delay():
    edges = [1e-9, 5e-9]
    rises = ssd.ring_rises(edges, [0.0, 10e-12])
    first = rises[np.argmin(np.abs(rises - 1e-9))]
    second = rises[np.argmin(np.abs(rises - 5e-9))]
    assert first == pytest.approx(1e-9)
    assert second == pytest.approx(5.01e-9)


def trapezoid_cycle(phase, rise, fall, high=0.7):
    """A cycle that crosses high / 2 rising at phase 0, with 0-100 % edges rise and fall."""
    up = np.clip((phase + rise / 2) / rise, 0, 1)
    down = np.clip((phase - 0.5 + fall / 2) / fall, 0, 1)
    wrapped = np.clip((phase - 1 + rise / 2) / rise, 0, 1)
    return high * (up - down + wrapped)


def test_cycle_edges_of_unequal_edges_in_either_order():
    phase = np.arange(1000) / 1000
    rise, fall = ssd.cycle_edges(phase, trapezoid_cycle(phase, 0.2, 0.1))
    assert rise == pytest.approx(0.16, abs=1e-3)
    assert fall == pytest.approx(0.08, abs=1e-3)
    rise, fall = ssd.cycle_edges(phase, trapezoid_cycle(phase, 0.1, 0.2))
    assert rise == pytest.approx(0.08, abs=1e-3)
    assert fall == pytest.approx(0.16, abs=1e-3)


def test_cycle_edges_use_the_cycle_swing():
    phase = np.arange(1000) / 1000
    cycle = 0.1 + trapezoid_cycle(phase, 0.2, 0.1, high=0.4)
    assert ssd.cycle_edges(phase, cycle)[0] == pytest.approx(0.16, abs=1e-3)


def test_cycle_edges_refuse_flat_or_garbled_cycle():
    phase = np.arange(100) / 100
    with pytest.raises(MeasurementError):
        ssd.cycle_edges(phase, np.full(100, 0.35))
    cycle = trapezoid_cycle(phase, 0.2, 0.1)
    cycle[40] = np.nan
    with pytest.raises(MeasurementError):
        ssd.cycle_edges(phase, cycle)
    # two pulses in one cycle
    with pytest.raises(MeasurementError):
        ssd.cycle_edges(phase, trapezoid_cycle((2 * phase) % 1, 0.2, 0.1))


def test_mean_cycle_follows_each_cycle_length():
    period = 250e-12
    rises = np.array([0.0, 1.0, 2.1, 3.0, 4.2]) * period
    time = np.linspace(0, rises[-1], 20001)
    index = np.clip(np.searchsorted(rises, time, side="right") - 1, 0, rises.size - 2)
    phase_of_time = (time - rises[index]) / np.diff(rises)[index]
    wave = trapezoid_cycle(phase_of_time, 0.2, 0.1)
    phase, cycle = ssd.mean_cycle(time, wave, rises, 200)
    assert phase[0] == 0 and phase[-1] == pytest.approx(0.995)
    assert np.max(np.abs(cycle - trapezoid_cycle(phase, 0.2, 0.1))) < 2e-3


def test_mean_cycle_refuses_too_few_or_outside_rises():
    time = np.linspace(0, 1e-9, 101)
    wave = np.sin(2 * np.pi * time / 250e-12)
    with pytest.raises(MeasurementError):
        ssd.mean_cycle(time, wave, [0.0, 250e-12], 100)
    with pytest.raises(MeasurementError):
        ssd.mean_cycle(time, wave, [0.5e-9, 0.75e-9, 1.25e-9], 100)
    with pytest.raises(MeasurementError):
        ssd.mean_cycle(time, wave, [0.5e-9, 0.25e-9, 0.75e-9], 100)


def test_simplified_keeps_the_corners_of_a_trapezoid():
    phase = np.arange(100) / 100
    kept = ssd.simplified(phase, trapezoid_cycle(phase, 0.2, 0.1), 1e-3)
    assert list(phase[kept]) == pytest.approx([0.0, 0.1, 0.45, 0.55, 0.9, 0.99])
    with pytest.raises(MeasurementError):
        ssd.simplified(phase, trapezoid_cycle(phase, 0.2, 0.1), 0.0)


def test_cycle_count_is_whole_at_each_rise():
    rises = ssd.ring_rises([1e-9, 5e-9], [0.0, 10e-12])
    points = ssd.cycle_count(rises, 8e-9)
    times = np.array([time for time, _ in points])
    counts = np.array([count for _, count in points])
    assert times[0] == 0 and counts[0] == pytest.approx(-rises[0] / ssd.RING_PERIOD)
    assert list(counts[1:-1]) == list(range(rises.size))
    assert np.interp(rises[3] + 50e-12, times, counts) == pytest.approx(3.2)
    assert counts[-1] == pytest.approx(rises.size - 1 + (8e-9 - rises[-1]) / ssd.RING_PERIOD)


def test_cycle_count_refuses_bad_rises():
    with pytest.raises(MeasurementError):
        ssd.cycle_count([1e-9, 0.9e-9], 2e-9)
    with pytest.raises(MeasurementError):
        ssd.cycle_count([1e-9, 1.25e-9], 1.1e-9)
    with pytest.raises(MeasurementError):
        ssd.cycle_count([], 1e-9)


def test_cycle_table_closes_on_its_first_value():
    phase = np.arange(4) / 4
    table = ssd.cycle_table(phase, [0.35, 0.7, 0.35, 0.0])
    assert table[-1] == (1.0, 0.35)
    assert len(table) == 5
    with pytest.raises(MeasurementError):
        ssd.cycle_table(phase + 0.1, [0.35, 0.7, 0.35, 0.0])
    with pytest.raises(MeasurementError):
        ssd.cycle_table(phase[::-1], [0.35, 0.7, 0.35, 0.0])


# RING EDGE

def ring_wave(frequency, rise, fall, stop=2e-9, high=0.7):
    """p0 and p5 of a ring at frequency, with p0 rising through high / 2 at time zero."""
    time = np.arange(0, stop, 1e-12)
    phase = (time * frequency) % 1
    return {"time": time, "v(p0)": trapezoid_cycle(phase, rise, fall, high),
            "v(p5)": trapezoid_cycle((phase + 0.5) % 1, rise, fall, high)}


def test_ring_edge_is_scaled_to_four_gigahertz():
    from krasp.benches.sampler import edge_from
    edge = edge_from(ring_wave(3.2e9, 0.2, 0.1), 0.7)
    figures = edge.figures()
    assert figures["ring_run_ghz"] == pytest.approx(3.2, rel=1e-3)
    assert figures["ring_edge_ps"] == pytest.approx(0.16 * 250, abs=0.5)
    assert figures["ring_fall_ps"] == pytest.approx(0.08 * 250, abs=0.5)
    assert figures["ring_swing_v"] == pytest.approx(0.7, abs=1e-3)
    # p5 rises half a cycle after p0
    assert edge.p5[len(edge.phase) // 2] == pytest.approx(0.35, abs=0.01)
    assert edge.p5[0] == pytest.approx(0.35, abs=0.01) and edge.p5[1] < edge.p5[0]


def test_ring_edge_refuses_a_stopped_ring_or_a_stuck_p5():
    from krasp.benches.sampler import edge_from
    wave = ring_wave(3.2e9, 0.2, 0.1)
    stopped = dict(wave, **{"v(p0)": np.where(wave["time"] < 0.9e-9, wave["v(p0)"], 0.0)})
    with pytest.raises(MeasurementError):
        edge_from(stopped, 0.7)
    with pytest.raises(MeasurementError):
        edge_from(dict(wave, **{"v(p5)": np.full(wave["time"].size, 0.35)}), 0.7)


def test_ring_rises_needs_one_delay_per_edge():
    with pytest.raises(MeasurementError):
        ssd.ring_rises([1e-9, 5e-9], [0.0])


# WORST CASES

def test_worst_keeps_sign_in_either_order():
    assert ssd.worst([0.05, -0.14, 0.07]) == -0.14
    assert ssd.worst([-0.14, 0.07, 0.05]) == -0.14
    assert ssd.worst([0.2, -0.1]) == 0.2
    assert ssd.worst([-0.1, 0.2]) == 0.2


def test_worst_refuses_empty_or_garbled():
    with pytest.raises(MeasurementError):
        ssd.worst([])
    with pytest.raises(MeasurementError):
        ssd.worst([0.1, np.nan])


def test_spread_in_either_order():
    assert ssd.spread_pct([0.6, 0.66, 0.63], 0.6) == pytest.approx(10.0)
    assert ssd.spread_pct([0.66, 0.6, 0.63], 0.6) == pytest.approx(10.0)
    with pytest.raises(MeasurementError):
        ssd.spread_pct([0.6, 0.66], 0.0)


def test_ring_edge_between_two_bands_in_either_order():
    from krasp.benches.sampler import edge_from, edge_between
    slow = edge_from(ring_wave(3.2e9, 0.2, 0.1), 0.7)
    fast = edge_from(ring_wave(4.8e9, 0.3, 0.1), 0.7)
    for first, second in ((slow, fast), (fast, slow)):
        edge = edge_between(first, second)
        # halfway in frequency, so halfway between the two cycles; the mean of
        # ramps of 0.2 and 0.3 of a cycle rises from 10 to 90 % in 0.192
        assert np.allclose(edge.p0, (slow.p0 + fast.p0) / 2)
        assert np.allclose(edge.p5, (slow.p5 + fast.p5) / 2)
        assert edge.figures()["ring_edge_ps"] == pytest.approx(0.192 * 250, abs=0.3)
    middle = edge_from(ring_wave(3.6e9, 0.3, 0.1), 0.7)
    # 4.0 GHz lies one span beyond the faster run
    for first, second in ((slow, middle), (middle, slow)):
        beyond = edge_between(first, second)
        assert np.allclose(beyond.p0, 2 * middle.p0 - slow.p0)
        # the figure names the run nearer 4.0 GHz
        assert beyond.figures()["ring_run_ghz"] == pytest.approx(3.6, rel=1e-3)


def test_ring_edge_between_refuses_bands_that_do_not_tune():
    from krasp.benches.sampler import edge_from, edge_between
    slow = edge_from(ring_wave(3.2e9, 0.2, 0.1), 0.7)
    with pytest.raises(MeasurementError):
        edge_between(slow, edge_from(ring_wave(3.205e9, 0.3, 0.1), 0.7))
    with pytest.raises(MeasurementError):
        edge_between(slow, edge_from(ring_wave(3.3e9, 0.3, 0.1), 0.7))
