* hush_cmfb

.subckt hush_cmfb outp outn vcm cmc vbn vbpc vdd vss

* SENSE
* 40k per side loads each output far less than the 4k of the feedback path.
* The 200 fF bypass keeps the vs pole out of the CM loop.
* Each side is four segments, so the two sides can interleave in the layout. Every segment
* adds a head of about 0.5k, which the shorter body makes up.
XRSP1 outp rsp1 vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XRSP2 rsp1 rsp2 vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XRSP3 rsp2 rsp3 vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XRSP4 rsp3 vs vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XRSN1 outn rsn1 vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XRSN2 rsn1 rsn2 vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XRSN3 rsn2 rsn3 vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XRSN4 rsn3 vs vss sky130_fd_pr__res_high_po w=0.69 l=20.16  $ 10k segment
XCSP vs outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF
XCSN vs outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85  $ 200 fF

* DEGENERATED PAIR
* 150 uA per side; 1k between the sources brings G_cm near 1 mS for a CM unity gain near 20 MHz
XM13S cmc vs src_s vss sky130_fd_pr__nfet_01v8_lvt w=41 l=0.5 nf=4 ad=5.945 as=8.917 pd=1.16 ps=22.24  $ 150 uA, gm/ID near 15
XM13R cmr vcm src_r vss sky130_fd_pr__nfet_01v8_lvt w=41 l=0.5 nf=4 ad=5.945 as=8.917 pd=1.16 ps=22.24  $ 150 uA, gm/ID near 15
XRDG src_s src_r vss sky130_fd_pr__res_high_po w=1.41 l=3.14  $ 1k degeneration
XM14S src_s vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=2 nf=9 ad=14.5 as=14.5 pd=22.9 ps=22.9  $ 15 units, 150 uA
XM14R src_r vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=90 l=2 nf=9 ad=14.5 as=14.5 pd=22.9 ps=22.9  $ 15 units, 150 uA

* DIODE LOADS
* The same size as the CMFB share tops in ota1, so each share carries the sense current 1:1.
* The sense diode sits under a cascode on vbpc, which holds its VSD at that of the shares; with
* a plain diode the shares ran short by their channel-length modulation and the output CM sat
* up to 40 mV high. Both stay saturated only if the diode's VSG covers two VDSAT, which is why
* the diodes are pfet_01v8.
XM15S cmc_source cmc vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=12 ad=24.65 as=28.76 pd=3.48 ps=32.39  $ same as each share top
XM16S cmc vbpc cmc_source vdd sky130_fd_pr__pfet_01v8_lvt w=165 l=1 nf=12 ad=23.92 as=27.91 pd=3.48 ps=31.56  $ as the ota1 PMOS cascodes
XM15R cmr cmr vdd vdd sky130_fd_pr__pfet_01v8 w=170 l=0.5 nf=12 ad=24.65 as=28.76 pd=3.48 ps=32.39  $ same as each share top


.ends hush_cmfb
