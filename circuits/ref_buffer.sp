.subckt ref_buffer ref_in ref refb vdd vss
* INPUT STAGE
* small first gate keeps the load on the reference source low
Nn1 n1 ref_in vss vss nmos_rvt l=20n nfin=2
Np1 n1 ref_in vdd vdd pmos_rvt l=20n nfin=2
Nn2 n2 n1 vss vss nmos_rvt l=20n nfin=4
Np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=4

* TRUE PHASE
Nn3 n3 n2 vss vss nmos_rvt l=20n nfin=4
Np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=4
* drives sampler, pulse_gen and a flip-flop clock pin
Nn4 ref n3 vss vss nmos_rvt l=20n nfin=8
Np4 ref n3 vdd vdd pmos_rvt l=20n nfin=8

* COMPLEMENT PHASE
* pass gate stands in for one inverter delay so refb lines up with ref
Nn5 n4 vdd n2 vss nmos_rvt l=20n nfin=4
Np5 n4 vss n2 vdd pmos_rvt l=20n nfin=4
Nn6 refb n4 vss vss nmos_rvt l=20n nfin=8
Np6 refb n4 vdd vdd pmos_rvt l=20n nfin=8

cw_n1 n1 vss {0.15f*cap_scale*wire_scale}
cw_n2 n2 vss {0.15f*cap_scale*wire_scale}
cw_n3 n3 vss {0.15f*cap_scale*wire_scale}
cw_n4 n4 vss {0.15f*cap_scale*wire_scale}
cw_ref ref vss {0.15f*cap_scale*wire_scale}
cw_refb refb vss {0.15f*cap_scale*wire_scale}
.ends
