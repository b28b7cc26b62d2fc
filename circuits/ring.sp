.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vctrl band0 band1 band2 band3 band4 nbias vdd vss
* the leg gates of every stage sit on nbias, held by one control cell
xctrl nbias vdd vss ring_control
* stage k drives a_k on outp and b_k on outn, and the last stage closes the ring straight
x0 p4 p9 p0 p5 vctrl nbias band0 band1 band2 band3 band4 vdd vss ring_stage
x1 p0 p5 p6 p1 vctrl nbias band0 band1 band2 band3 band4 vdd vss ring_stage
x2 p6 p1 p2 p7 vctrl nbias band0 band1 band2 band3 band4 vdd vss ring_stage
x3 p2 p7 p8 p3 vctrl nbias band0 band1 band2 band3 band4 vdd vss ring_stage
x4 p8 p3 p4 p9 vctrl nbias band0 band1 band2 band3 band4 vdd vss ring_stage
* ROUTES
cr_p0 p0 vss {route_phase*cap_scale*wire_scale}
cr_p1 p1 vss {route_phase*cap_scale*wire_scale}
cr_p2 p2 vss {route_phase*cap_scale*wire_scale}
cr_p3 p3 vss {route_phase*cap_scale*wire_scale}
cr_p4 p4 vss {route_phase*cap_scale*wire_scale}
cr_p5 p5 vss {route_phase*cap_scale*wire_scale}
cr_p6 p6 vss {route_phase*cap_scale*wire_scale}
cr_p7 p7 vss {route_phase*cap_scale*wire_scale}
cr_p8 p8 vss {route_phase*cap_scale*wire_scale}
cr_p9 p9 vss {route_phase*cap_scale*wire_scale}
cr_nbias nbias vss {route_ring*cap_scale*wire_scale}
cr_vctrl vctrl vss {route_ring*cap_scale*wire_scale}
.ends
