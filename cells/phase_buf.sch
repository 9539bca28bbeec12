v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
T {differential stage} 0 -480 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 -400 0 0 {name=Mdiode model=sg13_lv_pmos spiceprefix=X w=8u l=0.2u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=mirror}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {mirror diode, low vsg keeps the pair saturated with inputs near vdd} 40 -365 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 -400 0 0 {name=Mmirror model=sg13_lv_pmos spiceprefix=X w=8u l=0.2u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=stage1}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=vdd}
T {copy of the diode} 340 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 -100 0 0 {name=Minput_p model=sg13_lv_nmos spiceprefix=X w=4u l=0.15u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l17 lab=mirror}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l20 lab=vss}
T {0.6 um2, mismatch traded for ring load} 40 -65 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 -100 0 0 {name=Minput_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.15u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 lab=stage1}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l24 lab=vss}
T {0.6 um2, mismatch traded for ring load} 340 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -250 0 0 {name=Cneutral_p model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l26 lab=stage1}
T {cancels the miller loss that inn puts on the ring} -280 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=Cneutral_n model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l28 lab=mirror}
T {keeps the two pins alike} -280 -65 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 150 50 0 0 {name=Mtail model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 170 20 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 130 50 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 170 80 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 170 50 0 0 {name=l32 lab=vss}
T {gate on vdd, still biased at ss and -40 C} 190 85 0 0 0.2 0.2 {}
T {inverters} 600 -480 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 -100 0 0 {name=Mfirst_n model=sg13_lv_nmos spiceprefix=X w=0.7u l=0.2u m=1 extra="ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u"}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l33 lab=stage2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 lab=stage1}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l36 lab=vss}
T {long against trip mismatch} 640 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 -400 0 0 {name=Mfirst_p model=sg13_lv_pmos spiceprefix=X w=3u l=0.2u m=1 extra="ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l38 lab=stage1}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l39 lab=stage2}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l40 lab=vdd}
T {strong, trip raised for 50 % duty} 640 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 -100 0 0 {name=Mdriver_n model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l41 lab=out}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l42 lab=stage2}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l44 lab=vss}
T {one flop and one phy input} 940 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 -400 0 0 {name=Mdriver_p model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 920 -430 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 880 -400 0 0 {name=l46 lab=stage2}
C {devices/lab_pin.sym} 920 -370 0 0 {name=l47 lab=out}
C {devices/lab_pin.sym} 920 -400 0 0 {name=l48 lab=vdd}
T {one flop and one phy input} 940 -365 0 0 0.2 0.2 {}
T {estimated wire loads} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=Cwire_inp model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} -300 270 0 0 {name=l49 lab=inp}
C {devices/lab_pin.sym} -300 330 0 0 {name=l50 lab=vss}
T {pin stub} -280 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 300 0 0 {name=Cwire_inn model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} -150 270 0 0 {name=l51 lab=inn}
C {devices/lab_pin.sym} -150 330 0 0 {name=l52 lab=vss}
T {pin stub} -130 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cwire_tail model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l53 lab=tail}
C {devices/lab_pin.sym} 0 330 0 0 {name=l54 lab=vss}
T {local} 20 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 300 0 0 {name=Cwire_mirror model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l55 lab=mirror}
C {devices/lab_pin.sym} 150 330 0 0 {name=l56 lab=vss}
T {local} 170 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=Cwire_stage1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l61 lab=stage1}
C {devices/lab_pin.sym} 600 330 0 0 {name=l62 lab=vss}
T {local} 620 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 300 0 0 {name=Cwire_stage2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 750 270 0 0 {name=l63 lab=stage2}
C {devices/lab_pin.sym} 750 330 0 0 {name=l64 lab=vss}
T {local} 770 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=Cwire_out model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l65 lab=out}
C {devices/lab_pin.sym} 900 330 0 0 {name=l66 lab=vss}
T {output stub} 920 335 0 0 0.2 0.2 {}
