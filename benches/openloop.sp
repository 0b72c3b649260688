libhush openloop: open-loop differential gain, loop opened at the pair gates for AC only

.include cells/hush_core.spice
.include benches/lib/driver_open.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* DRIVER, LOOP OPENED FOR AC
* 1 GH keeps the DC feedback from the summing node to each gate and blocks it above 1 Hz.
* The outputs still carry the feedback network and the sampler in track.
vsigp sigp 0 {vcm}
vsign sign 0 {vcm}
rsourcep sigp vinp 1k
rsourcen sign vinn 1k
xdut vinp vinn outp outn vcm iref vdd 0 vgp vgn gp gn outp outn hush_driver_open
lbreakp vgp gp 1g
lbreakn vgn gn 1g
vdrive drive 0 dc 0 ac 1
edrivep drivep 0 drive 0 0.5
edriven driven 0 drive 0 -0.5
cdrivep drivep gp 1
cdriven driven gn 1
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
