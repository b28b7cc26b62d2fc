Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan and the specification added cases S1 to S4 (nothing was simulated for them when they were raised). Cases C1 to C8 come from a reading of the first transistor loop's netlists and bench logs. Cases D1 to D3 come from the same kind of review of three changes to the plan's blocks: one ring_control cell that sets the leg gates of all five stages in place of a mirror in each, phase buffers of 32-fin pairs, and the bias cell's output leg at 8 fins into a 10-fin diode. That review had the requirements, the plan and the changed netlists, ran DC, transient and noise decks of the ring and bias at the corners and crossings, and ran neither the loop nor the 30-seed phases bench. It found the bias cell's new leg settling in 2.10 us at ss, -40 °C with the passives at 1.2, inside the 2.56 us BIAS state, and no latch-off state in the shared control. Cases E1 to E21 come from a review of the complete first design, with small .noise, DC and transient runs of copies of its circuits, mutations of its RTL and one flow run, G1 to G5 from a reading of the plan's second revision with small numpy scripts, H1 to H10 from a review of the second design with short schematic decks of copies of its circuits and a clean-clone CI run, and J1 to J5 from a reading of the plan's third revision with small numpy models of the loop. The table holds those that the second ring answers. Each row says what covers the finding now. Where the part it concerns is not built, the row says so, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Five inverting pseudo-differential stages with the last pair crossed have positive loop gain at DC, so the ring latches and div never toggles.
     - serious
     - Each stage drives outp from inp, and stage 4 connects straight to stage 0, so each single-ended path passes five inverters.
     - ``ring`` bench fails its run when any band stops oscillating at any control point.
   * - R2
     - With one dead zone for pull-in and hold, the sampler's nearest lock point lies outside the zone in about half of the starts, and HANDOVER never ends.
     - serious
     - Pull-in zone (code 3) in PULL_IN, guard zone (code 15) from HANDOVER on, guard wider than pull-in plus T/2 plus d plus 50 ps.
     - ``model`` bench: every code's dead zone from its own PFD runs, and ``handover_margin_ps`` from the edge-by-edge model over its full start set (every divider state, ten or more start phases over the pull-in zone, five net charges; 1000 to 1640 runs a corner) at every corner (C1 corrected the rule: d does not enter). ``logic`` bench: the cold starts end in LOCKED.
   * - R3
     - A closed run started from the ring fit's vctrl slips a cycle at ss and settles late, and the divider starts in an arbitrary state.
     - serious
     - Open-loop runs of the loop netlist trim the preset below 0.005 %, and the divider and PFD flops start from fixed .ic values.
     - ``loop`` bench prints ``preset_residual_pct`` and ``initial_error_ps`` (-0.0003 % and 5.4 ps at tt in ``signoff run``, schematic).
   * - R4
     - Agreement judged on the initial error measures the fit of f(band, vctrl), not the loop.
     - serious
     - Lock first, then move the reference by 6 ps in the same run.
     - ``loop`` bench: a 6 ps reference step at the first of ten transistor cycles, started in lock, compared edge by edge with the model's response to the same step (``model_error_pct``, C8).
   * - R5
     - At twice the typical gain with fast passives the bandwidth passes 25 MHz.
     - serious
     - K_d = 0.64 uA/rad, I_CP = 64 uA, C1/C2 = 20, gain window 0.5 to 1.6 times typical.
     - ``model`` bench prints ``pm_ss_deg``, ``pm_fb_deg``, ``bw_ss_mhz`` and ``bw_fb_mhz`` with the sample-to-pulse delay, in continuous and sampled form, and the loop gain as a ratio to the plan's typical, at every corner.
   * - R6
     - A brick-wall integration of the ring's noise understated the jitter.
     - serious
     - Ring at -88 dBc/Hz at 1 MHz and 2 mW, integration through the loop's transfer.
     - ``model`` bench: phase noise by source through the loop's transfers and jitter from 100 kHz to 100 MHz in both modes (estimates). The ring's noise came out dominated by the bias cell's noise on nbias, so the bias cell now filters nbias.
   * - R7
     - 1.2 fC of net charge per cycle needs 15 ps of static phase error, outside the sampler's linear range.
     - serious
     - Budgets of 2.5 fC returning and 0.25 fC net per reference cycle, both pumps together.
     - ``gm_pump`` and ``charge_pump`` benches print net and returning charge; the ``loop`` lock test requires the mean phase error inside the linear range.
   * - R8
     - A band chosen cold loses lock hot, and FALLBACK never searches again.
     - serious
     - Bias with a positive temperature coefficient, fixed-code drift under 6 %, fine span at least 18 %, re-search after four bad windows.
     - ``ring`` bench, ``drift_margin_pct`` (with S2's worst choice). ``logic`` case ``fallback_slip``: a ring held 0.3 % slow in FALLBACK starts SEARCH after its bad windows.
   * - R9
     - Binary-weighted legs give 12 % steps at code 0, and the search ends one band low.
     - serious
     - 32 bands with equal current steps on a base leg, no step above 6 %, and the search compares the result with the band above.
     - ``ring`` bench prints ``max_step_pct``. ``krasp_ctrl`` compares the search's result with the band above; the ``logic`` bench's cold starts run it around the model.
   * - R10
     - A stopped ring or divider never freezes the count, so SEARCH hangs.
     - moderate
     - A done timeout on clk_ref reads the count as 0.
     - ``freq_counter``; the ``logic`` case ``stopped_divider`` reads COUNT 0 and ends in CAL_FAIL.
   * - R11
     - An 8-bit lock counter wraps in a 256-cycle window.
     - moderate
     - 10-bit monitor counter.
     - ``lock_monitor``; the ``logic`` case ``locked_hold`` runs ten 256-cycle windows in lock.
   * - R12
     - An exact count across clock domains makes lock chatter in FALLBACK.
     - moderate
     - Lock holds while the count error stays under 2.
     - ``lock_monitor``; the ``logic`` cases ``forced_fallback`` and ``loss_of_lock`` hold lock in FALLBACK.
   * - R13
     - The ring's top at ff is above the divider's old target, and a divider that drops edges drives the helper the wrong way.
     - moderate
     - The divider toggles from the ring's bottom to 1.1 times its top at the same corner.
     - ``divider`` bench runs the ring at its ends and the divider at both; project rows ``divider_bottom`` and ``divider_top`` put it in ``signoff run`` at every corner.
   * - R14
     - The tuning sign was never fixed.
     - moderate
     - Frequency rises with vctrl, up sources current, the gm_pump sources when the ring lags.
     - ``gm_pump`` bench prints ``pump_sign``, a project row in ``signoff run`` at every corner; the ``loop`` trim fails when frequency does not rise with vctrl.
   * - R15
     - At ss the first count starts before the bias and the preset have settled.
     - moderate
     - BIAS lasts 256 cycles with the preset on from its entry. It now lasts 640 cycles, because the nbias filter added for the jitter settles in about 2.1 us at ss.
     - ``model`` bench fits the bias settling at every corner, and the cold start runs the RTL's BIAS state around it.
   * - R16
     - 2-fin buffer inputs put the worst phase spacing above 4 ps.
     - moderate
     - 8-fin input pairs in the phase and tap buffers.
     - Built into both buffers. ``phases`` bench, row ``phase_spacing`` over 30 mismatch seeds at every corner.
   * - R17
     - The loop and repeated sweeps put CI above its time.
     - moderate
     - The loop bench fits only what its step needs, and its deck merges each lane load's four inputs. The whole loop takes about 40 minutes a corner, so the specification's two runs take its place at every corner (C5).
     - Loop and CI wall and CPU times are recorded in the README.
   * - S1
     - In PULL_IN with leakage pulling vctrl down, the helper parks the phase a few ps beyond the zone's edge and fires every cycle, so 32 quiet cycles never come and the chip ends in CAL_FAIL.
     - serious
     - PULL_IN ends after a fixed 256 cycles, and HANDOVER judges the result behind the guard zone. Cold start runs from several initial phases with both leakage signs.
     - ``krasp_ctrl``: PULL_IN lasts exactly 256 cycles. The ``logic`` and ``model`` benches run cold starts from several phases and both leakage signs around the model.
   * - S2
     - A count error of one can keep the lower of two bands 4.4 % slow, and 6 % of drift then pushes vctrl out of range. A drift check on the nominal band alone can pass while other dies fail.
     - serious
     - The drift margin is taken from the worst band that the search can keep, with the count error, in both temperature directions, and the fixed-code drift is designed toward 3.5 %.
     - ``ring`` bench, ``drift_margin_pct``.
   * - S3
     - At half gain with d = 40 ps, PULL_IN can hand over a drift that the sampler cannot stop. The phase slips to the guard edge, HANDOVER times out into FALLBACK, and FALLBACK asserts lock, so cold start passes without sub-sampling.
     - serious
     - PULL_IN lasts until the helper's residual drift is below what the sampler stops at its lowest gain, and the cold-start case requires sub-sampling mode at lock.
     - ``model`` bench: ``cold_start_us`` counts only starts that end in LOCKED in sub-sampling mode, and the handover runs hand over at the lowest gain corner (ss) as well.
   * - S4
     - In FALLBACK at a control-range limit the ring slips 12 ps a cycle, yet a 256-cycle count reads within one, so lock stays asserted on a slipping clock.
     - serious
     - In FALLBACK the pump takes the ungated pulses while up_dz and dn_dz stay gated by the guard code, and repeated events clear lock and start SEARCH.
     - The pfd separates the pump outputs (ungated when dz_en is low) from up_dz and dn_dz (always gated by the code), and ``krasp_analog`` brings up_dz and dn_dz out. ``logic`` case ``fallback_slip``: a ring held 0.3 % slow in FALLBACK clears lock and starts SEARCH.
   * - C1
     - Handover at ff. The dead zone spread 3.5 times from ff to ss, and at ff the pull-in code (47 ps) plus T/2 plus about 20 ps of sampler overshoot left about 45 ps to the guard code (237 ps) against the 50 ps wanted.
     - serious
     - The dead-zone ramp is an RC discharge that follows res_scale times cap_scale, and the guard code's capacitor was widened after the model showed 47 ps of margin at ff.
     - ``model`` bench, ``handover_margin_ps`` at every corner: 295.1 ps at tt, 463.3 ps at ss and 87.7 ps at ff, where the largest PFD phase after handover is 237.3 ps against a 325.0 ps guard zone (schematic block runs, ``signoff run``).
   * - C2
     - The loop bench failed by design at ss and ff, and at ff its operating point was not found.
     - serious
     - Every transistor deck ramps its supply from zero with ``uic``, so no operating point is needed. The loop bench runs at every corner.
     - ``loop`` bench at tt, ss and ff (``lock_corners``).
   * - C3
     - The lock test bounded the mean phase error by 10 ps while the sampler's linear range is 7.9 ps at ff.
     - moderate
     - The loop bench takes the linear range from the corner's sampler fit.
     - ``loop`` bench prints ``linear_range_ps`` at each corner and judges the settling run by it.
   * - C4
     - The dead zone was not monotonic at ss (code 11 above code 12).
     - moderate
     - The RC ramp with trimmed weights; the fit fails a corner whose codes are not monotonic.
     - ``model`` bench, every code at every corner (``fit_dz_code*_ps``).
   * - C5
     - CI's length and CPU: a clean-clone run took 46 minutes, ``make test`` ran 21 block runs beside ``signoff run``, and a model that repeated the block benches would pass 40 CPU-minutes a corner.
     - serious
     - ``make test`` runs pytest and ``signoff run`` only. The model bench's block runs are lean (four band runs of eight bands, one vctrl run, 19 detector delays, two PFD runs). The whole loop left CI.
     - README: CI's wall and CPU time and each bench's CPU.
   * - C6
     - The locked run started 6 ps off, inside the sampler's linear range, while a handover leaves up to T/2 plus the pull-in zone.
     - moderate
     - The edge-by-edge model runs the pull-in from every handover and from beside the sampler's wrong-slope point at every corner.
     - ``model`` bench ``ss_pull_in_cycles`` and ``wrong_slope_locked`` at every corner. With the boosted gm_pump (saturated charge 1.3 fC or more, row ``gm_sat_charge``) the start beside the wrong-slope point locks at tt, ss and ff in 86, 97 and 72 cycles with the nudge (clean-clone CI run of 9a87b2d, model on schematic fits; 87, 111 and 75 before the nudge in run ``build/model_base``), and the nudge bounds the escape from the point itself (E11). The README says how far off the transistor runs start.
   * - C7
     - Lock was flagged before the sampler settled: at ss HANDOVER left after 64 quiet cycles while a pull-in from near the wrong-slope point takes about 120.
     - serious
     - HANDOVER dwells 256 cycles before it looks for 64 quiet ones. ``cold_start_us`` is taken at the later of the lock flag and the settled phase.
     - ``logic`` and ``model`` benches: each cold start checks that lock never rises before the phase has entered and stayed within 2 ps.
   * - C8
     - Ten transistor cycles started in lock cannot fail, since an open loop also shows 16 counts.
     - serious
     - The reference steps by 6 ps at the first of the ten edges, and the response must correct with the right sign and agree with the model's. The response is the step run less a second run of the same ten cycles without the step, because the settled state still moves a little.
     - ``loop`` bench at every corner: ``step_corrected`` and ``model_error_pct``.
   * - D1
     - Nvc has almost no drain headroom at the top of the control range. At ss, 0.665 V, 125 °C with vctrl at 0.465 V, pgate sits at 0.291 V and the tune node at 0.262 V, so Nvc is in triode, and the control current's slope falls from 404 uA/V at 0.30 V to 89 uA/V. Band 21 then spans 3.66 to 4.26 GHz over the control range, a fine span of about 15 % against the plan's 18 %, and K_VCO near the top is about 0.95 GHz/V.
     - serious
     - The second ring drops the follower stack. Its fine legs take vctrl on their gates and set their current across their own source resistors, and pull down through a pair of their own.
     - ``ring`` bench, project row ``fine_span`` (at least 18 %): 22.6, 18.06 and 27.2 % at tt, ss and ff (clean-clone CI run of 85d4e4d, schematic).
   * - D2
     - K_VCO at 4.0 GHz lies above the plan's 2 to 3 GHz/V: 3.43 GHz/V at tt and 4.36 GHz/V at ff, -40 °C. With pumps sized for 2.5 GHz/V the loop gain at ff would be 1.74 times typical, outside the 0.5 to 1.6 window.
     - minor
     - No change. The model takes K_VCO, K_SS, the gm_pump and the charge pump from each corner's own block runs, so the loop is judged at its real gain.
     - ``model`` bench: the gain as a ratio to the plan's typical, ``pm_ss_deg``, ``pm_fb_deg``, ``bw_ss_mhz`` and ``bw_fb_mhz`` at every corner, all met.
   * - D3
     - The ring follows nbias with 14.7 GHz/V at tt and 18.7 GHz/V at ff, about 4.3 times its gain from vctrl, mostly through the undegenerated Nfix. The bias cell's noise then gives about -71 dBc/Hz at 1 MHz at ff, and about 2.75 ps of sub-sampling jitter alone at ff at typical gain.
     - serious
     - No change while the jitter rows are met. The model carries this line: its ring noise includes the bias cell's noise through the ring's measured sensitivity to nbias. A source resistor on Nfix would cut the sensitivity about three times, but needs the headroom of D1.
     - ``model`` bench, ring bias line: -71.1 dBc/Hz at 1 MHz at ff, 1.43 ps of the 2.31 ps sub-sampling jitter there (``share_ss_ring_bias_pct`` 39 %, model estimate, README's CI run). ``jitter_ss`` is met at every corner. The stretch row's miss at ss is listed in ``signoff/pending``.
   * - E1
     - The ring's phase noise is -72.7 dBc/Hz at 1 MHz at tt against -88, set by the control path: the 10 µA bias core multiplied into the legs and low-passed only at 0.7 MHz, and ring_control's mirrors and 1-fin gate muxes.
     - serious
     - nbias low-passed near 5 kHz in the bias cell, with a fast charge on preset_en. The second ring's band legs are switched in their sources with their gates on nbias, and its fine legs take vctrl through their own resistors, so no mirror or mux remains in the control path. The model bench splits the ring's noise by element group.
     - ``model`` bench, project rows ``model_ring_pn`` (-88), ``model_ring_pn_control`` and ``model_ring_pn_bias`` (-95 each): -89.7, -90.0 and -89.4 dBc/Hz in all at tt, ss and ff, control -130 to -133, bias -112 to -120 (clean-clone CI run of 85d4e4d, estimates from .noise and the impulse sensitivity).
   * - E2
     - Keepers at a quarter of the drivers let the two single-ended halves relax to antiphase in about 12 cycles, so a 2 mV leg offset became a 4 to 6 ps half offset, and phase_spacing was 6.28 ps at ff.
     - serious
     - Keepers at half the drivers in the second ring.
     - ``ring`` bench, project row ``half_settle`` (at most 2 cycles): 0.19, 0.23 and 0.24 cycles at tt, ss and ff. ``phases`` bench, row ``phase_spacing``: 1.94, 2.35 and 1.63 ps (clean-clone CI run of 85d4e4d, schematic).
   * - E3
     - No transistor carried junction areas, and this kit's cards give no junction capacitance without them. Nets that span five stages carried 0.15 fF in all.
     - serious
     - One junction rule on every transistor of ``circuits/``, ``benches/`` and the bench decks, and route estimates by length on the spanning nets (``doc/notes/schematic_rules.md``).
     - ``tests/test_junctions.py``; ``ring`` and ``ring_wire2x`` benches with the routes doubled, project row ``ring_top_wire2x`` (5.52 GHz at ss with doubled wires against 4.8, CI run of 85d4e4d). The smallest fine span with doubled wires is 17.95 % at ss, under the 18 % that row ``fine_span`` holds at 1x.
   * - E5
     - At ss, 125 °C Nvc had 31 mV of drain voltage at the top of the control range (review D1).
     - moderate
     - Fine legs on vctrl without the follower stack (see D1).
     - ``ring`` bench, project row ``fine_span``.
   * - E9
     - The sampler bench drove the taps with a fixed 30 ps trapezoid, while the ring's own edge is about 50 ps at tt.
     - moderate
     - The sampler and gm_pump benches and the model's detector fit measure one cycle of the ring's p0 and p5 at the corner and drive the taps with it.
     - ``model`` bench's detector fit in CI (``ring_edge_ps`` 59.6, 60.8 and 58.5 ps at tt, ss and ff on the first ring with junctions, sampler bench, schematic).
   * - E12
     - The ring's noise was kept when the impulse sensitivity's K_VCO lay within 25 % of the fit, and it read 4 to 9 % low.
     - moderate
     - Paired kicks of both signs measured against an unkicked run, a window of 0.9 to 1.1, and the ring's noise divided by the ratio squared.
     - ``model`` bench, project row ``model_kvco_isf``: with the held transfers 0.76 to 0.82 on the second ring; with the periodic transfer of vctrl (outputs forced to a settled cycle) 0.952, 1.004 and 1.065 at tt, ss and ff (single-corner runs, and the same in the clean-clone CI runs of 8810e2a and 9a87b2d; model on schematic fits). The noise keeps the held deck's shortfall squared as margin (noise note).
   * - E13
     - The fitted sets were kept only in the run folder, and the fallback jitter left out the divider's and the PFD flops' own jitter.
     - moderate
     - The model bench prints each fitted set in its log, and the fallback noise holds the divider and the PFD flops, each from .noise at the bias points of its switching path.
     - ``model`` bench: ``divider_jitter_fs`` 631 fs and ``pfd_jitter_fs`` 633 fs at tt (single-corner run, and the same in the clean-clone CI run of 9a87b2d; estimate), 0.23 ps each at the output.
   * - E21
     - CI took 59 minutes and 24,600 CPU-seconds on 8 cores, and a machine with fewer cores would not land a submission.
     - serious
     - Each bench's cost cut at its cause: the ring bench's staircase from 3.5 to 2.15 ns a band, the phases bench's settle from 3 ns to 0.3 ns with one frequency run and one spacing run a seed, three warm-up cycles in the kick runs, the loop's settling run freed of a solver stall (the fitted div now leaves through 100 Ohm), and a phases seed's later runs begun with the start that worked. The benches print ``bench_cpu_seconds``, and ``make cpu-table`` writes the README's table.
     - README CPU table: the clean-clone runs of 85d4e4d, ce21e0a, a59cf0f and e815425 took 15,685, 17,628, 19,149 and 18,917 CPU seconds and 43, 46, 51 and 50 minutes on 8 cores, 36, 28, 22 and 23 % under the first design's CPU. The loop's settling run fell from 640 to 830 CPU seconds a corner to about 400 in the last run, while every other bench took 10 to 25 % more than in the run before on the same decks; a fixed deck ran 55 to 95 CPU seconds on this machine within the same day (README, Run time). The third is missed in the last two runs, and the wall time is still over the 30 minutes aimed at.
   * - G1
     - A gain calibration from div counts resolves a 60 mV step only to one count in three.
     - serious
     - Calibration dropped.
     - None needed.
   * - G2
     - A code shared by both pumps cannot hold both modes, whose gains spread 3.2 times apart.
     - serious
     - No shared code. The pumps are scaled once to the second ring's K_VCO (charge pump 43 µA, gm_pump degeneration 360 kOhm), and both modes' gains are held in the plan's window.
     - ``model`` bench, project rows ``model_gain_ss`` and ``model_gain_fb`` (0.5 to 1.6): 1.17 and 1.21 at tt, 1.00 and 1.42 at ss, 1.32 and 1.07 at ff (clean-clone CI run of 9a87b2d, fitted gains; 1.18 and 1.21, 0.78 and 1.40, 1.38 and 1.07 in the run of 85d4e4d). The crossings of the second ring are in the ``make crossings`` record of ``doc/crossings.md`` (outside CI), where the fallback gain leaves the window at one crossing (E4).
   * - G4
     - The ring's jitter line was a brick wall again.
     - moderate
     - Every source is taken through the loop's transfer at its fitted gain.
     - ``model`` bench rows ``jitter_ss`` and ``jitter_fb``.
   * - G5
     - At the first design's rates the bench list costs 29,000 to 32,000 CPU-seconds with its faults.
     - moderate
     - As E21. Seeds, corners and rows stay.
     - README CPU table.
   * - E10
     - ``model_error_pct`` moves by only about 14 % of the step for a ±30 % loop-gain error, inside its 20 % limit.
     - moderate
     - The loop bench fits the model's loop gain (the sampler's charge scale) and integral path (1/C1 scale) to the transistor step response and to the model's own, and prints the ratio of the gains.
     - ``loop`` bench, project row ``model_gain_ratio`` (0.8 to 1.25): 0.972, 0.955 and 0.946 at tt, ss and ff in the clean-clone CI run of 8810e2a (schematic; 0.906 at tt in the first single-corner run ``build/gainfit_tt``). A model loop scaled by 1.3 is recovered within 2 % from ten noisy edges (``tests/test_edges.py``).
   * - E22
     - ``signoff/crossings.toml`` sat in ``signoff/`` and CI did not run it.
     - moderate
     - ``signoff/crossings.toml`` holds the four crossings with the short benches its rows read (bias, pfd, charge_pump), and ``make test`` runs it before ``signoff/krasp.toml``. The sweep of every block and the model at the crossings is ``sweeps/crossings.toml`` (``make crossings``).
     - ``.ci/run`` through ``make test``.
   * - E23
     - The table covered R13 and R14 with benches that no row read, so ``signoff run`` left them out.
     - moderate
     - Project rows on the divider at both ends of the ring and on the gm_pump's sign.
     - ``divider`` and ``gm_pump`` benches in ``signoff run`` at every corner.
   * - E6
     - The PFD's zone was the ramp less the reset, so it went negative where the reset outran the ramp (-39 ps for code 0 at ss, 125 °C, passives at 0.8) and could fire on both sides.
     - moderate
     - A dead-zone output is high only while its own flop is set, the other is not, and its ramp has run out, so the zone is the ramp alone. The fallback's raw pulses and the reset delay are unchanged (within 0.2 ps).
     - ``pfd`` bench at the corners and crossings (code 0 at 45 to 87 ps, every code rising, gated outputs on their own side only; single-corner runs, schematic); project row ``crossing_pfd_zones`` in CI. The model at the crossings fits every code there (``make crossings`` record of ``doc/crossings.md``, outside CI).
   * - E7
     - With every path off, 26 to 34 nA leaked into vctrl at 125 °C, mostly through the charge pump's off switches, and the up source ran out of headroom at 105 µA (8.2 % mismatch at a crossing).
     - moderate
     - Current-steering pump whose dump node a follower pair holds at vctrl, mirror stacks at half the current density, and a preset network whose off switches face vctrl.
     - ``charge_pump`` bench, project rows ``cp_leak`` (at most 2 nA) at the corners and ``crossing_cp_leak`` and ``crossing_cp_mismatch`` at the crossings: 0.15 to 1.13 nA and 1.28 to 2.76 % (single-corner runs, schematic); 3.6 % with a 105 µA pump at ss_rc_low (probe).
   * - E11
     - The handover starts had ±0.25 fC of net charge only, and with none the helper rests anywhere in its zone.
     - serious
     - Every divider state with ten or more start phases over the pull-in zone, and 0, ±0.1 and ±0.25 fC, in the model bench; the gm_pump's saturated charge raised to at least 1.3 fC. The escape from beside the wrong-slope point is bounded by the gm_pump's nudge, a known charge of about 0.45 fC a cycle in the first 32 cycles of HANDOVER, which moves the point by 8.6 to 14.8 ps at the corners.
     - ``model`` bench ``ss_pull_in_cycles`` and ``handover_starts``; ``gm_pump`` row ``gm_sat_charge``; the model bench's ``wrong_slope_escape_bound_cycles`` and ``nudge_delta_ps``. The nudge at the crossings is in the crossings record (section Model: 0.27 to 0.79 fC, 6.1 to 16.9 ps, escape bound 70 to 109 cycles); the HANDOVER dwell follows in the logic.
   * - E24
     - ``make loop-whole`` stopped in its trim runs on the present netlist, because its decks still found an operating point with ``.ic``.
     - moderate
     - The whole-loop decks power up from zero as the loop bench's do, with the filter and nbias charged to land on their targets.
     - ``make loop-whole`` at tt on the circuits of e6e5469 (the present circuits): locked, 5.55 ps first error, -1.25 ps window mean, settled again after the 6 ps step, 3557 CPU seconds (README, whole-loop table); the earlier run on 9f37aa8 also locked.
   * - E4
     - The loop gain spread with K_VCO (2.44 to 4.09 GHz/V) and with I_CP·R1, and left the plan's window at two crossings (0.46 and 1.76, estimate from the first design's fits).
     - serious
     - The second ring's fine legs take their current from vctrl across a resistor, and the window 0.5 to 1.6 is a project row in both modes at every corner. At the crossings the sub-sampling gain holds 1.00 to 1.41. The fallback gain reaches 1.73 at ff, 125 °C with the passives at 0.8, because the constant-gm bias holds gm·R but not I_CP·R1; it stands in ``signoff/pending`` (crossings_gain_fb).
     - ``model`` bench rows ``model_gain_ss`` and ``model_gain_fb`` at every corner; ``make crossings`` record in ``doc/crossings.md`` (run ``build/model_cross``, outside CI).
   * - E8
     - The loop at ss, 125 °C with the passives at 0.8 was never run, because the model could not fit a negative PFD zone there, and its estimated bandwidth of 4.7 MHz gave about 4.1 ps of jitter.
     - serious
     - The ramp-only PFD (E6) lets the model fit every crossing. At ss, 125 °C with the passives at 0.8 the model gives 1.13 ps and 1.17 ps of jitter, 10.6 and 16.0 MHz of bandwidth and 61.3° and 63.7° of phase margin (sub-sampling and fallback), with every row of the specification met at the four crossings.
     - ``make crossings`` record in ``doc/crossings.md`` (runs ``build/model_cross``, model on schematic fits; a make target outside CI, as the crossings' full sweep does not fit CI). Not rerun on the present circuits: ``signoff/pending`` crossings_rerun.
   * - G3
     - A dwell of 1.25 times the slowest pull-in, with zero-charge starts about three times slower, would need 530 to 620 cycles at ss and ff, over the planned 512-cycle time-out (estimate).
     - serious
     - The full start set runs in the model bench at every corner, and the escape from beside the wrong-slope point is bounded by the gm_pump's nudge in the first 32 cycles of HANDOVER. With the nudge and the ALIGN state the slowest pull-in is 68, 143 and 47 cycles at tt, ss and ff (clean-clone CI run of 8810e2a) and 63 to 101 at the crossings (``make crossings`` on 4ac3c90, outside CI), inside the present 256-cycle dwell. The time-out is still the fixed 1024 cycles, not yet taken from the dwell, and no cocotb case times the slowest path to lock yet.
     - ``model`` bench ``ss_pull_in_cycles``, ``wrong_slope_escape_bound_cycles`` and ``nudge_delta_ps`` at every corner in CI; the crossings in the ``make crossings`` record of ``doc/crossings.md`` (outside CI); the time-out and the timed case are not built.
   * - H1
     - At ff, code 3, the charge pump's 2-fin switch drivers lost 18 to 24 ps of each up pulse and 8 to 10 ps of each dn pulse, so the zone by delivered charge was 82.3 ps (up) and 65.2 ps (dn) against 58.1 and 57.5 ps by gated width, the up side past the sampler's wrong-slope point (74 ps), while the model kept one width zone for both sides.
     - serious
     - Switch drivers tapered by about three a stage and skewed towards the closing edge; the pfd bench and the model's fit read each side's zone from the charge into vctrl, with the slots placed from a placement run's gated zones and one charge curve a side fitted to every code's slots; the model keeps a zone per side, and since the charge does not start at the zone but a step later (the gate's end path is one stage longer than its start path), the narrowest delivering pulse of each side (``pulse_min``) too, which the edge model applies. Code 3 stays the pull-in code: with the delivered zone the plan's handover rule holds on both sides (helper note, Pulses near the zone do not reach vctrl).
     - ``pfd`` bench row ``dz_charge_gap`` at the corners and ``crossing_dz_charge_gap`` at the crossings, with the onset figures; ``model`` bench rows ``handover_margin``, ``handover_failed_starts`` and ``wrong_slope_locked`` with ``pulse_min`` fitted. With the pfd bench's slots holding the pump's charge tail (0.8 ns after the later clock falls, as the fit's did) the largest gap is 2.5, 0.3, 3.4 and 4.95 ps at ss_cold, ff_hot_low, ss_rc_low and ff_rc_high (clean-clone CI runs of b8a15a8 and f84af6c, crossings configuration, schematic). Not closed: the gate's onset is measured and modelled but not mended (``signoff/pending`` helper_pulse_min).
   * - H2
     - No row read the model's handover margin, failed starts or wrong-slope lock; with the first ramp PFD's ff figures and half the gm_pump's charge the margin was -21.2 ps and 328 of 1640 starts failed while CI passed.
     - serious
     - Rows of the project's own at every corner for the model and model_wire2x benches: margin at least 50 ps, no failed start, the start beside the wrong-slope point locked.
     - ``model`` and ``model_wire2x`` rows ``handover_margin``, ``handover_failed_starts``, ``wrong_slope_locked`` and their ``_wire2x`` twins: margin 359.7, 636.8 and 193.5 ps at tt, ss and ff, no failed start, wrong-slope start locked (clean-clone CI run of 2212b94, model on schematic fits).
   * - H3
     - The loop bench fitted the model's integral path to the transistor step at 1.29, 1.55 and 1.16 times the model's at tt, ss and ff, with no row.
     - serious
     - The cause is the load on vctrl (the ring's fine-leg gates, the routes and the pump drains, 117 to 169 fF beside the filter's C2), which a phase fit over ten edges read as extra integral gain; the integral path itself agreed (loop note, Integral path). The loop bench gives the model C2 as the transistor runs load vctrl and fits h to the filter's inner node as well as the phase; the model's own fit adds the ring's load and the top route to C2.
     - ``loop`` bench row ``model_integral_ratio``, 0.67 to 1.25 at every corner (J2): 0.999, 0.999 and 1.017 at tt, ss and ff in the clean-clone CI run of 2212b94 (transistors, schematic).
   * - H8
     - The loop bench's settling run at tt took 44 minutes of one thread in a clean-clone CI run and set CI's wall time.
     - serious
     - The PFD's kit flop clocked straight from the fitted divider's source made the solver take four times the Newton iterations at tt; at ss the same coupling stayed with 100 Ohm. The fitted div now leaves through 1 kOhm, as from a driver (loop note, Settling run slowed).
     - README CPU table: in the clean-clone CI run of 2212b94 the loop bench took 2326 CPU seconds at tt against 1763 at ss and 2110 at ff (1.10 times the slower).
   * - H9
     - The crossing records described the first ring, the loop note held unfilled template fields, and the README's tables predated the last circuits.
     - moderate
     - README tables regenerated by ``make results`` from the last clean-clone run; the loop note's fields filled from runs it names. The crossings' short benches (bias, pfd with its charge-based zones, charge pump) run in CI at the four crossings on the present netlist; the model and ring at the crossings (``make crossings``) have not been rerun on it and stand in ``signoff/pending`` (crossings_rerun).
     - README; ``signoff/crossings.toml`` in CI; ``signoff/pending`` crossings_rerun.
   * - H10
     - The model's detector characteristic was fitted over ±80 ps about the lock point and mirrored about a quarter period beyond, which assumed a held waveform symmetric about its peak.
     - serious
     - The fit reads the held difference and the pump's charge round the whole ring period (32 delays in two runs) and interpolates it periodically, with no mirrored part; the mirrored curve lay up to 1.29 to 1.60 fC from the fitted one between 80 and 125 ps (model fit note). A parameter check rejects a curve that does not cover the period.
     - ``model`` bench fit at every corner in CI; ``tests/test_fit.py`` and ``tests/test_edges.py``.
   * - J2
     - At the worst point of the gain window (0.5 of typical, passives at 0.8, 53.5° sampled) an integral ratio of 1.5 gives 44.6°.
     - serious
     - Integral ratio within 0.67 to 1.25 (H3).
     - ``loop`` bench row ``model_integral_ratio`` (figures under H3).
   * - J5
     - Thirty minutes on 8 cores hold about 11,000 CPU-seconds at the last complete run's 6.3 busy cores, so halving the bench list would leave 38 to 42 minutes.
     - moderate
     - The README states the CPU that 30 minutes hold, and its CPU table gives each bench's CPU per corner from the last clean-clone run.
     - README, Run time; ``signoff/pending`` ci_cpu.
