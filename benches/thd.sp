libhush thd: the whole driver with the switch held in track, 1.2 Vppd at 100 kHz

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

* INPUT
* 1.2 Vppd at the output at either gain (0.6 Vppd in at gain 2)
vsigp sigp 0 sin({vcm} {0.3/(1+g2)} 100k 0 0 0)
vsign sign 0 sin({vcm} {-0.3/(1+g2)} 100k 0 0 0)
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
save v(capp) v(capn) v(voutp) v(voutn)
tran 1n 50u 0 10n

* SAMPLING CAPACITORS AND DRIVER OUTPUT
* The row reads the voltage on the sampling capacitors, which is what the converter samples
* and holds the switch's own distortion. The driver's output ports are written beside it.
let vcap = v(capp) - v(capn)
wrdata thd.dat vcap
let vout = v(voutp) - v(voutn)
wrdata thd_port.dat vout
.endc

.end
