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
C {devices/pmos4.sym} 0 -400 0 0 {name=Mdiode model=sg13_lv_pmos spiceprefix=X w=8u l=0.4u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=mirror}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {3.2 um2 for matching, vsg kept low for headroom at slow} 40 -365 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 -400 0 0 {name=Mmirror model=sg13_lv_pmos spiceprefix=X w=8u l=0.4u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l6 lab=mirror}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l7 lab=stage1}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l8 lab=vdd}
T {copy of the diode, matched to it} 340 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 -250 0 0 {name=Mcascode_p model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l11 lab=drain_p}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l12 lab=vss}
T {carries the wider pair current, matches the other side} 40 -215 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 -250 0 0 {name=Mcascode_n model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l13 lab=stage1}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l15 lab=drain_n}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l16 lab=vss}
T {hides the stage1 swing from inn} 340 -215 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 -100 0 0 {name=Minput_p model=sg13_lv_nmos spiceprefix=X w=8u l=0.4u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l17 lab=drain_p}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l20 lab=vss}
T {3.2 um2, pair offset 3 mV sigma against pin load} 40 -65 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 -100 0 0 {name=Minput_n model=sg13_lv_nmos spiceprefix=X w=8u l=0.4u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 320 -130 0 0 {name=l21 lab=drain_n}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l22 lab=inn}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l24 lab=vss}
T {3.2 um2, pair offset 3 mV sigma against pin load} 340 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -250 0 0 {name=Cneutral_p model=cap_cmim w=1.7e-6 l=1.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -280 0 0 {name=l25 lab=inp}
C {devices/lab_pin.sym} -300 -220 0 0 {name=l26 lab=drain_n}
T {cancels the miller loss that inn puts on the ring} -280 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -300 -100 0 0 {name=Cneutral_n model=cap_cmim w=1.7e-6 l=1.7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 0 {name=l27 lab=inn}
C {devices/lab_pin.sym} -300 -70 0 0 {name=l28 lab=drain_p}
T {keeps the two pins alike} -280 -65 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 150 50 0 0 {name=Mtail model=sg13_lv_nmos spiceprefix=X w=2u l=0.5u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 170 20 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 130 50 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 170 80 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 170 50 0 0 {name=l32 lab=vss}
T {gate on vdd, still biased at ss and -40 C, held for 0.3 mW at typical} 190 85 0 0 0.2 0.2 {}
T {inverters} 600 -480 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 -100 0 0 {name=Mfirst_n model=sg13_lv_nmos spiceprefix=X w=2u l=0.4u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l33 lab=stage2}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l34 lab=stage1}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l36 lab=vss}
T {0.8 um2 against trip mismatch, the slow stage1 ramp makes it count} 640 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 -400 0 0 {name=Mfirst_p model=sg13_lv_pmos spiceprefix=X w=6u l=0.25u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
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
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=Cwire_drain_p model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l57 lab=drain_p}
C {devices/lab_pin.sym} 300 330 0 0 {name=l58 lab=vss}
T {local} 320 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 300 0 0 {name=Cwire_drain_n model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 450 270 0 0 {name=l59 lab=drain_n}
C {devices/lab_pin.sym} 450 330 0 0 {name=l60 lab=vss}
T {local} 470 335 0 0 0.2 0.2 {}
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
