v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdta} -240 -420 0 0 0.4 0.4 {}
C {iopin.sym} -200 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -300 0 0 {name=p3 lab=p}
C {ipin.sym} -200 -270 0 0 {name=p4 lab=n}
C {iopin.sym} -200 -240 0 0 {name=p5 lab=z}
C {opin.sym} -200 -210 0 0 {name=p6 lab=x}
C {ipin.sym} -200 -150 0 0 {name=p8 lab=ref}
C {iopin.sym} -200 -120 0 0 {name=p9 lab=tf}
C {iopin.sym} -200 -90 0 0 {name=p10 lab=ts}
C {ipin.sym} -200 -60 0 0 {name=p11 lab=sp}
C {ipin.sym} -200 -30 0 0 {name=p12 lab=sn}


T {F stage} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPF1 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 3 um: output resistance against mirror pole} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=fd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fd}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPF2 l=3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPF1} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=z}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=fd}
C {lab_pin.sym} 320 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MF1 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode on ref, W/L 10 times the bottom} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=fd}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=fm1}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=MF2 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MF1} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 170 0 0 {name=l13 lab=z}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=ref}
C {lab_pin.sym} 320 230 0 0 {name=l15 lab=fm2}
C {lab_pin.sym} 320 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MF1B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input device sets gm, near weak inversion} 40 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=fm1}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=p}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=tf}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MF2B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MF1B} 340 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 370 0 0 {name=l21 lab=fm2}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=n}
C {lab_pin.sym} 320 430 0 0 {name=l23 lab=tf}
C {lab_pin.sym} 320 400 0 0 {name=l24 lab=vss}

T {S stage} 700 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPS3 l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {diode of branch 3; 2u/4u matches to 1.3% and keeps Vsg under 0.55 V at ss} 740 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 30 0 0 {name=l25 lab=sd3}
C {lab_pin.sym} 680 0 0 0 {name=l26 lab=sd3}
C {lab_pin.sym} 720 -30 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 200 0 0 {name=MS3 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same pair as the F stage, cascode on ref} 740 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 170 0 0 {name=l33 lab=sd3}
C {lab_pin.sym} 680 200 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 720 230 0 0 {name=l35 lab=sm3}
C {lab_pin.sym} 720 200 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MS4 l=1.5u w=30u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MS3, drain on x} 1040 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 0 {name=l37 lab=x}
C {lab_pin.sym} 980 200 0 0 {name=l38 lab=ref}
C {lab_pin.sym} 1020 230 0 0 {name=l39 lab=sm4}
C {lab_pin.sym} 1020 200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MS3B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input device} 740 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 370 0 0 {name=l41 lab=sm3}
C {lab_pin.sym} 680 400 0 0 {name=l42 lab=sp}
C {lab_pin.sym} 720 430 0 0 {name=l43 lab=ts}
C {lab_pin.sym} 720 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MS4B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MS3B} 1040 440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l45 lab=sm4}
C {lab_pin.sym} 980 400 0 0 {name=l46 lab=sn}
C {lab_pin.sym} 1020 430 0 0 {name=l47 lab=ts}
C {lab_pin.sym} 1020 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPX l=4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPS3, the only mirror between the S pair and x} 1340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1320 30 0 0 {name=l49 lab=x}
C {lab_pin.sym} 1280 0 0 0 {name=l50 lab=sd3}
C {lab_pin.sym} 1320 -30 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1320 0 0 0 {name=l52 lab=vdd}
