import numpy as np
import pytest

from krasp import measure
from krasp.measure import MeasurementError


def square(frequency, duration, step=0.5e-12, delay=0.0, vdd=0.7, rise=20e-12):
    time = np.arange(0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    period = 1 / frequency
    ramp = np.clip(phase * period / rise, 0, 1) - np.clip((phase * period - period / 2) / rise, 0, 1)
    return time, vdd * ramp


def test_crossings_rise_and_fall_are_not_swapped():
    time, value = square(4e9, 2e-9, delay=10e-12)
    rise = measure.crossings(time, value, 0.35, "rise")
    fall = measure.crossings(time, value, 0.35, "fall")
    assert rise[0] == pytest.approx(20e-12, abs=0.1e-12)
    assert fall[0] == pytest.approx(145e-12, abs=0.1e-12)
    assert np.all(np.diff(rise) == pytest.approx(250e-12, abs=1e-15))


def test_frequency_not_off_by_two():
    time, value = square(4e9, 3e-9)
    edges = measure.crossings(time, value, 0.35, "rise")
    assert measure.frequency(edges) == pytest.approx(4e9, rel=1e-6)
    both = measure.crossings(time, value, 0.35, "both")
    assert measure.frequency(both) == pytest.approx(8e9, rel=1e-6)


def test_frequency_needs_edges():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-9, 2e-9])


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)


def test_supply_power_sign_and_window():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert measure.supply_power(time, current, 0.7, 6e-9, 9e-9) == pytest.approx(2.1e-3)
    assert measure.supply_power(time, current, 0.7, 1e-9, 4e-9) == pytest.approx(0.7e-3)
    with pytest.raises(MeasurementError):
        measure.supply_power(time, current, 0.7, 9e-9, 11e-9)


def test_edges_per_interval():
    edges = np.arange(0, 100) * 0.25e-9 + 0.01e-9
    marks = np.array([0, 4e-9, 8e-9, 12.25e-9])
    assert list(measure.edges_per_interval(edges, marks)) == [16, 16, 17]


def test_nearest_offsets_sign():
    edges = np.array([1.0, 2.0, 3.0])
    assert measure.nearest_offsets(edges, [1.9, 2.2]) == pytest.approx([0.1, -0.2])


def test_spur_of_known_modulation():
    f_out, per_cycle, cycles = 4e9, 16, 20
    count = np.arange(per_cycle * cycles)
    amplitude = 0.2e-12
    edges = count / f_out + amplitude * np.sin(2 * np.pi * count / per_cycle)
    beta = 2 * np.pi * f_out * amplitude
    expected = 20 * np.log10(beta / 2)
    assert measure.reference_spur_dbc(edges, per_cycle, f_out) == pytest.approx(expected, abs=0.05)
    larger = count / f_out + 2 * amplitude * np.sin(2 * np.pi * count / per_cycle)
    assert measure.reference_spur_dbc(larger, per_cycle, f_out) == pytest.approx(expected + 6.02, abs=0.05)


def test_spur_needs_two_cycles():
    with pytest.raises(MeasurementError):
        measure.reference_spur_dbc(np.arange(20) / 4e9, 16, 4e9)


def test_paired_refuses_mismatch_short_and_nan():
    first, second = measure.paired([1, 2, 3], [4, 5, 6], 3)
    assert first.dtype == float and list(second) == [4, 5, 6]
    with pytest.raises(MeasurementError):
        measure.paired([1, 2, 3], [4, 5], 2)
    with pytest.raises(MeasurementError):
        measure.paired([1, 2], [4, 5], 3)
    with pytest.raises(MeasurementError):
        measure.paired([1, np.inf, 3], [4, 5, 6], 3)
