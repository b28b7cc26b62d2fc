.subckt tspc_tff clk q qb vdd vss
* INPUT STAGE
* D is taken from the store node itself to keep the toggle loop short.
* two fins clear 20 GHz
Npd1 sample_top store vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npclk1 sample clk sample_top vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnd1 sample store vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* PRECHARGE STAGE
* matched to the input stage
Npclk2 precharge clk vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnd2 precharge sample precharge_foot vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnclk2 precharge_foot clk vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* A weak pull-up holds precharge high through a clock-high phase in which store stays low.
Npkeep_pre precharge store vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 ; long to lose fights

* OUTPUT STAGE
* overrides the store keeper
Npd3 store precharge vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnclk3 store clk store_foot vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnd3 store_foot precharge vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* STORE KEEPER
* Weak feedback from q holds store while clk is low and gives it a DC level.
* long single fins
Npkeep store q vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnkeep store q vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* STATIC OUTPUTS
* drives the next flop
Nnq q store vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npq q store vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnqb qb q vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npqb qb q vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* WIRE LOAD
cw_sample_top sample_top vss {0.15f*cap_scale*wire_scale}
cw_sample sample vss {0.15f*cap_scale*wire_scale}
cw_precharge precharge vss {0.15f*cap_scale*wire_scale}
cw_precharge_foot precharge_foot vss {0.15f*cap_scale*wire_scale}
cw_store store vss {0.15f*cap_scale*wire_scale}
cw_store_foot store_foot vss {0.15f*cap_scale*wire_scale}
cw_q q vss {0.15f*cap_scale*wire_scale}
cw_qb qb vss {0.15f*cap_scale*wire_scale}
.ends
