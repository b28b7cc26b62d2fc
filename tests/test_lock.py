import numpy as np
import pytest

from krasp import lock
from krasp.measure import MeasurementError

T_REF = 4e-9
T_RING = T_REF / 16
SLOPE = -40e-3 / 1e-12


def run(errors_ps, offset_ps=20.0, extra_edge_cycle=None):
    """Edges of a ring whose p0 crossing sits errors_ps off the lock point."""
    cycles = len(errors_ps)
    ref = 1e-9 + T_REF * np.arange(cycles)
    edges = []
    for k in range(cycles):
        start = ref[k] + (offset_ps + errors_ps[k]) * 1e-12
        edges.extend(start + T_RING * np.arange(16))
        if k == extra_edge_cycle:
            edges.append(start + 0.5 * T_RING)
    held = SLOPE * np.asarray(errors_ps) * 1e-12
    return ref, np.sort(edges), held


def settled_run(mean=0.5):
    errors = np.concatenate([6 * np.exp(-np.arange(40) / 6), np.full(20, 0.0), 6 * np.exp(-np.arange(30) / 6)])
    return errors + mean


def judge(errors, **kwargs):
    ref, edges, held = run(errors, **kwargs)
    return lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(40, 60), 10.0, 60, 30)


def test_locked_run_passes_and_finds_offset():
    report = judge(settled_run(0.0))
    assert report.locked == 1
    assert report.offset_ps == pytest.approx(20.0, abs=0.01)
    assert report.errors_ps[0] == pytest.approx(6.0, abs=0.01)


def test_offset_sign_follows_held_slope():
    ref, edges, held = run(settled_run(0.0), offset_ps=-15.0)
    report = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(40, 60), 10.0, 60, 30)
    assert report.offset_ps == pytest.approx(-15.0, abs=0.01)


def test_extra_ring_cycle_fails():
    report = judge(settled_run(0.0), extra_edge_cycle=45)
    assert report.counts_ok == 0 and report.locked == 0


def test_wandering_phase_fails():
    errors = settled_run(0.0)
    errors[50] += 3.0
    report = judge(errors)
    assert report.error_spread_ps == pytest.approx(3.0, abs=0.2)
    assert report.locked == 0


def test_unsettled_after_step_fails():
    errors = settled_run(0.0)
    errors[80:] += 4.0
    assert judge(errors).settled_after_step == 0


def test_vctrl_out_of_range_fails_either_side():
    ref, edges, held = run(settled_run(0.0))
    for low, high in ((0.1, 0.4), (0.3, 0.6)):
        report = lock.judge(ref, edges, held, low, high, (0.2, 0.5), slice(40, 60), 10.0, 60, 30)
        assert report.vctrl_ok == 0 and report.locked == 0


def test_mismatched_inputs_fail():
    ref, edges, held = run(settled_run(0.0))
    with pytest.raises(MeasurementError):
        lock.judge(ref, edges, held[:-1], 0.3, 0.4, (0.2, 0.5), slice(40, 60), 10.0, 60, 30)
    with pytest.raises(MeasurementError):
        lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(40, 70), 10.0, 60, 30)
    with pytest.raises(MeasurementError):
        lock.lock_point(np.zeros(10), np.zeros(10))


def test_edges_on_the_reference_are_counted_once():
    errors = settled_run(0.0)
    ref, edges, held = run(errors, offset_ps=0.0)
    edges = edges - 0.01e-12
    report = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(40, 60), 10.0, 60, 30)
    assert report.counts_ok == 1


def test_mean_outside_linear_range_fails():
    report = judge(settled_run(0.0) + 12.0)
    assert report.error_mean_ps == pytest.approx(12.0, abs=0.01)
    assert report.locked == 0


def saturating(offsets_ps, zero_ps, slope=-32e-3, limit=0.6):
    return np.clip(slope * (np.asarray(offsets_ps) - zero_ps), -limit, limit)


def test_probe_lock_point_ignores_saturated_ends():
    offsets = np.arange(-20, 21, 10) + 13.0
    held = saturating(offsets, 17.0)
    found = lock.lock_point_linear(offsets * 1e-12, held)
    assert found == pytest.approx(17e-12, abs=0.01e-12)
    mirrored = lock.lock_point_linear(offsets[::-1] * 1e-12, held[::-1])
    assert mirrored == pytest.approx(17e-12, abs=0.01e-12)


def test_probe_that_misses_the_lock_point_fails():
    offsets = np.arange(-20, 21, 10) + 13.0
    with pytest.raises(MeasurementError):
        lock.lock_point_linear(offsets * 1e-12, saturating(offsets, 80.0))
    with pytest.raises(MeasurementError):
        lock.lock_point_linear(offsets * 1e-12, saturating(offsets, 17.0)[:-1])


def test_probe_past_the_lock_point_uses_the_gain():
    offsets = np.arange(-20, 21, 10) + 13.0
    # slope -32 mV/ps, so the gain is 3.2e10 V/s
    held = saturating(offsets, 36.0)
    found = lock.lock_point_from_probe(offsets * 1e-12, held, 3.2e10)
    assert found == pytest.approx(36e-12, abs=0.01e-12)
    assert lock.lock_point_from_probe(offsets[::-1] * 1e-12, held[::-1], 3.2e10) == pytest.approx(36e-12, abs=0.01e-12)
    # half the gain puts the lock point twice as far from the nearest sample
    assert lock.lock_point_from_probe(offsets * 1e-12, held, 1.6e10) == pytest.approx(39e-12, abs=0.01e-12)
    crossing = saturating(offsets, 17.0)
    assert lock.lock_point_from_probe(offsets * 1e-12, crossing, 3.2e10) == pytest.approx(17e-12, abs=0.01e-12)
    with pytest.raises(MeasurementError):
        lock.lock_point_from_probe(offsets * 1e-12, saturating(offsets, 80.0), 3.2e10)
    with pytest.raises(MeasurementError):
        lock.lock_point_from_probe(offsets * 1e-12, held, float("nan"))


# LINEAR RANGE OF THE CORNER

def test_mean_is_held_to_the_corners_linear_range():
    ref, edges, held = run(settled_run(0.0) + 9.0)
    wide = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(40, 60), 13.8, 60, 30)
    narrow = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(40, 60), 7.9, 60, 30)
    assert wide.locked == 1 and narrow.locked == 0


def test_unusable_linear_range_fails():
    ref, edges, held = run(settled_run(0.0))
    for value in (0.0, -5.0, float("nan")):
        with pytest.raises(MeasurementError):
            lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(40, 60), value, 60, 30)


def test_window_without_step():
    errors = np.concatenate([6 * np.exp(-np.arange(12) / 3), np.full(21, 0.4)])
    ref, edges, held = run(errors)
    report = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(12, 32), 10.0)
    assert report.locked == 1 and report.settled_after_step == 1
    assert report.error_mean_ps == pytest.approx(0.4, abs=0.01)
    with pytest.raises(MeasurementError):
        lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(12, 33), 10.0)


def test_still_run_takes_its_lock_point_from_the_gain():
    errors = np.full(33, 0.8)
    ref, edges, held = run(errors)
    with pytest.raises(MeasurementError):
        lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(12, 32), 10.0)
    report = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(12, 32), 10.0, kss=-SLOPE)
    assert report.offset_ps == pytest.approx(20.0, abs=0.01)
    assert report.error_mean_ps == pytest.approx(0.8, abs=0.01)
    # half the gain doubles the distance read from the held samples
    half = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(12, 32), 10.0,
                      kss=-SLOPE / 2)
    assert half.error_mean_ps == pytest.approx(1.6, abs=0.01)
    for kss in (0.0, -1.0, float("nan")):
        with pytest.raises(MeasurementError):
            lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(12, 32), 10.0, kss=kss)


def test_moving_run_ignores_the_gain():
    errors = np.concatenate([6 * np.exp(-np.arange(12) / 3), np.full(21, 0.4)])
    ref, edges, held = run(errors)
    report = lock.judge(ref, edges, held, 0.3, 0.4, (0.2, 0.5), slice(12, 32), 10.0,
                        kss=-SLOPE * 3)
    assert report.offset_ps == pytest.approx(20.0, abs=0.01)


# STEP FROM LOCK

def step_case(response_ps, before_ps=0.5, step_ps=6.0, extra_edge_cycle=None):
    """Ten cycles started in lock, the reference step_ps late from the first edge."""
    errors = before_ps + np.asarray(response_ps, dtype=float)
    ref, edges, held = run(np.concatenate([errors, [errors[-1]]]),
                           extra_edge_cycle=extra_edge_cycle)
    return lock.judge_step(ref, edges, held[:-1], step_ps * 1e-12, -SLOPE)


def decaying(step_ps=6.0, cycles=10, tau=4.0):
    return -step_ps * np.exp(-np.arange(cycles) / tau)


def test_step_response_is_read_from_lock():
    report = step_case(decaying())
    assert report.counts_ok == 1 and report.corrected == 1
    assert report.response_ps == pytest.approx(decaying(), abs=0.01)
    assert report.errors_ps[0] == pytest.approx(-5.5, abs=0.01)


def test_dead_pump_is_not_a_correction():
    report = step_case(np.full(10, -6.0))
    assert report.corrected == 0
    assert report.errors_ps == pytest.approx(np.full(10, -5.5), abs=0.01)


def test_wrong_sign_is_not_a_correction():
    assert step_case(-6.0 * np.exp(np.arange(10) / 8)).corrected == 0


def test_step_the_other_way():
    report = step_case(-decaying(), step_ps=-6.0)
    assert report.corrected == 1
    assert report.response_ps[0] == pytest.approx(6.0, abs=0.01)
    assert step_case(decaying(), step_ps=-6.0).corrected == 0


def test_slipped_cycle_fails_the_count():
    report = step_case(decaying(), extra_edge_cycle=4)
    assert report.counts_ok == 0
    assert list(report.counts).count(17) == 1


def test_step_inputs_must_match():
    ref, edges, held = run(np.full(11, 0.5))
    with pytest.raises(MeasurementError):
        lock.judge_step(ref, edges, held, 6e-12, -SLOPE)
    with pytest.raises(MeasurementError):
        lock.judge_step(ref, edges, held[:-1], 0.0, -SLOPE)
    with pytest.raises(MeasurementError):
        lock.judge_step(ref, edges, held[:-1], 6e-12, 0.0)


# MODEL AGREEMENT

def test_model_error_is_the_worst_edge():
    response = decaying()
    model = (0.8 + decaying(tau=4.0)) * 1e-12
    model[7] += 0.9e-12
    assert lock.model_error_pct(response, model, 6e-12) == pytest.approx(15.0, abs=0.01)
    model[2] -= 1.2e-12
    assert lock.model_error_pct(response, model, 6e-12) == pytest.approx(20.0, abs=0.01)


def test_model_error_catches_half_the_gain():
    fast = decaying(tau=2.0)
    slow = decaying(tau=4.0) * 1e-12
    assert lock.model_error_pct(fast, slow, 6e-12) > 20.0
    assert lock.model_error_pct(slow * 1e12, fast * 1e-12, 6e-12) > 20.0


def test_model_error_needs_matching_responses():
    with pytest.raises(MeasurementError):
        lock.model_error_pct(decaying(), decaying()[:-1] * 1e-12, 6e-12)
    with pytest.raises(MeasurementError):
        lock.model_error_pct(decaying(), np.full(10, np.nan), 6e-12)


def test_correction_needs_the_right_sign_and_a_quarter_of_the_step():
    # a reference 6 ps later shows as -6 ps at its first edge
    assert lock.correction([-6.0, -4.0, -2.0, -1.0], 6.0) == 1
    assert lock.correction([-6.0, -5.5, -5.0, -4.6], 6.0) == 0   # sheds under a quarter
    assert lock.correction([-6.0, -7.0, -8.0, -9.0], 6.0) == 0   # moves away
    with pytest.raises(MeasurementError):
        lock.correction([-6.0], 6.0)
