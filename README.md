Krasp
=====

Krasp is a 4.0 GHz ten-phase receive clock for a four-lane serial receiver on the ASAP7 predictive FinFET kit, at 0.7 V ±5% from -40 to 125 °C. It is a sub-sampling PLL: the 250 MHz reference samples the ring oscillator directly, through a bootstrapped sampler and a transconductance pump. An integer-N helper loop (a PFD with a register-set dead zone, a charge pump and a TSPC divide-by-16) pulls the ring in and serves as the fallback mode. The lanes receive ten phases 25 ps apart from a five-stage pseudo-differential ring with 32 bands.

This is a pre-layout design on predictive models. Every analog block is a hand-written ngspice subcircuit, and resistors and capacitors are ideal with a ±20% corner spread.

Block diagram
-------------

```
 ref_in ─► ref_buffer ─┬─► pulse_gen ────────────┐
                       ├─► sampler ◄── tap0, tap5 │
                       │     │ hold_p, hold_n     ▼
                       │     └─────────────► gm_pump ──┐
                       └─► pfd (dead zone) ─► charge_pump ─┤
                             ▲ div                         ▼
                             │                       loop_filter ─ vctrl
 bias ─► ring (5 x ring_stage, band[4:0]) ◄────────────────┘
           │ p0..p9 ─► phase_buffer x 10 ─► lane loads
           └──────────► tap_buffer x 10 ─► divider (4 x tspc_tff) ─► div
```

The sequencer, frequency counter, lock monitor and registers (krasp_logic) are not built yet.

Results
-------

Every figure comes from a schematic simulation (nothing is laid out), made by the command bench named in its row. The closed-loop figures are from `signoff run signoff/krasp.toml` in a clean clone, and the block figures from `signoff sim signoff/krasp.toml BENCH --corner CORNER` on the same netlists. The model is not built yet, so no jitter, phase margin, bandwidth or cold-start figure exists, and those rows stand in `signoff/pending`.

### Closed loop, sub-sampling mode, tt

| Figure | Limit | Value |
|---|---|---|
| locked (whole transistor loop, started 6 ps off lock) | 1 | 1 |
| reference spur, settled window (dBc) | at most -35 | -85.7 |
| supply power, settled window (mW) | at most 20 (stretch 10) | 2.99 |
| band and vctrl at lock | | 13, 0.3559 V |
| preset residual after trim (%) | under 0.005 | -0.0003 |
| phase error at the first reference edge (ps) | about 6 | 5.37 |
| mean phase error and largest deviation from it in the window (ps) | mean within 10, deviation within 2 | -0.92, 0.20 |
| settles again after a 6 ps reference step | yes | yes |
| div to PFD reference offset d (ps) | | -74 |
| run time on one thread (s) | 1500 (plan) | 2324 |

The run is `signoff run` at tt. At ss and ff the loop bench stops with a message in CI, because one corner takes about 40 minutes on one thread, and `lock_corners` and `spur_ss` stay pending. `make loop-corners` runs them outside CI. Its one run so far gave these results (schematic, `signoff sim` through `make loop-corners`):

- ss: locked, spur -79.7 dBc, power 2.54 mW, band 21 at 0.3230 V, window mean -2.02 ps with 1.45 ps largest deviation, 2548 s.
- ff: no result. The first trim run found no operating point (the ring's NaN operating point at ff, -40 °C, described in `doc/notes/loop.md`).

### Blocks

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.2 V (GHz) | at most 3.6 | 2.22 | 2.11 | 2.54 | ring |
| highest frequency, band 31 at VDD - 0.2 V (GHz) | at least 4.4 | 6.03 | 4.95 | 7.47 | ring |
| smallest band overlap (%) | at least 10 | 82.2 | 76.7 | 85.1 | ring |
| drift margin, worst band the search can keep (%) | at least 5 | 31.9 | 13.2 | 29.7 | ring |
| K_VCO at 4.0 GHz (GHz/V) | 2 to 3 (plan) | 3.05 | 2.51 | 3.82 | ring |
| ring power with bias (mW) | 2 (plan) | 2.06 | 1.75 | 2.54 | ring |
| sampler gain K_SS (mV/ps) | 40 (plan) | 32.3 | 17.4 | 59.5 | sampler |
| sampler linear range (ps) | 10 (plan) | 13.8 | 22.6 | 7.9 | sampler |
| gm_pump gain K_d (uA/rad) | 0.64 (plan) | 0.629 | 0.390 | 0.805 | gm_pump |
| gm_pump net charge per cycle in lock (fC) | 0.25 with the charge pump | +0.074 | -0.139 | +0.073 | gm_pump |
| charge pump up / down at mid-supply (uA) | 64 (plan) | 66.2 / 65.6 | 71.1 / 70.5 | 67.3 / 66.7 | charge_pump |
| charge pump mismatch over the control range (%) | 5 (plan) | 2.3 | 4.4 | 1.7 | charge_pump |
| PFD reset pulse (ps) | about 40 (plan) | 84.4 | 118.6 | 61.1 | pfd |
| guard dead zone, code 15 (ps) | about 450 (plan) | 453.9 | 826.2 | 237.3 | pfd |
| divider toggles at the ring's bottom and 1.1 times its top | both | yes | yes | yes | divider |
| bias current (uA) and settling (ns) | 10, 500 (plan) | 10.02, 0.28 | 11.03, 0.29 | 10.05, 0.24 | bias |

The tuning curves at tt and the lock transient at tt are plotted from the same runs by `make plots`.

![Tuning curves at tt](doc/tuning_curves_tt.png)

![Lock transient at tt](doc/lock_transient_tt.png)

The plan's budgets for the closed transistor loop (25 minutes a corner on one thread) and for the whole CI run (about 30 minutes on 8 cores) are not met. The loop took 2324 s at tt, and one whole `.ci/run` in a clean clone with an empty HOME took 2816 s on 8 cores (with `make loop-corners` running beside it; a first clean run without the block benches took 2332 s). The ring bench takes 15 to 20 CPU minutes a corner against the 5 planned.


Running it
----------

Two commands, each of which installs the Python packages it needs (numpy, scipy, numba, cocotb, pytest, matplotlib) on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | the main job: the closed transistor loop at the typical corner, which prints `locked`, `spur_dbc` and `power_mw` among its figures |
| `make test` | the tests: pytest, then `signoff run signoff/krasp.toml` with the block benches at every corner beside it |

The machine must also have ngspice 45 with OSDI support, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off. While `signoff/pending` holds rows, a clean run ends in SIGNOFF OPEN.

One bench at one corner runs with `signoff sim signoff/krasp.toml BENCH --corner tt`. `signoff run` leaves out the block benches that no row reads yet (bias, sampler, gm_pump, charge_pump, pfd, divider and the behavioural loop), so `make test` runs them at every corner with `signoff sim` beside it and fails when one of them fails.

Repository
----------

| Folder | Contents |
|---|---|
| `circuits/` | one ngspice subcircuit per block, and the levels above (`ring.sp`, `divider.sp`, `krasp_analog.sp`) |
| `benches/` | the lane load and the behavioural oscillator, sampler and pumps |
| `krasp/` | the command benches (`python3 -m krasp.bench NAME`) and their measurements |
| `tests/` | pytest tests of the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the sequencer's rules and the design notes |
