libhush pdcurrent: vdd current of the driver in power-down, from a transient after en falls

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
* The driver's vdd pin has its own ammeter, so the sampler's wells are not counted. iref keeps
* flowing in power-down and is sunk to vss through the reference diode, but it comes from the
* references' quiet rail, so it is not vdd current here.
vsup vdd 0 {vdd}
vidd vdd vdd_driver 0
xrefs vcm iref 0 hush_refs

* INPUTS AT VCM
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* MODE PINS
* g2 as in every bench. en has its own PWL instead of the corner's level: it falls at 2 us with
* a 200 ps edge scaled by the supply, behind 50 Ohm.
venshape enshape 0 pwl(0 1 2u 1 2.0002u 0)
ben ensrc 0 v = v(vdd) * v(enshape)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* DRIVER AND SAMPLER
* The gates sit on the rails through the clock's 50 Ohm, so the switch stays in track.
xdut vinp vinn voutp voutn vcm iref en g2 vdd_driver 0 hush_driver
rphi vdd phi 50
rphib phib 0 50
xsampler voutp voutn capp capn phi phib vdd 0 hush_sampler

.control
set num_threads=1
save v(voutp) v(voutn) i(vidd)

* Gear integration: the trapezoidal rule rings at +-2 uA from point to point on the supply's
* capacitors once the steps grow, which leaves nA errors in the averages.
option method=gear
tran 10n 302u 0 100n

* RUNNING BEFORE THE EDGE
let cm = (v(voutp) + v(voutn)) / 2
meas tran cm_on_v find cm at=1.9u
meas tran idd_on_a avg i(vidd) from=1.5u to=1.9u
let idd_on_ma = idd_on_a * 1e3
echo "idd_on_ma = $&idd_on_ma"

* SETTLED POWER-DOWN CURRENT
* Two late windows of 50 us each must agree to 2 % or 1 nA, or the lines are still moving.
* At ss_hot the current takes about 200 us to settle.
meas tran idd_early_a avg i(vidd) from=202u to=252u
meas tran idd_late_a avg i(vidd) from=252u to=302u
let idd_early_ua = idd_early_a * 1e6
let idd_late_ua = idd_late_a * 1e6
echo "idd_early_ua = $&idd_early_ua"
echo "idd_late_ua = $&idd_late_ua"
let drift = abs(idd_late_a - idd_early_a)
let allowed = max(0.02 * abs(idd_late_a), 1n)
if abs(cm_on_v - 0.9) > 0.05
  echo "pdcurrent: the output CM is off its operating point before en falls, so no current is taken"
else
  if drift > allowed
    echo "pdcurrent: the two late windows differ by more than 2 % or 1 nA, so no current is taken"
  else
    let idd_ua = idd_late_ua
    echo "idd_ua = $&idd_ua"
  end
end
.endc

.end
