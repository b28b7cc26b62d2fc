Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported only faults that they could show. A second reading of the plan and the specification added cases S1 to S4 (nothing was simulated for them when they were raised). Each row says what covers the finding now. Where the part it concerns is not built, the row says so, and the case stands in ``signoff/pending``.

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
     - ``pfd`` bench prints every code's dead zone and the reset delay; ``loop`` prints the path offset d. The handover margin, the sequencer and its cocotb cases are not built yet.
   * - R3
     - A closed run started from the ring fit's vctrl slips a cycle at ss and settles late, and the divider starts in an arbitrary state.
     - serious
     - Open-loop runs of the loop netlist trim the preset below 0.005 %, and the divider and PFD flops start from fixed .ic values.
     - ``loop`` bench prints ``preset_residual_pct`` and ``initial_error_ps`` (-0.0003 % and 5.4 ps at tt in ``signoff run``, schematic).
   * - R4
     - Agreement judged on the initial error measures the fit of f(band, vctrl), not the loop.
     - serious
     - Lock first, then move the reference by 6 ps in the same run.
     - ``loop`` bench runs the step and checks that the loop settles again. The model and ``model_error_pct`` are not built yet.
   * - R5
     - At twice the typical gain with fast passives the bandwidth passes 25 MHz.
     - serious
     - K_d = 0.64 uA/rad, I_CP = 64 uA, C1/C2 = 20, gain window 0.5 to 1.6 times typical.
     - Not built yet (model rows pm and bw). The pump benches print the gains the model will use.
   * - R6
     - A brick-wall integration of the ring's noise understated the jitter.
     - serious
     - Ring at -88 dBc/Hz at 1 MHz and 2 mW, integration through the loop's transfer.
     - Not built yet (model rows jitter_ss and jitter_fb).
   * - R7
     - 1.2 fC of net charge per cycle needs 15 ps of static phase error, outside the sampler's linear range.
     - serious
     - Budgets of 2.5 fC returning and 0.25 fC net per reference cycle, both pumps together.
     - ``gm_pump`` and ``charge_pump`` benches print net and returning charge; the ``loop`` lock test requires the mean phase error inside the linear range.
   * - R8
     - A band chosen cold loses lock hot, and FALLBACK never searches again.
     - serious
     - Bias with a positive temperature coefficient, fixed-code drift under 6 %, fine span at least 18 %, re-search after four bad windows.
     - ``ring`` bench, ``drift_margin_pct`` (with S2's worst choice). The re-search case is not built yet.
   * - R9
     - Binary-weighted legs give 12 % steps at code 0, and the search ends one band low.
     - serious
     - 32 bands with equal current steps on a base leg, no step above 6 %, and the search compares the result with the band above.
     - ``ring`` bench prints ``max_step_pct``. The search logic is not built yet.
   * - R10
     - A stopped ring or divider never freezes the count, so SEARCH hangs.
     - moderate
     - A done timeout on clk_ref reads the count as 0.
     - Not built yet (logic).
   * - R11
     - An 8-bit lock counter wraps in a 256-cycle window.
     - moderate
     - 10-bit monitor counter.
     - Not built yet (logic).
   * - R12
     - An exact count across clock domains makes lock chatter in FALLBACK.
     - moderate
     - Lock holds while the count error stays under 2.
     - Not built yet (logic).
   * - R13
     - The ring's top at ff is above the divider's old target, and a divider that drops edges drives the helper the wrong way.
     - moderate
     - The divider toggles from the ring's bottom to 1.1 times its top at the same corner.
     - ``divider`` bench runs the ring at its ends and the divider at both, at every corner in ``make test``.
   * - R14
     - The tuning sign was never fixed.
     - moderate
     - Frequency rises with vctrl, up sources current, the gm_pump sources when the ring lags.
     - ``gm_pump`` bench prints ``pump_sign``; the ``loop`` trim fails when frequency does not rise with vctrl.
   * - R15
     - At ss the first count starts before the bias and the preset have settled.
     - moderate
     - BIAS lasts 256 cycles with the preset on from its entry.
     - ``bias`` bench prints ``bias_settle_ns`` at every corner. The sequencer is not built yet.
   * - R16
     - 2-fin buffer inputs put the worst phase spacing above 4 ps.
     - moderate
     - 8-fin input pairs in the phase and tap buffers.
     - Built into both buffers. The phases bench and its mismatch run are not built yet.
   * - R17
     - The loop and repeated sweeps put CI above its time.
     - moderate
     - The loop bench fits only what its step needs, and its deck merges each lane load's four inputs. The whole loop still takes about 40 minutes a corner, so CI runs it at tt and ss and ff run by ``make loop-corners``.
     - Loop and CI wall times are recorded in the README. The plan's 25 and 30 minute budgets are not met.
   * - S1
     - In PULL_IN with leakage pulling vctrl down, the helper parks the phase a few ps beyond the zone's edge and fires every cycle, so 32 quiet cycles never come and the chip ends in CAL_FAIL.
     - serious
     - PULL_IN ends after a fixed 256 cycles, and HANDOVER judges the result behind the guard zone. Cold start runs from several initial phases with both leakage signs.
     - Not built yet (sequencer and model). The rule is in the sequencer's description in ``doc/sequencer.rst``.
   * - S2
     - A count error of one can keep the lower of two bands 4.4 % slow, and 6 % of drift then pushes vctrl out of range. A drift check on the nominal band alone can pass while other dies fail.
     - serious
     - The drift margin is taken from the worst band that the search can keep, with the count error, in both temperature directions, and the fixed-code drift is designed toward 3.5 %.
     - ``ring`` bench, ``drift_margin_pct``.
   * - S3
     - At half gain with d = 40 ps, PULL_IN can hand over a drift that the sampler cannot stop. The phase slips to the guard edge, HANDOVER times out into FALLBACK, and FALLBACK asserts lock, so cold start passes without sub-sampling.
     - serious
     - PULL_IN lasts until the helper's residual drift is below what the sampler stops at its lowest gain, and the cold-start case requires sub-sampling mode at lock.
     - Not built yet (sequencer, model and cold start). The rule is in ``doc/sequencer.rst``.
   * - S4
     - In FALLBACK at a control-range limit the ring slips 12 ps a cycle, yet a 256-cycle count reads within one, so lock stays asserted on a slipping clock.
     - serious
     - In FALLBACK the pump takes the ungated pulses while up_dz and dn_dz stay gated by the guard code, and repeated events clear lock and start SEARCH.
     - The pfd separates the pump outputs (ungated when dz_en is low) from up_dz and dn_dz (always gated by the code), which the ``pfd`` bench prints. The sequencer part is not built yet, as described in ``doc/sequencer.rst``.
