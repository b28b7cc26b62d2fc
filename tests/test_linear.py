import math
from dataclasses import replace
from pathlib import Path

import pytest

from krasp.model import linear
from krasp.model.params import LoopParams

CASES = Path(__file__).parent / "cases"

R1, C1, C2 = 4.4e3, 24e-12, 1.2e-12
KVCO = 2.5e9


def typed():
    return LoopParams.from_json(CASES / "loop_params_tt_typed.json")


def balanced_loop(delay=0.0):
    """Crossover at the geometric mean of the filter's zero and pole."""
    ratio = 1 + C1 / C2
    omega = math.sqrt(ratio) / (R1 * C1)
    kd = omega ** 2 * (C1 + C2) / (2 * math.pi * KVCO * math.sqrt(ratio))
    loop = linear.Loop("ss", kd, KVCO, R1, C1, C2, delay=delay, width=0.0)
    margin = math.degrees(math.atan((ratio - 1) / (2 * math.sqrt(ratio))))
    return loop, omega / (2 * math.pi), margin


def test_balanced_loop_has_its_analytic_margin():
    loop, crossover, margin = balanced_loop()
    result = linear.continuous_margins(loop)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-4)
    assert result.pm_deg == pytest.approx(margin, abs=0.01)


def test_delay_takes_its_phase_from_the_margin():
    delay = 0.5e-9
    loop, crossover, margin = balanced_loop(delay)
    result = linear.continuous_margins(loop)
    assert result.crossover_hz == pytest.approx(crossover, rel=1e-4)
    assert result.pm_deg == pytest.approx(margin - math.degrees(2 * math.pi * crossover * delay),
                                          abs=0.01)


def test_plan_loop_crosses_near_its_budget_and_doubled_kd_doubles_it():
    loop = linear.Loop("ss", linear.PLAN_KD, linear.PLAN_KVCO, R1, C1, C2, 0.0, 0.0)
    single = linear.continuous_margins(loop).crossover_hz
    double = linear.continuous_margins(replace(loop, kd=2 * loop.kd)).crossover_hz
    # above the zero the gain falls as 1/f, so crossover follows K_d R1 K_VCO C1/(C1+C2)
    estimate = linear.PLAN_KD * R1 * linear.PLAN_KVCO * C1 / (C1 + C2)
    assert single == pytest.approx(estimate, rel=0.05)
    assert double / single == pytest.approx(2.0, rel=0.08)


def test_sampled_loop_agrees_with_continuous_at_low_gain():
    loop = linear.Loop("ss", linear.PLAN_KD / 8, KVCO, R1 * 4, C1 * 16, C2 * 16, 0.0, 0.0)
    continuous = linear.continuous_margins(loop)
    sampled = linear.sampled_margins(loop)
    assert sampled.pm_deg == pytest.approx(continuous.pm_deg, abs=1.0)
    assert sampled.crossover_hz == pytest.approx(continuous.crossover_hz, rel=0.03)


def test_sampled_pulse_delay_costs_margin():
    loop = linear.loop_of(typed(), "ss")
    early = linear.sampled_margins(replace(loop, delay=0.2e-9, width=0.1e-9))
    late = linear.sampled_margins(replace(loop, delay=2.0e-9, width=0.1e-9))
    assert late.pm_deg < early.pm_deg - 3


def test_sign_error_fails():
    params = typed()
    with pytest.raises(linear.LinearError, match="wrong sign"):
        linear.loop_of(replace(params, kd=-params.kd), "ss")
    with pytest.raises(linear.LinearError, match="wrong sign"):
        linear.loop_of(replace(params, kvco=-params.kvco), "fb")
    loop = linear.loop_of(params, "ss")
    with pytest.raises(linear.LinearError, match="unstable"):
        linear.sampled_margins(replace(loop, kd=-loop.kd))


def test_missing_or_garbled_inputs_fail():
    params = typed()
    with pytest.raises(linear.LinearError):
        linear.loop_of(replace(params, pulse_delay=math.nan), "ss")
    with pytest.raises(linear.LinearError):
        linear.loop_of(replace(params, cp_vctrl=[0.3]), "fb")
    with pytest.raises(linear.LinearError):
        linear.loop_of(params, "helper")
    with pytest.raises(linear.LinearError, match="inside one reference period"):
        linear.sampled_margins(replace(linear.loop_of(params, "ss"), delay=4.5e-9))


def test_fallback_gain_comes_from_the_pump_current():
    params = typed()
    loop = linear.loop_of(params, "fb")
    current = linear.charge_pump_current(params)
    assert current == pytest.approx(65.95e-6, rel=0.01)
    assert loop.kd == pytest.approx(current / (2 * math.pi * 16))
    assert linear.gain_ratio(loop) == pytest.approx(
        current * params.kvco * params.r1 / (64e-6 * 2.5e9 * 4.4e3))


def test_plan_typical_loop_reads_one_in_both_modes():
    params = typed()
    plan = replace(params, kd=0.64e-6, kvco=2.5e9, r1=4.4e3, cp_up=[64e-6] * len(params.cp_up),
                   cp_dn=[64e-6] * len(params.cp_dn))
    for mode in linear.MODES:
        assert linear.gain_ratio(linear.loop_of(plan, mode)) == pytest.approx(1.0, rel=1e-9)
    # each quantity of the product moves the ratio by its own factor
    for change, ss, fb in ((dict(kvco=5e9), 2.0, 2.0), (dict(r1=2.2e3), 0.5, 0.5),
                           (dict(kd=0.32e-6), 0.5, 1.0),
                           (dict(cp_up=[96e-6] * len(params.cp_up)), 1.0, 1.25)):
        moved = replace(plan, **change)
        assert linear.gain_ratio(linear.loop_of(moved, "ss")) == pytest.approx(ss, rel=1e-9)
        assert linear.gain_ratio(linear.loop_of(moved, "fb")) == pytest.approx(fb, rel=1e-9)


def test_bench_prints_both_gain_ratios():
    params = typed()
    figures = linear.figures(params)
    for mode in linear.MODES:
        loop = linear.loop_of(params, mode)
        assert figures[f"gain_ratio_{mode}"] == pytest.approx(linear.gain_ratio(loop))
    assert figures["gain_ratio_ss"] != pytest.approx(figures["gain_ratio_fb"], rel=1e-3)


def test_worse_of_continuous_and_sampled_in_both_orders():
    low, high = linear.Margins(50.0, 7e6, 12e6), linear.Margins(60.0, 6e6, 10e6)
    for first, second in ((low, high), (high, low)):
        figures = linear.LoopFigures("ss", first, second, 1.0)
        assert figures.pm_deg == 50.0
        assert figures.bw_hz == 12e6


def test_typed_corner_prints_every_figure():
    figures = linear.figures(typed())
    for mode in linear.MODES:
        assert 45 < figures[f"pm_{mode}_deg"] < 80
        assert 5 < figures[f"bw_{mode}_mhz"] < 25
