# Doubled wire loads

Nothing analog is laid out, so the margin against wiring is a run with every wire capacitor doubled. Each cell carries its wire load as `cw_*` capacitors of 0.15 fF times `cap_scale * wire_scale` on its internal and output nodes. The lane load's 200 um route is the specified load and keeps its value. `wire_scale` is a deck parameter, 1 in every bench but two:

- `ring_wire2x`, the ring bench at `wire_scale = 2`.
- `model_wire2x`, the model bench at `wire_scale = 2`. Its fits rerun the ring, the sampler and detector, the pump, the PFD, the divider and the bias at doubled wires, so the sampler's K_SS and the gm_pump's K_d come from the same doubled netlist as the ring's K_VCO.

`doc/margins.md`, made by `python3 -m krasp.margins` from the run folders of `make test`, sets every row of both benches side by side at 1x and 2x.

## Design notes

- **PFD offsets too close at 2x.** The first `model_wire2x` run at ss stopped in the PFD fit with no gated pulse in code 9's slot. The bench's offset rule assumed 30 ps a code, but code 9 switches in the 9.6 fF guard capacitor, so at 1x its 490 ps zone lay only 66 ps inside the offset, and the doubled wires took the rest. The offsets now follow the switched ramp capacitance (see the model fit notes).
- **Sub-sampling jitter at ss, 2x.** With the offsets mended, `model_wire2x` at ss gave 4.49 ps rms for jitter_ss_wire2x against at most 4 (schematic fit, model estimate, `build/work/model_ss2`). Doubled wires slow the tap edge into the sampler and load its switch: K_SS fell from 17.7 to 14.0 mV/ps and K_d from 0.395 to 0.284 uA/rad, so the loop's bandwidth fell from 7.5 to 5.2 MHz, and the ring's own noise (white 67 %, bias 29 % of the variance) passed a wider band. The cause is K_SS's spread with process (17.7 mV/ps at ss, 61.6 at ff): the tap edge is a CMOS edge, and the loop gain follows its speed. The three attempts, each `signoff sim signoff/krasp.toml model_wire2x --corner ss` on a copy of the netlist, with the model at ff for the wide end (model estimates, fitted on the schematic; the copies' run folders are not kept):

| Attempt | Change | jitter_ss_wire2x at ss (ps) | bw_ss at ss, 2x (MHz) | bw_ss at ff, 1x (MHz) | pm_ss at ff, 1x (deg) |
|---|---|---|---|---|---|
| before | rdeg 240 kOhm (gm 7.5 uS) | 4.49 | 5.24 | 15.49 | 63.3 |
| 1 | rdeg 185 kOhm | 4.12 | 6.01 | 20.33 | 62.5 |
| 2 | sampler switch 4 to 6 fins, boot capacitor 8 to 12 fF | no figure: the sample offset moved to 23.5 ps, outside the detector fit's sweep | | | |
| 3 | rdeg 160 kOhm (gm about 11 uS) | 3.93 (3.89 with the bias cell's later start-up change, `build/work/mw2_ss3`) | 6.50 | 22.10 | 62.0 |

Attempt 3 met the row at ss with 2 % to spare and left the ff bandwidth 12 % inside its 25 MHz limit, but the loop gain at ff was then 2.0 times the plan's typical, beyond the plan's window of 0.5 to 1.6, and the loop bench at ff (transistors) put the response to the 6 ps step 36 % off the model's (model_agreement, at most 20 %; `signoff sim signoff/krasp.toml loop --corner tt,ss,ff`, run `build/work/loop_final`, which locked at tt and ff). The design keeps 240 kOhm, and jitter_ss_wire2x stands in `signoff/pending` at 4.44 ps (model_wire2x at ss on the netlist with the bias cell's later start-up change, `build/work/mw2_240`), with 3.89 ps from attempt 3 as the best figure reached. The loop bench's miss at ff with attempt 3 came, as was found later, from the ring's start at ff (loop note, model agreement at ff): a kick on p0 alone left the ring speeding up by 0.14 % through the ten transistor cycles, and the same miss showed with 240 kOhm (36.9 %) until the kick was made differential. So only the loop gain of 2.0 times the plan's typical at ff still argues against attempt 3. With the kick run's twelve warm-up cycles in the noise model the design's figure is 4.05 ps (`build/work/mw2_ss`, and the README's CI run).

A single gm cannot hold K_d inside the plan's window over K_SS's spread of 3.5 with doubled wires. A tap edge whose slope does not follow process (a filtered, near-sine tap) or a gm trimmed by the sequencer would close both ends; neither is built.

- **Sampler switch.** The larger switch and boot capacitor of attempt 2 moved the sampling instant by 5 ps, past the model fit's detector sweep, so that attempt gave no figure. It was not pursued, because the switch's load also sits on the tap.
