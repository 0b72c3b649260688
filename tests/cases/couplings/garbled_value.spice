* hush_core, extracted by Magic
.subckt hush_core o1p o1n outp outn vss
Cw0 o1p outp 5.0e-15
Cw1 o1n outn 5.0x-15
.ends hush_core
