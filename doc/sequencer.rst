Sequencer
=========

The logic brings Krasp up without a register write. After reset it enables the bias, searches a band with a frequency counter, lets the helper loop pull the ring in, hands over to the sampler and flags lock. On loss of lock it drops to fallback mode, and when the loop cannot hold the frequency it searches again. Every part runs on clk_ref (250 MHz), so a cycle below is one reference cycle.

The design is split into five modules under ``rtl/``:

- ``krasp_logic`` is the top. It holds the reset synchroniser and the instances.
- ``krasp_ctrl`` is the state machine with the band search and the analog controls.
- ``freq_counter`` counts div edges over a window. The search uses a 64-cycle instance.
- ``lock_monitor`` catches the PFD's dead-zone events and judges 256-cycle windows with its own counter.
- ``krasp_regs`` is the register block.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk_ref
     - in
     - reference clock, 250 MHz
   * - rst_n
     - in
     - reset, asserted asynchronously and released through two flops on clk_ref
   * - div
     - in
     - divider output, about 250 MHz in lock, asynchronous to clk_ref
   * - up_dz, dn_dz
     - in
     - PFD pulses beyond the dead zone of the present code
   * - addr[2:0], wdata[7:0], we
     - in
     - register bus, sampled on the rising edge of clk_ref
   * - rdata[7:0]
     - out
     - read data, registered, valid one cycle after addr
   * - en
     - out
     - bias enable
   * - preset_en
     - out
     - loop filter preset to mid-supply
   * - band[4:0]
     - out
     - ring band code
   * - ss_en
     - out
     - sampler pump enable
   * - nudge
     - out
     - gm_pump's small known charge into vctrl, high in the first 32 cycles of HANDOVER
   * - cp_en
     - out
     - charge pump enable
   * - dz_en
     - out
     - high: the charge pump takes the gated PFD pulses, low: the raw pulses
   * - dz[3:0]
     - out
     - dead-zone code of the PFD
   * - lock, cal_fail
     - out
     - status flags, also in STATUS

The ports ``dz[3:0]`` connect to ``dz3..dz0`` of the pfd and ``band[4:0]`` to ``band4..band0`` of the ring. The pfd's ``up_dz`` and ``dn_dz`` leave ``krasp_analog`` as ports of the same names, for the lock monitor.

States
------

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Controls
     - Leaves when
   * - 0
     - OFF
     - bias off, preset on
     - CTRL.enable is high (it resets to 1)
   * - 1
     - BIAS
     - bias on, preset on
     - after 640 cycles, to SEARCH
   * - 2
     - SEARCH
     - preset on, band under search
     - the kept band's count is within 4 of 64 (ALIGN), or not (CAL_FAIL)
   * - 8
     - ALIGN
     - preset on, charge pump off, guard code, the band below the kept one (band 1 when band 0 is kept, the held band with CTRL.band_hold)
     - the first quiet cycle seen from its fourth cycle on, or after 128 cycles, to PULL_IN
   * - 3
     - PULL_IN
     - preset off, charge pump on, pull-in code
     - after exactly 256 cycles, to HANDOVER, or to FALLBACK when fallback is forced
   * - 4
     - HANDOVER
     - sampler pump on, guard code, nudge in the first 32 cycles
     - 64 quiet cycles after a dwell of 256 (LOCKED), or 1024 cycles in all (FALLBACK, or SEARCH when sub-sampling is forced)
   * - 5
     - LOCKED
     - as HANDOVER, lock asserted
     - a slip or a bad window, to FALLBACK
   * - 6
     - FALLBACK
     - sampler pump off, dz_en low, guard code
     - 4 bad windows in a row, to SEARCH
   * - 7
     - CAL_FAIL
     - bias on, preset on, cal_fail asserted
     - after 65536 cycles, to SEARCH, or a restart

The charge pump stays on in HANDOVER and LOCKED. With the guard code it stays silent near lock and acts as a frequency guard. A restart (CTRL bit 1) returns any state to BIAS, and clearing CTRL.enable returns it to OFF. Every state change clears lock, and only LOCKED and FALLBACK set it again.

Band search
-----------

SEARCH starts from band 16 with the preset holding vctrl at mid-supply. Each step waits 16 cycles for the ring to settle and then counts div rising edges over 64 cycles, so a ring at 4.0 GHz reads 64. The five bits are decided from the top down, and a bit is kept unless its count is above 64. Because the search can end one band low, the result and the band above are then both counted, and the band whose count is nearer 64 is kept (the lower one on a tie). That count must be within 4 of 64, or the sequencer enters CAL_FAIL. With band 31 as the result only band 31 is counted. When CTRL.band_hold is set, SEARCH counts the held band once and applies the same limit.

Each step lasts about 88 cycles including the counter's handshake, so the search takes about 620 cycles. With the 640-cycle BIAS state, ALIGN, PULL_IN and HANDOVER the whole cold start takes about 1850 cycles (7.4 µs) from the bias enable to lock (cold starts of the logic on the fitted sets of the model bench at tt, ss and ff, 1834 to 1862 cycles, with ALIGN lasting 4 to 30 cycles).

Phase alignment
---------------

The divider runs free against the reference through SEARCH, so when the search ends the PFD can hold any phase up to a whole reference period, on the side where the last counted band left it. A charge pump switched on there gives pulses of several nanoseconds for several cycles, and their current across R1 pulls vctrl below the control range (0.17 V at ss in the model and 0.18 V on the helper's circuits). ALIGN keeps the pump off and the preset on, and runs the ring one band below the kept band. A ring a band off walks the PFD phase through zero, because the phase of a PFD fed by a slow ring grows on the up side until it passes a whole period and starts again near zero, and shrinks on the down side. A fast ring, as band 1 when band 0 is kept, walks the down side the same way. On the fitted band tables of tt, ss, ff and the four crossings the band below the kept one lies 1.7 to 6.7 % from 4.0 GHz, so a whole walk takes at most 58 cycles. The guard code makes a cycle quiet while the phase lies inside the guard zone. The lock monitor reports a quiet cycle four edges after it, so the phase has moved on by up to four cycles of the one-band walk when PULL_IN starts (up to 0.43 ns at ss in the model). These figures are model estimates on the fitted sets and schematic figures of the helper's circuits, from the runs listed in the helper note, section Start of pull-in.

Frequency counter
-----------------

The counter runs its gate on clk_ref and counts in the div domain. The gate is synchronised into the div domain by two flops, and div edges are counted while the synchronised gate is high. Its delayed copy goes back to clk_ref through two flops as the acknowledge. The count is frozen once the acknowledge has risen and fallen again, so its bits are stable when clk_ref takes them. The same delay at both ends of the gate keeps the error within one count.

If the acknowledge has not completed within the window plus 32 cycles, the count reads 0 (review R10). A stopped ring or divider therefore ends the search in CAL_FAIL instead of hanging it. The count has 10 bits and saturates, so a 256-cycle window at lock reads 256 (review R11), and a ring far too fast cannot wrap to a small count.

Lock monitor
------------

Each of up_dz and dn_dz sets a catcher flop asynchronously. The next clk_ref edge clears the catcher and moves its value into a two-flop synchroniser, so each cycle holds at most one event, and up and dn in the same cycle count once. The catchers have no reset, because the flow takes one asynchronous load per flop. The clock edges during reset clear them.

The monitor keeps the events of the last 16 cycles. A slip is 4 or more events among them. It also counts quiet cycles since the last event. In LOCKED and FALLBACK it runs 256-cycle windows back to back. A window is bad when its count differs from 256 by 2 or more (review R12) or when a slip occurred during it.

Rules
-----

- BIAS lasts 640 cycles (2.56 us). A cold start then takes about 7.3 us to lock in sub-sampling mode (model). A start whose HANDOVER times out reaches FALLBACK after about 2550 cycles (10.2 us), past the plan's 10 us for the slowest path that still ends in lock; that path is a fault path, and the cold-start limit is held on the normal starts. The bias cell filters nbias with about 220 ns at tt, so that its own noise stays out of the ring's phase noise, and the bias current settles to 1 % in about 2.1 us at ss (review R15). The band search must count a ring whose bias has settled.
- ALIGN waits at most 128 cycles. With CTRL.band_hold it keeps the held band, so the phase walks only at the held band's own error, and a start that reaches the limit pulls in from whatever phase it holds.
- PULL_IN has a fixed length of 256 cycles and no quiet-cycle exit (reviews S1 and S3). With leakage pulling vctrl down, the helper rests a few picoseconds beyond its zone edge and fires every cycle, so a quiet exit would never come. A quiet exit can also come while the phase still drifts faster than the sampler can stop at its lowest gain. 256 cycles cover the helper's settling at the lowest loop gain, and HANDOVER judges the result behind the guard zone.
- HANDOVER dwells 256 cycles before it looks for 64 quiet cycles (review C7). At ss no event can fire inside the guard (826 ps in the first pfd, about 690 ps now), while a pull-in from near the sampler's wrong-slope point takes about 120 cycles. Lock must never rise before the phase has settled.
- nudge is high in exactly the first 32 cycles of every stay in HANDOVER, including the one that forced sub-sampling passes through, and low in every other state. It is a flop of its own, set when the sequencer enters HANDOVER and cleared at the 32nd cycle or at any state change. While it is high the gm_pump adds about 0.45 fC a cycle into vctrl, which moves the sampler's unstable wrong-slope point by about 10 ps. A start that sits on that point is therefore at least that far from it when the nudge ends, and its escape is bounded (Helper path note, section gm_pump nudge).
- In FALLBACK the charge pump takes the raw PFD pulses (dz_en low), while up_dz and dn_dz stay gated by the guard code (review S4). Lock is asserted after a good window, cleared at once by a slip or by a bad window, and 4 bad windows in a row start SEARCH. A ring held at a control-range limit and 0.3 % slow reads within one count of 256 but slips a whole period every 21 cycles, so the events are what clear lock.
- With sub-sampling forced, HANDOVER times out into SEARCH, and LOCKED judges its windows like FALLBACK instead of dropping to it. With fallback forced, PULL_IN goes straight to FALLBACK.
- The force bits are read when PULL_IN, HANDOVER and LOCKED decide, so a change is best followed by a restart.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Addr
     - Name
     - Bits
     - Reset
   * - 0
     - CTRL
     - 0 enable, 1 restart (self-clearing, reads 0), 3:2 force (0 auto, 1 sub-sampling only, 2 fallback only), 4 band_hold
     - 0x01
   * - 1
     - BAND
     - 4:0 band used when band_hold is set
     - 0x10
   * - 2
     - DEADZONE
     - 3:0 pull-in code, 7:4 guard code
     - 0xF3
   * - 3
     - STATUS
     - 0 lock, 1 mode (1 is fallback), 2 cal_fail, 6:3 state (read only)
     - 0x00
   * - 4
     - SEARCH
     - 4:0 selected band (read only)
     - 0x10
   * - 5
     - COUNT
     - 7:0 count of the selected band, saturated at 255 (read only)
     - 0x00

Addresses 6 and 7 read 0. The band output follows BAND whenever band_hold is set, in every state.

Verification
------------

The cocotb bench closes the RTL around the edge-by-edge model in Icarus. At every reference edge it reads the controls, advances the model by one period and drives div and the event pulses back at their times. The logic bench runs every case at tt around the parameters fitted by its own block runs. A case that fails stays in the list and counts in ``failures``.

.. list-table::
   :header-rows: 1

   * - Case
     - Pass condition
   * - cold_start (4 start phases and divider states, leakage of +0.25 and -0.25 fC per cycle)
     - ends in LOCKED with the sampler pump on, and lock never rises before the phase error has entered and stayed within 2 ps of its final value
   * - no_band_slow (every band at half speed)
     - CAL_FAIL, then SEARCH again after exactly 65536 cycles, then CAL_FAIL
   * - no_band_fast (every band 2.2 times faster)
     - CAL_FAIL, then a register restart enters BIAS and ends in CAL_FAIL again
   * - stopped_divider
     - CAL_FAIL with COUNT reading 0
   * - forced_sub_sampling
     - locks in LOCKED, and with the ring held 0.3 % slow by register it clears lock and reaches SEARCH without entering FALLBACK
   * - forced_fallback
     - locks in FALLBACK with the sampler pump never on, and holds lock for 512 cycles
   * - loss_of_lock (reference step of a quarter period while locked)
     - FALLBACK within 64 cycles with lock cleared, then lock again in FALLBACK
   * - handover_timeout (guard code 0 by register)
     - HANDOVER lasts exactly 1024 cycles and ends in FALLBACK, with lock never asserted
   * - fallback_slip
     - in forced fallback with the ring held 0.3 % slow by register, lock is cleared and SEARCH follows
   * - band_hold
     - the band output stays on the held band, SEARCH reads it, and the loop locks
   * - registers
     - reset values, read-back, read-only addresses, restart, enable and the dead-zone codes on dz
   * - locked_hold
     - 10 windows in LOCKED, each counting 255 to 257, with lock high throughout

Every case also checks that nudge is high in exactly the first 32 cycles of each stay in HANDOVER and low everywhere else. Every run is bounded by a cycle count, and a case that has not reached its end state within it fails. Lock must come within 2500 cycles (10 µs), and CAL_FAIL within 2000.

The cold-start time runs from the cycle where en rises to the later of the last rise of lock and the cycle from which the phase error stays within 2 ps of the mean of the last 64 cycles. The static phase error that the leakage needs is up to about 4 ps, so the band is taken around that mean and not around zero.

The reset test is a plain Icarus testbench. It holds reset, prints every output bit, releases reset and prints every output again for each of the eight read addresses. Each x or z bit counts in ``reset_unknowns``.
