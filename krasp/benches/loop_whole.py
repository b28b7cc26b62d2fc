"""The whole transistor loop in one run at tt, outside CI: trim, settle, window and a
reference step (make loop-whole)."""

from krasp.benches.loop import run_whole

FIGURES = ["locked", "spur_dbc", "power_mw", "preset_residual_pct", "initial_error_ps",
           "error_mean_ps", "error_spread_ps", "settled_after_step", "cycle_counts_ok",
           "path_offset_ps", "band", "vctrl_preset_v", "vctrl_lock_v", "trim_runs",
           "loop_seconds", "linear_range_ps", "cpu_seconds"]


def run(corner):
    return run_whole(corner)
