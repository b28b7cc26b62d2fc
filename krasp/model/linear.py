"""Linear loop in both modes: open-loop gain, margin, crossover and bandwidth."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

from krasp.measure import MeasurementError
from krasp.model.params import F_REF, N_DIV, T_REF

MODES = ("ss", "fb")

# typical loop gain of the plan, the reference of gain_ratio
PLAN_KD = 0.64e-6       # A per VCO radian
PLAN_I_CP = 64e-6       # A
PLAN_KVCO = 2.5e9       # Hz/V
PLAN_R1 = 4.4e3
PLAN_LOOP_GAIN = {"ss": PLAN_KD * PLAN_KVCO * PLAN_R1,
                  "fb": PLAN_I_CP / (2 * math.pi * N_DIV) * PLAN_KVCO * PLAN_R1}

F_SCAN_LOW = 1e3
SCAN_POINTS = 4000


class LinearError(MeasurementError):
    pass


@dataclass
class Loop:
    mode: str
    kd: float          # A per VCO radian, I_cp/(2 pi N) in fallback
    kvco: float        # Hz/V
    r1: float
    c1: float
    c2: float
    delay: float       # s, reference edge to the centre of the charge
    width: float       # s, charge pulse width, 0 for a short pulse


@dataclass
class Margins:
    pm_deg: float
    crossover_hz: float
    bw_hz: float


@dataclass
class LoopFigures:
    mode: str
    continuous: Margins
    sampled: Margins
    gain_ratio: float

    @property
    def pm_deg(self):
        return min(self.continuous.pm_deg, self.sampled.pm_deg)

    @property
    def bw_hz(self):
        return max(self.continuous.bw_hz, self.sampled.bw_hz)


# LOOP OF EACH MODE

def charge_pump_current(params):
    """Mean of the up and down currents at vctrl_lock, from the fitted curves."""
    vctrl = np.asarray(params.cp_vctrl, dtype=float)
    if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise LinearError("charge pump curve needs rising vctrl points")
    up = np.interp(params.vctrl_lock, vctrl, params.cp_up)
    down = np.interp(params.vctrl_lock, vctrl, params.cp_dn)
    return 0.5 * (up + down)


def loop_of(params, mode):
    """The loop's gains in one mode, in VCO radians.

    In fallback the PFD's charge follows the reference edge by about the
    flops' delay, which the reset pulse bounds, so the reset delay stands in
    for the sample-to-pulse delay there.
    """
    common = dict(kvco=params.kvco, r1=params.r1, c1=params.c1, c2=params.c2)
    if mode == "ss":
        loop = Loop(mode, params.kd, delay=params.pulse_delay, width=params.pulse_width, **common)
    elif mode == "fb":
        kd = charge_pump_current(params) / (2 * math.pi * N_DIV)
        loop = Loop(mode, kd, delay=params.reset_delay, width=0.0, **common)
    else:
        raise LinearError(f"unknown mode {mode!r}")
    values = [loop.kd, loop.kvco, loop.r1, loop.c1, loop.c2, loop.delay, loop.width]
    if not all(math.isfinite(value) for value in values):
        raise LinearError(f"{mode}: loop parameters hold a value that is not finite")
    if min(loop.r1, loop.c1, loop.c2) <= 0 or loop.delay < 0 or loop.width < 0:
        raise LinearError(f"{mode}: filter or pulse timing is not positive")
    if loop.kd * loop.kvco <= 0:
        raise LinearError(f"{mode}: loop gain K_d K_VCO = {loop.kd * loop.kvco:g} is not "
                          "positive, the feedback has the wrong sign")
    return loop


def gain_ratio(loop):
    """K_d K_VCO R1 over the plan's typical, where K_d is I_CP/(2 pi N) in fallback."""
    return loop.kd * loop.kvco * loop.r1 / PLAN_LOOP_GAIN[loop.mode]


# CONTINUOUS TIME

def filter_impedance(loop, s):
    """(R1 + 1/(s C1)) in parallel with 1/(s C2)."""
    series = loop.r1 + 1 / (s * loop.c1)
    shunt = 1 / (s * loop.c2)
    return series * shunt / (series + shunt)


def open_loop(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.kd * filter_impedance(loop, s) * 2 * np.pi * loop.kvco / s * np.exp(-s * loop.delay)


def closed_loop(loop, f):
    gain = open_loop(loop, f)
    return gain / (1 + gain)


def error_transfer(loop, f):
    return 1 / (1 + open_loop(loop, f))


def _scan(upper):
    return np.geomspace(F_SCAN_LOW, upper, SCAN_POINTS)


def _margins(gain_of, upper):
    """Margins of an open-loop gain function of frequency, scanned up to upper."""
    f = _scan(upper)
    magnitude = np.abs(gain_of(f))
    above = magnitude >= 1
    if not above[0]:
        raise LinearError("open-loop gain is below 1 at the lowest frequency")
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise LinearError(f"open-loop gain never falls below 1 up to {upper:g} Hz")
    index = falls[-1]
    crossover = brentq(lambda x: abs(gain_of(x)) - 1, f[index], f[index + 1], xtol=1e-3)
    margin = math.degrees(np.angle(-gain_of(crossover)))

    closed = np.abs(gain_of(f) / (1 + gain_of(f)))
    kept = closed >= 1 / math.sqrt(2)
    drops = np.flatnonzero(kept[:-1] & ~kept[1:])
    if drops.size == 0:
        raise LinearError(f"closed loop does not fall 3 dB up to {upper:g} Hz")
    index = drops[-1]
    bandwidth = brentq(lambda x: abs(gain_of(x) / (1 + gain_of(x))) - 1 / math.sqrt(2),
                       f[index], f[index + 1], xtol=1e-3)
    return Margins(margin, crossover, bandwidth)


def continuous_margins(loop):
    return _margins(lambda f: open_loop(loop, f), 100 * F_REF)


# SAMPLED LOOP

def sampled_matrices(loop, period=T_REF):
    """State update from one sampled phase error to the next sampling instant.

    States are the C1 voltage, vctrl and the VCO phase. The charge of one
    phase error lands as a rectangular pulse, and the filter and the phase
    are advanced exactly between the pulses.
    """
    a = np.array([[-1 / (loop.r1 * loop.c1), 1 / (loop.r1 * loop.c1), 0.0],
                  [1 / (loop.r1 * loop.c2), -1 / (loop.r1 * loop.c2), 0.0],
                  [0.0, 2 * np.pi * loop.kvco, 0.0]])
    b = np.array([0.0, 1 / loop.c2, 0.0])
    charge = loop.kd * period
    end = loop.delay + loop.width / 2
    if loop.delay - loop.width / 2 < 0 or end > period:
        raise LinearError(f"{loop.mode}: charge pulse does not lie inside one reference period")
    if loop.width > 0:
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = a * loop.width
        augmented[:3, 3] = b * loop.width
        integral = expm(augmented)[:3, 3] / loop.width
        pulse = integral * charge
    else:
        pulse = b * charge
    transition = expm(a * period)
    gamma = expm(a * (period - end)) @ pulse
    output = np.array([0.0, 0.0, 1.0])
    return transition, gamma, output


def sampled_open_loop(loop, f, period=T_REF):
    transition, gamma, output = sampled_matrices(loop, period)
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(f, dtype=float)) * period)
    values = np.array([output @ np.linalg.solve(point * np.eye(3) - transition, gamma)
                       for point in z])
    return values if np.ndim(f) else values[0]


def sampled_margins(loop, period=T_REF):
    transition, gamma, output = sampled_matrices(loop, period)
    poles = np.linalg.eigvals(transition - np.outer(gamma, output))
    if np.max(np.abs(poles)) >= 1:
        raise LinearError(f"{loop.mode}: sampled closed loop is unstable "
                          f"(largest pole {np.max(np.abs(poles)):.3f})")
    nyquist = 0.5 / period * (1 - 1e-9)
    return _margins(lambda f: sampled_open_loop(loop, f, period), nyquist)


# BOTH

def analyse(params, mode):
    loop = loop_of(params, mode)
    return LoopFigures(mode, continuous_margins(loop), sampled_margins(loop), gain_ratio(loop))


def figures(params, log=None):
    """Worse of the continuous and the sampled loop in each mode, as the bench prints them."""
    out = {}
    for mode in MODES:
        result = analyse(params, mode)
        out[f"pm_{mode}_deg"] = result.pm_deg
        out[f"bw_{mode}_mhz"] = result.bw_hz / 1e6
        out[f"gain_ratio_{mode}"] = result.gain_ratio
        if log:
            log(f"{mode}: continuous {result.continuous.pm_deg:.1f} deg, "
                f"{result.continuous.crossover_hz / 1e6:.2f} MHz crossover, "
                f"{result.continuous.bw_hz / 1e6:.2f} MHz; sampled "
                f"{result.sampled.pm_deg:.1f} deg, {result.sampled.bw_hz / 1e6:.2f} MHz; "
                f"gain {result.gain_ratio:.2f} of the plan's typical")
    return out
