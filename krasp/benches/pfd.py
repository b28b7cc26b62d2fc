"""PFD bench: reset delay, dead zone of every code on both sides by the charge into vctrl
and by the gated width, event outputs and power."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from krasp import helpermeas, spice
from krasp.measure import MeasurementError, supply_power

CODES = 16
SIDES = ("up", "dn")
FIGURES = (["reset_delay_ps"] + [f"dz_code{code}_ps" for code in range(CODES)]
           + [f"dz_code{code}_dn_ps" for code in range(CODES)]
           + [f"dz_gated{code}_ps" for code in range(CODES)]
           + [f"dz_gated{code}_dn_ps" for code in range(CODES)]
           + ["dz_charge_gap_max_ps", "dz_step_max_ps", "dz_min_ps", "dz_monotonic",
              "dz_updn_max_ps", "pump_up_ua", "pump_dn_ua", "fb_net_charge_fc",
              "fb_returning_charge_fc", "up_dz_ok", "pfd_power_uw"]
           + [f"dz_onset{code}{suffix}_ps" for code in (3, 15) for suffix in ("", "_dn")]
           + ["pulse_min_ps", "pulse_min_dn_ps", "dz_onset_gap_max_ps"])

PERIOD = 4e-9          # reference period, for the power slots
# after the later clock falls: the dump node returns to vctrl within about 0.5 ns
# of a single-sided pulse at tt and ff, and its tail belongs to the slot's charge
GAP = 0.8e-9
INSIDE = 200e-12       # ref ahead by an offset well inside the guard zone
NEAR = 20e-12          # inside code 0's zone, where a late reset once fired both sides
EDGE = 20e-12
HIGH = 0.3e-9          # the flops take the rising edges; the fall only ends the slot
FIRST = 0.2e-9         # earlier clock edge inside a slot
# The first event after a code change waits longer: switching a lower bit off
# while a higher one holds its capacitor pulls the ramp node down, and the
# pull-up needs about 0.5 ns more to refill it (code 12 after code 11 at ss).
REFILL = 0.7e-9
SPEED = {"tt": 1.0, "ss": 1.45, "ff": 0.65}  # zone against tt, roughly
STANDARD_RC = {"tt": 1.0, "ss": 1.44, "ff": 0.64}  # res_scale * cap_scale of tt, ss, ff
ZONE_CAPS_FF = (0.8, 1.25, 14.0, 29.0)  # cu0 to cu3 of the dead-zone line in pfd.sp
# Three offsets beyond each code's and side's gated zone, as the placement run
# measures it. The charge starts up to 46 ps past the gated zone (ss) and rises
# faster than the pulse for about 20 ps after that, so the nearest slot lies
# 70 ps out, where the charge follows the pump current times the width again.
BEYOND = (70e-12, 120e-12, 170e-12)
# The placement run puts one slot a code and side this far past the expected
# zone. The expected zone missed by -50 to +80 ps at the crossings (ss_cold short
# on codes 4 to 15, ff_rc_high long), so the slot must lie well clear of it.
PLACE_BEYOND = 150e-12
SPLIT = 9              # codes below this go into the first run
# A gated pulse just past the zone dies in the gate and the pump's drivers, so
# the charge starts some tens of ps beyond the zone with a step. Each measuring
# run ends with slots at these distances beyond each side's placed zone of one
# code and reads where the charge starts (20 to 46 ps at tt, ss and ff in a
# probe of this deck).
ONSET_CODES = (3, 15)  # the pull-in and the guard code
ONSET_BEYOND = (1e-12,) + tuple(step * 7e-12 + 8e-12 for step in range(9))  # 1, 8 to 64 ps
ONSET_CHARGE = 0.01e-15  # C, less than this from a slot counts as none (0.25 ps of pump)
ONSET_INSIDE = 8e-12     # an onset this far inside the zone by charge reads as none

OUTPUTS = ["up", "dn", "up_dz", "dn_dz"]


def zone_scale(corner):
    """Zone against tt: the process's own factor, moved by the corner's RC product
    against the passives of its standard corner (the crossings pair each process
    with the opposite spread, and the ramp is an RC)."""
    speed = SPEED.get(corner.process, 1.45)
    return speed * corner.res_scale * corner.cap_scale / STANDARD_RC.get(corner.process, 1.0)


def expected_zone(code, scale=1.0):
    """Zone of a code, roughly: 60 ps plus 12.7 ps for every fF of ramp capacitor
    the code switches in at tt (a fit to the pfd bench's codes), times scale."""
    farads = sum(weight for bit, weight in enumerate(ZONE_CAPS_FF) if code >> bit & 1)
    return (60e-12 + 12.7e-12 * farads) * scale


def expected_zones(scale=1.0):
    """The expected zone of every code on both sides, where no placement run is."""
    return {(code, side): expected_zone(code, scale) for code in range(CODES) for side in SIDES}


def offsets(zone):
    """Offsets beyond a side's placed zone, so that every code and side is
    measured at the same distance from its own edge."""
    return tuple(beyond + zone for beyond in BEYOND)


def add_code(schedule, code, zones):
    """Both sides of one code at the offsets beyond each side's placed zone."""
    lead = REFILL
    for side in SIDES:
        sign = 1.0 if side == "up" else -1.0
        for offset in offsets(zones[(code, side)]):
            schedule.add(None, sign * offset, code, True, "ahead" if side == "up" else "behind",
                         lead)
            lead = FIRST


def placement_schedule(scale, high=HIGH, gap=GAP, period=PERIOD):
    """One slot a code and side PLACE_BEYOND past its expected zone, whose gated
    width gives the zone that the measuring runs are placed from."""
    schedule = Schedule(high=high, gap=gap)
    schedule.add(period, 0.0, 0, False, "warm")
    for code in range(CODES):
        lead = REFILL
        for side in SIDES:
            sign = 1.0 if side == "up" else -1.0
            schedule.add(None, sign * (expected_zone(code, scale) + PLACE_BEYOND), code, True,
                         f"place {side}", lead)
            lead = FIRST
    return schedule


def placed_zones(wave, schedule, level):
    """Zone of every code and side from the placement run's gated widths."""
    time = wave["time"]
    zones = {}
    for slot in schedule.slots:
        if not slot["note"].startswith("place"):
            continue
        side = slot["note"].split()[1]
        width = helpermeas.single_width(time, wave[f"v({side}_dz)"], level,
                                        slot["start"], slot["stop"])
        zones[(slot["code"], side)] = helpermeas.dead_zone(abs(slot["offset"]), width)
    return zones


def add_onset(schedule, code, zones, period=PERIOD):
    """Slots ONSET_BEYOND past each side's placed zone of one code, after a
    reference period at that code so that the ramp has refilled."""
    schedule.add(period, 0.0, code, False, "warm")
    lead = REFILL
    for side in SIDES:
        sign = 1.0 if side == "up" else -1.0
        for beyond in ONSET_BEYOND:
            schedule.add(None, sign * (zones[(code, side)] + beyond), code, True,
                         f"onset {side}", lead)
            lead = FIRST


class Schedule:
    """Piecewise-linear stimulus for the clocks, the code bits and dz_en."""

    def __init__(self, high=HIGH, gap=GAP):
        self.high = high
        self.gap = gap
        self.time = 0.0
        self.ref = []
        self.div = []
        self.bits = {name: [] for name in ["dz0", "dz1", "dz2", "dz3", "dz_en"]}
        self.slots = []

    def add(self, length, offset, code, enable, note, lead=FIRST):
        start = self.time
        length = length or lead + abs(offset) + self.high + self.gap
        levels = {f"dz{bit}": (code >> bit) & 1 for bit in range(4)}
        levels["dz_en"] = int(enable)
        for name, level in levels.items():
            self.bits[name].append((start, level))
        ref_edge = start + lead + max(0.0, -offset)
        div_edge = start + lead + max(0.0, offset)
        self.ref.append(ref_edge)
        self.div.append(div_edge)
        self.slots.append(dict(start=start, stop=start + length, offset=offset,
                               code=code, enable=enable, note=note, lead=lead))
        self.time += length

    def clock(self, edges):
        points = [(0.0, 0)]
        for edge in edges:
            points += [(edge, 0), (edge + EDGE, 1), (edge + self.high, 1),
                       (edge + self.high + EDGE, 0)]
        return points

    @staticmethod
    def steps(changes):
        points = [(0.0, changes[0][1])]
        for time, level in changes[1:]:
            points += [(time, points[-1][1]), (time + EDGE, level)]
        return points

    def sources(self):
        def pwl(name, node, points):
            text = " ".join(f"{time:.6g} {'{vdd}' if level else 0}" for time, level in points)
            return f"v{name} {node} 0 pwl({text})"

        lines = [pwl("ref", "ref_src", self.clock(self.ref)),
                 pwl("div", "div_src", self.clock(self.div))]
        for name, changes in self.bits.items():
            lines.append(pwl(name, f"{name}_src", self.steps(changes)))
            lines.append(f"r{name} {name}_src {name} 1k")
        return lines


def deck(corner, schedule, pump=None, step="1p", wire_scale=1.0):
    """PFD between two reference buffers, loaded by stand-ins or, when pump is
    a vctrl level, by the charge pump with its bias into a held vctrl."""
    lines = [spice.preamble(corner, wire_scale=wire_scale),
             # The kit flop finds no operating point with the header's 1e12 at tt
             # and ff, nor with 1e11 at ff, so every node gets a stronger shunt here.
             ".option rshunt=1e10",
             "",
             "* SUPPLIES",
             "vvdd vdd 0 {vdd}",
             # drivers on 1 Ohm and 2 pF; with a stiff source here the ff run of
             # the junction-area netlist stopped
             "vdrv vdrv_source 0 {vdd}",
             "rdrv vdrv_source vdrv 1",
             "cdrv vdrv 0 2p",
             "",
             "* STIMULUS",
             *schedule.sources(),
             "rref ref_src ref_in 1k",
             "rdiv div_src div_in 1k",
             "",
             "* REFERENCE BUFFER",
             "* div goes through a copy too, so that a zero offset at the sources",
             "* is a zero offset at the PFD",
             "xref ref_in ref refb vdrv 0 ref_buffer",
             "xdivbuf div_in div divb vdrv 0 ref_buffer",
             "cref refb 0 1f",
             "cdiv divb 0 1f",
             "",
             "* DUT",
             "xdut ref div dz0 dz1 dz2 dz3 dz_en up dn up_dz dn_dz vdd 0 pfd",
             "",
             "* LOADS",
             "* pump switch gates on up and dn, event flops on up_dz and dn_dz"]
    stand_ins = (("up", 2), ("dn", 2), ("up_dz", 1), ("dn_dz", 1))
    vectors = ["v(" + name + ")" for name in OUTPUTS] + ["i(vvdd)"]
    if pump is not None:
        stand_ins = stand_ins[2:]
        lines += ["vbias vdd_bias 0 {vdd}",
                  "xbias vdd_bias 0 nbias pbias vdd_bias 0 bias",
                  "xcp up dn vdd_bias vctrl nbias vdd_bias 0 charge_pump",
                  f"vctl vctrl 0 {pump:.6g}"]
        vectors.append("i(vctl)")
    for name, fins in stand_ins:
        lines += [f"Nl{name}n l{name} {name} 0 0 nmos_rvt l=20n nfin={fins} {spice.junctions(fins)}",
                  f"Nl{name}p l{name} {name} vdrv vdrv pmos_rvt l=20n nfin={fins} {spice.junctions(fins)}",
                  f"cl{name} {name} 0 {{0.3f*cap_scale}}"]
    lines += ["",
              ".control",
              f"tran 0.5p {schedule.time + 0.1e-9:.6g} 0 {step}",
              *spice.wrdata_lines("wave.txt", vectors),
              ".endc"]
    return "\n".join(lines)


# Zones at a 2 ps step agree with 1 ps to 0.05 ps, but at ff the kit flops can
# stop a 2 ps run with "timestep too small", so a failed run is repeated at 1 ps.
STEPS = ("2p", "1p")


def run_deck(corner, name, schedule, pump, wire_scale=1.0):
    for step in STEPS:
        try:
            return spice.run(corner, name, deck(corner, schedule, pump=pump, step=step,
                                                wire_scale=wire_scale))
        except spice.SimulationError as exc:
            failure = exc
    raise failure


def first_schedule(zones):
    """Fallback, the low codes and the pull-in code's onset, placed from zones."""
    schedule = Schedule()
    schedule.add(PERIOD, 0.0, 15, False, "warm")
    schedule.add(PERIOD, 0.0, 15, False, "fallback")
    for code in range(SPLIT):
        add_code(schedule, code, zones)
        if code == 0:
            schedule.add(None, NEAR, 0, True, "inside ahead")
            schedule.add(None, -NEAR, 0, True, "inside behind")
    add_onset(schedule, ONSET_CODES[0], zones)
    return schedule


def second_schedule(zones):
    """The high codes and the guard code's onset, placed from zones."""
    schedule = Schedule()
    schedule.add(PERIOD, 0.0, SPLIT, False, "warm")
    for code in range(SPLIT, CODES):
        add_code(schedule, code, zones)
    schedule.add(None, INSIDE, 15, True, "inside ahead")
    schedule.add(None, -INSIDE, 15, True, "inside behind")
    add_onset(schedule, ONSET_CODES[1], zones)
    return schedule


def evaluate(wave, schedule, level):
    """Raw widths of the fallback slots, one (offset, gated width, charge) record a
    slot beyond the zone by code and side, the charge of each fallback slot, and
    whether every output fired only where it should."""
    time = wave["time"]
    signal = {name: wave[f"v({name})"] for name in OUTPUTS}
    current = wave["i(vctl)"]
    widths, records, fallback, ok = [], {}, [], True
    for slot in schedule.slots:
        start, stop = slot["start"], slot["stop"]

        def quiet(name):
            return helpermeas.is_quiet(time, signal[name], level, start, stop)

        def width(name):
            return helpermeas.single_width(time, signal[name], level, start, stop)

        if slot["note"] == "fallback":
            widths += [width("up"), width("dn")]
            fallback.append(helpermeas.charges(time, current, start, stop))
        elif slot["note"] in ("ahead", "behind"):
            ahead = slot["note"] == "ahead"
            fire, silent = ("up", "dn") if ahead else ("dn", "up")
            gated = width(f"{fire}_dz")
            ok &= abs(width(fire) - gated) < 10e-12
            ok &= quiet(f"{silent}_dz") and quiet(silent)
            net, _ = helpermeas.charges(time, current, start, stop)
            charge = net if ahead else -net
            records.setdefault((slot["code"], fire), []).append(
                (abs(slot["offset"]), gated, charge))
        elif slot["note"].startswith("inside"):
            ok &= all(quiet(name) for name in OUTPUTS)
    return widths, records, fallback, bool(ok)


def side_zones(records, codes=range(CODES)):
    """Zones by gated width and by charge of every code and side, and the pump
    current that the charge grows with on each side."""
    gated, charged, slopes = {}, {}, {}
    for side in SIDES:
        slots = {}
        for code in codes:
            found = sorted(records.get((code, side), []))
            if len(found) != len(BEYOND):
                raise MeasurementError(f"code {code} {side}: {len(found)} slots beyond the zone, "
                                       f"expected {len(BEYOND)}")
            gated[(code, side)] = float(np.mean(
                [helpermeas.dead_zone(offset, width) for offset, width, _ in found]))
            slots[code] = (gated[(code, side)], [(offset, charge) for offset, _, charge in found])
        try:
            zones, slopes[side] = helpermeas.shared_charge_zones(slots)
        except MeasurementError as exc:
            raise MeasurementError(f"{side}: {exc}") from exc
        charged |= {(code, side): zone for code, zone in zones.items()}
    return gated, charged, slopes


def zone_figures(gated, charged, slopes, codes=range(CODES)):
    """Figures of the zones of both sides, by charge under the plain names."""
    figures = {}
    for code in codes:
        figures[f"dz_code{code}_ps"] = charged[(code, "up")] * 1e12
        figures[f"dz_code{code}_dn_ps"] = charged[(code, "dn")] * 1e12
        figures[f"dz_gated{code}_ps"] = gated[(code, "up")] * 1e12
        figures[f"dz_gated{code}_dn_ps"] = gated[(code, "dn")] * 1e12
    steps, rising = [], True
    for side in SIDES:
        step, side_rising = helpermeas.step_max([charged[(code, side)] for code in codes])
        steps.append(step)
        rising &= side_rising
    figures["dz_charge_gap_max_ps"] = max(abs(charged[key] - gated[key])
                                          for key in charged) * 1e12
    figures["dz_step_max_ps"] = max(steps) * 1e12
    figures["dz_min_ps"] = min(charged.values()) * 1e12
    figures["dz_monotonic"] = float(rising)
    figures["dz_updn_max_ps"] = max(abs(charged[(code, "up")] - charged[(code, "dn")])
                                    for code in codes) * 1e12
    figures["pump_up_ua"] = slopes["up"] * 1e6
    figures["pump_dn_ua"] = slopes["dn"] * 1e6
    return figures


def onset_charges(wave, schedule, level):
    """(offset, charge of its own side) of every onset slot by code and side, and
    whether the other side's outputs stayed quiet."""
    time, current = wave["time"], wave["i(vctl)"]
    records, ok = {}, True
    for slot in schedule.slots:
        if not slot["note"].startswith("onset"):
            continue
        side = slot["note"].split()[1]
        silent = "dn" if side == "up" else "up"
        for name in (silent, f"{silent}_dz"):
            ok &= helpermeas.is_quiet(time, wave[f"v({name})"], level, slot["start"], slot["stop"])
        net, _ = helpermeas.charges(time, current, slot["start"], slot["stop"])
        records.setdefault((slot["code"], side), []).append(
            (abs(slot["offset"]), net if side == "up" else -net))
    return records, bool(ok)


def onsets(records, threshold=ONSET_CHARGE):
    """Offset at which each side's charge starts: halfway between the last slot
    that delivers none and the first that delivers, after which every slot must
    deliver more. A side that delivers already at its first slot, 1 ps beyond the
    gated zone, starts there; one that delivers at no slot fails."""
    found = {}
    for key, slots in records.items():
        slots = sorted(slots)
        offsets = [offset for offset, _ in slots]
        delivered = [charge >= threshold for _, charge in slots]
        if not any(delivered):
            raise MeasurementError(f"code {key[0]} {key[1]}: no charge up to "
                                   f"{offsets[-1] * 1e12:.1f} ps")
        first = delivered.index(True)
        later = [charge for _, charge in slots[first:]]
        if not all(delivered[first:]) or np.any(np.diff(later) <= 0):
            raise MeasurementError(f"code {key[0]} {key[1]}: the charge does not rise from its "
                                   f"onset ({np.round(np.array(later) * 1e15, 3).tolist()} fC)")
        found[key] = 0.5 * (offsets[first - 1] + offsets[first]) if first else offsets[0]
    return found


def pulse_min(onset, charged):
    """Per side, the largest distance from the zone by charge to the onset over the
    measured codes: the narrowest gated pulse that reaches vctrl. An onset up to
    ONSET_INSIDE inside the zone by charge is within the slots' resolution and
    counts as none; further inside, the two readings disagree and it fails."""
    widths = {}
    for side in SIDES:
        values = [onset[key] - charged[key] for key in onset if key[1] == side]
        if not values:
            raise MeasurementError(f"no onset on the {side} side")
        if max(values) < -ONSET_INSIDE:
            raise MeasurementError(f"the {side} charge starts {-max(values) * 1e12:.1f} ps "
                                   "inside its zone by charge")
        widths[side] = max(0.0, max(values))
    return widths


def onset_figures(onset, gated, charged):
    widths = pulse_min(onset, charged)
    figures = {f"dz_onset{code}{'' if side == 'up' else '_dn'}_ps": onset[(code, side)] * 1e12
               for code, side in onset}
    figures["pulse_min_ps"] = widths["up"] * 1e12
    figures["pulse_min_dn_ps"] = widths["dn"] * 1e12
    figures["dz_onset_gap_max_ps"] = max(onset[key] - gated[key] for key in onset) * 1e12
    return figures


def run(corner, **options):
    # the measuring runs are placed from the placement run's gated zones
    level = corner.vdd / 2
    place = placement_schedule(zone_scale(corner))
    try:
        placed = placed_zones(run_deck(corner, "pfd_place", place, level).wave("wave.txt"),
                              place, level)
    except MeasurementError as exc:
        raise spice.SimulationError(f"pfd placement: {exc}") from exc
    schedules = [first_schedule(placed), second_schedule(placed)]
    with ThreadPoolExecutor(max_workers=spice.WORKERS) as pool:
        futures = [pool.submit(run_deck, corner, f"pfd_{index}", schedule, corner.vdd / 2)
                   for index, schedule in enumerate(schedules)]
        results = [future.result() for future in futures]

    widths, records, fallback, ok = [], {}, [], True
    onset_records, onset_ok = {}, True
    try:
        for result, schedule in zip(results, schedules):
            more_widths, more_records, more_fallback, more_ok = evaluate(
                result.wave("wave.txt"), schedule, level)
            widths += more_widths
            records |= more_records
            fallback += more_fallback
            ok &= more_ok
            more_onset, more_onset_ok = onset_charges(result.wave("wave.txt"), schedule, level)
            onset_records |= more_onset
            onset_ok &= more_onset_ok
        gated, charged, slopes = side_zones(records)
        first = results[0].wave("wave.txt")
        power_slots = [slot for slot in schedules[0].slots if slot["note"] == "fallback"]
        power = supply_power(first["time"], first["i(vvdd)"], corner.vdd,
                             power_slots[0]["start"], power_slots[-1]["stop"])
    except MeasurementError as exc:
        raise spice.SimulationError(f"pfd: {exc}") from exc
    if not fallback:
        raise spice.SimulationError("pfd: no fallback slot")

    try:
        onset = onsets(onset_records)
        onset_found = onset_figures(onset, gated, charged)
    except MeasurementError as exc:
        raise spice.SimulationError(f"pfd onset: {exc}") from exc
    ok &= onset_ok

    figures = {"reset_delay_ps": float(np.mean(widths)) * 1e12}
    figures |= zone_figures(gated, charged, slopes)
    figures |= onset_found
    figures["fb_net_charge_fc"] = fallback[-1][0] * 1e15
    figures["fb_returning_charge_fc"] = fallback[-1][1] * 1e15
    figures["reset_delay_spread_ps"] = (max(widths) - min(widths)) * 1e12
    figures["up_dz_ok"] = float(ok)
    figures["pfd_power_uw"] = power * 1e6
    return figures
