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
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 -100 30 -80 30 {}
L 4 -100 50 -80 50 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vinp dir=in}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vinn dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=voutp dir=out}
B 5 97.5 17.5 102.5 22.5 {name=voutn dir=out}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vcm dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=iref dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=en dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=g2 dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {vinp} -75 -56 0 0 0.2 0.2 {}
T {vinn} -75 -36 0 0 0.2 0.2 {}
T {voutp} 75 -26 0 1 0.2 0.2 {}
T {voutn} 75 14 0 1 0.2 0.2 {}
T {vcm} -75 -16 0 0 0.2 0.2 {}
T {iref} -75 4 0 0 0.2 0.2 {}
T {en} -75 24 0 0 0.2 0.2 {}
T {g2} -75 44 0 0 0.2 0.2 {}
T {vdd} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 54 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 6 0 0 0.25 0.25 {hcenter=true}
