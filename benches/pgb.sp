libhush pgb: open-loop differential gain over the supply gain to the output CM, against gm1/(2 pi (C1 + Cc))

* Device probes name the schematic's instances, which an extracted core renumbers, so this
* deck runs only with --schematic and carries no row.

.include cells/hush_core.spice
.include benches/lib/driver_open.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 dc {vdd} ac 1
xrefs vcm iref 0 hush_refs

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* DRIVER, DIFFERENTIAL LOOP OPENED FOR AC
* As in the openloop bench, the drive reaches the gates of the conducting pairs only. The CM
* loop stays closed, because it sets the bias.
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xdut vinp vinn outp outn vcm iref en g2 vdd 0 t1p t1n t2p t2n g1p g1n g2p g2n outp outn hush_driver_open
lbreak1p t1p g1p 1g
lbreak1n t1n g1n 1g
lbreak2p t2p g2p 1g
lbreak2n t2n g2n 1g
vdrive drive 0 dc 0 ac 0
edrive1p drive1p 0 drive 0 {0.5*(1-g2)}
edrive1n drive1n 0 drive 0 {-0.5*(1-g2)}
edrive2p drive2p 0 drive 0 {0.5*g2}
edrive2n drive2n 0 drive 0 {-0.5*g2}
cdrive1p drive1p g1p 1
cdrive1n drive1n g1n 1
cdrive2p drive2p g2p 1
cdrive2n drive2n g2n 1
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
op
let cm = (v(outp) + v(outn)) / 2
echo "op_cm_v = $&cm"
if abs(cm - 0.9) < 0.05

  * FORMULA SIDE, O1P
  * C1 is o1p to AC ground: the CS gate's intrinsic cgs and cgb with its source and bulk
  * overlaps, and the drain overlap and junction of the PMOS cascode and the NMOS sink
  * cascode. The CS gate's cgd goes to the output, in parallel with Cc, and is printed apart.
  * The pair on the conducting tap: A at gain 1, B at gain 2.
  let gain2 = v(g2) / v(vdd) gt 0.5
  if gain2
    let gm1 = @m.xdut.xcore.xota1.xm1bp.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gds1 = @m.xdut.xcore.xota1.xm1bn.msky130_fd_pr__nfet_01v8_lvt[gds]
  else
    let gm1 = @m.xdut.xcore.xota1.xm1p.msky130_fd_pr__nfet_01v8_lvt[gm]
    let gds1 = @m.xdut.xcore.xota1.xm1n.msky130_fd_pr__nfet_01v8_lvt[gds]
  end
  let c_gate6 = abs(@m.xdut.xcore.xota2.xm6n.msky130_fd_pr__nfet_01v8[cgs]) + abs(@m.xdut.xcore.xota2.xm6n.msky130_fd_pr__nfet_01v8[cgb]) + @m.xdut.xcore.xota2.xm6n.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xcore.xota2.xm6n.msky130_fd_pr__nfet_01v8[cgbo]
  let c_drain5 = @m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[cgdo] + @m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[capbd]
  let c_drain8 = @m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[cgdo] + @m.xdut.xcore.xota1.xm8p.msky130_fd_pr__nfet_01v8_lvt[capbd]
  let c_gd6 = abs(@m.xdut.xcore.xota2.xm6n.msky130_fd_pr__nfet_01v8[cgd]) + @m.xdut.xcore.xota2.xm6n.msky130_fd_pr__nfet_01v8[cgdo]
  let c1 = c_gate6 + c_drain5 + c_drain8
  let cc = @c.xdut.xcore.xota2.xccn1.c1[capacitance] + @c.xdut.xcore.xota2.xccn2.c1[capacitance] + @c.xdut.xcore.xota2.xccn3.c1[capacitance] + @c.xdut.xcore.xota2.xccn4.c1[capacitance]
  echo "gm1 c1 cc" > pgb_formula.dat
  echo "$&gm1 $&c1 $&cc" >> pgb_formula.dat

  * FOLD
  * The share of the pair's signal current that reaches o1p: the pair cascode's source against
  * the pair's gds, then the PMOS cascode's source against the gds of both tops at the fold.
  let g_cas2 = @m.xdut.xcore.xota1.xm2n.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.xota1.xm2n.msky130_fd_pr__nfet_01v8_lvt[gmbs]
  let g_cas5 = @m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xcore.xota1.xm5p.msky130_fd_pr__pfet_01v8_lvt[gmbs]
  let gds4 = @m.xdut.xcore.xota1.xm4p.msky130_fd_pr__pfet_01v8[gds]
  let g_tops = @m.xdut.xcore.xota1.xm3p.msky130_fd_pr__pfet_01v8[gds] + gds4
  let fold_pair_share = g_cas2 / (g_cas2 + gds1)
  let fold_top_share = g_cas5 / (g_cas5 + g_tops)
  let fold_share = fold_pair_share * fold_top_share
  let gds4_share = gds4 / g_tops
  echo "fold_share = $&fold_share"
  echo "fold_pair_share = $&fold_pair_share"
  echo "fold_top_share = $&fold_top_share"
  echo "gds4_share = $&gds4_share"

  let gm1_ms = gm1 * 1e3
  let c1_ff = c1 * 1e15
  let c_gate6_ff = c_gate6 * 1e15
  let c_drain5_ff = c_drain5 * 1e15
  let c_drain8_ff = c_drain8 * 1e15
  let c_gd6_ff = c_gd6 * 1e15
  let cc_pf = cc * 1e12
  echo "gm1_ms = $&gm1_ms"
  echo "c1_ff = $&c1_ff"
  echo "c_gate6_ff = $&c_gate6_ff"
  echo "c_drain5_ff = $&c_drain5_ff"
  echo "c_drain8_ff = $&c_drain8_ff"
  echo "c_gd6_ff = $&c_gd6_ff"
  echo "cc_pf = $&cc_pf"

  * SUPPLY GAIN
  ac dec 20 10 1g
  let hcm = (v(outp) + v(outn)) / 2
  let hdm = v(outp) - v(outn)

  * The matched schematic puts no supply ripple between the outputs, so the supply gain
  * that counts is the one to the output CM. The largest share of the differential is printed.
  let dd_dm_over_cm = vecmax(mag(hdm) / mag(hcm))
  echo "dd_dm_over_cm = $&dd_dm_over_cm"

  * DIFFERENTIAL GAIN
  alter vsup acmag=0
  alter vdrive acmag=1
  ac dec 20 10 1g
  let adm = v(outp) - v(outn)
  let a2 = db(adm / (v(xdut.o1p) - v(xdut.o1n)))
  meas ac a2_db find a2 at=100
  wrdata pgb_parts.dat ac1.hcm adm
else
  echo "pgb: the operating point is off its output common mode, so no figure is taken"
end
.endc

.end
