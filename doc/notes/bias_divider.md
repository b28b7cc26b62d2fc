# Bias, toggle flop and divider

## Bias

The bias is a beta multiplier with a start-up leg, two output diodes and a low-pass filter on nbias with a fast-charge switch. The core sets about 20 uA per branch at typical. Its current rises with temperature, as a constant-gm reference does, which the ring's drift at fixed codes relies on.

| Port | Direction | Meaning |
|---|---|---|
| en | in | high turns the bias on |
| preset_en | in | high shorts the filter resistor, so that nbias charges quickly |
| nbias | out | gate-drain of a diode nmos_rvt l=40n nfin=40 carrying about 80 uA at tt (about 0.38 V), through a 1.6 MOhm and 20 pF low-pass |
| pbias | out | gate-drain of a diode pmos_rvt l=40n nfin=5 to vdd carrying 10 uA at tt (about vdd - 0.40 V) |
| vdd, vss | supply | |

A consumer mirror of nmos_rvt l=40n gets about 2 uA per fin from nbias, and pmos_rvt l=40n from pbias does the same.

### Sizes

| Device | Size | Reason |
|---|---|---|
| Npmir, Npdio | pmos_slvt l=160n nfin=128 | Mismatch of the mirror moves the core current. slvt keeps both branches in saturation at 0.665 V |
| Nndio, Nnwide | nmos_lvt l=40n nfin=64 and 1024 | Ratio 16 sets the core's gm. Their offset divides by the 80 mV across Rset at typical |
| Rset | 4.13 kOhm | about 20 uA a branch at typical |
| Npout | pmos_slvt l=160n nfin=512 | four times a branch, the same length as the core pmos |
| Nnbias | nmos_rvt l=40n nfin=40 | keeps about 2 uA a fin, so nbias holds its voltage for the consumers |
| Nnout, Npbias | nmos_lvt nfin=32, pmos_rvt nfin=5 | half a branch into pbias, 10 uA |
| Rfilt, Cfilt | 1.6 MOhm, 20 pF | corner near 5 kHz at typical, 7.8 kHz at ff with the passives at 0.8 |
| Nnfast, Npfast | slvt l=20n nfin=8 each | transmission gate across Rfilt while preset_en is high |

The core is sized for mismatch, not area, because the ring takes its leg currents from nbias, so the cell's own offset moves every ring's frequency alike. The gm-setting resistor and the filter are ideal and scale with res_scale and cap_scale. The core current follows the passives' spread, and the ring, charge pump and gm_pump currents move with res_scale as well.

The filter keeps the diode's white and flicker noise out of the ring above 20 kHz at every corner. With preset_en low its time constant is 32 us, far too slow for the sequencer's BIAS state of 320 reference cycles (1.28 us). The sequencer raises preset_en with en, and the transmission gate then shorts the resistor, so the output leg slews the capacitor through the diode's own 1/gm and nbias settles in a few hundred ns. When preset_en falls the gate's channel charge lands on 20 pF, so nbias moves by microvolts. nbias carries only gate current, so the resistor drops at most 47 uV with 300 fins of nmos load at 125 °C (schematic probe at ss and at ff with 0.665 V).

A start-up leg watches ngate. While the core is off, a skewed inverter (weak rvt pull-up, slvt pull-down) drives a kick device that pulls pgate low. Once ngate reaches its operating level the pull-down wins and the kick node sits at 8 to 43 mV, so the kick device is off. With en low, clamps pull ngate and nbraw to vss and pgate and pbias to vdd, a switch gated by enb shorts the filter resistor so that nbias follows nbraw down, the start-up leg is cut off, and only leakage flows. At 125 °C the leakage of the wide output pmos holds nbias near 40 mV with en low, which leaves every consumer off. In a schematic probe with en and preset_en tied to vdd and vdd ramped from 0 V over 100 ns, the bias started and reached its operating point at tt, ss, ff, ss at -40 °C and ff at 125 °C with 0.665 V.

### Results

Schematic, bias testbench. en and preset_en rise together, preset_en falls 1.28 us later as the sequencer does it, and the run ends 200 ns after that. bias_settle_ns counts from the en edge to the last time the probe current is outside 1 % of its final value, which is averaged over the last 100 ns and checked against the operating point. bias_preset_step_mv is the change of nbias from 1 ns before the fall of preset_en to 50 ns after it. The corners come from `signoff sim signoff/krasp.toml bias --corner C` and the crossings from `signoff sim signoff/crossings.toml bias --corner C`. CPU is the user and system time of the whole command.

| Corner | Run | bias_current_ua | bias_settle_ns | bias_preset_step_mv | bias_tc_pct | bias_power_uw | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | `build/bias_tt_2` | 10.03 | 215 | 0.0002 | 63.2 | 93.7 | 25 |
| ss | `build/bias_ss_2` | 11.53 | 297 | 0.0005 | 44.9 | 101.5 | 24 |
| ff | `build/bias_ff_2` | 9.85 | 145 | 0.0012 | 81.3 | 97.9 | 22 |
| ss_cold (ss, -40 °C, passives 1.2) | `build/bias_x1_2` | 6.35 | 373 | 0.0001 | 81.5 | 55.8 | 23 |
| ff_hot_low (ff, 125 °C, 0.665 V, passives 0.8) | `build/bias_x2_2` | 17.40 | 125 | 0.0005 | 45.0 | 153.7 | 23 |
| ss_rc_low (ss, 125 °C, passives 0.8) | `build/bias_x3_2` | 17.29 | 176 | 0.0013 | 43.7 | 151.8 | 22 |
| ff_rc_high (ff, -40 °C, passives 1.2) | `build/bias_x4_2` | 6.51 | 283 | 0.0012 | 107.3 | 66.2 | 23 |

The settling stays inside the BIAS state of 1.28 us at every corner and crossing, with the slowest at ss_cold (373 ns). The step at the fall of preset_en is at most 1.3 uV. The current is read from a probe copy of the nbias diode (same device, drain held at the nbias voltage by a source on its own supply), so it equals the diode current. The testbench also hangs 48 fins of nmos_rvt and 16 fins of pmos_rvt on the outputs to stand for the consumers. bias_tc_pct is the change from -40 °C to 125 °C at the corner's process and supply, in percent of the current at the corner's temperature. The model's fit reads the same settling deck with en at 1 ns. A direct call of its bias fit gave 215 ns at tt, 373 ns at ss_cold with doubled wires and 145 ns at ff with doubled wires.

Noise of nbias at tt, from .noise of the testbench circuit with its loads (schematic):

| Cell | 100 kHz (nV/rtHz) | 1 MHz (nV/rtHz) |
|---|---|---|
| 8 kOhm and 20 pF filter, small core | 51.8 | 21.0 |
| 1.6 MOhm and 20 pF filter, this cell | 8.1 | 0.81 |

Above the corner the filter resistor's own noise sets the figure, which falls as 1/f. The ring's bias line in the model was not run again with this cell.

Mismatch of nbias at ff, from operating points of the testbench circuit over seeds 1 to 30 with delvtrand on every transistor at 25 mV/sqrt(nfin), drawn in the same order as the phases bench draws the bias (schematic):

| Cell | sigma of nbias (mV) | range (mV) |
|---|---|---|
| small core (2-fin slvt diodes, 10-fin nbias diode) | 24.8 | 99.6 |
| this cell | 4.4 | 17.8 |
| this cell, sum of squares of each device's sensitivity | 6.1 | |

Thirty seeds leave the sample's sigma about 13 % uncertain, so the linear sum is the better figure. The nbias diode (3.9 mV per sigma) and the core pmos diode (3.9 mV per sigma) dominate it, then the nmos diode (2.1 mV). The same seeds gave 4.3 mV at tt and 4.1 mV at ss.

### Design notes

- The first start-up leg had an always-on rvt pull-up gated by the enable. It overpowered the sense device, so the kick device stayed on and the current barely depended on the resistor (35 uA at 5 kOhm and 16 uA at 40 kOhm in a schematic probe at tt). We gated the pull-up with ngate as well, which turns it into a skewed inverter that is off in operation.
- **Slow start of the small core.** The cell before this one slewed an 8 kOhm and 20 pF filter from an output leg of four core branches, and settled in 1.46 us at tt and 2.2 us at ss, -40 °C, with no fast charge. That left it outside a BIAS state of 320 cycles. The fast-charge switch now sets the settling and the filter resistor is free to rise for noise.
- **Clamp leakage through the filter resistor.** With the disable clamp on nbias itself the bench failed at ff_hot_low (`build/bias_x2`): the current after the preset was 17.40 uA against an operating point of 17.20 uA. The clamp's off current, 0.63 nA at ff and 125 °C, dropped 0.8 mV across the 1.6 MOhm resistor, so nbias sagged slowly once preset_en opened the short. The clamp now sits on nbraw, and a switch gated by enb shorts the resistor with no voltage across it in operation. The drop fell to 14 uV and every corner and crossing settles to its operating point (runs with the suffix `_2`).
- A maximum step of 50 ps stopped the settling run at the en edge at ff with "timestep too small". 20 ps runs at every corner and crossing, in about half the CPU of 10 ps.

## Toggle flop

tspc_tff is a positive-edge TSPC flop with its stage-3 node (store) fed back as D, so it toggles on every rising clk edge. q and qb are static inverters after store.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | toggles on the rising edge |
| q | out | flop output, the complement of store |
| qb | out | complement of q |
| vdd, vss | supply | |

| Node | Meaning |
|---|---|
| sample | first stage, the complement of D while clk is low |
| precharge | second stage, high while clk is low, the complement of sample after the rising edge |
| store | third stage, the complement of D after the rising edge, equal to qb |

A weak inverter from q holds store while clk is low. A weak pull-up gated by store holds precharge high through a clock-high phase in which store stays low. The other dynamic states are held only by their capacitance, which is enough for the slowest clock the ring can give (see the low-frequency check below).

## Divider

The divider is a level above (circuits/divider.sp) with four tspc_tff in a ripple chain. Stage k + 1 is clocked by q of stage k, and div is q of the last stage.

| Port | Direction | Meaning |
|---|---|---|
| in | in | tap_buffer output |
| div | out | in divided by 16, rising on an in rising edge |
| vdd, vss | supply | |

Internal nets are q0, q1, q2 (clocks of stages 1 to 3), qb0 to qb3, and the flop nodes x0 to x3 (for example xdiv.x2.store).

### Start state

The chain counts down. We define the state s (0 to 15) as the number of in rising edges since div last rose, so div rises on the (16 - s)-th in rising edge from the start. Stage k holds q_k = bit k of the count 15 - s. `krasp.divmeas.divider_ic(prefix, state, vdd, input_level=0)` returns the .ic lines for an instance path such as `xdut.xdiv`. They set every flop node from its q and its clock level:

| Flop clock | sample | precharge | store | qb |
|---|---|---|---|---|
| low | not store | vdd | not q | store |
| high | 0 | not store | not q | store |

The lines assume in is low at time zero unless input_level=1 is given. div is a port and follows from the last flop. We ran all 16 states at tt, ss and ff at 4 GHz, and the first div rise came on the predicted in edge every time. Two states with input_level=1 at tt did the same.

### Results

Schematic, divider testbench (`signoff sim signoff/krasp.toml divider --corner CORNER`). The table below predates the second ring. The two ring runs now last 4 ns and average the frequency after 1.5 ns, in place of 8 ns after 3 ns, because the coupled ring settles within a few cycles: at tt both ends read the same to five digits (2.69236 and 7.74382 GHz against 7.74383) and the bench took 133 CPU seconds against 175 (runs `build/div_tt` and `build/div_tt2`). Rows divider_bottom and divider_top put the bench in `signoff run`. The input comes from a PWL source with 25 ps edges through 1 kOhm and a tap_buffer, and div drives a 2-fin inverter. Each run covers 116 input cycles (six full div periods) from state 15.

| Corner | ring_bottom_ghz | ring_top_ghz | div_bottom_ok | div_top_ok | div_delay_ps | div_power_uw |
|---|---|---|---|---|---|---|
| tt | 2.153 | 5.864 | 1 | 1 | 108.6 | 8.32 |
| ss | 2.103 | 4.894 | 1 | 1 | 144.6 | 7.39 |
| ff | 2.400 | 7.167 | 1 | 1 | 86.6 | 10.01 |

The ring figures are those of the ring schematic at the time of the run, measured by this testbench with every node loaded by a tap_buffer and a phase_buffer into a lane load. div_delay_ps runs from the 50% rising crossing of in to that of div at 4 GHz. div_power_uw is the divider supply alone at 4 GHz.

The toggle flop has wide margin at both ends. In fixed-frequency probe runs (schematic, same input path) it divided correctly at 20 GHz at ff and at 10 GHz at ss, and failed at 14 GHz at ss. At ss and 125 °C it still divided at 0.3 GHz, where the last stage holds each dynamic state for about 13 ns.

### Design notes

- Without a DC path for store, the operating point of a single flop found no solution at ff/-40 °C. The weak store keeper fixed that case.
- A four-stage chain at ff/-40 °C still found no operating point with the header's 1e12 shunt, with or without .ic, because the floating stack nodes leak too little at -40 °C. With the .ic of each of the 16 states, 7 states failed at ff. The divider decks raise the shunt conductance to 1e-10 S (`.option rshunt=1e10`), and then every state starts at every corner. At 70 pA per node this leaves every dynamic hold intact. Any deck that holds the divider at ff needs the same option.
- We tried a weak nmos keeper that holds precharge low while clk is high and store is high. It races the store node at the rising edge, and the divider stopped dividing, so we removed it.
- An ss run at the bottom frequency stopped with "timestep too small" at a clock edge, reported at the supply branch, while the same circuit with vss tied to node 0 ran through. The divider and ring decks therefore tie vss to node 0 rather than through a 0 V source.
- **Slow start at ss, -40 °C.** The first crossings run (`make crossings`, `build/crossings`, schematic) stopped the bias bench at ss, -40 °C and at ff, -40 °C with the high passive spread: the probe current was still 1.3 % below its operating point at 3 us. The core starts in 25 ns, but the output leg (twice a branch, 6 uA there) slews the 24 pF filter capacitor at 0.26 V/us, and nbias needs 0.37 V. The probe settled to 1 % at about 2.9 us, after the sequencer's 640-cycle BIAS state (2.56 us). The output leg and its diode doubled (8 and 10 fins) so that nbias keeps its voltage, which halves the slew time: 1.78 us at ss, -40 °C (`build/work/bias_x`).
- **Bias noise after the doubled diode.** With the doubled diode its 1/gm fell from about 6 to 3 kOhm, the filter's corner rose, and the ring's bias noise at ss with doubled wires rose from -76.7 to -75.1 dBc/Hz at 1 MHz: jitter_ss_wire2x went from 3.93 to 4.20 ps (model_wire2x at ss with the gm_pump of the wire notes' attempt 3, `build/work/mw2_final`). The filter resistor went from 5 to 8 kOhm, which restores the corner: -77.0 dBc/Hz and 3.89 ps (`build/work/mw2_ss3`), with settling at 2.22 us at ss, -40 °C (`build/work/bias_x2`).
