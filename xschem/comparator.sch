v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator   StrongARM latch with SR output latch} 0 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 0 -280 0 0 {name=p4 lab=out}
C {devices/iopin.sym} 0 -240 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 0 -200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MCP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -370 0 0 {name=l1 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {clock buffer, the pin sees one small gate} 260 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MCN1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l5 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l8 sig_type=std_logic lab=vss}
T {clock buffer} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=MCP2 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -370 0 0 {name=l9 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 520 -430 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l11 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {drives the tail and four reset gates, L 0.5 because L 0.15 leaked 0.26 uA in power-down at fast_hot} 560 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=MCN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -280 0 0 {name=l13 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 520 -220 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l15 sig_type=std_logic lab=clk_b}
C {devices/lab_pin.sym} 520 -250 0 0 {name=l16 sig_type=std_logic lab=vss}
T {drives the tail and four reset gates} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M1 W=16 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 220 30 0 0 {name=l18 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 0 0 0 {name=l19 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {input pair, lvt: inputs sit at 0.6 V at slow_cold, 64 um2 each for matching} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M2 W=16 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l21 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 520 30 0 0 {name=l22 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 480 0 0 0 {name=l23 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 520 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W/L 4 decides 1 mV in 8 ns at 0.6 V, ss -40 C; pfet_01v8 has no room} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 150 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 120 0 0 {name=l25 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 370 180 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 330 150 0 0 {name=l27 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 370 150 0 0 {name=l28 sig_type=std_logic lab=vss}
T {tail switch, low drop keeps the pair near weak inversion} 410 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M3 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l29 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l30 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l32 sig_type=std_logic lab=vss}
T {cross-coupled NMOS, 2 um2 keeps it under 0.2 mV at the input} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=M4 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l33 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l34 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l35 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matches M3} 560 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M5 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l37 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l39 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, 1.4 um2, L 0.35 cuts its leakage when hot} 860 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -150 0 0 {name=M6 W=4 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l41 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l43 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {matches M5} 1160 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MR1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l45 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l47 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 820 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {precharges x while clk is low} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MR2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l49 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l51 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {precharges y while clk is low} 1160 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MR3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 180 0 0 {name=l53 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 820 120 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 150 0 0 {name=l55 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 820 150 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {precharges p, L 0.5 because L 0.15 leaks into p at ff 105 C} 860 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MR4 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l57 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l59 sig_type=std_logic lab=clk_i}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {matches MR3} 1160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -400 0 0 {name=MI1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l61 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l63 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {x and y see the same gate load whatever the SR state, hvt as it is off in power-down} 1460 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MI2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 0 {name=l65 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 1420 -220 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l67 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 -250 0 0 {name=l68 sig_type=std_logic lab=vss}
T {inverter on x} 1460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -400 0 0 {name=MI3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l69 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l71 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {matches MI1} 1760 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -250 0 0 {name=MI4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -280 0 0 {name=l73 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 1720 -220 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l75 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1720 -250 0 0 {name=l76 sig_type=std_logic lab=vss}
T {inverter on y} 1760 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -100 0 0 {name=MA1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l77 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l79 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {NOR SR latch holds the decision while clk is low, hvt pull-ups for power-down leakage} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 50 0 0 {name=MA2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 80 0 0 {name=l81 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l82 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1380 50 0 0 {name=l83 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {NOR stack, 2 um for rise time} 1460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -100 0 0 {name=MA3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l85 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l87 sig_type=std_logic lab=yi}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l88 sig_type=std_logic lab=vss}
T {NOR pull-down} 1760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 50 0 0 {name=MA4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 20 0 0 {name=l89 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1720 80 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l91 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 1720 50 0 0 {name=l92 sig_type=std_logic lab=vss}
T {NOR pull-down} 1760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -100 0 0 {name=MB1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l93 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l95 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {second NOR, matches MA1} 2060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 50 0 0 {name=MB2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 80 0 0 {name=l97 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 2020 20 0 0 {name=l98 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l99 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 2020 50 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {matches MA2} 2060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=MB3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l101 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l102 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l103 sig_type=std_logic lab=xi}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l104 sig_type=std_logic lab=vss}
T {NOR pull-down} 2360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 50 0 0 {name=MB4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l105 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 2320 80 0 0 {name=l106 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 50 0 0 {name=l107 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 2320 50 0 0 {name=l108 sig_type=std_logic lab=vss}
T {NOR pull-down} 2360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 -400 0 0 {name=MO1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l109 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l111 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l112 sig_type=std_logic lab=vdd}
T {drives the kit buffer at the top level, hvt for power-down leakage} 2060 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -250 0 0 {name=MO2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l113 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l115 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 2020 -250 0 0 {name=l116 sig_type=std_logic lab=vss}
T {output inverter} 2060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -400 0 0 {name=MD1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -370 0 0 {name=l117 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2320 -430 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l119 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {dummy load keeps the SR latch symmetric, hvt as MO1} 2360 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -250 0 0 {name=MD2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -280 0 0 {name=l121 sig_type=std_logic lab=dummy}
C {devices/lab_pin.sym} 2320 -220 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l123 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 2320 -250 0 0 {name=l124 sig_type=std_logic lab=vss}
T {dummy load} 2360 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -300 0 0 {name=CW1 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 -330 0 0 {name=l125 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2600 -270 0 0 {name=l126 sig_type=std_logic lab=vss}
T {x y p q routing, estimate} 2640 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 -150 0 0 {name=CW2 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 -180 0 0 {name=l127 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 2600 -120 0 0 {name=l128 sig_type=std_logic lab=vss}
T {estimate} 2640 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 0 0 0 {name=CW3 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 -30 0 0 {name=l129 sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 2600 30 0 0 {name=l130 sig_type=std_logic lab=vss}
T {estimate} 2640 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 150 0 0 {name=CW4 m=1 value=2f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2600 120 0 0 {name=l131 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2600 180 0 0 {name=l132 sig_type=std_logic lab=vss}
T {estimate} 2640 140 0 0 0.2 0.2 {}
C {devices/capa.sym} 2900 -300 0 0 {name=CW5 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 2900 -330 0 0 {name=l133 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2900 -270 0 0 {name=l134 sig_type=std_logic lab=vss}
T {output route to the kit buffer, estimate} 2940 -310 0 0 0.2 0.2 {}
