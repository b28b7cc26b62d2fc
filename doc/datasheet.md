Krasp datasheet
===============

Krasp is a 4.0 GHz ten-phase receive clock for a four-lane serial receiver on the ASAP7 predictive FinFET kit, at 0.7 V ±5 % from -40 to 125 °C. It is a sub-sampling PLL. The 250 MHz reference samples the ring oscillator directly through a bootstrapped sampler, and a transconductance pump turns the held voltage into charge on the loop filter. An integer-N helper loop (a PFD with a dead zone set by register, a charge pump and a TSPC divide-by-16) pulls the ring in at start-up and serves as the fallback mode. A five-stage pseudo-differential ring with 32 bands gives the lanes ten phases 25 ps apart, each through its own phase buffer. A sequencer on the reference clock powers the IP up without a register write. It enables the bias, searches the band, pulls in with the helper, hands over to the sampler, flags lock and drops to fallback on loss of lock.

The figures and plots of this datasheet are those of the first design, from the clean-clone CI run of 41381f4: its first ring, without junction areas or route estimates. The second ring (keepers at half the drivers, band legs switched in their sources on nbias, fine legs on vctrl through their own resistors, nbias filtered near 5 kHz) replaces it, and the README's results tables give its figures from its own CI run. This datasheet is not yet regenerated from that run.

Krasp is a pre-layout design on predictive models. Nothing is laid out, so no figure below comes from an extracted layout. Every analog block is a hand-written ngspice subcircuit with ideal resistors and capacitors (±20 % over the corners) and a 0.15 fF wire load on every net. The logic is synthesisable SystemVerilog, and it has been placed and routed by the kit's stock OpenROAD flow. Every jitter and phase-noise figure is an estimate from .noise and the ring's impulse sensitivity, made by the loop model, because ngspice devices are silent in a transient. Three rows of the specification are not met in the CI run behind this datasheet. They are listed under "Rows not met".

Block diagram
-------------

```
 ref_in ─► ref_buffer ─┬─► pulse_gen ────────────┐
                       ├─► sampler ◄── tap0, tap5 │
                       │     │ hold_p, hold_n     ▼
                       │     └─────────────► gm_pump ──┐
                       └─► pfd (dead zone) ─► charge_pump ─┤
                             ▲ div    │ up_dz, dn_dz       ▼
                             │        ▼              loop_filter ─ vctrl
 bias (nbias filter) ─► ring (5 x ring_stage, band[4:0]) ◄─┘
           │ p0..p9 ─► phase_buffer x 10 ─► lane loads
           └──────────► tap_buffer x 10 ─► divider (4 x tspc_tff) ─► div

 krasp_logic on clk_ref: krasp_ctrl (sequencer), freq_counter (div count),
 lock_monitor (up_dz, dn_dz events, 256-cycle windows), krasp_regs
 → en, band[4:0], dz[3:0], dz_en, ss_en, nudge, cp_en, preset_en, lock, cal_fail
```

The IP is two parts. The analog top `krasp_analog` holds every analog block, and `krasp_logic` holds the sequencer, the band-search counter, the lock monitor and the registers. The integrator connects them pin to pin with the names below, with `dz[3:0]` on `dz3..dz0` and `band[4:0]` on `band4..band0`.

The loop filter is R1 = 4.4 kΩ in series with C1 = 24 pF, with C2 = 1.2 pF across, all on chip and shared by both modes. The model bench reads them from an ac run of the filter netlist at each corner: 4.40 kΩ, 24.0 pF and 1.20 pF at tt, 5.28 kΩ, 28.9 pF and 1.44 pF at ss, 3.52 kΩ, 19.2 pF and 0.96 pF at ff (CI run of commit 41381f4).

Pins
----

### Analog top (krasp_analog)

| Pin | Direction | Description |
|---|---|---|
| ref_in | in | 250 MHz reference, full swing. The benches drive it through 100 Ω with 20 ps edges (10 to 90 %) |
| en | in | bias enable, from the logic |
| band0..band4 | in | ring band code, band4 the most significant bit |
| dz0..dz3 | in | PFD dead-zone code, dz3 the most significant bit |
| dz_en | in | high, the charge pump takes the PFD pulses gated by the dead zone. Low, it takes the raw pulses (fallback) |
| ss_en | in | sampler pump (gm_pump) enable |
| nudge | in | with ss_en high, the gm_pump adds about 110 nA into vctrl (about 0.45 fC a reference cycle at tt), so that no handover can rest on the sampler's wrong-slope point |
| cp_en | in | charge pump enable |
| preset_en | in | holds the loop filter at mid-supply (bias, search and align states) |
| ph0..ph9 | out | the ten phases in time order, 25 ps apart at 4.0 GHz, ph(k+5) complementary to ph(k). Each drives one lane load, a 200 µm route (three RC sections, 400 Ω and 40 fF) and four interpolator inputs (a 4-fin inverter pair each) |
| div | out | divider output, the ring divided by 16 from tap 3, to the logic |
| up_dz, dn_dz | out | PFD pulses beyond the present dead zone, to the lock monitor |
| vctrl | inout | ring control voltage on the loop filter's C2, brought out for observation |
| vdd | supply | 0.7 V ±5 %. The band search assumes a steady supply. The kept band holds 4.0 GHz across -40 to 125 °C at the supply of the search. A supply that moves across its ±5 % range after the search can leave 4.0 GHz outside the band (at ss and 125 °C a move from 0.665 V to 0.735 V alone does, ring bench at ss and at ss with 0.735 V, schematic of the second ring, run build/supply on commit 8e7687d outside CI; Ring oscillator note, Design notes), and the loop then loses lock until the sequencer has fallen back and searched again, or until a restart (CTRL.restart) starts a new search |
| vss | supply | ground |

### Logic (krasp_logic)

| Pin | Direction | Description |
|---|---|---|
| clk_ref | in | reference clock, 250 MHz. Every register of the logic runs on it |
| rst_n | in | reset, asserted asynchronously and released through two flops on clk_ref |
| div | in | divider output, asynchronous to clk_ref |
| up_dz, dn_dz | in | PFD dead-zone events, caught by set-reset flops and synchronised |
| addr[2:0] | in | register address, sampled on the rising edge of clk_ref |
| wdata[7:0] | in | write data |
| we | in | write enable |
| rdata[7:0] | out | read data, registered, valid one cycle after addr |
| en | out | bias enable |
| preset_en | out | loop filter preset |
| band[4:0] | out | ring band code |
| ss_en | out | sampler pump enable |
| nudge | out | high in exactly the first 32 cycles of HANDOVER |
| cp_en | out | charge pump enable |
| dz_en | out | gated (high) or raw (low) PFD pulses to the charge pump |
| dz[3:0] | out | PFD dead-zone code |
| lock | out | lock flag, also STATUS bit 0 |
| cal_fail | out | no band holds 4.0 GHz, also STATUS bit 2 |

Registers
---------

The bus is addr[2:0], wdata[7:0], we and rdata[7:0] on clk_ref. A write takes effect on the clock edge that samples we. The registers leave reset two clk_ref edges after rst_n rises, and a write before then is lost. Addresses 6 and 7 read 0.

| Address | Register | Bits | Field | Reset | Access | Description |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 1 | read/write | the sequencer runs while set. Clearing it returns the IP to OFF |
| 0 | CTRL | 1 | restart | 0 | write, reads 0 | a write of 1 returns any state to BIAS. It clears itself |
| 0 | CTRL | 3:2 | force | 0 | read/write | 0 automatic, 1 sub-sampling only, 2 fallback only. 3 acts as 0 |
| 0 | CTRL | 4 | band_hold | 0 | read/write | the band output follows BAND in every state, and the search counts that band alone |
| 1 | BAND | 4:0 | band | 16 | read/write | band used while band_hold is set |
| 2 | DEADZONE | 3:0 | pull-in code | 3 | read/write | PFD dead-zone code in PULL_IN |
| 2 | DEADZONE | 7:4 | guard code | 15 | read/write | PFD dead-zone code in HANDOVER, LOCKED and FALLBACK |
| 3 | STATUS | 0 | lock | 0 | read only | lock flag |
| 3 | STATUS | 1 | mode | 0 | read only | 1 in fallback |
| 3 | STATUS | 2 | cal_fail | 0 | read only | the search found no band within 4 counts of 64 |
| 3 | STATUS | 6:3 | state | 0 | read only | sequencer state, codes as in the start-up table |
| 4 | SEARCH | 4:0 | selected band | 16 | read only | band kept by the last search |
| 5 | COUNT | 7:0 | count | 0 | read only | div edges in 64 reference cycles for the kept band, saturated at 255 |

The force bits are read when PULL_IN, HANDOVER and LOCKED decide, so a change of mode is best followed by a restart.

Modes
-----

| Mode | Detector into the filter | ss_en | cp_en | dz_en | PFD code | STATUS.mode |
|---|---|---|---|---|---|---|
| sub-sampling (normal) | sampler and gm_pump, with the charge pump as a frequency guard | 1 | 1 | 1 | guard (15) | 0 |
| fallback | PFD and charge pump, integer-N | 0 | 1 | 0 | guard (15), for the lock monitor's events only | 1 |

In sub-sampling mode the reference edge samples the differential tap voltage p0 - p5. In lock the edge sits on the rising crossing of p0, so the held voltage is zero, and the gm_pump turns any held voltage into a current pulse of fixed width in the hold phase. The PFD stays on with the guard dead zone, so the charge pump is silent in lock and acts only on a frequency error.

In fallback the sampler pump is off and the charge pump takes the raw PFD pulses, so the loop is a plain integer-N PLL whose PFD fires both pulses for its reset delay every cycle. The sequencer enters fallback from LOCKED on a slip (4 dead-zone events in 16 cycles) or on a bad 256-cycle window (a count off 256 by 2 or more), from HANDOVER after 1024 cycles without lock, and after PULL_IN when fallback is forced. Lock is asserted in fallback after a good window. Four bad windows in a row start a new search, which returns the IP to sub-sampling mode unless fallback is forced. With sub-sampling forced, LOCKED clears lock on a slip or a bad window instead of dropping to fallback, and four bad windows in a row start a new search.

Start-up
--------

The logic starts the IP from reset without a register write, because CTRL.enable resets to 1. One cycle is one reference cycle (4 ns).

| Code | State | Controls | Duration | Leaves for |
|---|---|---|---|---|
| 0 | OFF | bias off, preset on | one cycle after reset, or while CTRL.enable is low | BIAS |
| 1 | BIAS | bias on, preset on | 640 cycles (2.56 µs) | SEARCH |
| 2 | SEARCH | preset on, band under search | 615 to 618 cycles (2.46 to 2.47 µs) in the cold starts | ALIGN, or CAL_FAIL when the kept band's count misses 64 by more than 4 |
| 8 | ALIGN | preset on, charge pump off, guard code, the band below the kept one | until the first quiet cycle from its fourth cycle on, at most 128 cycles. 4 to 30 cycles in the cold starts | PULL_IN |
| 3 | PULL_IN | preset off, charge pump on, pull-in code | exactly 256 cycles (1.02 µs) | HANDOVER, or FALLBACK when fallback is forced |
| 4 | HANDOVER | sampler pump on, guard code, nudge in the first 32 cycles | a 256-cycle dwell, then 64 quiet cycles. 320 cycles (1.28 µs) in every cold start, at most 1024 | LOCKED, or FALLBACK after 1024 cycles (SEARCH with sub-sampling forced) |
| 5 | LOCKED | as HANDOVER, lock asserted | until a slip or a bad window | FALLBACK |
| 6 | FALLBACK | sampler pump off, dz_en low, guard code | until 4 bad windows in a row | SEARCH |
| 7 | CAL_FAIL | bias on, preset on, cal_fail asserted | 65536 cycles, or until a restart | SEARCH |

ALIGN starts the charge pump only once the PFD's phase lies inside the guard zone. The divider runs free through SEARCH, and a pump switched on at a phase near a whole reference period drives vctrl below the control range through R1. The ring runs one band below the kept one in ALIGN, so the phase walks through zero within 58 cycles on the fitted band tables of every corner and crossing.

The search starts from band 16 with vctrl held at mid-supply. It decides the five bits from the top down, each in about 88 cycles (16 to settle, a 64-cycle count of div edges and the counter's handshake), and then counts the result and the band above and keeps the one nearer 64. The counter times out after 96 cycles and reads 0, so a stopped ring or divider ends the search in CAL_FAIL.

The durations of SEARCH and HANDOVER come from the model bench's eight cold starts at each corner (RTL in Icarus around the edge-by-edge model, clean-clone CI run of commit 41381f4). Every start took 1831 to 1834 cycles from bias enable to lock, so the cold start was 7.3 µs against the specification's 10 µs. ALIGN adds 4 to 30 cycles, and the cold starts of the logic on the fitted sets of the model bench lock after 1834 to 1862 cycles, and the worst start takes 7.39 to 7.45 µs at tt, ss and ff (cold starts alone on the parameter sets of one model bench run per corner). A start whose HANDOVER runs its full 1024 cycles reaches FALLBACK after about 2540 cycles (10.2 µs), past that limit. That path is a fault path, and the limit is held on the normal starts.

![Cold start at tt](cold_start_tt.png)

The plot shows the slowest of the eight starts at tt (model estimate, the model bench at tt in the clean-clone CI run of commit 8810e2a, made by `make plots`). The shaded band holds the lowest and highest vctrl inside each cycle. The phase error before PULL_IN is that of a free-running ring against the reference, wrapped to ±125 ps.

Results
-------

One run gives every figure below, the clean-clone CI run of commit 41381f4 (`make test`, which runs pytest and then `signoff run signoff/krasp.toml` in a fresh clone). The analog and model figures come from its ring, ring_wire2x, phases, model, model_wire2x, loop and charge_pump benches at tt, ss and ff, the logic's figures from its logic bench, and the flow figures from its flow bench (krasp_logic through the stock OpenROAD flow, routed and timed at the kit's slow and fast Liberty with a 5 % derate). Each table gives the source of its figures in three kinds.

- Model estimate: the loop model, fitted at each corner from its own schematic block runs in the same bench. Every jitter, phase-noise and fallback-spur figure is of this kind.
- Schematic: ngspice runs of the transistor netlists.
- Routed logic: the flow bench's timing and power of the placed and routed logic.

The corners are tt (0.70 V, 25 °C, nominal passives), ss (0.665 V, 125 °C, passives at 1.2) and ff (0.735 V, -40 °C, passives at 0.8). The rows with 2x wires repeat a bench with every wire capacitor of the cells doubled, which stands in for the layout that has not been drawn. Limits are the specification's, except where a row says "plan".

### Jitter and spurs

The external reference is ideal in every jitter figure. The contribution of a real reference has not been computed by any bench, so none is given. No transistor run is made in fallback mode, so the fallback spur is a model estimate only.

| Figure | Mode | Wires | Limit | tt | ss | ff | Source (run: CI 41381f4) | Status |
|---|---|---|---|---|---|---|---|---|
| integrated jitter, 100 kHz to 100 MHz (ps rms) | sub-sampling | 1x | at most 4 (stretch 3) | 2.33 | 3.26 | 2.31 | model estimate, model bench | met, stretch missed at ss |
| integrated jitter, 100 kHz to 100 MHz (ps rms) | fallback | 1x | at most 6 | 2.28 | 2.35 | 2.60 | model estimate, model bench | met |
| integrated jitter, 100 kHz to 100 MHz (ps rms) | sub-sampling | 2x | at most 4 | 2.73 | 4.05 | 2.68 | model estimate, model_wire2x bench | missed at ss |
| integrated jitter, 100 kHz to 100 MHz (ps rms) | fallback | 2x | at most 6 | 2.28 | 2.37 | 2.67 | model estimate, model_wire2x bench | met |
| reference spur (dBc) | sub-sampling | 1x | at most -35 | -96.4 | -73.0 | -67.9 | schematic, loop bench, transistor cycles 4 to 9 | met |
| reference spur (dBc) | sub-sampling | 1x | none | -76.5 | -80.7 | -72.1 | model estimate from the pump charges, model bench | reported |
| reference spur (dBc) | sub-sampling | 2x | none | -74.5 | -78.2 | -70.8 | model estimate from the pump charges, model_wire2x bench | reported |
| reference spur (dBc) | fallback | 1x | at most -35 (stretch) | -50.5 | -55.3 | -47.0 | model estimate from the pump fit and K_VCO, model bench | met |
| reference spur (dBc) | fallback | 2x | none | -48.7 | -53.3 | -45.1 | model estimate from the pump fit and K_VCO, model_wire2x bench | reported |
| free-running ring with its bias, at 1 MHz (dBc/Hz) | either | 1x | none | -72.7 | -75.9 | -70.8 | model estimate, model bench | reported |

The ring's own noise sets the jitter in both modes. Share of the jitter variance in percent (model estimate, model bench, CI run of 41381f4):

| Source | sub-sampling tt | sub-sampling ss | sub-sampling ff | fallback tt | fallback ss | fallback ff |
|---|---|---|---|---|---|---|
| ring devices, white | 59.3 | 61.9 | 57.5 | 58.1 | 72.7 | 51.8 |
| ring bias (nbias) | 35.0 | 33.0 | 38.6 | 34.0 | 20.1 | 43.1 |
| ring devices, flicker | 1.0 | 1.5 | 0.7 | 1.0 | 1.1 | 0.7 |
| loop filter R1 | 4.4 | 3.3 | 3.1 | 4.2 | 3.5 | 2.9 |
| charge pump and PFD | | | | 2.5 | 2.5 | 1.5 |
| gm_pump | 0.2 | 0.2 | 0.1 | | | |
| sampler kT/C | 0.01 | 0.01 | 0.00 | | | |
| reference buffer | 0.07 | 0.06 | 0.04 | 0.08 | 0.18 | 0.02 |

![Phase noise by source at tt](phase_noise_tt.png)

![Phase noise by source at ss](phase_noise_ss.png)

![Phase noise by source at ff](phase_noise_ff.png)

### Frequency range

Schematic, ring bench (1x) and ring_wire2x bench (2x), CI run of 41381f4. The control range is 0.2 V to VDD - 0.2 V at every corner.

| Figure | Wires | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 (GHz) | 1x | at most 3.6 | 1.97 | 1.95 | 2.17 | met |
| lowest frequency, band 0 (GHz) | 2x | at most 3.6 | 1.97 | 1.95 | 2.17 | met |
| highest frequency, band 31 (GHz) | 1x | at least 4.4 | 6.03 | 4.99 | 7.24 | met |
| highest frequency, band 31 (GHz) | 2x | at least 4.4 | 5.99 | 4.96 | 7.21 | met |
| smallest overlap of adjacent bands (%) | 1x | at least 10 | 73.6 | 67.6 | 76.9 | met |
| smallest overlap of adjacent bands (%) | 2x | at least 10 | 74.2 | 68.3 | 77.3 | met |
| control range left across -40 to 125 °C at the kept band, at the supply of the search (%) | 1x | at least 5 | 32.8 | 38.9 | 19.3 | met |
| control range left across -40 to 125 °C at the kept band, at the supply of the search (%) | 2x | at least 5 | 19.4 | 34.4 | 20.2 | met |
| band holding 4.0 GHz | 1x | | 15 | 21 | 10 | |
| vctrl at 4.0 GHz (V) | 1x | | 0.371 | 0.333 | 0.364 | |
| K_VCO at 4.0 GHz (GHz/V) | 1x | 2 to 3 (plan) | 3.36 | 2.30 | 4.26 | outside the plan at tt and ff |
| smallest fine span of a band (%) | 1x | 18 (plan) | 21.3 | 13.8 | 25.3 | below the plan at ss |

![Tuning curves at tt](tuning_curves_tt.png)

![Tuning curves at ss](tuning_curves_ss.png)

![Tuning curves at ff](tuning_curves_ff.png)

### Lock

The transistor loop is judged by the specification's two runs at every corner, because the whole loop in one run takes over 30 minutes a corner. The settling run closes the loop around a ring and divider fitted at the corner, with every other block on transistors, and starts about 6 ps off the sampler's lock point. The transistor run is the whole analog top, started in lock, with the reference stepped by 6 ps for ten reference cycles. Both are schematic runs of the loop bench in the CI run of 41381f4. The whole loop in one run (`make loop-whole`) locked at tt on the circuits of commit e6e5469, the present circuits (schematic, run `build/loop_whole`; README, whole-loop table), and is not quoted in this table.

| Figure | Limit | tt | ss | ff | Source (run: CI 41381f4) | Status |
|---|---|---|---|---|---|---|
| locked, settling run and transistor run | 1 | 1 | 1 | 1 | schematic, loop bench | met |
| settling run, first phase error (ps) | | 5.50 | 6.54 | 4.32 | schematic, loop bench | |
| settling run, mean phase error in the window (ps) | inside the linear range | -0.75 | -2.63 | -0.85 | schematic, loop bench | met |
| settling run, largest deviation from the window mean (ps) | within 2 | 0.13 | 1.51 | 0.17 | schematic, loop bench | met |
| transistor run, 16 ring cycles in each reference cycle | 1 | 1 | 1 | 1 | schematic, loop bench | met |
| transistor run, correction of the right sign after the step | 1 | 1 | 1 | 1 | schematic, loop bench | met |
| model error against the transistor step response, share of the step (%) | at most 20 | 4.9 | 0.9 | 5.9 | model against schematic, loop bench | met |
| cold start, bias enable to lock and settled phase, worst of 8 starts (µs) | at most 10 | 7.336 | 7.328 | 7.328 | model estimate, RTL around the model, model bench | met |
| cold start with 2x wires, worst of 8 starts (µs) | at most 10 | 7.336 | 7.336 | 7.332 | model estimate, RTL around the model, model_wire2x bench | met |
| cold starts that failed | 0 | 0 | 0 | 0 | model estimate, model bench | met |

![Lock transient at tt](lock_transient_tt.png)

The logic's own bench runs at tt alone, because RTL simulation has no process corner. Its cases close the RTL around the model fitted at tt, one of them a case where no band fits.

| Figure | Limit | Value | Source | Status |
|---|---|---|---|---|
| failed cases of the cocotb bench, of 19 | 0 | 0 | RTL around the model, logic bench, CI run of 41381f4 | met |
| outputs unknown after reset (Icarus) | 0 | 0 | RTL, logic bench, CI run of 41381f4 | met |
| violations after detailed routing | 0 | 0 | routed logic, flow bench, CI run of 41381f4 | met |
| worst setup slack, slow Liberty, 5 % derate (ns) | at least 0 | 0.588 | routed logic, flow bench, CI run of 41381f4 | met |
| worst hold slack, slow Liberty, 5 % derate (ns) | at least 0 | 0.049 | routed logic, flow bench, CI run of 41381f4 | met |
| worst setup slack, fast Liberty, 5 % derate (ns) | at least 0 | 0.548 | routed logic, flow bench, CI run of 41381f4 | met |
| worst hold slack, fast Liberty, 5 % derate (ns) | at least 0 | 0.021 | routed logic, flow bench, CI run of 41381f4 | met |
| cells | | 1580 | routed logic, flow bench, CI run of 41381f4 | |
| area (µm²) | | 195.0 | routed logic, flow bench, CI run of 41381f4 | |

### Loop dynamics

Model estimates from the fitted gains, model bench (1x) and model_wire2x bench (2x), CI run of 41381f4, except the charge pump mismatch row, a schematic figure of the charge_pump bench in the same run. Each figure is the worse of the continuous and the sampled form of the loop.

| Figure | Mode | Wires | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|---|---|
| phase margin (deg) | sub-sampling | 1x | at least 45 | 62.3 | 63.6 | 63.1 | met |
| phase margin (deg) | fallback | 1x | at least 45 | 63.3 | 61.5 | 63.8 | met |
| phase margin (deg) | sub-sampling | 2x | at least 45 | 63.5 | 63.0 | 63.2 | met |
| phase margin (deg) | fallback | 2x | at least 45 | 63.4 | 61.7 | 63.8 | met |
| closed-loop -3 dB bandwidth (MHz) | sub-sampling | 1x | at most 25 | 14.70 | 7.45 | 17.30 | met |
| closed-loop -3 dB bandwidth (MHz) | fallback | 1x | at most 25 | 14.89 | 13.25 | 14.12 | met |
| closed-loop -3 dB bandwidth (MHz) | sub-sampling | 2x | at most 25 | 11.04 | 5.23 | 14.13 | met |
| closed-loop -3 dB bandwidth (MHz) | fallback | 2x | at most 25 | 14.63 | 12.94 | 14.01 | met |
| loop gain against the plan's typical | sub-sampling | 1x | 0.5 to 1.6 (plan) | 1.40 | 0.72 | 1.64 | above the plan at ff |
| loop gain against the plan's typical | fallback | 1x | 0.5 to 1.6 (plan) | 1.44 | 1.29 | 1.36 | |
| sampler gain K_SS (mV/ps) | sub-sampling | 1x | | 33.2 | 17.7 | 61.6 | |
| sampler linear range (ps) | sub-sampling | 1x | | 12.8 | 21.7 | 7.4 | |
| gm_pump gain K_d (µA/rad) | sub-sampling | 1x | | 0.636 | 0.395 | 0.801 | |
| charge pump up current (µA) | fallback | 1x | | 66.2 | 71.1 | 67.3 | |
| charge pump mismatch, largest up/down over the control range (%), project row cp_mismatch (schematic, charge_pump bench) | helper and fallback | 1x | at most 5 (plan) | 2.28 | 4.36 | 1.67 | met |
| PFD reset delay (ps) | fallback | 1x | | 85.2 | 120.1 | 61.5 | |
| pull-in dead zone, code 3 (ps) | helper | 1x | | 95.8 | 127.1 | 50.8 | |
| guard dead zone, code 15 (ps) | helper | 1x | | 500.3 | 684.6 | 325.0 | |
| handover margin, guard zone less the largest phase after handover (ps) | helper | 1x | at least 50 (plan) | 301.1 | 463.4 | 91.0 | |
| sub-sampling pull-in from the worst handover (cycles) | sub-sampling | 1x | | 60 | 108 | 153 | |
| pull-in from beside the sampler's wrong-slope point locks | sub-sampling | 1x | | yes | yes | no | open at ff |

### Phase spacing under mismatch

Schematic, phases bench, CI run of 41381f4. The bench runs the bias cell, the ring, all ten tap buffers and phase buffers, and ten full lane loads over 30 fixed seeds. Every transistor gets its own threshold offset, drawn at σ = 25 mV/√nfin. Each seed's ring runs at 4.0 GHz in the band the search would keep, with no trim, and the spacings are read over four cycles after 3 ns of settling.

| Figure | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| largest deviation of adjacent buffered rising edges from 25 ps, worst of 30 seeds (ps) | at most 4 | 3.07 | 3.19 | 6.28 | missed at ff |
| worst seed | | 29 | 29 | 24 | |
| seeds with a spacing more than 4 ps off | | 0 | 0 | 8 | |
| mean spacing (ps) | | 24.998 | 25.012 | 25.003 | |
| sigma of the spacings, each seed's mean over its four cycles (ps) | | 1.10 | 1.06 | 2.21 | |
| duty-cycle error, worst phase of any seed (%) | | 1.07 | 3.30 | 2.75 | |
| spacing error without mismatch (ps) | | 0.071 | 0.023 | 0.298 | |
| bands kept over the seeds | | 8 to 23 | 15 to 31 | 3 to 14 | |

The count of seeds beyond 4 ps is read from the run's spacing waves by the plot generator, with the bench's own measurement.

![Phase spacing under mismatch](phase_spacing.png)

### Power

| Figure | Limit | tt | ss | ff | Source (run) | Status |
|---|---|---|---|---|---|---|
| ring and bias cell at 4.0 GHz (mW) | | 2.25 | 1.90 | 2.76 | schematic, ring bench (CI 41381f4) | |
| analog supply power in lock (mW) | at most 20 at tt (stretch 10) | 3.29 | 2.94 | 3.76 | schematic, loop bench, transistor cycles 4 to 9 (CI 41381f4) | met |
| logic in lock, inputs toggling 0.1 a period (mW) | | 0.174 | | | routed logic, typical Liberty, flow bench (CI 41381f4) | |

The analog supply power is that of the whole analog top on vdd, the phase buffers driving their lane routes included. The lanes' interpolator inputs are on their own supply and are not counted. With the logic the IP takes about 3.46 mW at tt.

Rows not met
------------

Three rows of the specification are missed in the CI run of 41381f4, and CI prints each of them as unmet. The two binding rows each have three recorded attempts behind them (doc/notes/wire2x.md and doc/notes/phases.md). The third is a stretch row and gates nothing.

| Row | Figure | Limit | Reason |
|---|---|---|---|
| jitter_ss_wire2x | 4.05 ps rms at ss, sub-sampling, 2x wires (model estimate, model_wire2x bench) | at most 4 | The sub-sampling loop gain follows K_SS, which spreads 3.5 times over process. Doubled wires cut K_SS at ss to 14 mV/ps and the bandwidth to 5.2 MHz, so more of the ring's noise reaches the output. The gm_pump's degeneration at 160 kΩ met the row at 3.89 ps but put the loop gain at ff at 2.0 times the plan's typical (attempt 3 of doc/notes/wire2x.md, its own model_wire2x runs), so the design keeps 240 kΩ. A tap slope that does not follow process, or a gm trimmed by the sequencer, would close it |
| phase_spacing | 6.28 ps at ff, seed 24 of 30 (schematic, phases bench) | at most 4 | The settled spacings of seed 24 at ff alternate about 21 and 29 ps, so the offset between the ring's two single-ended halves, held only by the keepers, sets most of the figure. A shared ring control and 32-fin phase buffers were kept. Doubled leg and diode fins gave 4.93 ps at tt (attempt 3 of doc/notes/phases.md, its own phases run) and were not kept. Stronger coupling between the halves is the next step |
| jitter_ss_stretch (stretch) | 3.26 ps rms at ss, sub-sampling (model estimate, model bench) | at most 3 | The ring's own noise sets it (ring white 62 %, ring bias 33 %) |

Other open items of the design stand beside these rows.

- At ff the model's pull-in from 5 ps beside the sampler's wrong-slope point, with +0.25 fC of net charge per cycle, slips a ring cycle and holds against the guard PFD. The gm_pump saturates near 0.5 fC per cycle at ff (doc/notes/model_edges.md, its own model runs). None of the model's 120 handover starts at ff reaches that point.
- The ring's fine span is 13.8 % at ss against the plan's 18 %, because a device of the ring control runs in triode at the top of the control range at ss, 125 °C.
- At the crossings of the specification's ranges outside the three corners (`make crossings`, doc/crossings.md), the PFD's code 0 gives no dead zone at ss and ff, 125 °C, with the passives at 0.8, codes 1 and 2 give none at ss either, and the charge pump mismatch reaches 8.2 % at ss, 125 °C, against the 5 % of cp_mismatch. The sequencer uses codes 3 and 15, whose zones hold there. The model bench stops in its noise part at ss, -40 °C and at ff, -40 °C with the passives at 1.2, so no jitter or cold start is given at those two crossings.
- At ff the ring's two single-ended halves take about 3 ns after a start to reach their offset under mismatch, and at tt and ss well under 1 ns (12 ns runs of seed 24 at ff and seed 29 at tt and ss, doc/notes/phases.md). The benches start or settle past that. Our reading of the cold crossings' stopped noise check is the same slow offset (`signoff/pending`).
- At ss, 125 °C the loop filter's preset network, switched off, shunts vctrl with about 5.5 MΩ (an ac run of the filter with a planted 2.4 pF C1). Its net DC leak, which the net-charge budget of 0.25 fC a cycle must cover, has not been measured.

Plots
-----

Every plot in this datasheet is generated by `make plots` (`krasp/plots.py`) from the CI run's folders, the run folders that `make test` leaves under `build/signoff/krasp/spec`. The plots here were made from the run folders of the clean-clone CI run of commit efc1743, whose figures are those of 41381f4 to the last printed digit, with `make plots RUNS=<spec folder of that run>`. A plot whose input run is missing fails and is not drawn.
