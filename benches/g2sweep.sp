libhush g2sweep: switching threshold of the g2 pin, from a DC sweep of its voltage

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* INPUT
* 10 mV differential, then -10 mV in a second sweep, so the gain is read free of offset
vcmin cmin 0 {vcm}
vdiff diff 0 10m
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* MODE PINS
* en as in every bench. g2 is swept as a share of the supply instead of the corner's level.
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
vshare share 0 0
bg2 g2src 0 v = v(share) * v(vdd)
rg2 g2src g2 50

* DRIVER AND SAMPLER IN TRACK
xdut vinp vinn voutp voutn vcm iref en g2 vdd 0 hush_driver
xsampler voutp voutn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(voutp)=0.9 v(voutn)=0.9

.control
set num_threads=1
save v(voutp) v(voutn) v(g2) v(vdd) v(xdut.vbn) v(xdut.vbt1) v(xdut.vbt2)

* COARSE SWEEPS, 0 TO VDD
* signoff runs ngspice in HSPICE compatibility, where every point of a DC sweep is a full
* operating point (about 60 ms here). The whole range is therefore swept in steps of 2 % of the
* supply, and only the middle third finely.
dc vshare 0 1 20m
let out_plus = v(voutp) - v(voutn)
alter vdiff dc=-10m
dc vshare 0 1 20m
let gain = (dc1.out_plus - (v(voutp) - v(voutn))) / 20m
let cm = (v(voutp) + v(voutn)) / 2
let cm_worst_mv = vecmax(abs(cm - 0.9)) * 1e3
let last = length(gain) - 1
let gain_low = gain[0]
let gain_high = gain[last]
let gain_mid = (gain_low + gain_high) / 2
let ends_centred = (abs(cm[0] - 0.9) lt 0.05) and (abs(cm[last] - 0.9) lt 0.05)
echo "gain_low = $&gain_low"
echo "gain_high = $&gain_high"

* FINE SWEEPS, A THIRD TO TWO THIRDS OF VDD
* Steps of 0.1 % of the supply
dc vshare 0.333 0.667 1m
let out_minus = v(voutp) - v(voutn)
alter vdiff dc=10m
dc vshare 0.333 0.667 1m
let gain = ((v(voutp) - v(voutn)) - dc3.out_minus) / 20m
let cm = (v(voutp) + v(voutn)) / 2
let cm_worst_mv = max(dc2.cm_worst_mv, vecmax(abs(cm - 0.9)) * 1e3)
echo "cm_worst_mv = $&cm_worst_mv"
let last = length(gain) - 1
let vdd_v = v(vdd)[0]

* THRESHOLDS
* Each is taken only where the fine sweep's ends lie on either side of it, so the crossing is
* inside the sweep. The gain's threshold is where it is halfway between its ends (1.5 for exact
* gains), and its span runs from 5 % to 95 % of the change. A tail line counts as conducting
* above half of vbn.
let start_gain = dc2.gain_low + 0.05 * (dc2.gain_high - dc2.gain_low)
let end_gain = dc2.gain_low + 0.95 * (dc2.gain_high - dc2.gain_low)
let mid_gain = dc2.gain_mid
if dc2.ends_centred & gain[0] < start_gain & gain[last] > end_gain
  meas dc g2_gain_v find v(g2) when gain=mid_gain cross=1
  meas dc g2_gain_start_v find v(g2) when gain=start_gain cross=1
  meas dc g2_gain_end_v find v(g2) when gain=end_gain cross=1
  let g2_gain_share = g2_gain_v / vdd_v
  let gain_span_mv = (g2_gain_end_v - g2_gain_start_v) * 1e3
  echo "g2_gain_share = $&g2_gain_share"
  echo "gain_span_mv = $&gain_span_mv"
else
  echo "g2sweep: the gain does not change over inside the fine sweep at the output's operating point"
end
let line1 = v(xdut.vbt1) - v(xdut.vbn) / 2
let line2 = v(xdut.vbt2) - v(xdut.vbn) / 2
if line1[0] > 0 & line1[last] < 0 & line2[0] < 0 & line2[last] > 0
  meas dc g2_vbt1_v find v(g2) when line1=0 cross=1
  meas dc g2_vbt2_v find v(g2) when line2=0 cross=1

  * Both tails conduct between the rise of vbt2 and the fall of vbt1. A negative span is a gap
  * in which neither does.
  let both_tails_mv = (g2_vbt1_v - g2_vbt2_v) * 1e3
  echo "both_tails_mv = $&both_tails_mv"
else
  echo "g2sweep: the tail lines do not change over at half of vbn inside the fine sweep"
end
.endc

.end
