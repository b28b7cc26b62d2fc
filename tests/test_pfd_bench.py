import re
from types import SimpleNamespace

import numpy as np
import pytest

from krasp import spice
from krasp.benches import pfd
from krasp.measure import MeasurementError

STEP = 0.1e-12
VDD = 0.7
RESET = 86e-12
SUPPLY = -5e-6
PUMP = 40e-6
# The parabola through every code's slots puts a rounding of the synthetic
# grid into the zone by charge.
SLACK = 2.5


def corner():
    return spice.Corner("tt", "tt", VDD, 25.0, 1.0, 1.0, None, None, None)


def plain_zone(code, side):
    """10 ps inside the zone the bench expects, so that its offsets clear it."""
    return pfd.expected_zone(code) - 10e-12


def plain_ps(code):
    return plain_zone(code, "up") * 1e12


def synthetic_wave(schedule, zone=plain_zone, reset=RESET, stray=None, lost=None, shortest=0.0):
    """The PFD as specified: raw pulses until the reset when dz_en is low, and
    with dz_en high only the leading side, from its edge plus the zone to the
    lagging edge. The pump delivers PUMP while up or dn is high, less the first
    lost(code, side) seconds of each gated pulse, and nothing for a gated pulse
    shorter than shortest. stray adds a high span (name, start, stop)."""
    time = np.arange(0.0, schedule.time + 0.1e-9, STEP)
    waves = {name: np.zeros_like(time) for name in pfd.OUTPUTS}
    current = np.zeros_like(time)

    def high(name, start, stop):
        waves[name][(time >= start) & (time < stop)] = VDD

    for slot in schedule.slots:
        ref = slot["start"] + slot["lead"] + max(0.0, -slot["offset"])
        div = slot["start"] + slot["lead"] + max(0.0, slot["offset"])
        if not slot["enable"]:
            high("up", ref, max(ref, div) + reset)
            high("dn", div, max(ref, div) + reset)
            # dn a little longer, as the pump leaves in fallback
            current[(time >= ref) & (time < max(ref, div) + reset)] += PUMP
            current[(time >= div) & (time < max(ref, div) + reset + 10e-12)] -= PUMP
            continue
        side = "up" if ref < div else "dn"
        lead, lag = min(ref, div), max(ref, div)
        width = lag - lead - zone(slot["code"], side)
        if width > 0:
            high(side, lag - width, lag)
            high(f"{side}_dz", lag - width, lag)
            delay = lost(slot["code"], side) if lost else 0.0
            sign = 1.0 if side == "up" else -1.0
            if width >= shortest:
                current[(time >= lag - width + delay) & (time < lag)] += sign * PUMP
    if stray:
        high(*stray)
    wave = {"time": time, "i(vvdd)": np.full_like(time, SUPPLY), "i(vctl)": current}
    wave |= {f"v({name})": value for name, value in waves.items()}
    return wave


def run_on_waves(monkeypatch, make_wave):
    schedules = []

    def keep(build):
        def wrapped(scale):
            schedule = build(scale)
            schedules.append(schedule)
            return schedule
        return wrapped

    monkeypatch.setattr(pfd, "first_schedule", keep(pfd.first_schedule))
    monkeypatch.setattr(pfd, "second_schedule", keep(pfd.second_schedule))

    def fake_run(corner, name, schedule, pump, wire_scale=1.0):
        return SimpleNamespace(wave=lambda filename: make_wave(schedule))

    monkeypatch.setattr(pfd, "run_deck", fake_run)
    return pfd.run(corner())


# EXPECTED ZONES

def test_zone_weights_match_the_netlist():
    text = (spice.CIRCUITS / "pfd.sp").read_text()
    for side in "ud":
        found = [float(re.search(rf"^c{side}{bit} x{side} b{side}{bit} \{{([0-9.]+)f\*cap_scale\}}",
                                 text, re.M).group(1)) for bit in range(4)]
        assert tuple(found) == pfd.ZONE_CAPS_FF


def test_offsets_clear_every_expected_zone():
    zones = [pfd.expected_zone(code) for code in range(16)]
    assert all(later > earlier for earlier, later in zip(zones, zones[1:]))
    assert pfd.expected_zone(3) == pytest.approx(60e-12 + 12.7e-12 * 2.05)
    assert pfd.expected_zone(15, 1.45) == pytest.approx(1.45 * pfd.expected_zone(15))
    near, *_, far = pfd.offsets(pfd.expected_zone(7, 0.65))
    assert near - pfd.expected_zone(7, 0.65) == pytest.approx(pfd.BEYOND[0])
    assert far - pfd.expected_zone(7, 0.65) == pytest.approx(pfd.BEYOND[-1])


def test_placement_puts_one_slot_a_code_and_side_past_the_expected_zone():
    slots = [slot for slot in pfd.placement_schedule(1.45).slots
             if slot["note"].startswith("place")]
    assert len(slots) == 2 * 16
    for slot in slots:
        expected = pfd.expected_zone(slot["code"], 1.45) + pfd.PLACE_BEYOND
        assert abs(slot["offset"]) == pytest.approx(expected)
        assert (slot["offset"] > 0) == (slot["note"] == "place up")


def test_measuring_slots_follow_each_sides_placed_zone():
    zones = {key: zone + (30e-12 if key[1] == "dn" else -40e-12)
             for key, zone in pfd.expected_zones().items()}
    slots = pfd.first_schedule(zones).slots + pfd.second_schedule(zones).slots
    for slot in slots:
        if slot["note"] in ("ahead", "behind"):
            side = "up" if slot["note"] == "ahead" else "dn"
            beyond = abs(slot["offset"]) - zones[(slot["code"], side)]
            assert min(abs(beyond - value) for value in pfd.BEYOND) < 1e-15


def test_placement_reads_the_zone_that_the_pfd_gives(monkeypatch):
    """A PFD whose zones lie 40 ps beyond the expected ones, farther than the
    nearest slot, is measured from the placement run's zones."""
    def late_zone(code, side):
        return pfd.expected_zone(code) + 40e-12

    figures = run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, zone=late_zone))
    assert figures["dz_gated0_ps"] == pytest.approx(late_zone(0, "up") * 1e12, abs=0.2)
    assert figures["dz_gated15_dn_ps"] == pytest.approx(late_zone(15, "dn") * 1e12, abs=0.2)


def test_every_code_and_side_gets_its_slots():
    slots = (pfd.first_schedule(pfd.expected_zones()).slots
             + pfd.second_schedule(pfd.expected_zones()).slots)
    for code in range(16):
        for note in ("ahead", "behind"):
            found = [slot for slot in slots if slot["code"] == code and slot["note"] == note]
            assert len(found) == len(pfd.BEYOND)


# EVALUATION

def test_zones_and_reset_width_come_back(monkeypatch):
    figures = run_on_waves(monkeypatch, synthetic_wave)
    assert set(pfd.FIGURES) <= set(figures)
    steps = np.diff([plain_ps(code) for code in range(16)])
    assert figures["dz_code0_ps"] == pytest.approx(plain_ps(0), abs=SLACK)
    assert figures["dz_code3_ps"] == pytest.approx(plain_ps(3), abs=SLACK)
    assert figures["dz_code15_ps"] == pytest.approx(plain_ps(15), abs=SLACK)
    assert figures["dz_code15_dn_ps"] == pytest.approx(plain_ps(15), abs=SLACK)
    assert figures["dz_gated3_ps"] == pytest.approx(plain_ps(3), abs=0.5)
    assert figures["dz_gated3_dn_ps"] == pytest.approx(plain_ps(3), abs=0.5)
    assert figures["dz_charge_gap_max_ps"] < SLACK
    assert figures["dz_min_ps"] == pytest.approx(plain_ps(0), abs=SLACK)
    assert figures["dz_step_max_ps"] == pytest.approx(max(steps), abs=SLACK)
    assert figures["dz_monotonic"] == 1
    assert figures["up_dz_ok"] == 1
    assert figures["pump_up_ua"] == pytest.approx(40, rel=1e-2)
    assert figures["pump_dn_ua"] == pytest.approx(40, rel=1e-2)
    assert figures["fb_net_charge_fc"] == pytest.approx(-0.4, abs=0.02)
    assert figures["reset_delay_ps"] == pytest.approx(86, abs=1)
    assert figures["pfd_power_uw"] == pytest.approx(3.5, rel=1e-3)


def test_charge_lost_at_the_pump_widens_the_zone_by_charge(monkeypatch):
    def lost(code, side):
        return 20e-12 if side == "up" else 8e-12

    figures = run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, lost=lost))
    assert figures["dz_code3_ps"] == pytest.approx(plain_ps(3) + 20, abs=SLACK)
    assert figures["dz_code3_dn_ps"] == pytest.approx(plain_ps(3) + 8, abs=SLACK)
    assert figures["dz_gated3_ps"] == pytest.approx(plain_ps(3), abs=0.5)
    assert figures["dz_charge_gap_max_ps"] == pytest.approx(20, abs=SLACK)


def test_narrower_dn_zone_is_the_smallest(monkeypatch):
    def lopsided(code, side):
        return plain_zone(code, side) - (20e-12 if side == "dn" else 0.0)

    figures = run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, lopsided))
    assert figures["dz_min_ps"] == pytest.approx(plain_ps(0) - 20, abs=SLACK)
    assert figures["dz_code0_ps"] == pytest.approx(plain_ps(0), abs=SLACK)
    assert figures["dz_code0_dn_ps"] == pytest.approx(plain_ps(0) - 20, abs=SLACK)
    assert figures["dz_updn_max_ps"] == pytest.approx(20, abs=SLACK)


def test_zone_falling_with_the_code_is_caught(monkeypatch):
    def dip(code, side):
        return plain_zone(code, side) - (60e-12 if code == 13 else 0.0)

    figures = run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, dip))
    assert figures["dz_monotonic"] == 0
    assert figures["dz_code13_ps"] == pytest.approx(plain_ps(13) - 60, abs=SLACK)


def test_pulse_inside_code_zero_fails_the_outputs(monkeypatch):
    def both_sides(schedule):
        near = [slot for slot in schedule.slots if slot["note"] == "inside behind"
                and slot["code"] == 0]
        if not near:
            return synthetic_wave(schedule)
        start = near[0]["start"] + pfd.FIRST
        return synthetic_wave(schedule, stray=("up_dz", start + 50e-12, start + 80e-12))

    figures = run_on_waves(monkeypatch, both_sides)
    assert figures["up_dz_ok"] == 0


def test_missing_gated_pulse_fails(monkeypatch):
    def wide(code, side):
        return 2e-9 if code == 9 else plain_zone(code, side)

    with pytest.raises(spice.SimulationError, match="pfd"):
        run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, wide))


def test_missing_charge_fails(monkeypatch):
    def silent(schedule):
        wave = synthetic_wave(schedule)
        wave["i(vctl)"] = np.zeros_like(wave["time"])
        return wave

    with pytest.raises(spice.SimulationError, match="do not rise from zero"):
        run_on_waves(monkeypatch, silent)


def test_shortest_delivered_pulse_moves_the_onset(monkeypatch):
    figures = run_on_waves(monkeypatch, synthetic_wave)
    assert figures["pulse_min_ps"] < SLACK and figures["pulse_min_dn_ps"] < SLACK
    assert figures["dz_onset3_ps"] == pytest.approx(plain_ps(3) + 1.0, abs=SLACK)
    shortest = 30e-12
    figures = run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, shortest=shortest))
    # the onset slots lie 7 ps apart, and the onset is read halfway between two
    for name in ("pulse_min_ps", "pulse_min_dn_ps", "dz_onset_gap_max_ps"):
        assert figures[name] == pytest.approx(shortest * 1e12, abs=3.5 + SLACK)
    assert figures["dz_onset15_dn_ps"] == pytest.approx(plain_ps(15) + 30.0, abs=3.5 + SLACK)


def test_no_charge_at_any_onset_slot_fails(monkeypatch):
    def silent_onset(schedule):
        wave = synthetic_wave(schedule)
        for slot in schedule.slots:
            if slot["note"].startswith("onset"):
                inside = (wave["time"] >= slot["start"]) & (wave["time"] <= slot["stop"])
                wave["i(vctl)"][inside] = 0.0
        return wave

    with pytest.raises(spice.SimulationError, match="no charge up to"):
        run_on_waves(monkeypatch, silent_onset)


def test_garbled_wave_fails():
    schedule = pfd.first_schedule(pfd.expected_zones())
    wave = synthetic_wave(schedule)
    wave["v(up)"][100] = np.nan
    with pytest.raises(MeasurementError):
        pfd.evaluate(wave, schedule, VDD / 2)


def test_wave_without_pump_current_fails():
    schedule = pfd.first_schedule(pfd.expected_zones())
    wave = synthetic_wave(schedule)
    del wave["i(vctl)"]
    with pytest.raises(KeyError):
        pfd.evaluate(wave, schedule, VDD / 2)
