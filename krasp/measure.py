"""Measurements on simulated waveforms: edges, frequency, phase, power, spur, lock."""

import numpy as np


class MeasurementError(ValueError):
    pass


def paired(first, second, minimum=2, what="the two arrays"):
    """Two 1-D arrays of one length, at least minimum long, every value finite."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.shape != second.shape or first.size < minimum:
        raise MeasurementError(f"{what} must be 1-D arrays of one length, {minimum} at least")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasurementError(f"{what} hold a value that is not finite")
    return first, second


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    return time, value


def crossings(time, value, level, direction="rise"):
    """Times at which value crosses level, linearly interpolated.

    direction is 'rise', 'fall' or 'both'.
    """
    time, value = _check(time, value)
    if direction not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown direction {direction!r}")
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    if direction == "rise":
        change = change[above[change + 1]]
    elif direction == "fall":
        change = change[~above[change + 1]]
    v0, v1 = value[change], value[change + 1]
    t0, t1 = time[change], time[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=None, stop=None):
    """Mean frequency from the first and last edge inside [start, stop]."""
    edges = np.asarray(edges, dtype=float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} edges are too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def average(time, value, start, stop):
    """Time average of value over [start, stop] by the trapezoid rule."""
    time, value = _check(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g}..{stop:g} lies outside the run "
                               f"{time[0]:g}..{time[-1]:g}")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def supply_power(time, current, vdd, start, stop):
    """Power drawn from a supply whose source current is current.

    ngspice gives a voltage source's current flowing from its + node through
    the source, so a supply that delivers power shows a negative current.
    """
    return -vdd * average(time, current, start, stop)


def edges_per_interval(edges, marks):
    """Number of edges in each interval [marks[k], marks[k+1])."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if marks.size < 2:
        raise MeasurementError("need at least two marks")
    if np.any(np.diff(marks) <= 0):
        raise MeasurementError("marks must rise")
    return np.diff(np.searchsorted(edges, marks, side="left"))


def nearest_offsets(edges, marks):
    """For each mark, the signed time from the mark to the nearest edge."""
    edges = np.asarray(edges, dtype=float)
    marks = np.asarray(marks, dtype=float)
    if edges.size < 2:
        raise MeasurementError("need at least two edges")
    index = np.clip(np.searchsorted(edges, marks), 1, edges.size - 1)
    before = edges[index - 1]
    after = edges[index]
    nearest = np.where(marks - before <= after - marks, before, after)
    return nearest - marks


def reference_spur_dbc(edges, per_cycle, f_out):
    """Reference spur from the edge times of a locked output.

    The edges' deviation from a straight line is averaged at each of the
    per_cycle positions inside a reference cycle, which leaves the
    deterministic pattern. Its fundamental is a phase modulation of
    2*pi*f_out*amplitude radians, and each sideband of a small PM lies at
    20*log10(beta/2) below the carrier.
    """
    edges = np.asarray(edges, dtype=float)
    cycles = edges.size // per_cycle
    if cycles < 2:
        raise MeasurementError(f"{edges.size} edges hold fewer than two reference cycles")
    edges = edges[: cycles * per_cycle]
    count = np.arange(edges.size)
    slope, intercept = np.polyfit(count, edges, 1)
    error = edges - (intercept + slope * count)
    pattern = error.reshape(cycles, per_cycle).mean(axis=0)
    harmonic = 2.0 / per_cycle * np.sum(pattern * np.exp(-2j * np.pi * np.arange(per_cycle) / per_cycle))
    beta = 2 * np.pi * f_out * np.abs(harmonic)
    if beta == 0:
        return -np.inf
    return 20 * np.log10(beta / 2)
