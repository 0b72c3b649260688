libhush loop: differential loop gain by Tian's double injection, track and hold

.include cells/hush_bias.spice
.include cells/hush_core.spice
.include cells/hush_fbnet.spice
.include benches/lib/driver_open.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY
vsup vdd 0 {vdd}

* TRACK COPY
* The probe sits between the summing node (y) and the pair gate (x) on each side.
xrefs_t vcm_t iref_t 0 hush_refs
vsigp_t sigp_t 0 {vcm}
vsign_t sign_t 0 {vcm}
rsourcep_t sigp_t vinp_t 1k
rsourcen_t sign_t vinn_t 1k
xdut_t vinp_t vinn_t outp_t outn_t vcm_t iref_t vdd 0 vgp_t vgn_t gp_t gn_t outp_t outn_t hush_driver_open
vinjp_t vgp_t gp_t dc 0 ac 0.5
vinjn_t vgn_t gn_t dc 0 ac -0.5
iinjp_t 0 gp_t dc 0 ac 0
iinjn_t 0 gn_t dc 0 ac 0
xsampler_t outp_t outn_t capp_t capn_t vdd 0 vdd 0 hush_sampler

* HOLD COPY
xrefs_h vcm_h iref_h 0 hush_refs
vsigp_h sigp_h 0 {vcm}
vsign_h sign_h 0 {vcm}
rsourcep_h sigp_h vinp_h 1k
rsourcen_h sign_h vinn_h 1k
xdut_h vinp_h vinn_h outp_h outn_h vcm_h iref_h vdd 0 vgp_h vgn_h gp_h gn_h outp_h outn_h hush_driver_open
vinjp_h vgp_h gp_h dc 0 ac 0.5
vinjn_h vgn_h gn_h dc 0 ac -0.5
iinjp_h 0 gp_h dc 0 ac 0
iinjn_h 0 gn_h dc 0 ac 0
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
let cmgate = (v(gp_t) + v(gn_t)) / 2
echo "op_pair_gate_v = $&cmgate"
if abs(cm_t - 0.9) < 0.05 & abs(cm_h - 0.9) < 0.05

  * VOLTAGE INJECTION
  ac dec 20 1k 2g
  let vx_t = v(gp_t) - v(gn_t)
  let ix_t = i(vinjp_t) - i(vinjn_t)
  let vx_h = v(gp_h) - v(gn_h)
  let ix_h = i(vinjp_h) - i(vinjn_h)
  wrdata track1.dat vx_t ix_t
  wrdata hold1.dat vx_h ix_h

  * CORE INPUT CAPACITANCE
  * With the current source idle, the probe current is all that enters the core's input port.
  * Its admittance gives the input capacitance of both pairs there (input pair and gmf) with
  * no device probe.
  let cin_track_ff = imag(ix_t / vx_t) / (2 * pi * real(frequency)) * 1e15
  meas ac core_cin_ff find cin_track_ff at=10meg

  * CURRENT INJECTION
  alter @vinjp_t[acmag]=0
  alter @vinjn_t[acmag]=0
  alter @vinjp_h[acmag]=0
  alter @vinjn_h[acmag]=0
  alter @iinjp_t[acmag]=0.5
  alter @iinjn_t[acmag]=-0.5
  alter @iinjp_h[acmag]=0.5
  alter @iinjn_h[acmag]=-0.5
  ac dec 20 1k 2g
  let vx_t = v(gp_t) - v(gn_t)
  let ix_t = i(vinjp_t) - i(vinjn_t)
  let vx_h = v(gp_h) - v(gn_h)
  let ix_h = i(vinjp_h) - i(vinjn_h)
  wrdata track2.dat vx_t ix_t
  wrdata hold2.dat vx_h ix_h
else
  echo "loop: the operating point is off its output common mode, so no loop gain is taken"
end
.endc

.end
