"""Edge-by-edge loop: one reference period at a time, exact filter update between events."""

import dataclasses
import math
from dataclasses import dataclass

import numpy as np
from numba import njit
from scipy import optimize

from krasp.measure import MeasurementError
from krasp.model.params import (BANDS, DZ_CODES, F_OUT, GUARD_CODE, N_DIV, T_OUT, T_REF,
                                LoopParams, ParamsError)

TAP_DIV = 0.3              # tap 3 lags p0 by three tenths of a ring period
HALF_COUNT = N_DIV // 2
PRESET_OHMS = 1e3          # 2 kOhm to each rail, seen from vctrl, before res_scale
SETTLE_TOLERANCE = 0.01    # bias_settle is the time to within 1 %
STEP = T_OUT / 10          # longest integration step
EPS = 1e-18                # s, two events closer than this coincide
MAX_EDGES = 64             # div toggles one period can hold

SETTLE_CYCLES = 4000       # limit of the lock search before a step
SETTLED_SPREAD = 0.01e-12  # s, phase error still moving less than this
SETTLED_RUN = 64
LOCK_START = 3e-12         # s, first phase error of the lock before a step

# CONSTANT SLOTS
(K_VDD, K_KVCO, K_LOCK_BAND, K_SCALE, K_R1, K_C1, K_C2, K_PRESET_R, K_BIAS_TAU, K_LEAK,
 K_PULSE_DELAY, K_PULSE_WIDTH, K_RESET, K_REF_DELAY, K_DIV_PFD_DELAY, K_DIV_DELAY,
 K_NUDGE, K_PULSE_MIN_UP, K_PULSE_MIN_DN) = range(19)
N_CONSTS = 19

# STATE SLOTS
(S_PHASE, S_VCTRL, S_VINT, S_BIAS, S_NEXT_DIV, S_NEXT_TOGGLE, S_DIV_LEVEL, S_UP, S_DN,
 S_RESET, S_PENDING_DIV, S_PENDING_REF, S_GM_START, S_GM_END, S_GM_CURRENT,
 S_UP_STEPPED, S_DN_STEPPED) = range(17)
N_STATE = 17
TIMED_SLOTS = (S_UP, S_DN, S_RESET, S_PENDING_DIV, S_PENDING_REF, S_GM_START, S_GM_END)

# RESULT SLOTS
R_ERROR, R_VCTRL, R_CYCLES, R_UP, R_DN, R_PFD_PHASE, R_PAIRS, R_EDGES, R_LOW, R_HIGH = range(10)
N_RESULT = 10

# CONTROL SLOTS
C_BIAS, C_PRESET, C_BAND, C_SS, C_CP, C_DZ_EN, C_CODE, C_NUDGE = range(8)


class ModelError(MeasurementError):
    pass


@dataclass
class Controls:
    bias_en: int = 0
    preset_en: int = 1
    band: int = 16
    ss_en: int = 0
    cp_en: int = 0
    dz_en: int = 1
    dz_code: int = 15
    nudge: int = 0


@dataclass
class CycleResult:
    div_rises: np.ndarray
    div_falls: np.ndarray
    up_event: bool
    dn_event: bool
    phase_error: float
    vctrl: float
    ring_hz: float
    vctrl_low: float = math.nan   # extremes inside the period, at the step ends
    vctrl_high: float = math.nan


# RING

@njit(cache=True)
def ring_frequency_kernel(vctrl, band, consts, band_mid, curve_v, curve_f):
    vdd = consts[K_VDD]
    kvco = consts[K_KVCO]
    v = min(max(vctrl, 0.0), vdd)
    if band == int(consts[K_LOCK_BAND]):
        last = curve_v.size - 1
        if v <= curve_v[0] or last == 0:
            slope = kvco
            f = curve_f[0] + kvco * (v - curve_v[0])
        elif v >= curve_v[last]:
            slope = kvco
            f = curve_f[last] + kvco * (v - curve_v[last])
        else:
            i = np.searchsorted(curve_v, v) - 1
            slope = (curve_f[i + 1] - curve_f[i]) / (curve_v[i + 1] - curve_v[i])
            f = curve_f[i] + slope * (v - curve_v[i])
    else:
        slope = kvco
        f = band_mid[band] + kvco * (v - 0.5 * vdd)
    if v != vctrl:
        slope = 0.0
    scale = consts[K_SCALE]
    f *= scale
    slope *= scale
    if f <= 0.0:
        return 0.0, 0.0
    return f, slope


# FILTER

@njit(cache=True)
def filter_step(vctrl, vint, current, dt, r1, c1, c2, preset, vmid, preset_r):
    """vctrl and the C1 node after dt of a constant current into vctrl, and the
    integral of vctrl's rise over dt. With preset, R1 is shorted and both
    plates charge toward vmid through preset_r."""
    if preset:
        total = c1 + c2
        tau = preset_r * total
        final = vmid + current * preset_r
        lost = -math.expm1(-dt / tau)
        new = vctrl + (final - vctrl) * lost
        area = (final - vctrl) * (dt - tau * lost)
        return new, new, area
    total = c1 + c2
    tau = r1 * c1 * c2 / total
    mean = (c2 * vctrl + c1 * vint) / total
    across = vctrl - vint
    across_final = current * tau / c2
    lost = -math.expm1(-dt / tau)
    across_new = across + (across_final - across) * lost
    mean_new = mean + current * dt / total
    vctrl_new = mean_new + across_new * c1 / total
    vint_new = mean_new - across_new * c2 / total
    area = (current * dt * dt / (2 * total)
            + (across_final - across) * (dt - tau * lost) * c1 / total)
    return vctrl_new, vint_new, area


# SAMPLER

@njit(cache=True)
def sampler_charge_kernel(delay, gm_d, gm_q, t_out):
    # The fitted curve covers one ring period from -t_out/2. The delay is wrapped
    # into it, and its two ends are joined across the wrap.
    wrapped = delay - math.floor(delay / t_out + 0.5) * t_out
    last = gm_d.size - 1
    if gm_d[0] <= wrapped <= gm_d[last]:
        return np.interp(wrapped, gm_d, gm_q)
    if wrapped > gm_d[last]:
        wrapped -= t_out
    share = (wrapped - (gm_d[last] - t_out)) / (gm_d[0] + t_out - gm_d[last])
    return gm_q[last] + share * (gm_q[0] - gm_q[last])


# ONE STEP

@njit(cache=True)
def _advance(state, dt, current, bias_on, preset, band, consts, band_mid, curve_v, curve_f):
    bias = state[S_BIAS]
    if bias_on:
        tau = consts[K_BIAS_TAU]
        lost = -math.expm1(-dt / tau)
        bias_new = bias + (1.0 - bias) * lost
        bias_mean = 1.0 - (1.0 - bias) * lost * tau / dt if dt > 0 else bias
    else:
        bias_new = 0.0
        bias_mean = 0.0
    vdd = consts[K_VDD]
    vctrl = state[S_VCTRL]
    vctrl_new, vint_new, area = filter_step(
        vctrl, state[S_VINT], current, dt, consts[K_R1], consts[K_C1], consts[K_C2],
        preset, 0.5 * vdd, consts[K_PRESET_R])

    # pumps lose their current at the rails
    vctrl_new = min(max(vctrl_new, 0.0), vdd)
    vint_new = min(max(vint_new, 0.0), vdd)

    f, slope = ring_frequency_kernel(vctrl, band, consts, band_mid, curve_v, curve_f)
    phase_new = state[S_PHASE] + bias_mean * (f * dt + slope * area)
    return phase_new, vctrl_new, vint_new, bias_new


@njit(cache=True)
def _pfd_edge(state, t, from_ref, reset_delay):
    # flops held in reset miss the edge
    if not math.isnan(state[S_RESET]):
        return math.nan
    own = S_UP if from_ref else S_DN
    other = S_DN if from_ref else S_UP
    if math.isnan(state[own]):
        state[own] = t
        if not math.isnan(state[other]):
            state[S_RESET] = t + reset_delay
            return state[S_DN] - state[S_UP]
    return math.nan


@njit(cache=True)
def _toggles(state, phase_old, phase_new, t, dt, div_delay, edge_times, edge_rising, count):
    while state[S_NEXT_TOGGLE] <= phase_new:
        share = (state[S_NEXT_TOGGLE] - phase_old) / (phase_new - phase_old)
        if count < edge_times.size:
            edge_times[count] = t + share * dt + div_delay
            edge_rising[count] = 1.0 - state[S_DIV_LEVEL]
        count += 1
        state[S_DIV_LEVEL] = 1.0 - state[S_DIV_LEVEL]
        state[S_NEXT_TOGGLE] += HALF_COUNT
    return count


# ONE REFERENCE PERIOD

@njit(cache=True)
def run_period(state, consts, controls, period, band_mid, curve_v, curve_f, gm_d, gm_q,
               cp_v, cp_up, cp_dn, dead_zone, edge_times, edge_rising, result):
    vdd = consts[K_VDD]
    c1 = consts[K_C1]
    c2 = consts[K_C2]
    reset_delay = consts[K_RESET]
    bias_on = controls[C_BIAS] != 0
    preset = controls[C_PRESET] != 0
    band = controls[C_BAND]
    pumps_on = controls[C_CP] != 0
    nudged = controls[C_NUDGE] != 0 and controls[C_SS] != 0
    gated = controls[C_DZ_EN] != 0
    # dead_zone holds the up side's codes, then the dn side's. A gated side opens
    # only once its pulse has reached pulse_min, and then adds at once the charge
    # of that first part (below).
    step_up = consts[K_PULSE_MIN_UP] if gated else 0.0
    step_dn = consts[K_PULSE_MIN_DN] if gated else 0.0
    gate_up = dead_zone[controls[C_CODE]] + reset_delay + step_up
    gate_dn = dead_zone[DZ_CODES + controls[C_CODE]] + reset_delay + step_dn

    if not bias_on:
        state[S_BIAS] = 0.0
    if preset:
        shared = (c2 * state[S_VCTRL] + c1 * state[S_VINT]) / (c1 + c2)
        state[S_VCTRL] = shared
        state[S_VINT] = shared

    # SAMPLER
    phase_start = state[S_PHASE]
    delay = -(phase_start - math.floor(phase_start + 0.5)) * T_OUT
    result[R_ERROR] = delay
    state[S_GM_CURRENT] = 0.0
    if controls[C_SS] != 0 and state[S_BIAS] > 0.0:
        width = consts[K_PULSE_WIDTH]
        charge = sampler_charge_kernel(delay, gm_d, gm_q, T_OUT) * state[S_BIAS]
        state[S_GM_START] = consts[K_PULSE_DELAY] - 0.5 * width
        state[S_GM_END] = consts[K_PULSE_DELAY] + 0.5 * width
        state[S_GM_CURRENT] = charge / width
    state[S_PENDING_REF] = consts[K_REF_DELAY]

    up_event = False
    dn_event = False
    low = state[S_VCTRL]
    high = low
    worst = math.nan
    pairs = 0
    edges = 0
    t = 0.0
    while True:
        # EVENTS DUE NOW
        if state[S_PENDING_REF] <= t + EPS:
            state[S_PENDING_REF] = math.nan
            pair = _pfd_edge(state, t, True, reset_delay)
            if not math.isnan(pair):
                pairs += 1
                if math.isnan(worst) or abs(pair) > abs(worst):
                    worst = pair
        if state[S_PENDING_DIV] <= t + EPS:
            state[S_PENDING_DIV] = math.nan
            pair = _pfd_edge(state, t, False, reset_delay)
            if not math.isnan(pair):
                pairs += 1
                if math.isnan(worst) or abs(pair) > abs(worst):
                    worst = pair
        if state[S_RESET] <= t + EPS:
            state[S_RESET] = math.nan
            state[S_UP] = math.nan
            state[S_DN] = math.nan
            state[S_UP_STEPPED] = 0.0
            state[S_DN_STEPPED] = 0.0
        if t >= period - EPS:
            break

        # NEXT BREAKPOINT
        stop = min(period, t + STEP)
        for slot in (S_PENDING_REF, S_PENDING_DIV, S_RESET, S_GM_START, S_GM_END):
            when = state[slot]
            if t + EPS < when < stop:
                stop = when
        for slot, gate in ((S_UP, gate_up), (S_DN, gate_dn)):
            when = state[slot] + gate
            if t + EPS < when < stop:
                stop = when
        dt = stop - t

        # CURRENT OVER THE STEP
        current = consts[K_LEAK]
        if nudged:
            current += state[S_BIAS] * consts[K_NUDGE]
        if state[S_GM_START] - EPS <= t < state[S_GM_END] - EPS:
            current += state[S_GM_CURRENT]
        up_open = state[S_UP] + gate_up <= t + EPS
        dn_open = state[S_DN] + gate_dn <= t + EPS
        up_event |= up_open
        dn_event |= dn_open
        if pumps_on:
            up_drive = up_open if gated else not math.isnan(state[S_UP])
            dn_drive = dn_open if gated else not math.isnan(state[S_DN])
            if up_drive:
                source = state[S_BIAS] * np.interp(state[S_VCTRL], cp_v, cp_up)
                current += source
                if state[S_UP_STEPPED] == 0.0:
                    state[S_UP_STEPPED] = 1.0
                    state[S_VCTRL] += source * step_up / c2
            if dn_drive:
                sink = state[S_BIAS] * np.interp(state[S_VCTRL], cp_v, cp_dn)
                current -= sink
                if state[S_DN_STEPPED] == 0.0:
                    state[S_DN_STEPPED] = 1.0
                    state[S_VCTRL] -= sink * step_dn / c2

        phase_old = state[S_PHASE]
        phase_new, vctrl_new, vint_new, bias_new = _advance(
            state, dt, current, bias_on, preset, band, consts, band_mid, curve_v, curve_f)

        # A div edge inside the step splits it, because the PFD may switch
        # the pump at that edge.
        crossed = phase_new >= state[S_NEXT_DIV]
        if crossed:
            dt = max(0.0, dt * (state[S_NEXT_DIV] - phase_old) / (phase_new - phase_old))
            phase_new, vctrl_new, vint_new, bias_new = _advance(
                state, dt, current, bias_on, preset, band, consts, band_mid, curve_v, curve_f)
            phase_new = max(phase_new, state[S_NEXT_DIV])

        edges = _toggles(state, phase_old, phase_new, t, dt, consts[K_DIV_DELAY],
                         edge_times, edge_rising, edges)
        state[S_PHASE] = phase_new
        state[S_VCTRL] = vctrl_new
        state[S_VINT] = vint_new
        state[S_BIAS] = bias_new
        low = min(low, vctrl_new)
        high = max(high, vctrl_new)
        t += dt

        if crossed:
            state[S_NEXT_DIV] += N_DIV
            delay_pfd = consts[K_DIV_PFD_DELAY]
            if delay_pfd > 0.0:
                state[S_PENDING_DIV] = t + delay_pfd
            else:
                pair = _pfd_edge(state, t, False, reset_delay)
                if not math.isnan(pair):
                    pairs += 1
                    if math.isnan(worst) or abs(pair) > abs(worst):
                        worst = pair

    # an open pulse that outlasts the period still counts as an event in it
    if state[S_UP] + gate_up <= period + EPS:
        up_event = True
    if state[S_DN] + gate_dn <= period + EPS:
        dn_event = True

    result[R_VCTRL] = state[S_VCTRL]
    result[R_CYCLES] = state[S_PHASE] - phase_start
    result[R_UP] = 1.0 if up_event else 0.0
    result[R_DN] = 1.0 if dn_event else 0.0
    result[R_PFD_PHASE] = worst
    result[R_PAIRS] = pairs
    result[R_EDGES] = edges
    result[R_LOW] = low
    result[R_HIGH] = high

    # next period starts at zero, and whole divider cycles leave the phase
    for slot in TIMED_SLOTS:
        state[slot] -= period
    wraps = math.floor(state[S_PHASE] / N_DIV) * N_DIV
    state[S_PHASE] -= wraps
    state[S_NEXT_DIV] -= wraps
    state[S_NEXT_TOGGLE] -= wraps


@njit(cache=True)
def run_periods(state, consts, controls, count, band_mid, curve_v, curve_f, gm_d, gm_q,
                cp_v, cp_up, cp_dn, dead_zone, record):
    edge_times = np.empty(MAX_EDGES)
    edge_rising = np.empty(MAX_EDGES)
    result = np.empty(N_RESULT)
    for k in range(count):
        run_period(state, consts, controls, T_REF, band_mid, curve_v, curve_f, gm_d, gm_q,
                   cp_v, cp_up, cp_dn, dead_zone, edge_times, edge_rising, result)
        record[k, :] = result


# PARAMETERS

def _array(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ParamsError(f"{name} must be a non-empty list of finite numbers")
    return array


def _rising(values, name):
    array = _array(values, name)
    if np.any(np.diff(array) <= 0):
        raise ParamsError(f"{name} must rise strictly")
    return array


class Tables:
    """The parameter lists as the kernel reads them."""

    def __init__(self, params):
        if not isinstance(params, LoopParams):
            raise ParamsError(f"expected LoopParams, got {type(params).__name__}")
        params.check()
        self.band_mid = _array(params.band_f_mid, "band_f_mid")
        self.curve_v = _rising(params.curve_vctrl, "curve_vctrl")
        self.curve_f = _array(params.curve_f, "curve_f")
        self.gm_d = _rising(params.gm_delays, "gm_delays")
        self.gm_q = _array(params.gm_charge, "gm_charge")
        self.cp_v = _rising(params.cp_vctrl, "cp_vctrl")
        self.cp_up = _array(params.cp_up, "cp_up")
        self.cp_dn = _array(params.cp_dn, "cp_dn")
        up = _array(params.dead_zone, "dead_zone")
        down = _array(params.dead_zone_dn, "dead_zone_dn")
        if self.band_mid.size != BANDS or up.size != DZ_CODES or down.size != DZ_CODES:
            raise ParamsError("band_f_mid needs 32 bands, dead_zone and dead_zone_dn 16 codes")
        self.dead_zone = np.concatenate([up, down])
        if np.any(self.band_mid <= 0) or np.any(self.curve_f <= 0):
            raise ParamsError("a ring frequency is not positive")
        if np.any(self.cp_up < 0) or np.any(self.cp_dn < 0) or np.any(self.dead_zone < 0):
            raise ParamsError("pump currents and dead zones must not be negative")
        for name in ("pulse_min", "pulse_min_dn"):
            value = getattr(params, name)
            if not (isinstance(value, (int, float)) and 0 <= value < T_OUT):
                raise ParamsError(f"{name} must lie in 0 up to a ring period, got {value!r}")
        if not self.gm_d[0] < 0 < self.gm_d[-1]:
            raise ParamsError("gm_delays must span the lock point")
        for name, value in (("vdd", params.vdd), ("kvco", params.kvco), ("r1", params.r1),
                            ("c1", params.c1), ("c2", params.c2), ("res_scale", params.res_scale),
                            ("pulse_width", params.pulse_width),
                            ("reset_delay", params.reset_delay),
                            ("bias_settle", params.bias_settle)):
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ParamsError(f"{name} must be positive, got {value!r}")
        if not 0 < params.pulse_delay - params.pulse_width / 2 < params.pulse_delay + params.pulse_width / 2 < T_REF:
            raise ParamsError("the gm_pump pulse must lie inside the reference period")
        if not abs(params.path_offset) < T_REF / 2 or not 0 <= params.div_delay < T_REF:
            raise ParamsError("path_offset or div_delay lies outside the reference period")

    def arguments(self):
        return (self.band_mid, self.curve_v, self.curve_f, self.gm_d, self.gm_q,
                self.cp_v, self.cp_up, self.cp_dn, self.dead_zone)


def constants(params, leakage=0.0, ring_scale=1.0):
    if not (math.isfinite(leakage) and math.isfinite(ring_scale) and ring_scale > 0):
        raise ParamsError(f"unusable leakage {leakage!r} or ring_scale {ring_scale!r}")
    consts = np.zeros(N_CONSTS)
    consts[K_VDD] = params.vdd
    consts[K_KVCO] = params.kvco
    consts[K_LOCK_BAND] = params.lock_band
    consts[K_SCALE] = ring_scale
    consts[K_R1] = params.r1
    consts[K_C1] = params.c1
    consts[K_C2] = params.c2
    consts[K_PRESET_R] = PRESET_OHMS * params.res_scale
    consts[K_BIAS_TAU] = params.bias_settle / -math.log(SETTLE_TOLERANCE)
    consts[K_LEAK] = leakage / T_REF
    consts[K_PULSE_DELAY] = params.pulse_delay
    consts[K_PULSE_WIDTH] = params.pulse_width
    consts[K_RESET] = params.reset_delay
    consts[K_PULSE_MIN_UP] = params.pulse_min
    consts[K_PULSE_MIN_DN] = params.pulse_min_dn
    # Both PFD inputs are delayed so that neither lands before its source:
    # path_offset only sets their difference.
    consts[K_REF_DELAY] = max(0.0, -params.path_offset)
    consts[K_DIV_PFD_DELAY] = max(0.0, params.path_offset)
    consts[K_DIV_DELAY] = params.div_delay
    consts[K_NUDGE] = params.nudge_charge / T_REF
    return consts


def control_vector(controls):
    values = [controls.bias_en, controls.preset_en, controls.band, controls.ss_en,
              controls.cp_en, controls.dz_en, controls.dz_code, controls.nudge]
    if not all(isinstance(value, (int, np.integer, bool)) for value in values):
        raise ValueError(f"controls must be integers: {controls}")
    vector = np.array(values, dtype=np.int64)
    flags = vector[[C_BIAS, C_PRESET, C_SS, C_CP, C_DZ_EN, C_NUDGE]]
    if np.any((flags != 0) & (flags != 1)):
        raise ValueError(f"enables must be 0 or 1: {controls}")
    if not 0 <= vector[C_BAND] < BANDS or not 0 <= vector[C_CODE] < DZ_CODES:
        raise ValueError(f"band or dead-zone code out of range: {controls}")
    return vector


def ring_frequency(params, band, vctrl, ring_scale=1.0):
    """Ring frequency (Hz) of a settled bias at band and vctrl."""
    tables = Tables(params)
    consts = constants(params, ring_scale=ring_scale)
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} out of range")
    return ring_frequency_kernel(float(vctrl), int(band), consts, tables.band_mid,
                                 tables.curve_v, tables.curve_f)[0]


def sampler_charge(params, delay):
    """Charge per reference cycle (C) that the gm_pump puts into vctrl at a ring delay (s)."""
    tables = Tables(params)
    return sampler_charge_kernel(float(delay), tables.gm_d, tables.gm_q, T_OUT)


def vctrl_for(params, frequency, band=None, ring_scale=1.0):
    """vctrl at which the ring runs at frequency in band (the lock band by default)."""
    band = params.lock_band if band is None else band
    low, high = 0.0, params.vdd
    f_low = ring_frequency(params, band, low, ring_scale)
    f_high = ring_frequency(params, band, high, ring_scale)
    if not f_low <= frequency <= f_high:
        raise ModelError(f"{frequency / 1e9:.4f} GHz lies outside band {band} "
                         f"({f_low / 1e9:.4f} to {f_high / 1e9:.4f} GHz)")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if ring_frequency(params, band, middle, ring_scale) < frequency:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# LOOP

class EdgeLoop:
    """The loop advanced one reference period per call of cycle().

    reference_shift is read at each call and places the reference edge that
    ends that period, so a change moves the edge that ends the next period
    and every later one. Times in a CycleResult count from the edge that
    starts its period.
    """

    def __init__(self, params, leakage=0.0, start_phase=0.0, start_vctrl=None,
                 divider_stopped=False, ring_scale=1.0, divider_state=0):
        self.params = params
        self.tables = Tables(params)
        self.consts = constants(params, leakage, ring_scale)
        if not math.isfinite(start_phase):
            raise ValueError(f"start_phase {start_phase!r}")
        vctrl = params.vdd / 2 if start_vctrl is None else float(start_vctrl)
        if not 0.0 <= vctrl <= params.vdd:
            raise ValueError(f"start_vctrl {vctrl!r} lies outside the supply")
        self.state = self._start(-start_phase / T_OUT, vctrl, bool(divider_stopped),
                                 int(divider_state) % N_DIV)
        self.reference_shift = 0.0
        self._applied_shift = 0.0
        self._carried = []
        self._edge_times = np.empty(MAX_EDGES)
        self._edge_rising = np.empty(MAX_EDGES)
        self._result = np.empty(N_RESULT)
        self.last_pfd_phase = math.nan
        self.cycles = 0

    def _start(self, phase, vctrl, stopped, divider_state):
        state = np.full(N_STATE, math.nan)
        state[S_PHASE] = phase
        state[S_VCTRL] = vctrl
        state[S_VINT] = vctrl
        state[S_BIAS] = 0.0
        state[S_GM_CURRENT] = 0.0
        state[S_DIV_LEVEL] = 0.0
        state[S_UP_STEPPED] = 0.0
        state[S_DN_STEPPED] = 0.0
        if stopped:
            return state

        # div rises on the p0 cycles n with (n + divider_state) % 16 == 0
        nearest = math.floor(phase - 0.5) + 1
        first = nearest + (-divider_state - nearest) % N_DIV
        if first <= phase:
            # this p0 rise came less than half a cycle before t = 0
            edge = (first - phase) * T_OUT + self.consts[K_DIV_PFD_DELAY]
            state[S_PENDING_DIV if edge >= 0 else S_DN] = edge
            state[S_NEXT_DIV] = first + N_DIV
        else:
            state[S_NEXT_DIV] = first
        base = first - N_DIV + TAP_DIV
        toggles = math.floor((phase - base) / HALF_COUNT) + 1
        state[S_NEXT_TOGGLE] = base + toggles * HALF_COUNT
        state[S_DIV_LEVEL] = float(toggles % 2)
        return state

    @property
    def bias_level(self):
        return float(self.state[S_BIAS])

    @bias_level.setter
    def bias_level(self, value):
        """Start from a bias already settled (1) or partly risen."""
        if not 0.0 <= value <= 1.0:
            raise ValueError(f"bias level {value!r}")
        self.state[S_BIAS] = value

    @property
    def vctrl(self):
        return float(self.state[S_VCTRL])

    def _period(self):
        period = T_REF + self.reference_shift - self._applied_shift
        if not period > 0:
            raise ValueError(f"reference_shift {self.reference_shift!r} leaves no period")
        self._applied_shift = self.reference_shift
        return period

    def cycle(self, controls):
        vector = control_vector(controls)
        period = self._period()
        run_period(self.state, self.consts, vector, period, *self.tables.arguments(),
                   self._edge_times, self._edge_rising, self._result)
        result = self._result
        count = int(result[R_EDGES])
        if count > MAX_EDGES:
            raise ModelError(f"{count} div toggles in one reference period")
        edges = self._carried + list(zip(self._edge_times[:count], self._edge_rising[:count]))
        inside = [(time, rising) for time, rising in edges if time < period]
        self._carried = [(time - period, rising) for time, rising in edges if time >= period]
        self.last_pfd_phase = float(result[R_PFD_PHASE])
        self.cycles += 1
        return CycleResult(
            div_rises=np.array([time for time, rising in inside if rising], dtype=float),
            div_falls=np.array([time for time, rising in inside if not rising], dtype=float),
            up_event=bool(result[R_UP]),
            dn_event=bool(result[R_DN]),
            phase_error=float(result[R_ERROR]),
            vctrl=float(result[R_VCTRL]),
            ring_hz=float(result[R_CYCLES]) / period,
            vctrl_low=float(result[R_LOW]),
            vctrl_high=float(result[R_HIGH]),
        )

    def run(self, controls, count):
        """count periods under fixed controls, without div edges, as arrays per period:
        phase_error, vctrl, ring_hz, up_event, dn_event, pfd_phase (nan without a pair),
        vctrl_low and vctrl_high."""
        vector = control_vector(controls)
        record = np.empty((max(int(count), 0), N_RESULT))
        periods = np.full(record.shape[0], T_REF)
        first = 0
        if record.shape[0] and self.reference_shift != self._applied_shift:
            periods[0] = self._period()
            run_period(self.state, self.consts, vector, periods[0], *self.tables.arguments(),
                       self._edge_times, self._edge_rising, record[0])
            first = 1
        run_periods(self.state, self.consts, vector, record.shape[0] - first,
                    *self.tables.arguments(), record[first:])
        self._carried = []
        self.cycles += record.shape[0]
        if record.shape[0]:
            self.last_pfd_phase = float(record[-1, R_PFD_PHASE])
        return {
            "phase_error": record[:, R_ERROR].copy(),
            "vctrl": record[:, R_VCTRL].copy(),
            "ring_hz": record[:, R_CYCLES] / periods,
            "up_event": record[:, R_UP] > 0,
            "dn_event": record[:, R_DN] > 0,
            "pfd_phase": record[:, R_PFD_PHASE].copy(),
            "vctrl_low": record[:, R_LOW].copy(),
            "vctrl_high": record[:, R_HIGH].copy(),
        }


# STEP RESPONSE

def sub_sampling_controls(params):
    return Controls(bias_en=1, preset_en=0, band=params.lock_band, ss_en=1, cp_en=1,
                    dz_en=1, dz_code=GUARD_CODE)


def locked_loop(params, leakage=0.0):
    """A loop settled in sub-sampling mode, started at 4.0 GHz a little off the lock
    point. A start exactly on it would hold there even with the sampler's sign
    swapped, because the model has no noise."""
    loop = EdgeLoop(params, leakage=leakage, start_phase=LOCK_START,
                    start_vctrl=vctrl_for(params, F_OUT))
    loop.bias_level = 1.0
    controls = sub_sampling_controls(params)
    errors = np.empty(0)
    while errors.size < SETTLE_CYCLES:
        run = loop.run(controls, SETTLED_RUN)
        errors = np.concatenate([errors, run["phase_error"]])
        if np.ptp(run["phase_error"]) < SETTLED_SPREAD and not run["up_event"].any() \
                and not run["dn_event"].any():
            if abs(run["phase_error"][-1]) > params.linear_range:
                raise ModelError(f"{params.corner}: loop settled "
                                 f"{run['phase_error'][-1] * 1e12:.2f} ps off the lock point")
            return loop
    raise ModelError(f"{params.corner}: no lock in sub-sampling mode within {SETTLE_CYCLES} "
                     f"cycles (last phase error {errors[-1] * 1e12:.2f} ps)")


def step_response(params, step=6e-12, cycles=30, vint=False):
    """Phase error at each edge after the reference comes step late, from the model's
    own lock; with vint, also the change of the filter's inner node from the first
    edge on (V), the charge that the integral path holds."""
    if not (math.isfinite(step) and abs(step) < T_OUT / 2 and cycles > 0):
        raise ValueError(f"step {step!r} or cycles {cycles!r}")
    loop = locked_loop(params)
    controls = sub_sampling_controls(params)
    loop.reference_shift = step
    loop.cycle(controls)
    errors = np.empty(cycles)
    inner = np.empty(cycles)
    for index in range(cycles):
        inner[index] = loop.state[S_VINT]
        errors[index] = loop.cycle(controls).phase_error
    if vint:
        return errors, inner - inner[0]
    return errors


def scaled_loop(params, gain, integral):
    """The same loop with the sampler's charge times gain (both paths) and 1/C1 times
    integral (the integral path alone)."""
    return dataclasses.replace(params, gm_charge=[charge * gain for charge in params.gm_charge],
                               c1=params.c1 / integral)


def relative_response(params, step, cycles):
    """Step response in ps, referred as the loop bench refers the transistor's: the
    first edge's error less what it would have been without the step."""
    errors = step_response(params, step, cycles)
    return (errors - (errors[0] + step)) * 1e12


GAIN_FIT_BOUNDS = (0.1, 10.0)
GAIN_FIT_STEP = 0.01          # relative step of the fit's finite differences


def fit_loop_gain(params, response_ps, step, start=(1.0, 1.0), vint_uv=None):
    """Gain and integral scale of the model that fit a step response best.

    response_ps holds the phase error per edge in ps, referred like
    relative_response. The returned gain multiplies the sampler's charge
    (the loop gain of both paths), integral multiplies 1/C1; rms is the
    fit's residual in ps.

    Ten edges are a tenth of R1 C1, so the phase alone shows the integral
    path only in its last tenths of a picosecond, and anything that reshapes
    the proportional path is read as integral. vint_uv, the inner node's
    change per edge from the first (uV), shows the charge on C1 directly;
    given, it is fitted together with the phase, each as a share of its own
    swing (the step, and the largest change of vint).
    """
    response_ps = np.asarray(response_ps, dtype=float)
    if response_ps.ndim != 1 or response_ps.size < 4 or not np.all(np.isfinite(response_ps)):
        raise ModelError("a step response of four or more finite edges is needed")
    cycles = response_ps.size
    if vint_uv is not None:
        vint_uv = np.asarray(vint_uv, dtype=float)
        if vint_uv.shape != response_ps.shape or not np.all(np.isfinite(vint_uv)):
            raise ModelError("vint needs one finite value per edge of the response")
        swing = np.max(np.abs(vint_uv))
        if not swing > 0:
            raise ModelError("vint does not move, so the integral path is not seen")

    def residual(values):
        errors, inner = step_response(scaled_loop(params, *values), step, cycles, vint=True)
        phase = (errors - (errors[0] + step)) * 1e12 - response_ps
        if vint_uv is None:
            return phase
        return np.concatenate([phase / (abs(step) * 1e12), (inner * 1e6 - vint_uv) / swing])

    found = optimize.least_squares(residual, np.array(start, dtype=float),
                                   bounds=GAIN_FIT_BOUNDS, diff_step=GAIN_FIT_STEP,
                                   x_scale=1.0, xtol=1e-6, ftol=1e-9)
    if not found.success:
        raise ModelError(f"the loop gain fit did not converge: {found.message}")
    gain, integral = (float(value) for value in found.x)
    low, high = GAIN_FIT_BOUNDS
    if not all(low * 1.01 < value < high / 1.01 for value in (gain, integral)):
        raise ModelError(f"the loop gain fit ran to its bound: gain {gain:.3g}, "
                         f"integral {integral:.3g}")
    phase = found.fun[:cycles] * (1.0 if vint_uv is None else abs(step) * 1e12)
    return gain, integral, float(np.sqrt(np.mean(phase ** 2)))
