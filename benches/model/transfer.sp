libhush model block: DC transfer of the loaded core in its closed loop

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/driver_open.spice
.include @ROOT@/benches/lib/sampler.spice
.include @ROOT@/benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {@G2@} * v(vdd)
rg2 g2src g2 50

* DIFFERENTIAL INPUT
* vdiff stands for the nominal output, so the input is halved at gain 2. Swept to +-0.9 V it
* carries the output past the fit's +-0.7 V at the lowest gain too (1.74, gain 2 at ff_cold).
vcmin cmin 0 {vcm}
vdiff diff 0 0
esigp sigp cmin diff 0 {0.5/(1+@G2@)}
esign sign cmin diff 0 {-0.5/(1+@G2@)}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* DRIVER, LOOP CLOSED
* Each tap is joined to the gates on it, so the DC sweep reads the core's differential input
* at the conducting pair and its first stage's output beside its output.
xdut vinp vinn outp outn vcm iref en g2 vdd 0 t1p t1n t2p t2n t1p t1n t2p t2n outp outn hush_driver_open
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = (v(outp) + v(outn)) / 2
let g2_pin = v(g2) / v(vdd)
print cm g2_pin

* DC TRANSFER
dc vdiff -0.9 0.9 0.02
let share2 = v(g2) / v(vdd)
let vid = (1 - share2) * (v(t1p) - v(t1n)) + share2 * (v(t2p) - v(t2n))
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let vod = v(outp) - v(outn)
wrdata transfer_dc.dat vid vo1 vod
echo "model block done"
.endc

.end
