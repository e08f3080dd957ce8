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
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rf dir=in}
T {rf} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 18.5 -77.5 22.5 {name=lo0 dir=in}
T {lo0} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 38.5 -77.5 42.5 {name=lo90 dir=in}
T {lo90} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 58.5 -77.5 62.5 {name=lo180 dir=in}
T {lo180} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 78.5 -77.5 82.5 {name=lo270 dir=in}
T {lo270} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 98.5 -77.5 102.5 {name=run dir=in}
T {run} -55 94 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=ip dir=out}
T {ip} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 18.5 82.5 22.5 {name=in dir=out}
T {in} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 38.5 82.5 42.5 {name=qp dir=out}
T {qp} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 58.5 82.5 62.5 {name=qn dir=out}
T {qn} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 78.5 82.5 82.5 {name=vdd dir=inout}
T {vdd} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
B 5 77.5 98.5 82.5 102.5 {name=vss dir=inout}
T {vss} 55 94 0 1 0.2 0.2 {}
T {@symname} -50 125 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
