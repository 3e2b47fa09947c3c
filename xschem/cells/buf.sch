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
T {Enable flop, updates just after x2 falls} 0 400 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 0 480 0 0 {name=M11 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 510 0 0 {name=l41 lab=x2b}
C {devices/lab_pin.sym} -20 480 0 0 {name=l42 lab=x2}
C {devices/lab_pin.sym} 20 450 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 480 0 0 {name=l44 lab=vdd}
T {1 fin: local clock inverse} 60 470 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 0 600 0 0 {name=M12 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 lab=x2b}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 lab=x2}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 lab=vss}
T {1 fin: local clock inverse} 60 590 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 420 480 0 0 {name=M13 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 450 0 0 {name=l49 lab=master}
C {devices/lab_pin.sym} 400 480 0 0 {name=l50 lab=x2}
C {devices/lab_pin.sym} 440 510 0 0 {name=l51 lab=clk_en}
C {devices/lab_pin.sym} 440 480 0 0 {name=l52 lab=vss}
T {1 fin: master input, open while x2 is high} 480 470 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 600 0 0 {name=M14 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 630 0 0 {name=l53 lab=master}
C {devices/lab_pin.sym} 400 600 0 0 {name=l54 lab=x2b}
C {devices/lab_pin.sym} 440 570 0 0 {name=l55 lab=clk_en}
C {devices/lab_pin.sym} 440 600 0 0 {name=l56 lab=vdd}
T {1 fin: master input, open while x2 is high} 480 590 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 840 480 0 0 {name=M15 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 510 0 0 {name=l57 lab=masterb}
C {devices/lab_pin.sym} 820 480 0 0 {name=l58 lab=master}
C {devices/lab_pin.sym} 860 450 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 860 480 0 0 {name=l60 lab=vdd}
T {1 fin: master storage} 900 470 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 600 0 0 {name=M16 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 860 570 0 0 {name=l61 lab=masterb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l62 lab=master}
C {devices/lab_pin.sym} 860 630 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 860 600 0 0 {name=l64 lab=vss}
T {1 fin: master storage} 900 590 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1260 480 0 0 {name=M17 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 510 0 0 {name=l65 lab=masterf}
C {devices/lab_pin.sym} 1240 480 0 0 {name=l66 lab=masterb}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l68 lab=vdd}
T {1 fin: weak master keeper} 1320 470 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1260 600 0 0 {name=M18 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 570 0 0 {name=l69 lab=masterf}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l70 lab=masterb}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l72 lab=vss}
T {1 fin: weak master keeper} 1320 590 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1680 480 0 0 {name=M19 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l73 lab=master}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l74 lab=x2b}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l75 lab=masterf}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l76 lab=vss}
T {1 fin: keeper closes while x2 is low} 1740 470 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1680 600 0 0 {name=M20 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 630 0 0 {name=l77 lab=master}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l78 lab=x2}
C {devices/lab_pin.sym} 1700 570 0 0 {name=l79 lab=masterf}
C {devices/lab_pin.sym} 1700 600 0 0 {name=l80 lab=vdd}
T {1 fin: keeper closes while x2 is low} 1740 590 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 420 840 0 0 {name=M21 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 810 0 0 {name=l81 lab=slave}
C {devices/lab_pin.sym} 400 840 0 0 {name=l82 lab=x2b}
C {devices/lab_pin.sym} 440 870 0 0 {name=l83 lab=masterb}
C {devices/lab_pin.sym} 440 840 0 0 {name=l84 lab=vss}
T {1 fin: slave input, open while x2 is low} 480 830 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 420 960 0 0 {name=M22 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 440 990 0 0 {name=l85 lab=slave}
C {devices/lab_pin.sym} 400 960 0 0 {name=l86 lab=x2}
C {devices/lab_pin.sym} 440 930 0 0 {name=l87 lab=masterb}
C {devices/lab_pin.sym} 440 960 0 0 {name=l88 lab=vdd}
T {1 fin: slave input, open while x2 is low} 480 950 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 840 840 0 0 {name=M23 model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 870 0 0 {name=l89 lab=enable}
C {devices/lab_pin.sym} 820 840 0 0 {name=l90 lab=slave}
C {devices/lab_pin.sym} 860 810 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 860 840 0 0 {name=l92 lab=vdd}
T {2 fins: drives the gate input in a quarter period} 900 830 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 840 960 0 0 {name=M24 model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 860 930 0 0 {name=l93 lab=enable}
C {devices/lab_pin.sym} 820 960 0 0 {name=l94 lab=slave}
C {devices/lab_pin.sym} 860 990 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 860 960 0 0 {name=l96 lab=vss}
T {2 fins: drives the gate input in a quarter period} 900 950 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1260 840 0 0 {name=M25 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 870 0 0 {name=l97 lab=slavef}
C {devices/lab_pin.sym} 1240 840 0 0 {name=l98 lab=enable}
C {devices/lab_pin.sym} 1280 810 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1280 840 0 0 {name=l100 lab=vdd}
T {1 fin: weak slave keeper} 1320 830 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1260 960 0 0 {name=M26 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1280 930 0 0 {name=l101 lab=slavef}
C {devices/lab_pin.sym} 1240 960 0 0 {name=l102 lab=enable}
C {devices/lab_pin.sym} 1280 990 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1280 960 0 0 {name=l104 lab=vss}
T {1 fin: weak slave keeper} 1320 950 0 0 0.15 0.15 {}
C {devices/nfet_lvt.sym} 1680 840 0 0 {name=M27 model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l105 lab=slave}
C {devices/lab_pin.sym} 1660 840 0 0 {name=l106 lab=x2}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l107 lab=slavef}
C {devices/lab_pin.sym} 1700 840 0 0 {name=l108 lab=vss}
T {1 fin: keeper closes while x2 is high} 1740 830 0 0 0.15 0.15 {}
C {devices/pfet_lvt.sym} 1680 960 0 0 {name=M28 model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1700 990 0 0 {name=l109 lab=slave}
C {devices/lab_pin.sym} 1660 960 0 0 {name=l110 lab=x2b}
C {devices/lab_pin.sym} 1700 930 0 0 {name=l111 lab=slavef}
C {devices/lab_pin.sym} 1700 960 0 0 {name=l112 lab=vdd}
T {1 fin: keeper closes while x2 is high} 1740 950 0 0 0.15 0.15 {}
