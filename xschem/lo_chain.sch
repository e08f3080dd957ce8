v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_chain   LO input buffer, held low by en} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} 0 -260 0 0 {name=p2 lab=en}
C {devices/opin.sym} 0 -220 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 0 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 0 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l1 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {2 um: threshold mismatch in the first two stages sets most of the duty error of the chain, which turns into I/Q skew. Wider loads the LO pin more} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -150 0 0 {name=MPB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l5 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series pair, 2 um each} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 220 130 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l17 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l19 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {4/2, doubled for the same reason} 560 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -150 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -180 0 0 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 520 -120 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l23 sig_type=std_logic lab=nand}
C {devices/lab_pin.sym} 520 -150 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP2 W=6 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l25 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l27 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MN2 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 0 {name=l29 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -150 0 0 {name=l31 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 820 -150 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MP3 W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l33 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l35 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {drives the final NAND of mixer_core} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=MN3 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l37 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l39 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1400 -200 0 0 {name=CW1 m=1 value=15f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 1400 -230 0 0 {name=l41 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1400 -170 0 0 {name=l42 sig_type=std_logic lab=vss}
T {route to the core, estimate} 1440 -210 0 0 0.2 0.2 {}
