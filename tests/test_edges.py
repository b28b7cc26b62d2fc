import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from krasp.model import edges
from krasp.model.edges import Controls, EdgeLoop, ModelError
from krasp.model.params import F_OUT, T_OUT, T_REF, LoopParams, ParamsError

TYPED = Path(__file__).parent / "cases" / "loop_params_tt_typed.json"


@pytest.fixture(scope="module")
def params():
    return LoopParams.from_json(TYPED)


def free_ring(params, **options):
    loop = EdgeLoop(params, start_vctrl=edges.vctrl_for(params, F_OUT), **options)
    loop.bias_level = 1.0
    return loop


def quiet(params, **changes):
    return dataclasses.replace(Controls(bias_en=1, preset_en=0, band=params.lock_band), **changes)


def continuous_step(params, step, cycles):
    """Phase error of the averaged linear loop after a reference step, with a
    second-order Pade delay for the pulse, sampled at the reference edges."""
    from scipy import signal

    scale = 1e9  # time in ns keeps the polynomials well conditioned
    slope = (edges.sampler_charge(params, 1e-12) - edges.sampler_charge(params, -1e-12)) / 2e-12
    total = params.c1 + params.c2
    zero = params.r1 * params.c1 * scale
    pole = params.r1 * params.c1 * params.c2 / total * scale
    gain = slope / T_REF * params.kvco * T_OUT / total / scale**2
    delay = params.pulse_delay * scale
    open_num = np.polymul(gain * np.array([zero, 1.0]), [delay**2 / 12, -delay / 2, 1.0])
    open_den = np.polymul([pole, 1.0, 0.0, 0.0], [delay**2 / 12, delay / 2, 1.0])
    error = signal.lti(open_den, np.polyadd(open_den, open_num))
    _, response = signal.step(error, T=np.arange(cycles) * T_REF * scale)
    return -step * response


# FILTER

@pytest.mark.parametrize("preset", [False, True])
def test_filter_step_matches_fine_euler(params, preset):
    vctrl, vint, current, span = 0.30, 0.34, 50e-6, 3e-9
    r1, c1, c2 = params.r1, params.c1, params.c2
    vmid, preset_r = params.vdd / 2, 1e3
    got = edges.filter_step(vctrl, vint, current, span, r1, c1, c2, preset, vmid, preset_r)

    steps = 200000
    dt = span / steps
    v2, v1, area = vctrl, vint, 0.0
    for _ in range(steps):
        if preset:
            dv = ((vmid - v2) / preset_r + current) / (c1 + c2) * dt
            v2, v1 = v2 + dv, v2 + dv
        else:
            flow = (v2 - v1) / r1
            v2, v1 = v2 + (current - flow) / c2 * dt, v1 + flow / c1 * dt
        area += (v2 - vctrl) * dt
    assert got[0] == pytest.approx(v2, abs=2e-6)
    assert got[1] == pytest.approx(v1, abs=2e-6)
    assert got[2] == pytest.approx(area, rel=2e-3)
    assert abs(got[0] - vctrl) > 0.01


# RING

def test_frequency_from_band_and_vctrl(params):
    for vctrl, frequency in zip(params.curve_vctrl, params.curve_f):
        assert edges.ring_frequency(params, params.lock_band, vctrl) == pytest.approx(frequency)
    mid = params.vdd / 2
    assert edges.ring_frequency(params, 20, mid) == pytest.approx(params.band_f_mid[20])
    assert edges.ring_frequency(params, 20, mid + 0.02) == pytest.approx(
        params.band_f_mid[20] + 0.02 * params.kvco)
    assert edges.ring_frequency(params, 20, params.vdd + 0.3) == pytest.approx(
        edges.ring_frequency(params, 20, params.vdd))
    assert edges.ring_frequency(params, 5, mid, ring_scale=2.0) == pytest.approx(
        2 * params.band_f_mid[5])
    assert edges.vctrl_for(params, F_OUT) == pytest.approx(params.vctrl_lock, abs=1e-4)


def test_free_ring_counts_sixteen_cycles_and_div_every_four_ns(params):
    loop = free_ring(params)
    rises, falls = [], []
    for index in range(20):
        result = loop.cycle(quiet(params))
        assert result.ring_hz * T_REF == pytest.approx(16, abs=1e-9)
        assert not (result.up_event or result.dn_event)
        rises += list(result.div_rises + index * T_REF)
        falls += list(result.div_falls + index * T_REF)
    assert len(rises) == 20 and len(falls) == 20
    assert np.allclose(np.diff(rises), T_REF, atol=1e-15)
    assert rises[0] == pytest.approx(0.3 * T_OUT + params.div_delay, abs=1e-15)
    assert np.allclose(np.array(falls) - np.array(rises), T_REF / 2, atol=1e-15)

    later = free_ring(params, divider_state=1)
    assert later.cycle(quiet(params)).div_rises[0] == pytest.approx(
        15.3 * T_OUT + params.div_delay, abs=1e-15)
    stopped = free_ring(params, divider_stopped=True)
    result = stopped.cycle(quiet(params))
    assert result.div_rises.size == 0 and result.div_falls.size == 0


def test_ring_without_bias_stands_still(params):
    loop = EdgeLoop(params, start_vctrl=edges.vctrl_for(params, F_OUT))
    result = loop.cycle(Controls(bias_en=0, preset_en=0, band=params.lock_band))
    assert result.ring_hz == 0 and result.div_rises.size == 0


# SAMPLER

def test_sampler_curve_continues_as_the_ring_waveform(params):
    charge = lambda delay: edges.sampler_charge(params, delay)
    assert charge(10e-12) == pytest.approx(params.gm_charge[10])
    assert charge(10e-12) > 0 > charge(-10e-12)
    assert charge(T_OUT / 2 - 10e-12) == pytest.approx(charge(10e-12))
    assert charge(-T_OUT / 2 + 10e-12) == pytest.approx(charge(-10e-12))
    assert charge(T_OUT / 4) == pytest.approx(params.gm_charge[-1])
    assert charge(-T_OUT / 4) == pytest.approx(params.gm_charge[0])


def test_sampler_curve_is_periodic_and_joins_its_ends_across_the_wrap(params):
    # a curve with no symmetry about a quarter period: its wrong-slope zero at 100 ps
    delays = np.arange(-125, 125, 5) * 1e-12
    charges = np.interp(delays, [-125e-12, -25e-12, 0.0, 40e-12, 100e-12, 125e-12],
                        [-0.2e-15, -0.8e-15, 0.0, 0.9e-15, 0.0, -0.2e-15])
    charges[-1] = -0.1e-15
    skewed = dataclasses.replace(params, gm_delays=list(delays), gm_charge=list(charges))
    charge = lambda delay: edges.sampler_charge(skewed, delay)
    for delay in (-125e-12, -37e-12, 0.0, 52e-12, 100e-12, 118e-12):
        expected = np.interp(delay, delays, charges)
        assert charge(delay) == pytest.approx(expected, abs=1e-22)
        assert charge(delay + T_OUT) == pytest.approx(expected, abs=1e-22)
        assert charge(delay - 3 * T_OUT) == pytest.approx(expected, abs=1e-22)
    assert charge(100e-12) == pytest.approx(0.0, abs=1e-22)
    assert abs(charge(T_OUT / 2 - 10e-12) - charge(10e-12)) > 0.3e-15
    # between the last point (120 ps) and the first one a period on (-125 ps)
    joined = 0.5 * (charges[-1] + charges[0])
    assert charge(122.5e-12) == pytest.approx(joined, abs=1e-22)
    assert charge(-127.5e-12) == pytest.approx(joined, abs=1e-22)


def test_detector_curves_short_of_a_ring_period_fail(params):
    inner = [index for index, delay in enumerate(params.gm_delays) if abs(delay) <= 40e-12]
    short = {name: [getattr(params, name)[index] for index in inner]
             for name in ("gm_delays", "gm_charge", "ss_delays", "ss_held")}
    with pytest.raises(ParamsError, match="one ring period"):
        dataclasses.replace(params, **short).check()
    gapped = [delay for delay in params.gm_delays if not 50e-12 < delay < 80e-12]
    kept = [charge for delay, charge in zip(params.gm_delays, params.gm_charge)
            if not 50e-12 < delay < 80e-12]
    with pytest.raises(ParamsError, match="gm_delays do not cover"):
        dataclasses.replace(params, gm_delays=gapped, gm_charge=kept).check()
    doubled = list(params.gm_delays) + [T_OUT / 2]
    with pytest.raises(ParamsError, match="gm_delays do not cover"):
        dataclasses.replace(params, gm_delays=doubled,
                            gm_charge=list(params.gm_charge) + [params.gm_charge[0]]).check()


# PFD

@pytest.mark.parametrize("pfd_phase, up, dn", [(60e-12, False, False), (-60e-12, False, False),
                                               (120e-12, True, False), (-120e-12, False, True)])
def test_pfd_event_only_beyond_dead_zone(params, pfd_phase, up, dn):
    # the PFD sees the ring's lag plus path_offset
    loop = free_ring(params, start_phase=pfd_phase - params.path_offset)
    controls = quiet(params, cp_en=1, dz_code=3)
    start = loop.vctrl
    results = [loop.cycle(controls)]
    assert loop.last_pfd_phase == pytest.approx(pfd_phase, abs=0.1e-12)
    results += [loop.cycle(controls) for _ in range(2)]
    assert all(result.up_event == up and result.dn_event == dn for result in results)
    moved = loop.vctrl - start
    if up:
        assert moved > 1e-4
    elif dn:
        assert moved < -1e-4
    else:
        assert abs(moved) < 1e-9


def test_each_side_gates_with_its_own_zone(params):
    # dn zone widened past the offset: the same phase fires up one way and nothing the other
    zones = list(params.dead_zone_dn)
    zones[3] = 150e-12
    wide_dn = dataclasses.replace(params, dead_zone_dn=zones)
    for pfd_phase, up in ((120e-12, True), (-120e-12, False)):
        loop = free_ring(wide_dn, start_phase=pfd_phase - params.path_offset)
        result = loop.cycle(quiet(params, cp_en=1, dz_code=3))
        assert result.up_event == up and not result.dn_event


def _pump_charge(params, pfd_phase):
    """Charge the gated pump puts on the filter in one cycle from a PFD phase."""
    loop = free_ring(params, start_phase=pfd_phase - params.path_offset)
    before = params.c2 * loop.vctrl + params.c1 * loop.state[edges.S_VINT]
    result = loop.cycle(quiet(params, cp_en=1, dz_code=3))
    after = params.c2 * loop.vctrl + params.c1 * loop.state[edges.S_VINT]
    return after - before, result


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_pulse_shorter_than_pulse_min_delivers_nothing(params, sign):
    zone = params.dead_zone[3]
    short = dataclasses.replace(params, pulse_min=25e-12, pulse_min_dn=25e-12)
    # the free ring's own charge is the same in both runs, so compare with no pump pulse
    base, _ = _pump_charge(short, sign * (zone - 20e-12))
    for beyond, fires in ((15e-12, False), (35e-12, True)):
        charge, result = _pump_charge(short, sign * (zone + beyond))
        plain, _ = _pump_charge(params, sign * (zone + beyond))
        assert (result.up_event if sign > 0 else result.dn_event) == fires
        if fires:
            # the whole width beyond the zone, as without pulse_min
            assert charge == pytest.approx(plain, rel=0.02)
            assert sign * (charge - base) > 0
        else:
            assert charge == pytest.approx(base, abs=1e-18)


@pytest.mark.parametrize("path_offset", [-75e-12, 50e-12])
def test_pfd_phase_follows_path_offset_and_events_ignore_dz_en(params, path_offset):
    shifted = dataclasses.replace(params, path_offset=path_offset)
    for lag in (30e-12, 200e-12):
        loop = free_ring(shifted, start_phase=lag)
        result = loop.cycle(quiet(params, dz_en=0, dz_code=3))
        assert loop.last_pfd_phase == pytest.approx(lag + path_offset, abs=0.1e-12)
        assert result.up_event == (lag + path_offset > params.dead_zone[3])
        assert not result.dn_event


def test_fallback_pump_takes_both_reset_pulses(params):
    loop = free_ring(params, start_phase=-params.path_offset)
    start = loop.vctrl
    result = loop.cycle(quiet(params, cp_en=1, dz_en=0))
    assert not (result.up_event or result.dn_event)
    assert loop.last_pfd_phase == pytest.approx(0, abs=1e-15)
    up = np.interp(start, params.cp_vctrl, params.cp_up)
    dn = np.interp(start, params.cp_vctrl, params.cp_dn)
    stored = (params.c2 * (loop.state[edges.S_VCTRL] - start)
              + params.c1 * (loop.state[edges.S_VINT] - start))
    assert stored == pytest.approx((up - dn) * params.reset_delay, rel=0.02)


def test_nudge_adds_its_charge_only_with_the_sampler_pump_on(params):
    params = dataclasses.replace(params, nudge_charge=0.45e-15)

    def stored(ss_en, nudge):
        loop = free_ring(params)
        start = loop.vctrl
        loop.cycle(quiet(params, ss_en=ss_en, nudge=nudge))
        return (params.c2 * (loop.state[edges.S_VCTRL] - start)
                + params.c1 * (loop.state[edges.S_VINT] - start))

    assert stored(1, 1) - stored(1, 0) == pytest.approx(0.45e-15, rel=1e-6)
    assert stored(0, 1) == pytest.approx(stored(0, 0), abs=1e-24)


# CLOSED LOOP

def test_sub_sampling_lock_from_inside_linear_range(params):
    loop = free_ring(params, start_phase=10e-12)
    errors = loop.run(edges.sub_sampling_controls(params), 300)["phase_error"]
    assert errors[0] == pytest.approx(10e-12, abs=1e-15)
    assert np.all(np.abs(errors[150:]) < 0.5e-12)

    leaky = free_ring(params, start_phase=10e-12, leakage=0.25e-15)
    errors = leaky.run(edges.sub_sampling_controls(params), 400)["phase_error"]
    slope = (edges.sampler_charge(params, 1e-12) - edges.sampler_charge(params, -1e-12)) / 2e-12
    assert errors[-1] == pytest.approx(-0.25e-15 / slope, rel=0.05)


@pytest.mark.parametrize("frequency", [0.97, 1.03])
def test_fallback_locks_from_three_percent_off(params, frequency):
    loop = EdgeLoop(params, start_phase=40e-12, start_vctrl=edges.vctrl_for(params, frequency * F_OUT))
    loop.bias_level = 1.0
    run = loop.run(quiet(params, cp_en=1, dz_en=0), 400)
    assert np.max(np.abs(run["pfd_phase"][:50])) > 200e-12
    assert np.all(np.abs(run["pfd_phase"][-100:]) < 2e-12)
    assert run["ring_hz"][-1] == pytest.approx(F_OUT, rel=1e-9)
    assert not (run["up_event"][-100:].any() or run["dn_event"][-100:].any())


def test_step_response_moves_toward_the_step(params):
    response = edges.step_response(params, step=6e-12, cycles=120)
    assert response[0] == pytest.approx(-6e-12, abs=0.05e-12)
    assert response[5] + 6e-12 > 3e-12
    assert abs(response[-1]) < 0.3e-12
    mirrored = edges.step_response(params, step=-6e-12, cycles=120)
    assert np.allclose(mirrored, -response, atol=0.1e-12)


def test_step_response_has_the_second_order_shape(params):
    expected = continuous_step(params, 6e-12, 40)
    response = edges.step_response(params, step=6e-12, cycles=40)
    assert np.max(np.abs(response - expected)) < 0.7e-12
    for factor in (0.5, 2.0):
        changed = dataclasses.replace(params, gm_charge=[factor * q for q in params.gm_charge])
        assert np.max(np.abs(edges.step_response(changed, 6e-12, 40) - expected)) > 1.2e-12


@pytest.mark.parametrize("gain, integral", [(1.0, 1.0), (1.3, 1.0), (0.75, 1.2)])
def test_loop_gain_fit_recovers_a_scaled_loop(params, gain, integral):
    response = edges.relative_response(edges.scaled_loop(params, gain, integral), 6e-12, 10)
    noisy = response + np.random.default_rng(7).normal(0.0, 0.03, response.size)
    found, found_integral, rms = edges.fit_loop_gain(params, noisy, 6e-12)
    assert found == pytest.approx(gain, rel=0.02)
    assert rms < 0.05
    # the integral path shows little in ten cycles, so it is only roughly recovered
    assert found_integral == pytest.approx(integral, rel=0.15)


def test_step_response_gives_the_charge_on_c1(params):
    errors, inner = edges.step_response(params, 6e-12, 10, vint=True)
    assert np.array_equal(errors, edges.step_response(params, 6e-12, 10))
    assert inner[0] == 0.0
    # the ring lags after the step, so the pumps take charge off the filter
    assert np.all(np.diff(inner[:6]) < 0)
    halved = edges.step_response(dataclasses.replace(params, c1=params.c1 * 2), 6e-12, 10,
                                 vint=True)[1]
    assert halved[-1] == pytest.approx(inner[-1] / 2, rel=0.1)


@pytest.mark.parametrize("gain, integral", [(1.0, 1.0), (1.1, 0.8), (0.9, 1.3)])
def test_loop_gain_fit_with_the_inner_node_pins_the_integral_path(params, gain, integral):
    scaled = edges.scaled_loop(params, gain, integral)
    errors, inner = edges.step_response(scaled, 6e-12, 10, vint=True)
    rng = np.random.default_rng(11)
    response = (errors - (errors[0] + 6e-12)) * 1e12 + rng.normal(0.0, 0.03, 10)
    charge = inner * 1e6 + rng.normal(0.0, 0.3, 10)
    found, found_integral, rms = edges.fit_loop_gain(params, response, 6e-12, vint_uv=charge)
    assert found == pytest.approx(gain, rel=0.03)
    assert found_integral == pytest.approx(integral, rel=0.03)
    assert rms < 0.05


def test_loop_gain_fit_refuses_a_still_inner_node(params):
    response = edges.relative_response(params, 6e-12, 10)
    with pytest.raises(ModelError):
        edges.fit_loop_gain(params, response, 6e-12, vint_uv=np.zeros(10))
    with pytest.raises(ModelError):
        edges.fit_loop_gain(params, response, 6e-12, vint_uv=np.ones(9))


def test_loop_gain_fit_refuses_short_or_broken_responses(params):
    with pytest.raises(ModelError):
        edges.fit_loop_gain(params, [-6.0, -5.0, -4.0], 6e-12)
    with pytest.raises(ModelError):
        edges.fit_loop_gain(params, [-6.0, -5.0, math.nan, -3.0, -2.0], 6e-12)
    # responses that no scale of the model reaches run to a bound
    for slope in (3.0, -0.5):
        with pytest.raises(ModelError, match="bound"):
            edges.fit_loop_gain(params, np.full(10, -6.0) + np.arange(10) * slope, 6e-12)


def test_reference_shift_moves_the_next_period_end(params):
    loop = free_ring(params)
    loop.cycle(quiet(params))
    loop.reference_shift = 10e-12
    moved = loop.cycle(quiet(params))
    assert moved.ring_hz == pytest.approx(F_OUT, rel=1e-12)
    assert loop.cycle(quiet(params)).phase_error == pytest.approx(-10e-12, abs=1e-15)

    batch = free_ring(params)
    batch.cycle(quiet(params))
    batch.reference_shift = 10e-12
    run = batch.run(quiet(params), 2)
    assert run["ring_hz"][0] == pytest.approx(F_OUT, rel=1e-12)
    assert run["phase_error"][1] == pytest.approx(-10e-12, abs=1e-15)


# BAD INPUTS

def test_missing_or_garbled_parameters_fail(params, tmp_path):
    with pytest.raises(ParamsError):
        LoopParams.from_json(tmp_path / "absent.json")
    data = json.loads(TYPED.read_text())
    del data["kvco"]
    (tmp_path / "missing.json").write_text(json.dumps(data))
    with pytest.raises(ParamsError):
        LoopParams.from_json(tmp_path / "missing.json")
    for change in ({"r1": math.nan}, {"c2": -1e-12}, {"curve_vctrl": params.curve_vctrl[::-1]},
                   {"gm_charge": params.gm_charge[:-1]}, {"dead_zone": params.dead_zone[:15]},
                   {"pulse_delay": 5e-9}):
        with pytest.raises(ParamsError):
            EdgeLoop(dataclasses.replace(params, **change))
    with pytest.raises(ParamsError):
        EdgeLoop(params.__dict__)


def test_bad_controls_fail(params):
    loop = EdgeLoop(params)
    for controls in (Controls(band=32), Controls(dz_code=-1), Controls(ss_en=2),
                     Controls(band=3.5), Controls(nudge=2)):
        with pytest.raises(ValueError):
            loop.cycle(controls)


def test_swapped_sampler_sign_never_locks(params):
    swapped = dataclasses.replace(params, gm_charge=[-q for q in params.gm_charge])
    with pytest.raises(ModelError):
        edges.step_response(swapped)


def test_period_extremes_hold_the_pulse_across_r1(params):
    # an up pulse of most of a period lifts vctrl through R1 above its value
    # at the period's end, while a quiet period keeps all three equal
    loop = free_ring(params, start_phase=-0.2 * T_REF)
    start = loop.vctrl
    result = loop.cycle(quiet(params, cp_en=1, dz_code=3))
    assert result.up_event and loop.last_pfd_phase > 0.7 * T_REF
    assert result.vctrl_low == start
    assert result.vctrl + 10e-3 < result.vctrl_high
    loop = free_ring(params)
    result = loop.cycle(quiet(params))
    assert result.vctrl_low == pytest.approx(result.vctrl, abs=1e-12)
    assert result.vctrl_high == pytest.approx(result.vctrl, abs=1e-12)
    run = free_ring(params).run(quiet(params), 3)
    assert np.allclose(run["vctrl_low"], run["vctrl"], rtol=0, atol=1e-12)
    assert np.allclose(run["vctrl_high"], run["vctrl"], rtol=0, atol=1e-12)
