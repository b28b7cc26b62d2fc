.subckt pfd ref div dz0 dz1 dz2 dz3 dz_en up dn up_dz dn_dz vdd vss

* PHASE FLOPS
xflop_up vss vdd ref vdd rstn vdd qnu DFFASRHQNx1_ASAP7_75t_R
xflop_dn vss vdd div vdd rstn vdd qnd DFFASRHQNx1_ASAP7_75t_R

* RESET PATH
* NOR and one inverter, because the kit flop's own reset takes about 65 ps
Nrn1 both qnu vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrn2 both qnd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrp1 rs1 qnu vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nrp2 both qnd rs1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nri1n rstn both vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nri1p rstn both vdd vdd pmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07

* CODE BIT INVERTERS
* minimum size, static
Ncb0n dzb0 dz0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncb0p dzb0 dz0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncb1n dzb1 dz1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncb1p dzb1 dz1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncb2n dzb2 dz2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncb2p dzb2 dz2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncb3n dzb3 dz3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ncb3p dzb3 dz3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* UP DEAD-ZONE LINE
Nua1 rawu qnu vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nua2 rawu qnu vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* strong pull-up resets the ramp, a resistor sets its slope
* The zone was set by device current before and spread 3.5 times from ff to
* ss. An RC ramp spreads with the passives instead, which keeps the guard
* zone wide enough at ff for the handover.
Nup1 xu rawu vdd vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=3.78e-07 pdej=3.78e-07 ; refills xu soon after a code change
rud xu su {15k*res_scale}
Nun1 su rawu vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
* weights trimmed on the pfd bench, switched at their bottom plate
* dz1 and dz0 step the pull-in code finely, dz3 and dz2 make the guard code
cub xu vss {0.2f*cap_scale}
cu0 xu bu0 {0.8f*cap_scale}
cu1 xu bu1 {1.25f*cap_scale}
cu2 xu bu2 {14f*cap_scale}
cu3 xu bu3 {29f*cap_scale} ; widens the guard code for the handover at ff
* switch fins scale with their capacitor
Nus0 bu0 dz0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nus1 bu1 dz1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nus2 bu2 dz2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nus3 bu3 dz3 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* an unused capacitor is shorted so that it keeps no charge between events
Nuh0n bu0 dzb0 xu vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nuh0p bu0 dz0 xu vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nuh1n bu1 dzb1 xu vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nuh1p bu1 dz1 xu vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nuh2n bu2 dzb2 xu vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nuh2p bu2 dz2 xu vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nuh3n bu3 dzb3 xu vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nuh3p bu3 dz3 xu vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* squaring inverters
Nub1 yu xu vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nub2 yu xu vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nub3 xsu yu vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nub4 xsu yu vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* UP GATE
* holdu is high until the up ramp has run out, and again once the dn flop
* sets, so up_dz ends at the dn edge and the zone is the ramp alone. The raw
* path from qnu to up is left as it was, which keeps the reset delay.
Nugn1 readyu xsu vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nugn2 readyu rawd vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nugp1 ug1 rawd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nugp2 readyu xsu ug1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nuhn holdu readyu vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nuhp holdu readyu vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* UP OUTPUTS
* up_dz is NOR(qnu, holdu), up is AOI21 with holdu gated by dz_en
* sized for the pump switch gates
Nuzn1 up_dz qnu vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nuzn2 up_dz holdu vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nuzp1 uz1 qnu vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nuzp2 up_dz holdu uz1 vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nuon1 up qnu vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nuon2 up holdu uo1 vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nuon3 uo1 dz_en vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nuop1 uo2 qnu vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nuop2 up holdu uo2 vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Nuop3 up dz_en uo2 vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07

* DN DEAD-ZONE LINE
* same sizes as the up line
Nda1 rawd qnd vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nda2 rawd qnd vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndp1 xd rawd vdd vdd pmos_rvt l=20n nfin=12 asej=8.748e-15 adej=8.748e-15 psej=3.78e-07 pdej=3.78e-07
rdd xd sd {15k*res_scale}
Ndn1 sd rawd vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
cdb xd vss {0.2f*cap_scale}
cd0 xd bd0 {0.8f*cap_scale}
cd1 xd bd1 {1.25f*cap_scale}
cd2 xd bd2 {14f*cap_scale}
cd3 xd bd3 {29f*cap_scale}
Nds0 bd0 dz0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nds1 bd1 dz1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nds2 bd2 dz2 vss vss nmos_rvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nds3 bd3 dz3 vss vss nmos_rvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
* an unused capacitor is shorted so that it keeps no charge between events
Ndh0n bd0 dzb0 xd vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndh0p bd0 dz0 xd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndh1n bd1 dzb1 xd vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndh1p bd1 dz1 xd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndh2n bd2 dzb2 xd vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndh2p bd2 dz2 xd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndh3n bd3 dzb3 xd vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndh3p bd3 dz3 xd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndb1 yd xd vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndb2 yd xd vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndb3 xsd yd vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndb4 xsd yd vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* DN GATE
Ndgn1 readyd xsd vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndgn2 readyd rawu vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Ndgp1 dg1 rawu vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndgp2 readyd xsd dg1 vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndhn holdd readyd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndhp holdd readyd vdd vdd pmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07

* DN OUTPUTS
Ndzn1 dn_dz qnd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndzn2 dn_dz holdd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndzp1 dz1n qnd vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ndzp2 dn_dz holdd dz1n vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ndon1 dn qnd vss vss nmos_rvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Ndon2 dn holdd do1 vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ndon3 do1 dz_en vss vss nmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ndop1 do2 qnd vdd vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ndop2 dn holdd do2 vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07
Ndop3 dn dz_en do2 vdd pmos_rvt l=20n nfin=3 asej=2.187e-15 adej=2.187e-15 psej=1.35e-07 pdej=1.35e-07

* WIRE LOADS
cw_dzb0 dzb0 vss {0.15f*cap_scale*wire_scale}
cw_dzb1 dzb1 vss {0.15f*cap_scale*wire_scale}
cw_dzb2 dzb2 vss {0.15f*cap_scale*wire_scale}
cw_dzb3 dzb3 vss {0.15f*cap_scale*wire_scale}
cw_qnu qnu vss {0.15f*cap_scale*wire_scale}
cw_qnd qnd vss {0.15f*cap_scale*wire_scale}
cw_rstn rstn vss {0.15f*cap_scale*wire_scale}
cw_bu0 bu0 vss {0.15f*cap_scale*wire_scale}
cw_bu1 bu1 vss {0.15f*cap_scale*wire_scale}
cw_bu2 bu2 vss {0.15f*cap_scale*wire_scale}
cw_bu3 bu3 vss {0.15f*cap_scale*wire_scale}
cw_bd0 bd0 vss {0.15f*cap_scale*wire_scale}
cw_bd1 bd1 vss {0.15f*cap_scale*wire_scale}
cw_bd2 bd2 vss {0.15f*cap_scale*wire_scale}
cw_bd3 bd3 vss {0.15f*cap_scale*wire_scale}
cw_both both vss {0.15f*cap_scale*wire_scale}
cw_rs1 rs1 vss {0.15f*cap_scale*wire_scale}
cw_rawu rawu vss {0.15f*cap_scale*wire_scale}
cw_xu xu vss {0.15f*cap_scale*wire_scale}
cw_su su vss {0.15f*cap_scale*wire_scale}
cw_yu yu vss {0.15f*cap_scale*wire_scale}
cw_xsu xsu vss {0.15f*cap_scale*wire_scale}
cw_uz1 uz1 vss {0.15f*cap_scale*wire_scale}
cw_uo1 uo1 vss {0.15f*cap_scale*wire_scale}
cw_uo2 uo2 vss {0.15f*cap_scale*wire_scale}
cw_up up vss {0.15f*cap_scale*wire_scale}
cw_up_dz up_dz vss {0.15f*cap_scale*wire_scale}
cw_rawd rawd vss {0.15f*cap_scale*wire_scale}
cw_xd xd vss {0.15f*cap_scale*wire_scale}
cw_sd sd vss {0.15f*cap_scale*wire_scale}
cw_yd yd vss {0.15f*cap_scale*wire_scale}
cw_xsd xsd vss {0.15f*cap_scale*wire_scale}
cw_dz1n dz1n vss {0.15f*cap_scale*wire_scale}
cw_do1 do1 vss {0.15f*cap_scale*wire_scale}
cw_do2 do2 vss {0.15f*cap_scale*wire_scale}
cw_dn dn vss {0.15f*cap_scale*wire_scale}
cw_dn_dz dn_dz vss {0.15f*cap_scale*wire_scale}
cw_readyu readyu vss {0.15f*cap_scale*wire_scale}
cw_ug1 ug1 vss {0.15f*cap_scale*wire_scale}
cw_holdu holdu vss {0.15f*cap_scale*wire_scale}
cw_readyd readyd vss {0.15f*cap_scale*wire_scale}
cw_dg1 dg1 vss {0.15f*cap_scale*wire_scale}
cw_holdd holdd vss {0.15f*cap_scale*wire_scale}
.ends
