# Phase spacing under mismatch

The ten phases reach the lanes through a tap buffer (to the sampler and divider) and a phase buffer (to the lane's interpolators, 200 um of route and four inputs) on every ring node. With no trim, the spacing of the buffered phases carries the mismatch of the ring stages, the ring's control, and the phase buffers.

## Bench

The phases bench (`krasp/benches/phases.py`) runs the bias cell, the ring, all ten tap and phase buffers and ten full lane loads (`benches/lane_load.sp`, four interpolator inputs each) over 30 seeds, 1 to 30. Every transistor of every instance gets its own `delvtrand`, drawn at sigma = 25 mV / sqrt(nfin) by numpy's default generator seeded by the seed number (`krasp/mismatch.py` makes a copy of each subcircuit per instance).

spacing_error_ps is the largest deviation of any spacing from 25 ps over all seeds and cycles. The spacings are those of adjacent rising edges of the phase buffers' outputs at VDD/2, ph0 to ph1, ..., ph9 to the next ph0, over four cycles read after SETTLE. A missing, extra or swapped edge fails the run (`krasp/phasemeas.py`). The mean and sigma are those of the seeds' spacings, each averaged over its four cycles. The duty-cycle error is the largest of any buffered phase's high time over its period, less 50 %.

Each seed's ring runs at 4.0 GHz in the band that the sequencer's search would keep, at a fixed vctrl, as the loop would hold it. A seed costs one frequency run and one spacing run where its first guesses hold, and a short probe ahead of them.

| Run | Band | vctrl | Length | Read |
|---|---|---|---|---|
| band table, 4 runs, no mismatch | 8 bands each, stepped every 0.45 ns | VDD/2 | 3.7 ns | line through the merged edges, 0.25 ns after each step |
| probe | the band that holds 4.0 GHz without mismatch | VDD/2 | 0.35 ns | merged edges from 0.1 ns |
| frequency run | the guessed band | VDD/2, then a second level from 0.55 ns | 1.2 ns | whole periods in 0.2 to 0.55 ns and 0.85 to 1.2 ns |
| spacing run | the kept band | fixed | SETTLE and 5.2 periods | four cycles after SETTLE, frequency from whole periods |

- The probe's frequency, over the same early read of the ring without mismatch, scales the band table and gives the guessed band.
- The frequency run's VDD/2 level scales the table once more, and the band nearest 4.0 GHz is the search's band, as before. When that is not the guessed band, the frequency run is repeated in it. When two counted bands each point at the other, the one nearer 4.0 GHz at VDD/2 is kept, as the search's last step does.
- The second level is the vctrl predicted for 4.0 GHz from the table and the slope of the ring without mismatch, at least 30 mV from VDD/2. The secant of the two levels gives vctrl for 4.0 GHz. A vctrl outside the control range, 0.2 V to VDD - 0.2 V, makes the neighbouring band the candidate (one step, once).
- The frequency run reads the ring before it has quite settled, so it reads a little fast. The ring without mismatch runs first, and the ratio of its spacing run's frequency to its frequency run's read at the same vctrl (0.998 at tt and 1.000 at ff on the present circuits) corrects every seed's frequency run before the secant.
- A spacing run more than 0.2 % off 4.0 GHz (0.05 ps on a spacing) is repeated at a vctrl from the secant of the last two runs, at most three spacing runs, inside the control range.
- A seed whose band or vctrl cannot be found within these runs is out of reach. The bench names it and its reason in the log, prints seeds_out_of_reach, leaves out every figure over the seeds (spacing_error_ps among them, since the worst would be unknown) and fails. A simulation or measurement failure fails the bench as before.
- Frequencies under mismatch are read from whole periods, each rising edge against the one ten edges later. A line through the merged edges is biased by unequal spacings in a short window.

The bench prints the number of frequency and spacing runs over the seeds, and all its runs. Its CPU time is the `bench_cpu_seconds` of the command log (user and system time of the command and its ngspice processes).

## Settling of the spacing run

The spacing run reads its four cycles from SETTLE = 0.3 ns. A spacing run holds its vctrl from the start, so a copy of its deck run to 3 ns plus the window gives the read from every start time on one waveform. On the second ring at ff (worst seed 10, and seed 29, of `build/phases_ff_ring2`, schematic):

| Read from | seed 10, worst spacing (ps) | its move against 3 ns (ps) | largest move of a mean spacing, seeds 10 and 29 (ps) |
|---|---|---|---|
| 0.2 ns | -1.633 | 0.004 | 0.012 |
| 0.3 ns | -1.633 | 0.004 | 0.012 |
| 0.8 ns | -1.631 | 0.006 | 0.010 |
| 3.0 ns | -1.637 | 0 | 0 |

The first ring needed longer. On the present netlist at ff its worst seed (29 of `build/phases_ff`) moved by 0.176 ps when read from 0.3 ns, 0.068 ps from 0.5 ns and 0.022 ps from 0.8 ns, and the largest move of any seed's mean spacing from 0.8 ns was 0.088 ps (seed 6). The 3 ns settle of the earlier bench came from the netlist before junction areas and the bias sized for mismatch, where seed 24 at ff still moved by 1.8 ps after 0.8 ns.

## Failures met and mended

- **Operating point.** The header sets itl1 = 1000, and the direct operating-point iteration of these decks ran all 1000 iterations and failed before gmin stepping found the point in 85 more. That was 2.2 s of every run's 2.5 s at ff. The decks now set `noopiter`, which goes to gmin stepping at once and gives the same point (a seed without mismatch draws gave 3.90639 GHz either way).
- **Frequency read from a short window.** With mismatch the two halves of the ring sit a few ps apart, and a line through the merged edges of a 0.2 ns window read seed 5 at ff between 3.485 and 3.518 GHz from one window to the next (probe decks on the first ring, schematic). Pairing each edge with the edge ten later reads whole periods, which the unequal spacings do not bias (`ring_period`, with tests).
- **Every seed at tt needed a second spacing run.** At tt the first ring's frequency falls by about 0.65 % in the first nanosecond at a fixed vctrl, and the frequency run reads it within that time. Every first spacing run at tt landed 0.65 to 0.75 % slow, and the bench made 60 spacing runs for 30 seeds (`build/phases_tt_bias`, 1590 CPU-s). The ring without mismatch now measures the offset and the seeds' frequency runs are corrected by it. That only half mends it. The seeds drift more than the ring without mismatch (seed 2 at tt read 0.994 of its frequency run against 0.998), and 17 of 30 seeds at tt still need a second spacing run, as do the 8 seeds at ff that keep band 16, just above the step from band 15. On the second ring at ff every seed landed in its first spacing run (`build/phases_ff_ring2`). A later read in the frequency run, or a correction from the seeds themselves that keeps the bench repeatable, is the next step if the second ring shows the drift at tt.
- **Operating point of seed 25 on the second ring at ff.** Its decks found no operating point with the ten phases held by `.ic` at any of the four nbias guesses, and converged with p0 alone held, as seed 29 did on the first ring. The fallback start covers it. Each of its three runs first failed at all four guesses (twelve failed operating points, about 11 s each), and the bench took 715 CPU s at ff in the clean-clone CI run of ce21e0a. A seed's later runs now begin with the start that last worked for it, so only its probe pays the four failures: 570 CPU s at ff with the same figures (`signoff sim signoff/krasp.toml phases --corner ff`, run `build/pf1`, transistors, schematic, with a loop bench beside it).
- **Larger time step tried.** A 3 ps maximum step would have cut the iterations by a quarter, but it moved the worst spacing of seed 4 at ff by 0.22 ps against a 1 ps step, where 2 ps moved it by 0.04 ps. The step stays at 2 ps.
- **Old bias, spread of the seeds.** With the first bias cell most seeds at ff ran about 16 % above the ring without mismatch in the same band (bands 7 to 19 against 15 without mismatch). No seed was out of reach. With the bias sized for mismatch the seeds keep bands 13 to 16.

## Results

Schematic figures, phases bench (`signoff sim signoff/krasp.toml phases --corner C --out build/NAME`). CPU is `bench_cpu_seconds`, on a machine shared with other benches, so it moves by about 20 % with the load.

| Run | Ring and bias | SETTLE | Corner | spacing_error_ps | worst seed | sigma (ps) | out of reach | frequency and spacing runs | all runs | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| phases_ff_old | first, first | 3 ns | ff | 2.47 | 18 | 0.96 | 0 | 35, 37 | 108 | 926 |
| phases_ff_bias | first, sized for mismatch | 3 ns | ff | 3.11 | 29 | 1.01 | 0 | 33, 38 | 107 | 1265 |
| phases_tt_bias | first, sized for mismatch | 3 ns | tt | 2.91 | 21 | 0.91 | 0 | 38, 60 | 134 | 1590 |
| phases_ff | first, sized for mismatch | 3 ns | ff | 3.11 | 29 | 1.01 | 0 | 33, 38 | 107 | 1066 |
| phases_ff_settle | first, sized for mismatch | 0.8 ns | ff | 3.13 | 29 | 1.01 | 0 | 33, 38 | 107 | 813 |
| phases_tt | first, sized for mismatch | 0.8 ns | tt | 2.91 | 21 | 0.91 | 0 | 38, 47 | 121 | 815 |
| phases_ss2 | first, sized for mismatch | 0.8 ns | ss | none, the bench fails | | | 10 | 30, 27 | 93 | 425 |
| phases_ff_ring2 | second, sized for mismatch | 0.8 ns | ff | 1.63 | 10 | 0.61 | 0 | 33, 30 | 99 | 663 |
| phases_ff_ring2_settle | second, sized for mismatch | 0.3 ns | ff | 1.63 | 10 | 0.61 | 0 | 33, 30 | 99 | 774 |

The runs before phases_ff had no correction from the ring without mismatch. The two runs on the second ring give the same figures, and the shorter settle saves about 0.5 ns on each of 31 spacing runs, but the machine's load rose between them and the second run's CPU is the higher. In phases_ff_ring2_settle the time splits into about 83 s for the band table, 92 s for the probes, 200 s for 33 frequency runs and 235 s for 31 spacing runs, and the rest went to the failed operating points of seed 25. The second ring has not yet run at tt or ss in this bench. At ff with a 0.8 ns settle the time splits into about 88 s for the band table, 75 s for the probes, 211 s for 33 frequency runs and 418 s for 38 spacing runs. The earlier bench took 1200 to 1600 CPU-s a corner with its 3 ns settle.

- **Out of reach at ss.** At ss, 125 °C the first ring holds 4.0 GHz without mismatch only in its top band, 31, at 0.423 V, and 10 of the 30 seeds (1, 6, 8, 10, 11, 13, 17, 18, 21, 30) need 0.465 to 0.498 V in band 31, above the control range's 0.465 V. No band above 31 exists, so the bench names them and fails (`build/phases_ss` and `build/phases_ss2`, the same figures). This is the ring's range at ss on the present netlist, with junction areas, and it is not worked around in the bench.

## The first ring

These notes are the history of the first ring, whose keepers were a quarter of the drivers.

- A control mirror in every stage gave 4.3 ps on one seed at tt. Moving the control into one cell, ring_control, whose mismatch moves all five stages alike, and raising the phase buffers' pairs from 8 and 16 fins to 32 brought seeds 1 to 4 at tt to 2.63 ps worst and 1.07 ps sigma (probe decks, schematic). The shared gates cost about 15 % of the ring's speed, which larger control currents won back.
- The three-point tuning run was first read while the control nodes were still settling, and the spacing runs drifted by up to 1 % against its vctrl. The bench then corrected vctrl by the measured miss.
- At ff, -40 °C the operating point of two seeds failed ("timestep too small" at the bias cell's enable node). A failed run is repeated with the next nbias guess, and last with p0 alone held by `.ic`.
- The spacing run first settled 0.8 ns. A 12 ns copy of seed 24 at ff showed the halves still moving (worst spacing from 4.7 to 6.5 ps), because the quarter-size keepers took about 3 ns to pull them to their offset. The run then settled 3 ns, and the figure at ff went from 5.17 to 6.28 ps.
- Taking seed 24 at ff apart, group by group, put 4.28 ps of its 5.18 ps on the stages' drive legs and under 1 ps on each of ring_control, the phase buffers, the tap buffers, the other stage devices, the bias and the lane loads.

| Attempt | Change | Result |
|---|---|---|
| 1 | one shared control cell in place of a mirror in every stage | one seed at tt from 4.3 to 2.6 ps (probe decks, seeds 1 to 4) |
| 2 | phase buffers' pairs from 8 and 16 fins to 32 | seeds 1 to 4 at tt: 2.63 ps worst, 1.07 ps sigma (probe decks) |
| 3 | every drive leg and the control cell's diodes at twice the fins | 4.93 ps at tt, 1.72 ps without mismatch; not kept |
| design, 3 ns settle | attempts 1 and 2 | 3.07 ps at tt, 3.19 ps at ss, 6.28 ps at ff (seed 24), clean-clone CI run of commit 4fecd04 |

The settled spacings at ff alternated about 21 and 29 ps, so the offset between the two halves, held only by the keepers, set most of the figure. Stronger keepers were the next step, which the second ring takes.
