# Closed loop

The whole transistor loop took 39 minutes at tt on an idle machine and 46 under CI's load, past the 30 minutes a corner after which the specification's two runs take its place. The loop bench therefore runs those two runs at every corner it is given, and the whole loop stays a run outside CI at tt.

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

The settling run closes the loop around a behavioural ring and divider (`ring_fitted` in the behavioural stand-ins), with every other block on transistors: bias, tap buffers on p0 and p5, reference buffer, sampler, pulse generator, gm_pump, PFD, charge pump and loop filter. The ring keeps only its excess phase on a node, so its p0 rises are known before the run: 4.0 GHz at the trimmed vctrl and K_VCO around it, with the measured p0 slope and div edge. The divider rises the measured delay after a p0 rise, on the ring edge nearest the first counted reference edge.

The run starts from the preset vctrl with the ring 6 ps behind the sampler's guessed lock point. After 8 cycles of settling the lock test runs over the next 12 cycles. The state at the end (vctrl and the filter's inner node 0.2 ns before the closing edge, the p0 rise against that edge, and the div rise against the reference) starts the transistor run.

## Transistor run

The transistor run is the whole `krasp_analog` deck with its lane loads. Its reference comes 6 ps late at the first of ten counted edges against the settled state, so that a dead pump or a wrong gain shows. Eleven reference edges close ten cycles. Spur and power are read over cycles 4 to 9. A second run of the same deck, from the same start and with the same enables, keeps the reference on the settled grid; the two run side by side.

The run repeats the settled state as follows:

- vctrl and the inner node start from the settled values, less the shift that the power-up itself puts on them (a 0.5 ns run measures it).
- A 5.2 ns open-loop run of the same deck with both pumps off gives the ring's rises and a div rise, and its frequency moves the filter's target until the ring holds 4.0 GHz within 0.0005 %.
- The first counted edge is placed on the earliest ring rise after 2.5 ns whose div rise repeats the settled divider state, at the settled offset from that ring rise.
- ss_en rises a quarter period before the first counted edge and cp_en a quarter period after it, as the sequencer's outputs would. Before that the PFD may hold a stale div event, which the first reference edge clears.

## Power-up start

Every transistor deck starts from a dead chip. The supply and the control inputs that are high ramp from zero over 200 ps, the transient starts with `uic`, and only the loop filter's charge, the nbias filter's charge and a kick of 50 mV up on p0 and down on p5 are given as initial conditions. The nbias filter (about 220 ns) would take microseconds to charge, so short power-up runs of the bias cell alone correct its starting charge until nbias lands within 20 uV of its operating point once the supply is up. The kick sets the ring's start phase, so every run of one deck starts the same way. The bias starts through its own start-up. The reference is high from t = 0 and falls at 1 ns, which charges the sampler's boot capacitors in a normal hold phase before the first sample.

## Lock test

| Run | Passes when |
|---|---|
| settling run | exactly 16 ring cycles in every reference cycle of the window, phase error within 2 ps of its mean, the mean inside the sampler's linear range at the corner, vctrl inside the control range |
| transistor runs | exactly 16 ring cycles in each of the ten reference cycles of the step run, and a correction of the right sign: the response (the difference of the two runs) at the last edge has moved back towards zero and is at most 0.75 of the step |

`locked` is 1 only when both runs pass. The phase error of a cycle is the time from the reference edge to the nearest p0 rise, less the lock point, which is fitted to the run's own held samples. The linear range comes from the sampler fit of the model (`fit_sub_sampling`), which the bench runs beside the band search.

The response of the transistors to the step at each edge is the step run's reference-to-p0 offset less that of the run without the step. The settled state is not exactly the transistor loop's own lock, so the run without the step still moves (1.9 ps in ten cycles at ff), and taking the difference keeps that out of the response. `model_error_pct` is the largest difference per edge between that response and the model's (`step_response` from the model's own lock, referred the same way), in percent of the step. The model takes the sampler and gm_pump fit, the ring-alone curve, K_VCO and divider delay, the settling run's path offset, the corner's filter, and the plan's charge pump, dead zone and reset delay, because the helper is silent inside the guard zone in lock.

## Whole loop at tt

The whole loop in one run stays outside CI, at tt, as `make loop-whole` (bench `loop_whole`, which no row reads). It trims the preset in the loop netlist, starts 6 ps off lock, settles for 12 cycles, runs the lock test over 20 cycles, steps the reference by 6 ps and must settle again within 20 cycles. Its deck starts from a ring snapshot and an operating point, which is found at tt and ss but not at ff. The lock test bounds its mean phase error by the sampler fit's linear range as well.

## Results of the single transistor run

Schematic, `signoff sim signoff/krasp.toml loop --corner CORNER` at each corner, on the netlist with the nbias filter, before the run without the step was added (each response below is the step run's error less the error its first edge would have shown without the step):

| Figure | tt | ss | ff |
|---|---|---|---|
| locked (settling run and transistor cycles) | 1 | 1 | 1 |
| settling run: first phase error (ps) | 5.66 | 6.88 | 4.54 |
| settling run: window mean (ps) | -0.93 | -2.79 | -0.96 |
| settling run: largest deviation from the window mean (ps) | 0.08 | 1.59 | 0.19 |
| sampler linear range (ps) | 12.8 | 21.7 | 7.4 |
| open-loop run: ring against 4.0 GHz after its trim (%) | -0.0001 | +0.0001 | -0.0001 |
| transistor run: error the first edge would show without the step (ps) | -0.43 | -3.31 | -0.84 |
| transistor run: phase error at the last of ten edges (ps) | 0.20 | -5.09 | 1.61 |
| model error, largest per edge, share of the 6 ps step (%) | 9.5 | 4.0 | 32.9 |
| reference spur, cycles 4 to 9 (dBc) | -80.3 | -73.5 | -84.8 |
| supply power, cycles 4 to 9 (mW) | 2.99 | 2.54 | 3.45 |
| wall time (s), with up to eight other runs beside it | 2487 | 3175 | 2556 |
| CPU time in ngspice (s) | 2358 | 3028 | 2417 |

The transistor response to the step, each edge less the error the first edge would have shown without the step (ps), against the model's response from its own lock:

| Corner | Transistors | Model |
|---|---|---|
| tt | -6.00 -5.47 -4.63 -3.66 -2.70 -1.82 -1.05 -0.38 0.18 0.63 | -6.00 -5.45 -4.60 -3.67 -2.78 -1.97 -1.29 -0.73 -0.29 0.06 |
| ss | -6.00 -5.88 -5.55 -5.07 -4.53 -3.95 -3.38 -2.80 -2.26 -1.78 | -6.00 -5.77 -5.36 -4.84 -4.29 -3.73 -3.18 -2.67 -2.20 -1.76 |
| ff | -6.00 -5.17 -3.96 -2.67 -1.43 -0.34 0.60 1.35 1.97 2.45 | -6.00 -5.20 -4.14 -3.08 -2.13 -1.33 -0.68 -0.18 0.20 0.47 |

At ff the transistors ran ahead of the model from the third edge on. A gain error did not explain it: the model with 1.5 times the gm_pump charge, 1.5 times K_VCO or 1.5 times R1 levels off near +0.77 ps by the tenth edge (largest difference still 1.68 ps), while the transistor response still rises by 0.5 ps a cycle there. A run of the same deck without the step (a copy of the ff step deck with every reference edge 6 ps earlier, run by hand) moved by 0.05, 0.19, 0.42, 0.68, 0.94, 1.20, 1.44, 1.67 and 1.90 ps from its first edge: the settled state was not the transistor loop's own lock. The difference of the two runs, -6.00 -5.21 -4.14 -3.10 -2.11 -1.28 -0.60 -0.09 0.29 0.55 ps, follows the model within 0.1 ps. The bench now makes that second run itself.

## Failures met on the way

- **PWL corner on a ring edge.** A trim run stopped with "timestep too small" at the start of a reference ramp, and moving that ramp by 1.2 ps cured it. The reference is now a tanh-edged square wave with no breakpoints (20 ps from 10 to 90 %). Its edges, and the power-up high phase, are checked in ngspice by `tests/test_reference.py`.
- **Extra crossing on tap 0.** The sampler's kickback bends tap 0 near the sampling instant, which is where the tap crosses mid-supply in lock. A 1 ns window of one trim run read 4.25 GHz against 3.97 GHz because of it. Frequency and phase are read at the ring node p0, which the tap buffer isolates from the kickback.
- **First sample after start.** The sampler's boot capacitors are charged by the first hold phase, so the first held sample of a run was wrong. The whole-loop deck starts the boot nodes from `.ic` values. The two-run decks hold the reference high from power-up instead, so the capacitors charge in a real hold phase.
- **No operating point at ff, -40 °C.** The first trim run at ff stopped with NaN in every node: dynamic and true gmin stepping, source stepping and the transient operating point all failed (band 7, vctrl 0.358 V, `build/loop/op_ff/op_b7`). The ring snapshot is not the cause, because the same deck without any `.ic` or `.nodeset` fails the same way, and so do decks without the PFD, without the divider, or without the sampler path. With every source at zero and no initial condition the operating point converges at once, but forcing vctrl to 0.358 V by `.ic` at zero supply fails again. Newton's method starting far from the solution throws the BSIM-CMG devices into a bias where they return NaN, which at ff and -40 °C happens on the way to the full-supply solution. We removed the operating point instead of guessing start values for it: every transistor deck now ramps its supply from zero with `uic` (Power-up start above). The ring then starts the same way at tt, ss and ff (2.5 ns runs, `build/loop/op_*/op_uic_kick`). Note that when gmin and source stepping fail, the transient operating point that ngspice tries last drops the `.ic` values (vctrl came out at 3 mV in `build/loop/op_ff/op_ramp_only`).
- **Power-up charge on the filter.** The supply ramp pulls charge through the ring's control gates and the pumps, and vctrl lands 2.7 mV (tt) to 4.1 mV (ff) above its initial value. The inner node stays put, so the filter then relaxes through R1 over 3 to 5 ns. The first ff transistor run started that way showed the ring at 4.000866 GHz in its open-loop run and a response 1 ps off at its second edge (`build/loop/tr_ff`). Short power-up runs now correct the initial charge until both nodes land within 20 uV of the settled state. Three runs were needed at ff, and the open-loop run then read 4.000103 GHz (`build/loop/tr2_ff`).
- **Time step of the settling run.** A 4 ps maximum step ran the settling run five times faster than 2 ps, but it moved the held samples by 10 % and the phase after five cycles by 0.65 ps (`build/loop/speed2`, `build/loop/speed4`). The settling run keeps the 2 ps step of the transistor decks and was cut to 8 cycles of settling and a 12-cycle window instead.
- **Settling run off its intended start.** The reference of the settling run was placed 13 ps plus 6 ps before a p0 rise, on a guessed delay from ref_in to the sampler's lock point. The runs showed first errors of 11.2 ps (tt), 12.4 ps (ss) and 10.2 ps (ff), so the lock point lies 6.6 to 8.8 ps after ref_in, and the guess is now 7.5 ps. At ss the loop (7.5 MHz) then had not settled in 8 cycles: the window's spread was 4.1 ps and the error still moved 0.29 ps a cycle, so `locked` was 0 there (run `signoff sim signoff/krasp.toml loop --corner ss`, first two-run version). The edge-by-edge model follows that run best with about +0.08 fC of net charge per cycle, which at ss, with K_d = 0.395 uA/rad, moves the lock point by a few picoseconds. The settling part is now 12 cycles.
- **Transistor ring off the ring-alone trim.** In the whole deck the ring ran +0.0030 % (tt), +0.0084 % (ss) and +0.0052 % (ff) off 4.0 GHz at the settled vctrl, because its loads differ from the ring-alone deck. That is 0.12 to 0.34 ps of drift per reference cycle, which the ten cycles count as part of the step's response: the first ff run gave `model_error_pct` 33.5 % and the first tt run 10.0 %. The open-loop run now moves the filter's target by the frequency error over K_VCO and repeats the power-up and the open-loop run until the ring is within 0.0005 %.
- **Run time.** The loop netlist holds about 670 devices. One Newton iteration takes about 6 ms, and a 2 ps maximum step gives about four iterations a step, so the run costs 12 to 18 s per ns on one thread. A 4 ps maximum step took as long, because each step needed more iterations. The whole loop took 2324 s at tt in `signoff run`, and 39 to 46 minutes in general, which is why the two runs now take its place at every corner.
- **Model agreement at ff with the shared ring control.** With the ring's control moved into one shared cell (ring and phases notes), the loop bench at ff gave 36.9 % of model error (transistors, schematic; `signoff sim signoff/krasp.toml loop --corner tt,ff`, run `build/work/loop_240`; tt 5.8 %, and ss 1.8 % in `build/work/loop_ss`). The transistor run without the step moved by -14.9 ps over ten cycles and the sampler's held difference climbed from +43 mV to +561 mV, so the run slewed far outside the sampler's 7.4 ps linear range. With the former per-stage control the figure was 1.4 %. Copies of the CI run's ff decks, with more nodes recorded, found the cause in the ring's start. With both pumps off and vctrl and every control node steady to 0.1 mV, the ring at ff ran at 3.9974 GHz 0.5 ns after power-up and 4.0031 GHz at 18.5 ns, 0.14 % faster, with a time constant of about 5 ns. At tt and ss it settled within 2 ns. The kick on p0 alone started the two single-ended halves of the ring (p0, p6, p2, p8, p4 and p5, p1, p7, p3, p9) nearly in step, and at ff their keepers pull them apart slowly. The 5.2 ns open-loop run therefore trimmed vctrl in that transient, and during the ten cycles the ring ran up to 2.7 MHz faster than its trim. A kick of 50 mV up on p0 and down on p5 starts the halves apart, and the ring's period then holds within 0.02 ps from the first nanosecond (5.2 ns copies of the open-loop deck). With that kick the loop bench at ff gives 5.9 % of model error, a drift of 3.3 ps over ten cycles without the step, and a spur of -67.9 dBc (`signoff sim signoff/krasp.toml loop --corner ff`, run `build/work/loop_kick_ff`, transistors, schematic). In the README's clean-clone CI run (commit 4fecd04) the model error is 4.9 % at tt, 0.9 % at ss and 5.9 % at ff. The former per-stage control gave 1.4 % with the p0 kick, so the shared control seems to slow the halves' alignment at ff. We have not measured that directly. The loop still counted 16 ring cycles in every reference cycle and corrected the step with the right sign throughout.
