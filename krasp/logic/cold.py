"""Cold start of the RTL around the edge-by-edge loop, over every start of the plan."""

import math

from krasp.logic.plan import COLD_STARTS
from krasp.logic.runner import run_cases


def cold_start_summary(results):
    """Worst time (us) over the starts, the number of starts and the failed ones,
    and the lowest and highest vctrl after PULL_IN begins.

    A worst is unknown (nan) when a start gave no value, because it never
    locked or never reached PULL_IN.
    """
    def worst(name, pick):
        values = [entry["figures"].get(name, math.nan) for entry in results.values()]
        known = [value for value in values if math.isfinite(value)]
        return pick(known) if len(known) == len(values) and known else math.nan

    return {
        "cold_start_us": worst("cold_start_us", max),
        "vctrl_low_v": worst("vctrl_low_v", min),
        "vctrl_high_v": worst("vctrl_high_v", max),
        "cases": len(results),
        "failed_starts": sum(not entry["passed"] for entry in results.values()),
    }


def cold_start(params_path, workdir, log=None):
    """Cold starts at the corner whose LoopParams JSON is params_path.

    Returns cold_start_us (worst, from bias enable to the later of the lock
    flag and the settled phase), vctrl_low_v and vctrl_high_v (the extremes
    after PULL_IN begins), cases and failed_starts, plus every start's record
    under "starts". Raises when the simulation cannot run.
    """
    results = run_cases(params_path, workdir, list(COLD_STARTS), log=log)
    summary = cold_start_summary(results)
    summary["starts"] = results
    return summary
