Sequencer
=========

The sequencer is not built yet. This page holds the rules that it must follow, including three that a second reading of the plan added (S1, S3 and S4 in the design review table). Every rule here stands in ``signoff/pending`` until the logic and its cocotb cases exist.

The logic runs on clk_ref (250 MHz). A cycle below is one reference cycle.

States
------

.. list-table::
   :header-rows: 1

   * - State
     - Action
     - Leaves when
   * - BIAS
     - bias on, vctrl preset to mid-supply
     - 256 cycles
   * - SEARCH
     - binary search of band[4:0], then the result and the band above are both counted (16 cycles settle, 64-cycle count each)
     - the band whose count is nearer 64 is kept, or CAL_FAIL when that count misses 64 by more than 4
   * - PULL_IN
     - preset off, charge pump on, pull-in dead zone (code 3)
     - after exactly 256 cycles, with no test of quiet cycles
   * - HANDOVER
     - sampler pump on, guard dead zone (code 15)
     - 64 cycles without an event, or FALLBACK after 1024 cycles
   * - LOCKED
     - lock asserted
     - 4 events in 16 cycles, or a count error of 2 or more in a 256-cycle window
   * - FALLBACK
     - sampler pump off, dz_en low so that the charge pump takes the raw PFD pulses, dead-zone code kept at the guard code so that up_dz and dn_dz still report slips
     - lock is cleared on 4 events in 16 cycles or a count error of 2 or more; SEARCH after 4 bad windows in a row
   * - CAL_FAIL
     - cal_fail asserted, lock low
     - SEARCH again every 65536 cycles, or restart by register

PULL_IN length
--------------

PULL_IN has a fixed length because a quiet-cycle exit can fail in two ways.

- Leakage that pulls vctrl down makes the helper rest a few picoseconds beyond the lagging edge of its zone, where each cycle's pulse replaces the lost charge. Every cycle then has an event, so 32 quiet cycles never come (S1).
- A quiet exit can come while the phase still drifts by several picoseconds a cycle. At half the typical gain the sampler stops only about 0.5 ps a cycle inside its linear range, so the phase slips to the guard edge and HANDOVER times out into FALLBACK (S3).

256 cycles cover the helper's settling at the lowest loop gain, so that the drift handed over is below what the sampler can stop. HANDOVER then judges the result behind the guard zone.

Fallback lock
-------------

In FALLBACK a ring held at a control-range limit can run 0.3 % slow. A 256-cycle count then reads within one of 256 while the ring loses a whole period every 21 cycles (S4). The pfd therefore keeps its event outputs gated by the code while dz_en only selects what the pump receives. Repeated events clear lock and, when they persist, start SEARCH.

Verification that these rules need
----------------------------------

- Cold start from several initial phases, with net leakage of both signs at the 0.25 fC per cycle budget, must end in LOCKED with sub-sampling mode, not FALLBACK.
- A fallback case with vctrl pinned at a limit must clear lock and reach SEARCH.
