.subckt ring_stage inp inn outp outn vctrl ngate band0 band1 band2 band3 band4 vdd vss
* BAND SELECT
* static logic at minimum size
Nbinv0 band0_b band0 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npbinv0 band0_b band0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nbinv1 band1_b band1 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npbinv1 band1_b band1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nbinv2 band2_b band2 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npbinv2 band2_b band2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nbinv3 band3_b band3 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npbinv3 band3_b band3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nbinv4 band4_b band4 vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npbinv4 band4_b band4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* PULL-DOWN LEGS
* a base and binary legs of 1 to 16 units
* A unit is a biased leg of 2 slvt fins on ngate, switched in its source, beside
* a direct leg of 1 lvt fin whose gate is the band bit itself. The biased legs
* follow the bias cell and lose current when cold, the direct legs gain it, and
* their mix holds the frequency at a fixed code over temperature.
Nnbase nrail ngate vss vss nmos_slvt l=40n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=3.24e-07 pdej=3.24e-07 ; 5 units
Nndirect nrail vdd vss vss nmos_lvt l=40n nfin=18 asej=1.312e-14 adej=1.312e-14 psej=5.4e-07 pdej=5.4e-07 ; 18 units, a larger direct share holds the drift at tt
Nnleg0 nrail ngate nsource0 vss nmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnswitch0 nsource0 band0 vss vss nmos_lvt l=20n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nndirect0 nrail band0 vss vss nmos_lvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnleg1 nrail ngate nsource1 vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nnswitch1 nsource1 band1 vss vss nmos_lvt l=20n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nndirect1 nrail band1 vss vss nmos_lvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnleg2 nrail ngate nsource2 vss nmos_slvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nnswitch2 nsource2 band2 vss vss nmos_lvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nndirect2 nrail band2 vss vss nmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nnleg3 nrail ngate nsource3 vss nmos_slvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nnswitch3 nsource3 band3 vss vss nmos_lvt l=20n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Nndirect3 nrail band3 vss vss nmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nnleg4 nrail ngate nsource4 vss nmos_slvt l=40n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Nnswitch4 nsource4 band4 vss vss nmos_lvt l=20n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Nndirect4 nrail band4 vss vss nmos_lvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07

* FINE LEGS
* 10 fins and 8.5 kOhm a unit, 12 units in the base
* vctrl sets each fine current across its source resistor. The fine legs are
* weighted and switched with the band legs, so the fine span keeps its share
* of the frequency in every band.
Nfbase fine vctrl fbase vss nmos_lvt l=40n nfin=120 asej=8.748e-14 adej=8.748e-14 psej=3.294e-06 pdej=3.294e-06
rfbase fbase vss {708.333*res_scale}
Nfleg0 fine vctrl fsource0 vss nmos_lvt l=40n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=3.24e-07 pdej=3.24e-07
rfleg0 fsource0 nsource0 {8500*res_scale}
Nfleg1 fine vctrl fsource1 vss nmos_lvt l=40n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=5.94e-07 pdej=5.94e-07
rfleg1 fsource1 nsource1 {4250*res_scale}
Nfleg2 fine vctrl fsource2 vss nmos_lvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=1.134e-06 pdej=1.134e-06
rfleg2 fsource2 nsource2 {2125*res_scale}
Nfleg3 fine vctrl fsource3 vss nmos_lvt l=40n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=2.214e-06 pdej=2.214e-06
rfleg3 fsource3 nsource3 {1062.5*res_scale}
Nfleg4 fine vctrl fsource4 vss nmos_lvt l=40n nfin=160 asej=1.166e-13 adej=1.166e-13 psej=4.374e-06 pdej=4.374e-06
rfleg4 fsource4 nsource4 {531.25*res_scale}

* PULL-UP LEGS
* band switches of 4 fins a unit, 12 units in the base, which is always on
Npbase prail vss vdd vdd pmos_lvt l=40n nfin=48 asej=3.499e-14 adej=3.499e-14 psej=1.35e-06 pdej=1.35e-06
Npleg0 prail band0_b vdd vdd pmos_lvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Npleg1 prail band1_b vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Npleg2 prail band2_b vdd vdd pmos_lvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Npleg3 prail band3_b vdd vdd pmos_lvt l=40n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Npleg4 prail band4_b vdd vdd pmos_lvt l=40n nfin=64 asej=4.666e-14 adej=4.666e-14 psej=1.782e-06 pdej=1.782e-06

* SIGNAL PATH
Nninvp outp inp nrail vss nmos_lvt l=20n nfin=208 asej=1.516e-13 adej=1.516e-13 psej=5.67e-06 pdej=5.67e-06
Npinvp outp inp prail vdd pmos_lvt l=20n nfin=312 asej=2.274e-13 adej=2.274e-13 psej=8.478e-06 pdej=8.478e-06
Nninvn outn inn nrail vss nmos_lvt l=20n nfin=208 asej=1.516e-13 adej=1.516e-13 psej=5.67e-06 pdej=5.67e-06
Npinvn outn inn prail vdd pmos_lvt l=20n nfin=312 asej=2.274e-13 adej=2.274e-13 psej=8.478e-06 pdej=8.478e-06
* The fine legs pull down through their own pair, so that their drain node
* follows the falling output and leaves them headroom during each edge.
Nnfinep outp inp fine vss nmos_lvt l=20n nfin=132 asej=9.623e-14 adej=9.623e-14 psej=3.618e-06 pdej=3.618e-06
Nnfinen outn inn fine vss nmos_lvt l=20n nfin=132 asej=9.623e-14 adej=9.623e-14 psej=3.618e-06 pdej=3.618e-06

* KEEPERS
Nnkeepn outn outp nrail vss nmos_lvt l=20n nfin=104 asej=7.582e-14 adej=7.582e-14 psej=2.862e-06 pdej=2.862e-06 ; half of the driver
Npkeepn outn outp prail vdd pmos_lvt l=20n nfin=156 asej=1.137e-13 adej=1.137e-13 psej=4.266e-06 pdej=4.266e-06
Nnkeepp outp outn nrail vss nmos_lvt l=20n nfin=104 asej=7.582e-14 adej=7.582e-14 psej=2.862e-06 pdej=2.862e-06
Npkeepp outp outn prail vdd pmos_lvt l=20n nfin=156 asej=1.137e-13 adej=1.137e-13 psej=4.266e-06 pdej=4.266e-06

* WIRE LOAD
cw_outp outp vss {0.15f*cap_scale*wire_scale}
cw_outn outn vss {0.15f*cap_scale*wire_scale}
cw_nrail nrail vss {0.15f*cap_scale*wire_scale}
cw_prail prail vss {0.15f*cap_scale*wire_scale}
cw_fine fine vss {0.15f*cap_scale*wire_scale}
cw_fbase fbase vss {0.15f*cap_scale*wire_scale}
cw_ngate ngate vss {0.15f*cap_scale*wire_scale}
cw_vctrl vctrl vss {0.15f*cap_scale*wire_scale}
cw_band0_b band0_b vss {0.15f*cap_scale*wire_scale}
cw_band1_b band1_b vss {0.15f*cap_scale*wire_scale}
cw_band2_b band2_b vss {0.15f*cap_scale*wire_scale}
cw_band3_b band3_b vss {0.15f*cap_scale*wire_scale}
cw_band4_b band4_b vss {0.15f*cap_scale*wire_scale}
cw_nsource0 nsource0 vss {0.15f*cap_scale*wire_scale}
cw_nsource1 nsource1 vss {0.15f*cap_scale*wire_scale}
cw_nsource2 nsource2 vss {0.15f*cap_scale*wire_scale}
cw_nsource3 nsource3 vss {0.15f*cap_scale*wire_scale}
cw_nsource4 nsource4 vss {0.15f*cap_scale*wire_scale}
cw_fsource0 fsource0 vss {0.15f*cap_scale*wire_scale}
cw_fsource1 fsource1 vss {0.15f*cap_scale*wire_scale}
cw_fsource2 fsource2 vss {0.15f*cap_scale*wire_scale}
cw_fsource3 fsource3 vss {0.15f*cap_scale*wire_scale}
cw_fsource4 fsource4 vss {0.15f*cap_scale*wire_scale}
.ends
