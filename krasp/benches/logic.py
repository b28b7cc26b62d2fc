"""Logic bench: cocotb cases of krasp_logic around the model fitted at this corner, and the reset test."""

import sys

from krasp.logic.cold import cold_start_summary
from krasp.logic.plan import COLD_STARTS
from krasp.logic.reset import reset_test
from krasp.logic.runner import describe, run_cases
from krasp.model.fit import fit_corner

FIGURES = ["failures", "reset_unknowns", "cases", "cold_start_us"]


def progress(message):
    print(message, file=sys.stderr, flush=True)


def run(corner, **options):
    folder = corner.rundir / "logic"
    folder.mkdir(parents=True, exist_ok=True)

    params = fit_corner(corner, log=progress)
    params_path = folder / f"params_{corner.name}.json"
    params.to_json(params_path)

    results = run_cases(params_path, folder / "cases", log=progress)
    (folder / "cases.txt").write_text("".join(describe(entry) + "\n"
                                              for entry in results.values()))
    reset = reset_test(folder / "reset")
    cold = cold_start_summary({name: results[name] for name in COLD_STARTS})
    return {
        "failures": sum(not entry["passed"] for entry in results.values()),
        "reset_unknowns": reset["reset_unknowns"],
        "cases": len(results),
        "cold_start_us": cold["cold_start_us"],
    }
