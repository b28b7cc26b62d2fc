.subckt loop_filter vctrl preset_en vdd vss

* FILTER
r1 vctrl vint {4.4k*res_scale}
c1 vint vss {24p*cap_scale}
c2 vctrl vss {1.2p*cap_scale}

* PRESET TO MID-SUPPLY
* Divider switched at both ends, so it draws nothing while preset_en is low. Each
* switch sits on the vctrl side with the type that has vctrl as its source when off
* (nmos towards vdd, pmos towards vss), so its gate is reverse-biased by at least
* 0.2 V over the control range. Rail-side switches leaked 9 nA into vctrl at ss.
Npi1 preb preset_en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npi2 preb preset_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
rtop vdd ptop {2k*res_scale}
Npt ptop preset_en vctrl vss nmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07 ; 16 fins keep the preset time at ss, -40 C
Npb pbot preb vctrl vdd pmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
rbot pbot vss {2k*res_scale}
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
