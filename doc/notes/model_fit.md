# Model fit

The model takes its parameters at each corner from block runs that the model bench makes itself, through the corner's header and cell netlist. `krasp.model.fit.fit_corner` runs them on two ngspice workers and returns a checked `LoopParams`. `fit_sub_sampling` runs only the detector part and returns the sampler and gm_pump fields. The block figures quoted per corner are kept in `params.sources["figures"]` and read back with `block_figures`, and `params.sources` also names the run folder of every group.

The runs are lean versions of the block benches. They reuse the benches' decks and measurements, load each block with its next stage, and feed the clocks through 1 kOhm with real edges.

## Runs

| Group | Runs | What is read |
|---|---|---|
| ring | four band runs of 8 bands each at mid-supply, then one vctrl run of the kept band | the band table, the band that the search keeps, f(vctrl) near 4.0 GHz, K_VCO and vctrl at 4.0 GHz, and the ring's load on vctrl from the charge of each vctrl step, which with the top route joins the filter's C2 |
| detector | two runs of the whole detector with the gm_pump and its bias into vctrl at mid-supply, 32 ring delays in all round one ring period, the second run then reading three of the first run's delays again with nudge high | held p0 - p5 and charge per cycle over the whole ring period, K_SS, linear range and K_d from the 21 delays within 80 ps of the guess, pulse timing, net and returning charge at the held zero, the nudge's charge per cycle at the held zero, reference buffer delay |
| helper | two PFD runs with the charge pump and its bias on up and dn, a third at the onset of codes 3 and 15, one DC sweep of the pump | dead zone of every code on each side by charge, the narrowest pulse that delivers charge on each side, reset delay, fallback charge per cycle, up and down current at five vctrl levels |
| divider | one run of 20 input cycles at 4.0 GHz | delay from the ring node p3 to div |
| bias | the bias bench's operating points at -40, 125 °C and the corner's own temperature, then a 6 ns settling run | bias current, its temperature change, settling from en |
| filter | one ac run of the loop filter netlist from vctrl, preset off, read at 100 kHz to 1 GHz | R1, C1 and C2, fitted to R1 + C1 in parallel with C2, which fails beyond 2 % of the impedance |

The ring deck is the loop's: ring, bias, ten tap buffers and ten phase buffers into lane loads with their four inputs merged. It steps through (band, vctrl) pairs inside one run. Each step holds 0.5 ns for a band and 0.55 ns for a vctrl level, and the frequency is fitted to the rising edges of all ten phases from 0.2 ns (band) or 0.25 ns (vctrl) after the step to its end. A run covers eight bands that share their two high bits. The search is then run on the table as the sequencer runs it: a binary search at mid-supply, then the result and the band above, keeping the nearer to 4.0 GHz. The kept band gets a run at five vctrl levels, 30 mV apart, centred on the level that the table and a 3 GHz/V guess give for 4.0 GHz.

Every figure is taken at the corner's own temperature, because the corners are the temperature ends (-40 °C at ff, 125 °C at ss). The bias run also reports the change of its current from -40 to 125 °C.

The filter values first came from the plan's R1, C1 and C2 times the corner's passive spread, not from the netlist. A loop filter with C1 mistyped by a decade then left every model figure unchanged (model bench at tt on a patched copy), so the model could not see a slip in the filter's netlist. The filter group now reads them from the netlist at the corner, and the loop bench's model of the step takes the same run. With C1 at 2.4 pF the model at tt then gave 19.9° of sub-sampling margin against 62.3° (model bench at tt on a patched copy). At ss the same copy stopped the filter fit, 6.1 % off R1 + C1 parallel C2, because at 125 °C the preset network's off devices shunt vctrl with about 5.5 MOhm (real part of the impedance at 100 kHz, the fault run in the clean-clone CI run of efc1743). Beside the design's 24 pF that shunt stays inside the fit's 2 % bound, so the planted model fault is the gm_pump's degeneration instead.

## Definitions

- Ring delays count from the sampler's lock point (the delay at which the held difference is zero). A positive delay is a ring that lags. Held p0 - p5 is then negative and the gm_pump sources charge into vctrl.
- `pulse_delay` runs from the reference edge (ref_in at 50 %) to the middle of the pump pulse.
- `div_delay` runs from the ring node p3 to div and includes the tap buffer, so a div edge follows its p0 edge by 3 T/10 plus `div_delay`.
- `path_offset` is the phase of div against ref at the PFD with the ring on the sampler's lock point: the lock point after ref_in, plus 75 ps to p3, plus `div_delay`, less the reference buffer's delay. It is wrapped into one ring period, because the loop can settle on any ring edge.
- `cp_net_charge` and `cp_returning_charge` come from one reference period of the PFD in fallback (dz_en low, zero phase), so both pulses fire for the reset width.
- Each code has a zone on each side, read from the charge into vctrl of three slots 50 to 150 ps beyond the expected zone (helper note, PFD). The handover margin from the codes is, on each side, the guard zone less the pull-in zone, half a ring period (125 ps) and 20 ps of sampler overshoot (an estimate), the smaller of the two sides.
- `pulse_min` and `pulse_min_dn` come from a third PFD run with the pump, placed from the first two runs' gated zones of codes 3 and 15: the largest distance on each side from the zone by charge to the offset at which charge starts (helper note, Pulses near the zone do not reach vctrl).

## Results

Schematic, the model bench at each corner (`signoff sim signoff/krasp.toml model --corner CORNER`), on the netlist with the nbias filter and the widened guard code. These figures predate the second ring's pumps, the ramp-only PFD, the tapered pump drivers, the zones read from the charge and the detector fitted over the whole period; the README gives the model bench's figures of the last clean-clone CI run.

| Figure | tt | ss | ff |
|---|---|---|---|
| band kept, vctrl at 4.0 GHz (V) | 13, 0.3562 | 21, 0.3254 | 7, 0.3582 |
| K_VCO at 4.0 GHz (GHz/V) | 3.23 | 2.47 | 3.69 |
| K_SS (mV/ps) | 33.2 | 17.7 | 61.6 |
| linear range (ps) | 12.8 | 21.7 | 7.4 |
| K_d (uA/rad) | 0.636 | 0.395 | 0.801 |
| pulse delay to its middle, width (ps) | 616, 290 | 1027, 495 | 357, 163 |
| gm_pump net, returning charge at the zero (fC) | +0.015, 0.066 | -0.014, 0.072 | +0.028, 0.065 |
| dead zone, code 3 up / dn (ps) | 95.4 / 92.2 | 126.9 / 121.7 | 52.8 / 50.9 |
| dead zone, code 15 up / dn (ps) | 500.3 / 498.1 | 684.6 / 693.0 | 325.0 / 323.2 |
| largest step between codes (ps) | 116.8 | 104.5 | 82.0 |
| handover margin from the codes (ps) | 257.7 | 412.7 | 125.4 |
| handover margin, edge-by-edge model (ps) | 295.1 | 463.3 | 87.7 |
| reset delay (ps) | 85.2 | 120.1 | 61.5 |
| pump up / down at mid-supply (uA) | 66.2 / 65.6 | 71.1 / 70.5 | 67.3 / 66.7 |
| pump mismatch over the control range (%) | 2.3 | 4.4 | 1.7 |
| fallback net, returning charge (fC) | -1.04, 0.57 | -0.83, 0.77 | -1.17, 0.50 |
| divider delay from p3, of which the tap buffer (ps) | 117.7, 9.5 | 156.7, 12.5 | 93.3, 7.2 |
| reference buffer delay (ps) | 31.5 | 40.9 | 24.6 |
| path offset (ps) | -75.4 | -46.0 | -93.0 |
| bias current (uA), settling from en to 1 % (ns) | 10.02, 1651 | 11.03, 2071 | 10.05, 1168 |
| CPU time of the fit (s), three model benches and a loop bench side by side | 801 | 796 | 1019 |

The first transistor loop measured a div to PFD offset of -74 ps at tt, against the path offset estimated here from the block figures.

The bias settling is set by the nbias filter (5 kOhm and 20 pF with the output diode's own 1/gm), so the settling run lasts 3 us at a 10 ps maximum step. A 20 ps step stalled in the start-up at ff with "timestep too small", which is also why en rises on a tanh edge rather than a PWL corner. Before the filter the bias settled in under 0.3 ns.

## Detector curves over the ring period

The edge-by-edge model reads the gm_pump's charge at the wrapped phase error of every reference edge, so it needs the curve at every ring phase. Handover starts, the escape from beside the wrong-slope point and large phase errors all lie 60 to 125 ps from the lock point.

- The fit used to stop 80 ps either side of its guess of the lock point (13 ps), and the model continued the curve by mirroring it about a quarter period (62.5 ps), holding its end values in between. That assumed a held waveform symmetric about its peak.
- The detector runs now add eleven ring delays beyond 80 ps from the guess, 10 ps apart out to 110 ps and then 5 ps apart up to the wrap (-120 to -110 ps and 110 to 125 ps), where the curves cross their wrong-slope zero as steeply as they cross the lock point. The lock point is not known before the runs, but any one period about the guess is a whole period about it once wrapped. K_SS, K_d and the linear range still come from the 21 delays within 80 ps of the guess, because the outer ones hold the second zero.
- The fields keep the delays less the lock point, folded into -125 ps up to but not including +125 ps and sorted, each value moved with its delay. `LoopParams.check` rejects ss_delays or gm_delays that do not rise through that interval, or that leave a step wider than a tenth of a period (25 ps), the step across the wrap included.
- `sampler_charge_kernel` wraps the delay into the same interval and interpolates linearly, joining the last point to the first across the wrap. The curve is periodic in T_OUT by construction and odd only as far as the circuit is.
- The delays of each run rise, and the deck's ring windows take any step forward. The second run steps back 120 ps, from its last delay (115 ps past the guess) to the first nudged one (5 ps before it), inside the half period that the windows allow. The first run reads 18 delays and the second 14 with the spare and the three nudged edges, 19 edges each.
- The unit tests' typed parameter set had curves over ±40 ps. We extended them to one period on a 5 ps grid by the earlier mirror rule, so the tests that read it see the curve the earlier model saw, and its `sources` entry says so.

The held difference is anti-periodic. Half a period on it repeats with its sign changed, to within 1 mV at tt, because p5 is p0 half a period later. It is not odd about the lock point. With the ring late it reaches its plateau within 24 ps (-668 mV at tt), while with the ring early it creeps to 612 mV at 46 ps and reaches 668 mV only near 100 ps. The mirror about a quarter period stands for oddness, so it gave the late side the early side's slow shape and the other way round. The wrong-slope zero itself lies opposite the lock point in both curves, within 0.7 ps of half a period.

Mirrored against fitted, from the whole-period runs' own points: the mirror takes the 21 delays within 80 ps of the guess, as the earlier fit did, which match the clean-clone CI run of 9a87b2d to 0.01 fC. Schematic fits, model bench at each corner (`signoff sim signoff/krasp.toml model --corner C --out build/model_C`, runs `build/model_tt`, `build/model_ss` and `build/model_ff`). Delays count from the lock point, positive when the ring lags.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock point after ref_in (ps) | 14.4 | 15.7 | 14.0 |
| largest gap, mirrored less fitted charge (fC), at (ps) | +1.60 at -101 | +1.29 at -83 | +1.40 at -111 |
| charge there, mirrored and fitted (fC) | -0.90, -2.50 | -1.46, -2.74 | -0.57, -1.97 |
| charge at +100 ps, mirrored and fitted (fC) | +2.19, +1.00 | +1.34, +0.80 | +1.80, +1.33 |
| rms gap beyond 60 ps (fC) | 0.66 | 0.57 | 0.47 |
| step of the mirrored curve at the fitted ends (fC), at (ps) | 0.60 at -81, 0.33 at +79 | 1.29 at -83, 0.67 at +77 | 0.10 at -81, 0.05 at +79 |
| wrong-slope zero of the charge, mirrored and fitted (ps) | -124.35, -124.43 | -124.64, -124.66 | -124.30, -124.47 |
| slope of the charge there, mirrored and fitted (fC/ps) | 0.041, 0.043 | 0.035, 0.035 | 0.050, 0.055 |
| largest gap of the held difference (mV), at (ps) | 211 at +101 | 168 at +93 | 204 at -111 |

The fitted curve carries more charge than the mirror on the early side beyond 80 ps and less on the late side, by over half the saturated charge at its worst. A start that lags the wrong-slope point (phase error just below +125 ps) therefore escapes on less charge than the model used to give it, and one that leads it on more.

### Model bench before and after

Before is the clean-clone CI run of 9a87b2d (the code before this change). After is the runs above, made while other benches shared the machine, so their CPU seconds read high (the ring noise runs at ff took 438 CPU seconds against 261).

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| handover_margin_ps | 528.6 | 528.6 | 633.8 | 634.4 | 328.6 | 328.8 |
| handover_failed_starts | 0 | 0 | 0 | 0 | 0 | 0 |
| wrong_slope_locked | 1 | 1 | 1 | 1 | 1 | 1 |
| wrong_slope_pull_in_cycles | 86 | 82 | 97 | 100 | 72 | 63 |
| wrong_slope_escape_bound_cycles | 91 | 84 | 117 | 111 | 74 | 66 |
| nudge_delta_ps | 10.5 | 7.6 | 14.8 | 10.1 | 8.6 | 4.8 |
| ss_pull_in_cycles | 68 | 68 | 143 | 120 | 47 | 48 |
| cold_start_us | 7.42 | 7.42 | 7.448 | 7.448 | 7.388 | 7.388 |
| pm_ss_deg | 63.24 | 63.24 | 61.88 | 61.88 | 63.16 | 63.16 |
| bw_ss_mhz | 12.21 | 12.21 | 10.50 | 10.50 | 13.79 | 13.79 |
| jitter_ss_ps | 1.071 | 1.071 | 1.276 | 1.276 | 0.900 | 0.900 |
| model_cpu_s | 706 | 551 | 671 | 560 | 735 | 1003 |

The linear figures and the cold start do not read the curve beyond the linear range and stay as they were. The nudge now moves the wrong-slope point by less (4.8 ps at ff), because the fitted curve beside that point is as steep as the lock side's, where the pump's followers take over (at ff the charge falls from -0.56 fC at -116 ps to -1.97 fC at -111 ps). The escape bound still comes out shorter than before at every corner. A first version with 29 delays, 10 ps apart all the way to the wrap, read 2.5 ps of nudge delta and 62 cycles of escape bound at ff (`build/signoff/krasp.sim.model`, schematic), because only two points 10 ps apart bracketed the zero there. The 5 ps points near the wrap replaced it.

The detector runs now read 38 edges, 19 a run. Their own CPU time was not split out of model_cpu_s in these runs; the README's CPU table gives the whole model bench from the clean-clone CI run.

## Dead zone against corner (review cases C1 and C4)

The dead-zone ramp of the PFD used to be set by a weak stacked nmos, so the zone followed device current and cap_scale together and spread 3.5 times from ff to ss. At ff the guard code gave 237 ps and the pull-in code 47 ps, which left about 45 ps of handover margin. At ss the codes were not monotonic (code 11 at 630.7 ps, code 12 at 623.4 ps).

The ramp is now an RC discharge. A 39 kOhm resistor, scaled by res_scale, in series with an nmos switch discharges the ramp node, and the switched capacitors were trimmed to 0.2 fF fixed and 1.0, 1.55, 3.6 and 7.6 fF. The zone now follows res_scale times cap_scale (0.64 to 1.44) rather than device speed, and the guard code spreads 2.1 times from ff to ss. Code 3 sits at 95 ps at tt (79 ps with the pfd bench's lighter loads). With the first trimmed weights the guard zone at ss was 0.6 ns and the margin from the codes at ff was 85 ps. Every code is monotonic at every corner.

The steps between codes are not even (11 to 62 ps over the corners). The increment that a bit adds depends on the other bits, because an unused capacitor's bottom plate and its switches stay on the ramp node. We trimmed the weights on the increments that were measured rather than on the drawn capacitors.

The fit raises `MeasurementError` when the codes of a corner are not monotonic.

The guard code's largest capacitor (cu3 and cd3) was then widened from 7.6 to 9.6 fF, because the edge-by-edge model gave 47.1 ps of handover margin at ff against the 50 ps wanted (C1). The margin at ff is now 87.7 ps in the model, and the codes in the table above come from the widened PFD.

## Failures met on the way

- **Band switching.** A run that stepped through all 32 codes in order needed more than a nanosecond after 15 to 16, where the 16-unit leg turns on and the lower legs turn off, and still read 4.12 GHz against 3.97 GHz at its end. A step of the three low bits settles to 0.1 % in 0.2 ns. Each band run now keeps the two high bits fixed.
- **Short windows.** A 0.3 ns window at band 0 holds only seven rising edges of the ten phases, and the ring bench's check asks for eight. The fit accepts six, since the edges are merged from all phases and fitted by a line.
- **PFD runs at ff.** With a 2 ps maximum step, the PFD runs at ff stopped with "timestep too small" (reported at dz0) in the middle of an up pulse, with the old and the new PFD alike and with or without the pump. A 1 ps step runs through, so a failed PFD run is repeated at 1 ps. This costs about 100 CPU seconds at ff.
- **Offset too close to the zone.** The first RC trial was measured with the old offsets, which put code 15 only 20 ps beyond its zone. The gated pulses were then too short to grow one for one with the offset, and the steps came out between 30 and 54 ps. The pfd bench's offset now assumes 10 ps plus 30 ps per code at tt, scaled by 1.45 at ss and 0.65 at ff, which keeps every code 110 to 215 ps beyond its zone.
- **Offset stale after the guard capacitor grew.** The 30 ps a code of that rule counts code 8 as eight units, but cu3 has been 9.6 fF since the guard code was widened, so at ss code 9 (490 ps zone) was measured only 66 ps beyond its zone. With every wire load doubled the zone grew past that margin and the model_wire2x fit at ss stopped with no gated pulse in code 9's slot (`build/work/model_ss`, schematic). The expected zone is now 17 ps plus 28 ps per fF of switched ramp capacitor at tt, scaled as before, which puts every code of the 1x ss fit 115 to 180 ps beyond its zone.
- **Lean detector run.** The detector runs at 1.4 CPU seconds per simulated nanosecond, and every point costs a whole 4 ns reference period. We fitted both the sampler and the pump from one sweep of 19 delays with the real pump on the hold nodes, instead of the 32-point sampler sweep and the three 14-point pump sweeps of the benches.
- **Larger detector step tried.** A 2 ps maximum step in the detector decks, to cut their cost, stopped the tt detector run at 23.5 ns with "timestep too small" at the bias supply's branch (model bench at tt, run `build/m2p` of a copy). The decks keep the 1 ps step.
- **Lowest band at ss with junction areas.** With junction areas on every drain, band 0 at ss gave five merged edges in the 0.3 ns window, and the fit stopped. Five edges of ten phases still span more than half a cycle, so the fit accepts five.
- **Divider delay past a ring period.** With route_div on div (6 fF), the divider's delay from p3 at ss grew past one ring period (about 273 ps), and the fit, which took the nearest input rise before div, read 23 ps (single-corner model run at ss, schematic). The divider noise deck then ended before div rose. The fit now walks the ripple chain back through q0, q1 and q2 to the input rise that caused div, and accepts a delay up to half a reference period.
- **Detector reach at ss with doubled wires.** The second ring's slower edge at ss with doubled wires put the sampler's lock point near 22 ps, and the held difference stayed near its line to the last point of the sweep (60 ps past the guess), so the model_wire2x fit found no linear range. The sweep now reaches 80 ps either side of the guess (21 points), which adds about 10 % to the detector runs.
- **Mirrored detector curve.** The model continued the detector's charge curve past the fitted range by mirroring it about a quarter period, which assumes a held waveform symmetric about its peak. The held p0 - p5 is anti-periodic but not symmetric: it saturates within 24 ps with the ring late and creeps for about 100 ps with it early. Between 60 and 125 ps from the lock point the mirrored charge was off by up to 1.6 fC at tt, 1.3 fC at ss and 1.4 fC at ff, over half the saturated charge. Once the sweep reached 80 ps past the guess, the mirror also overlapped the fitted points, so the curve stepped by up to 1.3 fC (ss) at the ends of the fitted range. No test or run checked the continuation against the circuit. The detector runs now cover the whole ring period, the model interpolates the fit periodically, and the parameter check rejects curves that do not cover the period (section Detector curves over the ring period). The pull-in from beside the wrong-slope point moved from 86, 97 and 72 cycles to 82, 100 and 63 at tt, ss and ff, and every start still locks.
