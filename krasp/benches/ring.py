"""Ring bench: tuning curves of all bands, drift across temperature, power and the
return of the two halves to antiphase at 4 GHz."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from krasp import ringfit, spice
from krasp.measure import MeasurementError, crossings, supply_power
from krasp.spice import WORKERS, SimulationError, preamble, wrdata_lines

FIGURES = ["fmin_ghz", "fmax_ghz", "overlap_min_pct", "drift_margin_pct", "kvco_ghz_per_v",
           "band_4ghz", "vctrl_4ghz_v", "ring_power_mw", "max_step_pct", "fine_span_min_pct",
           "half_settle_cycles"]

TARGET_GHZ = 4.0
BANDS = 32
POINTS = 5
TEMPS = (-40.0, 125.0)

# vctrl staircase in one 2.15 ns run, the first step also holds the start. The
# coupled halves settle within a cycle, so each step is held 0.4 ns.
FIRST_HOLD = 0.55e-9
HOLD = 0.4e-9
SETTLE = 0.12e-9
START_SETTLE = 0.25e-9
RAMP = 20e-12
STEP = "2p"  # agrees with 1 ps to 0.2 %

# power over whole periods before the kick, then the kick into p0 alone
POWER_RUN = 2.3e-9
POWER_START = 0.6e-9
KICK_START = 1.2e-9
KICK_WIDTH = 125e-12
KICK_CURRENT = 100e-6  # 12.5 fC, a few ps of half offset

# The operating point of this deck fails now and then at ff, -40 C (NaN in
# every node), in a band that moves with any change to the netlist. A failed
# run is repeated with the next guess for the bias node before it counts.
BIAS_GUESSES = (0.38, 0.36, 0.40, 0.34)

PHASE_NODES = [f"p{index}" for index in range(ringfit.PHASES)]
# Band 0 at 0.2 V runs near 2.6 GHz at ss, which leaves about 7 edges in a 0.28 ns
# window; the edges are merged from all phases and fitted by a line, so six are
# enough, as in the model's ring fit.
MIN_EDGES = 6


def control_points(vdd):
    return np.linspace(0.2, vdd - 0.2, POINTS)


def windows():
    """Measurement window of each vctrl step."""
    return ringfit.staircase_windows(POINTS, FIRST_HOLD, HOLD, START_SETTLE, SETTLE)


def staircase(levels):
    return ringfit.staircase(levels, FIRST_HOLD, HOLD, RAMP)


def deck(corner, band, vctrl_source, stop, wire_scale, temp=None, guess=BIAS_GUESSES[0],
         kick=False):
    lines = [preamble(corner, wire_scale=wire_scale, temp=temp,
                      includes=["ring.sp", "benches/lane_load.sp"]),
             ".option method=trap",
             f".nodeset v(nbias)={guess:g}",
             "",
             "* SUPPLIES",
             "vring vdd_ring 0 {vdd}",
             "vbuf vdd_buf 0 {vdd}",
             "vlane vdd_lane 0 {vdd}",
             "",
             "* RING AND BIAS",
             "xbias vdd_ring 0 nbias pbias vdd_ring 0 bias",
             "xring " + " ".join(PHASE_NODES)
             + " vctrl band0 band1 band2 band3 band4 nbias vdd_ring 0 ring",
             f"vctrl vctrl 0 {vctrl_source}"]
    for bit in range(5):
        level = "{vdd}" if (band >> bit) & 1 else "0"
        lines.append(f"vband{bit} band{bit} 0 {level}")
    if kick:
        end = KICK_START + KICK_WIDTH
        lines += ["", "* CHARGE KICK INTO ONE HALF",
                  f"ikick 0 p0 pwl(0 0 {KICK_START:.6g} 0 {KICK_START + 5e-12:.6g} "
                  f"{KICK_CURRENT:g} {end - 5e-12:.6g} {KICK_CURRENT:g} {end:.6g} 0)"]
    lines += ["", "* LOADS"]
    for node in PHASE_NODES:
        lines += [f"xtap_{node} {node} tap_{node} vdd_buf 0 tap_buffer",
                  f"xphase_{node} {node} out_{node} vdd_buf 0 phase_buffer",
                  f"xlane_{node} out_{node} vdd_lane 0 lane_load"]
    # first half high so that the ring starts at once, in the same state every run
    start = " ".join(f"v({node})={corner.vdd:g}" if index < 5 else f"v({node})=0"
                     for index, node in enumerate(PHASE_NODES))
    lines += ["", f".ic {start}", "",
              ".control", f"tran {STEP} {stop:.6g} 0 {STEP}"]
    lines += wrdata_lines("wave.txt", [f"v({node})" for node in PHASE_NODES] + ["i(vring)"])
    lines.append(".endc")
    return "\n".join(lines)


def sweep_job(corner, band, wire_scale, temp=None):
    levels = control_points(corner.vdd)
    stop = FIRST_HOLD + HOLD * (POINTS - 1)
    name = f"band{band:02d}" + ("" if temp is None else f"_t{temp:g}")

    def text(guess):
        return deck(corner, band, staircase(levels), stop, wire_scale, temp, guess)
    return name, text


def run_guessed(corner, name, text):
    """Run a deck built by text(guess), trying the next bias guess after a failure."""
    for guess in BIAS_GUESSES:
        try:
            return spice.run(corner, name, text(guess))
        except SimulationError as exc:
            failure = exc
    raise failure


def run_jobs(corner, jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_guessed, corner, name, text) for name, text in jobs]
        return [future.result() for future in futures]


def curve_from(result, vdd):
    wave = result.wave("wave.txt")
    phases = [wave[f"v({node})"] for node in PHASE_NODES]
    try:
        return np.array([ringfit.ring_frequency(wave["time"], phases, vdd / 2, start, stop,
                                                 MIN_EDGES) / 1e9
                         for start, stop in windows()])
    except MeasurementError as exc:
        raise SimulationError(f"{result.name}: {exc}") from exc


def sweep(corner, cases, wire_scale):
    """cases: (band, temp) pairs, temp None for the corner's own."""
    jobs = [sweep_job(corner, band, wire_scale, temp) for band, temp in cases]
    results = run_jobs(corner, jobs)
    return {case: curve_from(result, corner.vdd) for case, result in zip(cases, results)}


def temperature_curves(corner, nominal, wire_scale):
    """Curves at both temperature ends for every band the search may keep."""
    middle_index = POINTS // 2
    curves = {}
    for temp in TEMPS:
        if temp == corner.temp:
            curves[temp] = nominal
        else:
            curves[temp] = {}
    first = ringfit.nearest_band({band: freq[middle_index] for band, freq in nominal.items()},
                                 TARGET_GHZ)
    wanted = {band for band in range(first - 2, first + 3) if 0 <= band < BANDS}
    for _ in range(BANDS):
        missing = [(band, temp) for temp in TEMPS for band in sorted(wanted - set(curves[temp]))]
        for (band, temp), curve in sweep(corner, missing, wire_scale).items():
            curves[temp][band] = curve
        grown = set(wanted)
        for temp in TEMPS:
            middle = {band: curves[temp][band][middle_index] for band in wanted}
            kept = ringfit.admissible_bands(middle, TARGET_GHZ)
            if kept[0] > 0:
                grown.add(kept[0] - 1)
            if kept[-1] < BANDS - 1:
                grown.add(kept[-1] + 1)
        if grown == wanted:
            return {temp: {band: curves[temp][band] for band in wanted} for temp in TEMPS}
        wanted = grown
    raise SimulationError("band set for the drift check did not settle")


def power_and_settle(corner, band, vctrl, wire_scale):
    """Power over whole periods of p0, then the half settling after a kick into p0."""
    def text(guess):
        return deck(corner, band, f"dc {vctrl:.6g}", POWER_RUN, wire_scale, guess=guess,
                    kick=True)
    result = run_guessed(corner, "power", text)
    wave = result.wave("wave.txt")
    phases = [wave[f"v({node})"] for node in PHASE_NODES]
    try:
        freq = ringfit.ring_frequency(wave["time"], phases, corner.vdd / 2, POWER_START,
                                      KICK_START)
        edges = crossings(wave["time"], wave["v(p0)"], corner.vdd / 2, "rise")
        edges = edges[(edges >= POWER_START) & (edges <= KICK_START)]
        if edges.size < 3:
            raise MeasurementError("too few periods for the power window")
        power = supply_power(wave["time"], wave["i(vring)"], corner.vdd, edges[0], edges[-1])
        times, offsets, keys = ringfit.half_offsets(wave["time"], phases, corner.vdd / 2,
                                                    1 / freq)
        settled = times >= POWER_START
        times, offsets, keys = times[settled], offsets[settled], keys[settled]
        settle = ringfit.half_settle_cycles(times, offsets, keys, KICK_START,
                                            KICK_START + KICK_WIDTH, 1 / freq)
    except MeasurementError as exc:
        raise SimulationError(f"power: {exc}") from exc
    return freq / 1e9, power * 1e3, settle


def run(corner, wire_scale=1.0):
    vctrl = control_points(corner.vdd)
    middle_index = POINTS // 2
    nominal = {band: curve for (band, _), curve in
               sweep(corner, [(band, None) for band in range(BANDS)], wire_scale).items()}
    curves = [nominal[band] for band in range(BANDS)]
    middle = {band: nominal[band][middle_index] for band in range(BANDS)}

    try:
        steps = ringfit.step_pct([middle[band] for band in range(BANDS)])
        band = ringfit.nearest_band(middle, TARGET_GHZ)
        vctrl_4ghz = ringfit.vctrl_for(vctrl, nominal[band], TARGET_GHZ)
        kvco = ringfit.slope_at(vctrl, nominal[band], TARGET_GHZ)
        figures = {
            "fmin_ghz": float(nominal[0][0]),
            "fmax_ghz": float(nominal[BANDS - 1][-1]),
            "overlap_min_pct": ringfit.overlap_min_pct(curves),
            "max_step_pct": float(np.max(steps)),
            "min_step_pct": float(np.min(steps)),
            "fine_span_min_pct": min(ringfit.fine_span_pct(curve) for curve in curves),
            "band_4ghz": float(band),
            "vctrl_4ghz_v": float(vctrl_4ghz),
            "kvco_ghz_per_v": float(kvco),
        }
        drift = ringfit.drift_margin_pct(vctrl, temperature_curves(corner, nominal, wire_scale),
                                         TARGET_GHZ)
    except MeasurementError as exc:
        raise SimulationError(str(exc)) from exc
    figures["drift_margin_pct"] = float(drift[0])
    figures["drift_worst_band"] = float(drift[3])

    power_freq, power, settle = power_and_settle(corner, band, vctrl_4ghz, wire_scale)
    figures["ring_power_mw"] = power
    figures["power_run_ghz"] = power_freq
    figures["half_settle_cycles"] = settle
    return figures
