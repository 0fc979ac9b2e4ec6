v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=refp}
C {iopin.sym} -300 40 0 0 {name=p1 lab=refn}
C {opin.sym} -300 80 0 0 {name=p2 lab=t1}
C {opin.sym} -300 120 0 0 {name=p3 lab=t2}
C {opin.sym} -300 160 0 0 {name=p4 lab=t3}
C {opin.sym} -300 200 0 0 {name=p5 lab=t4}
C {opin.sym} -300 240 0 0 {name=p6 lab=t5}
C {opin.sym} -300 280 0 0 {name=p7 lab=t6}
C {opin.sym} -300 320 0 0 {name=p8 lab=t7}
C {opin.sym} -300 360 0 0 {name=p9 lab=t8}
C {opin.sym} -300 400 0 0 {name=p10 lab=t9}
C {opin.sym} -300 440 0 0 {name=p11 lab=t10}
C {opin.sym} -300 480 0 0 {name=p12 lab=t11}
C {opin.sym} -300 520 0 0 {name=p13 lab=t12}
C {opin.sym} -300 560 0 0 {name=p14 lab=t13}
C {opin.sym} -300 600 0 0 {name=p15 lab=t14}
C {opin.sym} -300 640 0 0 {name=p16 lab=t15}
C {iopin.sym} -300 680 0 0 {name=p17 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} -20 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=t1}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=refn}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=R2 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 400 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=t2}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=t1}
C {sg13g2_pr/rppd.sym} 840 0 0 0 {name=R3 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 820 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 -30 0 0 {name=l5 lab=t3}
C {lab_pin.sym} 840 30 0 0 {name=l6 lab=t2}
C {sg13g2_pr/rppd.sym} 1260 0 0 0 {name=R4 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 1240 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -30 0 0 {name=l7 lab=t4}
C {lab_pin.sym} 1260 30 0 0 {name=l8 lab=t3}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R5 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 1660 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 -30 0 0 {name=l9 lab=t5}
C {lab_pin.sym} 1680 30 0 0 {name=l10 lab=t4}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R6 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 2080 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 -30 0 0 {name=l11 lab=t6}
C {lab_pin.sym} 2100 30 0 0 {name=l12 lab=t5}
C {sg13g2_pr/rppd.sym} 2520 0 0 0 {name=R7 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 2500 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 -30 0 0 {name=l13 lab=t7}
C {lab_pin.sym} 2520 30 0 0 {name=l14 lab=t6}
C {sg13g2_pr/rppd.sym} 2940 0 0 0 {name=R8 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 2920 45 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 -30 0 0 {name=l15 lab=t8}
C {lab_pin.sym} 2940 30 0 0 {name=l16 lab=t7}
C {sg13g2_pr/rppd.sym} 0 220 0 0 {name=R9 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} -20 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 190 0 0 {name=l17 lab=t9}
C {lab_pin.sym} 0 250 0 0 {name=l18 lab=t8}
C {sg13g2_pr/rppd.sym} 420 220 0 0 {name=R10 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 400 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 190 0 0 {name=l19 lab=t10}
C {lab_pin.sym} 420 250 0 0 {name=l20 lab=t9}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=R11 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 820 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 190 0 0 {name=l21 lab=t11}
C {lab_pin.sym} 840 250 0 0 {name=l22 lab=t10}
C {sg13g2_pr/rppd.sym} 1260 220 0 0 {name=R12 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 1240 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 190 0 0 {name=l23 lab=t12}
C {lab_pin.sym} 1260 250 0 0 {name=l24 lab=t11}
C {sg13g2_pr/rppd.sym} 1680 220 0 0 {name=R13 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 1660 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 190 0 0 {name=l25 lab=t13}
C {lab_pin.sym} 1680 250 0 0 {name=l26 lab=t12}
C {sg13g2_pr/rppd.sym} 2100 220 0 0 {name=R14 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 2080 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 190 0 0 {name=l27 lab=t14}
C {lab_pin.sym} 2100 250 0 0 {name=l28 lab=t13}
C {sg13g2_pr/rppd.sym} 2520 220 0 0 {name=R15 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 2500 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 190 0 0 {name=l29 lab=t15}
C {lab_pin.sym} 2520 250 0 0 {name=l30 lab=t14}
C {sg13g2_pr/rppd.sym} 2940 220 0 0 {name=R16 w=4e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {250 ohm, 4u wide for 0.4% matching, low tap resistance for kickback} 2920 265 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 190 0 0 {name=l31 lab=refp}
C {lab_pin.sym} 2940 250 0 0 {name=l32 lab=t15}
C {sg13g2_pr/cap_cmim.sym} 0 440 0 0 {name=C1 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} -20 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 410 0 0 {name=l33 lab=t1}
C {lab_pin.sym} 0 470 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 440 0 0 {name=C2 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 400 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 410 0 0 {name=l35 lab=t2}
C {lab_pin.sym} 420 470 0 0 {name=l36 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 440 0 0 {name=C3 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 820 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 410 0 0 {name=l37 lab=t3}
C {lab_pin.sym} 840 470 0 0 {name=l38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 440 0 0 {name=C4 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 1240 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 410 0 0 {name=l39 lab=t4}
C {lab_pin.sym} 1260 470 0 0 {name=l40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 440 0 0 {name=C5 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 1660 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 410 0 0 {name=l41 lab=t5}
C {lab_pin.sym} 1680 470 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 440 0 0 {name=C6 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 2080 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 410 0 0 {name=l43 lab=t6}
C {lab_pin.sym} 2100 470 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 440 0 0 {name=C7 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 2500 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 410 0 0 {name=l45 lab=t7}
C {lab_pin.sym} 2520 470 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2940 440 0 0 {name=C8 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 2920 485 0 0 0.15 0.15 {}
C {lab_pin.sym} 2940 410 0 0 {name=l47 lab=t8}
C {lab_pin.sym} 2940 470 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 660 0 0 {name=C9 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} -20 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 630 0 0 {name=l49 lab=t9}
C {lab_pin.sym} 0 690 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 420 660 0 0 {name=C10 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 400 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 630 0 0 {name=l51 lab=t10}
C {lab_pin.sym} 420 690 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 840 660 0 0 {name=C11 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 820 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 840 630 0 0 {name=l53 lab=t11}
C {lab_pin.sym} 840 690 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1260 660 0 0 {name=C12 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 1240 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 630 0 0 {name=l55 lab=t12}
C {lab_pin.sym} 1260 690 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1680 660 0 0 {name=C13 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 1660 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 1680 630 0 0 {name=l57 lab=t13}
C {lab_pin.sym} 1680 690 0 0 {name=l58 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 660 0 0 {name=C14 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 2080 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 2100 630 0 0 {name=l59 lab=t14}
C {lab_pin.sym} 2100 690 0 0 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2520 660 0 0 {name=C15 model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
T {1 pF holds the tap against the input pair kick} 2500 705 0 0 0.15 0.15 {}
C {lab_pin.sym} 2520 630 0 0 {name=l61 lab=t15}
C {lab_pin.sym} 2520 690 0 0 {name=l62 lab=vss}
