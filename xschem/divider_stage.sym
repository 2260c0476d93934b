v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 80 40 80 {}
L 4 -40 -60 -40 80 {}
L 4 40 -60 40 80 {}
L 4 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=clock dir=in}
T {clock} -35 -46 0 0 0.15 0.15 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=ring_clear dir=in}
T {ring_clear} -35 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=clear_b dir=in}
T {clear_b} -35 -6 0 0 0.15 0.15 {}
L 4 40 -40 60 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=toggle dir=out}
T {toggle} 35 -46 0 1 0.15 0.15 {}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=state dir=out}
T {state} 35 -26 0 1 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=vdd dir=inout}
T {vdd} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=vss dir=inout}
T {vss} -35 34 0 0 0.15 0.15 {}
T {@symname} -30 84 0 0 0.2 0.2 {}
T {@name} -30 -76 0 0 0.2 0.2 {}
