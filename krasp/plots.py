"""Datasheet plots from the run folders of the ring, loop and model benches.

python3 -m krasp.plots RING_DIR LOOP_DIR MODEL_DIR OUT_DIR, where RING_DIR is
the ring bench's folder at one corner (it holds band00 ... band31), LOOP_DIR
the loop bench's (it holds settle and step) and MODEL_DIR the model bench's
(it holds phase_noise.npz).
"""

import argparse
from pathlib import Path
from types import SimpleNamespace

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from krasp import lock, measure  # noqa: E402
from krasp.benches import loop, ring  # noqa: E402
from krasp.spice import read_wrdata  # noqa: E402


def tuning_curves(ring_dir, vdd, out):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    points = ring.control_points(vdd)
    for band in range(ring.BANDS):
        folder = Path(ring_dir) / f"band{band:02d}"
        result = SimpleNamespace(name=folder.name, wave=lambda name, folder=folder: read_wrdata(folder / name))
        axes.plot(points, ring.curve_from(result, vdd), color=plt.cm.viridis(band / 31), lw=1)
    axes.axhspan(3.6, 4.4, color="0.9", zorder=0)
    axes.axhline(4.0, color="0.5", lw=0.8, ls="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning curves, 32 bands, tt (schematic, ring bench)")
    figure.tight_layout()
    figure.savefig(out)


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
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6, 6.5), dpi=90)
    top.plot(refs * 1e9, errors, ".-", lw=0.8)
    top.axhline(0, color="0.5", lw=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title("Settling run, fitted ring and divider, tt (schematic, loop bench)",
                  fontsize=9)
    middle.plot(settle["time"] * 1e9, settle["v(vctrl)"] * 1e3, lw=0.8)
    middle.set_ylabel("vctrl (mV)")
    middle.set_xlabel("time (ns)")
    bottom.plot(np.arange(step_refs.size), step_errors, ".-", lw=0.8)
    bottom.axhline(0, color="0.5", lw=0.8)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("reference edge of the transistor run (6 ps step at edge 0)")
    figure.tight_layout()
    figure.savefig(out)


def phase_noise(model_dir, corner, out):
    data = np.load(Path(model_dir) / "phase_noise.npz")
    f = data["offset_hz"]
    figure, axes = plt.subplots(1, 2, figsize=(9, 4), dpi=90, sharey=True)
    for axis, mode, title in zip(axes, ("ss", "fb"), ("sub-sampling", "fallback")):
        for name in sorted(k for k in data.files if k.startswith(mode + "_")):
            label = name[len(mode) + 1:]
            style = dict(color="k", lw=1.6) if label == "total" else dict(lw=0.9)
            if label == "free_running_ring":
                style = dict(color="0.6", lw=0.8, ls="--")
            axis.semilogx(f, data[name], label=label.replace("_", " "), **style)
        axis.set_title(f"{title}, {corner} (model estimate)", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", lw=0.3)
        axis.set_ylim(-160, -60)
        axis.legend(fontsize=6, loc="lower left")
    axes[0].set_ylabel("L(f) (dBc/Hz)")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ring_dir")
    parser.add_argument("loop_dir")
    parser.add_argument("model_dir")
    parser.add_argument("out_dir")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(args.ring_dir, args.vdd, out / "tuning_curves_tt.png")
    lock_transient(args.loop_dir, args.vdd, out / "lock_transient_tt.png")
    phase_noise(args.model_dir, "tt", out / "phase_noise_tt.png")


if __name__ == "__main__":
    main()
