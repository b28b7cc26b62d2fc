"""Spacing and duty cycle of the ten buffered phases from their edge times."""

import numpy as np

from krasp.measure import MeasurementError, crossings

PHASES = 10


def cycle_edges(rises, start, cycles):
    """Rising edges of p0..p9 in order for whole cycles from the first p0 edge after start.

    rises[k] holds the rising edges of phase k. The result has cycles rows of
    ten edges, phase k in column k, and every edge must come after the one
    before it in that order and before the next p0 edge. A missing or swapped
    edge fails.
    """
    if len(rises) != PHASES:
        raise MeasurementError(f"expected {PHASES} phases, got {len(rises)}")
    rises = [np.asarray(edges, dtype=float) for edges in rises]
    p0 = rises[0][rises[0] >= start]
    if p0.size < cycles + 1:
        raise MeasurementError(f"{p0.size} edges of p0 after {start:g} s, {cycles + 1} needed")
    table = np.empty((cycles, PHASES))
    for row in range(cycles):
        begin, end = p0[row], p0[row + 1]
        table[row, 0] = begin
        for phase in range(1, PHASES):
            inside = rises[phase][(rises[phase] > begin) & (rises[phase] < end)]
            if inside.size != 1:
                raise MeasurementError(f"phase {phase} has {inside.size} rising edges in cycle "
                                       f"{row}, one expected")
            table[row, phase] = inside[0]
        if np.any(np.diff(table[row]) <= 0):
            raise MeasurementError(f"rising edges of cycle {row} do not follow the order p0..p9")
    return table, p0[1:cycles + 1]


def spacings(table, next_p0):
    """Adjacent rising-edge spacings: p0 to p1, ..., p8 to p9, and p9 to the next p0."""
    return np.column_stack([np.diff(table, axis=1), next_p0 - table[:, -1]])


def worst_deviation(values, nominal):
    """The spacing farthest from nominal, signed, and its (cycle, phase) place."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no spacing to judge")
    index = np.unravel_index(np.argmax(np.abs(values - nominal)), values.shape)
    return float(values[index] - nominal), tuple(int(i) for i in index)


def duty_errors(time, waves, level, start, cycles):
    """High time over period less one half, for each phase, over whole cycles after start."""
    errors = []
    for wave in waves:
        rise = crossings(time, wave, level, "rise")
        fall = crossings(time, wave, level, "fall")
        rise = rise[rise >= start]
        if rise.size < cycles + 1:
            raise MeasurementError(f"{rise.size} rising edges after {start:g} s, "
                                   f"{cycles + 1} needed")
        high = []
        for first, second in zip(rise[:cycles], rise[1:cycles + 1]):
            falls = fall[(fall > first) & (fall < second)]
            if falls.size != 1:
                raise MeasurementError(f"{falls.size} falling edges in one period")
            high.append((falls[0] - first) / (second - first))
        errors.append(float(np.mean(high)) - 0.5)
    return np.array(errors)


def ring_period(rises, start, stop, min_periods=3):
    """Ring period from the rising edges of p0..p9 inside [start, stop].

    The edges of all phases are merged, must come in the order p0, p1, ...,
    p9, p0, and each edge is paired with the one ten later, which is the
    same phase a period on. Unequal spacings therefore cancel exactly, in a
    window of any length.
    """
    if len(rises) != PHASES:
        raise MeasurementError(f"expected {PHASES} phases, got {len(rises)}")
    times = []
    names = []
    for phase, edges in enumerate(rises):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= stop)]
        times.extend(edges)
        names.extend([phase] * edges.size)
    order = np.argsort(times, kind="stable")
    times = np.asarray(times, dtype=float)[order]
    names = np.asarray(names, dtype=int)[order]
    if np.any(np.diff(names) % PHASES != 1):
        raise MeasurementError(f"rising edges in {start:g}..{stop:g} do not follow the order p0..p9")
    periods = times[PHASES:] - times[:-PHASES] if times.size > PHASES else np.empty(0)
    if periods.size < min_periods:
        raise MeasurementError(f"{periods.size} whole periods in {start:g}..{stop:g}, "
                               f"{min_periods} needed")
    if not np.all(periods > 0):
        raise MeasurementError("edge times do not increase")
    return float(np.mean(periods))


def secant_vctrl(points, target, min_step):
    """vctrl for target on the secant through the last point and the latest earlier one
    at least min_step away from it. points: (vctrl, frequency) pairs in the order measured."""
    points = [(float(v), float(f)) for v, f in points]
    if not points or not np.all(np.isfinite(np.array(points))):
        raise MeasurementError("no finite points to correct vctrl from")
    last_v, last_f = points[-1]
    for v, f in reversed(points[:-1]):
        if abs(v - last_v) >= min_step:
            slope = (last_f - f) / (last_v - v)
            if not slope > 0:
                raise MeasurementError(f"frequency does not rise with vctrl between {v:.4f} "
                                       f"and {last_v:.4f} V")
            return last_v + (target - last_f) / slope
    raise MeasurementError(f"no two points {min_step:g} V apart to correct vctrl from")


def worst_seed(results):
    """Seed whose worst deviation is largest in size. results maps seed to deviation."""
    if not results:
        raise MeasurementError("no seed gave a result")
    return max(sorted(results), key=lambda seed: abs(results[seed]))
