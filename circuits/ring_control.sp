.subckt ring_control vctrl nbias ngate pgate vdd vss
* CONTROL CURRENT
* one cell feeds the leg gates of all five stages, so their mismatch moves
* every stage alike and no stage-to-stage spacing error comes from it
* sizes are five stages' worth, scaled 1.3 to win back the speed that the
* shared gate nodes cost
Nfix pgate nbias vss vss nmos_rvt l=40n nfin=52 asej=3.791e-14 adej=3.791e-14 psej=1.458e-06 pdej=1.458e-06 ; 100 uA at typical
Nfollow pgate nbias follow vss nmos_slvt l=40n nfin=156 asej=1.137e-13 adej=1.137e-13 psej=4.266e-06 pdej=4.266e-06 ; about 100 uA, weaker slope
rfollow follow vss {2.46k*res_scale}
Nvc pgate vctrl tune vss nmos_slvt l=40n nfin=312 asej=2.274e-13 adej=2.274e-13 psej=8.478e-06 pdej=8.478e-06 ; wide so vgs stays near threshold
rtune tune vss {1.54k*res_scale} ; about 160 uA at the top of the range
Npdio pgate pgate vdd vdd pmos_rvt l=40n nfin=180 asej=1.312e-13 adej=1.312e-13 psej=4.914e-06 pdej=4.914e-06 ; near 1.3 uA per fin
Npmir ngate pgate vdd vdd pmos_rvt l=40n nfin=180 asej=1.312e-13 adej=1.312e-13 psej=4.914e-06 pdej=4.914e-06
Nndio ngate ngate vss vss nmos_rvt l=40n nfin=180 asej=1.312e-13 adej=1.312e-13 psej=4.914e-06 pdej=4.914e-06 ; near 1.3 uA per fin

* WIRE LOAD
cw_pgate pgate vss {0.15f*cap_scale*wire_scale}
cw_ngate ngate vss {0.15f*cap_scale*wire_scale}
cw_tune tune vss {0.15f*cap_scale*wire_scale}
cw_follow follow vss {0.15f*cap_scale*wire_scale}
.ends
