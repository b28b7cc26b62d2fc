# Logic through the OpenROAD flow

krasp_logic goes through the stock OpenROAD flow on the asap7 platform by one script, the flow bench (`krasp/benches/flow.py`). The design's own files are `flow/config.mk`, `flow/krasp_logic.sdc` and `flow/timing.tcl`. The flow writes only into the bench's run folder, through WORK_HOME, and nothing of the flow or the kit is copied into the project.

## Flow

- Synthesis reads the SystemVerilog through Yosys's slang front end at the slow Liberty (CORNER = WC), because the platform's default is its fast corner.
- Placement, clock tree and routing repair against both the slow and the fast Liberty (CORNERS = slow fast), with 20 ps of hold margin.
- The floorplan is at 40 % utilisation with a placement density of 0.60. The logic needs about 1600 cells, so the block is small and routes at once.

## Constraints

The SDC is in ps and fF, the units of the kit's Liberty. The same 5 % derate (0.95 early, 1.05 late) is in the SDC, so that the flow repairs against it, and in the timing script.

| Port or path | Budget | Why |
|---|---|---|
| clk_ref | 4000 ps, 15 ps edges | the 250 MHz reference after ref_buffer |
| div | a clock of 1400 ps, 30 ps edges | the counter counts in the div domain, and div reaches about 690 MHz at ff when the band search tries the top bands |
| clk_ref to div and back | at most 1400 ps, no hold check | the counter's gate and acknowledge cross through two-flop synchronisers, and the count is read only after it has frozen |
| up_dz, dn_dz, rst_n | at most 500 ps, no hold check | each sets a catcher flop or the reset synchroniser asynchronously, so only the wire is bounded |
| register bus inputs | 2000 ps late, 0 early | driven by the chip's registers on clk_ref |
| outputs | 2000 ps late, 0 early, 10 fF | the analog side sees a steady code from the falling edge on; 10 fF covers about 20 fins of gate and 40 um of route |

The architecture gives no budget for the bus, the outputs or the asynchronous wires, so those numbers are plain conservative choices.

## Timing and power

The routed design is timed in OpenROAD with the flow's extracted parasitics and propagated clocks, one Liberty corner a session, as sign-off times a block. A path left unconstrained, a loop or an unclocked register fails the bench, and so does any missing report or line that the parsers (`krasp/flowmeas.py`) cannot read. Power is taken at the typical Liberty in lock, with div at 250 MHz and every input toggling 0.1 a reference period.

Note that the kit's Liberty corners sit at 0.63 V and 100 °C (slow) and 0.77 V and 0 °C (fast), not at the specification's supply and temperature ends. The flow's rows are judged on the kit's corners.

## Results

See the README's logic tables, from the clean-clone CI run named there (routed logic). The first run met every row, so no design attempt is recorded against them.

## Faults

A bus input delay typed as the whole period (4000 ps) was caught by the setup and hold rows, but the flow then took 9.8 minutes, close to the bench's bound, so the planted fault on the flow is the output budget typed as the whole period, which fails setup at both corners and runs in about 8 minutes.
