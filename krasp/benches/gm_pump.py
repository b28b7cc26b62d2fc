import numpy as np

from krasp import spice, ssd
from krasp.benches.sampler import detector_deck, read_cycles, ring_edge
from krasp.measure import MeasurementError, average

FIGURES = ["kd_ua_per_rad", "pump_sign", "net_charge_fc", "returning_charge_fc",
           "kd_spread_pct", "power_uw", "ring_edge_ps"]

SWEEP = np.arange(-2.5e-12, 30.1e-12, 2.5e-12)
SLOPE_HALF_WIDTH = 5e-12
WINDOW_BEFORE = 0.25e-9
CONTROL_MARGIN = 0.2


def control_points(vdd):
    return {"low": CONTROL_MARGIN, "mid": vdd / 2, "high": vdd - CONTROL_MARGIN}


def point_figures(result, vdd, delays):
    """Gain, charges at the held zero, and detector power at one vctrl level."""
    wave, edges, held, late = read_cycles(result, vdd, delays)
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

    delays = np.asarray(delays)
    zero = ssd.zero_crossing(delays, late)
    slope = ssd.slope_at(delays, net, zero, SLOPE_HALF_WIDTH)
    kd = slope * ssd.VCO_RADIAN / ssd.REF_PERIOD

    start, stop = edges[0] - WINDOW_BEFORE, edges[-1] - WINDOW_BEFORE
    supply = wave["i(vdd_det)"] + wave["i(vdd_ref)"]
    power = -vdd * average(time, supply, start, stop)
    return {
        "kd": kd,
        "net": float(np.interp(zero, delays, net)),
        "returning": float(np.interp(zero, delays, returning)),
        "power": power,
    }


def run(corner, **options):
    points = control_points(corner.vdd)
    edge = ring_edge(corner)
    jobs = [(f"gm_pump_{name}", detector_deck(corner, SWEEP, edge, pump=level), [])
            for name, level in points.items()]
    results = spice.run_many(corner, jobs)
    figures = {name: point_figures(result, corner.vdd, SWEEP)
               for name, result in zip(points, results)}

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
        "power_uw": figures["mid"]["power"] * 1e6,
        "ring_edge_ps": edge.figures()["ring_edge_ps"],
    }
