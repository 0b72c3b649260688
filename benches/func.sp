libhush func: the whole driver and its sampler at 1 MS/s, gain of the held samples

.include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/clock.spice
.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* INPUT
* 1.2 Vppd at the output at 100 kHz (0.6 Vppd in at gain 2), each side through its 1 kOhm source
vsigp sigp 0 sin({vcm} {0.3/(1+g2)} 100k 0 0 0)
vsign sign 0 sin({vcm} {-0.3/(1+g2)} 100k 0 0 0)
vofsp sigpo sigp dc 0
vofsn signo sign dc 0
rsourcep sigpo vinp 1k
rsourcen signo vinn 1k

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* DRIVER AND SAMPLER
* Track for 200 ns of every 1 us; the switch opens at 200.1 ns into each period.
xdut vinp vinn voutp voutn vcm iref en g2 vdd 0 hush_driver
xclock phi phib vdd 0 hush_clock period=1u track=200n delay=0
xsampler voutp voutn capp capn phi phib vdd 0 hush_sampler

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sigp) v(sign) v(capp) v(capn) v(vdd) i(vsup) v(voutp) v(voutn)

* POLARITY AT DC
* +10 mV across the sources must give +10 mV across the outputs.
op
let base_mv = (v(voutp) - v(voutn)) * 1e3
alter vofsp dc=5m
alter vofsn dc=-5m
op
let dc_step_out_mv = (v(voutp) - v(voutn)) * 1e3 - op1.base_mv
echo "dc_step_out_mv = $&dc_step_out_mv"
alter vofsp dc=0
alter vofsn dc=0

* TRANSIENT
tran 1n 30u 0 2n

* SUPPLY POWER
* averaged over the two fitted periods
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=10u to=30u
let p_mw = pavg * 1e3
echo "p_mw = $&p_mw"

* HELD SAMPLES
let vin = v(sigp) - v(sign)
let vout = v(capp) - v(capn)
wrdata func.dat vin vout
.endc

.end
