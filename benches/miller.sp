libhush miller: supply rejection and loop phase margin of the plain Miller variant

* The variant takes hush_ota1 and hush_cmfb from their schematics, so every run of this deck is
* a schematic run. It carries no row.

.include cells/hush_ota1.spice
.include cells/hush_cmfb.spice
.include benches/lib/driver_miller.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* REJECTION COPY
* As the psrr bench: 1 V of AC on its own supply, references on their quiet rail.
vsup vdd 0 dc {vdd} ac 1
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
xrefs vcm iref 0 hush_refs
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xdut vinp vinn outp outn vcm iref en vdd 0 miller_driver
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

* GAIN SELECT
* Read only to refuse gain 2. The variant's bias holds its own g2 pin on vss.
bg2 g2 0 v = {g2} * v(vdd)

* LOOP COPIES
* As the loop bench, on a quiet supply of their own, in track and in hold.
vsupl vddl 0 {vdd}
benl enlsrc 0 v = {en} * v(vddl)
renl enlsrc enl 50

xrefs_t vcm_t iref_t 0 hush_refs
vsigp_t sigp_t 0 {vcm}
vsign_t sign_t 0 {vcm}
rsourcep_t sigp_t vinp_t 1k
rsourcen_t sign_t vinn_t 1k
xdut_t vinp_t vinn_t outp_t outn_t vcm_t iref_t enl vddl 0 vgp_t vgn_t gp_t gn_t outp_t outn_t miller_driver_open
vinjp_t vgp_t gp_t dc 0 ac 0.5
vinjn_t vgn_t gn_t dc 0 ac -0.5
iinjp_t 0 gp_t dc 0 ac 0
iinjn_t 0 gn_t dc 0 ac 0
xsampler_t outp_t outn_t capp_t capn_t vddl 0 vddl 0 hush_sampler

xrefs_h vcm_h iref_h 0 hush_refs
vsigp_h sigp_h 0 {vcm}
vsign_h sign_h 0 {vcm}
rsourcep_h sigp_h vinp_h 1k
rsourcen_h sign_h vinn_h 1k
xdut_h vinp_h vinn_h outp_h outn_h vcm_h iref_h enl vddl 0 vgp_h vgn_h gp_h gn_h outp_h outn_h miller_driver_open
vinjp_h vgp_h gp_h dc 0 ac 0.5
vinjn_h vgn_h gn_h dc 0 ac -0.5
iinjp_h 0 gp_h dc 0 ac 0
iinjn_h 0 gn_h dc 0 ac 0
xsampler_h outp_h outn_h capp_h capn_h 0 vddl vddl 0 hush_sampler

* CM LOOP COPY
* As the cmloop bench, in track only, on the quiet supply.
xrefs_c vcm_c iref_c 0 hush_refs
vsigp_c sigp_c 0 {vcm}
vsign_c sign_c 0 {vcm}
rsourcep_c sigp_c vinp_c 1k
rsourcen_c sign_c vinn_c 1k
xdut_c vinp_c vinn_c outp_c outn_c vcm_c iref_c enl vddl 0 vgp_c vgn_c vgp_c vgn_c yp_c yn_c miller_driver_open
vinjp_c yp_c outp_c dc 0 ac 1
vinjn_c yn_c outn_c dc 0 ac 1
iinjp_c 0 outp_c dc 0 ac 0
iinjn_c 0 outn_c dc 0 ac 0
xsampler_c outp_c outn_c capp_c capn_c vddl 0 vddl 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9 v(outp_t)=0.9 v(outn_t)=0.9 v(outp_h)=0.9 v(outn_h)=0.9 v(outp_c)=0.9 v(outn_c)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let cm = (v(outp) + v(outn)) / 2
let cm_t = (v(outp_t) + v(outn_t)) / 2
let cm_h = (v(outp_h) + v(outn_h)) / 2
let cm_c = (v(outp_c) + v(outn_c)) / 2
let o1 = (v(xdut.o1p) + v(xdut.o1n)) / 2
echo "op_cm_v = $&cm"
echo "op_cm_track_v = $&cm_t"
echo "op_cm_hold_v = $&cm_h"
echo "op_cm_cmloop_v = $&cm_c"
echo "op_o1_v = $&o1"
let cc_pf = (@c.xdut.xcore.xota2.xccn1.c1[capacitance] + @c.xdut.xcore.xota2.xccn2.c1[capacitance] + @c.xdut.xcore.xota2.xccn3.c1[capacitance] + @c.xdut.xcore.xota2.xccn4.c1[capacitance]) * 1e12
echo "cc_pf = $&cc_pf"
let stage2_ua = @m.xdut.xcore.xota2.xm10p.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
echo "stage2_ua = $&stage2_ua"
let gain2 = v(g2) / v(vdd) gt 0.5
let centred = (abs(cm - 0.9) lt 0.05) and (abs(cm_t - 0.9) lt 0.05) and (abs(cm_h - 0.9) lt 0.05) and (abs(cm_c - 0.9) lt 0.05)
if gain2
  echo "miller: the plain Miller variant has gain 1 only, so no comparison is made at g2 = 1"
end
if centred = 0
  echo "miller: an operating point is off its output common mode, so no figure is taken"
end
if centred & gain2 = 0

  * REJECTION AND VOLTAGE INJECTION
  ac dec 20 10 2g
  let miller_cm = (v(outp) + v(outn)) / 2
  let miller_dm = v(outp) - v(outn)
  wrdata miller_cm.dat miller_cm
  wrdata miller_dm.dat miller_dm
  let vx_t = v(gp_t) - v(gn_t)
  let ix_t = i(vinjp_t) - i(vinjn_t)
  let vx_h = v(gp_h) - v(gn_h)
  let ix_h = i(vinjp_h) - i(vinjn_h)
  wrdata track1.dat vx_t ix_t
  wrdata hold1.dat vx_h ix_h
  let vx_c = (v(outp_c) + v(outn_c)) / 2
  let ix_c = i(vinjp_c) + i(vinjn_c)
  wrdata cmtrack1.dat vx_c ix_c

  * CURRENT INJECTION
  alter vsup acmag=0
  alter @vinjp_t[acmag]=0
  alter @vinjn_t[acmag]=0
  alter @vinjp_h[acmag]=0
  alter @vinjn_h[acmag]=0
  alter @iinjp_t[acmag]=0.5
  alter @iinjn_t[acmag]=-0.5
  alter @iinjp_h[acmag]=0.5
  alter @iinjn_h[acmag]=-0.5
  alter @vinjp_c[acmag]=0
  alter @vinjn_c[acmag]=0
  alter @iinjp_c[acmag]=0.5
  alter @iinjn_c[acmag]=0.5
  ac dec 20 10 2g
  let vx_t = v(gp_t) - v(gn_t)
  let ix_t = i(vinjp_t) - i(vinjn_t)
  let vx_h = v(gp_h) - v(gn_h)
  let ix_h = i(vinjp_h) - i(vinjn_h)
  wrdata track2.dat vx_t ix_t
  wrdata hold2.dat vx_h ix_h
  let vx_c = (v(outp_c) + v(outn_c)) / 2
  let ix_c = i(vinjp_c) + i(vinjn_c)
  wrdata cmtrack2.dat vx_c ix_c
end
.endc

.end
