libhush thdsweep: THD on the sampling capacitors against amplitude and frequency, switch in track

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

.param vppd=1.2 freq=100k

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
* vppd is the differential swing at the output, so the input is halved at gain 2.
vsigp sigp 0 sin({vcm} {vppd/4/(1+g2)} {freq} 0 0 0)
vsign sign 0 sin({vcm} {-vppd/4/(1+g2)} {freq} 0 0 0)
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

* AMPLITUDE AT 100 KHZ
* Five periods each, as in the thd bench. The file names give Vppd in mV and f in kHz.
foreach mv 200 400 800 1200 1600 2000
  let vppd = $mv / 1000
  alterparam vppd = $&vppd
  alterparam freq = 100e3
  reset
  tran 1n 50u 0 10n
  let vcap = v(capp) - v(capn)
  wrdata thd_{$mv}mv_100khz.dat vcap
  destroy all
end

* FREQUENCY AT 1.2 VPPD
foreach khz 50 200 500
  let stop = 5 / ($khz * 1e3)
  let step = 1 / ($khz * 1e3) / 1000
  alterparam vppd = 1.2
  alterparam freq = {$khz}e3
  reset
  tran 1n $&stop 0 $&step
  let vcap = v(capp) - v(capn)
  wrdata thd_1200mv_{$khz}khz.dat vcap
  destroy all
end
.endc

.end
