v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lo_rail   switched supply of the LO chains and final LO drivers, off in power-down} 0 -400 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -300 0 0 {name=p1 lab=en}
C {devices/opin.sym} 0 -260 0 0 {name=p2 lab=vlo}
C {devices/iopin.sym} 0 -220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 -180 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -300 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l1 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {raises sleep at once in power-down; hvt, as it sits off with full Vds while awake} 260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MNS W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 0 {name=l5 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 220 -120 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -150 0 0 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 220 -150 0 0 {name=l8 sig_type=std_logic lab=vss}
T {weak and long: the header gate falls over tens of ns, so the decap charges without a supply surge} 260 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 -300 0 0 {name=MPH W=600 L=0.15 nf=60 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l9 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l11 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {header: about 6 ohm on at ff (op of a 10 um device scaled), for an estimated 2 mA mean LO current; off, hvt leaks about 24 pA/um at ff, 105 C, where pfet_01v8 leaks 75 nA/um} 660 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MDC W=10 L=4 nf=1 mult=80 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -150 0 0 {name=l15 sig_type=std_logic lab=vlo}
C {devices/lab_pin.sym} 620 -150 0 0 {name=l16 sig_type=std_logic lab=vss}
T {decap, about 27 pF of gate oxide: a final LO driver edge takes 0.9 pC, a 35 mV dip} 660 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 -200 0 0 {name=CW1 m=1 value=50f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 900 -230 0 0 {name=l17 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} 900 -170 0 0 {name=l18 sig_type=std_logic lab=vss}
T {route to the header gate fingers, estimate} 940 -210 0 0 0.2 0.2 {}
