# Closed loop

The whole transistor loop took 37 minutes and 2297 CPU seconds at tt on its last run (with other runs beside it), past the 30 minutes a corner after which the specification's two runs take its place. The loop bench therefore runs those two runs at every corner it is given, and the whole loop stays a run outside CI at tt.

## Ring alone

The band is chosen as the sequencer will choose it: a binary search at mid-supply on the ring with its real loads, then the result and the band above are compared, and the one nearer 4.0 GHz is kept. Runs of 6 ns at the chosen band then trim vctrl by the secant until the ring is within 0.005 % of 4.0 GHz. The ring-alone deck also holds the divider on tap 3, so the trimmed run gives:

| Figure | How it is read |
|---|---|
| vctrl for 4.0 GHz and K_VCO | secant of the last two trim runs |
| p0 edge | mean slope of p0 through mid-supply |
| divider delay | from a div rise back through q2, q1, q0 and tap 3 to the p0 rise that caused it, each stage's cause being the latest rise of the stage before it |
| div edge | 10 to 90 % rise time |

The trim runs use the 2 ps maximum step of the loop decks, because the ring's frequency moves by up to 0.2 % between a 1 ps and a 2 ps step.

## Settling run

The settling run closes the loop around a behavioural ring and divider (`ring_fitted` in the behavioural stand-ins), with every other block on transistors: bias, tap buffers on p0 and p5, reference buffer, sampler, pulse generator, gm_pump, PFD, charge pump and loop filter. vctrl, nbias and ref carry the same route loads as in `krasp_analog` (div is the fitted ring's own output). The ring keeps only its excess phase on a node: 4.0 GHz at the trimmed vctrl and K_VCO around it, with the measured p0 slope and div edge. The divider rises the measured delay after a p0 rise, on the ring edge nearest the first counted reference edge.

Three steps of the same deck lead up to it.

- Short power-up runs (0.6 ns) correct the charge of vctrl, the filter's inner node and nbias until each lands within 20 uV of the trimmed vctrl and the bias operating point. Uncorrected, vctrl landed 0.23 mV low at tt, which is 1.1 MHz of fitted ring and about a picosecond of drift before the first edge.
- An open probe run from that start, with both pumps off, sends five reference edges 7.5 ps apart across the guessed lock point (27 ps from ref_in to the p0 rise, ±15 ps). A straight line through the held samples in the sampler's linear part gives the lock point. When every sample lies on one side of it, the sample nearest the lock point and K_SS from the sampler fit give it instead, provided that sample holds under 0.6 of the largest held difference.
- The probe's p0 rises before its first edge are the settling run's own, because the two decks are the same until ss_en rises. The settling run's first counted edge is therefore placed 6 ps ahead of the measured lock point on the probe's measured rise.

The run starts with the ring 6 ps behind the lock point (5.77 ps at tt). After 12 cycles of settling the lock test runs over the next 12 cycles. The state at the end (vctrl and the filter's inner node 0.2 ns before the closing edge, the p0 rise against that edge, and the div rise against the reference) starts the transistor runs.

## Transistor run

The transistor run is the whole `krasp_analog` deck with its lane loads. Its reference comes 6 ps late at the first of ten counted edges against the settled state, so that a dead pump or a wrong gain shows. Eleven reference edges close ten cycles. Spur and power are read over cycles 4 to 9. A second run of the same deck, from the same start and with the same enables, keeps the reference on the settled grid, and the two run side by side.

The run repeats the settled state as follows:

- Power-up runs of the whole deck correct the charge of vctrl, the inner node and nbias until each lands within 20 uV of the settled vctrl and inner node and of the bias operating point.
- A 5.2 ns open-loop run of the same deck with both pumps off gives the ring's rises and a div rise. Its frequency moves the filter's target, by the ring-alone K_VCO first and then by the whole deck's own gain from the last two runs, until the ring holds 4.0 GHz within 0.001 %. The open-loop run's first 0.6 ns is a power-up run, so it also checks the landing, and the moved target needs no further power-up runs.
- The first counted edge is placed on the earliest ring rise after 2.5 ns whose div rise repeats the settled divider state, at the settled offset from that ring rise.
- ss_en rises a quarter period before the first counted edge and cp_en a quarter period after it, as the sequencer's outputs would. Before that the PFD may hold a stale div event, which the first reference edge clears.

## Power-up start

Every transistor deck starts from a dead chip. The supply and the control inputs that are high ramp from zero over 200 ps, the transient starts with `uic`, and only the loop filter's charge, the nbias filter's charge and a kick of 50 mV up on p0 and down on p5 are given as initial conditions. The kick sets the ring's start phase, so every run of one deck starts the same way. The bias core starts through its own start-up. The reference is high from t = 0 and falls at 1 ns, which charges the sampler's boot capacitors in a normal hold phase before the first sample.

The nbias filter (1.6 MOhm and 20 pF, tau about 32 us) cannot charge within any run, and its capacitor is the port node nbias itself, behind the filter resistor from the diode's node. nbias carries only gate current, so we take its operating point from the bias cell alone. The ring-alone deck corrects the charge with power-up runs of the bias cell alone. In the loop decks the loads' gates couple into nbias while the supply ramps (+55 uV at tt against the bias cell alone), so the loop decks correct nbias with vctrl and the inner node in their own power-up runs. The second ring's control cell holds a gate capacitor on nbias that leaks about 1 nA at tt, which through 1.6 MOhm would hold nbias about 1.6 mV below the bias cell's own operating point once the filter has settled, microseconds later. A run of 50 ns sees a drift of about 2 uV from it, so the decks start nbias on the bias cell's operating point, and the open-loop trim takes up the ring's frequency. On the first ring the diode's node settled within about 3 ns after power-up (0.38066 V at 4 ns against 0.38065 V at tt), and the 32 us filter then moves nbias by well under a microvolt over a run.

A power-up run is read as the mean of each node over its last ring period (0.35 to 0.6 ns), because the ring's ripple on its control nodes beat a 100 uV tolerance at ff when a single point was read.

## Lock test

| Run | Passes when |
|---|---|
| settling run | exactly 16 ring cycles in every reference cycle of the window, phase error within 2 ps of its mean, the mean inside the sampler's linear range at the corner, vctrl inside the control range |
| transistor runs | exactly 16 ring cycles in each of the ten reference cycles of the step run, and a correction of the right sign: the response (the difference of the two runs) at the last edge has moved back towards zero and is at most 0.75 of the step |

`locked` is 1 only when both runs pass. The phase error of a cycle is the time from the reference edge to the nearest p0 rise, less the lock point, which is fitted to the run's own held samples. A run whose phase moves by less than 1 ps gives such a fit nothing to work with, so its lock point then comes from the sampler's gain K_SS and the held samples instead. The linear range and K_SS come from the sampler fit of the model (`fit_sub_sampling`), which the bench runs before the band search.

The response of the transistors to the step at each edge is the step run's reference-to-p0 offset less that of the run without the step. The settled state is not exactly the transistor loop's own lock, so the run without the step still moves (1.9 ps in ten cycles at ff), and taking the difference keeps that out of the response. `model_error_pct` is the largest difference per edge between that response and the model's (`step_response` from the model's own lock, referred the same way), in percent of the step. A 30 % error in the model's loop gain moves it by only about 14 % of the step, so the bench also fits the model's loop gain to the response: the edge-by-edge model with the sampler's charge scaled by g (both paths) and 1/C1 scaled by h (the integral path) is fitted to the ten transistor edges by least squares, and the same fit is run on the model's own response, which returns 1 and 1. `model_gain_ratio` is the ratio of the two gains, a row of our own at 0.8 to 1.25. Ten edges are a tenth of R1 C1 and show the integral path in the phase only weakly, so the fit also takes the change of the filter's inner node at each edge (the step run less the run without it), which is the charge on C1 itself. Phase and inner node enter the fit each as a share of its own swing (the 6 ps step, and the largest change of vint). `model_integral_ratio` is the ratio of the two h, a row of our own at 0.67 to 1.25 (Integral path below). The model takes the sampler and gm_pump fit, the ring-alone curve, K_VCO and divider delay, the settling run's path offset, the corner's R1 and C1 from `fit_filter`, C2 as the transistor runs load vctrl (Integral path below), and the plan's charge pump, dead zone and reset delay, because the helper is silent inside the guard zone in lock.

## Integral path

In the clean-clone CI run of 9a87b2d the fit of g and h to the ten phase edges alone gave h = 1.290 (tt), 1.539 (ss) and 1.156 (ff). The cause is the load on vctrl. The ring's fine-leg gates, the routes and the pump drains put 117 to 169 fF on vctrl beside the filter's C2, which `fit_filter` measures on the filter cell alone. That lengthens the proportional path's time constant R1 C1 C2/(C1 + C2) by 8 to 14 %, and a phase fit over ten edges, a tenth of R1 C1 of 106 ns, reads the slower proportional response as extra integral gain. The integral path itself was right all along. We showed it from the stored waves of that run (transistors, schematic, folders `build/signoff/krasp/spec/loop/CORNER` of the run), with the model recomputed in Python:

- **The charge on C1.** The inner node v(xdut.xfilter.vint) is in the waves. Its change over the ten edges, step run less the run without the step, was -40.3 uV (tt), -32.6 uV (ss) and -53.6 uV (ff), against -39.7, -32.6 and -52.6 uV in the model with the filter's C2. The charge into C1 for the phase errors seen agrees within 2 %, while h = 1.29 would have moved it by 29 %. This rules out every charge path that the model leaves out: the sampler's hold capacitors carrying charge to the next sample, the gm_pump's output conductance, the helper pump's leak and dump, and the returning charge.
- **No lag between vctrl and the ring.** The ring's frequency in each p0 period, step run less the run without, follows vctrl averaged over the same period (169 periods) with no delay. A first-order lag of more than 100 ps fits worse, and the gain is 4.875, 3.922 and 5.232 GHz/V against the ring-alone K_VCO of 4.864, 3.925 and 5.269.
- **Not the operating point on the sampler curve.** Started from the transistor run's own first error (-2.06, -2.10 and -1.79 ps) instead of its lock, and referred the same way, the model gives h = 1.27, 1.47 and 1.12.
- **The load on vctrl.** Between gm_pump pulses the two runs' difference across R1 decays with 5.70 ns (tt), 7.81 ns (ss) and 3.68 ns (ff), against the 5.03, 7.25 and 3.22 ns of the filter cell. Read per reference cycle it lies within 5.53 to 5.80 ns at tt (6.33 ns in the last window), 7.47 to 8.02 ns at ss and 3.63 to 3.70 ns at ff. That is C2 of 1.370, 1.558 and 1.104 pF against 1.201, 1.441 and 0.961 pF. The ring alone carries 122 fF on vctrl at tt (ring-alone deck with vctrl ramped by 10 mV/ns, mean current over whole ring periods, `build/t2/ringcap_tt`).
- **The fit's reach.** At tt the tenth edge moves by 0.55 ps per unit of h, and g and h correlate at -0.84. Moving h from 1.0 to 1.29 with g refitted lowers the phase residual only from 0.046 to 0.016 ps rms. With C2 as loaded, the phase-only fit moves to h = 0.93, 1.13 and 0.99, with residuals of 0.004, 0.003 and 0.009 ps.

The bench now reads the load from the two transistor runs and gives the model that C2. One decay rate is fitted to the logarithm of the difference across R1, averaged over each p0 period, in every window at least one ring period clear of the gm_pump pulse. The fit of g and h also takes the inner node's change. On the same stored runs that gives:

| Corner | h, phase alone, filter's C2 | C2 as loaded (pF) | g | h | phase residual (ps rms) | inner node residual (uV rms) | model_error_pct |
|---|---|---|---|---|---|---|---|
| tt | 1.290 | 1.370 | 1.025 | 0.998 | 0.011 | 0.09 | 1.29 (was 1.11) |
| ss | 1.539 | 1.558 | 1.004 | 0.998 | 0.009 | 0.05 | 0.47 (was 1.42) |
| ff | 1.156 | 1.104 | 0.984 | 1.016 | 0.011 | 0.03 | 0.75 (was 2.38) |

The model's own fit now gives C2 as loaded too: the filter cell's C2 from `fit_filter`, plus the ring's load on vctrl, read from the charge of each vctrl step of the fit's ring curve run (averaged over a whole ring period before and after each step, so that the ring's own coupling into vctrl drops out), plus the top route on vctrl. That gives the following, against the C2 that the loop bench reads from vctrl's decay in the CI run of 9a87b2d (model bench at each corner, runs `build/model_tt`, `build/model_ss` and `build/model_ff`, schematic fits):

| Corner | filter's C2 (pF) | ring's load (fF) | top route (fF) | C2 as loaded, model (pF) | C2 as loaded, loop bench (pF) | pm_ss_deg, model |
|---|---|---|---|---|---|---|
| tt | 1.201 | 102.6 | 8.0 | 1.312 | 1.370 | 62.15 |
| ss | 1.441 | 106.3 | 9.6 | 1.557 | 1.558 | 60.79 |
| ff | 0.961 | 137.7 | 6.4 | 1.105 | 1.104 | 61.81 |

The pumps' drains are not in it, and at tt 58 fF of what the loop bench reads is missing, which we have not traced. The sampled phase margin fell from 63.24°, 61.88° and 63.16° in the CI run of 9a87b2d; on the typed tt set 117 and 169 fF more take it from 63.5° to 62.3° and 61.8°.

With C2 as loaded in both the bench's and the model's fit, the clean-clone CI run of 2212b94 gives an integral ratio of 0.999 (tt), 0.999 (ss) and 1.017 (ff) against the row's 0.67 to 1.25, and a gain ratio of 1.018, 0.990 and 0.979 (loop bench, schematic).

## Whole loop at tt

The whole loop in one run stays outside CI, at tt, as `make loop-whole` (bench `loop_whole`, which no row reads). It trims the preset in the loop netlist, starts 6 ps off lock, settles for 12 cycles, runs the lock test over 20 cycles, steps the reference by 6 ps and must settle again within 20 cycles. The lock test bounds its mean phase error by the sampler fit's linear range as well.

Its decks are the transistor decks of the two runs and power up from zero in the same way (Power-up start above).

- Short power-up runs land vctrl and the filter's inner node on the ring-alone vctrl, and nbias on the bias operating point, each within 20 uV.
- Each trim run is an open-loop run of the whole deck. A trim step moves the charge of vctrl and the inner node with their target, and the run's first 0.6 ns shows where the charge landed, which corrects it for the next run.
- From the second trim run on, the reference steps across the guessed lock point, and the converged run gives the lock point from its held samples.
- The closed run starts from the converged run's charge and kick, so its ring follows that run's p0 rises until ss_en rises. The first counted edge is placed 6 ps ahead of the lock point on the p0 rise nearest the first div rise. ss_en rises a quarter period before that edge and cp_en a quarter period after it.

The first reference edge comes no earlier than 3 ns. The reference's high phase falls at 1 ns and must end 0.5 ns before the edges' gate opens, a quarter period ahead of the first edge. The two runs' earliest edge of 2.5 ns lies exactly on that limit, and rounding put the first trim edge past it, so the reference source refused it.

Schematic (transistors, the whole loop), `signoff sim signoff/krasp.toml loop_whole --corner tt --out build/loop_whole`, on the netlist of commit 9f37aa8 with this power-up start:

| Figure | Value |
|---|---|
| locked | 1 |
| 16 ring cycles in every reference cycle of the window | 1 |
| phase error at the first edge (ps) | 5.54 |
| window mean and largest deviation from it (ps) | -1.56, 0.16 |
| settled again within 20 cycles after the 6 ps step | 1 |
| reference spur in the window (dBc) | -77.7 |
| supply power in the window (mW) | 3.07 |
| ring against 4.0 GHz after the trim (%) | +0.0024 |
| trim runs, power-up runs | 2, 3 |
| band, vctrl preset and window mean (V) | 6, 0.36389, 0.36390 |
| sampler linear range, lock point from ref_in to the p0 rise (ps) | 16.21, 28.74 |
| div against ref at the PFD (ps) | -0.38 |
| wall and CPU seconds (bench_cpu_seconds) | 2239, 2297 |

The phase error fell from 5.54 ps to -1.72 ps at edge 13 and drifted back to -1.45 ps by edge 31. The step took it to -7.42 ps at edge 32, and it came back to -0.25 ps at edge 47 and was -0.40 ps at edge 51, turning towards the window mean. The two runs' response overshoots in the same way (+0.77 ps at its tenth edge). The window mean lies 0.6 ps below the settling run's (-0.98 ps at tt), well inside the linear range.

div reaches the PFD with ref, because the first edge is placed on the p0 rise nearest a div rise, where the settling run holds it 53 ps ahead of ref. Both lie deep inside the guard zone, and the lock held.

The same bench on the present circuits (commit e6e5469, with the boosted gm_pump, the steering charge pump, the ramp PFD and the nudge; run beside a clean-clone CI run, load average about 13), schematic: locked 1, settled again after the step 1, first error 5.55 ps, window mean -1.25 ps with largest deviation 0.33 ps, reference spur -83.7 dBc, supply power 3.11 mW, ring against 4.0 GHz after the trim +0.0012 %, trim runs 2, band 6, vctrl 0.36390 V, div against ref at the PFD -0.45 ps, wall 4757 s and CPU 3557 s.

A shortened copy of the bench (6, 3 and 1 cycles) took 804 CPU seconds with the same trim and start, so the 42 further cycles cost about 1500 CPU seconds, 8.9 s per simulated ns.

### Failures met

- **No operating point for the snapshot deck.** The former deck found its operating point with `.ic` values (a ring snapshot, the filter, the sampler's boot capacitors and the divider's state). On the netlist of 9f37aa8 its first trim run at tt stopped as the ff runs did earlier: dynamic and true gmin stepping and source stepping failed, and then "Transient op failed, timestep too small" with trouble at node ref_in (the former bench, `signoff sim signoff/krasp.toml loop_whole --corner tt`, in a clone of 9f37aa8, folder `build/before`). The decks now power up from zero with `uic`, as above.

## Results

Schematic (transistors, with the fitted ring and divider in the settling run only), the loop bench in the clean-clone CI run of commit 2212b94 (`make test`; folders `build/signoff/krasp/spec/loop/CORNER` of that run). At tt the settling probe failed at its stop time ("timestep too small" at exactly 20.308 ns) and ran again 7 ps longer (Design failures).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| locked (settling run and transistor cycles) | 1 | 1 | 1 | 1 |
| model error, largest per edge, share of the 6 ps step (%) | at most 20 | 0.92 | 0.60 | 0.96 |
| loop gain and integral path fitted to the transistor step, over the model's | 0.8 to 1.25 (gain), 0.67 to 1.25 (integral) | 1.018, 0.999 | 0.990, 0.999 | 0.979, 1.017 |
| reference spur, cycles 4 to 9 (dBc) | at most -35 | -74.5 | -76.3 | -73.7 |
| supply power, cycles 4 to 9 (mW) | at most 20 at tt | 3.11 | 2.83 | 3.51 |
| band, K_VCO (GHz/V) |  | 6, 4.86 | 14, 3.93 | 1, 5.27 |
| sampler linear range (ps) |  | 16.25 | 25.79 | 9.29 |
| settling probe: lock point, ref_in to p0 rise (ps) |  | 27.27 | 43.47 | 19.24 |
| settling run: first phase error (ps) |  | 5.78 | 6.10 | 5.63 |
| settling run: window mean and largest deviation from it (ps) |  | -1.21, 0.14 | -1.10, 0.16 | -1.52, 0.22 |
| open-loop run: ring against 4.0 GHz after its trim (%) |  | -0.0001 | 0.0001 | 0.0000 |
| transistor run: error the first edge would show without the step (ps) |  | -2.06 | -2.10 | -1.83 |
| run without the step: phase moved over ten edges (ps) |  | 1.21 | 0.37 | 0.82 |
| bench_cpu_seconds |  | 2326 | 1763 | 2110 |

The response to the step (ps), the step run less the run without it, against the model's response from its own lock:

| Corner | Transistors | Model |
|---|---|---|
| tt | -6.00 -5.44 -4.56 -3.58 -2.64 -1.81 -1.11 -0.53 -0.09 0.25 | -6.65 -6.05 -5.14 -4.16 -3.24 -2.43 -1.76 -1.22 -0.79 -0.47 |
| ss | -6.00 -5.69 -5.12 -4.40 -3.64 -2.89 -2.19 -1.56 -1.01 -0.55 | -6.36 -6.03 -5.43 -4.69 -3.92 -3.18 -2.49 -1.88 -1.35 -0.92 |
| ff | -6.00 -5.25 -4.19 -3.19 -2.25 -1.48 -0.81 -0.31 0.09 0.41 | -6.70 -5.86 -4.78 -3.75 -2.84 -2.08 -1.46 -0.97 -0.58 -0.28 |

ngspice CPU seconds by part in the same run: tt: sampler fit 183, ring alone 123, settling run 607, power-up and open loop 174, transistor runs 794; ss: sampler fit 177, ring alone 95, settling run 1252, power-up and open loop 89, transistor runs 602; ff: sampler fit 167, ring alone 126, settling run 419, power-up and open loop 132, transistor runs 793.

## Run time

The bench prints the CPU seconds of its ngspice runs by part. On the second ring with the fitted div through its 100 Ohm output (runs `build/lt1`, `build/l_ss` and `build/l_ff`, one corner each, with two to four other benches on the machine):

| Part | tt | ss | ff |
|---|---|---|---|
| sampler fit (ring edge run and two detector decks) | 159 | 132 | 140 |
| ring alone (five search runs of 3 ns, three trim runs of 6 ns) | 136 | 107 | 160 |
| settling run (three power-up runs, the open probe, 24 cycles) | 307 | 385 | 328 |
| whole-deck power-up runs and two open-loop runs | 131 | 98 | 109 |
| two transistor runs side by side | 705 | 593 | 701 |
| bench_cpu_seconds, Python included | 1441 | 1318 | 1440 |

In the clean-clone CI run of ce21e0a the settling run took 827 (tt), 792 (ss) and 638 (ff) CPU seconds and the bench 1928, 1765 and 1727 (Failures, last item). In the clean-clone CI run of a59cf0f, with the change, the settling run took 401, 413 and 407 and the bench 1747, 1621 and 1672, on a machine that ran the other benches 10 to 25 % slower than in the run of ce21e0a (README, Run time). Against those runs every phase figure of the three corners moved by at most 0.04 ps, the spur by at most 0.05 dB, and model_error_pct by at most 0.15 (3.17 to 3.32 % at tt). The transistor runs are the specification's two runs, about 44 ns each, and cannot shrink much.


## Failures met on the way

- **PWL corner on a ring edge.** A trim run stopped with "timestep too small" at the start of a reference ramp, and moving that ramp by 1.2 ps cured it. The reference is now a tanh-edged square wave with no breakpoints (20 ps from 10 to 90 %). Its edges, and the power-up high phase, are checked in ngspice by `tests/test_reference.py`.
- **Extra crossing on tap 0.** The sampler's kickback bends tap 0 near the sampling instant, which is where the tap crosses mid-supply in lock. A 1 ns window of one trim run read 4.25 GHz against 3.97 GHz because of it. Frequency and phase are read at the ring node p0, which the tap buffer isolates from the kickback.
- **First sample after start.** The sampler's boot capacitors are charged by the first hold phase, so the first held sample of a run was wrong. The whole-loop deck starts the boot nodes from `.ic` values. The two-run decks hold the reference high from power-up instead, so the capacitors charge in a real hold phase.
- **No operating point at ff, -40 °C.** The first trim run at ff stopped with NaN in every node: dynamic and true gmin stepping, source stepping and the transient operating point all failed (band 7, vctrl 0.358 V, `build/loop/op_ff/op_b7`). The ring snapshot is not the cause, because the same deck without any `.ic` or `.nodeset` fails the same way, and so do decks without the PFD, without the divider, or without the sampler path. With every source at zero and no initial condition the operating point converges at once, but forcing vctrl to 0.358 V by `.ic` at zero supply fails again. Newton's method starting far from the solution throws the BSIM-CMG devices into a bias where they return NaN, which at ff and -40 °C happens on the way to the full-supply solution. We removed the operating point instead of guessing start values for it: every transistor deck now ramps its supply from zero with `uic` (Power-up start above). The ring then starts the same way at tt, ss and ff (2.5 ns runs, `build/loop/op_*/op_uic_kick`). Note that when gmin and source stepping fail, the transient operating point that ngspice tries last drops the `.ic` values (vctrl came out at 3 mV in `build/loop/op_ff/op_ramp_only`).
- **Power-up charge on the filter.** The supply ramp pulls charge through the ring's control gates and the pumps, and vctrl lands 2.7 mV (tt) to 4.1 mV (ff) above its initial value. The inner node stays put, so the filter then relaxes through R1 over 3 to 5 ns. The first ff transistor run started that way showed the ring at 4.000866 GHz in its open-loop run and a response 1 ps off at its second edge (`build/loop/tr_ff`). Short power-up runs now correct the initial charge until both nodes land within 20 uV of the settled state. Three runs were needed at ff, and the open-loop run then read 4.000103 GHz (`build/loop/tr2_ff`).
- **Time step of the settling run.** A 4 ps maximum step ran the settling run five times faster than 2 ps, but it moved the held samples by 10 % and the phase after five cycles by 0.65 ps (`build/loop/speed2`, `build/loop/speed4`). The settling run keeps the 2 ps step of the transistor decks and was cut to 8 cycles of settling and a 12-cycle window instead.
- **Settling run off its intended start.** The reference of the settling run was placed 13 ps plus 6 ps before a p0 rise, on a guessed delay from ref_in to the sampler's lock point. The runs showed first errors of 11.2 ps (tt), 12.4 ps (ss) and 10.2 ps (ff), so the lock point lies 6.6 to 8.8 ps after ref_in, and the guess is now 7.5 ps. At ss the loop (7.5 MHz) then had not settled in 8 cycles: the window's spread was 4.1 ps and the error still moved 0.29 ps a cycle, so `locked` was 0 there (run `signoff sim signoff/krasp.toml loop --corner ss`, first two-run version). The edge-by-edge model follows that run best with about +0.08 fC of net charge per cycle, which at ss, with K_d = 0.395 uA/rad, moves the lock point by a few picoseconds. The settling part is now 12 cycles.
- **Transistor ring off the ring-alone trim.** In the whole deck the ring ran +0.0030 % (tt), +0.0084 % (ss) and +0.0052 % (ff) off 4.0 GHz at the settled vctrl, because its loads differ from the ring-alone deck. That is 0.12 to 0.34 ps of drift per reference cycle, which the ten cycles count as part of the step's response: the first ff run gave `model_error_pct` 33.5 % and the first tt run 10.0 %. The open-loop run now moves the filter's target by the frequency error over K_VCO and repeats the power-up and the open-loop run until the ring is within 0.0005 %.
- **Model's filter without the load on vctrl.** The model took C2 from `fit_filter`, which measures the filter cell alone, while in the loop vctrl also carries the ring's fine-leg gates, the routes and the pump drains, 117 to 169 fF more. The fit of g and h to ten phase edges turned the slower proportional path into an integral path 1.16 to 1.54 times the model's (clean-clone CI run of 9a87b2d), although the charge on C1 agreed within 2 % (Integral path above). The bench now reads C2 from vctrl's decay between pulses in its two transistor runs, and fits h to the inner node's change as well as to the phase. The model's fit adds the ring's load, read in its ring curve run, and the top route to the filter's C2.
- **Settling run slowed again at one corner.** In the clean-clone CI run of 9a87b2d the settling part took 1372 CPU seconds at ss against 697 at tt and 477 at ff. The "Reference value" lines of a run.log are ngspice's progress line, printed every quarter second of CPU time, so their count measures CPU time and not breakpoints. They showed the ss settling run slow from its first nanoseconds on, and at tt the open probe slow instead (942 lines for 20 ns against 346 and 352). With `rusage all` in 8 ns copies of the settling deck, ss took 45.7k Newton iterations for 4737 accepted points (9.6 a point, 303 points rejected) against 12.1k for 4020 at tt (3.0). In 3 ns copies at ss the iterations fell back to three a point when the PFD was taken out (2.9), its div input grounded (2.9), the gm_pump taken out (3.1) or the fitted ring run from a fixed vctrl (3.1). Without the charge pump they stayed at 11.9, and with the PFD's ref input grounded at 7.5. They rose after the reference's power-up high phase ended at 1 ns (3.5 a point up to 1 ns, 15 between 1 and 2 ns). This is the coupling through the PFD's kit flop clocked from the fitted div that the 100 Ohm output cured at tt (Settling run slowed by the PFD's flop, above), and 100 Ohm does not cure it at every corner and deck. With 300 Ohm in all the ss copies and the tt probe copies ran at three iterations a point, and so they did with 1 kOhm, which the settling deck now puts between the fitted ring and the PFD (`build/t2`, copies of the CI run's decks). The div edge at the flop's clock pin comes 0.33 ps after the source's, against 0.10 ps with 300 Ohm. In the loop bench at ss (`signoff sim signoff/krasp.toml loop --corner ss`, run `build/runs/ss1`, schematic) the settling part took 326 CPU seconds, and every figure stayed with the CI run's: the settling run's first error 6.09 ps, window mean -1.10 ps and spread 0.19 ps as before, the response within 0.01 ps, the spur within 0.01 dB, and path_offset_ps -11.44 against -11.72 ps, the 0.3 ps of the new resistor.
- **Settling probe stopped at its stop time.** In the clean-clone CI run of c235e2e the settling probe at tt stopped with "timestep too small" at 20.308 ns, its stop time itself (trouble reported at the constant cp_en source), after every edge it reads had passed. A copy of the deck run again failed the same way, and the same deck stopped at 20.315 ns ran through (150.7 CPU seconds, scratch copies of that run's folder outside the project). ngspice could not land its last step on that stop. The bench now runs the settling probe and the settling run once more, 7 ps longer, when they fail at their stop time and nowhere before it (`run_to_stop`); a failure before the stop still fails the bench.
- **Run time.** The loop netlist holds about 670 devices. One Newton iteration takes about 6 ms, and a 2 ps maximum step gives about four iterations a step, so the run costs 12 to 18 s per ns on one thread. A 4 ps maximum step took as long, because each step needed more iterations. The whole loop took 2324 s at tt in `signoff run`, and 39 to 46 minutes in general, which is why the two runs now take its place at every corner.
- **Settled state not the transistor loop's own lock.** The first single transistor run at ff ran ahead of the model from its third edge on, and no gain error explained it (1.5 times the gm_pump charge, K_VCO or R1 left the model 1.68 ps away at the tenth edge). The same deck without the step moved by 1.90 ps over nine edges, so the settled state was not exactly the transistor loop's lock, and the difference of the two runs followed the model within 0.1 ps. The bench now makes the run without the step itself.
- **Model agreement at ff with the shared ring control.** With the ring's control moved into one shared cell (ring and phases notes), the loop bench at ff gave 36.9 % of model error (transistors, schematic; `signoff sim signoff/krasp.toml loop --corner tt,ff`, run `build/work/loop_240`; tt 5.8 %, and ss 1.8 % in `build/work/loop_ss`). The transistor run without the step moved by -14.9 ps over ten cycles and the sampler's held difference climbed from +43 mV to +561 mV, so the run slewed far outside the sampler's 7.4 ps linear range. With the former per-stage control the figure was 1.4 %. Copies of the CI run's ff decks, with more nodes recorded, found the cause in the ring's start. With both pumps off and vctrl and every control node steady to 0.1 mV, the ring at ff ran at 3.9974 GHz 0.5 ns after power-up and 4.0031 GHz at 18.5 ns, 0.14 % faster, with a time constant of about 5 ns. At tt and ss it settled within 2 ns. The kick on p0 alone started the two single-ended halves of the ring (p0, p6, p2, p8, p4 and p5, p1, p7, p3, p9) nearly in step, and at ff their keepers pull them apart slowly. The 5.2 ns open-loop run therefore trimmed vctrl in that transient, and during the ten cycles the ring ran up to 2.7 MHz faster than its trim. A kick of 50 mV up on p0 and down on p5 starts the halves apart, and the ring's period then holds within 0.02 ps from the first nanosecond (5.2 ns copies of the open-loop deck). With that kick the loop bench at ff gives 5.9 % of model error, a drift of 3.3 ps over ten cycles without the step, and a spur of -67.9 dBc (`signoff sim signoff/krasp.toml loop --corner ff`, run `build/work/loop_kick_ff`, transistors, schematic). In the README's clean-clone CI run (commit 4fecd04) the model error is 4.9 % at tt, 0.9 % at ss and 5.9 % at ff. The former per-stage control gave 1.4 % with the p0 kick, so the shared control seems to slow the halves' alignment at ff. We have not measured that directly. The loop still counted 16 ring cycles in every reference cycle and corrected the step with the right sign throughout.
- **Route loads missing from the settling deck.** The route estimates on vctrl, nbias, ref and div were added to `krasp_analog` but not to the settling deck. The 8 fF on ref delays the sampling instant, so the sampler's lock point in the settling deck sat at 9.7 ps from ref_in to the p0 rise against about 27 ps in the transistor deck at tt. The transistor runs then started about 24 ps off their own lock, with the held difference saturated at 430 mV, and drifted by 14.9 ps over ten cycles without the step. `locked` stayed 1 but `model_error_pct` was 51.8 % (run `build/loop_tt`, transistors, schematic). The settling deck now carries the route loads on vctrl, nbias and ref, and the guessed lock point became 27 ps. div in the settling deck is the fitted ring's own output and carries none. The first run on the new guess stopped because the four probe edges, ±7.5 ps around the old 7.5 ps guess, all lay on one side of the lock point (28.1 ps, run `build/loop_tt2`). The probe now spans ±15 ps in steps of 7.5 ps.
- **Settling run off its intended start on the new bias cell.** On the new bias cell the settling run's first error could miss the intended 6 ps by several picoseconds. The run started from the preset charge, and vctrl landed 0.23 mV below it after power-up (tt), which runs the fitted ring 1.1 MHz slow. It also relied on a guessed lock point. A start near zero then left the lock point fit with too little spread ("too little spread of phase error to find the lock point" at tt). The settling deck now corrects its power-up charge and measures the lock point in an open probe run, and the first error came out at 5.98 ps at tt on the first ring and 5.77 ps on the second. The lock test also takes the lock point from K_SS when a run's phase moves by less than 1 ps.
- **Ripple in the power-up reading.** A power-up run read its nodes at its last time point, and at ff the ring's ripple on its control node at the ring frequency beat the 100 uV tolerance of that check, so the power-up start stopped. Each node is now read as its mean over the last ring period of the run.
- **nbias landing in the loop decks.** The new nbias filter is corrected with the bias cell alone, but in the whole deck the loads' gates put +55 uV more on nbias during the supply ramp at tt (0.38079 V against the operating point 0.38065 V in a 4 ns power-up run). The loop decks now correct nbias in their own power-up runs, together with vctrl and the inner node, and it lands within 0.1 uV.
- **Open-loop trim at the ring-alone gain.** The whole deck ran 0.042 % slow at the ring-alone vctrl at tt, and a correction by the ring-alone K_VCO left it +0.0007 % off, so a 0.0005 % tolerance needed a third open-loop run (about 47 CPU seconds). The run without the step drifts by the same amount as the step run, so the tolerance is now 0.001 % (0.04 ps a reference cycle), and a further correction uses the gain measured between the last two runs.
- **Settling run slowed by the PFD's flop on the fitted divider's source.** The settling run took about 9 CPU seconds per ns with both pumps on, and 754 to 827 CPU seconds at tt. Hand copies of 11 ns had pointed at the route load on ref, but 20 ns copies of the tt settling deck of the clean-clone CI run of ce21e0a, run one at a time, do not bear that out: 124k Newton iterations for 13.2k time points with all three route loads (208 s), and 115k without the load on ref (181 s). The iterations fall to about 29k, 2.9 a step, when the PFD and charge pump are taken out (15 s), when the gm_pump is taken out (49 s), when the fitted ring runs from a fixed vctrl (65 s), or when the gm_pump drives a node of its own (55 s). Only with the gm_pump closing the loop through vctrl and the fitted ring's phase node, and the PFD's kit flop clocked straight from the fitted div source, does the solver need four times the iterations. The fitted div now leaves through 100 Ohm, as from a driver, which moves its edge by about 0.1 ps at the flop's clock pin: 29.6k iterations (56 s). A second reference buffer for the PFD's ref input did as well (68 s) and was not kept. The route loads stay. The settling run now costs 307 to 385 CPU seconds (Run time above).
- **Lock point past the probe at ss.** With the route load on ref the lock point spreads far more over the corners than before. At ss on the second ring it lay near 44 ps, past the probe's last edge at 42 ps (held 52 mV there, falling about 14 mV a ps), and the bench stopped with "probe sweep does not cross the lock point" (run `build/loop_ring2_ss`). The probe now carries the lock point from its nearest sample with K_SS when the sweep does not cross it, and still fails when that sample is not in the linear part.
