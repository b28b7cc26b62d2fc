"""Handover from the helper's pull-in to the sampler, over a set of starts."""

import math
from dataclasses import asdict, dataclass

import numpy as np

from krasp.model.edges import Controls, EdgeLoop, ModelError, sampler_charge, vctrl_for
from krasp.model.params import F_OUT, GUARD_CODE, N_DIV, PULL_IN_CODE, T_OUT

PULL_IN_CYCLES = 256
HANDOVER_CYCLES = 512
NUDGE_CYCLES = 32          # first HANDOVER cycles with the gm_pump's nudge, as the sequencer drives it
TAIL = 64                  # cycles that set the settled phase error
SETTLED_BAND = 2e-12       # s, around the settled phase error
SLIP_SHARE = 1e-4          # ring frequency error that counts as slipping
# net charge a cycle: none, and the plan's budget and its part either way, because
# with no net charge the helper rests anywhere in its zone and the pull-in is slowest
LEAKAGES = (0.0, +0.1e-15, -0.1e-15, +0.25e-15, -0.25e-15)
ZONE_PHASES = 10           # start phases at least this dense over the pull-in zone
FREQUENCIES = (-0.03, 0.03)   # the band search's worst error, two counts in 64
WRONG_SLOPE_OFFSETS = (5e-12, 0.0)
WRONG_SLOPE_REACH = 40e-12    # s, search span for the moved wrong-slope point


@dataclass
class Start:
    phase: float           # s, ring against the sampler's lock point, positive lags
    frequency: float       # relative frequency error of the ring at the start
    divider_state: int


def default_starts(phases=5, divider_states=(0, 4, 8, 12), frequencies=(-0.03, 0.0, 0.03)):
    """Ring phases over one ring period, divider states over the reference period,
    and the band search's worst frequency error (two counts in 64) on either side."""
    ring = [(index / phases - 0.5) * T_OUT for index in range(phases)]
    return [Start(phase, frequency, state)
            for frequency in frequencies for state in divider_states for phase in ring]


def full_starts(params):
    """Every divider state with ring phases so dense that ZONE_PHASES of the PFD
    phases they give fall across the pull-in zone, at the right frequency, and the
    first set's starts at the band search's worst frequency errors.

    The divider state moves the PFD phase by whole ring periods, so the sixteen
    states with phases over one ring period cover the reference period evenly.
    """
    zone = min(params.dead_zone[PULL_IN_CODE], params.dead_zone_dn[PULL_IN_CODE])
    if not zone > 0:
        raise ModelError(f"{params.corner}: pull-in zone {zone!r} is not above zero")
    phases = max(ZONE_PHASES, math.ceil(ZONE_PHASES * T_OUT / (2 * zone)))
    starts = default_starts(phases, range(N_DIV), (0.0,))
    return starts + default_starts(frequencies=FREQUENCIES)


def pull_in_controls(params):
    return Controls(bias_en=1, preset_en=0, band=params.lock_band, ss_en=0, cp_en=1,
                    dz_en=1, dz_code=PULL_IN_CODE)


def handover_controls(params, nudge=0):
    return Controls(bias_en=1, preset_en=0, band=params.lock_band, ss_en=1, cp_en=1,
                    dz_en=1, dz_code=GUARD_CODE, nudge=nudge)


def run_handover(params, loop, cycles):
    """HANDOVER as the sequencer drives it: the nudge in its first NUDGE_CYCLES."""
    nudged = loop.run(handover_controls(params, nudge=1), min(cycles, NUDGE_CYCLES))
    rest = loop.run(handover_controls(params), max(cycles - NUDGE_CYCLES, 0))
    return {name: np.concatenate([nudged[name], rest[name]]) for name in nudged}


def settling(errors, ring_hz, events):
    """Settled phase error, cycles until the error stays within SETTLED_BAND of it,
    and whether the tail is a steady lock without slips or events."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 * TAIL or not np.all(np.isfinite(errors)):
        raise ModelError(f"need {2 * TAIL} finite phase errors, got {errors.size}")
    final = float(np.mean(errors[-TAIL:]))
    outside = np.flatnonzero(np.abs(errors - final) > SETTLED_BAND)
    cycles = int(outside[-1] + 1) if outside.size else 0
    steady = (cycles <= errors.size - TAIL
              and abs(np.mean(ring_hz[-TAIL:]) / F_OUT - 1) < SLIP_SHARE
              and not np.any(events[-TAIL:]))
    return final, cycles, bool(steady)


def run_start(params, start, leakage, handover_cycles=HANDOVER_CYCLES):
    vctrl = vctrl_for(params, F_OUT * (1 + start.frequency))
    loop = EdgeLoop(params, leakage=leakage, start_phase=start.phase, start_vctrl=vctrl,
                    divider_state=start.divider_state)
    loop.bias_level = 1.0
    pulled = loop.run(pull_in_controls(params), PULL_IN_CYCLES)
    held = run_handover(params, loop, handover_cycles)

    phases = held["pfd_phase"]
    paired = phases[np.isfinite(phases)]
    if paired.size < handover_cycles // 2:
        raise ModelError(f"{params.corner}: PFD paired only {paired.size} of {handover_cycles} "
                         f"handover cycles from {start} with {leakage * 1e15:+.2f} fC")
    events = held["up_event"] | held["dn_event"]
    final, cycles, steady = settling(held["phase_error"], held["ring_hz"], events)
    parked = pulled["pfd_phase"][np.isfinite(pulled["pfd_phase"])]
    return dict(asdict(start), leakage=leakage,
                parked_phase=float(parked[-1]) if parked.size else math.nan,
                handover_phase=float(paired[0]),
                worst_phase=float(np.max(np.abs(paired))),
                worst_up_phase=float(max(np.max(paired), 0.0)),
                worst_dn_phase=float(max(-np.min(paired), 0.0)),
                events=int(np.count_nonzero(events)),
                final_error=final, pull_in_cycles=cycles,
                locked=steady and abs(final) <= params.linear_range)


def _handover_from(params, phase, leakage, cycles):
    """Cycles to settle from a ring phase in HANDOVER at 4.0 GHz, nan without a lock."""
    loop = EdgeLoop(params, leakage=leakage, start_phase=phase,
                    start_vctrl=vctrl_for(params, F_OUT))
    loop.bias_level = 1.0
    held = run_handover(params, loop, cycles)
    events = held["up_event"] | held["dn_event"]
    final, settled, steady = settling(held["phase_error"], held["ring_hz"], events)
    if not steady or abs(final) > params.linear_range:
        return math.nan
    return settled


def _wrapped(delay):
    return (delay + T_OUT / 2) % T_OUT - T_OUT / 2


def wrong_slope_point(params, charge, reach=WRONG_SLOPE_REACH):
    """Ring delay of the unstable equilibrium near half a ring period with a constant
    charge a cycle added to the sampler's: the zero of the falling characteristic."""
    def net(shift):
        return sampler_charge(params, _wrapped(T_OUT / 2 + shift)) + charge

    low, high = -reach, reach
    if not net(low) > 0 > net(high):
        raise ModelError(f"{params.corner}: no wrong-slope point within {reach * 1e12:.0f} ps "
                         f"of half a ring period with {charge * 1e15:+.2f} fC a cycle")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if net(middle) > 0:
            low = middle
        else:
            high = middle
    return _wrapped(T_OUT / 2 + 0.5 * (low + high))


def wrong_slope_pull_in(params, offsets=WRONG_SLOPE_OFFSETS, leakages=LEAKAGES,
                        cycles=HANDOVER_CYCLES):
    """Sampler pull-in started in HANDOVER beside its wrong-slope point, offset on
    either side and exactly on it: the worst cycles to settle, nan when a run never
    locks. Only the nudge moves a start exactly on the point."""
    worst = 0
    for offset in offsets:
        for side in ((+1, -1) if offset else (+1,)):
            for leakage in leakages:
                settled = _handover_from(params, side * (T_OUT / 2 - offset), leakage, cycles)
                if math.isnan(settled):
                    return math.nan
                worst = max(worst, settled)
    return worst


def escape_bound(params, leakages=LEAKAGES, cycles=HANDOVER_CYCLES):
    """The slowest escape the nudge leaves: a start on the wrong-slope point as the
    nudge moves it, which stays there for NUDGE_CYCLES and is then delta from the
    point without it. Returns the worst cycles to settle (nan without a lock) and
    the smallest delta over the net charges, both nan without a falling zero near
    half a ring period."""
    worst, nearest = 0, math.inf
    for leakage in leakages:
        try:
            still = wrong_slope_point(params, leakage)
            nudged = wrong_slope_point(params, leakage + params.nudge_charge)
        except ModelError:
            # a sampler of the wrong sign has its falling zero at the lock point
            return math.nan, math.nan
        nearest = min(nearest, abs(_wrapped(nudged - still)))
        settled = _handover_from(params, nudged, leakage, cycles)
        if math.isnan(settled):
            return math.nan, nearest
        worst = max(worst, settled)
    return worst, nearest


def handover_margin(params, starts=None, leakages=LEAKAGES, handover_cycles=HANDOVER_CYCLES,
                    log=None):
    """Guard dead zone less the largest PFD phase after handover, each side against
    its own zone (a positive phase is ref ahead, which the up side guards), worst over
    every start and leakage, with the sub-sampling pull-in of each run."""
    starts = full_starts(params) if starts is None else list(starts)
    if not starts or not leakages:
        raise ModelError("no starts to run")
    records = [run_start(params, start, leakage, handover_cycles)
               for start in starts for leakage in leakages]
    guards = {"up": params.dead_zone[GUARD_CODE], "dn": params.dead_zone_dn[GUARD_CODE]}
    sides = {side: max(records, key=lambda record, side=side: record[f"worst_{side}_phase"])
             for side in guards}
    margins = {side: guards[side] - sides[side][f"worst_{side}_phase"] for side in guards}
    side = min(margins, key=margins.get)
    guard = guards[side]
    worst = sides[side]
    failed = [record for record in records if not record["locked"]]
    settled = [record["pull_in_cycles"] for record in records if record["locked"]]
    bound, delta = escape_bound(params, leakages=leakages, cycles=handover_cycles)
    figures = {
        "margin": margins[side],
        "margin_up": margins["up"],
        "margin_dn": margins["dn"],
        "worst_phase": worst[f"worst_{side}_phase"],
        "worst_side": side,
        "guard_zone": guard,
        "pull_in_zone": params.dead_zone[PULL_IN_CODE],
        "pull_in_zone_dn": params.dead_zone_dn[PULL_IN_CODE],
        "worst_pull_in_cycles": max(settled) if settled else math.nan,
        "wrong_slope_pull_in_cycles": wrong_slope_pull_in(params, leakages=leakages,
                                                          cycles=handover_cycles),
        "escape_bound_cycles": bound,
        "nudge_delta": delta,
        "starts": len(records),
        "failed_starts": failed,
        "records": records,
    }
    if log:
        slowest = {}
        for record in records:
            if record["locked"]:
                key = record["leakage"]
                slowest[key] = max(slowest.get(key, 0), record["pull_in_cycles"])
        log(f"{params.corner}: slowest sub-sampling pull-in by net charge a cycle: "
            + ", ".join(f"{leakage * 1e15:+.2f} fC {cycles}"
                        for leakage, cycles in sorted(slowest.items())))
        log(f"{params.corner}: handover margin {figures['margin'] * 1e12:.1f} ps on the {side} "
            f"side (up {margins['up'] * 1e12:.1f} ps, dn {margins['dn'] * 1e12:.1f} ps; "
            f"guard {guard * 1e12:.1f} ps, worst PFD phase {figures['worst_phase'] * 1e12:.1f} ps "
            f"from start {worst['phase'] * 1e12:.0f} ps, {worst['frequency'] * 100:+.0f} %, "
            f"divider state {worst['divider_state']}, leakage {worst['leakage'] * 1e15:+.2f} fC), "
            f"worst sub-sampling pull-in {figures['worst_pull_in_cycles']} cycles "
            f"({figures['wrong_slope_pull_in_cycles']} from beside or on the wrong-slope point), "
            f"{len(failed)} of {len(records)} runs failed")
        log(f"{params.corner}: nudge of {params.nudge_charge * 1e15:.3f} fC a cycle for "
            f"{NUDGE_CYCLES} cycles moves the wrong-slope point by {delta * 1e12:.1f} ps or more; "
            f"escape bound {bound} cycles")
    return figures


def main(argv=None):
    import argparse

    from krasp.model.edges import step_response
    from krasp.model.params import LoopParams

    parser = argparse.ArgumentParser(description="Handover margin and step response of fitted sets")
    parser.add_argument("params", nargs="+", help="LoopParams JSON of a corner")
    args = parser.parse_args(argv)
    for path in args.params:
        params = LoopParams.from_json(path)
        figures = handover_margin(params, log=print)
        for record in figures["failed_starts"]:
            print(f"{params.corner}: failed start {record}")
        response = step_response(params, 6e-12, 30)
        print(f"{params.corner}: step response (ps) "
              + " ".join(f"{value * 1e12:.2f}" for value in response))


if __name__ == "__main__":
    main()
