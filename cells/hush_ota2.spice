* hush_ota2

.subckt hush_ota2 o1p o1n inp1 inn1 inp2 inn2 outp outn vbp vbt1 vbt2 vdd vss

* COMMON-SOURCE STAGE
* About 360 uA at gm/ID near 8 gives gm6 near 3 mS. Sources on vss, so the Miller path carries no VDD ripple.
XM6P outp o1n vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32  $ about 360 uA, gm6 near 3 mS
XM6N outn o1p vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=4.35 as=5.8 pd=1.74 ps=12.32  $ about 360 uA, gm6 near 3 mS

* PMOS LOADS
* About 420 uA each from vbp. L=1 against the L=3 reference diode, sized for the VSG that vbp gives.
* VSD at 1.2 V out and 1.62 V supply is 0.42 V against a VDSAT near 0.2 V.
XM10P outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=20 ad=43.5 as=47.85 pd=5.8 ps=36.38  $ about 420 uA at the VSG of vbp
XM10N outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=1 nf=20 ad=43.5 as=47.85 pd=5.8 ps=36.38  $ about 420 uA at the VSG of vbp

* MILLER COMPENSATION
* 3 pF each; Rz near 760 Ohm, above 1/gm6, moves the zero into the left half plane. At 600 Ohm
* the loop kept only 61 deg at ff_hot on the schematic once the CMFB shares became pfet_01v8.
* Cc is four units of 0.75 pF, because the PDK's MIM generator stops at 30 um a side.
XRZP o1n czp vss sky130_fd_pr__res_high_po w=1.41 l=2.1  $ about 760 Ohm
XCCP1 outp czp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit
XCCP2 outp czp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit
XCCP3 outp czp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit
XCCP4 outp czp sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit
XRZN o1p czn vss sky130_fd_pr__res_high_po w=1.41 l=2.1  $ about 760 Ohm
XCCN1 outn czn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit
XCCN2 outn czn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit
XCCN3 outn czn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit
XCCN4 outn czn sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2  $ 0.75 pF unit

* FEEDFORWARD PAIRS
* gmf near 0.9 mS; lvt at L=0.5 leaves the tail 0.14 V over VDSAT at ss_cold. The inp device
* drives outn. Pair A sits on tap t1 and pair B on tap t2, each with its tail on the line of
* the input pair on the same tap.
XM11P outn inp1 ftail1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74  $ pair A, 50 uA, gm/ID near 18
XM11N outp inn1 ftail1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74  $ pair A
XM12 ftail1 vbt1 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32  $ 6 units, 100 uA
XM11BP outn inp2 ftail2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74  $ pair B, equal to A
XM11BN outp inn2 ftail2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=1.16 ps=21.74  $ pair B
XM12B ftail2 vbt2 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=6 ad=8.7 as=11.6 pd=1.74 ps=22.32  $ as XM12

.ends hush_ota2
