libhush wakeup: the driver leaves power-down with a fixed input, timed to a settled output

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* INPUT
* +0.3 V differential
vsigp sigp 0 {vcm+0.15}
vsign sign 0 {vcm-0.15}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* MODE PINS
* g2 as in every bench. en has its own PWL instead of the corner's level: low from the start, so
* the operating point at t = 0 is the power-down one, and rising at 5 us with a 200 ps edge
* scaled by the supply, behind 50 Ohm.
venshape enshape 0 pwl(0 0 5u 0 5.0002u 1)
ben ensrc 0 v = v(vdd) * v(enshape)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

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
save v(voutp) v(voutn) v(vdd) v(xdut.vbn) v(xdut.vbp) v(xdut.vbic) v(xdut.vbnc) v(xdut.vbpc)
tran 1n 10u 0 2n

* LINES AT THE EDGE
* The lines' power-down levels are printed, and every line must have stopped moving (less than
* 1 mV over the last 1 us) before en rises. vbn and vbnc sit a few tens of mV over vss, where
* their switches hold them against the filters from the reference, which keeps running.
let dm = v(voutp) - v(voutn)
let vbn = v(xdut.vbn)
let vbp = v(xdut.vbp)
let vbic = v(xdut.vbic)
let vbnc = v(xdut.vbnc)
let vbpc = v(xdut.vbpc)
meas tran dm_off_v find dm at=4.99u
meas tran vbn_off_v find vbn at=4.99u
meas tran vbnc_off_v find vbnc at=4.99u
meas tran vbic_off_v find vbic at=4.99u
meas tran vbp_off_v find vbp at=4.99u
meas tran vbpc_off_v find vbpc at=4.99u
let last_us = (time ge 3.99u) and (time le 4.99u)
let moving = vecmax(last_us * (abs(vbn - vbn_off_v) + abs(vbnc - vbnc_off_v) + abs(vbic - vbic_off_v) + abs(vbp - vbp_off_v) + abs(vbpc - vbpc_off_v)))
if moving < 1m
  wrdata wakeup.dat dm
  wrdata wakeup_vbn.dat vbn
  wrdata wakeup_vbp.dat vbp
  wrdata wakeup_vbic.dat vbic
else
  echo "wakeup: a line still moves when en rises, so no record is written"
end
.endc

.end
