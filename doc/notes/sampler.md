# Sub-sampling detector

The detector turns the ring's phase at each reference edge into a charge on vctrl. The reference buffer squares up ref_in. A bootstrapped track-and-hold samples the tap-buffered p0 and p5 on the rising edge of ref and holds the difference for the 2 ns high phase. A pulse generator opens a fixed window inside the hold phase, and the gm_pump converts the held difference into a current during that window.

In lock the reference edge sits on the rising crossing of p0, so the held difference is zero. A ring that lags the reference leaves p0 below p5 at the sampling instant, the held difference is negative, and the pump sources current into vctrl.

## Blocks

| Block | Ports | Design |
|---|---|---|
| ref_buffer | ref_in ref refb vdd vss | Four inverters to ref (2, 4, 4 and 8 fins). refb branches off after the second stage through an always-on pass gate and one 8-fin inverter, so it lines up with ref within about 2.5 ps |
| sampler | ref refb inp inn hold_p hold_n vdd vss | One bootstrapped nmos switch (4 fins) per side into 2 fF. An 8 fF boot capacitor is charged to vdd while ref is high and placed across the switch's gate and source while ref is low. A cascoded pull-down turns the gate off on the rising edge of ref |
| pulse_gen | ref pulse vdd vss | Two weak pull-downs (nmos_rvt l=40n, 1 fin) into 12 fF each set the launch delay, a third into 18 fF sets the width, and a NOR forms start and not stop |
| gm_pump | hold_p hold_n pulse ss_en vctrl nbias vdd vss | pmos_lvt pair with 2 uA tails and a 240 kOhm degeneration resistor. The two drain currents are mirrored to a pmos source and an nmos sink on vctrl. Series switches at the mirror drains pass them while pulse and ss_en are both high, and each drain rests at its rail while the pump is off |

The tap buffer's second stage was cut from 4 to 2 fins to slow the edge that the sampler sees. With 4 fins the tap difference crossed zero at 120 to 190 mV/ps in a tt probe of the schematic sampler testbench, far above the 40 mV/ps we aim for.

## Gain over corners

The held slope K_SS follows the tap edge rate, so it falls at ss and rises at ff. The pulse width comes from gate delays and moves the other way. Their product, which sets the pump's gain, stays within 8% of its tt value over the corners. The degeneration resistor scales with res_scale, as the loop filter resistor does, so gm times R1 does not move with the passive spread either.

## Loop interface

- The lock point lies sample_offset_ps after the rising 50% crossing of ref_in, measured at p0 before its tap buffer.
- The pump sources into vctrl when the held p0 - p5 is negative (pump_sign = +1).
- ss_en low turns the pump off. Only nbias is needed.
- No initial condition is needed. The boot capacitors (top_p, top_n near vdd, bot_p, bot_n near 0 during hold) are recharged in every hold phase, and the first reference edge of a run charges them.
- The held common mode sits near 0.25 V at lock rather than at mid-supply. The pump uses a pmos pair for that reason.

## Testbenches

Both testbenches drive ref_in through 1 kOhm with a 50 ps PWL edge, and p0 and p5 through 1 kOhm into two tap buffers with 30 ps trapezoids at 4.0 GHz. Every reference edge in a run sees its own ring delay. The ring's phase steps between windows fall in the track phase, 1.5 ns before the next sampling edge, and the first edge of each run is discarded because it charges the boot capacitors.

- sampler sweeps the ring delay from -45 to +75 ps (2.5 ps steps from -5 to +35 ps) in two runs. The held difference is read 1.95 ns after each ref_in edge. K_SS is the least-squares slope within 5 ps of the zero, and the linear range is the nearer distance from the zero at which the held value leaves that line by 20%. Droop is the change from 0.1 ns after the sampling instant to the late reading, for edges within 10 ps of the zero.
- gm_pump runs the whole detector with the real bias cell into a vctrl source at 0.2 V, vdd/2 and vdd - 0.2 V. The charge into vctrl is integrated over one reference period starting 0.25 ns before each edge. K_d is the slope of that charge against ring delay near the held zero, and the net and returning charges are interpolated at the held zero.

## Results

Schematic, `signoff sim signoff/krasp.toml sampler --corner C` and `signoff sim signoff/krasp.toml gm_pump --corner C`:

| Figure | tt | ss | ff |
|---|---|---|---|
| kss_mv_per_ps | 32.3 | 17.4 | 59.5 |
| kss_v_per_rad | 1.28 | 0.69 | 2.37 |
| linear_range_ps | 13.8 | 22.6 | 7.9 |
| sample_offset_ps | 13.2 | 13.1 | 13.0 |
| droop_mv | 0.009 | 0.056 | 0.024 |
| pulse_delay_ps | 458 | 766 | 263 |
| pulse_width_ps | 291 | 495 | 163 |
| ref_edge_ps | 5.3 | 7.8 | 3.9 |
| kd_ua_per_rad | 0.629 | 0.390 | 0.805 |
| pump_sign | +1 | +1 | +1 |
| net_charge_fc | +0.074 | -0.139 | +0.073 |
| returning_charge_fc | 0.060 | 0.068 | 0.069 |
| kd_spread_pct | 3.9 | 6.9 | 2.9 |
| power_uw | 22.1 | 22.7 | 22.0 |

K_SS times the pulse width is 0.92 of its tt value at ss and 1.03 at ff. K_d times R1 (both scaled by res_scale) is 0.74 of tt at ss and 1.02 at ff, before the oscillator gain is taken into account. The resistor accounts for a factor of 0.83 at ss. We have not yet traced the rest of the loss.

The net charge comes from the output mirrors' finite output resistance and from the charge that each drain carries from its rail onto vctrl when its switch closes. It is positive (sourcing) at vctrl = 0.2 V, negative at vdd - 0.2 V and near zero at mid-supply. The static phase error that cancels it is at most 3.5 ps (ss, top of the control range) and 1.2 ps at tt.

The power covers the reference buffer, the two tap buffers of the testbench, the sampler, the pulse generator and the pump, and excludes the bias cell and the loads.

## Design notes

- The first sampler had a 2-fin switch and a 4 fF boot capacitor. The boot capacitor shared its charge with about 0.7 fF of gate and wire, so the gate sat only 0.6 V above the input and the hold node lagged the tap by several picoseconds on the edge. We doubled the capacitor and the switch, and gave the bottom-plate switch 2 fins.
- The first pump switched the mirror outputs at their drains and left the drains floating between pulses. At ff (-40 °C) the operating point then failed at vctrl = 0.3675 V and converged at 0.37 V. We tried switches at the mirror sources, with each source parked on its mirror gate while off. At ss (125 °C) the pmos output then conducted backwards from vctrl into its parked source, 0.05 to 0.12 uA between pulses in a schematic probe, and the net charge in the gm_pump testbench (ss, schematic) reached -0.30 fC. We went back to drain switches, and each drain is now held at its rail by a small device while the pump is off.
- Even with no floating node in the pump, the ff operating point of the whole detector failed at some vctrl levels, because the boot capacitor floats while the switch tracks. Starting the run in the hold phase made it worse (the hold nodes float then). Raising the Newton limit (`.options itl1=1000`) solved every level we tried at all three corners, and the testbenches carry it.
- Stacking two l=40n devices in the output mirrors, to cut the vctrl-dependent imbalance, starved the pmos side at vctrl = vdd - 0.2 V (gm_pump testbench, tt, schematic: K_d at that level fell 18% below mid and the net charge doubled). We kept single l=40n devices.
- The sampler testbench's stand-in for the pump pair first had its drain and source both on the load supply. At ss the operating point then reported a singular matrix at that device's inner drain node. Its drain is now held at 0.2 V, as in the pump.

## Open items

- The net charge at ss reaches -0.14 fC at the top of the control range, more than half of the 0.25 fC shared with the charge pump. A DC probe of the schematic with 4-fin output mirrors cut the imbalance at the top from 0.26 to 0.16 uA at ss, but the larger drains dump more charge, and we have not run it through the testbench.
- K_d at ss is 0.62 of tt, so the loop gain there depends on K_VCO holding up at ss.
- At ff the held curve is linear over 7.9 ps, below the 10 ps we aim for, because the tap edge is fastest there.
- The sample-to-pulse delay follows gate speed (263 to 766 ps), and the model must take it from the sampler testbench at each corner.
- tap3 drives the divider through the same tap buffer, so the divider sees the slower 2-fin edge.
