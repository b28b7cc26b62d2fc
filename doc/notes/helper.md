# Helper path: PFD, charge pump and loop filter

The helper loop is a classic tri-state PFD with a programmable dead zone, a current-source charge pump and a second-order passive filter. It pulls the ring in, guards the phase once the sampler has taken over, and carries the loop alone in fallback.

## PFD

Two kit flip-flops (DFFASRHQNx1_ASAP7_75t_R) clock on ref and div with D tied high. Their QN outputs go through a NOR and one inverter into both RESETN pins, so both flops clear once both raw pulses are high. The kit flop takes about 65 ps from RESETN to QN by itself, so no extra delay chain is placed in the reset path.

The dead-zone gate removes a fixed delay from the start of each raw pulse. An inverter with a strong pull-up and a weak stacked pull-down (two nmos_rvt l=40n nfin=1) ramps node `xu` (`xd` on the dn side) down when the raw pulse starts, and snaps it back when the pulse ends. Binary-weighted capacitors (1.33, 2.6, 4.75 and 9.6 fF, all scaled by cap_scale) are switched onto the ramp at their bottom plate by dz0..dz3. An unused capacitor is shorted by a transmission gate, so it carries no charge from one event to the next. The ramp is squared up by two inverters and then gates the raw pulse:

- up_dz = NOR(QN, ramp), the raw pulse without its first dead-zone delay
- up = AOI21(QN, ramp, dz_en), so dz_en high gives the gated pulse and dz_en low the raw pulse

The base delay of the ramp is matched to the reset width, so that code 0 gives a zone just above zero.

| Port | Direction | Function |
|---|---|---|
| ref, div | in | reference and divider clocks, rising edges compared |
| dz3..dz0 | in | dead-zone code, dz0 is the LSB |
| dz_en | in | high: up and dn carry the gated pulses |
| up, dn | out | to the charge pump |
| up_dz, dn_dz | out | gated pulses for the event flops of the logic |
| vdd, vss | supply | |

| Node | Meaning |
|---|---|
| qnu, qnd | flop outputs, high in the reset state |
| rstn | flop reset, active low |
| xu, xd | dead-zone ramps, at vdd between events |

The pfd bench drives ref and div through two copies of the ref_buffer, so that a zero offset at the sources is a zero offset at the PFD. The dead zone of a code is taken from a single offset beyond the zone as the offset minus the gated width, because the gated pulse grows one for one with the offset. The gated width grows a little slower than that far beyond the zone (the ff sweep read 248 ps for code 15 at 750 ps of offset and 237 ps at 406 ps), so each code is measured at an offset about 150 ps beyond its expected zone at that corner.

## Charge pump

A 17-fin mirror of nbias gives a 32 µA reference into a 96-fin pmos diode. The pmos diode feeds the up source (1:2) and a second nmos diode of 48 fins, which in turn feeds the down source (1:2). Every mirror device is an lvt device stacked over an rvt device on the same gate. This self-cascode keeps the output current flat down to about 0.15 V of headroom at tt, which the plain l=40n mirrors did not, and the low current density (about 0.35 µA per fin at the pmos output) lowers the saturation voltage further. The switches are rvt with 32 fins, placed on the vctrl side of each source. lvt switches leaked 57 nA of net current at ss, so they were dropped.

up goes through one NAND with cp_en to the pmos switch, and dn through a NAND and an inverter to the nmos switch. cp_en low also cuts the reference branch and holds every mirror node at its rail, so the pump draws no current when it is off and no node floats.

| Port | Direction | Function |
|---|---|---|
| up, dn | in | sources into, sinks from vctrl while high |
| cp_en | in | low: no current at all |
| vctrl | out | control voltage |
| nbias | in | bias convention, 2 µA per fin of nmos_rvt l=40n |
| vdd, vss | supply | |

## Loop filter

R1 = 4.4 kΩ from vctrl to `vint`, C1 = 24 pF from `vint` to vss and C2 = 1.2 pF on vctrl, all ideal and scaled by res_scale and cap_scale. While preset_en is high, a 2 kΩ / 2 kΩ divider switched at both ends ties vctrl to mid-supply, and a transmission gate shorts R1, so that C1 charges without the R1·C1 time constant. With preset_en low the divider draws no current.

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | control voltage |
| preset_en | in | high: vctrl and vint preset to mid-supply |
| vdd, vss | supply | |

## Results

Schematic figures from the pfd and charge_pump benches (`signoff sim signoff/krasp.toml BENCH --corner CORNER`).

| Figure | tt | ss | ff |
|---|---|---|---|
| reset_delay_ps | 84.4 | 118.6 | 61.1 |
| dz_code0_ps | 13.1 | 35.1 | 0.1 |
| dz_code3_ps (pull-in) | 102.9 | 195.2 | 47.5 |
| dz_code15_ps (guard) | 453.9 | 826.2 | 237.3 |
| dz_step_max_ps | 34.5 | 100.0 | 19.4 |
| dz_monotonic | 1 | 0 | 1 |
| up_dz_ok | 1 | 1 | 1 |
| pfd_power_uw | 3.0 | 2.7 | 3.5 |
| i_up_ua | 66.2 | 71.1 | 67.3 |
| i_dn_ua | 65.6 | 70.5 | 66.7 |
| mismatch_max_pct | 2.3 | 4.4 | 1.7 |
| net_charge_fc | 0.0009 | 0.088 | -0.0005 |
| returning_charge_fc | 0 | 0 | 0 |
| fb_net_charge_fc | -1.35 | -1.41 | -1.63 |
| cp_power_uw | 48.4 | 49.3 | 51.8 |

The dead zone scales with the ideal capacitors and with the weak pull-down, so it spreads from 0.52 times its tt value at ff to 1.8 times at ss. The pump current follows the bias, which rises with temperature. In lock nothing in the pump toggles, so the returning charge is zero and the net charge is the leakage of the two off switches.

## Design failures

**Kit flop operating point.** With the header's `.option rshunt=1e12`, a bare DFFASRHQNx1 with D and SETN tied high found no operating point at tt and ff ("timestep too small" before the first step). `rshunt=1e11` fixed the bare flop, but the whole pfd deck still failed at ff. With `rshunt=1e10` the pfd deck converges at tt, ss and ff, so the pfd bench adds that option after the header. The shunt draws at most 70 pA per node. The loop deck will need the same line.

**Gate capacitors.** We first built the dead-zone capacitors from nmos gates with source and drain on the switched plate. ngspice reported a singular matrix at the devices' internal thermal and drain nodes and found no operating point. Ideal capacitors replace them, at the cost of the ±20% passive spread on the zone.

**Charge left on unused capacitors.** With the bottom plate of an unused capacitor left floating, the plate was pulled below vss on long pulses and clamped by its switch. The first event after a code change then saw up to 40 ps more zone than the next one, and the steps of the sweep came out between 8 ps and 42 ps. A transmission gate that shorts each unused capacitor fixed it.

**Ground through a source.** A pfd deck with a 0 V source from vss to ground aborted with "timestep too small, trouble with node vvss#branch" at a reset event, and ran about four times slower. The bench now ties vss to node 0.

**Skewed clocks in the bench.** ref went through the four-inverter ref_buffer and div through two inverters, which put 17 ps between them. The up and dn widths at zero offset then differed by the same amount. Both now go through a ref_buffer.

**Pump mismatch.** Plain nmos_rvt and pmos_rvt l=40n mirrors at 2 µA per fin gave 18% up/down mismatch at the edges of the control range (charge_pump bench, tt, schematic), because neither output saturates in 0.2 V. Halving the current density with a second diode brought it to 7.5%, and the lvt-over-rvt stacks to 2.8%. At ss the up source still lost 10% at vdd - 0.2 V until the switches were doubled to 32 fins and the down mirror trimmed by one fin, which gave 4.4%.

**Leaky switches.** lvt pump switches let 57 nA of net leakage into vctrl at ss (0.23 fC per cycle, near the 0.25 fC budget). rvt switches cut it to 11 nA. Doubling their fins for headroom brought it back to 22 nA (0.088 fC per cycle).

**Floating pump nodes.** With cp_en low, the switch-side nodes and the second diode floated, and the ff deck found no operating point. Small devices now hold each of them at its rail while cp_en is low.

**Slow preset.** The first filter preset only the vctrl side, so C1 charged through R1 and took 470 ns to reach 90% in a probe deck at tt (schematic). Shorting R1 during preset cut it to 170 ns, with vctrl settling at 0.355 V. The filter has no bench of its own, so these figures are not checked by signoff.

## Open points

- The guard zone at ff (237 ps) leaves little handover margin. With the pull-in zone at 47 ps and T/2 = 125 ps, the divider-to-sampler offset d must stay under about 15 ps for 50 ps to spare. A zone that tracks the bias instead of plain device current would need an nbias port on the PFD.
- At ss the sweep is not monotonic between codes 11 and 12 (631 ps and 623 ps), and the steps reach 100 ps. The same result came at two different offsets, so it is the circuit and not the measurement. Codes 3 and 15, which the sequencer uses, are in order at every corner. We have not yet found why bit 2 adds less delay with bit 3 set at ss.
- The reset width is 61 ps to 119 ps, set mostly by the kit flop's reset to QN, not 40 ps.
- In fallback each cycle leaves -1.35 fC to -1.63 fC of net charge, from charge sharing at the switch-side nodes of the pump. The loop absorbs it as a static phase offset of about 20 ps. A dummy branch that holds these nodes at vctrl would remove it.
- The pfd bench needs `.option rshunt=1e10` after the header. The closed loop at tt found its operating point with the header's 1e12 (its `.ic` values hold the flops), while the loop at ff did not start (see the loop note).

## Pumps for the second ring

The second ring's K_VCO at 4.0 GHz is 4.5 GHz/V at tt in the model's fit (3.8 at ss, 5.0 at ff), against the 2.5 GHz/V that the pumps were sized for. With the first ring's pumps the model gave loop gains of 1.52 and 1.84 times the plan's typical at tt (sub-sampling and fallback) and 1.78 and 1.64 at ff (single-corner model runs, fitted gains). We scaled both pumps once:

- The charge pump's reference device went from 17 to 11 fins, so the pump gives 43.3 uA at tt against 66 (charge_pump bench at tt, schematic, 1.9 % mismatch).
- The gm_pump's degeneration went from 240 to 360 kOhm, so K_d fell from 0.542 to 0.415 uA/rad at tt (gm_pump bench at tt, schematic).

The model then gave 1.18 and 1.21 at tt, 0.78 and 1.40 at ss, and 1.38 and 1.07 at ff, all inside 0.5 to 1.6 (single-corner model runs, schematic fits). With doubled wires at ss the sub-sampling gain is 0.56.
