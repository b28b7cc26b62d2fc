# CLOCKS
# Times are in ps and loads in fF, the units of the kit's Liberty.
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
# edges under 15 ps from ref_buffer (Krasp architecture, Blocks and ports)
set_input_transition 15 [get_ports clk_ref]

# div counts ring edges during the band search, so it is timed at its fastest.
# The divider toggles up to 11 GHz at ff (Krasp architecture, Frequency plan),
# which gives 690 MHz after the divide by 16.
create_clock -name div -period 1400 [get_ports div]
# plain budget, as the architecture gives no edge rate for div
set_input_transition 30 [get_ports div]

# CLOCK CROSSINGS
# freq_counter passes its gate to div and its acknowledge back through two-flop
# synchronisers, and clk_ref takes the div count only after it has frozen. Each
# crossing keeps a bound of one div period and has no hold check.
set_max_delay 1400 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div]
set_max_delay 1400 -ignore_clock_latency -from [get_clocks div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks clk_ref]

# ASYNCHRONOUS INPUTS
# up_dz and dn_dz are PFD pulses with no fixed phase to clk_ref. Each sets its
# catcher flop asynchronously and a two-flop synchroniser follows, and rst_n is
# released through the reset synchroniser, so only their wires are bounded. The
# architecture gives no figure, and 500 ps is a plain bound.
set async_inputs [get_ports {up_dz dn_dz rst_n}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $async_inputs
set_max_delay 500 -from $async_inputs
set_false_path -hold -from $async_inputs

# REGISTER BUS
# The architecture gives the bus no budget. It is driven by the chip's
# registers on clk_ref, so inputs may arrive half a period late.
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_inputs
set_input_delay -clock clk_ref -max 2000 $bus_inputs
set_input_delay -clock clk_ref -min 0 $bus_inputs

# OUTPUTS
# rdata, the analog controls and the status bits have no budget in the
# architecture either. They must settle within half a period, so the analog
# side sees a steady code from the falling edge on. 10 fF covers the largest
# gate load, about 20 fins or 2 fF on each band bit and on cp_en, and 40 um of
# route at the lane load's 0.2 fF/um.
set outputs [all_outputs]
set_output_delay -clock clk_ref -max 2000 $outputs
set_output_delay -clock clk_ref -min 0 $outputs
set_load 10 $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
