libhush model block: the CM two-port of the first stage's outputs and the driver's outputs, with its ripple currents

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/sampler.spice
.include @ROOT@/benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 dc {vdd} ac 1
xrefs vcm iref 0 hush_refs

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {@G2@} * v(vdd)
rg2 g2src g2 50

* DRIVER'S BLOCKS
* as hush_driver joins them, with o1 taken out to the bench
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xbias iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd 0 hush_bias
xcore t1p t1n t2p t2n outp outn outp outn o1p o1n vcm vbn vbnc vbic vbp vbpc vbt1 vbt2 en pd vdd 0 hush_core
xfb vinp vinn t1p t1n t2p t2n outp outn 0 hush_fbnet
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

* OUTPUTS HELD FOR AC
* The sense ports are joined to the outputs, so the hold breaks every CM loop. The capacitors
* leave the operating point to the loops and hold the nodes above 1 Hz.
vholdp outp holdp 0
vholdn outn holdn 0
choldp holdp outdrive 1
choldn holdn outdrive 1
voutdrive outdrive 0 dc 0 ac 0

* FIRST STAGE OUTPUTS HELD FOR AC
vo1p o1p o1holdp 0
vo1n o1n o1holdn 0
co1p o1holdp o1drive 1
co1n o1holdn o1drive 1
vo1drive o1drive 0 dc 0 ac 0

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = (v(outp) + v(outn)) / 2
let g2_pin = v(g2) / v(vdd)
print cm g2_pin

* Each sweep reads the CM current that the circuit drives into the held o1 and into the held
* outputs, so a current leaving the node is positive.

* RIPPLE CURRENTS, 1 V ON VDD
ac dec 20 10 1g
let o1 = (i(vo1p) + i(vo1n)) / 2
let out = (i(vholdp) + i(vholdn)) / 2
wrdata rejection_ripple.dat o1
wrdata rejection_ripple_out.dat out

* 1 V ON THE HELD OUTPUTS
alter @vsup[acmag] = 0
alter @voutdrive[acmag] = 1
ac dec 20 10 1g
let o1 = (i(vo1p) + i(vo1n)) / 2
let out = (i(vholdp) + i(vholdn)) / 2
wrdata rejection_gcm.dat o1
wrdata rejection_out.dat out

* 1 V ON THE HELD FIRST STAGE OUTPUTS
alter @voutdrive[acmag] = 0
alter @vo1drive[acmag] = 1
ac dec 20 10 1g
let o1 = (i(vo1p) + i(vo1n)) / 2
let out = (i(vholdp) + i(vholdn)) / 2
wrdata rejection_o1.dat o1
wrdata rejection_second.dat out
echo "model block done"
.endc

.end
