import numpy as np
import pytest

from krasp import phasemeas
from krasp.measure import MeasurementError

T = 250e-12
S = T / 10


def edges(cycles=5, offsets=None, first=1e-9):
    offsets = np.zeros(10) if offsets is None else np.asarray(offsets)
    return [first + k * S + offsets[k] + T * np.arange(cycles) for k in range(10)]


def test_known_edges_give_their_spacings():
    offsets = np.zeros(10)
    offsets[3] = 2e-12
    table, following = phasemeas.cycle_edges(edges(offsets=offsets), 0.9e-9, 4)
    gaps = phasemeas.spacings(table, following)
    assert gaps.shape == (4, 10)
    assert gaps[:, 2] == pytest.approx(S + 2e-12)
    assert gaps[:, 3] == pytest.approx(S - 2e-12)
    assert gaps[:, 9] == pytest.approx(S)
    deviation, where = phasemeas.worst_deviation(gaps, S)
    assert abs(deviation) == pytest.approx(2e-12)
    assert where[1] in (2, 3)


def test_worst_is_picked_in_both_orders():
    early = np.array([[S - 3e-12, S + 1e-12]])
    late = np.array([[S + 1e-12, S - 3e-12]])
    for values in (early, late):
        deviation, _ = phasemeas.worst_deviation(values, S)
        assert deviation == pytest.approx(-3e-12)
    assert phasemeas.worst_seed({4: 1e-12, 9: -3e-12, 2: 2e-12}) == 9
    assert phasemeas.worst_seed({9: -3e-12, 4: 1e-12}) == 9


def test_swapped_edge_fails():
    offsets = np.zeros(10)
    offsets[5] = -1.2 * S          # p5 before p4
    with pytest.raises(MeasurementError, match="order"):
        phasemeas.cycle_edges(edges(offsets=offsets), 0.9e-9, 4)


def test_missing_edges_fail():
    rises = edges()
    rises[6] = rises[6][[0, 2, 3, 4]]
    with pytest.raises(MeasurementError, match="phase 6"):
        phasemeas.cycle_edges(rises, 0.9e-9, 4)
    with pytest.raises(MeasurementError, match="p0"):
        phasemeas.cycle_edges(edges(cycles=3), 0.9e-9, 4)
    with pytest.raises(MeasurementError):
        phasemeas.cycle_edges(edges()[:9], 0.9e-9, 4)
    with pytest.raises(MeasurementError):
        phasemeas.worst_seed({})


def test_duty_error_of_a_square_wave():
    t = np.linspace(0, 2e-9, 20001)
    high = 0.55
    wave = np.where(np.mod(t, T) < high * T, 0.7, 0.0)
    errors = phasemeas.duty_errors(t, [wave], 0.35, 0.1e-9, 4)
    assert errors[0] == pytest.approx(0.05, abs=2e-3)
    with pytest.raises(MeasurementError):
        phasemeas.duty_errors(t, [np.zeros_like(t)], 0.35, 0.1e-9, 4)
