"""Measurements of the helper path: PFD pulses, dead zones, pump currents and charge."""

import numpy as np

from krasp.measure import MeasurementError, _check, crossings, paired


def pulses(time, value, level, start, stop):
    """(rise, width) of every high pulse that rises and falls inside [start, stop]."""
    time, value = _check(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0 or later[0] > stop:
            raise MeasurementError(f"pulse rising at {rise:g} does not fall before {stop:g}")
        found.append((rise, later[0] - rise))
    return found


def single_width(time, value, level, start, stop):
    """Width of the one pulse inside [start, stop]; none or several is an error."""
    found = pulses(time, value, level, start, stop)
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} pulses between {start:g} and {stop:g}, expected one")
    return found[0][1]


def is_quiet(time, value, level, start, stop):
    """True when value stays below level over [start, stop]."""
    time, value = _check(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g}..{stop:g} lies outside the run")
    inside = (time >= start) & (time <= stop)
    edges = np.interp([start, stop], time, value)
    return bool(np.all(value[inside] < level) and np.all(edges < level))


def dead_zone(offset, gated_width):
    """Phase offset at which the gated pulse shrinks to zero width.

    The gated pulse opens when the ramp has run out after the leading edge
    and closes at the lagging edge, so it grows one for one with the offset
    and the zone is offset - gated_width.
    """
    if not (np.isfinite(offset) and np.isfinite(gated_width)) or gated_width <= 0:
        raise MeasurementError(f"no gated pulse to measure (width {gated_width!r})")
    if gated_width >= offset + 1e-9:
        raise MeasurementError("gated pulse is wider than the offset plus 1 ns")
    return offset - gated_width


def shared_charge_zones(slots):
    """Zones by charge of several codes of one side whose slots lie at the same
    distances beyond each code's gated zone, and the current at the zone.

    slots maps a code to (gated zone, [(offset, charge), ...]). One parabola of
    the charge against the distance beyond the gated zone is fitted to every
    code's slots, because a pulse of the same width delivers the same charge
    whatever the code; its root nearest the slots is the common zone beyond the
    gated one. Each code's zone then moves from it by the mean of its own slots'
    charge off that curve, over the curve's slope there. A parabola through one
    code's three slots alone extrapolates their charge noise (about 1 %) some
    70 ps back into picoseconds of zone, which the codes one step apart cannot
    bear. Each code's charges must be positive and rise with the offset.
    """
    distances, values = [], []
    for code, (gated, found) in slots.items():
        offsets, charges = paired([o for o, _ in found], [q for _, q in found], 3,
                                  "the offsets and charges")
        if np.any(np.diff(offsets) <= 0):
            raise MeasurementError(f"code {code}: need three rising offsets")
        if np.any(charges <= 0) or np.any(np.diff(charges) <= 0):
            raise MeasurementError(f"code {code}: the charges beyond the zone do not rise from "
                                   f"zero ({charges.tolist()})")
        if not np.isfinite(gated):
            raise MeasurementError(f"code {code}: no gated zone")
        distances += list((offsets - gated) * 1e12)
        values += list(charges * 1e15)
    x, y = np.array(distances), np.array(values)
    near = x.min()
    curve, line, charge = np.polyfit(x - near, y, 2)
    discriminant = line * line - 4.0 * curve * charge
    if line <= 0 or discriminant < 0:
        raise MeasurementError("the charge has no zero below the slots")
    root = -2.0 * charge / (line + np.sqrt(discriminant))
    slope = line + 2.0 * curve * root
    if root >= 0 or slope <= 0:
        raise MeasurementError("the charge has no zero below the slots")
    zones = {}
    for code, (gated, found) in slots.items():
        u = np.array([(offset - gated) * 1e12 - near for offset, _ in found])
        q = np.array([charge_ * 1e15 for _, charge_ in found])
        fitted = np.polyval([curve, line, charge], u)
        gradient = line + 2.0 * curve * u
        shift = float(np.mean((q - fitted) / gradient))
        zones[code] = float(gated + (near + root - shift) * 1e-12)
    return zones, float(slope * 1e-3)


def step_max(values):
    """Largest step between neighbouring codes, and whether the codes rise monotonically."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("need two or more finite values")
    steps = np.diff(values)
    return float(np.max(np.abs(steps))), bool(np.all(steps > 0))


def mismatch_pct(up, down):
    """Worst |up - down| over their mean, in percent, over matching points."""
    up = np.atleast_1d(np.asarray(up, dtype=float))
    down = np.atleast_1d(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise MeasurementError("up and down currents must come in matching points")
    if not (np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasurementError("a current is not finite")
    mean = 0.5 * (np.abs(up) + np.abs(down))
    if np.any(mean <= 0):
        raise MeasurementError("a pump current is zero")
    return float(np.max(np.abs(np.abs(up) - np.abs(down)) / mean) * 100.0)


def charges(time, current, start, stop):
    """Net and returning charge of a current over [start, stop].

    Returning charge is the part that flows in and back out again, the
    smaller of the positive and the negative charge.
    """
    time, current = _check(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g}..{stop:g} lies outside the run "
                               f"{time[0]:g}..{time[-1]:g}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    value = np.interp(grid, time, current)

    # split each trapezoid at its zero crossing
    positive = negative = 0.0
    for t0, t1, i0, i1 in zip(grid[:-1], grid[1:], value[:-1], value[1:]):
        span = t1 - t0
        if i0 * i1 >= 0:
            area = 0.5 * (i0 + i1) * span
            if area >= 0:
                positive += area
            else:
                negative -= area
        else:
            split = span * i0 / (i0 - i1)
            first, second = 0.5 * i0 * split, 0.5 * i1 * (span - split)
            for area in (first, second):
                if area >= 0:
                    positive += area
                else:
                    negative -= area
    return positive - negative, min(positive, negative)


def nudge_charge(delays, charges, nudged_delays, nudged_charges, zero):
    """Charge per cycle that the nudge adds at the held zero.

    Each nudged reading is compared with the reading at the same ring delay
    with the nudge low, and the differences are interpolated to the zero,
    which must lie within the nudged delays.
    """
    delays, charges = paired(delays, charges, 2, "the delays and charges")
    nudged_delays, nudged_charges = paired(nudged_delays, nudged_charges, 2,
                                           "the nudged delays and charges")
    if not np.isfinite(zero):
        raise MeasurementError(f"held zero {zero!r} is not finite")
    differences = []
    for delay, charge in zip(nudged_delays, nudged_charges):
        index = np.flatnonzero(np.abs(delays - delay) < 1e-15)
        if index.size != 1:
            raise MeasurementError(f"{index.size} readings without the nudge at {delay:g} s")
        differences.append(charge - charges[index[0]])
    order = np.argsort(nudged_delays)
    span = nudged_delays[order]
    if np.any(np.diff(span) <= 0):
        raise MeasurementError("a nudged delay is repeated")
    if not span[0] <= zero <= span[-1]:
        raise MeasurementError(f"the held zero at {zero:g} s lies outside the nudged delays "
                               f"{span[0]:g} to {span[-1]:g} s")
    return float(np.interp(zero, span, np.asarray(differences)[order]))
