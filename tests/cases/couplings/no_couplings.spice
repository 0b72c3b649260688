* hush_core, extracted by Magic
.subckt hush_core o1p o1n outp outn vss
X0 outp o1n vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
.ends hush_core
