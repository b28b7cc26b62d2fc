.subckt ring_control ngate vdd vss
* GATE RESERVOIR
* ngate is the bias cell's nbias, low-passed there. The gate capacitor holds the
* charge that the five stages' rails couple into the leg gates, so that this
* ripple stays off the route to the bias and the pumps.
Ncap vss ngate vss vss nmos_lvt l=200n nfin=2000 asej=1.458e-12 adej=1.458e-12 psej=5.405e-05 pdej=5.405e-05 ; about 0.7 pF at tt, leaking about 1 nA

* WIRE LOAD
cw_ngate ngate vss {0.15f*cap_scale*wire_scale}
.ends
