# Loop dynamics, phase noise and spurs (model)

The model's linear part takes one corner's fitted LoopParams and gives the loop's margins and bandwidth in both modes, an estimate of the integrated jitter with each source's share, and the reference spur from the charge that reaches vctrl. The ring's own phase noise is estimated from two kinds of ngspice run on the ring with its real loads. Every jitter and phase-noise figure here is an estimate. ngspice devices are silent in a transient, so no figure comes from a noiseless run.

## Linear loop

Both modes share the filter Z(s), which is R1 + 1/(s C1) in parallel with 1/(s C2). The open-loop gain is counted in VCO radians.

| Mode | Open-loop gain L(s) | Detector gain | Delay |
|---|---|---|---|
| sub-sampling | K_d Z(s) 2π K_VCO / s · exp(-s t_d) | K_d from the gm_pump fit (A per VCO radian) | pulse_delay, reference edge to the pump pulse centre |
| fallback | I_cp/(2π) Z(s) 2π K_VCO / (N s) · exp(-s t_d) | I_cp, the mean of up and down at vctrl_lock | reset_delay, which bounds the PFD's own delay |

Phase margin and crossover are read where |L| = 1, and the bandwidth is the highest frequency at which |L/(1+L)| is still 1/√2.

The sampled check runs the same loop in discrete time at f_ref. Its states are the C1 voltage, vctrl and the VCO phase. The charge of one sampled error lands as a rectangular pulse (pulse_width wide around pulse_delay in sub-sampling mode, a short pulse at reset_delay in fallback), and the states are advanced exactly between pulses by the matrix exponential. The margin and bandwidth are read on the unit circle up to f_ref/2, and a closed loop with a pole outside the unit circle fails. The bench prints the worse of the two forms, the lower margin and the wider bandwidth.

The loop gain is printed as a ratio to the plan's typical value from the same fitted quantities that form L(s). In sub-sampling mode it is K_d K_VCO R1 over 0.64 µA/rad × 2.5 GHz/V × 4.4 kΩ (`gain_ratio_ss`). In fallback it is I_cp K_VCO R1/(2πN) over the same product with I_cp = 64 µA (`gain_ratio_fb`). The plan holds both within 0.5 to 1.6 at every corner, and the rows model_gain_ss and model_gain_fb check it. Note that the fitted tt K_VCO is 3.2 GHz/V, so tt itself sits above 1 on this scale.

## Ring phase noise

We follow the impulse sensitivity method of Hajimiri and Lee (A General Theory of Phase Noise in Electrical Oscillators, section IV).

- Three transients of the same deck give the sensitivity. Each holds the ring at the corner's lock band and vctrl_lock, with its bias cell, tap buffers, phase buffers and merged lane loads, started from a snapshot of a running ring (trap, step T/200). One run has no kicks. The other two take 30 Gaussian charge kicks (σ = 2 ps) into p0 after three warm-up cycles, +2 fC in one run and -2 fC in the other, at the same instants. The kicks are 1.5 cycles plus 1/60 of a cycle apart, so they land on 30 phases about T/30 apart.
- Every rising and falling edge of all ten phases in a kicked run is taken less the same edge (same node, direction and count) of the run without kicks. What is left is only what the kicks did, so the ring's own slow settling drops out. A least-squares fit of these differences gives one time step per kick. Edges within 0.75 cycles after a kick are left out while the amplitude recovers.
- Half the difference of the two signs' steps, divided by the charge, is the sensitivity h(x) in radians per coulomb. Half their sum is the even part, second order in the charge, which a single sign would count as sensitivity. The bench logs its rms beside that of h. The phase of each kick comes from the p0 rises of the run without kicks, moved by the even steps of the kicks before it, which shift both kicked runs alike.
- The end of the run without kicks, where the ring has settled longest, gives the node voltages at four instants T/40 apart. For each instant a .noise deck holds all ten ring nodes at those voltages through DC sources and leaves the rails and gate nodes to the operating point. Each stage's two held-node currents are weighted by h at their own phases and summed in a noiseless B source. Because stage k carries p(k) and p(k+5) and lags stage 0 by kT/10, the four instants give 20 points over half a cycle, and the weighted stage noise repeats every half cycle.
- Each element's density comes from the per-device output of .noise, split into flicker (the `_1overf` generator) and the rest. White noise of an element that drives outp or outn enters through the mean of its weighted density over the cycle. Every other element reaches the outputs through the rails or the leg gates, like vctrl does, and enters through the square of its mean weighted amplitude. Flicker enters the same way. The flicker and gate-path estimate assumes that an element pushes the phase one way wherever it conducts, which holds for the legs and mirrors. The bound, which takes every element like direct white noise, is also computed.
- nbias reaches the ring from the bias cell through a zero-volt source. Its transfer into each held node (an ac run at 1 kHz), weighted by h and averaged, gives the held deck's sensitivity to nbias, and the bias cell's elements in .noise of v(nbias) give its noise. The same is done with vctrl. These held gains are kept beside the periodic ones below.

### Element groups

The ring's phase noise is split by where its elements sit, and each group goes through the same weighting.

| Group | Elements | How they enter |
|---|---|---|
| stage | every transistor and resistor of the five ring_stage instances | per stage run, white noise of output drivers by its mean weighted density, every other element and all flicker by its mean weighted amplitude, times five stages |
| control | the elements of ring_control, whose noise reaches every stage through the shared control nodes | from the sum of all stages' weighted currents, by its mean amplitude over the snapshots, once |
| bias | the bias cell, through nbias | the bias cell's elements in .noise of v(nbias), times the ring's nbias sensitivity |

The groups are disjoint and add in power to the whole ring, which the bench checks to 0.1 dB at 1 MHz before it prints `ring_pn_1mhz_dbc`, `ring_pn_stage_dbc`, `ring_pn_control_dbc` and `ring_pn_bias_dbc`. The rows hold the whole ring at or under -88 dBc/Hz and the control and bias groups each at or under -95 dBc/Hz. The jitter shares carry the same three groups (ring_stage, ring_control, ring_bias), but after the loop's high-pass, so they answer another question than the free-running split.

### Agreement with the fitted K_VCO

The ring's gain to vctrl follows from the same sensitivity and a periodic transfer. Four short runs hold the ring's ten outputs to one settled cycle of the run without kicks (PWL sources, 100 points a cycle, the cycle repeated three times), with vctrl moved 2 mV up and down, and then nbias through its series source. Taps, phase buffers and lanes hang on forced nodes, so their currents do not depend on the control and they are left out. The difference of the forcing sources' currents per volt is what the control injects into each output at each instant, with the rails and the legs' inner nodes following as they do in the running ring. Weighted by h at each output's phase and averaged over the third cycle, it gives the phase rate per volt. The bench requires the second and third cycles to agree within 1 % (at tt they read 4.256 and 4.253 GHz/V, the first 4.237).

The bench prints this gain over the K_VCO fitted to the tuning curve as `kvco_isf_ratio`, and the row model_kvco_isf holds it within 0.9 to 1.1. Outside 0.5 to 2 the sensitivity is taken as broken and the bench stops with no estimate. The fitted K_VCO is the slope of a curve over ±60 mV, 4.8 % above the slope at vctrl_lock at tt, so an exact sensitivity reads about 0.955 there.

The held decks read vctrl's gain lower than the periodic transfer, about 0.8 of it on the second ring, because they let the legs' inner nodes settle (design failure below). An element behind a leg reaches the outputs as vctrl does, so the held deck reads its noise low by that factor squared. The bench prints the factor as `held_shortfall` (taken at 1 where the held gain is higher) and divides every density of the ring (all three groups and the bound) by the square of kvco_isf_ratio times held_shortfall. That product is the held gain over the fitted one, so the noise figures are what they were when the held gain set the ratio. The output drivers' white noise enters the outputs directly and needs no such factor, so on it the factor is margin. A gain is linear in h and a noise density quadratic, which is why the squares.

KLU breaks .noise, so the noise decks set `.option sparse`. A .noise input source needs an `ac` value even when it is only the reference of the input-referred noise, otherwise ngspice aborts the analysis with "ac input not found".

## Loop sources

| Source | Model | Transfer to the output |
|---|---|---|
| ring (devices, bias, flicker) | free-running phase noise above | 1/(1+L) |
| loop filter resistor | 4kT R1 at the corner's temperature, divided onto vctrl by C1/(C1 + C2 + s R1 C1 C2) | 2π K_VCO/s, then 1/(1+L) |
| sampler kT/C | kT/C on each hold capacitor (chold in the sampler netlist, 2 fF times cap_scale), over K_SS in V per VCO radian, white once a reference cycle | L/(1+L) |
| gm_pump | .noise of the pump's output current while pulse and ss_en are high, held inputs at 0.25 V, output at vctrl_lock. White noise times the duty pulse_width/T_ref, flicker times its square, over K_d² | L/(1+L) |
| charge pump and PFD (fallback) | .noise of the pump with up and dn both on, output at vctrl_lock, active for reset_delay each cycle, over (I_cp/2πN)². The N² of the fallback sits in this denominator | L/(1+L) |
| reference buffer | white jitter per edge, see below | L/(1+L) |
| divider and its tap buffer (fallback) | white jitter per div rise, see below | L/(1+L) |
| PFD flops (fallback) | white jitter of ref to up and div to dn, added in power | L/(1+L) |

The reference buffer's jitter is taken stage by stage on the sampling edge. A transient of the buffer driven through 100 Ω with a 20 ps edge, loaded by the sampler and the pulse generator, gives each switching node's mid-swing instant. There every buffer node is held at its transient voltage, and .noise gives the white current density S into the switching node while the operating point gives the current I that charges it. The node's time error is √(S/2 · τ)/I, with τ 1.25 times its time from 10% to 50% of the swing, and the stages add in power. The PFD's clock pin is left off this transient, because its two kit flops took 80 s of a 1 ns run against 2 s without them.

The external reference is ideal in these figures.

### Divider and PFD flops

In fallback the divider and the PFD's kit flops add their own jitter to the edges that the PFD compares. An edge time error x at the PFD input is a phase of 2π F_ref x in reference radians, which the loop passes N times larger in band, so white jitter of x rms on every edge enters exactly like the reference buffer's, as 2 (2π F_out x)² / F_ref in VCO radians through L/(1+L). A white jitter of 1 ps at the PFD input gives about 0.4 ps at the output with the typical loop. The sub-sampling mode leaves both out, because the PFD is silent in lock there.

Both come from one short transient and one .noise deck, the same method as the reference buffer.

- The transient holds tap 3's buffer driven through 1 kΩ with a 25 ps edge, the divider started in state 15 so that div rises on the first input edge, div's route estimate, and the PFD in fallback (dz_en low, guard code) on the charge pump, with ref from the reference buffer and its sampler and pulse generator loads. `.ic` holds the PFD's rstn low during the operating point, so both flops start cleared. The run lasts 3.5 fitted divider delays after the edges (dn follows the tap edge by about 2.4 of them), with a 1 ps step, which moved the result by under 1.5 % against 0.5 ps.
- The netlists of the tap buffer, the divider and the PFD are flattened, the kit flop's included. The pieces of each extracted net (joined by resistors under 1 kΩ) count as one net. Every net that reaches a transistor gate is held in the noise deck, and the nets inside series stacks are left to find their own level, so that a stacked device's noise still reaches the switching node.
- The switching path is found from the run. Starting at the target (div, up or dn), each net is traced back through the gates of the devices that drive it, and a gate net joins the path when it crossed mid-swing after the start and before the net it drives. A net that only follows the edge, such as the dead-zone line on qnu, stays out. The divider's path runs from the tap input (the ring's p3, whose noise the ring already holds) through the tap buffer, each stage's store node and output, to div. The flops' paths run from ref and from div, whose own jitter belongs to the reference buffer and the divider, through the flop's clock nets, its slave node and QN to up and dn.
- At each path net's mid-swing instant all held nets take their transient levels, and .noise gives the white current density S into the switching net while the operating point gives the current I that charges it. As for the buffer, the net's time error is √(S/2 · τ)/I with τ 1.25 times its time from 10 % to 50 % of the swing, and the nets of a path add in power. The PFD's figure is the up and dn paths added in power, because the charge of a fallback cycle is the difference of the two pulses and the common reset cancels.

The bench prints `divider_jitter_fs` and `pfd_jitter_fs` per edge, and the fallback shares `share_fb_divider_pct` and `share_fb_pfd_flops_pct`. Flicker is left out, as for the buffer. In scratch runs of these decks at tt the flicker part of the edge time at 100 kHz was a quarter of the white density or less and fell as 1/f, which is under 1 % of the white variance through the loop.

Model bench at tt (`signoff sim signoff/krasp.toml model --corner tt`, run `build/model_tt`), schematic ngspice runs of the corner's header and netlist, every figure an estimate:

| Figure | tt |
|---|---|
| divider and tap 3 buffer per div rise (fs rms) | 631 |
| of which the four store nodes (fs each) | 255 to 293 |
| of which div itself (fs) | 194 |
| PFD flops, ref to up and div to dn in power (fs rms) | 633 (428 and 467) |
| of which each flop's slave node (fs) | 340 and 344 |
| fallback jitter without these two sources (ps rms) | 1.757 |
| fallback jitter with them (ps rms, row at most 6) | 1.787 |
| share of the fallback variance, divider and PFD flops (%) | 1.67 and 1.68 |
| pump, buffer, divider and flop noise runs (CPU s) | 24 |

The two sources add 0.23 ps each at the output, 0.37 times their input jitter, close to the design review's estimate of about 0.4 (E13). div rises slowly (6.9 V/ns at mid-swing), because the last toggle flop's 2-fin output drives div's route estimate and the dn flop's clock pin, and the slow edge also slows the dn flop's clock nets (210 fs against 114 fs on the up side, which ref's 8-fin driver feeds). In the same run div crossed 179 ps after the divider's input, against 128 ps on the fit's divider deck, which loads div with a 2-fin inverter only. Scratch runs of the same decks with the typed tt set at ss and ff gave 987 and 462 fs for the divider and 1141 and 373 fs for the flops (not the bench's fitted sets, so they are not in the table).

Note that the noise deck keeps the transient's 1e10 shunt, because with the header's 1e12 alone the held operating point at ff and -40 °C hung in source stepping, and it uses the simulator's default of 100 Newton steps before gmin stepping, since the header's 1000 cost about a second at every held instant that needs it.

## Spur

The charge that returns within a reference cycle (cp_returning_charge, ss_returning_charge) is taken as one short pulse, and the net charge is cancelled by a static phase error. In fallback that error is a pulse of I_cp lasting |Q_net|/I_cp. In sub-sampling mode the gm_pump cancels it within its own pulse. The fundamental of both pulse trains goes through Z(j2πf_ref) to a ripple on vctrl, and each sideband of the frequency modulation lies at 20 log10(K_VCO V/(2 f_ref)). Both components are added in magnitude, because both land just after the reference edge. For a short pulse into C2 the ripple is Q/(π C2), so 2.5 fC into 1.2 pF with 3 GHz/V gives -48.0 dBc.

## Results

The model bench at tt (`signoff sim signoff/krasp.toml model --corner tt`, run `build/model_tt_final`) and at ss, on the netlist with junction areas and route estimates. The bench as it stands stops at ss in the ring fit (see the design notes), so the ss column comes from the same bench with the ring fit accepting five edges of band 0 in place of six. Ring, pump and buffer noise come from schematic ngspice runs through the corner's header and netlist. Every phase-noise and jitter figure is a model estimate. ff was not run.

| Figure | tt | ss |
|---|---|---|
| free-running ring at 1 MHz (dBc/Hz, row at most -88) | -73.7 | -78.3 |
| of which stage devices (dBc/Hz) | -87.4 | -88.2 |
| of which ring_control (dBc/Hz, row at most -95) | -86.6 | -88.2 |
| of which bias cell through nbias (dBc/Hz, row at most -95) | -74.1 | -79.3 |
| K_VCO fitted (GHz/V) | 3.161 | 1.153 |
| K_VCO from the sensitivity (GHz/V) | 3.018 | 1.157 |
| kvco_isf_ratio (row 0.9 to 1.1) | 0.955 | 1.003 |
| sensitivity rms, even part rms (rad/fC) | 0.0035, 0.0006 | 0.0037, 0.0003 |
| kick fit scatter per edge (fs) | 72 | 33 |
| loop gain / plan typical, sub-sampling (row 0.5 to 1.6) | 1.06 | 0.29 |
| loop gain / plan typical, fallback (row 0.5 to 1.6) | 1.30 | 0.60 |
| sub-sampling jitter estimate (ps rms) | 2.49 | 4.54 |
| fallback jitter estimate (ps rms) | 2.19 | 2.71 |
| phase margin, sub-sampling and fallback (deg) | 63.6, 63.9 | 57.8, 64.7 |
| bandwidth, sub-sampling and fallback (MHz) | 10.98, 13.30 | 3.19, 6.02 |
| ring noise runs (CPU s) | 237 | 295 |

| Share of the variance (%) | tt ss | tt fb | ss ss | ss fb |
|---|---|---|---|---|
| ring_stage | 26.0 | 27.6 | 21.4 | 30.8 |
| ring_control | 28.2 | 29.8 | 19.7 | 27.4 |
| ring_bias | 41.5 | 35.9 | 57.9 | 39.4 |
| filter_r1 | 4.0 | 4.1 | 0.9 | 1.2 |
| gm_pump | 0.2 |  | 0.1 |  |
| charge_pump |  | 2.5 |  | 1.0 |
| sampler_ktc, ref_buffer | 0.06 | 0.08 | 0.02 | 0.07 |

The bias cell holds about 91 % of the free-running ring's noise at 1 MHz at tt, but only 36 to 42 % of the jitter, because the nbias filter puts most of it below the loop's bandwidth, where the loop suppresses it. At ss the ring reaches 4.0 GHz only in its top band, where K_VCO is 1.15 GHz/V, so the sub-sampling gain falls to 0.29 of typical and the loop passes more of the bias noise.

The earlier results below come from an earlier netlist and from the model before the group split, which counted ring_control in ring_white and ring_flicker.

| Figure | tt | ss | ff |
|---|---|---|---|
| sub-sampling jitter estimate (ps rms) | 2.26 | 3.71 | 2.05 |
| fallback jitter estimate (ps rms) | 2.21 | 2.74 | 2.32 |
| ring with its loop's bias at 1 MHz, free-running (dBc/Hz) | -73.9 | -75.6 | -72.7 |
| phase margin, sub-sampling (deg) | 62.9 | 63.6 | 63.3 |
| phase margin, fallback (deg) | 63.8 | 61.4 | 63.6 |
| bandwidth, sub-sampling (MHz) | 13.42 | 7.52 | 15.49 |
| bandwidth, fallback (MHz) | 13.61 | 13.36 | 12.71 |
| loop gain / plan typical, sub-sampling | 1.28 | 0.73 | 1.48 |
| loop gain / plan typical, fallback | 1.32 | 1.30 | 1.23 |
| fallback spur (dBc) | -51.3 | -55.2 | -47.9 |
| sub-sampling spur from the pump charges (dBc) | -77.2 | -80.6 | -73.0 |

| Share of the variance (%) | tt ss | tt fb | ss ss | ss fb | ff ss | ff fb |
|---|---|---|---|---|---|---|
| ring_white | 61.53 | 60.32 | 71.52 | 80.31 | 55.67 | 50.01 |
| ring_flicker | 0.91 | 0.89 | 1.41 | 1.03 | 0.65 | 0.67 |
| ring_bias | 33.00 | 32.05 | 24.25 | 14.12 | 39.90 | 44.23 |
| filter_r1 | 4.25 | 4.15 | 2.58 | 2.57 | 3.59 | 3.30 |
| sampler_ktc | 0.01 |  | 0.01 |  | 0.00 |  |
| gm_pump | 0.20 |  | 0.18 |  | 0.11 |  |
| ref_buffer | 0.07 | 0.07 | 0.05 | 0.13 | 0.04 | 0.03 |
| charge_pump |  | 2.50 |  | 1.84 |  | 1.75 |

## Results before the nbias filter

These runs were made before the bias cell filtered nbias. All figures are model figures with each corner's fitted parameters. The ring, pump and buffer noise comes from schematic ngspice runs through the corner's header and netlist. Every jitter figure is an estimate.

| Figure | tt | ss | ff |
|---|---|---|---|
| sub-sampling jitter estimate (ps rms) | 7.90 | 9.96 | 6.72 |
| fallback jitter estimate (ps rms) | 7.67 | 7.71 | 7.22 |
| free-running ring at 1 MHz (dBc/Hz) | -70.3 | -70.6 | -70.9 |
| of which bias cell through nbias (dBc/Hz) | -70.6 | -71.1 | -71.1 |
| of which ring devices, white (dBc/Hz) | -83.9 | -81.2 | -84.2 |
| of which ring devices, flicker (dBc/Hz) | -94.1 | -92.3 | -94.5 |
| ring devices taken as direct white noise, bound (dBc/Hz) | -78.1 | -76.3 | -78.4 |
| K_VCO from the sensitivity / fitted (GHz/V) | 2.95 | 2.36 | 3.47 |
| nbias sensitivity (GHz/V) | 12.5 | 10.1 | 14.7 |
| reference buffer jitter per edge (fs) | 163 | 279 | 105 |
| phase margin, sub-sampling (deg) | 62.9 | 63.6 | 63.3 |
| phase margin, fallback (deg) | 63.8 | 61.4 | 63.6 |
| bandwidth, sub-sampling (MHz) | 13.43 | 7.51 | 15.50 |
| bandwidth, fallback (MHz) | 13.61 | 13.35 | 12.72 |
| crossover, sub-sampling (MHz) | 8.45 | 4.88 | 9.98 |
| crossover, fallback (MHz) | 8.69 | 8.23 | 8.44 |
| loop gain / plan typical, sub-sampling | 1.28 | 0.73 | 1.48 |
| loop gain / plan typical, fallback | 1.32 | 1.30 | 1.23 |
| fallback spur (dBc) | -51.3 | -55.2 | -47.9 |
| sub-sampling spur from the pump charges (dBc) | -77.2 | -80.6 | -73.0 |
| static phase error, fallback (ps) | 15.8 | 11.7 | 17.5 |
| ring noise runs (CPU s) | 107 | 100 | 116 |
| pump and buffer noise runs (CPU s) | 3 | 2 | 4 |

| Share of the variance (%) | tt ss | tt fb | ss ss | ss fb | ff ss | ff fb |
|---|---|---|---|---|---|---|
| ring_bias | 94.56 | 94.38 | 89.37 | 89.06 | 94.43 | 94.27 |
| ring_white | 4.99 | 4.99 | 10.04 | 10.24 | 5.16 | 5.14 |
| ring_flicker | 0.07 | 0.07 | 0.20 | 0.13 | 0.06 | 0.07 |
| filter_r1 | 0.35 | 0.34 | 0.36 | 0.32 | 0.33 | 0.34 |
| sampler_ktc | 0.00 |  | 0.00 |  | 0.00 |  |
| gm_pump | 0.02 |  | 0.03 |  | 0.01 |  |
| charge_pump |  | 0.21 |  | 0.23 |  | 0.18 |
| ref_buffer | 0.01 | 0.01 | 0.01 | 0.02 | 0.00 | 0.00 |

| Without the bias path (what-if, ps rms) | tt | ss | ff |
|---|---|---|---|
| sub-sampling | 1.84 | 3.25 | 1.59 |
| fallback | 1.82 | 2.55 | 1.73 |

The sensitivity method reads the oscillator's gain 4 to 9% below the fitted K_VCO at every corner, so the ring's noise may be about 0.5 dB higher than shown. The ring's noise runs take 100 to 116 CPU seconds a corner and the pump and buffer runs 2 to 4, one ngspice process at a time except for the two small pump and buffer decks.

## Design notes

- The bias cell's noise set the ring's phase noise, and the jitter rows were not met because of it (sub-sampling 9.96 ps at ss against 4 ps, fallback 7.71 ps at ss against 6 ps, before the filter). The ring's legs take about two thirds of their current from nbias, which carries about 31 nV/√Hz of white noise from the bias cell at tt. The ring's frequency moves by 12.5 GHz/V of nbias at tt. A transient check with nbias moved by ±4 mV gave 13.5 GHz/V, and the same check gave 3.19 GHz/V for vctrl against 2.95 GHz/V from the sensitivity. The bias path alone gives about -71 dBc/Hz at 1 MHz, 17 dB above the plan's -88 dBc/Hz, and most of it lies above the loop's bandwidth, so it reaches the output. The estimate without the bias path is 3.25 ps at the worst corner. The bias cell now low-passes nbias (see the next note).
- The fallback's pump current does not follow K_d over the corners. At ss the sub-sampling loop gain falls to 0.73 of the plan's typical while the fallback stays at 1.30, so I_CP = 2πN K_d holds only near tt. Both modes still keep more than 61° of margin and 16 MHz or less of bandwidth.
- Without the bias path the ring's devices give about -84 dBc/Hz at 1 MHz. The largest parts come from each stage's own control mirrors (the pgate and ngate diodes and Nfix) and from the band-select pass gates in series with the leg gates, not from the inverters.
- The sampled and the continuous loop agree within 1° of margin and 0.5 MHz of bandwidth, because crossover lies near f_ref/30.
- The first noise deck of the reference buffer kept the sampler and the pulse generator on the held nodes and found no operating point ("timestep too small" at hold_p), because the sampler's hold capacitors float while the held ref keeps its switch off. The loads hang on held nodes by their gates only, so the noise deck now leaves them out, and the transient that sets the edge keeps them.
- The kick run first warmed the ring for four cycles, and the noise snapshots came from its second cycle. At ss the ring's first four cycles were 247.3, 248.8, 249.2 and 249.6 ps long (the CI run's kick deck), so the snapshots caught the ring before it had settled. With twelve warm-up cycles the ring's white noise at ss read 1.3 dB lower (-83.1 against -81.8 dBc/Hz at 1 MHz) and the sub-sampling jitter 3.25 against 3.61 ps (`signoff sim signoff/krasp.toml model --corner ss`, run `build/work/model_ss`, model estimate). The figures above come from the runs named with them.
- With kicks 1.5 cycles apart the sensitivity's rms reads about 5% lower and its mean about 10% lower than with kicks 4 cycles apart (tt, probe runs of the schematic ring), because the ring's amplitude has not fully recovered 0.75 cycles after a kick. The closer spacing halves the transient, which is most of the run time.
- **nbias filter, first try.** 5 kOhm and 10 pF after the output diode (whose own 1/gm adds about 6 kOhm) gave 2.84 ps at tt, 4.41 ps at ss and 2.67 ps at ff in sub-sampling mode: still 10 % over the row at ss, where the loop's bandwidth is lowest (7.5 MHz) and the ring's own white noise alone gives about 3.2 ps. The filter's corner and its settling are tied (settling to 1 % takes about 7 time constants), so a lower corner needs a longer BIAS state. With 20 pF the corner is about 0.7 MHz, the estimate at ss is 3.71 ps, and the bias current settles to 1 % in 2.07 us at ss, so BIAS now lasts 640 cycles and the cold start grew by 1.5 us to about 7.3 us. Raising the sub-sampling gain at ss (0.73 of the plan's typical) would be the other way to gain margin; it was not tried.
- **Control cell counted with the stages.** The first split put ring_control's elements into ring_white and ring_flicker beside the stage devices, so it could not show the control cell's own line, and its shares were jitter shares after the loop, where the bias cell read 14 to 44 %. The ring's noise now comes back by element group, each through the same weighting, and the groups add to the whole within 0.1 dB or the bench stops. At tt the free-running split gives the bias cell about 91 % of L(1 MHz), which agrees with the design review's .noise run of the bias and control cells alone (E1, about 90 %).
- **Drift and nonlinearity in the kick fit.** A single kicked run fitted with one period takes the ring's slow creep (its bias settling) for part of the kicks' steps, and one sign of charge keeps the part of each step that is even in the charge. The fit now takes each kicked run's edges less the same edges of a run without kicks, and uses +2 fC and -2 fC at the same instants. At tt the single run read rms 0.0039 rad/fC, mean -0.0011 rad/fC and K_VCO 3.09 GHz/V (0.977 of the fit), and the paired runs read rms 0.0035, mean -0.0003, an even part of 0.0006 rad/fC and 3.02 GHz/V (0.955). Because the noise is divided by the ratio squared, the ring's total at 1 MHz moved by only 0.1 dB.
- **Warm-up.** With the run without kicks, three warm-up cycles read K_VCO at 0.955 of the fit against 0.962 with twelve at tt (scratch runs of the ring noise part alone), and the scaled ring noise agreed within 0.01 dB in every group. Three cycles cost 17 % less in the three kick runs. The noise snapshots now come from the end of the run without kicks, so they no longer depend on the warm-up.
- **Recovery after a kick.** At tt the edge differences still move 286 fs rms in the first quarter cycle after a kick, 99 fs at 0.75 to 1 cycle and 50 fs after 1.25 cycles, with opposite signs on rising and falling edges, so the fit's scatter is 72 fs per edge at tt and 33 fs at ss. The rising and falling residuals cancel in each step's mean. A ring whose halves settle within a cycle should bring this down.
- **Bias group by its own elements.** The bias group takes the bias cell's elements from the per-element output of .noise of v(nbias), not the whole density there, so that a control cell that sits on nbias itself (a gate reservoir, say) is counted once, in the control group.
- **ss stops in the ring fit.** On the netlist with junction areas, band 0 at ss gives five rising edges in the ring fit's 0.3 ns window, where the fit asks for six, so the model bench at ss stops before any noise figure ("bands00: 5 edges in 5e-10..8e-10"). The ss column above was taken with five accepted. This is not mended here.
- **Sensitivity gain low on the second ring.** On the second ring the K_VCO that the sensitivity implied through the held transfers was 0.76 to 0.82 of the fitted one. Checks at tt, on copies of the decks of commit a59cf0f (schematic, model estimates):
  - Twelve snapshots in place of four gave 0.761 against 0.759 (model bench at tt with `SNAPSHOTS = 12`, run `build/snap12` of a copy), so the sampling of the cycle is not the cause.
  - A 3 ns copy of the run without kicks shows stage 0's pull-down rail nrail swinging from 4 to 253 mV and its pull-up rail prail from 512 to 699 mV in every cycle, while the snapshots hold only p0 to p9. A top-level current source reaches a rail by its hierarchical name (3 fC into `xring.x0.nrail` raised it by 26 mV and moved p0).
  - With stage 0's nrail, prail and fine kicked (±1 fC, ten kicks each) and every stage's three rails held in the noise deck, the ratio read 0.748 (model bench at tt, run `build/rails_tt` of a copy), so the rails are not where the gain is lost. The ring then read -88.4 dBc/Hz at 1 MHz against -89.7, and the jitter estimates 1.21 ps (sub-sampling) and 1.29 ps (fallback) against 1.07 and 1.16, because the legs' noise then reaches the ring through the rails. The rail kicks cost about 110 CPU s at tt. This variant is not kept.
  - Transient copies of the kick deck at tt (band 7, vctrl 0.334 V) show where the gain goes. A small current proportional to a node's own voltage, fed into stage 0's fine, nrail or p0, moves the frequency within 1 to 3 % of what the sensitivity predicts, so the sensitivities are right. vctrl moved by ±5 mV on stage 0 alone gives a fifth of 4.27 GHz/V, the slope of all stages together, but the held transfers from vctrl into fine and nrail, fed into stage 0 as currents, give 3.37 GHz/V, as the sensitivity method does. So the held transfer misses part of vctrl's effect.
  - The legs' inner nodes (fbase, fsource0 to fsource4, nsource0 to nsource4) swing by 45 to 200 mV every cycle, and the held deck lets them settle. Held too, with sensitivities from their own kicks, they give 4.37 GHz/V with 1 fC kicks but 3.76 GHz/V with 0.25 fC. On these small nodes the even part reaches a third to a half of the odd part, so kicks cannot read their sensitivity linearly.
  - The fitted K_VCO (4.47 GHz/V, the slope of a curve over ±60 mV) is 4.8 % above the slope at vctrl_lock (4.27 GHz/V from ±5 mV), so even an exact sensitivity would read about 0.955 against it.
  - Cause and fix. The held transfer misses what the legs' inner nodes do in the running ring. With the outputs forced to a settled cycle and vctrl moved ±2 mV, the same sensitivity gives 4.257 GHz/V at tt, within 0.3 % of the slope at vctrl_lock, against 3.394 from the held transfers. The row now takes this periodic gain, and the noise keeps the held deck's shortfall as a factor (Agreement with the fitted K_VCO, above). Single-corner model benches (schematic, runs `build/iso_tt`, `build/iso_ss` and `build/iso_ff`) read 0.952, 1.004 and 1.065, with the ring's noise and the jitter estimates unchanged. The four forced runs cost about 30 CPU seconds a corner.
  - With 20 kicks in place of 30 the ratio read 0.937 at tt against 0.952, and the kick runs took 119 CPU s against 177 (copy, run `build/k20_tt`). The coarser sampling of h reads its peaks low, so the 30 kicks stay.
- **Run time.** The ring noise part costs 190 to 240 CPU s at tt and 295 at ss, against 129 for the single kick run, because the three kick runs take most of it. The model bench as a whole took 539 CPU s at tt before the change and 524 and 659 after it (two runs, the spread set by the machine's load, the fit alone moving from 312 to 397), and 676 at ss. Its largest runs besides the kicks are the fit's bias settling (3 µs, about 90 s) and its two detector runs (about 60 s each).
