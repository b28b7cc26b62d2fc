.subckt charge_pump up dn cp_en vctrl nbias vdd vss

* SWITCH DRIVE
* up through one NAND, dn through a NAND and an inverter
Nga1 ga1 up vss vss nmos_rvt l=20n nfin=2
Nga2 upb cp_en ga1 vss nmos_rvt l=20n nfin=2
Nga3 upb up vdd vdd pmos_rvt l=20n nfin=2
Nga4 upb cp_en vdd vdd pmos_rvt l=20n nfin=2
Ngb1 gb1 dn vss vss nmos_rvt l=20n nfin=2
Ngb2 dnb cp_en gb1 vss nmos_rvt l=20n nfin=2
Ngb3 dnb dn vdd vdd pmos_rvt l=20n nfin=2
Ngb4 dnb cp_en vdd vdd pmos_rvt l=20n nfin=2
Ngc1 dng dnb vss vss nmos_rvt l=20n nfin=2
Ngc2 dng dnb vdd vdd pmos_rvt l=20n nfin=2
Ngd1 cpb cp_en vss vss nmos_rvt l=20n nfin=1
Ngd2 cpb cp_en vdd vdd pmos_rvt l=20n nfin=1

* REFERENCE BRANCH
* 17 fins from nbias give 32 uA after the mirror losses, off with cp_en
Nref rs nbias vss vss nmos_rvt l=40n nfin=17
Nren pr cp_en rs vss nmos_rvt l=20n nfin=8
Npo pr cp_en vdd vdd pmos_rvt l=20n nfin=1
* lvt over rvt stacks hold the output current flat down to 0.2 V of headroom
Npd1 pr pr ps1 vdd pmos_lvt l=40n nfin=96
Npd2 ps1 pr vdd vdd pmos_rvt l=40n nfin=96
Npr1 nr pr ps2 vdd pmos_lvt l=40n nfin=96
Npr2 ps2 pr vdd vdd pmos_rvt l=40n nfin=96
Nnr1 nr nr ns1 vss nmos_lvt l=40n nfin=48
Nnr2 ns1 nr vss vss nmos_rvt l=40n nfin=48
* every node held while cp_en is low, so none floats
Nnz1 nr cpb vss vss nmos_rvt l=20n nfin=1
Nnz2 nd cpb vss vss nmos_rvt l=20n nfin=1
Npz1 pu cp_en vdd vdd pmos_rvt l=20n nfin=1

* UP SOURCE
* 1:2 from the pmos diode, wide rvt switch for headroom and low leakage
Npm1 pu pr ps3 vdd pmos_lvt l=40n nfin=192
Npm2 ps3 pr vdd vdd pmos_rvt l=40n nfin=192
Npsw vctrl upb pu vdd pmos_rvt l=20n nfin=32

* DOWN SOURCE
* one fin short of 1:2 centres the up/down mismatch over the control range
Nnm1 nd nr ns2 vss nmos_lvt l=40n nfin=95
Nnm2 ns2 nr vss vss nmos_rvt l=40n nfin=95
Nnsw vctrl dng nd vss nmos_rvt l=20n nfin=32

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
