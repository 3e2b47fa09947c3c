v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_nand3.sch  --  divn three-input NAND
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=a}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=b}
C {devices/ipin.sym} -200 -70 0 0 {name=p5 lab=c}
C {devices/opin.sym} -200 -50 0 0 {name=p6 lab=y}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {2 fins: pull-up as strong as the inverter} 240 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=y}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vdd}
T {2 fins: pull-up as strong as the inverter} 620 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=c}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=y}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vdd}
T {2 fins: pull-up as strong as the inverter} 1000 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1340 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l13 lab=y}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 lab=a}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l15 lab=x1}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l16 lab=vss}
T {2 fins: three in series, settles well inside a clock at ss} 1380 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1720 0 0 0 {name=M5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l17 lab=x1}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l18 lab=b}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l19 lab=x2}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l20 lab=vss}
T {2 fins: three in series, settles well inside a clock at ss} 1760 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 0 0 0 {name=M6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l21 lab=x2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=c}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
T {2 fins: three in series, settles well inside a clock at ss} 2140 -60 0 0 0.2 0.2 {}
