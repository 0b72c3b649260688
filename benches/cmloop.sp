libhush cmloop: common-mode loop gain by Tian's double injection at the core outputs, track and hold

.include cells/hush_core.spice
.include benches/lib/driver_open.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY
vsup vdd 0 {vdd}

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* TRACK COPY
* A CM probe sits on each side between the core's output (y) and the node that feeds the CMFB
* sense, the feedback network and the sampler (x). Every CM loop passes there: the CMFB loop and
* the one through the feedback network and the pair's tail.
xrefs_t vcm_t iref_t 0 hush_refs
vsigp_t sigp_t 0 {vcm}
vsign_t sign_t 0 {vcm}
rsourcep_t sigp_t vinp_t 1k
rsourcen_t sign_t vinn_t 1k
xdut_t vinp_t vinn_t outp_t outn_t vcm_t iref_t en g2 vdd 0 t1p_t t1n_t t2p_t t2n_t t1p_t t1n_t t2p_t t2n_t yp_t yn_t hush_driver_open
vinjp_t yp_t outp_t dc 0 ac 1
vinjn_t yn_t outn_t dc 0 ac 1
iinjp_t 0 outp_t dc 0 ac 0
iinjn_t 0 outn_t dc 0 ac 0
xsampler_t outp_t outn_t capp_t capn_t vdd 0 vdd 0 hush_sampler

* HOLD COPY
xrefs_h vcm_h iref_h 0 hush_refs
vsigp_h sigp_h 0 {vcm}
vsign_h sign_h 0 {vcm}
rsourcep_h sigp_h vinp_h 1k
rsourcen_h sign_h vinn_h 1k
xdut_h vinp_h vinn_h outp_h outn_h vcm_h iref_h en g2 vdd 0 t1p_h t1n_h t2p_h t2n_h t1p_h t1n_h t2p_h t2n_h yp_h yn_h hush_driver_open
vinjp_h yp_h outp_h dc 0 ac 1
vinjn_h yn_h outn_h dc 0 ac 1
iinjp_h 0 outp_h dc 0 ac 0
iinjn_h 0 outn_h dc 0 ac 0
xsampler_h outp_h outn_h capp_h capn_h 0 vdd vdd 0 hush_sampler

.nodeset v(outp_t)=0.9 v(outn_t)=0.9 v(outp_h)=0.9 v(outn_h)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* No figure unless both copies sit at the intended output common mode.
op
let cm_t = (v(outp_t) + v(outn_t)) / 2
let cm_h = (v(outp_h) + v(outn_h)) / 2
echo "op_cm_track_v = $&cm_t"
echo "op_cm_hold_v = $&cm_h"

if abs(cm_t - 0.9) < 0.05 & abs(cm_h - 0.9) < 0.05

  * VOLTAGE INJECTION
  ac dec 20 1k 2g
  let vx_t = (v(outp_t) + v(outn_t)) / 2
  let ix_t = i(vinjp_t) + i(vinjn_t)
  let vx_h = (v(outp_h) + v(outn_h)) / 2
  let ix_h = i(vinjp_h) + i(vinjn_h)
  wrdata track1.dat vx_t ix_t
  wrdata hold1.dat vx_h ix_h

  * CURRENT INJECTION
  alter @vinjp_t[acmag]=0
  alter @vinjn_t[acmag]=0
  alter @vinjp_h[acmag]=0
  alter @vinjn_h[acmag]=0
  alter @iinjp_t[acmag]=0.5
  alter @iinjn_t[acmag]=0.5
  alter @iinjp_h[acmag]=0.5
  alter @iinjn_h[acmag]=0.5
  ac dec 20 1k 2g
  let vx_t = (v(outp_t) + v(outn_t)) / 2
  let ix_t = i(vinjp_t) + i(vinjn_t)
  let vx_h = (v(outp_h) + v(outn_h)) / 2
  let ix_h = i(vinjp_h) + i(vinjn_h)
  wrdata track2.dat vx_t ix_t
  wrdata hold2.dat vx_h ix_h
else
  echo "cmloop: the operating point is off its output common mode, so no loop gain is taken"
end
.endc

.end
