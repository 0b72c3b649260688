libhush fbnet: drawn resistance of each piece of the feedback network, and the gains they set

* Three copies of the network alone (no core, no source), one for each piece. In each, both
* strings have that piece forced to 100 mV about vcm by two sources, and every other port is
* left open, so the pieces beyond carry no current and the two sources carry the piece's
* current alone. Port order: inp_pad inn_pad t1p t1n t2p t2n outp outn vss.

* RA: pads high, t2 low; t1 and the outputs open
vahp a_inp 0 {vcm + 0.05}
vahn a_inn 0 {vcm + 0.05}
valp a_t2p 0 {vcm - 0.05}
valn a_t2n 0 {vcm - 0.05}
xra a_inp a_inn a_t1p a_t1n a_t2p a_t2n a_outp a_outn 0 hush_fbnet

* RB: t1 high, t2 low; the pads and the outputs open
vbhp b_t1p 0 {vcm + 0.05}
vbhn b_t1n 0 {vcm + 0.05}
vblp b_t2p 0 {vcm - 0.05}
vbln b_t2n 0 {vcm - 0.05}
xrb b_inp b_inn b_t1p b_t1n b_t2p b_t2n b_outp b_outn 0 hush_fbnet

* RF: the crossed outputs high (outn ends the P string, outp the N string), t1 low; the pads
* and t2 open
vfhp f_outn 0 {vcm + 0.05}
vfhn f_outp 0 {vcm + 0.05}
vflp f_t1p 0 {vcm - 0.05}
vfln f_t1n 0 {vcm - 0.05}
xrf f_inp f_inn f_t1p f_t1n f_t2p f_t2n f_outp f_outn 0 hush_fbnet

.control
set num_threads=1
op

* RESISTANCES
* Current leaves each high source and enters its low source. The two must agree to 1 ppm, or
* current leaks through a port that should be open (or the operating point is not one).
let ok = 1
let ihigh = -i(vahp)
let ilow = i(valp)
if ihigh <= 0 | abs(ihigh - ilow) > 1e-6 * abs(ihigh)
  let ok = 0
end
let ihigh = -i(vahn)
let ilow = i(valn)
if ihigh <= 0 | abs(ihigh - ilow) > 1e-6 * abs(ihigh)
  let ok = 0
end
let ihigh = -i(vbhp)
let ilow = i(vblp)
if ihigh <= 0 | abs(ihigh - ilow) > 1e-6 * abs(ihigh)
  let ok = 0
end
let ihigh = -i(vbhn)
let ilow = i(vbln)
if ihigh <= 0 | abs(ihigh - ilow) > 1e-6 * abs(ihigh)
  let ok = 0
end
let ihigh = -i(vfhp)
let ilow = i(vflp)
if ihigh <= 0 | abs(ihigh - ilow) > 1e-6 * abs(ihigh)
  let ok = 0
end
let ihigh = -i(vfhn)
let ilow = i(vfln)
if ihigh <= 0 | abs(ihigh - ilow) > 1e-6 * abs(ihigh)
  let ok = 0
end

let ra_p = 0.1 / (-i(vahp))
let ra_n = 0.1 / (-i(vahn))
let rb_p = 0.1 / (-i(vbhp))
let rb_n = 0.1 / (-i(vbhn))
let rf_p = 0.1 / (-i(vfhp))
let rf_n = 0.1 / (-i(vfhn))
let rs = 1000

if ok
  echo "ra_p_ohm = $&ra_p"
  echo "ra_n_ohm = $&ra_n"
  echo "rb_p_ohm = $&rb_p"
  echo "rb_n_ohm = $&rb_n"
  echo "rf_p_ohm = $&rf_p"
  echo "rf_n_ohm = $&rf_n"

  * GAINS, each side and the worse (the farther from its nominal)
  * gain 1 takes the pair on t1: Rf over Rs + Ra + Rb; gain 2 the pair on t2: Rb + Rf over Rs + Ra
  let gain1_p = rf_p / (rs + ra_p + rb_p)
  let gain1_n = rf_n / (rs + ra_n + rb_n)
  let gain2_p = (rb_p + rf_p) / (rs + ra_p)
  let gain2_n = (rb_n + rf_n) / (rs + ra_n)
  echo "gain1_p = $&gain1_p"
  echo "gain1_n = $&gain1_n"
  echo "gain2_p = $&gain2_p"
  echo "gain2_n = $&gain2_n"
  let gain1 = gain1_p
  if abs(gain1_n - 1) > abs(gain1_p - 1)
    let gain1 = gain1_n
  end
  let gain2 = gain2_p
  if abs(gain2_n - 2) > abs(gain2_p - 2)
    let gain2 = gain2_n
  end
  echo "gain1 = $&gain1"
  echo "gain2 = $&gain2"
else
  echo "fbnet: a forced piece's two sources disagree, or carry no current, so no figure is printed"
end
.endc

.end
