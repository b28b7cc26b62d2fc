"""Reference spur from the charge that reaches vctrl each reference cycle."""

import math

import numpy as np

from krasp.measure import MeasurementError
from krasp.model import linear
from krasp.model.params import F_OUT, F_REF, T_REF


class SpurError(MeasurementError):
    pass


def pulse_fundamental(charge, width, f_ref=F_REF):
    """Amplitude (A) of the f_ref component of a rectangular pulse train of charge per cycle."""
    return 2 * abs(charge) * f_ref * abs(np.sinc(f_ref * width))


def ripple(loop, current, f_ref=F_REF):
    """vctrl amplitude (V) of an f_ref current component through the filter."""
    return current * abs(complex(linear.filter_impedance(loop, 2j * math.pi * f_ref)))


def sideband_dbc(kvco, amplitude, f_ref=F_REF):
    """Each sideband of a small frequency modulation of kvco * amplitude at f_ref."""
    deviation = kvco * amplitude
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation / (2 * f_ref))


def _checked(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpurError(f"{name} is not a finite number: {value!r}")
    return float(value)


def spur_dbc(loop, returning, net, cancel_width, kvco, f_ref=F_REF):
    """Spur of a loop whose net charge is cancelled by a pulse of cancel_width.

    Both charges land just after the reference edge, so their components are
    added in magnitude. The returning charge is taken as one short pulse.
    """
    returning = _checked("returning charge", returning)
    net = _checked("net charge", net)
    current = pulse_fundamental(returning, 0.0, f_ref) + pulse_fundamental(net, cancel_width, f_ref)
    return sideband_dbc(kvco, ripple(loop, current, f_ref), f_ref)


def spur_fb_dbc(params):
    """Fallback: the static phase error puts a pulse of I_cp over |net| / I_cp."""
    loop = linear.loop_of(params, "fb")
    current = linear.charge_pump_current(params)
    net = _checked("cp_net_charge", params.cp_net_charge)
    return spur_dbc(loop, params.cp_returning_charge, net, abs(net) / current, params.kvco)


def spur_ss_dbc(params):
    """Sub-sampling: the gm_pump cancels the net charge within its own pulse."""
    loop = linear.loop_of(params, "ss")
    return spur_dbc(loop, params.ss_returning_charge, params.ss_net_charge, params.pulse_width,
                    params.kvco)


def static_phase_error(params, mode):
    """Phase error (s) that cancels the mode's net charge, positive when the ring lags."""
    loop = linear.loop_of(params, mode)
    net = params.ss_net_charge if mode == "ss" else params.cp_net_charge
    vco_radian = 1 / (2 * math.pi * F_OUT)
    return -_checked("net charge", net) / (loop.kd * T_REF) * vco_radian


def figures(params):
    return {"spur_fb_dbc": spur_fb_dbc(params), "spur_ss_model_dbc": spur_ss_dbc(params),
            "static_error_fb_ps": static_phase_error(params, "fb") * 1e12,
            "static_error_ss_ps": static_phase_error(params, "ss") * 1e12}
