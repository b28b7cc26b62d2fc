.subckt phase_buffer in out vdd vss
* 8-fin input pair for spacing mismatch
Nn1 mid in vss vss nmos_rvt l=20n nfin=8
Np1 mid in vdd vdd pmos_rvt l=20n nfin=8
* 200 um route and four interpolator inputs, about 50 fF
Nn2 out mid vss vss nmos_rvt l=20n nfin=16
Np2 out mid vdd vdd pmos_rvt l=20n nfin=16
cw1 mid vss {0.15f*cap_scale*wire_scale}
cw2 out vss {0.15f*cap_scale*wire_scale}
.ends
