.subckt krasp_analog ref_in en band0 band1 band2 band3 band4 dz0 dz1 dz2 dz3 dz_en
+ ss_en nudge cp_en preset_en ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 div up_dz dn_dz vctrl vdd vss

* BIAS AND RING
xbias en preset_en nbias pbias vdd vss bias
xring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vctrl band0 band1 band2 band3 band4 nbias vdd vss ring

* TAPS
* Every ring node sees one tap buffer and one phase buffer. Tap 0 and tap 5
* feed the sampler, tap 3 the divider, the rest are dummies for equal load.
xtap0 p0 tap0 vdd vss tap_buffer
xtap1 p1 tap1 vdd vss tap_buffer
xtap2 p2 tap2 vdd vss tap_buffer
xtap3 p3 tap3 vdd vss tap_buffer
xtap4 p4 tap4 vdd vss tap_buffer
xtap5 p5 tap5 vdd vss tap_buffer
xtap6 p6 tap6 vdd vss tap_buffer
xtap7 p7 tap7 vdd vss tap_buffer
xtap8 p8 tap8 vdd vss tap_buffer
xtap9 p9 tap9 vdd vss tap_buffer

* PHASE OUTPUTS
xphase0 p0 ph0 vdd vss phase_buffer
xphase1 p1 ph1 vdd vss phase_buffer
xphase2 p2 ph2 vdd vss phase_buffer
xphase3 p3 ph3 vdd vss phase_buffer
xphase4 p4 ph4 vdd vss phase_buffer
xphase5 p5 ph5 vdd vss phase_buffer
xphase6 p6 ph6 vdd vss phase_buffer
xphase7 p7 ph7 vdd vss phase_buffer
xphase8 p8 ph8 vdd vss phase_buffer
xphase9 p9 ph9 vdd vss phase_buffer

* SUB-SAMPLING PATH
xrefbuf ref_in ref refb vdd vss ref_buffer
xsampler ref refb tap0 tap5 hold_p hold_n vdd vss sampler
xpulse ref pulse vdd vss pulse_gen
xgm hold_p hold_n pulse ss_en nudge vctrl nbias vdd vss gm_pump

* HELPER PATH
xdiv tap3 div vdd vss divider
xpfd ref div dz0 dz1 dz2 dz3 dz_en up dn up_dz dn_dz vdd vss pfd
xcp up dn cp_en vctrl nbias vdd vss charge_pump
xfilter vctrl preset_en vdd vss loop_filter
* ROUTES
cr_vctrl vctrl vss {route_vctrl*cap_scale*wire_scale}
cr_nbias nbias vss {route_nbias*cap_scale*wire_scale}
cr_ref ref vss {route_ref*cap_scale*wire_scale}
cr_div div vss {route_div*cap_scale*wire_scale}
.ends
