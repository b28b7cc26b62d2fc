"""Datasheet plots from the run folders of the ring and loop benches.

python3 -m krasp.plots RING_DIR LOOP_DIR OUT_DIR, where RING_DIR is the ring
bench's folder at one corner (it holds band00 ... band31) and LOOP_DIR the
loop bench's (it holds closed).
"""

import argparse
from pathlib import Path
from types import SimpleNamespace

import matplotlib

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


def lock_transient(loop_dir, vdd, out):
    wave = read_wrdata(Path(loop_dir) / "closed" / "wave.txt")
    t = wave["time"]
    level = vdd / 2
    refs = measure.crossings(t, wave["v(ref_in)"], level, "rise")
    edges = measure.crossings(t, wave["v(xdut.p0)"], level, "rise")
    held = loop.held_after(wave, ("v(xdut.hold_p)", "v(xdut.hold_n)"), refs)
    offsets = measure.nearest_offsets(edges, refs)
    errors = (offsets - lock.lock_point(offsets, held)) * 1e12
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)
    top.plot(refs * 1e9, errors, ".-", lw=0.8)
    top.axhline(0, color="0.5", lw=0.8)
    top.set_ylabel("phase error (ps)")
    top.set_title("Locked run in sub-sampling mode, tt (schematic, loop bench)")
    bottom.plot(t * 1e9, wave["v(vctrl)"] * 1e3, lw=0.8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("ring_dir")
    parser.add_argument("loop_dir")
    parser.add_argument("out_dir")
    parser.add_argument("--vdd", type=float, default=0.7)
    args = parser.parse_args(argv)
    out = Path(args.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    tuning_curves(args.ring_dir, args.vdd, out / "tuning_curves_tt.png")
    lock_transient(args.loop_dir, args.vdd, out / "lock_transient_tt.png")


if __name__ == "__main__":
    main()
