* hush_core, extracted by Magic
.subckt hush_core inp1 inn1 outp outn o1p o1n vdd vss
X0 outp o1n vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X1 outn o1p vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X2 net_n8_29_26_77 outp vss sky130_fd_pr__res_high_po_0p69 l=20.16
Cw0 o1p outp 2.0e-15
Cw1 o1n outn 3.5e-15
Cw2 inp1 vss 14.0e-15
Cw3 inn1 vss 12.1e-15
Cw4 o1n o1p 9.38e-15
Cw5 vdd xota1_fp 40.2e-15
Cw6 vdd xota1_fn 38.6e-15
Cw7 net_n8_29_26_77 outp 3.0e-15
Cw8 vdd vss 120e-15
Cw9 inn1 outp 1.5f
Cw10 inp1 outn 1.5f
Cw11 outp vss 30e-15
Cw12 outn vss 34e-15
.ends hush_core
