.subckt phase_buffer in out vdd vss
* 32-fin input pair: at 8 fins its mismatch gave about 1 ps rms a spacing
Nn1 mid in vss vss nmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Np1 mid in vdd vdd pmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
* 200 um route and four interpolator inputs, about 50 fF
Nn2 out mid vss vss nmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07 ; 32 fins so that its own mismatch stays small
Np2 out mid vdd vdd pmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
cw1 mid vss {0.15f*cap_scale*wire_scale}
cw2 out vss {0.15f*cap_scale*wire_scale}
.ends
