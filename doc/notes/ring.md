# Ring oscillator

The ring is five pseudo-differential stages connected straight, so each single-ended path passes five inverters and p(k+5) is the complement of p(k). A stage holds two inverters (inp to outp, inn to outn) and a pair of cross-coupled keepers of half their size, all on a shared pair of starved rails (nrail, prail). Pull-down legs set the stage current and the frequency. Fine legs, whose current vctrl sets across a resistor, pull down through a third pair of their own.

## Stage

| Group | Devices (one stage) | Role |
|---|---|---|
| Inverters | nmos_lvt 208 fins, pmos_lvt 312 fins, l=20n | signal path, their own load sets the node capacitance |
| Keepers | nmos_lvt 104 fins, pmos_lvt 156 fins, l=20n | hold the two halves in antiphase |
| Fine pair | nmos_lvt 132 fins, l=20n, on node fine | carries the fine current into the falling output |
| Biased legs | nmos_slvt l=40n on ngate, 10 fins in the base, 2 fins a unit, each band leg with an nmos_lvt switch in its source | current that follows the bias cell |
| Direct legs | nmos_lvt l=40n, 18 fins in the base (gate at vdd), 1 fin a unit (gate on the band bit) | current that rises when cold |
| Fine legs | nmos_lvt l=40n on vctrl, 10 fins and 8.5 kOhm a unit, 12 units in the base, each band's resistor to its biased leg's switched source | fine tuning, about a fifth of the frequency in every band |
| Pull-up legs | pmos_lvt l=40n band switches, 4 fins a unit, 12 units in the base (always on) | pull-up strength that follows the band |

Band legs are binary (1, 2, 4, 8 and 16 units) and switched in their sources, so every gate stays on its own node and no mux sits between a gate node and a leg. The fine legs are weighted and switched with the band legs, so the fine span stays near a fifth of the frequency in every band.

A rail of a starved inverter is tied to its low output through the on device most of the cycle, so a fine leg on nrail has almost no drain voltage and works as a triode conductance. On its own pair the fine node follows the falling output during each edge, and the fine legs work as degenerated current sources for most of the edge.

## Control

The biased legs' gates sit on nbias, the gate node of the constant-gm bias cell, which low-passes it. ring_control is one cell that holds a gate capacitor on this node (nmos_lvt l=200n, 2000 fins, 0.5 to 0.9 pF from ss to ff and about 1 nA of gate leakage), so that the charge that the five stages' rails couple into the leg gates stays inside the ring and off the route to the bias and the pumps. vctrl drives the fine legs' gates directly. No mirror or mux sits in either control path, so the control cell itself adds no noise (results below).

- We considered a ring-local RC filter on the leg gates and rejected it. An RC low enough to help at 1 MHz settles in tens of microseconds, while the ring has no preset input and the sequencer starts the band search 320 reference cycles after the bias. An RC fast enough for that carries the resistor's own noise at 1 MHz.
- The ring's sensitivity to nbias is 2.7 GHz/V at tt and 1.7 GHz/V at ss (against 12.5 GHz/V in the first ring), because the biased legs carry only part of the current.
- The gate capacitor adds about 0.7 pF to the bias cell's filter node.
- Frequency rises with vctrl. vctrl only drives gates, so it draws no DC current from the loop filter. The fine legs load it with about 2000 fins of gate (five stages).

## Bands and temperature

The bias current rises by about 75 % from -40 to 125 °C. On legs biased from it alone the ring at ss ran 21 % slower at -40 °C than at 125 °C at a fixed code, while the fine legs lose current when cold as their threshold rises. A direct leg, whose gate is the band bit, gains current when cold. The base holds more direct share than the band units, because the bands near 4.0 GHz at tt sit low in the set and the drift at tt needed it.

## Ports and phases

| Port | Direction | Use |
|---|---|---|
| inp, inn | in | previous stage's outp and outn |
| outp, outn | out | this stage's outputs, outp driven from inp |
| vctrl | in | fine tuning, 0.2 V to VDD - 0.2 V |
| ngate | in | gate node of the biased legs, nbias in the ring |
| band0..band4 | in | band code, static CMOS levels |

The ring itself (ring.sp) takes vctrl, band0..band4 and nbias, and holds ring_control and the five stages. nbias and vctrl each span the five stages and carry route_ring.

With a_k = outp and b_k = outn of stage k, the ring ports are named in the order of their rising edges, 25 ps apart at 4 GHz.

| p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 | p8 | p9 |
|---|---|---|---|---|---|---|---|---|---|
| a0 | b1 | a2 | b3 | a4 | b0 | a1 | b2 | a3 | b4 |

The ring bench checks this order on every run, because the frequency measurement rejects any rising edge that does not follow its predecessor in the list.

## Start-up

A deck that instantiates the ring should set `.ic v(p0)=VDD ... v(p4)=VDD v(p5)=0 ... v(p9)=0` on the nets of the ring ports, without uic. The other nodes are left to the operating point. The ring then starts from the same state in every run and oscillates from the first cycle.

## Testbench

Each ring node drives one tap_buffer and one phase_buffer, and every phase_buffer drives a lane_load. The ring and its bias have their own supply source, and the buffers and the lane loads have theirs.

- One 2.15 ns transient per band steps vctrl through five points (0.55 ns for the first, which includes the start, and 0.4 ns for the others). The frequency is fitted to the rising edges of all ten phases from 0.12 ns after each step to its end (from 0.25 ns in the first). A band that does not oscillate fails the run.
- The temperature check runs the bands near 4.0 GHz at -40 and 125 °C and widens the set until the bands that the search may keep at either end are bounded by bands it cannot keep.
- One run at the 4.0 GHz band and its vctrl gives the power over whole periods of p0 from 0.6 to 1.2 ns. A current of 100 uA then flows into p0 alone for 125 ps (12.5 fC), which pushes the halves a few picoseconds out of antiphase.
- half_settle_cycles is the time constant of that offset. For each pair (p(k), p(k+5)) and each edge direction, the offset is p(k+5)'s crossing less p(k)'s crossing half a period before and less T/2. Each pair's offset before the kick is its baseline. After the kick the excess over the baseline is fitted by one exponential until a whole cycle of edges stays under 0.1 ps, which lies above the error of crossings interpolated on the 2 ps step.
- A 2 ps maximum step gave frequencies within 0.2 % of a 1 ps step. The windows of the first ring's bench (3.5 ns a band) and of this one gave the same curves to 0.0001 GHz on bands 14 and 31 at ss.
- A corner takes about 42 runs and 480 to 550 CPU seconds (was 1000 to 1250).

## Results

Schematic, ring bench (`signoff sim signoff/krasp.toml ring --corner C --out build/ring_C`, and ring_wire2x with `--out build/ring2x_ss`).

| Figure | tt | ss | ff | ss, wires doubled |
|---|---|---|---|---|
| fmin_ghz | 2.70 | 2.23 | 3.32 | 2.13 |
| fmax_ghz | 7.74 | 5.80 | 10.21 | 5.53 |
| overlap_min_pct | 83.8 | 79.0 | 87.4 | 79.6 |
| drift_margin_pct | 32.9 | 35.3 | 22.0 | 28.3 |
| max_step_pct | 5.16 | 4.80 | 5.21 | 4.76 |
| fine_span_min_pct | 22.5 | 18.05 | 27.1 | 17.94 |
| band_4ghz | 6 | 14 | 1 | 16 |
| vctrl_4ghz_v | 0.363 | 0.336 | 0.376 | 0.334 |
| kvco_ghz_per_v | 5.19 | 3.79 | 6.58 | 3.70 |
| ring_power_mw | 1.93 | 1.65 | 2.36 | 1.72 |
| half_settle_cycles | 0.26 | 0.23 | 0.24 | 0.22 |
| CPU seconds | 478 | 546 | 467 | 490 |

The power includes the bias cell, which shares the ring's supply in the testbench. CPU seconds are user and system time of the whole bench on an otherwise shared machine.

With doubled wires the top band at ss reaches 5.53 GHz (row ring_top_wire2x, at least 4.8 GHz), and the smallest fine span drops to 17.94 %, under the 18 % that the ring bench holds at 1x wires.

## Noise of the control path

We estimated the control path at the 4.0 GHz band and its vctrl, schematic, with probe decks of the ring bench's circuit. df/dV of nbias and of vctrl comes from a 10 mV step of each node with everything else held. The noise of nbias comes from .noise of the ring with one half held high, and each stage's pull-down noise from .noise of one stage whose falling output is held at mid-supply, referred to vctrl through the fine legs' gain and taken as five independent stages. Each line is 10·log10((K·Vn)² / (2·fm²)) at fm = 1 MHz.

| Line at 1 MHz (dBc/Hz) | tt | ss |
|---|---|---|
| K_nbias, K_vctrl (GHz/V) | 2.72, 4.96 | 1.74, 3.96 |
| ring_control on nbias | -135.0 | -135.6 |
| fine legs and their resistors | -105.6 | -106.6 |
| biased legs and switches | -101.0 | -101.7 |
| direct legs | -91.9 | -95.0 |
| stage inverters and keepers (pull-down side) | -120.3 | -116.2 |
| bias cell now in the tree, through K_nbias | -88.1 | -92.8 |

The control cell's own line is far under -95 dBc/Hz. The direct legs, whose gates sit at the supply, are the largest of the stage's pull-down devices. The estimate leaves out the pull-up side and the cycle's other bias points, so the model bench's split is the figure to use. The bias cell in the tree today (8 kOhm and 20 pF) puts 19 to 21 nV/rtHz on nbias at 1 MHz, which the bias cell being rebuilt is to remove.

## Design notes

- **Fine legs in triode.** With the fine legs on nrail, their drain sat at the low output's level (about 0.1 V) for most of the cycle, and the resistor did not set their current. The top band spanned 7 % at ss and 30 % at ff (probe decks, schematic). The fine legs now pull down through their own pair, whose node follows the falling output during each edge. A capacitor on that node tied it to the low output and the fine span did not grow, so there is none.
- **Pull-up fine legs.** A V-to-I in ring_control feeding pmos fine legs moved the frequency by under 1 % over the control range, because the band switches make the pull-up strong and the pull-down sets the delay (probe decks, schematic).
- **Drift.** With the pull-down legs biased from nbias alone, band 16 at ss ran 21 % slower at -40 °C than at 125 °C at mid-supply, and band 5 at tt 8 % slower, so drift_margin_pct was -1.5 % at tt (ring bench, schematic). slvt biased legs beside lvt direct legs, with the base weighted to the direct side, brought both within 2 % (probe decks) and the margin to 33 % at tt.
- **Lowest band at ff.** The direct legs raised band 0 at 0.2 V at ff to 4.09 GHz against the 3.6 GHz row. Weaker pull-up switches (4 fins a unit for 6) and inverters 10 % wider brought it to 3.32 GHz in probe decks.
- **Fine span at ss.** The top band's fine span is the smallest at ss, 17.3 % with 10 kOhm a unit (ring bench, schematic), and 18.05 % with 8.5 kOhm. The margin is thin, and a larger fine current raises K_VCO at the other corners.
- **Half offset floor.** With the 2 ps step the crossings carry an interpolation error near 0.02 ps, which moves between pairs after a kick. A 0.02 ps threshold never saw the halves return, so the fit stops at 0.1 ps.
- **Supply after the search.** ring_drift holds the kept band across -40 to 125 °C at the supply of the search, not across the supply. At ss, 125 °C band 14, which the search keeps at 0.665 V (4.0 GHz at 0.337 V), reaches down only to 4.007 GHz at 0.735 V with vctrl at 0.2 V (3.607 GHz at 0.665 V), and band 15, which the search may also keep, only to 4.095 GHz: the ring runs faster with the supply by about as much in per cent as the supply (ring bench at ss and at ss, 125 °C, 0.735 V with the passives at 1.2, `signoff sim` of the ring alone at those two corners, run `build/supply` on commit 8e7687d, schematic, outside CI). Not mended in the circuit: the datasheet states that the search assumes a steady supply, and lock returns through FALLBACK and a new search after four bad windows, or through CTRL.restart.

## Open

- At ff, 4.0 GHz falls in band 1, and the lowest band reaches 3.32 GHz against the 3.6 GHz row, so the band set has little room below 4.0 GHz at ff, -40 °C.
- The top band's fine span at ss is 18.05 %, a thin margin over the plan's 18 %.

- K_VCO at 4.0 GHz is 3.8 to 6.6 GHz/V, above the plan's 2 to 3 GHz/V, and the tuning curves are convex. A fine leg's current follows vctrl less its threshold, which moves by about 0.1 V from -40 to 125 °C against a control range of 0.27 to 0.34 V, and at ff, -40 °C the fine legs run weakly on until mid-supply. A level shift of vctrl or a pair of complementary fine legs would linearise the curve.
- The fine legs' current is set by the resistor only while they have drain voltage during an edge, so K_VCO does not follow 1/R as closely as planned.
- ring_control's gate capacitor leaks about 1 nA, which flows through the bias cell's 1.6 MOhm filter resistor once the fast charge is off, so nbias settles about 1.6 mV under the bias cell's own operating point at tt (loop bench's power-up runs, schematic). With the ring's 2.7 GHz/V from nbias that is about 0.1 % of frequency, which the fine tuning takes up. The leak grows with temperature, and it has not been measured at 125 °C.
