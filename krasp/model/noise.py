"""Phase noise and integrated jitter of the loop in both modes (estimates)."""

import math
import re
import resource
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from krasp import spice
from krasp.divmeas import RATIO, divider_ic
from krasp.measure import MeasurementError, crossings
from krasp.mismatch import read_subckts
from krasp.model import linear
from krasp.model.params import F_OUT, F_REF, GUARD_CODE, T_REF
from krasp.spice import SimulationError, preamble, wrdata_lines

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

F_LOW = 100e3
F_HIGH = 100e6
POINTS_PER_DECADE = 40

PHASES = 10
STAGES = 5
NBIAS_GUESS = 0.38

# KICK TRANSIENT
KICKS = 30
KICK_CHARGE = 2e-15           # C into p0, one run of each sign
KICK_SIGMA = 2e-12            # s, Gaussian current pulse
KICK_SPACING = 1.5            # ring cycles between kicks, plus half of 1/KICKS
# The run without kicks takes out the ring's own settling, so a short warm-up
# does: 3 cycles read K_VCO 0.7 % lower than 12 at tt, and cost 17 % less.
WARM_CYCLES = 3
STEPS_PER_CYCLE = 200
SETTLE_AFTER_KICK = 0.75      # cycles of edges left out after each kick

# DEVICE NOISE AT BIAS POINTS OF THE CYCLE
SNAPSHOTS = 4                 # each gives five stages at T/10, so 20 points over T/2
NOISE_POINTS = 2              # per decade in .noise
NOISE_START = 1e5
NOISE_STOP = 1e9
TRANSFER_FREQUENCY = 1e3
MIN_COVERAGE = 0.9            # of a held node's noise, bias path aside
GAIN_AGREEMENT = (0.9, 1.1)   # K_VCO from the sensitivity against the fitted one
# Outside these bounds the sensitivity is taken as broken and no estimate is made.
GAIN_USABLE = (0.5, 2.0)
GROUPS = ("stage", "control", "bias")

# PERIODIC TRANSFER OF THE CONTROLS (outputs forced to one settled cycle)
# The legs' inner nodes settle within one forced cycle (4.237 GHz/V in the
# first, 4.256 and 4.253 in the next two at tt), so the third is read and
# checked against the second.
FORCED_CYCLES = 3
FORCED_POINTS = 100           # PWL points a cycle of each forced output
FORCED_STEP = 2e-3            # V, each side of vctrl and of nbias
FORCED_SAMPLES = 400          # a cycle's currents are read on this uniform grid
FORCED_AGREEMENT = 0.01       # the last two cycles' gains, relative
GROUP_TOLERANCE_DB = 0.1      # the groups' sum against the whole ring


class NoiseError(MeasurementError):
    pass


def log_nothing(message):
    pass


# RING DECKS

def ring_lines(corner, params, wire_scale, vctrl_line, nbias_node="nbias"):
    vdd = corner.vdd
    nodes = " ".join(f"p{k}" for k in range(PHASES))
    band = params.lock_band
    lines = [preamble(corner, wire_scale=wire_scale,
                      includes=["ring.sp", spice.BENCHES / "lane_load.sp"]),
             "",
             "* SUPPLIES AND CONTROLS",
             f"vdd vdd 0 {vdd:g}", f"vlane vdd_lane 0 {vdd:g}", f"ven en 0 {vdd:g}",
             vctrl_line]
    lines += [f"v_band{k} band{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(5)]
    lines += ["", "* RING AND LOADS", f"xbias en 0 {nbias_node} pbias vdd 0 bias",
              f"xring {nodes} vctrl band0 band1 band2 band3 band4 nbias vdd 0 ring"]
    for k in range(PHASES):
        lines += [f"xtap{k} p{k} tap{k} vdd 0 tap_buffer",
                  f"xphase{k} p{k} ph{k} vdd 0 phase_buffer",
                  f"xlane{k} ph{k} vdd_lane 0 lane_load_merged"]
    return lines


def kick_times(period):
    """Kick instants, which land on KICKS phases of the cycle about 1/KICKS apart."""
    spacing = (KICK_SPACING + 0.5 / KICKS) * period
    first = WARM_CYCLES * period
    return first + spacing * np.arange(KICKS), spacing


def kick_deck(corner, params, sign, wire_scale=1.0):
    """The ring with sign times KICK_CHARGE into p0 at every kick, or none for sign 0."""
    period = 1 / F_OUT
    times, spacing = kick_times(period)
    stop = times[-1] + spacing
    amplitude = sign * KICK_CHARGE / (KICK_SIGMA * math.sqrt(2 * math.pi))
    first, last = times[0] - spacing / 2, times[-1] + spacing / 2
    # One Gaussian per kick period, folded with floor() so that the source
    # has no breakpoints near a ring edge.
    folded = f"(time-{times[0]:.6e}-{spacing:.6e}*floor((time-{times[0]:.6e})/{spacing:.6e}+0.5))"
    kick = (f"{amplitude:.6e}*exp(-0.5*({folded}/{KICK_SIGMA:.3e})^2)"
            f"*(time>{first:.6e})*(time<{last:.6e})")
    label = {1: "positive kicks", -1: "negative kicks", 0: "no kicks"}[sign]
    lines = [f"* ring impulse sensitivity, band {params.lock_band}, {label}",
             *ring_lines(corner, params, wire_scale, f"vctrl vctrl 0 {params.vctrl_lock:.6f}")]
    if sign:
        lines += ["", "* CHARGE KICKS INTO P0", f"bkick 0 p0 i={{{kick}}}"]
    lines += ["",
              ".option method=trap",
              ".ic " + " ".join(f"v(p{k})={corner.vdd if k in (0, 1, 2, 8, 9) else 0:g}"
                                for k in range(PHASES)),
              f".nodeset v(nbias)={NBIAS_GUESS:g}"]
    step = period / STEPS_PER_CYCLE
    lines += [".control", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
              *wrdata_lines("wave.txt", [f"v(p{k})" for k in range(PHASES)]), ".endc", ".end"]
    return "\n".join(lines), times


# IMPULSE SENSITIVITY FROM THE KICKS

@dataclass
class Sensitivity:
    phase: np.ndarray          # rad of p0, 0 at its rising mid-swing crossing
    shift: np.ndarray          # rad of phase gained per coulomb into p0
    period: float              # s
    reference_rise: float      # s, a p0 rise before the first kick
    even: np.ndarray = None    # rad per coulomb, the part that both signs share

    def at(self, phase):
        """Periodic linear interpolation of the sensitivity."""
        order = np.argsort(self.phase)
        x, y = self.phase[order], self.shift[order]
        x = np.concatenate([x[-1:] - 2 * np.pi, x, x[:1] + 2 * np.pi])
        y = np.concatenate([y[-1:], y, y[:1]])
        return np.interp(np.mod(phase, 2 * np.pi), x, y)

    @property
    def rms(self):
        return float(np.sqrt(np.mean(self.shift ** 2)))

    @property
    def mean(self):
        return float(np.mean(self.shift))

    @property
    def even_rms(self):
        return math.nan if self.even is None else float(np.sqrt(np.mean(self.even ** 2)))


def edge_table(time_axis, nodes, level):
    """Every rising and falling crossing of every node, with its kind and count."""
    times, kinds, counts = [], [], []
    for index, value in enumerate(nodes):
        for offset, direction in enumerate(("rise", "fall")):
            edges = crossings(time_axis, value, level, direction)
            times.append(edges)
            kinds.append(np.full(edges.size, 2 * index + offset))
            counts.append(np.arange(edges.size))
    return np.concatenate(times), np.concatenate(kinds), np.concatenate(counts)


def reference_timing(reference, kicks, period_guess):
    """Period, phase of every kick and the last p0 rise before the first kick, all taken
    from the run without kicks, so that the kicks' own shifts do not move them."""
    times, kinds, _ = (np.asarray(values) for values in reference)
    rises = np.sort(times[kinds == 0])
    index = np.searchsorted(rises, kicks)
    if rises.size < 3 or index[0] < 1 or index[-1] >= rises.size:
        raise NoiseError("the reference run has no p0 rise on both sides of every kick")
    span = (rises >= rises[index[0] - 1]) & (rises <= rises[index[-1]])
    period = float(np.median(np.diff(rises[span])))
    if not 0.5 * period_guess < period < 2 * period_guess:
        raise NoiseError(f"reference period {period:g} s is far from {period_guess:g} s")
    before, after = rises[index - 1], rises[index]
    phase = 2 * np.pi * (kicks - before) / (after - before)
    return period, phase, float(before[0])


def kick_steps(reference, kicked, kicks, period, settle=SETTLE_AFTER_KICK):
    """Time step of each kick, fitted to every edge of the kicked run less the same edge
    of the run without kicks.

    The difference holds only what the kicks did, so the ring's own slow drift
    (its bias settling) drops out. Edges within settle cycles after a kick are
    left out, because the ring's amplitude is still recovering there.
    """
    keys = []
    for times, kinds, counts in (reference, kicked):
        kinds, counts = np.asarray(kinds, dtype=np.int64), np.asarray(counts, dtype=np.int64)
        if counts.size and counts.max() >= 1 << 20:
            raise NoiseError("too many edges of one kind")
        keys.append((kinds << 20) + counts)
    _, in_reference, in_kicked = np.intersect1d(keys[0], keys[1], assume_unique=True,
                                                return_indices=True)
    edges = np.asarray(reference[0], dtype=float)[in_reference]
    delta = np.asarray(kicked[0], dtype=float)[in_kicked] - edges
    if edges.size == 0:
        raise NoiseError("the kicked and the reference run share no edge")
    if np.any(np.abs(delta) > period / 4):
        raise NoiseError("a kicked edge lies more than a quarter period from its reference edge")

    keep = np.ones(edges.size, dtype=bool)
    for kick in kicks:
        keep &= ~((edges > kick - 0.05 * period) & (edges < kick + settle * period))
    keep &= edges < kicks[-1] + (KICK_SPACING + 1) * period
    if np.count_nonzero(keep & (edges < kicks[0])) < 10:
        raise NoiseError("too few edges before the first kick")
    after = np.searchsorted(kicks, edges[keep])
    if np.any(np.bincount(after, minlength=kicks.size + 1) < 4):
        raise NoiseError("a kick interval holds fewer than four usable edges")
    design = np.column_stack([(after > index).astype(float) for index in range(kicks.size)])
    steps, *_ = np.linalg.lstsq(design, delta[keep], rcond=None)
    residual = delta[keep] - design @ steps
    return steps, residual


def paired_sensitivity(reference, kicked, kicks, charge, period_guess,
                       settle=SETTLE_AFTER_KICK):
    """Impulse sensitivity from a run without kicks and runs with kicks of both signs.

    reference and kicked[sign] are edge tables (times, kinds, counts) of the
    same deck, for sign +1 and -1. Half the difference of the two signs'
    steps is the sensitivity, and the part that both share (second order in
    the charge, from the ring's nonlinearity) is kept aside as even.
    """
    kicks = np.asarray(kicks, dtype=float)
    if kicks.size < 3 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("need at least three kicks in rising order")
    if charge == 0:
        raise NoiseError("kick charge must not be zero")
    if set(kicked) != {1, -1}:
        raise NoiseError("kicks of both signs are needed")
    period, phase, rise = reference_timing(reference, kicks, period_guess)
    steps, residuals = {}, []
    for sign in (1, -1):
        steps[sign], residual = kick_steps(reference, kicked[sign], kicks, period, settle)
        residuals.append(residual)
    odd = (steps[1] - steps[-1]) / 2
    even = (steps[1] + steps[-1]) / 2
    # The even steps move both kicked runs alike, so each kick lands that much
    # later in the cycle than in the run without kicks.
    phase = np.mod(phase - 2 * np.pi / period * np.concatenate([[0.0], np.cumsum(even)[:-1]]),
                   2 * np.pi)
    scale = -2 * np.pi / period / charge
    scatter = float(np.std(np.concatenate(residuals)))
    return Sensitivity(phase, scale * odd, period, rise, scale * even), scatter


def measure_sensitivity(corner, params, wire_scale=1.0, name="kicks"):
    """Sensitivity, edge fit scatter and the wave of the run without kicks."""
    signs = (0, 1, -1)
    decks = [kick_deck(corner, params, sign, wire_scale) for sign in signs]
    kicks = decks[0][1]
    labels = {0: "reference", 1: "plus", -1: "minus"}
    results = spice.run_many(corner, [(f"{name}_{labels[sign]}", deck, [])
                                      for sign, (deck, _) in zip(signs, decks)])
    tables, waves = {}, {}
    for sign, result in zip(signs, results):
        wave = result.wave()
        nodes = [wave[f"v(p{k})"] for k in range(PHASES)]
        tables[sign] = edge_table(wave["time"], nodes, corner.vdd / 2)
        waves[sign] = wave
    sensitivity, scatter = paired_sensitivity(tables[0], {1: tables[1], -1: tables[-1]},
                                              kicks, KICK_CHARGE, 1 / F_OUT)
    return sensitivity, scatter, waves[0]


# PERIODIC TRANSFER OF THE CONTROLS

def settled_cycle(wave, anchor, period, points=FORCED_POINTS):
    """Each output's levels over one cycle from a p0 rise of the run without kicks."""
    grid = np.linspace(0.0, period, points + 1)
    if anchor + period > wave["time"][-1]:
        raise NoiseError("the run without kicks ends within the forced cycle")
    return grid, {k: np.interp(anchor + grid, wave["time"], wave[f"v(p{k})"])
                  for k in range(PHASES)}


def forced_deck(corner, params, cycle, vctrl, vnb, wire_scale=1.0):
    """The ring with p0 to p9 forced to the settled cycle, repeated FORCED_CYCLES times.

    The sources' currents are what the ring drives into its outputs. Taps,
    phase buffers and lanes hang on forced nodes, so their currents do not
    depend on vctrl or nbias and they are left out. vnb sits in series
    between the bias cell and the ring's nbias, as in the noise deck.
    """
    grid, levels = cycle
    period = grid[-1]
    vdd = corner.vdd
    nodes = " ".join(f"p{k}" for k in range(PHASES))
    band = params.lock_band
    lines = [f"* ring outputs forced to one settled cycle, band {band}, "
             f"vctrl {vctrl:.6f} V, nbias {vnb:+.4f} V from the bias cell",
             preamble(corner, wire_scale=wire_scale, includes=["ring.sp"]),
             "",
             "* SUPPLIES AND CONTROLS",
             f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", f"vctrl vctrl 0 {vctrl:.6f}"]
    lines += [f"v_band{k} band{k} 0 {vdd if (band >> k) & 1 else 0:g}" for k in range(5)]
    lines += ["", "* BIAS AND RING", "xbias en 0 nbias_cell pbias vdd 0 bias",
              f"vnb nbias nbias_cell dc {vnb:.6f}",
              f"xring {nodes} vctrl band0 band1 band2 band3 band4 nbias vdd 0 ring",
              "", "* FORCED OUTPUTS"]
    for k in range(PHASES):
        points = [f"{cycle_index * period + time:.6e} {level:.6f}"
                  for cycle_index in range(FORCED_CYCLES)
                  for time, level in zip(grid[:-1], levels[k][:-1])]
        points.append(f"{FORCED_CYCLES * period:.6e} {levels[k][-1]:.6f}")
        lines.append(f"vf{k} p{k} 0 pwl(" + " ".join(points) + ")")
    step = period / STEPS_PER_CYCLE
    lines += ["", ".option method=trap", f".nodeset v(nbias_cell)={NBIAS_GUESS:g}",
              ".control", f"tran {step:.4e} {FORCED_CYCLES * period:.6e} 0 {step:.4e}",
              *wrdata_lines("wave.txt", [f"i(vf{k})" for k in range(PHASES)]),
              ".endc", ".end"]
    return "\n".join(lines)


def periodic_gain(sensitivity, plus, minus, step, period, cycle_index):
    """Frequency gain in Hz/V of a control moved by +-step, from one forced cycle.

    The difference of the output currents, per volt, is the control's
    injection at every instant of the cycle, with the legs' inner nodes
    following as they do in the running ring. Weighted by each output's
    sensitivity and averaged over the cycle it is the phase rate; p(k) lags
    p0 by k tenths of a cycle.
    """
    start = cycle_index * period
    time = start + np.linspace(0.0, period, FORCED_SAMPLES, endpoint=False)
    phase = 2 * np.pi * (time - start) / period
    rate = 0.0
    for k in range(PHASES):
        name = f"i(vf{k})"
        try:
            injected = (np.interp(time, plus["time"], plus[name])
                        - np.interp(time, minus["time"], minus[name])) / (2 * step)
        except KeyError as exc:
            raise NoiseError(f"the forced run lacks {exc}") from exc
        rate += float(np.mean(sensitivity.at(phase - 2 * np.pi * k / PHASES) * injected))
    return rate / (2 * np.pi)


def periodic_transfer(corner, params, sensitivity, wave, anchor, wire_scale=1.0):
    """K_VCO and K_nbias from the sensitivity and the forced runs, in Hz/V."""
    period = sensitivity.period
    cycle = settled_cycle(wave, anchor, period)
    centre = params.vctrl_lock
    cases = {"vctrl": ((centre + FORCED_STEP, 0.0), (centre - FORCED_STEP, 0.0)),
             "vnb": ((centre, FORCED_STEP), (centre, -FORCED_STEP))}
    jobs = [(f"forced_{source}_{label}", forced_deck(corner, params, cycle, *levels,
                                                     wire_scale=wire_scale), [])
            for source, pair in cases.items() for label, levels in zip(("plus", "minus"), pair)]
    results = spice.run_many(corner, jobs)
    waves = {name: result.wave() for (name, _, _), result in zip(jobs, results)}
    gains = {}
    for source in cases:
        plus, minus = waves[f"forced_{source}_plus"], waves[f"forced_{source}_minus"]
        last, before = (periodic_gain(sensitivity, plus, minus, FORCED_STEP, period, index)
                        for index in (FORCED_CYCLES - 1, FORCED_CYCLES - 2))
        if not (math.isfinite(last) and abs(last - before) <= FORCED_AGREEMENT * abs(last)):
            raise NoiseError(f"the forced runs of {source} have not settled: {before:.4g} and "
                             f"{last:.4g} Hz/V in the last two cycles")
        gains[source] = last
    return gains["vctrl"], gains["vnb"]


# DEVICE NOISE DECK

def subckt_elements(netlist, cell):
    """Noisy elements (transistors and resistors) of one subcircuit, with their channel nodes."""
    try:
        cells = read_subckts([netlist])
    except SimulationError as exc:
        raise NoiseError(str(exc)) from exc
    if cell not in cells:
        raise NoiseError(f"{netlist} holds no {cell}")
    elements = {}
    for line in cells[cell][1]:
        words = line.lower().split()
        if words and words[0][:1] in ("n", "r"):
            elements[words[0]] = words[1:2] + words[3:4] if words[0].startswith("n") else words[1:3]
    return elements


def stage_devices(netlist):
    """Noisy elements of one ring_stage, each marked when it drives an output node."""
    devices = {name: bool({"outp", "outn"} & set(channel))
               for name, channel in subckt_elements(netlist, "ring_stage").items()}
    if not any(devices.values()):
        raise NoiseError("no ring_stage element drives outp or outn")
    return devices


def control_devices(netlist):
    """Noisy elements of the ring_control cell that feeds the leg gates of every stage."""
    devices = subckt_devices(netlist, "ring_control")
    if not devices:
        raise NoiseError("ring_control holds no transistor or resistor")
    return devices


def device_vector(device, stage):
    """Noise vector of a stage's element, or of the shared control cell's for stage None."""
    where = "xctrl" if stage is None else f"x{stage}"
    return f"onoise_{device[0]}.xring.{where}.{device}"


def vector_names(stage, devices):
    """Noise vectors of one stage's elements (or of the control cell's for stage None):
    total, and flicker for transistors."""
    names = []
    for device in devices:
        full = device_vector(device, stage)
        names.append(full)
        if device.startswith("n"):
            names.append(full + "_1overf")
    return names


def snapshot_levels(wave, times):
    return np.array([[np.interp(when, wave["time"], wave[f"v(p{k})"]) for k in range(PHASES)]
                     for when in times])


def noise_deck(corner, params, levels, weights, devices, shared=(), wire_scale=1.0,
               bias_devices=()):
    """Ring with every node held at each snapshot's levels.

    The noise current into each held node of a stage is weighted by the
    node's sensitivity at that snapshot and summed in a noiseless B source,
    so the correlation of a stage's two nodes is kept. The shared control
    cell's elements reach every stage at once, so a second sum over all ten
    nodes gives their noise with the stages added coherently. nbias comes from the
    bias cell through a zero-volt source that carries the transfer from
    nbias, and .noise of v(nbias) gives the bias cell's own noise, element
    by element, so that a control cell on nbias itself stays out of it.
    """
    vctrl = f"vctrl vctrl 0 dc {params.vctrl_lock:.6f} ac 0"
    lines = [f"* ring device noise at bias points, band {params.lock_band}",
             *ring_lines(corner, params, wire_scale, vctrl, nbias_node="nbias_cell"),
             "vnb nbias nbias_cell dc 0 ac 0",
             "",
             "* HELD NODES AND WEIGHTED SUMS"]
    lines += [f"vh{k} p{k} 0 dc {levels[0][k]:.6f}" for k in range(PHASES)]
    for snapshot, pairs in enumerate(weights):
        for stage, (weight_a, weight_b) in enumerate(pairs):
            lines.append(f"bw{snapshot}_{stage} w{snapshot}_{stage} 0 v={weight_a:.6e}*i(vh{stage})"
                         f"+{weight_b:.6e}*i(vh{stage + 5})")
        if shared:
            lines.append(f"bw{snapshot}_all w{snapshot}_all 0 v="
                         + "+".join(f"v(w{snapshot}_{stage})" for stage in range(len(pairs))))
    lines += ["", ".option sparse", f".nodeset v(nbias_cell)={NBIAS_GUESS:g}",
              ".control", "set wr_vecnames", "set wr_singlescale"]
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1"
    for snapshot, level in enumerate(levels):
        lines += [f"alter vh{k} dc={level[k]:.6f}" for k in range(PHASES)]
        for stage in range(STAGES):
            vectors = " ".join(vector_names(stage, devices) + vector_names(None, shared))
            lines += [f"noise v(w{snapshot}_{stage}) vctrl {sweep}", "setplot noise1",
                      f"wrdata noise_{snapshot}_{stage}.txt {vectors} onoise_spectrum",
                      "destroy all"]
        if shared:
            vectors = " ".join(vector_names(None, shared))
            lines += [f"noise v(w{snapshot}_all) vctrl {sweep}", "setplot noise1",
                      f"wrdata noise_{snapshot}_all.txt {vectors} onoise_spectrum",
                      "destroy all"]
        for source in ("vctrl", "vnb"):
            lines += [f"alter @{source}[acmag]=1",
                      f"ac lin 1 {TRANSFER_FREQUENCY:g} {TRANSFER_FREQUENCY:g}"]
            lines += [f"let g_{source}_{snapshot}_{k} = real(i(vh{k}))" for k in range(PHASES)]
            lines += [f"print g_{source}_{snapshot}_{k}" for k in range(PHASES)]
            lines += [f"alter @{source}[acmag]=0", "destroy all"]
    lines += [f"noise v(nbias) vctrl {sweep}", "setplot noise1",
              "wrdata bias_noise.txt onoise_spectrum "
              + " ".join(f"onoise_{device[0]}.xbias.{device}" for device in bias_devices),
              "destroy all", ".endc", ".end"]
    return "\n".join(lines)


def bias_cell_density(spectrum, devices):
    """Density at nbias from the bias cell's own elements, as combine() takes it."""
    grid, columns = spectrum
    if not devices:
        raise NoiseError("the bias cell holds no transistor or resistor")
    try:
        density = sum(columns[f"onoise_{device[0]}.xbias.{device}"] for device in devices)
    except KeyError as exc:
        raise NoiseError(f"the bias noise run lacks {exc}") from exc
    return grid, {"bias_cell": density}


def node_weights(sensitivity, snapshot_phase):
    """Sensitivity of p(stage) and p(stage+5) at each snapshot."""
    weights = []
    for phase0 in snapshot_phase:
        pairs = []
        for stage in range(STAGES):
            phase = phase0 - 2 * np.pi * stage / PHASES
            pairs.append((float(sensitivity.at(phase)), float(sensitivity.at(phase - np.pi))))
        weights.append(pairs)
    return weights


def read_spectra(path):
    """Columns of a wrdata noise file, squared to densities per hertz."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = [name.lower() for name in handle.readline().split()]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable data") from exc
    if not names or names[0] != "frequency" or data.shape[1] != len(names) or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape} does not match {names[:3]}...")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a density is not finite")
    return data[:, 0], {name: data[:, index] ** 2 for index, name in enumerate(names) if index}


@dataclass
class RingNoise:
    f: np.ndarray                     # Hz offset
    s_phi: dict                       # rad^2/Hz single-sided, by element group of the ring
    sensitivity: Sensitivity
    k_vctrl_held: float = math.nan    # Hz/V, from the sensitivity and the held transfers
    k_nbias_held: float = math.nan    # Hz/V, the same for nbias
    bound: np.ndarray = None          # rad^2/Hz, ring devices taken as direct white noise
    coverage: float = math.nan        # stage's share of a held node's noise, bias path aside
    edge_scatter: float = math.nan    # s rms of the kick fit
    cpu_seconds: float = math.nan
    folder: str = ""
    blocks: "BlockNoise" = None       # pumps and reference buffer of the same corner
    detail: dict = field(default_factory=dict)   # rad^2/Hz by group and kind (white, flicker)
    kvco_ratio: float = 1.0           # K_VCO from the sensitivity over the fitted one
    k_vctrl_isf: float = math.nan     # Hz/V, from the sensitivity and the periodic transfer
    k_nbias_isf: float = math.nan     # Hz/V, the same for nbias
    held_shortfall: float = 1.0       # held over periodic K_VCO, where it is under 1

    def total(self, f=None):
        total = sum(self.s_phi.values())
        if f is None:
            return total
        return log_interpolate(f, self.f, total)

    def dbc(self, offset):
        return 10 * math.log10(float(self.total(np.array([offset]))[0]) / 2)

    def scaled(self, ratio, shortfall=1.0):
        """The same estimate with every density divided by (ratio * shortfall) squared.

        A sensitivity that reads the ring's gain low by ratio reads its noise
        low by ratio squared, since both are linear in it. shortfall is the
        held deck's reading of vctrl's gain over the periodic one: an element
        that reaches the outputs through a leg, as vctrl does, is read low by
        as much, and the output devices, which need no such factor, take it
        too, as margin.
        """
        if not ratio > 0:
            raise NoiseError(f"cannot scale the ring's noise by a ratio of {ratio:g}")
        if not 0 < shortfall <= 1:
            raise NoiseError(f"cannot scale the ring's noise by a held shortfall of {shortfall:g}")
        factor = 1 / (ratio * shortfall) ** 2
        out = RingNoise(**{item: getattr(self, item) for item in self.__dataclass_fields__})
        out.s_phi = {name: value * factor for name, value in self.s_phi.items()}
        out.detail = {name: value * factor for name, value in self.detail.items()}
        out.bound = None if self.bound is None else self.bound * factor
        out.kvco_ratio = ratio
        out.held_shortfall = shortfall
        return out


def log_interpolate(f, grid, values):
    f = np.asarray(f, dtype=float)
    grid = np.asarray(grid, dtype=float)
    if np.any(f < grid[0] * (1 - 1e-9)) or np.any(f > grid[-1] * (1 + 1e-9)):
        raise NoiseError(f"offset outside {grid[0]:g}..{grid[-1]:g} Hz")
    return np.exp(np.interp(np.log(f), np.log(grid), np.log(np.maximum(values, 1e-300))))


def combine(weights, spectra, transfers, bias_spectrum, devices, shared=(), shared_spectra=None):
    """Hajimiri combination of the weighted held-node noise.

    spectra[(snapshot, stage)] = (f, {vector: density}) of a stage's
    sensitivity-weighted node currents, in (rad/s)^2/Hz; transfers[(source,
    snapshot, node)] = injected current per volt; bias_spectrum = (f,
    {"bias_cell": density}) the bias cell's noise at nbias, V^2/Hz; devices maps each element
    to True when it drives an output node. The white noise of those enters
    through the weighted density's mean over the cycle. Every other element
    reaches the outputs through the rails or the leg gates, like vctrl, and
    enters through the square of its mean weighted amplitude, as flicker
    does everywhere, so an element is taken to push the phase one way
    wherever it conducts. The bound takes all of it like direct white noise,
    which no sign pattern or bandwidth can exceed.

    shared lists the elements of the control cell that feeds every stage,
    and shared_spectra[snapshot] = (f, {vector: density}) their noise in the
    sum of all stages' weighted currents. They enter once, by the square of
    their mean amplitude over the snapshots, with no factor for the stages,
    which that sum already holds; their share of each stage's own run counts
    towards the coverage.

    The phase noise comes back by element group (ring_stage, ring_control,
    ring_bias), which add up to the whole, and in detail by group and kind.
    """
    f = None
    direct, bound, coverage = [], [], []
    amplitude = {}
    white_amplitude = {}
    gains = {"vctrl": [], "vnb": []}
    bias_grid, bias_columns = bias_spectrum
    for snapshot, pairs in enumerate(weights):
        for stage, (weight_a, weight_b) in enumerate(pairs):
            try:
                grid, columns = spectra[(snapshot, stage)]
            except KeyError as exc:
                raise NoiseError(f"noise run {exc} is missing") from exc
            if f is None:
                f = grid
            elif grid.shape != f.shape or not np.allclose(grid, f):
                raise NoiseError("noise runs use different frequency grids")
            sum_direct = np.zeros_like(f)
            sum_all = np.zeros_like(f)
            for device, drives_output in devices.items():
                name = device_vector(device, stage)
                total = columns[name]
                flicker = (np.minimum(columns[name + "_1overf"], total) if device.startswith("n")
                           else np.zeros_like(f))
                white = total - flicker
                if drives_output:
                    sum_direct += white
                else:
                    white_amplitude.setdefault(device, []).append(np.sqrt(white))
                amplitude.setdefault(device, []).append(np.sqrt(flicker))
                sum_all += total
            sum_shared = sum((columns[device_vector(device, None)] for device in shared),
                             np.zeros_like(f))
            for source in gains:
                gains[source].append(weight_a * transfers[(source, snapshot, stage)]
                                     + weight_b * transfers[(source, snapshot, stage + 5)])
            through_bias = gains["vnb"][-1] ** 2 * bias_columns["bias_cell"]
            others = columns["onoise_spectrum"] - through_bias
            coverage.append(np.median((sum_all + sum_shared) / np.maximum(others, 1e-300)))
            direct.append(sum_direct)
            bound.append(sum_all)
    if f is None:
        raise NoiseError("no noise run was read")
    if bias_grid.shape != f.shape or not np.allclose(bias_grid, f):
        raise NoiseError("bias noise uses another frequency grid")
    through_gates = sum(np.mean(values, axis=0) ** 2 for values in white_amplitude.values())
    rates = {"stage_white": STAGES * (np.mean(direct, axis=0) + through_gates),
             "stage_flicker": STAGES * sum(np.mean(values, axis=0) ** 2
                                           for values in amplitude.values()),
             "control_white": np.zeros_like(f), "control_flicker": np.zeros_like(f)}
    rate_bound = STAGES * np.mean(bound, axis=0)
    if shared:
        white, flicker, total = shared_rates(f, weights, shared, shared_spectra)
        rates["control_white"] = white
        rates["control_flicker"] = flicker
        rate_bound = rate_bound + total
    k_vctrl = STAGES * float(np.mean(gains["vctrl"])) / (2 * np.pi)
    k_nbias = STAGES * float(np.mean(gains["vnb"])) / (2 * np.pi)
    omega2 = (2 * np.pi * f) ** 2
    rates["bias"] = (2 * np.pi * k_nbias) ** 2 * bias_columns["bias_cell"]
    detail = {name: rate / omega2 for name, rate in rates.items()}
    s_phi = {f"ring_{group}": sum(value for name, value in detail.items()
                                  if name.split("_")[0] == group)
             for group in GROUPS}
    return (f, s_phi, k_vctrl, k_nbias, rate_bound / omega2, float(np.median(coverage)),
            detail)


def shared_rates(f, weights, shared, shared_spectra):
    """White, flicker and bound rates of the control cell's elements from the all-stage sums."""
    white_amplitude, flicker_amplitude, totals = {}, {}, []
    for snapshot in range(len(weights)):
        try:
            grid, columns = shared_spectra[snapshot]
        except (KeyError, TypeError) as exc:
            raise NoiseError(f"all-stage noise run {snapshot} is missing") from exc
        if grid.shape != f.shape or not np.allclose(grid, f):
            raise NoiseError("the all-stage noise runs use another frequency grid")
        snapshot_total = np.zeros_like(f)
        for device in shared:
            name = device_vector(device, None)
            total = columns[name]
            flicker = (np.minimum(columns[name + "_1overf"], total) if device.startswith("n")
                       else np.zeros_like(f))
            white_amplitude.setdefault(device, []).append(np.sqrt(total - flicker))
            flicker_amplitude.setdefault(device, []).append(np.sqrt(flicker))
            snapshot_total += total
        totals.append(snapshot_total)
    white = sum(np.mean(values, axis=0) ** 2 for values in white_amplitude.values())
    flicker = sum(np.mean(values, axis=0) ** 2 for values in flicker_amplitude.values())
    return white, flicker, np.mean(totals, axis=0)


# FREE-RUNNING RING

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ring_noise(corner, params, wire_scale=1.0, log=log_nothing):
    """Phase noise of the free-running ring at the lock band and vctrl (an estimate).

    The K_VCO that the sensitivity implies comes from the periodic transfer of
    vctrl (forced runs), and its ratio to the fitted one is the row's figure.
    Every density is divided by the square of that ratio times the held
    deck's shortfall against the periodic transfer (held_shortfall).
    """
    started = children_cpu()
    sensitivity, scatter, wave = measure_sensitivity(corner, params, wire_scale)
    log(f"ring sensitivity: {KICKS} kicks of +-{KICK_CHARGE * 1e15:g} fC against a run "
        f"without kicks, period {sensitivity.period * 1e12:.2f} ps, rms "
        f"{sensitivity.rms * 1e-15:.4f} rad/fC, mean {sensitivity.mean * 1e-15:+.4f} rad/fC, "
        f"even part rms {sensitivity.even_rms * 1e-15:.4f} rad/fC, edge fit scatter "
        f"{scatter * 1e15:.1f} fs, {children_cpu() - started:.0f} CPU s")

    # snapshots near the end of the run without kicks, where the ring has settled longest
    rises = crossings(wave["time"], wave["v(p0)"], corner.vdd / 2, "rise")
    if rises.size < 3:
        raise NoiseError("the run without kicks holds fewer than three p0 rises")
    anchor = rises[-3]
    offsets = np.arange(SNAPSHOTS) * sensitivity.period / (PHASES * SNAPSHOTS)
    levels = snapshot_levels(wave, anchor + offsets)
    phases = 2 * np.pi * offsets / sensitivity.period

    weights = node_weights(sensitivity, phases)
    devices = stage_devices(corner.netlist)
    shared = control_devices(corner.netlist)
    bias_devices = subckt_devices(corner.netlist, "bias")
    deck = noise_deck(corner, params, levels, weights, devices, shared, wire_scale, bias_devices)
    expect = [f"g_{source}_{snapshot}_{k}" for source in ("vctrl", "vnb")
              for snapshot in range(SNAPSHOTS) for k in range(PHASES)]
    result = spice.run(corner, "ring_noise", deck, expect=expect)
    spectra = {(snapshot, stage): read_spectra(result.folder / f"noise_{snapshot}_{stage}.txt")
               for snapshot in range(SNAPSHOTS) for stage in range(STAGES)}
    transfers = {(source, snapshot, k): result.values[f"g_{source}_{snapshot}_{k}"]
                 for source in ("vctrl", "vnb") for snapshot in range(SNAPSHOTS)
                 for k in range(PHASES)}
    shared_spectra = {snapshot: read_spectra(result.folder / f"noise_{snapshot}_all.txt")
                      for snapshot in range(SNAPSHOTS)}
    bias = bias_cell_density(read_spectra(result.folder / "bias_noise.txt"), bias_devices)
    f, s_phi, k_vctrl, k_nbias, bound, coverage, detail = combine(
        weights, spectra, transfers, bias, devices, shared, shared_spectra)
    k_vctrl_periodic, k_nbias_periodic = periodic_transfer(corner, params, sensitivity, wave,
                                                           anchor, wire_scale)
    raw = RingNoise(f, s_phi, sensitivity, k_vctrl, k_nbias, bound, coverage, scatter,
                    math.nan, str(result.folder.parent), detail=detail,
                    k_vctrl_isf=k_vctrl_periodic, k_nbias_isf=k_nbias_periodic)
    ratio = check_ring(raw, params)
    shortfall = held_shortfall(raw)
    ring = raw.scaled(ratio, shortfall)
    ring.cpu_seconds = children_cpu() - started
    check_groups(ring)

    verdict = ("inside" if GAIN_AGREEMENT[0] <= ratio <= GAIN_AGREEMENT[1] else "OUTSIDE")
    log(f"ring: K_VCO from the sensitivity and the periodic transfer "
        f"{k_vctrl_periodic / 1e9:.3f} GHz/V against {params.kvco / 1e9:.3f} fitted, ratio "
        f"{ratio:.3f}, {verdict} the window {GAIN_AGREEMENT[0]:g} to {GAIN_AGREEMENT[1]:g}; "
        f"K_nbias {k_nbias_periodic / 1e9:.3f} GHz/V")
    log(f"ring: the held transfers give {k_vctrl / 1e9:.3f} GHz/V for vctrl and "
        f"{k_nbias / 1e9:.3f} for nbias, so the held deck reads vctrl's gain at "
        f"{k_vctrl / k_vctrl_periodic:.3f} of the periodic one; every density below is "
        f"divided by (ratio x {shortfall:.3f}) squared, {(ratio * shortfall) ** 2:.3f}")
    groups = ", ".join(f"{group} {group_dbc(ring, group, 1e6):.1f}" for group in GROUPS)
    kinds = ", ".join(f"{name} {density_dbc(ring.f, value, 1e6):.1f}"
                      for name, value in ring.detail.items())
    log(f"ring: {ring.dbc(1e6):.1f} dBc/Hz at 1 MHz; by group {groups}; in detail {kinds}; "
        f"the stage holds {coverage * 100:.0f}% of a held node's noise besides the bias; "
        f"{ring.cpu_seconds:.0f} CPU s")
    return ring


def check_ring(ring, params):
    """K_VCO from the sensitivity over the fitted one, once the estimate is known to be whole.

    A ratio outside GAIN_AGREEMENT is returned and printed for its row to
    judge. One outside GAIN_USABLE, or missing noise, stops the estimate.
    """
    if not MIN_COVERAGE <= ring.coverage <= 2 - MIN_COVERAGE:
        raise NoiseError(f"the stage's elements hold {ring.coverage * 100:.0f}% of a held node's "
                         "noise besides the bias path, so the estimate misses a source")
    if not (math.isfinite(params.kvco) and params.kvco > 0):
        raise NoiseError(f"the fitted K_VCO {params.kvco:g} Hz/V is unusable")
    ratio = ring.k_vctrl_isf / params.kvco
    if not GAIN_USABLE[0] <= ratio <= GAIN_USABLE[1]:
        raise NoiseError(f"K_VCO from the sensitivity is {ratio:.2f} of the fitted one, "
                         "so the sensitivity is unusable")
    return float(ratio)


def held_shortfall(ring):
    """Held over periodic K_VCO, at most 1, for the noise that the held deck reads.

    The held deck lets the legs' inner nodes settle, so it reads an element
    behind a leg as it reads vctrl. A held gain above the periodic one is not
    taken to lower the noise.
    """
    shortfall = ring.k_vctrl_held / ring.k_vctrl_isf
    if not GAIN_USABLE[0] <= shortfall <= GAIN_USABLE[1]:
        raise NoiseError(f"the held transfer reads {shortfall:.2f} of the periodic one, "
                         "so one of them is broken")
    return min(float(shortfall), 1.0)


def group_dbc(ring, group, offset):
    """L(offset) of one element group of the free-running ring."""
    return part_dbc(ring, f"ring_{group}", offset)


def check_groups(ring, offset=1e6, tolerance_db=GROUP_TOLERANCE_DB):
    """The groups must hold the whole ring, so that their shares mean what they say."""
    if set(ring.s_phi) != {f"ring_{group}" for group in GROUPS}:
        raise NoiseError(f"the ring's parts are {sorted(ring.s_phi)}, not its element groups")
    power = sum(10 ** (group_dbc(ring, group, offset) / 10) for group in GROUPS)
    gap = 10 * math.log10(power) - ring.dbc(offset)
    if not abs(gap) <= tolerance_db:
        raise NoiseError(f"the element groups add up to {gap:+.2f} dB of the whole ring")
    return gap


def density_dbc(f, values, offset):
    """L(offset) in dBc/Hz of a single-sided phase density."""
    return 10 * math.log10(float(log_interpolate([offset], f, values)[0]) / 2)


def part_dbc(ring, part, offset):
    """L(offset) of one part of the free-running ring, or of all of it for 'total'."""
    values = ring.total() if part == "total" else ring.s_phi[part]
    return density_dbc(ring.f, values, offset)


# PUMPS AND REFERENCE BUFFER

HOLD_COMMON = 0.25            # V, held common mode of the sampler at lock
REF_EDGE = 20e-12             # s, reference source 10 to 90 %
REF_SOURCE_OHMS = 100
REF_STAGES = ("n1", "n2", "n3", "ref")   # nodes that switch on the sampling edge, in order
REF_NODES = ("ref_in", "n1", "n2", "n3", "n4", "ref", "refb")
REF_RUN = 1.2e-9
REF_EDGE_AT = 0.5e-9
REF_STEP = 0.5e-12
HOLD_SHARE = 1.25             # noise acts from 10 % of a node's swing to its mid-point


def subckt_devices(netlist, name):
    return list(subckt_elements(netlist, name))


def flicker_vectors(instance, devices):
    return [f"onoise_{device[0]}.{instance}.{device}_1overf" for device in devices
            if device.startswith("n")]


def pump_deck(corner, params, devices, wire_scale=1.0):
    """gm_pump and charge pump held in their on state, output held at vctrl_lock."""
    vdd = corner.vdd
    middle = HOLD_COMMON
    lines = ["* pump noise in the on state",
             preamble(corner, wire_scale=wire_scale),
             f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}",
             "xbias en 0 nbias pbias vdd 0 bias",
             "",
             "* GM_PUMP DURING ITS PULSE, HELD DIFFERENCE AT ZERO",
             f"vhp hold_p 0 {middle:g}", f"vhn hold_n 0 {middle:g}",
             f"vpulse pulse 0 {vdd:g}", f"vssen ss_en 0 {vdd:g}",
             "xgm hold_p hold_n pulse ss_en 0 out_gm nbias vdd 0 gm_pump",
             f"vgm out_gm 0 dc {params.vctrl_lock:.6f} ac 0",
             "bgm sense_gm 0 v=i(vgm)",
             "",
             "* CHARGE PUMP WITH BOTH SWITCHES ON",
             f"vup up 0 {vdd:g}", f"vdn dn 0 {vdd:g}", f"vcpen cp_en 0 {vdd:g}",
             "xcp up dn cp_en out_cp nbias vdd 0 charge_pump",
             f"vcp out_cp 0 dc {params.vctrl_lock:.6f} ac 0",
             "bcp sense_cp 0 v=i(vcp)",
             "",
             ".option sparse", f".nodeset v(nbias)={NBIAS_GUESS:g}",
             ".control", "set wr_vecnames", "set wr_singlescale"]
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1"
    bias_flicker = flicker_vectors("xbias", devices["bias"])
    for label, source, instance in (("gm", "vgm", "xgm"), ("cp", "vcp", "xcp")):
        vectors = flicker_vectors(instance, devices[instance]) + bias_flicker
        lines += [f"noise v(sense_{label}) {source} {sweep}", "setplot noise1",
                  f"wrdata {label}_noise.txt onoise_spectrum " + " ".join(vectors),
                  "destroy all"]
    lines += ["op", "let current_gm = i(vgm)", "let current_cp = i(vcp)", "print current_gm",
              "print current_cp", ".endc", ".end"]
    return "\n".join(lines)


def split_spectrum(columns):
    """White and flicker parts of a current density from its flicker columns."""
    total = columns["onoise_spectrum"]
    flicker = sum(value for name, value in columns.items() if name.endswith("_1overf"))
    if isinstance(flicker, int):
        raise NoiseError("no flicker column was written")
    flicker = np.minimum(flicker, total)
    return total - flicker, flicker


def ref_lines(corner, wire_scale, loads=True):
    vdd = corner.vdd
    lines = [preamble(corner, wire_scale=wire_scale),
             f"vdd vdd 0 {vdd:g}",
             "xref ref_in ref refb vdd 0 ref_buffer"]
    if loads:
        # The PFD's clock pin is left off: its two kit flops cost 80 s of this
        # 1 ns run against 2 s without them.
        lines += ["* SAMPLER AND PULSE GENERATOR LOADS",
                  f"vmid mid 0 {vdd / 2:g}",
                  "xsampler ref refb mid mid hold_p hold_n vdd 0 sampler",
                  "xpulse ref pulse vdd 0 pulse_gen"]
    return lines


def ref_transient_deck(corner, wire_scale=1.0):
    vdd = corner.vdd
    sharp = 2 * math.atanh(0.8) / REF_EDGE
    nodes = " ".join(f"v({node_path(node)})" for node in REF_NODES)
    lines = ["* reference buffer edge", *ref_lines(corner, wire_scale),
             f"bsrc src 0 v={{{vdd:g}*(1+tanh({sharp:.6e}*(time-{REF_EDGE_AT:.4e})))/2}}",
             f"rsrc src ref_in {REF_SOURCE_OHMS}",
             ".option method=trap",
             ".control", f"tran {REF_STEP:.3e} {REF_RUN:.4e} 0 {REF_STEP:.3e}",
             *wrdata_lines("wave.txt", nodes.split()), ".endc", ".end"]
    return "\n".join(lines)


def node_path(node):
    return node if node in ("ref_in", "ref", "refb") else f"xref.{node}"


def ref_noise_deck(corner, snapshots, wire_scale=1.0):
    """Buffer nodes held at the levels of each stage's mid-swing on the sampling edge.

    The loads hang on held nodes by their gates only, so they are left out,
    which also spares the operating point the sampler's floating hold nodes.
    """
    lines = ["* reference buffer noise at its switching points",
             *ref_lines(corner, wire_scale, loads=False)]
    first = snapshots[0][1]
    for index, node in enumerate(REF_NODES):
        lines.append(f"vh{index} {node_path(node)} 0 dc {first[index]:.6f} ac 0")
        lines.append(f"bs{index} s{index} 0 v=i(vh{index})")
    lines += [".option sparse", ".control", "set wr_vecnames", "set wr_singlescale"]
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1"
    for snapshot, (node, levels) in enumerate(snapshots):
        index = REF_NODES.index(node)
        lines += [f"alter vh{k} dc={levels[k]:.6f}" for k in range(len(REF_NODES))]
        lines += [f"noise v(s{index}) vh0 {sweep}", "setplot noise1",
                  f"wrdata ref_noise_{snapshot}.txt onoise_spectrum", "destroy all",
                  "op", f"let current_{snapshot} = i(vh{index})", f"print current_{snapshot}",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


# DIVIDER AND PFD FLOP EDGES

EDGE_AT = 50e-12              # s, tap and reference source edges, after rstn has settled
# dn follows the tap edge by about 2.4 fitted divider delays at tt, since div
# drives its route and the flop's clock pin
EDGE_RUN_DELAYS = 3.5
EDGE_STEP = 1e-12
CLOCK_EDGE = 25e-12           # s, 10 to 90 % at the tap buffer's source, as on the divider bench
CLOCK_SOURCE_OHMS = 1000
PARASITIC_OHMS = 1e3          # kit cell resistors below this join the pieces of one net
EDGE_INSTANCES = {"xtap": ("tap_buffer", ["clock", "in", "vdd", "0"]),
                  "xdiv": ("divider", ["in", "div", "vdd", "0"]),
                  "xpfd": ("pfd", ["ref", "div", "dz0", "dz1", "dz2", "dz3", "dz_en", "up", "dn",
                                   "up_dz", "dn_dz", "vdd", "0"])}
EDGE_RAILS = ("vdd", "0", "dz0", "dz1", "dz2", "dz3", "dz_en")
# source: (start net, target net); the start's own jitter belongs to the block before
EDGE_PATHS = {"divider": ("clock", "div"), "pfd_up": ("ref", "up"), "pfd_dn": ("div", "dn")}


def parse_ohms(text):
    """Value of a plain numeric resistor, or None for an expression such as {39k*res_scale}."""
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(k|meg|m)?", text.lower())
    if not match:
        return None
    scale = {None: 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3}[match.group(2)]
    return float(match.group(1)) * scale


def flatten(subckts, cell, path, connections):
    """Transistors (name, drain, gate, source) and resistors (a, b, ohms) of one instance,
    with node names as ngspice flattens them."""
    cell = cell.lower()
    if cell not in subckts:
        raise NoiseError(f"the netlist holds no {cell}")
    ports, body = subckts[cell]
    if len(ports) != len(connections):
        raise NoiseError(f"{path}: {cell} has {len(ports)} ports, not {len(connections)}")
    names = dict(zip((port.lower() for port in ports), connections))

    def node(local):
        local = local.lower()
        if local in names:
            return names[local]
        return "0" if local in ("0", "gnd") else f"{path}.{local}"

    transistors, resistors = [], []
    for line in body:
        words = line.split(";")[0].split(" $")[0].split()
        if not words or words[0][0] in "*.":
            continue
        kind = words[0][0].lower()
        name = f"{path}.{words[0].lower()}"
        if kind in "nm":
            if len(words) < 5:
                raise NoiseError(f"{cell}: garbled transistor line {line!r}")
            transistors.append((name, node(words[1]), node(words[2]), node(words[3])))
        elif kind == "r":
            resistors.append((node(words[1]), node(words[2]), parse_ohms(words[3])))
        elif kind == "x":
            plain = [word for word in words[1:] if "=" not in word]
            more_transistors, more_resistors = flatten(subckts, plain[-1], name,
                                                       [node(word) for word in plain[:-1]])
            transistors += more_transistors
            resistors += more_resistors
    return transistors, resistors


class Nets:
    """Nets of flattened instances, the pieces of an extracted net joined, with the held
    node of every net that reaches a gate and the gates of the devices that drive it."""

    def __init__(self, transistors, resistors, rails=(), outputs=()):
        self.parent = {}
        for a, b, ohms in resistors:
            if ohms is not None and ohms < PARASITIC_OHMS:
                self.parent[self.find(a)] = self.find(b)
        members = {}
        nodes = [node for device in transistors for node in device[1:]]
        nodes += [node for a, b, _ in resistors for node in (a, b)]
        for node in nodes + list(outputs):
            members.setdefault(self.find(node), set()).add(node)
        rails = {self.find(rail) for rail in rails}
        reached = {self.find(gate) for _, _, gate, _ in transistors}
        reached |= {self.find(node) for node in outputs}
        # a net is held at its shortest name, so that top-level nets keep theirs
        self.held = {root: min(members[root], key=lambda item: (item.count("."), item))
                     for root in reached if root not in rails}
        channels = {}
        for _, drain, gate, source in transistors:
            for one, other in ((drain, source), (source, drain)):
                channels.setdefault(self.find(one), []).append((self.find(other), self.find(gate)))
        self.drivers = {}
        for root in self.held:
            found, seen, queue = set(), {root}, [root]
            # through series devices, whose middle nets reach no gate
            while queue:
                for other, gate in channels.get(queue.pop(), []):
                    if gate in self.held:
                        found.add(self.held[gate])
                    if other not in seen and other not in self.held and other not in rails:
                        seen.add(other)
                        queue.append(other)
            self.drivers[self.held[root]] = sorted(found)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    @property
    def nodes(self):
        return sorted(self.held.values())


def edge_nets(netlist):
    subckts = read_subckts([netlist, spice.CIRCUITS / "divider.sp"])
    transistors, resistors = [], []
    for instance, (cell, connections) in EDGE_INSTANCES.items():
        more_transistors, more_resistors = flatten(subckts, cell, instance, connections)
        transistors += more_transistors
        resistors += more_resistors
    outputs = [target for _, target in EDGE_PATHS.values()]
    return Nets(transistors, resistors, EDGE_RAILS, outputs)


def edge_lines(corner, params, wire_scale, loads=True):
    """The divider from a tap buffer and the PFD in fallback, on the charge pump."""
    vdd = corner.vdd
    sharp = 2 * math.atanh(0.8) / CLOCK_EDGE
    ramp = f"{vdd:g}*(1+tanh({sharp:.6e}*(time-{EDGE_AT:.4e})))/2"
    lines = [preamble(corner, wire_scale=wire_scale, includes=["divider.sp"]),
             # the TSPC and kit flops leave nodes floating, as on the divider and pfd benches
             ".option rshunt=1e10",
             f"vdd vdd 0 {vdd:g}", f"ven en 0 {vdd:g}", f"vcpen cp_en 0 {vdd:g}",
             "",
             "* DIVIDER FROM TAP 3",
             f"bclock clock_source 0 v={{{ramp}}}",
             f"rclock clock_source clock {CLOCK_SOURCE_OHMS}",
             "xtap clock in vdd 0 tap_buffer",
             "xdiv in div vdd 0 divider",
             "cdiv div 0 {route_div*cap_scale*wire_scale}",
             "",
             "* REFERENCE BUFFER",
             f"bref ref_source 0 v={{{ramp}}}",
             f"rref ref_source ref_in {REF_SOURCE_OHMS}",
             "xref ref_in ref refb vdd 0 ref_buffer",
             "cref ref 0 {route_ref*cap_scale*wire_scale}"]
    if loads:
        lines += [f"vmid mid 0 {vdd / 2:g}",
                  "xsampler ref refb mid mid hold_p hold_n vdd 0 sampler",
                  "xpulse ref pulse vdd 0 pulse_gen"]
    lines += ["",
              "* PFD IN FALLBACK WITH THE GUARD CODE",
              *[f"vdz{bit} dz{bit} 0 {vdd if (GUARD_CODE >> bit) & 1 else 0:g}"
                for bit in range(4)],
              "vdzen dz_en 0 0",
              "xpfd ref div dz0 dz1 dz2 dz3 dz_en up dn up_dz dn_dz vdd 0 pfd",
              "",
              "* CHARGE PUMP AND EVENT FLOP LOADS",
              "xbias en 0 nbias pbias vdd 0 bias",
              "xcp up dn cp_en vctrl nbias vdd 0 charge_pump",
              f"vctrl vctrl 0 {params.vctrl_lock:.6f}"]
    for name in ("up_dz", "dn_dz"):
        lines += [f"Nl{name}n l{name} {name} 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 "
                  "adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08",
                  f"Nl{name}p l{name} {name} vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 "
                  "adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08",
                  f"cw_l{name} l{name} 0 {{0.15f*cap_scale*wire_scale}}"]
    return lines


def edge_stop(params):
    if not (math.isfinite(params.div_delay) and params.div_delay > 0):
        raise NoiseError(f"the fitted divider delay {params.div_delay:g} s is unusable")
    return EDGE_AT + EDGE_RUN_DELAYS * params.div_delay


def edge_transient_deck(corner, params, nets, wire_scale=1.0):
    lines = ["* divider and PFD flop edges", *edge_lines(corner, params, wire_scale),
             "",
             "* START STATE",
             # div rises on the first input edge, and both flops start cleared
             *divider_ic("xdiv", RATIO - 1, corner.vdd),
             ".ic v(xpfd.rstn)=0",
             ".option method=trap",
             ".control", f"tran {EDGE_STEP:.3e} {edge_stop(params):.4e} 0 {EDGE_STEP:.3e}",
             *wrdata_lines("wave.txt", [f"v({node})" for node in nets.nodes]), ".endc", ".end"]
    return "\n".join(lines)


@dataclass
class EdgePoint:
    net: str
    time: float                   # s, mid-swing crossing
    slope: float                  # V/s
    duration: float               # s, over which the node's noise acts
    levels: list                  # V of every held net, in the order of Nets.nodes


def switching_path(nets, wave, start, target, level):
    """Held nets whose crossings lead from start to target's first rise after it.

    Each net of the path is reached back from the target through the gates of
    the devices that drive it, and must cross before the net it drives, so a
    net that only follows the edge (a dead-zone line on qnu, say) stays out.
    """
    time = wave["time"]
    missing = [net for net in (start, target) if f"v({net})" not in wave]
    if missing:
        raise NoiseError(f"the edge run lacks {', '.join(missing)}")
    begins = crossings(time, wave[f"v({start})"], level, "both")
    if begins.size == 0:
        raise NoiseError(f"{start} never switched in the edge run")
    begin = begins[0]
    ends = crossings(time, wave[f"v({target})"], level, "rise")
    ends = ends[ends > begin]
    if ends.size == 0:
        raise NoiseError(f"{target} did not rise after {start}")
    path = {target: ends[0]}
    queue = [target]
    while queue:
        net = queue.pop()
        for gate in nets.drivers.get(net, []):
            if gate == start or gate in path:
                continue
            times = crossings(time, wave[f"v({gate})"], level, "both")
            times = times[(times > begin) & (times < path[net])]
            if times.size:
                path[gate] = times[-1]
                queue.append(gate)
    if not any(start in nets.drivers.get(net, []) for net in path):
        raise NoiseError(f"the path from {start} to {target} is broken")
    return sorted(path.items(), key=lambda item: item[1])


def edge_points(nets, wave, start, target, level):
    time = wave["time"]
    points = []
    for net, when in switching_path(nets, wave, start, target, level):
        value = wave[f"v({net})"]
        slope = float(np.interp(when, time[1:], np.diff(value) / np.diff(time)))
        rising = slope > 0
        low, high = value.min(), value.max()
        tenth = crossings(time, value, low + (0.1 if rising else 0.9) * (high - low),
                          "rise" if rising else "fall")
        tenth = tenth[tenth < when]
        if tenth.size == 0:
            raise NoiseError(f"{net} has no start of its swing before {when:g} s")
        levels = [float(np.interp(when, time, wave[f"v({node})"])) for node in nets.nodes]
        points.append(EdgePoint(net, when, abs(slope), HOLD_SHARE * (when - tenth[-1]), levels))
    return points


def edge_noise_deck(corner, nets, points, wire_scale=1.0):
    """Every net that reaches a gate held at its level at each switching instant.

    Nets inside a series stack reach no gate and find their own level, so a
    stacked device's noise still reaches the switching node. The sources, the
    reference buffer and the loads hang on held nets only, so they are left out.
    With the header's 1e12 shunt the operating point at ff and -40 C hung in
    source stepping, so the 1e10 shunt of the transient stays. It sends most
    instants into gmin stepping, and the header's 1000 Newton steps before it
    cost about a second each, so the simulator's default of 100 is used here.
    """
    vdd = corner.vdd
    nodes = nets.nodes
    lines = ["* divider and PFD flop noise at their switching points",
             preamble(corner, wire_scale=wire_scale, includes=["divider.sp"]),
             f"vdd vdd 0 {vdd:g}",
             *[f"vdz{bit} dz{bit} 0 {vdd if (GUARD_CODE >> bit) & 1 else 0:g}"
               for bit in range(4)],
             "vdzen dz_en 0 0",
             *[f"{instance} {' '.join(connections)} {cell}"
               for instance, (cell, connections) in EDGE_INSTANCES.items()],
             "",
             "* HELD NETS"]
    lines += [f"vh{index} {node} 0 dc {points[0].levels[index]:.6f} ac 0"
              for index, node in enumerate(nodes)]
    lines += [f"bs{number} s{number} 0 v=i(vh{nodes.index(point.net)})"
              for number, point in enumerate(points)]
    lines += [".option sparse rshunt=1e10 itl1=100", ".control", "set wr_vecnames",
              "set wr_singlescale"]
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1"
    for number, point in enumerate(points):
        lines += [f"alter vh{index} dc={level:.6f}" for index, level in enumerate(point.levels)]
        lines += [f"noise v(s{number}) vh0 {sweep}", "setplot noise1",
                  f"wrdata edge_noise_{number}.txt onoise_spectrum", "destroy all",
                  "op", f"let current_{number} = i(vh{nodes.index(point.net)})",
                  f"print current_{number}", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def edge_jitter(spectra, currents, points):
    """White jitter per edge (s rms) and its stages (net, slope V/s, current A, jitter s).

    Each switching net's time error is its white noise charge over the time
    that the noise acts, divided by the current that charges it,
    sqrt(S/2 * tau) / I, as for the reference buffer, and the stages add in power.
    """
    if not points or len(spectra) != len(points) or len(currents) != len(points):
        raise NoiseError("the edge noise runs and the switching points do not match")
    variance, stages = 0.0, []
    for (_, columns), current, point in zip(spectra, currents, points):
        if not (math.isfinite(current) and current != 0):
            raise NoiseError(f"{point.net} carries no current at its switching point")
        if not (math.isfinite(point.duration) and point.duration > 0):
            raise NoiseError(f"{point.net} has no usable switching time")
        white = columns["onoise_spectrum"][-1]
        jitter = math.sqrt(white / 2 * point.duration) / abs(current)
        variance += jitter ** 2
        stages.append((point.net, point.slope, abs(current), jitter))
    return math.sqrt(variance), stages


def all_edge_points(nets, wave, level):
    return {name: edge_points(nets, wave, start, target, level)
            for name, (start, target) in EDGE_PATHS.items()}


def edge_results(points, noise):
    """Jitter and stages of every path from the noise run of all their points in order."""
    out, first = {}, 0
    for name in EDGE_PATHS:
        count = len(points[name])
        numbers = range(first, first + count)
        spectra = [read_spectra(noise.folder / f"edge_noise_{number}.txt") for number in numbers]
        currents = [noise.values[f"current_{number}"] for number in numbers]
        out[name] = edge_jitter(spectra, currents, points[name])
        first += count
    return out


@dataclass
class BlockNoise:
    gm_white: np.ndarray          # A^2/Hz single-sided, gm_pump output while pulsing
    gm_flicker: np.ndarray
    cp_white: np.ndarray          # charge pump, both switches on
    cp_flicker: np.ndarray
    f: np.ndarray
    ref_jitter: float             # s rms added by the reference buffer per edge
    ref_stages: list = field(default_factory=list)   # (node, slope V/s, current A, jitter s)
    cpu_seconds: float = math.nan
    divider_jitter: float = math.nan   # s rms per div rise, tap 3 buffer and divider
    pfd_jitter: float = math.nan       # s rms, both flops' clock to up and dn in power
    edge_stages: dict = field(default_factory=dict)  # path: stages as in ref_stages


def block_noise(corner, params, wire_scale=1.0, log=log_nothing):
    started = children_cpu()
    devices = {name: subckt_devices(corner.netlist, name)
               for name in ("bias", "gm_pump", "charge_pump")}
    devices = {"bias": devices["bias"], "xgm": devices["gm_pump"], "xcp": devices["charge_pump"]}
    nets = edge_nets(corner.netlist)
    pump, edge, flops = spice.run_many(corner, [
        ("pump_noise", pump_deck(corner, params, devices, wire_scale),
         ["current_gm", "current_cp"]),
        ("ref_edge", ref_transient_deck(corner, wire_scale), []),
        ("edge_transient", edge_transient_deck(corner, params, nets, wire_scale), [])])
    f, gm = read_spectra(pump.folder / "gm_noise.txt")
    f_cp, cp = read_spectra(pump.folder / "cp_noise.txt")
    gm_white, gm_flicker = split_spectrum(gm)
    cp_white, cp_flicker = split_spectrum(cp)

    wave = edge.wave()
    snapshots, stages = [], []
    for node in REF_STAGES:
        value = wave[f"v({node_path(node)})"]
        direction = "rise" if node in ("n2", "ref") else "fall"
        low, high = value.min(), value.max()
        middle = crossings(wave["time"], value, corner.vdd / 2, direction)
        tenth = crossings(wave["time"], value, low + (0.1 if direction == "rise" else 0.9)
                          * (high - low), direction)
        if middle.size != 1 or tenth.size != 1:
            raise NoiseError(f"reference buffer node {node} switched {middle.size} times")
        when = middle[0]
        levels = [np.interp(when, wave["time"], wave[f"v({node_path(name)})"])
                  for name in REF_NODES]
        snapshots.append((node, levels))
        slope = abs(np.interp(when, wave["time"][1:], np.diff(value) / np.diff(wave["time"])))
        stages.append([node, slope, math.nan, HOLD_SHARE * (when - tenth[0])])
    points = all_edge_points(nets, flops.wave(), corner.vdd / 2)
    flat = [point for name in EDGE_PATHS for point in points[name]]
    noise, edge_noise = spice.run_many(corner, [
        ("ref_noise", ref_noise_deck(corner, snapshots, wire_scale),
         [f"current_{k}" for k in range(len(snapshots))]),
        ("edge_noise", edge_noise_deck(corner, nets, flat, wire_scale),
         [f"current_{number}" for number in range(len(flat))])])
    total = 0.0
    ref_stages = []
    for snapshot, stage in enumerate(stages):
        node, slope, _, duration = stage
        grid, columns = read_spectra(noise.folder / f"ref_noise_{snapshot}.txt")
        current = abs(noise.values[f"current_{snapshot}"])
        white = columns["onoise_spectrum"][-1]
        jitter = math.sqrt(white / 2 * duration) / current
        total += jitter ** 2
        ref_stages.append((node, slope, current, jitter))
    paths = edge_results(points, edge_noise)
    blocks = BlockNoise(gm_white, gm_flicker, cp_white, cp_flicker, f, math.sqrt(total),
                        ref_stages, children_cpu() - started,
                        divider_jitter=paths["divider"][0],
                        pfd_jitter=math.hypot(paths["pfd_up"][0], paths["pfd_dn"][0]),
                        edge_stages={name: stages for name, (_, stages) in paths.items()})
    log(f"gm_pump {math.sqrt(gm_white[-1]) * 1e12:.2f} pA/rtHz white; charge pump "
        f"{math.sqrt(cp_white[-1]) * 1e12:.2f} pA/rtHz white; reference buffer "
        f"{blocks.ref_jitter * 1e15:.1f} fs per edge; {blocks.cpu_seconds:.0f} CPU s")
    for name, (start, target) in EDGE_PATHS.items():
        jitter, stages = paths[name]
        parts = ", ".join(f"{net} {value * 1e15:.1f}" for net, _, _, value in stages)
        log(f"{name} edge {start} to {target}: {jitter * 1e15:.1f} fs per edge; by net (fs) {parts}")
    log(f"divider {blocks.divider_jitter * 1e15:.1f} fs and PFD flops "
        f"{blocks.pfd_jitter * 1e15:.1f} fs per edge at the PFD input (fallback sources)")
    return blocks


# LOOP SOURCES

def hold_capacitance(path=spice.CIRCUITS / "sampler.sp"):
    """Hold capacitors of the sampler as drawn (F, each side), before cap_scale."""
    text = Path(path).read_text().lower()
    values = []
    for side in ("p", "n"):
        match = re.search(rf"^chold_{side}\s+\S+\s+\S+\s+\{{?([0-9.]+)f", text, re.M)
        if not match:
            raise NoiseError(f"{path}: no chold_{side}")
        values.append(float(match.group(1)) * 1e-15)
    return values


def offsets():
    decades = math.log10(F_HIGH / F_LOW)
    return np.geomspace(F_LOW, F_HIGH, int(round(decades * POINTS_PER_DECADE)) + 1)


def source_spectra(params, ring, mode, blocks=None, f=None):
    """Output phase noise of every source, rad^2/Hz single-sided in VCO radians.

    blocks defaults to the pump and reference buffer noise kept with the ring.
    """
    if ring is None:
        raise NoiseError("the ring's phase noise is missing")
    blocks = ring.blocks if blocks is None else blocks
    if blocks is None:
        raise NoiseError("the pump and reference buffer noise is missing")
    f = offsets() if f is None else np.asarray(f, dtype=float)
    loop = linear.loop_of(params, mode)
    error = np.abs(linear.error_transfer(loop, f)) ** 2
    closed = np.abs(linear.closed_loop(loop, f)) ** 2
    kelvin = params.temp + KELVIN
    out = {}

    # oscillator side, high-pass to the output
    for part, values in ring.s_phi.items():
        out[part] = log_interpolate(f, ring.f, values) * error
    s = 2j * np.pi * f
    divider = loop.c1 / (loop.c1 + loop.c2 + s * loop.r1 * loop.c1 * loop.c2)
    out["filter_r1"] = (4 * BOLTZMANN * kelvin * loop.r1
                        * np.abs(divider * 2 * np.pi * loop.kvco / s) ** 2 * error)

    # detector side, in VCO radians at the input, low-pass to the output
    vco_radian = 1 / (2 * np.pi * F_OUT)
    if mode == "ss":
        holds = [value * params.cap_scale for value in hold_capacitance()]
        variance = sum(BOLTZMANN * kelvin / value for value in holds)
        kss = params.kss * vco_radian
        out["sampler_ktc"] = 2 * variance / kss ** 2 / F_REF * closed
        duty = params.pulse_width / T_REF
        white = log_interpolate(f, blocks.f, blocks.gm_white)
        flicker = log_interpolate(f, blocks.f, np.maximum(blocks.gm_flicker, 1e-300))
        out["gm_pump"] = (duty * white + duty ** 2 * flicker) / loop.kd ** 2 * closed
    else:
        duty = params.reset_delay / T_REF
        white = log_interpolate(f, blocks.f, blocks.cp_white)
        flicker = log_interpolate(f, blocks.f, np.maximum(blocks.cp_flicker, 1e-300))
        out["charge_pump"] = (duty * white + duty ** 2 * flicker) / loop.kd ** 2 * closed
        # The PFD is silent in lock in sub-sampling mode, so these act in fallback only.
        for name, value in (("divider", blocks.divider_jitter), ("pfd_flops", blocks.pfd_jitter)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
                raise NoiseError(f"the {name} edge jitter is missing ({value!r})")
            out[name] = edge_density(value, closed)
    out["ref_buffer"] = edge_density(blocks.ref_jitter, closed)
    return f, out


def edge_density(jitter, closed):
    """Output phase density (rad^2/Hz in VCO radians) of white jitter (s rms) on each edge at
    the PFD input, sampled once a reference cycle.

    An edge time is a phase of 2 pi F_REF per second in reference radians, and
    the loop passes it N times larger in band, 2 pi F_OUT per second in VCO
    radians, which closed (|L/(1+L)|^2 in VCO radians) holds.
    """
    vco_radian = 1 / (2 * np.pi * F_OUT)
    return 2 * (jitter / vco_radian) ** 2 / F_REF * closed


def integrated_jitter(f, s_phi, f_carrier=F_OUT, low=F_LOW, high=F_HIGH):
    """rms jitter (s) of a single-sided phase density integrated from low to high."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.ndim != 1 or f.shape != s_phi.shape or f.size < 2:
        raise NoiseError("offsets and densities must be 1-D arrays of one length")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s_phi))):
        raise NoiseError("a density or an offset is not finite")
    if np.any(np.diff(f) <= 0) or np.any(s_phi < 0):
        raise NoiseError("offsets must rise and densities must not be negative")
    if f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"densities cover {f[0]:g}..{f[-1]:g} Hz, not {low:g}..{high:g} Hz")
    inside = (f >= low * (1 - 1e-9)) & (f <= high * (1 + 1e-9))
    grid, values = f[inside], s_phi[inside]
    # power law between points, exact for f^-n shapes
    variance = 0.0
    for f0, f1, v0, v1 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if v0 <= 0 or v1 <= 0:
            variance += 0.5 * (v0 + v1) * (f1 - f0)
            continue
        slope = math.log(v1 / v0) / math.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            variance += v0 * f0 * math.log(f1 / f0)
        else:
            variance += v0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return math.sqrt(variance) / (2 * math.pi * f_carrier)


def jitter(params, ring, mode, blocks=None, log=log_nothing):
    """Integrated rms jitter estimate (s) of one mode and each source's share of the variance."""
    f, parts = source_spectra(params, ring, mode, blocks)
    total = integrated_jitter(f, sum(parts.values()))
    shares = {name: (integrated_jitter(f, values) / total) ** 2 for name, values in parts.items()}
    label = {"ss": "sub-sampling", "fb": "fallback"}[mode]
    log(f"{label} jitter estimate {total * 1e12:.3f} ps rms, 100 kHz to 100 MHz")
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        log(f"  {name:<14s} {share * 100:5.1f} %  ({math.sqrt(share) * total * 1e12:.3f} ps)")
    return total, shares


def phase_noise_by_source(params, ring, blocks, mode):
    """Offsets (Hz) and L(f) in dBc/Hz of every source and their sum, for a plot."""
    f, parts = source_spectra(params, ring, mode, blocks)
    curves = {name: 10 * np.log10(values / 2) for name, values in parts.items()}
    curves["total"] = 10 * np.log10(sum(parts.values()) / 2)
    curves["free_running_ring"] = 10 * np.log10(ring.total(f) / 2)
    return f, curves


def measure(corner, params, wire_scale=1.0, log=log_nothing):
    """Ring, pump and reference buffer noise of one corner, ready for jitter()."""
    ring = ring_noise(corner, params, wire_scale, log)
    ring.blocks = block_noise(corner, params, wire_scale, log)
    return ring


def figures(params, ring, log=log_nothing):
    """Jitter estimates of both modes and the ring's phase noise, as the model bench prints them."""
    out = {"ring_pn_1mhz_dbc": ring.dbc(1e6), "ring_kvco_isf_ghz_per_v": ring.k_vctrl_isf / 1e9,
           "ring_kvco_held_ghz_per_v": ring.k_vctrl_held / 1e9,
           "kvco_isf_ratio": ring.kvco_ratio, "held_shortfall": ring.held_shortfall,
           "ring_noise_cpu_s": ring.cpu_seconds}
    out |= {f"ring_pn_{group}_dbc": group_dbc(ring, group, 1e6) for group in GROUPS}
    for mode in ("ss", "fb"):
        total, shares = jitter(params, ring, mode, log=log)
        out[f"jitter_{mode}_ps"] = total * 1e12
        for name, share in shares.items():
            out[f"jitter_{mode}_share_{name}_pct"] = share * 100
    return out
