* missing: the symmetric core with no net lo90
.subckt mixer_core rf lo0 lo180 lo270 run ip in qp qn vdd vss
X0 rf g0 mip vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
C0 lo0 rf 2f
C2 lo180 rf 2f
C3 lo270 rf 2f
C4 g0 ip 3e-15
C5 g90 qp 3e-15
C6 g180 in 3e-15
C7 g270 qn 3e-15
C8 ip vss 5.0f
C9 qp vss 5.0f
C10 in vss 5.0f
C11 qn vss 5.0f
C12 lo0 g0 1f
C14 lo180 g180 1f
C15 lo270 g270 1f
C16 run vdd 10f
C17 g0 g90 0.5f
C18 g90 g180 0.5f
C19 g180 g270 0.5f
C20 g270 g0 0.5f
.ends
