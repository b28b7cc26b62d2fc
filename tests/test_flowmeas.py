from pathlib import Path

import pytest

from krasp.flowmeas import (MeasurementError, logic_cells, path_slacks, report_corner,
                            route_violations, time_unit_ns, timing_clean, total_power_mw,
                            worst_slacks_ns)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def paths_of(report):
    head, _, rest = report.partition("Startpoint:")
    blocks = ["Startpoint:" + block for block in rest.split("Startpoint:")]
    tail = blocks[-1].index("timing setup")
    return head, blocks[:-1] + [blocks[-1][:tail]], blocks[-1][tail:]


# DETAILED ROUTING

def test_route_takes_last_count_not_largest():
    assert route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_route_counts_violations_left():
    assert route_violations(case("route_left.log"), case("route_left_drc.rpt")) == 2


def test_route_report_must_agree_with_log():
    with pytest.raises(MeasurementError, match="lists 0"):
        route_violations(case("route_left.log"), "")


def test_unfinished_route_fails():
    with pytest.raises(MeasurementError, match="never completed"):
        route_violations(case("route_unfinished.log"), "")


def test_garbled_route_count_fails():
    log = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = O.")
    with pytest.raises(MeasurementError):
        route_violations(log, "")


# TIMING

def test_slacks_in_ns():
    setup, hold = worst_slacks_ns(case("timing_slow.rpt"))
    assert setup == pytest.approx(0.588173, abs=1e-9)
    assert hold == pytest.approx(0.048546, abs=1e-9)


def test_slacks_scale_with_unit():
    report = case("timing_slow.rpt").replace(" time 1ps", " time 1ns")
    assert worst_slacks_ns(report)[0] == pytest.approx(588.173)


def test_negative_hold_slack():
    setup, hold = worst_slacks_ns(case("timing_violated.rpt"))
    assert hold == pytest.approx(-0.012307, abs=1e-9)
    assert setup == pytest.approx(0.548485, abs=1e-9)


def test_worst_path_in_either_order():
    head, blocks, tail = paths_of(case("timing_slow.rpt"))
    for order in (blocks, blocks[::-1]):
        report = head + "".join(order) + tail
        assert min(path_slacks(report)["max"]) == pytest.approx(588.173)
        assert min(path_slacks(report)["min"]) == pytest.approx(48.546)
        assert worst_slacks_ns(report) == pytest.approx((0.588173, 0.048546))


def test_worst_slack_must_match_its_paths():
    head, blocks, tail = paths_of(case("timing_slow.rpt"))
    cut = head + "".join(block for block in blocks if "48.546" not in block) + tail
    with pytest.raises(MeasurementError, match="differs"):
        worst_slacks_ns(cut)


def test_infinite_slack_fails():
    report = case("timing_slow.rpt").replace("worst slack min 48.546", "worst slack min INF")
    with pytest.raises(MeasurementError):
        worst_slacks_ns(report)


def test_missing_slack_fails():
    report = case("timing_slow.rpt").replace("worst slack max 588.173\n", "")
    with pytest.raises(MeasurementError, match="0 times"):
        worst_slacks_ns(report)


def test_slack_with_wrong_verdict_fails():
    report = case("timing_violated.rpt").replace("(VIOLATED)", "(MET)")
    with pytest.raises(MeasurementError, match="marked"):
        worst_slacks_ns(report)


def test_missing_unit_fails():
    with pytest.raises(MeasurementError):
        time_unit_ns(case("timing_slow.rpt").replace(" time 1ps\n", ""))


def test_setup_check_and_corner():
    assert timing_clean(case("timing_slow.rpt"))
    assert not timing_clean(case("timing_violated.rpt"))
    assert report_corner(case("timing_violated.rpt")) == "fast"
    with pytest.raises(MeasurementError):
        timing_clean(case("power_typical.rpt"))


# CELLS AND POWER

def test_logic_cells():
    assert logic_cells(case("timing_slow.rpt")) == (1580, pytest.approx(195.0221))


def test_missing_cells_fail():
    with pytest.raises(MeasurementError):
        logic_cells(case("route_clean.log"))


def test_power_in_mw():
    assert total_power_mw(case("power_typical.rpt")) == pytest.approx(0.2307746, rel=1e-6)


def test_power_without_total_fails():
    report = "\n".join(line for line in case("power_typical.rpt").splitlines()
                       if not line.startswith("Total"))
    with pytest.raises(MeasurementError, match="0 times"):
        total_power_mw(report)


def test_power_in_other_unit_fails():
    with pytest.raises(MeasurementError, match="watts"):
        total_power_mw(case("power_typical.rpt").replace("(Watts)", "(mW)"))


def test_power_parts_must_add_up():
    report = case("power_typical.rpt").replace("2.307746e-04 100.0%", "4.615492e-04 100.0%")
    with pytest.raises(MeasurementError, match="sum"):
        total_power_mw(report)
