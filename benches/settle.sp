libhush settle: the whole driver with the switch in track, a 0.6 Vppd step at the sources

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* INPUT STEP
* The differential input steps from -0.3 V to +0.3 V at 1 us with a 1 ns edge, each side
* through its 1 kOhm source. At gain 2 the step is halved, so the output still steps 0.6 V.
vsigp sigp 0 pwl(0 {vcm-0.15/(1+g2)} 1u {vcm-0.15/(1+g2)} 1.001u {vcm+0.15/(1+g2)})
vsign sign 0 pwl(0 {vcm+0.15/(1+g2)} 1u {vcm+0.15/(1+g2)} 1.001u {vcm-0.15/(1+g2)})
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* DRIVER AND SAMPLER
* The gates sit on the rails through the clock's 50 Ohm, so the switch stays in track.
xdut vinp vinn voutp voutn vcm iref en g2 vdd 0 hush_driver
rphi vdd phi 50
rphib phib 0 50
xsampler voutp voutn capp capn phi phib vdd 0 hush_sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(capp) v(capn)
tran 0.1n 2u 0 0.5n

* DIFFERENTIAL SAMPLE VOLTAGE
let vout = v(capp) - v(capn)
wrdata settle.dat vout
.endc

.end
