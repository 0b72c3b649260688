libhush openloop: open-loop differential gain, loop opened at the pair gates for AC only

.include cells/hush_core.spice
.include benches/lib/driver_open.spice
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

* DRIVER, LOOP OPENED FOR AC
* 1 GH keeps the DC feedback from each tap to its gates and blocks it above 1 Hz. The drive
* reaches the gates of the conducting pairs only.
* The outputs still carry the feedback network and the sampler in track.
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xdut vinp vinn outp outn vcm iref en g2 vdd 0 t1p t1n t2p t2n g1p g1n g2p g2n outp outn hush_driver_open
lbreak1p t1p g1p 1g
lbreak1n t1n g1n 1g
lbreak2p t2p g2p 1g
lbreak2n t2n g2n 1g
vdrive drive 0 dc 0 ac 1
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

* OPERATING POINT
op
let cm = (v(outp) + v(outn)) / 2
echo "op_cm_v = $&cm"

if abs(cm - 0.9) < 0.05
  ac dec 20 10 2g
  let a = db(v(outp) - v(outn))
  let a1 = db(v(xdut.o1p) - v(xdut.o1n))
  let a2 = a - a1
  meas ac gain_db find a at=100
  meas ac a1_db find a1 at=100
  meas ac a2_db find a2 at=100
  meas ac ugf_hz when a=0 fall=1
  let ugf_mhz = ugf_hz / 1e6
  echo "ugf_mhz = $&ugf_mhz"
  set wr_singlescale
  set wr_vecnames
  let vod = v(outp) - v(outn)
  wrdata openloop.dat vod
else
  echo "openloop: the operating point is off its output common mode, so no gain is taken"
end
.endc

.end
