"""Cold start of the RTL around the edge-by-edge loop, over every start of the plan."""

import math

from krasp.logic.plan import COLD_STARTS
from krasp.logic.runner import run_cases


def cold_start_summary(results):
    """Worst time (us) over the starts, the number of starts and the failed ones.

    The worst is unknown (nan) when a start gave no time, because it never
    locked.
    """
    times = [entry["figures"].get("cold_start_us", math.nan) for entry in results.values()]
    known = [time for time in times if math.isfinite(time)]
    return {
        "cold_start_us": max(known) if len(known) == len(times) and known else math.nan,
        "cases": len(results),
        "failed_starts": sum(not entry["passed"] for entry in results.values()),
    }


def cold_start(params_path, workdir, log=None):
    """Cold starts at the corner whose LoopParams JSON is params_path.

    Returns cold_start_us (worst, from bias enable to the later of the lock
    flag and the settled phase), cases and failed_starts, plus every start's
    record under "starts". Raises when the simulation cannot run.
    """
    results = run_cases(params_path, workdir, list(COLD_STARTS), log=log)
    summary = cold_start_summary(results)
    summary["starts"] = results
    return summary
