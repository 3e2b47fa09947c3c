v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
buf.sch  --  gated output clock buffer
------------------------------------------------------------} 0 -640 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=clk_en}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=clk}
T {Clock chain, about FO4 from 2 fins into 20 fF} 0 -80 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 0 0 0 0 {name=M1 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1 fin: small load on the oscillator} 60 -10 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 0 120 0 0 {name=M2 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 90 0 0 {name=l5 lab=x1}
C {devices/lab_pin.sym} -20 120 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 150 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 120 0 0 {name=l8 lab=vss}
T {1 fin: small load on the oscillator} 60 110 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 0 0 0 {name=M3 model=pmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 440 30 0 0 {name=l9 lab=x2}
C {devices/lab_pin.sym} 400 0 0 0 {name=l10 lab=x1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 440 0 0 0 {name=l12 lab=vdd}
T {4 fins: drives the gate and the flop clock} 480 -10 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 420 120 0 0 {name=M4 model=nmos_lvt l=20n nfin=4}
C {devices/lab_pin.sym} 440 90 0 0 {name=l13 lab=x2}
C {devices/lab_pin.sym} 400 120 0 0 {name=l14 lab=x1}
C {devices/lab_pin.sym} 440 150 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 440 120 0 0 {name=l16 lab=vss}
T {4 fins: drives the gate and the flop clock} 480 110 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 840 0 0 0 {name=M5 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 860 30 0 0 {name=l17 lab=x3}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=x2}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 0 {name=l20 lab=vdd}
T {10 fins: gate pull-up, balances the stack} 900 -10 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1260 0 0 0 {name=M6 model=pmos_lvt l=20n nfin=10}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l21 lab=x3}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l22 lab=enable}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l24 lab=vdd}
T {10 fins: matches the clock pull-up} 1320 -10 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 120 0 0 {name=M7 model=nmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 860 90 0 0 {name=l25 lab=x3}
C {devices/lab_pin.sym} 820 120 0 0 {name=l26 lab=x2}
C {devices/lab_pin.sym} 860 150 0 0 {name=l27 lab=stack}
C {devices/lab_pin.sym} 860 120 0 0 {name=l28 lab=vss}
T {14 fins: two in series, clock input on top} 900 110 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 240 0 0 {name=M8 model=nmos_lvt l=20n nfin=14}
C {devices/lab_pin.sym} 860 210 0 0 {name=l29 lab=stack}
C {devices/lab_pin.sym} 820 240 0 0 {name=l30 lab=enable}
C {devices/lab_pin.sym} 860 270 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 860 240 0 0 {name=l32 lab=vss}
T {14 fins: two in series, static enable} 900 230 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1680 0 0 0 {name=M9 model=pmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l33 lab=clk}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l34 lab=x3}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l36 lab=vdd}
T {32 fins: drives 20 fF at about FO5} 1740 -10 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1680 120 0 0 {name=M10 model=nmos_lvt l=20n nfin=32}
C {devices/lab_pin.sym} 1700 90 0 0 {name=l37 lab=clk}
C {devices/lab_pin.sym} 1660 120 0 0 {name=l38 lab=x3}
C {devices/lab_pin.sym} 1700 150 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1700 120 0 0 {name=l40 lab=vss}
T {32 fins: drives 20 fF at about FO5} 1740 110 0 0 0.15 0.15 {}
T {Local clock inverse} 0 320 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 0 400 0 0 {name=M11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 430 0 0 {name=l41 lab=x2b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=x2}
C {devices/lab_pin.sym} 20 370 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l44 lab=vdd}
T {1 fin: local clock inverse, up 7 ps or more before the first flop output moves} 60 390 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 0 520 0 0 {name=M12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l45 lab=x2b}
C {devices/lab_pin.sym} -20 520 0 0 {name=l46 lab=x2}
C {devices/lab_pin.sym} 20 550 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 520 0 0 {name=l48 lab=vss}
T {1 fin: local clock inverse, up 7 ps or more before the first flop output moves} 60 510 0 0 0.15 0.15 {}
T {Sampling flop, takes clk_en as x2 falls} 0 720 0 0 0.3 0.3 {}
T {In lock clk_en reaches this flop at a fixed phase to the oscillator, so it can settle late at every toggle. Its output has a whole period to settle before the retiming flop takes it.} 0 750 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 420 800 0 0 {name=M13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 770 0 0 {name=l49 lab=master1}
C {devices/lab_pin.sym} 400 800 0 0 {name=l50 lab=x2}
C {devices/lab_pin.sym} 440 830 0 0 {name=l51 lab=clk_en}
C {devices/lab_pin.sym} 440 800 0 0 {name=l52 lab=vss}
T {1 fin: master input, open while x2 is high} 480 790 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 920 0 0 {name=M14 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 950 0 0 {name=l53 lab=master1}
C {devices/lab_pin.sym} 400 920 0 0 {name=l54 lab=x2b}
C {devices/lab_pin.sym} 440 890 0 0 {name=l55 lab=clk_en}
C {devices/lab_pin.sym} 440 920 0 0 {name=l56 lab=vdd}
T {1 fin: master input, open while x2 is high} 480 910 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 840 800 0 0 {name=M15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 830 0 0 {name=l57 lab=masterb1}
C {devices/lab_pin.sym} 820 800 0 0 {name=l58 lab=master1}
C {devices/lab_pin.sym} 860 770 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 860 800 0 0 {name=l60 lab=vdd}
T {1 fin: master storage} 900 790 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 920 0 0 {name=M16 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 890 0 0 {name=l61 lab=masterb1}
C {devices/lab_pin.sym} 820 920 0 0 {name=l62 lab=master1}
C {devices/lab_pin.sym} 860 950 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 860 920 0 0 {name=l64 lab=vss}
T {1 fin: master storage} 900 910 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1260 800 0 0 {name=M17 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 830 0 0 {name=l65 lab=masterf1}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l66 lab=masterb1}
C {devices/lab_pin.sym} 1280 770 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l68 lab=vdd}
T {1 fin: weak master keeper} 1320 790 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1260 920 0 0 {name=M18 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 890 0 0 {name=l69 lab=masterf1}
C {devices/lab_pin.sym} 1240 920 0 0 {name=l70 lab=masterb1}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1280 920 0 0 {name=l72 lab=vss}
T {1 fin: weak master keeper} 1320 910 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1680 800 0 0 {name=M19 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 770 0 0 {name=l73 lab=master1}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l74 lab=x2b}
C {devices/lab_pin.sym} 1700 830 0 0 {name=l75 lab=masterf1}
C {devices/lab_pin.sym} 1700 800 0 0 {name=l76 lab=vss}
T {1 fin: keeper closes while x2 is low} 1740 790 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1680 920 0 0 {name=M20 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 950 0 0 {name=l77 lab=master1}
C {devices/lab_pin.sym} 1660 920 0 0 {name=l78 lab=x2}
C {devices/lab_pin.sym} 1700 890 0 0 {name=l79 lab=masterf1}
C {devices/lab_pin.sym} 1700 920 0 0 {name=l80 lab=vdd}
T {1 fin: keeper closes while x2 is low} 1740 910 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 420 1160 0 0 {name=M21 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l81 lab=slave1}
C {devices/lab_pin.sym} 400 1160 0 0 {name=l82 lab=x2b}
C {devices/lab_pin.sym} 440 1190 0 0 {name=l83 lab=masterb1}
C {devices/lab_pin.sym} 440 1160 0 0 {name=l84 lab=vss}
T {1 fin: slave input, open while x2 is low} 480 1150 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 1280 0 0 {name=M22 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1310 0 0 {name=l85 lab=slave1}
C {devices/lab_pin.sym} 400 1280 0 0 {name=l86 lab=x2}
C {devices/lab_pin.sym} 440 1250 0 0 {name=l87 lab=masterb1}
C {devices/lab_pin.sym} 440 1280 0 0 {name=l88 lab=vdd}
T {1 fin: slave input, open while x2 is low} 480 1270 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 840 1160 0 0 {name=M23 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1190 0 0 {name=l89 lab=sampled}
C {devices/lab_pin.sym} 820 1160 0 0 {name=l90 lab=slave1}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 860 1160 0 0 {name=l92 lab=vdd}
T {1 fin: drives the second master only} 900 1150 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 1280 0 0 {name=M24 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1250 0 0 {name=l93 lab=sampled}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l94 lab=slave1}
C {devices/lab_pin.sym} 860 1310 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 860 1280 0 0 {name=l96 lab=vss}
T {1 fin: drives the second master only} 900 1270 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1260 1160 0 0 {name=M25 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1190 0 0 {name=l97 lab=slavef1}
C {devices/lab_pin.sym} 1240 1160 0 0 {name=l98 lab=sampled}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1280 1160 0 0 {name=l100 lab=vdd}
T {1 fin: weak slave keeper} 1320 1150 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1260 1280 0 0 {name=M26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1250 0 0 {name=l101 lab=slavef1}
C {devices/lab_pin.sym} 1240 1280 0 0 {name=l102 lab=sampled}
C {devices/lab_pin.sym} 1280 1310 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1280 1280 0 0 {name=l104 lab=vss}
T {1 fin: weak slave keeper} 1320 1270 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1680 1160 0 0 {name=M27 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l105 lab=slave1}
C {devices/lab_pin.sym} 1660 1160 0 0 {name=l106 lab=x2}
C {devices/lab_pin.sym} 1700 1190 0 0 {name=l107 lab=slavef1}
C {devices/lab_pin.sym} 1700 1160 0 0 {name=l108 lab=vss}
T {1 fin: keeper closes while x2 is high} 1740 1150 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1680 1280 0 0 {name=M28 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1310 0 0 {name=l109 lab=slave1}
C {devices/lab_pin.sym} 1660 1280 0 0 {name=l110 lab=x2b}
C {devices/lab_pin.sym} 1700 1250 0 0 {name=l111 lab=slavef1}
C {devices/lab_pin.sym} 1700 1280 0 0 {name=l112 lab=vdd}
T {1 fin: keeper closes while x2 is high} 1740 1270 0 0 0.15 0.15 {}
T {Retiming flop, updates enable just after x2 falls} 0 1440 0 0 0.3 0.3 {}
C {devices/nfet_lvt.sym} 420 1520 0 0 {name=M29 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1490 0 0 {name=l113 lab=master2}
C {devices/lab_pin.sym} 400 1520 0 0 {name=l114 lab=x2}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l115 lab=sampled}
C {devices/lab_pin.sym} 440 1520 0 0 {name=l116 lab=vss}
T {1 fin: master input, open while x2 is high} 480 1510 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 1640 0 0 {name=M30 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1670 0 0 {name=l117 lab=master2}
C {devices/lab_pin.sym} 400 1640 0 0 {name=l118 lab=x2b}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l119 lab=sampled}
C {devices/lab_pin.sym} 440 1640 0 0 {name=l120 lab=vdd}
T {1 fin: master input, open while x2 is high} 480 1630 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 840 1520 0 0 {name=M31 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1550 0 0 {name=l121 lab=masterb2}
C {devices/lab_pin.sym} 820 1520 0 0 {name=l122 lab=master2}
C {devices/lab_pin.sym} 860 1490 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 860 1520 0 0 {name=l124 lab=vdd}
T {1 fin: master storage} 900 1510 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 1640 0 0 {name=M32 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 1610 0 0 {name=l125 lab=masterb2}
C {devices/lab_pin.sym} 820 1640 0 0 {name=l126 lab=master2}
C {devices/lab_pin.sym} 860 1670 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 860 1640 0 0 {name=l128 lab=vss}
T {1 fin: master storage} 900 1630 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1260 1520 0 0 {name=M33 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1550 0 0 {name=l129 lab=masterf2}
C {devices/lab_pin.sym} 1240 1520 0 0 {name=l130 lab=masterb2}
C {devices/lab_pin.sym} 1280 1490 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1280 1520 0 0 {name=l132 lab=vdd}
T {1 fin: weak master keeper} 1320 1510 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1260 1640 0 0 {name=M34 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1610 0 0 {name=l133 lab=masterf2}
C {devices/lab_pin.sym} 1240 1640 0 0 {name=l134 lab=masterb2}
C {devices/lab_pin.sym} 1280 1670 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1280 1640 0 0 {name=l136 lab=vss}
T {1 fin: weak master keeper} 1320 1630 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1680 1520 0 0 {name=M35 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1490 0 0 {name=l137 lab=master2}
C {devices/lab_pin.sym} 1660 1520 0 0 {name=l138 lab=x2b}
C {devices/lab_pin.sym} 1700 1550 0 0 {name=l139 lab=masterf2}
C {devices/lab_pin.sym} 1700 1520 0 0 {name=l140 lab=vss}
T {1 fin: keeper closes while x2 is low} 1740 1510 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1680 1640 0 0 {name=M36 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1670 0 0 {name=l141 lab=master2}
C {devices/lab_pin.sym} 1660 1640 0 0 {name=l142 lab=x2}
C {devices/lab_pin.sym} 1700 1610 0 0 {name=l143 lab=masterf2}
C {devices/lab_pin.sym} 1700 1640 0 0 {name=l144 lab=vdd}
T {1 fin: keeper closes while x2 is low} 1740 1630 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 420 1880 0 0 {name=M37 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 1850 0 0 {name=l145 lab=slave2}
C {devices/lab_pin.sym} 400 1880 0 0 {name=l146 lab=x2b}
C {devices/lab_pin.sym} 440 1910 0 0 {name=l147 lab=masterb2}
C {devices/lab_pin.sym} 440 1880 0 0 {name=l148 lab=vss}
T {1 fin: slave input, open while x2 is low} 480 1870 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 2000 0 0 {name=M38 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 2030 0 0 {name=l149 lab=slave2}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l150 lab=x2}
C {devices/lab_pin.sym} 440 1970 0 0 {name=l151 lab=masterb2}
C {devices/lab_pin.sym} 440 2000 0 0 {name=l152 lab=vdd}
T {1 fin: slave input, open while x2 is low} 480 1990 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 840 1880 0 0 {name=M39 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 1910 0 0 {name=l153 lab=enable}
C {devices/lab_pin.sym} 820 1880 0 0 {name=l154 lab=slave2}
C {devices/lab_pin.sym} 860 1850 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 860 1880 0 0 {name=l156 lab=vdd}
T {2 fins: drives the gate input in a quarter period} 900 1870 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 2000 0 0 {name=M40 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 1970 0 0 {name=l157 lab=enable}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l158 lab=slave2}
C {devices/lab_pin.sym} 860 2030 0 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 860 2000 0 0 {name=l160 lab=vss}
T {2 fins: drives the gate input in a quarter period} 900 1990 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1260 1880 0 0 {name=M41 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1910 0 0 {name=l161 lab=slavef2}
C {devices/lab_pin.sym} 1240 1880 0 0 {name=l162 lab=enable}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1280 1880 0 0 {name=l164 lab=vdd}
T {1 fin: weak slave keeper} 1320 1870 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1260 2000 0 0 {name=M42 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1970 0 0 {name=l165 lab=slavef2}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l166 lab=enable}
C {devices/lab_pin.sym} 1280 2030 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l168 lab=vss}
T {1 fin: weak slave keeper} 1320 1990 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1680 1880 0 0 {name=M43 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1850 0 0 {name=l169 lab=slave2}
C {devices/lab_pin.sym} 1660 1880 0 0 {name=l170 lab=x2}
C {devices/lab_pin.sym} 1700 1910 0 0 {name=l171 lab=slavef2}
C {devices/lab_pin.sym} 1700 1880 0 0 {name=l172 lab=vss}
T {1 fin: keeper closes while x2 is high} 1740 1870 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1680 2000 0 0 {name=M44 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 2030 0 0 {name=l173 lab=slave2}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l174 lab=x2b}
C {devices/lab_pin.sym} 1700 1970 0 0 {name=l175 lab=slavef2}
C {devices/lab_pin.sym} 1700 2000 0 0 {name=l176 lab=vdd}
T {1 fin: keeper closes while x2 is high} 1740 1990 0 0 0.15 0.15 {}
