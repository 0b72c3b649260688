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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=capp dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=capn dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=phi dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=phib dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {inp} -55 -46 0 0 0.2 0.2 {}
T {inn} -55 -26 0 0 0.2 0.2 {}
T {capp} 55 -26 0 1 0.2 0.2 {}
T {capn} 55 14 0 1 0.2 0.2 {}
T {phi} -55 14 0 0 0.2 0.2 {}
T {phib} -55 34 0 0 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -12 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 4 0 0 0.2 0.2 {hcenter=true}
