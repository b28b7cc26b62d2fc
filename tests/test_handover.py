import dataclasses
from pathlib import Path

import numpy as np
import pytest

from krasp.model import handover
from krasp.model.edges import ModelError
from krasp.model.handover import Start
from krasp.model.params import F_OUT, GUARD_CODE, PULL_IN_CODE, T_OUT, LoopParams

TYPED = Path(__file__).parent / "cases" / "loop_params_tt_typed.json"
STARTS = [Start(-50e-12, 0.03, 0), Start(50e-12, -0.03, 8)]


@pytest.fixture(scope="module")
def params():
    return LoopParams.from_json(TYPED)


def with_guard(params, guard):
    zones = list(params.dead_zone)
    zones[GUARD_CODE] = guard
    return dataclasses.replace(params, dead_zone=zones)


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
    far = handover.wrong_slope_pull_in(params, offset=5e-12)
    near = handover.wrong_slope_pull_in(params, offset=T_OUT / 2 - 10e-12)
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
