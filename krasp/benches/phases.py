"""Phases bench: spacing of the ten buffered phases at 4.0 GHz over 30 mismatch seeds, no trim."""

import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

from krasp import phasemeas, ringfit, spice
from krasp.benches import ring
from krasp.measure import MeasurementError, crossings
from krasp.mismatch import SIGMA, Mismatch, read_subckts
from krasp.spice import WORKERS, SimulationError, preamble, wrdata_lines

FIGURES = ["spacing_error_ps", "worst_seed", "spacing_mean_ps", "spacing_sigma_ps",
           "duty_error_pct", "nominal_spacing_error_ps", "nominal_band", "band_min", "band_max",
           "vctrl_min_v", "vctrl_max_v", "frequency_error_max_ppm", "seeds", "sigma_mv_one_fin",
           "seeds_out_of_reach", "frequency_runs", "spacing_runs", "runs"]
# figures over every seed, left out when a seed is out of reach
SEED_FIGURES = ["spacing_error_ps", "worst_seed", "spacing_mean_ps", "spacing_sigma_ps",
                "duty_error_pct", "band_min", "band_max", "vctrl_min_v", "vctrl_max_v",
                "frequency_error_max_ppm"]

SEEDS = range(1, 31)
F_OUT = 4.0e9
T_OUT = 1 / F_OUT
NOMINAL_SPACING = T_OUT / phasemeas.PHASES
BANDS = 32
STEP = "2p"
RAMP = 20e-12
CONTROL_MARGIN = 0.2          # V, the control range is 0.2 V to VDD - 0.2 V
# The direct operating-point iteration runs to itl1 and fails on these decks before gmin
# stepping finds the point, which cost 2.2 of every run's 2.5 s of operating point at ff.
OPTIONS = "method=trap noopiter"
# The operating point fails now and then at ff, -40 C (seed 4 stopped with "timestep too
# small" at xbias.enb), as in the ring bench, whose guesses for nbias are tried in turn.
# Seed 29 at ff failed at every guess while .ic held all ten phases against the
# inverters, and converged with p0 alone held; that start comes last.
STARTS = ("half", "p0")

# BAND TABLE
# ring without mismatch, bands stepped at vctrl = VDD/2
TABLE_RUNS = 4
TABLE_FIRST = 0.55e-9
TABLE_HOLD = 0.45e-9
TABLE_START_SETTLE = 0.3e-9
TABLE_SETTLE = 0.2e-9
TABLE_EDGES = 4               # band 0 gives about five edges in a 0.25 ns window

# PROBE
# a short run in the nominal band guesses the seed's band before its frequency run
PROBE_RUN = 0.35e-9
PROBE_START = 0.1e-9
PROBE_EDGES = 6

# FREQUENCY RUN
# VDD/2 for the band search, then a second level near the predicted vctrl for 4.0 GHz
FREQUENCY_STEP = 0.55e-9
FREQUENCY_WINDOW = 0.35e-9    # one whole period down to about 3.1 GHz
FREQUENCY_SETTLE = 0.3e-9     # after the step
FREQUENCY_RUNS = 3
SLOPE_GUESS = 2.5e9           # Hz/V, places the nominal ring's second level only
SECOND_LEVEL_MIN = 0.03       # V from VDD/2, so that the secant is well apart
SECANT_MIN = 2e-3             # V between the two points of a correction

# SPACING RUN
# The halves of the ring settle within about a cycle: read from 0.2 ns, the worst seed at
# ff (seed 10) lies within 0.01 ps of its read from 3 ns.
SETTLE = 0.3e-9
CYCLES = 4
HOLD = (CYCLES + 1.2) * T_OUT   # the first p0 edge, then CYCLES whole periods of every phase
TOLERANCE = 2e-3              # of 4.0 GHz, 0.05 ps on a spacing
SPACING_RUNS = 3

PHASE_NODES = [f"p{k}" for k in range(phasemeas.PHASES)]
OUT_NODES = [f"ph{k}" for k in range(phasemeas.PHASES)]


def subckts(corner):
    """The listed cells from the corner's netlist, with the ring and lane load above them."""
    return read_subckts([corner.netlist, spice.CIRCUITS / "ring.sp",
                         spice.BENCHES / "lane_load.sp"])


def names(cells, seed):
    """Subcircuit of every instance: the plain cells, or per-instance copies for a seed."""
    if seed is None:
        plain = {"xbias": "bias", "xring": "ring"}
        for k in range(phasemeas.PHASES):
            plain.update({f"xtap{k}": "tap_buffer", f"xphase{k}": "phase_buffer",
                          f"xlane{k}": "lane_load"})
        return plain, ""
    draw = Mismatch(cells, seed, SIGMA)
    copies = {"xbias": draw.copy("bias", "xbias"), "xring": draw.copy("ring", "xring")}
    for k in range(phasemeas.PHASES):
        for instance, cell in ((f"xtap{k}", "tap_buffer"), (f"xphase{k}", "phase_buffer"),
                               (f"xlane{k}", "lane_load")):
            copies[instance] = draw.copy(cell, instance)
    return copies, draw.text()


def deck(corner, cells, seed, bands, vctrl, stop, record, guess=ring.BIAS_GUESSES[0],
         start_mode="half"):
    """bands: one code, or a list stepped as the table's staircase; vctrl: a level, or two
    levels with the step at FREQUENCY_STEP."""
    instances, definitions = names(cells, seed)
    vdd = corner.vdd
    lines = [f"* phases, seed {seed if seed is not None else 'none'}",
             preamble(corner, includes=["ring.sp", "benches/lane_load.sp"])]
    if definitions:
        lines += ["", "* PER-INSTANCE COPIES WITH DELVTRAND", definitions]
    lines += ["", f".option {OPTIONS}", f".nodeset v(nbias)={guess:g}", "",
              "* SUPPLIES", f"vring vdd_ring 0 {vdd:g}", f"vbuf vdd_buf 0 {vdd:g}",
              f"vlane vdd_lane 0 {vdd:g}", "",
              "* RING AND BIAS",
              f"xbias vdd_ring 0 nbias pbias vdd_ring 0 {instances['xbias']}",
              "xring " + " ".join(PHASE_NODES)
              + f" vctrl band0 band1 band2 band3 band4 nbias vdd_ring 0 {instances['xring']}"]
    if isinstance(vctrl, (list, tuple)):
        lines.append("vctrl vctrl 0 "
                     + ringfit.staircase(list(vctrl), FREQUENCY_STEP, FREQUENCY_STEP, RAMP))
    else:
        lines.append(f"vctrl vctrl 0 {vctrl:.6f}")
    codes = bands if isinstance(bands, (list, tuple)) else [bands]
    for bit in range(5):
        levels = [vdd if (code >> bit) & 1 else 0.0 for code in codes]
        if len(levels) == 1:
            lines.append(f"vband{bit} band{bit} 0 {levels[0]:g}")
        else:
            lines.append(f"vband{bit} band{bit} 0 "
                         + ringfit.staircase(levels, TABLE_FIRST, TABLE_HOLD, RAMP))
    lines += ["", "* TAPS, PHASE BUFFERS AND LANE LOADS"]
    for k, node in enumerate(PHASE_NODES):
        lines += [f"xtap{k} {node} tap{k} vdd_buf 0 {instances[f'xtap{k}']}",
                  f"xphase{k} {node} ph{k} vdd_buf 0 {instances[f'xphase{k}']}",
                  f"xlane{k} ph{k} vdd_lane 0 {instances[f'xlane{k}']}"]
    if start_mode == "half":
        start = " ".join(f"v({node})={vdd:g}" if k < 5 else f"v({node})=0"
                         for k, node in enumerate(PHASE_NODES))
    else:
        start = f"v({PHASE_NODES[0]})={vdd:g}"
    lines += ["", f".ic {start}", "", ".control", f"tran {STEP} {stop:.6g} 0 {STEP}",
              *wrdata_lines("wave.txt", [f"v({node})" for node in record]), ".endc", ".end"]
    return "\n".join(lines)


# A seed whose start failed at every guess fails it again in its later runs (seed 25 at
# ff: twelve failed operating points of about 11 s each), so each seed's later runs begin with
# the start that last worked for it. A seed's runs follow one another, so the order is fixed;
# the ring without mismatch (seed None), whose table runs go side by side, keeps STARTS.
_WORKED = {}


def run_guessed(corner, name, *args):
    """Run deck(corner, *args) through the ring bench's bias guesses, for each start in turn,
    the seed's last working start first. args[1] is the seed."""
    seed = args[1]
    first = _WORKED.get(seed, STARTS[0])
    for start_mode in sorted(STARTS, key=lambda mode: mode != first):
        try:
            result = ring.run_guessed(corner, name, lambda guess: deck(
                corner, *args, guess=guess, start_mode=start_mode))
        except SimulationError as exc:
            failure = exc
            log(f"{name}: run failed at every nbias guess, {start_mode} start")
            continue
        if seed is not None:
            _WORKED[seed] = start_mode
        return result
    raise failure


def merged_frequencies(result, vdd, spans, min_edges):
    """Frequencies from a line through the merged edges, for the ring without mismatch or
    for a guess."""
    wave = result.wave()
    phases = [wave[f"v({node})"] for node in PHASE_NODES]
    try:
        return [ringfit.ring_frequency(wave["time"], phases, vdd / 2, start, stop, min_edges)
                for start, stop in spans]
    except MeasurementError as exc:
        raise SimulationError(f"{result.name}: {exc}") from exc


def rising_edges(result, nodes, level):
    wave = result.wave()
    try:
        return wave, [crossings(wave["time"], wave[f"v({node})"], level, "rise")
                      for node in nodes]
    except MeasurementError as exc:
        raise SimulationError(f"{result.name}: {exc}") from exc


def frequency(name, rises, start, stop, min_periods=3):
    """Frequency from whole periods, which unequal spacings under mismatch do not bias."""
    try:
        return 1.0 / phasemeas.ring_period(rises, start, stop, min_periods)
    except MeasurementError as exc:
        raise SimulationError(f"{name}: {exc}") from exc


def control_range(corner):
    return CONTROL_MARGIN, corner.vdd - CONTROL_MARGIN


def log(message):
    print(message, file=sys.stderr, flush=True)


# BAND TABLE AND BAND SEARCH

def band_table(corner, cells):
    """Frequency of every band at vctrl = VDD/2, ring without mismatch."""
    per_run = BANDS // TABLE_RUNS
    groups = [list(range(start, start + per_run)) for start in range(0, BANDS, per_run)]
    stop = TABLE_FIRST + TABLE_HOLD * (per_run - 1)
    spans = ringfit.staircase_windows(per_run, TABLE_FIRST, TABLE_HOLD, TABLE_START_SETTLE,
                                      TABLE_SETTLE)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_guessed, corner, f"table_{group[0]:02d}", cells, None, group,
                               corner.vdd / 2, stop, PHASE_NODES) for group in groups]
        results = [future.result() for future in futures]
    table = {}
    for group, result in zip(groups, results):
        table.update(zip(group, merged_frequencies(result, corner.vdd, spans, TABLE_EDGES)))
    return table


def search_band(table, scale, target=F_OUT):
    """Band the sequencer's search would keep for a ring scale times the table's."""
    return ringfit.nearest_band({band: freq * scale for band, freq in table.items()}, target)


def probe(corner, cells, seed, band):
    """The seed's frequency in band at VDD/2, read early, against the same read of the
    ring without mismatch."""
    result = run_guessed(corner, f"seed{seed:02d}_probe", cells, seed, band, corner.vdd / 2,
                         PROBE_RUN, PHASE_NODES)
    return merged_frequencies(result, corner.vdd, [(PROBE_START, PROBE_RUN)], PROBE_EDGES)[0]


# SEED RECORD

@dataclass
class Seed:
    tag: str
    band: int = -1
    vctrl: float = float("nan")
    frequency: float = float("nan")
    gaps: np.ndarray = None    # s, CYCLES x 10
    duty: np.ndarray = None    # duty error of each phase, fraction
    probe_runs: int = 0
    frequency_runs: int = 0
    spacing_runs: int = 0
    slope: float = float("nan")   # Hz/V, secant of the frequency run in the kept band
    out_of_reach: str = ""
    points: list = field(default_factory=list)   # (vctrl, frequency) in the kept band

    @property
    def worst(self):
        return phasemeas.worst_deviation(self.gaps, NOMINAL_SPACING)[0]

    @property
    def runs(self):
        return self.probe_runs + self.frequency_runs + self.spacing_runs


# FREQUENCY RUN

def second_level(corner, frequency_mid, slope):
    """Second vctrl level: the predicted vctrl for 4.0 GHz inside the control range, at
    least SECOND_LEVEL_MIN from VDD/2."""
    low, high = control_range(corner)
    mid = corner.vdd / 2
    offset = (F_OUT - frequency_mid) / slope
    if abs(offset) < SECOND_LEVEL_MIN:
        offset = SECOND_LEVEL_MIN if offset >= 0 else -SECOND_LEVEL_MIN
    return float(np.clip(mid + offset, low, high))


def frequency_run(corner, cells, seed, band, second, record):
    record.frequency_runs += 1
    levels = [corner.vdd / 2, second]
    stop = FREQUENCY_STEP + FREQUENCY_SETTLE + FREQUENCY_WINDOW
    name = f"{record.tag}_frequency_b{band:02d}"
    result = run_guessed(corner, name, cells, seed, band, levels, stop, PHASE_NODES)
    _, rises = rising_edges(result, PHASE_NODES, corner.vdd / 2)
    return (frequency(name, rises, FREQUENCY_STEP - FREQUENCY_WINDOW, FREQUENCY_STEP, 1),
            frequency(name, rises, stop - FREQUENCY_WINDOW, stop, 1))


def find_band(corner, cells, table, seed, band, scale, slope, record, settled=1.0):
    """Band that the search keeps, and vctrl for 4.0 GHz in it, from frequency runs.

    settled is the ratio of a spacing run's frequency to the frequency run's read at the
    same vctrl, from the ring without mismatch. A band whose vctrl for 4.0 GHz lies
    outside the control range gives way to its neighbour. Returns False, with the reason
    in record, when no band holds 4.0 GHz.
    """
    low, high = control_range(corner)
    mid = corner.vdd / 2
    measured = {}
    forced = False
    for _ in range(FREQUENCY_RUNS):
        second = second_level(corner, scale * table[band], slope)
        f_mid, f_second = frequency_run(corner, cells, seed, band, second, record)
        measured[band] = [(mid, f_mid), (second, f_second)]
        if not forced:
            kept = search_band(table, f_mid / table[band])
            if kept != band:
                if kept not in measured:
                    scale, band = f_mid / table[band], kept
                    continue
                # the search's last step: of two counted bands, the nearer to 4.0 GHz
                band = min((band, kept), key=lambda code: abs(measured[code][0][1] - F_OUT))
        points = measured[band]
        try:
            vctrl = phasemeas.secant_vctrl(points, F_OUT / settled, SECANT_MIN)
        except MeasurementError as exc:
            record.out_of_reach = f"band {band}: {exc}"
            return False
        record.slope = (points[1][1] - points[0][1]) / (points[1][0] - points[0][0])
        if low <= vctrl <= high:
            record.band, record.vctrl = band, vctrl
            record.points = [(level, measured_frequency * settled)
                             for level, measured_frequency in points]
            return True
        neighbour = band + (1 if vctrl > high else -1)
        reason = (f"band {band} needs vctrl {vctrl:.3f} V for 4.0 GHz, outside "
                  f"{low:.3f}..{high:.3f} V")
        if forced or not 0 <= neighbour < BANDS:
            record.out_of_reach = reason
            return False
        log(f"{record.tag}: {reason}, band {neighbour} instead")
        forced = True
        scale = f_mid / table[band]
        band = neighbour
    record.out_of_reach = f"no band settled after {FREQUENCY_RUNS} frequency runs"
    return False


# SPACING RUN

def spacing(corner, cells, seed, record):
    """Spacing runs at a fixed vctrl, corrected along the secant of the last two runs until
    the ring is within TOLERANCE of 4.0 GHz."""
    low, high = control_range(corner)
    level = corner.vdd / 2
    stop = SETTLE + HOLD
    vctrl = record.vctrl
    for attempt in range(SPACING_RUNS):
        record.spacing_runs += 1
        name = f"{record.tag}_spacing{attempt}"
        result = run_guessed(corner, name, cells, seed, record.band, vctrl, stop,
                             PHASE_NODES + OUT_NODES)
        wave, rises = rising_edges(result, PHASE_NODES, level)
        measured = frequency(name, rises, SETTLE, stop)
        record.points.append((vctrl, measured))
        if abs(measured / F_OUT - 1) <= TOLERANCE:
            try:
                _, outputs = rising_edges(result, OUT_NODES, level)
                table, following = phasemeas.cycle_edges(outputs, SETTLE, CYCLES)
                record.duty = phasemeas.duty_errors(
                    wave["time"], [wave[f"v({node})"] for node in OUT_NODES], level, SETTLE,
                    CYCLES)
            except MeasurementError as exc:
                raise SimulationError(f"{name}: {exc}") from exc
            record.gaps = phasemeas.spacings(table, following)
            record.vctrl, record.frequency = vctrl, measured
            return True
        try:
            wanted = phasemeas.secant_vctrl(record.points, F_OUT, SECANT_MIN)
        except MeasurementError as exc:
            record.out_of_reach = f"band {record.band}: {exc}"
            return False
        clipped = float(np.clip(wanted, low, high))
        if clipped == vctrl:
            break
        vctrl = clipped
    record.out_of_reach = (f"band {record.band}: ring {measured / F_OUT * 100 - 100:+.3f} % off "
                           f"4.0 GHz at vctrl {record.points[-1][0]:.4f} V after "
                           f"{record.spacing_runs} spacing runs")
    return False


# SEEDS

def nominal(corner, cells, table, band):
    """The ring without mismatch: its frequency run, its spacing runs, the slope, the early
    read for the probes' scale, and the ratio of settled to early frequency."""
    record = Seed("nominal")
    if not find_band(corner, cells, table, None, band, 1.0, SLOPE_GUESS, record):
        raise SimulationError(f"ring without mismatch: {record.out_of_reach}")
    result = spice.Result(f"nominal_frequency_b{band:02d}",
                          corner.rundir / f"nominal_frequency_b{band:02d}", {}, "")
    reference = merged_frequencies(result, corner.vdd, [(PROBE_START, PROBE_RUN)],
                                   PROBE_EDGES)[0]
    (low, f_low), (high, f_high) = record.points[:2]
    if not spacing(corner, cells, None, record):
        raise SimulationError(f"ring without mismatch: {record.out_of_reach}")
    # the control nodes still move after the frequency run's reads, alike in every seed
    first, measured = record.points[2]
    settled = measured / (f_low + (f_high - f_low) * (first - low) / (high - low))
    return record, reference, settled


def one_seed(corner, cells, table, reference, slope, settled, seed, guess):
    record = Seed(f"seed{seed:02d}", probe_runs=1)
    scale = guess / reference
    band = search_band(table, scale)
    if find_band(corner, cells, table, seed, band, scale, slope, record, settled):
        spacing(corner, cells, seed, record)
    return record


def summary(record):
    if record.out_of_reach:
        return f"{record.tag}: OUT OF REACH, {record.out_of_reach} ({record.runs} runs)"
    return (f"{record.tag}: band {record.band}, vctrl {record.vctrl:.4f} V, "
            f"{(record.frequency / F_OUT - 1) * 1e6:+.0f} ppm, worst spacing error "
            f"{record.worst * 1e12:+.3f} ps, duty error {np.max(np.abs(record.duty)) * 100:.2f} %, "
            f"{record.frequency_runs} frequency and {record.spacing_runs} spacing runs")


def run(corner):
    cells = subckts(corner)
    table = band_table(corner, cells)
    nominal_band = search_band(table, 1.0)
    log("band table at VDD/2 without mismatch (GHz): "
        + ", ".join(f"{band} {freq / 1e9:.3f}" for band, freq in sorted(table.items())))

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        first = pool.submit(nominal, corner, cells, table, nominal_band)
        probes = {seed: pool.submit(probe, corner, cells, seed, nominal_band) for seed in SEEDS}
        without, reference, settled = first.result()
        slope = without.slope
        log(f"without mismatch: band {without.band}, {slope / 1e9:.3f} GHz/V, early read "
            f"{reference / 1e9:.4f} GHz, spacing run against frequency run {settled:.5f}")
        guesses = {seed: future.result() for seed, future in probes.items()}
        futures = {seed: pool.submit(one_seed, corner, cells, table, reference, slope, settled,
                                     seed, guesses[seed]) for seed in SEEDS}
        seeds = {seed: future.result() for seed, future in futures.items()}
    out = [seed for seed in SEEDS if seeds[seed].out_of_reach]
    if out:
        log(f"{len(out)} of {len(SEEDS)} seeds cannot reach 4.0 GHz within "
            f"{TOLERANCE * 100:.1f} %: " + ", ".join(str(seed) for seed in out)
            + "; left out: " + ", ".join(SEED_FIGURES))
    log(summary(without))
    for seed in SEEDS:
        log(summary(seeds[seed]))

    figures = {
        "nominal_spacing_error_ps": abs(without.worst) * 1e12,
        "nominal_band": float(without.band),
        "seeds": float(len(SEEDS)),
        "sigma_mv_one_fin": SIGMA * 1e3,
        "seeds_out_of_reach": float(len(out)),
        "frequency_runs": float(sum(record.frequency_runs for record in seeds.values())),
        "spacing_runs": float(sum(record.spacing_runs for record in seeds.values())),
        "runs": float(TABLE_RUNS + without.runs
                      + sum(record.runs for record in seeds.values())),
    }
    if out:
        # a seed left out would leave the worst unknown, so no figure over the seeds is given
        return figures

    worst = {seed: record.worst for seed, record in seeds.items()}
    try:
        worst_seed = phasemeas.worst_seed(worst)
    except MeasurementError as exc:
        raise SimulationError(str(exc)) from exc
    # each seed's spacings, averaged over its cycles, make the spread
    means = np.array([record.gaps.mean(axis=0) for record in seeds.values()])
    figures.update({
        "spacing_error_ps": abs(worst[worst_seed]) * 1e12,
        "worst_seed": float(worst_seed),
        "spacing_mean_ps": float(np.mean(means)) * 1e12,
        "spacing_sigma_ps": float(np.std(means)) * 1e12,
        "duty_error_pct": max(float(np.max(np.abs(record.duty))) for record in seeds.values())
        * 100,
        "band_min": float(min(record.band for record in seeds.values())),
        "band_max": float(max(record.band for record in seeds.values())),
        "vctrl_min_v": min(record.vctrl for record in seeds.values()),
        "vctrl_max_v": max(record.vctrl for record in seeds.values()),
        "frequency_error_max_ppm": max(abs(record.frequency / F_OUT - 1)
                                       for record in seeds.values()) * 1e6,
    })
    return figures
