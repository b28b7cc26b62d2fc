# Edge-by-edge loop model

The edge-by-edge model advances the whole loop by one reference period per call, with the controls that the logic drives held over that period. Its state is the ring's phase in ring cycles, vctrl, the C1 node, the bias level, the divider's count and the two PFD flops. It takes every figure from one corner's fitted `LoopParams` and has no random part. The cocotb bench of the logic calls `EdgeLoop.cycle` once a reference cycle, and the loop bench compares `step_response` with the transistor loop's response to the same step.

The reference edge that starts a period is the sampler's lock point, so the phase error is the time from that edge to the nearest p0 rise (positive when the ring lags). It is read from the ring's phase and scaled by T_OUT, and so lies within ±125 ps.

## Blocks as modelled

| Block | Model |
|---|---|
| ring | The lock band follows the fitted curve f(vctrl) near 4.0 GHz and continues with K_VCO beyond it. Every other band is its band_f_mid at vdd/2 with the slope K_VCO. vctrl is clamped to the rails, and ring_scale multiplies every band |
| bias | With en low the ring stands still and both pumps are off. After en rises, the ring's frequency and both pump currents rise as 1 - exp(-t/tau), with bias_settle taken as the time to 1 % |
| sampler and gm_pump | At each reference edge the wrapped phase error is mapped through the fitted charge curve (gm_delays, gm_charge), and that charge flows as a constant current over pulse_width, centred pulse_delay after the edge, when ss_en is high. While nudge is high as well, the fitted nudge charge flows as a constant current over the whole period |
| divider | div toggles on every eighth rise of tap 3 (p0 plus 0.3 of a ring period), plus div_delay. divider_state sets the count at t = 0, so div rises on the p0 cycles n with (n + divider_state) % 16 = 0 |
| PFD | Two flops with a reset after reset_delay. Edges that arrive during the reset are lost. The div edge reaches the PFD path_offset after the p0 rise that carries it, measured against the reference edge |
| charge pump | cp_up and cp_dn at the present vctrl. With dz_en high each pulse drives the pump only beyond the code's dead zone, and with dz_en low the pump takes the raw pulses, both at least reset_delay wide. cp_en low stops it |
| loop filter | R1 in series with C1, C2 across, vctrl on C2. preset_en shorts R1 and pulls both plates to vdd/2 through 1 kOhm times res_scale (2 kOhm to each rail) |
| leakage | The net charge per cycle flows as a constant current into vctrl |

The fitted charge curve covers one ring period, from half a period before the lock point to half a period after it (model fit note). A delay is wrapped into that period and the curve's two ends are joined across the wrap, so the curve is periodic in T_OUT with no mirrored part. Its wrong-slope zero lies where the fit puts it, about half a period from the lock point (-124.4 to -124.7 ps at the corners, model fit note).

A pump driving vctrl past a rail is clamped there. The charge pump's injection and both pumps' returning charge are not modelled, and net charge of any origin enters through the `leakage` argument. Each side of the PFD has its own dead zone per code (`dead_zone` for up, `dead_zone_dn` for dn), read from the charge into vctrl. A gated pulse narrower than `pulse_min` (`pulse_min_dn`) delivers nothing, and a wider one delivers its whole width beyond the zone, so the charge steps where it starts, as the pump's does (helper note, Pulses near the zone do not reach vctrl). The step's charge, the pump current times pulse_min, goes onto C2 at once; the filter then shares it with C1 through R1, as it would a short pulse.

## Integration

Between events every current is constant. The filter is updated with its exact two-pole solution, and the ring's phase with the exact integral of vctrl over the step on the local slope of f(vctrl). A step is at most 25 ps long and ends at every pump, gate and reset edge. A step that crosses a div edge is repeated up to that edge, because the PFD may switch the pump there. Steps of 1.25 ps gave the same step response and the same handover run to 1e-4 ps.

A 2000-cycle cold start through `cycle` takes about 0.2 s once numba has compiled, and `run` takes about 50 us a period. The compiled kernel is cached beside the module. The tests of the model take about 17 CPU-seconds in a clean clone, where numba compiles first, and 6 s after.

## Interface

| Name | Use |
|---|---|
| `EdgeLoop(params, leakage, start_phase, start_vctrl, divider_stopped, ring_scale, divider_state)` | the loop at t = 0, bias off |
| `EdgeLoop.cycle(controls)` | one period, returns div edges, events, phase error, vctrl and mean ring frequency |
| `EdgeLoop.run(controls, count)` | many periods under fixed controls, as arrays, without div edges |
| `EdgeLoop.reference_shift` | read at each call, it places the edge that ends that period, so a change lengthens the next period |
| `EdgeLoop.bias_level` | set to 1 to start with the bias settled |
| `step_response(params, step, cycles)` | phase error at each edge after a reference step, from the model's own lock |
| `handover_margin(params, starts, leakages)` | guard dead zone less the largest PFD phase after handover |

`step_response` starts 3 ps off the lock point at 4.0 GHz in sub-sampling mode (guard code, both pumps on) and runs until the phase error moves by less than 0.01 ps over 64 cycles with no event. A lock more than the linear range off zero, or none within 4000 cycles, raises. The reference then moves by the step, and the first entry is the error at the first moved edge. The entries include the static error before the step (0.2 ps at tt). A later reference edge gives a negative error that returns toward zero.

## Handover margin

Each start runs PULL_IN (code 3, charge pump on, sampler pump off, preset off) for exactly 256 cycles and then HANDOVER (code 15, sampler pump on) for 512 cycles. With no net charge the helper leaves the phase wherever it lies in its zone, and that start pulled in about three times slower than one at the budget's charge in the first set, so the full set covers the zone. It takes every divider state (16) with ring phases over one ring period so dense that at least ten of the PFD phases they give fall across the pull-in zone (ten phases where the zone spans a ring period, more where it is narrower), with the ring at 4.0 GHz. The first set's starts (five ring phases, divider states 0, 4, 8 and 12) run as well at ±3 % from 4.0 GHz (two counts in 64, the band search's worst). Every start runs with 0, ±0.1 and ±0.25 fC of net charge per cycle. That makes 1000 to 1640 runs a corner, all in the lock band, about 20 to 35 CPU seconds. The bench prints the slowest pull-in over them as `ss_pull_in_cycles` and the number of runs as `handover_starts`, and logs the slowest by net charge.

- The margin is the guard dead zone less the largest PFD phase over the HANDOVER cycles of every run.
- The settled phase error is the mean of the last 64 cycles. The pull-in is the number of HANDOVER cycles until the phase error enters and stays within 2 ps of it.
- A run has locked when the last 64 cycles stay within 2 ps, hold 4.0 GHz within 1e-4 with no event, and settle within the sampler's linear range of zero (a correct-slope lock point). Every other run is a failed start.
- A second check starts the sampler 5 ps beside its wrong-slope point on either side and exactly on it, in the HANDOVER mode, with each of the five net charges, and reports its worst pull-in.
- HANDOVER runs the gm_pump's nudge in its first 32 cycles, as the sequencer does: the fitted nudge charge flows as a constant current into vctrl while nudge and ss_en are high. The escape bound is the pull-in of a start placed on the wrong-slope point as the nudge and the net charge move it (the zero of the falling characteristic plus both charges). Such a start holds still for the 32 cycles and is then delta away from the point without the nudge, so no start near the point takes longer to escape. The bench prints it as `wrong_slope_escape_bound_cycles` and the smallest delta over the net charges as `nudge_delta_ps`.

With the net charge at the budget, PULL_IN does not park the phase at rest. It leaves it at the zone edge that opposes the leakage or still sliding across the zone, up to about 4 ps a cycle after a 3 % start. The sampler then stops that drift, and its overshoot is what sets the margin at tt, not the static offset.

## Results

Model, inside the model bench at each corner (`signoff sim signoff/krasp.toml model --corner CORNER`), on the set that the bench fitted from its own schematic block runs, with the nbias filter and the widened guard code:

| Corner | Guard (ps) | Pull-in zone (ps) | Largest PFD phase (ps) | Margin (ps) | Worst pull-in (cycles) | From wrong-slope point (cycles) | Runs | Failed |
|---|---|---|---|---|---|---|---|---|
| tt | 500.3 | 95.4 | 205.2 | 295.1 | 69 | 104 | 120 | 0 |
| ss | 684.6 | 126.9 | 221.3 | 463.3 | 142 | 135 | 120 | 0 |
| ff | 325.0 | 52.8 | 237.3 | 87.7 | 165 | no lock | 120 | 0 |

Every run ended in lock at a correct-slope point, and the margin is above the 50 ps of spare that the Krasp architecture (section Loop budget) asks for at every corner. The first run of the handover model, before the guard code was widened, is kept below for its account of the overshoot.

Model, `python3 -m krasp.model.handover` on the sets fitted from the first fit runs (schematic block runs, guard code before widening):

| Corner | Guard (ps) | Pull-in zone (ps) | Largest PFD phase (ps) | Margin (ps) | Worst pull-in (cycles) | From wrong-slope point (cycles) | Runs | Failed | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 438.5 | 95.4 | 205.2 | 233.4 | 69 | 104 | 120 | 0 | 5.8 |
| ss | 603.5 | 126.9 | 221.3 | 382.2 | 138 | 135 | 120 | 0 | 5.9 |
| ff | 284.4 | 52.8 | 237.3 | 47.2 | 165 | no lock | 120 | 0 | 5.8 |

In that first run every run ended in lock as well, but the margin at ff was below the 50 ps of spare.

The worst run at every corner has -0.25 fC per cycle, which leaves the PFD phase at the up-side edge of the pull-in zone. The sampler's nearest lock point then lies beyond T/2, with a phase error of -67 ps at tt, -73 ps at ss and -101 ps at ff at the first handover edge. The phase error then overshoots to +31 ps at tt and +17 ps at ss. At ff the gm_pump saturates at about 0.5 fC per cycle beyond ±8 ps, only twice the net charge, so the pull-in is slew-limited and the phase error overshoots to +80 ps. That puts the PFD phase at 237 ps against its settled 160 ps, where the handover rule had assumed 20 ps of overshoot.

The same slew limit breaks the pull-in from beside the wrong-slope point at ff. Started 5 ps from it (phase error +120 ps) with +0.25 fC per cycle, the phase runs through the lock point and on past -125 ps, slips one ring cycle and comes to rest at +47 ps. There the saturated sampler and the guard PFD, which fires on 422 of the 512 cycles, hold each other. The sequencer would see events throughout HANDOVER and time out into FALLBACK. None of the 120 handover runs at ff reaches that start, because every one of them parks at a zone edge. With net charge of ±0.15 fC or less the same check locks at ff within 163 cycles.

Step response to a 6 ps reference step (model, same sets, first 16 of 30 edges, ps):

| Corner | Edges 0 to 15 |
|---|---|
| tt | -6.23 -5.67 -4.81 -3.88 -2.98 -2.17 -1.49 -0.93 -0.49 -0.15 0.11 0.29 0.42 0.50 0.55 0.58 |
| ss | -5.66 -5.43 -5.01 -4.49 -3.92 -3.36 -2.81 -2.29 -1.81 -1.38 -0.99 -0.64 -0.33 -0.06 0.17 0.37 |
| ff | -6.34 -5.55 -4.50 -3.45 -2.51 -1.71 -1.06 -0.56 -0.17 0.11 0.31 0.44 0.51 0.55 0.56 0.55 |

The static error before the step is -0.23 ps at tt, +0.34 ps at ss and -0.34 ps at ff. The ss response peaks at +1.24 ps after about 28 edges.

## Checks

The tests run on the typed tt set and check:

- the filter's exact update against a 200000-step Euler integration, with and without the preset
- frequency from band and vctrl, the clamp at the rails and ring_scale
- a free ring at 4.0 GHz with exactly 16 cycles and one div rise every 4 ns, the divider state and a stopped divider
- no event for a PFD phase of ±60 ps inside the 91 ps zone of code 3, and an event on the right side at ±120 ps, with vctrl moving the right way
- the PFD phase with either sign of path_offset, and events gated by the code with dz_en low
- the sampler curve's continuation, equal at 10 ps and at half a period less 10 ps
- the fallback pump's net charge from two reset-wide pulses, and fallback lock from 3 % off
- sub-sampling lock from 10 ps off within 150 cycles, and a static error under leakage equal to the leaked charge over the slope of the charge curve
- the step response against the averaged second-order loop with a Pade delay (within 0.7 ps for a 6 ps step), which twice and half the gm_pump charge miss
- a negative margin with a guard 30 ps narrower than pull-in plus T/2, a swapped gm_pump sign that never locks, and missing or garbled parameters that fail.

## Failures met on the way

- **Lock held on an unstable point.** With the gm_pump's sign swapped, the lock search still settled when it started exactly on the lock point, because the noiseless model stays on any equilibrium. The search now starts 3 ps off, and a swapped sign runs to the wrong-slope point and raises.
- **Flat reference step response.** scipy's step response of the averaged loop came out constant when the polynomials were written in seconds, because their coefficients spanned about 60 decades. The reference now uses time in ns.
- **Slip after handover at ff.** Started beside the wrong-slope point with +0.25 fC per cycle, the sampler's pull-in at ff slipped a ring cycle and then held against the guard PFD. The cause is the gm_pump's saturated charge at ff (about 0.5 fC per cycle beyond ±8 ps), only twice the net-charge budget, so the pull-in is slew-limited and overshoots by most of its starting error. The fix belongs in the gm_pump (more saturated charge or a wider linear range at ff). The wider guard code (325 ps at ff) did not cure it: the model bench still prints wrong_slope_locked = 0 at ff. The case stays open in the pending list.
- **Band table of the typed set.** The typed tt set's band_f_mid puts band 13 at 3.85 GHz at vdd/2, while its curve gives 3.98 GHz there, so a band search on it keeps band 14 or 15. The fitted tt set agrees within 0.1 %.

## Slowest pull-in over the full start set

Model figures on the fitted sets of single-corner model benches of commit 145812e (runs `build/iso_tt`, `build/iso_ss` and `build/iso_ff`, schematic fits), `handover_margin` with the full set:

| Net charge a cycle | tt | ss | ff |
|---|---|---|---|
| 0 | 94 | 124 | 102 |
| +0.1 fC | 100 | 88 | 33 |
| -0.1 fC | 84 | 93 | 114 |
| +0.25 fC | 113 | 116 | 42 |
| -0.25 fC | 71 | 130 | 185 |
| slowest (cycles) | 113 | 130 | 185 |
| runs | 1080 | 1000 | 1640 |
| handover margin (ps) | 215.4 | 355.6 | 28.9 |

Every run locked at a correct-slope point. The slowest run at ff starts beside the sampler's wrong-slope point (184 cycles from there with -0.25 fC), whose escape the design did not bound then. The gm_pump's nudge in the first 32 cycles of HANDOVER now bounds it (Helper path note, section gm_pump nudge).

## The ramp-only PFD

Since the PFD's gated pulse became the ramp alone, it opens when the zone has run out after the leading edge and closes at the lagging edge. The edge-by-edge model still opens it at the zone plus the reset delay and closes it at the reset. The width and charge are the same, and the pulse lies 62 to 121 ps later in the model than on transistors (the reset delay at ff and ss), a small part of the 4 ns reference period. We have not changed the model for it.
