v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=pd}
C {opin.sym} -400 -80 0 0 {name=p3 lab=vbp}
C {opin.sym} -400 -40 0 0 {name=p4 lab=vbc}
C {opin.sym} -400 0 0 0 {name=p5 lab=vbn}
T {beta multiplier} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MREFA l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=xa}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
T {reference source, 64 uA, a slice over 1.3} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MREFAC l=0.2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l4 lab=na}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=vbc}
C {lab_pin.sym} 440 -30 0 0 {name=l6 lab=xa}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=vdd}
T {reference cascode, a slice over 1.3} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MREFB l=0.2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l8 lab=xb}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 860 -30 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l11 lab=vdd}
T {reference source, 64 uA, a slice over 1.3} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MREFBC l=0.2u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l12 lab=vbp}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=vbc}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=xb}
C {lab_pin.sym} 1280 0 0 0 {name=l15 lab=vdd}
T {reference cascode, closes the vbp diode} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MBETA1 l=0.3u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l16 lab=na}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=na}
C {lab_pin.sym} 1700 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l19 lab=vss}
T {moderate inversion at 64 uA} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MBETA2 l=0.3u w=240u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l20 lab=vbp}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=na}
C {lab_pin.sym} 2120 30 0 0 {name=l22 lab=nr}
C {lab_pin.sym} 2120 0 0 0 {name=l23 lab=vss}
T {four times MBETA1} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RBETA w=2u l=7.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 190 0 0 {name=l24 lab=nr}
C {lab_pin.sym} 0 250 0 0 {name=l25 lab=vss}
T {sets 64 uA at tt} 40 260 0 0 0.2 0.2 {}
T {bias lines} 0 560 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 640 0 0 {name=MVBC l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l26 lab=vbc}
C {lab_pin.sym} -20 640 0 0 {name=l27 lab=vbc}
C {lab_pin.sym} 20 610 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 20 640 0 0 {name=l29 lab=vdd}
T {W/L 40 leaves 0.1 V across the slice source} 40 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 640 0 0 {name=MVBCN l=0.3u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l30 lab=vbc}
C {lab_pin.sym} 400 640 0 0 {name=l31 lab=na}
C {lab_pin.sym} 440 670 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 440 640 0 0 {name=l33 lab=vss}
T {copy of MBETA1, 64 uA slews vbc fast} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 640 0 0 {name=MVBNP l=0.2u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=l34 lab=xn}
C {lab_pin.sym} 820 640 0 0 {name=l35 lab=vbp}
C {lab_pin.sym} 860 610 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 860 640 0 0 {name=l37 lab=vdd}
T {source of a quarter of the reference, 16 uA} 880 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 640 0 0 {name=MVBNC l=0.2u w=10u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 1240 640 0 0 {name=l39 lab=vbc}
C {lab_pin.sym} 1280 610 0 0 {name=l40 lab=xn}
C {lab_pin.sym} 1280 640 0 0 {name=l41 lab=vdd}
T {cascode of the quarter source} 1300 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 640 0 0 {name=MVBN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l42 lab=vbn}
C {lab_pin.sym} 1660 640 0 0 {name=l43 lab=vbn}
C {lab_pin.sym} 1700 670 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1700 640 0 0 {name=l45 lab=vss}
T {the OTA tail is six of these; 4 um2 for the tail current match} 1720 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 640 0 0 {name=CVBP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2100 670 0 0 {name=l47 lab=vbp}
T {holds vbp to vdd} 2140 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 860 0 0 {name=CVBC model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} 0 890 0 0 {name=l49 lab=vbc}
T {holds vbc to vdd} 40 900 0 0 0.2 0.2 {}
T {power-down} 0 1200 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=MPDINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1310 0 0 {name=l50 lab=pd_n}
C {lab_pin.sym} -20 1280 0 0 {name=l51 lab=pd}
C {lab_pin.sym} 20 1250 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 20 1280 0 0 {name=l53 lab=vdd}
T {inverter} 40 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1280 0 0 {name=MPDINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=l54 lab=pd_n}
C {lab_pin.sym} 400 1280 0 0 {name=l55 lab=pd}
C {lab_pin.sym} 440 1310 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 440 1280 0 0 {name=l57 lab=vss}
T {inverter} 460 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1280 0 0 {name=MOFFP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1310 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 820 1280 0 0 {name=l59 lab=pd_n}
C {lab_pin.sym} 860 1250 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 860 1280 0 0 {name=l61 lab=vdd}
T {pulls vbp to vdd} 880 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1280 0 0 {name=MOFFC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1310 0 0 {name=l62 lab=vbc}
C {lab_pin.sym} 1240 1280 0 0 {name=l63 lab=pd_n}
C {lab_pin.sym} 1280 1250 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1280 1280 0 0 {name=l65 lab=vdd}
T {pulls vbc to vdd} 1300 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1280 0 0 {name=MOFFA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l66 lab=na}
C {lab_pin.sym} 1660 1280 0 0 {name=l67 lab=pd}
C {lab_pin.sym} 1700 1310 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 1700 1280 0 0 {name=l69 lab=vss}
T {empties the core} 1720 1320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1280 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1250 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 2080 1280 0 0 {name=l71 lab=pd}
C {lab_pin.sym} 2120 1310 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2120 1280 0 0 {name=l73 lab=vss}
T {pulls vbn to vss} 2140 1320 0 0 0.2 0.2 {}
T {start-up} 0 1620 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MSTPU l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l74 lab=sn}
C {lab_pin.sym} -20 1700 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 20 1670 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 20 1700 0 0 {name=l77 lab=vdd}
T {pull-up weaker than MSTSENSE} 40 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1700 0 0 {name=MSTSENSE l=0.3u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1670 0 0 {name=l78 lab=sn}
C {lab_pin.sym} 400 1700 0 0 {name=l79 lab=na}
C {lab_pin.sym} 440 1730 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 440 1700 0 0 {name=l81 lab=vss}
T {half of MBETA1, holds sn low when running} 460 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1700 0 0 {name=MSTKICK l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1670 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 820 1700 0 0 {name=l83 lab=sn}
C {lab_pin.sym} 860 1730 0 0 {name=l84 lab=na}
C {lab_pin.sym} 860 1700 0 0 {name=l85 lab=vss}
T {lifts na until the core conducts} 880 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1700 0 0 {name=MSTPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l86 lab=sn}
C {lab_pin.sym} 1240 1700 0 0 {name=l87 lab=pd}
C {lab_pin.sym} 1280 1730 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 1280 1700 0 0 {name=l89 lab=vss}
T {no kick in power-down} 1300 1740 0 0 0.2 0.2 {}
