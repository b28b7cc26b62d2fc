.subckt ref_buffer ref_in ref refb vdd vss
* INPUT STAGE
* small first gate keeps the load on the reference source low
Nn1 n1 ref_in vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Np1 n1 ref_in vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nn2 n2 n1 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07

* TRUE PHASE
Nn3 n3 n2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* drives sampler, pulse_gen and a flip-flop clock pin
Nn4 ref n3 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Np4 ref n3 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07

* COMPLEMENT PHASE
* pass gate stands in for one inverter delay so refb lines up with ref
Nn5 n4 vdd n2 vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np5 n4 vss n2 vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nn6 refb n4 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Np6 refb n4 vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07

cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
cw_n3 n3 vss {0.15f*cap_scale*wire_scale}
cw_n4 n4 vss {0.15f*cap_scale*wire_scale}
cw_ref ref vss {0.15f*cap_scale*wire_scale}
cw_refb refb vss {0.15f*cap_scale*wire_scale}
.ends
