* Behavioural stand-ins for closing the loop before the transistors

* OSCILLATOR AND DIVIDER
* Phase is kept in cycles on a 1 F node. The outputs have the tap buffers'
* crossing slope, and div is taken from the same phase divided by 16.
.subckt vco_behav vctrl p0 p5 div vdd vss params: f0=4e9 kvco=2.5e9 v0=0.35 slope=2.3
bphase 0 phase i={f0 + kvco*(v(vctrl,vss) - v0)}
cphase phase 0 1
bp0 p0 vss v={v(vdd,vss)/2*(1 + tanh(slope*sin(2*pi*v(phase))))}
bp5 p5 vss v={v(vdd,vss)/2*(1 - tanh(slope*sin(2*pi*v(phase))))}
bdiv div vss v={v(vdd,vss)/2*(1 + tanh(20*sin(2*pi*v(phase)/16)))}
.ends

* FITTED RING AND DIVIDER
* The node holds only the excess phase in cycles, so that it stays small and
* the solver's voltage tolerance never rounds it. p0 rises where
* f0*time + phase is a whole number, and div where it is div_cycle plus a
* multiple of 16. slope and div_sharp set the p0 and div edges at mid-supply.
.subckt ring_fitted vctrl p0 p5 div vdd vss params: f0=4e9 kvco=3e9 v0=0.35 slope=2.3
+ div_cycle=0 div_sharp=60
bphase 0 phase i={kvco*(v(vctrl,vss) - v0)}
cphase phase 0 1
bp0 p0 vss v={v(vdd,vss)/2*(1 + tanh(slope*sin(2*pi*(f0*time + v(phase)))))}
bp5 p5 vss v={v(vdd,vss)/2*(1 - tanh(slope*sin(2*pi*(f0*time + v(phase)))))}
bdiv divi vss v={v(vdd,vss)/2*(1 + tanh(div_sharp*sin(2*pi*(f0*time + v(phase) - div_cycle)/16)))}
* 100 Ohm out, as a driver's: with the PFD's kit flop straight on the source, whose
* value hangs on vctrl through the phase node, the loop deck took about four
* times the Newton iterations (124k against 29.6k over 20 ns at tt, gm_pump
* closing the loop). With the flop's clock pin it moves the div edge by about 0.1 ps.
rdiv divi div 100
.ends

* SAMPLER
* Tracks while ref is low, holds from its rising edge.
.model sample_switch sw vt=0.35 vh=0.01 ron=200 roff=1e13
.subckt sampler_behav refb inp inn hold_p hold_n vss
sp inp hold_p refb vss sample_switch
sn inn hold_n refb vss sample_switch
chp hold_p vss 2f
chn hold_n vss 2f
.ends

* SUB-SAMPLING PUMP
* Sources -gm*(hold_p - hold_n) into vctrl while pulse is high.
.subckt gm_pump_behav hold_p hold_n pulse vctrl vdd vss params: gm=8u
bpump vss vctrl i={-gm*v(hold_p,hold_n)*(1 + tanh(40*(v(pulse,vss) - v(vdd,vss)/2)))/2}
.ends

* HELPER PUMP
.subckt charge_pump_behav up dn vctrl vdd vss params: icp=64u
bpump vss vctrl i={icp*((1 + tanh(40*(v(up,vss) - v(vdd,vss)/2))) - (1 + tanh(40*(v(dn,vss) - v(vdd,vss)/2))))/2}
.ends
