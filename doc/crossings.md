# Crossings

The specification's ranges are 0.7 V ±5 %, -40 to 125 °C, and ±20 % on the passives. The three corners of CI pair them one way: tt at 0.7 V, 25 °C and nominal passives; ss at 0.665 V, 125 °C and passives at 1.2; ff at 0.735 V, -40 °C and passives at 0.8. `make crossings` runs each block's shortest bench once at the crossings that these pairings leave out (`signoff/crossings.toml`, outside CI):

| Crossing | Process | Supply (V) | Temperature (°C) | Passives |
|---|---|---|---|---|
| ss_cold | ss | 0.665 | -40 | 1.2 |
| ff_hot_low | ff | 0.665 | 125 | 0.8 |
| ss_rc_low | ss | 0.665 | 125 | 0.8 |
| ff_rc_high | ff | 0.735 | -40 | 1.2 |

Every figure below is from the schematic. The first run was `make crossings` (run folder `build/crossings`) on the netlist before the bias cell's start-up change; the benches that failed there, or whose circuit or measurement changed after it, were run again on the netlist of this document, and each table names its run. Only the ring has rows of the specification among these benches; the other figures are held against the plan's figures in the architecture. Two cases that failed here and were mended stand as rows of `signoff/crossings.toml` itself, so that `make crossings` judges them again: crossing_bias_settle (the bias settles inside the 2.56 us BIAS state) and crossing_pfd_zones (the PFD bench measures a zone for every code, rising with it). The ring's own rows already hold at these corners. Both were met at all four crossings (`signoff sim signoff/crossings.toml bias pfd`, run `build/crossings_rows`: settling 858 to 2218 ns, zones rising with the code at every crossing).

The commands below name `signoff/crossings.toml`, which then included `signoff/krasp.toml` with every bench. That sweep configuration is now `sweeps/crossings.toml` (`make crossings`), and `signoff/crossings.toml` keeps the four crossings with the short benches whose rows CI judges there (bias, pfd, charge_pump).

## Ring

`signoff sim signoff/crossings.toml ring`; rows ring_low (at most 3.6 GHz), ring_high (at least 4.4 GHz), ring_overlap (at least 10 %) and ring_drift (at least 5 %).

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| fmin, band 0 at 0.2 V (GHz) | 1.67 | 2.59 | 2.41 | 1.71 |
| fmax, band 31 at VDD - 0.2 V (GHz) | 5.30 | 6.53 | 5.70 | 6.16 |
| smallest band overlap (%) | 73.7 | 67.9 | 67.1 | 78.0 |
| drift margin (%) | 38.9 | 5.36 | 27.0 | 38.6 |
| band at 4.0 GHz, vctrl (V) | 21, 0.336 | 9, 0.346 | 13, 0.345 | 16, 0.357 |
| K_VCO at 4.0 GHz (GHz/V) | 3.60 | 2.46 | 1.94 | 4.15 |
| ring power at 4.0 GHz (mW) | 1.68 | 2.49 | 2.08 | 2.58 |
| run | `build/crossings_ring` | `build/crossings` | `build/crossings` | `build/crossings_ring` |

- In the first run the ring bench stopped at ss_cold and ff_rc_high with "7 edges in 4.5e-10..9e-10, the ring is not oscillating" on band 0. The ring was running, at about 1.67 GHz (the divider bench's lowest band there: 1.67 and 1.71 GHz). The bench asked for eight rising edges, merged from all ten phases, in its first 0.45 ns window, which a ring below 1.78 GHz cannot give. The window's line fit takes six edges now, as the model's ring fit always did.
- The largest step between neighbouring bands is 7.6 % at ss_cold and 9.4 % at ff_rc_high, against 5.4 % and 4.6 % at the hot crossings and the plan's 6 %. The overlap of neighbouring bands stays above 73 %, so the search still finds a band with 4.0 GHz inside its range; no row holds the step.
- ff_hot_low keeps only 5.36 % of drift margin against the row's 5 %: the band that holds 4.0 GHz there (band 8, worst) sits near the top of its control range at 125 °C. It is met, with the least margin of any ring row.

## Bias

`signoff sim signoff/crossings.toml bias --corner ss_cold,ff_rc_high,ff_hot_low,ss_rc_low` (run `build/work/bias_x2`, the netlist of this document). The plan asks for 10 uA and settling inside the sequencer's 640-cycle BIAS state (2.56 us).

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| bias current (uA) | 6.33 | 16.95 | 17.33 | 5.92 |
| settling from en to 1 % (ns) | 2218 | 858 | 873 | 2203 |
| power (uW) | 17.6 | 48.0 | 48.4 | 21.7 |

- In the first run the bench stopped at ss_cold and ff_rc_high: at 3 us the current was still 1.3 % below its operating point. The filter capacitor was slewed by an output leg of 6 uA there; the leg and its diode are doubled now, and the filter resistor raised to keep its corner (bias notes). Settling at the two cold crossings is now 2.2 us, 13 % inside the BIAS state.
- The current spans 5.9 to 17.3 uA over the crossings, because a constant-gm reference follows 1/R and rises with temperature. The ring's band search, the pumps' gains and the loop's figures all carry that spread; the model's fits take it from each corner's own runs.

## Charge pump and gm_pump on the second design

The current-steering charge pump (`signoff sim signoff/crossings.toml charge_pump`, runs `build/cp_CROSSING` of a copy, schematic) and the gm_pump with boost followers (`signoff sim sweeps/crossings.toml gm_pump`, runs `build/gm_CROSSING` of another copy, schematic). CI judges the charge pump's mismatch and leak at these crossings (rows crossing_cp_mismatch and crossing_cp_leak); the gm_pump's saturated charge is a row at the three corners, and these crossings were run by hand.

| Figure | plan | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| charge pump up, down at mid-supply (uA) | | 27.0, 26.7 | 75.3, 75.1 | 71.9, 71.5 | 28.8, 28.6 |
| charge pump mismatch over the control range (%) | 5 | 1.39 | 2.13 | 2.76 | 1.28 |
| net leak into vctrl, every path off (nA) | 2 | 0.15 | 1.13 | 0.72 | 0.35 |
| fallback net charge a cycle (fC) | | -0.50 | -0.68 | -0.87 | -0.52 |
| gm_pump saturated charge a cycle (fC) | 1 | 1.459 | 1.416 | 1.339 | 2.180 |
| gm_pump gain K_d (uA/rad) | 0.64 | 0.416 | 0.481 | 0.479 | 0.382 |

The section below holds the first run on the first design's pumps.

## Sampler, gm_pump, charge pump and divider

`make crossings` (run `build/crossings`). These cells did not change after it, except the bias, whose output keeps its voltage.

| Figure | plan | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| sampler gain K_SS (mV/ps) | 40 | 21.3 | 38.3 | 24.9 | 42.1 |
| sampler linear range (ps) | 10 | 21.5 | 11.0 | 16.2 | 10.8 |
| gm_pump gain K_d (uA/rad) | 0.64 | 0.587 | 0.526 | 0.469 | 0.566 |
| gm_pump net charge a cycle (fC) | 0.25 | +0.052 | -0.084 | -0.169 | +0.092 |
| charge pump up, down at mid-supply (uA) | 64 | 41.1, 40.7 | 110.3, 109.7 | 104.8, 104.1 | 40.2, 39.9 |
| charge pump mismatch over the control range (%) | 5 | 1.7 | 4.2 | 8.2 | 1.5 |
| divider divides at the lowest and highest band (1 = yes) | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| divider delay (ps) | | 137 | 104 | 133 | 93 |

- The charge pump's mismatch at ss_rc_low (8.2 % at the top of the control range, up 96.4 uA against down 104.6 uA at 0.465 V) is over the plan's 5 %. The up current falls off at the top of the control range while down holds; the pump runs at 105 uA there, with the constant-gm bias at 17 uA. In fallback the mismatch moves the static phase error. No row holds it; it stays listed in `signoff/pending`.

## PFD

The ramp-only PFD (a dead-zone output high only while its own flop is set, the other is not, and its ramp has run out), `signoff sim signoff/crossings.toml pfd --corner CROSSING` on the netlist of commit 6140599 (runs `build/pfd_CROSSING` of a copy, schematic). CI judges the zones at these crossings with the row crossing_pfd_zones.

| Figure | plan | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|
| reset delay (ps) | 40 | 109.3 | 82.2 | 119.1 | 63.1 |
| zone, code 0 (ps) | above 0 | 86.7 | 46.3 | 54.7 | 68.6 |
| pull-in zone, code 3 (ps) | about 90 | 126.1 | 59.1 | 69.9 | 99.2 |
| guard zone, code 15 (ps) | about 450 | 947.9 | 403.8 | 437.8 | 844.8 |
| narrowest zone on either side (ps) | | 86.7 | 45.7 | 54.1 | 68.6 |
| zones rise with the code (1 = yes) | 1 | 1 | 1 | 1 | 1 |
| gated outputs only on their own side (1 = yes) | 1 | 1 | 1 | 1 | 1 |

- The first PFD's zone was the ramp less the reset, so at the hot crossings with the low passive spread code 0 fell below zero (-12.1 ps at ff_hot_low, -39.4 ps at ss_rc_low, codes 1 and 2 too at ss_rc_low) and both gated outputs passed the lagging side's reset pulse. The zone is now the ramp alone. In the first run of the crossings configuration in CI's form, the first PFD's bench also stopped at ss_cold with no pulse in a code's slot; the new bench's slots follow the new capacitors.

With the charge pump's tapered drivers and each zone read from the charge into vctrl as well as from the gated width (a placement run, then slots 70, 120 and 170 ps beyond each side's placed zone read with one charge curve a side, and the onset slots of codes 3 and 15), the pfd bench at the crossings gave the following in the clean-clone CI run of 2212b94 (crossings configuration, schematic, folders `build/signoff/krasp-crossings/spec/pfd/CROSSING` of that run). With the slots placed from the expected zone instead, the bench stopped at ss_cold and ss_rc_low with no pulse in a code's nearest slot (helper note, PFD design failures). Row crossing_dz_charge_gap (5 ps) was not met at ff_rc_high in that run.

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| pull-in zone, code 3, up / dn by charge (ps) | 122.6 / 122.3 | 56.9 / 56.5 | 69.7 / 70.6 | 93.3 / 92.4 |
| pull-in zone, code 3, up by gated width (ps) | 125.9 | 59.0 | 69.9 | 99.1 |
| guard zone, code 15, up / dn by charge (ps) | 944.6 / 944.3 | 401.6 / 401.0 | 437.5 / 438.6 | 838.9 / 838.3 |
| largest gap, charge against gated width (ps), at | 3.3, code 15 up | 2.1, code 3 up | 1.6, code 15 dn | 6.2, code 0 dn |
| onset of the charge, code 3, up / dn (ps) | 164.7 / 164.2 | 83.9 / 90.2 | 108.5 / 107.6 | 124.3 / 123.8 |
| narrowest delivering pulse, up / dn (ps) | 42.1 / 41.9 | 27.1 / 33.7 | 38.9 / 37.0 | 31.0 / 31.5 |
| fallback net charge (fC) | 0.05 | 0.07 | 0.10 | 0.07 |
| bench CPU (s) | 891 | 765 | 782 | 833 |

The bench's slots ended 0.5 ns after the later clock fell, which cut off the tail of the pump's charge (helper note, PFD design failures, slots too short for the pump's charge tail). With the slots of the model's fit (clocks high 0.3 ns, 0.8 ns after the fall) the same bench gave the following in the clean-clone CI runs of commits b8a15a8 and f84af6c, and of fe29b6c, whose run store no longer lets ff_hot_low and ss_rc_low share runs, with the same figures (crossings configuration, schematic, folders `build/signoff/krasp-crossings/spec/pfd/CROSSING` of that run), and row crossing_dz_charge_gap is met at all four crossings, at ff_rc_high with 0.05 ps to spare.

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| pull-in zone, code 3, up / dn by charge (ps) | 123.4 / 123.2 | 59.0 / 58.7 | 71.5 / 72.4 | 94.6 / 93.8 |
| pull-in zone, code 3, up by gated width (ps) | 125.8 | 59.2 | 69.9 | 99.2 |
| guard zone, code 15, up / dn by charge (ps) | 945.4 / 945.4 | 403.4 / 403.1 | 439.3 / 440.3 | 840.1 / 839.2 |
| largest gap, charge against gated width (ps), at | 2.5, code 0 up | 0.3, code 4 up | 3.4, code 14 dn | 4.95, code 1 dn |
| onset of the charge, code 3, up / dn (ps) | 165.1 / 164.6 | 90.9 / 90.3 | 109.7 / 108.8 | 124.6 / 124.1 |
| narrowest delivering pulse, up / dn (ps) | 41.7 / 41.4 | 31.9 / 31.6 | 38.2 / 36.4 | 30.0 / 30.3 |
| fallback net charge (fC) | 0.05 | 0.07 | 0.10 | 0.07 |
| bench CPU (s), run of f84af6c | 911 | 768 | 810 | 875 |

## Loop

`signoff sim signoff/crossings.toml loop_behavioural` (run `build/crossings`): the loop bench's flow around a behavioural ring, sampler and pump drawn to the plan's gains, with the transistor loop filter.

| Figure | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| locked | 1 | 0 | 0 | 1 |
| mean phase error in the window (ps) | -0.82 | -1.84 | -1.69 | -0.64 |
| largest deviation from it (ps) | 0.20 | 1.37 | 1.30 | 0.20 |
| settled within 20 cycles of the 6 ps step | 1 | 0 | 0 | 1 |

- At ff_hot_low and ss_rc_low the behavioural loop had not settled the step within 20 cycles. Its blocks keep the plan's gains at every corner while the filter's R and C are at 0.8, so the loop's zero moves up and its gain down. The same bench at the ff corner, whose passives are also at 0.8, fails the same way (`signoff sim signoff/krasp.toml loop_behavioural --corner tt,ss,ff`, `build/work/lb_std`: locked 1, 1, 0), while the transistor loop bench and the model lock there with the blocks' own gains. The failure belongs to the behavioural bench's fixed gains, not to these crossings. The loop with its fitted blocks is judged by the model bench, which now runs at every crossing (section Model).
- The model bench on the first ring stopped at the cold crossings in its noise part (K_VCO from the impulse sensitivity 5.25 and 2.02 times the fitted one). On the second ring it runs at every crossing; its record is the next section.

## Model

`signoff sim sweeps/crossings.toml model --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --out build/model_cross` and, for the corners, `signoff sim signoff/krasp.toml model --corner tt,ss,ff --out build/model_base`, both on the netlist of commit 7ad0556 (model estimates on fits of the schematic). The gains are against the plan's typical loop, whose window is 0.5 to 1.6.

| Figure (model) | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|
| band, vctrl at 4.0 GHz (V) | | 7, 0.334 | 14, 0.336 | 1, 0.379 | 14, 0.326 | 3, 0.323 | 12, 0.333 | 2, 0.387 |
| K_VCO (GHz/V, fit) | | 4.47 | 3.83 | 4.99 | 4.46 | 4.61 | 4.29 | 4.21 |
| K_d (uA/rad) | | 0.420 | 0.347 | 0.530 | 0.421 | 0.451 | 0.469 | 0.390 |
| charge pump up (uA) | | 43.5 | 49.4 | 43.1 | 27.0 | 75.3 | 71.9 | 28.8 |
| loop gain, sub-sampling | 0.5 to 1.6 | 1.17 | 1.00 | 1.32 | 1.41 | 1.04 | 1.00 | 1.23 |
| loop gain, fallback | 0.5 to 1.6 | 1.21 | 1.42 | 1.07 | 0.90 | **1.73** | 1.54 | 0.91 |
| phase margin, sub-sampling (deg) | at least 45 | 63.2 | 61.9 | 63.2 | 58.1 | 62.0 | 61.3 | 61.1 |
| phase margin, fallback (deg) | at least 45 | 64.3 | 60.5 | 62.9 | 64.4 | 63.6 | 63.7 | 64.4 |
| bandwidth, sub-sampling (MHz) | at most 25 | 12.2 | 10.5 | 13.8 | 14.9 | 10.9 | 10.6 | 12.8 |
| bandwidth, fallback (MHz) | at most 25 | 12.3 | 14.5 | 11.1 | 9.0 | 18.2 | 16.0 | 9.1 |
| jitter, sub-sampling (ps rms) | at most 4 | 1.07 | 1.28 | 0.90 | 0.94 | 1.32 | 1.13 | 1.09 |
| jitter, fallback (ps rms) | at most 6 | 1.17 | 1.30 | 1.08 | 1.28 | 1.19 | 1.17 | 1.32 |
| ring phase noise at 1 MHz (dBc/Hz) | at most -88 | -89.7 | -90.0 | -89.4 | -90.5 | -88.2 | -90.5 | -88.2 |
| K_VCO from the impulse sensitivity over the fit | 0.9 to 1.1 | 0.952 | 1.004 | 1.065 | 0.924 | 0.943 | 1.001 | 1.089 |
| fallback spur (dBc) | at most -35 | -55.0 | -56.5 | -51.4 | -57.8 | -50.4 | -50.3 | -58.1 |
| handover margin (ps) | at least 50 | 529 | 649 | 337 | 698 | 341 | 366 | 611 |
| failed handover starts | 0 | 0 of 1480 | 0 of 1160 | 0 of 1960 | 0 of 1000 | 0 of 1960 | 0 of 1720 | 0 of 1240 |
| slowest sub-sampling pull-in (cycles) | | 61 | 129 | 51 | 97 | 49 | 58 | 100 |
| pull-in from 5 ps beside the wrong-slope point (cycles) | | 87 | 111 | 75 | 97 | 74 | 93 | 108 |
| cold start (us), failed cases | at most 10 | 7.328, 0 | 7.336, 0 | 7.328, 0 | 7.336, 0 | 7.324, 0 | 7.332, 0 | 7.324, 0 |
| model bench CPU (s) | | 896 | 858 | 921 | 863 | 894 | 866 | 900 |

- Every row of the specification that the model bench reads is met at the four crossings.
- The fallback loop gain leaves the plan's window at ff_hot_low (1.73) and comes to 1.54 at ss_rc_low. The charge pump takes its current from the constant-gm bias, which holds gm times R but not I_CP times R1: its current rises as the resistors fall and as the mobility falls with temperature, 27 uA at ss_cold against 75 uA at ff_hot_low, so I_CP R1 spreads 1.9 times while the sub-sampling gain, set by the gm_pump's gm times R1, spreads 1.4 times. The fallback phase margin there is still 63.6 deg and its bandwidth 18.2 MHz. It stands in `signoff/pending` (crossings_gain_fb) until the pump's current follows 1/R1 alone.
- K_VCO from the ring's impulse sensitivity agrees with the fit within 10 % at every crossing.

The model bench ran again at the crossings after the sequencer's ALIGN state and the gm_pump's nudge were added (`signoff sim sweeps/crossings.toml model --corner ss_cold,ff_hot_low,ss_rc_low,ff_rc_high --out build/model_cross` on commit 4ac3c90, model on schematic fits). The loop's dynamics, noise and gains did not move. The handover and cold-start figures:

| Figure (model) | ss_cold | ff_hot_low | ss_rc_low | ff_rc_high |
|---|---|---|---|---|
| nudge charge a cycle (fC, fit) | 0.274 | 0.789 | 0.753 | 0.298 |
| wrong-slope point moved by the nudge (ps) | 6.1 | 14.3 | 16.9 | 7.6 |
| escape bound from the wrong-slope point (cycles) | 109 | 70 | 77 | 107 |
| pull-in from 5 ps beside the wrong-slope point (cycles) | 100 | 52 | 81 | 101 |
| slowest sub-sampling pull-in (cycles) | 97 | 63 | 80 | 101 |
| handover margin (ps), failed starts | 687, 0 of 1000 | 341, 0 of 1960 | 161, 0 of 1720 | 614, 0 of 1240 |
| cold start (us), lowest and highest vctrl after PULL_IN begins (V) | 7.484, 0.314, 0.333 | 7.468, 0.316, 0.339 | 7.472, 0.331, 0.358 | 7.480, 0.336, 0.395 |

- The nudge's current follows nbias, so its charge spreads 2.9 times over the crossings. At ss, 125 °C with the passives at 0.8 it costs 205 ps of handover margin (366 ps before), the largest cost at any corner or crossing, and leaves 161 ps.
- At ff, 125 °C, 0.665 V the static error that 0.79 fC leaves near lock is about 17 ps, beyond the 12.8 ps linear range, for the 32 nudged cycles. Every start still locked. On the first ring the kick fit had stopped the bench at the cold crossings (section Loop above).

