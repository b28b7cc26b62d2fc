# Closed loop

The loop bench closes every block as transistors in `circuits/krasp_analog.sp`, with the ten lane loads on their own supply (each with its four interpolator inputs merged into one 16-fin pair). The controls that the sequencer will drive are DC sources in the deck, set to sub-sampling mode: ss_en, cp_en and dz_en high, dead-zone code 15, preset off, bias on. No logic acts during the run.

## Run

1. The band is chosen as the sequencer will choose it: a binary search at mid-supply on the ring with its real loads, then the result and the band above are compared, and the one nearer 4.0 GHz is kept.
2. Open-loop runs of the whole loop netlist (both pumps off) trim the vctrl preset until the ring is within 0.005 % of 4.0 GHz. The first run is 12 ns long. From the second run on, the reference edges also step from -20 to +20 ps across the guessed lock point, which gives the offset at which the sampler's held difference crosses zero in this very netlist.
3. The closed run starts from the same initial conditions, so the ring and divider follow the trim run until the first reference edge. That edge is placed 6 ps ahead of the lock point (the ring lags), on the ring edge nearest the first div edge, so the PFD starts inside its guard zone.
4. After 12 cycles of settling the lock test runs over 20 reference cycles. The reference then moves 6 ps, and the loop must settle again within 20 cycles.

The lock test requires exactly 16 ring cycles in every reference cycle of the window, a phase error within 2 ps of its mean, a mean inside the sampler's linear range (10 ps), vctrl inside the control range, and the last 10 cycles after the step within 2 ps of the window's mean. The phase error of each reference cycle is the time from the reference edge to the nearest rising crossing of the ring node p0, less the lock point found from the held samples of the whole run.

## Failures met on the way

- **PWL corner on a ring edge.** A trim run stopped with "timestep too small" at the start of a reference ramp, and moving that ramp by 1.2 ps cured it. The reference is now a tanh-edged square wave with no breakpoints (20 ps from 10 to 90 %), held low before its first edge. Its edges are checked in ngspice by `tests/test_reference.py`.
- **Extra crossing on tap 0.** The sampler's kickback bends tap 0 near the sampling instant, which is where the tap crosses mid-supply in lock. A 1 ns window of one trim run read 4.25 GHz against 3.97 GHz because of it. Frequency and phase are now read at the ring node p0, which the tap buffer isolates from the kickback.
- **First sample after start.** The sampler's boot capacitors are charged by the first hold phase, so the first held sample of a run was wrong. The boot nodes now start from `.ic` values, and the first probe edge of a trim run is not fitted.
- **Run time.** The loop netlist holds about 670 devices. One Newton iteration takes about 6 ms, and a 2 ps maximum step gives about four iterations a step, so the run costs 12 to 18 s per ns on one thread. A 4 ps maximum step took as long, because each step needed more iterations. The settling part was cut to 12 cycles and the part after the step to 20, and the probe of the lock point rides on the trim runs. The band choice also trims vctrl on the ring alone (3 ns runs) and measures its gain there, so the loop netlist needed two trim runs at tt. The whole bench took 2324 s at tt in `signoff run`, over the 25 minutes planned.

## Runs outside CI

`make loop-corners` runs the whole loop at ss and ff. At ff the first trim run found no operating point: gmin stepping failed at a leg gate of the ring's last stage (`xdut.xring.x4.npleg0`), the same NaN operating point that the ring bench meets now and then at ff, -40 °C. The ring bench retries such a run with other nodesets of nbias, and the pfd and divider benches use `.option rshunt=1e10`. The loop bench does neither yet, so ff is a listed miss of `lock_corners`.
