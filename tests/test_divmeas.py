import numpy as np
import pytest

from krasp import divmeas
from krasp.divmeas import (MeasurementError, divider_ic, divider_nodes, division_ok,
                           edge_delay, level_step, settling_time, stage_bits,
                           temperature_change_pct)


# SETTLING

def exponential(tau, final=10e-6, start=20e-9, stop=500e-9):
    time = np.linspace(0, stop, 50001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_of_exponential():
    time, value = exponential(10e-9)
    # 1% band is reached after ln(100) time constants
    assert settling_time(time, value, 20e-9, 10e-6) == pytest.approx(10e-9 * np.log(100), rel=1e-3)


def test_settling_counts_from_start():
    time, value = exponential(10e-9)
    assert settling_time(time, value, 10e-9, 10e-6) == pytest.approx(
        10e-9 + 10e-9 * np.log(100), rel=1e-3)


def test_settling_sees_late_excursion():
    time, value = exponential(5e-9)
    value[(time > 300e-9) & (time < 301e-9)] *= 1.05
    assert settling_time(time, value, 20e-9, 10e-6) == pytest.approx(281e-9, abs=0.1e-9)


def test_unsettled_run_fails():
    time, value = exponential(200e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, value, 20e-9, 10e-6)


def test_value_that_never_moved_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full(101, 10e-6), 0.1e-6, 10e-6)


def test_settling_rejects_bad_input():
    time, value = exponential(10e-9)
    with pytest.raises(MeasurementError):
        settling_time(time, value, 20e-9, 0.0)
    with pytest.raises(MeasurementError):
        settling_time(time, value, 600e-9, 10e-6)
    with pytest.raises(MeasurementError):
        settling_time(time[:-1], value, 20e-9, 10e-6)
    value[100] = np.nan
    with pytest.raises(MeasurementError):
        settling_time(time, value, 20e-9, 10e-6)


# STEP AT AN EDGE

def stepped(edge=1.3e-6, size=0.4e-3, level=0.38):
    time = np.linspace(0, 1.5e-6, 15001)
    return time, np.where(time < edge, level, level + size)


def test_step_size_and_sign():
    time, value = stepped()
    assert level_step(time, value, 1.3e-6, 50e-9) == pytest.approx(0.4e-3, rel=1e-6)
    time, value = stepped(size=-0.9e-3)
    assert level_step(time, value, 1.3e-6, 50e-9) == pytest.approx(-0.9e-3, rel=1e-6)


def test_step_reads_at_its_own_edge():
    # two steps of unequal size, read at each edge in turn
    time = np.linspace(0, 1.5e-6, 15001)
    value = 0.38 + np.where(time >= 0.5e-6, 1e-3, 0.0) + np.where(time >= 1.0e-6, -3e-3, 0.0)
    assert level_step(time, value, 0.5e-6, 50e-9) == pytest.approx(1e-3, rel=1e-6)
    assert level_step(time, value, 1.0e-6, 50e-9) == pytest.approx(-3e-3, rel=1e-6)


def test_step_reads_50ns_after():
    # a ramp after the edge: the reading grows with the delay
    time = np.linspace(0, 1.5e-6, 15001)
    value = np.where(time < 1e-6, 0.0, (time - 1e-6) * 1e4)
    assert level_step(time, value, 1e-6, 50e-9) == pytest.approx(0.5e-3, rel=1e-3)
    assert level_step(time, value, 1e-6, 100e-9) == pytest.approx(1e-3, rel=1e-3)


def test_step_outside_run_or_garbled_fails():
    time, value = stepped()
    with pytest.raises(MeasurementError):
        level_step(time, value, 1.48e-6, 50e-9)
    with pytest.raises(MeasurementError):
        level_step(time, value, 0.5e-9, 50e-9)
    with pytest.raises(MeasurementError):
        level_step(time, value, 1.3e-6, -50e-9)
    with pytest.raises(MeasurementError):
        level_step(time[:-1], value, 1.3e-6, 50e-9)
    value[10] = np.nan
    with pytest.raises(MeasurementError):
        level_step(time, value, 1.3e-6, 50e-9)


def test_temperature_change_sign_and_scale():
    assert temperature_change_pct(8e-6, 14e-6, 10e-6) == pytest.approx(60.0)
    assert temperature_change_pct(14e-6, 8e-6, 10e-6) == pytest.approx(-60.0)
    with pytest.raises(MeasurementError):
        temperature_change_pct(8e-6, 14e-6, 0.0)
    with pytest.raises(MeasurementError):
        temperature_change_pct(np.nan, 14e-6, 10e-6)


# DIVISION

def divided(ratio=16, cycles=120, period=250e-12, delay=100e-12, skip=()):
    inputs = np.arange(cycles) * period
    outputs = inputs[::ratio] + delay
    outputs = np.delete(outputs, list(skip))
    return inputs, outputs


def test_exact_division_passes():
    inputs, outputs = divided()
    assert division_ok(inputs, outputs)


def test_delay_longer_than_an_input_period_passes():
    inputs, outputs = divided(delay=700e-12)
    assert division_ok(inputs, outputs)


@pytest.mark.parametrize("ratio", [8, 15, 17, 32])
def test_wrong_ratio_fails(ratio):
    inputs, outputs = divided(ratio=ratio, cycles=260)
    assert not division_ok(inputs, outputs)


def test_missed_output_edge_fails():
    inputs, outputs = divided(skip=[3])
    assert not division_ok(inputs, outputs)


def test_extra_output_edge_fails():
    inputs, outputs = divided()
    outputs = np.sort(np.append(outputs, outputs[2] + 1e-9))
    assert not division_ok(inputs, outputs)


def test_stopped_divider_fails():
    inputs, outputs = divided()
    assert not division_ok(inputs, outputs[:3])
    assert not division_ok(inputs, outputs[3:])
    assert not division_ok(inputs, np.array([]))


def test_too_few_input_edges_cannot_be_judged():
    inputs, outputs = divided(cycles=100)
    with pytest.raises(MeasurementError):
        division_ok(inputs, outputs)


def test_garbled_edges_fail():
    inputs, outputs = divided()
    with pytest.raises(MeasurementError):
        division_ok(inputs[::-1], outputs)
    inputs[5] = np.nan
    with pytest.raises(MeasurementError):
        division_ok(inputs, outputs)


# DELAY

def test_edge_delay_picks_the_named_edge():
    inputs = np.array([1e-9, 1.25e-9, 1.5e-9])
    assert edge_delay(inputs, 1.1e-9, 0) == pytest.approx(0.1e-9)
    assert edge_delay(inputs, 1.6e-9, 1) == pytest.approx(0.35e-9)


def test_edge_delay_rejects_wrong_order():
    inputs = np.array([1e-9, 1.25e-9])
    with pytest.raises(MeasurementError):
        edge_delay(inputs, 0.9e-9, 0)
    with pytest.raises(MeasurementError):
        edge_delay(inputs, 2e-9, 2)


# START STATE

def simulate_chain(bits, rises):
    """Logic model of the ripple chain: stage k + 1 toggles when q k rises."""
    bits = list(bits)
    div_rises = []
    for edge in range(rises):
        stage = 0
        while stage < len(bits):
            bits[stage] ^= 1
            if not bits[stage]:
                break
            if stage == len(bits) - 1:
                div_rises.append(edge)
            stage += 1
    return div_rises


@pytest.mark.parametrize("state", range(16))
def test_state_sets_the_next_div_rise(state):
    rises = simulate_chain(stage_bits(state), 40)
    assert rises[0] == 15 - state
    assert np.all(np.diff(rises) == 16)


def test_state_bits_and_range():
    assert stage_bits(15) == [0, 0, 0, 0]
    assert stage_bits(0) == [1, 1, 1, 1]
    assert stage_bits(14) == [1, 0, 0, 0]
    for bad in (-1, 16, 2.0, True, "3"):
        with pytest.raises(MeasurementError):
            stage_bits(bad)


def test_node_levels_follow_the_clock():
    nodes = divider_nodes(14, 0.7)
    # stage 0 holds q = 1, so stage 1 sits with its clock high
    assert nodes["q0"] == pytest.approx(0.7)
    assert nodes["x0.store"] == 0.0
    assert nodes["x0.sample"] == pytest.approx(0.7)
    assert nodes["x0.precharge"] == pytest.approx(0.7)
    assert nodes["x1.store"] == pytest.approx(0.7)
    assert nodes["x1.sample"] == 0.0
    assert nodes["x1.precharge"] == 0.0
    assert "q3" not in nodes


def test_ic_lines():
    lines = divider_ic("xdut.xdiv", 15, 0.7)
    assert ".ic v(xdut.xdiv.x0.store)=0.7" in lines
    assert ".ic v(xdut.xdiv.q2)=0" in lines
    assert len(lines) == 19
    with pytest.raises(MeasurementError):
        divider_ic("", 3, 0.7)
    with pytest.raises(MeasurementError):
        divider_ic("xdiv", 3, 0.0)
    with pytest.raises(MeasurementError):
        divider_ic("xdiv", 3, 0.7, input_level=2)


def test_ripple_cause_reaches_past_one_input_period():
    period = 250e-12
    inputs = np.arange(40) * period
    stage_delay = 70e-12
    stages = []
    rises = inputs
    for _ in range(3):
        rises = rises[::2] + stage_delay
        stages.append(rises)
    output = stages[-1][::2] + stage_delay
    cause = divmeas.ripple_cause(inputs, stages, output[1])
    assert cause == pytest.approx(inputs[16])
    assert output[1] - cause == pytest.approx(4 * stage_delay)
    assert output[1] - inputs[inputs < output[1]][-1] < period


def test_ripple_cause_without_an_earlier_rise_fails():
    with pytest.raises(MeasurementError):
        divmeas.ripple_cause([5e-9], [[1e-9]], 2e-9)
