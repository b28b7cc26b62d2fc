import numpy as np
import pytest

from krasp import phasemeas
from krasp.measure import MeasurementError

T = 250e-12
S = T / 10


def edges(cycles=5, offsets=None, first=1e-9):
    offsets = np.zeros(10) if offsets is None else np.asarray(offsets)
    return [first + k * S + offsets[k] + T * np.arange(cycles) for k in range(10)]


def test_known_edges_give_their_spacings():
    offsets = np.zeros(10)
    offsets[3] = 2e-12
    table, following = phasemeas.cycle_edges(edges(offsets=offsets), 0.9e-9, 4)
    gaps = phasemeas.spacings(table, following)
    assert gaps.shape == (4, 10)
    assert gaps[:, 2] == pytest.approx(S + 2e-12)
    assert gaps[:, 3] == pytest.approx(S - 2e-12)
    assert gaps[:, 9] == pytest.approx(S)
    deviation, where = phasemeas.worst_deviation(gaps, S)
    assert abs(deviation) == pytest.approx(2e-12)
    assert where[1] in (2, 3)


def test_worst_is_picked_in_both_orders():
    early = np.array([[S - 3e-12, S + 1e-12]])
    late = np.array([[S + 1e-12, S - 3e-12]])
    for values in (early, late):
        deviation, _ = phasemeas.worst_deviation(values, S)
        assert deviation == pytest.approx(-3e-12)
    assert phasemeas.worst_seed({4: 1e-12, 9: -3e-12, 2: 2e-12}) == 9
    assert phasemeas.worst_seed({9: -3e-12, 4: 1e-12}) == 9


def test_swapped_edge_fails():
    offsets = np.zeros(10)
    offsets[5] = -1.2 * S          # p5 before p4
    with pytest.raises(MeasurementError, match="order"):
        phasemeas.cycle_edges(edges(offsets=offsets), 0.9e-9, 4)


def test_missing_edges_fail():
    rises = edges()
    rises[6] = rises[6][[0, 2, 3, 4]]
    with pytest.raises(MeasurementError, match="phase 6"):
        phasemeas.cycle_edges(rises, 0.9e-9, 4)
    with pytest.raises(MeasurementError, match="p0"):
        phasemeas.cycle_edges(edges(cycles=3), 0.9e-9, 4)
    with pytest.raises(MeasurementError):
        phasemeas.cycle_edges(edges()[:9], 0.9e-9, 4)
    with pytest.raises(MeasurementError):
        phasemeas.worst_seed({})


def test_duty_error_of_a_square_wave():
    t = np.linspace(0, 2e-9, 20001)
    high = 0.55
    wave = np.where(np.mod(t, T) < high * T, 0.7, 0.0)
    errors = phasemeas.duty_errors(t, [wave], 0.35, 0.1e-9, 4)
    assert errors[0] == pytest.approx(0.05, abs=2e-3)
    with pytest.raises(MeasurementError):
        phasemeas.duty_errors(t, [np.zeros_like(t)], 0.35, 0.1e-9, 4)


def test_period_of_unequal_spacings_in_any_window():
    offsets = np.array([2e-12, -2e-12] * 5)          # the two halves 4 ps apart
    rises = edges(cycles=8, offsets=offsets)
    for start, stop in ((0.95e-9, 1.6e-9), (1.03e-9, 1.42e-9), (1.1e-9, 2.9e-9)):
        assert phasemeas.ring_period(rises, start, stop) == pytest.approx(T, rel=1e-12)
    slow = [edge * 2 for edge in rises]
    assert phasemeas.ring_period(slow, 2e-9, 4e-9) == pytest.approx(2 * T, rel=1e-12)


def test_period_fails_on_swapped_or_few_edges():
    offsets = np.zeros(10)
    offsets[4] = 1.2 * S            # p4 after p5
    with pytest.raises(MeasurementError, match="order"):
        phasemeas.ring_period(edges(cycles=8, offsets=offsets), 0.95e-9, 2.9e-9)
    with pytest.raises(MeasurementError, match="whole periods"):
        phasemeas.ring_period(edges(cycles=8), 0.95e-9, 1.2e-9)
    with pytest.raises(MeasurementError):
        phasemeas.ring_period(edges(cycles=8)[:9], 0.95e-9, 2.9e-9)


def test_secant_reaches_a_straight_curve():
    def curve(v):
        return 3.0e9 + 2.5e9 * v                     # 4.0 GHz at 0.4 V
    points = [(0.35, curve(0.35)), (0.45, curve(0.45))]
    assert phasemeas.secant_vctrl(points, 4.0e9, 2e-3) == pytest.approx(0.4)
    assert phasemeas.secant_vctrl(points[::-1], 4.0e9, 2e-3) == pytest.approx(0.4)
    # the last point pairs with the latest earlier one far enough away
    points = [(0.30, curve(0.30) + 1e8), (0.35, curve(0.35)), (0.4005, curve(0.4005) + 2e6)]
    slope = (points[2][1] - points[1][1]) / (0.4005 - 0.35)
    expected = 0.4005 + (4.0e9 - points[2][1]) / slope
    assert phasemeas.secant_vctrl(points, 4.0e9, 2e-3) == pytest.approx(expected, abs=1e-9)
    assert phasemeas.secant_vctrl(points, 4.0e9, 0.06) != pytest.approx(expected, abs=1e-5)


def test_secant_fails_without_a_rising_pair():
    with pytest.raises(MeasurementError, match="rise"):
        phasemeas.secant_vctrl([(0.35, 4.1e9), (0.45, 4.0e9)], 4.0e9, 2e-3)
    with pytest.raises(MeasurementError, match="apart"):
        phasemeas.secant_vctrl([(0.35, 3.9e9), (0.351, 4.1e9)], 4.0e9, 2e-3)
    with pytest.raises(MeasurementError):
        phasemeas.secant_vctrl([], 4.0e9, 2e-3)
    with pytest.raises(MeasurementError):
        phasemeas.secant_vctrl([(0.35, float("nan")), (0.45, 4.0e9)], 4.0e9, 2e-3)


# BAND AND VCTRL CHOICE OF THE PHASES BENCH, ON A MADE-UP RING

class FakeCorner:
    vdd = 0.7


def fake_ring(monkeypatch, scale, slope=2.5e9, slopes=None):
    """Bands 3 % apart, band 10 at 4.03 GHz at VDD/2 before scale; slopes by band override."""
    from krasp.benches import phases
    table = {band: 3.0e9 * 1.03 ** band for band in range(phases.BANDS)}
    slopes = slopes or {}

    def frequency_run(corner, cells, seed, band, second, record):
        record.frequency_runs += 1
        mid = corner.vdd / 2
        gain = slopes.get(band, slope)
        return (scale * table[band], scale * table[band] + gain * (second - mid))
    monkeypatch.setattr(phases, "frequency_run", frequency_run)
    return phases, table


def test_band_is_the_search_band_and_vctrl_gives_four_gigahertz(monkeypatch):
    phases, table = fake_ring(monkeypatch, 1.0)
    record = phases.Seed("seed01")
    assert phases.find_band(FakeCorner, None, table, 1, 3, 1.0, 2.5e9, record)
    assert record.band == phases.search_band(table, 1.0) == 10
    assert record.frequency_runs == 2                     # the guess, 3, was wrong
    assert table[10] + 2.5e9 * (record.vctrl - 0.35) == pytest.approx(4.0e9)
    # a frequency run that reads 0.5 % above the settled ring
    record = phases.Seed("seed01")
    assert phases.find_band(FakeCorner, None, table, 1, 10, 1.0, 2.5e9, record, 0.995)
    assert 0.995 * (table[10] + 2.5e9 * (record.vctrl - 0.35)) == pytest.approx(4.0e9)
    level, settled = record.points[1]
    assert settled == pytest.approx(0.995 * (table[10] + 2.5e9 * (level - 0.35)))


def test_band_outside_the_control_range_gives_way_to_its_neighbour(monkeypatch):
    # a flat ring, 40 MHz/V, needs vctrl far outside 0.2..0.5 V in the search's band
    phases, table = fake_ring(monkeypatch, 1.0, slope=0.04e9)
    record = phases.Seed("seed02")
    found = phases.find_band(FakeCorner, None, table, 2, 10, 1.0, 2.5e9, record)
    assert not found and "outside" in record.out_of_reach
    # at a scale of 1.006 band 10 runs 56 MHz fast at VDD/2 and needs 0.164 V at 0.3 GHz/V,
    # and band 9, 62 MHz slow at 0.5 GHz/V, needs 0.475 V
    phases, table = fake_ring(monkeypatch, 1.006, slopes={9: 0.5e9, 10: 0.3e9})
    record = phases.Seed("seed03")
    assert phases.find_band(FakeCorner, None, table, 3, 10, 1.006, 2.5e9, record)
    assert record.band == 9 and record.vctrl == pytest.approx(0.35 + 0.0625e9 / 0.5e9, abs=2e-3)
    assert record.frequency_runs == 2


def test_seed_out_of_reach_leaves_out_the_worst(monkeypatch):
    from krasp.benches import phases
    gaps = np.full((4, 10), S)
    monkeypatch.setattr(phases, "SEEDS", range(1, 4))
    monkeypatch.setattr(phases, "subckts", lambda corner: None)
    monkeypatch.setattr(phases, "band_table", lambda corner, cells: {0: 4.0e9, 1: 4.2e9})
    monkeypatch.setattr(phases, "probe", lambda corner, cells, seed, band: 4.0e9)

    def nominal(corner, cells, table, band):
        record = phases.Seed("nominal", band=0, vctrl=0.35, slope=2.5e9)
        spacing(corner, cells, None, record)
        return record, 4.0e9, 1.0

    def spacing(corner, cells, seed, record):
        record.gaps, record.duty, record.frequency = gaps, np.zeros(10), 4.0e9
        return True

    def one_seed(corner, cells, table, reference, slope, settled, seed, guess):
        record = phases.Seed(f"seed{seed:02d}", band=0, vctrl=0.35)
        if seed == 2:
            record.out_of_reach = "band 0 needs vctrl 0.6 V"
        else:
            spacing(corner, cells, seed, record)
        return record
    monkeypatch.setattr(phases, "nominal", nominal)
    monkeypatch.setattr(phases, "spacing", spacing)
    monkeypatch.setattr(phases, "one_seed", one_seed)
    figures = phases.run(FakeCorner)
    assert figures["seeds_out_of_reach"] == 1
    assert "spacing_error_ps" not in figures and "worst_seed" not in figures
    monkeypatch.setattr(phases, "one_seed", lambda *args: spacing_record(phases, args[-2]))
    figures = phases.run(FakeCorner)
    assert figures["seeds_out_of_reach"] == 0
    assert figures["spacing_error_ps"] == pytest.approx(0.0, abs=1e-9)


def spacing_record(phases, seed):
    record = phases.Seed(f"seed{seed:02d}", band=0, vctrl=0.35, frequency=4.0e9)
    record.gaps, record.duty = np.full((4, 10), S), np.zeros(10)
    return record
