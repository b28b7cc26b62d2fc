"""Closes the RTL around the edge-by-edge loop, one reference period at a time."""

import math

import numpy as np

from krasp.model.params import T_REF

PS = 1e-12
PERIOD_PS = round(T_REF / PS)
HALF_PS = PERIOD_PS // 2

# Dead-zone events reach the logic as short pulses a quarter period after the
# reference edge. The catchers only need them inside the right period.
EVENT_AT_PS = PERIOD_PS // 4
EVENT_WIDTH_PS = 40

# state codes of krasp_ctrl, as STATUS[6:3] reads them
STATES = ["OFF", "BIAS", "SEARCH", "PULL_IN", "HANDOVER", "LOCKED", "FALLBACK", "CAL_FAIL",
          "ALIGN"]
STATE = {name: code for code, name in enumerate(STATES)}

# register addresses
CTRL, BAND, DEADZONE, STATUS, SEARCH, COUNT = range(6)


class GlueError(RuntimeError):
    pass


def pin_events(result, period=T_REF):
    """Pin changes (time in ps after the reference edge, pin, level) of one period."""
    period_ps = round(period / PS)
    events = []
    for times, level in ((result.div_rises, 1), (result.div_falls, 0)):
        for time in np.asarray(times, dtype=float):
            if not (math.isfinite(time) and 0.0 <= time < period):
                raise GlueError(f"div edge at {time!r} s lies outside the period")
            events.append((time, "div", level))
    events.sort(key=lambda event: event[0])

    levels = [level for _, _, level in events]
    if any(first == second for first, second in zip(levels, levels[1:])):
        raise GlueError("div edges of one period do not alternate")

    pins = [(min(round(time / PS), period_ps - 1), pin, level) for time, pin, level in events]
    for fired, pin in ((result.up_event, "up_dz"), (result.dn_event, "dn_dz")):
        if fired:
            pins.append((EVENT_AT_PS, pin, 1))
            pins.append((EVENT_AT_PS + EVENT_WIDTH_PS, pin, 0))
    pins.sort(key=lambda event: event[0])
    return pins


def controls_from_pins(values, controls_class):
    return controls_class(bias_en=values["en"], preset_en=values["preset_en"],
                          band=values["band"], ss_en=values["ss_en"], cp_en=values["cp_en"],
                          dz_en=values["dz_en"], dz_code=values["dz"], nudge=values["nudge"])


class Trace:
    """One row per reference cycle."""

    NAMES = ["state", "lock", "cal_fail", "en", "preset_en", "band", "ss_en", "nudge", "cp_en",
             "dz_en", "dz", "phase_error", "vctrl", "vctrl_low", "vctrl_high", "ring_hz",
             "up_event", "dn_event", "div_rises"]

    def __init__(self):
        self.rows = {name: [] for name in self.NAMES}

    def add(self, values):
        for name in self.NAMES:
            self.rows[name].append(values[name])

    def __len__(self):
        return len(self.rows["state"])

    def save(self, path):
        np.savez_compressed(path, **{name: np.asarray(rows) for name, rows in self.rows.items()})

    def array(self, name, start=0):
        return np.asarray(self.rows[name][start:])


class Bench:
    """cocotb driver of krasp_logic around an EdgeLoop."""

    OUTPUTS = ["en", "preset_en", "band", "ss_en", "nudge", "cp_en", "dz_en", "dz", "lock",
               "cal_fail", "rdata"]

    def __init__(self, dut, loop, controls_class):
        self.dut = dut
        self.loop = loop
        self.controls_class = controls_class
        self.trace = Trace()
        self.values = {}
        self.shift_ps = 0
        self.pending = {}
        self.window_counts = []
        self.count_done = dut.u_monitor.u_counter.done
        self.count_value = dut.u_monitor.u_counter.count
        self.state_handle = dut.u_ctrl.current

    def read_pins(self):
        values = {}
        for name in self.OUTPUTS:
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                raise GlueError(f"{name} reads {value} at cycle {len(self.trace)}")
            values[name] = int(value)
        values["state"] = int(self.state_handle.value)
        if int(self.count_done.value):
            self.window_counts.append(int(self.count_value.value))
        return values

    async def start(self, reset_cycles=8):
        from cocotb.triggers import Timer

        dut = self.dut
        for name, level in (("clk_ref", 0), ("div", 0), ("up_dz", 0), ("dn_dz", 0),
                            ("addr", 0), ("wdata", 0), ("we", 0), ("rst_n", 0)):
            getattr(dut, name).value = level
        await Timer(HALF_PS, unit="ps")
        for index in range(reset_cycles):
            dut.clk_ref.value = 1
            await Timer(HALF_PS, unit="ps")
            dut.clk_ref.value = 0
            if index == reset_cycles - 1:
                dut.rst_n.value = 1
            await Timer(HALF_PS, unit="ps")

        # two cycles through the reset synchroniser, so that a write lands
        await self.run(2)

    async def cycle(self):
        """One reference period: edge, controls into the model, pins back."""
        from cocotb.triggers import Timer

        dut = self.dut
        dut.clk_ref.value = 1
        await Timer(1, unit="ps")
        values = self.read_pins()
        self.values = values
        result = self.loop.cycle(controls_from_pins(values, self.controls_class))
        values.update(phase_error=float(result.phase_error), vctrl=float(result.vctrl),
                      vctrl_low=float(result.vctrl_low), vctrl_high=float(result.vctrl_high),
                      ring_hz=float(result.ring_hz), up_event=bool(result.up_event),
                      dn_event=bool(result.dn_event), div_rises=len(result.div_rises))
        self.trace.add(values)

        period = PERIOD_PS + self.shift_ps
        self.shift_ps = 0
        events = [(max(time, 1), pin, level)
                  for time, pin, level in pin_events(result, period * PS)]
        # bus inputs change with the falling edge, away from the sampling edge
        events.append((HALF_PS, "clk_ref", 0))
        events += [(HALF_PS, pin, level) for pin, level in self.pending.items()]
        self.pending = {}
        events.sort(key=lambda event: event[0])
        now = 1
        for time, pin, level in events:
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            getattr(dut, pin).value = level
        await Timer(period - now, unit="ps")

    async def run(self, cycles, until=None):
        """Run up to `cycles` periods; stop early when until(values) holds."""
        for _ in range(cycles):
            await self.cycle()
            if until is not None and until(self.values):
                return True
        return until is None

    def shift_reference(self, seconds):
        """Move every later reference edge, in the model and on clk_ref."""
        self.loop.reference_shift += seconds
        self.shift_ps += round(seconds / PS)

    async def write(self, addr, data):
        self.pending.update(addr=addr, wdata=data, we=1)
        await self.cycle()
        self.pending.update(we=0)
        await self.cycle()

    async def read(self, addr):
        self.pending.update(addr=addr)
        await self.cycle()
        await self.cycle()
        return self.values["rdata"]
