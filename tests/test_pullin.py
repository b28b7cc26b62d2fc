import numpy as np
import pytest

from krasp.measure import MeasurementError
from krasp.model.params import ParamsError
from krasp.pullin import corner_of, cycles_of, high_time

VDD = 0.7
T = 4e-9


def square(time, rises, width):
    return np.where(np.any([(time >= rise) & (time < rise + width) for rise in rises], axis=0),
                    VDD, 0.0)


def wave(dn_widths, div_lead=3e-9):
    time = np.arange(0, 5 * T, 1e-12)
    refs = T * np.arange(1, 5)
    divs = refs - div_lead
    dn = np.zeros_like(time)
    for start, width in zip(refs[:-1], dn_widths):
        dn = np.maximum(dn, square(time, [start + T - width], width))
    vctrl = 0.35 - 0.1 * (dn > 0) - 1e-3 * time / T
    return {"time": time, "v(ref)": square(time, refs, T / 2), "v(div)": square(time, divs, T / 2),
            "v(up)": np.zeros_like(time), "v(dn)": dn, "v(vctrl)": vctrl,
            "v(xfilter.vint)": np.full_like(time, 0.34)}


def test_high_time_of_a_known_pulse():
    time = np.linspace(0, 4e-9, 4001)
    value = square(time, [1e-9], 0.5e-9)
    assert high_time(time, value, VDD / 2, 0, 4e-9) == pytest.approx(0.5e-9, abs=2e-12)
    assert high_time(time, value, VDD / 2, 1.2e-9, 4e-9) == pytest.approx(0.3e-9, abs=2e-12)


def test_cycles_read_widths_lead_and_lowest_vctrl_in_both_orders():
    for widths in ((3.4e-9, 1.0e-9, 0.2e-9), (0.2e-9, 1.0e-9, 3.4e-9)):
        cycles = cycles_of(wave(widths), VDD, pump_on=0.5 * T)
        assert [cycle.dn for cycle in cycles] == pytest.approx(widths, abs=3e-12)
        assert all(cycle.up == 0 for cycle in cycles)
        assert all(cycle.lead == pytest.approx(3e-9, abs=2e-12) for cycle in cycles)
        lowest = min(range(3), key=lambda index: cycles[index].vctrl_low)
        assert cycles[lowest].vctrl_low < 0.26
        assert all(cycle.vctrl_low < 0.26 for cycle in cycles)
        assert all(cycle.vint == pytest.approx(0.34) for cycle in cycles)


def test_missing_edges_or_run_files_fail(tmp_path):
    flat = wave((1e-9, 1e-9, 1e-9))
    flat["v(ref)"] = np.zeros_like(flat["time"])
    with pytest.raises(MeasurementError):
        cycles_of(flat, VDD, pump_on=0.5 * T)
    with pytest.raises(ParamsError):
        corner_of(tmp_path)
