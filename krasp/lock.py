"""Lock test of a closed-loop run, from its edge times and held samples."""

from dataclasses import dataclass

import numpy as np

from krasp.measure import MeasurementError, edges_per_interval, nearest_offsets, paired

PER_CYCLE = 16
TOLERANCE_PS = 2.0
MIN_SPREAD = 1e-12          # s of phase movement that a lock point fit needs
SETTLED_CYCLES = 10
# share of a reference step that the ten transistor cycles must have removed
MIN_CORRECTION = 0.25


@dataclass
class LockReport:
    locked: int
    counts_ok: int
    error_mean_ps: float
    error_spread_ps: float
    settled_after_step: int
    vctrl_ok: int
    offset_ps: float
    errors_ps: np.ndarray


@dataclass
class StepReport:
    counts_ok: int
    corrected: int
    offset_ps: float
    errors_ps: np.ndarray
    response_ps: np.ndarray
    counts: np.ndarray


def lock_point(offsets, held, span=15e-12):
    """Tap-to-reference offset at which the held difference is zero.

    A straight line is fitted to the held difference against the offset,
    over the samples within span of the median offset, which keeps the fit
    inside the sampler's linear range.
    """
    offsets, held = paired(offsets, held, 3, "offsets and held samples")
    use = np.abs(offsets - np.median(offsets)) <= span
    if use.sum() < 3 or np.ptp(offsets[use]) < MIN_SPREAD:
        raise MeasurementError("too little spread of phase error to find the lock point")
    slope, intercept = np.polyfit(offsets[use], held[use], 1)
    if slope == 0:
        raise MeasurementError("held difference does not move with phase")
    return -intercept / slope


def lock_point_or_gain(offsets, held, kss=None):
    """Lock point from the run's own held samples, or from the sampler's gain kss
    (V/s, held = -kss * (offset - lock point)) when the phase barely moved.

    Without kss a run that did not move fails.
    """
    offsets, held = paired(offsets, held, 3, "offsets and held samples")
    if kss is None or np.ptp(offsets) >= MIN_SPREAD:
        return lock_point(offsets, held)
    if not (np.isfinite(kss) and kss > 0):
        raise MeasurementError(f"sampler gain {kss!r} V/s is unusable")
    return float(np.mean(offsets + held / kss))


def cycle_counts(ref_marks, tap_edges, zero):
    """Ring edges in each reference cycle.

    The count runs between points half a ring period off the lock point, so
    that an edge sitting on a reference edge is never split between two cycles.
    """
    ref_marks = np.asarray(ref_marks, dtype=float)
    half_period = np.median(np.diff(ref_marks)) / PER_CYCLE / 2
    return edges_per_interval(tap_edges, ref_marks + zero + half_period)


def judge(ref_marks, tap_edges, held, vctrl_low, vctrl_high, control_range,
          window, linear_range_ps, step_index=None, after_step=0, kss=None):
    """Lock verdict of a run.

    ref_marks are the reference edges, held the sampler's held difference
    after each of them. window is a slice of reference cycles, and the mean
    phase error over it must lie within linear_range_ps, the sampler's
    measured linear range at the corner. step_index is the first cycle with
    a moved reference, or None for a run without a step, and after_step the
    number of cycles run after it. vctrl_low and vctrl_high bound vctrl over
    the window. With kss (V/s) a run whose phase barely moved takes its lock
    point from the sampler's gain (lock_point_or_gain).
    """
    ref_marks = np.asarray(ref_marks, dtype=float)
    held = np.asarray(held, dtype=float)
    if held.shape != ref_marks.shape:
        raise MeasurementError("one held sample per reference edge is needed")
    if not (np.isfinite(linear_range_ps) and linear_range_ps > 0):
        raise MeasurementError(f"linear range {linear_range_ps!r} ps is unusable")
    end = ref_marks.size if step_index is None else step_index
    if window.stop >= ref_marks.size or window.stop > end:
        raise MeasurementError("window does not fit the run")
    if step_index is not None and step_index + after_step > ref_marks.size:
        raise MeasurementError("step does not fit the run")
    offsets = nearest_offsets(tap_edges, ref_marks)
    zero = lock_point_or_gain(offsets, held, kss)
    errors = (offsets - zero) * 1e12

    counts = cycle_counts(ref_marks[window.start:window.stop + 1], tap_edges, zero)
    counts_ok = int(np.all(counts == PER_CYCLE))

    inside = errors[window]
    mean = float(np.mean(inside))
    spread = float(np.max(np.abs(inside - mean)))

    settled = 1
    if step_index is not None:
        tail = errors[step_index + after_step - SETTLED_CYCLES:step_index + after_step]
        settled = int(np.all(np.abs(tail - mean) <= TOLERANCE_PS))

    low, high = control_range
    vctrl_ok = int(low <= vctrl_low and vctrl_high <= high)

    locked = int(counts_ok and spread <= TOLERANCE_PS and abs(mean) <= linear_range_ps
                 and settled and vctrl_ok)
    return LockReport(locked, counts_ok, mean, spread, settled, vctrl_ok, zero * 1e12, errors)


def judge_step(ref_marks, tap_edges, held, step, kss):
    """Count and correction of a run that starts in lock with a reference step.

    ref_marks holds one more edge than the cycles judged, held one sample
    after each judged edge, and step is the reference's move at the first
    edge (s, positive when it comes later). The response at each edge is the
    phase error less the error that edge would have shown without the step.
    The correction is right when the response has moved back towards zero
    and has shed at least MIN_CORRECTION of the step by the last edge.

    The lock point is fitted to the run's own held samples. A loop that does
    not move gives them no spread, so its lock point then comes from the
    sampler's gain kss (V/s), where held = -kss * (offset - lock point).
    """
    ref_marks = np.asarray(ref_marks, dtype=float)
    held = np.asarray(held, dtype=float)
    cycles = ref_marks.size - 1
    if cycles < 3 or held.shape != (cycles,):
        raise MeasurementError("one held sample per judged edge and one closing edge needed")
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError(f"step {step!r} is unusable")
    if not (np.isfinite(kss) and kss > 0):
        raise MeasurementError(f"sampler gain {kss!r} V/s is unusable")
    offsets = nearest_offsets(tap_edges, ref_marks[:-1])
    zero = lock_point_or_gain(offsets, held, kss)
    errors = (offsets - zero) * 1e12
    step_ps = step * 1e12
    response = errors - (errors[0] + step_ps)

    counts = cycle_counts(ref_marks, tap_edges, zero)
    counts_ok = int(np.all(counts == PER_CYCLE))
    return StepReport(counts_ok, correction(response, step_ps), zero * 1e12, errors, response,
                      counts)


def correction(response_ps, step_ps):
    """1 when a step response has moved back towards zero and has shed at least
    MIN_CORRECTION of the step by its last edge."""
    response_ps = np.asarray(response_ps, dtype=float)
    if response_ps.ndim != 1 or response_ps.size < 2 or not np.all(np.isfinite(response_ps)):
        raise MeasurementError("a step response needs two finite edges at least")
    moved_back = (response_ps[-1] - response_ps[0]) * np.sign(step_ps) > 0
    shed = abs(response_ps[-1]) <= (1 - MIN_CORRECTION) * abs(step_ps)
    return int(moved_back and shed)


def model_error_pct(response_ps, model_errors, step):
    """Largest difference per edge between two step responses, in percent of the step.

    response_ps is the transistor response to the step, per edge (the loop
    bench takes the step run less a run without the step). model_errors are
    the model's phase errors (s) at the same edges, from the model's own lock,
    and are referred to the error the first edge would have shown without the
    step, as the transistor response is.
    """
    response_ps = np.asarray(response_ps, dtype=float)
    model_errors = np.asarray(model_errors, dtype=float)
    if response_ps.ndim != 1 or response_ps.shape != model_errors.shape or response_ps.size < 2:
        raise MeasurementError("responses must be 1-D and of one length")
    if not (np.all(np.isfinite(response_ps)) and np.all(np.isfinite(model_errors))):
        raise MeasurementError("a response holds a value that is not finite")
    if not (np.isfinite(step) and step != 0):
        raise MeasurementError(f"step {step!r} is unusable")
    model_ps = (model_errors - (model_errors[0] + step)) * 1e12
    return float(np.max(np.abs(response_ps - model_ps)) / abs(step * 1e12) * 100)


def lock_point_linear(offsets, held, share=0.6):
    """Lock point from a probe sweep that reaches into the sampler's saturation.

    Only samples whose held difference stays under share of the largest one
    are fitted, which keeps the saturated ends out of the line.
    """
    offsets, held = paired(offsets, held, 3, "offsets and held samples")
    use = np.abs(held) < share * np.max(np.abs(held))
    if use.sum() < 2:
        raise MeasurementError("fewer than two probe samples in the sampler's linear range")
    if np.sign(held.min()) == np.sign(held.max()):
        raise MeasurementError("probe sweep does not cross the lock point")
    slope, intercept = np.polyfit(offsets[use], held[use], 1)
    if slope == 0:
        raise MeasurementError("held difference does not move with phase")
    return -intercept / slope


def lock_point_from_probe(offsets, held, kss, share=0.6):
    """Lock point from a probe sweep, or from its sample nearest the lock point and
    the sampler's gain kss (V/s) when the sweep stays on one side of it.

    That sample must lie in the linear part, under share of the largest held
    difference, or the sweep has missed the lock point by too much and fails.
    """
    offsets, held = paired(offsets, held, 3, "offsets and held samples")
    if np.sign(held.min()) != np.sign(held.max()):
        return lock_point_linear(offsets, held, share)
    if not (np.isfinite(kss) and kss > 0):
        raise MeasurementError(f"sampler gain {kss!r} V/s is unusable")
    nearest = int(np.argmin(np.abs(held)))
    if abs(held[nearest]) >= share * np.max(np.abs(held)):
        raise MeasurementError("probe sweep ends too far from the lock point")
    return float(offsets[nearest] + held[nearest] / kss)
