libhush model block: ripple current and CM transconductance into the first stage's outputs

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/sampler.spice
.include @ROOT@/benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 dc {vdd} ac 1
xrefs vcm iref 0 hush_refs

* CORE WITH ITS BIAS AND LOAD
* as hush_driver joins them, with o1 taken out to the bench
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xbias iref vbn vbnc vbic vbp vbpc vdd 0 hush_bias
xcore vgp vgn outp outn outp outn o1p o1n vcm vbn vbnc vbic vbp vbpc vdd 0 hush_core
xfb vinp vinn vgp vgn outp outn 0 hush_fbnet
cwgp vgp 0 20f
cwgn vgn 0 20f
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

* OUTPUTS AND SENSE PORTS HELD FOR AC
* In the driver the CM loop holds the outputs near still, so the deck holds them, and the sense
* ports joined to them, at vsense above 1 Hz. The capacitors leave the operating point to the loops.
vsense sensedrive 0 dc 0 ac 0
csensep outp sensedrive 1
csensen outn sensedrive 1

* FIRST STAGE OUTPUTS SHORTED FOR AC
vo1p o1p o1pshort 0
vo1n o1n o1nshort 0
co1p o1pshort 0 1
co1n o1nshort 0 1

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = (v(outp) + v(outn)) / 2
print cm

* RIPPLE CURRENT, 1 V ON VDD
ac dec 20 10 1g
let ripple = (i(vo1p) + i(vo1n)) / 2
wrdata rejection_ripple.dat ripple

* CM TRANSCONDUCTANCE, 1 V ON BOTH SENSE PORTS
alter @vsup[acmag] = 0
alter @vsense[acmag] = 1
ac dec 20 10 1g
let gcm = (i(vo1p) + i(vo1n)) / 2
wrdata rejection_gcm.dat gcm
echo "model block done"
.endc

.end
