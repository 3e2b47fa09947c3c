* ------------------------------------------------------------------------------
* cells.spice  --  behavioural stand-ins for the osc bench
* ------------------------------------------------------------------------------
* The harness sets push (Hz/V) and gain (Hz/V of vctl) in its header.

* bias, resistive outputs and a 12 uA pump reference into 30 kohm
.subckt bias vdd vss ibias iref vmid vthl vthh
isource vdd iref 12u
riref  iref vss  30k
ribias ibias vss 10k
rtop  vdd  vthh  30k
rhigh vthh vmid  10k
rlow  vmid vthl  10k
rbot  vthl vss   30k
.ends

* Phase integrator: the band sets 10.5 GHz / 1.08^band, and vctl and the own
* supply add to it linearly about the window centre and the nominal supply.
.subckt vco vdd vss vctl band3 band2 band1 band0 ibias out
bcode code vss v = 8*(0.5 + 0.5*tanh((v(band3, vss) - {0.5*vdd})/0.02))
+ + 4*(0.5 + 0.5*tanh((v(band2, vss) - {0.5*vdd})/0.02))
+ + 2*(0.5 + 0.5*tanh((v(band1, vss) - {0.5*vdd})/0.02))
+ + (0.5 + 0.5*tanh((v(band0, vss) - {0.5*vdd})/0.02))
bfreq vss phase i = 1e-12*(10.5e9*exp(-0.0769610411361284*v(code, vss))
+ + {gain}*(v(vctl, vss) - {0.5*vdd}) + {push}*(v(vdd, vss) - {vdd}))
cphase phase vss 1e-12
bout out vss v = 0.5*v(vdd, vss)*(1 + sin(6.283185307179586*v(phase, vss)))
ribias ibias vss 10k
rring0 r0 vss 1k
rring1 r1 vss 1k
.ends

* dividers and buffers as plain loads
.subckt div2 vdd vss in out
rin  in  vss 100k
rout out vss 100k
.ends

.subckt buf vdd vss in en out
rin  in  vss 100k
rout out vss 100k
.ends
