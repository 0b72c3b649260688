libhush g2toggle: re-settling of the differential output after g2 changes while the driver runs

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* INPUT
* +0.3 V differential, so the output steps between 0.3 V and 0.6 V
vsigp sigp 0 {vcm+0.15}
vsign sign 0 {vcm-0.15}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* MODE PINS
* en as in every bench. g2 has its own PWL instead of the corner's level: low to high at 2 us
* and back at 7 us, with 200 ps edges scaled by the supply, behind 50 Ohm.
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
vg2shape g2shape 0 pwl(0 0 2u 0 2.0002u 1 7u 1 7.0002u 0)
bg2 g2src 0 v = v(vdd) * v(g2shape)
rg2 g2src g2 50

* DRIVER AND SAMPLER
* The gates sit on the rails through the clock's 50 Ohm, so the switch stays in track.
xdut vinp vinn voutp voutn vcm iref en g2 vdd 0 hush_driver
rphi vdd phi 50
rphib phib 0 50
xsampler voutp voutn capp capn phi phib vdd 0 hush_sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(voutp) v(voutn)
tran 1n 12u 0 2n

* OUTPUT BEFORE THE FIRST EDGE
* No record unless the driver sits at its operating point before g2 moves.
let cm = (v(voutp) + v(voutn)) / 2
let dm = v(voutp) - v(voutn)
meas tran cm_start_v find cm at=1.9u
meas tran dm_start_v find dm at=1.9u
if abs(cm_start_v - 0.9) < 0.05
  wrdata g2toggle.dat dm cm
else
  echo "g2toggle: the output CM is off its operating point before the first edge, so no record is written"
end
.endc

.end
