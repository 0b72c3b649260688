libhush cmstep: output common mode after a 10 uA step into both outputs, track and hold

.include cells/hush_core.spice
.include cells/hush_driver.spice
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
xrefs_t vcm_t iref_t 0 hush_refs
vsigp_t sigp_t 0 {vcm}
vsign_t sign_t 0 {vcm}
rsourcep_t sigp_t vinp_t 1k
rsourcen_t sign_t vinn_t 1k
xdut_t vinp_t vinn_t outp_t outn_t vcm_t iref_t en g2 vdd 0 hush_driver
xsampler_t outp_t outn_t capp_t capn_t vdd 0 vdd 0 hush_sampler
istepp_t 0 outp_t pwl(0 0 1u 0 1.001u 10u)
istepn_t 0 outn_t pwl(0 0 1u 0 1.001u 10u)

* HOLD COPY
xrefs_h vcm_h iref_h 0 hush_refs
vsigp_h sigp_h 0 {vcm}
vsign_h sign_h 0 {vcm}
rsourcep_h sigp_h vinp_h 1k
rsourcen_h sign_h vinn_h 1k
xdut_h vinp_h vinn_h outp_h outn_h vcm_h iref_h en g2 vdd 0 hush_driver
xsampler_h outp_h outn_h capp_h capn_h 0 vdd vdd 0 hush_sampler
istepp_h 0 outp_h pwl(0 0 1u 0 1.001u 10u)
istepn_h 0 outn_h pwl(0 0 1u 0 1.001u 10u)

.nodeset v(outp_t)=0.9 v(outn_t)=0.9 v(outp_h)=0.9 v(outn_h)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outp_t) v(outn_t) v(outp_h) v(outn_h)

* OPERATING POINT
* No record unless both copies sit at the intended output common mode.
op
let cm_t = (v(outp_t) + v(outn_t)) / 2
let cm_h = (v(outp_h) + v(outn_h)) / 2
echo "op_cm_track_v = $&cm_t"
echo "op_cm_hold_v = $&cm_h"
if abs(cm_t - 0.9) < 0.05 & abs(cm_h - 0.9) < 0.05

  * STEP AT 1 US
  * The output CM jumps at the step and then swings back past its final value. The post
  * takes undershoot over overshoot as the second-order overshoot of the CM loop. The
  * 0.2 ns limit resolves the ringing near the CM crossover (15 to 25 MHz).
  tran 0.1n 4u 0 0.2n
  let cm_track = (v(outp_t) + v(outn_t)) / 2
  let cm_hold = (v(outp_h) + v(outn_h)) / 2
  wrdata cmstep_track.dat cm_track
  wrdata cmstep_hold.dat cm_hold
else
  echo "cmstep: the operating point is off its output common mode, so no step is taken"
end
.endc

.end
