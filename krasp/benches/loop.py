"""Closed loop in sub-sampling mode: a settling run on a fitted ring and ten transistor cycles."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from krasp import lock, measure, ssd
from krasp.divmeas import ripple_cause
from krasp.measure import MeasurementError
from krasp.model.params import DZ_CODES, GUARD_CODE, LoopParams
from krasp.spice import BENCHES, SimulationError, preamble, run as run_deck, wrdata_lines

FIGURES = ["locked", "spur_dbc", "power_mw",
           "settle_locked", "settle_initial_error_ps", "settle_error_mean_ps",
           "settle_error_spread_ps", "step_counts_ok", "step_corrected", "step_drift_ps",
           "step_first_error_ps",
           "step_last_error_ps", "step_start_error_ps", "linear_range_ps", "band",
           "vctrl_lock_v", "kvco_ghz_per_v", "div_delay_ps", "path_offset_ps",
           "settle_lock_point_ps", "ring_error_pct", "loop_seconds", "cpu_seconds"]

F_OUT = 4.0e9
N_DIV = 16
T_REF = N_DIV / F_OUT
T_OUT = 1 / F_OUT

START_ERROR = 6e-12          # ring lags the sampler's lock point at the settling run's first edge
REFERENCE_STEP = 6e-12       # reference later at the transistor run's first edge
SETTLE_CYCLES = 12            # settling run, then its lock window
WINDOW_CYCLES = 12
STEP_CYCLES = 10
SPUR_FROM = 4                # transistor cycles 4 to 9 give spur and power
WHOLE_SETTLE_CYCLES = 12      # whole loop: settling, window, and cycles after its step
WHOLE_WINDOW_CYCLES = 20
AFTER_STEP_CYCLES = 20
FIRST_REF_AT = 2e-9          # decks started by .ic: first reference edge no earlier
FIRST_REF_POWERED = 3e-9     # decks that power up, clear of the reference's high phase

MAX_STEP = 2e-12
EDGE = 20e-12                # reference rise and fall, 10 to 90 %
# tanh(k sin) edge: 10 to 90 % of the swing in EDGE
EDGE_SHARPNESS = 2 * np.arctanh(0.8) * T_REF / (2 * np.pi * EDGE)
SWITCH = 100e-12             # time constant of the shift and gate steps
REF_SOURCE_OHMS = 100
DIV_DRIVE_OHMS = 900          # in series with the fitted ring's own 100 Ohm

# POWER-UP

# Every transistor deck starts from a dead chip: the supply ramps from zero,
# so the transient needs no operating point, and only the loop filter's and
# the nbias filter's charge and a small kick on p0 and p5 are given as initial
# conditions.
RAMP_START = 20e-12
RAMP = 200e-12
# The kick is differential, p0 up and p5 down. A kick on p0 alone started the
# ring at ff with its two single-ended halves out of step, and their slow
# alignment sped it up by 0.14 % over the next 15 ns.
RING_KICK = 0.05             # V on p0, and its negative on p5, at t = 0
REF_FALL = 1.0e-9            # reference high from power-up to here charges the sampler's boot caps
FIRST_EDGE_MIN = 2.5e-9
SS_ENABLE_EARLY = T_REF / 4  # ss_en rises this long before the first counted edge
CP_ENABLE_DELAY = T_REF / 4  # cp_en rises this long after it, once the PFD has reset
POWER_UP_STOP = 0.6e-9       # supply and bias settled
# A power-up run is read as the mean over its last ring period, because the
# ring's own ripple on its control nodes beat the tolerance at ff.
LANDING_WINDOW = T_OUT
START_RUNS = 5
START_TOLERANCE = 20e-6       # V, about 0.07 ps of drift per reference cycle
OPEN_RUNS = 4
# Ring against 4.0 GHz in the open-loop run, 0.04 ps per reference cycle. The
# run without the step drifts by as much, so the response does not see it.
OPEN_TOLERANCE = 1e-5
NBIAS_RUNS = 5
NBIAS_TOLERANCE = 20e-6       # V, about 0.25 MHz of ring frequency
OPEN_STOP = 5.2e-9           # one div period after DIV_FROM at 4.0 GHz
SETTLED_FROM = 1.5e-9        # ring and bias settled after power-up
DIV_FROM = 1.0e-9            # div rises before this can be the power-up's own
# ref_in to the p0 rise at the sampler's lock point, with ref's route load
# (about 27 ps at tt; 6.6 to 8.8 ps without that load)
SAMPLE_DELAY_GUESS = 27e-12
# Reference edges of the settling run's open probe, later than the guessed lock
# point. The steps keep two samples inside the narrowest linear range (ff).
SETTLE_PROBE = 1e-12 * np.array([-15.0, -7.5, 0.0, 7.5, 15.0])
HOLD_READ = 1.5e-9           # held difference read this long after each edge
# Windows between gm_pump pulses in which vctrl's decay onto the inner node is read
QUIET_MARGIN = T_OUT
QUIET_LEVEL = 20e-6          # V, the two runs' difference across R1, well above the solver's
QUIET_WINDOWS = 4

# RING ALONE
BAND_RUN = 3e-9
TRIM_RUN = 6e-9              # holds one div rise after SETTLED_FROM at the slowest ring
RING_TRIM_RUNS = 5
RING_TRIM_TOLERANCE = 5e-5   # 0.005 %, the transistor run starts from this fit
KVCO_GUESS = 2.5e9
DIVIDER_STAGES = ("v(xdiv.q0)", "v(xdiv.q1)", "v(xdiv.q2)", "v(div)")

# WHOLE LOOP TRIM
FIRST_TRIM_TIME = 12e-9
TRIM_FROM = 4e-9
TRIM_TOLERANCE = 5e-5
TRIM_RUNS = 6
# the first probe edge only warms the sampler up and is not fitted
PROBE_OFFSETS = np.concatenate([[0.0], np.arange(-20e-12, 21e-12, 10e-12)])

# MODEL FIELDS WITHOUT A FIT
# In sub-sampling lock the helper is silent inside the guard zone, so the
# model takes the plan's charge pump and dead zone instead of a helper fit.
PLAN_PUMP = 64e-6
PLAN_DEAD_ZONE_STEP = 30e-12
PLAN_RESET_DELAY = 40e-12
PLAN_BIAS_SETTLE = 0.5e-6

SUBSAMPLING = {"ss_en": 1, "cp_en": 1, "dz_en": 1, "dz": GUARD_CODE, "preset_en": 0, "en": 1}
OPEN_LOOP = {"ss_en": 0, "cp_en": 0, "dz_en": 1, "dz": GUARD_CODE, "preset_en": 0, "en": 1}


def control_range(vdd):
    return (0.2, vdd - 0.2)


def log(message):
    print(message, file=sys.stderr, flush=True)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


# SOURCES

def reference_expression(edges, vdd, first_fall=None):
    """A square wave with tanh edges, rising at each of the given times.

    The shape has no breakpoints: a PWL corner that fell on a ring edge
    stopped ngspice with a vanishing time step. The wave is held low before
    the first edge, and each edge's shift from the regular grid is switched
    in a quarter period ahead of it, on the low plateau. With first_fall the
    wave is also high from t = 0 and falls at first_fall, as a reference
    that runs while the chip powers up.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.abs(np.diff(edges) - T_REF) > T_REF / 8):
        raise SimulationError("reference edges must lie about one period apart")
    shifts = edges - T_REF * np.arange(edges.size)
    sharp = EDGE_SHARPNESS
    terms = [f"{shifts[0] * 1e12:.5f}p"]
    for index in range(1, edges.size):
        delta = shifts[index] - shifts[index - 1]
        if abs(delta) > 1e-16:
            at = edges[index] - T_REF / 4
            terms.append(f"{delta * 1e12:.5f}p*(1+tanh((time-{at * 1e12:.4f}p)/{SWITCH * 1e12:g}p))/2")
    shift = " + ".join(terms)
    start = edges[0] - T_REF / 4
    gate = f"(1+tanh((time-{start * 1e12:.4f}p)/{SWITCH * 1e12:g}p))/2"
    wave = f"(1+tanh({sharp:g}*sin(2*pi*(time-({shift}))/{T_REF * 1e9:g}n)))/2"
    text = f"{vdd:g}*{wave}*{gate}"
    if first_fall is not None:
        if not 0 < first_fall <= start - 5 * SWITCH:
            raise SimulationError("the power-up high phase must end well before the first edge")
        width = EDGE / (2 * np.arctanh(0.8))
        text += f" + {vdd:g}*(1-tanh((time-{first_fall * 1e12:.4f}p)/{width * 1e12:.4f}p))/2"
    return text


def ramp(vdd):
    return (f"pwl(0 0 {RAMP_START * 1e12:g}p 0 {(RAMP_START + RAMP) * 1e12:g}p {vdd:g})")


# NBIAS START
# The bias cell's nbias filter (1.6 MOhm and 20 pF, tau about 32 us) would
# take far longer than any run to charge from a dead chip, so every power-up
# deck starts its capacitor charged. The operating point comes from the bias
# cell alone, because nbias carries only gate current. The ring-alone deck
# corrects the charge with power-up runs of the bias cell alone; the loop
# decks correct it with their own power-up runs, since their loads' gates
# couple into nbias as the supply ramps (55 uV more than the bias cell's
# own coupling at tt).

_NBIAS_OP = {}
_NBIAS_START = {}


def bias_power_up_deck(corner, start):
    vdd = corner.vdd
    return "\n".join([
        "* bias power-up", preamble(corner),
        f"vdd vdd 0 {ramp(vdd)}", f"ven en 0 {ramp(vdd)}",
        "xbias en 0 nbias pbias vdd 0 bias",
        f".ic v(nbias)={start:.7f}",
        f".tran 1p {POWER_UP_STOP * 1e9 + 0.02:g}n 0 {MAX_STEP * 1e12:g}p uic",
        f".meas tran nbias_end find v(nbias) at={POWER_UP_STOP * 1e9:g}n",
        ".end"])


def nbias_operating_point(corner):
    if corner.name not in _NBIAS_OP:
        vdd = corner.vdd
        op = run_deck(corner, "nbias_op", "\n".join([
            "* bias operating point", preamble(corner), f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}",
            "xbias en 0 nbias pbias vdd 0 bias", ".control", "op", "let nbias_op = v(nbias)",
            "print nbias_op", ".endc", ".end"]), expect=["nbias_op"])
        _NBIAS_OP[corner.name] = op.values["nbias_op"]
    return _NBIAS_OP[corner.name]


def nbias_start(corner, log=log):
    """Charge on the nbias filter at t = 0 that leaves nbias on its operating point
    once the supply is up, with the bias cell alone."""
    if corner.name in _NBIAS_START:
        return _NBIAS_START[corner.name]
    wanted = nbias_operating_point(corner)
    start = wanted
    for attempt in range(NBIAS_RUNS):
        result = run_deck(corner, f"nbias_start{attempt}", bias_power_up_deck(corner, start),
                          expect=["nbias_end"])
        miss = result.values["nbias_end"] - wanted
        if abs(miss) < NBIAS_TOLERANCE:
            log(f"nbias filter charged to {start:.6f} V lands {miss * 1e6:+.1f} uV off its "
                f"operating point {wanted:.6f} V after power-up")
            _NBIAS_START[corner.name] = start
            return start
        start -= miss
    raise SimulationError(f"power-up leaves nbias off its operating point after {NBIAS_RUNS} runs")


def step_source(name, at, vdd):
    """A sequencer output that rises at at, or stays low when at is None."""
    if at is None:
        return f"v_{name} {name} 0 0"
    return f"b_{name} {name} 0 v={{{vdd:g}*(1+tanh((time-{at * 1e12:.4f}p)/{SWITCH * 1e12:g}p))/2}}"


def control_sources(controls, band, vdd, powered=False):
    """DC control inputs, or with powered the high ones ramped with the supply.

    band None leaves out the band bits, for a deck without the ring.
    """
    lines = []
    bits = {} if band is None else {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"dz{k}": (controls["dz"] >> k) & 1 for k in range(4)})
    for name in ("en", "ss_en", "cp_en", "dz_en", "preset_en"):
        if name in controls:
            bits[name] = controls[name]
    for name, bit in bits.items():
        if powered and bit:
            lines.append(f"v_{name} {name} 0 {ramp(vdd)}")
        else:
            lines.append(f"v_{name} {name} 0 {vdd if bit else 0:g}")
    return lines


# RING ALONE

@dataclass
class RingFit:
    band: int
    vctrl: float                 # V for 4.0 GHz with the ring's real loads
    kvco: float                  # Hz/V, secant of the last two trim runs
    points: list                 # (vctrl, Hz) of the lock band
    band_mid: dict               # band: Hz at mid-supply, as the search saw them
    slope: float = math.nan      # V/s, p0 rising through mid-supply
    div_delay: float = math.nan  # s, p0 rise to the div rise that it causes
    div_edge: float = math.nan   # s, div rise 10 to 90 %
    runs: list = field(default_factory=list)


def ring_deck(corner, band, vctrl, stop):
    vdd = corner.vdd
    nodes = " ".join(f"p{k}" for k in range(10))
    lines = [f"* ring of the loop, band {band}",
             preamble(corner, includes=["ring.sp", "divider.sp", BENCHES / "lane_load.sp"]),
             f"vdd vdd 0 {ramp(vdd)}", f"vlane vdd_lane 0 {ramp(vdd)}", f"ven en 0 {ramp(vdd)}",
             f"vctrl vctrl 0 {vctrl:.6f}",
             *(f"v_band{k} band{k} 0 {ramp(vdd) if (band >> k) & 1 else 0}" for k in range(5)),
             "xbias en 0 nbias pbias vdd 0 bias",
             f"xring {nodes} vctrl band0 band1 band2 band3 band4 nbias vdd 0 ring"]
    for k in range(10):
        lines += [f"xtap{k} p{k} tap{k} vdd 0 tap_buffer", f"xphase{k} p{k} ph{k} vdd 0 phase_buffer",
                  f"xlane{k} ph{k} vdd_lane 0 lane_load_merged"]
    lines.append("xdiv tap3 div vdd 0 divider")
    lines.append(f".ic v(p0)={RING_KICK:g} v(p5)={-RING_KICK:g} "
                 f"v(nbias)={nbias_start(corner):.7f}")
    lines.append(f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p uic")
    vectors = ["v(p0)", "v(tap3)", *DIVIDER_STAGES]
    lines += [".control", "run", *wrdata_lines("wave.txt", vectors), ".endc", ".end"]
    return "\n".join(lines)


def crossing_slope(time, value, level, start):
    """Mean slope of value at its rising crossings of level after start."""
    time, value = measure.paired(time, value, 3, "time and value")
    above = value >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    index = index[time[index] >= start]
    if index.size < 2:
        raise MeasurementError("fewer than two rising crossings to read a slope from")
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return float(np.mean(slopes))


def divider_delay(ring_rises, input_rises, stage_rises, output_rise):
    """Delay from a ring rise to the divider output rise that it causes.

    The ripple chain is walked back from output_rise: each stage toggles on a
    rise of the stage before it, so the latest rise of that stage before the
    toggle is its cause. stage_rises lists the rises of every stage before the
    output, the first stage first.
    """
    cause = ripple_cause(input_rises, stage_rises, output_rise)
    ring_rises = np.asarray(ring_rises, dtype=float)
    earlier = ring_rises[ring_rises < cause]
    if earlier.size == 0:
        raise MeasurementError("no ring rise before the divider input rise")
    delay = output_rise - earlier[-1]
    if not 0 < delay < T_REF / 2:
        raise MeasurementError(f"divider delay {delay:g} s is unusable")
    return delay


def ring_run(corner, band, vctrl, stop, name):
    deck = ring_deck(corner, band, vctrl, stop)
    wave = run_deck(corner, name, deck).wave()
    edges = measure.crossings(wave["time"], wave["v(p0)"], corner.vdd / 2, "rise")
    return measure.frequency(edges, start=SETTLED_FROM), wave


def read_ring(corner, wave):
    """p0 slope, divider delay and div edge of a settled trim run."""
    level = corner.vdd / 2
    t = wave["time"]
    rises = {name: measure.crossings(t, wave[name], level, "rise")
             for name in ("v(p0)", "v(tap3)", *DIVIDER_STAGES)}
    outputs = rises["v(div)"][rises["v(div)"] >= SETTLED_FROM]
    if outputs.size == 0:
        raise MeasurementError("div did not rise in the settled part of the trim run")
    delay = divider_delay(rises["v(p0)"], rises["v(tap3)"],
                          [rises[name] for name in DIVIDER_STAGES[:-1]], outputs[0])
    slope = crossing_slope(t, wave["v(p0)"], level, SETTLED_FROM)
    settled = t >= SETTLED_FROM
    div_edge = ssd.edge_time(t[settled], wave["v(div)"][settled], corner.vdd)
    return slope, delay, float(np.mean(div_edge))


def choose_band(corner, log=log):
    """Band nearest 4.0 GHz at mid-supply, found as the sequencer's search finds it.

    The ring alone, with its loads and the divider on tap 3, then gives the
    vctrl for 4.0 GHz in that band, the local gain, the p0 edge and the
    divider's delay.
    """
    mid = corner.vdd / 2
    low, high = control_range(corner.vdd)
    seen = {}

    def frequency_of(code):
        if code not in seen:
            seen[code] = ring_run(corner, code, mid, BAND_RUN, f"band{code}")[0]
        return seen[code]

    band = 0
    for bit in reversed(range(5)):
        trial = band | (1 << bit)
        if frequency_of(trial) <= F_OUT:
            band = trial
    candidates = [band] + ([band + 1] if band < 31 else [])
    errors = [abs(frequency_of(code) - F_OUT) for code in candidates]
    band = candidates[int(np.argmin(errors))]

    points = [(mid, frequency_of(band))]
    gain = KVCO_GUESS
    vctrl = mid + (F_OUT - points[0][1]) / gain
    for _ in range(RING_TRIM_RUNS):
        vctrl = min(max(vctrl, low), high)
        f, wave = ring_run(corner, band, vctrl, TRIM_RUN, f"band{band}_{len(points)}")
        points.append((vctrl, f))
        log(f"ring alone, band {band}: vctrl {vctrl:.6f} V, {f / 1e9:.6f} GHz")
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if v1 == v0 or f1 == f0:
            break
        gain = (f1 - f0) / (v1 - v0)
        if gain <= 0:
            raise SimulationError(f"ring frequency does not rise with vctrl ({gain:g} Hz/V)")
        if abs(f1 / F_OUT - 1) < RING_TRIM_TOLERANCE:
            slope, delay, div_edge = read_ring(corner, wave)
            return RingFit(band, v1, gain, points, seen, slope, delay, div_edge)
        vctrl = v1 + (F_OUT - f1) / gain
    raise SimulationError(f"band {band} does not reach 4.0 GHz inside the control range: {points}")


# SETTLING RUN

@dataclass
class Settled:
    report: lock.LockReport
    vctrl: float                 # V at the end, in the quiet part before the closing edge
    vint: float
    ring_offset: float           # s, p0 rise less the reference at the closing edge
    path: float                  # s, div rise less the reference, window mean
    path_pfd: float              # s, the same at the PFD's inputs
    vctrl_mean: float
    lock_point: float = math.nan  # s, p0 rise less ref_in at zero held difference (probe)


SETTLING_NODES = ("v(vctrl)", "v(xfilter.vint)", "v(nbias)")


def settling_deck(corner, ring, start, ref_edges, div_cycle, stop, record, enable=None):
    """The loop on the fitted ring. start holds the charge of vctrl, the filter's
    inner node and nbias at t = 0; enable is the first counted edge, around which
    ss_en and cp_en rise, or None for a deck with both pumps off."""
    vdd = corner.vdd
    sharp = 2 * np.arctanh(0.8) * N_DIV / (2 * np.pi * F_OUT * ring.div_edge)
    params = (f"f0={F_OUT:g} kvco={ring.kvco:.6g} v0={ring.vctrl:.6f} "
              f"slope={ring.slope / (vdd / 2 * 2 * np.pi * F_OUT):.5g} "
              f"div_cycle={div_cycle:.6f} div_sharp={sharp:.5g}")
    ss_on = None if enable is None else enable - SS_ENABLE_EARLY
    cp_on = None if enable is None else enable + CP_ENABLE_DELAY
    vctrl, vint, nbias = start
    lines = [f"* krasp settling run band {ring.band}",
             preamble(corner, includes=[BENCHES / "behavioural.sp"]),
             f"vdd vdd 0 {ramp(vdd)}",
             *control_sources({"en": 1, "dz_en": 1, "dz": GUARD_CODE, "preset_en": 0}, None,
                              vdd, powered=True),
             step_source("ss_en", ss_on, vdd),
             step_source("cp_en", cp_on, vdd),
             f"bref ref_src 0 v={{{reference_expression(ref_edges, vdd, REF_FALL)}}}",
             f"rref ref_src ref_in {REF_SOURCE_OHMS}",
             f"xring vctrl p0 p5 div_fitted vdd 0 ring_fitted {params}",
             # The PFD's flop clocked through the fitted ring's own 100 Ohm took three to
             # four times the Newton iterations a time point in some decks (the ss
             # settling run, the tt probe). 1 kOhm in all, still stronger than a real
             # driver, keeps them at three and delays the div edge by 0.3 ps.
             f"rdiv_drive div_fitted div {DIV_DRIVE_OHMS:g}",
             "xbias en 0 nbias pbias vdd 0 bias",
             "xtap0 p0 tap0 vdd 0 tap_buffer",
             "xtap5 p5 tap5 vdd 0 tap_buffer",
             "xrefbuf ref_in ref refb vdd 0 ref_buffer",
             "xsampler ref refb tap0 tap5 hold_p hold_n vdd 0 sampler",
             "xpulse ref pulse vdd 0 pulse_gen",
             "xgm hold_p hold_n pulse ss_en 0 vctrl nbias vdd 0 gm_pump",
             "xpfd ref div dz0 dz1 dz2 dz3 dz_en up dn up_dz dn_dz vdd 0 pfd",
             "xcp up dn cp_en vctrl nbias vdd 0 charge_pump",
             "xfilter vctrl preset_en vdd 0 loop_filter",
             # The route loads of krasp_analog: without the one on ref the sampler's
             # lock point sat 18 ps earlier than in the transistor deck at tt. div is
             # the fitted ring's own output and takes none.
             *(f"cr_{net} {net} 0 {{route_{net}*cap_scale*wire_scale}}"
               for net in ("vctrl", "nbias", "ref")),
             f".ic v(vctrl)={vctrl:.7f} v(xfilter.vint)={vint:.7f} v(xring.phase)=0 "
             f"v(nbias)={nbias:.7f}",
             f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p uic",
             ".control", "run", *wrdata_lines("wave.txt", record), ".endc", ".end"]
    return "\n".join(lines)


@dataclass
class Probe:
    lock_point: float            # s, p0 rise less ref_in at zero held difference
    source_delay: float          # s, ref_in crossing less the source's edge
    rise: float                  # s, the p0 rise that the first counted edge is placed on


# ngspice can fail to land its last step on the stop time itself ("timestep too
# small" at exactly the stop, on the tt settling probe at 20.308 ns); the same
# deck stopped this much later ran through.
END_NUDGE = 7e-12
STOP_FAILURE = re.compile(r"Timestep too small; time = ([-+0-9.eE]+)")


def run_to_stop(corner, name, build, stop):
    """Run build(stop); a run that fails at its stop time and nowhere earlier is
    run once more, as NAME_end, with the stop END_NUDGE later."""
    try:
        return run_deck(corner, name, build(stop))
    except SimulationError:
        log_path = corner.rundir / name / "run.log"
        found = STOP_FAILURE.search(log_path.read_text()) if log_path.exists() else None
        if not found or abs(float(found.group(1)) - stop) > 0.5e-12:
            raise
    return run_deck(corner, f"{name}_end", build(stop + END_NUDGE))


def settling_probe(corner, ring, start, first_rise, div_cycle, kss, log=log):
    """The settling deck with both pumps off and its reference stepped across the
    guessed lock point, from the same power-up as the settling run.

    Its p0 rises before the first edge are those of the settling run, so the
    run's first edge can be placed START_ERROR off the measured lock point on
    a measured ring rise. A guessed delay missed that start by several ps, and
    a start near zero left too little spread to fit the lock point. At ss the
    lock point can lie past the sweep, and the sampler's gain kss then carries
    it from the nearest sample.
    """
    level = corner.vdd / 2
    rises = first_rise + N_DIV * np.arange(SETTLE_PROBE.size)
    edges = rises * T_OUT - SAMPLE_DELAY_GUESS - SETTLE_PROBE
    stop = edges[-1] + HOLD_READ + 0.1e-9
    record = ["v(p0)", "v(ref_in)", "v(hold_p)", "v(hold_n)"]
    wave = run_to_stop(corner, "settle_probe",
                       lambda end: settling_deck(corner, ring, start, edges, div_cycle, end,
                                                 record), stop).wave()
    t = wave["time"]
    marks = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    if marks.size != edges.size:
        raise MeasurementError(f"settling probe: {marks.size} reference edges seen, "
                               f"{edges.size} placed")
    p0_rises = measure.crossings(t, wave["v(p0)"], level, "rise")
    held = held_after(wave, ("v(hold_p)", "v(hold_n)"), marks)
    offsets = measure.nearest_offsets(p0_rises, marks)
    zero = lock.lock_point_from_probe(offsets, held, kss)
    near = p0_rises[np.argmin(np.abs(p0_rises - first_rise * T_OUT))]
    if abs(near - first_rise * T_OUT) > T_OUT / 4:
        raise MeasurementError("settling probe: the fitted ring is off its grid at the first edge")
    log(f"settling probe (pumps off): held difference (mV) "
        + " ".join(f"{value * 1e3:.1f}" for value in held) + " at offsets (ps) "
        + " ".join(f"{value * 1e12:.2f}" for value in offsets)
        + f"; lock point {zero * 1e12:.2f} ps after ref_in")
    return Probe(float(zero), float(np.mean(marks - edges)), float(near))


def settling_run(corner, ring, linear_range, kss, log=log):
    """The loop on the fitted ring and divider, from the preset vctrl with a phase error.

    The fitted ring holds 4.0 GHz at the preset once the filter's charge has
    been corrected for the power-up, and the probe gives its p0 rise and the
    lock point, so the first counted reference edge comes START_ERROR early
    on a known rise. The divider is set to rise on the ring edge nearest that
    reference edge.
    """
    vdd = corner.vdd
    level = vdd / 2
    wanted = (ring.vctrl, ring.vctrl, nbias_operating_point(corner))
    start = land_charge(
        corner, lambda charge, record: settling_deck(
            corner, ring, charge, idle_edges(POWER_UP_STOP), 0.0, POWER_UP_STOP, record),
        SETTLING_NODES, wanted, "settle_powerup", log=log)

    first_rise = math.ceil((FIRST_EDGE_MIN + SAMPLE_DELAY_GUESS + SETTLE_PROBE.max()) * F_OUT)
    delay_cycles = ring.div_delay * F_OUT
    div_cycle = first_rise + delay_cycles - round(delay_cycles)
    probe = settling_probe(corner, ring, start, first_rise, div_cycle, kss, log=log)

    count = SETTLE_CYCLES + WINDOW_CYCLES
    ref_edges = (probe.rise - probe.lock_point - START_ERROR - probe.source_delay
                 + T_REF * np.arange(count + 1))
    stop = ref_edges[-1] + HOLD_READ + 0.1e-9
    record = ["v(p0)", "v(ref_in)", "v(ref)", "v(hold_p)", "v(hold_n)", "v(div)", "v(vctrl)",
              "v(xfilter.vint)"]
    wave = run_to_stop(corner, "settle",
                       lambda end: settling_deck(corner, ring, start, ref_edges, div_cycle, end,
                                                 record, enable=ref_edges[0]), stop).wave()

    t = wave["time"]
    ref_marks = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    if ref_marks.size != ref_edges.size:
        raise MeasurementError(f"settling run: {ref_marks.size} reference edges seen, "
                               f"{ref_edges.size} placed")
    tap_edges = measure.crossings(t, wave["v(p0)"], level, "rise")
    held = held_after(wave, ("v(hold_p)", "v(hold_n)"), ref_marks)
    window = slice(SETTLE_CYCLES, count)
    begin, end = ref_marks[window.start], ref_marks[window.stop]
    inside = (t >= begin) & (t <= end)
    vctrl_wave = wave["v(vctrl)"][inside]
    report = lock.judge(ref_marks, tap_edges, held, vctrl_wave.min(), vctrl_wave.max(),
                        control_range(vdd), window, linear_range * 1e12, kss=kss)

    div_edges = measure.crossings(t, wave["v(div)"], level, "rise")
    pfd_ref = measure.crossings(t, wave["v(ref)"], level, "rise")
    path = measure.nearest_offsets(div_edges, ref_marks[window])
    pfd_marks = pfd_ref[(pfd_ref >= begin) & (pfd_ref < end)]
    path_pfd = measure.nearest_offsets(div_edges, pfd_marks)
    quiet = ref_marks[-1] - 0.2e-9
    state = Settled(report,
                    float(np.interp(quiet, t, wave["v(vctrl)"])),
                    float(np.interp(quiet, t, wave["v(xfilter.vint)"])),
                    float(measure.nearest_offsets(tap_edges, ref_marks[-1:])[0]),
                    float(np.mean(path)), float(np.mean(path_pfd)), float(np.mean(vctrl_wave)),
                    probe.lock_point)
    drift = np.polyfit(np.arange(5), report.errors_ps[-5:], 1)[0]
    log(f"settling run (fitted ring and divider, the rest on transistors): locked "
        f"{report.locked}, phase error (ps) " + " ".join(f"{value:.2f}" for value in report.errors_ps)
        + f", still moving {drift:+.3f} ps a cycle at the end; first error "
        f"{report.errors_ps[0]:.2f} ps, window mean "
        f"{report.error_mean_ps:.2f} ps, spread {report.error_spread_ps:.2f} ps, counts "
        f"{report.counts_ok}, vctrl {state.vctrl_mean:.5f} V, div at the PFD "
        f"{state.path_pfd * 1e12:.1f} ps after ref")
    return state


# TRANSISTOR RUN

TRANSISTOR_NODES = ("v(vctrl)", "v(xdut.xfilter.vint)", "v(xdut.nbias)")


def transistor_deck(corner, band, start, ref_edges, ss_on, cp_on, stop, record):
    """The whole analog deck with its lane loads. start holds the charge of vctrl,
    the filter's inner node and nbias at t = 0."""
    vdd = corner.vdd
    vctrl, vint, nbias = start
    lines = [f"* krasp loop band {band}",
             preamble(corner, includes=["ring.sp", "divider.sp", "krasp_analog.sp",
                                        BENCHES / "lane_load.sp"]),
             f"vdd vdd 0 {ramp(vdd)}", f"vlane vdd_lane 0 {ramp(vdd)}"]
    controls = {"en": 1, "dz_en": 1, "dz": GUARD_CODE, "preset_en": 0}
    lines += control_sources(controls, band, vdd, powered=True)
    lines += [step_source("ss_en", ss_on, vdd), step_source("cp_en", cp_on, vdd)]
    lines.append(f"bref ref_src 0 v={{{reference_expression(ref_edges, vdd, REF_FALL)}}}")
    lines.append(f"rref ref_src ref_in {REF_SOURCE_OHMS}")
    phases = " ".join(f"ph{k}" for k in range(10))
    lines.append(f"xdut ref_in en band0 band1 band2 band3 band4 dz0 dz1 dz2 dz3 dz_en "
                 f"ss_en 0 cp_en preset_en {phases} div up_dz dn_dz vctrl vdd 0 krasp_analog")
    for k in range(10):
        lines.append(f"xlane{k} ph{k} vdd_lane 0 lane_load_merged")
    lines.append(f".ic v(vctrl)={vctrl:.7f} v(xdut.xfilter.vint)={vint:.7f} "
                 f"v(xdut.p0)={RING_KICK:g} v(xdut.p5)={-RING_KICK:g} "
                 f"v(xdut.nbias)={nbias:.7f}")
    lines.append(f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p uic")
    lines += [".control", "run", *wrdata_lines("wave.txt", record), ".endc", ".end"]
    return "\n".join(lines)


def idle_edges(stop):
    """Reference edges beyond the run, so that only the power-up high phase is seen."""
    return stop + 2 * T_REF + T_REF * np.arange(2)


def landing(wave, nodes):
    """Mean of each node over the last ring period of a run."""
    t = wave["time"]
    return np.array([measure.average(t, wave[node], t[-1] - LANDING_WINDOW, t[-1])
                     for node in nodes])


def landing_at(wave, nodes, at):
    """Mean of each node over the ring period before at, as a power-up run ending there
    would read it."""
    t = wave["time"]
    return np.array([measure.average(t, wave[node], at - LANDING_WINDOW, at) for node in nodes])


def land_charge(corner, deck_for, nodes, wanted, name, log=log):
    """Charge at t = 0 on the given nodes that leaves them at wanted after power-up.

    The ring's control gates and the pumps take charge from vctrl while the
    supply ramps, R1 moves it on to the inner node, and the loads' gates
    couple into nbias, so the charge is corrected by short power-up runs
    (deck_for(charge, nodes)) until every node lands within START_TOLERANCE.
    """
    wanted = np.asarray(wanted, dtype=float)
    start = wanted.copy()
    gain = np.ones(wanted.size)
    previous = None
    for attempt in range(START_RUNS):
        wave = run_deck(corner, f"{name}{attempt}", deck_for(start, list(nodes))).wave()
        miss = landing(wave, nodes) - wanted
        log(f"power-up run {name}{attempt}: charge " + " ".join(f"{value:.6f}" for value in start)
            + " V lands " + " ".join(f"{value * 1e6:+.1f}" for value in miss) + " uV off")
        if np.all(np.abs(miss) < START_TOLERANCE):
            return start

        # R1 passes part of each correction on to the other node, so the
        # step is scaled by the gain each node showed in the last two runs
        if previous is not None:
            moved = start - previous[0]
            usable = np.abs(moved) > 1e-6
            gain[usable] = np.clip((miss - previous[1])[usable] / moved[usable], 0.3, 1.5)
        previous = (start.copy(), miss)
        start = start - miss / gain
    raise SimulationError(f"power-up leaves {name} off its wanted state after "
                          f"{START_RUNS} runs")


def power_up_start(corner, band, wanted, log=log, name="powerup"):
    """Charge of vctrl, the inner node and nbias at t = 0 for the whole deck."""
    return land_charge(
        corner, lambda charge, record: transistor_deck(
            corner, band, charge, idle_edges(POWER_UP_STOP), None, None, POWER_UP_STOP, record),
        TRANSISTOR_NODES, wanted, name, log=log)


def first_counted_edge(ring_rises, div_rises, ring_offset, path, earliest):
    """Earliest reference edge, on the lock grid, that repeats the settled state.

    The reference must lie ring_offset before a ring rise, and the div rise
    nearest it must come path after it, as at the end of the settling run.
    Rises past the last one seen are extrapolated on the fitted ring period.
    """
    ring_rises = np.asarray(ring_rises, dtype=float)
    div_rises = np.asarray(div_rises, dtype=float)
    if ring_rises.size < 4 or div_rises.size < 1:
        raise MeasurementError("too few ring or div rises to place the reference")
    count = ring_rises.size
    period, origin = np.polyfit(np.arange(count), ring_rises, 1)
    if not 0.8 * T_OUT < period < 1.2 * T_OUT:
        raise MeasurementError(f"ring period {period:g} s is far from 250 ps")
    later = origin + period * np.arange(count, count + 2 * N_DIV)
    for rise in np.concatenate([ring_rises, later]):
        edge = rise - ring_offset
        if edge < earliest:
            continue
        wanted = edge + path
        turns = np.round((wanted - div_rises[-1]) / (N_DIV * period))
        if abs(div_rises[-1] + turns * N_DIV * period - wanted) < period / 2:
            return float(edge)
    raise MeasurementError("no ring rise repeats the settled divider state")


@dataclass
class OpenRun:
    ring_rises: np.ndarray
    div_rises: np.ndarray
    frequency: float
    vctrl: float
    landing: np.ndarray          # TRANSISTOR_NODES as a power-up run would read them


def open_run(corner, band, start, name="open"):
    """The transistor deck open, up to where the counted edges will start. Its
    first POWER_UP_STOP is a power-up run, so it also shows where the charge lands."""
    stop = OPEN_STOP
    deck = transistor_deck(corner, band, start, idle_edges(stop), None, None, stop,
                           ["v(xdut.p0)", "v(div)", *TRANSISTOR_NODES])
    wave = run_deck(corner, name, deck).wave()
    t = wave["time"]
    level = corner.vdd / 2
    rises = measure.crossings(t, wave["v(xdut.p0)"], level, "rise")
    divs = measure.crossings(t, wave["v(div)"], level, "rise")
    rises = rises[rises >= SETTLED_FROM]
    divs = divs[divs >= DIV_FROM]
    return OpenRun(rises, divs, measure.frequency(rises), float(wave["v(vctrl)"][-1]),
                   landing_at(wave, TRANSISTOR_NODES, POWER_UP_STOP))


@dataclass
class Stepped:
    report: lock.StepReport
    spur: float
    power: float
    vint_change: float
    response_ps: np.ndarray       # step run less the run without the step, per edge
    corrected: int                # judged on response_ps
    drift_ps: np.ndarray          # the run without the step, against its first edge
    vint_uv: np.ndarray           # inner node, step run less the run without, per edge
    filter_tau: float             # s, vctrl's decay onto the inner node between pulses


def transistor_run(corner, band, start, first_lock_edge, step, name):
    """Ten reference cycles on transistors from the settled state, the reference step
    late from the first counted edge. The enables come at the same times whatever the
    step, so that two runs differ by the reference alone."""
    edges = first_lock_edge + step + T_REF * np.arange(STEP_CYCLES + 1)
    stop = first_lock_edge + REFERENCE_STEP + T_REF * STEP_CYCLES + 0.3e-9
    enable = first_lock_edge + REFERENCE_STEP
    record = ["v(xdut.p0)", "v(ref_in)", "v(xdut.hold_p)", "v(xdut.hold_n)", "v(div)",
              "v(vctrl)", "v(xdut.xfilter.vint)", "v(ph0)", "i(vdd)"]
    deck = transistor_deck(corner, band, start, edges, enable - SS_ENABLE_EARLY,
                           enable + CP_ENABLE_DELAY, stop, record)
    wave = run_deck(corner, name, deck).wave()
    ref_marks = measure.crossings(wave["time"], wave["v(ref_in)"], corner.vdd / 2, "rise")
    if ref_marks.size != edges.size:
        raise MeasurementError(f"transistor run {name}: {ref_marks.size} reference edges seen, "
                               f"{edges.size} placed")
    return wave, ref_marks


def ring_period_means(wave, level, nodes):
    """Mean of each node over every p0 period, and the periods' middles. The means
    take out the ring's ripple on the control nodes."""
    t = wave["time"]
    rises = measure.crossings(t, wave["v(xdut.p0)"], level, "rise")
    means = []
    for node in nodes:
        value = wave[node]
        area = np.concatenate([[0.0], np.cumsum(0.5 * (value[1:] + value[:-1]) * np.diff(t))])
        means.append(np.diff(np.interp(rises, t, area)) / np.diff(rises))
    return 0.5 * (rises[1:] + rises[:-1]), means


def filter_time_constant(wave, still_wave, marks, level, pulse):
    """Time constant of vctrl's decay onto the filter's inner node, as the whole deck
    loads vctrl, read from the two transistor runs between gm_pump pulses.

    Between pulses the difference of the two runs across R1 decays with
    R1 C1 C2 / (C1 + C2), with C2 everything that vctrl carries. One decay
    rate is fitted to the logarithm of that difference in every quiet window,
    each window with its own level. pulse holds the pulse's delay after the
    reference edge and its width.
    """
    nodes = ("v(vctrl)", "v(xdut.xfilter.vint)")
    middles, (vctrl, vint) = ring_period_means(wave, level, nodes)
    still_middles, (still_vctrl, still_vint) = ring_period_means(still_wave, level, nodes)
    count = min(middles.size, still_middles.size)
    across = (vctrl - vint)[:count] - (still_vctrl - still_vint)[:count]
    middles = middles[:count]
    delay, width = pulse
    spread = moved = 0.0
    windows = 0
    for begin, end in zip(marks[:-1], marks[1:]):
        inside = ((middles - T_OUT / 2 >= begin + delay + width / 2 + QUIET_MARGIN)
                  & (middles + T_OUT / 2 <= end + delay - width / 2 - QUIET_MARGIN))
        values = across[inside]
        if values.size < 3 or np.any(np.abs(values) < QUIET_LEVEL) \
                or np.any(np.sign(values) != np.sign(values[0])):
            continue
        times = middles[inside] - np.mean(middles[inside])
        logs = np.log(np.abs(values))
        spread += np.sum(times ** 2)
        moved += np.sum(times * (logs - np.mean(logs)))
        windows += 1
    if windows < QUIET_WINDOWS or not moved < 0:
        raise MeasurementError(f"vctrl's decay onto the inner node shows in {windows} quiet "
                               "windows of the transistor runs")
    return -spread / moved


def step_run(corner, band, start, first_lock_edge, kss, pulse, name="step"):
    """Ten reference cycles on transistors with the reference REFERENCE_STEP late from the
    first counted edge, and the same ten cycles without the step.

    The settled state is not exactly the transistor loop's own lock, so the
    phase still moves a little in a run without the step. The response to the
    step is therefore the difference of the two runs at each edge, and the
    correction and the comparison with the model are judged on it.
    """
    vdd = corner.vdd
    level = vdd / 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        stepped = pool.submit(transistor_run, corner, band, start, first_lock_edge,
                              REFERENCE_STEP, name)
        still = pool.submit(transistor_run, corner, band, start, first_lock_edge, 0.0,
                            f"{name}_none")
        wave, ref_marks = stepped.result()
        still_wave, still_marks = still.result()
    t = wave["time"]
    tap_edges = measure.crossings(t, wave["v(xdut.p0)"], level, "rise")
    held = held_after(wave, ("v(xdut.hold_p)", "v(xdut.hold_n)"), ref_marks[:-1])
    report = lock.judge_step(ref_marks, tap_edges, held, REFERENCE_STEP, kss)

    still_edges = measure.crossings(still_wave["time"], still_wave["v(xdut.p0)"], level, "rise")
    offsets = measure.nearest_offsets(tap_edges, ref_marks[:-1])
    still_offsets = measure.nearest_offsets(still_edges, still_marks[:-1])
    response = (offsets - still_offsets) * 1e12
    drift = (still_offsets - still_offsets[0]) * 1e12

    start, end = ref_marks[SPUR_FROM], ref_marks[-1]
    out_edges = measure.crossings(t, wave["v(ph0)"], level, "rise")
    out_edges = out_edges[(out_edges >= start) & (out_edges < end)]
    spur = measure.reference_spur_dbc(out_edges, N_DIV, F_OUT)
    power = measure.supply_power(t, wave["i(vdd)"], vdd, start, end)
    quiet = ref_marks - 0.2e-9
    vint_at = np.interp(quiet, t, wave["v(xdut.xfilter.vint)"])

    # the charge on C1, as the model reads it at each counted edge
    inner = np.interp(ref_marks[:-1], t, wave["v(xdut.xfilter.vint)"])
    still_inner = np.interp(still_marks[:-1], still_wave["time"],
                            still_wave["v(xdut.xfilter.vint)"])
    vint_uv = ((inner - inner[0]) - (still_inner - still_inner[0])) * 1e6
    try:
        tau = filter_time_constant(wave, still_wave, ref_marks, level, pulse)
    except MeasurementError as exc:
        log(f"no filter time constant from the transistor runs: {exc}")
        tau = math.nan
    return Stepped(report, spur, power, float(vint_at[-1] - vint_at[0]), response,
                   lock.correction(response, REFERENCE_STEP * 1e12), drift, vint_uv, tau)


# MODEL

def band_table(measured):
    """All 32 band frequencies at mid-supply, log-interpolated from the search's bands."""
    codes = np.array(sorted(measured))
    if codes.size < 2:
        raise MeasurementError("two searched bands at least are needed for a band table")
    logs = np.log([measured[code] for code in codes])
    slope, intercept = np.polyfit(codes, logs, 1)
    table = np.exp(np.interp(np.arange(32), codes, logs))
    below, above = np.arange(32) < codes[0], np.arange(32) > codes[-1]
    table[below] = np.exp(logs[0] + slope * (np.arange(32)[below] - codes[0]))
    table[above] = np.exp(logs[-1] + slope * (np.arange(32)[above] - codes[-1]))
    return [float(value) for value in table]


def model_params(corner, ring, settled, sub_sampling, loop_filter):
    """LoopParams from this bench's own ring, divider and path, the sampler and filter
    fits, and the plan's helper path."""
    points = sorted(dict(ring.points).items())
    vdd = corner.vdd
    return LoopParams(
        corner=corner.name, vdd=vdd, temp=corner.temp, res_scale=corner.res_scale,
        cap_scale=corner.cap_scale,
        band_f_mid=band_table(ring.band_mid), lock_band=ring.band,
        curve_vctrl=[float(v) for v, _ in points], curve_f=[float(f) for _, f in points],
        kvco=float(ring.kvco), vctrl_lock=float(ring.vctrl),
        **sub_sampling,
        cp_vctrl=[0.2, vdd - 0.2], cp_up=[PLAN_PUMP] * 2, cp_dn=[PLAN_PUMP] * 2,
        cp_net_charge=0.0, cp_returning_charge=0.0,
        dead_zone=[PLAN_DEAD_ZONE_STEP * code for code in range(DZ_CODES)],
        dead_zone_dn=[PLAN_DEAD_ZONE_STEP * code for code in range(DZ_CODES)],
        pulse_min=0.0, pulse_min_dn=0.0,
        reset_delay=PLAN_RESET_DELAY, div_delay=float(ring.div_delay),
        path_offset=float((settled.path_pfd + T_OUT / 2) % T_OUT - T_OUT / 2),
        bias_settle=PLAN_BIAS_SETTLE,
        r1=loop_filter[0], c1=loop_filter[1], c2=loop_filter[2],
        sources={"oscillator": "loop bench ring-alone trim", "sub_sampling": "fit_sub_sampling",
                 "filter": "fit_filter",
                 "helper": "plan values, silent inside the guard zone in lock",
                 "path_offset": "settling run"}).check()


def loaded_c2(tau, r1, c1):
    """C2 that gives the filter the time constant tau with R1 and C1."""
    if not 0 < tau < r1 * c1:
        raise MeasurementError(f"filter time constant {tau:g} s is unusable")
    return tau * c1 / (r1 * c1 - tau)


def model_error(corner, ring, settled, sub_sampling, stepped, log=log):
    from krasp.model import edges
    from krasp.model.fit import fit_filter
    r1, c1, c2 = fit_filter(corner)
    log("loop filter (fit_filter): R1 {:.3f} kOhm, C1 {:.3f} pF, C2 {:.4f} pF".format(
        r1 * 1e-3, c1 * 1e12, c2 * 1e12))
    # The ring's control gates, the routes and the pump drains sit on vctrl beside C2.
    loaded = loaded_c2(stepped.filter_tau, r1, c1)
    log(f"vctrl's decay between pulses in the transistor runs: {stepped.filter_tau * 1e9:.3f} ns, "
        f"so vctrl carries {loaded * 1e12:.4f} pF, {(loaded - c2) * 1e15:+.0f} fF on the "
        "filter's C2; the model takes it")
    params = model_params(corner, ring, settled, sub_sampling, (r1, c1, loaded))
    params.sources["filter"] = "fit_filter, with C2 from vctrl's decay in the transistor runs"
    model, inner = edges.step_response(params, step=REFERENCE_STEP, cycles=STEP_CYCLES, vint=True)
    log("model step response (ps): " + " ".join(f"{value * 1e12:.2f}" for value in model))
    log("model inner node from the first edge (uV): "
        + " ".join(f"{value * 1e6:.1f}" for value in inner))
    figures = {"model_error_pct": lock.model_error_pct(stepped.response_ps, model,
                                                       REFERENCE_STEP)}

    # The model's loop gain and integral path fitted to each response, the phase
    # together with the charge on C1. Ten edges are a tenth of R1 C1, and the
    # phase alone took a slower proportional path for integral gain.
    own = (model - (model[0] + REFERENCE_STEP)) * 1e12
    responses = {"transistor": (stepped.response_ps, stepped.vint_uv), "model": (own, inner * 1e6)}
    fits = {name: edges.fit_loop_gain(params, phase, REFERENCE_STEP, vint_uv=charge)
            for name, (phase, charge) in responses.items()}
    for name, (gain, integral, rms) in fits.items():
        log(f"loop gain fitted to the {name} response and inner node: {gain:.3f} times the "
            f"model's, integral path {integral:.3f} times, phase residual {rms:.3f} ps rms")
    figures["model_gain_ratio"] = fits["transistor"][0] / fits["model"][0]
    figures["model_integral_ratio"] = fits["transistor"][1] / fits["model"][1]
    figures["model_gain_fit_rms_ps"] = fits["transistor"][2]
    return figures


# TWO-RUN FLOW

def run(corner):
    from krasp.model.fit import fit_sub_sampling
    started = time.time()
    cpu_start = children_cpu()
    phase_cpu = {}
    lap_start = cpu_start

    def lap(name):
        nonlocal lap_start
        now = children_cpu()
        phase_cpu[name] = now - lap_start
        lap_start = now

    # the sampler fit runs its two decks side by side, and everything after it one at a time
    sub_sampling = fit_sub_sampling(corner, log=log)
    linear_range = sub_sampling["linear_range"]
    log(f"sampler linear range {linear_range * 1e12:.2f} ps, K_SS "
        f"{sub_sampling['kss'] * 1e-9:.2f} mV/ps (fit_sub_sampling)")
    lap("sampler fit")
    ring = choose_band(corner)
    log(f"band {ring.band}, ring alone at 4.0 GHz with vctrl {ring.vctrl:.5f} V, "
        f"{ring.kvco / 1e9:.3f} GHz/V, p0 slope {ring.slope / 1e9:.2f} V/ns, "
        f"divider delay {ring.div_delay * 1e12:.1f} ps")
    lap("ring alone")

    settled = settling_run(corner, ring, linear_range, sub_sampling["kss"])
    lap("settling run")

    # The transistor ring runs a little off the ring-alone trim in the whole
    # deck, so the settled filter charge is shifted until the open-loop run holds
    # 4.0 GHz; otherwise the run would start with a drift of its own. The shift
    # moves the landing by as much, so the open-loop run itself checks the
    # landing and no further power-up runs are needed.
    target = np.array([settled.vctrl, settled.vint, nbias_operating_point(corner)])
    start = power_up_start(corner, ring.band, target)
    gain = ring.kvco
    previous = None
    for attempt in range(OPEN_RUNS):
        opened = open_run(corner, ring.band, start, name=f"open{attempt}")
        miss = opened.frequency / F_OUT - 1
        landed = opened.landing - target
        if abs(miss) < OPEN_TOLERANCE and np.all(np.abs(landed) < START_TOLERANCE):
            break
        if attempt == OPEN_RUNS - 1:
            raise SimulationError(f"open-loop runs leave the ring {miss * 100:+.4f} % off "
                                  f"4.0 GHz after {OPEN_RUNS} runs")
        # the whole deck's own gain, once two runs give it
        if previous is not None and abs(opened.vctrl - previous.vctrl) > 20e-6:
            measured = (opened.frequency - previous.frequency) / (opened.vctrl - previous.vctrl)
            gain = float(np.clip(measured, 0.5 * ring.kvco, 2 * ring.kvco))
        previous = opened
        shift = -(opened.frequency - F_OUT) / gain
        log(f"open-loop run {attempt}: ring {miss * 100:+.4f} % off 4.0 GHz, landing "
            + " ".join(f"{value * 1e6:+.1f}" for value in landed)
            + f" uV off: filter target moved by {shift * 1e6:+.1f} uV")
        target = target + np.array([shift, shift, 0.0])
        start = start - landed + np.array([shift, shift, 0.0])
    ring_error = (opened.frequency / F_OUT - 1) * 100
    log(f"open-loop run (transistors, open loop): ring {opened.frequency / 1e9:.6f} GHz "
        f"({ring_error:+.4f} %), vctrl {opened.vctrl:.6f} V at {OPEN_STOP * 1e9:g} ns")
    lap("power-up and open loop")
    first = first_counted_edge(opened.ring_rises, opened.div_rises, settled.ring_offset,
                               settled.path, FIRST_EDGE_MIN)
    stepped = step_run(corner, ring.band, start, first, sub_sampling["kss"],
                       (sub_sampling["pulse_delay"], sub_sampling["pulse_width"]))
    lap("transistor runs")
    report = stepped.report
    log(f"transistor run (whole deck, started in lock, reference {REFERENCE_STEP * 1e12:g} ps "
        f"late from the first edge): ring cycles per reference cycle "
        f"{' '.join(str(int(count)) for count in report.counts)}, phase error (ps) "
        + " ".join(f"{value:.2f}" for value in report.errors_ps)
        + f", vint moved {stepped.vint_change * 1e6:.1f} uV; spur and power over cycles "
        f"{SPUR_FROM} to {STEP_CYCLES - 1}")
    log("transistor run without the step, phase against its first edge (ps): "
        + " ".join(f"{value:.2f}" for value in stepped.drift_ps))
    log("response to the step, the two runs' difference (ps): "
        + " ".join(f"{value:.2f}" for value in stepped.response_ps))
    log("inner node of the filter, the two runs' difference from the first edge (uV): "
        + " ".join(f"{value:.1f}" for value in stepped.vint_uv))

    figures = {
        "locked": int(settled.report.locked and report.counts_ok and stepped.corrected),
        "spur_dbc": stepped.spur,
        "power_mw": stepped.power * 1e3,
        "settle_locked": settled.report.locked,
        "settle_initial_error_ps": float(settled.report.errors_ps[0]),
        "settle_error_mean_ps": settled.report.error_mean_ps,
        "settle_error_spread_ps": settled.report.error_spread_ps,
        "step_counts_ok": report.counts_ok,
        "step_corrected": stepped.corrected,
        "step_drift_ps": float(stepped.drift_ps[-1]),
        "step_first_error_ps": float(report.errors_ps[0]),
        "step_last_error_ps": float(report.errors_ps[-1]),
        "step_start_error_ps": float(report.errors_ps[0] + REFERENCE_STEP * 1e12),
        "linear_range_ps": linear_range * 1e12,
        "band": ring.band,
        "vctrl_lock_v": settled.vctrl_mean,
        "kvco_ghz_per_v": ring.kvco / 1e9,
        "div_delay_ps": ring.div_delay * 1e12,
        "path_offset_ps": settled.path_pfd * 1e12,
        "settle_lock_point_ps": settled.lock_point * 1e12,
        "ring_error_pct": ring_error,
    }
    try:
        figures.update(model_error(corner, ring, settled, sub_sampling, stepped))
    except (MeasurementError, ValueError) as exc:
        log(f"model_error_pct, model_gain_ratio and model_integral_ratio not given: {exc}")
    figures["loop_seconds"] = time.time() - started
    figures["cpu_seconds"] = children_cpu() - cpu_start
    log("ngspice CPU seconds by part: " + ", ".join(f"{name} {seconds:.0f}"
                                                    for name, seconds in phase_cpu.items()))
    log(f"{corner.name}: {figures['loop_seconds']:.0f} s wall, "
        f"{figures['cpu_seconds']:.0f} CPU seconds in ngspice")
    return figures


def held_after(wave, hold, marks):
    time_axis = wave["time"]
    diff = wave[hold[0]] - wave[hold[1]]
    reads = np.asarray(marks) + HOLD_READ
    if reads[-1] > time_axis[-1]:
        raise MeasurementError("run ends before the last held sample")
    return np.interp(reads, time_axis, diff)


# WHOLE LOOP

class LoopDeck:
    """Probe names of a loop deck and the vectors that the measurements read.

    A deck that starts from initial conditions needs nothing before its
    runs, and every run lands where it was asked to.
    """

    tap = pfd_ref = output = None
    hold = ()
    supply = "i(vdd)"
    first_edge = FIRST_REF_AT

    def __init__(self, corner):
        self.corner = corner

    def vectors(self, closed):
        vectors = [self.tap, "v(ref_in)", *self.hold, "v(div)", "v(vctrl)"]
        if closed:
            vectors += [self.pfd_ref, self.output, self.supply]
        return list(dict.fromkeys(vectors))

    def prepare(self, band, vctrl, log):
        pass

    def landed(self, wave, vctrl, log):
        return True


class WholeLoop(LoopDeck):
    """The whole transistor loop for one long run, powered up from zero as the
    two-run flow's transistor decks are.

    prepare lands vctrl, the filter's inner node and nbias on their targets in
    short power-up runs. A trim step moves the filter's charge with its
    target, and each run's own first POWER_UP_STOP then shows where the
    charge landed, which corrects it for the next run.
    """

    # the ring node itself: the sampler's kickback bends tap 0 near the
    # sampling instant, which can add a crossing there
    tap = "v(xdut.p0)"
    hold = ("v(xdut.hold_p)", "v(xdut.hold_n)")
    pfd_ref = "v(xdut.ref)"
    output = "v(ph0)"
    first_edge = FIRST_REF_POWERED

    def __init__(self, corner):
        super().__init__(corner)
        self.target = None       # TRANSISTOR_NODES after power-up
        self.charge = None       # and their charge at t = 0

    def vectors(self, closed):
        return list(dict.fromkeys(super().vectors(closed) + list(TRANSISTOR_NODES)))

    def prepare(self, band, vctrl, log):
        self.target = np.array([vctrl, vctrl, nbias_operating_point(self.corner)])
        self.charge = power_up_start(self.corner, band, self.target, log=log,
                                     name="whole_powerup")

    def moved(self, vctrl):
        shift = np.array([1.0, 1.0, 0.0]) * (vctrl - self.target[0])
        return self.target + shift, self.charge + shift

    def deck(self, band, vctrl, controls, ref_edges, stop, record):
        if self.charge is None:
            raise SimulationError("the whole loop's power-up start is not prepared")
        charge = self.moved(vctrl)[1]
        ss_on = cp_on = None
        if controls["ss_en"]:
            ss_on = ref_edges[0] - SS_ENABLE_EARLY
            cp_on = ref_edges[0] + CP_ENABLE_DELAY
        return transistor_deck(self.corner, band, charge, ref_edges, ss_on, cp_on, stop,
                               record)

    def landed(self, wave, vctrl, log):
        target, charge = self.moved(vctrl)
        miss = landing_at(wave, TRANSISTOR_NODES, POWER_UP_STOP) - target
        log("power-up landing " + " ".join(f"{value * 1e6:+.1f}" for value in miss)
            + " uV off")
        self.target, self.charge = target, charge - miss
        return bool(np.all(np.abs(miss) < START_TOLERANCE))


def trim(loop, corner, band, vctrl, log, gain=KVCO_GUESS):
    """Open-loop runs of the loop netlist until the ring is within TRIM_TOLERANCE.

    From the second run on, the reference edges step across the guessed lock
    point. They are placed on the previous run's tap edges, stretched to the
    target frequency, which is close enough for a probe that only has to
    reach into the sampler's linear range. The converged run then also gives
    the tap-to-reference offset at which the held difference is zero.
    """
    vdd = corner.vdd
    level = vdd / 2
    low, high = control_range(vdd)
    history = []
    previous = None
    loop.prepare(band, vctrl, log)
    for attempt in range(TRIM_RUNS):
        if previous is None:
            ref_edges = loop.first_edge + T_REF * np.arange(2)
            stop = FIRST_TRIM_TIME
        else:
            ref_edges = probe_marks(previous, history[-1][1] / F_OUT, loop.first_edge)
            stop = ref_edges[-1] + 0.75 * T_REF
        deck = loop.deck(band, vctrl, OPEN_LOOP, ref_edges, stop, loop.vectors(False))
        wave = run_deck(corner, f"trim{attempt}", deck).wave()
        t = wave["time"]
        tap_edges = measure.crossings(t, wave[loop.tap], level, "rise")
        f = measure.frequency(tap_edges, start=TRIM_FROM)
        history.append((vctrl, f))
        log(f"trim run {attempt}: vctrl {vctrl:.6f} V, {f / 1e9:.6f} GHz")
        landed = loop.landed(wave, vctrl, log)
        converged = abs(f / F_OUT - 1) < TRIM_TOLERANCE
        if converged and landed and previous is not None:
            ref_marks = measure.crossings(t, wave["v(ref_in)"], level, "rise")[1:ref_edges.size]
            held = held_after(wave, loop.hold, ref_marks)
            zero = lock.lock_point_linear(measure.nearest_offsets(tap_edges, ref_marks), held)
            div_edges = measure.crossings(t, wave["v(div)"], level, "rise")
            return vctrl, f, tap_edges, div_edges, zero, history
        if not converged:
            if len(history) >= 2 and history[-1][0] != history[-2][0]:
                (v0, f0), (v1, f1) = history[-2], history[-1]
                gain = (f1 - f0) / (v1 - v0)
            if gain <= 0:
                raise SimulationError(f"ring frequency does not rise with vctrl ({gain:g} Hz/V)")
            vctrl = vctrl + (F_OUT - f) / gain
            if not low <= vctrl <= high:
                raise SimulationError(f"band {band} needs vctrl {vctrl:.3f} V, "
                                      "outside the control range")
        previous = tap_edges
    raise SimulationError(f"preset trim did not converge in {TRIM_RUNS} runs: {history}")


def probe_marks(previous, scale, earliest):
    """Reference edges stepped across the guessed lock point, none before earliest."""
    base = previous[0]
    stretched = base + (previous - base) * scale
    late = stretched[stretched.size // 2:]
    index = np.arange(stretched.size // 2, stretched.size)
    slope, intercept = np.polyfit(index, late, 1)
    needed = PROBE_OFFSETS.size * N_DIV + 2 * N_DIV
    extended = np.concatenate([stretched, intercept + slope * np.arange(stretched.size,
                                                                          stretched.size + needed)])
    first = np.searchsorted(extended, earliest + SAMPLE_DELAY_GUESS + PROBE_OFFSETS.max())
    picks = extended[first + N_DIV * np.arange(PROBE_OFFSETS.size)]
    return picks - SAMPLE_DELAY_GUESS - PROBE_OFFSETS


def closed_edges(tap_edges, zero, div_edges, count, earliest):
    """Reference edges START_ERROR ahead of the tap's lock point, nearest div.

    The ring lags the sampler's lock point by START_ERROR, and the chosen tap
    edge is the one nearest the first div edge, so the helper's PFD starts
    inside its guard zone.
    """
    usable = tap_edges[tap_edges - zero - START_ERROR >= earliest]
    first_div = div_edges[div_edges >= usable[0]]
    if first_div.size == 0:
        raise SimulationError("div did not toggle in the trim run")
    start = usable[np.argmin(np.abs(usable - first_div[0]))]
    start_edge = start - zero - START_ERROR
    return start_edge + T_REF * np.arange(count)


def close_loop(corner, loop, band, vctrl, gain, log, started, linear_range):
    """Trim, then the closed run with its window and reference step, judged."""
    vctrl, f, tap_edges, div_edges, zero, history = trim(loop, corner, band, vctrl, log, gain)
    cycles = WHOLE_SETTLE_CYCLES + WHOLE_WINDOW_CYCLES + AFTER_STEP_CYCLES
    ref_edges = closed_edges(tap_edges, zero, div_edges, cycles, loop.first_edge)
    step_index = WHOLE_SETTLE_CYCLES + WHOLE_WINDOW_CYCLES
    ref_edges[step_index:] += REFERENCE_STEP
    stop = ref_edges[-1] + 0.75 * T_REF
    deck = loop.deck(band, vctrl, SUBSAMPLING, ref_edges, stop, loop.vectors(True))
    result = run_deck(corner, "closed", deck)
    return judge_closed(corner, loop, result, ref_edges, step_index, band, vctrl, f,
                        history, started, linear_range)


def judge_closed(corner, loop, result, ref_edges, step_index, band, vctrl, f, history, started,
                 linear_range):
    vdd = corner.vdd
    level = vdd / 2
    wave = result.wave()
    t = wave["time"]
    ref_marks = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    if ref_marks.size != ref_edges.size:
        raise MeasurementError(f"{ref_marks.size} reference edges seen, {ref_edges.size} placed")
    tap_edges = measure.crossings(t, wave[loop.tap], level, "rise")
    held = held_after(wave, loop.hold, ref_marks)
    window = slice(WHOLE_SETTLE_CYCLES, WHOLE_SETTLE_CYCLES + WHOLE_WINDOW_CYCLES)
    start, stop = ref_marks[window.start], ref_marks[window.stop]
    inside = (t >= start) & (t <= stop)
    vctrl_wave = wave["v(vctrl)"][inside]
    report = lock.judge(ref_marks, tap_edges, held, vctrl_wave.min(), vctrl_wave.max(),
                        control_range(vdd), window, linear_range * 1e12, step_index,
                        AFTER_STEP_CYCLES)

    out_edges = measure.crossings(t, wave[loop.output], level, "rise")
    out_edges = out_edges[(out_edges >= start) & (out_edges < stop)]
    spur = measure.reference_spur_dbc(out_edges, N_DIV, F_OUT)
    power = measure.supply_power(t, wave[loop.supply], vdd, start, stop)

    pfd_ref = measure.crossings(t, wave[loop.pfd_ref], level, "rise")
    div_edges = measure.crossings(t, wave["v(div)"], level, "rise")
    path = measure.nearest_offsets(div_edges, pfd_ref[(pfd_ref >= start) & (pfd_ref < stop)])
    log("closed run: phase error (ps) " + " ".join(f"{value:.2f}" for value in report.errors_ps)
        + f", reference {REFERENCE_STEP * 1e12:g} ps late from edge {step_index}; p0 rise "
        f"at the lock point {report.offset_ps:.2f} ps after ref_in, window edges "
        f"{window.start} to {window.stop - 1}")

    return {
        "locked": report.locked,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "preset_residual_pct": (f / F_OUT - 1) * 100,
        "initial_error_ps": report.errors_ps[0],
        "error_mean_ps": report.error_mean_ps,
        "error_spread_ps": report.error_spread_ps,
        "settled_after_step": report.settled_after_step,
        "cycle_counts_ok": report.counts_ok,
        "path_offset_ps": float(np.mean(path)) * 1e12,
        "band": band,
        "vctrl_preset_v": vctrl,
        "vctrl_lock_v": float(np.mean(vctrl_wave)),
        "trim_runs": len(history),
        "loop_seconds": time.time() - started,
    }


def run_whole(corner):
    """The whole transistor loop in one run: trim, settle, window and a reference step."""
    from krasp.model.fit import fit_sub_sampling
    started = time.time()
    cpu_start = children_cpu()
    linear_range = fit_sub_sampling(corner, log=log)["linear_range"]
    ring = choose_band(corner)
    log(f"band {ring.band}, ring alone at 4.0 GHz with vctrl {ring.vctrl:.5f} V, "
        f"{ring.kvco / 1e9:.3f} GHz/V; sampler linear range {linear_range * 1e12:.2f} ps")
    figures = close_loop(corner, WholeLoop(corner), ring.band, ring.vctrl, ring.kvco, log,
                         started, linear_range)
    figures["linear_range_ps"] = linear_range * 1e12
    figures["cpu_seconds"] = children_cpu() - cpu_start
    return figures


def main(argv=None):
    from krasp.bench import format_figure
    from krasp.spice import corner_from_env
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["whole"]:
        print("usage: python3 -m krasp.benches.loop whole", file=sys.stderr)
        return 2
    try:
        figures = run_whole(corner_from_env())
    except (SimulationError, MeasurementError) as exc:
        print(f"loop whole: {exc}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    return 0 if all(math.isfinite(value) for value in figures.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
