.subckt charge_pump up dn cp_en vctrl nbias vdd vss

* SWITCH DRIVE
* up through one NAND, dn through a NAND and an inverter
Nga1 ga1 up vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nga2 upb cp_en ga1 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nga3 upb up vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nga4 upb cp_en vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngb1 gb1 dn vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngb2 dnb cp_en gb1 vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngb3 dnb dn vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngb4 dnb cp_en vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngc1 dng dnb vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngc2 dng dnb vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ngd1 cpb cp_en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ngd2 cpb cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* REFERENCE BRANCH
* 11 fins from nbias give about 22 uA, so the pump gives 43 uA at tt: the
* second ring's K_VCO (4.5 GHz/V fitted at tt) would put the fallback gain at
* 1.8 times the plan's with 64 uA. Off with cp_en.
Nref rs nbias vss vss nmos_rvt l=40n nfin=11 asej=8.019e-15 adej=8.019e-15 psej=3.51e-07 pdej=3.51e-07
Nren pr cp_en rs vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Npo pr cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* lvt over rvt stacks hold the output current flat down to 0.2 V of headroom
Npd1 pr pr ps1 vdd pmos_lvt l=40n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=2.646e-06 pdej=2.646e-06
Npd2 ps1 pr vdd vdd pmos_rvt l=40n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=2.646e-06 pdej=2.646e-06
Npr1 nr pr ps2 vdd pmos_lvt l=40n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=2.646e-06 pdej=2.646e-06
Npr2 ps2 pr vdd vdd pmos_rvt l=40n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=2.646e-06 pdej=2.646e-06
Nnr1 nr nr ns1 vss nmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06
Nnr2 ns1 nr vss vss nmos_rvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06
* every node held while cp_en is low, so none floats
Nnz1 nr cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz2 nd cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npz1 pu cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* UP SOURCE
* 1:2 from the pmos diode, wide rvt switch for headroom and low leakage
Npm1 pu pr ps3 vdd pmos_lvt l=40n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=5.238e-06 pdej=5.238e-06
Npm2 ps3 pr vdd vdd pmos_rvt l=40n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=5.238e-06 pdej=5.238e-06
Npsw vctrl upb pu vdd pmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07

* DOWN SOURCE
* one fin short of 1:2 centres the up/down mismatch over the control range
Nnm1 nd nr ns2 vss nmos_lvt l=40n nfin=95 asej=6.926e-14 adej=6.926e-14 psej=2.619e-06 pdej=2.619e-06
Nnm2 ns2 nr vss vss nmos_rvt l=40n nfin=95 asej=6.926e-14 adej=6.926e-14 psej=2.619e-06 pdej=2.619e-06
Nnsw vctrl dng nd vss nmos_rvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07

* WIRE LOADS
cw_ga1 ga1 vss {0.15f*cap_scale*wire_scale}
cw_gb1 gb1 vss {0.15f*cap_scale*wire_scale}
cw_upb upb vss {0.15f*cap_scale*wire_scale}
cw_dnb dnb vss {0.15f*cap_scale*wire_scale}
cw_dng dng vss {0.15f*cap_scale*wire_scale}
cw_pr pr vss {0.15f*cap_scale*wire_scale}
cw_cpb cpb vss {0.15f*cap_scale*wire_scale}
cw_rs rs vss {0.15f*cap_scale*wire_scale}
cw_nr nr vss {0.15f*cap_scale*wire_scale}
cw_ps1 ps1 vss {0.15f*cap_scale*wire_scale}
cw_ps2 ps2 vss {0.15f*cap_scale*wire_scale}
cw_ps3 ps3 vss {0.15f*cap_scale*wire_scale}
cw_ns1 ns1 vss {0.15f*cap_scale*wire_scale}
cw_ns2 ns2 vss {0.15f*cap_scale*wire_scale}
cw_pu pu vss {0.15f*cap_scale*wire_scale}
cw_nd nd vss {0.15f*cap_scale*wire_scale}
cw_vctrl vctrl vss {0.15f*cap_scale*wire_scale}
.ends
