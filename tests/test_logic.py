import json
import math
from types import SimpleNamespace

import numpy as np
import pytest

from krasp.logic import plan
from krasp.logic.cold import cold_start, cold_start_summary
from krasp.logic.glue import GlueError, pin_events
from krasp.logic.reset import OUTPUTS, PHASES, count_unknowns, reset_test
from krasp.logic.runner import LogicError, read_results, run_cases
from krasp.model.params import T_REF, ParamsError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def result(rises=(), falls=(), up=False, dn=False):
    return SimpleNamespace(div_rises=np.array(rises, dtype=float),
                           div_falls=np.array(falls, dtype=float), up_event=up, dn_event=dn)


# GLUE
def test_pin_events_order_levels_and_pulses():
    events = pin_events(result(rises=[3.0004e-9], falls=[1e-9], up=True))
    assert events == [(1000, "div", 0), (1000, "up_dz", 1), (1040, "up_dz", 0),
                      (3000, "div", 1)]


def test_pin_events_dn_pulse_and_quiet_period():
    assert pin_events(result(dn=True)) == [(1000, "dn_dz", 1), (1040, "dn_dz", 0)]
    assert pin_events(result()) == []


def test_pin_events_last_picosecond_stays_inside():
    events = pin_events(result(rises=[T_REF - 0.2e-12]))
    assert events == [(3999, "div", 1)]


def test_pin_events_longer_period_after_a_step():
    events = pin_events(result(falls=[4.5e-9]), period=T_REF + 1e-9)
    assert events == [(4500, "div", 0)]
    with pytest.raises(GlueError):
        pin_events(result(falls=[4.5e-9]))


def test_pin_events_of_a_ring_at_4_ghz():
    from krasp.model.edges import Controls, EdgeLoop, vctrl_for
    from krasp.model.params import F_OUT, LoopParams

    params = LoopParams.from_json(CASES / "loop_params_tt_typed.json")
    loop = EdgeLoop(params, start_vctrl=vctrl_for(params, F_OUT))
    loop.bias_level = 1.0
    controls = Controls(bias_en=1, preset_en=0, band=params.lock_band)
    for _ in range(20):
        events = pin_events(loop.cycle(controls))
        assert [(pin, level) for _, pin, level in events] in ([("div", 1), ("div", 0)],
                                                              [("div", 0), ("div", 1)])
        assert abs(events[1][0] - events[0][0]) == pytest.approx(2000, abs=1)


def test_pin_events_rejects_bad_edges():
    with pytest.raises(GlueError):
        pin_events(result(rises=[1e-9, 2e-9]))
    with pytest.raises(GlueError):
        pin_events(result(rises=[-1e-12]))
    with pytest.raises(GlueError):
        pin_events(result(rises=[math.nan]))


# CASE LIST
def test_case_list_is_complete():
    required = {"no_band_slow", "no_band_fast", "stopped_divider", "forced_sub_sampling",
                "forced_fallback", "loss_of_lock", "handover_timeout", "fallback_slip", "band_hold", "registers",
                "locked_hold"}
    assert required <= set(plan.CASES)
    assert len(plan.CASES) == len(set(plan.CASES))
    leakages = {leakage for _, _, leakage in plan.COLD_STARTS.values()}
    assert leakages == {0.25e-15, -0.25e-15}
    assert len({phase for phase, _, _ in plan.COLD_STARTS.values()}) >= 3


def test_every_case_has_a_cocotb_test():
    import cocotb._decorators as decorators
    from krasp.logic import cases

    for name in plan.CASES:
        assert isinstance(getattr(cases, name, None), decorators.TestGenerator), name


# COLD-START FIGURES
def cold_trace(lock_at, settle_at, cycles=600, final=3e-12):
    state = np.full(cycles, 2)
    state[lock_at:] = 5
    lock = (np.arange(cycles) >= lock_at).astype(int)
    enable = (np.arange(cycles) >= 10).astype(int)
    phase = np.full(cycles, final)
    phase[:settle_at] = final + 50e-12 * np.cos(np.arange(settle_at))
    phase[settle_at - 1] = final + 2.5e-12
    return state, lock, enable, phase


def test_cold_start_time_is_the_later_of_lock_and_settling():
    figures = plan.cold_start_figures(*cold_trace(lock_at=400, settle_at=300), locked_state=5)
    assert figures["locked"] and not figures["lock_first"]
    assert figures["time"] == pytest.approx((400 - 10) * T_REF)
    assert figures["settle_cycle"] == 290

    figures = plan.cold_start_figures(*cold_trace(lock_at=300, settle_at=400), locked_state=5)
    assert figures["lock_first"]
    assert figures["time"] == pytest.approx((400 - 10) * T_REF)


def test_cold_start_never_locked_and_short_trace():
    state, lock, enable, phase = cold_trace(lock_at=400, settle_at=300)
    figures = plan.cold_start_figures(state, np.zeros_like(lock), enable, phase, 5)
    assert not figures["locked"] and math.isnan(figures["time"])
    with pytest.raises(plan.CaseError):
        plan.cold_start_figures(state[:20], lock[:20], enable[:20], phase[:20], 5)
    phase[5] = math.nan
    with pytest.raises(plan.CaseError):
        plan.cold_start_figures(state, lock, enable, phase, 5)


def entry(name, time, passed=True):
    figures = {} if time is None else {"cold_start_us": time}
    return {"name": name, "passed": passed, "figures": figures, "misses": []}


def test_cold_start_summary_takes_the_worst_in_both_orders():
    for order in ((4.8, 6.1), (6.1, 4.8)):
        results = {f"s{index}": entry(f"s{index}", time) for index, time in enumerate(order)}
        assert cold_start_summary(results)["cold_start_us"] == 6.1
    results = {"a": entry("a", 5.0), "b": entry("b", None, passed=False)}
    summary = cold_start_summary(results)
    assert math.isnan(summary["cold_start_us"]) and summary["failed_starts"] == 1


def test_results_without_record_or_verdict_are_misses(tmp_path):
    records = tmp_path / "cases.jsonl"
    records.write_text(json.dumps(entry("registers", None)) + "\n")
    results = read_results(records, None, ["registers", "band_hold"])
    assert not results["registers"]["passed"] and not results["band_hold"]["passed"]
    records.write_text("{garbled\n")
    with pytest.raises(LogicError):
        read_results(records, None, ["registers"])


# RESET TEST
def reset_text(flip=None):
    lines = []
    for phase in PHASES:
        for name, width in OUTPUTS.items():
            bits = "0" * width
            if (phase, name) == flip:
                bits = "x" + bits[1:]
            lines.append(f"RESET {phase} {name} {bits}")
    return "\n".join(lines + ["RESET done"])


def test_count_unknowns_finds_one_x():
    assert count_unknowns(reset_text()) == (0, 225)
    assert count_unknowns(reset_text(("addr3", "band"))) == (1, 225)


def test_count_unknowns_rejects_missing_and_garbled_lines():
    text = reset_text()
    with pytest.raises(LogicError):
        count_unknowns(text.replace("RESET held lock 0\n", ""))
    with pytest.raises(LogicError):
        count_unknowns(text.replace("RESET held lock 0", "RESET held lock 2"))
    with pytest.raises(LogicError):
        count_unknowns(text.replace("RESET done", ""))


def test_reset_test_counts_an_unreset_flop(tmp_path):
    result = reset_test(tmp_path, sources=[CASES / "krasp_logic_unreset.sv"])
    assert result["reset_unknowns"] == len(PHASES)


def test_reset_test_of_the_rtl_is_clean(tmp_path):
    assert reset_test(tmp_path)["reset_unknowns"] == 0


# PARAMETERS
def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        run_cases(tmp_path / "absent.json", tmp_path / "run", ["registers"])
    with pytest.raises(ParamsError):
        cold_start(tmp_path / "absent.json", tmp_path / "run")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt", "vdd": ')
    with pytest.raises(ParamsError):
        run_cases(garbled, tmp_path / "run", ["registers"])


def test_unknown_case_fails(tmp_path):
    with pytest.raises(plan.CaseError):
        run_cases(CASES / "loop_params_tt_typed.json", tmp_path, ["no_such_case"])


# ONE CASE THROUGH ICARUS
def test_register_case_runs_through_cocotb(tmp_path):
    results = run_cases(CASES / "loop_params_tt_typed.json", tmp_path, ["registers"])
    assert results["registers"]["passed"], results["registers"]["misses"]


# PULL-IN EXCURSION
def test_pull_in_excursion_reads_from_the_first_pull_in_cycle():
    state = [2, 2, 8, 3, 3, 4]
    low = [0.10, 0.30, 0.35, 0.31, 0.28, 0.33]
    high = [0.60, 0.35, 0.35, 0.36, 0.41, 0.34]
    assert plan.pull_in_excursion(state, low, high, 3) == (0.28, 0.41)
    # the same values in the other order
    assert plan.pull_in_excursion(state, [0.10, 0.30, 0.35, 0.28, 0.31, 0.33],
                                  [0.60, 0.35, 0.35, 0.41, 0.36, 0.34], 3) == (0.28, 0.41)


def test_pull_in_excursion_refuses_broken_traces():
    with pytest.raises(plan.CaseError):
        plan.pull_in_excursion([2, 2], [0.3, 0.3], [0.3, 0.3], 3)
    with pytest.raises(plan.CaseError):
        plan.pull_in_excursion([2, 3], [0.3], [0.3, 0.3], 3)
    with pytest.raises(plan.CaseError):
        plan.pull_in_excursion([2, 3], [0.3, math.nan], [0.3, 0.3], 3)


def test_cold_start_summary_keeps_the_lowest_and_highest_vctrl():
    def start(low, high):
        return {"passed": True, "misses": [],
                "figures": {"cold_start_us": 7.4, "vctrl_low_v": low, "vctrl_high_v": high}}

    for first, second in (((0.31, 0.36), (0.27, 0.41)), ((0.27, 0.41), (0.31, 0.36))):
        summary = cold_start_summary({"a": start(*first), "b": start(*second)})
        assert (summary["vctrl_low_v"], summary["vctrl_high_v"]) == (0.27, 0.41)
    results = {"a": start(0.31, 0.36), "b": entry("b", 7.4)}
    assert math.isnan(cold_start_summary(results)["vctrl_low_v"])


# NUDGE
def test_nudge_is_high_in_exactly_the_first_cycles_of_each_handover():
    handover = 4
    state = np.array([3] * 5 + [handover] * 40 + [5] * 5 + [handover] * 10 + [6] * 3)
    nudge = np.zeros(state.size, dtype=int)
    nudge[5:37] = 1
    nudge[50:60] = 1
    assert plan.nudge_misplaced(state, nudge, handover) == 0
    late = np.roll(nudge, 1)
    assert plan.nudge_misplaced(state, late, handover) == 4
    assert plan.nudge_misplaced(state, np.zeros_like(nudge), handover) == 42
    with pytest.raises(plan.CaseError):
        plan.nudge_misplaced(state, nudge[:-1], handover)
    with pytest.raises(plan.CaseError):
        plan.nudge_misplaced(state, nudge * 2, handover)
