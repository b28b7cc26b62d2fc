"""Fitted loop parameters of one corner, as the block runs measure them."""

import json
import math
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

F_REF = 250e6
T_REF = 1 / F_REF
N_DIV = 16
F_OUT = N_DIV * F_REF
T_OUT = 1 / F_OUT
BANDS = 32
DZ_CODES = 16
PULL_IN_CODE = 3
GUARD_CODE = 15
PERIOD_GAP = T_OUT / 10      # widest step of the detector curves, across the wrap too

# filter as drawn, before the corner's passive scale
R1_NOMINAL = 4.4e3
C1_NOMINAL = 24e-12
C2_NOMINAL = 1.2e-12


class ParamsError(ValueError):
    pass


def _one_period(delays):
    """Rising delays from -T/2 up to below +T/2, with no step between neighbours
    or across the wrap wider than PERIOD_GAP."""
    try:
        values = [float(value) for value in delays]
    except (TypeError, ValueError):
        return False
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        return False
    if not (-T_OUT / 2 <= values[0] and values[-1] < T_OUT / 2):
        return False
    steps = [after - before for before, after in zip(values, values[1:])]
    steps.append(values[0] + T_OUT - values[-1])
    return min(steps) > 0 and max(steps) <= PERIOD_GAP


@dataclass
class LoopParams:
    corner: str
    vdd: float
    temp: float
    res_scale: float
    cap_scale: float
    wire_scale: float = 1.0

    # OSCILLATOR
    band_f_mid: list = field(default_factory=list)   # Hz of each band at vdd/2
    lock_band: int = -1                              # band the search keeps
    curve_vctrl: list = field(default_factory=list)  # lock band f(vctrl) near 4.0 GHz
    curve_f: list = field(default_factory=list)
    kvco: float = math.nan                           # Hz/V at 4.0 GHz in lock_band
    vctrl_lock: float = math.nan                     # V for 4.0 GHz in lock_band

    # SUB-SAMPLING PATH
    # A positive delay is a ring that lags: held p0 - p5 goes negative and the
    # gm_pump sources charge into vctrl, which raises the frequency.
    ss_delays: list = field(default_factory=list)    # s, ring edge late against its lock point
    ss_held: list = field(default_factory=list)      # V, held p0 - p5 at each delay
    kss: float = math.nan                            # V/s at the lock point
    linear_range: float = math.nan                   # s, half width of the linear part
    gm_delays: list = field(default_factory=list)    # s
    gm_charge: list = field(default_factory=list)    # C per reference cycle into vctrl
    kd: float = math.nan                             # A per VCO radian
    pulse_delay: float = math.nan                    # s, reference edge to pump pulse centre
    pulse_width: float = math.nan                    # s
    ss_net_charge: float = math.nan                  # C per cycle at the held zero
    ss_returning_charge: float = math.nan            # C per cycle
    nudge_charge: float = math.nan                   # C per cycle into vctrl while nudge is high

    # HELPER PATH
    cp_vctrl: list = field(default_factory=list)     # V
    cp_up: list = field(default_factory=list)        # A sourced into vctrl
    cp_dn: list = field(default_factory=list)        # A sunk from vctrl
    cp_net_charge: float = math.nan                  # C per cycle, both pulses of one reset
    cp_returning_charge: float = math.nan            # C per cycle
    dead_zone: list = field(default_factory=list)    # s per code 0..15, up side by charge
    dead_zone_dn: list = field(default_factory=list) # s per code 0..15, dn side by charge
    # A gated pulse narrower than this delivers nothing; a wider one delivers the
    # whole of its width beyond dead_zone, so the charge steps at the onset.
    pulse_min: float = math.nan                      # s, up side
    pulse_min_dn: float = math.nan                   # s, dn side
    reset_delay: float = math.nan                    # s, PFD reset pulse
    div_delay: float = math.nan                      # s, tap 3 edge to div edge
    path_offset: float = math.nan                    # s, div edge at the PFD less the sampler's lock point

    # BIAS AND PASSIVES
    bias_settle: float = math.nan                    # s from en
    r1: float = math.nan
    c1: float = math.nan
    c2: float = math.nan

    # where each group came from, run folder names
    sources: dict = field(default_factory=dict)

    def check(self):
        """Raise ParamsError unless every field holds a usable value."""
        problems = []
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                problems.append(item.name)
            if isinstance(value, list) and not value:
                problems.append(item.name)
        if len(self.band_f_mid) != BANDS:
            problems.append(f"band_f_mid holds {len(self.band_f_mid)} bands")
        for name in ("dead_zone", "dead_zone_dn"):
            if len(getattr(self, name)) != DZ_CODES:
                problems.append(f"{name} holds {len(getattr(self, name))} codes")
        if not 0 <= self.lock_band < BANDS:
            problems.append("lock_band")
        for first, second in (("curve_vctrl", "curve_f"), ("ss_delays", "ss_held"),
                              ("gm_delays", "gm_charge"), ("cp_vctrl", "cp_up"),
                              ("cp_vctrl", "cp_dn")):
            if len(getattr(self, first)) != len(getattr(self, second)):
                problems.append(f"{first} and {second} differ in length")
        # the model wraps the ring delay, so the detector curves cover one ring period
        for name in ("ss_delays", "gm_delays"):
            if not _one_period(getattr(self, name)):
                problems.append(f"{name} do not cover one ring period")
        if problems:
            raise ParamsError(f"{self.corner}: unusable parameters: {', '.join(problems)}")
        return self

    def to_json(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParamsError(f"{path} does not exist")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as exc:
            raise ParamsError(f"{path}: {exc}") from exc
        names = {item.name for item in fields(cls)}
        unknown = set(data) - names
        if unknown:
            raise ParamsError(f"{path}: unknown fields {sorted(unknown)}")
        return cls(**data).check()
