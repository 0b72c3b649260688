libhush startup: three starts of the whole driver, each timed to a settled output

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* START SELECTION
* supply_start is the share of vdd present at t = 0. A reference delay of -1 us puts vcm,
* the inputs and iref at full value from t = 0.
.param supply_start=0
.param refs_delay=0
.param iref_delay=0

* SUPPLY AND REFERENCES
vsup vdd 0 pwl(0 {supply_start*vdd} 1u {vdd})
xrefs vcm iref 0 hush_refs_ramp vcm_delay={refs_delay} iref_delay={iref_delay} rise=1u

* INPUTS AT VCM
vsigp sigp 0 pwl({refs_delay} 0 {refs_delay+1u} {vcm})
vsign sign 0 pwl({refs_delay} 0 {refs_delay+1u} {vcm})
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks. They follow the
* supply as they ramp, as a register's outputs on the same domain would.
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* DRIVER AND SAMPLER
* The gates sit on the rails through the clock's 50 Ohm, so the switch stays in track.
xdut vinp vinn voutp voutn vcm iref en g2 vdd 0 hush_driver
rphi vdd phi 50
rphib phib 0 50
xsampler voutp voutn capp capn phi phib vdd 0 hush_sampler

* OUTPUTS HELD LOW
* Holds only the operating point at t = 0. With the supply ramped from zero this is the
* all-zero point anyway, so the same line serves every start.
.ic v(voutp)=0 v(voutn)=0

.control
set num_threads=1
save v(voutp) v(voutn) v(vdd) v(sigp) v(sign) v(xrefs.vcmsrc) v(xrefs.quiet)

* A start is done when the output CM stays within 10 mV of its final value and the differential
* output within 10 mV of zero, and counts only if that final CM is the operating point, within
* 50 mV of vcm as every AC bench demands.

* Each start is timed twice: from t = 0, the start of the VDD ramp (t_X_us, whose worst is the
* row's t_us), and from the moment the last of VDD, vcm, the inputs and the iref rail reaches
* its final value (t_X_ready_us). That moment is the first time point after the last one that
* is off its final value, which the PWL corner puts exactly at the ramp's end. The second time
* can be slightly negative where the outputs follow the last ramp into their band before it ends.

* RAMP ALL TOGETHER
tran 2n 20u 0 20n
let cm = (v(voutp) + v(voutn)) / 2
let dm = v(voutp) - v(voutn)
let last = length(cm) - 1
let cm_error_a_mv = (cm[last] - v(xrefs.vcmsrc)[last]) * 1e3
echo "cm_error_a_mv = $&cm_error_a_mv"
let outside = (abs(cm - cm[last]) gt 10m) or (abs(dm) gt 10m)
if outside[last] = 0 & abs(cm_error_a_mv) < 50
  meas tran t_a when outside=0.5 cross=last
  let t_a_us = t_a * 1e6
  echo "t_a_us = $&t_a_us"
  set settled_a = "$&t_a_us"
  let waiting = (abs(v(vdd) - v(vdd)[last]) gt 1u) or (abs(v(xrefs.vcmsrc) - v(xrefs.vcmsrc)[last]) gt 1u) or (abs(v(xrefs.quiet) - v(xrefs.quiet)[last]) gt 1u) or (abs(v(sigp) - v(sigp)[last]) gt 1u) or (abs(v(sign) - v(sign)[last]) gt 1u)
  let ready_a = 0
  if vecmax(waiting) > 0
    let ready_a = vecmin(time + 1 * (time le vecmax(time * waiting)))
  end
  let t_a_ready_us = (t_a - ready_a) * 1e6
  echo "t_a_ready_us = $&t_a_ready_us"
else
  echo "startup: start a ends off its operating point"
end

* VCM AND INPUTS 5 US LATE
* iref still ramps with the supply, so the amplifier is biased while vcm and the inputs sit at 0 V.
alterparam refs_delay=5u
reset
tran 2n 20u 0 20n
let cm = (v(voutp) + v(voutn)) / 2
let dm = v(voutp) - v(voutn)
let last = length(cm) - 1
let cm_error_b_mv = (cm[last] - v(xrefs.vcmsrc)[last]) * 1e3
echo "cm_error_b_mv = $&cm_error_b_mv"
let outside = (abs(cm - cm[last]) gt 10m) or (abs(dm) gt 10m)
if outside[last] = 0 & abs(cm_error_b_mv) < 50
  meas tran t_b when outside=0.5 cross=last
  let t_b_us = t_b * 1e6
  echo "t_b_us = $&t_b_us"
  set settled_b = "$&t_b_us"
  let waiting = (abs(v(vdd) - v(vdd)[last]) gt 1u) or (abs(v(xrefs.vcmsrc) - v(xrefs.vcmsrc)[last]) gt 1u) or (abs(v(xrefs.quiet) - v(xrefs.quiet)[last]) gt 1u) or (abs(v(sigp) - v(sigp)[last]) gt 1u) or (abs(v(sign) - v(sign)[last]) gt 1u)
  let ready_b = 0
  if vecmax(waiting) > 0
    let ready_b = vecmin(time + 1 * (time le vecmax(time * waiting)))
  end
  let t_b_ready_us = (t_b - ready_b) * 1e6
  echo "t_b_ready_us = $&t_b_ready_us"
else
  echo "startup: start b ends off its operating point"
end

* OUTPUTS FORCED LOW UNDER FULL SUPPLY
alterparam supply_start=1
alterparam refs_delay=-1u
alterparam iref_delay=-1u
reset
tran 2n 20u 0 20n
let cm = (v(voutp) + v(voutn)) / 2
let dm = v(voutp) - v(voutn)
let last = length(cm) - 1
let cm_error_c_mv = (cm[last] - v(xrefs.vcmsrc)[last]) * 1e3
echo "cm_error_c_mv = $&cm_error_c_mv"
let outside = (abs(cm - cm[last]) gt 10m) or (abs(dm) gt 10m)
if outside[last] = 0 & abs(cm_error_c_mv) < 50
  meas tran t_c when outside=0.5 cross=last
  let t_c_us = t_c * 1e6
  echo "t_c_us = $&t_c_us"
  set settled_c = "$&t_c_us"
  let waiting = (abs(v(vdd) - v(vdd)[last]) gt 1u) or (abs(v(xrefs.vcmsrc) - v(xrefs.vcmsrc)[last]) gt 1u) or (abs(v(xrefs.quiet) - v(xrefs.quiet)[last]) gt 1u) or (abs(v(sigp) - v(sigp)[last]) gt 1u) or (abs(v(sign) - v(sign)[last]) gt 1u)
  let ready_c = 0
  if vecmax(waiting) > 0
    let ready_c = vecmin(time + 1 * (time le vecmax(time * waiting)))
  end
  let t_c_ready_us = (t_c - ready_c) * 1e6
  echo "t_c_ready_us = $&t_c_ready_us"
else
  echo "startup: start c ends off its operating point"
end

* WORST START
if $?settled_a & $?settled_b & $?settled_c
  compose times values $settled_a $settled_b $settled_c
  let t_us = vecmax(times)
  echo "t_us = $&t_us"
end
.endc

.end
