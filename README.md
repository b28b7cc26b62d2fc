Krasp
=====

Krasp is a 4.0 GHz ten-phase receive clock for a four-lane serial receiver on the ASAP7 predictive FinFET kit, at 0.7 V ±5% from -40 to 125 °C. It is a sub-sampling PLL: the 250 MHz reference samples the ring oscillator directly, through a bootstrapped sampler and a transconductance pump. An integer-N helper loop (a PFD with a register-set dead zone, a charge pump and a TSPC divide-by-16) pulls the ring in and serves as the fallback mode. The lanes receive ten phases 25 ps apart from a five-stage pseudo-differential ring with 32 bands. A sequencer on the reference clock biases the loop, searches the band, pulls in with the helper, hands over to the sampler and watches lock.

This is a pre-layout design on predictive models. Every analog block is a hand-written ngspice subcircuit, resistors and capacitors are ideal with a ±20% corner spread, and the logic is synthesisable SystemVerilog.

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

Every figure below comes from one clean-clone run of `.ci/run` (`signoff run signoff/krasp.toml` through `make test`), on schematics: nothing is laid out, and no figure comes from an extracted layout. Each table names the bench that made its figures. Figures marked model come from the loop model of `krasp/model/`, which the model bench fits at each corner from its own schematic block runs; every jitter and phase-noise figure is an estimate from .noise and the ring's impulse sensitivity, never from a noiseless transient. Figures marked transistors come from ngspice runs of the transistor netlists. What is not met or not built yet stands in `signoff/pending`, which CI prints.

### Jitter and spur

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter, sub-sampling, 100 kHz to 100 MHz (ps rms, model estimate) | at most 4 (stretch 3) | 2.26 | 3.71 | 2.05 |
| jitter, fallback, 100 kHz to 100 MHz (ps rms, model estimate) | at most 6 | 2.21 | 2.74 | 2.32 |
| reference spur, sub-sampling (dBc, transistor run of the loop bench) | at most -35 | -80.3 | -73.5 | -84.8 |
| reference spur, sub-sampling (dBc, model from the pump charges) |  | -77.2 | -80.6 | -73.0 |
| reference spur, fallback (dBc, model) | at most -35 (stretch) | -51.3 | -55.2 | -47.9 |
| free-running ring with its bias at 1 MHz (dBc/Hz, model estimate) |  | -73.9 | -75.6 | -72.7 |

Largest shares of the jitter variance (model estimate): sub-sampling at tt: ring white 62 %, ring bias 33 %, filter r1 4 %; sub-sampling at ss: ring white 72 %, ring bias 24 %, filter r1 3 %; sub-sampling at ff: ring white 56 %, ring bias 40 %, filter r1 4 %; fallback at tt: ring white 60 %, ring bias 32 %, filter r1 4 %; fallback at ss: ring white 80 %, ring bias 14 %, filter r1 3 %; fallback at ff: ring white 50 %, ring bias 44 %, filter r1 3 %.

### Loop dynamics and cold start (model)

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| phase margin, sub-sampling (deg) | at least 45 | 62.9 | 63.6 | 63.3 |
| phase margin, fallback (deg) | at least 45 | 63.8 | 61.4 | 63.6 |
| closed-loop bandwidth, sub-sampling (MHz) | at most 25 | 13.42 | 7.52 | 15.49 |
| closed-loop bandwidth, fallback (MHz) | at most 25 | 13.61 | 13.36 | 12.71 |
| loop gain against the plan's typical, sub-sampling | 0.5 to 1.6 (plan) | 1.28 | 0.73 | 1.48 |
| loop gain against the plan's typical, fallback | 0.5 to 1.6 (plan) | 1.32 | 1.30 | 1.23 |
| handover margin: guard zone less the largest PFD phase after handover (ps) | at least 50 (plan) | 295.1 | 463.3 | 87.7 |
| sub-sampling pull-in from the worst handover (cycles) |  | 69 | 142 | 165 |
| pull-in from beside the wrong-slope point locks (1 = yes) |  | 1 | 1 | 0 |
| cold start, bias enable to lock and settled phase, worst of 8 starts (us) | at most 10 | 7.336 | 7.332 | 7.328 |
| cold starts that failed | 0 | 0 | 0 | 0 |

### Closed loop on transistors

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked: settling run and ten transistor cycles | 1 | 1 | 1 | 1 |
| supply power, transistor cycles 4 to 9 (mW) | at most 20 at tt (stretch 10) | 2.99 | 2.54 | 3.45 |
| model error: largest difference per edge from the model's response to the 6 ps step, share of the step (%) | at most 20 | 4.7 | 1.0 | 1.5 |
| settling run: first phase error (ps) |  | 5.66 | 6.88 | 4.54 |
| settling run: mean phase error in the window (ps) | inside the linear range | -0.93 | -2.79 | -0.96 |
| settling run: largest deviation from the window mean (ps) | within 2 | 0.08 | 1.59 | 0.19 |
| sampler linear range at the corner (ps) |  | 12.84 | 21.66 | 7.39 |
| transistor run: phase error at the first edge, with the step (ps) |  | -6.43 | -9.31 | -6.84 |
| transistor run: phase error at the last edge (ps) |  | 0.20 | -5.09 | 1.61 |
| transistor run: 16 ring cycles in each reference cycle | 1 | 1 | 1 | 1 |
| run without the step: phase moved over the ten edges (ps) |  | 0.29 | 0.02 | 1.90 |
| response to the step (step run less run without it): correction of the right sign | 1 | 1 | 1 | 1 |
| ring off 4.0 GHz in the open-loop run (%) |  | -0.0001 | +0.0001 | -0.0001 |
| band kept by the bench's own search |  | 13 | 21 | 7 |
| wall time of the bench (s) |  | 2714 | 3225 | 2213 |
| CPU time in ngspice (s) |  | 2879 | 3111 | 2690 |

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

### Ring and fitted blocks

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| lowest frequency, band 0 at 0.2 V (GHz) | at most 3.6 | 2.22 | 2.11 | 2.54 |
| highest frequency, band 31 at VDD - 0.2 V (GHz) | at least 4.4 | 6.03 | 4.95 | 7.47 |
| smallest band overlap (%) | at least 10 | 82.2 | 76.7 | 85.1 |
| drift margin, worst band the search can keep (%) | at least 5 | 31.9 | 13.3 | 29.7 |
| band kept by the search, vctrl at 4.0 GHz (model fit) |  | 13 | 21 | 7 |
| K_VCO at 4.0 GHz (GHz/V, model fit) | 2 to 3 (plan) | 3.23 | 2.47 | 3.69 |
| sampler gain K_SS (mV/ps, model fit) | 40 (plan) | 33.2 | 17.7 | 61.6 |
| sampler linear range (ps, model fit) | 10 (plan) | 12.8 | 21.7 | 7.4 |
| gm_pump gain K_d (uA/rad, model fit) | 0.64 (plan) | 0.636 | 0.395 | 0.801 |
| gm_pump net charge per cycle at the lock point (fC, model fit) | 0.25 with the charge pump | +0.015 | -0.014 | +0.028 |
| charge pump up at mid-supply (uA, model fit) | 64 (plan) | 66.2 | 71.1 | 67.3 |
| charge pump mismatch over the control range (%, model fit) | 5 (plan) | 2.3 | 4.4 | 1.7 |
| pull-in dead zone, code 3 (ps, model fit) | about 90 (plan) | 95.4 | 126.9 | 52.8 |
| guard dead zone, code 15 (ps, model fit) | about 450 (plan) | 500.3 | 684.6 | 325.0 |
| PFD reset delay (ps, model fit) | about 40 (plan) | 85.2 | 120.1 | 61.5 |
| divider delay from p3 (ps, model fit) |  | 117.7 | 156.7 | 93.3 |
| bias current (uA, model fit) | 10 (plan) | 10.02 | 11.03 | 10.05 |
| bias settling from en to 1 % (ns, model fit) | within BIAS, 2560 | 1651 | 2071 | 1168 |

### Phases under mismatch

The phases bench runs the bias cell, the ring, all ten tap buffers and phase buffers, and ten full lane loads (four interpolator inputs each) on transistors, over 30 fixed seeds, 1 to 30. Every transistor gets its own `delvtrand`, drawn at sigma = 25 mV / sqrt(nfin) by numpy's default generator seeded by the seed number. Each seed's ring runs at 4.0 GHz in the band that the sequencer's search would keep, with vctrl set for that seed as the loop would hold it, and no phase trim. Figures from the phases bench (transistors, schematic):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| spacing error, worst of 30 seeds: largest deviation of adjacent buffered rising edges from 25 ps (ps) | at most 4 | | | |
| worst seed |  | | | |
| mean spacing over the seeds (ps) |  | | | |
| sigma of the spacings, each seed's mean over its four cycles (ps) |  | | | |
| duty-cycle error, worst phase of any seed (%) |  | | | |
| spacing error without mismatch (ps) |  | | | |
| band without mismatch |  | | | |
| lowest band of any seed |  | | | |
| highest band of any seed |  | | | |
| vctrl of the seeds, lowest (V) |  | | | |
| vctrl of the seeds, highest (V) |  | | | |
| ring against 4.0 GHz, worst seed (ppm) |  | | | |
| phases wall time of the bench (s) |  | | | |

### Doubled wire loads

MARGINS_TABLE

![Tuning curves at tt](doc/tuning_curves_tt.png)

![Lock transient at tt](doc/lock_transient_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

### Run time

The clean-clone `.ci/run` of this README (empty HOME, 8 cores) took 3294 s of wall time (55 minutes) and 20503 CPU seconds (342 CPU-minutes) against the 30 minutes aimed at; `signoff run` itself took 3234 s. `signoff run` starts every bench and corner at once. Wall time per bench in that run: ring 20 to 23 minutes a corner, ring_wire2x 15 to 18, model 17 to 19, loop 37 to 54 (45 to 52 CPU-minutes in ngspice, the longest run), logic 10 minutes. The loop bench at ss sets the wall time. An earlier clean-clone run, with the single transistor run in the loop bench, took 4463 s and 22243 CPU seconds.

Running it
----------

| Command | What it does |
|---|---|
| `make test` | the test command: pytest, then `signoff run signoff/krasp.toml` (ring, ring_wire2x, phases, model, model_wire2x and loop at tt, ss and ff, logic at tt) |
| `make loop` | the closed loop at the typical corner (settling run and ten transistor cycles), which prints `locked`, `spur_dbc`, `power_mw` and `model_error_pct` |
| `make loop-whole` | the whole transistor loop in one run at tt (about 40 minutes on one thread, outside CI) |
| `make blocks` | the block benches (bias, sampler, gm_pump, charge_pump, pfd, divider) at every corner, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (ss at -40 °C, ff at 125 °C and 0.665 V, each process with the opposite passive spread), outside CI; `doc/crossings.md` holds the results |
| `make plots` | the plots above, from the run folders that `make test` leaves |

`make setup` installs the Python packages (numpy, scipy, numba, cocotb, pytest, matplotlib). The machine must also have ngspice 45 with OSDI support, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. While `signoff/pending` holds rows, a clean run ends in SIGNOFF OPEN, and `signoff/pending` lists every figure that is not met yet and every part that is not built.

One bench at one corner runs with `signoff sim signoff/krasp.toml BENCH --corner tt`.

Repository
----------

| Folder | Contents |
|---|---|
| `circuits/` | one ngspice subcircuit per block, and the levels above (`ring.sp`, `divider.sp`, `krasp_analog.sp`) |
| `rtl/` | the logic, one SystemVerilog module a file |
| `benches/` | the lane load and the behavioural oscillator, sampler and pumps |
| `krasp/` | the command benches (`python3 -m krasp.bench NAME`), their measurements, the loop model (`krasp/model/`) and the logic's cocotb bench (`krasp/logic/`) |
| `tests/` | pytest tests, and in `tests/cases/` the inputs that they read |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the sequencer's rules and the design notes (`doc/notes/`) |
