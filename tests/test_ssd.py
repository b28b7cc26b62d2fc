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


def test_trapezoid_complement_crosses_together():
    rises = ssd.ring_rises([1e-9], [0.0])
    high = ssd.trapezoid(rises, 30e-12, 0.7)
    low = ssd.trapezoid(rises, 30e-12, 0.7, invert=True)
    time = np.array([point[0] for point in high])
    assert np.allclose([point[0] for point in low], time)
    assert np.allclose([a[1] + b[1] for a, b in zip(high, low)], 0.7)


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
