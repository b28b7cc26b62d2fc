.subckt bias en preset_en nbias pbias vdd vss
* ENABLE
* minimum inverter
Nienb enb en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npenb enb en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* BETA MULTIPLIER
* slvt core keeps both branches in saturation at 0.665 V
Npmir ngate pgate vdd vdd pmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Npdio pgate pgate vdd vdd pmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nndio ngate ngate vss vss nmos_slvt l=40n nfin=2 asej=1.458e-15 adej=1.458e-15 psej=1.08e-07 pdej=1.08e-07
Nnwide pgate ngate source vss nmos_slvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07 ; ratio 4 to the diode
Rset source vss {13.1k*res_scale} ; sets 10 uA at typical

* START-UP
* A skewed inverter on ngate lets the kick device pull pgate only while the core is off.
* weak pull-up, strong sense
Npstart1 sense enb vdd vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npstart2 kick ngate sense vdd pmos_rvt l=40n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnsense kick ngate vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07
Nnkick pgate kick vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* DISABLE CLAMPS
* minimum switches
Nnoff ngate enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npoff pgate en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnkoff kick enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nnboff nbias enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npboff pbias en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* OUTPUT DIODES
* kit-sized consumer references
* Four times the core branch: this current also slews the 20 pF filter at start-up,
* which at twice the branch took 3 us at ss, -40 C. The diode doubles with it, so
* nbias keeps its voltage.
Npout nbraw pgate vdd vdd pmos_slvt l=40n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Nnbias nbraw nbraw vss vss nmos_rvt l=40n nfin=10 asej=7.29e-15 adej=7.29e-15 psej=3.24e-07 pdej=3.24e-07

* NBIAS FILTER
* The core's white noise on nbias (about 31 nV/rtHz) set the ring's phase
* noise, since the legs move 12.5 GHz/V with nbias. 8 kOhm and 20 pF, with the
* diode's own 1/gm of about 3 kOhm, low-pass it at about 0.7 MHz, well below
* the loop bandwidth. 10 pF left the sub-sampling jitter at 4.4 ps at ss, and
* 5 kOhm with the doubled diode raised the ring's bias noise by 1.6 dB. The
* start-up slews the capacitor, then tau is about 220 ns; the whole stays inside
* the sequencer's 640-cycle BIAS state (2.56 us) down to ss, -40 C. nbias carries
* only gate current, so R drops no DC.
Rfilt nbraw nbias {8k*res_scale}
Cfilt nbias vss {20p*cap_scale} ; a MOS capacitor in layout
Nnout pbias ngate vss vss nmos_slvt l=40n nfin=4 asej=2.916e-15 adej=2.916e-15 psej=1.62e-07 pdej=1.62e-07 ; twice the core branch
Npbias pbias pbias vdd vdd pmos_rvt l=40n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07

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
