v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 260 60 260 {}
L 4 -60 -20 -60 260 {}
L 4 60 -20 60 260 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=outp dir=out}
T {outp} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 18.5 -77.5 22.5 {name=outn dir=out}
T {outn} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 38.5 -77.5 42.5 {name=s dir=in}
T {s} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 58.5 -77.5 62.5 {name=m4 dir=in}
T {m4} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 78.5 -77.5 82.5 {name=m3 dir=in}
T {m3} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 98.5 -77.5 102.5 {name=m2 dir=in}
T {m2} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 118.5 -77.5 122.5 {name=m1 dir=in}
T {m1} -55 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 138.5 -77.5 142.5 {name=m0 dir=in}
T {m0} -55 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 158.5 -77.5 162.5 {name=half dir=in}
T {half} -55 154 0 0 0.2 0.2 {}
L 4 -80 180 -60 180 {}
B 5 -82.5 178.5 -77.5 182.5 {name=en dir=in}
T {en} -55 174 0 0 0.2 0.2 {}
L 4 -80 200 -60 200 {}
B 5 -82.5 198.5 -77.5 202.5 {name=ibias dir=in}
T {ibias} -55 194 0 0 0.2 0.2 {}
L 4 -80 220 -60 220 {}
B 5 -82.5 218.5 -77.5 222.5 {name=vdd dir=inout}
T {vdd} -55 214 0 0 0.2 0.2 {}
L 4 -80 240 -60 240 {}
B 5 -82.5 238.5 -77.5 242.5 {name=vss dir=inout}
T {vss} -55 234 0 0 0.2 0.2 {}
T {@symname} -50 265 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
