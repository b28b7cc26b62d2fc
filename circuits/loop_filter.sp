.subckt loop_filter vctrl preset_en vdd vss

* FILTER
r1 vctrl vint {4.4k*res_scale}
c1 vint vss {24p*cap_scale}
c2 vctrl vss {1.2p*cap_scale}

* PRESET TO MID-SUPPLY
* divider switched at both ends, so it draws nothing while preset_en is low
Npi1 preb preset_en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npi2 preb preset_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npt ptop preb vdd vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=3.78e-07 pdej=3.78e-07
rtop ptop vctrl {2k*res_scale}
rbot vctrl pbot {2k*res_scale}
Npb pbot preset_en vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* R1 shorted during preset, so that C1 charges without its time constant
Nps1 vint preset_en vctrl vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nps2 vint preb vctrl vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07

* WIRE LOADS
cw_preb preb vss {0.15f*cap_scale*wire_scale}
cw_ptop ptop vss {0.15f*cap_scale*wire_scale}
cw_pbot pbot vss {0.15f*cap_scale*wire_scale}
cw_vint vint vss {0.15f*cap_scale*wire_scale}
cw_vctrl vctrl vss {0.15f*cap_scale*wire_scale}
.ends
