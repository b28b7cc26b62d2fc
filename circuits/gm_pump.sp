.subckt gm_pump hold_p hold_n pulse ss_en nudge vctrl nbias vdd vss
* ENABLE
* minimum gates, pulse AND ss_en
Nnnand_a enb pulse nand_mid vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnnand_b nand_mid ss_en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npnand_a enb pulse vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npnand_b enb ss_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nninv en enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npinv en enb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* TAIL BIAS
* 4 uA from nbias, turned into a pmos gate for the tails
Nnref pgate nbias vss vss nmos_rvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nppdiode pgate pgate vdd vdd pmos_rvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nptail_a src_a pgate vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nptail_b src_b pgate vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* DEGENERATED PAIR
* pmos pair because the held common mode sits below mid-supply
* lvt at 2 fins leaves the tails in saturation at ss
Npin_a dn_gate hold_n src_a vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npin_b up_mirror hold_p src_b vdd pmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* sets gm near 6 uS, and tracks the loop filter resistor; with the second ring's
* K_VCO, 240k put the sub-sampling gain at ff at 1.8 times the plan's. The slvt
* diodes below left the pair more headroom, and 415k rather than 360k keeps K_d
rdeg src_a src_b {415k*res_scale}

* SATURATION BOOST
* Far from lock the tails alone held the pump near 2.5 uA, 0.4 fC a cycle at ff.
* Each follower feeds the conducting side's source from vdd once the held
* difference passes about half a volt. It is off near lock, so K_d is the pair's.
Nnboost_a vdd hold_p src_a vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnboost_b vdd hold_n src_b vss nmos_slvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* SINK PATH
* l=40n mirrors for output resistance, minimum switches for a small drain dump
* slvt diodes leave the pair's drain room to pass the boost current
Nndn_diode dn_gate dn_gate vss vss nmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nndn_out dn_drain dn_gate vss vss nmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nndn_switch vctrl en dn_drain vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* drain rests at vss while off, so the node never floats
Nndn_rest dn_drain enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* SOURCE PATH
Nnup_diode up_mirror up_mirror vss vss nmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnup_mirror up_gate up_mirror vss vss nmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
* 2 fins for the boosted current at the top of the control range
Npup_diode up_gate up_gate vdd vdd pmos_rvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npup_out up_drain up_gate vdd vdd pmos_rvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npup_switch vctrl enb up_drain vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npup_rest up_drain en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* NUDGE
* A constant current over the whole reference period, not gated by pulse: the
* pulse spans 166 to 504 ps over the corners, while the charge must stay near
* 0.45 fC for a fixed shift of the wrong-slope point
Nnnudge_nand_a nudge_onb nudge nudge_mid vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnnudge_nand_b nudge_mid ss_en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npnudge_nand_a nudge_onb nudge vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npnudge_nand_b nudge_onb ss_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnnudge_inv nudge_on nudge_onb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npnudge_inv nudge_on nudge_onb vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* the cut sits above the reference, whose drain then rests at vss
Nnnudge_cut nudge_gate nudge_on nudge_ref vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnnudge_ref nudge_ref nbias vss vss nmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08 ; 2 uA from nbias
Npnudge_diode nudge_gate nudge_gate vdd vdd pmos_rvt l=40n nfin=18 asej=1.3122e-14 adej=1.3122e-14 psej=5.4e-07 pdej=5.4e-07 ; 18:1 gives about 110 nA, 0.45 fC a cycle
Npnudge_out nudge_drain nudge_gate vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npnudge_switch vctrl nudge_onb nudge_drain vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* off: the mirror gate at vdd, and the drain at vss so that the switch faces
* vctrl with its gate reverse-biased
Npnudge_off nudge_gate nudge_on vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnnudge_rest nudge_drain nudge_onb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

cw_enb enb vss {0.15f*cap_scale*wire_scale}
cw_en en vss {0.15f*cap_scale*wire_scale}
cw_nand_mid nand_mid vss {0.15f*cap_scale*wire_scale}
cw_pgate pgate vss {0.15f*cap_scale*wire_scale}
cw_src_a src_a vss {0.15f*cap_scale*wire_scale}
cw_src_b src_b vss {0.15f*cap_scale*wire_scale}
cw_dn_gate dn_gate vss {0.15f*cap_scale*wire_scale}
cw_dn_drain dn_drain vss {0.15f*cap_scale*wire_scale}
cw_up_mirror up_mirror vss {0.15f*cap_scale*wire_scale}
cw_up_gate up_gate vss {0.15f*cap_scale*wire_scale}
cw_up_drain up_drain vss {0.15f*cap_scale*wire_scale}
cw_nudge_onb nudge_onb vss {0.15f*cap_scale*wire_scale}
cw_nudge_on nudge_on vss {0.15f*cap_scale*wire_scale}
cw_nudge_mid nudge_mid vss {0.15f*cap_scale*wire_scale}
cw_nudge_ref nudge_ref vss {0.15f*cap_scale*wire_scale}
cw_nudge_gate nudge_gate vss {0.15f*cap_scale*wire_scale}
cw_nudge_drain nudge_drain vss {0.15f*cap_scale*wire_scale}
cw_vctrl vctrl vss {0.15f*cap_scale*wire_scale}
.ends
