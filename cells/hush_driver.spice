* hush_driver

.subckt hush_driver vinp vinn voutp voutn vcm iref en g2 vdd vss

XBIAS iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd vss hush_bias
XCORE t1p t1n t2p t2n voutp voutn voutp voutn o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vbt2 en pd vdd vss hush_core
XFB vinp vinn t1p t1n t2p t2n voutp voutn vss hush_fbnet

* WIRE LOAD ESTIMATES
CWT1P t1p vss 20f
CWT1N t1n vss 20f
CWT2P t2p vss 20f
CWT2N t2n vss 20f

.ends hush_driver
