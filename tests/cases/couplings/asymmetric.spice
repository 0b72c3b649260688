* hush_core, extracted by Magic
.subckt hush_core inp1 inn1 outp outn o1p o1n vbt2 vdd vss
X0 outp o1n vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 outn o1p vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
Cw0 o1p outp 10.45e-15
Cw1 o1n outn 3.47e-15
Cw2 inp1 vss 14.0e-15
Cw3 inn1 vss 12.1e-15
Cw4 inp1 vbt2 6.24e-15
Cw5 vdd vss 120e-15
.ends hush_core
