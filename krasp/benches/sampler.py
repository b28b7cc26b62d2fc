import numpy as np

from krasp import spice, ssd
from krasp.measure import MeasurementError, crossings

FIGURES = ["kss_mv_per_ps", "kss_v_per_rad", "linear_range_ps", "sample_offset_ps",
           "droop_mv", "pulse_delay_ps", "pulse_width_ps", "ref_edge_ps"]

FIRST_EDGE = 1e-9
RING_EDGE = 30e-12
REF_EDGE = 50e-12
HELD_READ = 1.95e-9  # late in the hold phase, before ref falls
SLOPE_HALF_WIDTH = 5e-12
DROOP_REACH = 10e-12
PULSE_WINDOW = 1.5e-9

# ring delay after ref_in, fine around the lock point, in two runs of interleaved points
SWEEP = np.concatenate([np.arange(-45e-12, -5.1e-12, 5e-12),
                        np.arange(-5e-12, 34.9e-12, 2.5e-12),
                        np.arange(35e-12, 75.1e-12, 5e-12)])


def detector_deck(corner, delays, pump=None, wire_scale=1.0):
    """The detector from ref_in and two ring phases, one reference edge per delay.

    The first edge only charges the bootstrap capacitors and is not read.
    pump is None (the sampler bench loads hold and pulse with the pair and
    enable gate they drive) or the vctrl level of a gm_pump with its bias.
    """
    delays = [delays[0]] + list(delays)
    edges = [FIRST_EDGE + index * ssd.REF_PERIOD for index in range(len(delays))]
    rises = ssd.ring_rises(edges, delays)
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
        f"vp0 p0_drive 0 pwl({ssd.pwl_text(ssd.trapezoid(rises, RING_EDGE, vdd))})",
        f"vp5 p5_drive 0 pwl({ssd.pwl_text(ssd.trapezoid(rises, RING_EDGE, vdd, invert=True))})",
        "rp0 p0_drive p0 1k",
        "rp5 p5_drive p5 1k",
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
        "Nnclk clk_load ref 0 0 nmos_rvt l=20n nfin=2",
        "Npclk clk_load ref vdd_load vdd_load pmos_rvt l=20n nfin=2",
    ]
    if pump is None:
        lines += [
            "* pump input pair, drains held near their level in the pump",
            "Nphold_p pair_drain hold_p vdd_load vdd_load pmos_lvt l=20n nfin=2",
            "Nphold_n pair_drain hold_n vdd_load vdd_load pmos_lvt l=20n nfin=2",
            "vpair_drain pair_drain 0 0.2",
            "Nnpulse pulse_load pulse 0 0 nmos_rvt l=20n nfin=1",
            "Nppulse pulse_load pulse vdd_load vdd_load pmos_rvt l=20n nfin=1",
        ]
    else:
        lines += [
            "vdd_bias vdd_bias 0 {vdd}",
            "xbias vdd_bias 0 nbias pbias vdd_bias 0 bias",
            "xpump hold_p hold_n pulse vdd_det vctrl nbias vdd_det 0 gm_pump",
            f"vctrl vctrl 0 {pump:.4g}",
        ]
    stop = edges[-1] + ssd.REF_PERIOD - 0.1e-9
    vectors = ["v(ref_in)", "v(ref)", "v(hold_p)", "v(hold_n)", "v(pulse)", "i(vdd_det)",
               "i(vdd_ref)"]
    if pump is not None:
        vectors.append("i(vctrl)")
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
    runs = [SWEEP[0::2], SWEEP[1::2]]
    jobs = [(f"sampler_{index}", detector_deck(corner, delays), [])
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
    }
