v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
divn.sch  --  programmable divider 7 to 14
------------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -150 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -110 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -200 -90 0 0 {name=p4 lab=p2}
C {devices/ipin.sym} -200 -70 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -200 -50 0 0 {name=p6 lab=p0}
C {devices/ipin.sym} -200 -30 0 0 {name=p7 lab=bandin3}
C {devices/ipin.sym} -200 -10 0 0 {name=p8 lab=bandin2}
C {devices/ipin.sym} -200 10 0 0 {name=p9 lab=bandin1}
C {devices/ipin.sym} -200 30 0 0 {name=p10 lab=bandin0}
C {devices/ipin.sym} -200 50 0 0 {name=p11 lab=load}
C {devices/opin.sym} -200 70 0 0 {name=p12 lab=band3}
C {devices/opin.sym} -200 90 0 0 {name=p13 lab=band2}
C {devices/opin.sym} -200 110 0 0 {name=p14 lab=band1}
C {devices/opin.sym} -200 130 0 0 {name=p15 lab=band0}
C {devices/opin.sym} -200 150 0 0 {name=p16 lab=fb}
T {clock buffer} 60 -110 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 200 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=ckn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {2 fins: one gate pair of load on div2} 240 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 580 0 0 0 {name=M2 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l5 lab=ckn}
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 600 0 0 0 {name=l8 lab=vss}
T {2 fins: one gate pair of load on div2} 620 -60 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 960 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=8}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l10 lab=ckn}
C {devices/lab_pin.sym} 980 30 0 0 {name=l11 lab=ck}
C {devices/lab_pin.sym} 980 0 0 0 {name=l12 lab=vdd}
T {8 fins: drives 10 flops, about 60 fins of gate} 1000 -60 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1340 0 0 0 {name=M4 model=nmos_lvt l=20n nfin=6}
C {devices/lab_pin.sym} 1360 -30 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l14 lab=ckn}
C {devices/lab_pin.sym} 1360 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l16 lab=vss}
T {6 fins: drives 10 flops, about 60 fins of gate} 1380 -60 0 0 0.2 0.2 {}
T {count register, 9 - p up to 15, stored inverted} 60 190 0 0 0.3 0.3 {}
C {cells/divn_s1aoi21.sym} 200 300 0 0 {name=xs0}
C {devices/lab_pin.sym} 140 260 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 140 280 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 140 300 0 0 {name=l19 lab=q0b}
C {devices/lab_pin.sym} 140 320 0 0 {name=l20 lab=tc}
C {devices/lab_pin.sym} 140 340 0 0 {name=l21 lab=r0b}
C {devices/lab_pin.sym} 140 360 0 0 {name=l22 lab=ck}
C {devices/lab_pin.sym} 140 380 0 0 {name=l23 lab=n0}
T {bit 0, toggle or reload} 160 230 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 580 300 0 0 {name=xf0}
C {devices/lab_pin.sym} 520 260 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 520 280 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l26 lab=n0}
C {devices/lab_pin.sym} 520 320 0 0 {name=l27 lab=ck}
C {devices/lab_pin.sym} 520 340 0 0 {name=l28 lab=q0b}
T {bit 0} 540 230 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 960 300 0 0 {name=xi0}
C {devices/lab_pin.sym} 900 260 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 900 280 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 900 300 0 0 {name=l31 lab=q0b}
C {devices/lab_pin.sym} 900 320 0 0 {name=l32 lab=q0}
T {bit 0} 920 230 0 0 0.2 0.2 {}
C {cells/divn_s1aoi222.sym} 1340 300 0 0 {name=xs1}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1280 280 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l35 lab=q1}
C {devices/lab_pin.sym} 1280 320 0 0 {name=l36 lab=q0b}
C {devices/lab_pin.sym} 1280 340 0 0 {name=l37 lab=q1b}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l38 lab=q0}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l39 lab=tc}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l40 lab=r1}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l41 lab=ck}
C {devices/lab_pin.sym} 1280 440 0 0 {name=l42 lab=n1}
T {bit 1, toggle on q0 or reload} 1300 230 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 200 600 0 0 {name=xf1}
C {devices/lab_pin.sym} 140 560 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 140 580 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 140 600 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 140 620 0 0 {name=l46 lab=ck}
C {devices/lab_pin.sym} 140 640 0 0 {name=l47 lab=q1b}
T {bit 1} 160 530 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 600 0 0 {name=xi1}
C {devices/lab_pin.sym} 520 560 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 520 580 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 520 600 0 0 {name=l50 lab=q1b}
C {devices/lab_pin.sym} 520 620 0 0 {name=l51 lab=q1}
T {bit 1} 540 530 0 0 0.2 0.2 {}
C {cells/divn_s1aoi222.sym} 960 600 0 0 {name=xs2}
C {devices/lab_pin.sym} 900 560 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 900 580 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 900 600 0 0 {name=l54 lab=q2}
C {devices/lab_pin.sym} 900 620 0 0 {name=l55 lab=c2n}
C {devices/lab_pin.sym} 900 640 0 0 {name=l56 lab=q2b}
C {devices/lab_pin.sym} 900 660 0 0 {name=l57 lab=c2}
C {devices/lab_pin.sym} 900 680 0 0 {name=l58 lab=tc}
C {devices/lab_pin.sym} 900 700 0 0 {name=l59 lab=l2}
C {devices/lab_pin.sym} 900 720 0 0 {name=l60 lab=ck}
C {devices/lab_pin.sym} 900 740 0 0 {name=l61 lab=n2}
T {bit 2, toggle on c2 or reload} 920 530 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 1340 600 0 0 {name=xf2}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l64 lab=n2}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l65 lab=ck}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l66 lab=q2b}
T {bit 2} 1300 530 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 200 900 0 0 {name=xi2}
C {devices/lab_pin.sym} 140 860 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 140 880 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 140 900 0 0 {name=l69 lab=q2b}
C {devices/lab_pin.sym} 140 920 0 0 {name=l70 lab=q2}
T {bit 2} 160 830 0 0 0.2 0.2 {}
C {cells/divn_s1aoi223.sym} 580 900 0 0 {name=xs3}
C {devices/lab_pin.sym} 520 860 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 520 880 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 520 900 0 0 {name=l73 lab=q3}
C {devices/lab_pin.sym} 520 920 0 0 {name=l74 lab=c3n}
C {devices/lab_pin.sym} 520 940 0 0 {name=l75 lab=q3b}
C {devices/lab_pin.sym} 520 960 0 0 {name=l76 lab=c3}
C {devices/lab_pin.sym} 520 980 0 0 {name=l77 lab=tc}
C {devices/lab_pin.sym} 520 1000 0 0 {name=l78 lab=r2b}
C {devices/lab_pin.sym} 520 1020 0 0 {name=l79 lab=r1b}
C {devices/lab_pin.sym} 520 1040 0 0 {name=l80 lab=ck}
C {devices/lab_pin.sym} 520 1060 0 0 {name=l81 lab=n3}
T {bit 3, toggle on c3 or reload} 540 830 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 960 900 0 0 {name=xf3}
C {devices/lab_pin.sym} 900 860 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 900 880 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 900 900 0 0 {name=l84 lab=n3}
C {devices/lab_pin.sym} 900 920 0 0 {name=l85 lab=ck}
C {devices/lab_pin.sym} 900 940 0 0 {name=l86 lab=q3b}
T {bit 3} 920 830 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1340 900 0 0 {name=xi3}
C {devices/lab_pin.sym} 1280 860 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1280 880 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l89 lab=q3b}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l90 lab=q3}
T {bit 3} 1300 830 0 0 0.2 0.2 {}
T {carries and count 15} 60 1090 0 0 0.3 0.3 {}
C {cells/divn_nand2.sym} 200 1200 0 0 {name=xc2n}
C {devices/lab_pin.sym} 140 1160 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 140 1180 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l93 lab=q1}
C {devices/lab_pin.sym} 140 1220 0 0 {name=l94 lab=q0}
C {devices/lab_pin.sym} 140 1240 0 0 {name=l95 lab=c2n}
T {carry into bit 2} 160 1130 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 1200 0 0 {name=xc2}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l98 lab=c2n}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l99 lab=c2}
T {carry into bit 2} 540 1130 0 0 0.2 0.2 {}
C {cells/divn_nand3.sym} 960 1200 0 0 {name=xc3n}
C {devices/lab_pin.sym} 900 1160 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 900 1180 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 900 1200 0 0 {name=l102 lab=q2}
C {devices/lab_pin.sym} 900 1220 0 0 {name=l103 lab=q1}
C {devices/lab_pin.sym} 900 1240 0 0 {name=l104 lab=q0}
C {devices/lab_pin.sym} 900 1260 0 0 {name=l105 lab=c3n}
T {carry into bit 3} 920 1130 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1340 1200 0 0 {name=xc3}
C {devices/lab_pin.sym} 1280 1160 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1280 1180 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l108 lab=c3n}
C {devices/lab_pin.sym} 1280 1220 0 0 {name=l109 lab=c3}
T {carry into bit 3} 1300 1130 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 200 1500 0 0 {name=xhn}
C {devices/lab_pin.sym} 140 1460 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 140 1480 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 140 1500 0 0 {name=l112 lab=q3}
C {devices/lab_pin.sym} 140 1520 0 0 {name=l113 lab=q2}
C {devices/lab_pin.sym} 140 1540 0 0 {name=l114 lab=hn}
T {upper bits both high} 160 1430 0 0 0.2 0.2 {}
C {cells/divn_nor2.sym} 580 1500 0 0 {name=xtc}
C {devices/lab_pin.sym} 520 1460 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 520 1480 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l117 lab=c2n}
C {devices/lab_pin.sym} 520 1520 0 0 {name=l118 lab=hn}
C {devices/lab_pin.sym} 520 1540 0 0 {name=l119 lab=tc}
T {count 15} 540 1430 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 960 1500 0 0 {name=xtcn}
C {devices/lab_pin.sym} 900 1460 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 900 1480 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 900 1500 0 0 {name=l122 lab=tc}
C {devices/lab_pin.sym} 900 1520 0 0 {name=l123 lab=tcn}
T {count 15} 920 1430 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 1340 1500 0 0 {name=xl2}
C {devices/lab_pin.sym} 1280 1460 0 0 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1280 1480 0 0 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l126 lab=r2}
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l127 lab=r1}
C {devices/lab_pin.sym} 1280 1540 0 0 {name=l128 lab=r2b}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l129 lab=r1b}
C {devices/lab_pin.sym} 1280 1580 0 0 {name=l130 lab=l2}
T {reload bit 2 = r2 xor r1} 1300 1430 0 0 0.2 0.2 {}
T {fb, high from the reload up to count 12} 60 1690 0 0 0.3 0.3 {}
C {cells/divn_s1nor2.sym} 200 1800 0 0 {name=xsfb}
C {devices/lab_pin.sym} 140 1760 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 140 1780 0 0 {name=l132 lab=vss}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l133 lab=hn}
C {devices/lab_pin.sym} 140 1820 0 0 {name=l134 lab=c2}
C {devices/lab_pin.sym} 140 1840 0 0 {name=l135 lab=ck}
C {devices/lab_pin.sym} 140 1860 0 0 {name=l136 lab=nfb}
T {counts 12 to 14} 160 1730 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 580 1800 0 0 {name=xffb}
C {devices/lab_pin.sym} 520 1760 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l138 lab=vss}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l139 lab=nfb}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l140 lab=ck}
C {devices/lab_pin.sym} 520 1840 0 0 {name=l141 lab=fbb}
T {fb retimed} 540 1730 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 960 1800 0 0 {name=xfb}
C {devices/lab_pin.sym} 900 1760 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l144 lab=fbb}
C {devices/lab_pin.sym} 900 1820 0 0 {name=l145 lab=fb}
T {fb output} 920 1730 0 0 0.2 0.2 {}
T {load synchroniser and toggle detector} 60 1990 0 0 0.3 0.3 {}
C {cells/divn_s1inv.sym} 200 2100 0 0 {name=xss1}
C {devices/lab_pin.sym} 140 2060 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 140 2080 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 140 2100 0 0 {name=l148 lab=load}
C {devices/lab_pin.sym} 140 2120 0 0 {name=l149 lab=ck}
C {devices/lab_pin.sym} 140 2140 0 0 {name=l150 lab=ns1}
T {first stage} 160 2030 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 580 2100 0 0 {name=xfs1}
C {devices/lab_pin.sym} 520 2060 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 520 2080 0 0 {name=l152 lab=vss}
C {devices/lab_pin.sym} 520 2100 0 0 {name=l153 lab=ns1}
C {devices/lab_pin.sym} 520 2120 0 0 {name=l154 lab=ck}
C {devices/lab_pin.sym} 520 2140 0 0 {name=l155 lab=s1}
T {first stage, may go metastable} 540 2030 0 0 0.2 0.2 {}
C {cells/divn_s1inv.sym} 960 2100 0 0 {name=xss2}
C {devices/lab_pin.sym} 900 2060 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 900 2080 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 900 2100 0 0 {name=l158 lab=s1}
C {devices/lab_pin.sym} 900 2120 0 0 {name=l159 lab=ck}
C {devices/lab_pin.sym} 900 2140 0 0 {name=l160 lab=ns2}
T {second stage} 920 2030 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 1340 2100 0 0 {name=xfs2}
C {devices/lab_pin.sym} 1280 2060 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1280 2080 0 0 {name=l162 lab=vss}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l163 lab=ns2}
C {devices/lab_pin.sym} 1280 2120 0 0 {name=l164 lab=ck}
C {devices/lab_pin.sym} 1280 2140 0 0 {name=l165 lab=s2}
T {second stage} 1300 2030 0 0 0.2 0.2 {}
C {cells/divn_s1inv.sym} 200 2400 0 0 {name=xss3}
C {devices/lab_pin.sym} 140 2360 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 140 2380 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l168 lab=s2}
C {devices/lab_pin.sym} 140 2420 0 0 {name=l169 lab=ck}
C {devices/lab_pin.sym} 140 2440 0 0 {name=l170 lab=ns3}
T {previous value} 160 2330 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 580 2400 0 0 {name=xfs3}
C {devices/lab_pin.sym} 520 2360 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 520 2380 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l173 lab=ns3}
C {devices/lab_pin.sym} 520 2420 0 0 {name=l174 lab=ck}
C {devices/lab_pin.sym} 520 2440 0 0 {name=l175 lab=s3}
T {previous value, inverted} 540 2330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 960 2400 0 0 {name=xs2b}
C {devices/lab_pin.sym} 900 2360 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 900 2380 0 0 {name=l177 lab=vss}
C {devices/lab_pin.sym} 900 2400 0 0 {name=l178 lab=s2}
C {devices/lab_pin.sym} 900 2420 0 0 {name=l179 lab=s2b}
T {toggle detector} 920 2330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1340 2400 0 0 {name=xs3b}
C {devices/lab_pin.sym} 1280 2360 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 1280 2380 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l182 lab=s3}
C {devices/lab_pin.sym} 1280 2420 0 0 {name=l183 lab=s3b}
T {toggle detector} 1300 2330 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 200 2700 0 0 {name=xtogn}
C {devices/lab_pin.sym} 140 2660 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 140 2680 0 0 {name=l185 lab=vss}
C {devices/lab_pin.sym} 140 2700 0 0 {name=l186 lab=s2}
C {devices/lab_pin.sym} 140 2720 0 0 {name=l187 lab=s3}
C {devices/lab_pin.sym} 140 2740 0 0 {name=l188 lab=s2b}
C {devices/lab_pin.sym} 140 2760 0 0 {name=l189 lab=s3b}
C {devices/lab_pin.sym} 140 2780 0 0 {name=l190 lab=togn}
T {low for one cycle per load toggle} 160 2630 0 0 0.2 0.2 {}
T {armed flag, set by a toggle, cleared at count 15} 60 2890 0 0 0.3 0.3 {}
C {cells/divn_s1oai21.sym} 200 3000 0 0 {name=xsar}
C {devices/lab_pin.sym} 140 2960 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 140 2980 0 0 {name=l192 lab=vss}
C {devices/lab_pin.sym} 140 3000 0 0 {name=l193 lab=togn}
C {devices/lab_pin.sym} 140 3020 0 0 {name=l194 lab=armedn}
C {devices/lab_pin.sym} 140 3040 0 0 {name=l195 lab=tc}
C {devices/lab_pin.sym} 140 3060 0 0 {name=l196 lab=ck}
C {devices/lab_pin.sym} 140 3080 0 0 {name=l197 lab=nar}
T {set or hold} 160 2930 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 580 3000 0 0 {name=xfar}
C {devices/lab_pin.sym} 520 2960 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 520 2980 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 520 3000 0 0 {name=l200 lab=nar}
C {devices/lab_pin.sym} 520 3020 0 0 {name=l201 lab=ck}
C {devices/lab_pin.sym} 520 3040 0 0 {name=l202 lab=armed}
T {armed, low when idle} 540 2930 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 960 3000 0 0 {name=xarmedn}
C {devices/lab_pin.sym} 900 2960 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 900 2980 0 0 {name=l204 lab=vss}
C {devices/lab_pin.sym} 900 3000 0 0 {name=l205 lab=armed}
C {devices/lab_pin.sym} 900 3020 0 0 {name=l206 lab=armedn}
T {armed} 920 2930 0 0 0.2 0.2 {}
C {cells/divn_s1nor2.sym} 1340 3000 0 0 {name=xsen}
C {devices/lab_pin.sym} 1280 2960 0 0 {name=l207 lab=vdd}
C {devices/lab_pin.sym} 1280 2980 0 0 {name=l208 lab=vss}
C {devices/lab_pin.sym} 1280 3000 0 0 {name=l209 lab=armedn}
C {devices/lab_pin.sym} 1280 3020 0 0 {name=l210 lab=tcn}
C {devices/lab_pin.sym} 1280 3040 0 0 {name=l211 lab=ck}
C {devices/lab_pin.sym} 1280 3060 0 0 {name=l212 lab=nen}
T {copy at count 15 while armed} 1300 2930 0 0 0.2 0.2 {}
C {cells/divn_tspc.sym} 200 3300 0 0 {name=xfen}
C {devices/lab_pin.sym} 140 3260 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 140 3280 0 0 {name=l214 lab=vss}
C {devices/lab_pin.sym} 140 3300 0 0 {name=l215 lab=nen}
C {devices/lab_pin.sym} 140 3320 0 0 {name=l216 lab=ck}
C {devices/lab_pin.sym} 140 3340 0 0 {name=l217 lab=en}
T {band copy, one cycle after the reload edge} 160 3230 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 3300 0 0 {name=xenb}
C {devices/lab_pin.sym} 520 3260 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 520 3280 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 520 3300 0 0 {name=l220 lab=en}
C {devices/lab_pin.sym} 520 3320 0 0 {name=l221 lab=enb}
T {band copy} 540 3230 0 0 0.2 0.2 {}
T {ratio register, follows p while armed} 60 3490 0 0 0.3 0.3 {}
C {cells/divn_latch.sym} 200 3600 0 0 {name=xr2}
C {devices/lab_pin.sym} 140 3560 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 140 3580 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 140 3600 0 0 {name=l224 lab=p2}
C {devices/lab_pin.sym} 140 3620 0 0 {name=l225 lab=armed}
C {devices/lab_pin.sym} 140 3640 0 0 {name=l226 lab=armedn}
C {devices/lab_pin.sym} 140 3660 0 0 {name=l227 lab=r2b}
C {devices/lab_pin.sym} 140 3680 0 0 {name=l228 lab=r2}
T {ratio bit 2} 160 3530 0 0 0.2 0.2 {}
C {cells/divn_latch.sym} 580 3600 0 0 {name=xr1}
C {devices/lab_pin.sym} 520 3560 0 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 520 3580 0 0 {name=l230 lab=vss}
C {devices/lab_pin.sym} 520 3600 0 0 {name=l231 lab=p1}
C {devices/lab_pin.sym} 520 3620 0 0 {name=l232 lab=armed}
C {devices/lab_pin.sym} 520 3640 0 0 {name=l233 lab=armedn}
C {devices/lab_pin.sym} 520 3660 0 0 {name=l234 lab=r1b}
C {devices/lab_pin.sym} 520 3680 0 0 {name=l235 lab=r1}
T {ratio bit 1} 540 3530 0 0 0.2 0.2 {}
C {cells/divn_latch.sym} 960 3600 0 0 {name=xr0}
C {devices/lab_pin.sym} 900 3560 0 0 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 900 3580 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 900 3600 0 0 {name=l238 lab=p0}
C {devices/lab_pin.sym} 900 3620 0 0 {name=l239 lab=armed}
C {devices/lab_pin.sym} 900 3640 0 0 {name=l240 lab=armedn}
C {devices/lab_pin.sym} 900 3660 0 0 {name=l241 lab=r0b}
C {devices/lab_pin.sym} 900 3680 0 0 {name=l242 lab=r0}
T {ratio bit 0} 920 3530 0 0 0.2 0.2 {}
T {band register, copied in the cycle after the reload} 60 3790 0 0 0.3 0.3 {}
C {cells/divn_latch.sym} 200 3900 0 0 {name=xb3}
C {devices/lab_pin.sym} 140 3860 0 0 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 140 3880 0 0 {name=l244 lab=vss}
C {devices/lab_pin.sym} 140 3900 0 0 {name=l245 lab=bandin3}
C {devices/lab_pin.sym} 140 3920 0 0 {name=l246 lab=en}
C {devices/lab_pin.sym} 140 3940 0 0 {name=l247 lab=enb}
C {devices/lab_pin.sym} 140 3960 0 0 {name=l248 lab=bl3}
C {devices/lab_pin.sym} 140 3980 0 0 {name=l249 lab=band3}
T {band bit 3} 160 3830 0 0 0.2 0.2 {}
C {cells/divn_latch.sym} 580 3900 0 0 {name=xb2}
C {devices/lab_pin.sym} 520 3860 0 0 {name=l250 lab=vdd}
C {devices/lab_pin.sym} 520 3880 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 520 3900 0 0 {name=l252 lab=bandin2}
C {devices/lab_pin.sym} 520 3920 0 0 {name=l253 lab=en}
C {devices/lab_pin.sym} 520 3940 0 0 {name=l254 lab=enb}
C {devices/lab_pin.sym} 520 3960 0 0 {name=l255 lab=bl2}
C {devices/lab_pin.sym} 520 3980 0 0 {name=l256 lab=band2}
T {band bit 2} 540 3830 0 0 0.2 0.2 {}
C {cells/divn_latch.sym} 960 3900 0 0 {name=xb1}
C {devices/lab_pin.sym} 900 3860 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 900 3880 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 900 3900 0 0 {name=l259 lab=bandin1}
C {devices/lab_pin.sym} 900 3920 0 0 {name=l260 lab=en}
C {devices/lab_pin.sym} 900 3940 0 0 {name=l261 lab=enb}
C {devices/lab_pin.sym} 900 3960 0 0 {name=l262 lab=bl1}
C {devices/lab_pin.sym} 900 3980 0 0 {name=l263 lab=band1}
T {band bit 1} 920 3830 0 0 0.2 0.2 {}
C {cells/divn_latch.sym} 1340 3900 0 0 {name=xb0}
C {devices/lab_pin.sym} 1280 3860 0 0 {name=l264 lab=vdd}
C {devices/lab_pin.sym} 1280 3880 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1280 3900 0 0 {name=l266 lab=bandin0}
C {devices/lab_pin.sym} 1280 3920 0 0 {name=l267 lab=en}
C {devices/lab_pin.sym} 1280 3940 0 0 {name=l268 lab=enb}
C {devices/lab_pin.sym} 1280 3960 0 0 {name=l269 lab=bl0}
C {devices/lab_pin.sym} 1280 3980 0 0 {name=l270 lab=band0}
T {band bit 0} 1300 3830 0 0 0.2 0.2 {}
