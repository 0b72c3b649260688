libhush noise: input-referred noise of the driver, source resistors noiseless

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
* One source drives both sides in antiphase, so .noise refers the output noise to vinp - vinn.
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
  * SPECTRUM
  * ten points a decade from 1 kHz, so 100 kHz is point 20 and 1 MHz point 30
  noise v(outp, outn) vdiff dec 10 1k 100meg
  setplot noise1
  let f100k = frequency[20]
  let f1m = frequency[30]
  if abs(f100k / 100k - 1) < 1e-6 & abs(f1m / 1meg - 1) < 1e-6
    let n100k = inoise_spectrum[20] * 1e9
    echo "vn_nv = $&n100k"
    let n1m = inoise_spectrum[30] * 1e9
    echo "vn_1mhz_nv = $&n1m"
    set wr_singlescale
    set wr_vecnames
    wrdata noise.dat inoise_spectrum onoise_spectrum
  else
    echo "noise: the sweep's points are not at 100 kHz and 1 MHz"
  end
else
  echo "noise: the operating point is off its output common mode, so no noise is taken"
end
.endc

.end
