.subckt loop_filter vctrl preset_en vdd vss
r1 vctrl mid {4.4k*res_scale}
c1 mid vss {24p*cap_scale}
c2 vctrl vss {1.2p*cap_scale}
.ends
