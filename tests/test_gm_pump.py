import numpy as np
import pytest

from krasp import spice
from krasp.benches import gm_pump
from krasp.measure import MeasurementError


# SATURATED CHARGE

DELAYS = np.array([-50e-12, 10e-12, 12.5e-12, 15e-12, 17.5e-12, 75e-12])


def charges(lead, lag):
    """Charge per cycle over DELAYS, a line through zero at 13 ps between the two ends."""
    middle = -0.04e-15 * 1e12 * (13e-12 - DELAYS[1:-1])
    return np.concatenate([[lead], middle, [lag]])


def test_saturated_charge_takes_the_smaller_side_in_either_order():
    assert gm_pump.saturated_charge(DELAYS, charges(-1.2e-15, 1.5e-15), 13e-12) \
        == pytest.approx(1.2e-15, rel=1e-12)
    assert gm_pump.saturated_charge(DELAYS, charges(-1.5e-15, 1.2e-15), 13e-12) \
        == pytest.approx(1.2e-15, rel=1e-12)


def test_saturated_charge_is_negative_for_a_pump_of_the_wrong_sign():
    assert gm_pump.saturated_charge(DELAYS, charges(1.2e-15, -1.5e-15), 13e-12) \
        == pytest.approx(-1.5e-15, rel=1e-12)
    assert gm_pump.saturated_charge(DELAYS, charges(-1.2e-15, -0.3e-15), 13e-12) \
        == pytest.approx(-0.3e-15, rel=1e-12)


def test_saturated_charge_finds_its_points_in_any_order():
    order = np.array([5, 2, 0, 3, 1, 4])
    values = charges(-1.2e-15, 1.5e-15)
    assert gm_pump.saturated_charge(DELAYS[order], values[order], 13e-12) \
        == pytest.approx(1.2e-15, rel=1e-12)


def test_saturated_charge_refuses_a_missing_or_repeated_point():
    with pytest.raises(MeasurementError):
        gm_pump.saturated_charge(DELAYS[:-1], charges(-1e-15, 1e-15)[:-1], 13e-12)
    with pytest.raises(MeasurementError):
        gm_pump.saturated_charge(np.append(DELAYS, -50e-12),
                                 np.append(charges(-1e-15, 1e-15), -1e-15), 13e-12)


def test_saturated_charge_refuses_a_point_near_the_zero():
    with pytest.raises(MeasurementError):
        gm_pump.saturated_charge(DELAYS, charges(-1e-15, 1e-15), 40e-12)
    with pytest.raises(MeasurementError):
        gm_pump.saturated_charge(DELAYS, charges(-1e-15, 1e-15), -10e-12)


def test_saturated_charge_refuses_garbled_input():
    values = charges(-1e-15, 1e-15)
    values[0] = np.nan
    with pytest.raises(MeasurementError):
        gm_pump.saturated_charge(DELAYS, values, 13e-12)
    with pytest.raises(MeasurementError):
        gm_pump.saturated_charge(DELAYS, values[:-1], 13e-12)


def test_sweep_holds_each_saturated_point_once_and_rises():
    for delay in gm_pump.SATURATED:
        assert np.count_nonzero(np.abs(gm_pump.SWEEP - delay) < 1e-15) == 1
    assert np.all(np.diff(gm_pump.SWEEP) > 0)


# RETRY AT A FINER STEP

DECK = "* deck\n.control\ntran 1p 6.89e-08 0 1p\nwrdata wave.txt v(a)\n.endc\n"


def test_finer_halves_the_step_of_the_transient_line():
    assert "tran 1p 6.89e-08 0 0.5p\n" in gm_pump.finer(DECK)
    assert "0 1p\n" not in gm_pump.finer(DECK)


def test_finer_refuses_a_deck_without_its_transient_line():
    with pytest.raises(MeasurementError):
        gm_pump.finer(DECK.replace("0 1p", "0 2p"))


def test_run_level_repeats_a_stopped_run_at_the_finer_step(monkeypatch):
    calls = []

    def run(corner, name, deck):
        calls.append((name, deck))
        if len(calls) == 1:
            raise spice.SimulationError("timestep too small")
        return name

    monkeypatch.setattr(spice, "run", run)
    assert gm_pump.run_level(None, "gm_pump_low", DECK) == "gm_pump_low_fine"
    assert calls[1][1] == gm_pump.finer(DECK)


def test_run_level_fails_when_the_finer_run_stops_too(monkeypatch):
    def run(corner, name, deck):
        raise spice.SimulationError("timestep too small")

    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        gm_pump.run_level(None, "gm_pump_low", DECK)


# NUDGED DECK
def flat_edge():
    from krasp.benches.sampler import RingEdge
    phase = np.linspace(0, 1, 250, endpoint=False)
    p0 = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    return RingEdge(phase, p0, 0.7 - p0, 4.0e9)


def nudge_rise(deck):
    line = next(line for line in deck.splitlines() if line.startswith("vnudge "))
    points = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    return points[2]


def test_nudge_rises_in_the_spare_edge_after_the_sweep():
    from types import SimpleNamespace
    from krasp.benches import sampler
    from krasp.ssd import REF_PERIOD
    corner = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=0.7)
    deck = sampler.detector_deck(corner, gm_pump.SWEEP, flat_edge(), pump=0.35,
                                 nudged=gm_pump.NUDGED)
    spare = sampler.FIRST_EDGE + (1 + gm_pump.SWEEP.size) * REF_PERIOD
    rise = nudge_rise(deck)
    assert spare + gm_pump.WINDOW_BEFORE < rise < spare + REF_PERIOD - gm_pump.WINDOW_BEFORE
    assert len(sampler.with_nudge(gm_pump.SWEEP, gm_pump.NUDGED)) == gm_pump.SWEEP.size + 4
    plain = sampler.detector_deck(corner, gm_pump.SWEEP, flat_edge(), pump=0.35)
    assert "vnudge nudge_drive 0 0" in plain
    with pytest.raises(MeasurementError):
        sampler.detector_deck(corner, gm_pump.SWEEP, flat_edge(), nudged=gm_pump.NUDGED)
