"""Ring oscillator tuning curves: frequency, band overlap, drift margin and K_VCO."""

import numpy as np

from krasp.measure import MeasurementError, average, crossings, paired

PHASES = 10
SEARCH_CYCLES = 64  # reference cycles of one band count
COUNT_SLACK = 2  # one count of read error on each of two adjacent bands


def staircase(levels, first, hold, ramp):
    """PWL source of a staircase: levels[0] up to first, then the next level every hold,
    each step ramped over ramp."""
    points = [(0.0, levels[0])]
    start = first
    for previous, level in zip(levels[:-1], levels[1:]):
        points += [(start, previous), (start + ramp, level)]
        start += hold
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def staircase_windows(count, first, hold, first_settle, settle):
    """Measurement window of each of count steps of a staircase: from first_settle to
    first for the first step, then from settle after each step's start to its end."""
    spans = [(first_settle, first)]
    for index in range(1, count):
        begin = first + (index - 1) * hold
        spans.append((begin + settle, begin + hold))
    return spans


def ring_frequency(time, phases, level, start, stop, min_edges=8):
    """Frequency from the rising edges of p0..p9 inside [start, stop].

    The edges of all ten phases are merged, so a window shorter than one
    period still holds several edges. They must come in the order p0, p1,
    ..., p9, p0, otherwise the phases are misnamed or the ring is not
    oscillating in its intended mode.
    """
    if len(phases) != PHASES:
        raise MeasurementError(f"expected {PHASES} phases, got {len(phases)}")
    times = []
    names = []
    for index, value in enumerate(phases):
        edges = crossings(time, value, level, "rise")
        edges = edges[(edges >= start) & (edges <= stop)]
        times.extend(edges)
        names.extend([index] * len(edges))
    if len(times) < min_edges:
        raise MeasurementError(f"{len(times)} edges in {start:g}..{stop:g}, "
                               "the ring is not oscillating")
    order = np.argsort(times)
    times = np.asarray(times)[order]
    names = np.asarray(names)[order]
    steps = np.diff(names) % PHASES
    if np.any(steps != 1):
        raise MeasurementError("rising edges do not follow the order p0..p9")
    sequence = np.concatenate(([0], np.cumsum(steps)))
    slope = np.polyfit(sequence, times, 1)[0]
    if not slope > 0:
        raise MeasurementError("edge times do not increase")
    return 1.0 / (PHASES * slope)


def _curve(vctrl, freq):
    vctrl, freq = paired(vctrl, freq, 2, "a tuning curve's vctrl and frequency points")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("vctrl points must increase")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency does not rise with vctrl")
    return vctrl, freq


def vctrl_for(vctrl, freq, target):
    """vctrl that gives target, extrapolated along the end segments."""
    vctrl, freq = _curve(vctrl, freq)
    segment = int(np.clip(np.searchsorted(freq, target) - 1, 0, freq.size - 2))
    slope = (freq[segment + 1] - freq[segment]) / (vctrl[segment + 1] - vctrl[segment])
    return vctrl[segment] + (target - freq[segment]) / slope


def slope_at(vctrl, freq, target):
    """Slope of the segment that holds target (frequency unit per volt)."""
    vctrl, freq = _curve(vctrl, freq)
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} lies outside {freq[0]:g}..{freq[-1]:g}")
    segment = int(np.clip(np.searchsorted(freq, target) - 1, 0, freq.size - 2))
    return (freq[segment + 1] - freq[segment]) / (vctrl[segment + 1] - vctrl[segment])


def overlap_pct(lower, upper):
    """Overlap of two adjacent bands as a share of the narrower span, negative for a gap."""
    lower = np.asarray(lower, dtype=float)
    upper = np.asarray(upper, dtype=float)
    span = min(lower[-1] - lower[0], upper[-1] - upper[0])
    if not span > 0:
        raise MeasurementError("a band has no fine span")
    return 100.0 * (lower[-1] - upper[0]) / span


def overlap_min_pct(curves):
    """curves: frequency arrays over the control points, in band order."""
    if len(curves) < 2:
        raise MeasurementError("overlap needs at least two bands")
    return min(overlap_pct(curves[band], curves[band + 1]) for band in range(len(curves) - 1))


def step_pct(middle):
    """Steps between adjacent bands at one vctrl, in percent of the lower band."""
    middle = np.asarray(middle, dtype=float)
    if middle.size < 2 or not np.all(middle > 0):
        raise MeasurementError("steps need two or more positive frequencies")
    return 100.0 * (middle[1:] / middle[:-1] - 1.0)


def fine_span_pct(freq):
    """Fine span of one band as a share of its centre."""
    freq = np.asarray(freq, dtype=float)
    return 100.0 * (freq[-1] - freq[0]) / (0.5 * (freq[-1] + freq[0]))


def nearest_band(middle, target):
    """Band whose frequency at mid-supply lies nearest target.

    middle maps band code to frequency.
    """
    if not middle:
        raise MeasurementError("no bands to choose from")
    return min(sorted(middle), key=lambda band: abs(middle[band] - target))


def admissible_bands(middle, target, cycles=SEARCH_CYCLES, slack=COUNT_SLACK):
    """Bands that the search may keep at this temperature.

    The search counts cycles x f / target over one window, reads the count
    to within one, and keeps the nearer of two adjacent bands. Any band
    within slack counts of the best distance from cycles can therefore win.
    """
    if not middle:
        raise MeasurementError("no bands to choose from")
    distance = {band: abs(cycles * freq / target - cycles) for band, freq in middle.items()}
    best = min(distance.values())
    return sorted(band for band, value in distance.items() if value <= best + slack)


def control_margin_pct(value, low, high):
    """Distance of value from the nearer end of low..high as a share of the range."""
    if not high > low:
        raise MeasurementError("control range is empty")
    return 100.0 * min(value - low, high - value) / (high - low)


def drift_margin_pct(vctrl, curves, target, middle_index=None):
    """Worst control margin when the band kept at one temperature is held at the other.

    curves maps temperature to {band: frequencies over vctrl}. Exactly two
    temperatures are expected, and every band admissible at one must have a
    curve at the other.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    if middle_index is None:
        middle_index = vctrl.size // 2
    temps = sorted(curves)
    if len(temps) != 2:
        raise MeasurementError(f"drift needs two temperatures, got {temps}")
    worst = None
    for start, end in ((temps[0], temps[1]), (temps[1], temps[0])):
        middle = {band: freq[middle_index] for band, freq in curves[start].items()}
        for band in admissible_bands(middle, target):
            if band not in curves[end]:
                raise MeasurementError(f"band {band} has no curve at {end:g} C")
            held = vctrl_for(vctrl, curves[end][band], target)
            margin = control_margin_pct(held, vctrl[0], vctrl[-1])
            if worst is None or margin < worst[0]:
                worst = (margin, start, end, band)
    return worst


def half_offsets(time, phases, level, period):
    """Offset of each complementary pair from antiphase, edge by edge.

    For k = 0..4 and both edge directions, every crossing of p(k+5) is taken
    against the crossing of p(k) half a period before it, and the offset is
    their distance less period / 2. Returns the times of the p(k+5) crossings,
    the offsets and a key (2k for rising, 2k + 1 for falling edges), in time order.
    """
    if len(phases) != PHASES:
        raise MeasurementError(f"expected {PHASES} phases, got {len(phases)}")
    if not period > 0:
        raise MeasurementError("period must be positive")
    times, offsets, keys = [], [], []
    for pair in range(PHASES // 2):
        for side, direction in enumerate(("rise", "fall")):
            first = crossings(time, phases[pair], level, direction)
            second = crossings(time, phases[pair + PHASES // 2], level, direction)
            for edge in second:
                before = first[(first < edge) & (first > edge - period)]
                if before.size != 1:
                    continue
                times.append(edge)
                offsets.append(edge - before[0] - period / 2)
                keys.append(2 * pair + side)
    if not times:
        raise MeasurementError("no complementary pair of edges was found")
    order = np.argsort(times)
    return (np.asarray(times)[order], np.asarray(offsets)[order],
            np.asarray(keys)[order])


def half_settle_cycles(times, offsets, keys, kick_start, kick_end, period, floor=0.1e-12):
    """Time constant, in cycles, with which the pairs return to antiphase after a kick.

    Each key's offset before kick_start is its baseline. From kick_end, the excess over the baseline is fitted by one exponential
    (a line through its logarithm) until a whole cycle of edges stays below
    the noise threshold, which is five times the baseline scatter or floor. The
    floor of 0.1 ps lies above the error of crossings interpolated on a 2 ps step.
    """
    times, offsets = paired(times, offsets, 4, "half offset times and values")
    keys = np.asarray(keys)
    if keys.shape != times.shape:
        raise MeasurementError("half offsets and their keys differ in length")
    if not (period > 0 and kick_end > kick_start):
        raise MeasurementError("period and kick window must be positive")
    before = times < kick_start
    baseline = {}
    residual = []
    for key in np.unique(keys):
        own = offsets[before & (keys == key)]
        if own.size < 2:
            raise MeasurementError(f"pair edge {key} has {own.size} offsets before the kick")
        baseline[key] = float(np.mean(own))
        residual.extend(own - baseline[key])
    threshold = max(floor, 5 * float(np.std(residual)))
    after = times > kick_end
    if np.count_nonzero(after) < PHASES:
        raise MeasurementError("too few edges after the kick")
    excess = np.abs(offsets[after] - np.array([baseline[key] for key in keys[after]]))
    when = times[after]
    quiet = excess < threshold
    stop = when.size
    for index in range(when.size - PHASES + 1):
        if np.all(quiet[index:index + PHASES]):
            stop = index
            break
    else:
        raise MeasurementError("the halves do not return to antiphase within the run")
    use = ~quiet[:stop]
    if np.count_nonzero(use) < 3:
        raise MeasurementError(f"{np.count_nonzero(use)} offsets above {threshold:g} s "
                               "after the kick, too few for a decay")
    slope = np.polyfit(when[:stop][use], np.log(excess[:stop][use]), 1)[0]
    if not slope < 0:
        raise MeasurementError("the half offset does not decay after the kick")
    return -1.0 / (slope * period)


def control_load(time, current, p0, level, levels, first, hold, settle):
    """Capacitance that vctrl carries, from the charge of each step of a staircase.

    current is the source's branch current (into its + node), so the charge into the
    circuit is its negative integral. The charge is averaged over the last whole p0
    period before each step and the first whole one after settle, so that the ring's
    own coupling into vctrl, which repeats with each period, drops out. Returns one
    capacitance per step.
    """
    time = np.asarray(time)
    charge = -np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5
                                               * (current[1:] + current[:-1]))])
    edges = crossings(time, p0, level, "rise")
    loads = []
    for index in range(1, len(levels)):
        start = first + (index - 1) * hold
        before = edges[edges <= start]
        after = edges[edges >= start + settle]
        if len(before) < 2 or len(after) < 2 or after[1] > start + hold:
            raise MeasurementError(f"step {index} of the staircase at {start:g} s holds no "
                                   "whole ring period before and after it")
        change = levels[index] - levels[index - 1]
        if change == 0:
            raise MeasurementError(f"step {index} of the staircase does not move vctrl")
        loads.append((average(time, charge, after[0], after[1])
                      - average(time, charge, before[-2], before[-1])) / change)
    return np.array(loads)
