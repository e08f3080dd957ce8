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
L 4 -60 160 60 160 {}
L 4 -60 -20 -60 160 {}
L 4 60 -20 60 160 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
T {en} -55 -6 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=ib_tia_i dir=out}
T {ib_tia_i} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
B 5 77.5 18.5 82.5 22.5 {name=ib_tia_q dir=out}
T {ib_tia_q} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
B 5 77.5 38.5 82.5 42.5 {name=ib_dac_i dir=out}
T {ib_dac_i} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
B 5 77.5 58.5 82.5 62.5 {name=ib_dac_q dir=out}
T {ib_dac_q} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
B 5 77.5 78.5 82.5 82.5 {name=vcm dir=out}
T {vcm} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
B 5 77.5 98.5 82.5 102.5 {name=por_n dir=out}
T {por_n} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
B 5 77.5 118.5 82.5 122.5 {name=vdd dir=inout}
T {vdd} 55 114 0 1 0.2 0.2 {}
L 4 60 140 80 140 {}
B 5 77.5 138.5 82.5 142.5 {name=vss dir=inout}
T {vss} 55 134 0 1 0.2 0.2 {}
T {@symname} -50 165 0 0 0.2 0.2 {}
T {@name} -50 -35 0 0 0.2 0.2 {}
