v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=nb}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=n0}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=n1}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=n2}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=n3}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=n4}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=vctrl}
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=tail}
T {reference and proportional path} 0 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 -80 0 0 {name=Mreference model=sg13_lv_pmos spiceprefix=X w=40u l=0.5u m=1 extra="ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u"}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l2 lab=mirror}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l3 lab=mirror}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l4 lab=vdd}
T {diode at four units for a quieter mirror, top of band 7} 40 -45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 200 120 0 0 {name=Munit0 model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 220 90 0 0 {name=l5 lab=mirror}
C {devices/lab_pin.sym} 220 150 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 120 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 220 120 0 0 {name=l8 lab=vss}
T {four unit copies of nb, fixed share} 240 155 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 120 0 0 {name=Munit1 model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 420 90 0 0 {name=l9 lab=mirror}
C {devices/lab_pin.sym} 420 150 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 380 120 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 420 120 0 0 {name=l12 lab=vss}
T {four unit copies of nb, fixed share} 440 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -80 0 0 {name=Cmirror model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} -200 -110 0 0 {name=l21 lab=mirror}
C {devices/lab_pin.sym} -200 -50 0 0 {name=l22 lab=vss}
T {gate line along the 150 dac fingers} -180 -45 0 0 0.2 0.2 {}
T {fine dac} 1400 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1400 -80 0 0 {name=Mbase model=sg13_lv_pmos spiceprefix=X w=156u l=0.5u m=1 extra="ng=156 as=29.94p ad=29.64p ps=217.88u pd=215.28u"}
C {devices/lab_pin.sym} 1420 -110 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1420 -50 0 0 {name=l24 lab=tail}
C {devices/lab_pin.sym} 1380 -80 0 0 {name=l25 lab=mirror}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l26 lab=vdd}
T {156 fingers, fine range near 40 % on a ring linear in current} 1440 -45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 -80 0 0 {name=Mbit0 model=sg13_lv_pmos spiceprefix=X w=2u l=0.5u m=1 extra="ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 1720 -110 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1720 -50 0 0 {name=l28 lab=bit0}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l29 lab=mirror}
C {devices/lab_pin.sym} 1720 -80 0 0 {name=l30 lab=vdd}
T {2 unit fingers} 1740 -45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1700 120 0 0 {name=Mselect0 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u"}
C {devices/lab_pin.sym} 1720 90 0 0 {name=l31 lab=bit0}
C {devices/lab_pin.sym} 1720 150 0 0 {name=l32 lab=tail}
C {devices/lab_pin.sym} 1680 120 0 0 {name=l33 lab=n0_bar}
C {devices/lab_pin.sym} 1720 120 0 0 {name=l34 lab=vdd}
T {2 um, width scaled with the bit weight} 1740 155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1660 300 0 0 {name=xselect0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1620 300 0 0 {name=l35 lab=n0}
C {devices/lab_pin.sym} 1700 300 0 0 {name=l36 lab=n0_bar}
T {smallest cell, drives one gate} 1640 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1850 120 0 0 {name=Cbit0 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1850 90 0 0 {name=l37 lab=bit0}
C {devices/lab_pin.sym} 1850 150 0 0 {name=l38 lab=vss}
T {local wire} 1870 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1850 300 0 0 {name=Cselect0 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1850 270 0 0 {name=l39 lab=n0_bar}
C {devices/lab_pin.sym} 1850 330 0 0 {name=l40 lab=vss}
T {local wire} 1870 335 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2050 -80 0 0 {name=Mbit1 model=sg13_lv_pmos spiceprefix=X w=4u l=0.5u m=1 extra="ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u"}
C {devices/lab_pin.sym} 2070 -110 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 2070 -50 0 0 {name=l42 lab=bit1}
C {devices/lab_pin.sym} 2030 -80 0 0 {name=l43 lab=mirror}
C {devices/lab_pin.sym} 2070 -80 0 0 {name=l44 lab=vdd}
T {4 unit fingers} 2090 -45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2050 120 0 0 {name=Mselect1 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u"}
C {devices/lab_pin.sym} 2070 90 0 0 {name=l45 lab=bit1}
C {devices/lab_pin.sym} 2070 150 0 0 {name=l46 lab=tail}
C {devices/lab_pin.sym} 2030 120 0 0 {name=l47 lab=n1_bar}
C {devices/lab_pin.sym} 2070 120 0 0 {name=l48 lab=vdd}
T {4 um, width scaled with the bit weight} 2090 155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2010 300 0 0 {name=xselect1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1970 300 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 2050 300 0 0 {name=l50 lab=n1_bar}
T {smallest cell, drives one gate} 1990 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 120 0 0 {name=Cbit1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2200 90 0 0 {name=l51 lab=bit1}
C {devices/lab_pin.sym} 2200 150 0 0 {name=l52 lab=vss}
T {local wire} 2220 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 300 0 0 {name=Cselect1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2200 270 0 0 {name=l53 lab=n1_bar}
C {devices/lab_pin.sym} 2200 330 0 0 {name=l54 lab=vss}
T {local wire} 2220 335 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 -80 0 0 {name=Mbit2 model=sg13_lv_pmos spiceprefix=X w=8u l=0.5u m=1 extra="ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u"}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2420 -50 0 0 {name=l56 lab=bit2}
C {devices/lab_pin.sym} 2380 -80 0 0 {name=l57 lab=mirror}
C {devices/lab_pin.sym} 2420 -80 0 0 {name=l58 lab=vdd}
T {8 unit fingers} 2440 -45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2400 120 0 0 {name=Mselect2 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u m=1 extra="ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u"}
C {devices/lab_pin.sym} 2420 90 0 0 {name=l59 lab=bit2}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l60 lab=tail}
C {devices/lab_pin.sym} 2380 120 0 0 {name=l61 lab=n2_bar}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l62 lab=vdd}
T {8 um, width scaled with the bit weight} 2440 155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2360 300 0 0 {name=xselect2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2320 300 0 0 {name=l63 lab=n2}
C {devices/lab_pin.sym} 2400 300 0 0 {name=l64 lab=n2_bar}
T {smallest cell, drives one gate} 2340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 120 0 0 {name=Cbit2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2550 90 0 0 {name=l65 lab=bit2}
C {devices/lab_pin.sym} 2550 150 0 0 {name=l66 lab=vss}
T {local wire} 2570 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2550 300 0 0 {name=Cselect2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2550 270 0 0 {name=l67 lab=n2_bar}
C {devices/lab_pin.sym} 2550 330 0 0 {name=l68 lab=vss}
T {local wire} 2570 335 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2750 -80 0 0 {name=Mbit3 model=sg13_lv_pmos spiceprefix=X w=16u l=0.5u m=1 extra="ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u"}
C {devices/lab_pin.sym} 2770 -110 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2770 -50 0 0 {name=l70 lab=bit3}
C {devices/lab_pin.sym} 2730 -80 0 0 {name=l71 lab=mirror}
C {devices/lab_pin.sym} 2770 -80 0 0 {name=l72 lab=vdd}
T {16 unit fingers} 2790 -45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2750 120 0 0 {name=Mselect3 model=sg13_lv_pmos spiceprefix=X w=16u l=0.13u m=1 extra="ng=16 as=3.34p ad=3.04p ps=24.68u pd=22.08u"}
C {devices/lab_pin.sym} 2770 90 0 0 {name=l73 lab=bit3}
C {devices/lab_pin.sym} 2770 150 0 0 {name=l74 lab=tail}
C {devices/lab_pin.sym} 2730 120 0 0 {name=l75 lab=n3_bar}
C {devices/lab_pin.sym} 2770 120 0 0 {name=l76 lab=vdd}
T {16 um, width scaled with the bit weight} 2790 155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2710 300 0 0 {name=xselect3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 2670 300 0 0 {name=l77 lab=n3}
C {devices/lab_pin.sym} 2750 300 0 0 {name=l78 lab=n3_bar}
T {smallest cell, drives one gate} 2690 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 120 0 0 {name=Cbit3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2900 90 0 0 {name=l79 lab=bit3}
C {devices/lab_pin.sym} 2900 150 0 0 {name=l80 lab=vss}
T {local wire} 2920 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 300 0 0 {name=Cselect3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l81 lab=n3_bar}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l82 lab=vss}
T {local wire} 2920 335 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3100 -80 0 0 {name=Mbit4 model=sg13_lv_pmos spiceprefix=X w=32u l=0.5u m=1 extra="ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u"}
C {devices/lab_pin.sym} 3120 -110 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 3120 -50 0 0 {name=l84 lab=bit4}
C {devices/lab_pin.sym} 3080 -80 0 0 {name=l85 lab=mirror}
C {devices/lab_pin.sym} 3120 -80 0 0 {name=l86 lab=vdd}
T {32 unit fingers} 3140 -45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 3100 120 0 0 {name=Mselect4 model=sg13_lv_pmos spiceprefix=X w=32u l=0.13u m=1 extra="ng=32 as=6.38p ad=6.08p ps=46.76u pd=44.16u"}
C {devices/lab_pin.sym} 3120 90 0 0 {name=l87 lab=bit4}
C {devices/lab_pin.sym} 3120 150 0 0 {name=l88 lab=tail}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l89 lab=n4_bar}
C {devices/lab_pin.sym} 3120 120 0 0 {name=l90 lab=vdd}
T {32 um, width scaled with the bit weight} 3140 155 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3060 300 0 0 {name=xselect4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 3020 300 0 0 {name=l91 lab=n4}
C {devices/lab_pin.sym} 3100 300 0 0 {name=l92 lab=n4_bar}
T {smallest cell, drives one gate} 3040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3250 120 0 0 {name=Cbit4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3250 90 0 0 {name=l93 lab=bit4}
C {devices/lab_pin.sym} 3250 150 0 0 {name=l94 lab=vss}
T {local wire} 3270 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3250 300 0 0 {name=Cselect4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3250 270 0 0 {name=l95 lab=n4_bar}
C {devices/lab_pin.sym} 3250 330 0 0 {name=l96 lab=vss}
T {local wire} 3270 335 0 0 0.2 0.2 {}
T {tail replica} 3600 -200 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 3600 120 0 0 {name=Mreplica model=sg13_lv_nmos spiceprefix=X w=56u l=0.26u m=1 extra="ng=14 as=11.84p ad=10.64p ps=69.92u pd=61.32u"}
C {devices/lab_pin.sym} 3620 90 0 0 {name=l97 lab=tail}
C {devices/lab_pin.sym} 3620 150 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l99 lab=tail}
C {devices/lab_pin.sym} 3620 120 0 0 {name=l100 lab=vss}
T {14 fingers, the ring tail at 1.7 times the dac, half the old gain for noise} 3640 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3800 120 0 0 {name=Ctail model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3800 90 0 0 {name=l101 lab=tail}
C {devices/lab_pin.sym} 3800 150 0 0 {name=l102 lab=vss}
T {local wire} 3820 155 0 0 0.2 0.2 {}
T {proportional path, pair against a ground-referenced voltage} 0 400 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 600 500 0 0 {name=Mplus model=sg13_lv_nmos spiceprefix=X w=64u l=0.5u m=1 extra="ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u"}
C {devices/lab_pin.sym} 620 470 0 0 {name=l10001 lab=mirror}
C {devices/lab_pin.sym} 620 530 0 0 {name=l10002 lab=plus}
C {devices/lab_pin.sym} 580 500 0 0 {name=l10003 lab=vctrl}
C {devices/lab_pin.sym} 620 500 0 0 {name=l10004 lab=vss}
T {32 um2, near weak inversion at four times the current} 640 535 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 500 0 0 {name=Mminus model=sg13_lv_nmos spiceprefix=X w=64u l=0.5u m=1 extra="ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u"}
C {devices/lab_pin.sym} 920 470 0 0 {name=l10005 lab=vdd}
C {devices/lab_pin.sym} 920 530 0 0 {name=l10006 lab=minus}
C {devices/lab_pin.sym} 880 500 0 0 {name=l10007 lab=reference}
C {devices/lab_pin.sym} 920 500 0 0 {name=l10008 lab=vss}
T {matched half, current dumped to vdd} 940 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 660 0 0 {name=Rplus w=0.5e-6 l=44.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 620 630 0 0 {name=l10009 lab=plus}
C {devices/lab_pin.sym} 620 690 0 0 {name=l10010 lab=pairtail}
T {23 kOhm at four times the current, sets kvco} 640 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 660 0 0 {name=Rminus w=0.5e-6 l=44.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 920 630 0 0 {name=l10011 lab=minus}
C {devices/lab_pin.sym} 920 690 0 0 {name=l10012 lab=pairtail}
T {23 kOhm, matched} 940 695 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 600 820 0 0 {name=Mpairtail0 model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 620 790 0 0 {name=l10013 lab=pairtail}
C {devices/lab_pin.sym} 620 850 0 0 {name=l10014 lab=vss}
C {devices/lab_pin.sym} 580 820 0 0 {name=l10015 lab=nb}
C {devices/lab_pin.sym} 620 820 0 0 {name=l10016 lab=vss}
T {four unit copies of nb} 640 855 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 820 0 0 {name=Mpairtail1 model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 920 790 0 0 {name=l10017 lab=pairtail}
C {devices/lab_pin.sym} 920 850 0 0 {name=l10018 lab=vss}
C {devices/lab_pin.sym} 880 820 0 0 {name=l10019 lab=nb}
C {devices/lab_pin.sym} 920 820 0 0 {name=l10020 lab=vss}
T {four unit copies, eight units keep the pair linear} 940 855 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 820 0 0 {name=Mreferencesink model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 1320 790 0 0 {name=l10021 lab=referencediode}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l10022 lab=vss}
C {devices/lab_pin.sym} 1280 820 0 0 {name=l10023 lab=nb}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l10024 lab=vss}
T {four unit copies of nb} 1340 855 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1300 500 0 0 {name=Mreferencediode model=sg13_lv_pmos spiceprefix=X w=24u l=1u m=1 extra="ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u"}
C {devices/lab_pin.sym} 1320 470 0 0 {name=l10025 lab=vdd}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l10026 lab=referencediode}
C {devices/lab_pin.sym} 1280 500 0 0 {name=l10027 lab=referencediode}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l10028 lab=vdd}
T {pmos diode at four units} 1340 535 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 500 0 0 {name=Mreferencecopy model=sg13_lv_pmos spiceprefix=X w=24u l=1u m=1 extra="ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u"}
C {devices/lab_pin.sym} 1620 470 0 0 {name=l10029 lab=vdd}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l10030 lab=reference}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l10031 lab=referencediode}
C {devices/lab_pin.sym} 1620 500 0 0 {name=l10032 lab=vdd}
T {pmos copy at four units} 1640 535 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1620 660 0 0 {name=Rreference w=0.5e-6 l=28.9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l10033 lab=reference}
C {devices/lab_pin.sym} 1620 690 0 0 {name=l10034 lab=vss}
T {15 kOhm, 0.6 V at four units} 1640 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 660 0 0 {name=Creference model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l10035 lab=reference}
C {devices/lab_pin.sym} 1800 690 0 0 {name=l10036 lab=vss}
T {600 fF, holds the reference against pair kickback} 1820 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 820 0 0 {name=Cpairtail model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1100 790 0 0 {name=l10037 lab=pairtail}
C {devices/lab_pin.sym} 1100 850 0 0 {name=l10038 lab=vss}
T {local wire} 1120 855 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 660 0 0 {name=Cplus model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l10039 lab=plus}
C {devices/lab_pin.sym} 2000 690 0 0 {name=l10040 lab=vss}
T {local wire} 2020 695 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 660 0 0 {name=Cminus model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l10041 lab=minus}
C {devices/lab_pin.sym} 2200 690 0 0 {name=l10042 lab=vss}
T {local wire} 2220 695 0 0 0.2 0.2 {}
