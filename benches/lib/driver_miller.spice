.subckt miller_ota2 o1p o1n outp outn vbn vdd vss

* COMMON-SOURCE STAGE
* About 425 uA each, the current of the hush_ota2 loads. pfet_01v8 needs near 1.2 V of VSG
* here, so o1 sits near 0.6 V at tt, where hush_ota1's cascoded sinks still have room.
XM6P outp o1n vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06
XM6N outn o1p vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=3.48 ps=24.06

* NMOS LOADS
* 41 vbn units, about 420 uA
XM10P outp vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=246 l=2 nf=41 ad=36.54 as=36.54 pd=24.18 ps=24.18
XM10N outn vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=246 l=2 nf=41 ad=36.54 as=36.54 pd=24.18 ps=24.18

* MILLER COMPENSATION
* Rz as in hush_ota2, about 760 Ohm. Cc is four 0.85 pF units a side, 3.41 pF, which gives the
* loop the phase margin of hush_driver at tt (the loop bench's figure in track, 75.8 deg).
XRZP o1n czp vss sky130_fd_pr__res_high_po w=1.41 l=2.1
XCCP1 outp czp sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XCCP2 outp czp sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XCCP3 outp czp sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XCCP4 outp czp sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XRZN o1p czn vss sky130_fd_pr__res_high_po w=1.41 l=2.1
XCCN1 outn czn sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XCCN2 outn czn sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XCCN3 outn czn sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
XCCN4 outn czn sky130_fd_pr__cap_mim_m3_1 w=20.5 l=20.5
.ends miller_ota2

* hush_ota1 and hush_cmfb unchanged. The variant keeps the gain-1 network alone: pair A on tap
* t1 with its tail line from the bias, whose g2 pin sits on vss, and pair B's gates on t2 with its
* tail line held on vss, so the taps carry the same load as in hush_driver at gain 1. It has no
* power-down clamps.
.subckt miller_core inp1 inn1 inp2 inn2 outp outn sensep sensen o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vdd vss
XOTA1 inp1 inn1 inp2 inn2 o1p o1n cmc vbn vbnc vbic vbp vbpc vbt1 vss vdd vss hush_ota1
XOTA2 o1p o1n outp outn vbn vdd vss miller_ota2
XCMFB sensep sensen vcm cmc vbn vbpc vdd vss hush_cmfb
.ends miller_core

.subckt miller_driver vinp vinn voutp voutn vcm iref en vdd vss
XBIAS iref en vss vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss hush_bias
XCORE t1p t1n t2p t2n voutp voutn voutp voutn o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vdd vss miller_core
XFB vinp vinn t1p t1n t2p t2n voutp voutn vss hush_fbnet
.ends miller_driver

* With the tap t1 to pair A and core to output joints left to the bench, as hush_driver_open
.subckt miller_driver_open vinp vinn voutp voutn vcm iref en vdd vss t1p t1n gate1p gate1n corep coren
XBIAS iref en vss vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss hush_bias
XCORE gate1p gate1n t2p t2n corep coren voutp voutn o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vdd vss miller_core
XFB vinp vinn t1p t1n t2p t2n voutp voutn vss hush_fbnet
.ends miller_driver_open
