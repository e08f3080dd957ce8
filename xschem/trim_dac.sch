v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim_dac   signed 5-bit current DAC, half LSB added after the search} 0 -600 0 0 0.4 0.4 {}
T {the units of a bit always switch together, so each bit is one instance with mult: the kit scales its mismatch by 1/sqrt(mult), the spread of the sum of that many unit draws} 0 -560 0 0 0.2 0.2 {}
C {devices/opin.sym} 0 -500 0 0 {name=p1 lab=outp}
C {devices/opin.sym} 0 -460 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} 0 -420 0 0 {name=p3 lab=s}
C {devices/ipin.sym} 0 -380 0 0 {name=p4 lab=m4}
C {devices/ipin.sym} 0 -340 0 0 {name=p5 lab=m3}
C {devices/ipin.sym} 0 -300 0 0 {name=p6 lab=m2}
C {devices/ipin.sym} 0 -260 0 0 {name=p7 lab=m1}
C {devices/ipin.sym} 0 -220 0 0 {name=p8 lab=m0}
C {devices/ipin.sym} 0 -200 0 0 {name=p13 lab=half}
C {devices/ipin.sym} 0 -180 0 0 {name=p9 lab=en}
C {devices/ipin.sym} 0 -140 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} 0 -100 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 0 -60 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MB W=0.6 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 130 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 10 uA reference, 32 units (mult) of 0.3125 uA for a 2 mV step through Rf} 260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MPD W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 520 130 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 100 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 520 100 0 0 {name=l4 sig_type=std_logic lab=vss}
T {holds the mirror gate at vss in power-down} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MH W=0.6 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l5 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 820 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 820 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {half-LSB unit, one unit of 0.3125 uA} 860 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -100 0 0 {name=MONH W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l6 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l7 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {adds the half LSB once the search is done, as MON0} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -300 0 0 {name=MDPH W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l6 sig_type=std_logic lab=dh}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l7 sig_type=std_logic lab=half_b}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {dumps the half LSB to vdd during the search} 860 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -800 0 0 {name=MIP_half W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -770 0 0 {name=l5 sig_type=std_logic lab=half_b}
C {devices/lab_pin.sym} 2320 -830 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 -800 0 0 {name=l7 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2320 -800 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {local complement of half} 2360 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -650 0 0 {name=MIN_half W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -680 0 0 {name=l5 sig_type=std_logic lab=half_b}
C {devices/lab_pin.sym} 2320 -620 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -650 0 0 {name=l7 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 2320 -650 0 0 {name=l8 sig_type=std_logic lab=vss}
T {local complement of half} 2360 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=MS0 W=0.6 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l5 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bit 0 source, 2 units (mult), L 4 for matching and output resistance} 1160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -100 0 0 {name=MON0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1120 -70 0 0 {name=l6 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l7 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {steers bit 0 to the sign switches, lvt for overdrive at 0.7 V} 1160 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -300 0 0 {name=MDP0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -270 0 0 {name=l6 sig_type=std_logic lab=d0}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l7 sig_type=std_logic lab=m0_b}
C {devices/lab_pin.sym} 1120 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {dumps bit 0 to vdd, the source never turns off} 1160 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=MS1 W=0.6 L=4 nf=1 mult=4 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l5 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bit 1 source, 4 units (mult), L 4 for matching and output resistance} 1460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -100 0 0 {name=MON1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l6 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l7 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {steers bit 1 to the sign switches, lvt for overdrive at 0.7 V} 1460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -300 0 0 {name=MDP1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l6 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l7 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {dumps bit 1 to vdd, the source never turns off} 1460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MS2 W=0.6 L=4 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 70 0 0 {name=l5 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1720 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1720 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bit 2 source, 8 units (mult), L 4 for matching and output resistance} 1760 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -100 0 0 {name=MON2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l6 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l7 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {steers bit 2 to the sign switches, lvt for overdrive at 0.7 V} 1760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 -300 0 0 {name=MDP2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -270 0 0 {name=l6 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l7 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1720 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {dumps bit 2 to vdd, the source never turns off} 1760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 100 0 0 {name=MS3 W=0.6 L=4 nf=1 mult=16 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l5 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bit 3 source, 16 units (mult), L 4 for matching and output resistance} 2060 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -100 0 0 {name=MON3 W=0.5 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l6 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l7 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {steers bit 3 to the sign switches, lvt for overdrive at 0.7 V} 2060 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -300 0 0 {name=MDP3 W=0.5 L=0.15 nf=1 mult=2 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -270 0 0 {name=l6 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 1980 -300 0 0 {name=l7 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 2020 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {dumps bit 3 to vdd, the source never turns off} 2060 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=MS4 W=0.6 L=4 nf=1 mult=32 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l5 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2320 130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 2320 100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {bit 4 source, 32 units (mult), L 4 for matching and output resistance} 2360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -100 0 0 {name=MON4 W=0.5 L=0.15 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l6 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l7 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {steers bit 4 to the sign switches, lvt for overdrive at 0.7 V} 2360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 -300 0 0 {name=MDP4 W=0.5 L=0.15 nf=1 mult=4 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -330 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2320 -270 0 0 {name=l6 sig_type=std_logic lab=d4}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l7 sig_type=std_logic lab=m4_b}
C {devices/lab_pin.sym} 2320 -300 0 0 {name=l8 sig_type=std_logic lab=vss}
T {dumps bit 4 to vdd, the source never turns off} 2360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -100 0 0 {name=MSP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -130 0 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2720 -70 0 0 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l7 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 2720 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {sign switch, 19.7 uA full scale with under 30 mV drop} 2760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -300 0 0 {name=MSN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2720 -330 0 0 {name=l9 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2720 -270 0 0 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l11 sig_type=std_logic lab=s_b}
C {devices/lab_pin.sym} 2720 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
T {matches MSP} 2760 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MIP_s W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -770 0 0 {name=l13 sig_type=std_logic lab=s_b}
C {devices/lab_pin.sym} 220 -830 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l15 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 220 -800 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {local complement of s} 260 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -650 0 0 {name=MIN_s W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -680 0 0 {name=l17 sig_type=std_logic lab=s_b}
C {devices/lab_pin.sym} 220 -620 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l19 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 220 -650 0 0 {name=l20 sig_type=std_logic lab=vss}
T {local complement of s} 260 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -800 0 0 {name=MIP_m4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l21 sig_type=std_logic lab=m4_b}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l23 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {local complement of m4} 560 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -650 0 0 {name=MIN_m4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l25 sig_type=std_logic lab=m4_b}
C {devices/lab_pin.sym} 520 -620 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 -650 0 0 {name=l27 sig_type=std_logic lab=m4}
C {devices/lab_pin.sym} 520 -650 0 0 {name=l28 sig_type=std_logic lab=vss}
T {local complement of m4} 560 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -800 0 0 {name=MIP_m3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -770 0 0 {name=l29 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 820 -830 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -800 0 0 {name=l31 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 820 -800 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {local complement of m3} 860 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -650 0 0 {name=MIN_m3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -680 0 0 {name=l33 sig_type=std_logic lab=m3_b}
C {devices/lab_pin.sym} 820 -620 0 0 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 -650 0 0 {name=l35 sig_type=std_logic lab=m3}
C {devices/lab_pin.sym} 820 -650 0 0 {name=l36 sig_type=std_logic lab=vss}
T {local complement of m3} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MIP_m2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -770 0 0 {name=l37 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1120 -830 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l39 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1120 -800 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {local complement of m2} 1160 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -650 0 0 {name=MIN_m2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -680 0 0 {name=l41 sig_type=std_logic lab=m2_b}
C {devices/lab_pin.sym} 1120 -620 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -650 0 0 {name=l43 sig_type=std_logic lab=m2}
C {devices/lab_pin.sym} 1120 -650 0 0 {name=l44 sig_type=std_logic lab=vss}
T {local complement of m2} 1160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -800 0 0 {name=MIP_m1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=l45 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l47 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {local complement of m1} 1460 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -650 0 0 {name=MIN_m1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -680 0 0 {name=l49 sig_type=std_logic lab=m1_b}
C {devices/lab_pin.sym} 1420 -620 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1380 -650 0 0 {name=l51 sig_type=std_logic lab=m1}
C {devices/lab_pin.sym} 1420 -650 0 0 {name=l52 sig_type=std_logic lab=vss}
T {local complement of m1} 1460 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -800 0 0 {name=MIP_m0 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -770 0 0 {name=l53 sig_type=std_logic lab=m0_b}
C {devices/lab_pin.sym} 1720 -830 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l55 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 1720 -800 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {local complement of m0} 1760 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -650 0 0 {name=MIN_m0 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -680 0 0 {name=l57 sig_type=std_logic lab=m0_b}
C {devices/lab_pin.sym} 1720 -620 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -650 0 0 {name=l59 sig_type=std_logic lab=m0}
C {devices/lab_pin.sym} 1720 -650 0 0 {name=l60 sig_type=std_logic lab=vss}
T {local complement of m0} 1760 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -800 0 0 {name=MIP_en W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -770 0 0 {name=l61 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2020 -830 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -800 0 0 {name=l63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 -800 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {local complement of en} 2060 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -650 0 0 {name=MIN_en W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -680 0 0 {name=l65 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 2020 -620 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l67 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2020 -650 0 0 {name=l68 sig_type=std_logic lab=vss}
T {local complement of en} 2060 -660 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 -100 0 0 {name=CW1 m=1 value=5f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3000 -130 0 0 {name=l69 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 3000 -70 0 0 {name=l70 sig_type=std_logic lab=vss}
T {summing node routing, estimate} 3040 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 100 0 0 {name=CW2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l71 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l72 sig_type=std_logic lab=vss}
T {route to the TIA input, estimate} 3040 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 100 0 0 {name=CW3 m=1 value=10f footprint=1206 device="wire load estimate"}
C {devices/lab_pin.sym} 3300 70 0 0 {name=l73 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 3300 130 0 0 {name=l74 sig_type=std_logic lab=vss}
T {route to the TIA input, estimate} 3340 90 0 0 0.2 0.2 {}
