.subckt hush_fbnet inp_pad inn_pad t1p t1n t2p t2n outp outn vss

* TAPPED STRINGS
* Per side, pad to crossed output: Ra (one unit), tap t2, Rb (two units), tap t1, Rf (six
* units). Every segment is the same w=5.73 l=4.6 unit, 333 Ohm at tt with its heads, so both
* gains are unit counts and hold at every corner. Gain 1 takes the pair on t1 (Rin = Ra + Rb =
* 1k, Rf = 2k); gain 2 the pair on t2 (Rin = Ra, Rf = Rb + Rf). No switch is in the path.
* The block is drawn (layout/hush_fbnet.py), so it carries no wire estimates: the extraction
* of its layout holds the wiring, and LVS refuses ideal elements.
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

.ends hush_fbnet
