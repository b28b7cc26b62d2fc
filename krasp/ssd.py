"""Stimulus and measurements of the sub-sampling detector benches."""

import math

import numpy as np

from krasp.measure import MeasurementError, crossings, paired

RING_PERIOD = 250e-12
REF_PERIOD = 4e-9
VCO_RADIAN = RING_PERIOD / (2 * math.pi)


# STIMULUS

def pwl_text(points, digits=5):
    """PWL source arguments from (time, value) pairs, dropping repeated times."""
    kept = []
    for time, value in points:
        if kept and time <= kept[-1][0]:
            continue
        kept.append((time, value))
    if len(kept) < 2:
        raise MeasurementError("a PWL source needs at least two points")
    return " ".join(f"{time * 1e12:.4f}p {value:.{digits}g}" for time, value in kept)


def ring_rises(ref_times, delays, before=6, after=10):
    """Rising crossings of p0, shifted by delays[k] around reference edge k.

    The phase steps between windows fall in the track phase, well before the
    next sampling edge.
    """
    if len(ref_times) != len(delays) or not len(ref_times):
        raise MeasurementError("one delay per reference edge is needed")
    rises = []
    for index, (edge, delay) in enumerate(zip(ref_times, delays)):
        first = -before if index else -int(edge // RING_PERIOD) + 1
        rises += [edge + delay + step * RING_PERIOD for step in range(first, after)]
    rises = np.array(rises)
    if np.any(np.diff(rises) < RING_PERIOD / 2):
        raise MeasurementError("delay steps too large for the ring windows")
    return rises


def mean_cycle(time, value, rises, points):
    """value over one cycle, averaged over every whole cycle between rises.

    Each cycle is read at points equal fractions of its own length from its
    rise, so the result is a function of phase that starts at a rise.
    """
    time, value = paired(time, value, 2, "a waveform's time and value")
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 3 or np.any(np.diff(rises) <= 0):
        raise MeasurementError("a mean cycle needs three or more increasing rises")
    if rises[0] < time[0] or rises[-1] > time[-1]:
        raise MeasurementError("rises lie outside the waveform")
    phase = np.arange(points) / points
    starts, lengths = rises[:-1], np.diff(rises)
    instants = starts[:, None] + phase[None, :] * lengths[:, None]
    return phase, np.interp(instants, time, value).mean(axis=0)


def cycle_edges(phase, value):
    """10-90 % rise and fall of a periodic cycle, in fractions of the cycle.

    The levels are those of the cycle's own swing, from its lowest to its
    highest sample.
    """
    phase, value = paired(phase, value, 8, "a cycle's phase and value")
    low, high = value.min(), value.max()
    if not high > low:
        raise MeasurementError("the cycle does not swing")
    # two periods, so that an edge across the cycle's end is whole
    time = np.concatenate([phase, phase + 1, [2 + phase[0]]])
    wave = np.concatenate([value, value, value[:1]])
    edges = []
    for direction, first, second in (("rise", 0.1, 0.9), ("fall", 0.9, 0.1)):
        starts = crossings(time, wave, low + first * (high - low), direction)
        stops = crossings(time, wave, low + second * (high - low), direction)
        starts = starts[starts < 1 + phase[0]]
        if starts.size != 1:
            raise MeasurementError(f"the cycle has {starts.size} {direction} edges")
        later = stops[stops > starts[0]]
        if not later.size:
            raise MeasurementError(f"the cycle's {direction} edge never ends")
        edges.append(later[0] - starts[0])
    return edges[0], edges[1]


def simplified(phase, value, tolerance):
    """Indices of the samples that a line through them follows within tolerance.

    The first and last sample are always kept; between two kept samples the
    one farthest from their chord is kept until every sample lies within
    tolerance of a chord.
    """
    phase, value = paired(phase, value, 2, "a cycle's phase and value")
    if not tolerance > 0:
        raise MeasurementError("the tolerance must be positive")
    kept = {0, phase.size - 1}
    spans = [(0, phase.size - 1)]
    while spans:
        first, last = spans.pop()
        if last - first < 2:
            continue
        inner = np.arange(first + 1, last)
        chord = np.interp(phase[inner], phase[[first, last]], value[[first, last]])
        error = np.abs(value[inner] - chord)
        worst_index = int(np.argmax(error))
        if error[worst_index] > tolerance:
            middle = int(inner[worst_index])
            kept.add(middle)
            spans += [(first, middle), (middle, last)]
    return np.array(sorted(kept))


def cycle_count(rises, stop, period=RING_PERIOD):
    """PWL points of the ring's cycle count against time, one whole count at each rise.

    The count runs on at one a period before the first rise, from time zero,
    and after the last, up to stop. A phase step between windows stretches
    one cycle and leaves no jump.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or not rises.size or np.any(np.diff(rises) <= 0) or rises[0] < 0:
        raise MeasurementError("a cycle count needs increasing rises from time zero")
    if not stop > rises[-1]:
        raise MeasurementError("the run stops before the last rise")
    times = np.concatenate([[0.0], rises, [stop]])
    counts = np.concatenate([[-rises[0] / period], np.arange(rises.size),
                             [rises.size - 1 + (stop - rises[-1]) / period]])
    if rises[0] == 0:
        times, counts = times[1:], counts[1:]
    return list(zip(times, counts))


def cycle_table(phase, value):
    """(phase, value) pairs of one cycle from phase 0 to 1, closed on its first value."""
    phase, value = paired(phase, value, 2, "a cycle's phase and value")
    if phase[0] != 0 or np.any(np.diff(phase) <= 0) or phase[-1] >= 1:
        raise MeasurementError("a cycle's phase must start at 0 and rise below 1")
    return list(zip(np.append(phase, 1.0), np.append(value, value[0])))


def reference(ref_times, edge, high):
    """Reference pulses, high for half of REF_PERIOD from each edge."""
    points = [(0.0, 0.0)]
    for rise in ref_times:
        fall = rise + REF_PERIOD / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high),
                   (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    return points


# HELD VALUE FITS

def _sorted_sweep(offsets, values):
    offsets, values = paired(offsets, values, 3, "a sweep's offsets and values")
    order = np.argsort(offsets)
    offsets, values = offsets[order], values[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasurementError("sweep repeats an offset")
    return offsets, values


def zero_crossing(offsets, values):
    """Offset at which a falling sweep crosses zero, linearly interpolated.

    Exactly one sign change is accepted, because the held difference falls
    monotonically as the ring is delayed.
    """
    offsets, values = _sorted_sweep(offsets, values)
    sign = np.sign(values)
    change = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
    change = change[~((sign[change] == 0) & (change > 0))]
    if change.size != 1:
        raise MeasurementError(f"sweep crosses zero {change.size} times")
    index = change[0]
    if values[index] < values[index + 1]:
        raise MeasurementError("sweep rises through zero")
    v0, v1 = values[index], values[index + 1]
    if v0 == v1:
        return offsets[index]
    return offsets[index] + v0 * (offsets[index + 1] - offsets[index]) / (v0 - v1)


def slope_at(offsets, values, centre, half_width):
    """Least-squares slope of the points within half_width of centre."""
    offsets, values = _sorted_sweep(offsets, values)
    near = np.abs(offsets - centre) <= half_width
    if np.count_nonzero(near) < 3:
        raise MeasurementError(f"fewer than three points within {half_width:g} of {centre:g}")
    slope, _ = np.polyfit(offsets[near], values[near], 1)
    return slope


def linear_range(offsets, values, centre, slope, tolerance=0.2):
    """Smaller distance from centre, on either side, at which the sweep
    departs from the line slope * (offset - centre) by tolerance of the line.
    """
    offsets, values = _sorted_sweep(offsets, values)
    if slope == 0 or not math.isfinite(slope):
        raise MeasurementError("a linear range needs a finite non-zero slope")
    distances = []
    for side in (1, -1):
        reach = side * (offsets - centre)
        order = np.argsort(reach)
        reach, held = reach[order], values[order]
        mask = reach > 0
        reach, held = reach[mask], held[mask]
        line = slope * side * reach
        error = np.abs(held - line) / np.abs(line) - tolerance
        beyond = np.flatnonzero(error > 0)
        if beyond.size == 0:
            raise MeasurementError("sweep never leaves the line on one side")
        index = beyond[0]
        if index == 0:
            distances.append(reach[0])
            continue
        r0, r1 = reach[index - 1], reach[index]
        e0, e1 = error[index - 1], error[index]
        distances.append(r0 + (r1 - r0) * (-e0) / (e1 - e0))
    return min(distances)


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("worst of an empty or non-finite set")
    return float(values[np.argmax(np.abs(values))])


def spread_pct(values, reference):
    """Range of values in percent of the magnitude of reference."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or reference == 0:
        raise MeasurementError("spread needs finite values and a non-zero reference")
    return float((values.max() - values.min()) / abs(reference) * 100)


# WAVEFORM READINGS

def values_at(time, value, instants):
    """value interpolated at each instant, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasurementError("reading taken outside the run")
    return np.interp(instants, time, value)


def edge_time(time, value, high, direction="rise"):
    """10-90% transition times of every complete edge."""
    start_level, stop_level = (0.1 * high, 0.9 * high)
    if direction == "fall":
        start_level, stop_level = stop_level, start_level
    starts = crossings(time, value, start_level, direction)
    stops = crossings(time, value, stop_level, direction)
    widths = []
    for start in starts:
        later = stops[stops > start]
        if later.size:
            widths.append(later[0] - start)
    if not widths:
        raise MeasurementError(f"no complete {direction} edge")
    return np.array(widths)


def pulses_after(time, value, high, instants, window):
    """Delay from each instant to the next pulse, and that pulse's width.

    Exactly one pulse must start within window after every instant.
    """
    rises = crossings(time, value, high / 2, "rise")
    falls = crossings(time, value, high / 2, "fall")
    delays, widths = [], []
    for instant in instants:
        inside = rises[(rises > instant) & (rises < instant + window)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} pulses after {instant:g} s")
        ends = falls[falls > inside[0]]
        if not ends.size:
            raise MeasurementError(f"pulse at {inside[0]:g} s never ends")
        delays.append(inside[0] - instant)
        widths.append(ends[0] - inside[0])
    return np.array(delays), np.array(widths)


def cycle_charge(time, current, start, stop):
    """Net and returning charge of current over [start, stop].

    Returning charge is (integral |i| - |integral i|) / 2, the part that flows
    and comes back within the window.
    """
    time, current = paired(time, current, 2, "time and current")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g}..{stop:g} lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)

    # split each step at a sign change so that |i| integrates exactly
    t0, t1, i0, i1 = grid[:-1], grid[1:], samples[:-1], samples[1:]
    net = np.sum((i0 + i1) / 2 * (t1 - t0))
    crossing = (i0 * i1) < 0
    absolute = np.where(crossing,
                        (i0 ** 2 + i1 ** 2) / (2 * (np.abs(i0) + np.abs(i1)) + 1e-300),
                        np.abs(i0 + i1) / 2) * (t1 - t0)
    total = np.sum(absolute)
    return net, (total - abs(net)) / 2
