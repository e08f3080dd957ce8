v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias   threshold-referenced current source, vcm buffer and power-on reset} 0 -900 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -800 0 0 {name=p1 lab=en}
C {devices/opin.sym} 0 -760 0 0 {name=p2 lab=ib_tia_i}
C {devices/opin.sym} 0 -720 0 0 {name=p3 lab=ib_tia_q}
C {devices/opin.sym} 0 -680 0 0 {name=p4 lab=ib_dac_i}
C {devices/opin.sym} 0 -640 0 0 {name=p5 lab=ib_dac_q}
C {devices/opin.sym} 0 -600 0 0 {name=p6 lab=vcm}
C {devices/opin.sym} 0 -560 0 0 {name=p7 lab=por_n}
C {devices/iopin.sym} 0 -520 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 0 -480 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MEP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -770 0 0 {name=l1 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 -830 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 -800 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {local enable complement} 360 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -650 0 0 {name=MEN W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -680 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 -620 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 -650 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 -650 0 0 {name=l8 sig_type=std_logic lab=vss}
T {local enable complement} 360 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MN1 W=20 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l9 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l11 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {I = Vgs(MN1) / RREF, wide so Vgs stays near Vth} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 -200 0 0 {name=RREF W=1 L=194 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l13 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l15 sig_type=std_logic lab=vss}
T {63 kohm for 10 uA; its drift offsets that of Vth, 9.8 to 10.1 uA over corners} 940 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MN2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l16 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1220 -170 0 0 {name=l17 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l18 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1220 -200 0 0 {name=l19 sig_type=std_logic lab=vss}
T {follower closes the loop, lvt leaves MP2 headroom at ss} 1260 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -500 0 0 {name=MP1 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l20 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l22 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l23 sig_type=std_logic lab=vdd}
T {mirror diode, lvt since pfet_01v8 needs 1.25 V Vsg at ss -40 C} 660 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -500 0 0 {name=MP2 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l24 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l26 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l27 sig_type=std_logic lab=vdd}
T {matches MP1} 960 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -500 0 0 {name=CC1 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -530 0 0 {name=l28 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1200 -470 0 0 {name=l29 sig_type=std_logic lab=vss}
T {1 pF makes d1 dominant, 3% overshoot at ss (11% with 0.25 pF)} 1240 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -650 0 0 {name=MSE W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -620 0 0 {name=l30 sig_type=std_logic lab=ke}
C {devices/lab_pin.sym} 1520 -680 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -650 0 0 {name=l32 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1520 -650 0 0 {name=l33 sig_type=std_logic lab=vdd}
T {start-up cut off in power-down} 1560 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -500 0 0 {name=MSP W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -470 0 0 {name=l34 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1520 -530 0 0 {name=l35 sig_type=std_logic lab=ke}
C {devices/lab_pin.sym} 1480 -500 0 0 {name=l36 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1520 -500 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {hvt pull-up, off once g1 is up, so no static current} 1560 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MSN W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -380 0 0 {name=l38 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1520 -320 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 -350 0 0 {name=l40 sig_type=std_logic lab=g1}
C {devices/lab_pin.sym} 1520 -350 0 0 {name=l41 sig_type=std_logic lab=vss}
T {senses the running core} 1560 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -350 0 0 {name=MSD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -380 0 0 {name=l42 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1820 -320 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l44 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1820 -350 0 0 {name=l45 sig_type=std_logic lab=vss}
T {start-up off in power-down} 1860 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -500 0 0 {name=MST W=0.5 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -530 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 -470 0 0 {name=l47 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1780 -500 0 0 {name=l48 sig_type=std_logic lab=k}
C {devices/lab_pin.sym} 1820 -500 0 0 {name=l49 sig_type=std_logic lab=vss}
T {lifts d1 while the core is off, weak so it cannot hold it up} 1860 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -650 0 0 {name=MPU W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -620 0 0 {name=l50 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2120 -680 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -650 0 0 {name=l52 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2120 -650 0 0 {name=l53 sig_type=std_logic lab=vdd}
T {PMOS gate line to vdd in power-down} 2160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -350 0 0 {name=MPD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -380 0 0 {name=l54 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 2120 -320 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -350 0 0 {name=l56 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2120 -350 0 0 {name=l57 sig_type=std_logic lab=vss}
T {follower gate to vss in power-down} 2160 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -500 0 0 {name=MO1 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -470 0 0 {name=l58 sig_type=std_logic lab=ib_tia_i}
C {devices/lab_pin.sym} 2420 -530 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l60 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2420 -500 0 0 {name=l61 sig_type=std_logic lab=vdd}
T {10 uA into the load diode, copy of MP1} 2460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -500 0 0 {name=MO2 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -470 0 0 {name=l62 sig_type=std_logic lab=ib_tia_q}
C {devices/lab_pin.sym} 2720 -530 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 -500 0 0 {name=l64 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2720 -500 0 0 {name=l65 sig_type=std_logic lab=vdd}
T {10 uA, copy of MP1} 2760 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -500 0 0 {name=MO3 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -470 0 0 {name=l66 sig_type=std_logic lab=ib_dac_i}
C {devices/lab_pin.sym} 3020 -530 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l68 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3020 -500 0 0 {name=l69 sig_type=std_logic lab=vdd}
T {10 uA, copy of MP1} 3060 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -500 0 0 {name=MO4 W=10 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3320 -470 0 0 {name=l70 sig_type=std_logic lab=ib_dac_q}
C {devices/lab_pin.sym} 3320 -530 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3280 -500 0 0 {name=l72 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 3320 -500 0 0 {name=l73 sig_type=std_logic lab=vdd}
T {10 uA, copy of MP1} 3360 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=RD1 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l74 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l76 sig_type=std_logic lab=vss}
T {unit} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 200 0 0 {name=RD2 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 750 170 0 0 {name=l77 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 750 230 0 0 {name=l78 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 730 200 0 0 {name=l79 sig_type=std_logic lab=vss}
T {unit} 790 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 200 0 0 {name=RD3 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 170 0 0 {name=l80 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 900 230 0 0 {name=l81 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 880 200 0 0 {name=l82 sig_type=std_logic lab=vss}
T {unit} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 200 0 0 {name=RD4 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 170 0 0 {name=l83 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1050 230 0 0 {name=l84 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 1030 200 0 0 {name=l85 sig_type=std_logic lab=vss}
T {unit} 1090 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RD5 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l86 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l87 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l88 sig_type=std_logic lab=vss}
T {unit} 1240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 200 0 0 {name=RD6 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 170 0 0 {name=l89 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1350 230 0 0 {name=l90 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l91 sig_type=std_logic lab=vss}
T {unit} 1390 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 200 0 0 {name=RD7 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 170 0 0 {name=l92 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1500 230 0 0 {name=l93 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l94 sig_type=std_logic lab=vss}
T {unit} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1650 200 0 0 {name=RD8 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1650 170 0 0 {name=l95 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1650 230 0 0 {name=l96 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 1630 200 0 0 {name=l97 sig_type=std_logic lab=vss}
T {unit} 1690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 200 0 0 {name=RD9 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l98 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l99 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l100 sig_type=std_logic lab=vss}
T {unit} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1950 200 0 0 {name=RD10 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1950 170 0 0 {name=l101 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 1950 230 0 0 {name=l102 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l103 sig_type=std_logic lab=vss}
T {unit} 1990 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 200 0 0 {name=RD11 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 170 0 0 {name=l104 sig_type=std_logic lab=r11}
C {devices/lab_pin.sym} 2100 230 0 0 {name=l105 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l106 sig_type=std_logic lab=vss}
T {unit} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2250 200 0 0 {name=RD12 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2250 170 0 0 {name=l107 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 2250 230 0 0 {name=l108 sig_type=std_logic lab=r11}
C {devices/lab_pin.sym} 2230 200 0 0 {name=l109 sig_type=std_logic lab=vss}
T {unit} 2290 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 200 0 0 {name=RD13 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l110 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l111 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {unit} 2440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2550 200 0 0 {name=RD14 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2550 170 0 0 {name=l113 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2550 230 0 0 {name=l114 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 2530 200 0 0 {name=l115 sig_type=std_logic lab=vss}
T {unit} 2590 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 200 0 0 {name=RD15 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l116 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l117 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l118 sig_type=std_logic lab=vss}
T {unit} 2740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2850 200 0 0 {name=RD16 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2850 170 0 0 {name=l119 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 2850 230 0 0 {name=l120 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} 2830 200 0 0 {name=l121 sig_type=std_logic lab=vss}
T {unit} 2890 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 200 0 0 {name=RD17 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l122 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l123 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l124 sig_type=std_logic lab=vss}
T {unit} 3040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3150 200 0 0 {name=RD18 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3150 170 0 0 {name=l125 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} 3150 230 0 0 {name=l126 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 3130 200 0 0 {name=l127 sig_type=std_logic lab=vss}
T {unit} 3190 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3300 200 0 0 {name=RD19 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3300 170 0 0 {name=l128 sig_type=std_logic lab=r19}
C {devices/lab_pin.sym} 3300 230 0 0 {name=l129 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} 3280 200 0 0 {name=l130 sig_type=std_logic lab=vss}
T {unit} 3340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3450 200 0 0 {name=RD20 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3450 170 0 0 {name=l131 sig_type=std_logic lab=r20}
C {devices/lab_pin.sym} 3450 230 0 0 {name=l132 sig_type=std_logic lab=r19}
C {devices/lab_pin.sym} 3430 200 0 0 {name=l133 sig_type=std_logic lab=vss}
T {unit} 3490 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 200 0 0 {name=RD21 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3600 170 0 0 {name=l134 sig_type=std_logic lab=r21}
C {devices/lab_pin.sym} 3600 230 0 0 {name=l135 sig_type=std_logic lab=r20}
C {devices/lab_pin.sym} 3580 200 0 0 {name=l136 sig_type=std_logic lab=vss}
T {unit} 3640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3750 200 0 0 {name=RD22 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3750 170 0 0 {name=l137 sig_type=std_logic lab=r22}
C {devices/lab_pin.sym} 3750 230 0 0 {name=l138 sig_type=std_logic lab=r21}
C {devices/lab_pin.sym} 3730 200 0 0 {name=l139 sig_type=std_logic lab=vss}
T {unit} 3790 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 200 0 0 {name=RD23 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3900 170 0 0 {name=l140 sig_type=std_logic lab=r23}
C {devices/lab_pin.sym} 3900 230 0 0 {name=l141 sig_type=std_logic lab=r22}
C {devices/lab_pin.sym} 3880 200 0 0 {name=l142 sig_type=std_logic lab=vss}
T {unit} 3940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4050 200 0 0 {name=RD24 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4050 170 0 0 {name=l143 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 4050 230 0 0 {name=l144 sig_type=std_logic lab=r23}
C {devices/lab_pin.sym} 4030 200 0 0 {name=l145 sig_type=std_logic lab=vss}
T {unit} 4090 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4200 200 0 0 {name=RD25 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4200 170 0 0 {name=l146 sig_type=std_logic lab=r25}
C {devices/lab_pin.sym} 4200 230 0 0 {name=l147 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 4180 200 0 0 {name=l148 sig_type=std_logic lab=vss}
T {unit} 4240 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4350 200 0 0 {name=RD26 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4350 170 0 0 {name=l149 sig_type=std_logic lab=r26}
C {devices/lab_pin.sym} 4350 230 0 0 {name=l150 sig_type=std_logic lab=r25}
C {devices/lab_pin.sym} 4330 200 0 0 {name=l151 sig_type=std_logic lab=vss}
T {unit} 4390 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4500 200 0 0 {name=RD27 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4500 170 0 0 {name=l152 sig_type=std_logic lab=r27}
C {devices/lab_pin.sym} 4500 230 0 0 {name=l153 sig_type=std_logic lab=r26}
C {devices/lab_pin.sym} 4480 200 0 0 {name=l154 sig_type=std_logic lab=vss}
T {unit} 4540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4650 200 0 0 {name=RD28 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4650 170 0 0 {name=l155 sig_type=std_logic lab=r28}
C {devices/lab_pin.sym} 4650 230 0 0 {name=l156 sig_type=std_logic lab=r27}
C {devices/lab_pin.sym} 4630 200 0 0 {name=l157 sig_type=std_logic lab=vss}
T {unit} 4690 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4800 200 0 0 {name=RD29 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4800 170 0 0 {name=l158 sig_type=std_logic lab=r29}
C {devices/lab_pin.sym} 4800 230 0 0 {name=l159 sig_type=std_logic lab=r28}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l160 sig_type=std_logic lab=vss}
T {unit} 4840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4950 200 0 0 {name=RD30 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4950 170 0 0 {name=l161 sig_type=std_logic lab=r30}
C {devices/lab_pin.sym} 4950 230 0 0 {name=l162 sig_type=std_logic lab=r29}
C {devices/lab_pin.sym} 4930 200 0 0 {name=l163 sig_type=std_logic lab=vss}
T {unit} 4990 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5100 200 0 0 {name=RD31 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5100 170 0 0 {name=l164 sig_type=std_logic lab=r31}
C {devices/lab_pin.sym} 5100 230 0 0 {name=l165 sig_type=std_logic lab=r30}
C {devices/lab_pin.sym} 5080 200 0 0 {name=l166 sig_type=std_logic lab=vss}
T {unit} 5140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5250 200 0 0 {name=RD32 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5250 170 0 0 {name=l167 sig_type=std_logic lab=r32}
C {devices/lab_pin.sym} 5250 230 0 0 {name=l168 sig_type=std_logic lab=r31}
C {devices/lab_pin.sym} 5230 200 0 0 {name=l169 sig_type=std_logic lab=vss}
T {unit} 5290 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5400 200 0 0 {name=RD33 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5400 170 0 0 {name=l170 sig_type=std_logic lab=r33}
C {devices/lab_pin.sym} 5400 230 0 0 {name=l171 sig_type=std_logic lab=r32}
C {devices/lab_pin.sym} 5380 200 0 0 {name=l172 sig_type=std_logic lab=vss}
T {unit} 5440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5550 200 0 0 {name=RD34 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5550 170 0 0 {name=l173 sig_type=std_logic lab=r34}
C {devices/lab_pin.sym} 5550 230 0 0 {name=l174 sig_type=std_logic lab=r33}
C {devices/lab_pin.sym} 5530 200 0 0 {name=l175 sig_type=std_logic lab=vss}
T {unit} 5590 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 200 0 0 {name=RD35 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5700 170 0 0 {name=l176 sig_type=std_logic lab=r35}
C {devices/lab_pin.sym} 5700 230 0 0 {name=l177 sig_type=std_logic lab=r34}
C {devices/lab_pin.sym} 5680 200 0 0 {name=l178 sig_type=std_logic lab=vss}
T {unit} 5740 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5850 200 0 0 {name=RD36 W=0.5 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 5850 170 0 0 {name=l179 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 5850 230 0 0 {name=l180 sig_type=std_logic lab=r35}
C {devices/lab_pin.sym} 5830 200 0 0 {name=l181 sig_type=std_logic lab=vss}
T {unit} 5890 190 0 0 0.2 0.2 {}
T {reference divider, 36 units of 10.4 kohm (4.8 uA), vref at 14 units (0.389 vdd) and ncas at 24} 600 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MRA W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l269 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l270 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l271 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l272 sig_type=std_logic lab=vdd}
T {reset latch, long so q prefers low at low supply} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MRB W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l273 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 1380 0 0 {name=l274 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l275 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 1350 0 0 {name=l276 sig_type=std_logic lab=vss}
T {wide, holds q low while qb is up} 660 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=MRC W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l277 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l279 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l280 sig_type=std_logic lab=vdd}
T {weak, MRS1 must overcome it at the trip} 960 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1350 0 0 {name=MRD W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1320 0 0 {name=l281 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 1380 0 0 {name=l282 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1350 0 0 {name=l283 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 1350 0 0 {name=l284 sig_type=std_logic lab=vss}
T {long, leaks less than MRC and MRH pull qb up} 960 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CR1 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=l285 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=l286 sig_type=std_logic lab=vss}
T {100 fF, holds q low on a fast ramp} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1400 0 0 {name=CR2 W=7 L=7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1370 0 0 {name=l287 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1430 0 0 {name=l288 sig_type=std_logic lab=qb}
T {100 fF, holds qb high on a fast ramp} 1240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MRT W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l289 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l290 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l291 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l292 sig_type=std_logic lab=vss}
T {threshold diode, trip near 2 Vth (1.23 to 1.55 V)} 1560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1350 0 0 {name=MRE1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1320 0 0 {name=l293 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1520 1380 0 0 {name=l294 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1480 1350 0 0 {name=l295 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 1350 0 0 {name=l296 sig_type=std_logic lab=vss}
T {detector load, lvt so it outleaks MRT and holds det low in weak inversion} 1560 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1500 0 0 {name=MRE2 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l297 sig_type=std_logic lab=dm}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l298 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l299 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l300 sig_type=std_logic lab=vss}
T {second load device, one at L 20 is out of the ss model range} 1560 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 1200 0 0 {name=MRH W=1 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l301 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l302 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l303 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l304 sig_type=std_logic lab=vdd}
T {holds qb high while det is low, 1 um so it outleaks MRS when hot} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1050 0 0 {name=MRU W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1080 0 0 {name=l305 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1820 1020 0 0 {name=l306 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 1050 0 0 {name=l307 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 1050 0 0 {name=l308 sig_type=std_logic lab=vdd}
T {lifts det to vdd once set, so MRH and MRT carry no current} 1860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1350 0 0 {name=MRS1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1320 0 0 {name=l309 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1820 1380 0 0 {name=l310 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 1780 1350 0 0 {name=l311 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1820 1350 0 0 {name=l312 sig_type=std_logic lab=vss}
T {sets the latch} 1860 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1500 0 0 {name=MRS2 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l313 sig_type=std_logic lab=sm}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l314 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l315 sig_type=std_logic lab=det}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l316 sig_type=std_logic lab=vss}
T {stacked with MRS1 to cut its leakage when hot} 1860 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1200 0 0 {name=MRP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1230 0 0 {name=l317 sig_type=std_logic lab=por_n}
C {devices/lab_pin.sym} 2120 1170 0 0 {name=l318 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l319 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 1200 0 0 {name=l320 sig_type=std_logic lab=vdd}
T {narrow, por_n low from 0.2 V} 2160 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1350 0 0 {name=MRN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1320 0 0 {name=l321 sig_type=std_logic lab=por_n}
C {devices/lab_pin.sym} 2120 1380 0 0 {name=l322 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 1350 0 0 {name=l323 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2120 1350 0 0 {name=l324 sig_type=std_logic lab=vss}
T {output inverter} 2160 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 -500 0 0 {name=CW1 m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2700 -530 0 0 {name=l325 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 2700 -470 0 0 {name=l326 sig_type=std_logic lab=vss}
T {gate line to the output mirrors, estimate} 2740 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 200 0 0 {name=MDS W=8 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 0 {name=l329 sig_type=std_logic lab=rt}
C {devices/lab_pin.sym} 320 170 0 0 {name=l330 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l331 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 200 0 0 {name=l332 sig_type=std_logic lab=vdd}
T {top switch, so vref and ncas fall to vss in power-down (hvt for leakage at 105 C)} 360 190 0 0 0.2 0.2 {}
T {vcm buffer. An NMOS follower inside a unity-gain loop charges the 60 pF of TIA input capacitors on gate overdrive. Its gate has no Miller capacitor, so it rises from vss in about 60 ns, and the RC zero on the gate offsets the output pole. A class-AB PMOS output would have to pull its gate down from vdd through its Miller capacitor at every wake-up.} 600 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MTA W=5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 630 0 0 {name=l333 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 620 570 0 0 {name=l334 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l335 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 620 600 0 0 {name=l336 sig_type=std_logic lab=vdd}
T {5 uA tail, half of MP1} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MTB W=5 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 630 0 0 {name=l337 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 920 570 0 0 {name=l338 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 600 0 0 {name=l339 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 600 0 0 {name=l340 sig_type=std_logic lab=vdd}
T {matches MTA} 960 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RDEG W=0.5 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l341 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l342 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l343 sig_type=std_logic lab=vss}
T {42 kohm across the split tails gives about 0.3 V of linear input range} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MIA W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l344 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l345 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l346 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l347 sig_type=std_logic lab=vdd}
T {wide, keeps MTA saturated at ss -40 C} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 600 0 0 {name=MIB W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l348 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l349 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l350 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1820 600 0 0 {name=l351 sig_type=std_logic lab=vdd}
T {feedback input, unity gain} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=MLA W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l352 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 620 830 0 0 {name=l353 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 800 0 0 {name=l354 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 620 800 0 0 {name=l355 sig_type=std_logic lab=vss}
T {mirror diode} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MLB W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 770 0 0 {name=l356 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 830 0 0 {name=l357 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 800 0 0 {name=l358 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 920 800 0 0 {name=l359 sig_type=std_logic lab=vss}
T {matches MLA} 960 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MNG W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l360 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l361 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l362 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l363 sig_type=std_logic lab=vss}
T {pulls the follower gate down} 1260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 750 0 0 {name=MNC W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 720 0 0 {name=l364 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l365 sig_type=std_logic lab=gc}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l366 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1220 750 0 0 {name=l367 sig_type=std_logic lab=vss}
T {cascode, brings MNG drain near MLA drain and vcm within 10 mV of vref} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MNP W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l368 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l369 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l370 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l371 sig_type=std_logic lab=vss}
T {copy of MLB into MPM} 1560 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 750 0 0 {name=MNPC W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l372 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1520 780 0 0 {name=l373 sig_type=std_logic lab=pc}
C {devices/lab_pin.sym} 1480 750 0 0 {name=l374 sig_type=std_logic lab=ncas}
C {devices/lab_pin.sym} 1520 750 0 0 {name=l375 sig_type=std_logic lab=vss}
T {matches MNC} 1560 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 800 0 0 {name=MPM W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 830 0 0 {name=l376 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1820 770 0 0 {name=l377 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l378 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 1820 800 0 0 {name=l379 sig_type=std_logic lab=vdd}
T {mirror diode, L 2 keeps its pole far above the crossover} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 800 0 0 {name=MPG W=20 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 830 0 0 {name=l380 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l381 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l382 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 2120 800 0 0 {name=l383 sig_type=std_logic lab=vdd}
T {pulls the follower gate up} 2160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=RZ W=1 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l384 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l385 sig_type=std_logic lab=fz}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l386 sig_type=std_logic lab=vss}
T {39 kohm, zero near 6 MHz adds phase with the hold-high load} 2140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=CG W=18 L=18 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l387 sig_type=std_logic lab=fz}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l388 sig_type=std_logic lab=vss}
T {0.65 pF dominant pole, crossover near 4 MHz with hold high} 2440 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 800 0 0 {name=MF W=80 L=0.15 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 770 0 0 {name=l389 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 830 0 0 {name=l390 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l391 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 2420 800 0 0 {name=l392 sig_type=std_logic lab=vss}
T {follower, wide so its gate stays 0.36 V below vdd at ss -40 C} 2460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 800 0 0 {name=MSKA W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 770 0 0 {name=l393 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2720 830 0 0 {name=l394 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l395 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 2720 800 0 0 {name=l396 sig_type=std_logic lab=vss}
T {55 uA sink with MSKB, fixed because the pair currents add up to the tails} 2760 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MSKB W=10 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 770 0 0 {name=l397 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3020 830 0 0 {name=l398 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l399 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3020 800 0 0 {name=l400 sig_type=std_logic lab=vss}
T {matches MSKA} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1000 0 0 {name=MPMO W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 1030 0 0 {name=l401 sig_type=std_logic lab=pm}
C {devices/lab_pin.sym} 2720 970 0 0 {name=l402 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2680 1000 0 0 {name=l403 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2720 1000 0 0 {name=l404 sig_type=std_logic lab=vdd}
T {PMOS mirror gate to vdd in power-down} 2760 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MGD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 970 0 0 {name=l405 sig_type=std_logic lab=fg}
C {devices/lab_pin.sym} 3020 1030 0 0 {name=l406 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2980 1000 0 0 {name=l407 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3020 1000 0 0 {name=l408 sig_type=std_logic lab=vss}
T {follower gate to vss in power-down} 3060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 1000 0 0 {name=MNAD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 970 0 0 {name=l409 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 3320 1030 0 0 {name=l410 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3280 1000 0 0 {name=l411 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3320 1000 0 0 {name=l412 sig_type=std_logic lab=vss}
T {mirror gate to vss in power-down} 3360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1000 0 0 {name=MNBD W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 970 0 0 {name=l413 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 3620 1030 0 0 {name=l414 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3580 1000 0 0 {name=l415 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3620 1000 0 0 {name=l416 sig_type=std_logic lab=vss}
T {mirror gate to vss in power-down} 3660 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 1000 0 0 {name=MVD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3920 970 0 0 {name=l417 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3920 1030 0 0 {name=l418 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3880 1000 0 0 {name=l419 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 3920 1000 0 0 {name=l420 sig_type=std_logic lab=vss}
T {vcm to vss in power-down} 3960 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 800 0 0 {name=CW2 m=1 value=50f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3300 770 0 0 {name=l421 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3300 830 0 0 {name=l422 sig_type=std_logic lab=vss}
T {vcm route, estimate} 3340 790 0 0 0.2 0.2 {}
