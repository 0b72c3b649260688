libhush op: operating point of the driver, saturation margin and current of each device
* Typed out by benches/make_op.py; edit that script, not this deck.

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* MODE PINS
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* DRIVER AND SAMPLER IN TRACK
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xdut vinp vinn outp outn vcm iref en g2 vdd 0 hush_driver
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
save all @m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xmb6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmb6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xmb6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmb9c.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmb9c.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbias.xmb9c.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xmb9.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xbias.xmb9.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xbias.xmb9.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xbias.xmbt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmbt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xmbt.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmbtc.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xbias.xmbtc.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xbias.xmbtc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm0.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm0.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm0b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm0b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm0b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm2p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota2.xm12.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota2.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota2.xm12.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xota2.xm12b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xota2.xm12b.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xota2.xm12b.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xcmfb.xm13r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xcmfb.xm13r.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xcmfb.xm13r.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xcmfb.xm14s.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xcmfb.xm14s.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xcmfb.xm14s.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xcmfb.xm14r.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xcore.xcmfb.xm14r.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xdut.xcore.xcmfb.xm14r.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xcmfb.xm16s.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xcore.xcmfb.xm16s.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xdut.xcore.xcmfb.xm16s.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xien_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xien_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xig2_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xig2_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xst1_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xst1_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xst1_g.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xst2_n.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xst2_p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xst2_g.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsnc.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsic.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsbt.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xsp.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xspc.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmqc.msky130_fd_pr__pfet_01v8[id]
op

* OUTPUT CM AND SUPPLY CURRENT
let cm = (v(outp) + v(outn)) / 2
echo "op_cm_v = $&cm"
let isup_ma = -i(vsup) * 1e3
echo "isup_ma = $&isup_ma"
let line_vbn_v = v(xdut.vbn)
echo "line_vbn_v = $&line_vbn_v"
let line_vbnc_v = v(xdut.vbnc)
echo "line_vbnc_v = $&line_vbnc_v"
let line_ncas_low_v = v(xdut.xbias.ncas_low)
echo "line_ncas_low_v = $&line_ncas_low_v"
let line_ncas_vbp_v = v(xdut.xbias.ncas_vbp)
echo "line_ncas_vbp_v = $&line_ncas_vbp_v"
let line_vbic_v = v(xdut.vbic)
echo "line_vbic_v = $&line_vbic_v"
let line_vbp_v = v(xdut.vbp)
echo "line_vbp_v = $&line_vbp_v"
let line_vbpc_v = v(xdut.vbpc)
echo "line_vbpc_v = $&line_vbpc_v"
let line_vbtail_v = v(xdut.xbias.vbtail)
echo "line_vbtail_v = $&line_vbtail_v"
let line_vbt1_v = v(xdut.vbt1)
echo "line_vbt1_v = $&line_vbt1_v"
let line_vbt2_v = v(xdut.vbt2)
echo "line_vbt2_v = $&line_vbt2_v"
let line_fp_v = v(xdut.xcore.xota1.fp)
echo "line_fp_v = $&line_fp_v"
let line_o1p_v = v(xdut.o1p)
echo "line_o1p_v = $&line_o1p_v"
* VDS - VDSAT AND DRAIN CURRENT
* Each pair's devices count only in the mode in which the pair conducts.
let gain2 = v(g2) / v(vdd) gt 0.5
let worst_margin_mv = 1e6
set worst_device = none
let margin_mb2c_mv = (abs(@m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_mb2c_mv = $&margin_mb2c_mv"
let id_mb2c_ua = abs(@m.xdut.xbias.xmb2c.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_mb2c_ua = $&id_mb2c_ua"
if margin_mb2c_mv < worst_margin_mv
  let worst_margin_mv = margin_mb2c_mv
  set worst_device = mb2c
end
let margin_mb2_mv = (abs(@m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_mb2_mv = $&margin_mb2_mv"
let id_mb2_ua = abs(@m.xdut.xbias.xmb2.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_mb2_ua = $&id_mb2_ua"
if margin_mb2_mv < worst_margin_mv
  let worst_margin_mv = margin_mb2_mv
  set worst_device = mb2
end
let margin_mb6_mv = (abs(@m.xdut.xbias.xmb6.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmb6.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_mb6_mv = $&margin_mb6_mv"
let id_mb6_ua = abs(@m.xdut.xbias.xmb6.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "id_mb6_ua = $&id_mb6_ua"
if margin_mb6_mv < worst_margin_mv
  let worst_margin_mv = margin_mb6_mv
  set worst_device = mb6
end
let margin_mb9c_mv = (abs(@m.xdut.xbias.xmb9c.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmb9c.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_mb9c_mv = $&margin_mb9c_mv"
let id_mb9c_ua = abs(@m.xdut.xbias.xmb9c.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_mb9c_ua = $&id_mb9c_ua"
if margin_mb9c_mv < worst_margin_mv
  let worst_margin_mv = margin_mb9c_mv
  set worst_device = mb9c
end
let margin_mb9_mv = (abs(@m.xdut.xbias.xmb9.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmb9.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_mb9_mv = $&margin_mb9_mv"
let id_mb9_ua = abs(@m.xdut.xbias.xmb9.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_mb9_ua = $&id_mb9_ua"
if margin_mb9_mv < worst_margin_mv
  let worst_margin_mv = margin_mb9_mv
  set worst_device = mb9
end
let margin_mbt_mv = (abs(@m.xdut.xbias.xmbt.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmbt.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_mbt_mv = $&margin_mbt_mv"
let id_mbt_ua = abs(@m.xdut.xbias.xmbt.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "id_mbt_ua = $&id_mbt_ua"
if margin_mbt_mv < worst_margin_mv
  let worst_margin_mv = margin_mbt_mv
  set worst_device = mbt
end
let margin_mbtc_mv = (abs(@m.xdut.xbias.xmbtc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xmbtc.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_mbtc_mv = $&margin_mbtc_mv"
let id_mbtc_ua = abs(@m.xdut.xbias.xmbtc.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "id_mbtc_ua = $&id_mbtc_ua"
if margin_mbtc_mv < worst_margin_mv
  let worst_margin_mv = margin_mbtc_mv
  set worst_device = mbtc
end
if gain2 = 0
  let margin_m0_mv = (abs(@m.xdut.xcore.xota1.xm0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm0.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m0_mv = $&margin_m0_mv"
  let id_m0_ua = abs(@m.xdut.xcore.xota1.xm0.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m0_ua = $&id_m0_ua"
  if margin_m0_mv < worst_margin_mv
    let worst_margin_mv = margin_m0_mv
    set worst_device = m0
  end
end
if gain2 = 0
  let margin_m1p_mv = (abs(@m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m1p_mv = $&margin_m1p_mv"
  let id_m1p_ua = abs(@m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m1p_ua = $&id_m1p_ua"
  if margin_m1p_mv < worst_margin_mv
    let worst_margin_mv = margin_m1p_mv
    set worst_device = m1p
  end
end
if gain2 = 1
  let margin_m0b_mv = (abs(@m.xdut.xcore.xota1.xm0b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm0b.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m0b_mv = $&margin_m0b_mv"
  let id_m0b_ua = abs(@m.xdut.xcore.xota1.xm0b.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m0b_ua = $&id_m0b_ua"
  if margin_m0b_mv < worst_margin_mv
    let worst_margin_mv = margin_m0b_mv
    set worst_device = m0b
  end
end
if gain2 = 1
  let margin_m1bp_mv = (abs(@m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m1bp_mv = $&margin_m1bp_mv"
  let id_m1bp_ua = abs(@m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m1bp_ua = $&id_m1bp_ua"
  if margin_m1bp_mv < worst_margin_mv
    let worst_margin_mv = margin_m1bp_mv
    set worst_device = m1bp
  end
end
let margin_m2p_mv = (abs(@m.xdut.xcore.xota1.xm2p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm2p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m2p_mv = $&margin_m2p_mv"
let id_m2p_ua = abs(@m.xdut.xcore.xota1.xm2p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_m2p_ua = $&id_m2p_ua"
if margin_m2p_mv < worst_margin_mv
  let worst_margin_mv = margin_m2p_mv
  set worst_device = m2p
end
let margin_m3p_mv = (abs(@m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m3p_mv = $&margin_m3p_mv"
let id_m3p_ua = abs(@m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "id_m3p_ua = $&id_m3p_ua"
if margin_m3p_mv < worst_margin_mv
  let worst_margin_mv = margin_m3p_mv
  set worst_device = m3p
end
let margin_m4p_mv = (abs(@m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m4p_mv = $&margin_m4p_mv"
let id_m4p_ua = abs(@m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "id_m4p_ua = $&id_m4p_ua"
if margin_m4p_mv < worst_margin_mv
  let worst_margin_mv = margin_m4p_mv
  set worst_device = m4p
end
let margin_m5p_mv = (abs(@m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m5p_mv = $&margin_m5p_mv"
let id_m5p_ua = abs(@m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "id_m5p_ua = $&id_m5p_ua"
if margin_m5p_mv < worst_margin_mv
  let worst_margin_mv = margin_m5p_mv
  set worst_device = m5p
end
let margin_m8p_mv = (abs(@m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m8p_mv = $&margin_m8p_mv"
let id_m8p_ua = abs(@m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_m8p_ua = $&id_m8p_ua"
if margin_m8p_mv < worst_margin_mv
  let worst_margin_mv = margin_m8p_mv
  set worst_device = m8p
end
let margin_m9p_mv = (abs(@m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m9p_mv = $&margin_m9p_mv"
let id_m9p_ua = abs(@m.xdut.xcore.xota1.xm9p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_m9p_ua = $&id_m9p_ua"
if margin_m9p_mv < worst_margin_mv
  let worst_margin_mv = margin_m9p_mv
  set worst_device = m9p
end
let margin_m6p_mv = (abs(@m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
echo "margin_m6p_mv = $&margin_m6p_mv"
let id_m6p_ua = abs(@m.xdut.xcore.xota2.xm6p.msky130_fd_pr__nfet_01v8[id]) * 1e6
echo "id_m6p_ua = $&id_m6p_ua"
if margin_m6p_mv < worst_margin_mv
  let worst_margin_mv = margin_m6p_mv
  set worst_device = m6p
end
let margin_m10p_mv = (abs(@m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m10p_mv = $&margin_m10p_mv"
let id_m10p_ua = abs(@m.xdut.xcore.xota2.xm10p.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "id_m10p_ua = $&id_m10p_ua"
if margin_m10p_mv < worst_margin_mv
  let worst_margin_mv = margin_m10p_mv
  set worst_device = m10p
end
if gain2 = 0
  let margin_m11p_mv = (abs(@m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m11p_mv = $&margin_m11p_mv"
  let id_m11p_ua = abs(@m.xdut.xcore.xota2.xm11p.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m11p_ua = $&id_m11p_ua"
  if margin_m11p_mv < worst_margin_mv
    let worst_margin_mv = margin_m11p_mv
    set worst_device = m11p
  end
end
if gain2 = 0
  let margin_m12_mv = (abs(@m.xdut.xcore.xota2.xm12.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota2.xm12.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m12_mv = $&margin_m12_mv"
  let id_m12_ua = abs(@m.xdut.xcore.xota2.xm12.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m12_ua = $&id_m12_ua"
  if margin_m12_mv < worst_margin_mv
    let worst_margin_mv = margin_m12_mv
    set worst_device = m12
  end
end
if gain2 = 1
  let margin_m11bp_mv = (abs(@m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m11bp_mv = $&margin_m11bp_mv"
  let id_m11bp_ua = abs(@m.xdut.xcore.xota2.xm11bp.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m11bp_ua = $&id_m11bp_ua"
  if margin_m11bp_mv < worst_margin_mv
    let worst_margin_mv = margin_m11bp_mv
    set worst_device = m11bp
  end
end
if gain2 = 1
  let margin_m12b_mv = (abs(@m.xdut.xcore.xota2.xm12b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xota2.xm12b.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
  echo "margin_m12b_mv = $&margin_m12b_mv"
  let id_m12b_ua = abs(@m.xdut.xcore.xota2.xm12b.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
  echo "id_m12b_ua = $&id_m12b_ua"
  if margin_m12b_mv < worst_margin_mv
    let worst_margin_mv = margin_m12b_mv
    set worst_device = m12b
  end
end
let margin_m13s_mv = (abs(@m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m13s_mv = $&margin_m13s_mv"
let id_m13s_ua = abs(@m.xdut.xcore.xcmfb.xm13s.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_m13s_ua = $&id_m13s_ua"
if margin_m13s_mv < worst_margin_mv
  let worst_margin_mv = margin_m13s_mv
  set worst_device = m13s
end
let margin_m13r_mv = (abs(@m.xdut.xcore.xcmfb.xm13r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcmfb.xm13r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m13r_mv = $&margin_m13r_mv"
let id_m13r_ua = abs(@m.xdut.xcore.xcmfb.xm13r.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_m13r_ua = $&id_m13r_ua"
if margin_m13r_mv < worst_margin_mv
  let worst_margin_mv = margin_m13r_mv
  set worst_device = m13r
end
let margin_m14s_mv = (abs(@m.xdut.xcore.xcmfb.xm14s.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcmfb.xm14s.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m14s_mv = $&margin_m14s_mv"
let id_m14s_ua = abs(@m.xdut.xcore.xcmfb.xm14s.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_m14s_ua = $&id_m14s_ua"
if margin_m14s_mv < worst_margin_mv
  let worst_margin_mv = margin_m14s_mv
  set worst_device = m14s
end
let margin_m14r_mv = (abs(@m.xdut.xcore.xcmfb.xm14r.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcmfb.xm14r.msky130_fd_pr__nfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m14r_mv = $&margin_m14r_mv"
let id_m14r_ua = abs(@m.xdut.xcore.xcmfb.xm14r.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e6
echo "id_m14r_ua = $&id_m14r_ua"
if margin_m14r_mv < worst_margin_mv
  let worst_margin_mv = margin_m14r_mv
  set worst_device = m14r
end
let margin_m15s_mv = (abs(@m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
echo "margin_m15s_mv = $&margin_m15s_mv"
let id_m15s_ua = abs(@m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "id_m15s_ua = $&id_m15s_ua"
if margin_m15s_mv < worst_margin_mv
  let worst_margin_mv = margin_m15s_mv
  set worst_device = m15s
end
let margin_m16s_mv = (abs(@m.xdut.xcore.xcmfb.xm16s.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xcmfb.xm16s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "margin_m16s_mv = $&margin_m16s_mv"
let id_m16s_ua = abs(@m.xdut.xcore.xcmfb.xm16s.msky130_fd_pr__pfet_01v8_lvt[id]) * 1e6
echo "id_m16s_ua = $&id_m16s_ua"
if margin_m16s_mv < worst_margin_mv
  let worst_margin_mv = margin_m16s_mv
  set worst_device = m16s
end
let sense_stack_room_mv = (abs(@m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xdut.xcore.xcmfb.xm15s.msky130_fd_pr__pfet_01v8[vdsat]) - abs(@m.xdut.xcore.xcmfb.xm16s.msky130_fd_pr__pfet_01v8_lvt[vdsat])) * 1e3
echo "sense_stack_room_mv = $&sense_stack_room_mv"
echo "worst_margin_mv = $&worst_margin_mv"
echo "worst margin at $worst_device"

* SWITCHES
let switch_ien_n_on = v(en) / v(vdd) gt 0.5
echo "switch_ien_n_on = $&switch_ien_n_on"
let switch_ien_n_na = abs(@m.xdut.xbias.xien_n.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_ien_n_na = $&switch_ien_n_na"
let switch_ien_p_on = v(en) / v(vdd) lt 0.5
echo "switch_ien_p_on = $&switch_ien_p_on"
let switch_ien_p_na = abs(@m.xdut.xbias.xien_p.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "switch_ien_p_na = $&switch_ien_p_na"
let switch_ig2_n_on = v(g2) / v(vdd) gt 0.5
echo "switch_ig2_n_on = $&switch_ig2_n_on"
let switch_ig2_n_na = abs(@m.xdut.xbias.xig2_n.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_ig2_n_na = $&switch_ig2_n_na"
let switch_ig2_p_on = v(g2) / v(vdd) lt 0.5
echo "switch_ig2_p_on = $&switch_ig2_p_on"
let switch_ig2_p_na = abs(@m.xdut.xbias.xig2_p.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "switch_ig2_p_na = $&switch_ig2_p_na"
let switch_st1_n_on = v(xdut.xbias.g2b) / v(vdd) gt 0.5
echo "switch_st1_n_on = $&switch_st1_n_on"
let switch_st1_n_na = abs(@m.xdut.xbias.xst1_n.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_st1_n_na = $&switch_st1_n_na"
let switch_st1_p_on = v(g2) / v(vdd) lt 0.5
echo "switch_st1_p_on = $&switch_st1_p_on"
let switch_st1_p_na = abs(@m.xdut.xbias.xst1_p.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "switch_st1_p_na = $&switch_st1_p_na"
let switch_st1_g_on = v(g2) / v(vdd) gt 0.5
echo "switch_st1_g_on = $&switch_st1_g_on"
let switch_st1_g_na = abs(@m.xdut.xbias.xst1_g.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_st1_g_na = $&switch_st1_g_na"
let switch_st2_n_on = v(g2) / v(vdd) gt 0.5
echo "switch_st2_n_on = $&switch_st2_n_on"
let switch_st2_n_na = abs(@m.xdut.xbias.xst2_n.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_st2_n_na = $&switch_st2_n_na"
let switch_st2_p_on = v(xdut.xbias.g2b) / v(vdd) lt 0.5
echo "switch_st2_p_on = $&switch_st2_p_on"
let switch_st2_p_na = abs(@m.xdut.xbias.xst2_p.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "switch_st2_p_na = $&switch_st2_p_na"
let switch_st2_g_on = v(xdut.xbias.g2b) / v(vdd) gt 0.5
echo "switch_st2_g_on = $&switch_st2_g_on"
let switch_st2_g_na = abs(@m.xdut.xbias.xst2_g.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_st2_g_na = $&switch_st2_g_na"
let switch_sn_on = v(xdut.pd) / v(vdd) gt 0.5
echo "switch_sn_on = $&switch_sn_on"
let switch_sn_na = abs(@m.xdut.xbias.xsn.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_sn_na = $&switch_sn_na"
let switch_snc_on = v(xdut.pd) / v(vdd) gt 0.5
echo "switch_snc_on = $&switch_snc_on"
let switch_snc_na = abs(@m.xdut.xbias.xsnc.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_snc_na = $&switch_snc_na"
let switch_sic_on = v(xdut.pd) / v(vdd) gt 0.5
echo "switch_sic_on = $&switch_sic_on"
let switch_sic_na = abs(@m.xdut.xbias.xsic.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_sic_na = $&switch_sic_na"
let switch_sbt_on = v(xdut.pd) / v(vdd) gt 0.5
echo "switch_sbt_on = $&switch_sbt_on"
let switch_sbt_na = abs(@m.xdut.xbias.xsbt.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_sbt_na = $&switch_sbt_na"
let switch_sp_on = v(en) / v(vdd) lt 0.5
echo "switch_sp_on = $&switch_sp_on"
let switch_sp_na = abs(@m.xdut.xbias.xsp.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "switch_sp_na = $&switch_sp_na"
let switch_spc_on = v(en) / v(vdd) lt 0.5
echo "switch_spc_on = $&switch_spc_on"
let switch_spc_na = abs(@m.xdut.xbias.xspc.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "switch_spc_na = $&switch_spc_na"
let switch_mqp_on = v(xdut.pd) / v(vdd) gt 0.5
echo "switch_mqp_on = $&switch_mqp_on"
let switch_mqp_na = abs(@m.xdut.xcore.xmqp.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_mqp_na = $&switch_mqp_na"
let switch_mqn_on = v(xdut.pd) / v(vdd) gt 0.5
echo "switch_mqn_on = $&switch_mqn_on"
let switch_mqn_na = abs(@m.xdut.xcore.xmqn.msky130_fd_pr__nfet_01v8[id]) * 1e9
echo "switch_mqn_na = $&switch_mqn_na"
let switch_mqc_on = v(en) / v(vdd) lt 0.5
echo "switch_mqc_on = $&switch_mqc_on"
let switch_mqc_na = abs(@m.xdut.xcore.xmqc.msky130_fd_pr__pfet_01v8[id]) * 1e9
echo "switch_mqc_na = $&switch_mqc_na"
.endc

.end
