.subckt pulse_gen ref pulse vdd vss
* LAUNCH DELAY
* weak pull-downs into fixed caps set the delay on the rising edge of ref
Nnslow1 a1 ref vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npslow1 a1 ref vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
cdelay1 a1 vss {12f*cap_scale} ; half the launch delay
* restore the slow edge
Nnsharp1 a2 a1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npsharp1 a2 a1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnslow2 a3 a2 vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npslow2 a3 a2 vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
cdelay2 a3 vss {12f*cap_scale}
Nnsharp2 start a3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npsharp2 start a3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* WIDTH DELAY
Nnslow3 b1 start vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npslow3 b1 start vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
cdelay3 b1 vss {18f*cap_scale} ; about 290 ps width at tt
Nnsharp3 stop b1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npsharp3 stop b1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* PULSE = START AND NOT STOP
Nninv startb start vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npinv startb start vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnnor_a pulse startb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnnor_b pulse stop vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* stacked pull-up doubled
Npnor_a nor_mid startb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npnor_b pulse stop nor_mid vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

cw_a1 a1 vss {0.15f*cap_scale*wire_scale}
cw_a2 a2 vss {0.15f*cap_scale*wire_scale}
cw_a3 a3 vss {0.15f*cap_scale*wire_scale}
cw_start start vss {0.15f*cap_scale*wire_scale}
cw_b1 b1 vss {0.15f*cap_scale*wire_scale}
cw_stop stop vss {0.15f*cap_scale*wire_scale}
cw_startb startb vss {0.15f*cap_scale*wire_scale}
cw_nor_mid nor_mid vss {0.15f*cap_scale*wire_scale}
cw_pulse pulse vss {0.15f*cap_scale*wire_scale}
.ends
