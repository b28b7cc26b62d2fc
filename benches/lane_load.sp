* Lane load: 200 um route as a three-section RC, tapped by four interpolator inputs
.subckt lane_load in vdd_lane vss
r1 in n1 {133.3*res_scale}
c1 n1 vss {13.33f*cap_scale}
r2 n1 n2 {133.3*res_scale}
c2 n2 vss {13.33f*cap_scale}
r3 n2 n3 {133.3*res_scale}
c3 n3 vss {13.33f*cap_scale}
* interpolator inputs on their own supply, so their current is not IP power
Nn1 o1 n1 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np1 o1 n1 vdd_lane vdd_lane pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nn2 o2 n2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np2 o2 n2 vdd_lane vdd_lane pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nn3 o3 n3 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np3 o3 n3 vdd_lane vdd_lane pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nn4 o4 n3 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Np4 o4 n3 vdd_lane vdd_lane pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
co1 o1 vss {0.5f*cap_scale}
co2 o2 vss {0.5f*cap_scale}
co3 o3 vss {0.5f*cap_scale}
co4 o4 vss {0.5f*cap_scale}
.ends

* Loop deck version: the four inputs merged into one 16-fin pair at the route's end
.subckt lane_load_merged in vdd_lane vss
r1 in n1 {133.3*res_scale}
c1 n1 vss {13.33f*cap_scale}
r2 n1 n2 {133.3*res_scale}
c2 n2 vss {13.33f*cap_scale}
r3 n2 n3 {133.3*res_scale}
c3 n3 vss {13.33f*cap_scale}
Nn1 o1 n3 vss vss nmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Np1 o1 n3 vdd_lane vdd_lane pmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
co1 o1 vss {2f*cap_scale}
.ends
