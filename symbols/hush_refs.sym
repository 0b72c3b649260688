v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -50 -30 50 -30 {}
L 4 50 -30 50 30 {}
L 4 50 30 -50 30 {}
L 4 -50 30 -50 -30 {}
L 4 50 -10 70 -10 {}
L 4 50 10 70 10 {}
L 4 0 30 0 50 {}
B 5 67.5 -12.5 72.5 -7.5 {name=vcm dir=out}
B 5 67.5 7.5 72.5 12.5 {name=iref dir=out}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {vcm} 45 -16 0 1 0.2 0.2 {}
T {iref} 45 4 0 1 0.2 0.2 {}
T {vss} 0 14 0 0 0.2 0.2 {hcenter=true}
T {@symname} -45 -26 0 0 0.2 0.2 {}
T {@name} -45 -48 0 0 0.2 0.2 {}
