import math
import os
from concurrent.futures import Future, InvalidStateError, ThreadPoolExecutor
from dataclasses import replace

import numpy as np

from krasp import helpermeas, ringfit, spice, ssd
from krasp.benches import bias, charge_pump, divider, pfd, ring, sampler
from krasp.divmeas import RATIO, ripple_cause, temperature_change_pct
from krasp.measure import MeasurementError, crossings
from krasp.model.params import (BANDS, DZ_CODES, F_OUT, GUARD_CODE,
                                PULL_IN_CODE, T_OUT, T_REF, LoopParams, ParamsError)

CONTROL_MARGIN = 0.2

# RING
# Band codes switch inside a run, but only the three low bits: switching the
# 16-unit leg moves the leg gate node so far that the ring needs over a
# nanosecond to settle, while a step of the low bits settles in 0.2 ns.
BAND_GROUP = 8
BAND_HOLD = 0.5e-9
BAND_SETTLE = 0.2e-9
CURVE_HOLD = 0.55e-9
CURVE_SETTLE = 0.25e-9
CURVE_OFFSETS = np.array([-0.06, -0.03, 0.0, 0.03, 0.06])
RING_START = 0.3e-9          # extra time in the first step for the start from .ic
RING_RAMP = 20e-12
LOAD_SETTLE = 50e-12         # the vctrl load's charge is read from this long after a step
RING_STEP = "2p"
KVCO_GUESS = 3e9
TAP_DIVIDER = 3              # the divider runs from tap 3
MIN_EDGES = 5                # band 0 at ss with junction areas gives five in a 0.3 ns window

# SUB-SAMPLING DETECTOR
SAMPLE_OFFSET_GUESS = 13e-12
# The outer points reach the saturation at ss with doubled wires, where the
# lock point sits near 22 ps and the held difference stays on its line to 50 ps.
DETECTOR_OFFSETS = 1e-12 * np.array([-80, -60, -45, -35, -25, -18, -12, -8, -5, -2.5, 0, 2.5, 5,
                                     8, 12, 18, 25, 35, 45, 60, 80])
DETECTOR_REACH = 80e-12      # K_SS, K_d and the linear range come from these points alone
# The model wraps the ring delay, so the curves go round the whole ring period.
# Any period about the guess is a whole period about the lock point once wrapped.
# From 110 ps across the wrap to -110 ps the points lie 5 ps apart, because the
# wrong-slope zero there is as steep as the lock point. The second run reads four
# more edges for the nudge, and its last delay steps back to the nudged ones by
# 120 ps, inside the half period that the deck's ring windows allow.
PERIOD_OFFSETS = (1e-12 * np.array([-120, -110, -90, 90, 110, 120, 125]),
                  1e-12 * np.array([-115, -100, 100, 115]))
# The second run reads three delays of the first again with the gm_pump's nudge
# high, around the lock point.
NUDGE_OFFSETS = 1e-12 * np.array([-5, 5, 12])
SLOPE_HALF_WIDTH = 5e-12
CHARGE_BEFORE = 0.25e-9
PULSE_WINDOW = 1.5e-9

# HELPER PATH
SAMPLER_OVERSHOOT = 20e-12   # estimate, for the margin from the codes alone

# DIVIDER AND BIAS
DIVIDER_CYCLES = RATIO + 4
BIAS_EN = 1e-9
BIAS_STOP = BIAS_EN + bias.PRESET + bias.AFTER_PRESET   # the preset ends the BIAS state
BIAS_TAIL = bias.TAIL


def _quiet(message):
    pass


class Runs:
    """One pool of ngspice workers shared by every group of a fit."""

    def __init__(self, corner):
        self.corner = corner
        self.pool = ThreadPoolExecutor(max_workers=spice.WORKERS)
        self.sources = {}

    def folder(self, group):
        rundir = self.corner.rundir / f"fit_{group}"
        self.sources[group] = str(rundir)
        return replace(self.corner, rundir=rundir)

    def deck(self, group, name, text, expect=()):
        return self.pool.submit(spice.run, self.folder(group), name, text, expect)

    def call(self, group, function, *args):
        return self.pool.submit(function, self.folder(group), *args)

    def close(self, cancel=False):
        self.pool.shutdown(wait=True, cancel_futures=cancel)


def _children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def _measured(name, function, *args):
    try:
        return function(*args)
    except MeasurementError as exc:
        raise MeasurementError(f"{name}: {exc}") from exc


# RING

def _staircase(levels, hold):
    return ringfit.staircase(levels, RING_START + hold, hold, RING_RAMP)


def ring_deck(corner, steps, hold, wire_scale, guess, control_current=False):
    """The ring with its loads as in the loop, stepping through (band, vctrl) pairs;
    with control_current, the wave holds the current of the vctrl source as well."""
    vdd = corner.vdd
    nodes = [f"p{k}" for k in range(10)]
    stop = RING_START + hold * len(steps)
    lines = [spice.preamble(corner, wire_scale=wire_scale,
                            includes=["ring.sp", spice.BENCHES / "lane_load.sp"]),
             ".option method=trap",
             f".nodeset v(nbias)={guess:g}",
             "",
             "* SUPPLIES AND CONTROLS",
             f"vdd vdd 0 {vdd:g}",
             f"vlane vdd_lane 0 {vdd:g}",
             "ven en 0 {vdd}",
             "vctrl vctrl 0 " + _staircase([level for _, level in steps], hold)]
    for bit in range(5):
        levels = [vdd * ((band >> bit) & 1) for band, _ in steps]
        lines.append(f"vband{bit} band{bit} 0 " + _staircase(levels, hold))
    lines += ["",
              "* RING, TAPS AND PHASE BUFFERS",
              "xbias en 0 nbias pbias vdd 0 bias",
              "xring " + " ".join(nodes) + " vctrl band0 band1 band2 band3 band4 nbias vdd 0 ring"]
    for k in range(10):
        lines += [f"xtap{k} p{k} tap{k} vdd 0 tap_buffer",
                  f"xphase{k} p{k} ph{k} vdd 0 phase_buffer",
                  f"xlane{k} ph{k} vdd_lane 0 lane_load_merged"]
    # a snapshot of the running ring, so that it oscillates from the first cycle
    high = {0, 1, 2, 8, 9}
    lines += ["",
              ".ic " + " ".join(f"v(p{k})={vdd if k in high else 0:g}" for k in range(10)),
              ".control",
              f"tran {RING_STEP} {stop:.6g} 0 {RING_STEP}",
              *spice.wrdata_lines("wave.txt", [f"v({node})" for node in nodes]
                                  + (["i(vctrl)"] if control_current else [])),
              ".endc"]
    return "\n".join(lines)


def _ring_run(corner, name, steps, hold, settle, wire_scale, control_load=False):
    """Frequency of each step; with control_load, also the capacitance on vctrl
    from the charge of each vctrl step."""
    def text(guess):
        return ring_deck(corner, steps, hold, wire_scale, guess, control_current=control_load)
    result = ring.run_guessed(corner, name, text)
    wave = result.wave("wave.txt")
    phases = [wave[f"v(p{k})"] for k in range(10)]
    frequencies = []
    for index in range(len(steps)):
        start = RING_START + index * hold
        frequencies.append(_measured(name, ringfit.ring_frequency, wave["time"], phases,
                                     corner.vdd / 2, start + settle, start + hold,
                                     MIN_EDGES))
    if not control_load:
        return np.array(frequencies)
    loads = _measured(name, ringfit.control_load, wave["time"], wave["i(vctrl)"], phases[0],
                      corner.vdd / 2, [level for _, level in steps], RING_START + hold,
                      hold, LOAD_SETTLE)
    return np.array(frequencies), loads


def search_band(table):
    """Binary search at mid-supply, then the nearer of the result and the band above."""
    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if table[trial] <= F_OUT:
            band = trial
    candidates = [band] + ([band + 1] if band < BANDS - 1 else [])
    return min(candidates, key=lambda code: abs(table[code] - F_OUT))


def curve_points(vdd, f_mid):
    """vctrl points around the expected 4.0 GHz level, kept inside the control range."""
    low, high = CONTROL_MARGIN, vdd - CONTROL_MARGIN
    centre = vdd / 2 + (F_OUT - f_mid) / KVCO_GUESS
    span = CURVE_OFFSETS[-1] - CURVE_OFFSETS[0]
    centre = min(max(centre, low - CURVE_OFFSETS[0]), high - CURVE_OFFSETS[-1])
    if span > high - low:
        raise MeasurementError("control range is narrower than the curve")
    return centre + CURVE_OFFSETS


def _submit_table(runs, corner, wire_scale):
    futures = []
    for first in range(0, BANDS, BAND_GROUP):
        steps = [(band, corner.vdd / 2) for band in range(first, first + BAND_GROUP)]
        futures.append(runs.call("ring", _ring_run, f"bands{first:02d}", steps, BAND_HOLD,
                                 BAND_SETTLE, wire_scale))
    return futures


def _ring_fit(runs, corner, table_futures, wire_scale):
    table = np.concatenate([future.result() for future in table_futures])
    steps = ringfit.step_pct(table)
    if np.any(steps <= 0):
        raise MeasurementError(f"band table is not monotonic: {np.round(table / 1e9, 4)} GHz")
    band = search_band(table)
    points = curve_points(corner.vdd, table[band])
    curve, loads = runs.call("ring", _ring_run, f"curve{band:02d}",
                             [(band, level) for level in points], CURVE_HOLD, CURVE_SETTLE,
                             wire_scale, True).result()
    if not np.all(loads > 0):
        raise MeasurementError(f"the ring's load on vctrl reads {np.round(loads * 1e15, 1)} fF")
    if not curve[0] <= F_OUT <= curve[-1]:
        raise MeasurementError(f"band {band} spans {curve[0] / 1e9:.4f} to {curve[-1] / 1e9:.4f} GHz "
                               f"over {points[0]:.3f} to {points[-1]:.3f} V, without 4.0 GHz")
    vctrl_lock = _measured("curve", ringfit.vctrl_for, points, curve, F_OUT)
    kvco = _measured("curve", ringfit.slope_at, points, curve, F_OUT)
    return float(np.mean(loads)), {
        "band_f_mid": [float(value) for value in table],
        "lock_band": int(band),
        "curve_vctrl": [float(value) for value in points],
        "curve_f": [float(value) for value in curve],
        "kvco": float(kvco),
        "vctrl_lock": float(vctrl_lock),
    }


# SUB-SAMPLING DETECTOR

def detector_delays():
    """Ring delays of each detector run, rising, so that no step between reference
    edges moves the ring back by more than the deck allows."""
    return [np.sort(SAMPLE_OFFSET_GUESS + np.concatenate([DETECTOR_OFFSETS[index::2], outer]))
            for index, outer in enumerate(PERIOD_OFFSETS)]


def wrapped(delays):
    """Delays folded into one ring period, from -T/2 up to but not including +T/2."""
    return (np.asarray(delays, dtype=float) + T_OUT / 2) % T_OUT - T_OUT / 2


def detector_nudged():
    """Nudged delays of each detector run."""
    return [(), tuple(SAMPLE_OFFSET_GUESS + NUDGE_OFFSETS)]


def _submit_detector(runs, corner, wire_scale):
    """The ring's edge at the corner, then both detector runs driven by it.

    The detector runs go into the pool when the edge is measured, so that no
    worker waits for it.
    """
    delays = detector_delays()
    results = [Future() for _ in delays]

    # a failed run fails every result that is still open, from whichever worker ends first
    def fail(exc):
        for future in results:
            try:
                future.set_exception(exc)
            except InvalidStateError:
                pass

    def relay(source, target):
        def done(finished):
            if finished.cancelled():
                fail(RuntimeError(f"{source} was cancelled"))
            elif finished.exception() is not None:
                fail(finished.exception())
            else:
                try:
                    target.set_result(finished.result())
                except InvalidStateError:
                    pass
        return done

    def launch(finished):
        try:
            edge = finished.result()
            for index, (future, run_delays, nudged) in enumerate(
                    zip(results, delays, detector_nudged())):
                deck = sampler.detector_deck(corner, run_delays, edge, pump=corner.vdd / 2,
                                             wire_scale=wire_scale, nudged=nudged)
                runs.deck("detector", f"detector{index}", deck).add_done_callback(
                    relay(f"detector{index}", future))
        except BaseException as exc:
            fail(exc)

    runs.call("detector", sampler.ring_edge, wire_scale).add_done_callback(launch)
    return results


def _first_after(marks, edges):
    index = np.searchsorted(edges, marks)
    if np.any(index >= edges.size):
        raise MeasurementError("a reference edge has no buffered edge after it")
    return edges[index] - marks


def detector_figures(results, vdd):
    """Held difference, pump charge and pulse timing over the ring delays of both runs."""
    delays, late, net, returning, waves = [], [], [], [], []
    nudged_delays, nudged_net = [], []
    buffer_delays = []
    for result, run_delays, nudged in zip(results, detector_delays(), detector_nudged()):
        swept = len(run_delays)
        wave, edges, held, late_values = sampler.read_cycles(
            result, vdd, sampler.with_nudge(run_delays, nudged))
        time = wave["time"]
        for index, edge in enumerate(edges):
            charge, back = ssd.cycle_charge(time, wave["i(vctrl)"], edge - CHARGE_BEFORE,
                                            edge - CHARGE_BEFORE + ssd.REF_PERIOD)
            if index < swept:
                net.append(charge)
                returning.append(back)
            elif index > swept:
                nudged_net.append(charge)
        edges = edges[:swept]
        delays += list(run_delays)
        nudged_delays += list(nudged)
        late += list(late_values[:swept])
        waves.append((wave, edges))
        buffered = crossings(time, wave["v(ref)"], vdd / 2, "rise")
        buffer_delays += list(_first_after(edges, buffered))

    order = np.argsort(delays)
    delays = np.asarray(delays)[order]
    late = np.asarray(late)[order]
    net = np.asarray(net)[order]
    returning = np.asarray(returning)[order]

    # SAMPLER
    # the outer points hold the wrong-slope zero, so the lock point is read nearer
    near = np.abs(delays - SAMPLE_OFFSET_GUESS) <= DETECTOR_REACH + 1e-15
    zero = ssd.zero_crossing(delays[near], late[near])
    kss = -ssd.slope_at(delays[near], late[near], zero, SLOPE_HALF_WIDTH)
    if not kss > 0:
        raise MeasurementError(f"held difference rises with ring delay ({kss:g} V/s)")
    reach = ssd.linear_range(delays[near], late[near], zero, -kss)

    # PUMP
    kd = (ssd.slope_at(delays[near], net[near], zero, SLOPE_HALF_WIDTH)
          * ssd.VCO_RADIAN / ssd.REF_PERIOD)
    if not kd > 0:
        raise MeasurementError(f"gm_pump sinks when the ring lags (K_d {kd:g} A/rad)")
    starts, widths = [], []
    for wave, edges in waves:
        start, width = ssd.pulses_after(wave["time"], wave["v(pulse)"], vdd, edges + zero,
                                        PULSE_WINDOW)
        starts += list(start)
        widths += list(width)
    width = float(np.mean(widths))
    nudge = helpermeas.nudge_charge(delays, net, nudged_delays, nudged_net, zero)

    # WHOLE PERIOD
    # params.check holds the curves to one ring period without a wide gap
    relative = wrapped(delays - zero)
    around = np.argsort(relative)
    relative = relative[around]

    fields = {
        "ss_delays": [float(value) for value in relative],
        "ss_held": [float(value) for value in late[around]],
        "kss": float(kss),
        "linear_range": float(reach),
        "gm_delays": [float(value) for value in relative],
        "gm_charge": [float(value) for value in net[around]],
        "kd": float(kd),
        "pulse_delay": float(zero + np.mean(starts) + width / 2),
        "pulse_width": width,
        "ss_net_charge": float(np.interp(zero, delays, net)),
        "ss_returning_charge": float(np.interp(zero, delays, returning)),
        "nudge_charge": nudge,
    }
    figures = {
        "sample_offset_ps": zero * 1e12,
        "ref_buffer_delay_ps": float(np.mean(buffer_delays)) * 1e12,
        "pulse_start_ps": float(np.mean(starts)) * 1e12,
    }
    return fields, figures


# HELPER PATH

def _submit_helper(runs, corner, wire_scale):
    pump_level = corner.vdd / 2
    # the pfd bench's own placement and measuring runs, so that the two share them
    # through the run store (krasp/runcache.py)
    placement = pfd.placement_schedule(pfd.zone_scale(corner))
    place_run = runs.call("helper", pfd.run_deck, "pfd_place", placement, pump_level, wire_scale)
    points = charge_pump.control_points(corner.vdd)
    currents = runs.deck("helper", "pump_currents",
                         charge_pump.current_deck(corner, points, wire_scale=wire_scale))
    return placement, place_run, points, currents


def _submit_pfd(runs, corner, wire_scale, placement, place_result):
    zones = pfd.placed_zones(place_result.wave("wave.txt"), placement, corner.vdd / 2)
    schedules = [pfd.first_schedule(zones), pfd.second_schedule(zones)]
    return schedules, [runs.call("helper", pfd.run_deck, f"pfd{index}", schedule,
                                 corner.vdd / 2, wire_scale)
                       for index, schedule in enumerate(schedules)]


def dead_zone_codes(zones, side="up"):
    """One side's zone of every code, which must rise with the code, and the largest step."""
    missing = [code for code in range(DZ_CODES) if (code, side) not in zones]
    if missing:
        raise MeasurementError(f"no {side} dead zone for codes {missing}")
    dead_zone = [zones[(code, side)] for code in range(DZ_CODES)]
    step, rising = helpermeas.step_max(dead_zone)
    if not rising:
        listed = ", ".join(f"{zone * 1e12:.1f}" for zone in dead_zone)
        raise MeasurementError(f"{side} dead zone is not monotonic in its code: {listed} ps")
    return dead_zone, step


def handover_margin(zones, overshoot=SAMPLER_OVERSHOOT):
    """Guard zone less the pull-in zone, half a ring period and the sampler's overshoot,
    each side from its own zones, the smaller of the two sides."""
    return min(zones[(GUARD_CODE, side)] - zones[(PULL_IN_CODE, side)]
               for side in pfd.SIDES) - T_OUT / 2 - overshoot


def onset_fields(results, schedules, gated, zones, vdd):
    """pulse_min of each side from the onset slots of the PFD runs, and its figures."""
    records = {}
    for result, schedule in zip(results, schedules):
        more, ok = pfd.onset_charges(result.wave("wave.txt"), schedule, vdd / 2)
        if not ok:
            raise MeasurementError("an onset slot fired the other side")
        records |= more
    onset = pfd.onsets(records)
    widths = pfd.pulse_min(onset, zones)
    fields = {"pulse_min": float(widths["up"]), "pulse_min_dn": float(widths["dn"])}
    return fields, pfd.onset_figures(onset, gated, zones)


def helper_figures(schedules, pfd_results, points, current_result, vdd):
    level = vdd / 2
    widths, records, fallback, events_ok = [], {}, [], True
    for result, schedule in zip(pfd_results, schedules):
        more_widths, more_records, more_fallback, more_ok = pfd.evaluate(
            result.wave("wave.txt"), schedule, level)
        widths += more_widths
        records |= more_records
        fallback += more_fallback
        events_ok &= more_ok
    if not events_ok:
        raise MeasurementError("a gated pulse fired on the wrong side or inside the zone")
    if len(fallback) != 1 or not widths:
        raise MeasurementError(f"{len(fallback)} fallback cycles in the PFD runs, expected one")

    gated, zones, slopes = pfd.side_zones(records, range(DZ_CODES))
    dead_zone, step = dead_zone_codes(zones, "up")
    dead_zone_dn, step_dn = dead_zone_codes(zones, "dn")
    up, down = charge_pump.static_currents(current_result, points)

    fields = {
        "cp_vctrl": [float(value) for value in points],
        "cp_up": [float(value) for value in up],
        "cp_dn": [float(value) for value in down],
        "cp_net_charge": float(fallback[0][0]),
        "cp_returning_charge": float(fallback[0][1]),
        "dead_zone": [float(value) for value in dead_zone],
        "dead_zone_dn": [float(value) for value in dead_zone_dn],
        "reset_delay": float(np.mean(widths)),
    }
    middle = len(points) // 2
    figures = pfd.zone_figures(gated, zones, slopes, range(DZ_CODES))
    figures["_gated"], figures["_zones"] = gated, zones
    figures |= {
        "dz_step_max_ps": max(step, step_dn) * 1e12,
        "dz_margin_ps": handover_margin(zones) * 1e12,
        "reset_delay_ps": float(np.mean(widths)) * 1e12,
        "i_up_ua": float(up[middle]) * 1e6,
        "i_dn_ua": float(down[middle]) * 1e6,
        "cp_mismatch_max_pct": helpermeas.mismatch_pct(up, down),
        "cp_net_charge_fc": fallback[0][0] * 1e15,
        "cp_returning_charge_fc": fallback[0][1] * 1e15,
    }
    return fields, figures


# DIVIDER

# at ss with its route the chain takes more than a ring period, so the cause of
# a div rise is found stage by stage
DIVIDER_STAGES = ("v(xdiv.q0)", "v(xdiv.q1)", "v(xdiv.q2)")

def _submit_divider(runs, corner, wire_scale):
    return runs.deck("divider", "divider_4ghz",
                     divider.divider_deck(corner, F_OUT, DIVIDER_CYCLES,
                                          extra=["v(clock)", *DIVIDER_STAGES],
                                          wire_scale=wire_scale))


def divider_figures(result, vdd):
    """Delay from the tap buffer's input to div, at the second div rise of the run."""
    wave = result.wave("divider.txt")
    time = wave["time"]
    level = vdd / 2
    ring_edges = crossings(time, wave["v(clock)"], level, "rise")
    tap_edges = crossings(time, wave["v(in)"], level, "rise")
    div_edges = crossings(time, wave["v(div)"], level, "rise")
    if div_edges.size < 2:
        raise MeasurementError(f"{div_edges.size} div rises in {DIVIDER_CYCLES} input cycles")
    passed = np.searchsorted(tap_edges, div_edges[:2])
    if passed[1] - passed[0] != RATIO:
        raise MeasurementError(f"{passed[1] - passed[0]} input edges between div rises")
    stages = [crossings(time, wave[name], level, "rise") for name in DIVIDER_STAGES]
    tap_edge = ripple_cause(tap_edges, stages, div_edges[1])
    ring_edge = ring_edges[np.searchsorted(ring_edges, tap_edge) - 1]
    divider_only = div_edges[1] - tap_edge
    total = div_edges[1] - ring_edge
    if not 0 < divider_only < total < T_REF / 2:
        raise MeasurementError(f"divider delays {divider_only:g} s and {total:g} s are unusable")
    return total, {"div_delay_ps": total * 1e12, "div_only_delay_ps": divider_only * 1e12,
                   "tap_buffer_delay_ps": (total - divider_only) * 1e12}


def path_offset(sample_offset, div_delay, ref_buffer_delay):
    """Phase of div at the PFD against the reference there, with the ring on the sampler's
    lock point, wrapped into one ring period because the loop may settle on any ring edge."""
    raw = sample_offset + TAP_DIVIDER * T_OUT / 10 + div_delay - ref_buffer_delay
    return (raw + T_OUT / 2) % T_OUT - T_OUT / 2


# BIAS

def _bias_settling(corner, wire_scale):
    static = spice.run(corner, "bias_static", bias.static_deck(corner, wire_scale),
                       expect=["i_cold", "i_hot", "i_nominal", "level_n", "level_p"])
    values = static.values
    if values["i_nominal"] <= 0:
        raise MeasurementError(f"nbias probe carries {values['i_nominal']:g} A")
    result = spice.run(corner, "bias_settle",
                       bias.settle_deck(corner, values["level_n"], values["level_p"],
                                        en_rise=BIAS_EN, stop=BIAS_STOP, wire_scale=wire_scale))
    settle, _ = bias.settling(corner, result, values["i_nominal"], stop=BIAS_STOP,
                              tail=BIAS_TAIL)
    drift = temperature_change_pct(values["i_cold"], values["i_hot"], values["i_nominal"])
    return settle, values["i_nominal"], drift


# LOOP FILTER

# The filter's impedance from vctrl is read at points below and above its zero
# (about 1.5 MHz) and pole (about 32 MHz), so that R1, C1 and C2 are all set.
FILTER_POINTS = (1e5, 1e6, 1e7, 1e8, 1e9)
FILTER_FIT_ERROR = 0.02       # of |Z|, worst point, or the filter is not R1 + C1 parallel C2


def filter_deck(corner, wire_scale=1.0):
    lines = [spice.preamble(corner, wire_scale),
             f"vdd vdd 0 {corner.vdd:g}",
             "vpreset preset_en 0 0",
             "xfilter vctrl preset_en vdd 0 loop_filter",
             "* DC path for the operating point alone",
             "rdc vctrl mid 1e15",
             f"vmid mid 0 {corner.vdd / 2:g}",
             "iprobe 0 vctrl dc 0 ac 1",
             ".control",
             "ac dec 20 10k 10g"]
    for index, frequency in enumerate(FILTER_POINTS):
        lines += [f"meas ac zr_{index} find vr(vctrl) at={frequency:g}",
                  f"meas ac zi_{index} find vi(vctrl) at={frequency:g}"]
    lines.append(".endc")
    return "\n".join(lines)


def filter_impedance(r1, c1, c2, frequencies):
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))


def filter_values(frequencies, impedance):
    """R1, C1 and C2 of R1 + C1 in parallel with C2, from its impedance."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.size < 3 or frequencies.size != impedance.size:
        raise MeasurementError("the filter fit needs three or more impedance points")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise MeasurementError("the filter's impedance holds a zero or a non-finite point")
    # Y - s C2 = s C1 / (1 + s R1 C1): C2 from the top point, then C1 and R1
    # from the admittance that is left, refined by least squares in log space
    s = 2j * np.pi * frequencies
    admittance = 1 / impedance
    c2 = admittance[-1].imag / s[-1].imag
    branch = admittance - s * c2
    c1 = branch[0].imag / s[0].imag
    r1 = (1 / branch[-1]).real
    if min(r1, c1, c2) <= 0:
        raise MeasurementError(f"the filter reads R1 {r1:g}, C1 {c1:g}, C2 {c2:g}")

    from scipy.optimize import least_squares

    def residual(logs):
        model = filter_impedance(*np.exp(logs), frequencies)
        error = (model - impedance) / np.abs(impedance)
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, np.log([r1, c1, c2]), xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(solution.x)
    worst = np.max(np.abs(filter_impedance(r1, c1, c2, frequencies) - impedance) / np.abs(impedance))
    if worst > FILTER_FIT_ERROR:
        raise MeasurementError(f"the filter is {worst * 100:.1f} % off R1 + C1 parallel C2")
    return float(r1), float(c1), float(c2)


def fit_filter(corner, wire_scale=1.0):
    """R1, C1 and C2 of the loop filter netlist at the corner, from one ac run."""
    expect = [f"{part}_{index}" for index in range(len(FILTER_POINTS)) for part in ("zr", "zi")]
    result = spice.run(corner, "fit_filter", filter_deck(corner, wire_scale), expect=expect)
    impedance = [result.values[f"zr_{index}"] + 1j * result.values[f"zi_{index}"]
                 for index in range(len(FILTER_POINTS))]
    return filter_values(FILTER_POINTS, impedance)


# FITS

def fit_sub_sampling(corner, wire_scale=1.0, log=None):
    """Sampler and gm_pump fields of LoopParams, from two detector runs."""
    log = log or _quiet
    runs = Runs(corner)
    try:
        results = [future.result() for future in _submit_detector(runs, corner, wire_scale)]
    finally:
        runs.close(cancel=True)
    fields, figures = _measured("detector", detector_figures, results, corner.vdd)
    log(f"{corner.name} detector: K_SS {fields['kss'] * 1e-9:.2f} mV/ps, "
        f"K_d {fields['kd'] * 1e6:.3f} uA/rad, lock point {figures['sample_offset_ps']:.1f} ps")
    return fields


def fit_corner(corner, wire_scale=1.0, log=None):
    """Every LoopParams field of one corner from lean block runs on two ngspice workers.

    The block figures quoted per corner go into params.sources["figures"].
    """
    log = log or _quiet
    cpu_start = _children_cpu()
    runs = Runs(corner)
    try:
        table = _submit_table(runs, corner, wire_scale)
        detector = _submit_detector(runs, corner, wire_scale)
        placement, place_run, points, currents = _submit_helper(runs, corner, wire_scale)
        divider_run = _submit_divider(runs, corner, wire_scale)
        settling = runs.call("bias", _bias_settling, wire_scale)
        filter_run = runs.call("filter", fit_filter, wire_scale)

        ring_load, oscillator = _ring_fit(runs, corner, table, wire_scale)
        log(f"{corner.name} ring: band {oscillator['lock_band']}, "
            f"{oscillator['vctrl_lock']:.4f} V, {oscillator['kvco'] / 1e9:.3f} GHz/V")
        sub_sampling, detector_extra = _measured(
            "detector", detector_figures, [future.result() for future in detector],
            corner.vdd)
        # the PFD's measuring runs are placed from the placement run's gated zones
        schedules, pfd_runs = _measured("helper placement", _submit_pfd, runs, corner,
                                        wire_scale, placement, place_run.result())
        pfd_results = [future.result() for future in pfd_runs]
        helper, helper_extra = _measured(
            "helper", helper_figures, schedules, pfd_results, points, currents.result(),
            corner.vdd)
        gated, zones = helper_extra.pop("_gated"), helper_extra.pop("_zones")
        div_delay, divider_extra = _measured("divider", divider_figures, divider_run.result(),
                                             corner.vdd)
        onset, onset_extra = _measured("helper onset", onset_fields, pfd_results, schedules,
                                       gated, zones, corner.vdd)
        helper |= onset
        helper_extra |= onset_extra
        bias_settle, bias_current, bias_drift = settling.result()
        r1, c1, c2 = filter_run.result()
    except BaseException:
        runs.close(cancel=True)
        raise
    runs.close()

    # C2 as vctrl is loaded in the loop: the filter cell's own, the ring's fine-leg
    # gates with the ring's route (the curve run), and the top route. The pumps'
    # drains are left out.
    control_route = spice.ROUTES["route_vctrl"] * corner.cap_scale * wire_scale
    c2_loaded = c2 + ring_load + control_route
    offset = path_offset(detector_extra["sample_offset_ps"] * 1e-12, div_delay,
                         detector_extra["ref_buffer_delay_ps"] * 1e-12)
    params = LoopParams(corner=corner.name, vdd=corner.vdd, temp=corner.temp,
                        res_scale=corner.res_scale, cap_scale=corner.cap_scale,
                        wire_scale=wire_scale, **oscillator, **sub_sampling, **helper,
                        div_delay=div_delay, path_offset=offset, bias_settle=bias_settle,
                        r1=r1, c1=c1, c2=c2_loaded)

    figures = {
        "band_4ghz": oscillator["lock_band"],
        "vctrl_4ghz_v": oscillator["vctrl_lock"],
        "kvco_ghz_per_v": oscillator["kvco"] / 1e9,
        "kss_mv_per_ps": sub_sampling["kss"] * 1e-9,
        "linear_range_ps": sub_sampling["linear_range"] * 1e12,
        "kd_ua_per_rad": sub_sampling["kd"] * 1e6,
        "pulse_delay_ps": sub_sampling["pulse_delay"] * 1e12,
        "pulse_width_ps": sub_sampling["pulse_width"] * 1e12,
        "ss_net_charge_fc": sub_sampling["ss_net_charge"] * 1e15,
        "ss_returning_charge_fc": sub_sampling["ss_returning_charge"] * 1e15,
        "nudge_charge_fc": sub_sampling["nudge_charge"] * 1e15,
        **detector_extra,
        **helper_extra,
        **divider_extra,
        "path_offset_ps": offset * 1e12,
        "bias_current_ua": bias_current * 1e6,
        "bias_settle_ns": bias_settle * 1e9,
        "bias_tc_pct": bias_drift,
        "filter_r1_kohm": r1 * 1e-3,
        "filter_c1_pf": c1 * 1e12,
        "filter_c2_pf": c2 * 1e12,
        "ring_control_load_ff": ring_load * 1e15,
        "control_route_ff": control_route * 1e15,
        "c2_loaded_pf": c2_loaded * 1e12,
        "fit_cpu_s": _children_cpu() - cpu_start,
    }
    params.sources = dict(runs.sources, figures={name: float(value)
                                                 for name, value in figures.items()})
    try:
        params.check()
    except ParamsError as exc:
        raise MeasurementError(str(exc)) from exc
    if not all(math.isfinite(value) for value in params.sources["figures"].values()):
        raise MeasurementError(f"{corner.name}: a block figure is not finite")
    log(f"{corner.name} fit took {figures['fit_cpu_s']:.0f} CPU seconds")
    return params


def block_figures(params):
    """Block figures of a fitted set, by name, as fit_corner stored them."""
    figures = params.sources.get("figures")
    if not isinstance(figures, dict) or not figures:
        raise MeasurementError(f"{params.corner}: the parameter set holds no block figures")
    return dict(figures)
