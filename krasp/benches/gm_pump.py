import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from krasp import helpermeas, spice, ssd
from krasp.benches.sampler import detector_deck, read_cycles, ring_edge, with_nudge
from krasp.measure import MeasurementError, average, paired

FIGURES = ["kd_ua_per_rad", "pump_sign", "net_charge_fc", "returning_charge_fc",
           "kd_spread_pct", "sat_charge_fc", "power_uw", "ring_edge_ps", "nudge_charge_fc",
           "nudge_charge_min_fc", "nudge_charge_max_fc"]

# One point on each side about a quarter ring period from the lock point (11 to
# 20 ps at the corners and crossings), where the held difference is flattest. Each
# must lie at least SATURATION_REACH from the measured zero, well beyond the
# widest linear range (27 ps at ss).
SATURATED = (-50e-12, 75e-12)
SATURATION_REACH = 45e-12
SWEEP = np.concatenate([[SATURATED[0]], np.arange(-2.5e-12, 30.1e-12, 2.5e-12),
                        [SATURATED[1]]])
# Delays of the sweep read again with the nudge high, around the held zero
# (11 to 16 ps at the corners and crossings).
NUDGED = (7.5e-12, 15e-12, 22.5e-12)
SLOPE_HALF_WIDTH = 5e-12
WINDOW_BEFORE = 0.25e-9
CONTROL_MARGIN = 0.2
STEP_LINE = re.compile(r"^tran 1p (\S+) 0 1p$", re.MULTILINE)


def control_points(vdd):
    return {"low": CONTROL_MARGIN, "mid": vdd / 2, "high": vdd - CONTROL_MARGIN}


def saturated_charge(delays, charges, zero, lead=SATURATED[0], lag=SATURATED[1],
                     reach=SATURATION_REACH):
    """The smaller of the charge sourced with the ring lagging far and the charge
    sunk with it leading far.

    A side pumped the wrong way counts negative, so a swapped sign never passes.
    """
    delays, charges = paired(delays, charges, 2, "the delays and charges")
    found = []
    for delay in (lead, lag):
        index = np.flatnonzero(np.abs(delays - delay) < 1e-15)
        if index.size != 1:
            raise MeasurementError(f"{index.size} readings at the delay {delay:g} s")
        found.append(int(index[0]))
    if not (lead <= zero - reach and lag >= zero + reach):
        raise MeasurementError(f"the held zero at {zero:g} s leaves no saturated point "
                               f"{reach:g} s away on both sides")
    return float(min(charges[found[1]], -charges[found[0]]))


def point_figures(result, vdd, delays, nudged=NUDGED):
    """Gain, charges at the held zero, nudge charge and detector power at one vctrl level."""
    swept = len(delays)
    wave, edges, held, late = read_cycles(result, vdd, with_nudge(delays, nudged))
    time = wave["time"]

    # current into vctrl is positive when the pump sources
    pumped = wave["i(vctrl)"]
    net, returning = [], []
    for edge in edges:
        start = edge - WINDOW_BEFORE
        charge, back = ssd.cycle_charge(time, pumped, start, start + ssd.REF_PERIOD)
        net.append(charge)
        returning.append(back)
    net, returning = np.array(net), np.array(returning)
    nudge_net = net[swept + 1:]
    net, returning, late = net[:swept], returning[:swept], late[:swept]

    delays = np.asarray(delays)
    zero = ssd.zero_crossing(delays, late)
    slope = ssd.slope_at(delays, net, zero, SLOPE_HALF_WIDTH)
    kd = slope * ssd.VCO_RADIAN / ssd.REF_PERIOD

    start, stop = edges[0] - WINDOW_BEFORE, edges[swept - 1] - WINDOW_BEFORE
    supply = wave["i(vdd_det)"] + wave["i(vdd_ref)"]
    power = -vdd * average(time, supply, start, stop)
    return {
        "kd": kd,
        "net": float(np.interp(zero, delays, net)),
        "returning": float(np.interp(zero, delays, returning)),
        "saturated": saturated_charge(delays, net, zero),
        "nudge": helpermeas.nudge_charge(delays, net, nudged, nudge_net, zero),
        "power": power,
    }


def finer(deck):
    """The deck at half its 1 ps maximum step."""
    text, count = STEP_LINE.subn(r"tran 1p \1 0 0.5p", deck)
    if count != 1:
        raise MeasurementError(f"{count} transient lines at a 1 ps step in the detector deck")
    return text


def run_level(corner, name, deck):
    """One control level, repeated at half the step if ngspice stops.

    ngspice stopped the deck at vctrl = 0.2 V with "timestep too small" on a
    ring rise at tt and at ss with the passives at 0.8, and finished both at a
    0.5 ps step. The stop moves with any small change of the deck.
    """
    try:
        return spice.run(corner, name, deck)
    except spice.SimulationError:
        return spice.run(corner, f"{name}_fine", finer(deck))


def run(corner, **options):
    points = control_points(corner.vdd)
    edge = ring_edge(corner)
    with ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
        futures = [pool.submit(run_level, corner, f"gm_pump_{name}",
                               detector_deck(corner, SWEEP, edge, pump=level, nudged=NUDGED))
                   for name, level in points.items()]
        results = [future.result() for future in futures]
    figures = {name: point_figures(result, corner.vdd, SWEEP)
               for name, result in zip(points, results)}

    for name, figure in figures.items():
        print(f"gm_pump {name}: K_d {figure['kd'] * 1e6:.4f} uA/rad, saturated charge "
              f"{figure['saturated'] * 1e15:.4f} fC, nudge {figure['nudge'] * 1e15:.4f} fC",
              file=sys.stderr, flush=True)

    gains = np.array([figure["kd"] for figure in figures.values()])
    if np.any(np.sign(gains) != np.sign(gains[0])):
        raise MeasurementError(f"pump gain changes sign over the control range: {gains}")
    mid = figures["mid"]["kd"]

    return {
        "kd_ua_per_rad": mid * 1e6,
        "pump_sign": float(np.sign(mid)),
        "net_charge_fc": ssd.worst([figure["net"] for figure in figures.values()]) * 1e15,
        "returning_charge_fc": ssd.worst([figure["returning"] for figure in figures.values()])
        * 1e15,
        "kd_spread_pct": ssd.spread_pct(gains, mid),
        "sat_charge_fc": min(figure["saturated"] for figure in figures.values()) * 1e15,
        "power_uw": figures["mid"]["power"] * 1e6,
        "ring_edge_ps": edge.figures()["ring_edge_ps"],
        "nudge_charge_fc": figures["mid"]["nudge"] * 1e15,
        "nudge_charge_min_fc": min(figure["nudge"] for figure in figures.values()) * 1e15,
        "nudge_charge_max_fc": max(figure["nudge"] for figure in figures.values()) * 1e15,
    }
