v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mixer_core   series-pair quadrature switches and final LO drivers} 0 -500 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 -400 0 0 {name=p1 lab=rf}
C {devices/ipin.sym} 0 -360 0 0 {name=p2 lab=lo0}
C {devices/ipin.sym} 0 -320 0 0 {name=p3 lab=lo90}
C {devices/ipin.sym} 0 -280 0 0 {name=p4 lab=lo180}
C {devices/ipin.sym} 0 -240 0 0 {name=p5 lab=lo270}
C {devices/ipin.sym} 0 -200 0 0 {name=p6 lab=run}
C {devices/opin.sym} 0 -160 0 0 {name=p7 lab=ip}
C {devices/opin.sym} 0 -120 0 0 {name=p8 lab=in}
C {devices/opin.sym} 0 -80 0 0 {name=p9 lab=qp}
C {devices/opin.sym} 0 -40 0 0 {name=p10 lab=qn}
C {devices/iopin.sym} 0 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 0 40 0 0 {name=p12 lab=vss}
T {final LO drivers, park when run is low} 300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPA0 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l1 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l3 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {wide pull-up, so the gate falls as fast as it rises} 360 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MPB0 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l5 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MNA0 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l9 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l10 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l11 sig_type=std_logic lab=lo0}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {series pair, slower than the pull-up on purpose} 360 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB0 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=sn0}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 -300 0 0 {name=MPI0 W=40 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -270 0 0 {name=l17 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 470 -330 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 430 -300 0 0 {name=l19 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 470 -300 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {drives two 80 um switch gates, about 250 fF} 510 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 -100 0 0 {name=MNI0 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 -130 0 0 {name=l21 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 470 -70 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 430 -100 0 0 {name=l23 sig_type=std_logic lab=nd0}
C {devices/lab_pin.sym} 470 -100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {skewed to a sharp fall, each gate high under half a period} 510 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPA90 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l27 sig_type=std_logic lab=nd90}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l29 sig_type=std_logic lab=lo90}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MPB90 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l31 sig_type=std_logic lab=nd90}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l33 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNA90 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l35 sig_type=std_logic lab=nd90}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l36 sig_type=std_logic lab=sn90}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l37 sig_type=std_logic lab=lo90}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNB90 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l39 sig_type=std_logic lab=sn90}
C {devices/lab_pin.sym} 820 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 0 0 0 {name=l41 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 820 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 950 -300 0 0 {name=MPI90 W=40 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -270 0 0 {name=l43 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 970 -330 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 930 -300 0 0 {name=l45 sig_type=std_logic lab=nd90}
C {devices/lab_pin.sym} 970 -300 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 -100 0 0 {name=MNI90 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -130 0 0 {name=l47 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 970 -70 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l49 sig_type=std_logic lab=nd90}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPA180 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 0 {name=l53 sig_type=std_logic lab=nd180}
C {devices/lab_pin.sym} 1320 -330 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l55 sig_type=std_logic lab=lo180}
C {devices/lab_pin.sym} 1320 -300 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPB180 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l57 sig_type=std_logic lab=nd180}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l59 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MNA180 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 0 {name=l61 sig_type=std_logic lab=nd180}
C {devices/lab_pin.sym} 1320 -70 0 0 {name=l62 sig_type=std_logic lab=sn180}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l63 sig_type=std_logic lab=lo180}
C {devices/lab_pin.sym} 1320 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNB180 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l65 sig_type=std_logic lab=sn180}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l67 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -300 0 0 {name=MPI180 W=40 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -270 0 0 {name=l69 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 1470 -330 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1430 -300 0 0 {name=l71 sig_type=std_logic lab=nd180}
C {devices/lab_pin.sym} 1470 -300 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -100 0 0 {name=MNI180 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1470 -130 0 0 {name=l73 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 1470 -70 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1430 -100 0 0 {name=l75 sig_type=std_logic lab=nd180}
C {devices/lab_pin.sym} 1470 -100 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=MPA270 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -270 0 0 {name=l79 sig_type=std_logic lab=nd270}
C {devices/lab_pin.sym} 1820 -330 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -300 0 0 {name=l81 sig_type=std_logic lab=lo270}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MPB270 W=24 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l83 sig_type=std_logic lab=nd270}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l85 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=MNA270 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -130 0 0 {name=l87 sig_type=std_logic lab=nd270}
C {devices/lab_pin.sym} 1820 -70 0 0 {name=l88 sig_type=std_logic lab=sn270}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l89 sig_type=std_logic lab=lo270}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNB270 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l91 sig_type=std_logic lab=sn270}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l93 sig_type=std_logic lab=run}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -300 0 0 {name=MPI270 W=40 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -270 0 0 {name=l95 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 1970 -330 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1930 -300 0 0 {name=l97 sig_type=std_logic lab=nd270}
C {devices/lab_pin.sym} 1970 -300 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -100 0 0 {name=MNI270 W=32 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1970 -130 0 0 {name=l99 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 1970 -70 0 0 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1930 -100 0 0 {name=l101 sig_type=std_logic lab=nd270}
C {devices/lab_pin.sym} 1970 -100 0 0 {name=l102 sig_type=std_logic lab=vss}
T {switches, rf-side device gated by the later phase of the pair} 300 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 300 0 0 {name=MSIPa W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l105 sig_type=std_logic lab=mIP}
C {devices/lab_pin.sym} 320 330 0 0 {name=l106 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 280 300 0 0 {name=l107 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 320 300 0 0 {name=l108 sig_type=std_logic lab=vss}
T {lvt, 80 um for about 19 ohm, pair near 40 ohm at typical} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 450 0 0 {name=MSIPb W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l109 sig_type=std_logic lab=ip}
C {devices/lab_pin.sym} 320 480 0 0 {name=l110 sig_type=std_logic lab=mIP}
C {devices/lab_pin.sym} 280 450 0 0 {name=l111 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 320 450 0 0 {name=l112 sig_type=std_logic lab=vss}
T {same size, the pair conducts only while both gates are high} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 300 0 0 {name=MSQPa W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l113 sig_type=std_logic lab=mQP}
C {devices/lab_pin.sym} 820 330 0 0 {name=l114 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 780 300 0 0 {name=l115 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 820 300 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 450 0 0 {name=MSQPb W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l117 sig_type=std_logic lab=qp}
C {devices/lab_pin.sym} 820 480 0 0 {name=l118 sig_type=std_logic lab=mQP}
C {devices/lab_pin.sym} 780 450 0 0 {name=l119 sig_type=std_logic lab=g0}
C {devices/lab_pin.sym} 820 450 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MSINa W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 270 0 0 {name=l121 sig_type=std_logic lab=mIN}
C {devices/lab_pin.sym} 1320 330 0 0 {name=l122 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l123 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 450 0 0 {name=MSINb W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 0 {name=l125 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1320 480 0 0 {name=l126 sig_type=std_logic lab=mIN}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l127 sig_type=std_logic lab=g90}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 300 0 0 {name=MSQNa W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 0 {name=l129 sig_type=std_logic lab=mQN}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l130 sig_type=std_logic lab=rf}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l131 sig_type=std_logic lab=g270}
C {devices/lab_pin.sym} 1820 300 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 450 0 0 {name=MSQNb W=80 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l133 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l134 sig_type=std_logic lab=mQN}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l135 sig_type=std_logic lab=g180}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l136 sig_type=std_logic lab=vss}
