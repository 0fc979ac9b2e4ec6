v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p3 lab=rail}
C {ipin.sym} -300 160 0 0 {name=p4 lab=refp}
C {ipin.sym} -300 200 0 0 {name=p5 lab=outer}
C {opin.sym} -300 240 0 0 {name=p6 lab=lo}
C {opin.sym} -300 280 0 0 {name=p7 lab=hi}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RA1 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {upper arm, 8u wide, a quarter of the impedance, so the taps follow the rail without caps} -20 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rail}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=da}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RA2 w=8e-6 l=56.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {upper arm, 2.3u longer than RA1 centres the thresholds; 23 kohm in all, 39 uA from the rail} 400 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=da}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=tlo}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=RB1 w=8e-6 l=5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {outer to inner low tap, 0.75% of the divider for 8 mV} 820 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=tlo}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=tlo_inner}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=RC1 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 1240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=thi}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=dc1}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=RC2 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 1660 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 lab=dc1}
C {lab_pin.sym} 1680 30 0 0 {name=l10 lab=dc2}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RC3 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 2080 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=dc2}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=dc3}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=RC4 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 2500 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l13 lab=dc3}
C {lab_pin.sym} 2520 30 0 0 {name=l14 lab=dc4}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=RC5 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 2920 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 -30 0 0 {name=l15 lab=dc4}
C {lab_pin.sym} 2940 30 0 0 {name=l16 lab=dc5}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=RC6 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} -20 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 190 0 0 {name=l17 lab=dc5}
C {lab_pin.sym} 0 250 0 0 {name=l18 lab=dc6}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=RC7 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 400 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 190 0 0 {name=l19 lab=dc6}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=dc7}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=RC8 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 820 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 190 0 0 {name=l21 lab=dc7}
C {lab_pin.sym} 840 250 0 0 {name=l22 lab=dc8}
C {sg13g2_pr/rppd.sym} 1260 220 0 0 {name=RC9 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 1240 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 190 0 0 {name=l23 lab=dc8}
C {lab_pin.sym} 1260 250 0 0 {name=l24 lab=dc9}
C {sg13g2_pr/rppd.sym} 1680 220 0 0 {name=RC10 w=8e-6 l=54.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {lower arm unit, same geometry as the upper arm} 1660 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 190 0 0 {name=l25 lab=dc9}
C {lab_pin.sym} 1680 250 0 0 {name=l26 lab=dc10}
C {sg13g2_pr/rppd.sym} 2100 220 0 0 {name=RC11 w=8e-6 l=22.54e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {trims the lower arm to 0.75/0.921 of the divider} 2080 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 190 0 0 {name=l27 lab=dc10}
C {lab_pin.sym} 2100 250 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 440 0 0 {name=MPlo1 l=2.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160 um2 for 0.43 mV pair sigma, W/L=26 for gm/Id near 20} 820 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 410 0 0 {name=l37 lab=palo}
C {lab_pin.sym} 820 440 0 1 {name=l38 lab=glo}
C {lab_pin.sym} 860 470 0 0 {name=l39 lab=cslo}
C {lab_pin.sym} 860 440 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 440 0 0 {name=MPlo2 l=2.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160 um2 for 0.43 mV pair sigma, W/L=26 for gm/Id near 20} 1240 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 410 0 0 {name=l41 lab=pblo}
C {lab_pin.sym} 1240 440 0 1 {name=l42 lab=refp}
C {lab_pin.sym} 1280 470 0 0 {name=l43 lab=cslo}
C {lab_pin.sym} 1280 440 0 0 {name=l44 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 440 0 0 {name=RLlo1 w=1e-6 l=155.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kohm load, 0.4 V drop gives a gain near 7} 1660 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 410 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1680 470 0 0 {name=l46 lab=palo}
C {sg13g2_pr/rppd.sym} 2100 440 0 0 {name=RLlo2 w=1e-6 l=155.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kohm load, 155 um2 keeps its offset under 0.1 mV} 2080 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 410 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2100 470 0 0 {name=l48 lab=pblo}
C {sg13g2_pr/rppd.sym} 2520 440 0 0 {name=RTlo w=1e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm tail, half the load so the drop tracks the source voltage} 2500 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 410 0 0 {name=l49 lab=cslo}
C {lab_pin.sym} 2520 470 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 440 0 0 {name=MPhi1 l=2.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160 um2 for 0.43 mV pair sigma, W/L=26 for gm/Id near 20} 2920 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 410 0 0 {name=l51 lab=pahi}
C {lab_pin.sym} 2920 440 0 1 {name=l52 lab=ghi}
C {lab_pin.sym} 2960 470 0 0 {name=l53 lab=cshi}
C {lab_pin.sym} 2960 440 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=MPhi2 l=2.5u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {160 um2 for 0.43 mV pair sigma, W/L=26 for gm/Id near 20} -20 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 630 0 0 {name=l55 lab=pbhi}
C {lab_pin.sym} -20 660 0 1 {name=l56 lab=refp}
C {lab_pin.sym} 20 690 0 0 {name=l57 lab=cshi}
C {lab_pin.sym} 20 660 0 0 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 420 660 0 0 {name=RLhi1 w=1e-6 l=155.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kohm load, 0.4 V drop gives a gain near 7} 400 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 420 690 0 0 {name=l60 lab=pahi}
C {sg13g2_pr/rppd.sym} 840 660 0 0 {name=RLhi2 w=1e-6 l=155.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {40 kohm load, 155 um2 keeps its offset under 0.1 mV} 820 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 630 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 840 690 0 0 {name=l62 lab=pbhi}
C {sg13g2_pr/rppd.sym} 1260 660 0 0 {name=RThi w=1e-6 l=77.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {20 kohm tail, half the load so the drop tracks the source voltage} 1240 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 630 0 0 {name=l63 lab=cshi}
C {lab_pin.sym} 1260 690 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 660 0 0 {name=MIlo1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2 pair, its offset is divided by the preamp gain} 1660 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 630 0 0 {name=l65 lab=dllo}
C {lab_pin.sym} 1660 660 0 1 {name=l66 lab=palo}
C {lab_pin.sym} 1700 690 0 0 {name=l67 lab=stlo}
C {lab_pin.sym} 1700 660 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 660 0 0 {name=MIlo2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2 pair, its offset is divided by the preamp gain} 2080 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 630 0 0 {name=l69 lab=drlo}
C {lab_pin.sym} 2080 660 0 1 {name=l70 lab=pblo}
C {lab_pin.sym} 2120 690 0 0 {name=l71 lab=stlo}
C {lab_pin.sym} 2120 660 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 660 0 0 {name=MTlo l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak tail keeps the pair at high gm/Id, on while clk is low} 2500 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 630 0 0 {name=l73 lab=stlo}
C {lab_pin.sym} 2500 660 0 1 {name=l74 lab=clkb}
C {lab_pin.sym} 2540 690 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2540 660 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 660 0 0 {name=MRlo1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the integrating node while clk is high} 2920 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 630 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2920 660 0 1 {name=l78 lab=clkb}
C {lab_pin.sym} 2960 690 0 0 {name=l79 lab=dllo}
C {lab_pin.sym} 2960 660 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MRlo2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the integrating node while clk is high} -20 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 850 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} -20 880 0 1 {name=l82 lab=clkb}
C {lab_pin.sym} 20 910 0 0 {name=l83 lab=drlo}
C {lab_pin.sym} 20 880 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MDlo1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds ol low until dl falls, 2 um2 for matching} 400 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 850 0 0 {name=l85 lab=ollo}
C {lab_pin.sym} 400 880 0 1 {name=l86 lab=dllo}
C {lab_pin.sym} 440 910 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 440 880 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 880 0 0 {name=MDlo2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds or low until dr falls, 2 um2 for matching} 820 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 850 0 0 {name=l89 lab=orlo}
C {lab_pin.sym} 820 880 0 1 {name=l90 lab=drlo}
C {lab_pin.sym} 860 910 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 860 880 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=MUlo l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch tail, on while clk is low; 1u/0.5u limits the current through MQ and MD before they let go, whose charge follows the rail} 1240 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 850 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1240 880 0 1 {name=l94 lab=clk}
C {lab_pin.sym} 1280 910 0 0 {name=l95 lab=tllo}
C {lab_pin.sym} 1280 880 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 880 0 0 {name=MQlo1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS, 0.8 um2 for matching} 1660 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 850 0 0 {name=l97 lab=tllo}
C {lab_pin.sym} 1660 880 0 1 {name=l98 lab=orlo}
C {lab_pin.sym} 1700 910 0 0 {name=l99 lab=ollo}
C {lab_pin.sym} 1700 880 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 880 0 0 {name=MQlo2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS, 0.8 um2 for matching} 2080 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 850 0 0 {name=l101 lab=tllo}
C {lab_pin.sym} 2080 880 0 1 {name=l102 lab=ollo}
C {lab_pin.sym} 2120 910 0 0 {name=l103 lab=orlo}
C {lab_pin.sym} 2120 880 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 880 0 0 {name=MNlo1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch NMOS} 2500 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 850 0 0 {name=l105 lab=ollo}
C {lab_pin.sym} 2500 880 0 1 {name=l106 lab=orlo}
C {lab_pin.sym} 2540 910 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 2540 880 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 880 0 0 {name=MNlo2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch NMOS} 2920 925 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 850 0 0 {name=l109 lab=orlo}
C {lab_pin.sym} 2920 880 0 1 {name=l110 lab=ollo}
C {lab_pin.sym} 2960 910 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2960 880 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MLlo1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, series PMOS} -20 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1070 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1100 0 1 {name=l114 lab=orlo}
C {lab_pin.sym} 20 1130 0 0 {name=l115 lab=lqlo}
C {lab_pin.sym} 20 1100 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=MLlo2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, drives a flip-flop input at full swing} 400 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1070 0 0 {name=l117 lab=lqlo}
C {lab_pin.sym} 400 1100 0 1 {name=l118 lab=qblo}
C {lab_pin.sym} 440 1130 0 0 {name=l119 lab=lo}
C {lab_pin.sym} 440 1100 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1100 0 0 {name=MLlo3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 820 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1070 0 0 {name=l121 lab=lo}
C {lab_pin.sym} 820 1100 0 1 {name=l122 lab=orlo}
C {lab_pin.sym} 860 1130 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 860 1100 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1100 0 0 {name=MLlo4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 1240 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1070 0 0 {name=l125 lab=lo}
C {lab_pin.sym} 1240 1100 0 1 {name=l126 lab=qblo}
C {lab_pin.sym} 1280 1130 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1280 1100 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1100 0 0 {name=MLlo5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, mirror of the output side} 1660 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1070 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1660 1100 0 1 {name=l130 lab=ollo}
C {lab_pin.sym} 1700 1130 0 0 {name=l131 lab=lqblo}
C {lab_pin.sym} 1700 1100 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MLlo6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, mirror of the output side} 2080 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1070 0 0 {name=l133 lab=lqblo}
C {lab_pin.sym} 2080 1100 0 1 {name=l134 lab=lo}
C {lab_pin.sym} 2120 1130 0 0 {name=l135 lab=qblo}
C {lab_pin.sym} 2120 1100 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1100 0 0 {name=MLlo7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down, same load on ol as on or} 2500 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1070 0 0 {name=l137 lab=qblo}
C {lab_pin.sym} 2500 1100 0 1 {name=l138 lab=ollo}
C {lab_pin.sym} 2540 1130 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 2540 1100 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1100 0 0 {name=MLlo8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 2920 1145 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 1070 0 0 {name=l141 lab=qblo}
C {lab_pin.sym} 2920 1100 0 1 {name=l142 lab=lo}
C {lab_pin.sym} 2960 1130 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 2960 1100 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MIhi1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2 pair, its offset is divided by the preamp gain} -20 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1290 0 0 {name=l145 lab=dlhi}
C {lab_pin.sym} -20 1320 0 1 {name=l146 lab=pbhi}
C {lab_pin.sym} 20 1350 0 0 {name=l147 lab=sthi}
C {lab_pin.sym} 20 1320 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1320 0 0 {name=MIhi2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4 um2 pair, its offset is divided by the preamp gain} 400 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1290 0 0 {name=l149 lab=drhi}
C {lab_pin.sym} 400 1320 0 1 {name=l150 lab=pahi}
C {lab_pin.sym} 440 1350 0 0 {name=l151 lab=sthi}
C {lab_pin.sym} 440 1320 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1320 0 0 {name=MThi l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak tail keeps the pair at high gm/Id, on while clk is low} 820 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1290 0 0 {name=l153 lab=sthi}
C {lab_pin.sym} 820 1320 0 1 {name=l154 lab=clkb}
C {lab_pin.sym} 860 1350 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 860 1320 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1320 0 0 {name=MRhi1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the integrating node while clk is high} 1240 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1290 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1240 1320 0 1 {name=l158 lab=clkb}
C {lab_pin.sym} 1280 1350 0 0 {name=l159 lab=dlhi}
C {lab_pin.sym} 1280 1320 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1320 0 0 {name=MRhi2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharges the integrating node while clk is high} 1660 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1290 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 1660 1320 0 1 {name=l162 lab=clkb}
C {lab_pin.sym} 1700 1350 0 0 {name=l163 lab=drhi}
C {lab_pin.sym} 1700 1320 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1320 0 0 {name=MDhi1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds ol low until dl falls, 2 um2 for matching} 2080 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1290 0 0 {name=l165 lab=olhi}
C {lab_pin.sym} 2080 1320 0 1 {name=l166 lab=dlhi}
C {lab_pin.sym} 2120 1350 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2120 1320 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1320 0 0 {name=MDhi2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds or low until dr falls, 2 um2 for matching} 2500 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1290 0 0 {name=l169 lab=orhi}
C {lab_pin.sym} 2500 1320 0 1 {name=l170 lab=drhi}
C {lab_pin.sym} 2540 1350 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 2540 1320 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 1320 0 0 {name=MUhi l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch tail, on while clk is low; 1u/0.5u limits the current through MQ and MD before they let go, whose charge follows the rail} 2920 1365 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 1290 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 2920 1320 0 1 {name=l174 lab=clk}
C {lab_pin.sym} 2960 1350 0 0 {name=l175 lab=tlhi}
C {lab_pin.sym} 2960 1320 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MQhi1 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS, 0.8 um2 for matching} -20 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1510 0 0 {name=l177 lab=tlhi}
C {lab_pin.sym} -20 1540 0 1 {name=l178 lab=orhi}
C {lab_pin.sym} 20 1570 0 0 {name=l179 lab=olhi}
C {lab_pin.sym} 20 1540 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1540 0 0 {name=MQhi2 l=0.4u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {latch PMOS, 0.8 um2 for matching} 400 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1510 0 0 {name=l181 lab=tlhi}
C {lab_pin.sym} 400 1540 0 1 {name=l182 lab=olhi}
C {lab_pin.sym} 440 1570 0 0 {name=l183 lab=orhi}
C {lab_pin.sym} 440 1540 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1540 0 0 {name=MNhi1 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch NMOS} 820 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1510 0 0 {name=l185 lab=olhi}
C {lab_pin.sym} 820 1540 0 1 {name=l186 lab=orhi}
C {lab_pin.sym} 860 1570 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 860 1540 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1540 0 0 {name=MNhi2 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {latch NMOS} 1240 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1510 0 0 {name=l189 lab=orhi}
C {lab_pin.sym} 1240 1540 0 1 {name=l190 lab=olhi}
C {lab_pin.sym} 1280 1570 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1280 1540 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1540 0 0 {name=MLhi1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, series PMOS} 1660 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1510 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 1660 1540 0 1 {name=l194 lab=orhi}
C {lab_pin.sym} 1700 1570 0 0 {name=l195 lab=lqhi}
C {lab_pin.sym} 1700 1540 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1540 0 0 {name=MLhi2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, drives a flip-flop input at full swing} 2080 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1510 0 0 {name=l197 lab=lqhi}
C {lab_pin.sym} 2080 1540 0 1 {name=l198 lab=qbhi}
C {lab_pin.sym} 2120 1570 0 0 {name=l199 lab=hi}
C {lab_pin.sym} 2120 1540 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 1540 0 0 {name=MLhi3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 2500 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1510 0 0 {name=l201 lab=hi}
C {lab_pin.sym} 2500 1540 0 1 {name=l202 lab=orhi}
C {lab_pin.sym} 2540 1570 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 2540 1540 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1540 0 0 {name=MLhi4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 2920 1585 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 1510 0 0 {name=l205 lab=hi}
C {lab_pin.sym} 2920 1540 0 1 {name=l206 lab=qbhi}
C {lab_pin.sym} 2960 1570 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2960 1540 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1760 0 0 {name=MLhi5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, mirror of the output side} -20 1805 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 1730 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} -20 1760 0 1 {name=l210 lab=olhi}
C {lab_pin.sym} 20 1790 0 0 {name=l211 lab=lqbhi}
C {lab_pin.sym} 20 1760 0 0 {name=l212 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1760 0 0 {name=MLhi6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NOR latch, mirror of the output side} 400 1805 0 0 0.15 0.15 {}
C {lab_pin.sym} 440 1730 0 0 {name=l213 lab=lqbhi}
C {lab_pin.sym} 400 1760 0 1 {name=l214 lab=hi}
C {lab_pin.sym} 440 1790 0 0 {name=l215 lab=qbhi}
C {lab_pin.sym} 440 1760 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1760 0 0 {name=MLhi7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down, same load on ol as on or} 820 1805 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1730 0 0 {name=l217 lab=qbhi}
C {lab_pin.sym} 820 1760 0 1 {name=l218 lab=olhi}
C {lab_pin.sym} 860 1790 0 0 {name=l219 lab=vss}
C {lab_pin.sym} 860 1760 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1760 0 0 {name=MLhi8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NOR latch pull-down} 1240 1805 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1730 0 0 {name=l221 lab=qbhi}
C {lab_pin.sym} 1240 1760 0 1 {name=l222 lab=hi}
C {lab_pin.sym} 1280 1790 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1280 1760 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1760 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clock inverter, StrongARMs evaluate on the falling edge of clk} 1660 1805 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1730 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 1660 1760 0 1 {name=l226 lab=clk}
C {lab_pin.sym} 1700 1790 0 0 {name=l227 lab=clkb}
C {lab_pin.sym} 1700 1760 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1760 0 0 {name=MK2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives two tails and four precharge gates} 2080 1805 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1730 0 0 {name=l229 lab=clkb}
C {lab_pin.sym} 2080 1760 0 1 {name=l230 lab=clk}
C {lab_pin.sym} 2120 1790 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 2120 1760 0 0 {name=l232 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=RB2 w=8e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {between the inner taps, 1.46% of the divider for 16 mV} -20 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 1950 0 0 {name=l302 lab=tlo_inner}
C {lab_pin.sym} 0 2010 0 0 {name=l303 lab=thi_inner}
C {sg13g2_pr/rppd.sym} 420 1980 0 0 {name=RB3 w=8e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {inner to outer high tap, 0.71% of the divider for 8 mV} 400 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 1950 0 0 {name=l306 lab=thi_inner}
C {lab_pin.sym} 420 2010 0 0 {name=l307 lab=thi}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1980 0 0 {name=MSlo1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {outer low tap switch, no DC through it, so its mismatch adds no offset} 820 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 1950 0 0 {name=l310 lab=glo}
C {lab_pin.sym} 820 1980 0 1 {name=l311 lab=inner}
C {lab_pin.sym} 860 2010 0 0 {name=l312 lab=tlo}
C {lab_pin.sym} 860 1980 0 0 {name=l313 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1980 0 0 {name=MSlo2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inner low tap switch} 1240 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 1950 0 0 {name=l316 lab=glo}
C {lab_pin.sym} 1240 1980 0 1 {name=l317 lab=outer}
C {lab_pin.sym} 1280 2010 0 0 {name=l318 lab=tlo_inner}
C {lab_pin.sym} 1280 1980 0 0 {name=l319 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1980 0 0 {name=MShi1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {outer high tap switch, no DC through it, a few kohm beside the 3 kohm tap} 1660 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 1950 0 0 {name=l322 lab=ghi}
C {lab_pin.sym} 1660 1980 0 1 {name=l323 lab=inner}
C {lab_pin.sym} 1700 2010 0 0 {name=l324 lab=thi}
C {lab_pin.sym} 1700 1980 0 0 {name=l325 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1980 0 0 {name=MShi2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inner high tap switch, small so its charge moves the rail by uV} 2080 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 1950 0 0 {name=l328 lab=ghi}
C {lab_pin.sym} 2080 1980 0 1 {name=l329 lab=outer}
C {lab_pin.sym} 2120 2010 0 0 {name=l330 lab=thi_inner}
C {lab_pin.sym} 2120 1980 0 0 {name=l331 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 1980 0 0 {name=MOP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {outer select inverter, drives two switch gates once at ready} 2500 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 2540 1950 0 0 {name=l334 lab=vdd}
C {lab_pin.sym} 2500 1980 0 1 {name=l335 lab=outer}
C {lab_pin.sym} 2540 2010 0 0 {name=l336 lab=inner}
C {lab_pin.sym} 2540 1980 0 0 {name=l337 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 1980 0 0 {name=MON l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outer select inverter pull-down, minimum size} 2920 2025 0 0 0.15 0.15 {}
C {lab_pin.sym} 2960 1950 0 0 {name=l340 lab=inner}
C {lab_pin.sym} 2920 1980 0 1 {name=l341 lab=outer}
C {lab_pin.sym} 2960 2010 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 2960 1980 0 0 {name=l343 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2140 0 0 {name=MNSlo1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outer low tap switch, NMOS half, holds the gate to its tap while the rail is low} 820 2185 0 0 0.15 0.15 {}
C {lab_pin.sym} 860 2110 0 0 {name=l400 lab=glo}
C {lab_pin.sym} 820 2140 0 1 {name=l401 lab=outer}
C {lab_pin.sym} 860 2170 0 0 {name=l402 lab=tlo}
C {lab_pin.sym} 860 2140 0 0 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2140 0 0 {name=MNSlo2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inner low tap switch, NMOS half} 1240 2185 0 0 0.15 0.15 {}
C {lab_pin.sym} 1280 2110 0 0 {name=l404 lab=glo}
C {lab_pin.sym} 1240 2140 0 1 {name=l405 lab=inner}
C {lab_pin.sym} 1280 2170 0 0 {name=l406 lab=tlo_inner}
C {lab_pin.sym} 1280 2140 0 0 {name=l407 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2140 0 0 {name=MNShi1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {outer high tap switch, NMOS half} 1660 2185 0 0 0.15 0.15 {}
C {lab_pin.sym} 1700 2110 0 0 {name=l408 lab=ghi}
C {lab_pin.sym} 1660 2140 0 1 {name=l409 lab=outer}
C {lab_pin.sym} 1700 2170 0 0 {name=l410 lab=thi}
C {lab_pin.sym} 1700 2140 0 0 {name=l411 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2140 0 0 {name=MNShi2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inner high tap switch, NMOS half} 2080 2185 0 0 0.15 0.15 {}
C {lab_pin.sym} 2120 2110 0 0 {name=l412 lab=ghi}
C {lab_pin.sym} 2080 2140 0 1 {name=l413 lab=inner}
C {lab_pin.sym} 2120 2170 0 0 {name=l414 lab=thi_inner}
C {lab_pin.sym} 2120 2140 0 0 {name=l415 lab=vss}
