libhush devices: device-level figures of the schematic driver (cmc pole, pair and tap capacitance, clamps, switch leakage, noise by device)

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

  * CONDUCTING PAIRS
  * Pair A and gmf pair A on tap t1 at gain 1, pair B and gmf pair B on tap t2 at gain 2
  let gain2 = v(g2) / v(vdd) gt 0.5
  if gain2
    let pair_cgg = @m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[cgg]
  else
    let pair_cgg = @m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[cgg]
  end

  * CMC POLE
  * the diode's gm over the gate capacitance of the diode and both shares
  let cmc_diode_gm_ms = @m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[gm] * 1e3
  let cmc_cap_ff = (@m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[cgg] + @m.xdut.xcore.xota1.xm4n.msky130_fd_pr__pfet_01v8[cgg]) * 1e15
  let cmc_pole_mhz = cmc_diode_gm_ms * 1e-3 / (2 * pi * cmc_cap_ff * 1e-15) / 1e6
  echo "cmc_diode_gm_ms = $&cmc_diode_gm_ms"
  echo "cmc_cap_ff = $&cmc_cap_ff"
  echo "cmc_pole_mhz = $&cmc_pole_mhz"

  * INPUT PAIR
  let pair_cgg_ff = pair_cgg * 1e15
  echo "pair_cgg_ff = $&pair_cgg_ff"

  * SUMMING NODE AT EACH TAP
  * Gates of the input pair and the gmf pair on the tap, whether they conduct or not. The
  * wiring and the resistors' own parasitics are left out, because this bench runs on the
  * schematic.
  let c_t1_ff = (@m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt[cgg]) * 1e15
  let c_t2_ff = (@m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[cgg] + @m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt[cgg]) * 1e15
  echo "c_t1_ff = $&c_t1_ff"
  echo "c_t2_ff = $&c_t2_ff"

  * CLAMPS ON O1 AND CMC
  * Drain junction of each clamp, and with its drain overlap
  let clamp_o1_cj_ff = @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[capbd] * 1e15
  let clamp_o1_ff = clamp_o1_cj_ff + @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[cgdo] * 1e15
  let clamp_cmc_cj_ff = @m.xdut.xcore.xmqc.msky130_fd_pr__pfet_01v8[capbd] * 1e15
  let clamp_cmc_ff = clamp_cmc_cj_ff + @m.xdut.xcore.xmqc.msky130_fd_pr__pfet_01v8[cgdo] * 1e15
  echo "clamp_o1_cj_ff = $&clamp_o1_cj_ff"
  echo "clamp_o1_ff = $&clamp_o1_ff"
  echo "clamp_cmc_cj_ff = $&clamp_cmc_cj_ff"
  echo "clamp_cmc_ff = $&clamp_cmc_ff"

  * SWITCH LEAKAGE ON THE LINES
  * Channel current of each switch that is off in this mode, plus the junction current on its
  * line side, in nA. The tail-line gates that are on carry no DC current.
  let sn = abs(@m.xdut.xbias.xsn.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xsn.msky130_fd_pr__nfet_01v8[ibd])
  let snc = abs(@m.xdut.xbias.xsnc.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xsnc.msky130_fd_pr__nfet_01v8[ibd])
  let sic = abs(@m.xdut.xbias.xsic.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xsic.msky130_fd_pr__nfet_01v8[ibd])
  let sp = abs(@m.xdut.xbias.xsp.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xsp.msky130_fd_pr__pfet_01v8[ibd])
  let spc = abs(@m.xdut.xbias.xspc.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xspc.msky130_fd_pr__pfet_01v8[ibd])
  let sbt = abs(@m.xdut.xbias.xsbt.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xsbt.msky130_fd_pr__nfet_01v8[ibd])
  let gate1_tail = abs(@m.xdut.xbias.xst1_n.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xst1_n.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xbias.xst1_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xst1_p.msky130_fd_pr__pfet_01v8[ibd])
  let gate1_vbt = abs(@m.xdut.xbias.xst1_n.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xst1_n.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xdut.xbias.xst1_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xst1_p.msky130_fd_pr__pfet_01v8[ibs])
  let gate2_tail = abs(@m.xdut.xbias.xst2_n.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xst2_n.msky130_fd_pr__nfet_01v8[ibd]) + abs(@m.xdut.xbias.xst2_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xst2_p.msky130_fd_pr__pfet_01v8[ibd])
  let gate2_vbt = abs(@m.xdut.xbias.xst2_n.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xst2_n.msky130_fd_pr__nfet_01v8[ibs]) + abs(@m.xdut.xbias.xst2_p.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xbias.xst2_p.msky130_fd_pr__pfet_01v8[ibs])
  let hold1 = abs(@m.xdut.xbias.xst1_g.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xst1_g.msky130_fd_pr__nfet_01v8[ibd])
  let hold2 = abs(@m.xdut.xbias.xst2_g.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xbias.xst2_g.msky130_fd_pr__nfet_01v8[ibd])
  let leak_vbn_na = sn * 1e9
  if gain2
    let leak_vbtail_na = (sbt + gate1_tail) * 1e9
    let leak_vbt1_na = gate1_vbt * 1e9
    let leak_vbt2_na = hold2 * 1e9
  else
    let leak_vbtail_na = (sbt + gate2_tail) * 1e9
    let leak_vbt1_na = hold1 * 1e9
    let leak_vbt2_na = gate2_vbt * 1e9
  end
  let leak_vbnc_na = snc * 1e9
  let leak_vbic_na = sic * 1e9
  let leak_vbp_na = sp * 1e9
  let leak_vbpc_na = spc * 1e9
  echo "leak_vbn_na = $&leak_vbn_na"
  echo "leak_vbnc_na = $&leak_vbnc_na"
  echo "leak_vbic_na = $&leak_vbic_na"
  echo "leak_vbp_na = $&leak_vbp_na"
  echo "leak_vbpc_na = $&leak_vbpc_na"
  echo "leak_vbtail_na = $&leak_vbtail_na"
  echo "leak_vbt1_na = $&leak_vbt1_na"
  echo "leak_vbt2_na = $&leak_vbt2_na"

  * NOISE BY DEVICE AT 100 KHZ
  * One device of each matched pair and one resistor unit of each kind, referred to the input
  * by the sweep's own gain, in nV/rtHz. The input pair and the gmf pair are the conducting ones.
  noise v(outp, outn) vdiff lin 1 100k 100k 1
  setplot noise1
  let refer = inoise_spectrum / onoise_spectrum * 1e9
  let vn_total_nv = inoise_spectrum * 1e9
  if op1.gain2
    let vn_m1p_nv = onoise.m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt * refer
    let vn_m11p_nv = onoise.m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt * refer
  else
    let vn_m1p_nv = onoise.m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt * refer
    let vn_m11p_nv = onoise.m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt * refer
  end
  let vn_m9p_nv = onoise.m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m4p_nv = onoise.m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8 * refer
  let vn_m3p_nv = onoise.m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8 * refer
  let vn_m5p_nv = onoise.m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt * refer
  let vn_m8p_nv = onoise.m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m6p_nv = onoise.m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8 * refer
  let vn_m10p_nv = onoise.m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8 * refer
  let vn_m13s_nv = onoise.m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt * refer
  let vn_m15s_nv = onoise.m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8 * refer
  let vn_rap_nv = onoise_r.xdut.xfb.xrap.rbody * refer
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
  echo "vn_rap_nv = $&vn_rap_nv"
  echo "vn_rfp1_nv = $&vn_rfp1_nv"
else
  echo "devices: the operating point is off its output common mode, so no figure is taken"
end
.endc

.end
