.subckt sampler ref refb inp inn hold_p hold_n vdd vss
* P SIDE
* switch gate rides vdd above the input, so the sampling instant does not move with vin
Nsw_p hold_p gate_p inp vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 ; tracks a 30 ps edge into 2 fF
chold_p hold_p vss {2f*cap_scale}

* boot capacitor about ten times the gate load it shares charge with
cboot_p top_p bot_p {8f*cap_scale}
Nbot_p bot_p gate_p inp vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 ; bottom plate follows the tap
Nboost_p gate_p ctl_p top_p top_p pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07 ; top plate onto the gate
Nctlup_p ctl_p refb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nctldn_p ctl_p refb bot_p vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* recharge while ref is high
Nreset_p bot_p ref vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncharge_p top_p gate_p vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* gate pull-down, sets the sampling edge
* cascode keeps the boosted gate off the pull-down drain
Ncasc_p gate_p vdd mid_p vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Noff_p mid_p ref vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* N SIDE
Nsw_n hold_n gate_n inn vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
chold_n hold_n vss {2f*cap_scale}

cboot_n top_n bot_n {8f*cap_scale}
Nbot_n bot_n gate_n inn vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nboost_n gate_n ctl_n top_n top_n pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nctlup_n ctl_n refb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nctldn_n ctl_n refb bot_n vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

Nreset_n bot_n ref vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncharge_n top_n gate_n vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

Ncasc_n gate_n vdd mid_n vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Noff_n mid_n ref vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* WIRE LOAD
cw_hold_p hold_p vss {0.15f*cap_scale*wire_scale}
cw_gate_p gate_p vss {0.15f*cap_scale*wire_scale}
cw_top_p top_p vss {0.15f*cap_scale*wire_scale}
cw_bot_p bot_p vss {0.15f*cap_scale*wire_scale}
cw_ctl_p ctl_p vss {0.15f*cap_scale*wire_scale}
cw_mid_p mid_p vss {0.15f*cap_scale*wire_scale}
cw_hold_n hold_n vss {0.15f*cap_scale*wire_scale}
cw_gate_n gate_n vss {0.15f*cap_scale*wire_scale}
cw_top_n top_n vss {0.15f*cap_scale*wire_scale}
cw_bot_n bot_n vss {0.15f*cap_scale*wire_scale}
cw_ctl_n ctl_n vss {0.15f*cap_scale*wire_scale}
cw_mid_n mid_n vss {0.15f*cap_scale*wire_scale}
.ends
