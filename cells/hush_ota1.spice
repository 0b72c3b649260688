* hush_ota1

.subckt hush_ota1 inp1 inn1 inp2 inn2 o1p o1n cmc vbn vbnc vbic vbp vbpc vbt1 vbt2 vdd vss

* TAILS
* 260 uA, the vbn unit density; L=2 keeps VDS near 0.13 V of saturation. Only the tail whose
* line carries vbn conducts: vbt1 at gain 1, vbt2 at gain 2.
XM0 tail1 vbt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=156 l=2 nf=12 ad=22.62 as=26.39 pd=3.48 ps=30.06  $ 13 units, 260 uA
XM0B tail2 vbt2 vss vss sky130_fd_pr__nfet_01v8_lvt w=156 l=2 nf=12 ad=22.62 as=26.39 pd=3.48 ps=30.06  $ as XM0

* INPUT PAIRS
* 130 uA per side at gm/ID near 18 gives 2.3 mS. gm1 divides the noise of every current source
* at the input; 65 um2 keeps Cin near 0.3 pF. Pair A sits on tap t1 and pair B on tap t2, and
* both drive the same cascodes, so the gain is chosen by the tails with no switch at a gate.
XM1P dp inp1 tail1 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=10 ad=18.85 as=22.62 pd=2.9 ps=29.48  $ pair A, gm/ID 18, 2.3 mS
XM1N dn inn1 tail1 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=10 ad=18.85 as=22.62 pd=2.9 ps=29.48  $ pair A
XM1BP dp inp2 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=10 ad=18.85 as=22.62 pd=2.9 ps=29.48  $ pair B, equal to A
XM1BN dn inn2 tail2 vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=10 ad=18.85 as=22.62 pd=2.9 ps=29.48  $ pair B

* PAIR CASCODE
* Holds the pair drains on vbic, so VDD ripple on the folding nodes does not reach o1 through the pair
XM2P fn vbic dp vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=10 ad=18.85 as=22.62 pd=2.9 ps=29.48  $ same size as the pair
XM2N fp vbic dn vss sky130_fd_pr__nfet_01v8_lvt w=130 l=0.5 nf=10 ad=18.85 as=22.62 pd=2.9 ps=29.48  $ same size as the pair

* FIXED TOPS
* About 30 uA, 0.6 of the 50 uA sink, so o1 is pulled low by 20 uA when the pair and the CMFB
* share are both off.
* L=3 keeps their flicker noise small.
XM3P fp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=83 l=3 nf=6 ad=12.03 as=16.05 pd=1.74 ps=29.99  $ about 30 uA, L=3 for 1/f
XM3N fn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=83 l=3 nf=6 ad=12.03 as=16.05 pd=1.74 ps=29.99  $ about 30 uA, L=3 for 1/f

* CMFB SHARE TOPS
* 150 uA, more than the pair current. Same size as the CMFB diodes (1:1) and short, so the cmc
* pole stays well above the CM crossover. pfet_01v8, not lvt: the lvt diode's VSG falls to
* 0.41 V at ff_hot, too little for the sense diode and its cascode both to stay saturated.
* L=0.5 keeps the cmc diode's VSG under 1.2 V at ss_cold, where the CMFB pair still needs
* 0.4 V at cmc, and keeps their flicker noise within the budget.
XM4P fp cmc vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=12 ad=24.65 as=28.76 pd=3.48 ps=32.39  $ 150 uA, 1:1 with the CMFB diode
XM4N fn cmc vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=12 ad=24.65 as=28.76 pd=3.48 ps=32.39  $ 150 uA, 1:1 with the CMFB diode

* PMOS CASCODES
* 50 uA, the sink current
XM5P o1p vbpc fp vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=1 nf=5 ad=9.57 as=9.57 pd=23.74 ps=23.74  $ 50 uA at the vbpc density
XM5N o1n vbpc fn vdd sky130_fd_pr__pfet_01v8_lvt w=55 l=1 nf=5 ad=9.57 as=9.57 pd=23.74 ps=23.74  $ 50 uA at the vbpc density

* NMOS CASCODED SINKS
* 50 uA. The sinks' thermal noise enters as their gm, so they carry no more than the fold needs.
* lvt for low flicker noise.
XM8P o1p vbnc sp vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1 nf=4 ad=4.93 as=7.395 pd=1.16 ps=18.74  $ wide, so the sink keeps near 0.25 V
XM8N o1n vbnc sn vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1 nf=4 ad=4.93 as=7.395 pd=1.16 ps=18.74  $ wide, so the sink keeps near 0.25 V
XM9P sp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74  $ 5 units, 50 uA
XM9N sn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=4 ad=4.35 as=6.525 pd=1.16 ps=16.74  $ 5 units, 50 uA


.ends hush_ota1
