.subckt charge_pump up dn cp_en vctrl nbias vdd vss

* SWITCH DRIVE
* upb = NAND(up, cp_en) through two inverters and up_dump = OR(upc, cpb) for the
* pmos pair, dng = AND(dn, cp_en) through three inverters and dn_dump =
* AND(dnd, cp_en) for the nmos pair, so each pair has one switch on while cp_en
* is high and both off while it is low. Each dump gate switches one stage after
* its output gate, so the dump switch opens once the output switch conducts.
* A 48-fin switch conducts only near the end of its gate's swing (vctrl plus a
* threshold on the nmos side, vctrl less one on the pmos side). A 2-fin gate on
* that load took 18 to 24 ps off each up pulse and 8 to 10 ps off each dn pulse
* at ff, so the chains taper by about three a stage and each stage is skewed
* towards the edge that turns its switch on.
* input NANDs, twice the first gates' load on up and dn, which the PFD carries
Nga1 ga1 up vss vss nmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07 ; strong fall, upb falls to turn Npsw on
Nga2 upa cp_en ga1 vss nmos_rvt l=20n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07
Nga3 upa up vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nga4 upa cp_en vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ngb1 gb1 dn vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ngb2 dnb cp_en gb1 vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ngb3 dnb dn vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Ngb4 dnb cp_en vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* up taper
Nua1 upc upa vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nua2 upc upa vdd vdd pmos_rvt l=20n nfin=11 asej=8.019e-15 adej=8.019e-15 psej=3.51e-07 pdej=3.51e-07 ; strong rise, it pulls upb down
Nua3 upb upc vss vss nmos_rvt l=20n nfin=19 asej=1.385e-14 adej=1.385e-14 psej=5.67e-07 pdej=5.67e-07 ; 19 fins pull the 48-fin gate down fast
Nua4 upb upc vdd vdd pmos_rvt l=20n nfin=11 asej=8.019e-15 adej=8.019e-15 psej=3.51e-07 pdej=3.51e-07 ; weaker, Npsw turns off a little late
Nue1 upf upc vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nue2 upf cpb vss vss nmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nue3 upf upc ge_mid vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=3.78e-07 pdej=3.78e-07 ; stacked, twice the nmos
Nue4 ge_mid cpb vdd vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=3.78e-07 pdej=3.78e-07
Nue5 up_dump upf vss vss nmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07 ; a third of the 48-fin dump switch
Nue6 up_dump upf vdd vdd pmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07 ; a third of the 48-fin dump switch
* dn taper, one stage more for the polarity of the nmos switch
Nda1 dnc dnb vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nda2 dnc dnb vdd vdd pmos_rvt l=20n nfin=9 asej=6.561e-15 adej=6.561e-15 psej=2.97e-07 pdej=2.97e-07 ; strong rise, dnd falls
Nda3 dnd dnc vss vss nmos_rvt l=20n nfin=14 asej=1.021e-14 adej=1.021e-14 psej=4.32e-07 pdej=4.32e-07 ; strong fall, dng rises
Nda4 dnd dnc vdd vdd pmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nda5 dng dnd vss vss nmos_rvt l=20n nfin=13 asej=9.477e-15 adej=9.477e-15 psej=4.05e-07 pdej=4.05e-07 ; weaker, Nnsw turns off a little late
Nda6 dng dnd vdd vdd pmos_rvt l=20n nfin=23 asej=1.677e-14 adej=1.677e-14 psej=6.75e-07 pdej=6.75e-07 ; 23 fins lift the 48-fin gate fast
Nde1 dne dnd gf_mid vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 ; stacked, twice the pmos
Nde2 gf_mid cp_en vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nde3 dne dnd vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nde4 dne cp_en vdd vdd pmos_rvt l=20n nfin=6 asej=4.374e-15 adej=4.374e-15 psej=2.16e-07 pdej=2.16e-07
Nde5 dn_dump dne vss vss nmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07 ; a third of the 48-fin dump switch
Nde6 dn_dump dne vdd vdd pmos_rvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07 ; a third of the 48-fin dump switch
Ngd1 cpb cp_en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ngd2 cpb cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* REFERENCE BRANCH
* 11 fins from nbias give about 22 uA, so the pump gives 43 uA at tt: the
* second ring's K_VCO (4.5 GHz/V fitted at tt) would put the fallback gain at
* 1.8 times the plan's with 64 uA. Off with cp_en.
Nref rs nbias vss vss nmos_rvt l=40n nfin=11 asej=8.019e-15 adej=8.019e-15 psej=3.51e-07 pdej=3.51e-07
Nren pr cp_en rs vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* lvt over rvt stacks at half the first pump's density keep up flat to the top of
* the control range at 105 uA (ss, 125 C, passives at 0.8)
Npd1 pr pr ps1 vdd pmos_lvt l=40n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=5.238e-06 pdej=5.238e-06
Npd2 ps1 pr vdd vdd pmos_rvt l=40n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=5.238e-06 pdej=5.238e-06
Npr1 nr pr ps2 vdd pmos_lvt l=40n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=5.238e-06 pdej=5.238e-06
Npr2 ps2 pr vdd vdd pmos_rvt l=40n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=5.238e-06 pdej=5.238e-06
Nnr1 nr nr ns1 vss nmos_lvt l=40n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=2.646e-06 pdej=2.646e-06
Nnr2 ns1 nr vss vss nmos_rvt l=40n nfin=96 asej=6.998e-14 adej=6.998e-14 psej=2.646e-06 pdej=2.646e-06
* During a dn pulse alone the up source charges dump and pu towards vdd, and the
* drain capacitance of Npm1 lifts pr, which lowered the down current by a fifth
* within 200 ps. A capacitor holds nr against that kick.
cnr nr vss {150f*cap_scale}

* OFF STATE
* With cp_en low the source nodes are held at the far rail, so that each off
* output switch has its gate reverse-biased by at least 0.2 V against vctrl.
* The stack nodes of the drive gates and the pmos buffer's tail are held too,
* because the operating point at -40 C failed on them.
Npo pr cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz1 nr cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz2 pu cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npz1 nd cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz3 dump cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz4 ga1 cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz5 gb1 cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npz2 nbuf_mirror cp_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz6 pbuf_mirror cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnz7 pbuf_tail cpb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* UP SOURCE
* runs all the time, steered into vctrl or into dump
Npm1 pu pr ps3 vdd pmos_lvt l=40n nfin=384 asej=2.799e-13 adej=2.799e-13 psej=1.042e-05 pdej=1.042e-05
Npm2 ps3 pr vdd vdd pmos_rvt l=40n nfin=384 asej=2.799e-13 adej=2.799e-13 psej=1.042e-05 pdej=1.042e-05
Npsw vctrl upb pu vdd pmos_rvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06 ; rvt for leakage, 48 fins for headroom at the top
Npsd dump up_dump pu vdd pmos_rvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06 ; same as the output switch, so pu keeps its level

* DOWN SOURCE
* two fins short of 1:2 centres the up/down mismatch over the control range
Nnm1 nd nr ns2 vss nmos_lvt l=40n nfin=190 asej=1.385e-13 adej=1.385e-13 psej=5.184e-06 pdej=5.184e-06
Nnm2 ns2 nr vss vss nmos_rvt l=40n nfin=190 asej=1.385e-13 adej=1.385e-13 psej=5.184e-06 pdej=5.184e-06
Nnsw vctrl dng nd vss nmos_rvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06
Nnsd dump dn_dump nd vss nmos_rvt l=20n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06

* DUMP BUFFER
* Two followers share dump: the nmos pair covers the top of the control range and
* the pmos pair the bottom, where the other one's tail runs out of headroom.
* About 5.5 uA each at tt from the pump's own diodes, so cp_en switches them too.
Nbnt1 nbuf_tail nr nbuf_stack vss nmos_lvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=7.02e-07 pdej=7.02e-07
Nbnt2 nbuf_stack nr vss vss nmos_rvt l=40n nfin=24 asej=1.75e-14 adej=1.75e-14 psej=7.02e-07 pdej=7.02e-07
Nbn1 nbuf_mirror vctrl nbuf_tail vss nmos_slvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07 ; slvt for input range at ss, -40 C
Nbn2 dump dump nbuf_tail vss nmos_slvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nbnl1 nbuf_mirror nbuf_mirror vdd vdd pmos_rvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nbnl2 dump nbuf_mirror vdd vdd pmos_rvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nbpt1 pbuf_tail pr pbuf_stack vdd pmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06
Nbpt2 pbuf_stack pr vdd vdd pmos_rvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06
Nbp1 pbuf_mirror vctrl pbuf_tail vdd pmos_slvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nbp2 dump dump pbuf_tail vdd pmos_slvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nbpl1 pbuf_mirror pbuf_mirror vss vss nmos_rvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nbpl2 dump pbuf_mirror vss vss nmos_rvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07

* WIRE LOADS
cw_ga1 ga1 vss {0.15f*cap_scale*wire_scale}
cw_gb1 gb1 vss {0.15f*cap_scale*wire_scale}
cw_ge_mid ge_mid vss {0.15f*cap_scale*wire_scale}
cw_gf_mid gf_mid vss {0.15f*cap_scale*wire_scale}
cw_upa upa vss {0.15f*cap_scale*wire_scale}
cw_upc upc vss {0.15f*cap_scale*wire_scale}
cw_upb upb vss {0.15f*cap_scale*wire_scale}
cw_dnb dnb vss {0.15f*cap_scale*wire_scale}
cw_dnc dnc vss {0.15f*cap_scale*wire_scale}
cw_dnd dnd vss {0.15f*cap_scale*wire_scale}
cw_dng dng vss {0.15f*cap_scale*wire_scale}
cw_upf upf vss {0.15f*cap_scale*wire_scale}
cw_up_dump up_dump vss {0.15f*cap_scale*wire_scale}
cw_dne dne vss {0.15f*cap_scale*wire_scale}
cw_dn_dump dn_dump vss {0.15f*cap_scale*wire_scale}
cw_cpb cpb vss {0.15f*cap_scale*wire_scale}
cw_rs rs vss {0.15f*cap_scale*wire_scale}
cw_pr pr vss {0.15f*cap_scale*wire_scale}
cw_ps1 ps1 vss {0.15f*cap_scale*wire_scale}
cw_ps2 ps2 vss {0.15f*cap_scale*wire_scale}
cw_nr nr vss {0.15f*cap_scale*wire_scale}
cw_ns1 ns1 vss {0.15f*cap_scale*wire_scale}
cw_ps3 ps3 vss {0.15f*cap_scale*wire_scale}
cw_ns2 ns2 vss {0.15f*cap_scale*wire_scale}
cw_pu pu vss {0.15f*cap_scale*wire_scale}
cw_nd nd vss {0.15f*cap_scale*wire_scale}
cw_dump dump vss {0.15f*cap_scale*wire_scale}
cw_nbuf_tail nbuf_tail vss {0.15f*cap_scale*wire_scale}
cw_nbuf_stack nbuf_stack vss {0.15f*cap_scale*wire_scale}
cw_nbuf_mirror nbuf_mirror vss {0.15f*cap_scale*wire_scale}
cw_pbuf_tail pbuf_tail vss {0.15f*cap_scale*wire_scale}
cw_pbuf_stack pbuf_stack vss {0.15f*cap_scale*wire_scale}
cw_pbuf_mirror pbuf_mirror vss {0.15f*cap_scale*wire_scale}
cw_vctrl vctrl vss {0.15f*cap_scale*wire_scale}
.ends
