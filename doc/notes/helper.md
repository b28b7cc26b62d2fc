# Helper path: PFD, charge pump and loop filter

The helper loop is a classic tri-state PFD with a programmable dead zone, a current-source charge pump and a second-order passive filter. It pulls the ring in, guards the phase once the sampler has taken over, and carries the loop alone in fallback.

## PFD

Two kit flip-flops (DFFASRHQNx1_ASAP7_75t_R) clock on ref and div with D tied high. Their QN outputs go through a NOR and one inverter into both RESETN pins, so both flops clear once both have set. The kit flop takes about 65 ps from RESETN to QN by itself, so no extra delay chain is placed in the reset path. The raw pulse, and with it the reset delay, lasts 62 ps at ff, 86 ps at tt and 121 ps at ss.

Each side has its own dead-zone ramp. When its flop sets, an inverter turns off a 12-fin pull-up and discharges node `xu` (`xd` on the dn side) through 15 kΩ (scaled by res_scale) and a 4-fin nmos. Capacitors of 0.8, 1.25, 14 and 29 fF, scaled by cap_scale, are switched onto the ramp at their bottom plate by dz0..dz3, beside 0.2 fF that stays. An unused capacitor is shorted by a transmission gate, so it carries no charge from one event to the next. Two inverters square the ramp into `xsu`.

A dz output is high only while its own flop is set, the other flop is clear and its own ramp has run out:

- holdu = OR(xsu, rawd), where rawd is high while the dn flop is set
- up_dz = NOR(qnu, holdu)
- up = AOI21(qnu, holdu, dz_en), so dz_en high gives the gated pulse and dz_en low the raw pulse

The gated pulse therefore ends at the lagging edge rather than at the reset, and the zone is the ramp alone. It cannot fall below zero, and the lagging side never fires, because the leading flop is already set when its ramp could run out. holdu has its own NOR and inverter, so the raw path from qnu to up keeps the devices and loads it had, and the fallback pulses and the reset delay stay as they were.

The code splits into a fine and a coarse pair. dz1 and dz0 add about 7.5 ps a step at tt, which places the pull-in zone of code 3 at 83 ps, and dz2 and dz3 add about 185 and 375 ps, which place the guard zone of code 15 at 622 ps. A switched capacitor adds less than its value, because the wire and junctions of its bottom plate load the ramp while it is off (0.45 fF on dz0 added under 1 ps at ff). The plan's 30 ps steps from zero cannot be met by a ramp whose shortest delay is 61 ps, so we kept its two codes in use, widened the guard for the handover at ff, and kept the pull-in zone at ff clear of the handover window described below. The zone follows res_scale times cap_scale, and the gates and the ramp's nmos add a part that follows the process, so it spreads from 0.66 times its tt value at ff to 1.40 times at ss.

The sequencer changes the code on clk_ref, close to a reference edge. A bit switched on while a ramp runs pulls the ramp node down by charge sharing, so the cycle in which PULL_IN passes to HANDOVER can see a shorter zone and one early gated pulse. The first ramp had the same property. We have not simulated that cycle.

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
| rawu, rawd | inverted flop outputs, high while a flop is set |
| rstn | flop reset, active low |
| xu, xd | dead-zone ramps, at vdd between events |
| holdu, holdd | low while a gated pulse may pass |

The pfd bench drives ref and div through two copies of the ref_buffer, so that a zero offset at the sources is a zero offset at the PFD. up and dn drive the charge pump with its bias and cp_en high, into vctrl held at vdd/2, so the bench reads the zone that the pump delivers. A placement run first puts one slot a code and side 150 ps beyond the zone that the switched capacitance gives at that corner, and reads each side's gated zone from it. Each code is then measured on both sides at three offsets, 70, 120 and 170 ps beyond that placed zone, clear of the onset of the charge and the 20 ps after it (Pulses near the zone do not reach vctrl, below). Each side gets two zones:

- by gated width, the offset less the gated width, the mean of the three slots (`dz_gated{N}_ps` for up, `dz_gated{N}_dn_ps` for dn), because the gated pulse grows one for one with the offset
- by charge, the offset at which the charge into vctrl falls to zero (`dz_code{N}_ps` for up, `dz_code{N}_dn_ps` for dn). Every code's slots lie at the same distances beyond its own gated zone, and a pulse of the same width delivers the same charge whatever the code, so one parabola of the charge against that distance is fitted to all sixteen codes' slots of a side. Its root is the side's common zone beyond the gated one, and each code's zone moves from it by the mean of its own three charges off the curve, over the curve's slope there

The charge of a single-sided pulse grows more slowly the longer it lasts (see the charge pump's design failures), and a line through the three slots would read that as a narrower zone. The parabola follows it, but its root still moves by a few picoseconds with the distance of the slots from the zone (PFD design failures). `dz_charge_gap_max_ps` is the largest difference between the two zones over every code and both sides, and rows dz_charge_gap and crossing_dz_charge_gap hold it to 5 ps. `dz_min_ps` is the narrowest zone by charge on either side. The first event after a code change comes 0.7 ns into its slot rather than 0.2 ns, because of the slow refill described below. Two slots with code 0 and the edges 20 ps apart, one each way, check that no output fires inside the narrowest zone. A fallback cycle gives `fb_net_charge_fc` at vdd/2. The runs take a 2 ps step and are repeated at 1 ps when the kit flops stop one. The model's fit runs the same three decks (placement and the two measuring runs), and within one sign-off the two benches share them through the run store (`krasp/runcache.py`).

### PFD results

Schematic figures, pfd bench (`signoff sim signoff/krasp.toml pfd --corner CORNER`, and `signoff/crossings.toml` for the crossings, runs `build/pfd_CORNER`).

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| reset delay (ps) | 86.0 | 120.8 | 62.3 | 109.3 | 82.2 | 119.1 | 63.1 |
| zone, code 0 (ps) | 60.9 | 79.1 | 45.0 | 86.7 | 46.3 | 54.7 | 68.6 |
| pull-in zone, code 3 (ps) | 83.3 | 111.9 | 58.1 | 126.1 | 59.1 | 69.9 | 99.2 |
| guard zone, code 15 (ps) | 622.0 | 869.6 | 407.9 | 947.9 | 403.8 | 437.8 | 844.8 |
| narrowest zone, either side (ps) | 60.8 | 79.1 | 44.6 | 86.7 | 45.7 | 54.1 | 68.6 |
| largest step between codes (ps) | 170.8 | 239.4 | 112.3 | 256.8 | 110.9 | 117.3 | 236.3 |
| zones rise with the code (1 = yes) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| outputs only on their own side (1 = yes) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| power (µW) | 4.09 | 3.88 | 4.53 | 3.62 | 4.10 | 4.07 | 4.38 |

The raw pulses in fallback moved by 0.2 ps or less against the first PFD on the same stimulus (up and dn 85.99 and 86.30 ps before, 85.83 and 86.15 ps after at tt; 120.7 and 121.2 ps before, 120.5 and 121.0 ps after at ss; 62.3 and 62.5 ps before, 62.2 and 62.4 ps after at ff). The power rose by about 0.8 µW, because the larger ramp capacitors are partly discharged in every fallback cycle.

Model figures, model bench at each corner (`signoff sim signoff/krasp.toml model --corner CORNER`, runs `build/model_CORNER`), with the first PFD at ff for comparison (`build/model_base_ff`). Every row of the bench was met in each run.

| Figure | tt | ss | ff | ff, first PFD |
|---|---|---|---|---|
| pull-in zone, code 3 (ps) | 82.7 | 111.0 | 58.3 | 72.4 |
| guard zone, code 15 (ps) | 622.0 | 869.0 | 408.0 | 341.1 |
| largest PFD phase after handover (ps) | 90.5 | 228.1 | 64.1 | 312.1 |
| handover margin (ps) | 531.6 | 640.9 | 343.8 | 28.9 |
| slowest sub-sampling pull-in (cycles) | 75 | 134 | 80 | 185 |
| pull-in from beside the wrong-slope point (cycles) | 98 | 124 | 226 | 184 |
| cold start (µs), failed starts | 7.328, 0 | 7.336, 0 | 7.328, 0 | 7.328, 0 |

### PFD design failures

**Zone below zero.** The first outputs were NOR(qnu, xsu), high from the end of the ramp until the reset cleared the flop. The zone was then the ramp less the reset delay, and at the hot crossings with the passives at 0.8 the reset outran the ramp: code 0 gave -12 ps at ff_hot_low and -39 ps at ss_rc_low, where codes 1 and 2 also fell below zero and both gated outputs passed the lagging side's reset pulse. Gating each output with the other flop's state ends the pulse at the lagging edge, so the zone is the ramp alone (54.7 ps for code 0 at ss_rc_low now). The ramp lost its subtracted reset delay of 61 to 119 ps, so it was made faster (15 kΩ instead of 39 kΩ), its two lower capacitors smaller (0.8 and 1.25 fF instead of 1.0 and 1.55 fF) and its two upper ones larger (14 and 29 fF instead of 3.6 and 9.6 fF).

**Raw pulses narrowed.** Our first version put rawd into the output gates themselves (a three-input NOR and a wider AOI). The extra devices on up and its inner node narrowed the fallback pulses by 0.5 ps at tt and 2.3 ps at ss. The term now has its own gate (holdu), and the raw path is the first design's.

**Pull-in zone beside a handover window at ff.** With the first trim of the new ramp (1.0 and 1.55 fF on dz0 and dz1) code 3 gave 63 ps at ff, and the model bench there gave 335 ps of handover margin. Replacing only the pull-in zone in that fitted set showed a narrow window. With the zone at 64.5 to 69 ps, 60 of the 120 handover starts failed and the largest PFD phase reached 440 ps, beyond the guard. Below it the margin was about 340 ps, above it about 90 ps. The window lies just below the sampler's wrong-slope point, at the path offset plus half a ring period (-51 + 125 = 74 ps at ff), and the first PFD's pull-in zone of 72.4 ps sat just above it. dz0 and dz1 were cut to 0.8 and 1.25 fF, which puts code 3 at 58 ps at ff. The same replacement on the tt and ss sets gave no failed start for any zone from 70 to 140 ps and from 40 to 190 ps. The window moves with the path offset, which the PFD does not set, and the ff pull-in zone is only about 6 ps below it, so a change to the divider or the reference buffer can bring it back.

**Slow refill after a code change.** With a 6-fin pull-up, code 12 read 51 ps short at ss when it followed code 11 on the bench, against two events in a row at code 12 (773 and 825 ps). Switching bit 2's plate to vss while bit 3 holds its capacitor on the ramp node pulls that node down by charge sharing, and the pull-up had not refilled it in the 0.2 ns before the next edge. A ramp whose time constant is near 1 ns turns a few tens of millivolts into tens of picoseconds. A 12-fin pull-up cuts the shortfall to 13 ps (814 against 827 ps), which the bench's code 12 at ss still carries. The dip between codes 11 and 12 that the first ramp showed at ss had the same order of slots, and may have had the same cause; we have not rerun that netlist to check.

**Pulses near the zone do not reach vctrl.** A scratch probe on the pfd bench's deck (the same PFD, charge pump, bias and held vctrl at vdd/2, with slots 14 to 80 ps beyond each side's gated zone for codes 0, 3 and 15, schematic, outside the project) found that no charge reaches vctrl until the offset lies 20 to 26 ps (ff), 26 to 34 ps (tt) and 38 to 46 ps (ss) beyond the gated zone, in 4 to 6 ps steps, about the same for every code and both sides. The first slot that delivers carries a gated pulse of 24 to 25 ps and 1.2 fC at ff, 19 to 28 ps and 0.07 to 1.26 fC at tt, and 27 to 38 ps and 0.3 to 1.8 fC at ss, and the next slot out 1.3 to 2.3 fC on every side. Below it up_dz and up give runts (7 ps wide and 0.5 V high at ff, 20 ps beyond the zone) that do not open the 48-fin switch. The cause is the gate. At ff, code 0, readyu (the NOR of xsu and rawd) rises 149 ps after the ref edge and up_dz 13 ps later, while the pulse ends 24 ps after rawd rises, through readyu, holdu and the output NOR: the end path has one stage more than the start path. A pulse that readyu only just passes is thus already about 11 ps wide at up_dz, and the runts below it die in holdu, the output NOR and the pump's tapered driver. Some 20 ps past the onset the charge follows the pump current times the gated width again (ff, code 0, up: 1.17 fC at 71.7 ps and 3.64 fC at 125.7 ps give a zone of 46.1 ps against 45.7 ps gated).

The zone that the pump delivers therefore starts 20 to 46 ps beyond the gated zone, with a step of charge at its edge. For the guard code this widens the handover margin. For the pull-in code it moves the point where the helper lets go outwards by as much (code 3 at ff from 58 ps to about 76 ps, past the sampler's wrong-slope point at 74 ps).

The pfd bench and the model's fit now measure it. Each of the two measuring PFD runs ends with ten slots 1 to 64 ps beyond each side's placed zone of one code (the pull-in code in the first, the guard code in the second), and reads the onset halfway between the last slot that delivers under 0.01 fC and the first that delivers more, after which every slot must deliver more than the one before. `pulse_min` of a side is the largest distance from the zone by charge to the onset over the two codes, and the model's edge loop gives a gated pulse narrower than it no charge and a wider one its whole width beyond the zone, so the charge steps at the onset as the pump's does. The slots lie 7 ps apart, so an onset is known to ±3.5 ps. At tt, ss and ff the onsets of code 3 lie at 115.3, 157.6 and 83.1 ps (up) and 114.6, 156.7 and 75.6 ps (dn), against 83.3, 112.1 and 58.0 ps (up) and 82.6, 111.1 and 57.5 ps (dn) gated; pulse_min is 36.3, 44.3 and 28.2 ps (up) and 35.2, 42.4 and 23.1 ps (dn), and the largest onset beyond the gated zone is 32.1, 45.7 and 25.1 ps (pfd bench in the clean-clone CI run of 2212b94, schematic). In that run the model bench (model on schematic fits) gives a handover margin of 359.7, 636.8 and 193.5 ps at tt, ss and ff with pulse_min fitted, no failed start, and the start beside the wrong-slope point locked. With the onset from a separate run of the same kind (18.5 ps beyond the gated zone at most) the model at ff (run `build/model_ff2`, schematic fits) gives a handover margin of 190.4 ps (324.8 ps without it), no failed start of 2120, the start beside the wrong-slope point locked, and a slowest pull-in of 103 cycles (47 without it): a start that the helper lets go past the wrong-slope point is pulled to the sampler's next lock point, one ring period from the nearest (about 199 ps of PFD phase with the path offset of -51 ps), and reaches 214 ps on its way, which the guard zone still covers as the plan's handover rule asks. Code 3 therefore stays the pull-in code. The gate's longer end path is not mended, and the onset stands in `signoff/pending` (helper_pulse_min).

**Slots placed from the expected zone.** The measuring slots lay 50, 100 and 150 ps beyond a zone estimated from the switched capacitance, the process and the RC product. At the crossings that estimate missed by -50 to +80 ps: at ss_cold codes 4 to 15 lay 31 to 38 ps beyond it, at ss_rc_low every code 16 to 36 ps, and at ff_rc_high every code 18 to 80 ps short of it (pfd bench at the four crossings, runs `build/pfd_ss_cold`, `build/pfd_ss_rc_low` and `build/pfd_ff_rc_high`, schematic). The nearest slot then fell inside the onset at ss_cold and ss_rc_low, where no gated pulse passed and the bench stopped, and at ff_rc_high the slots lay up to 230 ps out, so the zone by charge of code 15 came 22.3 ps short and below code 14's. A placement run now reads every code's gated zone from one slot 150 ps beyond the estimate, and the measuring slots are placed from it. With the slots 50 ps beyond the placed zone the charge zone lay 12.5 to 15.5 ps wide of the gated zone at ss and 7 to 10 ps wide at ss_rc_low, because the nearest slot sat within 10 ps of the onset, where the charge rises faster than the width (runs `build/pfd_ss`, `build/pfd_ss_rc_low`). At 70, 120 and 170 ps every slot lies 25 ps or more beyond the onset.

**Zone by charge against the gated zone.** With the tapered drivers and the slots 70 to 170 ps beyond the placed zone, a parabola through each code's own three slots gave zones by charge 2 to 6 ps inside the gated zone at tt and ff and 0 to 5.5 ps outside it at ss, except code 15 on the dn side, the longest single-sided pulses: -7.4 ps at tt, +6.7 ps at ss, -5.8 ps at ff and -15.6 ps at ff_rc_high (runs `build/pfd2_CORNER`, schematic). In the model_wire2x bench at ff the same reading put code 5's up zone 0.1 ps below code 4's (177.7 against 177.8 ps, two codes 2.6 ps apart by gated width), and the model's fit stopped (clean-clone CI run of c235e2e). The charges of one slot distance agree between codes to about 1 % (3.17 to 3.20 fC, 5.38 to 5.43 fC and 7.62 to 7.65 fC there), and a parabola through three of them extrapolates that noise 70 ps back into 1 to 3 ps of zone. The charge curve is now fitted once a side to every code's slots, and a code moves from it only by its own charges' mean distance from the curve. Read that way from the same waves, the zones rise with the code there (gap at most 2.7 ps), and the largest gap is 4.3 ps at tt, 3.4 ps at ss and 4.9 ps at ff, and 3.3, 2.1, 1.6 and 6.2 ps at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high, where every code lies 5.5 to 6.2 ps inside its gated zone. The gap moves by up to 15 ps with the slots' distance from the zone, so the zone by charge is a property of the charge curve over the distances that the slots sample, not of the pump alone.

**Slots too short for the pump's charge tail.** The pfd bench's slots ended 0.5 ns after the later clock fell, with the clocks high for 0.8 ns, while the model's fit ran the same codes with the clocks high for 0.3 ns and 0.8 ns after the fall, because the dump node returns to vctrl within about 0.5 ns of a single-sided pulse and its tail belongs to the slot's charge. The bench therefore cut the tail off every slot: at tt its zones by charge lay about 2 ps inside the fit's (code 0 up 57.8 against 60.0 ps), its pump currents read 42.4 and 43.4 µA against the fit's 44.0 and 44.8 µA, and its largest gap was 4.27 ps against the fit's 2.07 ps on the same circuit (clean-clone CI run of 2212b94, schematic). The bench now runs the fit's slots, with the two inside slots of its own, and the fit runs the bench's three decks, so the two read the same waves. At tt the bench's largest gap is 2.22 ps and the fit's zones moved by at most 0.4 ps (pfd and model benches at tt, commit 850ef9f, schematic), and in the clean-clone CI run of f84af6c the gap is 2.22, 4.81 and 4.19 ps at tt, ss and ff, and at ff_rc_high the gap is 4.95 ps (worst code 0 dn, 64.9 ps by charge against 69.7 ps gated; pfd bench of the crossings configuration at ff_rc_high, commit 850ef9f, schematic), within the 5 ps of row crossing_dz_charge_gap, with 0.05 ps to spare.

## Charge pump

The pump steers two sources that run all the time. Each source feeds a pair of equal switches: one into vctrl, one into a dump node. A unity-gain buffer holds the dump node at vctrl, so a source that is switched off keeps its drain near vctrl instead of at a rail, and the switches see almost no voltage when they change over. The output nodes then never sit at a rail while cp_en is high.

An 11-fin mirror of nbias gives a 22 uA reference into a 192-fin pmos diode. The diode feeds the up source (384 fins, 1:2) and a 192-fin copy into a 96-fin nmos diode, which feeds the down source (190 fins, two fins short of 1:2). Every mirror device is an lvt device stacked over an rvt device on the same gate. The stacks run at half the current density of the first pump, so that up holds its current at the top of the control range at the 105 uA which the bias gives at ss, 125 C with the passives at 0.8 in the first design. With today's reference the pump gives 43.5 uA at tt and 72 uA at that crossing.

The switches are rvt with 48 fins. The pmos output switch is driven from up through a NAND with cp_en and two inverters (upb), its dump switch through a NOR with cpb and an inverter from the middle of that chain (up_dump). The nmos output switch is driven from dn through a NAND with cp_en and three inverters (dng), its dump switch through a NAND with cp_en and an inverter from the middle of that chain (dn_dump). One switch of each pair is on while cp_en is high, and each dump switch opens one stage after its output switch closes.

| Stage | up side (pmos switches) | dn side (nmos switches) |
|---|---|---|
| input NAND with cp_en | nmos 5 + 5 stacked, pmos 3 | nmos 4 + 4 stacked, pmos 4 |
| first inverter | nmos 6, pmos 11 | nmos 4, pmos 9 |
| second inverter | nmos 19, pmos 11 (upb) | nmos 14, pmos 8 |
| third inverter | | nmos 13, pmos 23 (dng) |
| dump gate | NOR nmos 6, pmos 12 + 12 stacked, then inverter 16/16 | NAND nmos 8 + 8 stacked, pmos 6, then inverter 16/16 |

Each chain tapers by about three a stage, and each stage is skewed towards the edge that closes its switch: a 48-fin switch conducts only near the end of its gate's swing (vctrl plus a threshold on the nmos side, vctrl less one on the pmos side), so the closing edge must be fast and the opening edge may be a little late. A 150 fF capacitor (scaled by cap_scale) on the down mirror's gate nr holds it while the up source runs alone into dump (design failures below).

The buffer is two five-transistor followers on one output, an slvt nmos pair for the top of the control range and an slvt pmos pair for the bottom, each with about 5.5 uA at tt from the pump's own diodes. It supplies only the difference of the two sources while both are dumped. During a long single-sided pulse it cannot carry a whole source current, so dump and the idle source's node run towards a rail and recover within about 1.5 ns after the pulse (probe at ss, 125 C, passives 0.8, and at ff). Only pull-in gives such pulses.

cp_en low cuts the reference branch, which turns off both sources and both buffers, and turns every switch off. The source node pu is then held at vss and nd at vdd, the far rail of each, so the off output switch has vctrl as its source and its gate reverse-biased by at least 0.2 V over the control range. A pump held at the near rail, as in the first design, leaks through a switch with no gate bias. The remaining leakage is drawn from the supply and does not reach vctrl (cp_off_supply_na below). When cp_en rises with up and dn low, pu, nd and dump come within 10 mV of their levels in 1.2 to 3.1 ns and put under 0.1 fC into vctrl (probes at tt, ss, ff and ss, -40 C). A PFD pulse inside that time shares their charge with vctrl.

| Port | Direction | Function |
|---|---|---|
| up, dn | in | steer the up source into vctrl, the down source out of it, while high |
| cp_en | in | low: no current at all, every node held |
| vctrl | inout | control voltage |
| nbias | in | bias convention, 2 uA per fin of nmos_rvt l=40n |
| vdd, vss | supply | |

The charge_pump bench measures the static currents in two DC sweeps over the control range and the net leak into vctrl in a third, in which every path that touches vctrl is switched off behind its own ammeter: the pump with cp_en low, the pump idle with cp_en high, the filter's preset network with preset_en low, and the gm_pump with ss_en low. leak_na is the worst net sum over the control range with the pump off either way, and row cp_leak holds it to 2 nA. Five transient runs, one a control point, pulse both switches for 85 ps a cycle as the PFD does in fallback. The bench took 72 to 78 CPU seconds a corner against 201 for the first pump at ss.

Schematic figures (charge_pump bench with the tapered drivers, run folders `build/cp_CORNER`, the crossings from `signoff/crossings.toml`), with the fallback rows of the 2-fin drivers from the runs before them. Leaks are in nA, positive into vctrl.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|
| i_up_ua at mid-range | 43.5 | 49.4 | 43.1 | 27.0 | 75.3 | 71.9 | 28.8 |
| i_dn_ua at mid-range | 43.2 | 49.2 | 42.8 | 26.7 | 75.1 | 71.5 | 28.6 |
| mismatch_max_pct | 1.58 | 2.31 | 1.33 | 1.39 | 2.13 | 2.76 | 1.28 |
| leak_na (net) | 0.23 | 0.72 | 0.35 | 0.16 | 1.13 | 0.72 | 0.35 |
| leak_cp_off_na | -0.12 | -0.23 | -0.20 | -0.07 | -0.38 | -0.23 | -0.20 |
| leak_cp_idle_na | -0.12 | -0.04 | -0.19 | -0.07 | -0.10 | -0.02 | -0.19 |
| leak_filter_na | -0.09 | -0.12 | -0.13 | -0.07 | -0.18 | -0.12 | -0.13 |
| leak_gm_na | -0.02 | 0.68 | -0.03 | -0.02 | 1.00 | 0.68 | -0.03 |
| fb_net_charge_fc | 0.15 | 0.28 | 0.16 | 0.20 | 0.23 | 0.31 | 0.17 |
| fb_returning_charge_fc | 3.82 | 1.14 | 17.21 | 3.71 | 4.63 | 1.32 | 8.65 |
| fb_net_charge_fc, 2-fin drivers | -0.60 | -0.82 | -0.60 | -0.50 | -0.68 | -0.87 | -0.52 |
| fb_returning_charge_fc, 2-fin drivers | 1.06 | 0.48 | 1.25 | 0.81 | 1.16 | 0.66 | 1.00 |
| cp_power_uw | 71.8 | 76.9 | 75.3 | 43.1 | 116.3 | 110.4 | 51.7 |
| cp_off_supply_na | 15.2 | 415 | 4.71 | 2.07 | 757 | 415 | 4.71 |
| dump_offset_mv | 9.6 | 20.2 | 6.3 | 6.6 | 16.8 | 23.5 | 5.9 |
| bench_cpu_seconds | 73.1 | 72.0 | 74.8 | 77.6 | 72.7 | 77.8 | 75.1 |

- The gm_pump, which is not changed here, is the largest leak at 125 C (1.01 nA at ff_hot_low). The pump's and the filter's own leaks stay at 0.07 to 0.2 nA at -40 C and do not follow the size of the buffer's input pairs, so we read them as gate tunnelling of the switches from vctrl, which this kit's cards include (igcmod = 1).
- With a reference of 17 fins, which gives the first design's 105 uA at ss, 125 C with the passives at 0.8, up held 103.3 uA at the top of the control range against 107.8 uA at the bottom, and the mismatch was 3.6 % (scratch probe of the same stacks, schematic).
- With the 2-fin drivers each fallback cycle left -0.5 to -0.9 fC. Forcing dump onto vctrl in a probe at tt (with 64-fin switches) moved it by under 0.12 fC, and 32-fin switches took the worst point from -0.85 to -0.36 fC, so it came from the switches and not from the buffer's offset. The tapered drivers leave 0.15 to 0.31 fC, the largest at ss_rc_low, and the pfd bench, whose own PFD drives the pump, gives 0.09, 0.11 and 0.08 fC at vdd/2 at tt, ss and ff, and 0.05 to 0.10 fC at the four crossings (`fb_net_charge_fc`, clean-clone CI run of 2212b94).
- fb_returning_charge_fc rose to 1.1 to 17 fC. After the pulses i(vctl) changes sign at every time step, ±7.5 to ±17 uA at ff, which we read as the trapezoidal rule ringing on the current of the ideal vctrl source rather than a current of the pump. Net charges are not moved by it (one step is under 0.02 fC), but the returning charge of these runs overstates the ripple.
- The buffer's offset (dump_offset_mv) is largest at the ends of the control range at 125 C. Four times the buffer current cut it only from 31 to 25 mV at ss, 125 C with the passives at 0.8, so it is set by the followers' low gain at these lengths, and it costs no leak because the off switch is reverse-biased there.
- cp_off_supply_na is leakage of the off stacks and followers into vss, 0.3 to 0.6 uA at 125 C. It does not reach vctrl.

### Design failures

**Zone by charge wider than the gated pulse.** The PFD's gated pulses were right, but the pump turned them into less charge than their width promised. Its switch drivers were 2-fin gates on 48-fin switches: upb came from a NAND of two stacked 2-fin nmos, dng from a 2-fin inverter, and up_dump and dn_dump from 2-fin gates as well. A switch conducts only near the end of its gate's swing, so each slow edge took the first part of every pulse. In a probe of the pfd deck with the pump at ff, code 3 (run `build/probe/base_ff`, schematic), slots 86, 116, 156 and 256 ps ahead delivered 0.02, 1.77, 3.59 and 8.08 fC on the up side and 0.58, 2.08, 3.68 and 7.18 fC on the dn side. The zone by charge (root of the parabola through the 86, 156 and 256 ps slots) was 85.6 ps up and 74.0 ps dn against gated widths of 58.1 and 57.6 ps, which put the up side past the sampler's wrong-slope point at ff. We replaced the drivers with chains that taper by about three a stage and are skewed towards the edge that closes each switch (table in the Charge pump section). The pfd bench now reads code 3 at ff at 54.9 ps up and 52.8 ps dn by charge against 58.0 and 57.5 ps gated, and at ss at 113.4 and 114.3 ps against 112.1 and 111.1 ps (clean-clone CI run of 2212b94, schematic). Symmetric chains of the same taper still lost about 7 ps on the up side at ff (run `build/probe/v1_ff`). Skew enough to bring the shortest codes at ss within 5 ps pushes ff beyond -5 ps. With the slots placed from the expected zone the present skew left ff and tt 1 to 5 ps narrow and codes 0 to 2 at ss 5 to 7 ps wide (7.2 ps at ss, run `build/pfd_ss` of that placement); with the slots placed from the placement run and one charge curve a side it leaves every code within 4.9 ps at tt, ss and ff and within 6.2 ps at the crossings (PFD design failures, Zone by charge against the gated zone).

**Down current falling during a dn pulse alone.** During a dn pulse with no up pulse the up source runs into dump, which the followers cannot sink, and pu rises towards vdd. The drain capacitance of the 384-fin Npm1 lifts pr, and through the 192-fin copy nr falls. In a probe at ss, code 3 (run `build/probe/v4_ss/nodes`, schematic), a 220 ps dn pulse began at 55 uA and ended at 39 uA while pu rose from 0.37 to 0.62 V, pr by 14 mV and nr fell by 11 mV. The up side does not see it, since the up source hangs on pr directly. A capacitor of 200 fF on nr raised the charge that the code 3 dn slots at ss gained per 50 ps from 2.34 and 2.10 fC to 2.50 and 2.40 fC (runs `build/pfd_ss_v4` and `build/probe/v5_ss`, schematic); we kept 150 fF, scaled by cap_scale.

**Output switches at the rails.** In the first pump an off switch had its source node held at the rail by the off current source, so it leaked with no gate bias. At ss, 125 C the pump put 14 to 22 nA into vctrl with every path off and 32 nA at ff_hot_low (DC probe, schematic). Steering the sources into a held dump node and, with cp_en low, holding each source node at the far rail brought the pump under 0.4 nA at every corner and crossing.

**Up current at the top of the range.** At ss, 125 C with the passives at 0.8, the first pump at 105 uA lost up at the top of the control range (8.2 %). The same stacks at today's 72 uA still reached 4.3 %, from up at the top and down at the bottom. Halving the density in both stacks and 48-fin switches gave 2.8 %, and 3.6 % at 105 uA.

**Operating point with cp_en low at -40 C.** The first steering pump found no operating point with cp_en low at ff and at ss, -40 C: the stack nodes of the two input NANDs and the pmos follower's tail were tied only by femtoamps. Holding them at vss while cp_en is low fixed the DC sweeps at every corner and crossing. The leak deck still needs `.option rshunt=1e11` instead of the header's 1e12 for the pump with cp_en low, and its gates tied to vss rather than to ground, so the bench carries both. A transient that starts with cp_en low at ss, -40 C also needs the 1e11 shunt for its operating point. The loop's transistor decks start with uic. The whole-loop deck, which finds an operating point, runs at tt and ss only, where the same start converged with the header's shunt in probes. A deck with self-cascode loads in the followers, or lvt input pairs, failed again at ss, -40 C, so the followers keep plain l=40n loads and slvt pairs.

## Loop filter

R1 = 4.4 kOhm from vctrl to `vint`, C1 = 24 pF from `vint` to vss and C2 = 1.2 pF on vctrl, all ideal and scaled by res_scale and cap_scale. While preset_en is high, a 2 kOhm / 2 kOhm divider ties vctrl to mid-supply and a transmission gate shorts R1, so that C1 charges without the R1 C1 time constant. The divider is switched at both ends, so it draws nothing while preset_en is low.

The divider's switches sit next to vctrl: an nmos towards the vdd resistor and a pmos towards the vss resistor, 16 rvt fins each. Switched off, each has vctrl as its source and its gate reverse-biased by at least 0.2 V over the control range.

| Port | Direction | Function |
|---|---|---|
| vctrl | inout | control voltage |
| preset_en | in | high: vctrl and vint preset to mid-supply |
| vdd, vss | supply | |

The charge_pump bench measures the preset network's leak with preset_en low (leak_filter_na in the table above, at most 0.18 nA out of vctrl). A transient probe of the filter alone (schematic, not checked by signoff) brought vint from either rail to within 10 mV of its final value in 240 to 265 ns at tt, 360 to 420 ns at ss, 490 to 560 ns at ss, -40 C and 140 to 150 ns at ff, inside the sequencer's BIAS state. The preset settles at 0.353 V at tt, 0.327 V at ss and 0.377 V at ff.

### Design failures

**Preset leak.** With pmos and nmos switches at the rails, the off divider had a switch with no gate bias at each end, and the pmos side won: 6.5 to 9.2 nA into vctrl over the control range at ss, 125 C and 8.5 to 14.3 nA at ff_hot_low (DC probe, schematic). The 0.18 uS shunt of the ac fit had only estimated this leak. Moving the switches to the vctrl side with the type that is reverse-biased there cut it to under 0.2 nA at every corner and crossing.

## Results

Schematic figures from the pfd and charge_pump benches (`signoff sim signoff/krasp.toml BENCH --corner CORNER`). These are the first design's PFD and charge pump. The ramp-only PFD's and the current-steering pump's figures stand in their own sections above; the pump items of the design failures below also belong to the first pump.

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

## Start of pull-in

The helper starts in PULL_IN from the preset, with the band that the search kept. The figures below are model estimates from the logic's cold starts around the edge-by-edge model (`cold_start` of `krasp.logic` on the parameter sets that model bench runs fitted at each corner and crossing on the circuits of 7ad0556, schematic fits, run folders `build/cold_after/CORNER`, and the same runs on the RTL of 7ad0556 in `build/cold_CORNER_before2` for the rows without ALIGN) and schematic figures from a deck of the helper's circuits (`python3 -m krasp.pullin build/pullin_ss LEAD_PS`, where `build/pullin_ss` holds the header, netlist and fitted set of the model bench run in `build/model_ss_before`, run folders `build/pullin_ss/pull_in/leadLEAD_PS`). That deck holds the pfd, charge_pump, loop_filter, bias and ref_buffer on the fitted ring of the loop bench, set to the lock band's frequency at the preset.

| Figure | tt | ss | ff | ss_cold | ss_rc_low | ff_rc_high | ff_hot_low |
|---|---|---|---|---|---|---|---|
| lowest vctrl after PULL_IN begins, without ALIGN (V) | 0.248 | 0.168 | 0.235 | 0.223 | 0.120 | 0.248 | 0.105 |
| lowest vctrl after PULL_IN begins (V) | 0.326 | 0.318 | 0.367 | 0.314 | 0.330 | 0.336 | 0.316 |
| highest vctrl after PULL_IN begins (V) | 0.375 | 0.340 | 0.410 | 0.333 | 0.358 | 0.395 | 0.339 |
| slowest cold start, without ALIGN (µs) | 7.328 | 7.336 | 7.328 | 7.336 | 7.332 | 7.324 | 7.324 |
| slowest cold start (µs) | 7.420 | 7.448 | 7.388 | 7.484 | 7.472 | 7.480 | 7.468 |

The model bench at ss gives the same figures (`signoff sim signoff/krasp.toml model --corner ss --out build/model_ss_after`, cold_start_vctrl_low_v and cold_start_us), and every other row it printed before ALIGN is unchanged (`build/model_ss_before`).

### Design failures

**vctrl below the control range when the pump starts.** Without ALIGN, vctrl fell to 0.168 V at ss and 0.105 V at ff_hot_low in the first cycles of PULL_IN. We had read it as the ripple of the first long pulses across R1, which is the mechanism but not the cause. The cause is the PFD's phase when the pump starts. The divider runs free through SEARCH and the PFD keeps pairing edges with the pump off, so PULL_IN can begin at any phase up to a whole reference period. The last counted band is the one above the result, 1.75 % fast at tt and ss, so the div edge walks ahead and the PFD usually sits on the down side. In the worst start at ss the PFD phase of the first PULL_IN cycles was -3.47, -3.53, -3.30, -2.77, -2.12, -1.49 and -0.95 ns (model). Each of these pulses takes the pump's 49 uA across R1 (5.28 kΩ at ss) through C2, with a time constant of 7.2 ns, so the proportional path answered a phase error of most of a period. vctrl fell to 0.170 V while vint fell only from 0.332 to 0.321 V.

- The frequency error is not the cause. The lock point lies 3.9 mV above the preset at ss (0.3364 against 0.3325 V), 15.6 mV below or 15.4 mV above it at tt (bands 7 and 6) and 11.6 mV above it at ff. Moving vint by 3.9 mV at ss takes 0.12 pC, or 2.4 ns of pump current, less than the first pulse alone.
- We found no start that ran 4 % fast. At tt bands 6 and 7 lie 1.7 % either side of 4.0 GHz at the preset, so their counts fall about one either side of 64, and the eight starts keep band 6 five times and band 7 three times (the fit's own search picks band 7 from the frequency table). At ss band 14 runs 0.4 % slow and at ff band 1 1.5 % slow. Without ALIGN the largest frequency error after PULL_IN began came from the dip itself, 3.82 GHz (4.5 % slow) in the first PULL_IN cycle of cold_start_0_pos at tt, the start that the cold-start plot showed, and 3.44 GHz at ss. The phase error in the cold-start plot is wrapped to ±125 ps, so its slopes alias and do not read as frequency.
- The helper's circuits show the same. From a divider lead of 3466 ps at ss the down pulses were 3.42, 3.22, 2.72, 2.09, 1.47, 0.93 and 0.50 ns wide, vctrl fell to 0.176 V in the fourth cycle and vint to 0.326 V there (0.311 V at its lowest), against 0.168 V and 0.321 V in the model's start (schematic, 241 CPU seconds).
- The trace of the cold starts kept vctrl at the end of each cycle, which hides part of a pulse's drop across R1 (0.170 V against 0.168 V inside the cycle at ss). The model now gives the lowest and highest vctrl inside each cycle, and a cold start fails when vctrl leaves 0.2 V to vdd - 0.2 V after PULL_IN begins.

The fix is the sequencer's ALIGN state between SEARCH and PULL_IN (sequencer document, section Phase alignment). It keeps the preset on and the pump off, runs the ring one band below the kept band so that the PFD's phase walks through zero, and starts PULL_IN at the first quiet cycle under the guard code, at most 128 cycles later. The largest PFD phase at the start of PULL_IN is then 0.43 ns at ss (model). From that lead the helper's circuits give down pulses of 0.38, 0.34, 0.28 and 0.22 ns and a lowest vctrl of 0.317 V, against 0.318 V in the model (schematic, 236 CPU seconds). ALIGN lasts 4 to 30 cycles in the cold starts at tt, ss and ff and adds up to 0.16 µs to the slowest cold start. The pump current and R1 are unchanged, so the loop gain is too. We did not restart the divider on a reference edge, which would align the phase directly, because the divider has no reset and that would need a new control and a change of the divider.

## Open points

- The first PFD's open points (a guard zone of 237 ps at ff, the dip between codes 11 and 12 at ss, a zone that the reset subtracted from) are answered by the ramp-only zone in the PFD section above.
- In fallback the first pump left -1.35 fC to -1.63 fC of net charge each cycle, from charge sharing at its switch-side nodes. The current-steering pump, whose dump node a follower holds at vctrl, left -0.50 to -0.87 fC with its 2-fin drivers and leaves 0.15 to 0.31 fC with the tapered drivers (charge_pump bench at the corners and crossings, schematic).
- The zone by charge is read from three slots 50 to 150 ps beyond the expected zone, and at ss its root moves by up to 6 ps with the slots' distance from the zone (codes 0 to 3 against 12 to 15). The charge of the first 50 ps of a pulse is what differs (PFD design failures, Pulses near the zone do not reach vctrl), so slots nearer the zone would need an expected zone better than the present ±50 ps, or a second run placed from the first run's gated zones.
- A dn pulse alone still loses a few percent of its current over 200 ps, because the dump buffer cannot carry a whole source and pu runs towards vdd. The capacitor on nr slows the pump's start after cp_en rises, which we have not probed again (1.2 to 3.1 ns before).
- The pfd bench now runs the charge pump and three slots a code on each side, and took 961 CPU seconds at ss (661 s of wall time on two workers, `build/pfd_ss`) against 130 CPU seconds at ff before. With the placement run and the onset slots it takes 972 to 1075 CPU seconds a corner and 765 to 891 at the crossings (clean-clone CI run of 2212b94).
- The pfd bench needs `.option rshunt=1e10` after the header. The closed loop at tt found its operating point with the header's 1e12 (its `.ic` values hold the flops), while the loop at ff did not start (see the loop note).


## Pumps for the second ring

The second ring's K_VCO at 4.0 GHz is 4.5 GHz/V at tt in the model's fit (3.8 at ss, 5.0 at ff), against the 2.5 GHz/V that the pumps were sized for. With the first ring's pumps the model gave loop gains of 1.52 and 1.84 times the plan's typical at tt (sub-sampling and fallback) and 1.78 and 1.64 at ff (single-corner model runs, fitted gains). We scaled both pumps once:

- The charge pump's reference device went from 17 to 11 fins, so the pump gives 43.3 uA at tt against 66 (charge_pump bench at tt, schematic, 1.9 % mismatch).
- The gm_pump's degeneration went from 240 to 360 kOhm, so K_d fell from 0.542 to 0.415 uA/rad at tt (gm_pump bench at tt, schematic).

The model then gave 1.18 and 1.21 at tt, 0.78 and 1.40 at ss, and 1.38 and 1.07 at ff, all inside 0.5 to 1.6 (single-corner model runs, schematic fits). With doubled wires at ss the sub-sampling gain is 0.56.

## gm_pump nudge

The sampler's characteristic is periodic in the ring period, so half a period from its lock point it has a wrong-slope point, an unstable equilibrium. A handover start beside it leaves only as fast as its distance grows, and a start exactly on it stays there in the noiseless model. With no nudge, such a start at tt left after 219 cycles, and only through the model's own ripple within a cycle (`krasp.model.handover` on the set fitted by the model bench at 7ad0556 at tt, run `build/model_base`, with the nudge charge at zero).

The sequencer now raises `nudge` in the first 32 cycles of HANDOVER, and the gm_pump then adds a small known charge Q into vctrl each cycle. A constant charge moves the unstable equilibrium by delta, about Q over the slope of the detector's charge characteristic there. A start that sits on the moved point for the 32 cycles is delta away from the point when the nudge ends, and any other start near it leaves sooner. The escape is therefore bounded by the 32 cycles plus the escape from delta. The model bench prints that bound as `wrong_slope_escape_bound_cycles`, the pull-in of a start placed on the moved point with each of the five net charges, and the smallest delta as `nudge_delta_ps`.

### Size

- When this was sized, the model's characteristic near the wrong-slope point was the mirror of the one near the lock point, so delta at that point equalled the static error that the nudge leaves near lock. The model now fits the characteristic over the whole period, whose slope at the wrong-slope point is 0.035 to 0.055 fC/ps at the corners (model fit note), and the model bench prints delta there as `nudge_delta_ps`. The plan's wish for delta of about 10 ps and for a nudged start near lock to stay inside the linear range pull against each other at ff, where the linear range is 9.3 ps.
- We took Q near 0.45 fC at tt and ff. By the static error Q / (K_d T_ref) that is 10.7 ps at tt (linear range 16.3 ps), 14.8 ps at ss (25.8 ps) and 8.4 ps at ff (9.3 ps), with the model bench's fitted K_d and nudge charge.
- A nudge that sinks moved the point less per femtocoulomb at ff, where the characteristic is steeper on that side, and at -0.85 fC it cut the ff handover margin from 337 to 156 ps. A sourcing nudge of 0.25 to 0.55 fC cost 0 to 17 ps of margin at the three corners and failed no start (`krasp.model.handover.handover_margin` on the sets fitted by the model bench at 7ad0556 at tt, ss and ff, run `build/model_base`, with the nudge charge replaced).
- The current flows over the whole reference period rather than while `pulse` is high. The pulse lasts 166 ps at ff and 504 ps at ss, so a charge set by the pulse width would have been about 3.5 times larger at ss than at ff. For delta of 10 ps at ff that is about 1.6 fC at ss, a shift near 40 ps, beyond the 25.8 ps linear range.

### Circuit

| Device | Size | Function |
|---|---|---|
| NAND and inverter | rvt, 1 fin | nudge_on high while nudge and ss_en are high |
| reference | nmos_rvt l=40n, 1 fin, gate nbias | 2 uA, cut by an nmos above it while off |
| diode | pmos_rvt l=40n, 18 fins | sets the mirror gate, pulled to vdd while off |
| output | pmos_rvt l=40n, 1 fin | about 110 nA, 0.45 fC a cycle at tt |
| switch | pmos_rvt, 1 fin, gate nudge_onb | into vctrl; its drain rests at vss while off |

While off, every node rests at a rail, and the off switch faces vctrl with its gate reverse-biased by vdd less vctrl, as the charge pump's switches do. The current follows nbias, as the pump's tails do, so it rises about 15 % from tt to ss, 125 °C.

### Results

Schematic, gm_pump bench (`signoff sim signoff/krasp.toml gm_pump --corner C --out build/gm_C`). `nudge_charge_fc` is the difference of the charge per cycle with nudge high and low at the same ring delays (7.5, 15 and 22.5 ps), interpolated to the held zero, at vctrl = vdd/2. The other figures of the bench did not move.

| Figure | tt | ss | ff |
|---|---|---|---|
| nudge_charge_fc at vdd/2 | 0.450 | 0.516 | 0.445 |
| lowest and highest over the three control levels (fC) | 0.425, 0.464 | 0.492, 0.531 | 0.411, 0.460 |
| kd_ua_per_rad | 0.415 | 0.352 | 0.517 |
| sat_charge_fc | 1.715 | 1.688 | 1.489 |
| net_charge_fc, nudge low | 0.106 | 0.132 | 0.104 |
| bench_cpu_seconds | 477 | 548 | 486 |

Model, model bench (`signoff sim signoff/krasp.toml model --corner C --out build/model_C`), on the set it fitted from its own schematic runs, against the same bench at 7ad0556 before the nudge (runs `build/model_base`, schematic fits):

| Figure | tt | ss | ff |
|---|---|---|---|
| fitted nudge charge (fC) | 0.450 | 0.516 | 0.445 |
| delta, smallest over the net charges (ps) | 10.5 | 14.8 | 8.6 |
| escape bound (cycles) | 91 | 117 | 74 |
| pull-in from 5 ps beside or on the wrong-slope point (cycles) | 86 | 97 | 72 |
| the same before, from 5 ps beside only | 87 | 111 | 75 |
| slowest sub-sampling pull-in (cycles), before | 68, 61 | 143, 129 | 47, 51 |
| handover margin (ps), before | 528.6, 528.6 | 633.8, 649.3 | 328.7, 336.9 |
| failed handover starts | 0 of 1480 | 0 of 1160 | 0 of 1960 |
| bench_cpu_seconds | 817 | 905 | 939 |

The logic bench fitted the tt set with 0.450 fC and passed all 19 cases, each of which checks that nudge is high in exactly the first 32 cycles of every stay in HANDOVER (`signoff sim signoff/krasp.toml logic --out build/logic`, 571 CPU seconds). The charge_pump bench at ss, whose leak deck ties nudge and ss_en low, gave leak_na 0.720 nA and leak_gm_na 0.683 nA, as before (`build/cp_ss`, 89 CPU seconds).

- Every row that the model bench prints was met at the three corners, with 7.328 to 7.336 us of cold start and no failed start.
- At ss the nudge cost 15.5 ps of handover margin and 14 cycles of the slowest pull-in, at ff 8.3 ps and none, at tt none and 7 cycles. That is the nudge's static shift, since the widest PFD phase comes within the first 32 cycles. The dwell of 256 cycles is still 1.8 times the slowest pull-in.
- The handover window at ff of the PFD design failures above, a pull-in zone of 64.5 to 69 ps, no longer fails a start with the boosted gm_pump: 0 of 1720 to 1800 runs with the zone replaced, a margin of 194.5 ps without the nudge and 327 ps with 0.45 fC (`krasp.model.handover.handover_margin` on the ff set of `build/model_base` with the zone and the nudge charge replaced).
- The gm_pump bench took 477 to 548 CPU seconds against 274 to 285 in the runs of the Saturated charge section of the sub-sampling detector note. A 10 ns probe of its deck at ss took 23.0 s against 19.7 s for the pump without the nudge, with the same 10,183 time points, so the 13 new devices add about 17 % and the four extra edges a quarter more. The rest we read as the machine's load, which the tool notes put at up to a factor of two on one deck.

The model bench at the four crossings (`signoff sim sweeps/crossings.toml model --out build/model_cross` on commit 4ac3c90, model on schematic fits, record in the crossings document) fitted 0.27 to 0.79 fC, moved the point by 6.1 to 16.9 ps and bounded the escape at 70 to 109 cycles, with no failed start. At ff_hot_low the static error near lock is about 17 ps, beyond its 12.8 ps linear range, for the 32 nudged cycles, and at ss_rc_low the nudge costs 205 ps of handover margin and leaves 161 ps. A nudge current that does not rise with temperature would keep delta nearer 10 ps. The gm_pump bench has not run at the crossings with the nudge. The loop benches run on the new pump with nudge held low.

### Design failure

**Stiff nudge source.** With nudge driven straight from a voltage source, the gm_pump bench stopped with "timestep too small" at 9.25 ns in two of the three levels at ss, on the bench's supply branch or on the nudge source's, and the runs fell back to the 0.5 ps step. The same deck with nudge tied to ground ran, and so did the old pump. Driving nudge through 1 kOhm, as a logic driver would, cleared it at 1 ps. Moving the reference's cut from below the reference to above it, so that no node rests between two devices, had not.
