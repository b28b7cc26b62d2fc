import re
from types import SimpleNamespace

import numpy as np
import pytest

from krasp import spice
from krasp.benches import pfd
from krasp.measure import MeasurementError

STEP = 0.5e-12
VDD = 0.7
RESET = 86e-12
SUPPLY = -5e-6


def corner():
    return spice.Corner("tt", "tt", VDD, 25.0, 1.0, 1.0, None, None, None)


def plain_zone(code, side):
    return 60e-12 + 30e-12 * code


def synthetic_wave(schedule, zone=plain_zone, reset=RESET, stray=None):
    """The PFD as specified: raw pulses until the reset when dz_en is low, and
    with dz_en high only the leading side, from its edge plus the zone to the
    lagging edge. stray adds a high span (name, start, stop)."""
    time = np.arange(0.0, schedule.time + 0.1e-9, STEP)
    waves = {name: np.zeros_like(time) for name in pfd.OUTPUTS}

    def high(name, start, stop):
        waves[name][(time >= start) & (time < stop)] = VDD

    for slot in schedule.slots:
        ref = slot["start"] + pfd.FIRST + max(0.0, -slot["offset"])
        div = slot["start"] + pfd.FIRST + max(0.0, slot["offset"])
        if not slot["enable"]:
            high("up", ref, max(ref, div) + reset)
            high("dn", div, max(ref, div) + reset)
            continue
        side = "up" if ref < div else "dn"
        lead, lag = min(ref, div), max(ref, div)
        width = lag - lead - zone(slot["code"], side)
        if width > 0:
            high(side, lag - width, lag)
            high(f"{side}_dz", lag - width, lag)
    if stray:
        high(*stray)
    wave = {"time": time, "i(vvdd)": np.full_like(time, SUPPLY)}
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

    def fake_runs(corner, jobs):
        return [SimpleNamespace(wave=lambda filename, schedule=schedule: make_wave(schedule))
                for schedule in schedules]

    monkeypatch.setattr(pfd.spice, "run_many", fake_runs)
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
    assert pfd.offset(7, 0.65) - pfd.expected_zone(7, 0.65) == pytest.approx(150e-12)


# EVALUATION

def test_zones_and_reset_width_come_back(monkeypatch):
    figures = run_on_waves(monkeypatch, synthetic_wave)
    assert figures["dz_code0_ps"] == pytest.approx(60, abs=1)
    assert figures["dz_code3_ps"] == pytest.approx(150, abs=1)
    assert figures["dz_code15_ps"] == pytest.approx(510, abs=1)
    assert figures["dz_min_ps"] == pytest.approx(60, abs=1)
    assert figures["dz_step_max_ps"] == pytest.approx(30, abs=1)
    assert figures["dz_monotonic"] == 1
    assert figures["up_dz_ok"] == 1
    assert figures["reset_delay_ps"] == pytest.approx(86, abs=1)
    assert figures["pfd_power_uw"] == pytest.approx(3.5, rel=1e-3)


def test_narrower_dn_zone_is_the_smallest(monkeypatch):
    def lopsided(code, side):
        return plain_zone(code, side) - (20e-12 if side == "dn" else 0.0)

    figures = run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, lopsided))
    assert figures["dz_min_ps"] == pytest.approx(40, abs=1)
    assert figures["dz_code0_ps"] == pytest.approx(60, abs=1)
    assert figures["dz_updn_max_ps"] == pytest.approx(20, abs=1)


def test_zone_falling_with_the_code_is_caught(monkeypatch):
    def dip(code, side):
        return plain_zone(code, side) - (60e-12 if code == 12 else 0.0)

    figures = run_on_waves(monkeypatch, lambda schedule: synthetic_wave(schedule, dip))
    assert figures["dz_monotonic"] == 0
    assert figures["dz_code12_ps"] == pytest.approx(360, abs=1)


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


def test_garbled_wave_fails():
    schedule = pfd.first_schedule(1.0)
    wave = synthetic_wave(schedule)
    wave["v(up)"][100] = np.nan
    with pytest.raises(MeasurementError):
        pfd.evaluate(wave, schedule, VDD / 2)
