v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------------------------
pfd.sch  --  precharged latch phase-frequency detector
------------------------------------------------------------------------------} -40 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -600 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -120 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -600 -80 0 0 {name=p4 lab=fb}
C {devices/ipin.sym} -600 -40 0 0 {name=p5 lab=pc_en}
C {devices/opin.sym} -600 0 0 0 {name=p6 lab=up}
C {devices/opin.sym} -600 40 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -600 80 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -600 120 0 0 {name=p9 lab=dnb}
T {mode} -300 -250 0 0 0.3 0.3 {}
C {cells/pfd_inv.sym} -200 -100 0 0 {name=xpc}
C {devices/lab_pin.sym} -240 -100 0 0 {name=l1 lab=pc_en}
C {devices/lab_pin.sym} -160 -100 0 0 {name=l2 lab=pcb}
C {devices/lab_pin.sym} -200 -140 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} -200 -60 0 0 {name=l4 lab=vss}
T {unit: drives only the two enable gates} -150 -145 0 0 0.2 0.2 {}
T {input delay T_D} 0 -250 0 0 0.3 0.3 {}
C {cells/pfd_inv.sym} 100 -100 0 0 {name=xrd1}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l6 lab=rd1}
C {devices/lab_pin.sym} 100 -140 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 100 -60 0 0 {name=l8 lab=vss}
T {unit: six stages in series set T_D below T_res} 150 -145 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 100 0 0 0 {name=xrd1b}
C {devices/lab_pin.sym} 60 0 0 0 {name=l300 lab=ref}
C {devices/lab_pin.sym} 140 0 0 0 {name=l301 lab=rd1}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 100 40 0 0 {name=l303 lab=vss}
T {unit: pairs in the first two stages trim T_D to T_res - 16 ps at ff} 150 -5 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 320 -100 0 0 {name=xrd2}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l9 lab=rd1}
C {devices/lab_pin.sym} 360 -100 0 0 {name=l10 lab=rd2}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l12 lab=vss}
T {unit: six stages in series set T_D below T_res} 370 -145 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 320 0 0 0 {name=xrd2b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l304 lab=rd1}
C {devices/lab_pin.sym} 360 0 0 0 {name=l305 lab=rd2}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 320 40 0 0 {name=l307 lab=vss}
T {unit: second of the pair} 370 -5 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 540 -100 0 0 {name=xrd3}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l13 lab=rd2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l14 lab=rd3}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 540 -60 0 0 {name=l16 lab=vss}
T {unit: six stages in series set T_D below T_res} 590 -145 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 760 -100 0 0 {name=xrd4}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l17 lab=rd3}
C {devices/lab_pin.sym} 800 -100 0 0 {name=l18 lab=rd4}
C {devices/lab_pin.sym} 760 -140 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 760 -60 0 0 {name=l20 lab=vss}
T {unit: six stages in series set T_D below T_res} 810 -145 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 980 -100 0 0 {name=xrd5}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l21 lab=rd4}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l22 lab=rd5}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l24 lab=vss}
T {unit: six stages in series set T_D below T_res} 1030 -145 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1200 -100 0 0 {name=xrd6}
C {devices/lab_pin.sym} 1160 -100 0 0 {name=l25 lab=rd5}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l26 lab=refd}
C {devices/lab_pin.sym} 1200 -140 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1200 -60 0 0 {name=l28 lab=vss}
T {unit: six stages in series set T_D below T_res} 1250 -145 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1200 0 0 0 {name=xrd6b}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l330 lab=rd5}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l331 lab=refd}
C {devices/lab_pin.sym} 1200 -40 0 0 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 1200 40 0 0 {name=l333 lab=vss}
T {unit: the last stage is a pair too, it drives the 3-fin MP1} 1250 -5 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 100 200 0 0 {name=xfd1}
C {devices/lab_pin.sym} 60 200 0 0 {name=l29 lab=fb}
C {devices/lab_pin.sym} 140 200 0 0 {name=l30 lab=fd1}
C {devices/lab_pin.sym} 100 160 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 100 240 0 0 {name=l32 lab=vss}
T {unit: six stages in series set T_D below T_res} 150 155 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 100 300 0 0 {name=xfd1b}
C {devices/lab_pin.sym} 60 300 0 0 {name=l308 lab=fb}
C {devices/lab_pin.sym} 140 300 0 0 {name=l309 lab=fd1}
C {devices/lab_pin.sym} 100 260 0 0 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 100 340 0 0 {name=l311 lab=vss}
T {unit: pairs in the first two stages trim T_D to T_res - 16 ps at ff} 150 295 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 320 200 0 0 {name=xfd2}
C {devices/lab_pin.sym} 280 200 0 0 {name=l33 lab=fd1}
C {devices/lab_pin.sym} 360 200 0 0 {name=l34 lab=fd2}
C {devices/lab_pin.sym} 320 160 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 320 240 0 0 {name=l36 lab=vss}
T {unit: six stages in series set T_D below T_res} 370 155 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 320 300 0 0 {name=xfd2b}
C {devices/lab_pin.sym} 280 300 0 0 {name=l312 lab=fd1}
C {devices/lab_pin.sym} 360 300 0 0 {name=l313 lab=fd2}
C {devices/lab_pin.sym} 320 260 0 0 {name=l314 lab=vdd}
C {devices/lab_pin.sym} 320 340 0 0 {name=l315 lab=vss}
T {unit: second of the pair} 370 295 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 540 200 0 0 {name=xfd3}
C {devices/lab_pin.sym} 500 200 0 0 {name=l37 lab=fd2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l38 lab=fd3}
C {devices/lab_pin.sym} 540 160 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 540 240 0 0 {name=l40 lab=vss}
T {unit: six stages in series set T_D below T_res} 590 155 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 760 200 0 0 {name=xfd4}
C {devices/lab_pin.sym} 720 200 0 0 {name=l41 lab=fd3}
C {devices/lab_pin.sym} 800 200 0 0 {name=l42 lab=fd4}
C {devices/lab_pin.sym} 760 160 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 760 240 0 0 {name=l44 lab=vss}
T {unit: six stages in series set T_D below T_res} 810 155 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 980 200 0 0 {name=xfd5}
C {devices/lab_pin.sym} 940 200 0 0 {name=l45 lab=fd4}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l46 lab=fd5}
C {devices/lab_pin.sym} 980 160 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 980 240 0 0 {name=l48 lab=vss}
T {unit: six stages in series set T_D below T_res} 1030 155 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1200 200 0 0 {name=xfd6}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l49 lab=fd5}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l50 lab=fbd}
C {devices/lab_pin.sym} 1200 160 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1200 240 0 0 {name=l52 lab=vss}
T {unit: six stages in series set T_D below T_res} 1250 155 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1200 300 0 0 {name=xfd6b}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l334 lab=fd5}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l335 lab=fbd}
C {devices/lab_pin.sym} 1200 260 0 0 {name=l336 lab=vdd}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l337 lab=vss}
T {unit: the last stage is a pair too, it drives the 3-fin MP1} 1250 295 0 0 0.2 0.2 {}
T {up branch} 100 450 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 100 600 0 0 {name=MP1u model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 120 570 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 80 600 0 0 {name=l54 lab=refd}
C {devices/lab_pin.sym} 120 630 0 0 {name=l55 lab=n1u}
C {devices/lab_pin.sym} 120 600 0 0 {name=l56 lab=vdd}
T {3 fins: recharges the internal node as soon as reset ends, sets the blind-zone tail (4 ps less at ss than 2 fins)} 150 555 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 400 540 0 0 {name=MPEu model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 510 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 380 540 0 0 {name=l58 lab=pcb}
C {devices/lab_pin.sym} 420 570 0 0 {name=l59 lab=peu}
C {devices/lab_pin.sym} 420 540 0 0 {name=l60 lab=vdd}
T {2 fins: mode switch, as strong as the pull-up it enables} 450 495 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 400 660 0 0 {name=MP7u model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l61 lab=peu}
C {devices/lab_pin.sym} 380 660 0 0 {name=l62 lab=ref}
C {devices/lab_pin.sym} 420 690 0 0 {name=l63 lab=n1u}
C {devices/lab_pin.sym} 420 660 0 0 {name=l64 lab=vdd}
T {2 fins: precharge at the undelayed falling edge} 450 615 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 100 760 0 0 {name=MP2u model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 730 0 0 {name=l65 lab=n1u}
C {devices/lab_pin.sym} 80 760 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 120 790 0 0 {name=l67 lab=t1u}
C {devices/lab_pin.sym} 120 760 0 0 {name=l68 lab=vdd}
T {2 fins: series device held off in reset, smaller than MP1 to keep the reset line light} 150 715 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 100 920 0 0 {name=MN1u model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 120 890 0 0 {name=l69 lab=t1u}
C {devices/lab_pin.sym} 80 920 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 120 950 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 120 920 0 0 {name=l72 lab=vss}
T {2 fins: fast discharge of the internal node, part of T_res} 150 875 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 700 600 0 0 {name=MP3u model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 720 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 680 600 0 0 {name=l74 lab=t1u}
C {devices/lab_pin.sym} 720 630 0 0 {name=l75 lab=u1u}
C {devices/lab_pin.sym} 720 600 0 0 {name=l76 lab=vdd}
T {3 fins: restores the latch node in reset, the T_res stage that slows most at ss} 750 555 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 700 760 0 0 {name=MN2u model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 730 0 0 {name=l77 lab=u1u}
C {devices/lab_pin.sym} 680 760 0 0 {name=l78 lab=ref}
C {devices/lab_pin.sym} 720 790 0 0 {name=l79 lab=m1u}
C {devices/lab_pin.sym} 720 760 0 0 {name=l80 lab=vss}
T {2 fins: evaluates on the raw input edge, input device next to the output} 750 715 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 700 880 0 0 {name=MN3u model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 720 850 0 0 {name=l81 lab=m1u}
C {devices/lab_pin.sym} 680 880 0 0 {name=l82 lab=t1u}
C {devices/lab_pin.sym} 720 910 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 720 880 0 0 {name=l84 lab=vss}
T {2 fins: second device of the evaluate stack} 750 835 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1000 700 0 0 {name=xqu1}
C {devices/lab_pin.sym} 960 700 0 0 {name=l85 lab=u1u}
C {devices/lab_pin.sym} 1040 700 0 0 {name=l86 lab=upi}
C {devices/lab_pin.sym} 1000 660 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1000 740 0 0 {name=l88 lab=vss}
T {unit: two in parallel drive the reset gate and the output tap} 1050 655 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1000 850 0 0 {name=xqu2}
C {devices/lab_pin.sym} 960 850 0 0 {name=l316 lab=u1u}
C {devices/lab_pin.sym} 1040 850 0 0 {name=l317 lab=upi}
C {devices/lab_pin.sym} 1000 810 0 0 {name=l318 lab=vdd}
C {devices/lab_pin.sym} 1000 890 0 0 {name=l319 lab=vss}
T {unit: second of the parallel pair} 1050 805 0 0 0.2 0.2 {}
T {dn branch} 1500 450 0 0 0.3 0.3 {}
C {devices/pfet_lvt.sym} 1500 600 0 0 {name=MP1d model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l90 lab=fbd}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l91 lab=n1d}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l92 lab=vdd}
T {3 fins: recharges the internal node as soon as reset ends, sets the blind-zone tail (4 ps less at ss than 2 fins)} 1550 555 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1800 540 0 0 {name=MPEd model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 510 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1780 540 0 0 {name=l94 lab=pcb}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l95 lab=ped}
C {devices/lab_pin.sym} 1820 540 0 0 {name=l96 lab=vdd}
T {2 fins: mode switch, as strong as the pull-up it enables} 1850 495 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1800 660 0 0 {name=MP7d model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l97 lab=ped}
C {devices/lab_pin.sym} 1780 660 0 0 {name=l98 lab=fb}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l99 lab=n1d}
C {devices/lab_pin.sym} 1820 660 0 0 {name=l100 lab=vdd}
T {2 fins: precharge at the undelayed falling edge} 1850 615 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1500 760 0 0 {name=MP2d model=pmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l101 lab=n1d}
C {devices/lab_pin.sym} 1480 760 0 0 {name=l102 lab=rst}
C {devices/lab_pin.sym} 1520 790 0 0 {name=l103 lab=t1d}
C {devices/lab_pin.sym} 1520 760 0 0 {name=l104 lab=vdd}
T {2 fins: series device held off in reset, smaller than MP1 to keep the reset line light} 1550 715 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1500 920 0 0 {name=MN1d model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 1520 890 0 0 {name=l105 lab=t1d}
C {devices/lab_pin.sym} 1480 920 0 0 {name=l106 lab=rst}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l108 lab=vss}
T {2 fins: fast discharge of the internal node, part of T_res} 1550 875 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2100 600 0 0 {name=MP3d model=pmos_lvt l=20n nfin=3}
C {devices/lab_pin.sym} 2120 570 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l110 lab=t1d}
C {devices/lab_pin.sym} 2120 630 0 0 {name=l111 lab=u1d}
C {devices/lab_pin.sym} 2120 600 0 0 {name=l112 lab=vdd}
T {3 fins: restores the latch node in reset, the T_res stage that slows most at ss} 2150 555 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 760 0 0 {name=MN2d model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 730 0 0 {name=l113 lab=u1d}
C {devices/lab_pin.sym} 2080 760 0 0 {name=l114 lab=fb}
C {devices/lab_pin.sym} 2120 790 0 0 {name=l115 lab=m1d}
C {devices/lab_pin.sym} 2120 760 0 0 {name=l116 lab=vss}
T {2 fins: evaluates on the raw input edge, input device next to the output} 2150 715 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2100 880 0 0 {name=MN3d model=nmos_lvt l=20n nfin=2}
C {devices/lab_pin.sym} 2120 850 0 0 {name=l117 lab=m1d}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l118 lab=t1d}
C {devices/lab_pin.sym} 2120 910 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2120 880 0 0 {name=l120 lab=vss}
T {2 fins: second device of the evaluate stack} 2150 835 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2400 700 0 0 {name=xqd1}
C {devices/lab_pin.sym} 2360 700 0 0 {name=l121 lab=u1d}
C {devices/lab_pin.sym} 2440 700 0 0 {name=l122 lab=dni}
C {devices/lab_pin.sym} 2400 660 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2400 740 0 0 {name=l124 lab=vss}
T {unit: two in parallel drive the reset gate and the output tap} 2450 655 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2400 850 0 0 {name=xqd2}
C {devices/lab_pin.sym} 2360 850 0 0 {name=l320 lab=u1d}
C {devices/lab_pin.sym} 2440 850 0 0 {name=l321 lab=dni}
C {devices/lab_pin.sym} 2400 810 0 0 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 2400 890 0 0 {name=l323 lab=vss}
T {unit: second of the parallel pair} 2450 805 0 0 0.2 0.2 {}
T {reset T_res} 100 1300 0 0 0.3 0.3 {}
C {cells/pfd_nand.sym} 200 1400 0 0 {name=xna}
C {devices/lab_pin.sym} 160 1390 0 0 {name=l125 lab=upi}
C {devices/lab_pin.sym} 160 1410 0 0 {name=l126 lab=dni}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l127 lab=rstb}
C {devices/lab_pin.sym} 200 1360 0 0 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 200 1440 0 0 {name=l129 lab=vss}
T {1 fin stack: part of T_res} 250 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 500 1400 0 0 {name=xrs1}
C {devices/lab_pin.sym} 460 1400 0 0 {name=l130 lab=rstb}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l131 lab=rst}
C {devices/lab_pin.sym} 500 1360 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 500 1440 0 0 {name=l133 lab=vss}
T {unit: two in parallel drive eight gate fins} 550 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 500 1560 0 0 {name=xrs2}
C {devices/lab_pin.sym} 460 1560 0 0 {name=l134 lab=rstb}
C {devices/lab_pin.sym} 540 1560 0 0 {name=l135 lab=rst}
C {devices/lab_pin.sym} 500 1520 0 0 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 500 1600 0 0 {name=l137 lab=vss}
T {unit: second of the parallel pair} 550 1515 0 0 0.2 0.2 {}
T {up outputs} 1000 1300 0 0 0.3 0.3 {}
C {cells/pfd_inv.sym} 1000 1400 0 0 {name=xou0}
C {devices/lab_pin.sym} 960 1400 0 0 {name=l138 lab=upi}
C {devices/lab_pin.sym} 1040 1400 0 0 {name=l139 lab=qbu}
C {devices/lab_pin.sym} 1000 1360 0 0 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l141 lab=vss}
T {unit: keeps the load on the reset path small} 1050 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1250 1400 0 0 {name=xou1}
C {devices/lab_pin.sym} 1210 1400 0 0 {name=l142 lab=qbu}
C {devices/lab_pin.sym} 1290 1400 0 0 {name=l143 lab=qbbu}
C {devices/lab_pin.sym} 1250 1360 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1250 1440 0 0 {name=l145 lab=vss}
T {unit: two in parallel, matched to the pass gate} 1300 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1250 1560 0 0 {name=xou2}
C {devices/lab_pin.sym} 1210 1560 0 0 {name=l146 lab=qbu}
C {devices/lab_pin.sym} 1290 1560 0 0 {name=l147 lab=qbbu}
C {devices/lab_pin.sym} 1250 1520 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 1250 1600 0 0 {name=l149 lab=vss}
T {unit: second of the parallel pair} 1300 1515 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1500 1400 0 0 {name=xou3}
C {devices/lab_pin.sym} 1460 1400 0 0 {name=l150 lab=qbbu}
C {devices/lab_pin.sym} 1540 1400 0 0 {name=l151 lab=upb}
C {devices/lab_pin.sym} 1500 1360 0 0 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 1500 1440 0 0 {name=l153 lab=vss}
T {unit: two in parallel drive the pump switch} 1550 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1500 1560 0 0 {name=xou4}
C {devices/lab_pin.sym} 1460 1560 0 0 {name=l154 lab=qbbu}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l155 lab=upb}
C {devices/lab_pin.sym} 1500 1520 0 0 {name=l156 lab=vdd}
C {devices/lab_pin.sym} 1500 1600 0 0 {name=l157 lab=vss}
T {unit: second of the parallel pair} 1550 1515 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 1250 1740 0 0 {name=MTNu model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 1710 0 0 {name=l158 lab=qbu}
C {devices/lab_pin.sym} 1230 1740 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1270 1770 0 0 {name=l160 lab=qtu}
C {devices/lab_pin.sym} 1270 1740 0 0 {name=l161 lab=vss}
T {1 fin: pass gate delay equals one inverter} 1300 1695 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 1250 1880 0 0 {name=MTPu model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 1270 1850 0 0 {name=l162 lab=qbu}
C {devices/lab_pin.sym} 1230 1880 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1270 1910 0 0 {name=l164 lab=qtu}
C {devices/lab_pin.sym} 1270 1880 0 0 {name=l165 lab=vdd}
T {1 fin: pass gate delay equals one inverter} 1300 1835 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1500 1740 0 0 {name=xou5}
C {devices/lab_pin.sym} 1460 1740 0 0 {name=l166 lab=qtu}
C {devices/lab_pin.sym} 1540 1740 0 0 {name=l167 lab=up}
C {devices/lab_pin.sym} 1500 1700 0 0 {name=l168 lab=vdd}
C {devices/lab_pin.sym} 1500 1780 0 0 {name=l169 lab=vss}
T {unit: two in parallel drive the pump switch} 1550 1695 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 1500 1900 0 0 {name=xou6}
C {devices/lab_pin.sym} 1460 1900 0 0 {name=l170 lab=qtu}
C {devices/lab_pin.sym} 1540 1900 0 0 {name=l171 lab=up}
C {devices/lab_pin.sym} 1500 1860 0 0 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1500 1940 0 0 {name=l173 lab=vss}
T {unit: second of the parallel pair} 1550 1855 0 0 0.2 0.2 {}
T {dn outputs} 2400 1300 0 0 0.3 0.3 {}
C {cells/pfd_inv.sym} 2400 1400 0 0 {name=xod0}
C {devices/lab_pin.sym} 2360 1400 0 0 {name=l174 lab=dni}
C {devices/lab_pin.sym} 2440 1400 0 0 {name=l175 lab=qbd}
C {devices/lab_pin.sym} 2400 1360 0 0 {name=l176 lab=vdd}
C {devices/lab_pin.sym} 2400 1440 0 0 {name=l177 lab=vss}
T {unit: keeps the load on the reset path small} 2450 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2650 1400 0 0 {name=xod1}
C {devices/lab_pin.sym} 2610 1400 0 0 {name=l178 lab=qbd}
C {devices/lab_pin.sym} 2690 1400 0 0 {name=l179 lab=qbbd}
C {devices/lab_pin.sym} 2650 1360 0 0 {name=l180 lab=vdd}
C {devices/lab_pin.sym} 2650 1440 0 0 {name=l181 lab=vss}
T {unit: two in parallel, matched to the pass gate} 2700 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2650 1560 0 0 {name=xod2}
C {devices/lab_pin.sym} 2610 1560 0 0 {name=l182 lab=qbd}
C {devices/lab_pin.sym} 2690 1560 0 0 {name=l183 lab=qbbd}
C {devices/lab_pin.sym} 2650 1520 0 0 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 2650 1600 0 0 {name=l185 lab=vss}
T {unit: second of the parallel pair} 2700 1515 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2900 1400 0 0 {name=xod3}
C {devices/lab_pin.sym} 2860 1400 0 0 {name=l186 lab=qbbd}
C {devices/lab_pin.sym} 2940 1400 0 0 {name=l187 lab=dnb}
C {devices/lab_pin.sym} 2900 1360 0 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 2900 1440 0 0 {name=l189 lab=vss}
T {unit: two in parallel drive the pump switch} 2950 1355 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2900 1560 0 0 {name=xod4}
C {devices/lab_pin.sym} 2860 1560 0 0 {name=l190 lab=qbbd}
C {devices/lab_pin.sym} 2940 1560 0 0 {name=l191 lab=dnb}
C {devices/lab_pin.sym} 2900 1520 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 2900 1600 0 0 {name=l193 lab=vss}
T {unit: second of the parallel pair} 2950 1515 0 0 0.2 0.2 {}
C {devices/nfet_lvt.sym} 2650 1740 0 0 {name=MTNd model=nmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2670 1710 0 0 {name=l194 lab=qbd}
C {devices/lab_pin.sym} 2630 1740 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2670 1770 0 0 {name=l196 lab=qtd}
C {devices/lab_pin.sym} 2670 1740 0 0 {name=l197 lab=vss}
T {1 fin: pass gate delay equals one inverter} 2700 1695 0 0 0.2 0.2 {}
C {devices/pfet_lvt.sym} 2650 1880 0 0 {name=MTPd model=pmos_lvt l=20n nfin=1}
C {devices/lab_pin.sym} 2670 1850 0 0 {name=l198 lab=qbd}
C {devices/lab_pin.sym} 2630 1880 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2670 1910 0 0 {name=l200 lab=qtd}
C {devices/lab_pin.sym} 2670 1880 0 0 {name=l201 lab=vdd}
T {1 fin: pass gate delay equals one inverter} 2700 1835 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2900 1740 0 0 {name=xod5}
C {devices/lab_pin.sym} 2860 1740 0 0 {name=l202 lab=qtd}
C {devices/lab_pin.sym} 2940 1740 0 0 {name=l203 lab=dn}
C {devices/lab_pin.sym} 2900 1700 0 0 {name=l204 lab=vdd}
C {devices/lab_pin.sym} 2900 1780 0 0 {name=l205 lab=vss}
T {unit: two in parallel drive the pump switch} 2950 1695 0 0 0.2 0.2 {}
C {cells/pfd_inv.sym} 2900 1900 0 0 {name=xod6}
C {devices/lab_pin.sym} 2860 1900 0 0 {name=l206 lab=qtd}
C {devices/lab_pin.sym} 2940 1900 0 0 {name=l207 lab=dn}
C {devices/lab_pin.sym} 2900 1860 0 0 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 2900 1940 0 0 {name=l209 lab=vss}
T {unit: second of the parallel pair} 2950 1855 0 0 0.2 0.2 {}
