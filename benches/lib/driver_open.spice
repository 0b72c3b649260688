* The driver as hush_driver builds it, with the joints that the loop benches cut left to the
* bench: summing node to pair gate on each side, and the core's outputs to the output nodes
* that feed the CMFB sense and the feedback network.

.subckt hush_driver_open vinp vinn voutp voutn vcm iref vdd vss vgp vgn gatep gaten corep coren
XBIAS iref vbn vbnc vbic vbp vbpc vdd vss hush_bias
XCORE gatep gaten corep coren voutp voutn o1p o1n vcm vbn vbnc vbic vbp vbpc vdd vss hush_core
XFB vinp vinn vgp vgn voutp voutn vss hush_fbnet

* WIRE LOAD ESTIMATES
* as in hush_driver
CWGP vgp vss 20f
CWGN vgn vss 20f
.ends hush_driver_open
