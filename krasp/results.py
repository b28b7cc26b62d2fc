"""The README's results tables from the spec folder of a signoff run.

python3 -m krasp.results SPEC_DIR

SPEC_DIR holds BENCH/CORNER/command.log (build/signoff/krasp/spec after make
test). A missing log or figure fails: a table never shows a gap as a value.
"""

import sys

from krasp.margins import MarginError, bench_figures

CORNERS = ("tt", "ss", "ff")

# title, then rows of label, limit, bench, figure, format
TABLES = [
    ("Jitter, noise and spurs (model estimates, model bench)", [
        ("jitter, sub-sampling, 100 kHz to 100 MHz (ps rms)", "at most 4 (stretch 3)", "model", "jitter_ss_ps", ".2f"),
        ("jitter, fallback, 100 kHz to 100 MHz (ps rms)", "at most 6", "model", "jitter_fb_ps", ".2f"),
        ("free-running ring at 1 MHz (dBc/Hz)", "at most -88 (plan)", "model", "ring_pn_1mhz_dbc", ".1f"),
        ("of it the stage devices (dBc/Hz)", "", "model", "ring_pn_stage_dbc", ".1f"),
        ("of it the control cell (dBc/Hz)", "at most -95 (plan)", "model", "ring_pn_control_dbc", ".1f"),
        ("of it the bias cell (dBc/Hz)", "at most -95 (plan)", "model", "ring_pn_bias_dbc", ".1f"),
        ("K_VCO from the impulse sensitivity over the fitted one", "0.9 to 1.1 (plan)", "model", "kvco_isf_ratio", ".3f"),
        ("divider jitter at div (fs rms)", "", "model", "divider_jitter_fs", ".0f"),
        ("PFD flop jitter (fs rms)", "", "model", "pfd_jitter_fs", ".0f"),
        ("reference spur, sub-sampling (dBc, loop bench, transistors)", "at most -35", "loop", "spur_dbc", ".1f"),
        ("reference spur, sub-sampling (dBc, model from the pump charges)", "", "model", "spur_ss_model_dbc", ".1f"),
        ("reference spur, fallback (dBc, model)", "at most -35", "model", "spur_fb_dbc", ".1f"),
    ]),
    ("Loop dynamics and cold start (model, fitted gains)", [
        ("phase margin, sub-sampling (deg)", "at least 45", "model", "pm_ss_deg", ".1f"),
        ("phase margin, fallback (deg)", "at least 45", "model", "pm_fb_deg", ".1f"),
        ("closed-loop bandwidth, sub-sampling (MHz)", "at most 25", "model", "bw_ss_mhz", ".2f"),
        ("closed-loop bandwidth, fallback (MHz)", "at most 25", "model", "bw_fb_mhz", ".2f"),
        ("loop gain over the plan's typical, sub-sampling", "0.5 to 1.6 (plan)", "model", "gain_ratio_ss", ".2f"),
        ("loop gain over the plan's typical, fallback", "0.5 to 1.6 (plan)", "model", "gain_ratio_fb", ".2f"),
        ("handover margin, up and dn side (ps)", "at least 50 (plan)", "model", ("handover_margin_up_ps", "handover_margin_dn_ps"), (".1f", ".1f")),
        ("pull-in zone by charge, up and dn side (ps)", "", "model", ("pull_in_zone_ps", "pull_in_zone_dn_ps"), (".1f", ".1f")),
        ("handover starts that failed", "0", "model", "handover_failed_starts", ".0f"),
        ("slowest sub-sampling pull-in from a handover (cycles)", "", "model", "ss_pull_in_cycles", ".0f"),
        ("pull-in from beside the wrong-slope point locks (1 = yes)", "1", "model", "wrong_slope_locked", ".0f"),
        ("cold start, band search to lock (us)", "at most 10", "model", "cold_start_us", ".3f"),
        ("cold starts that failed", "0", "model", "cold_start_failed_starts", ".0f"),
    ]),
    ("Closed loop on transistors (loop bench)", [
        ("locked: settling run and ten transistor cycles", "1", "loop", "locked", ".0f"),
        ("supply power, transistor cycles 4 to 9 (mW)", "at most 20 (stretch 10)", "loop", "power_mw", ".2f"),
        ("largest difference per edge from the model's response to the 6 ps step (% of the step)", "at most 20", "loop", "model_error_pct", ".1f"),
        ("loop gain fitted to the transistor step, over the model's", "0.8 to 1.25 (plan)", "loop", "model_gain_ratio", ".3f"),
        ("integral path fitted to the transistor step, over the model's", "0.67 to 1.25 (plan)", "loop", "model_integral_ratio", ".3f"),
        ("settling run: first phase error (ps)", "", "loop", "settle_initial_error_ps", ".2f"),
        ("settling run: mean phase error in the window (ps)", "inside the linear range", "loop", "settle_error_mean_ps", ".2f"),
        ("settling run: largest deviation from the window mean (ps)", "within 2", "loop", "settle_error_spread_ps", ".2f"),
        ("sampler linear range (ps)", "", "loop", "linear_range_ps", ".2f"),
        ("band kept by the bench's search", "", "loop", "band", ".0f"),
    ]),
    ("Ring (ring bench, transistors)", [
        ("lowest frequency, band 0 at 0.2 V (GHz)", "at most 3.6", "ring", "fmin_ghz", ".2f"),
        ("highest frequency, band 31 at VDD - 0.2 V (GHz)", "at least 4.4", "ring", "fmax_ghz", ".2f"),
        ("highest frequency with doubled wires (GHz)", "at least 4.8 at ss (plan)", "ring_wire2x", "fmax_ghz", ".2f"),
        ("smallest band overlap (%)", "at least 10", "ring", "overlap_min_pct", ".1f"),
        ("drift margin across -40 to 125 °C at a fixed supply, worst band the search can keep (%)", "at least 5", "ring", "drift_margin_pct", ".1f"),
        ("largest band step (%)", "at most 6 (plan)", "ring", "max_step_pct", ".2f"),
        ("smallest fine span (%)", "at least 18 (plan)", "ring", "fine_span_min_pct", ".1f"),
        ("half offset time constant (ring cycles)", "at most 2 (plan)", "ring", "half_settle_cycles", ".2f"),
        ("K_VCO at 4.0 GHz (GHz/V)", "2 to 3 (plan)", "ring", "kvco_ghz_per_v", ".2f"),
        ("band and vctrl at 4.0 GHz (V)", "", "ring", ("band_4ghz", "vctrl_4ghz_v"), (".0f", ".3f")),
        ("ring, control and bias power at 4.0 GHz (mW)", "4.5 (plan)", "ring", "ring_power_mw", ".2f"),
    ]),
    ("Phases under mismatch (phases bench, transistors, 30 seeds)", [
        ("spacing error, worst of 30 seeds (ps)", "at most 4", "phases", "spacing_error_ps", ".2f"),
        ("worst seed", "", "phases", "worst_seed", ".0f"),
        ("sigma of the spacings (ps)", "1.0 (plan)", "phases", "spacing_sigma_ps", ".2f"),
        ("duty-cycle error, worst phase of any seed (%)", "", "phases", "duty_error_pct", ".2f"),
        ("spacing error without mismatch (ps)", "", "phases", "nominal_spacing_error_ps", ".3f"),
        ("seeds that could not reach 4.0 GHz", "0", "phases", "seeds_out_of_reach", ".0f"),
    ]),
    ("Charge pump (charge_pump bench, transistors)", [
        ("up current at mid-supply (uA)", "", "charge_pump", "i_up_ua", ".1f"),
        ("up/down mismatch over the control range (%)", "at most 5", "charge_pump", "mismatch_max_pct", ".2f"),
        ("leak into vctrl with every path off (nA)", "at most 2 (plan)", "charge_pump", "leak_na", ".2f"),
    ]),
]


def cell(spec_dir, bench, corner, figure, form):
    figures = bench_figures(spec_dir, bench, corner)
    names = figure if isinstance(figure, tuple) else (figure,)
    forms = form if isinstance(form, tuple) else (form,)
    values = []
    for name, spec in zip(names, forms):
        if name not in figures:
            raise MarginError(f"{bench} at {corner} printed no {name}")
        values.append(format(figures[name], spec))
    return ", ".join(values)


def tables(spec_dir, corners=CORNERS):
    out = []
    for title, rows in TABLES:
        out += [f"#### {title}", "", "| Figure | Limit | " + " | ".join(corners) + " |",
                "|---|---|" + "---|" * len(corners)]
        for label, limit, bench, figure, form in rows:
            cells = [cell(spec_dir, bench, corner, figure, form) for corner in corners]
            out.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
        out.append("")
    return "\n".join(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m krasp.results SPEC_DIR", file=sys.stderr)
        return 2
    try:
        print(tables(argv[0]))
    except MarginError as exc:
        print(f"results: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
