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

def synthetic_edges(steps, kicks):
    """Rising and falling edges of ten phases with a time step after every kick."""
    times, kinds, counts = [], [], []
    cycles = int((kicks[-1] + 4 * PERIOD) / PERIOD)
    for node in range(10):
        for offset, direction in enumerate((0.0, 0.5)):
            base = (node / 10 + direction + 0.01 * node) * PERIOD + PERIOD * np.arange(cycles)
            shifted = base + np.array([np.sum(steps[kicks < edge]) for edge in base])
            times.append(shifted)
            kinds.append(np.full(cycles, 2 * node + offset))
            counts.append(np.arange(cycles))
    return np.concatenate(times), np.concatenate(kinds), np.concatenate(counts)


def test_sensitivity_recovers_kick_steps_and_phases():
    kicks, _ = noise.kick_times(PERIOD)
    phases, sensitivity, steps = [], [], []
    for kick in kicks:
        # each kick finds the ring already moved by the ones before
        phase = 2 * np.pi * np.mod((kick - sum(steps)) / PERIOD, 1.0)
        phases.append(phase)
        sensitivity.append(0.01e15 * np.cos(phase))     # rad per coulomb
        steps.append(-sensitivity[-1] * noise.KICK_CHARGE * PERIOD / (2 * np.pi))
    phases, sensitivity, steps = np.array(phases), np.array(sensitivity), np.array(steps)
    times, kinds, counts = synthetic_edges(steps, kicks)
    found, scatter = noise.sensitivity_from_edges(times, kinds, counts, kicks, noise.KICK_CHARGE,
                                                  PERIOD)
    assert scatter < 1e-16
    assert found.period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(found.shift, sensitivity, atol=1e-6 * 0.01e15)
    assert np.allclose(np.cos(found.phase), np.cos(phases), atol=1e-6)
    assert found.rms == pytest.approx(0.01e15 / math.sqrt(2), rel=0.05)


def test_sensitivity_sign_follows_the_edge_shift():
    kicks, _ = noise.kick_times(PERIOD)
    early = np.full(kicks.size, -0.1e-12)
    times, kinds, counts = synthetic_edges(early, kicks)
    found, _ = noise.sensitivity_from_edges(times, kinds, counts, kicks, 1e-15, PERIOD)
    assert np.all(found.shift > 0)
    assert found.mean == pytest.approx(2 * np.pi * 0.1e-12 / PERIOD / 1e-15, rel=1e-6)


def test_sensitivity_needs_edges_before_the_first_kick():
    kicks, _ = noise.kick_times(PERIOD)
    times, kinds, counts = synthetic_edges(np.zeros(kicks.size), kicks)
    keep = times > kicks[0]
    with pytest.raises(noise.NoiseError):
        noise.sensitivity_from_edges(times[keep], kinds[keep], counts[keep], kicks,
                                     noise.KICK_CHARGE, PERIOD)
    with pytest.raises(noise.NoiseError):
        noise.sensitivity_from_edges(times, kinds, counts, kicks, 0.0, PERIOD)


def test_periodic_interpolation_wraps():
    found = noise.Sensitivity(np.array([0.5, 3.0, 6.0]), np.array([1.0, 2.0, 3.0]), PERIOD, 0.0)
    assert found.at(0.5 + 2 * np.pi) == pytest.approx(1.0)
    assert 1.0 < found.at(0.1) < 3.0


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
    bias = (f, {"onoise_spectrum": np.full(f.size, 1e-12)})
    return f, noise.combine(weights, spectra, transfers, bias, devices)


def test_combination_of_white_flicker_and_transfer():
    f, (grid, parts, k_vctrl, k_nbias, bound, coverage) = combine_case([1, 1])
    omega2 = (2 * np.pi * grid) ** 2
    assert np.allclose(parts["ring_white"] * omega2, noise.STAGES * 9.0)
    assert np.allclose(bound * omega2, noise.STAGES * 13.0)
    assert np.allclose(parts["ring_flicker"] * omega2, noise.STAGES * 4.0)
    assert k_vctrl == pytest.approx(noise.STAGES * 2.0 / (2 * np.pi))
    assert np.allclose(parts["ring_bias"] * omega2, (2 * np.pi * k_nbias) ** 2 * 1e-12)


def test_flicker_active_half_the_cycle_counts_a_quarter():
    _, (grid, parts, _, _, bound, _) = combine_case([1, 0])
    omega2 = (2 * np.pi * grid) ** 2
    assert np.allclose(parts["ring_flicker"] * omega2, noise.STAGES * 4.0 / 4)
    assert np.allclose(bound * omega2, noise.STAGES * (9.0 + 4.0) / 2)


def test_output_devices_count_white_noise_by_its_mean_square():
    half = [1, 0]
    _, (grid, through_gates, *_) = combine_case(half)
    _, (_, at_output, *_) = combine_case(half, drives_output=True)
    omega2 = (2 * np.pi * grid) ** 2
    assert np.allclose(through_gates["ring_white"] * omega2, noise.STAGES * 9.0 / 4)
    assert np.allclose(at_output["ring_white"] * omega2, noise.STAGES * 9.0 / 2)


def shared_case(amplitudes):
    """One control element whose all-stage density is amplitudes[snapshot] squared."""
    f = np.geomspace(1e5, 1e9, 13)
    devices = {"ninv": True}
    weights = [[(1.0, 1.0)] * noise.STAGES for _ in amplitudes]
    spectra, transfers, shared_spectra = {}, {}, {}
    for snapshot, amplitude in enumerate(amplitudes):
        for stage in range(noise.STAGES):
            f_, columns = weighted_run(f, np.zeros(f.size), np.zeros(f.size), devices)
            columns["onoise_n.xring.xctrl.nvc"] = np.full(f.size, 0.5)
            columns["onoise_n.xring.xctrl.nvc_1overf"] = np.zeros(f.size)
            columns["onoise_spectrum"] = np.full(f.size, 0.5)
            spectra[(snapshot, stage)] = (f, columns)
        for source in ("vctrl", "vnb"):
            for node in range(10):
                transfers[(source, snapshot, node)] = 1.0
        shared_spectra[snapshot] = (f, {"onoise_n.xring.xctrl.nvc": np.full(f.size, amplitude ** 2),
                                        "onoise_n.xring.xctrl.nvc_1overf": np.zeros(f.size),
                                        "onoise_spectrum": np.full(f.size, amplitude ** 2)})
    bias = (f, {"onoise_spectrum": np.zeros(f.size)})
    return noise.combine(weights, spectra, transfers, bias, devices, ["nvc"], shared_spectra)


def test_shared_control_enters_once_by_its_mean_amplitude():
    grid, parts, _, _, bound, coverage = shared_case([3.0, 1.0])
    omega2 = (2 * np.pi * grid) ** 2
    # no factor of five: the all-stage sum already adds the stages
    assert np.allclose(parts["ring_white"] * omega2, 2.0 ** 2)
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
        noise.combine(weights, spectra, transfers, (f, {"onoise_spectrum": f}), {"ninv": True},
                      ["nvc"], {})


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


def test_combination_refuses_a_missing_run():
    f = np.geomspace(1e5, 1e9, 13)
    weights = [[(1.0, 1.0)] * noise.STAGES]
    with pytest.raises(noise.NoiseError, match="missing"):
        noise.combine(weights, {}, {}, (f, {"onoise_spectrum": f}), {"nleg": False})


# LOOP SOURCES

def ring_of(level):
    f = np.geomspace(1e5, 1e9, 41)
    parts = {"ring_white": level / f ** 2, "ring_flicker": np.zeros(f.size),
             "ring_bias": np.zeros(f.size)}
    ring = noise.RingNoise(f, parts, noise.Sensitivity(np.zeros(3), np.zeros(3), PERIOD, 0.0))
    ring.blocks = blocks_of()
    return ring


def blocks_of(scale=1.0):
    f = np.geomspace(1e5, 1e9, 13)
    white = np.full(f.size, 1e-24 * scale)
    flicker = 1e-24 * 1e6 / f * scale
    return noise.BlockNoise(white, flicker, 4 * white, 4 * flicker, f, 50e-15 * scale)


def test_ring_dominates_far_out_and_is_cut_in_band():
    params = typed()
    ring = ring_of(1e-9 * 1e12)
    f, parts = noise.source_spectra(params, ring, "ss")
    free = 1e-9 * 1e12 / f ** 2
    assert parts["ring_white"][0] < 0.01 * free[0]
    assert parts["ring_white"][-1] == pytest.approx(free[-1], rel=0.2)


def test_doubled_source_moves_its_share():
    params = typed()
    base_total, base = noise.jitter(params, ring_of(1e-9 * 1e12), "ss")
    more_total, more = noise.jitter(params, ring_of(2e-9 * 1e12), "ss")
    assert sum(base.values()) == pytest.approx(1.0, rel=1e-3)
    assert more["ring_white"] > base["ring_white"]
    assert more["sampler_ktc"] < base["sampler_ktc"]
    ring_variance = lambda total, shares: total ** 2 * shares["ring_white"]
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


def test_ring_estimate_is_refused_when_it_disagrees_with_the_fit():
    params = typed()
    ring = ring_of(1e-9 * 1e12)
    ring.coverage = 1.0
    ring.k_vctrl_isf = 0.95 * params.kvco
    noise.check_ring(ring, params)
    for coverage, gain in ((0.5, 0.95), (1.0, 0.5), (1.0, 2.0)):
        ring.coverage = coverage
        ring.k_vctrl_isf = gain * params.kvco
        with pytest.raises(noise.NoiseError):
            noise.check_ring(ring, params)
