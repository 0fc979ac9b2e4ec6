v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p0 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p1 lab=rail}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 -220 0 0 {name=p4 lab=conv_en}
C {opin.sym} -400 -200 0 0 {name=p5 lab=clk_conv}
C {opin.sym} -400 -180 0 0 {name=p6 lab=clk_vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 0 0 0 {name=xv1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 40 0 2 0 {name=l2 sig_type=std_logic lab=clk_b}
T {inv_2 keeps the clk pin load near 5 fF} -80 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_8.sym} 200 0 0 0 {name=xv2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 160 0 0 0 {name=l3 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 240 0 2 0 {name=l4 sig_type=std_logic lab=clk_vdd}
T {inv_8 drives about 20 flip-flops, the window and the gate, near 100 fF} 120 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_lgcp_1.sym} 450 100 0 0 {name=xg VDD=vdd VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 360 90 0 0 {name=l5 sig_type=std_logic lab=clk_vdd}
C {lab_pin.sym} 360 110 0 0 {name=l6 sig_type=std_logic lab=conv_en}
C {lab_pin.sym} 540 90 2 0 {name=l7 sig_type=std_logic lab=clk_gated}
T {latch opens while clk_vdd is low, so conv_en only acts between pulses} 370 140 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 700 90 0 0 {name=xr1 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 660 90 0 0 {name=l8 sig_type=std_logic lab=clk_gated}
C {lab_pin.sym} 740 90 2 0 {name=l9 sig_type=std_logic lab=clk_conv_b}
T {inv_4 on the rail takes the 1.2 V pulse and sets a fanout of 4 into the last stage} 620 130 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_16.sym} 900 90 0 0 {name=xr2 VDD=rail VSS=vss prefix=sg13g2_ }
C {lab_pin.sym} 860 90 0 0 {name=l10 sig_type=std_logic lab=clk_conv_b}
C {lab_pin.sym} 940 90 2 0 {name=l11 sig_type=std_logic lab=clk_conv}
T {inv_16 drives 15 comparators and 4 flip-flops, near 200 fF, with 200 ps edges at ss_cold} 820 130 0 0 0.2 0.2 {}
T {A vdd-level clock into a rail inverter is safe, the reverse is not, so the crossing goes from vdd to rail only} 0 -200 0 0 0.25 0.25 {}
