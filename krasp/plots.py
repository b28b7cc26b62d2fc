"""Datasheet plots from the run folders of a signoff run.

python3 -m krasp.plots SPEC_DIR OUT_DIR, where SPEC_DIR holds BENCH/CORNER
for the ring, phases, model and loop benches (build/signoff/krasp/spec after
make test). A missing run or figure fails: no plot is drawn with a gap.
"""

import argparse
import json
import re
import tomllib
from pathlib import Path
from types import SimpleNamespace

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from krasp import lock, measure, phasemeas  # noqa: E402
from krasp.benches import loop, phases, ring  # noqa: E402
from krasp.logic import plan  # noqa: E402
from krasp.logic.glue import STATE, STATES  # noqa: E402
from krasp.margins import LIMITS  # noqa: E402
from krasp.model.params import T_REF  # noqa: E402
from krasp.spice import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss", "ff")
DPI = 90
SPACING_RUN = re.compile(r"^(seed\d+|nominal)_spacing(\d+)$")
SPACING_LIMIT = 4.0   # ps, the specification's phase_spacing row


class PlotError(RuntimeError):
    pass


def corner_vdd(corner, limits_path=LIMITS):
    for entry in tomllib.loads(Path(limits_path).read_text())["corner"]:
        if entry["name"] == corner:
            return float(entry["vdd"])
    raise PlotError(f"corner {corner} is not in {limits_path}")


def save(figure, out):
    figure.savefig(out, pil_kwargs={"optimize": True})
    plt.close(figure)


# TUNING CURVES

def tuning_curves(ring_dir, corner, vdd, out):
    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=DPI)
    points = ring.control_points(vdd)
    for band in range(ring.BANDS):
        folder = Path(ring_dir) / f"band{band:02d}"
        result = SimpleNamespace(name=folder.name,
                                 wave=lambda name, folder=folder: read_wrdata(folder / name))
        axes.plot(points, ring.curve_from(result, vdd), color=plt.cm.viridis(band / 31), lw=1)
    axes.axhspan(3.6, 4.4, color="0.9", zorder=0)
    axes.axhline(4.0, color="0.5", lw=0.8, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, 32 bands, {corner}, {vdd:g} V (schematic, ring bench)",
                   fontsize=10)
    figure.tight_layout()
    save(figure, out)


# LOCK TRANSIENT

def phase_errors(wave, tap, hold, vdd):
    level = vdd / 2
    t = wave["time"]
    refs = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    refs = refs[refs + loop.HOLD_READ < t[-1]]  # each needs its held sample in the run
    edges = measure.crossings(t, wave[tap], level, "rise")
    held = loop.held_after(wave, hold, refs)
    offsets = measure.nearest_offsets(edges, refs)
    return refs, (offsets - lock.lock_point(offsets, held)) * 1e12


def lock_transient(loop_dir, vdd, out):
    settle = read_wrdata(Path(loop_dir) / "settle" / "wave.txt")
    step = read_wrdata(Path(loop_dir) / "step" / "wave.txt")
    refs, errors = phase_errors(settle, "v(p0)", ("v(hold_p)", "v(hold_n)"), vdd)
    step_refs, step_errors = phase_errors(step, "v(xdut.p0)",
                                          ("v(xdut.hold_p)", "v(xdut.hold_n)"), vdd)
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=DPI)
    top.plot(refs * 1e9, errors, ".-", lw=0.8)
    top.axhline(0, color="0.5", lw=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_xlabel("reference edge (ns)")
    top.set_title("Settling run, fitted ring and divider, tt (schematic, loop bench)",
                  fontsize=9)
    middle.plot(settle["time"] * 1e9, settle["v(vctrl)"] * 1e3, lw=0.8)
    middle.set_ylabel("vctrl (mV)")
    middle.set_xlabel("time (ns)")
    bottom.plot(np.arange(step_refs.size), step_errors, ".-", lw=0.8)
    bottom.axhline(0, color="0.5", lw=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_title("Transistor run, whole analog top, tt (schematic, loop bench)", fontsize=9)
    bottom.set_xlabel("reference edge of the transistor run (6 ps step at edge 0)")
    figure.tight_layout()
    save(figure, out)


# PHASE NOISE

def phase_noise(model_dir, corner, out):
    data = np.load(Path(model_dir) / "phase_noise.npz")
    for mode in ("ss", "fb"):
        if f"{mode}_total" not in data.files:
            raise PlotError(f"{model_dir}: phase_noise.npz holds no {mode}_total")
    f = data["offset_hz"]
    figure, axes = plt.subplots(1, 2, figsize=(8.5, 3.8), dpi=DPI, sharey=True)
    for axis, mode, title in zip(axes, ("ss", "fb"), ("sub-sampling", "fallback")):
        for name in sorted(k for k in data.files if k.startswith(mode + "_")):
            label = name[len(mode) + 1:]
            style = dict(color="k", lw=1.6) if label == "total" else dict(lw=0.9)
            if label == "free_running_ring":
                style = dict(color="0.6", lw=0.8, ls="--")
            axis.semilogx(f, data[name], label=label.replace("_", " "), **style)
        axis.set_title(f"{title}, {corner} (model estimate, model bench)", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, lw=0.3)
        axis.set_ylim(-160, -60)
        axis.legend(fontsize=6, loc="lower left")
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    figure.tight_layout()
    save(figure, out)


# COLD START

def worst_cold_start(cold_dir, names=tuple(plan.COLD_STARTS)):
    """Record and trace of the slowest start, the first in plan order on a tie."""
    records = {}
    for path in sorted(Path(cold_dir).glob("group*/cases.jsonl")):
        for line in path.read_text().splitlines():
            entry = json.loads(line)
            records[entry["name"]] = (path.parent, entry)
    missing = [name for name in names if name not in records]
    if missing:
        raise PlotError(f"{cold_dir}: no record of " + ", ".join(missing))
    times = {}
    for name in names:
        time = records[name][1]["figures"].get("cold_start_us", float("nan"))
        if not np.isfinite(time):
            raise PlotError(f"{cold_dir}: {name} gave no cold-start time")
        times[name] = time
    worst = max(names, key=lambda name: times[name])
    folder, entry = records[worst]
    trace_path = folder / f"{worst}.npz"
    if not trace_path.is_file():
        raise PlotError(f"{trace_path} is missing")
    with np.load(trace_path) as data:
        trace = {name: data[name] for name in data.files}

    figures = plan.cold_start_figures(trace["state"], trace["lock"], trace["en"],
                                      trace["phase_error"], STATE["LOCKED"])
    if not abs(figures["time"] * 1e6 - times[worst]) <= 1e-3:
        raise PlotError(f"{trace_path} gives {figures['time'] * 1e6:.4f} us, its record "
                        f"{times[worst]} us")
    return entry, trace, figures


def state_spans(state):
    """(state name, first cycle, cycle after the last) for each stretch of one state."""
    state = np.asarray(state)
    starts = np.concatenate([[0], np.flatnonzero(np.diff(state)) + 1])
    ends = np.concatenate([starts[1:], [state.size]])
    return [(STATES[int(state[start])], int(start), int(end)) for start, end in zip(starts, ends)]


def cold_start(cold_dir, corner, out):
    entry, trace, figures = worst_cold_start(cold_dir)
    start = int(np.flatnonzero(trace["en"])[0])
    time = (np.arange(trace["state"].size) - start) * T_REF * 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(7, 6.5), dpi=DPI, sharex=True)
    top.step(time, trace["band"], where="post", lw=1)
    top.set_ylabel("band code")
    top.set_ylim(-1, 32)
    middle.plot(time, trace["vctrl"], lw=1)
    if "vctrl_low" in trace:
        middle.fill_between(time, trace["vctrl_low"], trace["vctrl_high"], step="post",
                            color="tab:blue", alpha=0.3, lw=0, label="inside the cycle")
        middle.legend(loc="lower right", fontsize=7, frameon=False)
    middle.set_ylabel("vctrl (V)")
    bottom.plot(time, trace["phase_error"] * 1e12, ".", ms=1.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time from bias enable (us)")
    for name, first, last in state_spans(trace["state"]):
        if name == "OFF":
            continue
        for axis in (top, middle, bottom):
            axis.axvline(time[first], color="0.6", lw=0.6)
        # a short state's name goes inside the axes, clear of its neighbour's
        narrow = last - first < 64
        top.text((time[first] + time[last - 1]) / 2, 26 if narrow else 33, name,
                 ha="right" if narrow else "center", fontsize=6 if narrow else 7)
    lock_time = time[start + figures["lock_cycle"]]
    for axis in (top, middle, bottom):
        axis.axvline(lock_time, color="tab:red", lw=0.8, ls="--")
    middle.text(lock_time, 0.4, f" lock at {lock_time:.3f} us", fontsize=8, color="tab:red",
                transform=middle.get_xaxis_transform())
    figure.suptitle(f"Cold start at {corner}, slowest of {len(plan.COLD_STARTS)} starts "
                    f"({entry['name']})\nRTL around the edge-by-edge model (model estimate, "
                    f"model bench)", fontsize=9)
    figure.tight_layout(rect=(0, 0, 1, 0.95))
    save(figure, out)


# PHASE SPACING

def spacing_runs(phases_dir, seeds=phases.SEEDS):
    """Last spacing run of every seed and of the ring without mismatch, by tag.

    The bench measures the last run of a seed: the earlier ones missed 4.0 GHz.
    """
    runs = {}
    for path in Path(phases_dir).iterdir():
        match = SPACING_RUN.match(path.name)
        if match and path.is_dir():
            tag, attempt = match.group(1), int(match.group(2))
            if attempt >= runs.get(tag, (-1, None))[0]:
                runs[tag] = (attempt, path)
    wanted = [f"seed{seed:02d}" for seed in seeds] + ["nominal"]
    missing = [tag for tag in wanted if tag not in runs]
    if missing:
        raise PlotError(f"{phases_dir}: no spacing run for " + ", ".join(missing))
    return {tag: runs[tag][1] for tag in wanted}


def run_spacings(run_dir, vdd):
    """Spacings (s) of the buffered phases, CYCLES x 10, read as the phases bench reads them."""
    wave = read_wrdata(Path(run_dir) / "wave.txt")
    t = wave["time"]
    rises = [measure.crossings(t, wave[f"v({node})"], vdd / 2, "rise") for node in phases.OUT_NODES]
    table, following = phasemeas.cycle_edges(rises, phases.SETTLE, phases.CYCLES)
    return phasemeas.spacings(table, following)


def phase_spacing(phases_dirs, out):
    nominal = phases.NOMINAL_SPACING * 1e12
    figure, axes = plt.subplots(1, len(phases_dirs), figsize=(10, 3.8), dpi=DPI, sharey=True)
    for axis, (corner, folder) in zip(np.atleast_1d(axes), phases_dirs.items()):
        vdd = corner_vdd(corner)
        runs = spacing_runs(folder)
        seeds = [tag for tag in runs if tag != "nominal"]
        gaps = {tag: run_spacings(runs[tag], vdd) * 1e12 for tag in runs}
        worst = {int(tag[4:]): phasemeas.worst_deviation(gaps[tag], nominal)[0] for tag in seeds}
        worst_seed = phasemeas.worst_seed(worst)

        axis.axhspan(nominal - SPACING_LIMIT, nominal + SPACING_LIMIT, color="0.92", zorder=0)
        for level in (nominal - SPACING_LIMIT, nominal + SPACING_LIMIT):
            axis.axhline(level, color="tab:red", lw=0.6, ls="--")
        axis.axhline(nominal, color="0.5", lw=0.6)
        for index, tag in enumerate(seeds):
            x = np.arange(phasemeas.PHASES) + 0.6 * (index / (len(seeds) - 1) - 0.5)
            values = gaps[tag]
            style = dict(color="tab:red", ms=3) if int(tag[4:]) == worst_seed \
                else dict(color="tab:blue", ms=1.5, alpha=0.5)
            axis.plot(np.tile(x, values.shape[0]), values.ravel(), ".", **style)
        axis.plot(np.arange(phasemeas.PHASES), gaps["nominal"].mean(axis=0), "k_", ms=10,
                  label="without mismatch")
        axis.plot([], [], ".", color="tab:red", label=f"seed {worst_seed}, "
                  f"{abs(worst[worst_seed]):.2f} ps off")
        axis.set_title(f"{corner}, {len(seeds)} seeds, {phases.CYCLES} cycles each", fontsize=9)
        axis.set_xticks(range(phasemeas.PHASES))
        axis.set_xticklabels([f"{k}-{(k + 1) % 10}" for k in range(phasemeas.PHASES)], fontsize=7)
        axis.set_xlabel("ph spacing")
        axis.legend(fontsize=7, loc="lower left")
    np.atleast_1d(axes)[0].set_ylabel("spacing (ps)")
    figure.suptitle("Buffered phase spacing under mismatch, limit 25 +- 4 ps, no trim "
                    "(schematic, phases bench)", fontsize=10)
    figure.tight_layout(rect=(0, 0, 1, 0.94))
    save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_dir")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    spec = Path(args.spec_dir)
    if not spec.is_dir():
        raise PlotError(f"{spec} is not a folder")
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)

    for corner in CORNERS:
        tuning_curves(spec / "ring" / corner, corner, corner_vdd(corner),
                      out / f"tuning_curves_{corner}.png")
        phase_noise(spec / "model" / corner, corner, out / f"phase_noise_{corner}.png")
    lock_transient(spec / "loop" / "tt", corner_vdd("tt"), out / "lock_transient_tt.png")
    cold_start(spec / "model" / "tt" / "cold_start", "tt", out / "cold_start_tt.png")
    phase_spacing({corner: spec / "phases" / corner for corner in CORNERS},
                  out / "phase_spacing.png")


if __name__ == "__main__":
    main()
