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
T {input pair, rppd loads} 0 -560 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 -400 0 0 {name=Mtail_input model=sg13_lv_pmos spiceprefix=X w=0.6u l=0.2u m=1 extra="ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u"}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 lab=tail_input}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {gate on vss, 36 uA at slow, 50 at typical} 40 -365 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 -250 0 0 {name=Minput_p model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u m=1 extra="ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u"}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l5 lab=tail_input}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l7 lab=stage1_p}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l8 lab=vdd}
T {small pin, no matching needed} 40 -215 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 -250 0 0 {name=Minput_n model=sg13_lv_pmos spiceprefix=X w=1.5u l=0.13u m=1 extra="ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u"}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l9 lab=tail_input}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 320 -220 0 0 {name=l11 lab=stage1_n}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l12 lab=vdd}
T {matches input_p} 340 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=Rload_p w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l13 lab=stage1_p}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l14 lab=vss}
T {15 kOhm, 0.55 V swing} 20 -65 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -100 0 0 {name=Rload_n w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l15 lab=stage1_n}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l16 lab=vss}
T {matches load_p} 320 -65 0 0 0.2 0.2 {}
T {converter to vdd} 700 -560 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 700 -400 0 0 {name=Mtail_convert model=sg13_lv_pmos spiceprefix=X w=1.2u l=0.2u m=1 extra="ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u"}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l19 lab=tail_convert}
C {devices/lab_pin.sym} 720 -400 0 0 {name=l20 lab=vdd}
T {gate on vss, 45 uA at slow, 65 at typical} 740 -365 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 700 -250 0 0 {name=Mconvert_p model=sg13_lv_pmos spiceprefix=X w=1u l=0.15u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l21 lab=tail_convert}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l22 lab=stage1_p}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l23 lab=convert}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l24 lab=vdd}
T {switches the tail on the 0.55 V swing} 740 -215 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 -250 0 0 {name=Mconvert_n model=sg13_lv_pmos spiceprefix=X w=1u l=0.15u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l25 lab=tail_convert}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l26 lab=stage1_n}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l27 lab=mirror}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l28 lab=vdd}
T {matches convert_p} 1040 -215 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 -100 0 0 {name=Mdiode model=sg13_lv_nmos spiceprefix=X w=1u l=0.3u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l30 lab=mirror}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l32 lab=vss}
T {small, fast diode node} 1040 -65 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 700 -100 0 0 {name=Mmirror model=sg13_lv_nmos spiceprefix=X w=1u l=0.3u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l33 lab=convert}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l34 lab=mirror}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l36 lab=vss}
T {copy of the diode, pulls convert down} 740 -65 0 0 0.2 0.2 {}
T {inverters} 1400 -560 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 1400 -100 0 0 {name=Mhead_n1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1420 -130 0 0 {name=l37 lab=head}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l38 lab=convert}
C {devices/lab_pin.sym} 1420 -70 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 0 {name=l40 lab=vss}
T {two gates, light load on convert} 1440 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1400 -400 0 0 {name=Mhead_p1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 1420 -430 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l42 lab=convert}
C {devices/lab_pin.sym} 1420 -370 0 0 {name=l43 lab=head}
C {devices/lab_pin.sym} 1420 -400 0 0 {name=l44 lab=vdd}
T {twice the nmos} 1440 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1700 -100 0 0 {name=Mhead_n2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 1720 -130 0 0 {name=l45 lab=head}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l46 lab=convert}
C {devices/lab_pin.sym} 1720 -70 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1720 -100 0 0 {name=l48 lab=vss}
T {as head_n1} 1740 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 -400 0 0 {name=Mhead_p2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l50 lab=convert}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l51 lab=head}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l52 lab=vdd}
T {as head_p1} 1740 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 -100 0 0 {name=Mdriver_n1 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l53 lab=out}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l54 lab=head}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l56 lab=vss}
T {divider and one count capture} 2040 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2000 -400 0 0 {name=Mdriver_p1 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l58 lab=head}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l60 lab=vdd}
T {twice the nmos} 2040 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2300 -100 0 0 {name=Mdriver_n2 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2320 -130 0 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l62 lab=head}
C {devices/lab_pin.sym} 2320 -70 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2320 -100 0 0 {name=l64 lab=vss}
T {as driver_n1} 2340 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2300 -400 0 0 {name=Mdriver_p2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 2320 -430 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2280 -400 0 0 {name=l66 lab=head}
C {devices/lab_pin.sym} 2320 -370 0 0 {name=l67 lab=out}
C {devices/lab_pin.sym} 2320 -400 0 0 {name=l68 lab=vdd}
T {as driver_p1} 2340 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2600 -100 0 0 {name=Mdriver_n3 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2620 -130 0 0 {name=l69 lab=out}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l70 lab=head}
C {devices/lab_pin.sym} 2620 -70 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2620 -100 0 0 {name=l72 lab=vss}
T {as driver_n1} 2640 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2600 -400 0 0 {name=Mdriver_p3 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 2620 -430 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l74 lab=head}
C {devices/lab_pin.sym} 2620 -370 0 0 {name=l75 lab=out}
C {devices/lab_pin.sym} 2620 -400 0 0 {name=l76 lab=vdd}
T {as driver_p1} 2640 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2900 -100 0 0 {name=Mdriver_n4 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2920 -130 0 0 {name=l77 lab=out}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l78 lab=head}
C {devices/lab_pin.sym} 2920 -70 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 2920 -100 0 0 {name=l80 lab=vss}
T {as driver_n1} 2940 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2900 -400 0 0 {name=Mdriver_p4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 2920 -430 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l82 lab=head}
C {devices/lab_pin.sym} 2920 -370 0 0 {name=l83 lab=out}
C {devices/lab_pin.sym} 2920 -400 0 0 {name=l84 lab=vdd}
T {as driver_p1} 2940 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3200 -100 0 0 {name=Mdriver_n5 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 3220 -130 0 0 {name=l85 lab=out}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l86 lab=head}
C {devices/lab_pin.sym} 3220 -70 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3220 -100 0 0 {name=l88 lab=vss}
T {as driver_n1} 3240 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3200 -400 0 0 {name=Mdriver_p5 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l90 lab=head}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l91 lab=out}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l92 lab=vdd}
T {as driver_p1} 3240 -365 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 3500 -100 0 0 {name=Mdriver_n6 model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 3520 -130 0 0 {name=l93 lab=out}
C {devices/lab_pin.sym} 3480 -100 0 0 {name=l94 lab=head}
C {devices/lab_pin.sym} 3520 -70 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 3520 -100 0 0 {name=l96 lab=vss}
T {as driver_n1} 3540 -65 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3500 -400 0 0 {name=Mdriver_p6 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 3520 -430 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 3480 -400 0 0 {name=l98 lab=head}
C {devices/lab_pin.sym} 3520 -370 0 0 {name=l99 lab=out}
C {devices/lab_pin.sym} 3520 -400 0 0 {name=l100 lab=vdd}
T {as driver_p1} 3540 -365 0 0 0.2 0.2 {}
T {estimated wire loads} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} -300 300 0 0 {name=Cwire_inp model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} -300 270 0 0 {name=l101 lab=inp}
C {devices/lab_pin.sym} -300 330 0 0 {name=l102 lab=vss}
T {pin stub} -280 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -150 300 0 0 {name=Cwire_inn model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} -150 270 0 0 {name=l103 lab=inn}
C {devices/lab_pin.sym} -150 330 0 0 {name=l104 lab=vss}
T {pin stub} -130 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cwire_tail_input model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l105 lab=tail_input}
C {devices/lab_pin.sym} 0 330 0 0 {name=l106 lab=vss}
T {local} 20 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 300 0 0 {name=Cwire_stage1_p model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 150 270 0 0 {name=l107 lab=stage1_p}
C {devices/lab_pin.sym} 150 330 0 0 {name=l108 lab=vss}
T {to the converter} 170 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=Cwire_stage1_n model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l109 lab=stage1_n}
C {devices/lab_pin.sym} 300 330 0 0 {name=l110 lab=vss}
T {to the converter} 320 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 450 300 0 0 {name=Cwire_tail_convert model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 450 270 0 0 {name=l111 lab=tail_convert}
C {devices/lab_pin.sym} 450 330 0 0 {name=l112 lab=vss}
T {local} 470 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=Cwire_convert model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l113 lab=convert}
C {devices/lab_pin.sym} 600 330 0 0 {name=l114 lab=vss}
T {to the head} 620 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 750 300 0 0 {name=Cwire_mirror model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 750 270 0 0 {name=l115 lab=mirror}
C {devices/lab_pin.sym} 750 330 0 0 {name=l116 lab=vss}
T {local} 770 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 300 0 0 {name=Cwire_head model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 270 0 0 {name=l117 lab=head}
C {devices/lab_pin.sym} 900 330 0 0 {name=l118 lab=vss}
T {to the driver} 920 335 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 300 0 0 {name=Cwire_out model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1050 270 0 0 {name=l119 lab=out}
C {devices/lab_pin.sym} 1050 330 0 0 {name=l120 lab=vss}
T {output stub} 1070 335 0 0 0.2 0.2 {}
