"""Charge pump bench: currents over the control range, charge per cycle, leak into vctrl, power."""

import numpy as np

from krasp import helpermeas, spice
from krasp.measure import MeasurementError, supply_power

FIGURES = ["i_up_ua", "i_dn_ua", "mismatch_max_pct", "net_charge_fc", "fb_net_charge_fc",
           "fb_returning_charge_fc", "cp_power_uw", "cp_off_na", "leak_na", "leak_cp_off_na",
           "leak_cp_idle_na", "leak_filter_na", "leak_gm_na", "cp_off_supply_na", "dump_offset_mv"]

PERIOD = 4e-9          # reference period
PULSE = 85e-12         # PFD reset width at tt
POINTS = 5             # control voltages from 0.2 V to vdd - 0.2 V
CYCLES = 2             # the last one is measured
EDGE = 20e-12
START = 0.5e-9         # first pump pulse
HOLD_COMMON = 0.25     # V, the sampler's held common mode at lock

# Every path that touches vctrl with its enable low, each behind its own ammeter.
# The pump is off in two ways: cp_en low, and cp_en high with up and dn low.
LEAK_PATHS = {
    "cp_off": "xoff vss vss vss leak_cp_off nbias vdd_off vss charge_pump",
    "cp_idle": "xidle vss vss cp_en leak_cp_idle nbias vdd vss charge_pump",
    "filter": "xfilter leak_filter vss vdd vss loop_filter",
    "gm": "xgm hold hold vss vss vss leak_gm nbias vdd vss gm_pump",
}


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


def _sweep(points):
    low, high = points[0], points[-1]
    return f"dc vctl {low:.6g} {high:.6g} {(high - low) / (len(points) - 1):.6g}"


def current_deck(corner, points, wire_scale=1.0):
    """Static up and then down current over vctrl, as two DC sweeps."""
    text = deck(corner, points[0], True, False, wire_scale=wire_scale)
    head = text[:text.index(".control")]
    vdd = corner.vdd
    return "\n".join([
        head.rstrip(),
        ".control",
        _sweep(points),
        *spice.wrdata_lines("up.txt", ["i(vctl)"]),
        "alter vup dc = 0",
        f"alter vdn dc = {vdd:g}",
        _sweep(points),
        *spice.wrdata_lines("dn.txt", ["i(vctl)"]),
        ".endc"])


def leak_deck(corner, points, wire_scale=1.0):
    """Every path into vctrl switched off, swept together over the control range."""
    text = deck(corner, points[0], False, False, wire_scale=wire_scale)
    head = text[:text.index("xdut")]
    # With cp_en low the pump's stack nodes at -40 C are tied only by femtoamps, and the
    # operating point at ff and at ss, -40 C failed under the header's 1e12 shunt. 1e11
    # draws at most 6 pA at each path's terminal, about 1 % of the limit over all four.
    lines = [head.rstrip(),
             ".option rshunt=1e11",
             f"vhold hold vss {HOLD_COMMON:g}",
             "voff vdd_off vss {vdd}",
             "",
             "* PATHS"]
    for name, instance in LEAK_PATHS.items():
        lines += [f"vm_{name} vctrl leak_{name} 0", instance]
    vectors = [f"i(vm_{name})" for name in LEAK_PATHS] + ["v(xidle.dump)", "i(voff)"]
    lines += ["",
              ".control",
              _sweep(points),
              *spice.wrdata_lines("leak.txt", vectors),
              ".endc"]
    return "\n".join(lines)


def _read_sweep(result, name, points, columns):
    """Columns of a DC sweep over points, by name, with the sweep itself checked."""
    path = result.folder / name
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    with path.open() as handle:
        names = [word.lower() for word in handle.readline().split()]
    if names[1:] != [column.lower() for column in columns]:
        raise MeasurementError(f"{path} holds {names[1:]}, not {columns}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as exc:
        raise MeasurementError(f"{path}: unreadable data") from exc
    if data.shape != (len(points), 1 + len(columns)) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds {data.shape}, not {len(columns)} columns "
                               f"over {len(points)} points")
    if np.max(np.abs(data[:, 0] - points)) > 1e-6:
        raise MeasurementError(f"{path} does not hold the sweep {list(points)}")
    return {column: data[:, 1 + index] for index, column in enumerate(columns)}


def static_currents(result, points):
    """Up and down currents at each sweep point, both positive for a working pump."""
    up = _read_sweep(result, "up.txt", points, ["i(vctl)"])["i(vctl)"]
    down = -_read_sweep(result, "dn.txt", points, ["i(vctl)"])["i(vctl)"]
    if np.min(up) <= 0 or np.min(down) <= 0:
        raise MeasurementError("a pump current has the wrong sign")
    return up, down


def leaks(result, points):
    """Current (A) into vctrl from each path over the sweep, the dump node's offset (V) and
    the supply current (A) of the pump with cp_en low.

    The ammeters carry current from vctrl into each path, so a leak into vctrl reads
    negative there and is turned round here.
    """
    columns = [f"i(vm_{name})" for name in LEAK_PATHS] + ["v(xidle.dump)", "i(voff)"]
    data = _read_sweep(result, "leak.txt", points, columns)
    paths = {name: -data[f"i(vm_{name})"] for name in LEAK_PATHS}
    offset = data["v(xidle.dump)"] - np.asarray(points)
    return paths, offset, -data["i(voff)"]


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def leak_figures(paths):
    """Worst net leak over the control range, with the pump off either way, and each path's
    own worst, all in nA with a leak into vctrl positive."""
    missing = [name for name in LEAK_PATHS if name not in paths]
    if missing:
        raise MeasurementError(f"no leak for {', '.join(missing)}")
    others = np.asarray(paths["filter"]) + np.asarray(paths["gm"])
    net = np.concatenate([np.asarray(paths["cp_off"]) + others,
                          np.asarray(paths["cp_idle"]) + others])
    figures = {"leak_na": abs(worst(net)) * 1e9}
    for name in LEAK_PATHS:
        figures[f"leak_{name}_na"] = worst(paths[name]) * 1e9
    return figures


def last_cycle():
    start = START - 0.2e-9 + (CYCLES - 1) * PERIOD
    return start, start + PERIOD


def run(corner, **options):
    points = control_points(corner.vdd)
    middle = POINTS // 2
    jobs = [("cp_currents", current_deck(corner, points), []),
            ("cp_leak", leak_deck(corner, points), [])]
    jobs += [(f"cp_fb_{index}", deck(corner, vctrl, True, True, pulses=True), [])
             for index, vctrl in enumerate(points)]
    currents, leak, *fallback_runs = spice.run_many(corner, jobs)

    start, stop = last_cycle()
    try:
        up, down = static_currents(currents, points)
        paths, offset, off_supply = leaks(leak, points)
        fallback = []
        for result in fallback_runs:
            wave = result.wave("wave.txt")
            fallback.append(helpermeas.charges(wave["time"], wave["i(vctl)"], start, stop))
        wave = fallback_runs[middle].wave("wave.txt")
        power = supply_power(wave["time"], wave["i(vvdd)"], corner.vdd, start, stop)
        figures = leak_figures(paths)
    except (MeasurementError, spice.SimulationError) as exc:
        raise spice.SimulationError(f"charge_pump: {exc}") from exc

    figures |= {
        "i_up_ua": up[middle] * 1e6,
        "i_dn_ua": down[middle] * 1e6,
        "mismatch_max_pct": helpermeas.mismatch_pct(up, down),
        "net_charge_fc": worst(paths["cp_idle"]) * PERIOD * 1e15,
        "fb_net_charge_fc": worst([net for net, _ in fallback]) * 1e15,
        "fb_returning_charge_fc": max(back for _, back in fallback) * 1e15,
        "cp_power_uw": power * 1e6,
        "cp_off_na": abs(worst(paths["cp_off"])) * 1e9,
        "cp_off_supply_na": abs(worst(off_supply)) * 1e9,
        "dump_offset_mv": abs(worst(offset)) * 1e3,
    }
    for index, vctrl in enumerate(points):
        millivolts = round(vctrl * 1000)
        figures[f"i_up_{millivolts}mv_ua"] = up[index] * 1e6
        figures[f"i_dn_{millivolts}mv_ua"] = down[index] * 1e6
    return figures
