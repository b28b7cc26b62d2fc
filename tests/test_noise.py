import math
from pathlib import Path

import numpy as np
import pytest

from krasp.model import noise
from krasp.model.params import F_OUT, LoopParams

CASES = Path(__file__).parent / "cases"
PERIOD = 1 / F_OUT


def typed():
    return LoopParams.from_json(CASES / "loop_params_tt_typed.json")


# INTEGRATION

def test_one_over_f_squared_integrates_to_its_jitter():
    f = np.geomspace(1e4, 1e9, 200)
    level = 1e-9 * 1e12      # rad^2/Hz times Hz^2, -93 dBc/Hz at 1 MHz
    expected = math.sqrt(level * (1 / 1e5 - 1 / 1e8)) / (2 * math.pi * F_OUT)
    assert noise.integrated_jitter(f, level / f ** 2) == pytest.approx(expected, rel=1e-6)
    assert noise.integrated_jitter(f, 2 * level / f ** 2) == pytest.approx(
        math.sqrt(2) * expected, rel=1e-6)


def test_flat_density_integrates_over_the_band():
    f = np.geomspace(1e5, 1e8, 7)
    density = np.full(f.size, 1e-14)
    expected = math.sqrt(1e-14 * (1e8 - 1e5)) / (2 * math.pi * F_OUT)
    assert noise.integrated_jitter(f, density) == pytest.approx(expected, rel=1e-9)


def test_integration_refuses_short_or_garbled_spectra():
    f = np.geomspace(1e5, 1e7, 10)
    with pytest.raises(noise.NoiseError, match="cover"):
        noise.integrated_jitter(f, 1 / f ** 2)
    f = np.geomspace(1e5, 1e8, 10)
    density = 1 / f ** 2
    density[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f, density)
    with pytest.raises(noise.NoiseError):
        noise.integrated_jitter(f[::-1], 1 / f[::-1] ** 2)


# IMPULSE SENSITIVITY

def true_sensitivity(phase):
    return 0.01e15 * np.cos(phase) + 0.002e15       # rad per coulomb


def synthetic_run(kicks, charge, even=0.0, creep=0.0, kinds_shift=0):
    """Edges of ten phases; each kick moves the later edges by its step.

    The sensitivity is read at the phase that the kick finds, even (s) is
    added to every step whatever the sign, and creep (s per cycle squared) is
    a slow drift of the period that the kicks do not cause.
    """
    times, kinds, counts = [], [], []
    cycles = int((kicks[-1] + 4 * PERIOD) / PERIOD)
    index = np.arange(cycles)
    for node in range(10):
        for offset, direction in enumerate((0.0, 0.5)):
            base = (node / 10 + direction + 0.01 * node) * PERIOD + PERIOD * index
            times.append(base + creep * index ** 2)
            kinds.append(np.full(cycles, 2 * node + offset + kinds_shift))
            counts.append(index)
    rises = times[0]
    times = np.concatenate(times)
    steps = []
    for kick in kicks:
        # the kick lands on the phase that the earlier kicks left
        moved = kick - sum(steps)
        before = np.searchsorted(rises, moved) - 1
        phase = 2 * np.pi * (moved - rises[before]) / (rises[before + 1] - rises[before])
        steps.append(-true_sensitivity(phase) * charge * PERIOD / (2 * np.pi) + even)
    steps = np.array(steps)
    times = times + np.array([np.sum(steps[kicks < edge]) for edge in times])
    return times, np.concatenate(kinds), np.concatenate(counts)


def paired_case(even=0.0, creep=0.0, charge=noise.KICK_CHARGE):
    kicks, _ = noise.kick_times(PERIOD)
    reference = synthetic_run(kicks, 0.0, creep=creep)
    kicked = {sign: synthetic_run(kicks, sign * charge, even=even, creep=creep)
              for sign in (1, -1)}
    return kicks, reference, kicked


def test_paired_kicks_recover_the_sensitivity_and_its_phases():
    kicks, reference, kicked = paired_case()
    found, scatter = noise.paired_sensitivity(reference, kicked, kicks, noise.KICK_CHARGE, PERIOD)
    assert found.period == pytest.approx(PERIOD, rel=1e-9)
    # phases from the run without kicks, where each kick lands on its own phase
    assert np.allclose(np.cos(found.phase), np.cos(2 * np.pi * kicks / PERIOD), atol=2e-3)
    # the kicks move the later kicks' phases by up to 0.12 rad in opposite
    # directions for the two signs, which the pair cancels to second order
    assert np.allclose(found.shift, true_sensitivity(found.phase), rtol=0, atol=0.01 * 0.01e15)
    assert found.mean == pytest.approx(np.mean(true_sensitivity(found.phase)), rel=0.02)
    assert scatter < 1e-15


def test_pairing_cancels_the_even_part_that_one_sign_keeps():
    even = 0.2e-12
    kicks, reference, kicked = paired_case(even=even)
    found, _ = noise.paired_sensitivity(reference, kicked, kicks, noise.KICK_CHARGE, PERIOD)
    # the even steps move the kicks' phases, by 6 ps at the last kick
    assert np.allclose(found.shift, true_sensitivity(found.phase), rtol=0, atol=0.01 * 0.01e15)
    even_shift = 2 * np.pi * even / PERIOD / noise.KICK_CHARGE
    assert found.even_rms == pytest.approx(even_shift, rel=0.05)
    # one sign alone reads the mean off by the even part
    steps, _ = noise.kick_steps(reference, kicked[1], kicks, PERIOD)
    single = -2 * np.pi * steps / PERIOD / noise.KICK_CHARGE
    assert np.mean(single) - found.mean == pytest.approx(-even_shift, rel=0.05)


def test_reference_run_removes_the_rings_own_drift():
    creep = 0.01e-12 / 50       # the period creeps 0.4 ps over the run
    kicks, reference, kicked = paired_case(creep=creep)
    found, scatter = noise.paired_sensitivity(reference, kicked, kicks, noise.KICK_CHARGE, PERIOD)
    assert np.allclose(found.shift, true_sensitivity(found.phase), rtol=0, atol=0.01 * 0.01e15)
    assert scatter < 1e-15
    # a fit of the kicked run alone would take the drift for a kick
    steps, _ = noise.kick_steps(reference, kicked[1], kicks, PERIOD)


def test_sensitivity_sign_follows_the_edge_shift():
    kicks, _ = noise.kick_times(PERIOD)
    reference = synthetic_run(kicks, 0.0)
    times, kinds, counts = reference
    late = {}
    for sign in (1, -1):
        # positive charge moves every later edge 0.1 ps early
        step = np.array([-0.1e-12 * sign * np.count_nonzero(kicks < edge) for edge in times])
        late[sign] = (times + step, kinds, counts)
    found, _ = noise.paired_sensitivity(reference, late, kicks, 1e-15, PERIOD)
    assert np.all(found.shift > 0)
    assert found.mean == pytest.approx(2 * np.pi * 0.1e-12 / PERIOD / 1e-15, rel=1e-6)


def test_paired_fit_refuses_missing_or_garbled_runs():
    kicks, reference, kicked = paired_case()
    with pytest.raises(noise.NoiseError, match="both signs"):
        noise.paired_sensitivity(reference, {1: kicked[1]}, kicks, noise.KICK_CHARGE, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.paired_sensitivity(reference, kicked, kicks, 0.0, PERIOD)
    times, kinds, counts = reference
    keep = times > kicks[0]
    with pytest.raises(noise.NoiseError):
        noise.paired_sensitivity((times[keep], kinds[keep], counts[keep]), kicked, kicks,
                                 noise.KICK_CHARGE, PERIOD)
    # a kicked run whose edges were counted from another cycle
    times, kinds, counts = kicked[-1]
    slipped = {1: kicked[1], -1: (times, kinds, counts + 1)}
    with pytest.raises(noise.NoiseError, match="quarter period"):
        noise.paired_sensitivity(reference, slipped, kicks, noise.KICK_CHARGE, PERIOD)
    # a kicked run that shares no edge kind with the reference
    other = {1: synthetic_run(kicks, noise.KICK_CHARGE, kinds_shift=100), -1: kicked[-1]}
    with pytest.raises(noise.NoiseError, match="share no edge"):
        noise.paired_sensitivity(reference, other, kicks, noise.KICK_CHARGE, PERIOD)


def test_periodic_interpolation_wraps():
    found = noise.Sensitivity(np.array([0.5, 3.0, 6.0]), np.array([1.0, 2.0, 3.0]), PERIOD, 0.0)
    assert found.at(0.5 + 2 * np.pi) == pytest.approx(1.0)
    assert 1.0 < found.at(0.1) < 3.0


# PERIODIC TRANSFER

def forced_waves(period, injections, cycles=noise.FORCED_CYCLES, drift=0.0):
    """Forced-run waves whose currents differ by injections[k](phase) per volt between
    the two sides; drift adds a share per cycle, as a run that has not settled would."""
    time = np.linspace(0.0, cycles * period, cycles * 800 + 1)
    phase = 2 * np.pi * np.mod(time, period) / period
    growth = 1 + drift * np.floor(time / period)
    plus = {"time": time}
    minus = {"time": time}
    for k, shape in enumerate(injections):
        base = 1e-4 * np.sin(phase + k)
        plus[f"i(vf{k})"] = base + noise.FORCED_STEP * shape(phase) * growth
        minus[f"i(vf{k})"] = base - noise.FORCED_STEP * shape(phase) * growth
    return plus, minus


def flat_sensitivity(value):
    grid = np.linspace(0, 2 * np.pi, 64, endpoint=False)
    return noise.Sensitivity(grid, np.full(grid.size, value), PERIOD, 0.0)


def test_periodic_gain_weights_each_output_by_its_own_phase():
    # a flat sensitivity takes each output's mean injection
    plus, minus = forced_waves(PERIOD, [lambda phase, k=k: np.full(phase.shape, 1e-6 * k)
                                        for k in range(noise.PHASES)])
    gain = noise.periodic_gain(flat_sensitivity(2e13), plus, minus, noise.FORCED_STEP, PERIOD, 2)
    assert gain == pytest.approx(2e13 * 1e-6 * sum(range(10)) / (2 * np.pi), rel=1e-3)
    # a sensitivity cos(phase) against injections that lag by the output's tenth of a
    # cycle gives half of each output's amplitude
    grid = np.linspace(0, 2 * np.pi, 721, endpoint=False)
    cosine = noise.Sensitivity(grid, np.cos(grid), PERIOD, 0.0)
    plus, minus = forced_waves(PERIOD, [lambda phase, k=k: np.cos(phase - 2 * np.pi * k / 10)
                                        for k in range(noise.PHASES)])
    gain = noise.periodic_gain(cosine, plus, minus, noise.FORCED_STEP, PERIOD, 2)
    assert gain == pytest.approx(10 * 0.5 / (2 * np.pi), rel=1e-3)
    # the same injections read against the wrong lag give nothing
    plus, minus = forced_waves(PERIOD, [lambda phase, k=k: np.sin(phase - 2 * np.pi * k / 10)
                                        for k in range(noise.PHASES)])
    assert abs(noise.periodic_gain(cosine, plus, minus, noise.FORCED_STEP, PERIOD, 2)) < 1e-3
    del plus["i(vf3)"]
    with pytest.raises(noise.NoiseError, match="lacks"):
        noise.periodic_gain(cosine, plus, minus, noise.FORCED_STEP, PERIOD, 2)


class FakeResult:
    def __init__(self, wave):
        self._wave = wave

    def wave(self):
        return self._wave


def test_periodic_transfer_reads_the_last_cycle_and_refuses_an_unsettled_one(monkeypatch,
                                                                              tmp_path):
    corner = noise.spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, tmp_path / "header.spice",
                                tmp_path / "cells.spice", tmp_path)
    time = np.linspace(0, 20 * PERIOD, 4001)
    wave = {"time": time, **{f"v(p{k})": 0.35 + 0.35 * np.sin(2 * np.pi * time / PERIOD - k)
                             for k in range(10)}}
    decks = []

    def fake_run_many(corner, jobs, drift=0.0):
        decks.extend(deck for _, deck, _ in jobs)
        out = []
        for name, _, _ in jobs:
            scale = 1.0 if "vctrl" in name else 0.5
            plus, minus = forced_waves(PERIOD, [lambda phase: np.full(phase.shape, 1e-6 * scale)]
                                       * 10, drift=drift)
            out.append(FakeResult(plus if name.endswith("plus") else minus))
        return out

    monkeypatch.setattr(noise.spice, "run_many", fake_run_many)
    k_vctrl, k_nbias = noise.periodic_transfer(corner, typed(), flat_sensitivity(1e14), wave,
                                               10 * PERIOD)
    assert k_vctrl == pytest.approx(1e14 * 1e-5 / (2 * np.pi), rel=1e-3)
    assert k_nbias == pytest.approx(k_vctrl / 2, rel=1e-3)
    assert len(decks) == 4 and all(deck.count("\nvf") == 10 for deck in decks)
    assert not any("xtap" in deck or "lane_load" in deck for deck in decks)
    monkeypatch.setattr(noise.spice, "run_many",
                        lambda corner, jobs: fake_run_many(corner, jobs, drift=0.05))
    with pytest.raises(noise.NoiseError, match="not settled"):
        noise.periodic_transfer(corner, typed(), flat_sensitivity(1e14), wave, 10 * PERIOD)
    with pytest.raises(noise.NoiseError, match="ends within"):
        noise.periodic_transfer(corner, typed(), flat_sensitivity(1e14), wave, 19.5 * PERIOD)


def test_forced_deck_repeats_the_settled_cycle(tmp_path):
    corner = noise.spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, tmp_path / "header.spice",
                                tmp_path / "cells.spice", tmp_path)
    grid = np.linspace(0, PERIOD, noise.FORCED_POINTS + 1)
    levels = {k: np.full(grid.size, 0.01 * k) for k in range(10)}
    deck = noise.forced_deck(corner, typed(), (grid, levels), 0.3, -0.002)
    line = next(text for text in deck.splitlines() if text.startswith("vf7 "))
    values = line[line.index("(") + 1:line.index(")")].split()
    assert len(values) == 2 * (noise.FORCED_CYCLES * noise.FORCED_POINTS + 1)
    assert float(values[-2]) == pytest.approx(noise.FORCED_CYCLES * PERIOD)
    assert set(values[1::2]) == {"0.070000"}
    assert "vctrl vctrl 0 0.300000" in deck and "vnb nbias nbias_cell dc -0.002000" in deck


def test_held_shortfall_is_taken_only_below_one():
    ring = ring_of(1e-9)
    ring.k_vctrl_isf, ring.k_vctrl_held = 4.0e9, 3.2e9
    assert noise.held_shortfall(ring) == pytest.approx(0.8)
    ring.k_vctrl_held = 4.4e9
    assert noise.held_shortfall(ring) == 1.0
    for held in (1.0e9, 9e9, math.nan, -3e9):
        ring.k_vctrl_held = held
        with pytest.raises(noise.NoiseError):
            noise.held_shortfall(ring)


# HAJIMIRI COMBINATION

def weighted_run(f, white, flicker, devices):
    columns = {}
    total = np.zeros_like(f)
    for device in devices:
        for stage in range(noise.STAGES):
            name = f"onoise_{device[0]}.xring.x{stage}.{device}"
            columns[name] = white + flicker
            columns[name + "_1overf"] = flicker
        total = total + white + flicker
    columns["onoise_spectrum"] = total
    return f, columns


def combine_case(flicker_signs, drives_output=False):
    f = np.geomspace(1e5, 1e9, 13)
    devices = {"nleg": drives_output}
    weights = [[(1.0, 1.0)] * noise.STAGES for _ in range(len(flicker_signs))]
    spectra, transfers = {}, {}
    for snapshot, sign in enumerate(flicker_signs):
        flicker = np.full(f.size, 4.0) * sign
        for stage in range(noise.STAGES):
            spectra[(snapshot, stage)] = weighted_run(f, np.full(f.size, 9.0) * sign, flicker,
                                                      devices)
        for source in ("vctrl", "vnb"):
            for node in range(10):
                transfers[(source, snapshot, node)] = 1.0
    bias = (f, {"bias_cell": np.full(f.size, 1e-12)})
    return f, noise.combine(weights, spectra, transfers, bias, devices)


def test_combination_of_white_flicker_and_transfer():
    f, (grid, parts, k_vctrl, k_nbias, bound, coverage, detail) = combine_case([1, 1])
    omega2 = (2 * np.pi * grid) ** 2
    assert np.allclose(detail["stage_white"] * omega2, noise.STAGES * 9.0)
    assert np.allclose(bound * omega2, noise.STAGES * 13.0)
    assert np.allclose(detail["stage_flicker"] * omega2, noise.STAGES * 4.0)
    assert np.allclose(parts["ring_stage"] * omega2, noise.STAGES * 13.0)
    assert np.allclose(parts["ring_control"], 0.0)
    assert k_vctrl == pytest.approx(noise.STAGES * 2.0 / (2 * np.pi))
    assert np.allclose(parts["ring_bias"] * omega2, (2 * np.pi * k_nbias) ** 2 * 1e-12)


def test_flicker_active_half_the_cycle_counts_a_quarter():
    _, (grid, parts, _, _, bound, _, detail) = combine_case([1, 0])
    omega2 = (2 * np.pi * grid) ** 2
    assert np.allclose(detail["stage_flicker"] * omega2, noise.STAGES * 4.0 / 4)
    assert np.allclose(bound * omega2, noise.STAGES * (9.0 + 4.0) / 2)


def test_output_devices_count_white_noise_by_its_mean_square():
    half = [1, 0]
    _, (grid, *_, through_gates) = combine_case(half)
    _, (_, *_, at_output) = combine_case(half, drives_output=True)
    omega2 = (2 * np.pi * grid) ** 2
    assert np.allclose(through_gates["stage_white"] * omega2, noise.STAGES * 9.0 / 4)
    assert np.allclose(at_output["stage_white"] * omega2, noise.STAGES * 9.0 / 2)


def shared_case(amplitudes, stage_white=0.0, bias=0.0):
    """One control element whose all-stage density is amplitudes[snapshot] squared,
    beside a stage element of white density stage_white and a bias cell of density bias."""
    f = np.geomspace(1e5, 1e9, 13)
    devices = {"ninv": True}
    weights = [[(1.0, 1.0)] * noise.STAGES for _ in amplitudes]
    spectra, transfers, shared_spectra = {}, {}, {}
    for snapshot, amplitude in enumerate(amplitudes):
        for stage in range(noise.STAGES):
            f_, columns = weighted_run(f, np.full(f.size, stage_white), np.zeros(f.size),
                                       devices)
            columns["onoise_n.xring.xctrl.nvc"] = np.full(f.size, 0.5)
            columns["onoise_n.xring.xctrl.nvc_1overf"] = np.zeros(f.size)
            columns["onoise_spectrum"] = np.full(f.size, 0.5 + stage_white)
            spectra[(snapshot, stage)] = (f, columns)
        for source in ("vctrl", "vnb"):
            for node in range(10):
                transfers[(source, snapshot, node)] = 1.0
        shared_spectra[snapshot] = (f, {"onoise_n.xring.xctrl.nvc": np.full(f.size, amplitude ** 2),
                                        "onoise_n.xring.xctrl.nvc_1overf": np.zeros(f.size),
                                        "onoise_spectrum": np.full(f.size, amplitude ** 2)})
    spectrum = (f, {"bias_cell": np.full(f.size, bias)})
    return noise.combine(weights, spectra, transfers, spectrum, devices, ["nvc"], shared_spectra)


def test_shared_control_enters_once_by_its_mean_amplitude():
    grid, parts, _, _, bound, coverage, detail = shared_case([3.0, 1.0])
    omega2 = (2 * np.pi * grid) ** 2
    # no factor of five: the all-stage sum already adds the stages
    assert np.allclose(detail["control_white"] * omega2, 2.0 ** 2)
    assert np.allclose(parts["ring_control"] * omega2, 2.0 ** 2)
    assert np.allclose(parts["ring_stage"], 0.0)
    assert np.allclose(bound * omega2, (9.0 + 1.0) / 2)
    # the stage runs hold the control element's share, so the coverage is whole
    assert coverage == pytest.approx(1.0)


def test_shared_control_needs_its_all_stage_runs():
    f = np.geomspace(1e5, 1e9, 13)
    weights = [[(1.0, 1.0)] * noise.STAGES]
    spectra = {(0, stage): weighted_run(f, np.ones(f.size), np.zeros(f.size), {"ninv": True})
               for stage in range(noise.STAGES)}
    for stage in range(noise.STAGES):
        spectra[(0, stage)][1]["onoise_n.xring.xctrl.nvc"] = np.zeros(f.size)
    transfers = {(source, 0, node): 1.0 for source in ("vctrl", "vnb") for node in range(10)}
    with pytest.raises(noise.NoiseError, match="all-stage"):
        noise.combine(weights, spectra, transfers, (f, {"bias_cell": f}), {"ninv": True},
                      ["nvc"], {})


def ring_of_groups(stage_white=9.0, amplitudes=(3.0, 1.0), bias=1e-12):
    grid, parts, k_vctrl, k_nbias, bound, coverage, detail = shared_case(
        list(amplitudes), stage_white=stage_white, bias=bias)
    sensitivity = noise.Sensitivity(np.zeros(3), np.zeros(3), PERIOD, 0.0)
    return noise.RingNoise(grid, parts, sensitivity, k_vctrl, k_nbias, bound, coverage,
                           detail=detail)


def test_element_groups_hold_stage_control_and_bias_apart():
    ring = ring_of_groups()
    omega2 = (2 * np.pi * ring.f) ** 2
    assert np.allclose(ring.s_phi["ring_stage"] * omega2, noise.STAGES * 9.0)
    assert np.allclose(ring.s_phi["ring_control"] * omega2, 2.0 ** 2)
    assert np.allclose(ring.s_phi["ring_bias"] * omega2,
                       (2 * np.pi * ring.k_nbias_held) ** 2 * 1e-12)
    stage = noise.group_dbc(ring, "stage", 1e6)
    control = noise.group_dbc(ring, "control", 1e6)
    assert stage - control == pytest.approx(10 * math.log10(noise.STAGES * 9.0 / 4.0), abs=1e-6)


@pytest.mark.parametrize("stage_white, bias", [(9.0, 1e-12), (0.1, 1.0), (40.0, 1e-3)])
def test_element_groups_add_up_to_the_whole_ring(stage_white, bias):
    ring = ring_of_groups(stage_white=stage_white, bias=bias)
    power = sum(10 ** (noise.group_dbc(ring, group, 1e6) / 10) for group in noise.GROUPS)
    assert 10 * math.log10(power) == pytest.approx(ring.dbc(1e6), abs=0.1)
    assert abs(noise.check_groups(ring)) < 1e-9
    # between grid points as well
    power = sum(10 ** (noise.group_dbc(ring, group, 2.2e6) / 10) for group in noise.GROUPS)
    assert 10 * math.log10(power) == pytest.approx(ring.dbc(2.2e6), abs=0.1)


def test_a_lost_or_extra_group_fails():
    ring = ring_of_groups()
    ring.s_phi.pop("ring_control")
    with pytest.raises(noise.NoiseError, match="element groups"):
        noise.check_groups(ring)
    ring = ring_of_groups()
    ring.s_phi["ring_white"] = ring.s_phi["ring_stage"]
    with pytest.raises(noise.NoiseError, match="element groups"):
        noise.check_groups(ring)


def test_low_sensitivity_raises_the_noise_by_its_square():
    ring = ring_of_groups()
    scaled = ring.scaled(0.9)
    assert scaled.kvco_ratio == 0.9
    assert scaled.dbc(1e6) - ring.dbc(1e6) == pytest.approx(-20 * math.log10(0.9), abs=1e-9)
    for group in noise.GROUPS:
        assert (noise.group_dbc(scaled, group, 1e6) - noise.group_dbc(ring, group, 1e6)
                == pytest.approx(0.9151, abs=1e-3))
    both = ring.scaled(0.9, 0.8)
    assert both.held_shortfall == 0.8 and both.kvco_ratio == 0.9
    assert both.dbc(1e6) - ring.dbc(1e6) == pytest.approx(-20 * math.log10(0.72), abs=1e-9)
    for shortfall in (0.0, 1.2, math.nan):
        with pytest.raises(noise.NoiseError):
            ring.scaled(0.9, shortfall)
    high = ring.scaled(1.1)
    assert high.dbc(1e6) < ring.dbc(1e6)
    # the unscaled estimate is left as it was
    assert ring.kvco_ratio == 1.0
    for ratio in (0.0, -1.0, math.nan):
        with pytest.raises(noise.NoiseError):
            ring.scaled(ratio)


def test_control_elements_are_read(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_control vctrl nbias ngate pgate vdd vss\n"
                       "Nvc pgate vctrl tune vss nmos_slvt l=40n nfin=312\n"
                       "rtune tune vss {1.54k*res_scale}\n"
                       "cw_tune tune vss 0.15f\n.ends\n")
    assert noise.control_devices(netlist) == ["nvc", "rtune"]
    netlist.write_text(".subckt ring_control a b\ncw a b 1f\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.control_devices(netlist)


def test_bias_group_takes_the_bias_cells_own_elements():
    f = np.geomspace(1e5, 1e9, 13)
    columns = {"onoise_spectrum": np.full(f.size, 10.0),
               "onoise_n.xbias.nnwide": np.full(f.size, 3.0),
               "onoise_r.xbias.rset": np.full(f.size, 4.0)}
    grid, density = noise.bias_cell_density((f, columns), ["nnwide", "rset"])
    # the rest of v(nbias), such as a control cell on nbias, stays out
    assert np.allclose(density["bias_cell"], 7.0)
    with pytest.raises(noise.NoiseError, match="lacks"):
        noise.bias_cell_density((f, columns), ["nnwide", "nkick"])
    with pytest.raises(noise.NoiseError):
        noise.bias_cell_density((f, columns), [])


def test_combination_refuses_a_missing_run():
    f = np.geomspace(1e5, 1e9, 13)
    weights = [[(1.0, 1.0)] * noise.STAGES]
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.combine(weights, {}, {}, (f, {"bias_cell": f}), {"nleg": False})


# LOOP SOURCES

def ring_of(level):
    f = np.geomspace(1e5, 1e9, 41)
    parts = {"ring_stage": level / f ** 2, "ring_control": np.zeros(f.size),
             "ring_bias": np.zeros(f.size)}
    ring = noise.RingNoise(f, parts, noise.Sensitivity(np.zeros(3), np.zeros(3), PERIOD, 0.0))
    ring.blocks = blocks_of()
    return ring


def blocks_of(scale=1.0, divider=300e-15, pfd=400e-15):
    f = np.geomspace(1e5, 1e9, 13)
    white = np.full(f.size, 1e-24 * scale)
    flicker = 1e-24 * 1e6 / f * scale
    return noise.BlockNoise(white, flicker, 4 * white, 4 * flicker, f, 50e-15 * scale,
                            divider_jitter=divider * scale, pfd_jitter=pfd * scale)


def test_ring_dominates_far_out_and_is_cut_in_band():
    params = typed()
    ring = ring_of(1e-9 * 1e12)
    f, parts = noise.source_spectra(params, ring, "ss")
    free = 1e-9 * 1e12 / f ** 2
    assert parts["ring_stage"][0] < 0.01 * free[0]
    assert parts["ring_stage"][-1] == pytest.approx(free[-1], rel=0.2)


def test_doubled_source_moves_its_share():
    params = typed()
    base_total, base = noise.jitter(params, ring_of(1e-9 * 1e12), "ss")
    more_total, more = noise.jitter(params, ring_of(2e-9 * 1e12), "ss")
    assert sum(base.values()) == pytest.approx(1.0, rel=1e-3)
    assert more["ring_stage"] > base["ring_stage"]
    assert more["sampler_ktc"] < base["sampler_ktc"]
    ring_variance = lambda total, shares: total ** 2 * shares["ring_stage"]
    assert ring_variance(more_total, more) == pytest.approx(2 * ring_variance(base_total, base),
                                                            rel=1e-6)


def test_fallback_takes_the_charge_pump_and_sub_sampling_the_sampler():
    params = typed()
    ring = ring_of(1e-9 * 1e12)
    _, fallback = noise.jitter(params, ring, "fb")
    _, subsampling = noise.jitter(params, ring, "ss")
    assert "charge_pump" in fallback and "sampler_ktc" not in fallback
    assert "sampler_ktc" in subsampling and "charge_pump" not in subsampling


def test_resistor_noise_scales_with_temperature():
    params = typed()
    ring = ring_of(1e-12)
    _, cold = noise.source_spectra(params, ring, "ss")
    params.temp = 2 * (params.temp + noise.KELVIN) - noise.KELVIN
    _, hot = noise.source_spectra(params, ring, "ss")
    assert np.allclose(hot["filter_r1"], 2 * cold["filter_r1"])
    assert np.allclose(hot["sampler_ktc"], 2 * cold["sampler_ktc"])


def test_missing_inputs_fail():
    params = typed()
    with pytest.raises(noise.NoiseError):
        noise.jitter(params, None, "ss")
    bare = ring_of(1e-9)
    bare.blocks = None
    with pytest.raises(noise.NoiseError):
        noise.jitter(params, bare, "ss")
    assert noise.jitter(params, bare, "ss", blocks_of())[0] > 0
    short = ring_of(1e-9)
    short.f = short.f * 10
    with pytest.raises(noise.NoiseError):
        noise.jitter(params, short, "fb")


def test_phase_noise_by_source_holds_every_curve():
    f, curves = noise.phase_noise_by_source(typed(), ring_of(1e-9 * 1e12), None, "fb")
    assert {"total", "free_running_ring", "charge_pump", "filter_r1"} <= set(curves)
    assert all(values.shape == f.shape for values in curves.values())
    assert np.all(curves["total"] >= curves["charge_pump"])


def test_hold_capacitance_is_read_from_the_sampler(tmp_path):
    assert noise.hold_capacitance() == [2e-15, 2e-15]
    garbled = tmp_path / "sampler.sp"
    garbled.write_text(".subckt sampler a b\nchold_p a 0 2f\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.hold_capacitance(garbled)


def test_kick_train_carries_its_charge():
    times, spacing = noise.kick_times(PERIOD)
    assert times.size == noise.KICKS
    phases = np.sort(np.mod(times / PERIOD, 1.0))
    assert np.unique(np.round(phases * 2 * noise.KICKS)).size == noise.KICKS
    assert np.max(np.diff(np.append(phases, phases[0] + 1))) < 1.6 / noise.KICKS
    width = noise.KICK_SIGMA
    grid = np.linspace(-8 * width, 8 * width, 4001)
    amplitude = noise.KICK_CHARGE / (width * math.sqrt(2 * math.pi))
    charge = np.trapezoid(amplitude * np.exp(-0.5 * (grid / width) ** 2), grid)
    assert charge == pytest.approx(noise.KICK_CHARGE, rel=1e-6)


def test_bench_figures_name_both_modes():
    figures = noise.figures(typed(), ring_of(1e-9 * 1e12))
    assert figures["jitter_ss_ps"] > 0 and figures["jitter_fb_ps"] > 0
    assert figures["ring_pn_1mhz_dbc"] == pytest.approx(10 * math.log10(1e-9 / 2), abs=0.01)
    assert figures["ring_pn_stage_dbc"] == pytest.approx(figures["ring_pn_1mhz_dbc"])
    assert figures["ring_pn_control_dbc"] < -200 and figures["ring_pn_bias_dbc"] < -200
    assert figures["kvco_isf_ratio"] == 1.0
    ring = ring_of(1e-9 * 1e12)
    assert noise.part_dbc(ring, "total", 1e6) == pytest.approx(figures["ring_pn_1mhz_dbc"])
    shares = [value for name, value in figures.items() if name.startswith("jitter_ss_share")]
    assert sum(shares) == pytest.approx(100, rel=1e-3)


def test_stage_elements_are_read_and_marked(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt ring_stage inp inn outp outn ngate pgate vdd vss\n"
                       "Nnbase nrail ngate vss vss nmos_lvt l=40n nfin=120\n"
                       "Nninvp outp inp nrail vss nmos_rvt l=20n nfin=376\n"
                       "Npkeepn outn outp prail vdd pmos_rvt l=20n nfin=141\n"
                       "rtune tune vss {10k*res_scale}\n"
                       "cw_outp outp vss 0.15f\n.ends\n")
    assert noise.stage_devices(netlist) == {"nnbase": False, "nninvp": True, "npkeepn": True,
                                            "rtune": False}
    netlist.write_text(".subckt ring_stage a b\nNnbase a b vss vss nmos_lvt\n.ends\n")
    with pytest.raises(noise.NoiseError):
        noise.stage_devices(netlist)


def test_noise_file_is_squared_and_checked(tmp_path):
    table = tmp_path / "noise.txt"
    table.write_text("frequency onoise_spectrum\n1e5 2e-12\n1e6 1e-12\n")
    f, columns = noise.read_spectra(table)
    assert np.allclose(columns["onoise_spectrum"], [4e-24, 1e-24])
    table.write_text("frequency onoise_spectrum\n1e5 nan\n1e6 1e-12\n")
    with pytest.raises(noise.SimulationError):
        noise.read_spectra(table)
    with pytest.raises(noise.SimulationError):
        noise.read_spectra(tmp_path / "absent.txt")


def test_sensitivity_gain_is_returned_for_its_row_and_refused_when_broken():
    params = typed()
    ring = ring_of(1e-9 * 1e12)
    ring.coverage = 1.0
    for gain in (0.95, 0.85, 1.15):
        ring.k_vctrl_isf = gain * params.kvco
        assert noise.check_ring(ring, params) == pytest.approx(gain)
    assert noise.GAIN_AGREEMENT == (0.9, 1.1)
    for coverage, gain in ((0.5, 0.95), (1.0, 0.4), (1.0, 2.5), (1.0, -1.0), (1.0, math.nan)):
        ring.coverage = coverage
        ring.k_vctrl_isf = gain * params.kvco
        with pytest.raises(noise.NoiseError):
            noise.check_ring(ring, params)


# DIVIDER AND PFD FLOP EDGES

def test_edge_jitter_through_a_flat_loop_has_its_known_answer(monkeypatch):
    # White jitter sampled once a reference cycle, N times larger in VCO radians,
    # through a flat transfer: sigma_out = sigma_in sqrt(2 (F_HIGH - F_LOW) / F_REF).
    monkeypatch.setattr(noise.linear, "closed_loop", lambda loop, f: np.ones(np.shape(f)))
    params = typed()
    ring = ring_of(1e-30)
    ring.blocks = blocks_of(divider=1e-12, pfd=0.0)
    f, parts = noise.source_spectra(params, ring, "fb")
    expected = 1e-12 * math.sqrt(2 * (noise.F_HIGH - noise.F_LOW) / noise.F_REF)
    assert noise.integrated_jitter(f, parts["divider"]) == pytest.approx(expected, rel=0.01)
    assert noise.integrated_jitter(f, parts["pfd_flops"]) == 0.0


def test_one_picosecond_at_the_pfd_gives_about_point_four_at_the_output():
    params = typed()
    ring = ring_of(1e-30)
    ring.blocks = blocks_of(divider=1e-12, pfd=2e-12)
    f, parts = noise.source_spectra(params, ring, "fb")
    divider = noise.integrated_jitter(f, parts["divider"])
    assert 0.3e-12 < divider < 0.5e-12
    assert noise.integrated_jitter(f, parts["pfd_flops"]) == pytest.approx(2 * divider, rel=1e-6)
    # the same scaling as the reference buffer's 50 fs
    assert np.allclose(parts["divider"], parts["ref_buffer"] * (1e-12 / 50e-15) ** 2, rtol=1e-9)


def test_flop_sources_act_in_fallback_only():
    params = typed()
    ring = ring_of(1e-9 * 1e12)
    _, fallback = noise.jitter(params, ring, "fb")
    _, subsampling = noise.jitter(params, ring, "ss")
    assert {"divider", "pfd_flops"} <= set(fallback)
    assert not {"divider", "pfd_flops"} & set(subsampling)
    assert fallback["pfd_flops"] > fallback["divider"] > 0


@pytest.mark.parametrize("value", [math.nan, -1e-15, None, "300e-15"])
def test_missing_or_garbled_flop_jitter_fails_in_fallback(value):
    params = typed()
    ring = ring_of(1e-9 * 1e12)
    for name in ("divider_jitter", "pfd_jitter"):
        blocks = blocks_of()
        setattr(blocks, name, value)
        with pytest.raises(noise.NoiseError, match="edge jitter is missing"):
            noise.jitter(params, ring, "fb", blocks)
        assert noise.jitter(params, ring, "ss", blocks)[0] > 0


EDGE_CELLS = """.subckt inverter a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=2
.ends
.subckt stacked a b y vdd vss
Nn1 y a middle vss nmos_rvt l=20n nfin=2 ; series pair
Nn2 middle b vss vss nmos_rvt l=20n nfin=2
Np y a vdd vdd pmos_rvt l=20n nfin=1
rload y vss {39k*res_scale}
.ends
.subckt PM_kit%Z vss 1 2 3
r1 1 2 3.5 $w=1e-08
r2 2 4 12.1
r3 4 3 6.0
c1 1 vss 0.01f
.ends
.subckt kit VSS VDD A Z
M0 VSS N_M0_g N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071
M1 VDD N_M1_g N_M1_s VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2
M2 Z_inner A VSS VSS nmos_rvt L=2e-08 nfin=2
x_PM_kit%Z vss Z N_M0_g N_M1_g
+ PM_kit%Z
r0 A N_M0_s 10
.ends
"""


def edge_cells(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EDGE_CELLS)
    return noise.read_subckts([path])


def test_flattened_nets_join_extracted_pieces_and_keep_top_names(tmp_path):
    subckts = edge_cells(tmp_path)
    transistors, resistors = noise.flatten(subckts, "kit", "xk", ["0", "vdd", "a", "z"])
    assert ("xk.m0", "0", "xk.n_m0_g", "xk.n_m0_s") in transistors
    nets = noise.Nets(transistors, resistors, rails=("vdd", "0"))
    # z, its gate pieces and the 10 ohm piece of a are one net each, held by their top names
    assert nets.find("xk.n_m0_g") == nets.find("z") == nets.find("xk.n_m1_g")
    assert nets.find("xk.x_pm_kit%z.4") == nets.find("z")
    assert nets.nodes == ["a", "z"]
    with pytest.raises(noise.NoiseError, match="ports"):
        noise.flatten(subckts, "kit", "xk", ["0", "vdd", "a"])
    with pytest.raises(noise.NoiseError, match="no nowhere"):
        noise.flatten(subckts, "nowhere", "xk", [])


def test_drivers_reach_through_a_series_stack(tmp_path):
    subckts = edge_cells(tmp_path)
    parts = [noise.flatten(subckts, "inverter", "x1", ["in", "a", "vdd", "0"]),
             noise.flatten(subckts, "inverter", "x2", ["in", "b", "vdd", "0"]),
             noise.flatten(subckts, "stacked", "x3", ["a", "b", "out", "vdd", "0"])]
    nets = noise.Nets([t for part in parts for t in part[0]],
                      [r for part in parts for r in part[1]], rails=("vdd", "0"), outputs=["out"])
    assert "x3.middle" not in nets.nodes
    assert nets.drivers["out"] == ["a", "b"]
    assert nets.drivers["a"] == ["in"]
    assert noise.parse_ohms("{39k*res_scale}") is None
    assert noise.parse_ohms("3.5") == 3.5 and noise.parse_ohms("2k") == 2000.0


def chain_wave():
    """in rises at 20 ps, a falls at 35, b rises at 50 and out at 65, and side, which a
    drives beside b, falls at 70, after out."""
    time = np.linspace(0, 100e-12, 1001)

    def edge(at, rising):
        value = 0.7 / (1 + np.exp(-(time - at) / 2e-12))
        return value if rising else 0.7 - value
    return {"time": time, "v(in)": edge(20e-12, True), "v(a)": edge(35e-12, False),
            "v(b)": edge(50e-12, True), "v(out)": edge(65e-12, True),
            "v(side)": edge(70e-12, False)}


class ChainNets:
    drivers = {"a": ["in"], "b": ["a"], "out": ["b", "side"], "side": ["a"]}
    nodes = ["a", "b", "in", "out", "side"]


def test_switching_path_follows_causes_only():
    path = noise.switching_path(ChainNets(), chain_wave(), "in", "out", 0.35)
    assert [net for net, _ in path] == ["a", "b", "out"]
    assert [when * 1e12 for _, when in path] == pytest.approx([35, 50, 65], abs=0.01)


def test_switching_path_refuses_a_broken_or_missing_chain():
    wave = chain_wave()
    broken = ChainNets()
    broken.drivers = {"a": [], "b": ["a"], "out": ["b"]}
    with pytest.raises(noise.NoiseError, match="broken"):
        noise.switching_path(broken, wave, "in", "out", 0.35)
    del wave["v(out)"]
    with pytest.raises(noise.NoiseError, match="lacks out"):
        noise.switching_path(ChainNets(), wave, "in", "out", 0.35)
    flat = chain_wave()
    flat["v(out)"] = np.zeros_like(flat["time"])
    with pytest.raises(noise.NoiseError, match="did not rise"):
        noise.switching_path(ChainNets(), flat, "in", "out", 0.35)


def test_edge_points_hold_every_net_and_time_the_swing():
    points = noise.edge_points(ChainNets(), chain_wave(), "in", "out", 0.35)
    assert [point.net for point in points] == ["a", "b", "out"]
    # a logistic edge of 2 ps goes from 10 % to 50 % in 2 ln 9 ps
    for point in points:
        assert point.duration == pytest.approx(noise.HOLD_SHARE * 2e-12 * math.log(9), rel=0.01)
        assert point.slope == pytest.approx(0.7 / 4 / 2e-12, rel=0.01)
        assert len(point.levels) == len(ChainNets.nodes)
    assert points[1].levels[ChainNets.nodes.index("b")] == pytest.approx(0.35, abs=1e-3)


def test_edge_jitter_adds_the_stages_in_power():
    f = np.geomspace(1e5, 1e9, 9)
    points = [noise.EdgePoint("a", 1e-11, 3e10, 10e-12, []),
              noise.EdgePoint("b", 2e-11, 3e10, 40e-12, [])]
    spectra = [(f, {"onoise_spectrum": np.full(f.size, 1e-24)}),
               (f, {"onoise_spectrum": 1e-24 * (1 + 1e6 / f)})]
    jitter, stages = noise.edge_jitter(spectra, [20e-6, -40e-6], points)
    first = math.sqrt(1e-24 / 2 * 10e-12) / 20e-6
    second = math.sqrt(1e-24 * (1 + 1e-3) / 2 * 40e-12) / 40e-6
    assert stages[0][3] == pytest.approx(first, rel=1e-9)
    assert stages[1][3] == pytest.approx(second, rel=1e-9)
    assert jitter == pytest.approx(math.hypot(first, second), rel=1e-9)
    with pytest.raises(noise.NoiseError, match="current"):
        noise.edge_jitter(spectra, [20e-6, 0.0], points)
    with pytest.raises(noise.NoiseError, match="current"):
        noise.edge_jitter(spectra, [20e-6, math.nan], points)
    with pytest.raises(noise.NoiseError, match="match"):
        noise.edge_jitter(spectra[:1], [20e-6, 40e-6], points)
    points[1].duration = 0.0
    with pytest.raises(noise.NoiseError, match="switching time"):
        noise.edge_jitter(spectra, [20e-6, 40e-6], points)


def test_edge_run_length_follows_the_fitted_divider_delay():
    params = typed()
    params.div_delay = 120e-12
    assert noise.edge_stop(params) == pytest.approx(noise.EDGE_AT + noise.EDGE_RUN_DELAYS * 120e-12)
    params.div_delay = math.nan
    with pytest.raises(noise.NoiseError, match="divider delay"):
        noise.edge_stop(params)


def noise_corner(folder, netlist):
    return noise.spice.Corner("tt", "tt", 0.7, 25.0, 1.0, 1.0, folder / "header.spice", netlist,
                              folder)


def test_project_edge_nets_hold_the_paths(tmp_path):
    # the project's cells with a stand-in for the kit flop, whose own netlist is not here
    flop = (".subckt DFFASRHQNx1_ASAP7_75t_R VSS VDD CLK D RESETN SETN QN\n"
            "Nclkn clkb CLK VSS VSS nmos_rvt l=20n nfin=2\n"
            "Nclkp clkb CLK VDD VDD pmos_rvt l=20n nfin=2\n"
            "Nqn QN clkb VSS VSS nmos_rvt l=20n nfin=2\n"
            "Nqp QN RESETN VDD VDD pmos_rvt l=20n nfin=2\n.ends\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((noise.spice.CIRCUITS / f"{name}.sp").read_text()
                                 for name in ("tap_buffer", "tspc_tff", "pfd")) + "\n" + flop)
    nets = noise.edge_nets(netlist)
    assert {"clock", "in", "div", "ref", "up", "dn", "xdiv.x3.store"} <= set(nets.nodes)
    assert not set(noise.EDGE_RAILS) & set(nets.nodes)
    assert nets.drivers["div"] == ["xdiv.x3.store"]
    assert "xpfd.qnu" in nets.drivers["up"] and "xpfd.xflop_up.clkb" in nets.drivers["xpfd.qnu"]
    deck = noise.edge_transient_deck(noise_corner(tmp_path, netlist), typed(), nets)
    assert ".ic v(xpfd.rstn)=0" in deck and "v(xdiv.x3.store)" in deck
    assert "xdiv in div vdd 0 divider" in deck


def test_fitted_set_is_logged_one_line_a_field():
    from dataclasses import fields

    from krasp.benches.model import parameter_lines
    params = typed()
    lines = parameter_lines(params)
    assert len(lines) == len(fields(params))
    assert all(" = " not in line and "\n" not in line for line in lines)
    by_name = {line.split(":")[0].split()[-1]: line for line in lines}
    assert set(by_name) == {item.name for item in fields(params)}
    assert by_name["kvco"].endswith(f"kvco: {params.kvco:.6g}")
    assert by_name["dead_zone"].count(",") == len(params.dead_zone) - 1
