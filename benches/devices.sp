libhush devices: device-level figures of the schematic core (cmc pole, pair capacitance, noise by device)

* Device probes name the schematic's instances, which an extracted core renumbers, so this
* deck runs only with --schematic and carries no row.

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

* DIFFERENTIAL INPUT
vcmin cmin 0 {vcm}
vdiff diff 0 dc 0 ac 1
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsourcep sigp vinp 1k noisy=0
rsourcen sign vinn 1k noisy=0

* DRIVER AND SAMPLER IN TRACK
xdut vinp vinn outp outn vcm iref en g2 vdd 0 hush_driver
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1

* OPERATING POINT
op
let cm = (v(outp) + v(outn)) / 2
echo "op_cm_v = $&cm"
if abs(cm - 0.9) < 0.05

  * CMC POLE
  * the diode's gm over the gate capacitance of the diode and both shares
  let cmc_diode_gm_ms = @m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8_lvt[gm] * 1e3
  let cmc_cap_ff = (@m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8_lvt[cgg] + @m.xdut.xcore.xota1.xm4n.msky130_fd_pr__pfet_01v8_lvt[cgg]) * 1e15
  let cmc_pole_mhz = cmc_diode_gm_ms * 1e-3 / (2 * pi * cmc_cap_ff * 1e-15) / 1e6
  echo "cmc_diode_gm_ms = $&cmc_diode_gm_ms"
  echo "cmc_cap_ff = $&cmc_cap_ff"
  echo "cmc_pole_mhz = $&cmc_pole_mhz"

  * INPUT PAIR
  let pair_cgg_ff = @m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15
  echo "pair_cgg_ff = $&pair_cgg_ff"

  * NOISE BY DEVICE AT 100 KHZ
  * One device of each matched pair and one resistor unit of each kind, referred to the input
  * by the sweep's own gain, in nV/rtHz.
  noise v(outp, outn) vdiff lin 1 100k 100k 1
  setplot noise1
  let refer = inoise_spectrum / onoise_spectrum * 1e9
  let vn_total_nv = inoise_spectrum * 1e9
  let vn_m1p_nv = onoise.m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m9p_nv = onoise.m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m4p_nv = onoise.m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8_lvt * refer
  let vn_m3p_nv = onoise.m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8 * refer
  let vn_m5p_nv = onoise.m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt * refer
  let vn_m8p_nv = onoise.m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m6p_nv = onoise.m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8 * refer
  let vn_m10p_nv = onoise.m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8 * refer
  let vn_m11p_nv = onoise.m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m13s_nv = onoise.m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m15s_nv = onoise.m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8_lvt * refer
  let vn_rinp_nv = onoise_r.xdut.xfb.xrinp.rbody * refer
  let vn_rfp1_nv = onoise_r.xdut.xfb.xrfp1.rbody * refer
  echo "vn_total_nv = $&vn_total_nv"
  echo "vn_m1p_nv = $&vn_m1p_nv"
  echo "vn_m9p_nv = $&vn_m9p_nv"
  echo "vn_m4p_nv = $&vn_m4p_nv"
  echo "vn_m3p_nv = $&vn_m3p_nv"
  echo "vn_m5p_nv = $&vn_m5p_nv"
  echo "vn_m8p_nv = $&vn_m8p_nv"
  echo "vn_m6p_nv = $&vn_m6p_nv"
  echo "vn_m10p_nv = $&vn_m10p_nv"
  echo "vn_m11p_nv = $&vn_m11p_nv"
  echo "vn_m13s_nv = $&vn_m13s_nv"
  echo "vn_m15s_nv = $&vn_m15s_nv"
  echo "vn_rinp_nv = $&vn_rinp_nv"
  echo "vn_rfp1_nv = $&vn_rfp1_nv"
else
  echo "devices: the operating point is off its output common mode, so no figure is taken"
end
.endc

.end
