import numpy as np
import pytest

from krasp import helpermeas
from krasp.measure import MeasurementError


def pulse_train(spans, stop=10e-9, step=1e-12, high=0.7):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise, fall in spans:
        value[(time >= rise) & (time < fall)] = high
    return time, value


# PULSES

def test_pulses_finds_each_width():
    time, value = pulse_train([(1e-9, 1.2e-9), (4e-9, 4.05e-9)])
    found = helpermeas.pulses(time, value, 0.35, 0.0, 9e-9)
    assert len(found) == 2
    assert found[0][1] == pytest.approx(200e-12, abs=2e-12)
    assert found[1][1] == pytest.approx(50e-12, abs=2e-12)


def test_single_width_rejects_none_and_two():
    time, value = pulse_train([(1e-9, 1.2e-9), (4e-9, 4.05e-9)])
    assert helpermeas.single_width(time, value, 0.35, 3e-9, 5e-9) == pytest.approx(50e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        helpermeas.single_width(time, value, 0.35, 0.0, 9e-9)
    with pytest.raises(MeasurementError):
        helpermeas.single_width(time, value, 0.35, 5e-9, 9e-9)


def test_pulse_cut_by_window_fails():
    time, value = pulse_train([(1e-9, 3e-9)])
    with pytest.raises(MeasurementError):
        helpermeas.pulses(time, value, 0.35, 0.0, 2e-9)


def test_is_quiet():
    time, value = pulse_train([(1e-9, 1.2e-9)])
    assert helpermeas.is_quiet(time, value, 0.35, 2e-9, 9e-9)
    assert not helpermeas.is_quiet(time, value, 0.35, 0.0, 2e-9)
    with pytest.raises(MeasurementError):
        helpermeas.is_quiet(time, value, 0.35, 5e-9, 20e-9)


def test_garbled_waveform_fails():
    time, value = pulse_train([(1e-9, 1.2e-9)])
    value[10] = np.nan
    with pytest.raises(MeasurementError):
        helpermeas.pulses(time, value, 0.35, 0.0, 9e-9)
    with pytest.raises(MeasurementError):
        helpermeas.pulses(time[:-1], value, 0.35, 0.0, 9e-9)


# DEAD ZONE

def test_dead_zone_is_offset_minus_width():
    assert helpermeas.dead_zone(900e-12, 450e-12) == pytest.approx(450e-12)
    assert helpermeas.dead_zone(900e-12, 890e-12) == pytest.approx(10e-12)


def test_dead_zone_needs_a_pulse():
    with pytest.raises(MeasurementError):
        helpermeas.dead_zone(900e-12, 0.0)
    with pytest.raises(MeasurementError):
        helpermeas.dead_zone(900e-12, float("nan"))


def test_step_max_both_orders():
    assert helpermeas.step_max([0.0, 30.0, 90.0]) == (60.0, True)
    assert helpermeas.step_max([0.0, 60.0, 90.0]) == (60.0, True)
    step, rising = helpermeas.step_max([0.0, 60.0, 50.0])
    assert step == 60.0 and not rising
    with pytest.raises(MeasurementError):
        helpermeas.step_max([1.0])


# PUMP CURRENTS

def test_mismatch_worst_point_in_both_orders():
    assert helpermeas.mismatch_pct([64, 60], [64, 64]) == pytest.approx(100 * 4 / 62)
    assert helpermeas.mismatch_pct([60, 64], [64, 64]) == pytest.approx(100 * 4 / 62)
    assert helpermeas.mismatch_pct([64, 64], [60, 64]) == pytest.approx(100 * 4 / 62)


def test_mismatch_rejects_bad_input():
    with pytest.raises(MeasurementError):
        helpermeas.mismatch_pct([64, 64], [64])
    with pytest.raises(MeasurementError):
        helpermeas.mismatch_pct([0.0], [0.0])
    with pytest.raises(MeasurementError):
        helpermeas.mismatch_pct([np.nan], [64.0])


def test_charges_of_a_returning_pulse_pair():
    # 64 uA in for 100 ps, then 32 uA out for 100 ps
    time = np.arange(0.0, 4e-9, 1e-13)
    current = np.zeros_like(time)
    current[(time >= 1e-9) & (time < 1.1e-9)] = 64e-6
    current[(time >= 2e-9) & (time < 2.1e-9)] = -32e-6
    net, back = helpermeas.charges(time, current, 0.5e-9, 3.5e-9)
    assert net == pytest.approx(3.2e-15, rel=0.01)
    assert back == pytest.approx(3.2e-15, rel=0.01)
    net, back = helpermeas.charges(time, -current, 0.5e-9, 3.5e-9)
    assert net == pytest.approx(-3.2e-15, rel=0.01)
    assert back == pytest.approx(3.2e-15, rel=0.01)


def test_charges_of_a_steady_current():
    time = np.linspace(0.0, 4e-9, 101)
    net, back = helpermeas.charges(time, np.full_like(time, 1e-9), 0.0, 4e-9)
    assert net == pytest.approx(4e-18)
    assert back == 0.0


def test_charges_splits_a_ramp_at_zero():
    time = np.array([0.0, 2e-9])
    net, back = helpermeas.charges(time, np.array([-1e-6, 1e-6]), 0.0, 2e-9)
    assert net == pytest.approx(0.0, abs=1e-21)
    assert back == pytest.approx(0.5e-15)


def test_charges_window_outside_run_fails():
    time = np.linspace(0.0, 4e-9, 101)
    with pytest.raises(MeasurementError):
        helpermeas.charges(time, np.zeros_like(time), 1e-9, 5e-9)


# NUDGE CHARGE
NUDGE_DELAYS = np.arange(-2.5e-12, 30.1e-12, 2.5e-12)


def test_nudge_charge_is_the_difference_at_the_held_zero():
    charges = 0.04e-15 * (NUDGE_DELAYS - 13e-12) / 1e-12
    nudged = np.array([7.5e-12, 15e-12, 22.5e-12])
    added = np.array([0.40e-15, 0.44e-15, 0.48e-15])
    base = np.interp(nudged, NUDGE_DELAYS, charges)
    found = helpermeas.nudge_charge(NUDGE_DELAYS, charges, nudged, base + added, 13e-12)
    assert found == pytest.approx(np.interp(13e-12, nudged, added), rel=1e-9)
    # any order of the readings gives the same charge
    order = np.arange(nudged.size)[::-1]
    assert helpermeas.nudge_charge(NUDGE_DELAYS[::-1], charges[::-1], nudged[order],
                                   (base + added)[order], 13e-12) == pytest.approx(found)


def test_nudge_charge_needs_matching_readings_around_the_zero():
    charges = np.zeros_like(NUDGE_DELAYS)
    nudged = np.array([7.5e-12, 15e-12, 22.5e-12])
    with pytest.raises(MeasurementError):
        helpermeas.nudge_charge(NUDGE_DELAYS, charges, nudged + 1e-12, np.ones(3), 13e-12)
    with pytest.raises(MeasurementError):
        helpermeas.nudge_charge(NUDGE_DELAYS, charges, nudged, np.ones(3), 25e-12)
    with pytest.raises(MeasurementError):
        helpermeas.nudge_charge(NUDGE_DELAYS, charges, nudged, [1.0, np.nan, 1.0], 13e-12)
    with pytest.raises(MeasurementError):
        helpermeas.nudge_charge(NUDGE_DELAYS, charges, nudged[:1], [1.0], 13e-12)
    with pytest.raises(MeasurementError):
        helpermeas.nudge_charge(NUDGE_DELAYS, charges, [7.5e-12, 7.5e-12], [1.0, 1.0], 7.5e-12)


def shared_slots(zones, current=40e-6, droop=0.0, noise=None):
    """Three slots 70 to 170 ps beyond each code's gated zone; the charge is the
    current times the width beyond the zone by charge, less droop times its square."""
    slots = {}
    for code, (gated, charged) in zones.items():
        found = []
        for index, beyond in enumerate((70e-12, 120e-12, 170e-12)):
            width = gated + beyond - charged
            charge = current * width - droop * width * width
            if noise:
                charge += noise(code, index)
            found.append((gated + beyond, charge))
        slots[code] = (gated, found)
    return slots


def test_shared_zones_return_each_codes_zone_by_charge():
    zones = {code: (60e-12 + 3e-12 * code, 60e-12 + 3e-12 * code + 2e-12 * (code % 2))
             for code in range(4)}
    found, slope = helpermeas.shared_charge_zones(shared_slots(zones, droop=20.0))
    for code, (_, charged) in zones.items():
        assert found[code] == pytest.approx(charged, abs=0.3e-12)
    assert slope == pytest.approx(40e-6, rel=0.01)


def test_shared_zones_do_not_amplify_charge_noise():
    """1 % of charge noise on single slots moves a code's zone by about a
    picosecond, not by the several that a parabola through its own slots gives."""
    zones = {code: (60e-12 + 2.5e-12 * code,) * 2 for code in range(8)}
    signs = [1, -1, 0]
    noisy = shared_slots(zones, noise=lambda code, index: 0.03e-15 * signs[(code + index) % 3])
    found, _ = helpermeas.shared_charge_zones(noisy)
    assert all(later > earlier for earlier, later in zip(
        [found[code] for code in range(8)], [found[code] for code in range(1, 8)]))
    for code, (_, charged) in zones.items():
        assert abs(found[code] - charged) < 1.0e-12


def test_shared_zones_reject_charge_that_does_not_rise():
    zones = {0: (60e-12, 60e-12), 1: (63e-12, 63e-12)}
    slots = shared_slots(zones)
    gated, found = slots[1]
    slots[1] = (gated, [found[0], found[2], found[1]])
    with pytest.raises(MeasurementError, match="code 1"):
        helpermeas.shared_charge_zones(slots)
