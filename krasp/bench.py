"""Command benches of signoff/krasp.toml: python3 -m krasp.bench NAME."""

import argparse
import importlib
import math
import os
import sys
import time

from krasp.measure import MeasurementError
from krasp.spice import SimulationError, corner_from_env

# bench name: (module in krasp.benches, keyword arguments of its run())
BENCHES = {
    "ring": ("ring", {}),
    "ring_wire2x": ("ring", {"wire_scale": 2.0}),
    "phases": ("phases", {}),
    "bias": ("bias", {}),
    "sampler": ("sampler", {}),
    "gm_pump": ("gm_pump", {}),
    "charge_pump": ("charge_pump", {}),
    "pfd": ("pfd", {}),
    "divider": ("divider", {}),
    "loop": ("loop", {}),
    "loop_behavioural": ("loop_behavioural", {}),
    "loop_whole": ("loop_whole", {}),
    "model": ("model", {}),
    "model_wire2x": ("model", {"wire_scale": 2.0}),
    "logic": ("logic", {}),
    "flow": ("flow", {}),
}


def format_figure(name, value):
    return f"{name} = {value:.6g}"


def cpu_seconds():
    """User and system time of this process and its finished children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    module_name, options = BENCHES[args.bench]
    started = time.time()
    try:
        corner = corner_from_env()
        module = importlib.import_module(f"krasp.benches.{module_name}")
        figures = module.run(corner, **options)
    except (SimulationError, MeasurementError) as exc:
        print(f"{args.bench}: {exc}", file=sys.stderr)
        return 1
    missing = [name for name in module.FIGURES if name not in figures]
    bad = [name for name, value in figures.items()
           if not isinstance(value, (int, float)) or not math.isfinite(value)]
    for name, value in figures.items():
        if name not in bad:
            print(format_figure(name, value))
    print(format_figure("bench_seconds", time.time() - started))
    print(format_figure("bench_cpu_seconds", cpu_seconds()))
    if missing or bad:
        print(f"{args.bench}: missing {missing}, not finite {bad}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
