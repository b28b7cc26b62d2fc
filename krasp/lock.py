"""Lock test of a closed-loop run, from its edge times and held samples."""

from dataclasses import dataclass

import numpy as np

from krasp.measure import MeasurementError, edges_per_interval, nearest_offsets, paired

PER_CYCLE = 16
TOLERANCE_PS = 2.0
LINEAR_RANGE_PS = 10.0
SETTLED_CYCLES = 10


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


def lock_point(offsets, held, span=15e-12):
    """Tap-to-reference offset at which the held difference is zero.

    A straight line is fitted to the held difference against the offset,
    over the samples within span of the median offset, which keeps the fit
    inside the sampler's linear range.
    """
    offsets, held = paired(offsets, held, 3, "offsets and held samples")
    use = np.abs(offsets - np.median(offsets)) <= span
    if use.sum() < 3 or np.ptp(offsets[use]) < 1e-12:
        raise MeasurementError("too little spread of phase error to find the lock point")
    slope, intercept = np.polyfit(offsets[use], held[use], 1)
    if slope == 0:
        raise MeasurementError("held difference does not move with phase")
    return -intercept / slope


def judge(ref_marks, tap_edges, held, vctrl_low, vctrl_high, control_range,
          window, step_index, after_step):
    """Lock verdict of a run.

    ref_marks are the reference edges, held the sampler's held difference
    after each of them. window is a slice of reference cycles before the
    step, step_index the first cycle with the moved reference, after_step
    the number of cycles run after it. vctrl_low and vctrl_high bound
    vctrl over the window.
    """
    ref_marks = np.asarray(ref_marks, dtype=float)
    held = np.asarray(held, dtype=float)
    if held.shape != ref_marks.shape:
        raise MeasurementError("one held sample per reference edge is needed")
    if window.stop > step_index or step_index + after_step > ref_marks.size:
        raise MeasurementError("window and step do not fit the run")
    offsets = nearest_offsets(tap_edges, ref_marks)
    zero = lock_point(offsets, held)
    errors = (offsets - zero) * 1e12

    # count between points half a ring period off the lock point, so that an
    # edge sitting on a reference edge is never split between two cycles
    half_period = np.median(np.diff(ref_marks)) / PER_CYCLE / 2
    marks = ref_marks[window.start:window.stop + 1] + zero + half_period
    counts = edges_per_interval(tap_edges, marks)
    counts_ok = int(np.all(counts == PER_CYCLE))

    inside = errors[window]
    mean = float(np.mean(inside))
    spread = float(np.max(np.abs(inside - mean)))

    tail = errors[step_index + after_step - SETTLED_CYCLES:step_index + after_step]
    settled = int(np.all(np.abs(tail - mean) <= TOLERANCE_PS))

    low, high = control_range
    vctrl_ok = int(low <= vctrl_low and vctrl_high <= high)

    locked = int(counts_ok and spread <= TOLERANCE_PS and abs(mean) <= LINEAR_RANGE_PS
                 and settled and vctrl_ok)
    return LockReport(locked, counts_ok, mean, spread, settled, vctrl_ok, zero * 1e12, errors)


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
