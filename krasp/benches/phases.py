"""Phases bench: spacing of the ten buffered phases over 30 mismatch seeds, no trim.

The deck holds the bias cell, the ring, all ten tap buffers and phase
buffers, and a full lane load (200 um route and four interpolator inputs) on
every phase buffer. Each seed gives every transistor of every instance its
own delvtrand, drawn at sigma = 25 mV / sqrt(nfin) with numpy's default
generator seeded by the seed number (seeds 1 to 30).

Per seed the ring runs at 4.0 GHz as the loop would hold it: the band is the
one whose frequency at vctrl = VDD/2 lies nearest 4.0 GHz (the sequencer's
search), taken from the band table of the ring without mismatch scaled by the
seed's own frequency in one band, and vctrl is set from a three-point tuning
run in that band and corrected until the ring is within TOLERANCE of 4.0 GHz.
The spacings are the intervals between adjacent rising edges of the phase
buffers' outputs, ph0 to ph1, ..., ph9 to the next ph0, over CYCLES cycles.
"""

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
           "spacing_runs"]

SEEDS = range(1, 31)
F_OUT = 4.0e9
T_OUT = 1 / F_OUT
NOMINAL_SPACING = T_OUT / phasemeas.PHASES
BANDS = 32
STEP = "2p"
# The operating point fails now and then at ff, -40 C (seed 4 stopped with "timestep too
# small" at xbias.enb), as in the ring bench, whose guesses for nbias are tried in turn.
# Seed 29 at ff failed at every guess while .ic held all ten phases against the
# inverters, and converged with p0 alone held; that start comes last.
STARTS = ("half", "p0")

# band table of the ring without mismatch: bands stepped in one run at vctrl = VDD/2
TABLE_RUNS = 4
TABLE_FIRST = 0.8e-9          # first band, with the start
TABLE_HOLD = 0.7e-9
TABLE_SETTLE = 0.3e-9
TABLE_EDGES = 5               # the lowest bands give few edges in a 0.4 ns window
TABLE_START_SETTLE = 0.45e-9

# one seed's frequency in the nominal band
SHORT_RUN = 0.8e-9
SHORT_SETTLE = 0.45e-9

# three-point tuning run in the chosen band
TUNE_OFFSETS = (-0.1, 0.0, 0.1)   # V about VDD/2
TUNE_FIRST = 0.8e-9
TUNE_HOLD = 0.6e-9
TUNE_SETTLE = 0.35e-9
TUNE_RUNS = 3                 # bands tried when 4.0 GHz lies outside a band's three points
RAMP = 20e-12

# spacing run at a fixed vctrl
# At ff the ring's two single-ended halves take about 3 ns to reach their
# offset under mismatch (seed 24 moved from 4.7 to 6.5 ps and slowed by 1.1 %
# after a 0.8 ns settle), so the edges are read after that.
SETTLE = 3.0e-9
CYCLES = 4
HOLD = (CYCLES + 2.5) * T_OUT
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
    """bands: one code, or a list stepped like the table's staircase; vctrl: a level or a list."""
    instances, definitions = names(cells, seed)
    vdd = corner.vdd
    lines = [f"* phases, seed {seed if seed is not None else 'none'}",
             preamble(corner, includes=["ring.sp", "benches/lane_load.sp"])]
    if definitions:
        lines += ["", "* PER-INSTANCE COPIES WITH DELVTRAND", definitions]
    lines += ["", ".option method=trap", f".nodeset v(nbias)={guess:g}", "",
              "* SUPPLIES", f"vring vdd_ring 0 {vdd:g}", f"vbuf vdd_buf 0 {vdd:g}",
              f"vlane vdd_lane 0 {vdd:g}", "",
              "* RING AND BIAS",
              f"xbias vdd_ring 0 nbias pbias vdd_ring 0 {instances['xbias']}",
              "xring " + " ".join(PHASE_NODES)
              + f" vctrl band0 band1 band2 band3 band4 nbias vdd_ring 0 {instances['xring']}"]
    if isinstance(vctrl, (list, tuple)):
        lines.append("vctrl vctrl 0 "
                     + ringfit.staircase(list(vctrl), TUNE_FIRST, TUNE_HOLD, RAMP))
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


def run_guessed(corner, name, *args):
    """Run deck(corner, *args) through the ring bench's bias guesses, for each start in turn."""
    for start_mode in STARTS:
        try:
            return ring.run_guessed(corner, name, lambda guess: deck(
                corner, *args, guess=guess, start_mode=start_mode))
        except SimulationError as exc:
            failure = exc
            log(f"{name}: run failed at every nbias guess, {start_mode} start")
    raise failure


def frequencies(result, vdd, spans, min_edges=8):
    wave = result.wave()
    phases = [wave[f"v({node})"] for node in PHASE_NODES]
    try:
        return [ringfit.ring_frequency(wave["time"], phases, vdd / 2, start, stop, min_edges)
                for start, stop in spans]
    except MeasurementError as exc:
        raise SimulationError(f"{result.name}: {exc}") from exc


def log(message):
    print(message, file=sys.stderr, flush=True)


# BAND TABLE AND BAND CHOICE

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
        table.update(zip(group, frequencies(result, corner.vdd, spans, TABLE_EDGES)))
    return table


def search_band(table, scale, target=F_OUT):
    """Band the sequencer's search would keep for a ring scale times the table's."""
    return ringfit.nearest_band({band: freq * scale for band, freq in table.items()}, target)


@dataclass
class Tuned:
    band: int
    vctrl: float
    slope: float               # Hz/V in the band near 4.0 GHz
    runs: int = 0


def tune(corner, cells, seed, band, tag):
    """vctrl for 4.0 GHz in band (or in a neighbour when 4.0 GHz lies outside its points)."""
    levels = [corner.vdd / 2 + offset for offset in TUNE_OFFSETS]
    stop = TUNE_FIRST + TUNE_HOLD * (len(levels) - 1)
    spans = ringfit.staircase_windows(len(levels), TUNE_FIRST, TUNE_HOLD, SHORT_SETTLE,
                                      TUNE_SETTLE)
    for attempt in range(TUNE_RUNS):
        result = run_guessed(corner, f"{tag}_tune_b{band:02d}",
                             cells, seed, band, levels, stop, PHASE_NODES)
        freq = np.array(frequencies(result, corner.vdd, spans))
        if freq[0] <= F_OUT <= freq[-1]:
            try:
                return Tuned(band, float(ringfit.vctrl_for(levels, freq, F_OUT)),
                             float(ringfit.slope_at(levels, freq, F_OUT)), attempt + 1)
            except MeasurementError as exc:
                raise SimulationError(f"{tag}: {exc}") from exc
        band += 1 if F_OUT > freq[-1] else -1
        if not 0 <= band < BANDS:
            break
    raise SimulationError(f"{tag}: no band reaches 4.0 GHz within VDD/2 +- 0.1 V")


# SPACING RUN

@dataclass
class Spacing:
    gaps: np.ndarray           # s, CYCLES x 10
    duty: np.ndarray           # duty error of each phase, fraction
    frequency: float
    vctrl: float
    band: int
    runs: int
    worst: float = field(init=False)

    def __post_init__(self):
        self.worst = phasemeas.worst_deviation(self.gaps, NOMINAL_SPACING)[0]


def spacing(corner, cells, seed, tuned, tag):
    vctrl = tuned.vctrl
    stop = SETTLE + HOLD
    for attempt in range(SPACING_RUNS):
        result = run_guessed(corner, f"{tag}_spacing{attempt}",
                             cells, seed, tuned.band, vctrl, stop, PHASE_NODES + OUT_NODES)
        wave = result.wave()
        frequency = frequencies(result, corner.vdd, [(SETTLE, stop)])[0]
        miss = frequency / F_OUT - 1
        if abs(miss) <= TOLERANCE:
            t = wave["time"]
            level = corner.vdd / 2
            try:
                rises = [crossings(t, wave[f"v({node})"], level, "rise") for node in OUT_NODES]
                table, following = phasemeas.cycle_edges(rises, SETTLE, CYCLES)
                duty = phasemeas.duty_errors(t, [wave[f"v({node})"] for node in OUT_NODES],
                                             level, SETTLE, CYCLES)
            except MeasurementError as exc:
                raise SimulationError(f"{tag}: {exc}") from exc
            return Spacing(phasemeas.spacings(table, following), duty, frequency, vctrl,
                           tuned.band, attempt + 1)
        vctrl -= (frequency - F_OUT) / tuned.slope
    raise SimulationError(f"{tag}: ring still {miss * 100:+.3f} % off 4.0 GHz after "
                          f"{SPACING_RUNS} spacing runs")


def one_seed(corner, cells, table, nominal_band, seed):
    tag = f"seed{seed:02d}"
    short = run_guessed(corner, f"{tag}_short",
                        cells, seed, nominal_band, corner.vdd / 2, SHORT_RUN, PHASE_NODES)
    scale = frequencies(short, corner.vdd, [(SHORT_SETTLE, SHORT_RUN)])[0] / table[nominal_band]
    band = search_band(table, scale)
    tuned = tune(corner, cells, seed, band, tag)
    result = spacing(corner, cells, seed, tuned, tag)
    result.runs += 1 + tuned.runs
    return result


def run(corner):
    cells = subckts(corner)
    table = band_table(corner, cells)
    nominal_band = search_band(table, 1.0)
    log("band table at VDD/2 without mismatch (GHz): "
        + ", ".join(f"{band} {freq / 1e9:.3f}" for band, freq in sorted(table.items())))
    nominal = spacing(corner, cells, None, tune(corner, cells, None, nominal_band, "nominal"),
                      "nominal")
    log(f"without mismatch: band {nominal.band}, vctrl {nominal.vctrl:.4f} V, worst spacing "
        f"error {nominal.worst * 1e12:+.3f} ps")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {seed: pool.submit(one_seed, corner, cells, table, nominal_band, seed)
                   for seed in SEEDS}
        seeds = {seed: future.result() for seed, future in futures.items()}

    worst = {seed: result.worst for seed, result in seeds.items()}
    try:
        worst_seed = phasemeas.worst_seed(worst)
    except MeasurementError as exc:
        raise SimulationError(str(exc)) from exc
    # each seed's spacings, averaged over its cycles, make the spread
    means = np.array([result.gaps.mean(axis=0) for result in seeds.values()])
    duty = max(float(np.max(np.abs(result.duty))) for result in seeds.values())
    frequency_error = max(abs(result.frequency / F_OUT - 1) for result in seeds.values())
    for seed, result in sorted(seeds.items()):
        log(f"seed {seed}: band {result.band}, vctrl {result.vctrl:.4f} V, worst spacing "
              f"error {result.worst * 1e12:+.3f} ps, duty error "
              f"{np.max(np.abs(result.duty)) * 100:.2f} %")
    return {
        "spacing_error_ps": abs(worst[worst_seed]) * 1e12,
        "worst_seed": float(worst_seed),
        "spacing_mean_ps": float(np.mean(means)) * 1e12,
        "spacing_sigma_ps": float(np.std(means)) * 1e12,
        "duty_error_pct": duty * 100,
        "nominal_spacing_error_ps": abs(nominal.worst) * 1e12,
        "nominal_band": float(nominal_band),
        "band_min": float(min(result.band for result in seeds.values())),
        "band_max": float(max(result.band for result in seeds.values())),
        "vctrl_min_v": min(result.vctrl for result in seeds.values()),
        "vctrl_max_v": max(result.vctrl for result in seeds.values()),
        "frequency_error_max_ppm": frequency_error * 1e6,
        "seeds": float(len(seeds)),
        "sigma_mv_one_fin": SIGMA * 1e3,
        "spacing_runs": float(sum(result.runs for result in seeds.values())
                              + nominal.runs + TABLE_RUNS),
    }
