# Logic: sequencer, counter, monitor and registers

The logic is five SystemVerilog modules in `rtl/` (krasp_logic, krasp_ctrl, freq_counter, lock_monitor, krasp_regs), described in the sequencer document. It goes through Icarus for the cocotb bench and the reset test, and through Yosys with read_slang for the flow. The cocotb bench closes it around the edge-by-edge model one reference period at a time, in `krasp/logic/`.

## How the bench drives the model

- The testbench drives clk_ref itself. One picosecond after each rising edge it reads the controls, calls `EdgeLoop.cycle` once and drives div at the returned edge times, rounded to 1 ps.
- A dead-zone event becomes a 40 ps pulse on up_dz or dn_dz a quarter period after the edge. The catchers only need the pulse inside the right period, and the model gives no time for it.
- A reference step moves the model's `reference_shift` and lengthens the same clk_ref period by the step, so both see the edge in the same place.
- Bus inputs change at the falling edge, away from the sampling edge. A write takes two cycles and a read two cycles, because rdata is registered.
- The cases run in two Icarus processes. The 65536-cycle retry of `no_band_slow` runs alone in one of them.

## Design failures met

- Flops with both an asynchronous reset and an asynchronous set. The first event catchers had rst_n and the event pulse as asynchronous controls. Yosys with read_slang refuses a flop with two asynchronous loads. The catchers now have no reset, and the clock edges during reset clear them before the reset synchroniser releases the rest of the logic.
- Writes lost after reset. The register block leaves reset two clk_ref edges after rst_n, through the synchroniser, and the first bench wrote CTRL before that, so the force bits were lost and the forced cases ran in automatic mode. The testbench now runs two cycles after releasing rst_n.
- A reference step does not leave forced sub-sampling mode. With a quarter-period step the sampler keeps its lock point, but the charge pump with the guard code pulls the phase back within the guard zone in about 50 cycles, so lock returns and SEARCH never comes. That is the intended behaviour of the guard. The forced sub-sampling case now holds a band whose top runs 0.3 % below 4.0 GHz by register, which the loop cannot correct.
- No slow band at ff. The slip cases look for the highest band whose top stays under 4.0 GHz and scale the ring so that this top runs 0.3 % slow. At ff every band's top passes 4.0 GHz, so the first version found none and failed. Band 0 with a ring_scale under 1 is taken in that case.
- Enumerated state in a conditional expression. Icarus rejects `enter(cond ? A : B)` for an enum argument without a cast, so those transitions are written as if and else.

## Results

Bench `logic` at tt, run as signoff runs it (`python3 -m krasp.bench logic` in the tt corner environment), with the parameters fitted by the bench's own block runs. RTL in Icarus around the model, run folder `build/logic/bench_tt_final`:

| Case | Result | Figures |
|---|---|---|
| cold_start, 8 starts | pass | 5.788 to 5.800 µs, lock at cycle 1447 to 1450 from bias enable, phase settled at cycle 1179 to 1215, band 13 |
| no_band_slow | pass | COUNT 44, SEARCH again after 65536 cycles, CAL_FAIL again |
| no_band_fast | pass | COUNT 91, restart by register, CAL_FAIL again |
| stopped_divider | pass | COUNT 0, band 31, CAL_FAIL after 959 cycles |
| forced_sub_sampling | pass | band 2 held 0.29 % slow, lock cleared after 7 cycles, SEARCH after 1046, no FALLBACK |
| forced_fallback | pass | lock in FALLBACK, held for 512 cycles |
| loss_of_lock | pass | FALLBACK 8 cycles after a 1 ns reference step, lock again in FALLBACK |
| handover_timeout | pass | HANDOVER 1024 cycles, then FALLBACK |
| fallback_slip | pass | band 2 held 0.28 % slow, lock cleared after 7 cycles, SEARCH after 1044 |
| band_hold | pass | |
| registers | pass | |
| locked_hold | pass | ten windows of 256 |

The bench printed failures 0, reset_unknowns 0 (216 output bits read), cases 19 and cold_start_us 5.8. It took 347 CPU seconds and 182 s of wall time, of which the fit took 300 CPU seconds and the cases about 47. The typed tt set gave the same verdicts.

These runs were made with a BIAS state of 256 cycles. BIAS now lasts 640 cycles, because the bias cell's nbias filter settles in about 2.1 us at ss, and the model bench's cold starts take 7.336, 7.332 and 7.328 us at tt, ss and ff (RTL in Icarus around the model fitted at each corner, `signoff sim signoff/krasp.toml model --corner CORNER`).

With the ALIGN state between SEARCH and PULL_IN (helper note, Start of pull-in) the bench passed all 19 cases at tt with reset_unknowns 0 (`signoff sim signoff/krasp.toml logic --out build/logic`, 528 CPU seconds). Its cold starts lock after 1834 to 1855 cycles, the slowest takes 7.42 µs, and vctrl stays within 0.326 to 0.375 V after PULL_IN begins. Each cold-start case now fails when vctrl leaves 0.2 V to vdd - 0.2 V after PULL_IN begins.

The cold start took about 1450 cycles with the shorter BIAS state, against the plan's estimate of about 1150. The band search takes about 88 cycles a step instead of 80, because of the 16-cycle settle, the start and the counter's handshake, and HANDOVER cannot end before 320 cycles.

## Other corners

The bench runs at tt only. The same cases were run outside it on two other parameter sets, RTL in Icarus around the model:

- ss, the set that the fit wrote to `build/fit/params_ss.json` (band 21, guard zone 603 ps): all 8 cold starts locked in sub-sampling mode, worst 5.796 µs, phase settled at cycle 1216 to 1301, run folder `build/logic/cold_ss`. Every other case passed (`build/logic/all_ss`).
- ff, a set from `fit_corner` in the ff corner environment (band 7, guard zone 248 ps, `build/logic/fit_ff`): all 8 cold starts locked, worst 5.796 µs, phase settled at cycle 1224 to 1297 (`build/logic/cold_ff`). Every other case passed after the slow-band fix above (`build/logic/all_ff`, `build/logic/slow_ff`).

## HANDOVER time-out case

The case handover_timeout set the guard code to 0 and relied on that code's zone being near zero, so that the PFD reported every cycle and HANDOVER never went quiet. With junction areas on every transistor, code 0's zone is about 39 ps, the phase settles inside it, and HANDOVER went quiet and ended in LOCKED. The case now adds a net charge of 3 fC a reference cycle, far beyond what the gm_pump can return, so the phase walks out of the zone and the PFD keeps reporting. It passes on the typed tt set and in the logic bench at tt (19 cases, 0 failures, single run on the second ring's fitted set).
