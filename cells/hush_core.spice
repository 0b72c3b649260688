* hush_core

.subckt hush_core inp1 inn1 inp2 inn2 outp outn sensep sensen o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vbt2 en pd vdd vss
* The CMFB sense inputs leave the core as their own ports, joined to outp and outn one level
* up. A CM probe between them breaks every CM loop at once, on a drawn core too. o1p and o1n
* are ports only so that a block deck can reach the first-stage outputs of the drawn core.

XOTA1 inp1 inn1 inp2 inn2 o1p o1n cmc vbn vbnc vbic vbp vbpc vbt1 vbt2 vdd vss hush_ota1
XOTA2 o1p o1n inp1 inn1 inp2 inn2 outp outn vbp vbt1 vbt2 vdd vss hush_ota2
XCMFB sensep sensen vcm cmc vbn vbpc vdd vss hush_cmfb

* POWER-DOWN CLAMPS
* With every source off, o1 would float up and turn the CS devices on, and cmc would float.
* Small and long, so their junctions add little to the o1 and cmc poles and they leak little
* at 125 C.
XMQP o1p pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ o1p to vss
XMQN o1n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ o1n to vss
XMQC cmc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cmc to vdd

.ends hush_core
