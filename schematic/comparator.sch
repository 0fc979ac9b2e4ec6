v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=rail}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p3 lab=inp}
C {ipin.sym} -300 160 0 0 {name=p4 lab=inn}
C {ipin.sym} -300 200 0 0 {name=p5 lab=refa}
C {ipin.sym} -300 240 0 0 {name=p6 lab=refb}
C {opin.sym} -300 280 0 0 {name=p7 lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {local clock inverter for the latch tail} -20 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rail}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=clkb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {local clock inverter for the latch tail} 400 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=clkb}
C {lab_pin.sym} 400 0 0 1 {name=l6 lab=clk}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=MA1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair A, L=0.5u keeps it in moderate inversion at 0.469 V} 820 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=dl}
C {lab_pin.sym} 820 0 0 1 {name=l10 lab=inp}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=sa}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MA2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair A, 5 um2 per device for 5 mV offset sigma} 1240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=dr}
C {lab_pin.sym} 1240 0 0 1 {name=l14 lab=refa}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=sa}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MB1 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair B, same as pair A so comparators k and 16-k mirror} 1660 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=dl}
C {lab_pin.sym} 1660 0 0 1 {name=l18 lab=refb}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=sb}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MB2 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pair B, 5 um2 per device for 5 mV offset sigma} 2080 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 lab=dr}
C {lab_pin.sym} 2080 0 0 1 {name=l22 lab=inn}
C {lab_pin.sym} 2120 30 0 0 {name=l23 lab=sb}
C {lab_pin.sym} 2120 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MTA l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak own tail, L=1u keeps pair A at high gm/Id} -20 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=sa}
C {lab_pin.sym} -20 220 0 1 {name=l26 lab=clk}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 220 0 0 {name=MTB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak own tail, lifts pair B toward moderate inversion for gain} 400 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 190 0 0 {name=l29 lab=sb}
C {lab_pin.sym} 400 220 0 1 {name=l30 lab=clk}
C {lab_pin.sym} 440 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 440 220 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 220 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the integrating node} 820 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 190 0 0 {name=l33 lab=rail}
C {lab_pin.sym} 820 220 0 1 {name=l34 lab=clk}
C {lab_pin.sym} 860 250 0 0 {name=l35 lab=dl}
C {lab_pin.sym} 860 220 0 0 {name=l36 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 220 0 0 {name=MR2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the integrating node} 1240 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 190 0 0 {name=l37 lab=rail}
C {lab_pin.sym} 1240 220 0 1 {name=l38 lab=clk}
C {lab_pin.sym} 1280 250 0 0 {name=l39 lab=dr}
C {lab_pin.sym} 1280 220 0 0 {name=l40 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MD1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds ol low until dl falls, 2 um2 for matching} 1660 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 190 0 0 {name=l41 lab=ol}
C {lab_pin.sym} 1660 220 0 1 {name=l42 lab=dl}
C {lab_pin.sym} 1700 250 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1700 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds or low until dr falls, 2 um2 for matching} 2080 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 190 0 0 {name=l45 lab=or}
C {lab_pin.sym} 2080 220 0 1 {name=l46 lab=dr}
C {lab_pin.sym} 2120 250 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 2120 220 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MT2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong latch tail, regeneration is not starved at ss_cold} -20 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=rail}
C {lab_pin.sym} -20 440 0 1 {name=l50 lab=clkb}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=tl}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MP1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS, 0.8 um2 since its offset reaches the input at half weight} 400 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 410 0 0 {name=l53 lab=tl}
C {lab_pin.sym} 400 440 0 1 {name=l54 lab=or}
C {lab_pin.sym} 440 470 0 0 {name=l55 lab=ol}
C {lab_pin.sym} 440 440 0 0 {name=l56 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 440 0 0 {name=MP2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS, 0.8 um2 since its offset reaches the input at half weight} 820 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 410 0 0 {name=l57 lab=tl}
C {lab_pin.sym} 820 440 0 1 {name=l58 lab=ol}
C {lab_pin.sym} 860 470 0 0 {name=l59 lab=or}
C {lab_pin.sym} 860 440 0 0 {name=l60 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MN1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch NMOS, offset divided by the first-stage gain} 1240 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 410 0 0 {name=l61 lab=ol}
C {lab_pin.sym} 1240 440 0 1 {name=l62 lab=or}
C {lab_pin.sym} 1280 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1280 440 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 440 0 0 {name=MN2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch NMOS, offset divided by the first-stage gain} 1660 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 410 0 0 {name=l65 lab=or}
C {lab_pin.sym} 1660 440 0 1 {name=l66 lab=ol}
C {lab_pin.sym} 1700 470 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1700 440 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 440 0 0 {name=ML1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, series PMOS four times the NMOS width} 2080 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 410 0 0 {name=l69 lab=rail}
C {lab_pin.sym} 2080 440 0 1 {name=l70 lab=or}
C {lab_pin.sym} 2120 470 0 0 {name=l71 lab=lq}
C {lab_pin.sym} 2120 440 0 0 {name=l72 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=ML2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, drives the encoder input} -20 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 630 0 0 {name=l73 lab=lq}
C {lab_pin.sym} -20 660 0 1 {name=l74 lab=qb}
C {lab_pin.sym} 20 690 0 0 {name=l75 lab=q}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 660 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 400 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 630 0 0 {name=l77 lab=q}
C {lab_pin.sym} 400 660 0 1 {name=l78 lab=or}
C {lab_pin.sym} 440 690 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 440 660 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 660 0 0 {name=ML4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 820 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 630 0 0 {name=l81 lab=q}
C {lab_pin.sym} 820 660 0 1 {name=l82 lab=qb}
C {lab_pin.sym} 860 690 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 860 660 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=ML5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, mirror of the q side} 1240 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 630 0 0 {name=l85 lab=rail}
C {lab_pin.sym} 1240 660 0 1 {name=l86 lab=ol}
C {lab_pin.sym} 1280 690 0 0 {name=l87 lab=lqb}
C {lab_pin.sym} 1280 660 0 0 {name=l88 lab=rail}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 660 0 0 {name=ML6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, mirror of the q side} 1660 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 630 0 0 {name=l89 lab=lqb}
C {lab_pin.sym} 1660 660 0 1 {name=l90 lab=q}
C {lab_pin.sym} 1700 690 0 0 {name=l91 lab=qb}
C {lab_pin.sym} 1700 660 0 0 {name=l92 lab=rail}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=ML7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down, same load on ol as on or} 2080 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 630 0 0 {name=l93 lab=qb}
C {lab_pin.sym} 2080 660 0 1 {name=l94 lab=ol}
C {lab_pin.sym} 2120 690 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2120 660 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=ML8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} -20 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=qb}
C {lab_pin.sym} -20 880 0 1 {name=l98 lab=q}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
