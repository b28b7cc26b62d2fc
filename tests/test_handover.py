import dataclasses
from pathlib import Path

import numpy as np
import pytest

from krasp.model import handover
from krasp.model.edges import ModelError, sampler_charge
from krasp.model.handover import Start
from krasp.model.params import F_OUT, GUARD_CODE, PULL_IN_CODE, T_OUT, LoopParams

TYPED = Path(__file__).parent / "cases" / "loop_params_tt_typed.json"
STARTS = [Start(-50e-12, 0.03, 0), Start(50e-12, -0.03, 8)]


@pytest.fixture(scope="module")
def params():
    return LoopParams.from_json(TYPED)


def with_guard(params, guard, sides=("dead_zone", "dead_zone_dn")):
    changed = {}
    for side in sides:
        zones = list(getattr(params, side))
        zones[GUARD_CODE] = guard
        changed[side] = zones
    return dataclasses.replace(params, **changed)


def test_margin_is_guard_less_worst_phase(params):
    figures = handover.handover_margin(params, STARTS)
    assert figures["starts"] == 2 * len(handover.LEAKAGES) and not figures["failed_starts"]
    worst = max(record["worst_phase"] for record in figures["records"])
    assert figures["margin"] == pytest.approx(params.dead_zone[GUARD_CODE] - worst)
    # the sampler moves the PFD phase by less than half a ring period
    assert params.dead_zone[PULL_IN_CODE] < worst < params.dead_zone[PULL_IN_CODE] + T_OUT / 2 + 30e-12
    assert 0 < figures["worst_pull_in_cycles"] < handover.HANDOVER_CYCLES - handover.TAIL

    swapped = handover.handover_margin(params, STARTS, leakages=handover.LEAKAGES[::-1])
    assert swapped["margin"] == pytest.approx(figures["margin"])


def test_margin_takes_each_side_against_its_own_guard(params):
    figures = handover.handover_margin(params, STARTS)
    records = figures["records"]
    worst_up = max(record["worst_up_phase"] for record in records)
    worst_dn = max(record["worst_dn_phase"] for record in records)
    assert max(worst_up, worst_dn) == pytest.approx(max(r["worst_phase"] for r in records))
    # narrowing one side's guard moves only that side's margin
    for side, name in (("up", "dead_zone"), ("dn", "dead_zone_dn")):
        guard = getattr(params, name)[GUARD_CODE] - 100e-12
        narrow = handover.handover_margin(with_guard(params, guard, (name,)), STARTS)
        other = "dn" if side == "up" else "up"
        assert narrow[f"margin_{side}"] == pytest.approx(figures[f"margin_{side}"] - 100e-12)
        assert narrow[f"margin_{other}"] == pytest.approx(figures[f"margin_{other}"])
        assert narrow["margin"] == pytest.approx(min(narrow["margin_up"], narrow["margin_dn"]))


def test_full_start_set_covers_every_divider_state_and_the_pull_in_zone(params):
    starts = handover.full_starts(params)
    centred = [start for start in starts if start.frequency == 0.0]
    assert {start.divider_state for start in centred} == set(range(16))
    phases = sorted({start.phase for start in centred})
    spacing = np.diff(phases)
    assert np.allclose(spacing, spacing[0])
    assert phases[-1] - phases[0] + spacing[0] == pytest.approx(T_OUT)
    assert spacing[0] <= 2 * params.dead_zone[PULL_IN_CODE] / handover.ZONE_PHASES + 1e-15
    assert len(phases) >= handover.ZONE_PHASES
    assert {start.frequency for start in starts} == {0.0, *handover.FREQUENCIES}
    assert {0.0, 0.1e-15, -0.1e-15, 0.25e-15, -0.25e-15} == set(handover.LEAKAGES)
    zones = list(params.dead_zone)
    zones[PULL_IN_CODE] = 0.0
    with pytest.raises(ModelError, match="pull-in zone"):
        handover.full_starts(dataclasses.replace(params, dead_zone=zones))


def test_guard_narrower_than_pull_in_and_half_period_gives_negative_margin(params):
    narrow = with_guard(params, params.dead_zone[PULL_IN_CODE] + T_OUT / 2 - 30e-12)
    figures = handover.handover_margin(narrow, STARTS)
    assert figures["margin"] < 0
    assert any(record["events"] for record in figures["records"])


def test_swapped_pump_sign_never_locks(params):
    swapped = dataclasses.replace(params, gm_charge=[-q for q in params.gm_charge])
    figures = handover.handover_margin(swapped, STARTS[:1], leakages=(0.25e-15,))
    assert len(figures["failed_starts"]) == figures["starts"] == 1
    assert abs(figures["failed_starts"][0]["final_error"]) > T_OUT / 4
    assert np.isnan(figures["wrong_slope_pull_in_cycles"])


def test_wrong_slope_start_locks_later_than_a_near_start(params):
    far = handover.wrong_slope_pull_in(params, offsets=(5e-12,))
    near = handover.wrong_slope_pull_in(params, offsets=(T_OUT / 2 - 10e-12,))
    assert far > near + 20
    swapped = dataclasses.replace(params, gm_charge=[-q for q in params.gm_charge])
    assert np.isnan(handover.wrong_slope_pull_in(swapped))


def test_settling_counts_cycles_to_stay_inside_two_ps():
    errors = np.concatenate([np.full(10, 20e-12), np.full(200, 1e-12)])
    errors[50] = 4e-12
    ring = np.full(errors.size, F_OUT)
    events = np.zeros(errors.size, dtype=bool)
    final, cycles, steady = handover.settling(errors, ring, events)
    assert final == pytest.approx(1e-12) and cycles == 51 and steady
    slipping = ring * (1 + 1e-3)
    assert not handover.settling(errors, slipping, events)[2]
    late = errors.copy()
    late[-5] = 10e-12
    assert not handover.settling(late, ring, events)[2]
    with pytest.raises(ModelError):
        handover.settling(errors[:100], ring[:100], events[:100])
    with pytest.raises(ModelError):
        handover.settling(np.full(200, np.nan), ring[:200], events[:200])


def test_nudge_moves_the_wrong_slope_point_by_its_charge_over_the_slope(params):
    still = handover.wrong_slope_point(params, 0.0)
    assert abs(abs(still) - T_OUT / 2) < 3e-12
    small = 0.05e-15
    moved = handover.wrong_slope_point(params, small)
    slope = (sampler_charge(params, still - 1e-12) - sampler_charge(params, still + 1e-12)) / 2e-12
    shift = (moved - still + T_OUT / 2) % T_OUT - T_OUT / 2
    assert shift == pytest.approx(small / slope, rel=0.1)
    with pytest.raises(ModelError):
        handover.wrong_slope_point(params, 10e-15)


def test_escape_from_the_wrong_slope_point_is_bounded_only_with_the_nudge(params):
    nudged = dataclasses.replace(params, nudge_charge=0.45e-15)
    bound, delta = handover.escape_bound(nudged, leakages=(0.0,))
    assert delta > 5e-12
    assert handover.NUDGE_CYCLES < bound < handover.HANDOVER_CYCLES - handover.TAIL
    on_point = handover.wrong_slope_pull_in(nudged, offsets=(0.0,), leakages=(0.0,))
    assert on_point <= bound
    still = dataclasses.replace(params, nudge_charge=0.0)
    bound, delta = handover.escape_bound(still, leakages=(0.0,))
    assert delta == 0.0 and np.isnan(bound)


def test_handover_runs_the_nudge_in_its_first_cycles(params):
    nudged = dataclasses.replace(params, nudge_charge=0.45e-15)
    start = Start(0.0, 0.0, 0)
    plain = handover.run_start(dataclasses.replace(params, nudge_charge=0.0), start, 0.0)
    pushed = handover.run_start(nudged, start, 0.0)
    assert plain["locked"] and pushed["locked"]
    assert pushed["final_error"] == pytest.approx(plain["final_error"], abs=0.05e-12)
