v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_s1inv.sch  --  divn TSPC first stage, inverter
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=ck}
C {devices/opin.sym} -200 -70 0 0 {name=p5 lab=n1}
T {n1 = not a} 60 -110 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {2 fins: series pair charges n1 in the low phase} 240 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vdd}
T {2 fins: as wide as the stack it closes while ck is high} 620 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 0 0 0 {name=M3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
T {2 fins: matches the series pull-up} 1000 -60 0 0 0.2 0.2 {}
