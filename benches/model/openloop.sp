libhush model block: open-loop differential gain of the loaded core, and the feedback network's resistors

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/driver_open.spice
.include @ROOT@/benches/lib/sampler.spice
.include @ROOT@/benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* DRIVER, LOOP OPENED FOR AC AT THE PAIR GATES
* as the openloop bench: the outputs carry the feedback network and the sampler in track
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

* FEEDBACK NETWORK ALONE
* 100 mV across one resistor at a time, every other pin at vcm
xrin rinp rinn rinvgp rinvgn rinoutp rinoutn 0 hush_fbnet
vrin rinp 0 {vcm + 0.1}
vrinn rinn 0 {vcm}
vrinvgp rinvgp 0 {vcm}
vrinvgn rinvgn 0 {vcm}
vrinoutp rinoutp 0 {vcm}
vrinoutn rinoutn 0 {vcm}
xrf rfp rfn rfvgp rfvgn rfoutp rfoutn 0 hush_fbnet
vrfp rfp 0 {vcm + 0.1}
vrfn rfn 0 {vcm}
vrfvgp rfvgp 0 {vcm + 0.1}
vrfvgn rfvgn 0 {vcm}
vrfoutp rfoutp 0 {vcm}
vrfoutn rfoutn 0 {vcm}

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = (v(outp) + v(outn)) / 2
let rin = -0.1 / i(vrin)
let rf = 0.1 / i(vrfoutn)
print cm rin rf

ac dec 20 10 1g
let a = v(outp) - v(outn)
wrdata openloop_ac.dat a
echo "model block done"
.endc

.end
