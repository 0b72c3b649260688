libhush model block: open-loop differential gain of the loaded core, and the feedback network's resistors

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/driver_open.spice
.include @ROOT@/benches/lib/sampler.spice
.include @ROOT@/benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* MODE PINS
* Static CMOS levels from the supply, behind the same 50 Ohm as the clocks
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {@G2@} * v(vdd)
rg2 g2src g2 50

* DRIVER, LOOP OPENED FOR AC AT THE PAIR GATES
* as the openloop bench: 1 GH keeps the DC feedback from each tap to its gates, the drive
* reaches the gates of the conducting pairs only, and the outputs carry the feedback network
* and the sampler in track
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
edrive1p drive1p 0 drive 0 {0.5*(1-@G2@)}
edrive1n drive1n 0 drive 0 {-0.5*(1-@G2@)}
edrive2p drive2p 0 drive 0 {0.5*@G2@}
edrive2n drive2n 0 drive 0 {-0.5*@G2@}
cdrive1p drive1p g1p 1
cdrive1n drive1n g1n 1
cdrive2p drive2p g2p 1
cdrive2n drive2n g2n 1
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

* FEEDBACK NETWORK ALONE
* 100 mV across one segment of the P string at a time, every other pin at vcm
xra rapad ranpad rat1p rat1n rat2p rat2n raoutp raoutn 0 hush_fbnet
vrapad rapad 0 {vcm + 0.1}
vranpad ranpad 0 {vcm}
vrat1p rat1p 0 {vcm}
vrat1n rat1n 0 {vcm}
vrat2p rat2p 0 {vcm}
vrat2n rat2n 0 {vcm}
vraoutp raoutp 0 {vcm}
vraoutn raoutn 0 {vcm}
xrb rbpad rbnpad rbt1p rbt1n rbt2p rbt2n rboutp rboutn 0 hush_fbnet
vrbpad rbpad 0 {vcm + 0.1}
vrbnpad rbnpad 0 {vcm}
vrbt1p rbt1p 0 {vcm}
vrbt1n rbt1n 0 {vcm}
vrbt2p rbt2p 0 {vcm + 0.1}
vrbt2n rbt2n 0 {vcm}
vrboutp rboutp 0 {vcm}
vrboutn rboutn 0 {vcm}
xrf rfpad rfnpad rft1p rft1n rft2p rft2n rfoutp rfoutn 0 hush_fbnet
vrfpad rfpad 0 {vcm + 0.1}
vrfnpad rfnpad 0 {vcm}
vrft1p rft1p 0 {vcm + 0.1}
vrft1n rft1n 0 {vcm}
vrft2p rft2p 0 {vcm + 0.1}
vrft2n rft2n 0 {vcm}
vrfoutp rfoutp 0 {vcm}
vrfoutn rfoutn 0 {vcm}

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = (v(outp) + v(outn)) / 2
let g2_pin = v(g2) / v(vdd)
let ra = -0.1 / i(vrapad)
let rb = 0.1 / i(vrbt1p)
let rf = 0.1 / i(vrfoutn)
print cm g2_pin ra rb rf

ac dec 20 10 1g
let a = v(outp) - v(outn)
wrdata openloop_ac.dat a
echo "model block done"
.endc

.end
