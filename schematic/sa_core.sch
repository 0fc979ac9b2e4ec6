v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slices} -2380 -650 0 0 0.4 0.4 {}
T {ties the cascode gate to vdd} -2160 -640 0 0 0.2 0.2 {}
T {passes vbc, and only gate charge flows} -2150 -335 0 0 0.2 0.2 {}
T {1.3 times the reference, so that} -1650 -660 0 0 0.2 0.2 {}
T {a count of 14 rests inside the} -1650 -640 0 0 0.2 0.2 {}
T {inner window at ss_cold} -1650 -620 0 0 0.2 0.2 {}
T {W 52u keeps the rail side} -1650 -470 0 0 0.2 0.2 {}
T {near 45 fF a slice} -1650 -450 0 0 0.2 0.2 {}
T {boost} -1380 -650 0 0 0.4 0.4 {}
T {vdd-domain inverter,} -1390 -410 0 0 0.2 0.2 {}
T {holds the boost gate at vdd} -1390 -390 0 0 0.2 0.2 {}
T {L 0.5u keeps 0.7 to 2 mA from} -880 -460 0 0 0.2 0.2 {}
T {rail 0 to 0.9 V over corners} -880 -440 0 0 0.2 0.2 {}
T {rail capacitor} -1820 340 0 0 0.4 0.4 {}
T {15 plates of 5,329 um2 make 120 pF} -1680 -50 0 0 0.2 0.2 {}
T {empties Crail} -1380 -50 0 0 0.2 0.2 {}
T {in about 0.2 us} -1380 -30 0 0 0.2 0.2 {}
T {bleed and hold} -700 340 0 0 0.4 0.4 {}
T {vdd-domain inverter} -700 20 0 0 0.2 0.2 {}
T {ties the bleed gate to the rail} -220 -220 0 0 0.2 0.2 {}
T {520u/0.3u keeps the OTA output} 80 40 0 0 0.2 0.2 {}
T {above the tail at 8 slices} 80 60 0 0 0.2 0.2 {}
T {OTA} 760 340 0 0 0.4 0.4 {}
T {bleed replica at 1/4 width,} 1020 -290 0 0 0.2 0.2 {}
T {30 um2 for offset} 1020 -270 0 0 0.2 0.2 {}
T {RGAIN, rsil of about 22 kohm. The low OTA gain lets} 610 -330 0 0 0.2 0.2 {}
T {the rest point droop with the bleed, and the positive} 610 -310 0 0 0.2 0.2 {}
T {TC of rsil keeps that droop at ss_cold.} 610 -290 0 0 0.2 0.2 {}
T {64 um2 for offset,} 400 40 0 0 0.2 0.2 {}
T {W/L 16 keeps the tail low} 400 60 0 0 0.2 0.2 {}
T {six times the vbn diode} 820 200 0 0 0.2 0.2 {}
T {divider} 1360 340 0 0 0.4 0.4 {}
T {3% long, sets the} 1290 -300 0 0 0.2 0.2 {}
T {rail 4 mV high} 1290 -280 0 0 0.2 0.2 {}
T {1u wide units halve the ratio mismatch} 1530 100 0 0 0.2 0.2 {}
T {1.35 pF across the top resistor} 1680 -190 0 0 0.2 0.2 {}
T {offsets the input pair gate load on sense} 1680 -170 0 0 0.2 0.2 {}
N -2180 -700 -2180 -580 {}
N -2180 -580 -2180 -570 {}
N -2180 -540 -2170 -540 {}
N -2170 -580 -2170 -540 {}
N -2180 -580 -2170 -580 {}
N -2180 -510 -2180 -460 {bus=true}
N -2180 -460 -2180 -410 {bus=true}
N -2260 -540 -2220 -540 {bus=true}
N -2260 -540 -2260 -460 {bus=true}
N -2260 -460 -2260 -380 {bus=true}
N -2260 -380 -2220 -380 {bus=true}
N -2360 -460 -2260 -460 {bus=true}
N -2180 -350 -2180 -300 {}
N -2360 -300 -2180 -300 {}
N -2180 -380 -2170 -380 {}
N -2170 -380 -2170 300 {}
N -1800 -700 -1800 -660 {}
N -1800 -660 -1800 -650 {}
N -1800 -620 -1790 -620 {}
N -1790 -660 -1790 -620 {}
N -1800 -660 -1790 -660 {}
N -1940 -620 -1840 -620 {}
N -1800 -590 -1800 -490 {bus=true}
N -2180 -460 -1840 -460 {bus=true}
N -1800 -460 -1790 -460 {}
N -1790 -530 -1790 -460 {}
N -1790 -530 -1670 -530 {}
N -1670 -700 -1670 -530 {}
N -1800 -430 -1800 -340 {}
N -1200 -700 -1200 -620 {}
N -1200 -620 -1200 -610 {}
N -1200 -580 -1190 -580 {}
N -1190 -620 -1190 -580 {}
N -1200 -620 -1190 -620 {}
N -1200 -460 -1190 -460 {}
N -1190 -460 -1190 -420 {}
N -1200 -420 -1190 -420 {}
N -1200 -430 -1200 -420 {}
N -1200 -420 -1200 300 {}
N -1280 -580 -1240 -580 {}
N -1280 -580 -1280 -520 {}
N -1280 -520 -1280 -460 {}
N -1280 -460 -1240 -460 {}
N -1360 -520 -1280 -520 {}
N -1200 -550 -1200 -520 {}
N -1200 -520 -1200 -490 {}
N -1200 -520 -940 -520 {}
N -900 -700 -900 -560 {}
N -900 -560 -900 -550 {}
N -900 -520 -890 -520 {}
N -890 -560 -890 -520 {}
N -900 -560 -890 -560 {}
N -900 -490 -900 -340 {}
N -1700 -340 -1700 -130 {}
N -1700 -70 -1700 300 {}
N -1400 -340 -1400 -130 {}
N -1400 -70 -1400 -60 {}
N -1400 -60 -1400 300 {}
N -1400 -100 -1390 -100 {}
N -1390 -100 -1390 -60 {}
N -1400 -60 -1390 -60 {}
N -1520 -100 -1440 -100 {}
N -540 -700 -540 -240 {}
N -540 -240 -540 -230 {}
N -540 -200 -530 -200 {}
N -530 -240 -530 -200 {}
N -540 -240 -530 -240 {}
N -540 -80 -530 -80 {}
N -530 -80 -530 -40 {}
N -540 -40 -530 -40 {}
N -540 -50 -540 -40 {}
N -540 -40 -540 300 {}
N -620 -200 -580 -200 {}
N -620 -200 -620 -140 {}
N -620 -140 -620 -80 {}
N -620 -80 -580 -80 {}
N -700 -140 -620 -140 {}
N -540 -170 -540 -140 {}
N -540 -140 -540 -110 {}
N -540 -140 -280 -140 {}
N -240 -340 -240 -180 {}
N -240 -180 -240 -170 {}
N -240 -140 -230 -140 {}
N -230 -180 -230 -140 {}
N -240 -180 -230 -180 {}
N -240 -110 -240 -40 {}
N -240 -40 20 -40 {}
N -240 -40 -240 40 {}
N -240 40 -200 40 {}
N 60 -340 60 -80 {}
N 60 -80 60 -70 {}
N 60 -40 70 -40 {}
N 70 -80 70 -40 {}
N 60 -80 70 -80 {}
N 60 -10 60 300 {}
N 580 -340 580 -270 {}
N 580 -270 580 -260 {}
N 980 -340 980 -270 {}
N 980 -270 980 -260 {}
N 570 -230 580 -230 {}
N 570 -270 570 -230 {}
N 570 -270 580 -270 {}
N 980 -230 990 -230 {}
N 990 -270 990 -230 {}
N 980 -270 990 -270 {}
N 620 -230 660 -230 {}
N 660 -230 940 -230 {}
N 580 -200 580 -170 {}
N 580 -170 660 -170 {}
N 660 -170 740 -170 {}
N 660 -230 660 -170 {}
N 740 -110 740 -80 {}
N 740 -80 980 -80 {}
N 580 -170 580 -30 {}
N 980 -200 980 -80 {}
N 980 -80 980 -30 {}
N 980 -80 1040 -80 {}
N 420 0 540 0 {}
N 580 30 580 80 {}
N 580 80 780 80 {}
N 780 80 980 80 {}
N 980 30 980 80 {}
N 780 80 780 120 {}
N 780 180 780 190 {}
N 780 190 780 300 {}
N 780 150 790 150 {}
N 790 150 790 190 {}
N 780 190 790 190 {}
N 700 150 740 150 {}
N 580 0 590 0 {}
N 590 0 590 300 {}
N 970 0 980 0 {}
N 970 0 970 300 {}
N 1400 -340 1400 -290 {}
N 1660 -340 1660 -290 {}
N 1400 -230 1400 -210 {}
N 1400 -210 1400 -190 {}
N 1660 -230 1660 -210 {}
N 1400 -210 1660 -210 {}
N 1400 -130 1400 -90 {}
N 1400 -30 1400 10 {}
N 1400 70 1400 110 {}
N 1400 170 1400 210 {}
N 1400 270 1400 300 {}
N 1200 -210 1400 -210 {}
N 1200 -210 1200 0 {}
N 1020 0 1200 0 {}
N -1800 -340 -1700 -340 {}
N -1700 -340 -1400 -340 {}
N -1400 -340 -900 -340 {}
N -900 -340 -240 -340 {}
N -240 -340 60 -340 {}
N 60 -340 580 -340 {}
N 580 -340 980 -340 {}
N 980 -340 1400 -340 {}
N 1400 -340 1660 -340 {}
N 1660 -340 1960 -340 {}
N -2500 -700 -2180 -700 {}
N -2180 -700 -1800 -700 {}
N -1800 -700 -1670 -700 {}
N -1670 -700 -1200 -700 {}
N -1200 -700 -900 -700 {}
N -900 -700 -540 -700 {}
N -2500 300 -2170 300 {}
N -2170 300 -1700 300 {}
N -1700 300 -1400 300 {}
N -1400 300 -1200 300 {}
N -1200 300 -540 300 {}
N -540 300 60 300 {}
N 60 300 590 300 {}
N 590 300 780 300 {}
N 780 300 970 300 {}
N 970 300 1400 300 {}
C {iopin.sym} -2500 -700 0 1 {name=p0 lab=vdd}
C {iopin.sym} -2500 300 0 1 {name=p1 lab=vss}
C {iopin.sym} 1960 -340 0 0 {name=p2 lab=rail}
C {ipin.sym} 420 0 0 0 {name=p3 lab=refp}
C {ipin.sym} -1940 -620 0 0 {name=p4 lab=vbp}
C {ipin.sym} -2360 -300 0 0 {name=p5 lab=vbc}
C {ipin.sym} 700 150 0 0 {name=p6 lab=vbn}
C {ipin.sym} -2360 -460 0 0 {name=p7 lab=s[0..15]}
C {ipin.sym} -700 -140 0 0 {name=p8 lab=bleed_hold}
C {ipin.sym} -1520 -100 0 0 {name=p9 lab=pd}
C {ipin.sym} -1360 -520 0 0 {name=p10 lab=boost}
C {opin.sym} 1040 -80 0 0 {name=p11 lab=ota_out}
C {iopin.sym} -200 40 0 0 {name=p12 lab=bleed_gate}
C {sg13g2_pr/sg13_lv_pmos.sym} -1820 -620 0 0 {name=MSRC[0:15] l=0.2u w=104u ng=26 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1820 -460 0 0 {name=MCAS[0:15] l=0.2u w=52u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2200 -380 0 0 {name=MON[0:15] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -2200 -540 0 0 {name=MOFF[0:15] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -40 0 0 {name=MBLEED l=0.3u w=520u ng=104 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -140 0 0 {name=MHOLD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -560 -200 0 0 {name=MHINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -560 -80 0 0 {name=MHINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1420 -100 0 0 {name=MDIS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 150 0 0 {name=MTAIL l=1u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MINREF l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 1 {name=MINDIV l=2u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -230 0 1 {name=MLOADD l=0.3u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -230 0 0 {name=MLOADO l=0.3u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rsil.sym} 740 -140 0 0 {name=RGAIN w=0.5u l=1600u model=rsil body=vss spiceprefix=X b=0 m=1 value=21.98k}
C {sg13g2_pr/rppd.sym} 1400 -260 0 0 {name=RTOP w=1u l=49.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=12.86k}
C {sg13g2_pr/rppd.sym} 1400 -160 0 0 {name=RBOT0 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1 value=12.48k}
C {sg13g2_pr/rppd.sym} 1400 -60 0 0 {name=RBOT1 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1 value=12.48k}
C {sg13g2_pr/rppd.sym} 1400 40 0 0 {name=RBOT2 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1 value=12.48k}
C {sg13g2_pr/rppd.sym} 1400 140 0 0 {name=RBOT3 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1 value=12.48k}
C {sg13g2_pr/rppd.sym} 1400 240 0 0 {name=RBOT4 w=1u l=48u model=rppd body=vss spiceprefix=X b=0 m=1 value=12.48k}
C {sg13g2_pr/cap_cmim.sym} 1660 -260 0 1 {name=CTOP model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1700 -100 0 0 {name=CRAIL model=cap_cmim w=73u l=73u m=15 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -920 -520 0 0 {name=MBOOST l=0.5u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1220 -580 0 0 {name=MBINVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1220 -460 0 0 {name=MBINVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_wire.sym} -1800 -580 3 0 {name=l1 lab=x[0:15]}
C {lab_wire.sym} -1880 -460 0 0 {name=l2 lab=g[0:15]}
C {lab_wire.sym} -960 -520 0 0 {name=l3 lab=boost_n}
C {lab_wire.sym} -300 -140 0 0 {name=l4 lab=hold_n}
C {lab_wire.sym} 650 -170 0 0 {name=l5 lab=diode}
C {lab_wire.sym} 720 80 0 0 {name=l6 lab=tail}
C {lab_pin.sym} 1400 -110 0 0 {name=l7 lab=d1}
C {lab_pin.sym} 1400 -10 0 0 {name=l8 lab=d2}
C {lab_pin.sym} 1400 90 0 0 {name=l9 lab=d3}
C {lab_pin.sym} 1400 190 0 0 {name=l10 lab=d4}
C {lab_wire.sym} 1180 0 0 0 {name=l11 lab=sense}
