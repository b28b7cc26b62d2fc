import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from krasp import ssd
from krasp.benches import charge_pump
from krasp.measure import MeasurementError
from krasp.model import fit
from krasp.model.params import LoopParams, T_OUT
from krasp.spice import Result

CASES = Path(__file__).parent / "cases"
VDD = 0.7


# BAND SEARCH AND CURVE

def table_with(low, high):
    """Bands rising 3 % a step, with bands 13 and 14 set to the given frequencies."""
    table = list(2.6e9 * 1.03 ** np.arange(32))
    table[13], table[14] = low, high
    return table


def test_search_keeps_the_nearer_of_the_result_and_the_band_above():
    assert fit.search_band(table_with(3.90e9, 4.02e9)) == 14
    assert fit.search_band(table_with(3.99e9, 4.20e9)) == 13


def test_search_matches_the_nearest_band_on_a_smooth_table():
    table = 2.45e9 * 1.03 ** np.arange(32)
    assert fit.search_band(table) == int(np.argmin(np.abs(table - 4.0e9)))


def test_curve_points_stay_inside_the_control_range():
    points = fit.curve_points(VDD, 3.0e9)
    assert points[-1] == pytest.approx(VDD - 0.2)
    assert np.all(np.diff(points) > 0)
    points = fit.curve_points(VDD, 4.0e9)
    assert points[2] == pytest.approx(VDD / 2)


# SUB-SAMPLING DETECTOR

ZERO = 13.4e-12
KSS = 30e9                       # V/s at the zero
AMPLITUDE = KSS * T_OUT / (2 * math.pi)
CHARGE_PER_VOLT = 2e-15          # pump charge per cycle against held volts
LEAK = 5e-9                      # A, always into vctrl
NUDGE = 0.45e-15                 # C per cycle while the nudge is high
PULSE_START = 450e-12            # after the sampling instant
PULSE_WIDTH = 290e-12
GRID = 2e-12


def held_at(delay):
    return -AMPLITUDE * np.sin(2 * math.pi * (delay - ZERO) / T_OUT)


def detector_wave(folder, delays, swap=False, nudged=()):
    """A detector run as ngspice would write it, with a sine-shaped held difference."""
    from krasp.benches.sampler import NUDGE_RISE, with_nudge
    swept = len(delays)
    delays = [delays[0]] + with_nudge(delays, nudged)
    edges = sampler_first() + ssd.REF_PERIOD * np.arange(len(delays))
    time = np.arange(0.0, edges[-1] + ssd.REF_PERIOD - 0.1e-9, GRID)
    ref_in = np.zeros_like(time)
    held = np.zeros_like(time)
    pulse = np.zeros_like(time)
    current = np.full_like(time, LEAK)
    for edge, delay in zip(edges, delays):
        ref_in += np.clip((time - edge) / 20e-12 + 0.5, 0, 1) * (time < edge + 2e-9)
        held = np.where(time >= edge + 0.05e-9, held_at(delay), held)
        start = edge + ZERO + PULSE_START
        inside = (time >= start) & (time < start + PULSE_WIDTH)
        pulse = np.where(inside, VDD, pulse)
        current = current + inside * (-held_at(delay) * CHARGE_PER_VOLT / PULSE_WIDTH)
    if nudged:
        current = current + (time >= edges[1 + swept] + NUDGE_RISE) * NUDGE / ssd.REF_PERIOD
    ref = np.interp(time - 30e-12, time, ref_in * VDD)
    plus, minus = 0.35 + held / 2, 0.35 - held / 2
    if swap:
        plus, minus = minus, plus
    columns = {"time": time, "v(ref_in)": ref_in * VDD, "v(ref)": ref, "v(hold_p)": plus,
               "v(hold_n)": minus, "v(pulse)": pulse, "i(vdd_det)": 0 * time,
               "i(vdd_ref)": 0 * time, "i(vctrl)": current}
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "wave.txt", np.column_stack(list(columns.values())),
               header=" ".join(columns), comments="")
    return Result(folder.name, folder, {}, "")


def sampler_first():
    from krasp.benches.sampler import FIRST_EDGE
    return FIRST_EDGE


@pytest.fixture(scope="module")
def detector_runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("detector")
    return [detector_wave(base / f"run{index}", delays, nudged=nudged)
            for index, (delays, nudged)
            in enumerate(zip(fit.detector_delays(), fit.detector_nudged()))]


def test_detector_reads_gain_range_and_pulse(detector_runs):
    fields, figures = fit.detector_figures(detector_runs, VDD)
    assert figures["sample_offset_ps"] == pytest.approx(ZERO * 1e12, abs=0.1)
    assert fields["kss"] == pytest.approx(KSS, rel=0.01)
    # a sine leaves its tangent by 20 % at 1.109 rad
    assert fields["linear_range"] == pytest.approx(1.109 * T_OUT / (2 * math.pi), rel=0.1)
    slope = CHARGE_PER_VOLT * KSS
    assert fields["kd"] == pytest.approx(slope * ssd.VCO_RADIAN / ssd.REF_PERIOD, rel=0.02)
    assert fields["pulse_width"] == pytest.approx(PULSE_WIDTH, abs=3e-12)
    assert fields["pulse_delay"] == pytest.approx(ZERO + PULSE_START + PULSE_WIDTH / 2, abs=3e-12)
    assert fields["ss_net_charge"] == pytest.approx(LEAK * ssd.REF_PERIOD, rel=0.05)
    assert fields["nudge_charge"] == pytest.approx(NUDGE, rel=0.01)
    assert figures["ref_buffer_delay_ps"] == pytest.approx(30, abs=2)


def test_detector_without_nudged_edges_fails(tmp_path):
    runs = [detector_wave(tmp_path / f"run{index}", delays)
            for index, delays in enumerate(fit.detector_delays())]
    with pytest.raises(MeasurementError):
        fit.detector_figures(runs, VDD)


def test_detector_delays_are_relative_to_the_lock_point(detector_runs):
    fields, _ = fit.detector_figures(detector_runs, VDD)
    delays = np.array(fields["ss_delays"])
    held = np.array(fields["ss_held"])
    assert np.all(np.diff(delays) > 0)
    # a ring that lags holds a negative p0 - p5 and the pump sources
    assert np.all(held[delays > 3e-12] < 0)
    assert np.all(np.array(fields["gm_charge"])[delays > 3e-12] > 0)


def test_detector_delays_reach_round_the_ring_period_in_balanced_runs():
    from types import SimpleNamespace
    from krasp.benches import sampler
    runs = fit.detector_delays()
    offsets = np.sort(np.concatenate(runs)) - fit.SAMPLE_OFFSET_GUESS
    steps = np.diff(np.append(offsets, offsets[0] + T_OUT))
    assert np.all(steps > 0) and steps.max() <= 20.001e-12
    assert np.all(steps[(offsets >= 110e-12) | (offsets < -110.001e-12)] <= 5.001e-12)
    beyond = (offsets >= 80e-12) | (offsets < -80.001e-12)
    assert np.all(steps[beyond] <= 10.001e-12)
    edges = [len(sampler.with_nudge(delays, nudged)) + 1
             for delays, nudged in zip(runs, fit.detector_nudged())]
    assert abs(edges[0] - edges[1]) <= 1
    # every step between reference edges, the nudged ones too, fits the deck's ring windows
    corner = SimpleNamespace(header="header.spice", netlist="cells.spice", vdd=VDD)
    phase = np.linspace(0, 1, 250, endpoint=False)
    p0 = 0.35 + 0.35 * np.sin(2 * np.pi * phase)
    edge = sampler.RingEdge(phase, p0, 0.7 - p0, 4.0e9)
    for delays, nudged in zip(runs, fit.detector_nudged()):
        assert "tran" in sampler.detector_deck(corner, delays, edge, pump=0.35, nudged=nudged)


@pytest.mark.parametrize("zero", [ZERO, 22e-12, 9e-12])
def test_detector_curves_wrap_into_one_ring_period(tmp_path, zero, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "ZERO", zero)
    runs = [detector_wave(tmp_path / f"run{index}", delays, nudged=nudged)
            for index, (delays, nudged)
            in enumerate(zip(fit.detector_delays(), fit.detector_nudged()))]
    fields, figures = fit.detector_figures(runs, VDD)
    assert figures["sample_offset_ps"] == pytest.approx(zero * 1e12, abs=0.1)
    delays = np.array(fields["gm_delays"])
    assert delays[0] >= -T_OUT / 2 and delays[-1] < T_OUT / 2
    assert fields["ss_delays"] == fields["gm_delays"]
    params = json.loads((CASES / "loop_params_tt_typed.json").read_text())
    params.update({name: fields[name] for name in ("ss_delays", "ss_held", "gm_delays",
                                                    "gm_charge")})
    LoopParams(**params).check()
    # the held difference follows the sine about the lock point, both sides of the wrap
    assert np.allclose(fields["ss_held"], held_at(delays + zero), atol=2e-3)


def test_detector_with_swapped_hold_nodes_fails(tmp_path):
    runs = [detector_wave(tmp_path / f"run{index}", delays, swap=True, nudged=nudged)
            for index, (delays, nudged)
            in enumerate(zip(fit.detector_delays(), fit.detector_nudged()))]
    with pytest.raises(MeasurementError):
        fit.detector_figures(runs, VDD)


def test_detector_with_a_missing_wave_fails(tmp_path, detector_runs):
    empty = Result("empty", tmp_path, {}, "")
    with pytest.raises(Exception):
        fit.detector_figures([detector_runs[0], empty], VDD)


# DEAD ZONE

def zones_from(up, dn=None):
    zones = {(code, "up"): value * 1e-12 for code, value in enumerate(up)}
    for code, value in (dn or {}).items():
        zones[(code, "dn")] = value * 1e-12
    return zones


def test_dead_zone_that_falls_between_two_codes_fails():
    # the first ss sweep: code 11 at 630.7 ps and code 12 at 623.4 ps
    up = list(np.linspace(35, 826, 16))
    up[11], up[12] = 630.7, 623.4
    with pytest.raises(MeasurementError, match="not monotonic"):
        fit.dead_zone_codes(zones_from(up))


def test_dead_zone_codes_and_step():
    up = [10 + 30 * code for code in range(16)]
    up[8] += 12
    zone, step = fit.dead_zone_codes(zones_from(up))
    assert zone[15] == pytest.approx(460e-12)
    assert step == pytest.approx(42e-12)


def test_dead_zone_with_a_missing_code_fails():
    zones = zones_from([10 + 30 * code for code in range(16)])
    del zones[(7, "up")]
    with pytest.raises(MeasurementError):
        fit.dead_zone_codes(zones)


def test_dn_side_is_read_on_its_own():
    up = [10 + 30 * code for code in range(16)]
    zones = zones_from(up, {code: 12 + 30 * code for code in range(16)})
    zone, _ = fit.dead_zone_codes(zones, "dn")
    assert zone[3] == pytest.approx(102e-12)
    del zones[(5, "dn")]
    with pytest.raises(MeasurementError, match="dn"):
        fit.dead_zone_codes(zones, "dn")


def test_margin_takes_each_side_from_its_own_zones():
    up = [10 + 30 * code for code in range(16)]
    up[3], up[15] = 47.5, 237.3
    zones = zones_from(up, {3: 45.0, 15: 240.0})
    # up 237.3 - 47.5 against dn 240.0 - 45.0, less 125 and 20
    assert fit.handover_margin(zones) == pytest.approx(44.8e-12, abs=1e-15)
    zones = zones_from(up, {3: 60.0, 15: 230.0})
    assert fit.handover_margin(zones) == pytest.approx(25.0e-12, abs=1e-15)


# CHARGE PUMP CURRENTS

def write_sweep(folder, name, points, currents):
    rows = "\n".join(f" {point:.8e} {current:.8e}" for point, current in zip(points, currents))
    (folder / name).write_text(" v-sweep         i(vctl)\n" + rows + "\n")


def test_static_currents_read_both_sweeps(tmp_path):
    points = charge_pump.control_points(VDD)
    write_sweep(tmp_path, "up.txt", points, [66e-6, 66e-6, 65e-6, 64e-6, 60e-6])
    write_sweep(tmp_path, "dn.txt", points, [-62e-6, -64e-6, -65e-6, -66e-6, -66e-6])
    up, down = charge_pump.static_currents(Result("cp", tmp_path, {}, ""), points)
    assert up[0] == pytest.approx(66e-6) and up[-1] == pytest.approx(60e-6)
    assert down[0] == pytest.approx(62e-6) and down[-1] == pytest.approx(66e-6)


def test_static_currents_with_a_sign_or_sweep_fault_fail(tmp_path):
    points = charge_pump.control_points(VDD)
    write_sweep(tmp_path, "up.txt", points, [66e-6] * 5)
    write_sweep(tmp_path, "dn.txt", points, [65e-6] * 5)
    result = Result("cp", tmp_path, {}, "")
    with pytest.raises(MeasurementError, match="wrong sign"):
        charge_pump.static_currents(result, points)
    write_sweep(tmp_path, "dn.txt", points[:4], [-65e-6] * 4)
    with pytest.raises(MeasurementError):
        charge_pump.static_currents(result, points)
    (tmp_path / "up.txt").unlink()
    with pytest.raises(MeasurementError):
        charge_pump.static_currents(result, points)


# DIVIDER AND PATH

def divider_wave(folder, ratio=16, tap=9.5e-12, divider=108e-12):
    period = 250e-12
    time = np.arange(0.0, 22 * period, 0.5e-12)
    rises = 50e-12 + period * np.arange(22)

    def square(edges, high_time):
        level = np.zeros_like(time)
        for edge in edges:
            level += np.clip((time - edge) / 10e-12 + 0.5, 0, 1) * (time < edge + high_time)
        return np.clip(level, 0, 1) * VDD

    clock = square(rises, period / 2)
    taps = square(rises + tap, period / 2)
    stage = divider / 4
    stage_rises, stages, width = rises + tap, [], period / 2
    for _ in range(3):
        stage_rises, width = stage_rises[::2] + stage, 2 * width
        stages.append(square(stage_rises, width))
    div = square(rises[::ratio] + tap + divider, 8 * period)
    folder.mkdir(parents=True, exist_ok=True)
    columns = [time, taps, div, 0 * time, clock, *stages]
    np.savetxt(folder / "divider.txt", np.column_stack(columns),
               header="time v(in) v(div) i(vdd_div) v(clock) v(xdiv.q0) v(xdiv.q1) v(xdiv.q2)",
               comments="")
    return Result("divider", folder, {}, "")


def test_divider_delay_from_the_ring_node(tmp_path):
    total, figures = fit.divider_figures(divider_wave(tmp_path), VDD)
    assert total == pytest.approx(117.5e-12, abs=0.5e-12)
    assert figures["div_only_delay_ps"] == pytest.approx(108, abs=0.5)
    assert figures["tap_buffer_delay_ps"] == pytest.approx(9.5, abs=0.5)


def test_divider_slower_than_a_ring_period(tmp_path):
    total, figures = fit.divider_figures(divider_wave(tmp_path, divider=300e-12), VDD)
    assert total == pytest.approx(309.5e-12, abs=0.5e-12)
    assert figures["div_only_delay_ps"] == pytest.approx(300, abs=0.5)


def test_divider_that_miscounts_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fit.divider_figures(divider_wave(tmp_path, ratio=15), VDD)


def test_path_offset_wraps_into_one_ring_period():
    # lock point 13.4 ps, tap 3 at 75 ps, 117.7 ps to div, reference buffer 31.5 ps
    assert fit.path_offset(13.4e-12, 117.7e-12, 31.5e-12) == pytest.approx(-75.4e-12)
    assert fit.path_offset(13.4e-12, 20e-12, 31.5e-12) == pytest.approx(76.9e-12)


# PARAMETER SET

def test_block_figures_need_a_fitted_set():
    params = LoopParams.from_json(CASES / "loop_params_tt_typed.json")
    with pytest.raises(MeasurementError):
        fit.block_figures(params)
    params.sources["figures"] = {"kss_mv_per_ps": 33.2}
    assert fit.block_figures(params) == {"kss_mv_per_ps": 33.2}


# LOOP FILTER

def test_filter_values_recover_a_known_filter():
    from krasp.model.fit import FILTER_POINTS, filter_impedance, filter_values
    impedance = filter_impedance(4.4e3, 24e-12, 1.2e-12, FILTER_POINTS)
    r1, c1, c2 = filter_values(FILTER_POINTS, impedance)
    assert r1 == pytest.approx(4.4e3, rel=1e-6)
    assert c1 == pytest.approx(24e-12, rel=1e-6)
    assert c2 == pytest.approx(1.2e-12, rel=1e-6)


def test_filter_values_tell_c1_from_c2():
    from krasp.model.fit import FILTER_POINTS, filter_impedance, filter_values
    impedance = filter_impedance(4.4e3, 2.4e-12, 12e-12, FILTER_POINTS)
    r1, c1, c2 = filter_values(FILTER_POINTS, impedance)
    assert c1 == pytest.approx(2.4e-12, rel=1e-6)
    assert c2 == pytest.approx(12e-12, rel=1e-6)


def test_filter_values_fail_on_another_network():
    from krasp.model.fit import FILTER_POINTS, filter_values
    frequencies = np.asarray(FILTER_POINTS)
    resistor_alone = np.full(frequencies.size, 4.4e3 + 0j)
    with pytest.raises(MeasurementError):
        filter_values(FILTER_POINTS, resistor_alone)


def test_filter_values_fail_on_missing_points():
    from krasp.model.fit import filter_values
    with pytest.raises(MeasurementError):
        filter_values([1e5, 1e6], [1 - 1j, 1 - 1j])
    with pytest.raises(MeasurementError):
        filter_values([1e5, 1e6, 1e7], [1 - 1j, np.nan, 1 - 1j])
