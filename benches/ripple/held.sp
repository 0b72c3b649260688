* libhush ripple bench: the analyses of the held deck. benches/ripple.py puts them after the
* circuit of benches/model/rejection.sp (o1 and the outputs held for AC, 1 V in turn on VDD,
* on the outputs and on o1), and fills in the lines of the probed devices. Each hold reads the
* CM current that the circuit drives into the held node, and each probe the current that its
* device delivers into the node on its probed terminal: both positive out of the circuit's side.

.control
set num_threads=1
set numdgt=10

op
let cm = (v(outp) + v(outn)) / 2
let g2_pin = v(g2) / v(vdd)
print cm g2_pin
@DC@

* 1 V ON VDD: the ripple currents, and each probed device's share of them
ac lin 1 1meg 1meg
let vdd_o1 = (i(vo1p) + i(vo1n)) / 2
let vdd_out = (i(vholdp) + i(vholdn)) / 2
print vdd_o1 vdd_out
@AC@

* 1 V ON THE HELD OUTPUTS: Gcm into o1, y_o into the outputs
alter @vsup[acmag] = 0
alter @voutdrive[acmag] = 1
ac lin 1 1meg 1meg
let out_o1 = (i(vo1p) + i(vo1n)) / 2
let out_out = (i(vholdp) + i(vholdn)) / 2
print out_o1 out_out

* 1 V ON THE HELD FIRST STAGE OUTPUTS: y_1 into o1, g_2 into the outputs
alter @voutdrive[acmag] = 0
alter @vo1drive[acmag] = 1
ac lin 1 1meg 1meg
let o1_o1 = (i(vo1p) + i(vo1n)) / 2
let o1_out = (i(vholdp) + i(vholdn)) / 2
print o1_o1 o1_out
echo "ripple deck done"
.endc

.end
