libhush model block: DC transfer of the loaded core in its closed loop

.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/lib/driver_open.spice
.include @ROOT@/benches/lib/sampler.spice
.include @ROOT@/benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* DIFFERENTIAL INPUT
vcmin cmin 0 {vcm}
vdiff diff 0 0
esigp sigp cmin diff 0 0.5
esign sign cmin diff 0 -0.5
rsourcep sigp vinp 1k
rsourcen sign vinn 1k

* DRIVER, LOOP CLOSED
* The joints of the pair gates are zero-volt sources, so the DC sweep reads the core's
* differential input and its first stage's output beside its output.
xdut vinp vinn outp outn vcm iref vdd 0 vgp vgn gp gn outp outn hush_driver_open
vjoinp vgp gp 0
vjoinn vgn gn 0
xsampler outp outn capp capn vdd 0 vdd 0 hush_sampler

.nodeset v(outp)=0.9 v(outn)=0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let cm = (v(outp) + v(outn)) / 2
print cm

* DC TRANSFER
dc vdiff -0.8 0.8 0.02
let vid = v(gp) - v(gn)
let vo1 = v(xdut.o1p) - v(xdut.o1n)
let vod = v(outp) - v(outn)
wrdata transfer_dc.dat vid vo1 vod
echo "model block done"
.endc

.end
