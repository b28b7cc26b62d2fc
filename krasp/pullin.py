"""First cycles of PULL_IN on the helper's circuits: python3 -m krasp.pullin RUNDIR LEAD_PS."""

import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from krasp import measure
from krasp.benches.loop import nbias_start, ramp, reference_expression, step_source
from krasp.measure import MeasurementError
from krasp.model.params import F_OUT, N_DIV, PULL_IN_CODE, T_REF, LoopParams
from krasp.spice import BENCHES, Corner, preamble, run as run_deck, wrdata_lines

# A div edge comes first, so the PFD starts on the side where a fast last search step
# leaves it, and pairs once with the pump off.
FIRST_DIV = 1.5e-9
PUMP_ON_AFTER = 0.1e-9       # cp_en rises this long after a reference edge, as from clk_ref
MAX_STEP = 2e-12
RECORD = ["v(ref)", "v(div)", "v(up)", "v(dn)", "v(vctrl)", "v(xfilter.vint)", "v(cp_en)"]


@dataclass
class Cycle:
    start: float                 # s, reference edge at the PFD
    lead: float                  # s, reference edge less the div edge before it
    up: float                    # s, width of the gated up output in the cycle
    dn: float
    vctrl: float                 # V at the reference edge
    vint: float
    vctrl_low: float             # V, lowest in the cycle


def corner_of(rundir):
    """Corner and fitted set of a model bench's run folder at one corner."""
    rundir = Path(rundir).resolve()
    params = LoopParams.from_json(rundir / "params.json")
    for name in ("header.spice", "cells.spice"):
        if not (rundir / name).is_file():
            raise MeasurementError(f"{rundir / name} does not exist")
    corner = Corner(name=params.corner, process=params.corner, vdd=params.vdd,
                    temp=params.temp, res_scale=params.res_scale, cap_scale=params.cap_scale,
                    header=rundir / "header.spice", netlist=rundir / "cells.spice",
                    rundir=rundir / "pull_in")
    return corner, params


def deck(corner, params, lead, cycles):
    """PULL_IN from the preset, with the div edge lead ahead of the reference edge at
    the PFD as the free-running divider can leave it after SEARCH. The pfd, charge_pump,
    loop_filter, bias and ref_buffer are the circuits, and the ring is the loop bench's
    fitted stand-in."""
    vdd = corner.vdd
    preset = vdd / 2
    # lock band at the preset, from its slope at the lock point
    ring_hz = F_OUT + params.kvco * (preset - params.vctrl_lock)
    edges = FIRST_DIV + lead + T_REF * np.arange(cycles + 2)
    div_cycle = (FIRST_DIV * ring_hz) % N_DIV
    pump_on = edges[0] + PUMP_ON_AFTER
    stop = edges[-1]
    code = {f"dz{bit}": (PULL_IN_CODE >> bit) & 1 for bit in range(4)}
    lines = [f"* pull-in from a divider lead of {lead * 1e12:.0f} ps",
             preamble(corner, includes=[BENCHES / "behavioural.sp"]),
             f"vdd vdd 0 {ramp(vdd)}",
             f"v_en en 0 {ramp(vdd)}",
             f"v_dz_en dz_en 0 {ramp(vdd)}",
             *(f"v_{name} {name} 0 {ramp(vdd) if bit else 0}" for name, bit in code.items()),
             "v_preset preset_en 0 0",
             step_source("cp_en", pump_on, vdd),
             f"bref ref_src 0 v={{{reference_expression(edges, vdd)}}}",
             "rref ref_src ref_in 100",
             f"xring vctrl p0 p5 div vdd 0 ring_fitted f0={ring_hz:.6g} kvco={params.kvco:.6g} "
             f"v0={preset:.6f} div_cycle={div_cycle:.6f}",
             "xbias en 0 nbias pbias vdd 0 bias",
             "xrefbuf ref_in ref refb vdd 0 ref_buffer",
             "xpfd ref div dz0 dz1 dz2 dz3 dz_en up dn up_dz dn_dz vdd 0 pfd",
             "xcp up dn cp_en vctrl nbias vdd 0 charge_pump",
             "xfilter vctrl preset_en vdd 0 loop_filter",
             *(f"cr_{net} {net} 0 {{route_{net}*cap_scale*wire_scale}}"
               for net in ("vctrl", "nbias", "ref")),
             f".ic v(vctrl)={preset:.6f} v(xfilter.vint)={preset:.6f} v(xring.phase)=0 "
             f"v(nbias)={nbias_start(corner):.7f}",
             f".tran 1p {stop * 1e9:.4f}n 0 {MAX_STEP * 1e12:g}p uic",
             ".control", "run", *wrdata_lines("wave.txt", RECORD), ".endc", ".end"]
    return "\n".join(lines), pump_on


def high_time(time, value, level, start, stop):
    """Time that value spends above level between start and stop."""
    inside = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.interp(t, time, value)
    above = (v[:-1] + v[1:]) / 2 >= level
    return float(np.sum(np.diff(t)[above]))


def cycles_of(wave, vdd, pump_on):
    """One Cycle per reference period at the PFD from the first one with the pump on."""
    time = wave["time"]
    level = vdd / 2
    refs = measure.crossings(time, wave["v(ref)"], level, "rise")
    divs = measure.crossings(time, wave["v(div)"], level, "rise")
    refs = refs[refs > pump_on - T_REF / 2]
    if refs.size < 2 or divs.size < 1:
        raise MeasurementError(f"{refs.size} reference and {divs.size} div edges after the pump "
                               "turned on")
    cycles = []
    for start, stop in zip(refs[:-1], refs[1:]):
        before = divs[divs <= start]
        lead = start - before[-1] if before.size else float("nan")
        inside = (time >= start) & (time <= stop)
        if not inside.any():
            raise MeasurementError("a reference period holds no time point")
        cycles.append(Cycle(
            start=float(start), lead=float(lead),
            up=high_time(time, wave["v(up)"], level, start, stop),
            dn=high_time(time, wave["v(dn)"], level, start, stop),
            vctrl=float(np.interp(start, time, wave["v(vctrl)"])),
            vint=float(np.interp(start, time, wave["v(xfilter.vint)"])),
            vctrl_low=float(wave["v(vctrl)"][inside].min())))
    return cycles


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("rundir")
    parser.add_argument("lead_ps", type=float)
    parser.add_argument("--cycles", type=int, default=24)
    args = parser.parse_args(argv)
    corner, params = corner_of(args.rundir)
    lead = args.lead_ps * 1e-12
    if not 0 < lead < T_REF or args.cycles < 2:
        raise SystemExit(f"lead {args.lead_ps} ps or {args.cycles} cycles out of range")
    text, pump_on = deck(corner, params, lead, args.cycles)
    started = os.times()
    name = f"lead{args.lead_ps:.0f}"
    result = run_deck(corner, name, text)
    cpu = os.times().children_user + os.times().children_system \
        - started.children_user - started.children_system
    cycles = cycles_of(result.wave(), corner.vdd, pump_on)
    preset = corner.vdd / 2
    print(f"{corner.name}, lead {args.lead_ps:.0f} ps, preset {preset:.4f} V, lock point "
          f"{params.vctrl_lock:.4f} V, {cpu:.0f} CPU s, run {result.folder}")
    print(" cycle   lead_ps     up_ps     dn_ps   vctrl_v    vint_v  vctrl_low_v")
    for index, cycle in enumerate(cycles):
        print(f"{index:6d} {cycle.lead * 1e12:9.1f} {cycle.up * 1e12:9.1f} {cycle.dn * 1e12:9.1f} "
              f"{cycle.vctrl:9.4f} {cycle.vint:9.4f} {cycle.vctrl_low:11.4f}")
    lowest = min(cycle.vctrl_low for cycle in cycles)
    summary = {"corner": corner.name, "lead_ps": args.lead_ps, "vctrl_low_v": lowest,
               "vint_low_v": min(cycle.vint for cycle in cycles), "cpu_s": cpu,
               "cycles": [vars(cycle) for cycle in cycles]}
    (result.folder / "summary.json").write_text(json.dumps(summary, indent=1))
    print(f"lowest vctrl {lowest:.4f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
