"""Case list of the logic bench and the figures taken from a cold start."""

import numpy as np

from krasp.model.params import T_OUT, T_REF
from krasp.spice import SimulationError

LEAKAGE = 0.25e-15     # C per reference cycle, both signs
CONTROL_MARGIN = 0.2   # V, the control range's distance from each rail
SETTLED = 2e-12        # s, phase band around the final mean
TAIL_CYCLES = 64       # cycles that give the final mean
NUDGE_CYCLES = 32      # first HANDOVER cycles with the gm_pump's nudge

# start phase (s against the sampler's lock point) and divider state
STARTS = [(0.0, 0), (0.3 * T_OUT, 5), (0.6 * T_OUT, 10), (0.9 * T_OUT, 15)]


def cold_start_name(index, leakage):
    sign = "pos" if leakage > 0 else "neg"
    return f"cold_start_{index}_{sign}"


COLD_STARTS = {cold_start_name(index, sign * LEAKAGE): (phase, state, sign * LEAKAGE)
               for index, (phase, state) in enumerate(STARTS) for sign in (+1, -1)}

OTHER_CASES = [
    "no_band_slow",          # ring_scale 0.5, CAL_FAIL, retry after 65536 cycles
    "no_band_fast",          # ring_scale 2.2, CAL_FAIL, restart by register
    "stopped_divider",       # count reads 0 after the done timeout
    "forced_sub_sampling",   # locks, then a ring held slow goes to SEARCH, never FALLBACK
    "forced_fallback",
    "loss_of_lock",          # quarter-period reference step while locked
    "handover_timeout",      # guard code 0 and a large leak, so HANDOVER never goes quiet
    "fallback_slip",         # ring held 0.3 % slow at its top in FALLBACK
    "band_hold",
    "registers",
    "locked_hold",           # 10 monitor windows in LOCKED
]

CASES = list(COLD_STARTS) + OTHER_CASES


class CaseError(SimulationError):
    pass


def pull_in_excursion(state, vctrl_low, vctrl_high, pull_in_state):
    """Lowest and highest vctrl inside the cycles from the first PULL_IN cycle on."""
    state = np.asarray(state)
    low = np.asarray(vctrl_low, dtype=float)
    high = np.asarray(vctrl_high, dtype=float)
    if not len(state) == len(low) == len(high):
        raise CaseError("trace columns differ in length")
    entered = np.flatnonzero(state == pull_in_state)
    if not len(entered):
        raise CaseError("the trace never enters PULL_IN")
    low = low[entered[0]:]
    high = high[entered[0]:]
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise CaseError("vctrl holds a value that is not finite")
    return float(low.min()), float(high.max())


def cold_start_figures(state, lock, enable, phase_error, locked_state):
    """Time from bias enable to the later of lock and the settled phase.

    Settled means within SETTLED of the mean of the last TAIL_CYCLES cycles,
    from that cycle to the end of the run. Returns a dict with the time in
    seconds and the verdicts the cold-start cases need.
    """
    state = np.asarray(state)
    lock = np.asarray(lock)
    enable = np.asarray(enable)
    phase_error = np.asarray(phase_error, dtype=float)
    if not len(state) == len(lock) == len(enable) == len(phase_error):
        raise CaseError("trace columns differ in length")
    if len(state) < TAIL_CYCLES + 2:
        raise CaseError(f"a trace of {len(state)} cycles is too short")
    if not np.all(np.isfinite(phase_error)):
        raise CaseError("phase error holds a value that is not finite")

    enabled = np.flatnonzero(enable)
    rises = np.flatnonzero(np.diff(lock.astype(int)) == 1) + 1
    if lock[0]:
        rises = np.concatenate([[0], rises])
    if not len(enabled) or not len(rises):
        return {"locked": False, "time": float("nan"), "lock_first": False,
                "settle_cycle": -1, "lock_cycle": -1}

    final = phase_error[-TAIL_CYCLES:].mean()
    outside = np.flatnonzero(np.abs(phase_error - final) > SETTLED)
    settle = int(outside[-1] + 1) if len(outside) else 0
    start = int(enabled[0])
    first_lock = int(rises[0])
    last_lock = int(rises[-1])
    ends_locked = bool(lock[-1]) and bool(np.all(lock[last_lock:]))
    return {
        "locked": ends_locked and int(state[-1]) == locked_state,
        "time": (max(last_lock, settle) - start) * T_REF,
        "lock_first": first_lock < settle,
        "settle_cycle": settle - start,
        "lock_cycle": last_lock - start,
        "final_phase": float(final),
    }


def nudge_misplaced(state, nudge, handover_state, cycles=NUDGE_CYCLES):
    """Cycles in which nudge differs from high in exactly the first `cycles` cycles
    of each stay in HANDOVER and low everywhere else."""
    state = np.asarray(state)
    nudge = np.asarray(nudge)
    if state.shape != nudge.shape or state.ndim != 1:
        raise CaseError("state and nudge columns differ in length")
    if not np.all(np.isin(nudge, (0, 1))):
        raise CaseError("nudge holds a value other than 0 and 1")
    expected = np.zeros(state.size, dtype=int)
    run = 0
    for index, code in enumerate(state):
        run = run + 1 if code == handover_state else 0
        expected[index] = 0 < run <= cycles
    return int(np.count_nonzero(nudge != expected))
