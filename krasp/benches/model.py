"""Model bench: block fits, linear loop, noise, spurs, handover and cold start at one corner."""

import math
import os
import sys
from dataclasses import fields

import numpy as np

from krasp.model import fit, handover, linear, noise, spur
from krasp.model.params import PULL_IN_CODE, GUARD_CODE

FIGURES = ["pm_ss_deg", "pm_fb_deg", "bw_ss_mhz", "bw_fb_mhz", "jitter_ss_ps", "jitter_fb_ps",
           "gain_ratio_ss", "gain_ratio_fb", "spur_fb_dbc", "spur_ss_model_dbc",
           "handover_margin_ps", "cold_start_us", "cold_start_failed_starts", "ring_pn_1mhz_dbc",
           "ring_pn_stage_dbc", "ring_pn_control_dbc", "ring_pn_bias_dbc", "kvco_isf_ratio",
           "divider_jitter_fs", "pfd_jitter_fs", "model_cpu_s"]


def log(message):
    print(message, file=sys.stderr, flush=True)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


def cpu():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def value_text(value):
    if isinstance(value, float):
        return f"{value:.6g}"
    if isinstance(value, list):
        return "[" + ", ".join(value_text(entry) for entry in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key}: {value_text(entry)}"
                               for key, entry in sorted(value.items())) + "}"
    return str(value)


def parameter_lines(params):
    """The fitted set, one line a field, so that a bench log alone shows what the model ran on.

    The lines hold no " = ", which would read as a figure.
    """
    return [f"fitted {params.corner} {item.name}: {value_text(getattr(params, item.name))}"
            for item in fields(params)]


def share_figures(mode, shares):
    return {f"share_{mode}_{name}_pct": share * 100 for name, share in shares.items()}


def run(corner, wire_scale=1.0):
    started = cpu()
    params = fit.fit_corner(corner, wire_scale=wire_scale, log=log)
    params_path = corner.rundir / "params.json"
    params.to_json(params_path)
    for line in parameter_lines(params):
        log(line)
    figures = {f"fit_{name}": value for name, value in fit.block_figures(params).items()}

    # LINEAR LOOP
    figures.update(linear.figures(params, log=log))

    # NOISE
    ring = noise.ring_noise(corner, params, wire_scale=wire_scale, log=log)
    blocks = noise.block_noise(corner, params, wire_scale=wire_scale, log=log)
    figures["divider_jitter_fs"] = blocks.divider_jitter * 1e15
    figures["pfd_jitter_fs"] = blocks.pfd_jitter * 1e15
    curves = {}
    for mode in ("ss", "fb"):
        total, shares = noise.jitter(params, ring, mode, blocks, log=log)
        figures[f"jitter_{mode}_ps"] = total * 1e12
        figures.update(share_figures(mode, shares))
        offsets, by_source = noise.phase_noise_by_source(params, ring, blocks, mode)
        curves.update({f"{mode}_{name}": values for name, values in by_source.items()})
        curves["offset_hz"] = offsets
    np.savez(corner.rundir / "phase_noise.npz", **curves)
    figures["ring_pn_1mhz_dbc"] = noise.part_dbc(ring, "total", 1e6)
    for group in noise.GROUPS:
        figures[f"ring_pn_{group}_dbc"] = noise.group_dbc(ring, group, 1e6)
    figures["kvco_isf_ratio"] = ring.kvco_ratio
    figures["ring_kvco_isf_ghz_per_v"] = ring.k_vctrl_isf / 1e9
    figures["ring_kvco_held_ghz_per_v"] = ring.k_vctrl_held / 1e9
    figures["held_shortfall"] = ring.held_shortfall
    figures["ring_noise_cpu_s"] = ring.cpu_seconds

    # SPURS
    figures["spur_fb_dbc"] = spur.spur_fb_dbc(params)
    figures["spur_ss_model_dbc"] = spur.spur_ss_dbc(params)

    # HANDOVER
    margin = handover.handover_margin(params, log=log)
    figures["handover_margin_ps"] = margin["margin"] * 1e12
    figures["handover_worst_phase_ps"] = margin["worst_phase"] * 1e12
    figures["handover_margin_up_ps"] = margin["margin_up"] * 1e12
    figures["handover_margin_dn_ps"] = margin["margin_dn"] * 1e12
    figures["pull_in_zone_ps"] = params.dead_zone[PULL_IN_CODE] * 1e12
    figures["pull_in_zone_dn_ps"] = params.dead_zone_dn[PULL_IN_CODE] * 1e12
    figures["guard_zone_ps"] = params.dead_zone[GUARD_CODE] * 1e12
    figures["guard_zone_dn_ps"] = params.dead_zone_dn[GUARD_CODE] * 1e12
    # where the pump's charge starts in pull-in, past the zone by the narrowest pulse
    figures["pull_in_onset_ps"] = (params.dead_zone[PULL_IN_CODE] + params.pulse_min) * 1e12
    figures["pull_in_onset_dn_ps"] = (params.dead_zone_dn[PULL_IN_CODE]
                                      + params.pulse_min_dn) * 1e12
    figures["ss_pull_in_cycles"] = margin["worst_pull_in_cycles"]
    wrong_slope = margin["wrong_slope_pull_in_cycles"]
    figures["wrong_slope_locked"] = int(math.isfinite(wrong_slope))
    if math.isfinite(wrong_slope):
        figures["wrong_slope_pull_in_cycles"] = wrong_slope
    else:
        log("pull-in from beside the sampler's wrong-slope point: at least one start never "
            "locked (wrong_slope_locked = 0)")
    figures["wrong_slope_escape_bound_cycles"] = margin["escape_bound_cycles"]
    figures["nudge_delta_ps"] = margin["nudge_delta"] * 1e12
    if not math.isfinite(margin["escape_bound_cycles"]):
        log("escape from the wrong-slope point as the nudge moves it: at least one start "
            "never locked")
    figures["handover_failed_starts"] = len(margin["failed_starts"])
    figures["handover_starts"] = margin["starts"]

    # COLD START
    from krasp.logic import cold_start
    cold = cold_start(params_path, corner.rundir / "cold_start", log=log)
    figures["cold_start_us"] = cold["cold_start_us"]
    figures["cold_start_failed_starts"] = cold["failed_starts"]
    figures["cold_start_vctrl_low_v"] = cold["vctrl_low_v"]
    figures["cold_start_vctrl_high_v"] = cold["vctrl_high_v"]
    figures["cold_start_cases"] = cold["cases"]

    figures["model_cpu_s"] = cpu() - started
    return {name: value for name, value in figures.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) or name in FIGURES}
