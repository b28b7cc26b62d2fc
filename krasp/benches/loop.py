"""Closed loop in sub-sampling mode: preset trim, lock, window and a reference step."""

import os
import sys
import time

import numpy as np

from krasp import lock, measure
from krasp.measure import MeasurementError
from krasp.spice import BENCHES, SimulationError, preamble, run as run_deck, wrdata_lines

FIGURES = ["locked", "spur_dbc", "power_mw", "preset_residual_pct", "initial_error_ps",
           "error_mean_ps", "error_spread_ps", "settled_after_step", "cycle_counts_ok",
           "path_offset_ps", "band", "vctrl_preset_v", "vctrl_lock_v", "trim_runs",
           "loop_seconds"]

F_OUT = 4.0e9
N_DIV = 16
T_REF = N_DIV / F_OUT

START_ERROR = 6e-12          # ring lags the sampler's lock point at t = 0
REFERENCE_STEP = 6e-12
SETTLE_CYCLES = 12
WINDOW_CYCLES = 20
AFTER_STEP_CYCLES = 20
LEAD_IN = 2e-9               # first reference edge no earlier than this

FIRST_TRIM_TIME = 12e-9
TRIM_FROM = 4e-9             # frequency read from here to the end
TRIM_TOLERANCE = 5e-5        # 0.005 %
TRIM_RUNS = 6
KVCO_GUESS = 2.5e9           # Hz/V, replaced by the secant after two runs
# the first probe edge only warms the sampler up and is not fitted
PROBE_OFFSETS = np.concatenate([[0.0], np.arange(-20e-12, 21e-12, 10e-12)])
SAMPLE_DELAY_GUESS = 13e-12  # ref_in to the lock point of p0, refined by the probe
HOLD_READ = 1.5e-9           # held difference read this long after each edge

MAX_STEP = 2e-12
BAND_RUN = 3e-9
NBIAS_GUESS = 0.38           # helps the operating point of the bias
RING_TRIM_RUNS = 5
RING_TRIM_TOLERANCE = 2e-4
EDGE = 20e-12                # reference rise and fall, 10 to 90 %
# tanh(k sin) edge: 10 to 90 % of the swing in EDGE
EDGE_SHARPNESS = 2 * np.arctanh(0.8) * T_REF / (2 * np.pi * EDGE)
SWITCH = 100e-12             # time constant of the shift and gate steps
REF_SOURCE_OHMS = 100

SUBSAMPLING = {"ss_en": 1, "cp_en": 1, "dz_en": 1, "dz": 15, "preset_en": 0, "en": 1}
OPEN_LOOP = {"ss_en": 0, "cp_en": 0, "dz_en": 1, "dz": 15, "preset_en": 0, "en": 1}


def control_range(vdd):
    return (0.2, vdd - 0.2)


def reference_expression(edges, vdd):
    """A square wave with tanh edges, rising at each of the given times.

    The shape has no breakpoints: a PWL corner that fell on a ring edge
    stopped ngspice with a vanishing time step. The wave is held low before
    the first edge, and each edge's shift from the regular grid is switched
    in a quarter period ahead of it, on the low plateau.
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
    return f"{vdd:g}*{wave}*{gate}"


def control_sources(controls, band, vdd):
    lines = []
    bits = {f"band{k}": (band >> k) & 1 for k in range(5)}
    bits.update({f"dz{k}": (controls["dz"] >> k) & 1 for k in range(4)})
    for name in ("en", "ss_en", "cp_en", "dz_en", "preset_en"):
        bits[name] = controls[name]
    for name, bit in bits.items():
        lines.append(f"v_{name} {name} 0 {vdd if bit else 0:g}")
    return lines


# TRANSISTOR DECK

class LoopDeck:
    """Probe names of a loop deck and the vectors that the measurements read."""

    tap = pfd_ref = output = None
    hold = ()
    supply = "i(vdd)"

    def __init__(self, corner):
        self.corner = corner

    def vectors(self, closed):
        vectors = [self.tap, "v(ref_in)", *self.hold, "v(div)", "v(vctrl)"]
        if closed:
            vectors += [self.pfd_ref, self.output, self.supply]
        return list(dict.fromkeys(vectors))


class TransistorLoop(LoopDeck):
    includes = ["ring.sp", "divider.sp", "krasp_analog.sp", BENCHES / "lane_load.sp"]
    # the ring node itself: the sampler's kickback bends tap 0 near the
    # sampling instant, which can add a crossing there
    tap = "v(xdut.p0)"
    hold = ("v(xdut.hold_p)", "v(xdut.hold_n)")
    pfd_ref = "v(xdut.ref)"
    output = "v(ph0)"

    def __init__(self, corner):
        super().__init__(corner)
        from krasp import divmeas
        self.divider_ic = divmeas.divider_ic
        self.ring_ic = ring_ic

    def deck(self, band, vctrl, controls, ref_edges, stop, record):
        vdd = self.corner.vdd
        lines = [f"* krasp loop band {band}", preamble(self.corner, includes=self.includes),
                 f"vdd vdd 0 {vdd:g}", f"vlane vdd_lane 0 {vdd:g}"]
        lines += control_sources(controls, band, vdd)
        lines.append(f"bref ref_src 0 v={{{reference_expression(ref_edges, vdd)}}}")
        lines.append(f"rref ref_src ref_in {REF_SOURCE_OHMS}")
        phases = " ".join(f"ph{k}" for k in range(10))
        lines.append(f"xdut ref_in en band0 band1 band2 band3 band4 dz0 dz1 dz2 dz3 dz_en "
                     f"ss_en cp_en preset_en {phases} div vctrl vdd 0 krasp_analog")
        for k in range(10):
            lines.append(f"xlane{k} ph{k} vdd_lane 0 lane_load_merged")
        ic = [f"v(vctrl)={vctrl:.6f}", f"v(xdut.xfilter.vint)={vctrl:.6f}"]
        ic += self.ring_ic("xdut", vdd)
        # boot capacitors charged as after a hold phase, with tap 0 high and tap 5 low
        ic += [f"v(xdut.xsampler.bot_p)={vdd:g}", f"v(xdut.xsampler.top_p)={2 * vdd:g}",
               "v(xdut.xsampler.bot_n)=0", f"v(xdut.xsampler.top_n)={vdd:g}"]
        lines.append(".ic " + " ".join(ic))
        lines.append(f".nodeset v(xdut.nbias)={NBIAS_GUESS:g}")
        # tap 3 starts low with this ring snapshot
        lines += self.divider_ic("xdut.xdiv", 0, vdd, input_level=0)
        lines.append(f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p")
        lines += [".control", "run"] + wrdata_lines("wave.txt", record) + [".endc", ".end"]
        return "\n".join(lines)



# MEASUREMENT

def held_after(wave, hold, marks):
    time_axis = wave["time"]
    diff = wave[hold[0]] - wave[hold[1]]
    reads = np.asarray(marks) + HOLD_READ
    if reads[-1] > time_axis[-1]:
        raise MeasurementError("run ends before the last held sample")
    return np.interp(reads, time_axis, diff)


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
    for attempt in range(TRIM_RUNS):
        if previous is None:
            ref_edges = LEAD_IN + T_REF * np.arange(2)
            stop = FIRST_TRIM_TIME
        else:
            ref_edges = probe_marks(previous, history[-1][1] / F_OUT)
            stop = ref_edges[-1] + 0.75 * T_REF
        deck = loop.deck(band, vctrl, OPEN_LOOP, ref_edges, stop, loop.vectors(False))
        wave = run_deck(corner, f"trim{attempt}", deck).wave()
        t = wave["time"]
        tap_edges = measure.crossings(t, wave[loop.tap], level, "rise")
        f = measure.frequency(tap_edges, start=TRIM_FROM)
        history.append((vctrl, f))
        log(f"trim run {attempt}: vctrl {vctrl:.6f} V, {f / 1e9:.6f} GHz")
        converged = abs(f / F_OUT - 1) < TRIM_TOLERANCE
        if converged and previous is not None:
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


def probe_marks(previous, scale):
    """Reference edges stepped across the guessed lock point."""
    base = previous[0]
    stretched = base + (previous - base) * scale
    late = stretched[stretched.size // 2:]
    index = np.arange(stretched.size // 2, stretched.size)
    slope, intercept = np.polyfit(index, late, 1)
    needed = PROBE_OFFSETS.size * N_DIV + 2 * N_DIV
    extended = np.concatenate([stretched, intercept + slope * np.arange(stretched.size,
                                                                          stretched.size + needed)])
    first = np.searchsorted(extended, LEAD_IN + SAMPLE_DELAY_GUESS + PROBE_OFFSETS.max())
    picks = extended[first + N_DIV * np.arange(PROBE_OFFSETS.size)]
    return picks - SAMPLE_DELAY_GUESS - PROBE_OFFSETS


def closed_edges(tap_edges, zero, div_edges, count):
    """Reference edges START_ERROR ahead of the tap's lock point, nearest div.

    The ring lags the sampler's lock point by START_ERROR, and the chosen tap
    edge is the one nearest the first div edge, so the helper's PFD starts
    inside its guard zone.
    """
    usable = tap_edges[tap_edges - zero - START_ERROR >= LEAD_IN]
    first_div = div_edges[div_edges >= usable[0]]
    if first_div.size == 0:
        raise SimulationError("div did not toggle in the trim run")
    start = usable[np.argmin(np.abs(usable - first_div[0]))]
    start_edge = start - zero - START_ERROR
    return start_edge + T_REF * np.arange(count)


def log(message):
    print(message, file=sys.stderr, flush=True)


def run(corner):
    started = time.time()
    allowed = os.environ.get("KRASP_LOOP_CORNERS", "tt").split(",")
    if corner.name not in allowed:
        raise SimulationError(
            f"the whole transistor loop runs at {', '.join(allowed)} in this run; it takes about "
            f"40 minutes a corner on one thread, so {corner.name} runs outside CI by make loop-corners")

    loop = TransistorLoop(corner)
    band, vctrl, gain = choose_band(corner)
    log(f"band {band}, ring alone at 4.0 GHz with vctrl {vctrl:.5f} V, {gain / 1e9:.3f} GHz/V")
    return close_loop(corner, loop, band, vctrl, gain, log, started)


def close_loop(corner, loop, band, vctrl, gain, log, started):
    """Trim, then the closed run with its window and reference step, judged."""
    vctrl, f, tap_edges, div_edges, zero, history = trim(loop, corner, band, vctrl, log, gain)
    cycles = SETTLE_CYCLES + WINDOW_CYCLES + AFTER_STEP_CYCLES
    ref_edges = closed_edges(tap_edges, zero, div_edges, cycles)
    step_index = SETTLE_CYCLES + WINDOW_CYCLES
    ref_edges[step_index:] += REFERENCE_STEP
    stop = ref_edges[-1] + 0.75 * T_REF
    deck = loop.deck(band, vctrl, SUBSAMPLING, ref_edges, stop, loop.vectors(True))
    result = run_deck(corner, "closed", deck)
    return judge_closed(corner, loop, result, ref_edges, step_index, band, vctrl, f,
                        history, started)


def judge_closed(corner, loop, result, ref_edges, step_index, band, vctrl, f, history, started):
    vdd = corner.vdd
    level = vdd / 2
    wave = result.wave()
    t = wave["time"]
    ref_marks = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    if ref_marks.size != ref_edges.size:
        raise MeasurementError(f"{ref_marks.size} reference edges seen, {ref_edges.size} placed")
    tap_edges = measure.crossings(t, wave[loop.tap], level, "rise")
    held = held_after(wave, loop.hold, ref_marks)
    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + WINDOW_CYCLES)
    start, stop = ref_marks[window.start], ref_marks[window.stop]
    inside = (t >= start) & (t <= stop)
    vctrl_wave = wave["v(vctrl)"][inside]
    report = lock.judge(ref_marks, tap_edges, held, vctrl_wave.min(), vctrl_wave.max(),
                        control_range(vdd), window, step_index, AFTER_STEP_CYCLES)

    out_edges = measure.crossings(t, wave[loop.output], level, "rise")
    out_edges = out_edges[(out_edges >= start) & (out_edges < stop)]
    spur = measure.reference_spur_dbc(out_edges, N_DIV, F_OUT)
    power = measure.supply_power(t, wave[loop.supply], vdd, start, stop)

    pfd_ref = measure.crossings(t, wave[loop.pfd_ref], level, "rise")
    div_edges = measure.crossings(t, wave["v(div)"], level, "rise")
    path = measure.nearest_offsets(div_edges, pfd_ref[(pfd_ref >= start) & (pfd_ref < stop)])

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


def ring_ic(prefix, vdd):
    """A snapshot of the running ring: p0 to p2 and p8, p9 high, the rest low."""
    high = {0, 1, 2, 8, 9}
    path = f"{prefix}." if prefix else ""
    return [f"v({path}p{k})={vdd if k in high else 0:g}" for k in range(10)]


def ring_deck(corner, band, vctrl, stop):
    vdd = corner.vdd
    nodes = " ".join(f"p{k}" for k in range(10))
    lines = [f"* ring of the loop, band {band}",
             preamble(corner, includes=["ring.sp", BENCHES / "lane_load.sp"]),
             f"vdd vdd 0 {vdd:g}", f"vlane vdd_lane 0 {vdd:g}", "ven en 0 {vdd}",
             f"vctrl vctrl 0 {vctrl:.6f}",
             *(f"v_band{k} band{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(5)),
             "xbias en nbias pbias vdd 0 bias",
             f"xring {nodes} vctrl band0 band1 band2 band3 band4 nbias vdd 0 ring"]
    for k in range(10):
        lines += [f"xtap{k} p{k} tap{k} vdd 0 tap_buffer", f"xphase{k} p{k} ph{k} vdd 0 phase_buffer",
                  f"xlane{k} ph{k} vdd_lane 0 lane_load_merged"]
    lines.append(".ic " + " ".join(ring_ic("", vdd)))
    lines.append(f".nodeset v(nbias)={NBIAS_GUESS:g}")
    lines.append(f".tran 1p {stop * 1e9:.4f}n 0 1p")
    lines += [".control", "run", *wrdata_lines("wave.txt", ["v(tap0)"]), ".endc", ".end"]
    return "\n".join(lines)


def ring_frequency(corner, band, vctrl, name=None):
    deck = ring_deck(corner, band, vctrl, BAND_RUN)
    wave = run_deck(corner, name or f"band{band}", deck).wave()
    edges = measure.crossings(wave["time"], wave["v(tap0)"], corner.vdd / 2, "rise")
    return measure.frequency(edges, start=BAND_RUN / 2)


def choose_band(corner):
    """Band nearest 4.0 GHz at mid-supply, found as the sequencer's search finds it.

    The ring alone, with its loads, then gives the vctrl for 4.0 GHz in that
    band and the local gain, which start the trim of the loop netlist.
    """
    mid = corner.vdd / 2
    low, high = control_range(corner.vdd)
    seen = {}

    def frequency_of(code):
        if code not in seen:
            seen[code] = ring_frequency(corner, code, mid)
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
    vctrl = mid + (F_OUT - points[0][1]) / KVCO_GUESS
    for _ in range(RING_TRIM_RUNS):
        vctrl = min(max(vctrl, low), high)
        points.append((vctrl, ring_frequency(corner, band, vctrl, f"band{band}_{len(points)}")))
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if v1 == v0 or f1 == f0:
            break
        gain = (f1 - f0) / (v1 - v0)
        if abs(f1 / F_OUT - 1) < RING_TRIM_TOLERANCE:
            return band, v1, gain
        vctrl = v1 + (F_OUT - f1) / gain
    raise SimulationError(f"band {band} does not reach 4.0 GHz inside the control range: {points}")
