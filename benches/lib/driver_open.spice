* The driver as hush_driver builds it, with the joints that the loop benches cut left to the
* bench: each tap of the feedback network to the gates of the pairs on it (t1 to pair A, t2 to
* pair B), and the core's outputs to the output nodes that feed the CMFB sense and the
* feedback network.

.subckt hush_driver_open vinp vinn voutp voutn vcm iref en g2 vdd vss t1p t1n t2p t2n gate1p gate1n gate2p gate2n corep coren
XBIAS iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss hush_bias
XCORE gate1p gate1n gate2p gate2n corep coren voutp voutn o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vbt2 en pd vdd vss hush_core
XFB vinp vinn t1p t1n t2p t2n voutp voutn vss hush_fbnet
.ends hush_driver_open
