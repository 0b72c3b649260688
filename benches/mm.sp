libhush mm: one mismatch sample, supply and common-mode rejection to the differential output, offset

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* The kit's mismatch models, one draw per run
.param mc_mm_switch=1

* SUPPLY AND REFERENCES
vsup vdd 0 dc {vdd} ac 0
xrefs vcm iref 0 hush_refs

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* INPUTS
* vcmac carries the input CM excitation, vdiff the differential one.
vcmac cmin 0 dc {vcm} ac 0
vdiff diff 0 dc 0 ac 0
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* DRIVER AND SAMPLER IN TRACK
xdut vinp vinn outp outn vcm iref en g2 vdd 0 hush_driver
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1

* OPERATING POINT
op
let cm = (v(outp) + v(outn)) / 2
let vout_dc = v(outp) - v(outn)
echo "op_cm_v = $&cm"
if abs(cm - 0.9) < 0.05

  * DIFFERENTIAL GAIN
  alter @vdiff[acmag]=1
  ac lin 3 100 100k
  let adm = mag(v(outp) - v(outn))
  let adm_dc = adm[0]
  let adm_100k = adm[2]

  * SUPPLY TO DIFFERENTIAL OUTPUT
  alter @vdiff[acmag]=0
  alter @vsup[acmag]=1
  ac lin 1 1meg 1meg
  let hps = mag(v(outp) - v(outn))
  let psrr_dm_db = -20 * log10(hps)

  * INPUT CM TO DIFFERENTIAL OUTPUT
  alter @vsup[acmag]=0
  alter @vcmac[acmag]=1
  ac lin 1 100k 100k
  let hcm = mag(v(outp) - v(outn))
  let cmrr_db = 20 * log10(ac1.adm_100k / hcm)

  * OFFSET, INPUT REFERRED
  let vos_mv = 1e3 * op1.vout_dc / ac1.adm_dc

  echo "psrr_dm_db = $&ac2.psrr_dm_db"
  echo "cmrr_db = $&cmrr_db"
  echo "vos_mv = $&vos_mv"
  echo "gain_dc = $&ac1.adm_dc"
else
  echo "mm: the operating point is off its output common mode, so no figure is taken"
end
.endc

.end
