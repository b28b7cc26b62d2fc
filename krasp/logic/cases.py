"""cocotb cases of krasp_logic closed around the edge-by-edge loop."""

import json
import os
import traceback

import cocotb
import numpy as np

from krasp.logic import plan
from krasp.logic.glue import (BAND, COUNT, CTRL, DEADZONE, SEARCH, STATE, STATUS, Bench)
from krasp.model.edges import Controls, EdgeLoop
from krasp.model.params import F_OUT, T_REF, LoopParams

PARAMS_ENV = "KRASP_LOGIC_PARAMS"
RESULTS_ENV = "KRASP_LOGIC_RESULTS"

# cycle budgets of the runs, all counts
LOCK_LIMIT = 2500          # 10 us from reset
TIMEOUT_LIMIT = 3000       # BIAS 640, search about 620, PULL_IN 256 and HANDOVER 1024, with room
HOLD_CYCLES = 512
CAL_FAIL_LIMIT = 2000
RETRY_CYCLES = 65536
HANDOVER_CYCLES = 1024
WINDOW_LIMIT = 300

ENABLE = 0x01
RESTART = 0x02
FORCE_SUB_SAMPLING = 0x04
FORCE_FALLBACK = 0x08
BAND_HOLD = 0x10


class Check:
    """Collects the verdicts of one case."""

    def __init__(self):
        self.misses = []
        self.figures = {}

    def expect(self, condition, message):
        if not condition:
            self.misses.append(message)
        return bool(condition)


def params():
    return LoopParams.from_json(os.environ[PARAMS_ENV])


def record(entry):
    with open(os.environ[RESULTS_ENV], "a") as stream:
        stream.write(json.dumps(entry) + "\n")


def register(name, body):
    async def case(dut):
        check = Check()
        benches = []
        try:
            await body(dut, check, benches)
        except Exception as exc:  # every crash is a listed miss
            check.misses.append(f"raised {type(exc).__name__}: {exc}")
            dut._log.error(traceback.format_exc())
        folder = os.path.dirname(os.environ[RESULTS_ENV])
        for bench in benches:
            bench.trace.save(os.path.join(folder, f"{name}.npz"))
            misplaced = plan.nudge_misplaced(bench.trace.array("state"),
                                             bench.trace.array("nudge"), STATE["HANDOVER"])
            check.expect(not misplaced, f"nudge misplaced in {misplaced} cycles, not high "
                         f"in exactly the first {plan.NUDGE_CYCLES} of HANDOVER")
        record({"name": name, "passed": not check.misses, "misses": check.misses,
                "figures": check.figures})
        assert not check.misses, "; ".join(check.misses)

    case.__name__ = case.__qualname__ = name
    globals()[name] = cocotb.test(name=name)(case)


def state_is(name):
    return lambda values: values["state"] == STATE[name]


async def bench_for(dut, benches, **loop_options):
    bench = Bench(dut, EdgeLoop(params(), **loop_options), Controls)
    benches.append(bench)
    await bench.start()
    return bench


async def lock_up(bench, check):
    locked = await bench.run(LOCK_LIMIT, until=lambda values: values["lock"] == 1)
    check.expect(locked, f"no lock within {LOCK_LIMIT} cycles")
    return locked


# COLD START
def cold_start_case(phase, divider_state, leakage):
    async def body(dut, check, benches):
        bench = await bench_for(dut, benches, leakage=leakage, start_phase=phase,
                                divider_state=divider_state)
        if await lock_up(bench, check):
            await bench.run(HOLD_CYCLES)
        trace = bench.trace
        figures = plan.cold_start_figures(trace.array("state"), trace.array("lock"),
                                          trace.array("en"), trace.array("phase_error"),
                                          STATE["LOCKED"])
        check.expect(figures["locked"], "does not end locked in sub-sampling mode")
        check.expect(trace.array("ss_en")[-1] == 1, "ends with the sampler pump off")
        check.expect(not figures["lock_first"],
                     f"lock rose at cycle {figures['lock_cycle']}, before the phase "
                     f"settled at cycle {figures['settle_cycle']}")
        low, high = plan.pull_in_excursion(trace.array("state"), trace.array("vctrl_low"),
                                           trace.array("vctrl_high"), STATE["PULL_IN"])
        top = params().vdd - plan.CONTROL_MARGIN
        check.expect(plan.CONTROL_MARGIN <= low and high <= top,
                     f"vctrl runs from {low:.4f} to {high:.4f} V after PULL_IN begins, "
                     f"outside {plan.CONTROL_MARGIN:g} to {top:.3f} V")
        check.figures.update(vctrl_low_v=round(low, 4), vctrl_high_v=round(high, 4))
        check.figures.update(cold_start_us=round(figures["time"] * 1e6, 4),
                             lock_cycle=figures["lock_cycle"],
                             settle_cycle=figures["settle_cycle"],
                             band=int(trace.array("band")[-1]))
    return body


for case_name, (start_phase, start_state, case_leakage) in plan.COLD_STARTS.items():
    register(case_name, cold_start_case(start_phase, start_state, case_leakage))


# NO BAND FITS
async def reach_cal_fail(bench, check):
    failed = await bench.run(CAL_FAIL_LIMIT, until=state_is("CAL_FAIL"))
    check.expect(failed, f"no CAL_FAIL within {CAL_FAIL_LIMIT} cycles")
    check.expect(bench.values["cal_fail"] == 1, "cal_fail low in CAL_FAIL")
    check.expect(not bench.trace.array("lock").any(), "lock rose")
    return failed


async def no_band_slow(dut, check, benches):
    bench = await bench_for(dut, benches, ring_scale=0.5)
    if not await reach_cal_fail(bench, check):
        return
    check.figures["count"] = await bench.read(COUNT)
    entered = len(bench.trace) - 3
    retried = await bench.run(RETRY_CYCLES + 8, until=state_is("SEARCH"))
    check.expect(retried, "no new SEARCH after CAL_FAIL")
    waited = len(bench.trace) - 1 - entered
    check.figures["retry_cycles"] = waited
    check.expect(waited == RETRY_CYCLES, f"SEARCH again after {waited} cycles")
    await reach_cal_fail(bench, check)


async def no_band_fast(dut, check, benches):
    bench = await bench_for(dut, benches, ring_scale=2.2)
    if not await reach_cal_fail(bench, check):
        return
    check.figures["count"] = await bench.read(COUNT)
    await bench.write(CTRL, ENABLE | RESTART)
    await bench.run(1)
    check.expect(bench.values["state"] == STATE["BIAS"], "restart does not enter BIAS")
    check.expect(bench.values["cal_fail"] == 0, "cal_fail stays high after restart")
    check.expect(await bench.read(CTRL) == ENABLE, "restart bit does not clear itself")
    await reach_cal_fail(bench, check)


register("no_band_slow", no_band_slow)
register("no_band_fast", no_band_fast)


# STOPPED DIVIDER
async def stopped_divider(dut, check, benches):
    bench = await bench_for(dut, benches, divider_stopped=True)
    if not await reach_cal_fail(bench, check):
        return
    count = await bench.read(COUNT)
    band = await bench.read(SEARCH)
    check.figures.update(count=count, band=band, cycles=len(bench.trace))
    check.expect(count == 0, f"COUNT reads {count}")


register("stopped_divider", stopped_divider)


# RING HELD SLOW
def band_top_hz(band):
    # ring frequency with vctrl at the top rail and no pump, at ring_scale 1
    loop = EdgeLoop(params(), start_vctrl=params().vdd)
    loop.bias_level = 1.0
    controls = Controls(bias_en=1, preset_en=0, band=band, ss_en=0, cp_en=0)
    result = None
    for _ in range(256):
        result = loop.cycle(controls)
    return result.ring_hz


def slow_band(check):
    """The highest band whose top stays under 4.0 GHz (band 0 when every top
    reaches it), and the ring_scale that puts its top 0.3 % under 4.0 GHz."""
    tops = [band_top_hz(band) for band in range(32)]
    slow = [band for band, top in enumerate(tops) if top < F_OUT]
    band = slow[-1] if slow else 0
    scale = 0.997 * F_OUT / tops[band]
    check.figures.update(slow_band=band, ring_scale=round(scale, 5))
    return band, scale


async def hold_slow_band(bench, check, band, mode):
    """Hold the slow band by register and run until SEARCH."""
    await bench.write(BAND, band)
    await bench.write(CTRL, ENABLE | mode | BAND_HOLD)
    held_at = len(bench.trace)
    searched = await bench.run(8 * WINDOW_LIMIT, until=state_is("SEARCH"))
    check.expect(searched, "no SEARCH after the ring was held slow")
    lock = bench.trace.array("lock", held_at)
    cleared = np.flatnonzero(lock == 0)
    check.expect(len(cleared) > 0, "lock never cleared")
    if len(cleared):
        check.figures["lock_cleared_after_cycles"] = int(cleared[0])
    ring = bench.trace.array("ring_hz", held_at)
    check.figures["slow_pct"] = round(float(100 * (1 - ring[len(ring) // 2:].mean() / F_OUT)), 3)
    check.figures["search_after_cycles"] = len(lock)
    return bench.trace.array("state", held_at)


# FORCED MODES
async def forced_sub_sampling(dut, check, benches):
    band, scale = slow_band(check)
    bench = await bench_for(dut, benches, ring_scale=scale)
    await bench.write(CTRL, ENABLE | FORCE_SUB_SAMPLING)
    if not await lock_up(bench, check):
        return
    check.expect(bench.values["state"] == STATE["LOCKED"], "locks outside LOCKED")
    states = await hold_slow_band(bench, check, band, FORCE_SUB_SAMPLING)
    check.expect(not (states == STATE["FALLBACK"]).any(), "entered FALLBACK")


async def forced_fallback(dut, check, benches):
    bench = await bench_for(dut, benches)
    await bench.write(CTRL, ENABLE | FORCE_FALLBACK)
    if not await lock_up(bench, check):
        return
    held_from = len(bench.trace)
    await bench.run(HOLD_CYCLES)
    trace = bench.trace
    check.expect((trace.array("state", held_from) == STATE["FALLBACK"]).all(),
                 "leaves FALLBACK")
    check.expect(trace.array("lock", held_from).all(), "lock drops in FALLBACK")
    check.expect(not trace.array("ss_en").any(), "sampler pump turned on")
    check.expect(not trace.array("dz_en", held_from).any(), "dz_en high in FALLBACK")
    status = await bench.read(STATUS)
    check.expect(status & 0x3 == 0x3, f"STATUS reads {status:#04x}, not lock and fallback")
    check.figures["lock_cycle"] = held_from


register("forced_sub_sampling", forced_sub_sampling)
register("forced_fallback", forced_fallback)


# LOSS OF LOCK
async def loss_of_lock(dut, check, benches):
    bench = await bench_for(dut, benches)
    if not await lock_up(bench, check):
        return
    await bench.run(64)
    step_at = len(bench.trace)
    bench.shift_reference(T_REF / 4)
    fell = await bench.run(64, until=state_is("FALLBACK"))
    check.expect(fell, "no FALLBACK within 64 cycles of the step")
    check.expect(bench.values["lock"] == 0, "lock stays high in FALLBACK after the step")
    check.figures["fallback_after_cycles"] = len(bench.trace) - step_at
    relocked = await bench.run(LOCK_LIMIT, until=lambda values: values["lock"] == 1)
    check.expect(relocked, "no lock in FALLBACK")
    check.expect(bench.values["state"] == STATE["FALLBACK"], "lock outside FALLBACK")


async def fallback_slip(dut, check, benches):
    band, scale = slow_band(check)
    bench = await bench_for(dut, benches, ring_scale=scale)
    await bench.write(CTRL, ENABLE | FORCE_FALLBACK)
    if not await lock_up(bench, check):
        return
    await hold_slow_band(bench, check, band, FORCE_FALLBACK)


# Guard code 0 still holds a zone of some 40 ps, so a leak well beyond the
# gm_pump's saturated charge walks the phase out of it and keeps the PFD reporting.
HANDOVER_LEAK = 3e-15         # C per reference cycle


async def handover_timeout(dut, check, benches):
    bench = await bench_for(dut, benches, leakage=HANDOVER_LEAK)
    await bench.write(DEADZONE, 0x03)
    left = await bench.run(TIMEOUT_LIMIT, until=state_is("FALLBACK"))
    check.expect(left, "HANDOVER never timed out into FALLBACK")
    states = bench.trace.array("state")
    handover = int((states == STATE["HANDOVER"]).sum())
    check.figures["handover_cycles"] = handover
    check.expect(handover == HANDOVER_CYCLES, f"HANDOVER lasted {handover} cycles")
    check.expect(not bench.trace.array("lock").any(), "lock rose")


register("loss_of_lock", loss_of_lock)
register("handover_timeout", handover_timeout)
register("fallback_slip", fallback_slip)


# REGISTERS
async def band_hold(dut, check, benches):
    band = params().lock_band
    bench = await bench_for(dut, benches)
    await bench.write(BAND, band)
    await bench.write(CTRL, ENABLE | BAND_HOLD)
    held_at = len(bench.trace)
    if not await lock_up(bench, check):
        return
    check.expect((bench.trace.array("band", held_at) == band).all(),
                 "band output leaves the held band")
    check.expect(await bench.read(SEARCH) == band, "SEARCH does not read the held band")
    check.expect(bench.values["state"] == STATE["LOCKED"], "lock outside LOCKED")


async def registers(dut, check, benches):
    bench = await bench_for(dut, benches)
    await bench.run(4)  # reset synchroniser
    resets = {CTRL: 0x01, BAND: 0x10, DEADZONE: 0xF3, SEARCH: 0x10, COUNT: 0x00, 6: 0, 7: 0}
    for addr, value in resets.items():
        got = await bench.read(addr)
        check.expect(got == value, f"address {addr} resets to {got:#04x}, not {value:#04x}")

    await bench.write(BAND, 0xFF)
    check.expect(await bench.read(BAND) == 0x1F, "BAND keeps more than 5 bits")
    await bench.write(BAND, 0x0A)
    check.expect(await bench.read(BAND) == 0x0A, "BAND does not read back")
    for addr in (SEARCH, COUNT, 6, 7):
        before = await bench.read(addr)
        await bench.write(addr, 0xFF ^ before)
        check.expect(await bench.read(addr) == before, f"address {addr} takes a write")
    await bench.write(STATUS, 0xFF)
    check.expect(await bench.read(STATUS) & 0x7 == 0, "STATUS takes a write")

    await bench.write(CTRL, 0x00)
    await bench.run(1)
    check.expect(bench.values["state"] == STATE["OFF"], "enable low does not stop")
    check.expect(bench.values["en"] == 0 and bench.values["preset_en"] == 1,
                 "bias on or preset off with enable low")
    check.expect(await bench.read(STATUS) == 0, "STATUS not zero in OFF")
    await bench.write(CTRL, ENABLE | RESTART)
    check.expect(await bench.read(CTRL) == ENABLE, "restart bit does not clear itself")

    await bench.write(DEADZONE, 0xF4)
    check.expect(await bench.read(DEADZONE) == 0xF4, "DEADZONE does not read back")
    if not await lock_up(bench, check):
        return
    states = bench.trace.array("state")
    codes = bench.trace.array("dz")
    pull_in = codes[states == STATE["PULL_IN"]]
    later = codes[states >= STATE["HANDOVER"]]
    check.expect(len(pull_in) and (pull_in == 4).all(), "PULL_IN does not use the pull-in code")
    check.expect(len(later) and (later == 15).all(), "HANDOVER and LOCKED do not use the guard code")
    status = await bench.read(STATUS)
    check.expect(status == (STATE["LOCKED"] << 3 | 1), f"STATUS reads {status:#04x} when locked")
    band = await bench.read(SEARCH)
    check.expect(band == bench.values["band"], "SEARCH differs from the band output")
    count = await bench.read(COUNT)
    check.expect(abs(count - 64) <= 4, f"COUNT reads {count} after a search that passed")


async def locked_hold(dut, check, benches):
    bench = await bench_for(dut, benches)
    if not await lock_up(bench, check):
        return
    held_at = len(bench.trace)
    bench.window_counts.clear()
    await bench.run(10 * WINDOW_LIMIT, until=lambda values: len(bench.window_counts) >= 10)
    counts = bench.window_counts[:10]
    check.figures["window_counts"] = counts
    check.expect(len(counts) == 10, f"{len(counts)} windows in {10 * WINDOW_LIMIT} cycles")
    check.expect(all(255 <= count <= 257 for count in counts), f"window counts {counts}")
    check.expect(bench.trace.array("lock", held_at).all(), "lock drops while held")
    check.expect((bench.trace.array("state", held_at) == STATE["LOCKED"]).all(),
                 "leaves LOCKED while held")


register("band_hold", band_hold)
register("registers", registers)
register("locked_hold", locked_hold)
