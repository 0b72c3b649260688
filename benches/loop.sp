libhush loop: differential loop gain by Tian's double injection, track and hold

.include cells/hush_bias.spice
.include cells/hush_core.spice
.include cells/hush_fbnet.spice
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
* A probe sits between each tap (y) and the gates of the pairs on it (x) on each side. Only
* the probe at the tap of the conducting pairs injects: t1 at gain 1, t2 at gain 2. The other
* stays a short, and its gates load the string as in the driver.
xrefs_t vcm_t iref_t 0 hush_refs
vsigp_t sigp_t 0 {vcm}
vsign_t sign_t 0 {vcm}
rsourcep_t sigp_t vinp_t 1k
rsourcen_t sign_t vinn_t 1k
xdut_t vinp_t vinn_t outp_t outn_t vcm_t iref_t en g2 vdd 0 t1p_t t1n_t t2p_t t2n_t g1p_t g1n_t g2p_t g2n_t outp_t outn_t hush_driver_open
vinj1p_t t1p_t g1p_t dc 0 ac {0.5*(1-g2)}
vinj1n_t t1n_t g1n_t dc 0 ac {-0.5*(1-g2)}
vinj2p_t t2p_t g2p_t dc 0 ac {0.5*g2}
vinj2n_t t2n_t g2n_t dc 0 ac {-0.5*g2}
iinj1p_t 0 g1p_t dc 0 ac 0
iinj1n_t 0 g1n_t dc 0 ac 0
iinj2p_t 0 g2p_t dc 0 ac 0
iinj2n_t 0 g2n_t dc 0 ac 0
xsampler_t outp_t outn_t capp_t capn_t vdd 0 vdd 0 hush_sampler

* HOLD COPY
xrefs_h vcm_h iref_h 0 hush_refs
vsigp_h sigp_h 0 {vcm}
vsign_h sign_h 0 {vcm}
rsourcep_h sigp_h vinp_h 1k
rsourcen_h sign_h vinn_h 1k
xdut_h vinp_h vinn_h outp_h outn_h vcm_h iref_h en g2 vdd 0 t1p_h t1n_h t2p_h t2n_h g1p_h g1n_h g2p_h g2n_h outp_h outn_h hush_driver_open
vinj1p_h t1p_h g1p_h dc 0 ac {0.5*(1-g2)}
vinj1n_h t1n_h g1n_h dc 0 ac {-0.5*(1-g2)}
vinj2p_h t2p_h g2p_h dc 0 ac {0.5*g2}
vinj2n_h t2n_h g2n_h dc 0 ac {-0.5*g2}
iinj1p_h 0 g1p_h dc 0 ac 0
iinj1n_h 0 g1n_h dc 0 ac 0
iinj2p_h 0 g2p_h dc 0 ac 0
iinj2n_h 0 g2n_h dc 0 ac 0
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
let cmgate = (v(g1p_t) + v(g1n_t)) / 2
echo "op_pair_gate_v = $&cmgate"

* PROBE OF THE CONDUCTING PAIRS
* The ac plots reach these through op1.
let sel2 = v(g2) / v(vdd) gt 0.5
let sel1 = 1 - sel2
if abs(cm_t - 0.9) < 0.05 & abs(cm_h - 0.9) < 0.05

  * VOLTAGE INJECTION
  ac dec 20 1k 2g
  let vx_t = op1.sel1 * (v(g1p_t) - v(g1n_t)) + op1.sel2 * (v(g2p_t) - v(g2n_t))
  let ix_t = op1.sel1 * (i(vinj1p_t) - i(vinj1n_t)) + op1.sel2 * (i(vinj2p_t) - i(vinj2n_t))
  let vx_h = op1.sel1 * (v(g1p_h) - v(g1n_h)) + op1.sel2 * (v(g2p_h) - v(g2n_h))
  let ix_h = op1.sel1 * (i(vinj1p_h) - i(vinj1n_h)) + op1.sel2 * (i(vinj2p_h) - i(vinj2n_h))
  wrdata track1.dat vx_t ix_t
  wrdata hold1.dat vx_h ix_h

  * CORE INPUT CAPACITANCE
  * With the current source idle, the probe current is all that enters the core's input port.
  * Its admittance gives the input capacitance of both pairs there (input pair and gmf) with
  * no device probe.
  let cin_track_ff = imag(ix_t / vx_t) / (2 * pi * real(frequency)) * 1e15
  meas ac core_cin_ff find cin_track_ff at=10meg

  * CURRENT INJECTION
  let half1 = 0.5 * op1.sel1
  let nhalf1 = -half1
  let half2 = 0.5 * op1.sel2
  let nhalf2 = -half2
  alter @vinj1p_t[acmag]=0
  alter @vinj1n_t[acmag]=0
  alter @vinj2p_t[acmag]=0
  alter @vinj2n_t[acmag]=0
  alter @vinj1p_h[acmag]=0
  alter @vinj1n_h[acmag]=0
  alter @vinj2p_h[acmag]=0
  alter @vinj2n_h[acmag]=0
  alter @iinj1p_t[acmag]=$&half1
  alter @iinj1n_t[acmag]=$&nhalf1
  alter @iinj2p_t[acmag]=$&half2
  alter @iinj2n_t[acmag]=$&nhalf2
  alter @iinj1p_h[acmag]=$&half1
  alter @iinj1n_h[acmag]=$&nhalf1
  alter @iinj2p_h[acmag]=$&half2
  alter @iinj2n_h[acmag]=$&nhalf2
  ac dec 20 1k 2g
  let vx_t = op1.sel1 * (v(g1p_t) - v(g1n_t)) + op1.sel2 * (v(g2p_t) - v(g2n_t))
  let ix_t = op1.sel1 * (i(vinj1p_t) - i(vinj1n_t)) + op1.sel2 * (i(vinj2p_t) - i(vinj2n_t))
  let vx_h = op1.sel1 * (v(g1p_h) - v(g1n_h)) + op1.sel2 * (v(g2p_h) - v(g2n_h))
  let ix_h = op1.sel1 * (i(vinj1p_h) - i(vinj1n_h)) + op1.sel2 * (i(vinj2p_h) - i(vinj2n_h))
  wrdata track2.dat vx_t ix_t
  wrdata hold2.dat vx_h ix_h
else
  echo "loop: the operating point is off its output common mode, so no loop gain is taken"
end
.endc

.end
