v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strongarm} -240 -400 0 0 0.4 0.4 {}
C {iopin.sym} -200 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -310 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -280 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 -250 0 0 {name=p4 lab=inn}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=clk}
C {opin.sym} -200 -190 0 0 {name=p6 lab=q}
T {StrongARM latch} 0 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MT l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l1 lab=com}
C {lab_pin.sym} 180 600 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 220 630 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l4 lab=vss}
T {weak tail, a few uA: com dips little before the decision and the pair keeps its gain} 240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=com}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=vss}
T {input pair, 96 um2 each: Vth sigma 0.4 mV per device} 40 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=4u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l9 lab=x2}
C {lab_pin.sym} 380 400 0 0 {name=l10 lab=gn}
C {lab_pin.sym} 420 430 0 0 {name=l11 lab=com}
C {lab_pin.sym} 420 400 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=outa}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=outb}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=x1}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {latch nmos, 4 um2: offset divided by the pair's gain} 40 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=outb}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=outa}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=x2}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l21 lab=outa}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=outb}
C {lab_pin.sym} 20 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l24 lab=vdd}
T {latch pmos, acts last} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l25 lab=outb}
C {lab_pin.sym} 380 0 0 0 {name=l26 lab=outa}
C {lab_pin.sym} 420 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 0 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 30 0 0 {name=l29 lab=outa}
C {lab_pin.sym} -320 0 0 0 {name=l30 lab=clk}
C {lab_pin.sym} -280 -30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} -280 0 0 0 {name=l32 lab=vdd}
T {reset switches, outputs and inner nodes} -260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 30 0 0 {name=l33 lab=outb}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 720 -30 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 230 0 0 {name=l37 lab=x1}
C {lab_pin.sym} -320 200 0 0 {name=l38 lab=clk}
C {lab_pin.sym} -280 170 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} -280 200 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 230 0 0 {name=l41 lab=x2}
C {lab_pin.sym} 680 200 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 720 170 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 720 200 0 0 {name=l44 lab=vdd}
T {input sampling} -900 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -200 0 0 {name=MSP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 -170 0 0 {name=l45 lab=gp}
C {lab_pin.sym} -720 -200 0 0 {name=l46 lab=clk}
C {lab_pin.sym} -680 -230 0 0 {name=l47 lab=inp}
C {lab_pin.sym} -680 -200 0 0 {name=l48 lab=vdd}
T {input switches open as clk rises: the kick stays on the gates, and the ramp sense's floating inputs hold the sample} -660 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 0 0 0 {name=MSN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 -30 0 0 {name=l49 lab=gp}
C {lab_pin.sym} -720 0 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} -680 30 0 0 {name=l51 lab=inp}
C {lab_pin.sym} -680 0 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -200 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -170 0 0 {name=l53 lab=gn}
C {lab_pin.sym} -420 -200 0 0 {name=l54 lab=clk}
C {lab_pin.sym} -380 -230 0 0 {name=l55 lab=inn}
C {lab_pin.sym} -380 -200 0 0 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 0 0 0 {name=MSN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -30 0 0 {name=l57 lab=gn}
C {lab_pin.sym} -420 0 0 0 {name=l58 lab=clkb}
C {lab_pin.sym} -380 30 0 0 {name=l59 lab=inn}
C {lab_pin.sym} -380 0 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 400 0 0 {name=MIP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 430 0 0 {name=l61 lab=clkb}
C {lab_pin.sym} -720 400 0 0 {name=l62 lab=clk}
C {lab_pin.sym} -680 370 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} -680 400 0 0 {name=l64 lab=vdd}
T {clock inverter for the switches} -660 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 600 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 570 0 0 {name=l65 lab=clkb}
C {lab_pin.sym} -720 600 0 0 {name=l66 lab=clk}
C {lab_pin.sym} -680 630 0 0 {name=l67 lab=vss}
C {lab_pin.sym} -680 600 0 0 {name=l68 lab=vss}
T {SR latch, q high after inp > inn} 1000 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l73 lab=sa}
C {lab_pin.sym} 980 0 0 0 {name=l74 lab=outa}
C {lab_pin.sym} 1020 -30 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l76 lab=vdd}
T {inverters: both are reset to the same state, so the latch's history never loads outa or outb} 1040 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNSA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l77 lab=sa}
C {lab_pin.sym} 980 200 0 0 {name=l78 lab=outa}
C {lab_pin.sym} 1020 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 30 0 0 {name=l81 lab=sb}
C {lab_pin.sym} 1280 0 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 1320 -30 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 200 0 0 {name=MNSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 170 0 0 {name=l85 lab=sb}
C {lab_pin.sym} 1280 200 0 0 {name=l86 lab=outb}
C {lab_pin.sym} 1320 230 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l89 lab=qa}
C {lab_pin.sym} 1580 0 0 0 {name=l90 lab=sb}
C {lab_pin.sym} 1620 -30 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l92 lab=vdd}
T {NOR latch, minimum size} 1640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l93 lab=q}
C {lab_pin.sym} 1580 200 0 0 {name=l94 lab=qb}
C {lab_pin.sym} 1620 170 0 0 {name=l95 lab=qa}
C {lab_pin.sym} 1620 200 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l97 lab=q}
C {lab_pin.sym} 1580 400 0 0 {name=l98 lab=sb}
C {lab_pin.sym} 1620 430 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 1620 400 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 0 {name=l101 lab=q}
C {lab_pin.sym} 1780 400 0 0 {name=l102 lab=qb}
C {lab_pin.sym} 1820 430 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1820 400 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l105 lab=qc}
C {lab_pin.sym} 2080 0 0 0 {name=l106 lab=sa}
C {lab_pin.sym} 2120 -30 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 200 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l109 lab=qb}
C {lab_pin.sym} 2080 200 0 0 {name=l110 lab=q}
C {lab_pin.sym} 2120 170 0 0 {name=l111 lab=qc}
C {lab_pin.sym} 2120 200 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 400 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l113 lab=qb}
C {lab_pin.sym} 2080 400 0 0 {name=l114 lab=sa}
C {lab_pin.sym} 2120 430 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l117 lab=qb}
C {lab_pin.sym} 2280 400 0 0 {name=l118 lab=q}
C {lab_pin.sym} 2320 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 2320 400 0 0 {name=l120 lab=vss}
