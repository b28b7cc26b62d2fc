.subckt tap_buffer in out vdd vss
* 8-fin input pair holds the mismatch of each tap near 0.7 ps
Nn1 mid in vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Np1 mid in vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* second stage at 2 fins slows the edge the sampler sees
Nn2 out mid vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Np2 out mid vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
cw1 mid vss {0.15f*cap_scale*wire_scale}
cw2 out vss {0.15f*cap_scale*wire_scale}
.ends
