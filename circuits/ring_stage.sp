.subckt ring_stage inp inn outp outn ngate pgate band0 band1 band2 band3 band4 vdd vss
* LEG GATES
* ngate and pgate come from the shared ring_control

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

* leg gate muxes, the gate is parked at its rail when the bit is low
Nnpass0 ngate0 band0 ngate vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpark0 ngate0 band0_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppass0 pgate0 band0_b pgate vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppark0 pgate0 band0 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpass1 ngate1 band1 ngate vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpark1 ngate1 band1_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppass1 pgate1 band1_b pgate vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppark1 pgate1 band1 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpass2 ngate2 band2 ngate vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpark2 ngate2 band2_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppass2 pgate2 band2_b pgate vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppark2 pgate2 band2 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpass3 ngate3 band3 ngate vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpark3 ngate3 band3_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppass3 pgate3 band3_b pgate vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppark3 pgate3 band3 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpass4 ngate4 band4 ngate vss nmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnpark4 ngate4 band4_b vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppass4 pgate4 band4_b pgate vdd pmos_slvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppark4 pgate4 band4 vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* DRIVE LEGS
* base of 24 units plus binary legs of 1 to 16 units, 5 nmos and 8 pmos fins a unit
Nnbase nrail ngate vss vss nmos_lvt l=40n nfin=120 asej=8.748e-14 adej=8.748e-14 psej=3.294e-06 pdej=3.294e-06 ; keeps the first band step near 5 %
Nnleg0 nrail ngate0 vss vss nmos_lvt l=40n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07
Nnleg1 nrail ngate1 vss vss nmos_lvt l=40n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=3.24e-07 pdej=3.24e-07
Nnleg2 nrail ngate2 vss vss nmos_lvt l=40n nfin=20 asej=1.458e-14 adej=1.458e-14 psej=5.94e-07 pdej=5.94e-07
Nnleg3 nrail ngate3 vss vss nmos_lvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=1.134e-06 pdej=1.134e-06
Nnleg4 nrail ngate4 vss vss nmos_lvt l=40n nfin=80 asej=5.832e-14 adej=5.832e-14 psej=2.214e-06 pdej=2.214e-06
Npbase prail pgate vdd vdd pmos_lvt l=40n nfin=192 asej=1.4e-13 adej=1.4e-13 psej=5.238e-06 pdej=5.238e-06
Npleg0 prail pgate0 vdd vdd pmos_lvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Npleg1 prail pgate1 vdd vdd pmos_lvt l=40n nfin=16 asej=1.166e-14 adej=1.166e-14 psej=4.86e-07 pdej=4.86e-07
Npleg2 prail pgate2 vdd vdd pmos_lvt l=40n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07
Npleg3 prail pgate3 vdd vdd pmos_lvt l=40n nfin=64 asej=4.666e-14 adej=4.666e-14 psej=1.782e-06 pdej=1.782e-06
Npleg4 prail pgate4 vdd vdd pmos_lvt l=40n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=3.51e-06 pdej=3.51e-06

* SIGNAL PATH
* wide inverters so that their own load sets the node capacitance, about 2 mW at 4 GHz
* l=20n here because at l=40n the inverters and not the legs limited the top bands
Nninvp outp inp nrail vss nmos_rvt l=20n nfin=376 asej=2.741e-13 adej=2.741e-13 psej=1.021e-05 pdej=1.021e-05
Npinvp outp inp prail vdd pmos_rvt l=20n nfin=564 asej=4.112e-13 adej=4.112e-13 psej=1.528e-05 pdej=1.528e-05
Nninvn outn inn nrail vss nmos_rvt l=20n nfin=376 asej=2.741e-13 adej=2.741e-13 psej=1.021e-05 pdej=1.021e-05
Npinvn outn inn prail vdd pmos_rvt l=20n nfin=564 asej=4.112e-13 adej=4.112e-13 psej=1.528e-05 pdej=1.528e-05

* KEEPERS
Nnkeepn outn outp nrail vss nmos_rvt l=20n nfin=94 asej=6.853e-14 adej=6.853e-14 psej=2.592e-06 pdej=2.592e-06 ; quarter of the main inverter
Npkeepn outn outp prail vdd pmos_rvt l=20n nfin=141 asej=1.028e-13 adej=1.028e-13 psej=3.861e-06 pdej=3.861e-06
Nnkeepp outp outn nrail vss nmos_rvt l=20n nfin=94 asej=6.853e-14 adej=6.853e-14 psej=2.592e-06 pdej=2.592e-06
Npkeepp outp outn prail vdd pmos_rvt l=20n nfin=141 asej=1.028e-13 adej=1.028e-13 psej=3.861e-06 pdej=3.861e-06

* WIRE LOAD
cw_outp outp vss {0.15f*cap_scale*wire_scale}
cw_outn outn vss {0.15f*cap_scale*wire_scale}
cw_nrail nrail vss {0.15f*cap_scale*wire_scale}
cw_prail prail vss {0.15f*cap_scale*wire_scale}
cw_pgate pgate vss {0.15f*cap_scale*wire_scale}
cw_ngate ngate vss {0.15f*cap_scale*wire_scale}
cw_band0_b band0_b vss {0.15f*cap_scale*wire_scale}
cw_band1_b band1_b vss {0.15f*cap_scale*wire_scale}
cw_band2_b band2_b vss {0.15f*cap_scale*wire_scale}
cw_band3_b band3_b vss {0.15f*cap_scale*wire_scale}
cw_band4_b band4_b vss {0.15f*cap_scale*wire_scale}
cw_ngate0 ngate0 vss {0.15f*cap_scale*wire_scale}
cw_ngate1 ngate1 vss {0.15f*cap_scale*wire_scale}
cw_ngate2 ngate2 vss {0.15f*cap_scale*wire_scale}
cw_ngate3 ngate3 vss {0.15f*cap_scale*wire_scale}
cw_ngate4 ngate4 vss {0.15f*cap_scale*wire_scale}
cw_pgate0 pgate0 vss {0.15f*cap_scale*wire_scale}
cw_pgate1 pgate1 vss {0.15f*cap_scale*wire_scale}
cw_pgate2 pgate2 vss {0.15f*cap_scale*wire_scale}
cw_pgate3 pgate3 vss {0.15f*cap_scale*wire_scale}
cw_pgate4 pgate4 vss {0.15f*cap_scale*wire_scale}
.ends
