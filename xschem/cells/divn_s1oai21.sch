v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_s1oai21.sch  --  divn TSPC first stage, OAI21
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -200 -70 0 0 {name=p5 lab=c}
C {devices/ipin.sym} -200 -50 0 0 {name=p6 lab=ck}
C {devices/opin.sym} -200 -30 0 0 {name=p7 lab=n1}
T {n1 = not (a and (b or c))} 60 -110 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=m}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {2 fins: parallel branch, in series with ck} 240 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=m1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vdd}
T {2 fins: three in series charge n1 in the low phase} 620 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=m1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=m}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vdd}
T {2 fins: three in series charge n1 in the low phase} 1000 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1340 0 0 0 {name=M4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l13 lab=m}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 lab=ck}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l15 lab=n1}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l16 lab=vdd}
T {2 fins: as wide as the stack it closes while ck is high} 1380 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 200 300 0 0 {name=M5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 270 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 220 330 0 0 {name=l19 lab=x}
C {devices/lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {2 fins: two in series} 240 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 300 0 0 {name=M6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 270 0 0 {name=l21 lab=x}
C {devices/lab_pin.sym} 560 300 0 0 {name=l22 lab=b}
C {devices/lab_pin.sym} 600 330 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 600 300 0 0 {name=l24 lab=vss}
T {2 fins: two in series} 620 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 300 0 0 {name=M7 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 270 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 940 300 0 0 {name=l26 lab=c}
C {devices/lab_pin.sym} 980 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 980 300 0 0 {name=l28 lab=vss}
T {2 fins: two in series} 1000 240 0 0 0.2 0.2 {}
