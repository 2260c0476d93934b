v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname weight=@weight"
template="name=x1 weight=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 100 40 100 {}
L 4 -40 -40 -40 100 {}
L 4 40 -40 40 100 {}
L 4 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=up_open dir=in}
T {up_open} -35 -26 0 0 0.15 0.15 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=up_close dir=in}
T {up_close} -35 -6 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=dn_open dir=in}
T {dn_open} -35 14 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=dn_close dir=in}
T {dn_close} -35 34 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=vdd dir=inout}
T {vdd} -35 54 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=vss dir=inout}
T {vss} -35 74 0 0 0.15 0.15 {}
L 4 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=padp dir=inout}
T {padp} 35 -26 0 1 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=padn dir=inout}
T {padn} 35 -6 0 1 0.15 0.15 {}
T {@symname} -30 104 0 0 0.2 0.2 {}
T {@name} -30 -56 0 0 0.2 0.2 {}
T {weight=@weight} -30 128 0 0 0.2 0.2 {}
