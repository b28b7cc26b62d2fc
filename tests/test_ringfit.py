import numpy as np
import pytest

from krasp import ringfit
from krasp.measure import MeasurementError

VCTRL = np.linspace(0.2, 0.5, 5)


def ring_waves(freq, stop=2e-9, order=range(10), dt=1e-12):
    """Ten square-ish phases of a ring at freq, p(k) delayed by k tenths of a period."""
    time = np.arange(0.0, stop, dt)
    waves = [None] * 10
    for slot, node in enumerate(order):
        waves[node] = 0.35 + 0.35 * np.sin(2 * np.pi * freq * time - 2 * np.pi * slot / 10)
    return time, waves


# FREQUENCY

def test_frequency_of_ten_phases():
    time, waves = ring_waves(4.0e9)
    assert ringfit.ring_frequency(time, waves, 0.35, 0.5e-9, 2e-9) == pytest.approx(4.0e9, rel=1e-3)


def test_frequency_from_less_than_a_period():
    time, waves = ring_waves(2.0e9)
    assert ringfit.ring_frequency(time, waves, 0.35, 1.0e-9, 1.45e-9) == pytest.approx(2.0e9, rel=1e-2)


def test_swapped_phases_fail():
    order = [0, 1, 2, 3, 4, 5, 6, 7, 9, 8]
    time, waves = ring_waves(4.0e9, order=order)
    with pytest.raises(MeasurementError):
        ringfit.ring_frequency(time, waves, 0.35, 0.5e-9, 2e-9)


def test_reversed_ring_fails():
    time, waves = ring_waves(4.0e9, order=range(9, -1, -1))
    with pytest.raises(MeasurementError):
        ringfit.ring_frequency(time, waves, 0.35, 0.5e-9, 2e-9)


def test_stopped_ring_fails():
    time = np.arange(0.0, 2e-9, 1e-12)
    waves = [np.full(time.size, 0.7 if k < 5 else 0.0) for k in range(10)]
    with pytest.raises(MeasurementError):
        ringfit.ring_frequency(time, waves, 0.35, 0.5e-9, 2e-9)


def test_missing_phase_fails():
    time, waves = ring_waves(4.0e9)
    with pytest.raises(MeasurementError):
        ringfit.ring_frequency(time, waves[:9], 0.35, 0.5e-9, 2e-9)


# CURVES

def test_vctrl_and_slope_on_a_line():
    freq = 3.5 + 2.5 * (VCTRL - 0.2)
    assert ringfit.vctrl_for(VCTRL, freq, 4.0) == pytest.approx(0.4)
    assert ringfit.slope_at(VCTRL, freq, 4.0) == pytest.approx(2.5)


def test_vctrl_extrapolates_out_of_range():
    freq = 3.5 + 2.5 * (VCTRL - 0.2)
    assert ringfit.vctrl_for(VCTRL, freq, 3.25) == pytest.approx(0.1)
    with pytest.raises(MeasurementError):
        ringfit.slope_at(VCTRL, freq, 3.25)


def test_falling_curve_fails():
    with pytest.raises(MeasurementError):
        ringfit.vctrl_for(VCTRL, [4.4, 4.3, 4.2, 4.1, 4.0], 4.2)


def test_garbled_curve_fails():
    with pytest.raises(MeasurementError):
        ringfit.vctrl_for(VCTRL, [3.6, 3.8, float("nan"), 4.2, 4.4], 4.0)
    with pytest.raises(MeasurementError):
        ringfit.vctrl_for(VCTRL, [3.6, 3.8, 4.0], 4.0)


def test_overlap_and_gap():
    lower = [3.0, 3.1, 3.2, 3.3, 3.4]
    wider = [3.2, 3.35, 3.5, 3.65, 3.8]
    # 0.2 of overlap against the narrower span of 0.4
    assert ringfit.overlap_pct(lower, wider) == pytest.approx(50.0)
    gap = [3.6, 3.7, 3.8, 3.9, 4.0]
    assert ringfit.overlap_pct(lower, gap) == pytest.approx(-50.0)


def test_overlap_min_takes_the_worst_pair_in_either_order():
    a = np.array([3.0, 3.1, 3.2, 3.3, 3.4])
    b = a + 0.3
    c = b + 0.1
    assert ringfit.overlap_min_pct([a, b, c]) == pytest.approx(25.0)
    a2, b2, c2 = a, a + 0.1, a + 0.4
    assert ringfit.overlap_min_pct([a2, b2, c2]) == pytest.approx(25.0)


def test_steps_and_fine_span():
    steps = ringfit.step_pct([4.0, 4.2, 4.2 * 1.03])
    assert steps == pytest.approx([5.0, 3.0])
    assert ringfit.fine_span_pct([3.6, 3.8, 4.0, 4.2, 4.4]) == pytest.approx(20.0)


def test_nearest_band_either_side():
    assert ringfit.nearest_band({3: 3.9, 4: 4.2}, 4.0) == 3
    assert ringfit.nearest_band({3: 3.7, 4: 4.05}, 4.0) == 4


# DRIFT

def test_admissible_bands():
    # counts 60.8, 62.4, 64.64, 66.56: best 0.64, so up to 2.64 away is kept
    middle = {0: 3.8, 1: 3.9, 2: 4.04, 3: 4.16}
    assert ringfit.admissible_bands(middle, 4.0) == [1, 2, 3]
    with pytest.raises(MeasurementError):
        ringfit.admissible_bands({}, 4.0)


def test_control_margin():
    assert ringfit.control_margin_pct(0.26, 0.2, 0.5) == pytest.approx(20.0)
    assert ringfit.control_margin_pct(0.47, 0.2, 0.5) == pytest.approx(10.0)
    assert ringfit.control_margin_pct(0.53, 0.2, 0.5) == pytest.approx(-10.0)


def band_curve(centre):
    """A band with 25 % fine span, rising 1 GHz/V times its centre / 4 GHz."""
    return centre * (1.0 + (VCTRL - 0.35) * 0.25 / 0.3)


def test_drift_margin_no_drift():
    bands = {band: band_curve(3.7 + 0.15 * band) for band in range(5)}
    # 4.0 GHz is band 2 at mid-supply, both temperatures alike
    margin, start, end, band = ringfit.drift_margin_pct(VCTRL, {-40: bands, 125: bands}, 4.0)
    assert band == 2
    assert margin == pytest.approx(50.0, abs=0.5)


def test_drift_margin_picks_the_worse_direction():
    cold = {band: band_curve(3.7 + 0.15 * band) for band in range(5)}
    hot = {band: band_curve(0.95 * (3.7 + 0.15 * band)) for band in range(5)}
    margin, start, end, band = ringfit.drift_margin_pct(VCTRL, {-40: cold, 125: hot}, 4.0)
    swapped = ringfit.drift_margin_pct(VCTRL, {125: hot, -40: cold}, 4.0)
    assert swapped[0] == pytest.approx(margin)
    # hot keeps bands 3 and 4 (counts 63.1 and 65.4), and band 4 held cold
    # must come down 7 % of its 25 % span below mid-supply
    held = 0.35 + (4.0 / 4.3 - 1) * 0.3 / 0.25
    expected = 100 * (held - 0.2) / 0.3
    assert (start, end, band) == (125, -40, 4)
    assert margin == pytest.approx(expected, abs=0.5)


def test_drift_margin_negative_when_out_of_reach():
    cold = {band: band_curve(3.7 + 0.15 * band) for band in range(5)}
    hot = {band: band_curve(0.8 * (3.7 + 0.15 * band)) for band in range(5)}
    margin = ringfit.drift_margin_pct(VCTRL, {-40: cold, 125: hot}, 4.0)[0]
    assert margin < 0


def test_drift_margin_needs_the_kept_band_at_both_ends():
    cold = {band: band_curve(3.7 + 0.15 * band) for band in range(5)}
    hot = {band: cold[band] for band in (0, 1)}
    with pytest.raises(MeasurementError):
        ringfit.drift_margin_pct(VCTRL, {-40: cold, 125: hot}, 4.0)
    with pytest.raises(MeasurementError):
        ringfit.drift_margin_pct(VCTRL, {-40: cold}, 4.0)


def test_staircase_steps_each_hold_after_the_first():
    text = ringfit.staircase([0.2, 0.3, 0.4], 1e-9, 0.5e-9, 20e-12)
    assert text == "pwl(0 0.2 1e-09 0.2 1.02e-09 0.3 1.5e-09 0.3 1.52e-09 0.4)"


def test_staircase_windows_follow_the_steps():
    spans = ringfit.staircase_windows(3, 1e-9, 0.5e-9, 0.4e-9, 0.2e-9)
    flat = [edge for span in spans for edge in span]
    assert flat == pytest.approx([0.4e-9, 1e-9, 1.2e-9, 1.5e-9, 1.7e-9, 2e-9])


# HALF SETTLING

KICK = 1.2e-9
PERIOD = 250e-12


def kicked_waves(tau, amplitude=3e-12, stop=None, dt=0.5e-12):
    """Ten phases at 4 GHz whose second half is shifted by a decaying offset after KICK."""
    stop = KICK + 12 * tau * PERIOD + 1e-9 if stop is None else stop
    time = np.arange(0.0, stop, dt)
    excess = np.where(time > KICK, amplitude * np.exp(-(time - KICK) / (tau * PERIOD)), 0.0)
    waves = []
    for node in range(10):
        shift = excess if node >= 5 else 0.0
        waves.append(0.35 + 0.35 * np.sin(2 * np.pi * (time - shift) / PERIOD
                                           - 2 * np.pi * node / 10))
    return time, waves


def settle_of(time, waves):
    times, offsets, keys = ringfit.half_offsets(time, waves, 0.35, PERIOD)
    return ringfit.half_settle_cycles(times, offsets, keys, KICK - 50e-12, KICK, PERIOD)


@pytest.mark.parametrize("tau", [0.4, 1.5])
def test_half_settle_known_time_constant(tau):
    assert settle_of(*kicked_waves(tau)) == pytest.approx(tau, rel=0.02)


def test_half_settle_tells_a_factor_of_two():
    assert settle_of(*kicked_waves(1.0)) < 0.6 * settle_of(*kicked_waves(2.0))


def test_half_offsets_are_zero_in_antiphase():
    time, waves = ring_waves(4.0e9)
    _, offsets, keys = ringfit.half_offsets(time, waves, 0.35, PERIOD)
    assert np.max(np.abs(offsets)) < 0.05e-12
    assert set(keys) == set(range(10))


def test_half_settle_without_kick_fails():
    time, waves = kicked_waves(1.0, amplitude=0.0)
    with pytest.raises(MeasurementError):
        settle_of(time, waves)


def test_half_settle_that_never_ends_fails():
    time, waves = kicked_waves(30.0, stop=KICK + 2e-9)
    with pytest.raises(MeasurementError):
        settle_of(time, waves)


def test_half_settle_garbled_input_fails():
    time, waves = kicked_waves(1.0)
    with pytest.raises(MeasurementError):
        ringfit.half_offsets(time, waves[:9], 0.35, PERIOD)
    times, offsets, keys = ringfit.half_offsets(time, waves, 0.35, PERIOD)
    offsets[3] = np.nan
    with pytest.raises(MeasurementError):
        ringfit.half_settle_cycles(times, offsets, keys, KICK - 50e-12, KICK, PERIOD)
    with pytest.raises(MeasurementError):
        ringfit.half_settle_cycles(times, offsets[:-1], keys, KICK - 50e-12, KICK, PERIOD)


def _loaded_staircase(load, coupling, levels, first, hold, ramp, period=250e-12):
    """A ring period of 250 ps, vctrl stepped by a staircase, and the source's current
    for a load plus a coupling that repeats with each ring period."""
    time = np.arange(0.0, first + hold * (len(levels) - 1), 0.5e-12)
    vctrl = np.interp(time, *zip(*[(0.0, levels[0])] + [
        point for index, (previous, level) in enumerate(zip(levels[:-1], levels[1:]))
        for point in ((first + index * hold, previous), (first + index * hold + ramp, level))]))
    p0 = 0.35 + 0.35 * np.sin(2 * np.pi * time / period)
    into = load * np.gradient(vctrl, time) + coupling * np.cos(2 * np.pi * time / period)
    return time, -into, p0


def test_control_load_reads_the_step_charge():
    levels = [0.30, 0.33, 0.36, 0.39]
    time, current, p0 = _loaded_staircase(120e-15, 20e-6, levels, 0.85e-9, 0.55e-9, 20e-12)
    loads = ringfit.control_load(time, current, p0, 0.35, levels, 0.85e-9, 0.55e-9, 50e-12)
    assert loads == pytest.approx([120e-15] * 3, rel=0.01)


def test_control_load_needs_a_whole_period_each_side():
    levels = [0.30, 0.33]
    time, current, p0 = _loaded_staircase(120e-15, 0.0, levels, 0.3e-9, 0.3e-9, 20e-12)
    with pytest.raises(MeasurementError, match="whole ring period"):
        ringfit.control_load(time, current, p0, 0.35, levels, 0.3e-9, 0.3e-9, 0.1e-9)
