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
C {cells/divn_inv.sym} 200 0 0 0 {name=xck1}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 140 0 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 140 20 0 0 {name=l4 lab=ckn0}
T {one gate load on div2} 160 -70 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 0 0 0 {name=xck2}
C {devices/lab_pin.sym} 520 -40 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 520 -20 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 520 0 0 0 {name=l7 lab=ckn0}
C {devices/lab_pin.sym} 520 20 0 0 {name=l8 lab=ck}
T {drives all 16 flops} 540 -70 0 0 0.2 0.2 {}
T {count register, 9 - p up to 15} 60 90 0 0 0.3 0.3 {}
C {cells/divn_dff.sym} 200 200 0 0 {name=xq0}
C {devices/lab_pin.sym} 140 160 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 140 180 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 140 200 0 0 {name=l11 lab=d0}
C {devices/lab_pin.sym} 140 220 0 0 {name=l12 lab=ck}
C {devices/lab_pin.sym} 140 240 0 0 {name=l13 lab=q0}
C {devices/lab_pin.sym} 140 260 0 0 {name=l14 lab=q0n}
T {count bit 0} 160 130 0 0 0.2 0.2 {}
C {cells/divn_dff.sym} 580 200 0 0 {name=xq1}
C {devices/lab_pin.sym} 520 160 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 520 180 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} 520 220 0 0 {name=l18 lab=ck}
C {devices/lab_pin.sym} 520 240 0 0 {name=l19 lab=q1}
C {devices/lab_pin.sym} 520 260 0 0 {name=l20 lab=q1n}
T {count bit 1} 540 130 0 0 0.2 0.2 {}
C {cells/divn_dff.sym} 960 200 0 0 {name=xq2}
C {devices/lab_pin.sym} 900 160 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 900 180 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 900 200 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 900 220 0 0 {name=l24 lab=ck}
C {devices/lab_pin.sym} 900 240 0 0 {name=l25 lab=q2}
C {devices/lab_pin.sym} 900 260 0 0 {name=l26 lab=q2n}
T {count bit 2} 920 130 0 0 0.2 0.2 {}
C {cells/divn_dff.sym} 1340 200 0 0 {name=xq3}
C {devices/lab_pin.sym} 1280 160 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1280 180 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l29 lab=d3}
C {devices/lab_pin.sym} 1280 220 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} 1280 240 0 0 {name=l31 lab=q3}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l32 lab=q3n}
T {count bit 3} 1300 130 0 0 0.2 0.2 {}
T {carries and terminal count} 60 290 0 0 0.3 0.3 {}
C {cells/divn_nand2.sym} 200 400 0 0 {name=xc2}
C {devices/lab_pin.sym} 140 360 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 140 380 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 140 400 0 0 {name=l35 lab=q1}
C {devices/lab_pin.sym} 140 420 0 0 {name=l36 lab=q0}
C {devices/lab_pin.sym} 140 440 0 0 {name=l37 lab=c2n}
T {carry into bit 2} 160 330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 400 0 0 {name=xc2i}
C {devices/lab_pin.sym} 520 360 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 520 380 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 400 0 0 {name=l40 lab=c2n}
C {devices/lab_pin.sym} 520 420 0 0 {name=l41 lab=c2}
T {carry into bit 2} 540 330 0 0 0.2 0.2 {}
C {cells/divn_nand3.sym} 960 400 0 0 {name=xc3}
C {devices/lab_pin.sym} 900 360 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 900 380 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 900 400 0 0 {name=l44 lab=q2}
C {devices/lab_pin.sym} 900 420 0 0 {name=l45 lab=q1}
C {devices/lab_pin.sym} 900 440 0 0 {name=l46 lab=q0}
C {devices/lab_pin.sym} 900 460 0 0 {name=l47 lab=c3n}
T {carry into bit 3} 920 330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1340 400 0 0 {name=xc3i}
C {devices/lab_pin.sym} 1280 360 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1280 380 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l50 lab=c3n}
C {devices/lab_pin.sym} 1280 420 0 0 {name=l51 lab=c3}
T {carry into bit 3} 1300 330 0 0 0.2 0.2 {}
C {cells/divn_nor2.sym} 1720 400 0 0 {name=xtc}
C {devices/lab_pin.sym} 1660 360 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 1660 380 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l54 lab=c3n}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l55 lab=q3n}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l56 lab=tc}
T {count 15} 1680 330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 2100 400 0 0 {name=xtci}
C {devices/lab_pin.sym} 2040 360 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2040 380 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 2040 400 0 0 {name=l59 lab=tc}
C {devices/lab_pin.sym} 2040 420 0 0 {name=l60 lab=tcn}
T {count 15} 2060 330 0 0 0.2 0.2 {}
T {next count, increment or reload at 15} 60 490 0 0 0.3 0.3 {}
C {cells/divn_nand2.sym} 200 600 0 0 {name=xt0}
C {devices/lab_pin.sym} 140 560 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 140 580 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 140 600 0 0 {name=l63 lab=tc}
C {devices/lab_pin.sym} 140 620 0 0 {name=l64 lab=pseln0}
C {devices/lab_pin.sym} 140 640 0 0 {name=l65 lab=t0n}
T {reload bit 0 = not p0} 160 530 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 580 600 0 0 {name=xd0}
C {devices/lab_pin.sym} 520 560 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 520 580 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 520 600 0 0 {name=l68 lab=q0}
C {devices/lab_pin.sym} 520 620 0 0 {name=l69 lab=t0n}
C {devices/lab_pin.sym} 520 640 0 0 {name=l70 lab=d0}
T {bit 0} 540 530 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 960 600 0 0 {name=xx1}
C {devices/lab_pin.sym} 900 560 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 900 580 0 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 900 600 0 0 {name=l73 lab=q1}
C {devices/lab_pin.sym} 900 620 0 0 {name=l74 lab=q0n}
C {devices/lab_pin.sym} 900 640 0 0 {name=l75 lab=q1n}
C {devices/lab_pin.sym} 900 660 0 0 {name=l76 lab=q0}
C {devices/lab_pin.sym} 900 680 0 0 {name=l77 lab=x1}
T {bit 1 toggle} 920 530 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 1340 600 0 0 {name=xt1}
C {devices/lab_pin.sym} 1280 560 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1280 580 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l80 lab=tc}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l81 lab=psel1}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l82 lab=t1n}
T {reload bit 1 = p1} 1300 530 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 1720 600 0 0 {name=xd1}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1660 580 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l85 lab=x1}
C {devices/lab_pin.sym} 1660 620 0 0 {name=l86 lab=t1n}
C {devices/lab_pin.sym} 1660 640 0 0 {name=l87 lab=d1}
T {bit 1} 1680 530 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 2100 600 0 0 {name=xx2}
C {devices/lab_pin.sym} 2040 560 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 2040 580 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2040 600 0 0 {name=l90 lab=q2}
C {devices/lab_pin.sym} 2040 620 0 0 {name=l91 lab=c2n}
C {devices/lab_pin.sym} 2040 640 0 0 {name=l92 lab=q2n}
C {devices/lab_pin.sym} 2040 660 0 0 {name=l93 lab=c2}
C {devices/lab_pin.sym} 2040 680 0 0 {name=l94 lab=x2}
T {bit 2 toggle} 2060 530 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 200 800 0 0 {name=xt2}
C {devices/lab_pin.sym} 140 760 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 140 780 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 140 800 0 0 {name=l97 lab=tc}
C {devices/lab_pin.sym} 140 820 0 0 {name=l98 lab=l2}
C {devices/lab_pin.sym} 140 840 0 0 {name=l99 lab=t2n}
T {reload bit 2} 160 730 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 580 800 0 0 {name=xd2}
C {devices/lab_pin.sym} 520 760 0 0 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 520 780 0 0 {name=l101 lab=vss}
C {devices/lab_pin.sym} 520 800 0 0 {name=l102 lab=x2}
C {devices/lab_pin.sym} 520 820 0 0 {name=l103 lab=t2n}
C {devices/lab_pin.sym} 520 840 0 0 {name=l104 lab=d2}
T {bit 2} 540 730 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 960 800 0 0 {name=xx3}
C {devices/lab_pin.sym} 900 760 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 900 780 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 900 800 0 0 {name=l107 lab=q3}
C {devices/lab_pin.sym} 900 820 0 0 {name=l108 lab=c3n}
C {devices/lab_pin.sym} 900 840 0 0 {name=l109 lab=q3n}
C {devices/lab_pin.sym} 900 860 0 0 {name=l110 lab=c3}
C {devices/lab_pin.sym} 900 880 0 0 {name=l111 lab=x3}
T {bit 3 toggle} 920 730 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 1340 800 0 0 {name=xt3}
C {devices/lab_pin.sym} 1280 760 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1280 780 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l114 lab=tc}
C {devices/lab_pin.sym} 1280 820 0 0 {name=l115 lab=l3}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l116 lab=t3n}
T {reload bit 3} 1300 730 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 1720 800 0 0 {name=xd3}
C {devices/lab_pin.sym} 1660 760 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l119 lab=x3}
C {devices/lab_pin.sym} 1660 820 0 0 {name=l120 lab=t3n}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l121 lab=d3}
T {bit 3} 1680 730 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 2100 800 0 0 {name=xl2}
C {devices/lab_pin.sym} 2040 760 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 2040 780 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2040 800 0 0 {name=l124 lab=psel2}
C {devices/lab_pin.sym} 2040 820 0 0 {name=l125 lab=psel1}
C {devices/lab_pin.sym} 2040 840 0 0 {name=l126 lab=pseln2}
C {devices/lab_pin.sym} 2040 860 0 0 {name=l127 lab=pseln1}
C {devices/lab_pin.sym} 2040 880 0 0 {name=l128 lab=l2}
T {reload bit 2 = p2 xor p1} 2060 730 0 0 0.2 0.2 {}
C {cells/divn_nor2.sym} 200 1000 0 0 {name=xl3}
C {devices/lab_pin.sym} 140 960 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 140 980 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 140 1000 0 0 {name=l131 lab=psel2}
C {devices/lab_pin.sym} 140 1020 0 0 {name=l132 lab=psel1}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l133 lab=l3}
T {reload bit 3 = p below 2} 160 930 0 0 0.2 0.2 {}
T {fb, high from the reload to count 12} 60 1090 0 0 0.3 0.3 {}
C {cells/divn_nand3.sym} 200 1200 0 0 {name=xfd}
C {devices/lab_pin.sym} 140 1160 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 140 1180 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 140 1200 0 0 {name=l136 lab=q3}
C {devices/lab_pin.sym} 140 1220 0 0 {name=l137 lab=q2}
C {devices/lab_pin.sym} 140 1240 0 0 {name=l138 lab=c2n}
C {devices/lab_pin.sym} 140 1260 0 0 {name=l139 lab=fbd}
T {low for counts 12 to 14} 160 1130 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 580 1200 0 0 {name=xfb}
C {devices/lab_pin.sym} 520 1160 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 520 1180 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l142 lab=fbd}
C {devices/lab_pin.sym} 520 1220 0 0 {name=l143 lab=ck}
C {devices/lab_pin.sym} 520 1240 0 0 {name=l144 lab=fb}
T {retimed fb edge at the reload} 540 1130 0 0 0.2 0.2 {}
T {load synchroniser and toggle detector} 60 1290 0 0 0.3 0.3 {}
C {cells/divn_dffq.sym} 200 1400 0 0 {name=xs1}
C {devices/lab_pin.sym} 140 1360 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 140 1380 0 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 140 1400 0 0 {name=l147 lab=load}
C {devices/lab_pin.sym} 140 1420 0 0 {name=l148 lab=ck}
C {devices/lab_pin.sym} 140 1440 0 0 {name=l149 lab=s1}
T {first stage, may go metastable} 160 1330 0 0 0.2 0.2 {}
C {cells/divn_dff.sym} 580 1400 0 0 {name=xs2}
C {devices/lab_pin.sym} 520 1360 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 520 1380 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 520 1400 0 0 {name=l152 lab=s1}
C {devices/lab_pin.sym} 520 1420 0 0 {name=l153 lab=ck}
C {devices/lab_pin.sym} 520 1440 0 0 {name=l154 lab=s2}
C {devices/lab_pin.sym} 520 1460 0 0 {name=l155 lab=s2n}
T {second stage} 540 1330 0 0 0.2 0.2 {}
C {cells/divn_dff.sym} 960 1400 0 0 {name=xs3}
C {devices/lab_pin.sym} 900 1360 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 900 1380 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 900 1400 0 0 {name=l158 lab=s2}
C {devices/lab_pin.sym} 900 1420 0 0 {name=l159 lab=ck}
C {devices/lab_pin.sym} 900 1440 0 0 {name=l160 lab=s3}
C {devices/lab_pin.sym} 900 1460 0 0 {name=l161 lab=s3n}
T {previous value} 920 1330 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 1340 1400 0 0 {name=xtg}
C {devices/lab_pin.sym} 1280 1360 0 0 {name=l162 lab=vdd}
C {devices/lab_pin.sym} 1280 1380 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l164 lab=s2}
C {devices/lab_pin.sym} 1280 1420 0 0 {name=l165 lab=s3}
C {devices/lab_pin.sym} 1280 1440 0 0 {name=l166 lab=s2n}
C {devices/lab_pin.sym} 1280 1460 0 0 {name=l167 lab=s3n}
C {devices/lab_pin.sym} 1280 1480 0 0 {name=l168 lab=tog}
T {one cycle per load toggle} 1300 1330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1720 1400 0 0 {name=xtgi}
C {devices/lab_pin.sym} 1660 1360 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 1660 1380 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l171 lab=tog}
C {devices/lab_pin.sym} 1660 1420 0 0 {name=l172 lab=togn}
T {one cycle per load toggle} 1680 1330 0 0 0.2 0.2 {}
T {armed flag, set by a toggle, cleared at 15} 60 1490 0 0 0.3 0.3 {}
C {cells/divn_nand2.sym} 200 1600 0 0 {name=xah}
C {devices/lab_pin.sym} 140 1560 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 140 1580 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 140 1600 0 0 {name=l175 lab=armed}
C {devices/lab_pin.sym} 140 1620 0 0 {name=l176 lab=tcn}
C {devices/lab_pin.sym} 140 1640 0 0 {name=l177 lab=hold}
T {hold until count 15} 160 1530 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 580 1600 0 0 {name=xad}
C {devices/lab_pin.sym} 520 1560 0 0 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 520 1580 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 520 1600 0 0 {name=l180 lab=togn}
C {devices/lab_pin.sym} 520 1620 0 0 {name=l181 lab=hold}
C {devices/lab_pin.sym} 520 1640 0 0 {name=l182 lab=armd}
T {set or hold} 540 1530 0 0 0.2 0.2 {}
C {cells/divn_dff.sym} 960 1600 0 0 {name=xar}
C {devices/lab_pin.sym} 900 1560 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 900 1580 0 0 {name=l184 lab=vss}
C {devices/lab_pin.sym} 900 1600 0 0 {name=l185 lab=armd}
C {devices/lab_pin.sym} 900 1620 0 0 {name=l186 lab=ck}
C {devices/lab_pin.sym} 900 1640 0 0 {name=l187 lab=armed}
C {devices/lab_pin.sym} 900 1660 0 0 {name=l188 lab=armedn}
T {armed flag} 920 1530 0 0 0.2 0.2 {}
C {cells/divn_nand2.sym} 1340 1600 0 0 {name=xen}
C {devices/lab_pin.sym} 1280 1560 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1280 1580 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l191 lab=armed}
C {devices/lab_pin.sym} 1280 1620 0 0 {name=l192 lab=tc}
C {devices/lab_pin.sym} 1280 1640 0 0 {name=l193 lab=enn}
T {copy enable at count 15} 1300 1530 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1720 1600 0 0 {name=xeni}
C {devices/lab_pin.sym} 1660 1560 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1660 1580 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l196 lab=enn}
C {devices/lab_pin.sym} 1660 1620 0 0 {name=l197 lab=en}
T {copy enable at count 15} 1680 1530 0 0 0.2 0.2 {}
T {ratio register} 60 1690 0 0 0.3 0.3 {}
C {cells/divn_aoi22.sym} 200 1800 0 0 {name=xrm2}
C {devices/lab_pin.sym} 140 1760 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 140 1780 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 140 1800 0 0 {name=l200 lab=en}
C {devices/lab_pin.sym} 140 1820 0 0 {name=l201 lab=p2}
C {devices/lab_pin.sym} 140 1840 0 0 {name=l202 lab=enn}
C {devices/lab_pin.sym} 140 1860 0 0 {name=l203 lab=r2}
C {devices/lab_pin.sym} 140 1880 0 0 {name=l204 lab=rmn2}
T {copy p2 or hold} 160 1730 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 1800 0 0 {name=xrmi2}
C {devices/lab_pin.sym} 520 1760 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 520 1780 0 0 {name=l206 lab=vss}
C {devices/lab_pin.sym} 520 1800 0 0 {name=l207 lab=rmn2}
C {devices/lab_pin.sym} 520 1820 0 0 {name=l208 lab=rd2}
T {copy p2 or hold} 540 1730 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 960 1800 0 0 {name=xr2}
C {devices/lab_pin.sym} 900 1760 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 900 1780 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 900 1800 0 0 {name=l211 lab=rd2}
C {devices/lab_pin.sym} 900 1820 0 0 {name=l212 lab=ck}
C {devices/lab_pin.sym} 900 1840 0 0 {name=l213 lab=r2}
T {static, holds with any clock} 920 1730 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 1340 1800 0 0 {name=xrm1}
C {devices/lab_pin.sym} 1280 1760 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 1280 1780 0 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l216 lab=en}
C {devices/lab_pin.sym} 1280 1820 0 0 {name=l217 lab=p1}
C {devices/lab_pin.sym} 1280 1840 0 0 {name=l218 lab=enn}
C {devices/lab_pin.sym} 1280 1860 0 0 {name=l219 lab=r1}
C {devices/lab_pin.sym} 1280 1880 0 0 {name=l220 lab=rmn1}
T {copy p1 or hold} 1300 1730 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1720 1800 0 0 {name=xrmi1}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1660 1780 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l223 lab=rmn1}
C {devices/lab_pin.sym} 1660 1820 0 0 {name=l224 lab=rd1}
T {copy p1 or hold} 1680 1730 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 2100 1800 0 0 {name=xr1}
C {devices/lab_pin.sym} 2040 1760 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 2040 1780 0 0 {name=l226 lab=vss}
C {devices/lab_pin.sym} 2040 1800 0 0 {name=l227 lab=rd1}
C {devices/lab_pin.sym} 2040 1820 0 0 {name=l228 lab=ck}
C {devices/lab_pin.sym} 2040 1840 0 0 {name=l229 lab=r1}
T {static, holds with any clock} 2060 1730 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 200 2000 0 0 {name=xrm0}
C {devices/lab_pin.sym} 140 1960 0 0 {name=l230 lab=vdd}
C {devices/lab_pin.sym} 140 1980 0 0 {name=l231 lab=vss}
C {devices/lab_pin.sym} 140 2000 0 0 {name=l232 lab=en}
C {devices/lab_pin.sym} 140 2020 0 0 {name=l233 lab=p0}
C {devices/lab_pin.sym} 140 2040 0 0 {name=l234 lab=enn}
C {devices/lab_pin.sym} 140 2060 0 0 {name=l235 lab=r0}
C {devices/lab_pin.sym} 140 2080 0 0 {name=l236 lab=rmn0}
T {copy p0 or hold} 160 1930 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 2000 0 0 {name=xrmi0}
C {devices/lab_pin.sym} 520 1960 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 520 1980 0 0 {name=l238 lab=vss}
C {devices/lab_pin.sym} 520 2000 0 0 {name=l239 lab=rmn0}
C {devices/lab_pin.sym} 520 2020 0 0 {name=l240 lab=rd0}
T {copy p0 or hold} 540 1930 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 960 2000 0 0 {name=xr0}
C {devices/lab_pin.sym} 900 1960 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 900 1980 0 0 {name=l242 lab=vss}
C {devices/lab_pin.sym} 900 2000 0 0 {name=l243 lab=rd0}
C {devices/lab_pin.sym} 900 2020 0 0 {name=l244 lab=ck}
C {devices/lab_pin.sym} 900 2040 0 0 {name=l245 lab=r0}
T {static, holds with any clock} 920 1930 0 0 0.2 0.2 {}
T {band register} 60 2090 0 0 0.3 0.3 {}
C {cells/divn_aoi22.sym} 200 2200 0 0 {name=xbm3}
C {devices/lab_pin.sym} 140 2160 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 140 2180 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 140 2200 0 0 {name=l248 lab=en}
C {devices/lab_pin.sym} 140 2220 0 0 {name=l249 lab=bandin3}
C {devices/lab_pin.sym} 140 2240 0 0 {name=l250 lab=enn}
C {devices/lab_pin.sym} 140 2260 0 0 {name=l251 lab=band3}
C {devices/lab_pin.sym} 140 2280 0 0 {name=l252 lab=bmn3}
T {copy bandin3 or hold} 160 2130 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 2200 0 0 {name=xbmi3}
C {devices/lab_pin.sym} 520 2160 0 0 {name=l253 lab=vdd}
C {devices/lab_pin.sym} 520 2180 0 0 {name=l254 lab=vss}
C {devices/lab_pin.sym} 520 2200 0 0 {name=l255 lab=bmn3}
C {devices/lab_pin.sym} 520 2220 0 0 {name=l256 lab=bd3}
T {copy bandin3 or hold} 540 2130 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 960 2200 0 0 {name=xb3}
C {devices/lab_pin.sym} 900 2160 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 900 2180 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} 900 2200 0 0 {name=l259 lab=bd3}
C {devices/lab_pin.sym} 900 2220 0 0 {name=l260 lab=ck}
C {devices/lab_pin.sym} 900 2240 0 0 {name=l261 lab=band3}
T {static, drives the band input} 920 2130 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 1340 2200 0 0 {name=xbm2}
C {devices/lab_pin.sym} 1280 2160 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 1280 2180 0 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l264 lab=en}
C {devices/lab_pin.sym} 1280 2220 0 0 {name=l265 lab=bandin2}
C {devices/lab_pin.sym} 1280 2240 0 0 {name=l266 lab=enn}
C {devices/lab_pin.sym} 1280 2260 0 0 {name=l267 lab=band2}
C {devices/lab_pin.sym} 1280 2280 0 0 {name=l268 lab=bmn2}
T {copy bandin2 or hold} 1300 2130 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1720 2200 0 0 {name=xbmi2}
C {devices/lab_pin.sym} 1660 2160 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1660 2180 0 0 {name=l270 lab=vss}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l271 lab=bmn2}
C {devices/lab_pin.sym} 1660 2220 0 0 {name=l272 lab=bd2}
T {copy bandin2 or hold} 1680 2130 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 2100 2200 0 0 {name=xb2}
C {devices/lab_pin.sym} 2040 2160 0 0 {name=l273 lab=vdd}
C {devices/lab_pin.sym} 2040 2180 0 0 {name=l274 lab=vss}
C {devices/lab_pin.sym} 2040 2200 0 0 {name=l275 lab=bd2}
C {devices/lab_pin.sym} 2040 2220 0 0 {name=l276 lab=ck}
C {devices/lab_pin.sym} 2040 2240 0 0 {name=l277 lab=band2}
T {static, drives the band input} 2060 2130 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 200 2400 0 0 {name=xbm1}
C {devices/lab_pin.sym} 140 2360 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 140 2380 0 0 {name=l279 lab=vss}
C {devices/lab_pin.sym} 140 2400 0 0 {name=l280 lab=en}
C {devices/lab_pin.sym} 140 2420 0 0 {name=l281 lab=bandin1}
C {devices/lab_pin.sym} 140 2440 0 0 {name=l282 lab=enn}
C {devices/lab_pin.sym} 140 2460 0 0 {name=l283 lab=band1}
C {devices/lab_pin.sym} 140 2480 0 0 {name=l284 lab=bmn1}
T {copy bandin1 or hold} 160 2330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 2400 0 0 {name=xbmi1}
C {devices/lab_pin.sym} 520 2360 0 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 520 2380 0 0 {name=l286 lab=vss}
C {devices/lab_pin.sym} 520 2400 0 0 {name=l287 lab=bmn1}
C {devices/lab_pin.sym} 520 2420 0 0 {name=l288 lab=bd1}
T {copy bandin1 or hold} 540 2330 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 960 2400 0 0 {name=xb1}
C {devices/lab_pin.sym} 900 2360 0 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 900 2380 0 0 {name=l290 lab=vss}
C {devices/lab_pin.sym} 900 2400 0 0 {name=l291 lab=bd1}
C {devices/lab_pin.sym} 900 2420 0 0 {name=l292 lab=ck}
C {devices/lab_pin.sym} 900 2440 0 0 {name=l293 lab=band1}
T {static, drives the band input} 920 2330 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 1340 2400 0 0 {name=xbm0}
C {devices/lab_pin.sym} 1280 2360 0 0 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 1280 2380 0 0 {name=l295 lab=vss}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l296 lab=en}
C {devices/lab_pin.sym} 1280 2420 0 0 {name=l297 lab=bandin0}
C {devices/lab_pin.sym} 1280 2440 0 0 {name=l298 lab=enn}
C {devices/lab_pin.sym} 1280 2460 0 0 {name=l299 lab=band0}
C {devices/lab_pin.sym} 1280 2480 0 0 {name=l300 lab=bmn0}
T {copy bandin0 or hold} 1300 2330 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1720 2400 0 0 {name=xbmi0}
C {devices/lab_pin.sym} 1660 2360 0 0 {name=l301 lab=vdd}
C {devices/lab_pin.sym} 1660 2380 0 0 {name=l302 lab=vss}
C {devices/lab_pin.sym} 1660 2400 0 0 {name=l303 lab=bmn0}
C {devices/lab_pin.sym} 1660 2420 0 0 {name=l304 lab=bd0}
T {copy bandin0 or hold} 1680 2330 0 0 0.2 0.2 {}
C {cells/divn_dffq.sym} 2100 2400 0 0 {name=xb0}
C {devices/lab_pin.sym} 2040 2360 0 0 {name=l305 lab=vdd}
C {devices/lab_pin.sym} 2040 2380 0 0 {name=l306 lab=vss}
C {devices/lab_pin.sym} 2040 2400 0 0 {name=l307 lab=bd0}
C {devices/lab_pin.sym} 2040 2420 0 0 {name=l308 lab=ck}
C {devices/lab_pin.sym} 2040 2440 0 0 {name=l309 lab=band0}
T {static, drives the band input} 2060 2330 0 0 0.2 0.2 {}
T {reload source, pending p while armed} 60 2490 0 0 0.3 0.3 {}
C {cells/divn_aoi22.sym} 200 2600 0 0 {name=xps2}
C {devices/lab_pin.sym} 140 2560 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 140 2580 0 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 140 2600 0 0 {name=l312 lab=armed}
C {devices/lab_pin.sym} 140 2620 0 0 {name=l313 lab=p2}
C {devices/lab_pin.sym} 140 2640 0 0 {name=l314 lab=armedn}
C {devices/lab_pin.sym} 140 2660 0 0 {name=l315 lab=r2}
C {devices/lab_pin.sym} 140 2680 0 0 {name=l316 lab=pseln2}
T {p2 while armed, else ratio} 160 2530 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 580 2600 0 0 {name=xpsi2}
C {devices/lab_pin.sym} 520 2560 0 0 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 520 2580 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 520 2600 0 0 {name=l319 lab=pseln2}
C {devices/lab_pin.sym} 520 2620 0 0 {name=l320 lab=psel2}
T {p2 while armed, else ratio} 540 2530 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 960 2600 0 0 {name=xps1}
C {devices/lab_pin.sym} 900 2560 0 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 900 2580 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 900 2600 0 0 {name=l323 lab=armed}
C {devices/lab_pin.sym} 900 2620 0 0 {name=l324 lab=p1}
C {devices/lab_pin.sym} 900 2640 0 0 {name=l325 lab=armedn}
C {devices/lab_pin.sym} 900 2660 0 0 {name=l326 lab=r1}
C {devices/lab_pin.sym} 900 2680 0 0 {name=l327 lab=pseln1}
T {p1 while armed, else ratio} 920 2530 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 1340 2600 0 0 {name=xpsi1}
C {devices/lab_pin.sym} 1280 2560 0 0 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 1280 2580 0 0 {name=l329 lab=vss}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=l330 lab=pseln1}
C {devices/lab_pin.sym} 1280 2620 0 0 {name=l331 lab=psel1}
T {p1 while armed, else ratio} 1300 2530 0 0 0.2 0.2 {}
C {cells/divn_aoi22.sym} 1720 2600 0 0 {name=xps0}
C {devices/lab_pin.sym} 1660 2560 0 0 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 1660 2580 0 0 {name=l333 lab=vss}
C {devices/lab_pin.sym} 1660 2600 0 0 {name=l334 lab=armed}
C {devices/lab_pin.sym} 1660 2620 0 0 {name=l335 lab=p0}
C {devices/lab_pin.sym} 1660 2640 0 0 {name=l336 lab=armedn}
C {devices/lab_pin.sym} 1660 2660 0 0 {name=l337 lab=r0}
C {devices/lab_pin.sym} 1660 2680 0 0 {name=l338 lab=pseln0}
T {p0 while armed, else ratio} 1680 2530 0 0 0.2 0.2 {}
C {cells/divn_inv.sym} 2100 2600 0 0 {name=xpsi0}
C {devices/lab_pin.sym} 2040 2560 0 0 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 2040 2580 0 0 {name=l340 lab=vss}
C {devices/lab_pin.sym} 2040 2600 0 0 {name=l341 lab=pseln0}
C {devices/lab_pin.sym} 2040 2620 0 0 {name=l342 lab=psel0}
T {p0 while armed, else ratio} 2060 2530 0 0 0.2 0.2 {}
