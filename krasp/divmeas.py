import numpy as np

from krasp.measure import MeasurementError, _check

RATIO = 16
STAGES = 4


# BIAS

def settling_time(time, value, start, final, tolerance=0.01):
    """Time from start until value last enters final * (1 +- tolerance) and stays.

    The run must end inside the band, and value must have been outside it
    after start, because a bias that starts inside its band was never off.
    """
    time, value = _check(time, value)
    if not np.isfinite(final) or final == 0:
        raise MeasurementError(f"final value {final!r} is unusable")
    if not time[0] <= start < time[-1]:
        raise MeasurementError(f"start {start:g} lies outside the run")
    after = time >= start
    outside = np.abs(value[after] - final) > abs(final) * tolerance
    if outside[-1]:
        raise MeasurementError("value has not settled by the end of the run")
    if not outside.any():
        raise MeasurementError("value never left its final band after start")
    last = np.flatnonzero(outside)[-1]
    return time[after][last + 1] - start


def level_step(time, value, edge, after, before=1e-9):
    """Change of value from before an edge to a time after it, by linear interpolation."""
    time, value = _check(time, value)
    if not (after > 0 and before > 0):
        raise MeasurementError(f"offsets {before!r} before and {after!r} after must be positive")
    if not time[0] <= edge - before < edge + after <= time[-1]:
        raise MeasurementError(f"{edge - before:g} to {edge + after:g} lies outside the run "
                               f"{time[0]:g} to {time[-1]:g}")
    return float(np.interp(edge + after, time, value) - np.interp(edge - before, time, value))


def temperature_change_pct(current_cold, current_hot, current_nominal):
    """Change of current from the cold to the hot end, in percent of nominal."""
    values = np.array([current_cold, current_hot, current_nominal], dtype=float)
    if not np.all(np.isfinite(values)) or current_nominal <= 0:
        raise MeasurementError(f"unusable currents {values}")
    return 100.0 * (current_hot - current_cold) / current_nominal


# DIVIDER EDGES

def division_ok(input_edges, output_edges, ratio=RATIO, periods=6):
    """True when the output rises exactly once per ratio input rises.

    Every output period must hold exactly ratio input edges, at least periods
    of them must be complete, and no more than ratio input edges may pass
    before the first or after the last output edge (plus a few for the
    divider's own delay). Too few input edges to judge raise an error.
    """
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if input_edges.ndim != 1 or output_edges.ndim != 1:
        raise MeasurementError("edge lists must be 1-D")
    if input_edges.size < ratio * (periods + 1):
        raise MeasurementError(f"{input_edges.size} input edges are too few to judge "
                               f"{periods} output periods")
    if not (np.all(np.isfinite(input_edges)) and np.all(np.isfinite(output_edges))):
        raise MeasurementError("edge times must be finite")
    if np.any(np.diff(input_edges) <= 0) or np.any(np.diff(output_edges) <= 0):
        raise MeasurementError("edge times must rise")
    output_edges = output_edges[(output_edges > input_edges[0]) &
                                (output_edges <= input_edges[-1])]
    if output_edges.size < periods + 1:
        return False
    slack = 4
    passed = np.searchsorted(input_edges, output_edges)
    if passed[0] > ratio + slack or input_edges.size - passed[-1] > ratio + slack:
        return False
    return bool(np.all(np.diff(passed) == ratio))


def edge_delay(input_edges, output_edge, index):
    """Delay from input edge number index (from 0) to output_edge."""
    input_edges = np.asarray(input_edges, dtype=float)
    if not 0 <= index < input_edges.size:
        raise MeasurementError(f"input edge {index} does not exist ({input_edges.size} edges)")
    delay = output_edge - input_edges[index]
    if not delay > 0:
        raise MeasurementError(f"output edge at {output_edge:g} does not follow its input edge")
    return delay


# DIVIDER START STATE

def stage_bits(state):
    """Flop outputs q0..q3 for a state, which counts input rises since div rose.

    The ripple chain counts down, so the count held is 15 - state, and div
    (q3) rises on input rise number 16 - state.
    """
    if isinstance(state, bool) or not isinstance(state, (int, np.integer)):
        raise MeasurementError(f"state {state!r} is not an integer")
    if not 0 <= state < RATIO:
        raise MeasurementError(f"state {state} lies outside 0..{RATIO - 1}")
    count = RATIO - 1 - int(state)
    return [(count >> stage) & 1 for stage in range(STAGES)]


def divider_nodes(state, vdd, input_level=0):
    """Node voltages inside the divider that hold a state, by local node name."""
    if not vdd > 0:
        raise MeasurementError(f"supply {vdd!r} is unusable")
    if input_level not in (0, 1):
        raise MeasurementError(f"input level {input_level!r} must be 0 or 1")
    bits = stage_bits(state)
    nodes = {}
    clock = input_level
    for stage, q in enumerate(bits):
        flop = f"x{stage}"
        store = 1 - q
        if clock:
            sample, precharge = 0, 1 - store
        else:
            sample, precharge = 1 - store, 1
        nodes[f"{flop}.sample"] = sample * vdd
        nodes[f"{flop}.precharge"] = precharge * vdd
        nodes[f"{flop}.store"] = store * vdd
        nodes[f"qb{stage}"] = store * vdd
        if stage < STAGES - 1:
            nodes[f"q{stage}"] = q * vdd
        clock = q
    return nodes


def divider_ic(prefix, state, vdd, input_level=0):
    """.ic lines that start the divider instance at prefix in a given state.

    input_level is the logic level of the divider input at time zero. The
    output div is a port, so it follows from the flop that drives it.
    """
    if not prefix or any(char.isspace() for char in prefix):
        raise MeasurementError(f"instance prefix {prefix!r} is unusable")
    nodes = divider_nodes(state, vdd, input_level)
    return [f".ic v({prefix}.{name})={value:.4g}" for name, value in nodes.items()]


def ripple_cause(input_rises, stage_rises, output_rise):
    """The input rise that caused output_rise, walked back through the ripple chain.

    Each stage toggles on a rise of the stage before it, so the latest rise of
    that stage before the toggle is its cause. stage_rises lists every stage
    before the output, the first stage first. The chain's delay may exceed an
    input period, which the nearest input rise before the output would miss.
    """
    cause = output_rise
    for rises in reversed([input_rises, *stage_rises]):
        rises = np.asarray(rises, dtype=float)
        earlier = rises[rises < cause]
        if earlier.size == 0:
            raise MeasurementError("a divider stage has no rise before the edge it causes")
        cause = earlier[-1]
    return cause
