v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
div2.sch  --  TSPC divide-by-2
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -90 0 0 {name=p4 lab=out}
T {stage 1, n1 = not qb while in is low} 60 -110 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=n1a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {2 fins: series pair charges n1 in a 60 ps low phase} 240 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=n1a}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=n1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vdd}
T {2 fins: series pair charges n1 in a 60 ps low phase} 620 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 0 0 0 {name=M3 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vss}
T {2 fins: as M1, keeps the qb load small} 1000 -60 0 0 0.2 0.2 {}
T {stage 2, n2 precharged low phase, evaluated high phase} 60 90 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 200 0 0 {name=M4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 170 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} 220 230 0 0 {name=l15 lab=n2}
C {devices/lab_pin.sym} 220 200 0 0 {name=l16 lab=vdd}
T {2 fins: precharges n2 in a 60 ps low phase} 240 140 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 200 0 0 {name=M5 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 170 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 560 200 0 0 {name=l18 lab=n1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l19 lab=n2a}
C {devices/lab_pin.sym} 600 200 0 0 {name=l20 lab=vss}
T {2 fins: evaluate stack discharges n2 early in the high phase} 620 140 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 200 0 0 {name=M6 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 170 0 0 {name=l21 lab=n2a}
C {devices/lab_pin.sym} 940 200 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 980 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l24 lab=vss}
T {2 fins: evaluate stack discharges n2 early in the high phase} 1000 140 0 0 0.2 0.2 {}
T {stage 3, qb fed back as data} 60 290 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 400 0 0 {name=M7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 370 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 180 400 0 0 {name=l26 lab=n2}
C {devices/lab_pin.sym} 220 430 0 0 {name=l27 lab=qb}
C {devices/lab_pin.sym} 220 400 0 0 {name=l28 lab=vdd}
T {2 fins: drives qb, the feedback gates and the buffer} 240 340 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 400 0 0 {name=M8 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 370 0 0 {name=l29 lab=qb}
C {devices/lab_pin.sym} 560 400 0 0 {name=l30 lab=in}
C {devices/lab_pin.sym} 600 430 0 0 {name=l31 lab=qba}
C {devices/lab_pin.sym} 600 400 0 0 {name=l32 lab=vss}
T {2 fins: qb pull-down stack, settles in the high phase} 620 340 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 400 0 0 {name=M9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 370 0 0 {name=l33 lab=qba}
C {devices/lab_pin.sym} 940 400 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 980 430 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 980 400 0 0 {name=l36 lab=vss}
T {2 fins: qb pull-down stack, settles in the high phase} 1000 340 0 0 0.2 0.2 {}
T {output buffer} 60 490 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 600 0 0 {name=M10 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 570 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 180 600 0 0 {name=l38 lab=qb}
C {devices/lab_pin.sym} 220 630 0 0 {name=l39 lab=out}
C {devices/lab_pin.sym} 220 600 0 0 {name=l40 lab=vdd}
T {2 fins: drives the divn clock inverter and wire} 240 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 600 0 0 {name=M11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 570 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 560 600 0 0 {name=l42 lab=qb}
C {devices/lab_pin.sym} 600 630 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 600 600 0 0 {name=l44 lab=vss}
T {2 fins: drives the divn clock inverter and wire} 620 540 0 0 0.2 0.2 {}
