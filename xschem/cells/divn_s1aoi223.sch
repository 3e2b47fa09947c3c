v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn_s1aoi223.sch  --  divn TSPC first stage, AOI223
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=a1}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=a2}
C {devices/ipin.sym} -200 -70 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -200 -50 0 0 {name=p6 lab=b2}
C {devices/ipin.sym} -200 -30 0 0 {name=p7 lab=c1}
C {devices/ipin.sym} -200 -10 0 0 {name=p8 lab=c2}
C {devices/ipin.sym} -200 10 0 0 {name=p9 lab=c3}
C {devices/ipin.sym} -200 30 0 0 {name=p10 lab=ck}
C {devices/opin.sym} -200 50 0 0 {name=p11 lab=n1}
T {n1 = not (a1 a2 or b1 b2 or c1 c2 c3)} 60 -110 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=a1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=m1}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {2 fins: four in series with ck charge n1 in the low phase at ss} 240 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 0 0 0 {name=M2 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=a2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=m1}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vdd}
T {2 fins: four in series with ck charge n1 in the low phase at ss} 620 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=m1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=b1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=m2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vdd}
T {2 fins: four in series with ck charge n1 in the low phase at ss} 1000 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1340 0 0 0 {name=M4 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 lab=b2}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l15 lab=m2}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l16 lab=vdd}
T {2 fins: four in series with ck charge n1 in the low phase at ss} 1380 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 200 300 0 0 {name=M5 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 270 0 0 {name=l17 lab=m2}
C {devices/lab_pin.sym} 180 300 0 0 {name=l18 lab=c1}
C {devices/lab_pin.sym} 220 330 0 0 {name=l19 lab=m3}
C {devices/lab_pin.sym} 220 300 0 0 {name=l20 lab=vdd}
T {2 fins: four in series with ck charge n1 in the low phase at ss} 240 240 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 580 300 0 0 {name=M6 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 270 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 560 300 0 0 {name=l22 lab=c2}
C {devices/lab_pin.sym} 600 330 0 0 {name=l23 lab=m3}
C {devices/lab_pin.sym} 600 300 0 0 {name=l24 lab=vdd}
T {2 fins: four in series with ck charge n1 in the low phase at ss} 620 240 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 300 0 0 {name=M7 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 270 0 0 {name=l25 lab=m2}
C {devices/lab_pin.sym} 940 300 0 0 {name=l26 lab=c3}
C {devices/lab_pin.sym} 980 330 0 0 {name=l27 lab=m3}
C {devices/lab_pin.sym} 980 300 0 0 {name=l28 lab=vdd}
T {2 fins: four in series with ck charge n1 in the low phase at ss} 1000 240 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1340 300 0 0 {name=M8 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 270 0 0 {name=l29 lab=m3}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 1360 330 0 0 {name=l31 lab=n1}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l32 lab=vdd}
T {2 fins: as wide as the stack it closes while ck is high} 1380 240 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 200 600 0 0 {name=M9 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 570 0 0 {name=l33 lab=n1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l34 lab=a1}
C {devices/lab_pin.sym} 220 630 0 0 {name=l35 lab=xa}
C {devices/lab_pin.sym} 220 600 0 0 {name=l36 lab=vss}
T {2 fins: two in series} 240 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 600 0 0 {name=M10 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 570 0 0 {name=l37 lab=xa}
C {devices/lab_pin.sym} 560 600 0 0 {name=l38 lab=a2}
C {devices/lab_pin.sym} 600 630 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 600 600 0 0 {name=l40 lab=vss}
T {2 fins: two in series} 620 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 600 0 0 {name=M11 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 570 0 0 {name=l41 lab=n1}
C {devices/lab_pin.sym} 940 600 0 0 {name=l42 lab=b1}
C {devices/lab_pin.sym} 980 630 0 0 {name=l43 lab=xb}
C {devices/lab_pin.sym} 980 600 0 0 {name=l44 lab=vss}
T {2 fins: two in series} 1000 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1340 600 0 0 {name=M12 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l45 lab=xb}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l46 lab=b2}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l48 lab=vss}
T {2 fins: two in series} 1380 540 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 200 900 0 0 {name=M13 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 870 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 180 900 0 0 {name=l50 lab=c1}
C {devices/lab_pin.sym} 220 930 0 0 {name=l51 lab=xc}
C {devices/lab_pin.sym} 220 900 0 0 {name=l52 lab=vss}
T {2 fins: three in series, used only at count 15} 240 840 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 900 0 0 {name=M14 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 870 0 0 {name=l53 lab=xc}
C {devices/lab_pin.sym} 560 900 0 0 {name=l54 lab=c2}
C {devices/lab_pin.sym} 600 930 0 0 {name=l55 lab=xd}
C {devices/lab_pin.sym} 600 900 0 0 {name=l56 lab=vss}
T {2 fins: three in series, used only at count 15} 620 840 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 960 900 0 0 {name=M15 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 980 870 0 0 {name=l57 lab=xd}
C {devices/lab_pin.sym} 940 900 0 0 {name=l58 lab=c3}
C {devices/lab_pin.sym} 980 930 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 980 900 0 0 {name=l60 lab=vss}
T {2 fins: three in series, used only at count 15} 1000 840 0 0 0.2 0.2 {}
