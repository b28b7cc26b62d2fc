.subckt bias en nbias pbias vdd vss
* ENABLE
* minimum inverter
Nienb enb en vss vss nmos_rvt l=20n nfin=1
Npenb enb en vdd vdd pmos_rvt l=20n nfin=1

* BETA MULTIPLIER
* slvt core keeps both branches in saturation at 0.665 V
Npmir ngate pgate vdd vdd pmos_slvt l=40n nfin=2
Npdio pgate pgate vdd vdd pmos_slvt l=40n nfin=2
Nndio ngate ngate vss vss nmos_slvt l=40n nfin=2
Nnwide pgate ngate source vss nmos_slvt l=40n nfin=8 ; ratio 4 to the diode
Rset source vss {13.1k*res_scale} ; sets 10 uA at typical

* START-UP
* A skewed inverter on ngate lets the kick device pull pgate only while the core is off.
* weak pull-up, strong sense
Npstart1 sense enb vdd vdd pmos_rvt l=40n nfin=1
Npstart2 kick ngate sense vdd pmos_rvt l=40n nfin=1
Nnsense kick ngate vss vss nmos_slvt l=40n nfin=4
Nnkick pgate kick vss vss nmos_rvt l=20n nfin=1

* DISABLE CLAMPS
* minimum switches
Nnoff ngate enb vss vss nmos_rvt l=20n nfin=1
Npoff pgate en vdd vdd pmos_rvt l=20n nfin=1
Nnkoff kick enb vss vss nmos_rvt l=20n nfin=1
Nnboff nbias enb vss vss nmos_rvt l=20n nfin=1
Npboff pbias en vdd vdd pmos_rvt l=20n nfin=1

* OUTPUT DIODES
* kit-sized consumer references
Npout nbias pgate vdd vdd pmos_slvt l=40n nfin=4 ; twice the core branch
Nnbias nbias nbias vss vss nmos_rvt l=40n nfin=5
Nnout pbias ngate vss vss nmos_slvt l=40n nfin=4 ; twice the core branch
Npbias pbias pbias vdd vdd pmos_rvt l=40n nfin=5

* WIRE LOAD
cw_enb enb vss {0.15f*cap_scale*wire_scale}
cw_ngate ngate vss {0.15f*cap_scale*wire_scale}
cw_pgate pgate vss {0.15f*cap_scale*wire_scale}
cw_source source vss {0.15f*cap_scale*wire_scale}
cw_sense sense vss {0.15f*cap_scale*wire_scale}
cw_kick kick vss {0.15f*cap_scale*wire_scale}
cw_nbias nbias vss {0.15f*cap_scale*wire_scale}
cw_pbias pbias vss {0.15f*cap_scale*wire_scale}
.ends
