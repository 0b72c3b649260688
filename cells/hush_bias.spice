* hush_bias

.subckt hush_bias iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss

* REFERENCE
* lvt L=2 at 1.67 uA/um (gm/ID near 12) is the unit of every NMOS current source. The
* resistors above the diode set three cascode lines from the reference alone, so the bias has no
* zero-current state: vbnc 0.35 V over VGS for the ota1 sinks, where o1 leaves ample room,
* ncas_low 0.2 V over VGS for the vbpc leg, and ncas_vbp 0.13 V over VGS for the vbp leg, where
* 1.62 V at ss_cold leaves about 0.3 V under the diode.
XRNCA iref ncas_low vss sky130_fd_pr__res_high_po w=0.69 l=31  $ 15k
XRNCB ncas_low ncas_vbp vss sky130_fd_pr__res_high_po w=0.69 l=15  $ 7k
XRNCC ncas_vbp ndiode vss sky130_fd_pr__res_high_po w=0.69 l=27  $ 13k
XMB1 ndiode ndiode vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ vbn unit, 10 uA at gm/ID 12

* LINE FILTERS
* 50k into the decoupling. vbn also drives about 2.8 pF of gates (sinks, CMFB tails, bias legs),
* so its corner is near 0.8 MHz, not the 3 MHz of the capacitor alone, and it sets how fast vbn
* wakes.
XRBN1 ndiode rbn1 vss sky130_fd_pr__res_high_po w=0.69 l=35  $ XRBN, 50k in three segments, filter with XCBN
XRBN2 rbn1 rbn2 vss sky130_fd_pr__res_high_po w=0.69 l=35
XRBN3 rbn2 vbn vss sky130_fd_pr__res_high_po w=0.69 l=35
XRBNC1 iref rbnc1 vss sky130_fd_pr__res_high_po w=0.69 l=35  $ XRBNC, 50k in three segments, filter with XCBNC
XRBNC2 rbnc1 rbnc2 vss sky130_fd_pr__res_high_po w=0.69 l=35
XRBNC3 rbnc2 vbnc vss sky130_fd_pr__res_high_po w=0.69 l=35

* PMOS LINE
* 100 uA into a pfet_01v8 L=3 diode at 0.38 uA/um, the density of the fixed tops. The cascode
* keeps the current flat against VDD: without it the tops follow the supply by 10 %/V, and
* that error enters at the CMFB's injection point, outside its loop gain.
* The cascode runs in weak inversion on the lowest line, so its VGS falls with temperature
* faster than the diode's. That lifts the inner node at hot, where the mirror's VDSAT is
* largest, and lowers it at ss_cold, where vbp sits near 0.3 V and the cascode needs the room.
* L=0.5 keeps the capacitance of its source node small: at L=1 and the same W/L the cascode
* lost its impedance near 1 MHz and psrr fell by 2 dB.
* The leg runs at five times the 20 uA it needs. At 20 uA the output CM took 43 dB of VDD
* ripple at 1 MHz (tt, schematic), most of it through the tails. At 100 uA the larger XMB2 and
* XMB2C couple more ripple into the reference line vbn, so the CMFB tails on vbn move with the
* pair's tail and the CMFB share cancels the tail current at the fold. The balance rests on
* parasitics and moves with them: 50.9 dB worst on the schematic, 53.0 dB with the core
* extracted (psrr, ss_hot and ss_cold).
XMB2C vbp ncas_vbp mb2_drain vss sky130_fd_pr__nfet_01v8_lvt w=360 l=0.5 nf=30 ad=52.2 as=55.68 pd=8.7 ps=33.28  $ 0.28 uA/um at L=0.5
XMB2 mb2_drain vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=2 nf=10 ad=8.7 as=10.44 pd=2.9 ps=15.48  $ 10 units, 100 uA
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=3 nf=20 ad=37.7 as=41.47 pd=5.8 ps=32.38  $ density of the fixed tops

* PAIR CASCODE LINE
* Diode plus 65k at 10 uA. The pair needs vbic above about 1.05 V at every corner, and its
* feeding PMOS needs vbic under VDD less 0.2 V, which binds at ss_hot with the resistor high.
XMB6 vbic vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=3 nf=2 ad=3.77 as=7.54 pd=0.58 ps=27.16  $ 10 uA
XRIC1 vbic ric1 vss sky130_fd_pr__res_high_po w=0.69 l=34.25  $ XRIC, 65k in four segments, about 0.65 V
XRIC2 ric1 ric2 vss sky130_fd_pr__res_high_po w=0.69 l=34.25
XRIC3 ric2 ric3 vss sky130_fd_pr__res_high_po w=0.69 l=34.25
XRIC4 ric3 ic_diode vss sky130_fd_pr__res_high_po w=0.69 l=34.25
XMB7 ic_diode ic_diode vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ VGS tracks the pair cascode

* PMOS CASCODE LINE
* An lvt diode at 9 times the density of the ota1 cascodes leaves the tops about 0.3 V of VSD.
* The step between the two VSG tracks the tops' VDSAT over process and temperature, where a
* resistor's drop moved 30 % with the resistor corner and left the CMFB share tops 40 mV at ff_hot.
XMB8 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ 8.3 uA/um
XMB9C vbpc ncas_low mb9_drain vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ wide, so its VGS stays near the diode's
XMB9 mb9_drain vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 1 unit, 10 uA

* DECOUPLING
* about 1 pF each, every line to the rail it is referred to
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCBNC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCBIC vbic vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCBPC vbpc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCBNL ncas_low vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.5 pF
XCBNV ncas_vbp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ 0.5 pF

* MODE INVERTERS
* pd is high in power-down. g2b selects pair A.
XIEN_N pd en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIEN_P pd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIG2_N g2b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIG2_P g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TAIL LINE SOURCE
* The tails of one gain take about 2.3 pF of gates. Charged from vbn through its 50k filter, they pulled vbn
* down by 0.16 V at every change of g2, and the output took 0.8 us to settle. A leg of their
* own at 40 uA, vbn's density, charges the chosen line in about 50 ns and leaves vbn alone.
* The cascode holds XMBT's VSD as the fold holds the tops', so the tail line takes no VDD ripple
* through XMBT's output conductance (3 dB of the psrr figure at 1 MHz, schematic).
XMBT bt_c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=104 l=3 nf=8 ad=15.08 as=17.4 pd=2.32 ps=30.48  $ 40 uA at the density of XMB3
XMBTC vbtail vbpc bt_c vdd sky130_fd_pr__pfet_01v8_lvt w=44 l=1 nf=4 ad=6.38 as=8.7 pd=1.16 ps=24.3  $ 40 uA at the vbpc density
XMBTD vbtail vbtail vss vss sky130_fd_pr__nfet_01v8_lvt w=24 l=2 nf=4 ad=3.48 as=4.64 pd=1.16 ps=13.16  $ 4 units at vbn's density

* TAIL LINES
* Each tail line is vbtail through a transmission gate, or vss through an NMOS when its pair is
* not chosen. The gate only passes the tails' gate charge, so a few kOhm on is plenty. The
* pull-down is long, so the old tail fades out over about the time the new one takes to come
* up: a hard pull-down left the loop with no tail for 50 ns and kicked the output CM by 270 mV.
XST1_N vbtail g2b vbt1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vbt1 on at gain 1
XST1_P vbtail g2 vbt1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST1_G vbt1 g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ vbt1 off at gain 2
XST2_N vbtail g2 vbt2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ vbt2 on at gain 2
XST2_P vbtail g2b vbt2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2_G vbt2 g2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ vbt2 off at gain 1

* POWER-DOWN SWITCHES
* Each line goes to the rail that turns its devices off, at the line's far end, after the
* filter, so no line floats. The NMOS lines hang on 50k and more, so the switches are long
* to keep their leakage at 125 C small against the line. vbtail follows, and through it the
* chosen tail line.
XSN vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSNC vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIC vbic pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSBT vbtail pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSPC vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends hush_bias
