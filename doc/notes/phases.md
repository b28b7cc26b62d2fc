# Phase spacing under mismatch

The ten phases reach the lanes through a tap buffer (to the sampler and divider) and a phase buffer (to the lane's interpolators, 200 um of route and four inputs) on every ring node. With no trim, the spacing of the buffered phases carries the mismatch of the ring stages, the ring's control, and the phase buffers.

## Bench

The phases bench (`krasp/benches/phases.py`) runs the bias cell, the ring, all ten tap and phase buffers and ten full lane loads (`benches/lane_load.sp`, four interpolator inputs each) over 30 seeds, 1 to 30. Every transistor of every instance gets its own `delvtrand`, drawn at sigma = 25 mV / sqrt(nfin) by numpy's default generator seeded by the seed number (`krasp/mismatch.py` makes a copy of each subcircuit per instance).

- The bias cell's mismatch moves the ring by up to about 15 %, so each seed has its own band. The bench measures the seed's ring in the band that holds 4.0 GHz without mismatch, scales the band table of the ring without mismatch by that ratio, and keeps the band nearest 4.0 GHz at vctrl = VDD/2, as the sequencer's band search does.
- A three-point tuning run (VDD/2 and 0.1 V either side) in that band gives vctrl for 4.0 GHz; the spacing run then holds vctrl fixed, and vctrl is corrected along the band's slope until the ring is within 0.2 % of 4.0 GHz (0.05 ps on a spacing), at most three runs.
- The spacing run settles 3 ns and measures four cycles. The spacings are those of adjacent rising edges of the phase buffers' outputs at VDD/2, ph0 to ph1, ..., ph9 to the next ph0. A missing, extra or swapped edge fails the run (`krasp/phasemeas.py`).
- spacing_error_ps is the largest deviation of any spacing from 25 ps over all seeds. The mean and sigma are those of the seeds' spacings, each averaged over its four cycles. The duty-cycle error is the largest of any buffered phase's high time over its period, less 50 %.

## Design notes

- The first ring built its leg gate voltages in every stage, from a mirror of nbias and the vctrl follower. One seed alone gave 4.3 ps of spacing error at tt (probe decks of the phases circuit at tt, schematic). Applying the mismatch to one group of devices at a time showed the stage's own control mirror at about 2.5 ps rms a spacing, the phase buffers' 8-fin input pair at about 1 ps, the drive legs at 0.7 ps, and the bias cell at nothing on the spacing (up to 10 % on the frequency). A stage's control mirror sets its current, and so its delay, directly. We moved the control into one cell, ring_control, whose mismatch moves all five stages alike.
- With the gates shared, each stage's rail switching couples into the gates of the other four through the legs' gate capacitance. At a fixed code the ring lost about 15 % of its frequency (band 13 at 0.35 V at tt: 4.01 GHz before, 3.42 GHz after, probe decks, schematic). Raising the control currents 1.3 times won back most of it (3.90 GHz); the 32-fin phase buffers then took it to 3.75 GHz, and the band search moves 4.0 GHz up by two bands at tt.
- The phase buffers' input and output pairs went from 8 and 16 fins to 32 fins each. With the shared control, seeds 1 to 4 at tt gave 2.63 ps worst and 1.07 ps sigma a spacing (probe decks, schematic). The drive legs then set most of it (seed 4: legs 1.9 ps, phase buffers 0.9 ps, stage inverters 0.6 ps).
- A spacing run of a seed first drifted by up to 1 % against the tuning run's vctrl, because the three-point run was read while the control nodes were still settling. The bench reads the tuning points after 0.35 ns (0.45 ns for the first) and corrects vctrl by the measured miss, which brings every seed within 0.2 % in one or two runs.

- **Spacing read before the ring had settled.** The spacing run first settled 0.8 ns. A 12 ns copy of seed 24's spacing deck at ff showed the ring still moving then: its period went from 249.6 ps in the first window to 252.4 ps from 3 ns on, and the worst spacing error from 4.7 to 6.5 ps. The settled spacings alternate, about 21 ps and 29 ps, so the two single-ended halves of the ring (p0, p6, p2, p8, p4 and p5, p1, p7, p3, p9) run about 4 ps out of their nominal offset, and at ff the keepers take about 3 ns to pull them there from the bench's start. Seed 29's decks at tt and ss moved by less than 0.1 ps over the same 12 ns. The spacing run now settles 3 ns, and the figure at ff went from 5.17 to 6.28 ps (`signoff sim signoff/krasp.toml phases --corner ff`, run `build/work/phases_ff3`, schematic).

- **Operating point at ff.** At ff, -40 °C the operating point of two seeds' decks failed ("timestep too small" at the bias cell's enable node), seed 4 at the first nbias guess and seed 29 at all four. Held by `.ic`, the ten phases fight the inverters during the operating point; with p0 alone held, seed 29's deck converged and the ring started. A failed run is repeated with the next nbias guess, and last with p0 alone held.

## Attempts on the spacing

Row phase_spacing asks for at most 4 ps. The attempts so far, each on the schematic:

| Attempt | Change | Result |
|---|---|---|
| 1 | one shared control cell in place of a mirror in every stage | one seed at tt from 4.3 to 2.6 ps (probe decks, seeds 1 to 4) |
| 2 | phase buffers' pairs from 8 and 16 fins to 32 | seeds 1 to 4 at tt: 2.63 ps worst, 1.07 ps sigma (probe decks) |
| design | both | 2.97 ps at tt, 3.20 ps at ss, 5.17 ps at ff (30 seeds; `build/work/phases_tt`, `build/work/phases_ssff`, `build/work/phases_ff2`) |
| 3 | every drive leg and the control cell's three diodes at twice the fins, for the same leg current at half the density | 4.93 ps at tt (seed 8), sigma 1.98 ps, and 1.72 ps without mismatch (phases bench at tt on a copy of the netlist); not kept |
| design, 3 ns settle | both, read after the ring has settled | 6.28 ps at ff (seed 24), sigma 2.21 ps (`build/work/phases_ff3`) |

At ff the sigma of the spacings is 1.62 ps against 1.06 ps at tt and 1.07 ps at ss, and three seeds exceed 4 ps (seed 24: 5.17 ps, seed 26: 4.43 ps, seed 5: 4.37 ps). These runs, and the ones below, read the spacings after 0.8 ns, before the ring's halves had settled at ff. At ff the worst seed was then taken apart (seed 24, band 8, vctrl 0.3825 V, one spacing run a group on the CI run's netlist, probe decks, schematic): the mismatch was kept on one group of devices at a time, with the same draws as the full seed, and each spacing measured against the run's own mean spacing.

| Mismatch kept on | worst deviation (ps) | sigma of the ten spacings (ps) |
|---|---|---|
| every device | 5.18 | 2.66 |
| the stages' drive legs (base and binary legs) | 4.28 | 2.43 |
| ring_control | 0.92 | 0.79 |
| phase buffers | 0.83 | 0.43 |
| tap buffers | 0.65 | 0.62 |
| the stages' other devices (inverters, keepers, band muxes) | 0.51 | 0.27 |
| bias cell and lane loads | 0.47 | 0.44 |

Without any mismatch the spacings alternate by about ±0.44 ps between the a and b sides of the stages, which the rows for the tap buffers and the bias show alone. The drive legs set the figure at ff, not a buffer, so sizing the buffers would not meet the row. The legs are 120 to 190 fins of lvt at l=40n per stage in these bands, so their threshold spread is only about 2 mV; our reading, not yet checked by an operating-point run, is that at ff, -40 °C they carry the stage current at low overdrive, where the current follows the threshold most steeply. The third attempt doubled the legs' fins (and the control diodes', so that the leg current stays) to cut their threshold spread by the square root of two. It made the spacing worse at tt: the ring ran 20 to 30 % faster at a given band, held 4.0 GHz in bands 2 to 12, and showed 1.72 ps of spacing error with no mismatch at all, which reads as the doubled gate capacitance on the shared ngate and pgate nodes coupling the stages more strongly. The row stands in `signoff/pending` after three recorded attempts, with 6.28 ps at ff read after the 3 ns settle, the best figure of the design as kept. In the README's CI run 8 of the 30 seeds exceed 4 ps at ff, and none at tt or ss. The settled spacings at ff alternate between the ring's two halves, so the offset between the halves, which only the keepers hold, sets most of the figure. Stronger coupling between the halves (larger keepers) is the next step to try, ahead of raising the legs' overdrive.

## Results

Schematic, phases bench in the clean-clone CI run of the README (`signoff run signoff/krasp.toml`, commit 4fecd04, 3 ns settle): spacing error 3.07 ps at tt (seed 29), 3.19 ps at ss (seed 29) and 6.28 ps at ff (seed 24), sigma 1.10, 1.06 and 2.21 ps, duty-cycle error at most 1.07, 3.30 and 2.75 %. The README holds the whole table. The range of bands over the seeds is wide: at ss one seed needed band 31, the top of the range, because the bias cell's mismatch moves the ring by up to about 15 %.
