# Bias, toggle flop and divider

## Bias

The bias is a beta multiplier. Two slvt diodes (2 fins each, l=40n) and a 4:1 nmos pair with a source resistor set the core current to about 5 uA per branch. The core uses slvt devices because a stacked pair of rvt diodes needs close to 0.78 V at 10 uA (schematic probe at tt), above the 0.665 V supply. Two output legs copy the core current into the diodes that define the consumer nodes, four times a branch into the nbias diode and twice into the pbias diode:

| Port | Direction | Meaning |
|---|---|---|
| en | in | high turns the bias on |
| nbias | out | gate-drain of a diode nmos_rvt l=40n nfin=10 carrying 20 uA at tt (about 0.38 V), through an 8 kOhm and 20 pF low-pass |
| pbias | out | gate-drain of a diode pmos_rvt l=40n nfin=5 to vdd carrying 10 uA at tt (about vdd - 0.40 V) |
| vdd, vss | supply | |

A consumer mirror of nmos_rvt l=40n gets about 2 uA per fin from nbias, and pmos_rvt l=40n from pbias does the same.

The gm-setting resistor (13.1 kOhm) is ideal and scales with res_scale. The current is set by the resistor and the device transconductance, so it follows the passives' corner spread, and the ring, charge pump and gm_pump currents move with res_scale as well. The current also rises with temperature, as a constant-gm reference does. We did not trim this slope, so the ring and the pumps see the full figure below.

A start-up leg watches ngate. While the core is off, a skewed inverter (weak rvt pull-up, slvt pull-down) drives a kick device that pulls pgate low. Once ngate reaches its operating level the pull-down wins and the kick device turns off. With en low, clamps pull ngate and nbias to vss and pgate and pbias to vdd, the start-up leg is cut off, and only leakage flows. In a schematic probe with en tied high and vdd ramped from 0 V over 100 ns, the bias started and reached its operating current at ss and at ff.

### Results

Schematic, bias testbench (`signoff sim signoff/krasp.toml bias --corner tt,ss,ff`, run folder `build/work/bias_std2`, with the nbias filter and the doubled output leg):

| Corner | bias_current_ua | bias_settle_ns | bias_tc_pct | bias_power_uw |
|---|---|---|---|---|
| tt | 10.02 | 1455 | 61.1 | 30.2 |
| ss | 11.03 | 1932 | 42.6 | 31.1 |
| ff | 10.05 | 988 | 80.9 | 33.2 |

The crossings are in `doc/crossings.md`.

The current is read from a probe copy of the nbias diode (same device, drain held at the nbias voltage by a source on its own supply), so it equals the diode current. The testbench also hangs 48 fins of nmos_rvt and 16 fins of pmos_rvt on the outputs to stand for the consumers. Settling counts from the en edge to the last time the probe current is outside 1% of its final value. bias_tc_pct is the change from -40 °C to 125 °C at the corner's process and supply, in percent of the current at the corner's temperature.

### Design notes

- The first start-up leg had an always-on rvt pull-up gated by the enable. It overpowered the sense device, so the kick device stayed on and the current barely depended on the resistor (35 uA at 5 kOhm and 16 uA at 40 kOhm in a schematic probe at tt). We gated the pull-up with ngate as well, which turns it into a skewed inverter that is off in operation.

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

Schematic, divider testbench (`signoff sim signoff/krasp.toml divider --corner CORNER`). The input comes from a PWL source with 25 ps edges through 1 kOhm and a tap_buffer, and div drives a 2-fin inverter. Each run covers 116 input cycles (six full div periods) from state 15.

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
