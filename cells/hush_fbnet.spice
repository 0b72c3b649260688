.subckt hush_fbnet inp_pad inn_pad t1p t1n t2p t2n outp outn vss

* TAPPED STRINGS
* Per side, pad to crossed output: Ra (one unit), tap t2, Rb (two units), tap t1, Rf (six
* units). Every segment is the same w=5.73 l=4.6 unit, 333 Ohm at tt with its heads, so both
* gains are unit counts and hold at every corner. Gain 1 takes the pair on t1 (Rin = Ra + Rb =
* 1k, Rf = 2k); gain 2 the pair on t2 (Rin = Ra, Rf = Rb + Rf). No switch is in the path.
xrap inp_pad t2p vss sky130_fd_pr__res_high_po w=5.73 l=4.6     $ Ra
xrbp1 t2p rbp vss sky130_fd_pr__res_high_po w=5.73 l=4.6      $ Rb
xrbp2 rbp t1p vss sky130_fd_pr__res_high_po w=5.73 l=4.6      $ Rb
xrfp1 t1p rfp1 vss sky130_fd_pr__res_high_po w=5.73 l=4.6     $ Rf
xrfp2 rfp1 rfp2 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfp3 rfp2 rfp3 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfp4 rfp3 rfp4 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfp5 rfp4 rfp5 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfp6 rfp5 outn vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf, crossed

xran inn_pad t2n vss sky130_fd_pr__res_high_po w=5.73 l=4.6     $ Ra
xrbn1 t2n rbn vss sky130_fd_pr__res_high_po w=5.73 l=4.6      $ Rb
xrbn2 rbn t1n vss sky130_fd_pr__res_high_po w=5.73 l=4.6      $ Rb
xrfn1 t1n rfn1 vss sky130_fd_pr__res_high_po w=5.73 l=4.6     $ Rf
xrfn2 rfn1 rfn2 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfn3 rfn2 rfn3 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfn4 rfn3 rfn4 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfn5 rfn4 rfn5 vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf
xrfn6 rfn5 outp vss sky130_fd_pr__res_high_po w=5.73 l=4.6    $ Rf, crossed

* WIRE ESTIMATES
cwt1p t1p vss 3f       $ tap t1 to pair A
cwt1n t1n vss 3f
cwt2p t2p vss 3f       $ tap t2 to pair B
cwt2n t2n vss 3f
cwrbp rbp vss 1f
cwrbn rbn vss 1f
cwrfp1 rfp1 vss 1f
cwrfp2 rfp2 vss 1f
cwrfp3 rfp3 vss 1f
cwrfp4 rfp4 vss 1f
cwrfp5 rfp5 vss 1f
cwrfn1 rfn1 vss 1f
cwrfn2 rfn2 vss 1f
cwrfn3 rfn3 vss 1f
cwrfn4 rfn4 vss 1f
cwrfn5 rfn5 vss 1f
cwoutp outp vss 5f     $ crossed Rf route
cwoutn outn vss 5f
.ends hush_fbnet
