# Ring oscillator

The ring is five pseudo-differential stages connected straight, so each single-ended path passes five inverters and p(k+5) is the complement of p(k). A stage holds two inverters (inp to outp, inn to outn) and a pair of cross-coupled keepers, all on a shared pair of starved rails (nrail, prail). The rails are fed by drive legs of nmos_lvt and pmos_lvt at l=40n, so the legs set the stage current and the frequency, and their flicker noise stays low.

## Control current

One control cell, ring_control, builds the leg gate voltages of all five stages. Three currents are summed into a pmos diode (pgate) and mirrored once more into an nmos diode (ngate); both nodes run to every stage, where the band muxes pass them to the legs. A mirror in every stage, as in the first ring, put each stage's own mismatch into its delay and so into the phase spacing (see the phases notes).

| Share | Device | Typical current | Temperature slope |
|---|---|---|---|
| bias mirror | nmos_rvt on nbias | about 100 uA | that of the constant-gm bias, about +75 % from -40 to 125 °C |
| bias follower | nmos_slvt on nbias over 2.46 kOhm | about 100 uA | small |
| fine tuning | nmos_slvt on vctrl over 1.54 kOhm | 0 to 160 uA over the control range | small |

The cell's devices are five stages' worth scaled by 1.3: with the gates shared, each stage's rails couple into the gates of the others, and the ring lost about 15 % of its frequency at a fixed code until the currents were raised.

Both diodes are rvt and run near 1.3 uA per fin, while the legs are lvt. The two bias shares set the frequency drift at fixed codes, and their split was chosen for a drift near zero at tt.

- Frequency rises with vctrl. vctrl only drives gates, so it draws no DC current from the loop filter.
- We run the diodes at 30 uA and more because the rails couple into the leg gates. At 10 uA the leg gates rippled by 30 mV at the ring frequency and took several hundred picoseconds to follow a vctrl step.

## Bands

A fixed base leg of 24 units and binary legs of 1, 2, 4, 8 and 16 units are switched by band[4:0] (5 nmos and 8 pmos fins a unit). Each switched leg has its gate muxed between the diode voltage and its own rail, so no switch sits in series with the legs. The frequency rises a little faster than the leg current in the low bands, so the base is larger than the 16.7 units of an equal-step plan. This kept every step under 6 % with a control mirror in every stage. With the shared control cell the largest step is 5.7 to 8.3 % (results below), while neighbouring bands still overlap by 67 % or more, and the bands span 2.2 times (ss) to 2.4 times (ff) at mid-supply (the phases bench's band tables at mid-supply in the CI run, schematic).

## Ports and phases

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | previous stage's outp and outn |
| outp, outn | out | this stage's outputs, outp driven from inp |
| ngate, pgate | in | leg gate voltages from ring_control |
| band0..band4 | in | band code, static CMOS levels |

The ring itself (ring.sp) takes vctrl (fine tuning, 0.2 V to VDD - 0.2 V), band0..band4 and nbias (bias gate node of the constant-gm reference), and holds ring_control and the five stages.

With a_k = outp and b_k = outn of stage k, the ring ports are named in the order of their rising edges, 25 ps apart at 4 GHz.

| p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 |
|---|---|---|---|---|---|---|---|---|---|
| a0 | b1 | a2 | b3 | a4 | b0 | a1 | b2 | a3 | b4 |

The ring bench checks this order on every run, because the frequency measurement rejects any rising edge that does not follow its predecessor in the list.

## Start-up

A deck that instantiates the ring should set `.ic v(p0)=VDD ... v(p4)=VDD v(p5)=0 ... v(p9)=0` on the nets of the ring ports, without uic. The other nodes are left to the operating point. The ring then starts from the same state in every run and oscillates from the first cycle.

## Testbench

Each ring node drives one tap_buffer and one phase_buffer, and every phase_buffer drives a lane_load. The ring and its bias have their own supply source, and the buffers and the lane loads have theirs.

- One 3.5 ns transient per band steps vctrl through five points (0.9 ns for the first, which includes the start, and 0.65 ns for the others). The frequency is fitted to the rising edges of all ten phases from 0.25 ns after each step to its end (from 0.45 ns in the first). A band that does not oscillate fails the run.
- The temperature check runs the bands near 4.0 GHz at -40 and 125 °C and widens the set until the bands that the search may keep at either end are bounded by bands it cannot keep.
- The power is read in a separate run at the 4.0 GHz band and vctrl over whole periods of p0.
- A 2 ps maximum step gave frequencies within 0.2 % of a 1 ps step.
- A run takes 20 to 30 s, so a corner needs about 45 runs and 15 to 20 CPU minutes, well over the 5 minutes planned for it.
- **Time-out.** The clean-clone run of the commit before the shared control failed its spec check after 3987 s; the part of its output that was kept does not name the row. In the run before it the ring bench took 20 to 23 minutes a corner against signoff's default time-out of 30 minutes, which is the likely cause, so ring and ring_wire2x now have `minutes = 60`. In the clean-clone runs of the README, where signoff ran eight bench corners at a time, a ring corner took 461 to 637 s.

## Results

Schematic, ring bench, from the clean-clone CI run of the README (`signoff run signoff/krasp.toml`), with the shared control cell.

| Figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 1.97 | 1.95 | 2.17 |
| fmax_ghz | 6.03 | 4.99 | 7.24 |
| overlap_min_pct | 73.6 | 67.6 | 76.9 |
| drift_margin_pct | 32.8 | 38.9 | 19.3 |
| max_step_pct | 7.35 | 5.69 | 8.34 |
| fine_span_min_pct | 21.3 | 13.8 | 25.3 |
| band_4ghz | 15 | 21 | 10 |
| vctrl_4ghz_v | 0.371 | 0.333 | 0.364 |
| kvco_ghz_per_v | 3.36 | 2.30 | 4.26 |
| ring_power_mw | 2.25 | 1.90 | 2.76 |

The power includes the bias cell, which shares the ring's supply in the testbench.

With every wire load doubled (bench ring_wire2x in the same CI run, schematic) the ring still meets its rows at every corner: fmin 1.97, 1.95 and 2.17 GHz, fmax 5.99, 4.96 and 7.21 GHz, overlap 74.2, 68.3 and 77.3 %, drift margin 19.4, 34.4 and 20.2 % (tt, ss, ff), and 4.0 GHz stays in bands 15, 21 and 10. `doc/margins.md` sets them beside the 1x figures.

## Design notes

- Inverters at l=40n limited the top bands. With legs that differed by 2.8 times the frequency moved only 1.4 times (probe decks at tt, schematic), because the inverters and not the legs set the delay. We moved the inverters and keepers to l=20n and let the legs starve the stage.
- Decoupling capacitors on the starved rails made the span worse (1.75 times, probe decks at tt, schematic), because the stage then runs from a stiff rail whose voltage rises with current. We removed them.
- With a 17-unit base the first band steps were 7.4 % at tt (ring bench, schematic). The ring is starved hardest in the low bands, where its frequency rises faster than the leg current. A 24-unit base brought the largest step to 4.8 % at tt and 5.1 % at ff.
- The fine span shrinks when hot, because the vctrl share has almost no temperature slope while the bias mirror rises by about 75 % from -40 to 125 °C. With the whole bias share from the mirror, band 16 at tt spanned 24 % at -40 °C and 14.5 % at 125 °C, and the frequency rose 3.3 % from cold to hot (probe decks of the ring bench's circuit, schematic). A follower of nbias has a much smaller slope, so we moved half of the bias share into one. The hot span rose to 16.6 % and the drift became -1.5 %. A follower alone gave -7 % of drift, and lvt diodes gave +14 to +22 %.
- The fine span is still short of 18 % at ss, where the ring runs at 125 °C with 20 % more resistance in the tuning follower (14.0 %, ring bench, ss, schematic). A larger vctrl share would raise K_VCO at ff above its present 3.8 GHz/V, so the span needs a vctrl share that follows the bias slope. This is open.
- The operating point of the ring bench fails now and then at ff (-40 °C), with NaN in every node. It struck one band out of 32, and which band it was moved with every change of the netlist or of the nodeset. Neither gmin nor nodesets on the leg gates fixed it for every band. A different guess for nbias (`.nodeset v(nbias)=...`, 0.38 V first, then 0.36, 0.40 and 0.34 V) converged, so the bench repeats a failed run with the next guess. The loop deck may meet the same failure.
