v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia   two-stage transimpedance amplifier with CM loop} 0 -600 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -500 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -460 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 -420 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 0 -380 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 0 -340 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} 0 -300 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} 0 -260 0 0 {name=p7 lab=en}
C {devices/ipin.sym} 0 -220 0 0 {name=p8 lab=hold}
C {devices/iopin.sym} 0 -180 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p10 lab=vss}
T {enable} 400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -440 0 0 {name=MPE W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -410 0 0 {name=l2 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 380 -440 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -440 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {enable inverter, minimum size} 460 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=MNE W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -280 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l8 sig_type=std_logic lab=vss}
T {enable inverter, minimum size} 460 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 0 {name=MSW W=80 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l9 sig_type=std_logic lab=vsss}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l11 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l12 sig_type=std_logic lab=vss}
T {opens stage 2 in power-down (lvt leakage), under 10 mV drop at 1 mA} 460 -130 0 0 0.2 0.2 {}
T {bias} 1300 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -440 0 0 {name=MB0 W=5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l13 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 -410 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 -440 0 0 {name=l16 sig_type=std_logic lab=vss}
T {takes ibias (10 uA), L = 1 for matching} 1360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=MSB0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -280 0 0 {name=l19 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l20 sig_type=std_logic lab=vss}
T {ibias line to vss in power-down} 1360 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=MB1 W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -150 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -120 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l24 sig_type=std_logic lab=vss}
T {4 x MB0, feeds the pmos reference} 1360 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 40 0 0 {name=MB2 W=80 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 10 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 70 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1280 40 0 0 {name=l27 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 40 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pmos reference, 0.5 uA/um keeps the head source in saturation at 1.71 V, -40 C} 1360 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MSB2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l30 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l31 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {pbias line to vdd in power-down} 1360 190 0 0 0.2 0.2 {}
T {stage 1} 2200 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -440 0 0 {name=MH W=1200 L=1 nf=120 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -470 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 -410 0 0 {name=l34 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} 2180 -440 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2220 -440 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {head source 600 uA (15 x MB2), wide for 0.2 V of headroom at slow_cold} 2260 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -280 0 0 {name=MP1P W=400 L=0.7 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -310 0 0 {name=l37 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} 2220 -250 0 0 {name=l38 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 2180 -280 0 0 {name=l39 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2220 -280 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {PMOS input, L = 0.7 for gain, 0.75 uA/um for a low source-gate drop} 2260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -120 0 0 {name=MP1N W=400 L=0.7 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 -150 0 0 {name=l41 sig_type=std_logic lab=head}
C {devices/lab_pin.sym} 2220 -90 0 0 {name=l42 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 2180 -120 0 0 {name=l43 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2220 -120 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {PMOS input, as MP1P} 2260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 40 0 0 {name=MN1P W=240 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 10 0 0 {name=l45 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2180 40 0 0 {name=l47 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l48 sig_type=std_logic lab=vss}
T {NMOS input, 1.3 uA/um near weak inversion for gm, L = 0.5 against flicker noise} 2260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 200 0 0 {name=MN1N W=240 L=0.5 nf=24 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l49 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l50 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l51 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {NMOS input, as MN1P} 2260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 360 0 0 {name=MT W=166 L=0.5 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 2220 390 0 0 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 360 0 0 {name=l55 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 2220 360 0 0 {name=l56 sig_type=std_logic lab=vss}
T {tail source driven by the CM loop, 8.3 x MDA matches head and bleeds at OTA balance} 2260 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 520 0 0 {name=MBP W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 490 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 550 0 0 {name=l58 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l59 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2220 520 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {10 uA bleed, s1 cannot stay low with both pairs off} 2260 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 680 0 0 {name=MBN W=20 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 650 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 710 0 0 {name=l62 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 2180 680 0 0 {name=l63 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2220 680 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {10 uA bleed, as MBP} 2260 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 840 0 0 {name=CNP W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 810 0 0 {name=l65 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l66 sig_type=std_logic lab=gnp}
T {5 pF, five times the MN1P gate so 83% of the input reaches it} 2260 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1000 0 0 {name=CNN W=50 L=50 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 970 0 0 {name=l67 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l68 sig_type=std_logic lab=gnn}
T {5 pF, as CNP} 2260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1160 0 0 {name=RGP W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1130 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2200 1190 0 0 {name=l70 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 2180 1160 0 0 {name=l71 sig_type=std_logic lab=vss}
T {gate bias, 700 kohm: corner near 40 kHz and little noise at IF} 2260 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 1320 0 0 {name=RGN W=0.35 L=700 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 1290 0 0 {name=l72 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2200 1350 0 0 {name=l73 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2180 1320 0 0 {name=l74 sig_type=std_logic lab=vss}
T {gate bias, as RGP} 2260 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1480 0 0 {name=MGP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1450 0 0 {name=l75 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 2220 1510 0 0 {name=l76 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 1480 0 0 {name=l77 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 1480 0 0 {name=l78 sig_type=std_logic lab=vss}
T {gate precharge while hold is high, minimum size} 2260 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1640 0 0 {name=MGN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1610 0 0 {name=l79 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2220 1670 0 0 {name=l80 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 1640 0 0 {name=l81 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 1640 0 0 {name=l82 sig_type=std_logic lab=vss}
T {gate precharge, as MGP} 2260 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1800 0 0 {name=MGPB W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1770 0 0 {name=l83 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 1830 0 0 {name=l84 sig_type=std_logic lab=gnp}
C {devices/lab_pin.sym} 2180 1800 0 0 {name=l85 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 2220 1800 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {PMOS half of the precharge, lvt (L = 0.35, its shortest) to conduct near 1 V at slow_cold} 2260 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 1960 0 0 {name=MGNB W=4 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1930 0 0 {name=l87 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 1990 0 0 {name=l88 sig_type=std_logic lab=gnn}
C {devices/lab_pin.sym} 2180 1960 0 0 {name=l89 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 2220 1960 0 0 {name=l90 sig_type=std_logic lab=vdd}
T {PMOS half of the precharge, as MGPB} 2260 1950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2120 0 0 {name=MPH W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2090 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2150 0 0 {name=l92 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 2180 2120 0 0 {name=l93 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 2120 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {hold inverter, minimum size} 2260 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2280 0 0 {name=MNH W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2250 0 0 {name=l95 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 2220 2310 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2280 0 0 {name=l97 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 2220 2280 0 0 {name=l98 sig_type=std_logic lab=vss}
T {hold inverter, minimum size} 2260 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 2440 0 0 {name=MBR W=120 L=1 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 2410 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 2470 0 0 {name=l100 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 2180 2440 0 0 {name=l101 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 2220 2440 0 0 {name=l102 sig_type=std_logic lab=vdd}
T {replica current 60 uA (1.5 x MB2), recharges the gates within the settle step} 2260 2430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 2600 0 0 {name=MSBR W=4 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 2570 0 0 {name=l103 sig_type=std_logic lab=vbr}
C {devices/lab_pin.sym} 2220 2630 0 0 {name=l104 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2180 2600 0 0 {name=l105 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2220 2600 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {opens the replica in power-down, hvt for leakage at 105 C} 2260 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 2760 0 0 {name=MNR W=45 L=0.5 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 2730 0 0 {name=l107 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 2790 0 0 {name=l108 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2180 2760 0 0 {name=l109 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2220 2760 0 0 {name=l110 sig_type=std_logic lab=vss}
T {replica of MN1P at its current density} 2260 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2200 2920 0 0 {name=RBR W=1 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 2890 0 0 {name=l111 sig_type=std_logic lab=vbs}
C {devices/lab_pin.sym} 2200 2950 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2180 2920 0 0 {name=l113 sig_type=std_logic lab=vss}
T {5 kohm at 60 uA puts the tail near 0.3 V} 2260 2910 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3080 0 0 {name=MS1P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3050 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 3110 0 0 {name=l115 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 2180 3080 0 0 {name=l116 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2220 3080 0 0 {name=l117 sig_type=std_logic lab=vdd}
T {stage-2 input to vdd in power-down} 2260 3070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3240 0 0 {name=MS1N W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3210 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2220 3270 0 0 {name=l119 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 2180 3240 0 0 {name=l120 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2220 3240 0 0 {name=l121 sig_type=std_logic lab=vdd}
T {stage-2 input to vdd in power-down} 2260 3230 0 0 0.2 0.2 {}
T {NMOS pair on coupling capacitors, gates biased from the MNR replica. A DC-coupled NMOS pair leaves its tail under 50 mV at slow_cold. The gates are precharged while hold is high, because the bias resistors alone take about 10 us to settle.} 2200 3360 0 0 0.2 0.2 {}
T {stage 2 and Miller} 3100 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -440 0 0 {name=MN2P W=40 L=0.25 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -470 0 0 {name=l122 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3120 -410 0 0 {name=l123 sig_type=std_logic lab=vsss}
C {devices/lab_pin.sym} 3080 -440 0 0 {name=l124 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 3120 -440 0 0 {name=l125 sig_type=std_logic lab=vss}
T {stage 2, lvt keeps s1 near 0.72 V and the pair in saturation} 3160 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 -280 0 0 {name=MP2P W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -310 0 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 -250 0 0 {name=l127 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3080 -280 0 0 {name=l128 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 3120 -280 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {stage 2, 24/0.5 for gm and 1.2 V output high at 1.71 V} 3160 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 -120 0 0 {name=MN2N W=40 L=0.25 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 -150 0 0 {name=l130 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3120 -90 0 0 {name=l131 sig_type=std_logic lab=vsss}
C {devices/lab_pin.sym} 3080 -120 0 0 {name=l132 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 3120 -120 0 0 {name=l133 sig_type=std_logic lab=vss}
T {stage 2, as MN2P} 3160 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 40 0 0 {name=MP2N W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3120 10 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3120 70 0 0 {name=l135 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3080 40 0 0 {name=l136 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 3120 40 0 0 {name=l137 sig_type=std_logic lab=vdd}
T {stage 2, as MP2P} 3160 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 200 0 0 {name=CCP W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 170 0 0 {name=l138 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 3100 230 0 0 {name=l139 sig_type=std_logic lab=zp}
T {Miller 1.3 pF, dominant pole of both loops} 3160 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 360 0 0 {name=RZP W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l140 sig_type=std_logic lab=zp}
C {devices/lab_pin.sym} 3100 390 0 0 {name=l141 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3080 360 0 0 {name=l142 sig_type=std_logic lab=vss}
T {700 ohm cancels the Miller zero} 3160 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3100 520 0 0 {name=CCN W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 3100 490 0 0 {name=l143 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 3100 550 0 0 {name=l144 sig_type=std_logic lab=zn}
T {Miller 1.3 pF} 3160 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3100 680 0 0 {name=RZN W=1 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3100 650 0 0 {name=l145 sig_type=std_logic lab=zn}
C {devices/lab_pin.sym} 3100 710 0 0 {name=l146 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3080 680 0 0 {name=l147 sig_type=std_logic lab=vss}
T {700 ohm cancels the Miller zero} 3160 670 0 0 0.2 0.2 {}
T {feedback, input capacitors and hold} 4000 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4000 -440 0 0 {name=RFP W=2 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -470 0 0 {name=l148 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4000 -410 0 0 {name=l149 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 3980 -440 0 0 {name=l150 sig_type=std_logic lab=vss}
T {Rf 3.2 kohm keeps 16 dB at ss, 105 C, 1.71 V with low poly; 2 um wide for matching} 4060 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 -280 0 0 {name=CFP W=38.9 L=38.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -310 0 0 {name=l151 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4000 -250 0 0 {name=l152 sig_type=std_logic lab=inp}
T {Cf 3.05 pF, IF pole near 16 MHz} 4060 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4000 -120 0 0 {name=RFN W=2 L=18.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4000 -150 0 0 {name=l153 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4000 -90 0 0 {name=l154 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 3980 -120 0 0 {name=l155 sig_type=std_logic lab=vss}
T {Rf 3.2 kohm, as RFP} 4060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 40 0 0 {name=CFN W=38.9 L=38.9 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 10 0 0 {name=l156 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4000 70 0 0 {name=l157 sig_type=std_logic lab=inn}
T {Cf 3.05 pF} 4060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 200 0 0 {name=CINP W=86 L=86 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 170 0 0 {name=l158 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 4000 230 0 0 {name=l159 sig_type=std_logic lab=vss}
T {14.8 pF to vss: shorts LO harmonics and divides the CM return through Cf} 4060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 360 0 0 {name=CINN W=86 L=86 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 330 0 0 {name=l160 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 4000 390 0 0 {name=l161 sig_type=std_logic lab=vss}
T {14.8 pF to vss, as CINP} 4060 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 520 0 0 {name=MHP W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 490 0 0 {name=l162 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 4020 550 0 0 {name=l163 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3980 520 0 0 {name=l164 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4020 520 0 0 {name=l165 sig_type=std_logic lab=vss}
T {hold switch, 10/0.15 lvt holds inp at vcm against Rf} 4060 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 680 0 0 {name=MHN W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 650 0 0 {name=l166 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 4020 710 0 0 {name=l167 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 3980 680 0 0 {name=l168 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 4020 680 0 0 {name=l169 sig_type=std_logic lab=vss}
T {hold switch, as MHP} 4060 670 0 0 0.2 0.2 {}
T {common-mode loop} 4900 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -440 0 0 {name=RSP W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 -470 0 0 {name=l170 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4900 -410 0 0 {name=l171 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 4880 -440 0 0 {name=l172 sig_type=std_logic lab=vss}
T {20 kohm sense, 6 x Rf keeps the differential load light} 4960 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 -280 0 0 {name=CSP W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 -310 0 0 {name=l173 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 4900 -250 0 0 {name=l174 sig_type=std_logic lab=sense}
T {200 fF cancels the sense-node pole} 4960 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 -120 0 0 {name=RSN W=1 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 -150 0 0 {name=l175 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4900 -90 0 0 {name=l176 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 4880 -120 0 0 {name=l177 sig_type=std_logic lab=vss}
T {20 kohm sense, as RSP} 4960 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4900 40 0 0 {name=CSN W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 4900 10 0 0 {name=l178 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 4900 70 0 0 {name=l179 sig_type=std_logic lab=sense}
T {200 fF, as CSP} 4960 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 200 0 0 {name=MTA W=160 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 170 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 230 0 0 {name=l181 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 4880 200 0 0 {name=l182 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 4920 200 0 0 {name=l183 sig_type=std_logic lab=vdd}
T {OTA tail 80 uA (2 x MB2)} 4960 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4900 360 0 0 {name=MSTA W=20 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 330 0 0 {name=l184 sig_type=std_logic lab=taila}
C {devices/lab_pin.sym} 4920 390 0 0 {name=l185 sig_type=std_logic lab=ctaila}
C {devices/lab_pin.sym} 4880 360 0 0 {name=l186 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4920 360 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {opens the tail in power-down, hvt: pfet_01v8 leaked 0.2 uA at fast_hot} 4960 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 520 0 0 {name=MTR W=160 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 490 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 4920 550 0 0 {name=l189 sig_type=std_logic lab=tailr}
C {devices/lab_pin.sym} 4880 520 0 0 {name=l190 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 4920 520 0 0 {name=l191 sig_type=std_logic lab=vdd}
T {OTA tail 80 uA (2 x MB2)} 4960 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4900 680 0 0 {name=MSTR W=20 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 650 0 0 {name=l192 sig_type=std_logic lab=tailr}
C {devices/lab_pin.sym} 4920 710 0 0 {name=l193 sig_type=std_logic lab=ctailr}
C {devices/lab_pin.sym} 4880 680 0 0 {name=l194 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4920 680 0 0 {name=l195 sig_type=std_logic lab=vdd}
T {opens the tail in power-down, hvt: pfet_01v8 leaked 0.2 uA at fast_hot} 4960 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4900 840 0 0 {name=RDEG W=1 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 4900 810 0 0 {name=l196 sig_type=std_logic lab=ctaila}
C {devices/lab_pin.sym} 4900 870 0 0 {name=l197 sig_type=std_logic lab=ctailr}
C {devices/lab_pin.sym} 4880 840 0 0 {name=l198 sig_type=std_logic lab=vss}
T {2.7 kohm degeneration: CM loop margin 48 deg at ss, -40 C with low passives, where 2 kohm left 44.5} 4960 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 1000 0 0 {name=MA W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 970 0 0 {name=l199 sig_type=std_logic lab=ctaila}
C {devices/lab_pin.sym} 4920 1030 0 0 {name=l200 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 4880 1000 0 0 {name=l201 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 4920 1000 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {OTA input, output common mode} 4960 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4900 1160 0 0 {name=MR W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4920 1130 0 0 {name=l203 sig_type=std_logic lab=ctailr}
C {devices/lab_pin.sym} 4920 1190 0 0 {name=l204 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 4880 1160 0 0 {name=l205 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 4920 1160 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {OTA input, vcm} 4960 1150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1320 0 0 {name=MDA W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1290 0 0 {name=l207 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 4920 1350 0 0 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 1320 0 0 {name=l209 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 4920 1320 0 0 {name=l210 sig_type=std_logic lab=vss}
T {OTA load, L = 0.5 keeps the ncm pole well above the CM crossover} 4960 1310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1480 0 0 {name=MDR W=20 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1450 0 0 {name=l211 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 4920 1510 0 0 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 1480 0 0 {name=l213 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 4920 1480 0 0 {name=l214 sig_type=std_logic lab=vss}
T {OTA load, matches MDA} 4960 1470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1640 0 0 {name=MSC W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1610 0 0 {name=l215 sig_type=std_logic lab=ncm}
C {devices/lab_pin.sym} 4920 1670 0 0 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 1640 0 0 {name=l217 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4920 1640 0 0 {name=l218 sig_type=std_logic lab=vss}
T {ncm line to vss in power-down} 4960 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4900 1800 0 0 {name=MSR W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4920 1770 0 0 {name=l219 sig_type=std_logic lab=nref}
C {devices/lab_pin.sym} 4920 1830 0 0 {name=l220 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4880 1800 0 0 {name=l221 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4920 1800 0 0 {name=l222 sig_type=std_logic lab=vss}
T {nref line to vss in power-down} 4960 1790 0 0 0.2 0.2 {}
T {wire loads} 5800 -560 0 0 0.3 0.3 {}
C {devices/capa.sym} 5800 -440 0 0 {name=CWIP m=1 value=30f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 -470 0 0 {name=l223 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 5800 -410 0 0 {name=l224 sig_type=std_logic lab=vss}
T {route estimate} 5840 -450 0 0 0.2 0.2 {}
C {devices/capa.sym} 5800 -280 0 0 {name=CWIN m=1 value=30f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 -310 0 0 {name=l225 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 5800 -250 0 0 {name=l226 sig_type=std_logic lab=vss}
T {route estimate} 5840 -290 0 0 0.2 0.2 {}
C {devices/capa.sym} 5800 -120 0 0 {name=CWOP m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 -150 0 0 {name=l227 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 5800 -90 0 0 {name=l228 sig_type=std_logic lab=vss}
T {route estimate} 5840 -130 0 0 0.2 0.2 {}
C {devices/capa.sym} 5800 40 0 0 {name=CWON m=1 value=20f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 10 0 0 {name=l229 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 5800 70 0 0 {name=l230 sig_type=std_logic lab=vss}
T {route estimate} 5840 30 0 0 0.2 0.2 {}
C {devices/capa.sym} 5800 200 0 0 {name=CWSP m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 170 0 0 {name=l231 sig_type=std_logic lab=s1p}
C {devices/lab_pin.sym} 5800 230 0 0 {name=l232 sig_type=std_logic lab=vss}
T {route estimate} 5840 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5800 360 0 0 {name=CWSN m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 5800 330 0 0 {name=l233 sig_type=std_logic lab=s1n}
C {devices/lab_pin.sym} 5800 390 0 0 {name=l234 sig_type=std_logic lab=vss}
T {route estimate} 5840 350 0 0 0.2 0.2 {}
