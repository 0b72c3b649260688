v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 80 -300 0 0 {name=vsup value=\{vdd\} savecurrent=false}
N 80 -350 80 -330 {lab=vdd}
C {lab_pin.sym} 80 -350 1 0 {name=p1 sig_type=std_logic lab=vdd}
N 80 -270 80 -250 {lab=0}
C {lab_pin.sym} 80 -250 3 0 {name=p2 sig_type=std_logic lab=0}
C {hush_refs.sym} 240 -300 0 0 {name=xrefs}
N 310 -310 330 -310 {lab=vcm}
C {lab_pin.sym} 330 -310 0 1 {name=p3 sig_type=std_logic lab=vcm}
N 310 -290 330 -290 {lab=iref}
C {lab_pin.sym} 330 -290 0 1 {name=p4 sig_type=std_logic lab=iref}
N 240 -250 240 -230 {lab=0}
C {lab_pin.sym} 240 -230 3 0 {name=p5 sig_type=std_logic lab=0}
C {res.sym} 440 -300 0 0 {name=rphi value=50 footprint=1206 device=resistor m=1}
N 440 -350 440 -330 {lab=vdd}
C {lab_pin.sym} 440 -350 1 0 {name=p6 sig_type=std_logic lab=vdd}
N 440 -270 440 -250 {lab=phi}
C {lab_pin.sym} 440 -250 3 0 {name=p7 sig_type=std_logic lab=phi}
C {res.sym} 560 -300 0 0 {name=rphib value=50 footprint=1206 device=resistor m=1}
N 560 -350 560 -330 {lab=phib}
C {lab_pin.sym} 560 -350 1 0 {name=p8 sig_type=std_logic lab=phib}
N 560 -270 560 -250 {lab=0}
C {lab_pin.sym} 560 -250 3 0 {name=p9 sig_type=std_logic lab=0}
C {vsource.sym} 80 -80 0 0 {name=vsigp value="pwl(0 \{vcm-0.15/(1+g2)\} 1u \{vcm-0.15/(1+g2)\} 1.001u \{vcm+0.15/(1+g2)\})" savecurrent=false}
N 80 -130 80 -110 {lab=sigp}
C {lab_pin.sym} 80 -130 1 0 {name=p10 sig_type=std_logic lab=sigp}
N 80 -50 80 -30 {lab=0}
C {lab_pin.sym} 80 -30 3 0 {name=p11 sig_type=std_logic lab=0}
C {res.sym} 200 -80 0 0 {name=rsourcep value=1k footprint=1206 device=resistor m=1}
N 200 -130 200 -110 {lab=sigp}
C {lab_pin.sym} 200 -130 1 0 {name=p12 sig_type=std_logic lab=sigp}
N 200 -50 200 -30 {lab=vinp}
C {lab_pin.sym} 200 -30 3 0 {name=p13 sig_type=std_logic lab=vinp}
C {vsource.sym} 320 -80 0 0 {name=vsign value="pwl(0 \{vcm+0.15/(1+g2)\} 1u \{vcm+0.15/(1+g2)\} 1.001u \{vcm-0.15/(1+g2)\})" savecurrent=false}
N 320 -130 320 -110 {lab=sign}
C {lab_pin.sym} 320 -130 1 0 {name=p14 sig_type=std_logic lab=sign}
N 320 -50 320 -30 {lab=0}
C {lab_pin.sym} 320 -30 3 0 {name=p15 sig_type=std_logic lab=0}
C {res.sym} 440 -80 0 0 {name=rsourcen value=1k footprint=1206 device=resistor m=1}
N 440 -130 440 -110 {lab=sign}
C {lab_pin.sym} 440 -130 1 0 {name=p16 sig_type=std_logic lab=sign}
N 440 -50 440 -30 {lab=vinn}
C {lab_pin.sym} 440 -30 3 0 {name=p17 sig_type=std_logic lab=vinn}
C {bsource.sym} 80 140 0 0 {name=ben VAR=v FUNC="\{en\} * v(vdd)" m=1}
N 80 90 80 110 {lab=ensrc}
C {lab_pin.sym} 80 90 1 0 {name=p18 sig_type=std_logic lab=ensrc}
N 80 170 80 190 {lab=0}
C {lab_pin.sym} 80 190 3 0 {name=p19 sig_type=std_logic lab=0}
C {res.sym} 200 140 0 0 {name=ren value=50 footprint=1206 device=resistor m=1}
N 200 90 200 110 {lab=ensrc}
C {lab_pin.sym} 200 90 1 0 {name=p20 sig_type=std_logic lab=ensrc}
N 200 170 200 190 {lab=en}
C {lab_pin.sym} 200 190 3 0 {name=p21 sig_type=std_logic lab=en}
C {bsource.sym} 320 140 0 0 {name=bg2 VAR=v FUNC="\{g2\} * v(vdd)" m=1}
N 320 90 320 110 {lab=g2src}
C {lab_pin.sym} 320 90 1 0 {name=p22 sig_type=std_logic lab=g2src}
N 320 170 320 190 {lab=0}
C {lab_pin.sym} 320 190 3 0 {name=p23 sig_type=std_logic lab=0}
C {res.sym} 440 140 0 0 {name=rg2 value=50 footprint=1206 device=resistor m=1}
N 440 90 440 110 {lab=g2src}
C {lab_pin.sym} 440 90 1 0 {name=p24 sig_type=std_logic lab=g2src}
N 440 170 440 190 {lab=g2}
C {lab_pin.sym} 440 190 3 0 {name=p25 sig_type=std_logic lab=g2}
C {hush_driver.sym} 760 -80 0 0 {name=xdut}
N 640 -130 660 -130 {lab=vinp}
C {lab_pin.sym} 640 -130 0 0 {name=p26 sig_type=std_logic lab=vinp}
N 640 -110 660 -110 {lab=vinn}
C {lab_pin.sym} 640 -110 0 0 {name=p27 sig_type=std_logic lab=vinn}
N 860 -100 880 -100 {lab=voutp}
C {lab_pin.sym} 880 -100 0 1 {name=p28 sig_type=std_logic lab=voutp}
N 860 -60 880 -60 {lab=voutn}
C {lab_pin.sym} 880 -60 0 1 {name=p29 sig_type=std_logic lab=voutn}
N 640 -90 660 -90 {lab=vcm}
C {lab_pin.sym} 640 -90 0 0 {name=p30 sig_type=std_logic lab=vcm}
N 640 -70 660 -70 {lab=iref}
C {lab_pin.sym} 640 -70 0 0 {name=p31 sig_type=std_logic lab=iref}
N 640 -50 660 -50 {lab=en}
C {lab_pin.sym} 640 -50 0 0 {name=p32 sig_type=std_logic lab=en}
N 640 -30 660 -30 {lab=g2}
C {lab_pin.sym} 640 -30 0 0 {name=p33 sig_type=std_logic lab=g2}
N 760 -190 760 -170 {lab=vdd}
C {lab_pin.sym} 760 -190 1 0 {name=p34 sig_type=std_logic lab=vdd}
N 760 10 760 30 {lab=0}
C {lab_pin.sym} 760 30 3 0 {name=p35 sig_type=std_logic lab=0}
C {hush_sampler.sym} 1080 -80 0 0 {name=xsampler}
N 980 -120 1000 -120 {lab=voutp}
C {lab_pin.sym} 980 -120 0 0 {name=p36 sig_type=std_logic lab=voutp}
N 980 -100 1000 -100 {lab=voutn}
C {lab_pin.sym} 980 -100 0 0 {name=p37 sig_type=std_logic lab=voutn}
N 1160 -100 1180 -100 {lab=capp}
C {lab_pin.sym} 1180 -100 0 1 {name=p38 sig_type=std_logic lab=capp}
N 1160 -60 1180 -60 {lab=capn}
C {lab_pin.sym} 1180 -60 0 1 {name=p39 sig_type=std_logic lab=capn}
N 980 -60 1000 -60 {lab=phi}
C {lab_pin.sym} 980 -60 0 0 {name=p40 sig_type=std_logic lab=phi}
N 980 -40 1000 -40 {lab=phib}
C {lab_pin.sym} 980 -40 0 0 {name=p41 sig_type=std_logic lab=phib}
N 1080 -180 1080 -160 {lab=vdd}
C {lab_pin.sym} 1080 -180 1 0 {name=p42 sig_type=std_logic lab=vdd}
N 1080 0 1080 20 {lab=0}
C {lab_pin.sym} 1080 20 3 0 {name=p43 sig_type=std_logic lab=0}
C {code_shown.sym} 660 100 0 0 {name=includes only_toplevel=false value=".include cells/hush_core.spice
.include cells/hush_driver.spice
.include benches/lib/sampler.spice
.include benches/lib/sources.spice"}
