from dataclasses import dataclass

import numpy as np

from krasp import spice, ssd
from krasp.benches import ring
from krasp.measure import MeasurementError, crossings

FIGURES = ["kss_mv_per_ps", "kss_v_per_rad", "linear_range_ps", "sample_offset_ps",
           "droop_mv", "pulse_delay_ps", "pulse_width_ps", "ref_edge_ps", "ring_edge_ps",
           "ring_fall_ps", "ring_swing_v", "ring_run_ghz"]

# RING EDGE
# The ring with its loads at mid-supply, band 16, and its measured cycle
# stretched or shrunk to 4.0 GHz. A current-starved ring's edges follow its
# period only roughly (about 1 % in 10 % of frequency), so a band more than
# EDGE_NEAR off 4.0 GHz gets a second run 8 codes towards it, and the two
# cycles are interpolated in frequency to 4.0 GHz.
EDGE_BAND = 16
EDGE_BAND_STEP = 8
EDGE_NEAR = 0.1
EDGE_REACH = 3.0             # largest extrapolation, in spans of the two runs
EDGE_TARGET = 1 / ssd.RING_PERIOD
EDGE_RUN = 2.0e-9
EDGE_SETTLE = 0.8e-9         # the start from .ic is over by then
EDGE_POINTS = 250            # 1 ps apart at 4.0 GHz
EDGE_TOLERANCE = 1e-3        # V, largest departure of the source's table from the cycle
SOURCE_RESISTANCE = 50
RSHUNT = 1e10                # 100 pS on every node, a simulator aid

FIRST_EDGE = 1e-9
REF_EDGE = 50e-12
HELD_READ = 1.95e-9  # late in the hold phase, before ref falls
SLOPE_HALF_WIDTH = 5e-12
DROOP_REACH = 10e-12
PULSE_WINDOW = 1.5e-9
NUDGE_RISE = 2.0e-9  # after the spare edge, clear of its pulse and of the next ring step

# ring delay after ref_in, fine around the lock point, in two runs of interleaved points
SWEEP = np.concatenate([np.arange(-45e-12, -5.1e-12, 5e-12),
                        np.arange(-5e-12, 34.9e-12, 2.5e-12),
                        np.arange(35e-12, 75.1e-12, 5e-12)])


@dataclass
class RingEdge:
    """One cycle of p0 and p5 from p0's rising mid-supply crossing, at 4.0 GHz."""
    phase: np.ndarray
    p0: np.ndarray
    p5: np.ndarray
    run_frequency: float

    def figures(self):
        rise, fall = ssd.cycle_edges(self.phase, self.p0)
        return {"ring_edge_ps": rise * ssd.RING_PERIOD * 1e12,
                "ring_fall_ps": fall * ssd.RING_PERIOD * 1e12,
                "ring_swing_v": float(self.p0.max() - self.p0.min()),
                "ring_run_ghz": self.run_frequency / 1e9}

    def source(self, node, count):
        """Source of p0 or p5 driven by the cycle count on node count.

        A behavioural source reads the cycle from a table of its phase, so that
        the table's corners are no breakpoints: as PWL points of time they
        doubled the run's time points.
        """
        value = {"p0": self.p0, "p5": self.p5}[node]
        kept = ssd.simplified(self.phase, value, EDGE_TOLERANCE)
        table = ", ".join(f"{phase:.6g}, {level:.5g}" for phase, level
                          in ssd.cycle_table(self.phase[kept], value[kept]))
        return (f"b{node} {node}_drive 0 v = pwl(v({count}) - floor(v({count})), {table})")


def edge_from(wave, vdd):
    """The mean cycle of p0 and p5 after the start, aligned on p0's rises."""
    time = wave["time"]
    rises = crossings(time, wave["v(p0)"], vdd / 2, "rise")
    rises = rises[rises >= EDGE_SETTLE]
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} p0 rises after {EDGE_SETTLE:g} s, "
                               "the ring is not oscillating")
    phase, p0 = ssd.mean_cycle(time, wave["v(p0)"], rises, EDGE_POINTS)
    _, p5 = ssd.mean_cycle(time, wave["v(p5)"], rises, EDGE_POINTS)
    if not p0[-1] < vdd / 2 < p0[1]:
        raise MeasurementError("p0's mean cycle does not start on its rise")
    if not p5.max() - p5.min() > 0.5 * (p0.max() - p0.min()):
        raise MeasurementError("p5 does not swing with p0")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    return RingEdge(phase, p0, p5, float(frequency))


def edge_between(first, second, target=EDGE_TARGET):
    """The cycle at target, linear in frequency between or beyond two runs."""
    span = second.run_frequency - first.run_frequency
    if abs(span) < 0.01 * first.run_frequency:
        raise MeasurementError("the two bands run at one frequency")
    weight = (target - first.run_frequency) / span
    if not -EDGE_REACH <= weight <= 1 + EDGE_REACH:
        raise MeasurementError(f"{target / 1e9:g} GHz lies far outside the bands' "
                               f"{first.run_frequency / 1e9:.3f} and "
                               f"{second.run_frequency / 1e9:.3f} GHz")
    nearer = min((first, second), key=lambda edge: abs(edge.run_frequency - target))
    return RingEdge(first.phase, first.p0 + weight * (second.p0 - first.p0),
                    first.p5 + weight * (second.p5 - first.p5), nearer.run_frequency)


def band_edge(corner, band, wire_scale):
    def text(guess):
        return ring.deck(corner, band, f"dc {corner.vdd / 2:.6g}", EDGE_RUN, wire_scale,
                         guess=guess)
    result = ring.run_guessed(corner, f"ring_edge_band{band:02d}", text)
    return edge_from(result.wave("wave.txt"), corner.vdd)


def ring_edge(corner, wire_scale=1.0):
    """p0 and p5 of the ring bench's deck at the corner near 4.0 GHz, vctrl at mid-supply."""
    first = band_edge(corner, EDGE_BAND, wire_scale)
    if abs(first.run_frequency / EDGE_TARGET - 1) <= EDGE_NEAR:
        return first
    step = EDGE_BAND_STEP if first.run_frequency < EDGE_TARGET else -EDGE_BAND_STEP
    second = band_edge(corner, EDGE_BAND + step, wire_scale)
    return edge_between(first, second)


def with_nudge(delays, nudged):
    """Every read delay of a deck: the sweep, then a spare edge in which the nudge
    rises, then the nudged delays."""
    nudged = list(nudged)
    return list(delays) + ([nudged[0]] + nudged if nudged else [])


def detector_deck(corner, delays, edge, pump=None, wire_scale=1.0, nudged=()):
    """The detector from ref_in and two ring phases, one reference edge per delay.

    The first edge only charges the bootstrap capacitors and is not read.
    edge is the ring's measured cycle. pump is None (the sampler bench loads
    hold and pulse with the pair and enable gate they drive) or the vctrl
    level of a gm_pump with its bias. nudged delays follow the sweep with the
    gm_pump's nudge high (see with_nudge).
    """
    if nudged and pump is None:
        raise MeasurementError("a nudged deck needs the gm_pump")
    swept = len(delays)
    delays = with_nudge(delays, nudged)
    delays = [delays[0]] + list(delays)
    edges = [FIRST_EDGE + index * ssd.REF_PERIOD for index in range(len(delays))]
    rises = ssd.ring_rises(edges, delays)
    stop = edges[-1] + ssd.REF_PERIOD - 0.1e-9
    vdd = corner.vdd
    lines = [
        spice.preamble(corner, wire_scale=wire_scale),
        "vdd_det vdd_det 0 {vdd}",
        "vdd_ref vdd_ref 0 {vdd}",
        "vdd_load vdd_load 0 {vdd}",
        "",
        "* STIMULUS",
        f"vref ref_drive 0 pwl({ssd.pwl_text(ssd.reference(edges, REF_EDGE, vdd))})",
        "rref ref_drive ref_in 1k",
        "* p0 and p5 as measured on the ring, which already carries the tap",
        "* buffers, routes and phase buffers, so the source is kept stiff",
        "vcount count 0 pwl("
        + ssd.pwl_text(ssd.cycle_count(rises, stop + ssd.RING_PERIOD), digits=10) + ")",
        edge.source("p0", "count"),
        edge.source("p5", "count"),
        f"rp0 p0_drive p0 {SOURCE_RESISTANCE}",
        f"rp5 p5_drive p5 {SOURCE_RESISTANCE}",
        "",
        "* DETECTOR",
        "xtap0 p0 tap0 vdd_det 0 tap_buffer",
        "xtap5 p5 tap5 vdd_det 0 tap_buffer",
        "xref ref_in ref refb vdd_ref 0 ref_buffer",
        "xsampler ref refb tap0 tap5 hold_p hold_n vdd_det 0 sampler",
        "xpulse ref pulse vdd_det 0 pulse_gen",
        "",
        "* LOADS",
        "* stand-in for the PFD flip-flop clock pin",
        "Nnclk clk_load ref 0 0 nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",
        "Npclk clk_load ref vdd_load vdd_load pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",
    ]
    if pump is None:
        lines += [
            "* pump input pair, drains held near their level in the pump",
            "Nphold_p pair_drain hold_p vdd_load vdd_load pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",
            "Nphold_n pair_drain hold_n vdd_load vdd_load pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",
            "vpair_drain pair_drain 0 0.2",
            "Nnpulse pulse_load pulse 0 0 nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08",
            "Nppulse pulse_load pulse vdd_load vdd_load pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08",
        ]
    else:
        lines += [
            "vdd_bias vdd_bias 0 {vdd}",
            "xbias vdd_bias 0 nbias pbias vdd_bias 0 bias",
            "xpump hold_p hold_n pulse vdd_det nudge vctrl nbias vdd_det 0 gm_pump",
            f"vctrl vctrl 0 {pump:.4g}",
        ]
        # nudge comes through 1 kOhm, as from a logic driver: driven stiffly, the
        # deck stopped with "timestep too small" at ss in two of three levels
        rise = edges[1 + swept] + NUDGE_RISE if nudged else None
        lines += ["rnudge nudge_drive nudge 1k",
                  f"vnudge nudge_drive 0 pwl(0 0 {rise:.6g} 0 {rise + REF_EDGE:.6g} {vdd:g})"
                  if nudged else "vnudge nudge_drive 0 0"]
    vectors = ["v(ref_in)", "v(ref)", "v(hold_p)", "v(hold_n)", "v(pulse)", "i(vdd_det)",
               "i(vdd_ref)"]
    if pump is not None:
        vectors.append("i(vctrl)")
        # The pump's ff operating point was not found at the header's 1 pS shunt
        # with its degeneration a decade low, so pump decks add a larger one. The
        # sampler deck keeps 1 pS, because 100 pS on the hold nodes made the droop six
        # times larger.
        lines.append(f".options rshunt={RSHUNT:g}" if RSHUNT else "")
    lines += [
        "",
        "* The boot capacitor floats while the switch tracks, and the operating",
        "* point at ff then needs more Newton steps than the default 100.",
        ".options method=trap itl1=1000",
        ".control",
        f"tran 1p {stop:.6g} 0 1p",
        *spice.wrdata_lines("wave.txt", vectors),
        ".endc",
    ]
    return "\n".join(lines)


def read_cycles(result, vdd, delays):
    """Per reference edge: ref_in crossing and held difference late in the hold."""
    wave = result.wave("wave.txt")
    time = wave["time"]
    edges = crossings(time, wave["v(ref_in)"], vdd / 2, "rise")
    if edges.size != len(delays) + 1:
        raise MeasurementError(f"{edges.size} reference edges for {len(delays)} delays")
    edges = edges[1:]
    held = wave["v(hold_p)"] - wave["v(hold_n)"]
    late = ssd.values_at(time, held, edges + HELD_READ)
    return wave, edges, held, late


def run(corner, **options):
    edge = ring_edge(corner)
    runs = [SWEEP[0::2], SWEEP[1::2]]
    jobs = [(f"sampler_{index}", detector_deck(corner, delays, edge), [])
            for index, delays in enumerate(runs)]
    results = spice.run_many(corner, jobs)

    offsets, late_values, droops, delays_after, widths, ref_edges = [], [], [], [], [], []
    readings = []
    for result, delays in zip(results, runs):
        wave, edges, held, late = read_cycles(result, corner.vdd, delays)
        readings.append((wave, edges, held, delays))
        offsets += list(delays)
        late_values += list(late)
        ref_edges += list(ssd.edge_time(wave["time"], wave["v(ref)"], corner.vdd))

    # SLOPE AND LINEAR RANGE
    offsets = np.array(offsets)
    late_values = np.array(late_values)
    zero = ssd.zero_crossing(offsets, late_values)
    slope = -ssd.slope_at(offsets, late_values, zero, SLOPE_HALF_WIDTH)
    if slope <= 0:
        raise MeasurementError(f"held difference rises with ring delay ({slope:g} V/s)")
    reach = ssd.linear_range(offsets, late_values, zero, -slope)

    # DROOP AND PULSE
    for wave, edges, held, delays in readings:
        time = wave["time"]
        sampled = edges + zero
        near = np.abs(np.asarray(delays) - zero) <= DROOP_REACH
        early = ssd.values_at(time, held, sampled[near] + 0.1e-9)
        late = ssd.values_at(time, held, edges[near] + HELD_READ)
        droops += list(np.abs(late - early))
        delay, width = ssd.pulses_after(time, wave["v(pulse)"], corner.vdd, sampled,
                                        PULSE_WINDOW)
        delays_after += list(delay)
        widths += list(width)
    if not droops:
        raise MeasurementError("no reference edge near the lock point")

    return {
        "kss_mv_per_ps": slope * 1e3 * 1e-12,
        "kss_v_per_rad": slope * ssd.VCO_RADIAN,
        "linear_range_ps": reach * 1e12,
        "sample_offset_ps": zero * 1e12,
        "droop_mv": abs(ssd.worst(droops)) * 1e3,
        "pulse_delay_ps": float(np.mean(delays_after)) * 1e12,
        "pulse_width_ps": float(np.mean(widths)) * 1e12,
        "ref_edge_ps": ssd.worst(ref_edges) * 1e12,
        **edge.figures(),
    }
