* hush_driver

.subckt hush_driver vinp vinn voutp voutn vcm iref en g2 vdd vss

XBIAS iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss hush_bias
XCORE t1p t1n t2p t2n voutp voutn voutp voutn o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vbt2 en pd vdd vss hush_core
XFB vinp vinn t1p t1n t2p t2n voutp voutn vss hush_fbnet

.ends hush_driver
