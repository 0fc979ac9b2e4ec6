v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p0 lab=rail}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=t1}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=t2}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=t3}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=t4}
C {ipin.sym} -400 -460 0 0 {name=p7 lab=t5}
C {ipin.sym} -400 -440 0 0 {name=p8 lab=t6}
C {ipin.sym} -400 -420 0 0 {name=p9 lab=t7}
C {ipin.sym} -400 -400 0 0 {name=p10 lab=t8}
C {ipin.sym} -400 -380 0 0 {name=p11 lab=t9}
C {ipin.sym} -400 -360 0 0 {name=p12 lab=t10}
C {ipin.sym} -400 -340 0 0 {name=p13 lab=t11}
C {ipin.sym} -400 -320 0 0 {name=p14 lab=t12}
C {ipin.sym} -400 -300 0 0 {name=p15 lab=t13}
C {ipin.sym} -400 -280 0 0 {name=p16 lab=t14}
C {ipin.sym} -400 -260 0 0 {name=p17 lab=t15}
C {opin.sym} -400 -240 0 0 {name=p18 lab=d0}
C {opin.sym} -400 -220 0 0 {name=p19 lab=d1}
C {opin.sym} -400 -200 0 0 {name=p20 lab=d2}
C {opin.sym} -400 -180 0 0 {name=p21 lab=d3}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 220 0 0 0 {name=xc1 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 -20 0 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} 160 20 0 0 {name=l2 sig_type=std_logic lab=t2}
C {lab_pin.sym} 280 0 2 0 {name=l3 sig_type=std_logic lab=c1}
T {c1 = maj(1, t1, t2)} 160 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 200 0 0 {name=xm2 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 160 0 0 {name=l4 sig_type=std_logic lab=t1}
C {lab_pin.sym} -80 200 0 0 {name=l5 sig_type=std_logic lab=t3}
C {lab_pin.sym} -80 240 0 0 {name=l6 sig_type=std_logic lab=t2}
C {lab_pin.sym} 80 200 2 0 {name=l7 sig_type=std_logic lab=m2}
T {minimum size, each input is one comparator latch} -60 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 300 0 0 {name=xp2 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 280 0 0 {name=l8 sig_type=std_logic lab=t1}
C {lab_pin.sym} -60 320 0 0 {name=l9 sig_type=std_logic lab=t3}
C {lab_pin.sym} 60 300 2 0 {name=l10 sig_type=std_logic lab=p2}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 250 0 0 {name=xc2 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 230 0 0 {name=l11 sig_type=std_logic lab=m2}
C {lab_pin.sym} 160 270 0 0 {name=l12 sig_type=std_logic lab=p2}
C {lab_pin.sym} 280 250 2 0 {name=l13 sig_type=std_logic lab=c2}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 400 0 0 {name=xm3 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 360 0 0 {name=l14 sig_type=std_logic lab=t2}
C {lab_pin.sym} -80 400 0 0 {name=l15 sig_type=std_logic lab=t4}
C {lab_pin.sym} -80 440 0 0 {name=l16 sig_type=std_logic lab=t3}
C {lab_pin.sym} 80 400 2 0 {name=l17 sig_type=std_logic lab=m3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 500 0 0 {name=xp3 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 480 0 0 {name=l18 sig_type=std_logic lab=t2}
C {lab_pin.sym} -60 520 0 0 {name=l19 sig_type=std_logic lab=t4}
C {lab_pin.sym} 60 500 2 0 {name=l20 sig_type=std_logic lab=p3}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 450 0 0 {name=xc3 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 430 0 0 {name=l21 sig_type=std_logic lab=m3}
C {lab_pin.sym} 160 470 0 0 {name=l22 sig_type=std_logic lab=p3}
C {lab_pin.sym} 280 450 2 0 {name=l23 sig_type=std_logic lab=c3}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 600 0 0 {name=xm4 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 560 0 0 {name=l24 sig_type=std_logic lab=t3}
C {lab_pin.sym} -80 600 0 0 {name=l25 sig_type=std_logic lab=t5}
C {lab_pin.sym} -80 640 0 0 {name=l26 sig_type=std_logic lab=t4}
C {lab_pin.sym} 80 600 2 0 {name=l27 sig_type=std_logic lab=m4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 700 0 0 {name=xp4 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 680 0 0 {name=l28 sig_type=std_logic lab=t3}
C {lab_pin.sym} -60 720 0 0 {name=l29 sig_type=std_logic lab=t5}
C {lab_pin.sym} 60 700 2 0 {name=l30 sig_type=std_logic lab=p4}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 650 0 0 {name=xc4 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 630 0 0 {name=l31 sig_type=std_logic lab=m4}
C {lab_pin.sym} 160 670 0 0 {name=l32 sig_type=std_logic lab=p4}
C {lab_pin.sym} 280 650 2 0 {name=l33 sig_type=std_logic lab=c4}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 800 0 0 {name=xm5 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 760 0 0 {name=l34 sig_type=std_logic lab=t4}
C {lab_pin.sym} -80 800 0 0 {name=l35 sig_type=std_logic lab=t6}
C {lab_pin.sym} -80 840 0 0 {name=l36 sig_type=std_logic lab=t5}
C {lab_pin.sym} 80 800 2 0 {name=l37 sig_type=std_logic lab=m5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 900 0 0 {name=xp5 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 880 0 0 {name=l38 sig_type=std_logic lab=t4}
C {lab_pin.sym} -60 920 0 0 {name=l39 sig_type=std_logic lab=t6}
C {lab_pin.sym} 60 900 2 0 {name=l40 sig_type=std_logic lab=p5}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 850 0 0 {name=xc5 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 830 0 0 {name=l41 sig_type=std_logic lab=m5}
C {lab_pin.sym} 160 870 0 0 {name=l42 sig_type=std_logic lab=p5}
C {lab_pin.sym} 280 850 2 0 {name=l43 sig_type=std_logic lab=c5}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1000 0 0 {name=xm6 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 960 0 0 {name=l44 sig_type=std_logic lab=t5}
C {lab_pin.sym} -80 1000 0 0 {name=l45 sig_type=std_logic lab=t7}
C {lab_pin.sym} -80 1040 0 0 {name=l46 sig_type=std_logic lab=t6}
C {lab_pin.sym} 80 1000 2 0 {name=l47 sig_type=std_logic lab=m6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1100 0 0 {name=xp6 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1080 0 0 {name=l48 sig_type=std_logic lab=t5}
C {lab_pin.sym} -60 1120 0 0 {name=l49 sig_type=std_logic lab=t7}
C {lab_pin.sym} 60 1100 2 0 {name=l50 sig_type=std_logic lab=p6}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 1050 0 0 {name=xc6 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 1030 0 0 {name=l51 sig_type=std_logic lab=m6}
C {lab_pin.sym} 160 1070 0 0 {name=l52 sig_type=std_logic lab=p6}
C {lab_pin.sym} 280 1050 2 0 {name=l53 sig_type=std_logic lab=c6}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1200 0 0 {name=xm7 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 1160 0 0 {name=l54 sig_type=std_logic lab=t6}
C {lab_pin.sym} -80 1200 0 0 {name=l55 sig_type=std_logic lab=t8}
C {lab_pin.sym} -80 1240 0 0 {name=l56 sig_type=std_logic lab=t7}
C {lab_pin.sym} 80 1200 2 0 {name=l57 sig_type=std_logic lab=m7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1300 0 0 {name=xp7 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1280 0 0 {name=l58 sig_type=std_logic lab=t6}
C {lab_pin.sym} -60 1320 0 0 {name=l59 sig_type=std_logic lab=t8}
C {lab_pin.sym} 60 1300 2 0 {name=l60 sig_type=std_logic lab=p7}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 1250 0 0 {name=xc7 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 1230 0 0 {name=l61 sig_type=std_logic lab=m7}
C {lab_pin.sym} 160 1270 0 0 {name=l62 sig_type=std_logic lab=p7}
C {lab_pin.sym} 280 1250 2 0 {name=l63 sig_type=std_logic lab=c7}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1400 0 0 {name=xm8 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 1360 0 0 {name=l64 sig_type=std_logic lab=t7}
C {lab_pin.sym} -80 1400 0 0 {name=l65 sig_type=std_logic lab=t9}
C {lab_pin.sym} -80 1440 0 0 {name=l66 sig_type=std_logic lab=t8}
C {lab_pin.sym} 80 1400 2 0 {name=l67 sig_type=std_logic lab=m8}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1500 0 0 {name=xp8 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1480 0 0 {name=l68 sig_type=std_logic lab=t7}
C {lab_pin.sym} -60 1520 0 0 {name=l69 sig_type=std_logic lab=t9}
C {lab_pin.sym} 60 1500 2 0 {name=l70 sig_type=std_logic lab=p8}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 1450 0 0 {name=xc8 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 1430 0 0 {name=l71 sig_type=std_logic lab=m8}
C {lab_pin.sym} 160 1470 0 0 {name=l72 sig_type=std_logic lab=p8}
C {lab_pin.sym} 280 1450 2 0 {name=l73 sig_type=std_logic lab=c8}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1600 0 0 {name=xm9 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 1560 0 0 {name=l74 sig_type=std_logic lab=t8}
C {lab_pin.sym} -80 1600 0 0 {name=l75 sig_type=std_logic lab=t10}
C {lab_pin.sym} -80 1640 0 0 {name=l76 sig_type=std_logic lab=t9}
C {lab_pin.sym} 80 1600 2 0 {name=l77 sig_type=std_logic lab=m9}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1700 0 0 {name=xp9 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1680 0 0 {name=l78 sig_type=std_logic lab=t8}
C {lab_pin.sym} -60 1720 0 0 {name=l79 sig_type=std_logic lab=t10}
C {lab_pin.sym} 60 1700 2 0 {name=l80 sig_type=std_logic lab=p9}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 1650 0 0 {name=xc9 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 1630 0 0 {name=l81 sig_type=std_logic lab=m9}
C {lab_pin.sym} 160 1670 0 0 {name=l82 sig_type=std_logic lab=p9}
C {lab_pin.sym} 280 1650 2 0 {name=l83 sig_type=std_logic lab=c9}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 1800 0 0 {name=xm10 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 1760 0 0 {name=l84 sig_type=std_logic lab=t9}
C {lab_pin.sym} -80 1800 0 0 {name=l85 sig_type=std_logic lab=t11}
C {lab_pin.sym} -80 1840 0 0 {name=l86 sig_type=std_logic lab=t10}
C {lab_pin.sym} 80 1800 2 0 {name=l87 sig_type=std_logic lab=m10}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 1900 0 0 {name=xp10 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 1880 0 0 {name=l88 sig_type=std_logic lab=t9}
C {lab_pin.sym} -60 1920 0 0 {name=l89 sig_type=std_logic lab=t11}
C {lab_pin.sym} 60 1900 2 0 {name=l90 sig_type=std_logic lab=p10}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 1850 0 0 {name=xc10 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 1830 0 0 {name=l91 sig_type=std_logic lab=m10}
C {lab_pin.sym} 160 1870 0 0 {name=l92 sig_type=std_logic lab=p10}
C {lab_pin.sym} 280 1850 2 0 {name=l93 sig_type=std_logic lab=c10}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 2000 0 0 {name=xm11 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 1960 0 0 {name=l94 sig_type=std_logic lab=t10}
C {lab_pin.sym} -80 2000 0 0 {name=l95 sig_type=std_logic lab=t12}
C {lab_pin.sym} -80 2040 0 0 {name=l96 sig_type=std_logic lab=t11}
C {lab_pin.sym} 80 2000 2 0 {name=l97 sig_type=std_logic lab=m11}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 2100 0 0 {name=xp11 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2080 0 0 {name=l98 sig_type=std_logic lab=t10}
C {lab_pin.sym} -60 2120 0 0 {name=l99 sig_type=std_logic lab=t12}
C {lab_pin.sym} 60 2100 2 0 {name=l100 sig_type=std_logic lab=p11}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 2050 0 0 {name=xc11 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 2030 0 0 {name=l101 sig_type=std_logic lab=m11}
C {lab_pin.sym} 160 2070 0 0 {name=l102 sig_type=std_logic lab=p11}
C {lab_pin.sym} 280 2050 2 0 {name=l103 sig_type=std_logic lab=c11}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 2200 0 0 {name=xm12 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 2160 0 0 {name=l104 sig_type=std_logic lab=t11}
C {lab_pin.sym} -80 2200 0 0 {name=l105 sig_type=std_logic lab=t13}
C {lab_pin.sym} -80 2240 0 0 {name=l106 sig_type=std_logic lab=t12}
C {lab_pin.sym} 80 2200 2 0 {name=l107 sig_type=std_logic lab=m12}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 2300 0 0 {name=xp12 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2280 0 0 {name=l108 sig_type=std_logic lab=t11}
C {lab_pin.sym} -60 2320 0 0 {name=l109 sig_type=std_logic lab=t13}
C {lab_pin.sym} 60 2300 2 0 {name=l110 sig_type=std_logic lab=p12}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 2250 0 0 {name=xc12 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 2230 0 0 {name=l111 sig_type=std_logic lab=m12}
C {lab_pin.sym} 160 2270 0 0 {name=l112 sig_type=std_logic lab=p12}
C {lab_pin.sym} 280 2250 2 0 {name=l113 sig_type=std_logic lab=c12}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 2400 0 0 {name=xm13 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 2360 0 0 {name=l114 sig_type=std_logic lab=t12}
C {lab_pin.sym} -80 2400 0 0 {name=l115 sig_type=std_logic lab=t14}
C {lab_pin.sym} -80 2440 0 0 {name=l116 sig_type=std_logic lab=t13}
C {lab_pin.sym} 80 2400 2 0 {name=l117 sig_type=std_logic lab=m13}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 2500 0 0 {name=xp13 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2480 0 0 {name=l118 sig_type=std_logic lab=t12}
C {lab_pin.sym} -60 2520 0 0 {name=l119 sig_type=std_logic lab=t14}
C {lab_pin.sym} 60 2500 2 0 {name=l120 sig_type=std_logic lab=p13}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 2450 0 0 {name=xc13 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 2430 0 0 {name=l121 sig_type=std_logic lab=m13}
C {lab_pin.sym} 160 2470 0 0 {name=l122 sig_type=std_logic lab=p13}
C {lab_pin.sym} 280 2450 2 0 {name=l123 sig_type=std_logic lab=c13}
C {sg13g2_stdcells/sg13g2_o21ai_1.sym} 0 2600 0 0 {name=xm14 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -80 2560 0 0 {name=l124 sig_type=std_logic lab=t13}
C {lab_pin.sym} -80 2600 0 0 {name=l125 sig_type=std_logic lab=t15}
C {lab_pin.sym} -80 2640 0 0 {name=l126 sig_type=std_logic lab=t14}
C {lab_pin.sym} 80 2600 2 0 {name=l127 sig_type=std_logic lab=m14}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 0 2700 0 0 {name=xp14 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -60 2680 0 0 {name=l128 sig_type=std_logic lab=t13}
C {lab_pin.sym} -60 2720 0 0 {name=l129 sig_type=std_logic lab=t15}
C {lab_pin.sym} 60 2700 2 0 {name=l130 sig_type=std_logic lab=p14}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 220 2650 0 0 {name=xc14 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 2630 0 0 {name=l131 sig_type=std_logic lab=m14}
C {lab_pin.sym} 160 2670 0 0 {name=l132 sig_type=std_logic lab=p14}
C {lab_pin.sym} 280 2650 2 0 {name=l133 sig_type=std_logic lab=c14}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 220 2800 0 0 {name=xc15 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 2780 0 0 {name=l134 sig_type=std_logic lab=t14}
C {lab_pin.sym} 160 2820 0 0 {name=l135 sig_type=std_logic lab=t15}
C {lab_pin.sym} 280 2800 2 0 {name=l136 sig_type=std_logic lab=c15}
T {c15 = maj(t14, t15, 0)} 160 2870 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 200 0 0 {name=xh1 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 180 0 0 {name=l137 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 220 0 0 {name=l138 sig_type=std_logic lab=c1}
C {lab_pin.sym} 660 200 2 0 {name=l139 sig_type=std_logic lab=hn1}
T {hn_k low when c_k and not c_k+1} 540 270 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 400 0 0 {name=xh2 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 380 0 0 {name=l140 sig_type=std_logic lab=c3}
C {lab_pin.sym} 540 420 0 0 {name=l141 sig_type=std_logic lab=c2}
C {lab_pin.sym} 660 400 2 0 {name=l142 sig_type=std_logic lab=hn2}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 600 0 0 {name=xh3 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 580 0 0 {name=l143 sig_type=std_logic lab=c4}
C {lab_pin.sym} 540 620 0 0 {name=l144 sig_type=std_logic lab=c3}
C {lab_pin.sym} 660 600 2 0 {name=l145 sig_type=std_logic lab=hn3}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 800 0 0 {name=xh4 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 780 0 0 {name=l146 sig_type=std_logic lab=c5}
C {lab_pin.sym} 540 820 0 0 {name=l147 sig_type=std_logic lab=c4}
C {lab_pin.sym} 660 800 2 0 {name=l148 sig_type=std_logic lab=hn4}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 1000 0 0 {name=xh5 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 980 0 0 {name=l149 sig_type=std_logic lab=c6}
C {lab_pin.sym} 540 1020 0 0 {name=l150 sig_type=std_logic lab=c5}
C {lab_pin.sym} 660 1000 2 0 {name=l151 sig_type=std_logic lab=hn5}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 1200 0 0 {name=xh6 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1180 0 0 {name=l152 sig_type=std_logic lab=c7}
C {lab_pin.sym} 540 1220 0 0 {name=l153 sig_type=std_logic lab=c6}
C {lab_pin.sym} 660 1200 2 0 {name=l154 sig_type=std_logic lab=hn6}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 1400 0 0 {name=xh7 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1380 0 0 {name=l155 sig_type=std_logic lab=c8}
C {lab_pin.sym} 540 1420 0 0 {name=l156 sig_type=std_logic lab=c7}
C {lab_pin.sym} 660 1400 2 0 {name=l157 sig_type=std_logic lab=hn7}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 1600 0 0 {name=xh8 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1580 0 0 {name=l158 sig_type=std_logic lab=c9}
C {lab_pin.sym} 540 1620 0 0 {name=l159 sig_type=std_logic lab=c8}
C {lab_pin.sym} 660 1600 2 0 {name=l160 sig_type=std_logic lab=hn8}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 1800 0 0 {name=xh9 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1780 0 0 {name=l161 sig_type=std_logic lab=c10}
C {lab_pin.sym} 540 1820 0 0 {name=l162 sig_type=std_logic lab=c9}
C {lab_pin.sym} 660 1800 2 0 {name=l163 sig_type=std_logic lab=hn9}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 2000 0 0 {name=xh10 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 1980 0 0 {name=l164 sig_type=std_logic lab=c11}
C {lab_pin.sym} 540 2020 0 0 {name=l165 sig_type=std_logic lab=c10}
C {lab_pin.sym} 660 2000 2 0 {name=l166 sig_type=std_logic lab=hn10}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 2200 0 0 {name=xh11 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 2180 0 0 {name=l167 sig_type=std_logic lab=c12}
C {lab_pin.sym} 540 2220 0 0 {name=l168 sig_type=std_logic lab=c11}
C {lab_pin.sym} 660 2200 2 0 {name=l169 sig_type=std_logic lab=hn11}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 2400 0 0 {name=xh12 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 2380 0 0 {name=l170 sig_type=std_logic lab=c13}
C {lab_pin.sym} 540 2420 0 0 {name=l171 sig_type=std_logic lab=c12}
C {lab_pin.sym} 660 2400 2 0 {name=l172 sig_type=std_logic lab=hn12}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 2600 0 0 {name=xh13 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 2580 0 0 {name=l173 sig_type=std_logic lab=c14}
C {lab_pin.sym} 540 2620 0 0 {name=l174 sig_type=std_logic lab=c13}
C {lab_pin.sym} 660 2600 2 0 {name=l175 sig_type=std_logic lab=hn13}
C {sg13g2_stdcells/sg13g2_nand2b_1.sym} 600 2800 0 0 {name=xh14 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 540 2780 0 0 {name=l176 sig_type=std_logic lab=c15}
C {lab_pin.sym} 540 2820 0 0 {name=l177 sig_type=std_logic lab=c14}
C {lab_pin.sym} 660 2800 2 0 {name=l178 sig_type=std_logic lab=hn14}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 3000 0 0 {name=xh15 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 560 3000 0 0 {name=l179 sig_type=std_logic lab=c15}
C {lab_pin.sym} 640 3000 2 0 {name=l180 sig_type=std_logic lab=hn15}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 0 0 0 {name=xo0a VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 -60 0 0 {name=l181 sig_type=std_logic lab=hn1}
C {lab_pin.sym} 940 -20 0 0 {name=l182 sig_type=std_logic lab=hn3}
C {lab_pin.sym} 940 20 0 0 {name=l183 sig_type=std_logic lab=hn5}
C {lab_pin.sym} 940 60 0 0 {name=l184 sig_type=std_logic lab=hn7}
C {lab_pin.sym} 1060 0 2 0 {name=l185 sig_type=std_logic lab=o0a}
T {two nand4 and an or2 make the 8-input OR} 940 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 200 0 0 {name=xo0b VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 140 0 0 {name=l186 sig_type=std_logic lab=hn9}
C {lab_pin.sym} 940 180 0 0 {name=l187 sig_type=std_logic lab=hn11}
C {lab_pin.sym} 940 220 0 0 {name=l188 sig_type=std_logic lab=hn13}
C {lab_pin.sym} 940 260 0 0 {name=l189 sig_type=std_logic lab=hn15}
C {lab_pin.sym} 1060 200 2 0 {name=l190 sig_type=std_logic lab=o0b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1220 100 0 0 {name=xo0 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 80 0 0 {name=l191 sig_type=std_logic lab=o0a}
C {lab_pin.sym} 1160 120 0 0 {name=l192 sig_type=std_logic lab=o0b}
C {lab_pin.sym} 1280 100 2 0 {name=l193 sig_type=std_logic lab=e0}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 400 0 0 {name=xo1a VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 340 0 0 {name=l194 sig_type=std_logic lab=hn2}
C {lab_pin.sym} 940 380 0 0 {name=l195 sig_type=std_logic lab=hn3}
C {lab_pin.sym} 940 420 0 0 {name=l196 sig_type=std_logic lab=hn6}
C {lab_pin.sym} 940 460 0 0 {name=l197 sig_type=std_logic lab=hn7}
C {lab_pin.sym} 1060 400 2 0 {name=l198 sig_type=std_logic lab=o1a}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 600 0 0 {name=xo1b VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 540 0 0 {name=l199 sig_type=std_logic lab=hn10}
C {lab_pin.sym} 940 580 0 0 {name=l200 sig_type=std_logic lab=hn11}
C {lab_pin.sym} 940 620 0 0 {name=l201 sig_type=std_logic lab=hn14}
C {lab_pin.sym} 940 660 0 0 {name=l202 sig_type=std_logic lab=hn15}
C {lab_pin.sym} 1060 600 2 0 {name=l203 sig_type=std_logic lab=o1b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1220 500 0 0 {name=xo1 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 480 0 0 {name=l204 sig_type=std_logic lab=o1a}
C {lab_pin.sym} 1160 520 0 0 {name=l205 sig_type=std_logic lab=o1b}
C {lab_pin.sym} 1280 500 2 0 {name=l206 sig_type=std_logic lab=e1}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 800 0 0 {name=xo2a VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 740 0 0 {name=l207 sig_type=std_logic lab=hn4}
C {lab_pin.sym} 940 780 0 0 {name=l208 sig_type=std_logic lab=hn5}
C {lab_pin.sym} 940 820 0 0 {name=l209 sig_type=std_logic lab=hn6}
C {lab_pin.sym} 940 860 0 0 {name=l210 sig_type=std_logic lab=hn7}
C {lab_pin.sym} 1060 800 2 0 {name=l211 sig_type=std_logic lab=o2a}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 1000 0 0 {name=xo2b VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 940 0 0 {name=l212 sig_type=std_logic lab=hn12}
C {lab_pin.sym} 940 980 0 0 {name=l213 sig_type=std_logic lab=hn13}
C {lab_pin.sym} 940 1020 0 0 {name=l214 sig_type=std_logic lab=hn14}
C {lab_pin.sym} 940 1060 0 0 {name=l215 sig_type=std_logic lab=hn15}
C {lab_pin.sym} 1060 1000 2 0 {name=l216 sig_type=std_logic lab=o2b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1220 900 0 0 {name=xo2 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 880 0 0 {name=l217 sig_type=std_logic lab=o2a}
C {lab_pin.sym} 1160 920 0 0 {name=l218 sig_type=std_logic lab=o2b}
C {lab_pin.sym} 1280 900 2 0 {name=l219 sig_type=std_logic lab=e2}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 1200 0 0 {name=xo3a VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 1140 0 0 {name=l220 sig_type=std_logic lab=hn8}
C {lab_pin.sym} 940 1180 0 0 {name=l221 sig_type=std_logic lab=hn9}
C {lab_pin.sym} 940 1220 0 0 {name=l222 sig_type=std_logic lab=hn10}
C {lab_pin.sym} 940 1260 0 0 {name=l223 sig_type=std_logic lab=hn11}
C {lab_pin.sym} 1060 1200 2 0 {name=l224 sig_type=std_logic lab=o3a}
C {sg13g2_stdcells/sg13g2_nand4_1.sym} 1000 1400 0 0 {name=xo3b VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 940 1340 0 0 {name=l225 sig_type=std_logic lab=hn12}
C {lab_pin.sym} 940 1380 0 0 {name=l226 sig_type=std_logic lab=hn13}
C {lab_pin.sym} 940 1420 0 0 {name=l227 sig_type=std_logic lab=hn14}
C {lab_pin.sym} 940 1460 0 0 {name=l228 sig_type=std_logic lab=hn15}
C {lab_pin.sym} 1060 1400 2 0 {name=l229 sig_type=std_logic lab=o3b}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1220 1300 0 0 {name=xo3 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1160 1280 0 0 {name=l230 sig_type=std_logic lab=o3a}
C {lab_pin.sym} 1160 1320 0 0 {name=l231 sig_type=std_logic lab=o3b}
C {lab_pin.sym} 1280 1300 2 0 {name=l232 sig_type=std_logic lab=e3}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 0 0 0 {name=xq0 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 -20 0 0 {name=l233 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1510 0 0 0 {name=l234 sig_type=std_logic lab=e0}
C {lab_pin.sym} 1510 20 0 0 {name=l235 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1690 -20 2 0 {name=l236 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1690 0 2 0 {name=l237 sig_type=std_logic lab=dn0}
T {reset tied off, the code is valid one cycle after the clock starts} 1540 70 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 200 0 0 {name=xq1 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 180 0 0 {name=l238 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1510 200 0 0 {name=l239 sig_type=std_logic lab=e1}
C {lab_pin.sym} 1510 220 0 0 {name=l240 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1690 180 2 0 {name=l241 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1690 200 2 0 {name=l242 sig_type=std_logic lab=dn1}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 400 0 0 {name=xq2 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 380 0 0 {name=l243 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1510 400 0 0 {name=l244 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1510 420 0 0 {name=l245 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1690 380 2 0 {name=l246 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1690 400 2 0 {name=l247 sig_type=std_logic lab=dn2}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1600 600 0 0 {name=xq3 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 1510 580 0 0 {name=l248 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1510 600 0 0 {name=l249 sig_type=std_logic lab=e3}
C {lab_pin.sym} 1510 620 0 0 {name=l250 sig_type=std_logic lab=rail}
C {lab_pin.sym} 1690 580 2 0 {name=l251 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1690 600 2 0 {name=l252 sig_type=std_logic lab=dn3}
T {majority of three from o21ai and two nand2, so each t_k sees at most five gate inputs} 0 -200 0 0 0.25 0.25 {}
T {all cells run from the rail at 0.90 V, minimum drive keeps the charge per cycle small} 0 -160 0 0 0.25 0.25 {}
