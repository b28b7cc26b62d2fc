"""Charge pump bench: currents over the control range, charge per cycle, power."""

import numpy as np

from krasp import helpermeas, spice
from krasp.measure import MeasurementError, supply_power

FIGURES = ["i_up_ua", "i_dn_ua", "mismatch_max_pct", "net_charge_fc",
           "returning_charge_fc", "fb_net_charge_fc", "cp_power_uw"]

PERIOD = 4e-9          # reference period
PULSE = 85e-12         # PFD reset width at tt
POINTS = 5             # control voltages from 0.2 V to vdd - 0.2 V
CYCLES = 3             # the last one is measured
EDGE = 20e-12
START = 0.5e-9         # first pump pulse


def control_points(vdd):
    return list(np.linspace(0.2, vdd - 0.2, POINTS))


def deck(corner, vctrl, up, dn, cp_en=True, pulses=False, wire_scale=1.0):
    """Pump at a held vctrl, with up and dn static or pulsed once a cycle."""
    def drive(name, active):
        if pulses and active:
            points = ["0 0"]
            for cycle in range(CYCLES):
                edge = START + cycle * PERIOD
                points += [f"{edge:.6g} 0", f"{edge + EDGE:.6g} {{vdd}}",
                           f"{edge + PULSE:.6g} {{vdd}}", f"{edge + PULSE + EDGE:.6g} 0"]
            source = f"pwl({' '.join(points)})"
        else:
            source = "{vdd}" if active else "0"
        # two inverters stand in for the PFD's output gate
        return [f"v{name} {name}_src vss {source}",
                f"r{name} {name}_src {name}_in 1k",
                f"N{name}1n {name}_b {name}_in vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",
                f"N{name}1p {name}_b {name}_in vdrv vdrv pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07",
                f"N{name}2n {name} {name}_b vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07",
                f"N{name}2p {name} {name}_b vdrv vdrv pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07"]

    stop = CYCLES * PERIOD + START
    lines = [spice.preamble(corner, wire_scale=wire_scale),
             "",
             "* SUPPLIES",
             "vvss vss 0 0",
             "vvdd vdd vss {vdd}",
             "vdrv vdrv vss {vdd}",
             "vbias vdd_bias vss {vdd}",
             f"vctl vctrl vss {vctrl:.6g}",
             "ven en vss {vdd}",
             f"vcpen cp_en_src vss {'{vdd}' if cp_en else 0}",
             "rcpen cp_en_src cp_en 1k",
             "",
             "* DRIVERS",
             *drive("up", up),
             *drive("dn", dn),
             "",
             "* BIAS AND DUT",
             "xbias en 0 nbias pbias vdd_bias vss bias",
             "xdut up dn cp_en vctrl nbias vdd vss charge_pump",
             "",
             ".control",
             f"tran 0.5p {stop:.6g} 0 1p",
             *spice.wrdata_lines("wave.txt", ["i(vctl)", "i(vvdd)"]),
             ".endc"]
    return "\n".join(lines)


def current_deck(corner, points, wire_scale=1.0):
    """Static up and then down current over vctrl, as two DC sweeps."""
    low, high = points[0], points[-1]
    increment = (high - low) / (len(points) - 1)
    text = deck(corner, points[0], True, False, wire_scale=wire_scale)
    head = text[:text.index(".control")]
    vdd = corner.vdd
    return "\n".join([
        head.rstrip(),
        ".control",
        f"dc vctl {low:.6g} {high:.6g} {increment:.6g}",
        *spice.wrdata_lines("up.txt", ["i(vctl)"]),
        "alter vup dc = 0",
        f"alter vdn dc = {vdd:g}",
        f"dc vctl {low:.6g} {high:.6g} {increment:.6g}",
        *spice.wrdata_lines("dn.txt", ["i(vctl)"]),
        ".endc"])


def static_currents(result, points):
    """Up and down currents at each sweep point, both positive for a working pump."""
    currents = []
    for name in ("up.txt", "dn.txt"):
        path = result.folder / name
        if not path.is_file():
            raise MeasurementError(f"{path} was not written")
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as exc:
            raise MeasurementError(f"{path}: unreadable data") from exc
        if data.shape != (len(points), 2) or np.max(np.abs(data[:, 0] - points)) > 1e-6:
            raise MeasurementError(f"{path} does not hold the sweep {list(points)}")
        currents.append(data[:, 1])
    up, down = currents[0], -currents[1]
    if np.min(up) <= 0 or np.min(down) <= 0:
        raise MeasurementError("a pump current has the wrong sign")
    return up, down


def last_cycle():
    start = START - 0.2e-9 + (CYCLES - 1) * PERIOD
    return start, start + PERIOD


def run(corner, **options):
    points = control_points(corner.vdd)
    middle = POINTS // 2
    jobs, keys = [], []
    for index, vctrl in enumerate(points):
        for kind, up, dn, pulses in (("up", True, False, False), ("dn", False, True, False),
                                     ("lock", False, False, False), ("fb", True, True, True)):
            keys.append((kind, index))
            jobs.append((f"cp_{kind}_{index}", deck(corner, vctrl, up, dn, pulses=pulses), []))
    keys.append(("off", middle))
    jobs.append(("cp_off", deck(corner, points[middle], True, True, cp_en=False), []))
    results = dict(zip(keys, spice.run_many(corner, jobs)))

    start, stop = last_cycle()
    try:
        def cycle_charges(key):
            wave = results[key].wave("wave.txt")
            return helpermeas.charges(wave["time"], wave["i(vctl)"], start, stop)

        up = [cycle_charges(("up", index))[0] / PERIOD for index in range(POINTS)]
        down = [-cycle_charges(("dn", index))[0] / PERIOD for index in range(POINTS)]
        if min(up) <= 0 or min(down) <= 0:
            raise MeasurementError("a pump current has the wrong sign")
        lock = [cycle_charges(("lock", index)) for index in range(POINTS)]
        fallback = [cycle_charges(("fb", index)) for index in range(POINTS)]
        off = cycle_charges(("off", middle))[0] / PERIOD
        wave = results[("fb", middle)].wave("wave.txt")
        power = supply_power(wave["time"], wave["i(vvdd)"], corner.vdd, start, stop)
    except MeasurementError as exc:
        raise spice.SimulationError(f"charge_pump: {exc}") from exc

    figures = {
        "i_up_ua": up[middle] * 1e6,
        "i_dn_ua": down[middle] * 1e6,
        "mismatch_max_pct": helpermeas.mismatch_pct(up, down),
        "net_charge_fc": max((net for net, _ in lock), key=abs) * 1e15,
        "returning_charge_fc": max(back for _, back in lock) * 1e15,
        "fb_net_charge_fc": max((net for net, _ in fallback), key=abs) * 1e15,
        "fb_returning_charge_fc": max(back for _, back in fallback) * 1e15,
        "cp_power_uw": power * 1e6,
        "cp_off_na": abs(off) * 1e9,
    }
    for index, vctrl in enumerate(points):
        millivolts = round(vctrl * 1000)
        figures[f"i_up_{millivolts}mv_ua"] = up[index] * 1e6
        figures[f"i_dn_{millivolts}mv_ua"] = down[index] * 1e6
    return figures
