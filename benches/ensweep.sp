libhush ensweep: switching threshold of the en pin, from a DC sweep of its voltage on hush_bias

.include cells/hush_bias.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* MODE PINS
* g2 as in every bench. en is swept as a share of the supply instead of the corner's level.
vshare share 0 0
ben ensrc 0 v = v(share) * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* BIAS ALONE
* The lines drive only gates in the driver, so at DC they are left unloaded.
xbias iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd 0 hush_bias

.control
set num_threads=1
save v(en) v(pd) v(vbn) v(vdd)
dc vshare 0 1 1m
let last = length(v(en)) - 1
let vdd_v = v(vdd)[0]
let pd_half = vdd_v / 2
let vbn_half = v(vbn)[last] / 2

* THRESHOLDS
* Each is taken only where the sweep's ends lie on either side of it. vbn counts as on at half
* of its value with en at vdd.
if v(pd)[0] > pd_half & v(pd)[last] < pd_half
  meas dc en_pd_v find v(en) when v(pd)=pd_half cross=1
  let en_pd_share = en_pd_v / vdd_v
  echo "en_pd_share = $&en_pd_share"
else
  echo "ensweep: pd does not cross half of vdd inside the sweep"
end
if v(vbn)[0] < vbn_half & v(vbn)[last] > vbn_half
  meas dc en_vbn_v find v(en) when v(vbn)=vbn_half cross=1
else
  echo "ensweep: vbn does not rise through half of its final value inside the sweep"
end
.endc

.end
