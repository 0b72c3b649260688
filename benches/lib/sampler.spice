.subckt hush_sampler inp inn capp capn phi phib vdd vss

* TRANSMISSION GATES
* Sized for 900 Ohm worst on-resistance over 0.6 to 1.2 V at ss, 1.62 V and -40 C, where both
* devices are near cut-off at mid-scale. The on-resistance there sets the distortion on the
* capacitors. The shared drain strips face the driver, which keeps its hold-state load small.
xnp inp phi capp vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xpp inp phib capp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xnn inn phi capn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
xpn inn phib capn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* DUMMY SWITCHES
* Half-size devices shorted on the capacitor side, clocked in antiphase. They take up the
* channel charge that the gates release when they open, which would otherwise add a
* signal-dependent error of 2.6% to the held sample at tt at this size.
xdnp capp phib capp vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xdpp capp phi capp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xdnn capn phib capn vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xdpn capn phi capn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* SAMPLING CAPACITORS
xcp1 capp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
xcp2 capp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
xcn1 capn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
xcn2 capn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21  $ 1 pF
.ends hush_sampler
