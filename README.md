Krasp
=====

Krasp is a 4.0 GHz ten-phase receive clock for a four-lane serial receiver on the ASAP7 predictive FinFET kit, at 0.7 V ±5% from -40 to 125 °C. It is a sub-sampling PLL: the 250 MHz reference samples the ring oscillator directly, through a bootstrapped sampler and a transconductance pump. An integer-N helper loop (a PFD with a register-set dead zone, a charge pump and a TSPC divide-by-16) pulls the ring in and serves as the fallback mode. The lanes receive ten phases 25 ps apart from a five-stage pseudo-differential ring with 32 bands. A sequencer on the reference clock biases the loop, searches the band, pulls in with the helper, hands over to the sampler and watches lock.

This is a pre-layout design on predictive models. Every analog block is a hand-written ngspice subcircuit, resistors and capacitors are ideal with a ±20% corner spread, and the logic is synthesisable SystemVerilog, placed and routed by the kit's stock OpenROAD flow. The datasheet, `doc/datasheet.md`, gives the pins, registers, modes, start-up sequence and every result with its mode, corner and source.

Block diagram
-------------

```
 ref_in ─► ref_buffer ─┬─► pulse_gen ────────────┐
                       ├─► sampler ◄── tap0, tap5 │
                       │     │ hold_p, hold_n     ▼
                       │     └─────────────► gm_pump ──┐
                       └─► pfd (dead zone) ─► charge_pump ─┤
                             ▲ div    │ up_dz, dn_dz       ▼
                             │        ▼              loop_filter ─ vctrl
 bias (nbias filter) ─► ring (5 x ring_stage, band[4:0]) ◄─┘
           │ p0..p9 ─► phase_buffer x 10 ─► lane loads
           └──────────► tap_buffer x 10 ─► divider (4 x tspc_tff) ─► div

 krasp_logic on clk_ref: krasp_ctrl (sequencer), freq_counter (div count),
 lock_monitor (up_dz, dn_dz events, 256-cycle windows), krasp_regs
 → en, band[4:0], dz[3:0], dz_en, ss_en, cp_en, preset_en, lock, cal_fail
```

Results
-------

Every figure below comes from one clean-clone run of `.ci/run` (`signoff run signoff/krasp.toml` through `make test`), on schematics: nothing is laid out, and no figure comes from an extracted layout. Each table names the bench that made its figures. Figures marked model come from the loop model of `krasp/model/`, which the model bench fits at each corner from its own schematic block runs; every jitter and phase-noise figure is an estimate from .noise and the ring's impulse sensitivity, never from a noiseless transient. Figures marked transistors come from ngspice runs of the transistor netlists. What is not met or not built yet stands in `signoff/pending`, which CI prints. Two rows of the specification are missed in this run: jitter_ss_wire2x at ss (4.05 ps against at most 4, doubled wires, model estimate) and phase_spacing at ff (6.28 ps against at most 4, 30 seeds). Each stands in `signoff/pending` with its analysis and three recorded attempts. The stretch row jitter_ss_stretch is missed at ss (3.26 ps against 3).

### Jitter and spur

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter, sub-sampling, 100 kHz to 100 MHz (ps rms, model estimate) | at most 4 (stretch 3) | 2.33 | 3.26 | 2.31 |
| jitter, fallback, 100 kHz to 100 MHz (ps rms, model estimate) | at most 6 | 2.28 | 2.35 | 2.60 |
| reference spur, sub-sampling (dBc, transistor run of the loop bench) | at most -35 | -96.4 | -73.0 | -67.9 |
| reference spur, sub-sampling (dBc, model from the pump charges) |  | -76.5 | -80.7 | -72.1 |
| reference spur, fallback (dBc, model) | at most -35 (stretch) | -50.5 | -55.3 | -47.0 |
| free-running ring with its bias at 1 MHz (dBc/Hz, model estimate) |  | -72.7 | -75.9 | -70.8 |

Largest shares of the jitter variance (model estimate): sub-sampling at tt: ring white 59 %, ring bias 35 %, filter r1 4 %; sub-sampling at ss: ring white 62 %, ring bias 33 %, filter r1 3 %; sub-sampling at ff: ring white 57 %, ring bias 39 %, filter r1 3 %; fallback at tt: ring white 58 %, ring bias 34 %, filter r1 4 %; fallback at ss: ring white 73 %, ring bias 20 %, filter r1 3 %; fallback at ff: ring white 52 %, ring bias 43 %, filter r1 3 %.

### Loop dynamics and cold start (model)

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| phase margin, sub-sampling (deg) | at least 45 | 62.3 | 63.6 | 63.1 |
| phase margin, fallback (deg) | at least 45 | 63.3 | 61.5 | 63.8 |
| closed-loop bandwidth, sub-sampling (MHz) | at most 25 | 14.70 | 7.45 | 17.30 |
| closed-loop bandwidth, fallback (MHz) | at most 25 | 14.89 | 13.25 | 14.12 |
| loop gain against the plan's typical, sub-sampling | 0.5 to 1.6 (plan) | 1.40 | 0.72 | 1.64 |
| loop gain against the plan's typical, fallback | 0.5 to 1.6 (plan) | 1.44 | 1.29 | 1.36 |
| handover margin: guard zone less the largest PFD phase after handover (ps) | at least 50 (plan) | 301.1 | 463.4 | 91.0 |
| sub-sampling pull-in from the worst handover (cycles) |  | 60 | 108 | 153 |
| pull-in from beside the wrong-slope point locks (1 = yes) |  | 1 | 1 | 0 |
| cold start, bias enable to lock and settled phase, worst of 8 starts (us) | at most 10 | 7.336 | 7.328 | 7.328 |
| cold starts that failed | 0 | 0 | 0 | 0 |

### Closed loop on transistors

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked: settling run and ten transistor cycles | 1 | 1 | 1 | 1 |
| supply power, transistor cycles 4 to 9 (mW) | at most 20 at tt (stretch 10) | 3.29 | 2.94 | 3.76 |
| model error: largest difference per edge from the model's response to the 6 ps step, share of the step (%) | at most 20 | 4.9 | 0.9 | 5.9 |
| settling run: first phase error (ps) |  | 5.50 | 6.54 | 4.32 |
| settling run: mean phase error in the window (ps) | inside the linear range | -0.75 | -2.63 | -0.85 |
| settling run: largest deviation from the window mean (ps) | within 2 | 0.13 | 1.51 | 0.17 |
| sampler linear range at the corner (ps) |  | 12.84 | 21.66 | 7.39 |
| transistor run: phase error at the first edge, with the step (ps) |  | -5.71 | -8.66 | -6.24 |
| transistor run: phase error at the last edge (ps) |  | 1.08 | -4.81 | 3.57 |
| transistor run: 16 ring cycles in each reference cycle | 1 | 1 | 1 | 1 |
| run without the step: phase moved over the ten edges (ps) |  | 0.25 | -0.36 | 3.28 |
| response to the step (step run less run without it): correction of the right sign | 1 | 1 | 1 | 1 |
| ring off 4.0 GHz in the open-loop run (%) |  | +0.0000 | +0.0000 | -0.0002 |
| band kept by the bench's own search |  | 15 | 21 | 10 |
| wall time of the bench (s) |  | 1661 | 1983 | 1741 |
| CPU time in ngspice (s) |  | 1449 | 1601 | 1492 |

The loop's figures come from the loop bench (transistors, with a behavioural ring and divider fitted at the corner in the settling run only). The settling run starts 6 ps off the sampler's lock point by placement (first measured errors in the table); the transistor runs start from its end state, which is within the linear range but not exactly the transistor loop's own lock. The step's response is the step run less the same ten cycles without the step. Larger starting errors (up to T/2 plus the pull-in zone after a handover) are covered by the edge-by-edge model's handover runs above.

### Whole transistor loop at tt (make loop-whole)

The whole loop in one run (transistors, schematic) takes longer than the 30 minutes a corner after which the specification's two runs take its place, so it is a make target outside CI. Its last run, `make loop-whole` with up to fifteen other runs beside it on 8 cores, was on an earlier netlist: before the ring's shared control cell, the 32-fin phase buffers and the bias cell's start-up change. It has not been run on the netlist of this README. It gave:

| Figure | Value |
|---|---|
| locked: 16 ring cycles a reference cycle, phase error within 2 ps of its mean, mean inside the 12.8 ps linear range | 1 |
| settles again within 20 cycles after a 6 ps reference step | 1 |
| phase error at the first reference edge (ps) | 5.38 |
| mean phase error and largest deviation from it in the 20-cycle window (ps) | -0.93, 0.20 |
| reference spur (dBc) and supply power (mW) in the window | -85.6, 2.99 |
| preset residual after the trim runs (%) | -0.0001 |
| band, vctrl at lock (V), div to PFD offset (ps) | 13, 0.35586, -74.1 |
| wall and CPU time (s) | 6729, 5663 |

### Logic

| Figure | Limit | tt |
|---|---|---|
| failed cocotb cases | 0 | 0 |
| X or Z outputs after reset | 0 | 0 |
| cases run |  | 19 |
| cold start around the tt model (us) |  | 7.336 |

The logic through the stock OpenROAD flow on asap7 (flow bench, routed logic): synthesis at the slow Liberty, placement, clock tree and routing repaired against the slow and fast Liberty, then the routed design timed with the flow's extracted parasitics, one Liberty corner at a time, with a 5 % derate. The SDC (`flow/krasp_logic.sdc`) is in ps and fF. Power is taken at the typical Liberty in lock, with every input toggling 0.1 a reference period.

| Figure | Limit | Value |
|---|---|---|
| violations after detailed routing | 0 | 0 |
| worst setup slack, slow Liberty (ns) | at least 0 | 0.588 |
| worst hold slack, slow Liberty (ns) | at least 0 | 0.049 |
| worst setup slack, fast Liberty (ns) | at least 0 | 0.548 |
| worst hold slack, fast Liberty (ns) | at least 0 | 0.021 |
| logic cells, without fill, tap and decap |  | 1580 |
| logic area (um2) |  | 195.0 |
| logic power in lock (mW) |  | 0.174 |

### Ring and fitted blocks

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency, band 0 at 0.2 V (GHz) | at most 3.6 | 1.97 | 1.95 | 2.17 |
| highest frequency, band 31 at VDD - 0.2 V (GHz) | at least 4.4 | 6.03 | 4.99 | 7.24 |
| smallest band overlap (%) | at least 10 | 73.6 | 67.6 | 76.9 |
| drift margin, worst band the search can keep (%) | at least 5 | 32.8 | 38.9 | 19.3 |
| band kept by the search, vctrl at 4.0 GHz (model fit) |  | 15 | 21 | 10 |
| K_VCO at 4.0 GHz (GHz/V, model fit) | 2 to 3 (plan) | 3.51 | 2.44 | 4.09 |
| sampler gain K_SS (mV/ps, model fit) | 40 (plan) | 33.2 | 17.7 | 61.6 |
| sampler linear range (ps, model fit) | 10 (plan) | 12.8 | 21.7 | 7.4 |
| gm_pump gain K_d (uA/rad, model fit) | 0.64 (plan) | 0.636 | 0.395 | 0.801 |
| gm_pump net charge per cycle at the lock point (fC, model fit) | 0.25 with the charge pump | +0.015 | -0.014 | +0.028 |
| charge pump up at mid-supply (uA, model fit) | 64 (plan) | 66.2 | 71.1 | 67.3 |
| charge pump mismatch over the control range (%, model fit) | 5 (plan) | 2.3 | 4.4 | 1.7 |
| charge pump mismatch over the control range (%, charge_pump bench, transistors; project row cp_mismatch) | at most 5 | 2.28 | 4.36 | 1.67 |
| pull-in dead zone, code 3 (ps, model fit) | about 90 (plan) | 95.8 | 127.1 | 50.8 |
| guard dead zone, code 15 (ps, model fit) | about 450 (plan) | 500.3 | 684.6 | 325.0 |
| PFD reset delay (ps, model fit) | about 40 (plan) | 85.2 | 120.1 | 61.5 |
| divider delay from p3 (ps, model fit) |  | 117.7 | 156.7 | 93.3 |
| bias current (uA, model fit) | 10 (plan) | 10.02 | 11.03 | 10.05 |
| bias settling from en to 1 % (ns, model fit) | within BIAS, 2560 | 1455 | 1933 | 988 |

### Phases under mismatch

The phases bench runs the bias cell, the ring, all ten tap buffers and phase buffers, and ten full lane loads (four interpolator inputs each) on transistors, over 30 fixed seeds, 1 to 30. Every transistor gets its own `delvtrand`, drawn at sigma = 25 mV / sqrt(nfin) by numpy's default generator seeded by the seed number. Each seed's ring runs at 4.0 GHz in the band that the sequencer's search would keep, with vctrl set for that seed as the loop would hold it, and no phase trim. Figures from the phases bench (transistors, schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| spacing error, worst of 30 seeds: largest deviation of adjacent buffered rising edges from 25 ps (ps) | at most 4 | 3.07 | 3.19 | 6.28 |
| worst seed |  | 29 | 29 | 24 |
| mean spacing over the seeds (ps) |  | 24.998 | 25.012 | 25.003 |
| sigma of the spacings, each seed's mean over its four cycles (ps) |  | 1.10 | 1.06 | 2.21 |
| duty-cycle error, worst phase of any seed (%) |  | 1.07 | 3.30 | 2.75 |
| spacing error without mismatch (ps) |  | 0.071 | 0.023 | 0.298 |
| band without mismatch |  | 15 | 21 | 10 |
| lowest band of any seed |  | 8 | 15 | 3 |
| highest band of any seed |  | 23 | 31 | 14 |
| vctrl of the seeds, lowest (V) |  | 0.305 | 0.318 | 0.316 |
| vctrl of the seeds, highest (V) |  | 0.376 | 0.351 | 0.392 |
| ring against 4.0 GHz, worst seed (ppm) |  | 1892 | 1861 | 1557 |
| phases wall time of the bench (s) |  | 1420 | 1620 | 1526 |

### Doubled wire loads

Every wire capacitor of the cells doubled (ring_wire2x and model_wire2x), against the same benches at 1x, from the clean-clone CI run of this README. Ring rows are transistor figures of the schematic; loop rows are model estimates, fitted at each corner from the schematic's own block runs at the same wire scale. `doc/margins.md` is the same table, generated by `python3 -m krasp.margins`. The one row missed at 2x is jitter_ss at ss (4.05 ps against at most 4), which stands in `signoff/pending` with its three attempts (`doc/notes/wire2x.md`).

| Row | Limit | Corner | 1x | 2x | Move | Margin at 1x | Margin at 2x | Source |
|---|---|---|---|---|---|---|---|---|
| ring_low | at most 3.6 GHz | tt | 1.973 | 1.97 | -0.00278 | +1.63 | +1.63 | schematic, ring and ring_wire2x |
| ring_low | at most 3.6 GHz | ss | 1.952 | 1.949 | -0.00332 | +1.65 | +1.65 | schematic, ring and ring_wire2x |
| ring_low | at most 3.6 GHz | ff | 2.169 | 2.166 | -0.00311 | +1.43 | +1.43 | schematic, ring and ring_wire2x |
| ring_high | at least 4.4 GHz | tt | 6.029 | 5.993 | -0.0357 | +1.63 | +1.59 | schematic, ring and ring_wire2x |
| ring_high | at least 4.4 GHz | ss | 4.99 | 4.957 | -0.0328 | +0.59 | +0.557 | schematic, ring and ring_wire2x |
| ring_high | at least 4.4 GHz | ff | 7.244 | 7.212 | -0.0322 | +2.84 | +2.81 | schematic, ring and ring_wire2x |
| ring_overlap | at least 10 % | tt | 73.62 | 74.18 | +0.56 | +63.6 | +64.2 | schematic, ring and ring_wire2x |
| ring_overlap | at least 10 % | ss | 67.64 | 68.34 | +0.702 | +57.6 | +58.3 | schematic, ring and ring_wire2x |
| ring_overlap | at least 10 % | ff | 76.95 | 77.3 | +0.352 | +66.9 | +67.3 | schematic, ring and ring_wire2x |
| ring_drift | at least 5 % | tt | 32.78 | 19.45 | -13.3 | +27.8 | +14.4 | schematic, ring and ring_wire2x |
| ring_drift | at least 5 % | ss | 38.86 | 34.4 | -4.46 | +33.9 | +29.4 | schematic, ring and ring_wire2x |
| ring_drift | at least 5 % | ff | 19.32 | 20.24 | +0.922 | +14.3 | +15.2 | schematic, ring and ring_wire2x |
| jitter_ss | at most 4 ps rms | tt | 2.326 | 2.735 | +0.409 | +1.67 | +1.27 | model, model and model_wire2x |
| jitter_ss | at most 4 ps rms | ss | 3.255 | 4.048 | +0.792 | +0.745 | -0.0477 | model, model and model_wire2x |
| jitter_ss | at most 4 ps rms | ff | 2.309 | 2.676 | +0.367 | +1.69 | +1.32 | model, model and model_wire2x |
| jitter_ss_stretch (stretch) | at most 3 ps rms | tt | 2.326 | 2.735 | +0.409 | +0.674 | +0.265 | model, model and model_wire2x |
| jitter_ss_stretch (stretch) | at most 3 ps rms | ss | 3.255 | 4.048 | +0.792 | -0.255 | -1.05 | model, model and model_wire2x |
| jitter_ss_stretch (stretch) | at most 3 ps rms | ff | 2.309 | 2.676 | +0.367 | +0.691 | +0.324 | model, model and model_wire2x |
| jitter_fb | at most 6 ps rms | tt | 2.277 | 2.283 | +0.00548 | +3.72 | +3.72 | model, model and model_wire2x |
| jitter_fb | at most 6 ps rms | ss | 2.348 | 2.368 | +0.02 | +3.65 | +3.63 | model, model and model_wire2x |
| jitter_fb | at most 6 ps rms | ff | 2.602 | 2.672 | +0.07 | +3.4 | +3.33 | model, model and model_wire2x |
| spur_fb (stretch) | at most -35 dBc | tt | -50.53 | -48.7 | +1.83 | +15.5 | +13.7 | model, model and model_wire2x |
| spur_fb (stretch) | at most -35 dBc | ss | -55.27 | -53.35 | +1.92 | +20.3 | +18.3 | model, model and model_wire2x |
| spur_fb (stretch) | at most -35 dBc | ff | -47.04 | -45.06 | +1.99 | +12 | +10.1 | model, model and model_wire2x |
| pm_ss | at least 45 deg | tt | 62.28 | 63.52 | +1.24 | +17.3 | +18.5 | model, model and model_wire2x |
| pm_ss | at least 45 deg | ss | 63.6 | 62.95 | -0.648 | +18.6 | +18 | model, model and model_wire2x |
| pm_ss | at least 45 deg | ff | 63.11 | 63.19 | +0.0799 | +18.1 | +18.2 | model, model and model_wire2x |
| pm_fb | at least 45 deg | tt | 63.3 | 63.4 | +0.101 | +18.3 | +18.4 | model, model and model_wire2x |
| pm_fb | at least 45 deg | ss | 61.48 | 61.71 | +0.228 | +16.5 | +16.7 | model, model and model_wire2x |
| pm_fb | at least 45 deg | ff | 63.82 | 63.8 | -0.0198 | +18.8 | +18.8 | model, model and model_wire2x |
| bw_ss | at most 25 MHz | tt | 14.7 | 11.04 | -3.66 | +10.3 | +14 | model, model and model_wire2x |
| bw_ss | at most 25 MHz | ss | 7.449 | 5.234 | -2.22 | +17.6 | +19.8 | model, model and model_wire2x |
| bw_ss | at most 25 MHz | ff | 17.3 | 14.13 | -3.18 | +7.7 | +10.9 | model, model and model_wire2x |
| bw_fb | at most 25 MHz | tt | 14.89 | 14.63 | -0.256 | +10.1 | +10.4 | model, model and model_wire2x |
| bw_fb | at most 25 MHz | ss | 13.25 | 12.94 | -0.301 | +11.8 | +12.1 | model, model and model_wire2x |
| bw_fb | at most 25 MHz | ff | 14.12 | 14.01 | -0.113 | +10.9 | +11 | model, model and model_wire2x |
| cold_start | at most 10 us | tt | 7.336 | 7.336 | +0 | +2.66 | +2.66 | model, model and model_wire2x |
| cold_start | at most 10 us | ss | 7.328 | 7.336 | +0.008 | +2.67 | +2.66 | model, model and model_wire2x |
| cold_start | at most 10 us | ff | 7.328 | 7.332 | +0.004 | +2.67 | +2.67 | model, model and model_wire2x |

![Tuning curves at tt](doc/tuning_curves_tt.png)

![Lock transient at tt](doc/lock_transient_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

### Planted faults

`signoff run` plants each fault of `signoff/krasp.toml` in a copy of the project, reruns the row it names at every corner, and requires that row to fail. Each patch in `tests/faults/` says in its first lines that it is a deliberate test bug.

| Fault | What it plants | Row that catches it | Clean, with the fault (tt) |
|---|---|---|---|
| gm_degeneration_decade | the gm_pump's degeneration resistor typed as 24k for 240k | bw_ss (model) | 14.7, 38.0 MHz |
| cp_mirror_fins | the charge pump's down mirror device at 59 fins for 95 | cp_mismatch (charge_pump bench, transistors) | 2.3, 44.1 % |
| handover_limit | the HANDOVER time-out compared one cycle late in krasp_ctrl | logic_bench (cocotb case handover_timeout) | 0, 1 failed case |
| output_delay | the SDC's output budget typed as the whole period, 4000 ps | flow_setup_slow (flow bench, routed) | +0.588, -0.513 ns |

The tt figures come from single-corner runs of each bench on a patched copy (schematic, model and routed logic); the sign-off run's own fault check reruns them at every corner.

### Run time

The clean-clone `.ci/run` of this README (commit 41381f4, empty HOME, 8 cores) took 3550 s of wall time (59 minutes) and 24600 CPU seconds (410 CPU-minutes, user and system, from `/usr/bin/time`) against the 30 minutes aimed at; `signoff run` printed 2815 s for its spec check, and its fault check then reran the four faults' rows (4 of 4 items passed, 708 s). In this run signoff kept eight bench corners running at a time. The loop bench at ss is the longest bench corner (2402 s), and the phases bench, which reads each seed's spacings after 3 ns of settling, took 1812 to 2074 s a corner. The same figures came out of the clean-clone run of efc1743 in 2924 s of wall time and 20634 CPU seconds, so this run's machine was more loaded. The flow bench takes about 360 s on one thread, and the faults add about 10 minutes of wall time.

Running it
----------

| Command | What it does |
|---|---|
| `make test` | the test command: pytest, then `signoff run signoff/krasp.toml` (ring, ring_wire2x, phases, model, model_wire2x, loop and charge_pump at tt, ss and ff, logic and flow once, then the planted faults) |
| `make loop` | the closed loop at the typical corner (settling run and ten transistor cycles), which prints `locked`, `spur_dbc`, `power_mw` and `model_error_pct` |
| `make loop-whole` | the whole transistor loop in one run at tt (about 40 minutes on one thread, outside CI) |
| `make blocks` | the block benches (bias, sampler, gm_pump, charge_pump, pfd, divider) at every corner, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (ss at -40 °C, ff at 125 °C and 0.665 V, each process with the opposite passive spread), outside CI; `doc/crossings.md` holds the results |
| `make plots` | the plots of the README and the datasheet, from the run folders that `make test` leaves (`RUNS=` names another run's spec folder) |

`make setup` installs the Python packages (numpy, scipy, numba, cocotb, pytest, matplotlib). The machine must also have ngspice 45 with OSDI support, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with `openroad` and `yosys` (read_slang built in), and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. While `signoff/pending` holds rows, a clean run ends in SIGNOFF OPEN, and `signoff/pending` lists every figure that is not met yet and every part that is not built.

One bench at one corner runs with `signoff sim signoff/krasp.toml BENCH --corner tt`.

Repository
----------

| Folder | Contents |
|---|---|
| `circuits/` | one ngspice subcircuit per block, and the levels above (`ring.sp`, `divider.sp`, `krasp_analog.sp`) |
| `rtl/` | the logic, one SystemVerilog module a file |
| `flow/` | the logic's OpenROAD configuration, its SDC and the timing script of the flow bench |
| `benches/` | the lane load and the behavioural oscillator, sampler and pumps |
| `krasp/` | the command benches (`python3 -m krasp.bench NAME`), their measurements, the loop model (`krasp/model/`) and the logic's cocotb bench (`krasp/logic/`) |
| `tests/` | pytest tests, in `tests/cases/` the inputs that they read, and in `tests/faults/` the planted faults' patches |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the sequencer's rules and the design notes (`doc/notes/`) |
