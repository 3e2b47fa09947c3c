v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_tspc.sch  --  divn TSPC flop stages 2 and 3
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=n1}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=ck}
C {devices/opin.sym} -200 -70 0 0 {name=p5 lab=q}
T {stage 2, n2 precharged while ck is low} 60 -110 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=n2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {1 fin: precharges one gate pair in a half period} 240 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=n2}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=n1}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=n2a}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vss}
T {2 fins: fast n2 discharge keeps the q dip small} 620 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 0 0 0 {name=M3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=n2a}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
T {2 fins: fast n2 discharge keeps the q dip small} 1000 -60 0 0 0.2 0.2 {}
T {stage 3, q = n1 sampled at the rising edge} 60 190 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 300 0 0 {name=M4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 270 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l14 lab=n2}
C {devices/lab_pin.sym} 220 330 0 0 {name=l15 lab=q}
C {devices/lab_pin.sym} 220 300 0 0 {name=l16 lab=vdd}
T {2 fins: drives q into the next gates and inverter} 240 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 300 0 0 {name=M5 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l17 lab=q}
C {devices/lab_pin.sym} 560 300 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 600 330 0 0 {name=l19 lab=qa}
C {devices/lab_pin.sym} 600 300 0 0 {name=l20 lab=vss}
T {1 fin: weak stack limits the dip while n2 falls} 620 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 300 0 0 {name=M6 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 980 270 0 0 {name=l21 lab=qa}
C {devices/lab_pin.sym} 940 300 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 980 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l24 lab=vss}
T {1 fin: weak stack limits the dip while n2 falls} 1000 240 0 0 0.2 0.2 {}
