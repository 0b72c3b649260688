libhush psrr: rejection from VDD to the outputs, closed loop, inputs at vcm

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY
* 1 V of AC on VDD. The references vcm and iref sit on their own quiet rail and carry none of it.
vsup vdd 0 dc {vdd} ac 1
xrefs vcm iref 0 hush_refs

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* DRIVER
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xdut vinp vinn outp outn vcm iref en g2 vdd 0 hush_driver
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let cm = (v(outp) + v(outn)) / 2
echo "op_cm_v = $&cm"
if abs(cm - 0.9) < 0.05
  ac dec 20 10 1g
  let hcm = (v(outp) + v(outn)) / 2
  let hdm = v(outp) - v(outn)
  wrdata psrr_cm.dat hcm
  wrdata psrr_dm.dat hdm
else
  echo "psrr: the operating point is off its output common mode, so no rejection is taken"
end
.endc

.end
