# Sub-sampling detector

The detector turns the ring's phase at each reference edge into a charge on vctrl. The reference buffer squares up ref_in. A bootstrapped track-and-hold samples the tap-buffered p0 and p5 on the rising edge of ref and holds the difference for the 2 ns high phase. A pulse generator opens a fixed window inside the hold phase, and the gm_pump converts the held difference into a current during that window.

In lock the reference edge sits on the rising crossing of p0, so the held difference is zero. A ring that lags the reference leaves p0 below p5 at the sampling instant, the held difference is negative, and the pump sources current into vctrl.

## Blocks

| Block | Ports | Design |
|---|---|---|
| ref_buffer | ref_in ref refb vdd vss | Four inverters to ref (2, 4, 4 and 8 fins). refb branches off after the second stage through an always-on pass gate and one 8-fin inverter, so it lines up with ref within about 2.5 ps |
| sampler | ref refb inp inn hold_p hold_n vdd vss | One bootstrapped nmos switch (4 fins) per side into 2 fF. An 8 fF boot capacitor is charged to vdd while ref is high and placed across the switch's gate and source while ref is low. A cascoded pull-down turns the gate off on the rising edge of ref |
| pulse_gen | ref pulse vdd vss | Two weak pull-downs (nmos_rvt l=40n, 1 fin) into 12 fF each set the launch delay, a third into 18 fF sets the width, and a NOR forms start and not stop |
| gm_pump | hold_p hold_n pulse ss_en nudge vctrl nbias vdd vss | pmos_lvt pair with 2 uA tails and a 415 kOhm degeneration resistor. A 2-fin nmos_slvt follower from vdd onto each source, gated by the opposite hold node, feeds the conducting side far from lock. The two drain currents are mirrored through 2-fin nmos_slvt diodes to a pmos source and an nmos sink on vctrl. Series switches at the mirror drains pass them while pulse and ss_en are both high, and each drain rests at its rail while the pump is off. While nudge and ss_en are high, a 1-fin pmos mirror of 2 uA from nbias sources about 110 nA into vctrl |

The tap buffer's second stage was cut from 4 to 2 fins to slow the edge that the sampler sees. With 4 fins the tap difference crossed zero at 120 to 190 mV/ps in a tt probe of the schematic sampler testbench, far above the 40 mV/ps we aim for.

## Gain over corners

The held slope K_SS follows the tap edge rate, so it falls at ss and rises at ff. The pulse width comes from gate delays and moves the other way. Their product, which sets the pump's gain, stays within 8% of its tt value over the corners (0.92 at ss and 1.02 at ff with the ring's edges). The degeneration resistor scales with res_scale, as the loop filter resistor does, so gm times R1 does not move with the passive spread either.

## Loop interface

- The lock point lies sample_offset_ps after the rising 50% crossing of ref_in, measured at p0 before its tap buffer.
- The pump sources into vctrl when the held p0 - p5 is negative (pump_sign = +1).
- ss_en low turns the pump off. Only nbias is needed.
- No initial condition is needed. The boot capacitors (top_p, top_n near vdd, bot_p, bot_n near 0 during hold) are recharged in every hold phase, and the first reference edge of a run charges them.
- The held common mode sits near 0.25 V at lock rather than at mid-supply. The pump uses a pmos pair for that reason.

## Testbenches

Both testbenches drive ref_in through 1 kOhm with a 50 ps PWL edge. Every reference edge in a run sees its own ring delay. The ring's phase steps between windows fall in the track phase, 1.5 ns before the next sampling edge, and the first edge of each run is discarded because it charges the boot capacitors.

### Ring edges

The taps are driven with the ring's own waveform at the corner, never with a fixed trapezoid, because K_SS, the linear range and the lock point all follow the edge that the tap buffers see.

- Each testbench first runs the ring bench's deck (ring, bias, tap and phase buffers, lane loads) for 2 ns at band 16 with vctrl at mid-supply, one thread, 2 ps steps. The cycles of p0 and p5 after 0.8 ns are averaged on a grid of 250 phase points, aligned on p0's rising crossing of vdd/2.
- The cycle is then stretched or shrunk to 4.0 GHz. A ring's edges do not follow its period exactly: at tt the 10-90 % rise, scaled to 4.0 GHz, read 60.4, 59.5 and 58.5 ps from bands 16, 24 and 31 (3.44, 4.07 and 4.55 GHz). When band 16 is more than 10 % off 4.0 GHz, a second run 8 codes towards it follows, and the two cycles are interpolated linearly in frequency to 4.0 GHz. Interpolating bands 16 and 24 gave 59.57 ps at tt and bands 24 and 31 gave 59.61 ps.
- p0 and p5 are driven through 50 Ohm each, so the tap buffer sees the ring's edge. The measured waveform already carries the route and the ring's own loads. p5 is the ring's measured p5, so any difference between p0's rise and p5's fall is kept.
- The sources are behavioural, reading a table of the cycle (kept within 1 mV of the measured one) against a cycle count. The count is a PWL source with one point per ring rise, so a delay step between windows stretches one cycle. The testbench prints the rise it used as ring_edge_ps, with ring_fall_ps, ring_swing_v and ring_run_ghz (the run nearest 4.0 GHz).
- The model's detector fit measures the edge in the same way, once per corner, before its two detector runs.

### Figures

- sampler sweeps the ring delay from -45 to +75 ps (2.5 ps steps from -5 to +35 ps) in two runs. The held difference is read 1.95 ns after each ref_in edge. K_SS is the least-squares slope within 5 ps of the zero, and the linear range is the nearer distance from the zero at which the held value leaves that line by 20%. Droop is the change from 0.1 ns after the sampling instant to the late reading, for edges within 10 ps of the zero.
- gm_pump runs the whole detector with the real bias cell into a vctrl source at 0.2 V, vdd/2 and vdd - 0.2 V. The charge into vctrl is integrated over one reference period starting 0.25 ns before each edge. K_d is the slope of that charge against ring delay near the held zero, and the net and returning charges are interpolated at the held zero.
- gm_pump adds one ring delay on each side, -50 and +75 ps, about a quarter ring period from the lock point, where the held difference is flattest. Each must lie at least 45 ps from the measured zero. sat_charge_fc is the smaller of the charge sourced with the ring late and the charge sunk with it early, the worst of the three vctrl levels. A side pumped the wrong way counts negative. The two points cost about 13 % more CPU time than the sweep alone.
- gm_pump then reads the delays 7.5, 15 and 22.5 ps again with nudge high, after one spare edge in which nudge rises, and prints the added charge at the held zero as `nudge_charge_fc` (Helper path note, section gm_pump nudge). nudge comes through 1 kOhm.
- The model's detector fit reads the held difference and the pump's charge round the whole ring period, 32 delays in two runs, with K_SS and K_d from the 21 within 80 ps of the guess. The held difference repeats with its sign changed half a period on, but it is not symmetric about its peak: with the ring late it saturates within 24 ps of the lock point, with the ring early it creeps for about 100 ps (model bench at tt, `build/model_tt`, schematic). The model therefore interpolates the fitted curve over the period instead of mirroring it (Model fit note, section Detector curves over the ring period).
- Decks with the pump add `.options rshunt=1e10` (100 pS on every node) to the header's 1 pS. This only aids the operating point (see the design notes). At tt it moved K_d by 0.02 % and the net charge by 0.3 % (gm_pump testbench, schematic, band 16 edge alone). In the sampler deck it moved K_SS by 0.004 % but raised the droop from 0.008 to 0.053 mV, because the hold nodes then leak. The sampler bench therefore runs without it.

## Results

Schematic, with the taps driven by the ring's measured edge, `signoff sim signoff/krasp.toml sampler --corner C --out build/sampler_C` and `signoff sim signoff/krasp.toml gm_pump --corner tt --out build/gm_pump_tt`. The old columns are the same testbenches on the same netlist with the 30 ps trapezoid through 1 kOhm (runs sampler_old_C and gm_pump_old_tt).

| Figure | tt | ss | ff | tt, old | ss, old | ff, old |
|---|---|---|---|---|---|---|
| ring_edge_ps | 59.6 | 60.8 | 58.5 | | | |
| ring_fall_ps | 60.7 | 57.7 | 64.6 | | | |
| ring_swing_v | 0.737 | 0.692 | 0.778 | | | |
| ring_run_ghz | 4.07 | 3.44 | 4.17 | | | |
| kss_mv_per_ps | 28.4 | 15.4 | 51.8 | 27.4 | 15.3 | 50.0 |
| kss_v_per_rad | 1.13 | 0.61 | 2.06 | 1.09 | 0.61 | 1.99 |
| linear_range_ps | 16.0 | 26.6 | 9.3 | 17.5 | 26.5 | 10.0 |
| sample_offset_ps | 13.3 | 14.1 | 13.4 | 15.0 | 16.9 | 14.1 |
| droop_mv | 0.008 | 0.040 | 0.021 | 0.006 | 0.044 | 0.016 |
| pulse_delay_ps | 480 | 799 | 277 | 479 | 796 | 276 |
| pulse_width_ps | 297 | 504 | 166 | 297 | 504 | 166 |
| ref_edge_ps | 6.2 | 9.2 | 4.4 | 6.2 | 9.2 | 4.4 |
| kd_ua_per_rad | 0.580 | | | 0.564 | | |
| pump_sign | +1 | | | +1 | | |
| net_charge_fc | +0.092 | | | +0.092 | | |
| returning_charge_fc | 0.078 | | | 0.080 | | |
| kd_spread_pct | 3.7 | | | 3.9 | | |
| power_uw | 25.1 | | | 24.9 | | |

The gm_pump rows above are those of the 240 kOhm pump. The present pump's figures are under Saturated charge below.

The ring's edge (10-90 %) is about two and a half times slower than the old trapezoid's 24 ps, but the tap buffer squares it up, so K_SS moved by only 1 to 4 % and K_d at tt by 2.9 %. The lock point moved earlier by 0.7 to 2.8 ps and the linear range at ff fell from 10.0 to 9.3 ps. The ring in these runs is the present one, whose band 16 ran at 3.44 GHz at tt and 2.96 GHz at ss, so the interpolation above was used at tt and ss. At ss no band reaches 4.0 GHz at mid-supply (band 31 ran at 3.81 GHz), and the edge there is extrapolated from bands 16 and 24.

The CPU time of a sampler run rose from 103 to 112 s to 128 to 132 s, and gm_pump at tt from 245 to 261 s (user and system, /usr/bin/time around signoff sim). Each ring run takes 8 to 11 s, and the behavioural sources cost about 15 % more than the PWL trapezoids did.

## Saturated charge

The plan asks the gm_pump for at least 1 fC a reference cycle when the held difference lies far beyond the linear range, at every corner and crossing, so that a pull-in from beside the sampler's wrong-slope point with 0.25 fC of leak cannot slip. The 360 kOhm pump gave -0.66 and +0.70 fC at tt, -1.05 and +1.07 fC at ss and -0.39 and +0.46 fC at ff (ends of the model's fitted charge curve), and the gm_pump testbench at tt gave 0.58 fC (sourced, vctrl at vdd - 0.2 V).

Two limits held it there.

- The pair ran out of room. Far from lock the held difference is about ±0.65 V at tt. The source of the side that turns off rises to vdd, so its tail leaves saturation, and the conducting device's drain sits on its rvt mirror diode (0.39 V at tt), so that device falls into triode. A DC probe of the pump alone gave 2.4 uA far from lock at tt and 2.8 uA at ff.
- A linear pump would not reach 1 fC either. The charge per volt of held difference at lock, times the held plateau, is only about 0.95 fC at tt and 0.75 fC at ff, so the pump must give more per volt far from lock than near it without moving K_d.

We added a 2-fin nmos_slvt follower from vdd onto each source of the pair, its gate on the opposite hold node. Near lock its gate sits about 0.2 V below its source, so it is off and K_d is the pair's. Once the held difference passes about half a volt (its own Vgs plus the pair's Vsg) it feeds the conducting side straight from vdd, beyond the tail current. The nmos mirror diodes and their copies became 2-fin nmos_slvt, which leaves the conducting pair device room to pass that current, and the source mirror's pmos went to 2 fins. The lower diodes also gave the pair more headroom near lock, which raised K_d by 4 % at tt, so the degeneration went from 360 to 415 kOhm. This puts K_d at tt back at 0.415 uA/rad.

gm_pump testbench, schematic, `signoff sim signoff/krasp.toml gm_pump --corner C` (crossings from `signoff/crossings.toml`):

| Corner | sat_charge_fc | kd_ua_per_rad | net_charge_fc | returning_charge_fc | kd_spread_pct | power_uw | bench_cpu_seconds |
|---|---|---|---|---|---|---|---|
| tt | 1.715 | 0.415 | +0.106 | 0.075 | 2.4 | 28.1 | 285 |
| ss | 1.688 | 0.352 | +0.132 | 0.090 | 5.5 | 26.8 | 274 |
| ff | 1.490 | 0.517 | +0.104 | 0.086 | 2.5 | 32.7 | 275 |
| ss, -40 °C, passives 1.2 | 1.459 | 0.416 | +0.076 | 0.082 | 1.2 | 22.9 | 263 |
| ff, 125 °C, 0.665 V, passives 0.8 | 1.416 | 0.481 | +0.114 | 0.079 | 4.9 | 31.2 | 290 |
| ss, passives 0.8 | 1.339 | 0.479 | -0.151 | 0.081 | 7.1 | 25.5 | 371 |
| ff, passives 1.2 | 2.180 | 0.382 | +0.124 | 0.094 | 2.8 | 35.7 | 276 |

The smaller side is the sourced charge at vctrl = vdd - 0.2 V at every corner, where the pmos output has the least room. The sunk charge there is 1.7 to 3.0 fC. The lock point moved 0.4 ps earlier at tt and K_SS 0.9 % lower, with the droop unchanged, because the followers add gate load on the hold nodes. The run at ss with the passives at 0.8 includes one repeated level (see the design notes).

The model bench on the new pump, schematic fits, single-corner runs:

| Figure | tt | ss | ff |
|---|---|---|---|
| gain_ratio_ss | 1.174 | 0.997 | 1.321 |
| bw_ss_mhz | 12.21 | 10.50 | 13.79 |
| pm_ss_deg | 63.2 | 61.9 | 63.2 |
| jitter_ss_ps | 1.071 | 1.276 | 0.900 |
| handover_margin_ps | 235.1 | 488.4 | 127.9 |
| wrong_slope_pull_in_cycles | 87 | 111 | 75 |
| fitted gm_charge, lowest and highest (fC) | -2.47, +2.19 | -2.74, +2.36 | -1.97, +1.82 |

On the previous netlist the same bench read 1.176, 0.777 and 1.378 for gain_ratio_ss, 12.23, 8.05 and 14.41 MHz, 63.2, 63.3 and 63.2 degrees, 1.067, 1.412 and 0.880 ps, 215.4, 478.2 and 29.0 ps of handover margin, and 98, 124 and 184 cycles of pull-in from beside the wrong-slope point. K_d at ss rose from 0.64 to 0.83 of tt (model fits), so the sub-sampling gain there moved towards the plan's typical. At ff the pull-in after handover is no longer slew-limited near 0.5 fC a cycle, and the handover margin rose from 29.0 to 127.9 ps, above the plan's 50 ps. Every row the model bench prints was met at all three corners. The bench took 565, 534 and 696 CPU seconds at tt, ss and ff.

The loop bench at ff on the new pump stayed locked (locked = 1), with spur_dbc at -73.8 dBc, power_mw at 3.47 mW and model_error_pct at 1.96 % (single-corner run, 1445 CPU seconds). We have not run the loop at tt or ss, the model at the crossings, or model_wire2x on this pump.

## Design notes

- The first sampler had a 2-fin switch and a 4 fF boot capacitor. The boot capacitor shared its charge with about 0.7 fF of gate and wire, so the gate sat only 0.6 V above the input and the hold node lagged the tap by several picoseconds on the edge. We doubled the capacitor and the switch, and gave the bottom-plate switch 2 fins.
- The first pump switched the mirror outputs at their drains and left the drains floating between pulses. At ff (-40 °C) the operating point then failed at vctrl = 0.3675 V and converged at 0.37 V. We tried switches at the mirror sources, with each source parked on its mirror gate while off. At ss (125 °C) the pmos output then conducted backwards from vctrl into its parked source, 0.05 to 0.12 uA between pulses in a schematic probe, and the net charge in the gm_pump testbench (ss, schematic) reached -0.30 fC. We went back to drain switches, and each drain is now held at its rail by a small device while the pump is off.
- Even with no floating node in the pump, the ff operating point of the whole detector failed at some vctrl levels, because the boot capacitor floats while the switch tracks. Starting the run in the hold phase made it worse (the hold nodes float then). Raising the Newton limit (`.options itl1=1000`) solved every level we tried at all three corners, and the testbenches carry it.
- Stacking two l=40n devices in the output mirrors, to cut the vctrl-dependent imbalance, starved the pmos side at vctrl = vdd - 0.2 V (gm_pump testbench, tt, schematic: K_d at that level fell 18% below mid and the net charge doubled). We kept single l=40n devices.
- The sampler testbench's stand-in for the pump pair first had its drain and source both on the load supply. At ss the operating point then reported a singular matrix at that device's inner drain node. Its drain is now held at 0.2 V, as in the pump.
- The ring's measured cycle was first written as PWL points of time, about 55 a cycle. Every point is a breakpoint, after which ngspice cuts its step, so the runs took twice the time points (148,000 against 76,500) and the sampler bench twice the CPU time. The cycle is now a table of phase in a behavioural source, driven by a cycle count with one PWL point a ring cycle. Both forms gave K_SS within 0.05 % of each other at tt.
- With the degeneration resistor a decade low (the planted fault gm_degeneration_decade), the model's detector fit found no operating point at ff. Gmin and source stepping both failed, and the run stopped with "timestep too small" at ref_in. The header's shunt of 1 pS on every node was too weak, and `.options rshunt=1e10` in the decks with the pump found it. With it the faulted fit at ff gave K_d = 1.497 uA/rad against 0.749 uA/rad unfaulted (a factor of 2.00), and K_SS = 53.0 against 53.9 mV/ps (model fit at ff on the schematic, called directly from Python).
- With the two saturated points added, ngspice stopped the gm_pump testbench's run at vctrl = 0.2 V with "timestep too small" on a ring rise just after the third reference edge, at tt on the 360 kOhm pump and at ss with the passives at 0.8 on the present one. The same deck finished with a 0.5 ps maximum step, with vctrl 0.1 mV higher, or without the pump, so the stop comes and goes with small changes of the deck. The testbench now repeats a stopped level once at a 0.5 ps step, which cost about 100 CPU seconds in that run.

## Open items

- The net charge reaches +0.13 fC at ss at the bottom of the control range and -0.15 fC at ss with the passives at 0.8 at the top, more than half of the 0.25 fC shared with the charge pump. The new mirrors cut the DC imbalance at the top at ss from 0.26 to 0.18 uA (DC probe of the pump alone), but the larger pmos drain dumps more charge at the bottom.
- The ring's edge is measured on the ring as it stands. When the ring changes, K_SS, the linear range and the lock point move with it, and the figures above must be rerun. At ss no band of the present ring reaches 4.0 GHz at mid-supply, so the edge there is extrapolated.
- The sampler testbench loads the hold nodes with a stand-in for the pump's input pair only, without the gates of the boost followers. With the real pump the lock point at tt sits 0.4 ps earlier and K_SS is 0.9 % lower.
- At ff the held curve is linear over 9.3 ps, below the 10 ps we aim for, because the tap edge is fastest there.
- The sample-to-pulse delay follows gate speed (277 to 799 ps), and the model must take it from the sampler testbench at each corner.
- tap3 drives the divider through the same tap buffer, so the divider sees the slower 2-fin edge.
