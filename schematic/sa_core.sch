v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p2 lab=rail}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=refp}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=vbp}
C {ipin.sym} -400 0 0 0 {name=p5 lab=vbc}
C {ipin.sym} -400 40 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 80 0 0 {name=p7 lab=s0}
C {ipin.sym} -400 120 0 0 {name=p8 lab=s1}
C {ipin.sym} -400 160 0 0 {name=p9 lab=s2}
C {ipin.sym} -400 200 0 0 {name=p10 lab=s3}
C {ipin.sym} -400 240 0 0 {name=p11 lab=s4}
C {ipin.sym} -400 280 0 0 {name=p12 lab=s5}
C {ipin.sym} -400 320 0 0 {name=p13 lab=s6}
C {ipin.sym} -400 360 0 0 {name=p14 lab=s7}
C {ipin.sym} -400 400 0 0 {name=p15 lab=s8}
C {ipin.sym} -400 440 0 0 {name=p16 lab=s9}
C {ipin.sym} -400 480 0 0 {name=p17 lab=s10}
C {ipin.sym} -400 520 0 0 {name=p18 lab=s11}
C {ipin.sym} -400 560 0 0 {name=p19 lab=s12}
C {ipin.sym} -400 600 0 0 {name=p20 lab=s13}
C {ipin.sym} -400 640 0 0 {name=p21 lab=s14}
C {ipin.sym} -400 680 0 0 {name=p22 lab=s15}
C {ipin.sym} -400 720 0 0 {name=p23 lab=bleed_hold}
C {ipin.sym} -400 760 0 0 {name=p24 lab=pd}
C {ipin.sym} -400 800 0 0 {name=p25 lab=boost}
C {opin.sym} -400 840 0 0 {name=p26 lab=ota_out}
C {iopin.sym} -400 880 0 0 {name=p27 lab=bleed_gate}
T {slices} 0 -80 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MSRC0 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l0 lab=x0}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l3 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=MCAS0 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l4 lab=rail}
C {lab_pin.sym} 400 0 0 0 {name=l5 lab=g0}
C {lab_pin.sym} 440 -30 0 0 {name=l6 lab=x0}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 460 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MON0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l8 lab=g0}
C {lab_pin.sym} 820 0 0 0 {name=l9 lab=s0}
C {lab_pin.sym} 860 30 0 0 {name=l10 lab=vbc}
C {lab_pin.sym} 860 0 0 0 {name=l11 lab=vss}
T {passes vbc, only gate charge flows} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=MOFF0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l12 lab=g0}
C {lab_pin.sym} 1240 0 0 0 {name=l13 lab=s0}
C {lab_pin.sym} 1280 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l15 lab=vdd}
T {ties the cascode gate to vdd} 1300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MSRC1 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l16 lab=x1}
C {lab_pin.sym} 1660 0 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1700 -30 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l19 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 1720 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MCAS1 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l20 lab=rail}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=g1}
C {lab_pin.sym} 2120 -30 0 0 {name=l22 lab=x1}
C {lab_pin.sym} 2120 0 0 0 {name=l23 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MON1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l24 lab=g1}
C {lab_pin.sym} -20 220 0 0 {name=l25 lab=s1}
C {lab_pin.sym} 20 250 0 0 {name=l26 lab=vbc}
C {lab_pin.sym} 20 220 0 0 {name=l27 lab=vss}
T {passes vbc, only gate charge flows} 40 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 0 {name=l28 lab=g1}
C {lab_pin.sym} 400 220 0 0 {name=l29 lab=s1}
C {lab_pin.sym} 440 190 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 440 220 0 0 {name=l31 lab=vdd}
T {ties the cascode gate to vdd} 460 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MSRC2 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l32 lab=x2}
C {lab_pin.sym} 820 220 0 0 {name=l33 lab=vbp}
C {lab_pin.sym} 860 190 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 860 220 0 0 {name=l35 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 880 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MCAS2 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 0 {name=l36 lab=rail}
C {lab_pin.sym} 1240 220 0 0 {name=l37 lab=g2}
C {lab_pin.sym} 1280 190 0 0 {name=l38 lab=x2}
C {lab_pin.sym} 1280 220 0 0 {name=l39 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 1300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MON2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l40 lab=g2}
C {lab_pin.sym} 1660 220 0 0 {name=l41 lab=s2}
C {lab_pin.sym} 1700 250 0 0 {name=l42 lab=vbc}
C {lab_pin.sym} 1700 220 0 0 {name=l43 lab=vss}
T {passes vbc, only gate charge flows} 1720 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 220 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 250 0 0 {name=l44 lab=g2}
C {lab_pin.sym} 2080 220 0 0 {name=l45 lab=s2}
C {lab_pin.sym} 2120 190 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 2120 220 0 0 {name=l47 lab=vdd}
T {ties the cascode gate to vdd} 2140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MSRC3 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l48 lab=x3}
C {lab_pin.sym} -20 440 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 20 410 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l51 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 40 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MCAS3 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 470 0 0 {name=l52 lab=rail}
C {lab_pin.sym} 400 440 0 0 {name=l53 lab=g3}
C {lab_pin.sym} 440 410 0 0 {name=l54 lab=x3}
C {lab_pin.sym} 440 440 0 0 {name=l55 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MON3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 410 0 0 {name=l56 lab=g3}
C {lab_pin.sym} 820 440 0 0 {name=l57 lab=s3}
C {lab_pin.sym} 860 470 0 0 {name=l58 lab=vbc}
C {lab_pin.sym} 860 440 0 0 {name=l59 lab=vss}
T {passes vbc, only gate charge flows} 880 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 440 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 470 0 0 {name=l60 lab=g3}
C {lab_pin.sym} 1240 440 0 0 {name=l61 lab=s3}
C {lab_pin.sym} 1280 410 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1280 440 0 0 {name=l63 lab=vdd}
T {ties the cascode gate to vdd} 1300 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 440 0 0 {name=MSRC4 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l64 lab=x4}
C {lab_pin.sym} 1660 440 0 0 {name=l65 lab=vbp}
C {lab_pin.sym} 1700 410 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1700 440 0 0 {name=l67 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 1720 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=MCAS4 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l68 lab=rail}
C {lab_pin.sym} 2080 440 0 0 {name=l69 lab=g4}
C {lab_pin.sym} 2120 410 0 0 {name=l70 lab=x4}
C {lab_pin.sym} 2120 440 0 0 {name=l71 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 2140 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MON4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l72 lab=g4}
C {lab_pin.sym} -20 660 0 0 {name=l73 lab=s4}
C {lab_pin.sym} 20 690 0 0 {name=l74 lab=vbc}
C {lab_pin.sym} 20 660 0 0 {name=l75 lab=vss}
T {passes vbc, only gate charge flows} 40 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 660 0 0 {name=MOFF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 690 0 0 {name=l76 lab=g4}
C {lab_pin.sym} 400 660 0 0 {name=l77 lab=s4}
C {lab_pin.sym} 440 630 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 440 660 0 0 {name=l79 lab=vdd}
T {ties the cascode gate to vdd} 460 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 660 0 0 {name=MSRC5 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 690 0 0 {name=l80 lab=x5}
C {lab_pin.sym} 820 660 0 0 {name=l81 lab=vbp}
C {lab_pin.sym} 860 630 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 860 660 0 0 {name=l83 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 880 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=MCAS5 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 690 0 0 {name=l84 lab=rail}
C {lab_pin.sym} 1240 660 0 0 {name=l85 lab=g5}
C {lab_pin.sym} 1280 630 0 0 {name=l86 lab=x5}
C {lab_pin.sym} 1280 660 0 0 {name=l87 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 1300 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MON5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 630 0 0 {name=l88 lab=g5}
C {lab_pin.sym} 1660 660 0 0 {name=l89 lab=s5}
C {lab_pin.sym} 1700 690 0 0 {name=l90 lab=vbc}
C {lab_pin.sym} 1700 660 0 0 {name=l91 lab=vss}
T {passes vbc, only gate charge flows} 1720 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=MOFF5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l92 lab=g5}
C {lab_pin.sym} 2080 660 0 0 {name=l93 lab=s5}
C {lab_pin.sym} 2120 630 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 2120 660 0 0 {name=l95 lab=vdd}
T {ties the cascode gate to vdd} 2140 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MSRC6 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 910 0 0 {name=l96 lab=x6}
C {lab_pin.sym} -20 880 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 20 850 0 0 {name=l98 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l99 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 40 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 880 0 0 {name=MCAS6 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 910 0 0 {name=l100 lab=rail}
C {lab_pin.sym} 400 880 0 0 {name=l101 lab=g6}
C {lab_pin.sym} 440 850 0 0 {name=l102 lab=x6}
C {lab_pin.sym} 440 880 0 0 {name=l103 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 460 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MON6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 850 0 0 {name=l104 lab=g6}
C {lab_pin.sym} 820 880 0 0 {name=l105 lab=s6}
C {lab_pin.sym} 860 910 0 0 {name=l106 lab=vbc}
C {lab_pin.sym} 860 880 0 0 {name=l107 lab=vss}
T {passes vbc, only gate charge flows} 880 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MOFF6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 910 0 0 {name=l108 lab=g6}
C {lab_pin.sym} 1240 880 0 0 {name=l109 lab=s6}
C {lab_pin.sym} 1280 850 0 0 {name=l110 lab=vdd}
C {lab_pin.sym} 1280 880 0 0 {name=l111 lab=vdd}
T {ties the cascode gate to vdd} 1300 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=MSRC7 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 910 0 0 {name=l112 lab=x7}
C {lab_pin.sym} 1660 880 0 0 {name=l113 lab=vbp}
C {lab_pin.sym} 1700 850 0 0 {name=l114 lab=vdd}
C {lab_pin.sym} 1700 880 0 0 {name=l115 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 1720 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=MCAS7 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 910 0 0 {name=l116 lab=rail}
C {lab_pin.sym} 2080 880 0 0 {name=l117 lab=g7}
C {lab_pin.sym} 2120 850 0 0 {name=l118 lab=x7}
C {lab_pin.sym} 2120 880 0 0 {name=l119 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 2140 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MON7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l120 lab=g7}
C {lab_pin.sym} -20 1100 0 0 {name=l121 lab=s7}
C {lab_pin.sym} 20 1130 0 0 {name=l122 lab=vbc}
C {lab_pin.sym} 20 1100 0 0 {name=l123 lab=vss}
T {passes vbc, only gate charge flows} 40 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MOFF7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1130 0 0 {name=l124 lab=g7}
C {lab_pin.sym} 400 1100 0 0 {name=l125 lab=s7}
C {lab_pin.sym} 440 1070 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 440 1100 0 0 {name=l127 lab=vdd}
T {ties the cascode gate to vdd} 460 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1100 0 0 {name=MSRC8 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1130 0 0 {name=l128 lab=x8}
C {lab_pin.sym} 820 1100 0 0 {name=l129 lab=vbp}
C {lab_pin.sym} 860 1070 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 860 1100 0 0 {name=l131 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 880 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1100 0 0 {name=MCAS8 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 0 {name=l132 lab=rail}
C {lab_pin.sym} 1240 1100 0 0 {name=l133 lab=g8}
C {lab_pin.sym} 1280 1070 0 0 {name=l134 lab=x8}
C {lab_pin.sym} 1280 1100 0 0 {name=l135 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 1300 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1100 0 0 {name=MON8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l136 lab=g8}
C {lab_pin.sym} 1660 1100 0 0 {name=l137 lab=s8}
C {lab_pin.sym} 1700 1130 0 0 {name=l138 lab=vbc}
C {lab_pin.sym} 1700 1100 0 0 {name=l139 lab=vss}
T {passes vbc, only gate charge flows} 1720 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MOFF8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1130 0 0 {name=l140 lab=g8}
C {lab_pin.sym} 2080 1100 0 0 {name=l141 lab=s8}
C {lab_pin.sym} 2120 1070 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2120 1100 0 0 {name=l143 lab=vdd}
T {ties the cascode gate to vdd} 2140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1320 0 0 {name=MSRC9 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1350 0 0 {name=l144 lab=x9}
C {lab_pin.sym} -20 1320 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 20 1290 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 20 1320 0 0 {name=l147 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 40 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1320 0 0 {name=MCAS9 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1350 0 0 {name=l148 lab=rail}
C {lab_pin.sym} 400 1320 0 0 {name=l149 lab=g9}
C {lab_pin.sym} 440 1290 0 0 {name=l150 lab=x9}
C {lab_pin.sym} 440 1320 0 0 {name=l151 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 460 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1320 0 0 {name=MON9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l152 lab=g9}
C {lab_pin.sym} 820 1320 0 0 {name=l153 lab=s9}
C {lab_pin.sym} 860 1350 0 0 {name=l154 lab=vbc}
C {lab_pin.sym} 860 1320 0 0 {name=l155 lab=vss}
T {passes vbc, only gate charge flows} 880 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1320 0 0 {name=MOFF9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 0 {name=l156 lab=g9}
C {lab_pin.sym} 1240 1320 0 0 {name=l157 lab=s9}
C {lab_pin.sym} 1280 1290 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 1280 1320 0 0 {name=l159 lab=vdd}
T {ties the cascode gate to vdd} 1300 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1320 0 0 {name=MSRC10 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1350 0 0 {name=l160 lab=x10}
C {lab_pin.sym} 1660 1320 0 0 {name=l161 lab=vbp}
C {lab_pin.sym} 1700 1290 0 0 {name=l162 lab=vdd}
C {lab_pin.sym} 1700 1320 0 0 {name=l163 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 1720 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1320 0 0 {name=MCAS10 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1350 0 0 {name=l164 lab=rail}
C {lab_pin.sym} 2080 1320 0 0 {name=l165 lab=g10}
C {lab_pin.sym} 2120 1290 0 0 {name=l166 lab=x10}
C {lab_pin.sym} 2120 1320 0 0 {name=l167 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 2140 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=MON10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l168 lab=g10}
C {lab_pin.sym} -20 1540 0 0 {name=l169 lab=s10}
C {lab_pin.sym} 20 1570 0 0 {name=l170 lab=vbc}
C {lab_pin.sym} 20 1540 0 0 {name=l171 lab=vss}
T {passes vbc, only gate charge flows} 40 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1540 0 0 {name=MOFF10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 0 {name=l172 lab=g10}
C {lab_pin.sym} 400 1540 0 0 {name=l173 lab=s10}
C {lab_pin.sym} 440 1510 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 440 1540 0 0 {name=l175 lab=vdd}
T {ties the cascode gate to vdd} 460 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1540 0 0 {name=MSRC11 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 0 {name=l176 lab=x11}
C {lab_pin.sym} 820 1540 0 0 {name=l177 lab=vbp}
C {lab_pin.sym} 860 1510 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 860 1540 0 0 {name=l179 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 880 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1540 0 0 {name=MCAS11 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 0 {name=l180 lab=rail}
C {lab_pin.sym} 1240 1540 0 0 {name=l181 lab=g11}
C {lab_pin.sym} 1280 1510 0 0 {name=l182 lab=x11}
C {lab_pin.sym} 1280 1540 0 0 {name=l183 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 1300 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1540 0 0 {name=MON11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1510 0 0 {name=l184 lab=g11}
C {lab_pin.sym} 1660 1540 0 0 {name=l185 lab=s11}
C {lab_pin.sym} 1700 1570 0 0 {name=l186 lab=vbc}
C {lab_pin.sym} 1700 1540 0 0 {name=l187 lab=vss}
T {passes vbc, only gate charge flows} 1720 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1540 0 0 {name=MOFF11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1570 0 0 {name=l188 lab=g11}
C {lab_pin.sym} 2080 1540 0 0 {name=l189 lab=s11}
C {lab_pin.sym} 2120 1510 0 0 {name=l190 lab=vdd}
C {lab_pin.sym} 2120 1540 0 0 {name=l191 lab=vdd}
T {ties the cascode gate to vdd} 2140 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MSRC12 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l192 lab=x12}
C {lab_pin.sym} -20 1760 0 0 {name=l193 lab=vbp}
C {lab_pin.sym} 20 1730 0 0 {name=l194 lab=vdd}
C {lab_pin.sym} 20 1760 0 0 {name=l195 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 40 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1760 0 0 {name=MCAS12 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1790 0 0 {name=l196 lab=rail}
C {lab_pin.sym} 400 1760 0 0 {name=l197 lab=g12}
C {lab_pin.sym} 440 1730 0 0 {name=l198 lab=x12}
C {lab_pin.sym} 440 1760 0 0 {name=l199 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 460 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1760 0 0 {name=MON12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1730 0 0 {name=l200 lab=g12}
C {lab_pin.sym} 820 1760 0 0 {name=l201 lab=s12}
C {lab_pin.sym} 860 1790 0 0 {name=l202 lab=vbc}
C {lab_pin.sym} 860 1760 0 0 {name=l203 lab=vss}
T {passes vbc, only gate charge flows} 880 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1760 0 0 {name=MOFF12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l204 lab=g12}
C {lab_pin.sym} 1240 1760 0 0 {name=l205 lab=s12}
C {lab_pin.sym} 1280 1730 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1280 1760 0 0 {name=l207 lab=vdd}
T {ties the cascode gate to vdd} 1300 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1760 0 0 {name=MSRC13 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l208 lab=x13}
C {lab_pin.sym} 1660 1760 0 0 {name=l209 lab=vbp}
C {lab_pin.sym} 1700 1730 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 1700 1760 0 0 {name=l211 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 1720 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1760 0 0 {name=MCAS13 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l212 lab=rail}
C {lab_pin.sym} 2080 1760 0 0 {name=l213 lab=g13}
C {lab_pin.sym} 2120 1730 0 0 {name=l214 lab=x13}
C {lab_pin.sym} 2120 1760 0 0 {name=l215 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 2140 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MON13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l216 lab=g13}
C {lab_pin.sym} -20 1980 0 0 {name=l217 lab=s13}
C {lab_pin.sym} 20 2010 0 0 {name=l218 lab=vbc}
C {lab_pin.sym} 20 1980 0 0 {name=l219 lab=vss}
T {passes vbc, only gate charge flows} 40 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1980 0 0 {name=MOFF13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2010 0 0 {name=l220 lab=g13}
C {lab_pin.sym} 400 1980 0 0 {name=l221 lab=s13}
C {lab_pin.sym} 440 1950 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 440 1980 0 0 {name=l223 lab=vdd}
T {ties the cascode gate to vdd} 460 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1980 0 0 {name=MSRC14 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2010 0 0 {name=l224 lab=x14}
C {lab_pin.sym} 820 1980 0 0 {name=l225 lab=vbp}
C {lab_pin.sym} 860 1950 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 860 1980 0 0 {name=l227 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 880 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1980 0 0 {name=MCAS14 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2010 0 0 {name=l228 lab=rail}
C {lab_pin.sym} 1240 1980 0 0 {name=l229 lab=g14}
C {lab_pin.sym} 1280 1950 0 0 {name=l230 lab=x14}
C {lab_pin.sym} 1280 1980 0 0 {name=l231 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 1300 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1980 0 0 {name=MON14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1950 0 0 {name=l232 lab=g14}
C {lab_pin.sym} 1660 1980 0 0 {name=l233 lab=s14}
C {lab_pin.sym} 1700 2010 0 0 {name=l234 lab=vbc}
C {lab_pin.sym} 1700 1980 0 0 {name=l235 lab=vss}
T {passes vbc, only gate charge flows} 1720 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1980 0 0 {name=MOFF14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2010 0 0 {name=l236 lab=g14}
C {lab_pin.sym} 2080 1980 0 0 {name=l237 lab=s14}
C {lab_pin.sym} 2120 1950 0 0 {name=l238 lab=vdd}
C {lab_pin.sym} 2120 1980 0 0 {name=l239 lab=vdd}
T {ties the cascode gate to vdd} 2140 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=MSRC15 l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 0 {name=l240 lab=x15}
C {lab_pin.sym} -20 2200 0 0 {name=l241 lab=vbp}
C {lab_pin.sym} 20 2170 0 0 {name=l242 lab=vdd}
C {lab_pin.sym} 20 2200 0 0 {name=l243 lab=vdd}
T {1.3 times the reference: a count of 14 rests inside the inner window at ss_cold} 40 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=MCAS15 l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2230 0 0 {name=l244 lab=rail}
C {lab_pin.sym} 400 2200 0 0 {name=l245 lab=g15}
C {lab_pin.sym} 440 2170 0 0 {name=l246 lab=x15}
C {lab_pin.sym} 440 2200 0 0 {name=l247 lab=vdd}
T {W 52u keeps the rail side near 45 fF a slice} 460 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2200 0 0 {name=MON15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2170 0 0 {name=l248 lab=g15}
C {lab_pin.sym} 820 2200 0 0 {name=l249 lab=s15}
C {lab_pin.sym} 860 2230 0 0 {name=l250 lab=vbc}
C {lab_pin.sym} 860 2200 0 0 {name=l251 lab=vss}
T {passes vbc, only gate charge flows} 880 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2200 0 0 {name=MOFF15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2230 0 0 {name=l252 lab=g15}
C {lab_pin.sym} 1240 2200 0 0 {name=l253 lab=s15}
C {lab_pin.sym} 1280 2170 0 0 {name=l254 lab=vdd}
C {lab_pin.sym} 1280 2200 0 0 {name=l255 lab=vdd}
T {ties the cascode gate to vdd} 1300 2240 0 0 0.2 0.2 {}
T {bleed and hold} 0 2540 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2620 0 0 {name=MBLEED l=0.3u w=520u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2650 0 0 {name=l256 lab=vss}
C {lab_pin.sym} -20 2620 0 0 {name=l257 lab=bleed_gate}
C {lab_pin.sym} 20 2590 0 0 {name=l258 lab=rail}
C {lab_pin.sym} 20 2620 0 0 {name=l259 lab=rail}
T {520u/0.3u keeps the OTA output above the tail at 8 slices}} 40 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2620 0 0 {name=MHOLD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2650 0 0 {name=l260 lab=bleed_gate}
C {lab_pin.sym} 400 2620 0 0 {name=l261 lab=hold_n}
C {lab_pin.sym} 440 2590 0 0 {name=l262 lab=rail}
C {lab_pin.sym} 440 2620 0 0 {name=l263 lab=rail}
T {ties the bleed gate to the rail} 460 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2620 0 0 {name=MHINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2650 0 0 {name=l264 lab=hold_n}
C {lab_pin.sym} 820 2620 0 0 {name=l265 lab=bleed_hold}
C {lab_pin.sym} 860 2590 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 860 2620 0 0 {name=l267 lab=vdd}
T {vdd-domain inverter} 880 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2620 0 0 {name=MHINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2590 0 0 {name=l268 lab=hold_n}
C {lab_pin.sym} 1240 2620 0 0 {name=l269 lab=bleed_hold}
C {lab_pin.sym} 1280 2650 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1280 2620 0 0 {name=l271 lab=vss}
T {vdd-domain inverter} 1300 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2620 0 0 {name=MDIS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2590 0 0 {name=l272 lab=rail}
C {lab_pin.sym} 1660 2620 0 0 {name=l273 lab=pd}
C {lab_pin.sym} 1700 2650 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 1700 2620 0 0 {name=l275 lab=vss}
T {empties Crail in about 0.2 us} 1720 2660 0 0 0.2 0.2 {}
T {OTA} 0 2960 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3040 0 0 {name=MTAIL l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3010 0 0 {name=l276 lab=tail}
C {lab_pin.sym} -20 3040 0 0 {name=l277 lab=vbn}
C {lab_pin.sym} 20 3070 0 0 {name=l278 lab=vss}
C {lab_pin.sym} 20 3040 0 0 {name=l279 lab=vss}
T {six times the vbn diode} 40 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 3040 0 0 {name=MINREF l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 3010 0 0 {name=l280 lab=diode}
C {lab_pin.sym} 400 3040 0 0 {name=l281 lab=refp}
C {lab_pin.sym} 440 3070 0 0 {name=l282 lab=tail}
C {lab_pin.sym} 440 3040 0 0 {name=l283 lab=vss}
T {64 um2 for offset, W/L 16 keeps the tail low}} 460 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 3040 0 0 {name=MINDIV l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 3010 0 0 {name=l284 lab=ota_out}
C {lab_pin.sym} 820 3040 0 0 {name=l285 lab=sense}
C {lab_pin.sym} 860 3070 0 0 {name=l286 lab=tail}
C {lab_pin.sym} 860 3040 0 0 {name=l287 lab=vss}
T {64 um2 for offset, W/L 16 keeps the tail low}} 880 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 3040 0 0 {name=MLOADD l=0.3u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 3070 0 0 {name=l288 lab=diode}
C {lab_pin.sym} 1240 3040 0 0 {name=l289 lab=diode}
C {lab_pin.sym} 1280 3010 0 0 {name=l290 lab=rail}
C {lab_pin.sym} 1280 3040 0 0 {name=l291 lab=rail}
T {bleed replica at 1/4 width, 30 um2 for offset}} 1300 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3040 0 0 {name=MLOADO l=0.3u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 3070 0 0 {name=l292 lab=ota_out}
C {lab_pin.sym} 1660 3040 0 0 {name=l293 lab=diode}
C {lab_pin.sym} 1700 3010 0 0 {name=l294 lab=rail}
C {lab_pin.sym} 1700 3040 0 0 {name=l295 lab=rail}
T {bleed replica at 1/4 width, 30 um2 for offset}} 1720 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 2100 3040 0 0 {name=RGAIN w=0.5u l=1600u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3010 0 0 {name=l322 lab=diode}
C {lab_pin.sym} 2100 3070 0 0 {name=l323 lab=ota_out}
T {rsil, about 22 kohm: low OTA gain lets the rest point droop with the bleed; its positive TC keeps the droop at ss_cold} 2140 3080 0 0 0.2 0.2 {}
T {rail divider} 0 3380 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 3460 0 0 {name=RTOP w=1u l=49.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3430 0 0 {name=l296 lab=rail}
C {lab_pin.sym} 0 3490 0 0 {name=l297 lab=sense}
T {3% long, sets the rail 4 mV high}} 40 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 3460 0 0 {name=RBOT0 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 3430 0 0 {name=l298 lab=sense}
C {lab_pin.sym} 420 3490 0 0 {name=l299 lab=d1}
T {1u wide units halve the ratio mismatch} 460 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 3460 0 0 {name=RBOT1 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 3430 0 0 {name=l300 lab=d1}
C {lab_pin.sym} 840 3490 0 0 {name=l301 lab=d2}
T {1u wide units halve the ratio mismatch} 880 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 3460 0 0 {name=RBOT2 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 3430 0 0 {name=l302 lab=d2}
C {lab_pin.sym} 1260 3490 0 0 {name=l303 lab=d3}
T {1u wide units halve the ratio mismatch} 1300 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1680 3460 0 0 {name=RBOT3 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 3430 0 0 {name=l304 lab=d3}
C {lab_pin.sym} 1680 3490 0 0 {name=l305 lab=d4}
T {1u wide units halve the ratio mismatch} 1720 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 3460 0 0 {name=RBOT4 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 3430 0 0 {name=l306 lab=d4}
C {lab_pin.sym} 2100 3490 0 0 {name=l307 lab=vss}
T {1u wide units halve the ratio mismatch} 2140 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3660 0 0 {name=CTOP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3630 0 0 {name=l324 lab=rail}
C {lab_pin.sym} 0 3690 0 0 {name=l325 lab=sense}
T {1.35 pF across the top resistor offsets the input pair gate load on sense} 40 3700 0 0 0.2 0.2 {}
T {rail capacitor} 0 3800 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 3880 0 0 {name=CRAIL model=cap_cmim w=73u l=73u m=15 spiceprefix=X}
C {lab_pin.sym} 0 3850 0 0 {name=l308 lab=rail}
C {lab_pin.sym} 0 3910 0 0 {name=l309 lab=vss}
T {15 plates of 5,329 um2 make 120 pF} 40 3920 0 0 0.2 0.2 {}
T {CHARGE boost} 0 4220 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4300 0 0 {name=MBOOST l=0.5u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4330 0 0 {name=l310 lab=rail}
C {lab_pin.sym} -20 4300 0 0 {name=l311 lab=boost_n}
C {lab_pin.sym} 20 4270 0 0 {name=l312 lab=vdd}
C {lab_pin.sym} 20 4300 0 0 {name=l313 lab=vdd}
T {L 0.5u keeps 0.7 to 2 mA from rail 0 to 0.9 V over corners} 40 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 4300 0 0 {name=MBINVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 4330 0 0 {name=l314 lab=boost_n}
C {lab_pin.sym} 400 4300 0 0 {name=l315 lab=boost}
C {lab_pin.sym} 440 4270 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 440 4300 0 0 {name=l317 lab=vdd}
T {vdd-domain inverter, holds the boost gate at vdd} 460 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 4300 0 0 {name=MBINVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 4270 0 0 {name=l318 lab=boost_n}
C {lab_pin.sym} 820 4300 0 0 {name=l319 lab=boost}
C {lab_pin.sym} 860 4330 0 0 {name=l320 lab=vss}
C {lab_pin.sym} 860 4300 0 0 {name=l321 lab=vss}
T {vdd-domain inverter} 880 4340 0 0 0.2 0.2 {}
