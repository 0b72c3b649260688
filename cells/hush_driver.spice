* hush_driver

.subckt hush_driver vinp vinn voutp voutn vcm iref vdd vss

XBIAS iref vbn vbnc vbic vbp vbpc vdd vss hush_bias
XCORE vgp vgn voutp voutn voutp voutn o1p o1n vcm vbn vbnc vbic vbp vbpc vdd vss hush_core
XFB vinp vinn vgp vgn voutp voutn vss hush_fbnet

* WIRE LOAD ESTIMATES
CWGP vgp vss 20f
CWGN vgn vss 20f

.ends hush_driver
