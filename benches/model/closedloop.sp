libhush model block: the closed-loop driver, for its VDD-to-CM transfer and its noise

.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/hush_driver.spice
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

* DIFFERENTIAL INPUT
vcmin cmin 0 {vcm}
vdiff diff 0 dc 0 ac 0
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsourcep sigp vinp 1k noisy=0
rsourcen sign vinn 1k noisy=0

* DRIVER, LOOP CLOSED
xdut vinp vinn outp outn vcm iref en g2 vdd 0 hush_driver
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

* VDD TO OUTPUT CM
ac dec 20 10 1g
let hcm = (v(outp) + v(outn)) / 2
wrdata closedloop_psrr.dat hcm

* NOISE
* input-referred at the ports, as the noise bench reads it, then on the capacitors in track,
* which is what the converter samples
alter @vsup[acmag] = 0
alter @vdiff[acmag] = 1
noise v(outp, outn) vdiff dec 10 1k 100meg
setplot noise1
wrdata closedloop_portnoise.dat onoise_spectrum inoise_spectrum
noise v(capp, capn) vdiff dec 20 100 10g
setplot noise3
wrdata closedloop_noise.dat onoise_spectrum inoise_spectrum

echo "model block done"
.endc

.end
