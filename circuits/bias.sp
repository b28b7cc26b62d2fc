.subckt bias en preset_en nbias pbias vdd vss
* ENABLE
* minimum inverters
Nienb enb en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npenb enb en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nipresetb presetb preset_en vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Nppresetb presetb preset_en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* BETA MULTIPLIER
* The ring's leg currents follow nbias, so the core is sized for mismatch
* rather than area: 128 long pmos fins and lvt nmos of 64 and 1024 fins.
* slvt pmos keeps both branches in saturation at 0.665 V.
Npmir ngate pgate vdd vdd pmos_slvt l=160n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=3.51e-06 pdej=3.51e-06
Npdio pgate pgate vdd vdd pmos_slvt l=160n nfin=128 asej=9.331e-14 adej=9.331e-14 psej=3.51e-06 pdej=3.51e-06
Nndio ngate ngate vss vss nmos_lvt l=40n nfin=64 asej=4.666e-14 adej=4.666e-14 psej=1.782e-06 pdej=1.782e-06
Nnwide pgate ngate source vss nmos_lvt l=40n nfin=1024 asej=7.465e-13 adej=7.465e-13 psej=2.77e-05 pdej=2.77e-05 ; ratio 16 to the diode
Rset source vss {4.13k*res_scale} ; about 20 uA a branch at typical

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
Nnboff nbraw enb vss vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
* A clamp on nbias itself leaked 0.6 nA through the filter resistor at ff and
* 125 C (0.8 mV). This one shorts the resistor with no voltage across it.
Nnbshort nbias enb nbraw vss nmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08
Npboff pbias en vdd vdd pmos_rvt l=20n nfin=1 asej=7.29e-16 adej=7.29e-16 psej=8.1e-08 pdej=8.1e-08

* OUTPUT DIODES
* Four times the core branch into 40 fins keeps about 2 uA a fin, so nbias
* holds its voltage. The long copy matches the core pmos.
Npout nbraw pgate vdd vdd pmos_slvt l=160n nfin=512 asej=3.732e-13 adej=3.732e-13 psej=1.388e-05 pdej=1.388e-05
Nnbias nbraw nbraw vss vss nmos_rvt l=40n nfin=40 asej=2.916e-14 adej=2.916e-14 psej=1.134e-06 pdej=1.134e-06
Nnout pbias ngate vss vss nmos_lvt l=40n nfin=32 asej=2.333e-14 adej=2.333e-14 psej=9.18e-07 pdej=9.18e-07 ; half the core branch
Npbias pbias pbias vdd vdd pmos_rvt l=40n nfin=5 asej=3.645e-15 adej=3.645e-15 psej=1.89e-07 pdej=1.89e-07

* NBIAS FILTER
* 1.6 MOhm and 20 pF put the corner near 5 kHz, so the diode's white and
* flicker noise stay out of the ring above 20 kHz at every corner. nbias
* carries only gate current, so R drops no DC.
Rfilt nbraw nbias {1.6meg*res_scale}
Cfilt nbias vss {20p*cap_scale} ; a MOS capacitor in layout

* FAST CHARGE
* While preset_en is high a transmission gate shorts the filter resistor, and
* the output leg charges the capacitor in a few hundred ns. Its channel charge
* lands on 20 pF, so nbias moves by microvolts when it opens.
Nnfast nbraw preset_en nbias vss nmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07
Npfast nbraw presetb nbias vdd pmos_slvt l=20n nfin=8 asej=5.832e-15 adej=5.832e-15 psej=2.7e-07 pdej=2.7e-07

* WIRE LOAD
cw_enb enb vss {0.15f*cap_scale*wire_scale}
cw_presetb presetb vss {0.15f*cap_scale*wire_scale}
cw_ngate ngate vss {0.15f*cap_scale*wire_scale}
cw_pgate pgate vss {0.15f*cap_scale*wire_scale}
cw_source source vss {0.15f*cap_scale*wire_scale}
cw_sense sense vss {0.15f*cap_scale*wire_scale}
cw_kick kick vss {0.15f*cap_scale*wire_scale}
cw_nbraw nbraw vss {0.15f*cap_scale*wire_scale}
cw_nbias nbias vss {0.15f*cap_scale*wire_scale}
cw_pbias pbias vss {0.15f*cap_scale*wire_scale}
.ends
