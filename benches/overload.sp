libhush overload: both inputs held at 0 V for 2 us, then the return to the operating point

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

* INPUT OVERLOAD
* Both sources fall from vcm to 0 V at 1 us and are released at 3.001 us, with 1 ns edges.
vsigp sigp 0 pwl(0 {vcm} 1u {vcm} 1.001u 0 3.001u 0 3.002u {vcm})
vsign sign 0 pwl(0 {vcm} 1u {vcm} 1.001u 0 3.001u 0 3.002u {vcm})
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
save v(voutp) v(voutn)
tran 0.1n 8u 0 1n

* BAND AROUND THE OPERATING POINT
let cm = (v(voutp) + v(voutn)) / 2
let dm = v(voutp) - v(voutn)
meas tran cm_before_v find cm at=1u
meas tran dm_before_v find dm at=1u
meas tran cm_overload_v find cm at=3.001u
meas tran dm_overload_v find dm at=3.001u
let outside = (abs(cm - cm_before_v) gt 1m) or (abs(dm - dm_before_v) gt 1m)

* RECOVERY FROM THE RELEASE
let outside_release = (abs(cm_overload_v - cm_before_v) gt 1m) or (abs(dm_overload_v - dm_before_v) gt 1m)
let last = length(outside) - 1
if outside_release = 1 & outside[last] = 0
  meas tran t_back when outside=0.5 cross=last
  let t_ns = (t_back - 3.001u) * 1e9
  echo "t_ns = $&t_ns"
else
  echo "overload: the outputs are not out of the band at the release and back in it at the end"
end
.endc

.end
