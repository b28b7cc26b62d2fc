import math
from dataclasses import replace
from pathlib import Path

import pytest

from krasp.model import linear, spur
from krasp.model.params import F_REF, LoopParams

CASES = Path(__file__).parent / "cases"
C2 = 1.2e-12
KVCO = 3e9


def capacitor_only():
    """Filter whose resistor is so large that vctrl sees C2 alone at f_ref."""
    return linear.Loop("fb", 1e-6, KVCO, 1e12, 24e-12, C2, 0.0, 0.0)


def test_short_pulse_gives_q_over_pi_c2():
    charge = 2.5e-15
    expected = 20 * math.log10(KVCO * charge / (math.pi * C2) / (2 * F_REF))
    assert spur.spur_dbc(capacitor_only(), charge, 0.0, 0.0, KVCO) == pytest.approx(expected,
                                                                                     abs=0.01)
    # 2.5 fC into 1.2 pF is 0.66 mV, 2.0 MHz of deviation with 3 GHz/V
    assert expected == pytest.approx(-48.0, abs=0.05)


def test_doubled_charge_adds_six_db():
    single = spur.spur_dbc(capacitor_only(), 1e-15, 0.0, 0.0, KVCO)
    double = spur.spur_dbc(capacitor_only(), 2e-15, 0.0, 0.0, KVCO)
    assert double - single == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_cancelling_pulse_one_period_wide_has_no_fundamental():
    loop = capacitor_only()
    assert spur.pulse_fundamental(1e-15, 1 / F_REF) == pytest.approx(0.0, abs=1e-12)
    short = spur.spur_dbc(loop, 0.0, 1e-15, 10e-12, KVCO)
    negative = spur.spur_dbc(loop, 0.0, -1e-15, 10e-12, KVCO)
    wide = spur.spur_dbc(loop, 0.0, 1e-15, 2e-9, KVCO)
    assert short == pytest.approx(negative)
    assert wide < short - 3


def test_fallback_uses_the_static_error_pulse():
    params = LoopParams.from_json(CASES / "loop_params_tt_typed.json")
    loop = linear.loop_of(params, "fb")
    width = abs(params.cp_net_charge) / linear.charge_pump_current(params)
    expected = spur.spur_dbc(loop, params.cp_returning_charge, params.cp_net_charge, width,
                             params.kvco)
    assert spur.spur_fb_dbc(params) == pytest.approx(expected)
    quieter = replace(params, cp_returning_charge=0.0, cp_net_charge=0.0)
    assert spur.spur_fb_dbc(quieter) == -math.inf
    # ring lags when charge leaks out of vctrl
    assert spur.static_phase_error(replace(params, cp_net_charge=-1e-15), "fb") > 0
    assert spur.static_phase_error(replace(params, ss_net_charge=1e-16), "ss") < 0


def test_missing_charge_fails():
    params = LoopParams.from_json(CASES / "loop_params_tt_typed.json")
    with pytest.raises(spur.SpurError):
        spur.spur_fb_dbc(replace(params, cp_net_charge=math.nan))
    with pytest.raises(spur.SpurError):
        spur.spur_ss_dbc(replace(params, ss_returning_charge=None))
