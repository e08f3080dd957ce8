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
L 4 -60 60 60 60 {}
L 4 -60 -20 -60 60 {}
L 4 60 -20 60 60 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
T {en} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=vlo dir=out}
T {vlo} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 18.5 82.5 22.5 {name=vdd dir=inout}
T {vdd} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 38.5 82.5 42.5 {name=vss dir=inout}
T {vss} 55 34 0 1 0.2 0.2 {}
T {@symname} -50 65 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
