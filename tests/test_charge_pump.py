import numpy as np
import pytest

from krasp.benches import charge_pump
from krasp.measure import MeasurementError
from krasp.spice import Result

VDD = 0.7
COLUMNS = ["i(vm_cp_off)", "i(vm_cp_idle)", "i(vm_filter)", "i(vm_gm)", "v(xidle.dump)", "i(voff)"]


def write_leak(folder, points, columns, names=COLUMNS):
    rows = "\n".join(" ".join(f"{value:.8e}" for value in [point, *row])
                     for point, row in zip(points, columns))
    (folder / "leak.txt").write_text(" v-sweep " + " ".join(names) + "\n" + rows + "\n")


def paths_of(cp_off, cp_idle, filter_leak, gm):
    return {"cp_off": np.array(cp_off), "cp_idle": np.array(cp_idle),
            "filter": np.array(filter_leak), "gm": np.array(gm)}


# LEAK SUMS

def test_net_leak_adds_the_paths_at_each_point():
    paths = paths_of([0.1e-9, -0.3e-9], [0.0, 0.2e-9], [0.5e-9, -0.1e-9], [1.0e-9, 0.4e-9])
    figures = charge_pump.leak_figures(paths)
    # cp_off at the first point: 0.1 + 0.5 + 1.0
    assert figures["leak_na"] == pytest.approx(1.6)
    assert figures["leak_cp_off_na"] == pytest.approx(-0.3)
    assert figures["leak_gm_na"] == pytest.approx(1.0)
    assert figures["leak_filter_na"] == pytest.approx(0.5)


def test_net_leak_takes_the_worse_pump_state_in_both_orders():
    first = paths_of([2.0e-9, 0.0], [0.1e-9, 0.0], [0.0, 0.0], [0.0, 0.0])
    second = paths_of([0.1e-9, 0.0], [2.0e-9, 0.0], [0.0, 0.0], [0.0, 0.0])
    assert charge_pump.leak_figures(first)["leak_na"] == pytest.approx(2.0)
    assert charge_pump.leak_figures(second)["leak_na"] == pytest.approx(2.0)


def test_a_leak_out_of_vctrl_counts_by_its_size():
    paths = paths_of([-3.0e-9, 0.0], [0.0, 0.0], [0.0, 1.0e-9], [0.0, 0.0])
    assert charge_pump.leak_figures(paths)["leak_na"] == pytest.approx(3.0)


def test_worst_keeps_the_sign_in_both_orders():
    assert charge_pump.worst([1.0, -2.0, 0.5]) == -2.0
    assert charge_pump.worst([0.5, -2.0, 1.0]) == -2.0
    assert charge_pump.worst([-1.0, 3.0]) == 3.0


def test_missing_or_garbled_leaks_fail():
    paths = paths_of([0.0], [0.0], [0.0], [0.0])
    del paths["gm"]
    with pytest.raises(MeasurementError, match="gm"):
        charge_pump.leak_figures(paths)
    with pytest.raises(MeasurementError):
        charge_pump.leak_figures(paths_of([np.nan], [0.0], [0.0], [0.0]))
    with pytest.raises(MeasurementError):
        charge_pump.worst([])


# LEAK SWEEP FILE

def test_leak_sweep_turns_the_ammeters_round(tmp_path):
    points = charge_pump.control_points(VDD)
    rows = [[-1e-9, 2e-10, 0.0, -5e-10, point + 0.004, -3e-7] for point in points]
    write_leak(tmp_path, points, rows)
    paths, offset, supply = charge_pump.leaks(Result("leak", tmp_path, {}, ""), points)
    assert paths["cp_off"] == pytest.approx([1e-9] * len(points))
    assert paths["cp_idle"] == pytest.approx([-2e-10] * len(points))
    assert paths["gm"] == pytest.approx([5e-10] * len(points))
    assert offset == pytest.approx([0.004] * len(points))
    assert supply == pytest.approx([3e-7] * len(points))


def test_leak_sweep_with_a_fault_fails(tmp_path):
    points = charge_pump.control_points(VDD)
    result = Result("leak", tmp_path, {}, "")
    with pytest.raises(MeasurementError, match="not written"):
        charge_pump.leaks(result, points)
    rows = [[0.0] * len(COLUMNS) for _ in points]
    write_leak(tmp_path, points[:4], rows[:4])
    with pytest.raises(MeasurementError):
        charge_pump.leaks(result, points)
    write_leak(tmp_path, points, rows, names=COLUMNS[:4] + ["v(dump)", "i(voff)"])
    with pytest.raises(MeasurementError, match="holds"):
        charge_pump.leaks(result, points)
    write_leak(tmp_path, [point + 0.01 for point in points], rows)
    with pytest.raises(MeasurementError, match="sweep"):
        charge_pump.leaks(result, points)
    (tmp_path / "leak.txt").write_text(" v-sweep " + " ".join(COLUMNS) + "\n 0.2 abc\n")
    with pytest.raises(MeasurementError):
        charge_pump.leaks(result, points)


def test_leak_deck_switches_every_path_off():
    class Corner:
        header = "header.spice"
        netlist = "cells.spice"
        vdd = VDD
    text = charge_pump.leak_deck(Corner(), charge_pump.control_points(VDD))
    assert "xoff vss vss vss leak_cp_off" in text
    assert "xidle vss vss cp_en leak_cp_idle" in text
    assert "xfilter leak_filter vss vdd vss loop_filter" in text
    assert "xgm hold hold vss vss vss leak_gm" in text
    assert "xdut" not in text
