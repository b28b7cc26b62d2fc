"""The loop bench's flow closed around behavioural oscillator, sampler and pump."""

import time

import numpy as np

from krasp.benches import loop
from krasp.spice import BENCHES, preamble, wrdata_lines

FIGURES = ["locked", "spur_dbc", "initial_error_ps", "error_mean_ps", "error_spread_ps",
           "settled_after_step", "preset_residual_pct", "trim_runs"]

# fitted by hand to the plan's gains: K_SS 40 mV/ps, K_d 0.64 uA/rad, 250 ps pulse
VCO = {"f0": 3.99e9, "kvco": 2.5e9, "v0": 0.35, "slope": 2.3}
GM = 6.4e-6
PULSE_DELAY = 0.5e-9
PULSE_WIDTH = 250e-12
LINEAR_RANGE = 10e-12        # the plan's range, which the behavioural sampler is drawn to


class BehaviouralLoop(loop.LoopDeck):
    tap = "v(p0)"
    hold = ("v(hold_p)", "v(hold_n)")
    pfd_ref = "v(ref_in)"
    output = "v(p0)"

    def deck(self, band, vctrl, controls, ref_edges, stop, record):
        vdd = self.corner.vdd
        params = " ".join(f"{key}={value:g}" for key, value in VCO.items())
        edges = np.asarray(ref_edges)
        opens = loop.reference_expression(edges + PULSE_DELAY, 1.0)
        closes = loop.reference_expression(edges + PULSE_DELAY + PULSE_WIDTH, 1.0)
        gm = GM if controls["ss_en"] else 0.0
        lines = [
            "* krasp behavioural loop",
            preamble(self.corner, includes=[BENCHES / "behavioural.sp"]),
            f"vdd vdd 0 {vdd:g}",
            "vpreset preset_en 0 0",
            f"bref ref_src 0 v={{{loop.reference_expression(ref_edges, vdd)}}}",
            f"rref ref_src ref_in {loop.REF_SOURCE_OHMS}",
            f"brefb refb 0 v={{{vdd:g} - v(ref_in)}}",
            f"bpulse pulse 0 v={{{vdd:g}*({opens})*(1-({closes}))}}",
            f"xvco vctrl p0 p5 div vdd 0 vco_behav {params}",
            "xsampler refb p0 p5 hold_p hold_n 0 sampler_behav",
            f"xgm hold_p hold_n pulse vctrl vdd 0 gm_pump_behav gm={gm:g}",
            "xfilter vctrl preset_en vdd 0 loop_filter",
            f".ic v(vctrl)={vctrl:.6f} v(xfilter.vint)={vctrl:.6f} v(xvco.phase)=0",
            f".tran 1p {stop * 1e9:.4f}n 0 {loop.MAX_STEP * 1e12:g}p",
            ".control", "run", *wrdata_lines("wave.txt", record), ".endc", ".end",
        ]
        return "\n".join(lines)


def run(corner):
    started = time.time()
    model = BehaviouralLoop(corner)
    figures = loop.close_loop(corner, model, 0, VCO["v0"], loop.KVCO_GUESS, loop.log, started,
                             LINEAR_RANGE)
    return {name: figures[name] for name in FIGURES}
