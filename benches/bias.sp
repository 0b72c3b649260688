hush_bias bias: drain current of one vbn unit copied from the bias block alone

.include benches/lib/sources.spice

* SUPPLY AND REFERENCES
vsup vdd 0 {vdd}
xrefs vcm iref 0 hush_refs

* MODE PINS
ben ensrc 0 v = {en} * v(vdd)
ren ensrc en 50
bg2 g2src 0 v = {g2} * v(vdd)
rg2 g2src g2 50

* BIAS BLOCK
xdut iref en g2 vbn vbnc vbic vbp vbpc vbt1 vbt2 pd vdd 0 hush_bias

* VBN REPLICA
* One unit of the NMOS sources, its drain held at 0.6 V.
vrep drep 0 0.6
xrep drep vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

.control
set num_threads=1
save v(vbn) i(vrep)

* SETTLED CURRENT
* Taken from a transient, so a failed operating point cannot pass for one. Two late windows
* must agree to 0.1 %, or the lines are still moving.
tran 10n 20u 0 100n
meas tran irep_early avg i(vrep) from=10u to=15u
meas tran irep_late avg i(vrep) from=15u to=20u
let ivbn_early_ua = -irep_early * 1e6
let ivbn_late_ua = -irep_late * 1e6
if abs(ivbn_late_ua - ivbn_early_ua) < 1e-3 * abs(ivbn_late_ua) & ivbn_late_ua > 0
  let ivbn_ua = ivbn_late_ua
  echo "ivbn_ua = $&ivbn_ua"
else
  echo "the replica current did not settle: $&ivbn_early_ua then $&ivbn_late_ua uA"
end
.endc

.end
