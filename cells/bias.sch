v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=pd}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=nb}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=pb}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=vmid}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=nbp}
T {beta multiplier} -40 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 -80 0 0 {name=MP1 model=sg13_lv_pmos spiceprefix=X w=192u l=1u m=1 extra="ng=32 as=38.28p ad=36.48p ps=216.8u pd=204.2u"}
C {devices/lab_pin.sym} 20 -110 0 1 {name=l1 lab=degen}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l3 lab=pcore}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l4 lab=vdd}
T {four times MP2, weak inversion keeps the corners on one slope} -30 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 260 -80 0 0 {name=MP2 model=sg13_lv_pmos spiceprefix=X w=48u l=1u m=1 extra="ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u"}
C {devices/lab_pin.sym} 280 -110 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -50 0 1 {name=l6 lab=pcore}
C {devices/lab_pin.sym} 240 -80 0 0 {name=l7 lab=pcore}
C {devices/lab_pin.sym} 280 -80 0 1 {name=l8 lab=vdd}
T {diode, 4.5 uA in weak inversion} 230 -20 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 80 0 0 {name=MN1 model=sg13_lv_nmos spiceprefix=X w=4u l=2u m=1 extra="ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u"}
C {devices/lab_pin.sym} 20 50 0 1 {name=l9 lab=ncore}
C {devices/lab_pin.sym} 20 110 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -20 80 0 0 {name=l11 lab=ncore}
C {devices/lab_pin.sym} 20 80 0 1 {name=l12 lab=vss}
T {wide and long, weak inversion with low output conductance} -30 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 260 80 0 0 {name=MN2 model=sg13_lv_nmos spiceprefix=X w=4u l=2u m=1 extra="ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u"}
C {devices/lab_pin.sym} 280 50 0 1 {name=l13 lab=foot}
C {devices/lab_pin.sym} 280 110 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 240 80 0 0 {name=l15 lab=ncore}
C {devices/lab_pin.sym} 280 80 0 1 {name=l16 lab=vss}
T {matches MN1} 230 140 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 280 200 0 0 {name=R1 w=0.5e-6 l=40.145e-6 model=rsil body=vss spiceprefix=X b=15 m=1}
C {devices/lab_pin.sym} 280 170 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 280 230 0 1 {name=l18 lab=mix}
T {rsil, 9.0 kOhm} 250 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 280 330 0 0 {name=R6 w=1e-6 l=3.755e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 280 300 0 1 {name=l10101 lab=mix}
C {devices/lab_pin.sym} 280 360 0 1 {name=l10102 lab=degen}
T {rppd, 1.04 kOhm with its heads, a tenth of the mix sets a flat unit} 250 390 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 240 0 0 {name=MC2 model=sg13_lv_nmos spiceprefix=X w=64u l=0.5u m=1 extra="ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u"}
C {devices/lab_pin.sym} 540 210 0 1 {name=l10107 lab=pcore}
C {devices/lab_pin.sym} 540 270 0 1 {name=l10108 lab=foot}
C {devices/lab_pin.sym} 500 240 0 0 {name=l10109 lab=ngate}
C {devices/lab_pin.sym} 540 240 0 1 {name=l10110 lab=vss}
T {wide, low vgs leaves the regulator headroom} 490 300 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 520 80 0 0 {name=MN3 model=sg13_lv_nmos spiceprefix=X w=4u l=1u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 540 50 0 1 {name=l19 lab=pgen}
C {devices/lab_pin.sym} 540 110 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 500 80 0 0 {name=l21 lab=rep}
C {devices/lab_pin.sym} 540 80 0 1 {name=l22 lab=vss}
T {two nmos units from rep feed the pb diode} 490 140 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 520 -80 0 0 {name=MP3 model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 540 -110 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 540 -50 0 1 {name=l24 lab=pgen}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l25 lab=pgen}
C {devices/lab_pin.sym} 540 -80 0 1 {name=l26 lab=vdd}
T {two pmos units, pb diode} 490 -20 0 0 0.2 0.2 {}
T {start-up} 760 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 800 -80 0 0 {name=MS1 model=sg13_lv_pmos spiceprefix=X w=0.15u l=10u m=1 extra="ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u"}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l28 lab=kick}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l29 lab=pd}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l30 lab=vdd}
T {long and weak, 0.6 uA pull-up} 770 -20 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 800 80 0 0 {name=MS2 model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 820 50 0 1 {name=l31 lab=kick}
C {devices/lab_pin.sym} 820 110 0 1 {name=l32 lab=kickfoot}
C {devices/lab_pin.sym} 780 80 0 0 {name=l33 lab=rep}
C {devices/lab_pin.sym} 820 80 0 1 {name=l34 lab=vss}
T {pulls kick low once rep is up} 770 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1060 0 0 0 {name=MS3 model=sg13_lv_nmos spiceprefix=X w=0.5u l=4u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l35 lab=pcore}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l36 lab=ncore}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l37 lab=kick}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l38 lab=vss}
T {long, a few uA from pcore into ncore, off at vgs -0.35 V} 1030 60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1060 160 0 0 {name=MS4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1080 130 0 1 {name=l39 lab=kick}
C {devices/lab_pin.sym} 1080 190 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1040 160 0 0 {name=l41 lab=pd}
C {devices/lab_pin.sym} 1080 160 0 1 {name=l42 lab=vss}
T {holds kick low in power-down} 1030 220 0 0 0.2 0.2 {}
T {power-down} 1360 -200 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1440 -120 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l43 lab=pd}
C {devices/lab_pin.sym} 1480 -120 0 1 {name=l44 lab=pdb}
T {local pd complement} 1400 -80 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 80 0 0 {name=MD1 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l45 lab=ncore}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1380 80 0 0 {name=l47 lab=pd}
C {devices/lab_pin.sym} 1420 80 0 1 {name=l48 lab=vss}
T {minimum switch} 1370 140 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1660 -20 0 0 {name=MD2 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1680 -50 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1680 10 0 1 {name=l50 lab=pcore}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l51 lab=pdb}
C {devices/lab_pin.sym} 1680 -20 0 1 {name=l52 lab=vdd}
T {minimum switch} 1630 40 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1660 160 0 0 {name=MD3 model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1680 130 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1680 190 0 1 {name=l54 lab=pgen}
C {devices/lab_pin.sym} 1640 160 0 0 {name=l55 lab=pdb}
C {devices/lab_pin.sym} 1680 160 0 1 {name=l56 lab=vdd}
T {minimum switch} 1630 220 0 0 0.2 0.2 {}
T {nb and pb filters} -40 400 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R2 w=0.5e-6 l=33.2e-6 model=rhigh body=vss spiceprefix=X b=39 m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l57 lab=rep}
C {devices/lab_pin.sym} 0 630 0 1 {name=l58 lab=nb}
T {4 MOhm, pole near 8 kHz} -30 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 660 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 630 0 1 {name=l59 lab=nb}
C {devices/lab_pin.sym} 200 690 0 1 {name=l60 lab=vss}
T {5 pF, top plate on nb} 170 720 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 600 0 0 {name=MT1 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 520 570 0 1 {name=l61 lab=rep}
C {devices/lab_pin.sym} 520 630 0 1 {name=l62 lab=nb}
C {devices/lab_pin.sym} 480 600 0 0 {name=l63 lab=bypass}
C {devices/lab_pin.sym} 520 600 0 1 {name=l64 lab=vss}
T {bypass while the core settles} 470 660 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 720 600 0 0 {name=MT2 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 740 570 0 1 {name=l65 lab=nb}
C {devices/lab_pin.sym} 740 630 0 1 {name=l66 lab=rep}
C {devices/lab_pin.sym} 700 600 0 0 {name=l67 lab=bypassb}
C {devices/lab_pin.sym} 740 600 0 1 {name=l68 lab=rep}
T {well on rep, no junction leak into nb} 690 660 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 900 0 0 {name=R3 w=0.5e-6 l=33.2e-6 model=rhigh body=vss spiceprefix=X b=39 m=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l69 lab=pgen}
C {devices/lab_pin.sym} 0 930 0 1 {name=l70 lab=pb}
T {4 MOhm, pole near 16 kHz} -30 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 960 0 0 {name=C2 model=cap_cmim w=41e-6 l=41e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 930 0 1 {name=l71 lab=pb}
C {devices/lab_pin.sym} 200 990 0 1 {name=l72 lab=vdd}
T {2.5 pF to vdd, top plate on pb} 170 1020 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 500 900 0 0 {name=MT3 model=sg13_lv_nmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 520 870 0 1 {name=l73 lab=pgen}
C {devices/lab_pin.sym} 520 930 0 1 {name=l74 lab=pb}
C {devices/lab_pin.sym} 480 900 0 0 {name=l75 lab=bypass}
C {devices/lab_pin.sym} 520 900 0 1 {name=l76 lab=vss}
T {bypass while the core settles} 470 960 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 720 900 0 0 {name=MT4 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 740 870 0 1 {name=l77 lab=pb}
C {devices/lab_pin.sym} 740 930 0 1 {name=l78 lab=pgen}
C {devices/lab_pin.sym} 700 900 0 0 {name=l79 lab=bypassb}
C {devices/lab_pin.sym} 740 900 0 1 {name=l80 lab=pgen}
T {well on pgen, no junction leak into pb} 690 960 0 0 0.2 0.2 {}
T {bypass timer} 1060 400 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 1100 540 0 0 {name=MU1 model=sg13_lv_pmos spiceprefix=X w=3u l=1u m=1 extra="ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l82 lab=timer}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l83 lab=pcore}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l84 lab=vdd}
T {1/16 of MP2, about 0.3 uA, ends the bypass after rep settles} 1070 600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 680 0 0 {name=C3 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 650 0 1 {name=l85 lab=timer}
C {devices/lab_pin.sym} 1120 710 0 1 {name=l86 lab=vss}
T {0.75 to 1.3 us of bypass} 1090 740 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1300 680 0 0 {name=MU2 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1320 650 0 1 {name=l87 lab=timer}
C {devices/lab_pin.sym} 1320 710 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1280 680 0 0 {name=l89 lab=pd}
C {devices/lab_pin.sym} 1320 680 0 1 {name=l90 lab=vss}
T {resets the timer} 1270 740 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1540 540 0 0 {name=x2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1500 540 0 0 {name=l91 lab=timer}
C {devices/lab_pin.sym} 1580 540 0 1 {name=l92 lab=waiting}
T {threshold near vdd/2} 1500 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1780 540 0 0 {name=x3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1720 520 0 0 {name=l93 lab=pd}
C {devices/lab_pin.sym} 1720 560 0 0 {name=l94 lab=waiting}
C {devices/lab_pin.sym} 1840 540 0 1 {name=l95 lab=bypassb}
T {bypass in power-down too} 1740 580 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 540 0 0 {name=x4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 1960 540 0 0 {name=l96 lab=bypassb}
C {devices/lab_pin.sym} 2040 540 0 1 {name=l97 lab=bypass}
T {n gate drive} 1960 580 0 0 0.2 0.2 {}
T {vmid buffer} -40 1100 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 1220 0 0 {name=MV1 model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 20 1190 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 20 1250 0 1 {name=l99 lab=divtop}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l100 lab=pd}
C {devices/lab_pin.sym} 20 1220 0 1 {name=l101 lab=vdd}
T {opens the divider in power-down} -30 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 1360 0 0 {name=R4 w=0.5e-6 l=19.7e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l102 lab=divtop}
C {devices/lab_pin.sym} 20 1390 0 1 {name=l103 lab=vref}
T {1.5 % short against the buffer offset} -10 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 1500 0 0 {name=R5 w=0.5e-6 l=20e-6 model=rhigh body=vss spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l104 lab=vref}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l105 lab=vss}
T {120 kOhm, 5 uA divider} -10 1560 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 1380 0 0 {name=MV2 model=sg13_lv_nmos spiceprefix=X w=16u l=2u m=1 extra="ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u"}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l106 lab=mirror}
C {devices/lab_pin.sym} 320 1410 0 1 {name=l107 lab=tail}
C {devices/lab_pin.sym} 280 1380 0 0 {name=l108 lab=vref}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l109 lab=vss}
T {wide pair for input headroom} 270 1440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 560 1380 0 0 {name=MV3 model=sg13_lv_nmos spiceprefix=X w=16u l=2u m=1 extra="ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u"}
C {devices/lab_pin.sym} 580 1350 0 1 {name=l110 lab=drive}
C {devices/lab_pin.sym} 580 1410 0 1 {name=l111 lab=tail}
C {devices/lab_pin.sym} 540 1380 0 0 {name=l112 lab=replica}
C {devices/lab_pin.sym} 580 1380 0 1 {name=l113 lab=vss}
T {matched half} 530 1440 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1220 0 0 {name=MV4 model=sg13_lv_pmos spiceprefix=X w=24u l=2u m=1 extra="ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u"}
C {devices/lab_pin.sym} 320 1190 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l115 lab=mirror}
C {devices/lab_pin.sym} 280 1220 0 0 {name=l116 lab=mirror}
C {devices/lab_pin.sym} 320 1220 0 1 {name=l117 lab=vdd}
T {wide load, low vsg against offset} 270 1280 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 560 1220 0 0 {name=MV5 model=sg13_lv_pmos spiceprefix=X w=24u l=2u m=1 extra="ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u"}
C {devices/lab_pin.sym} 580 1190 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 580 1250 0 1 {name=l119 lab=drive}
C {devices/lab_pin.sym} 540 1220 0 0 {name=l120 lab=mirror}
C {devices/lab_pin.sym} 580 1220 0 1 {name=l121 lab=vdd}
T {load mirror} 530 1280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 430 1520 0 0 {name=MV6 model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 450 1490 0 1 {name=l122 lab=tail}
C {devices/lab_pin.sym} 450 1550 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 410 1520 0 0 {name=l124 lab=nb}
C {devices/lab_pin.sym} 450 1520 0 1 {name=l125 lab=vss}
T {one nmos unit, 10 uA tail} 400 1580 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 1220 0 0 {name=MV7 model=sg13_lv_nmos spiceprefix=X w=32u l=0.5u m=1 extra="ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u"}
C {devices/lab_pin.sym} 840 1190 0 1 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 840 1250 0 1 {name=l127 lab=replica}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l128 lab=drive}
C {devices/lab_pin.sym} 840 1220 0 1 {name=l129 lab=vss}
T {replica follower, wide for low vgs} 790 1280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 820 1380 0 0 {name=MV8 model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 840 1350 0 1 {name=l130 lab=replica}
C {devices/lab_pin.sym} 840 1410 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l132 lab=nb}
C {devices/lab_pin.sym} 840 1380 0 1 {name=l133 lab=vss}
T {one nmos unit} 790 1440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1080 1220 0 0 {name=MV9 model=sg13_lv_nmos spiceprefix=X w=256u l=0.5u m=1 extra="ng=64 as=49.84p ad=48.64p ps=288.9u pd=280.3u"}
C {devices/lab_pin.sym} 1100 1190 0 1 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 1100 1250 0 1 {name=l135 lab=vmid}
C {devices/lab_pin.sym} 1060 1220 0 0 {name=l136 lab=drive}
C {devices/lab_pin.sym} 1100 1220 0 1 {name=l137 lab=vss}
T {eight times the replica, drives the 25 pF} 1050 1280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1080 1380 0 0 {name=MV10 model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 1100 1350 0 1 {name=l138 lab=vmid}
C {devices/lab_pin.sym} 1100 1410 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1060 1380 0 0 {name=l140 lab=nb}
C {devices/lab_pin.sym} 1100 1380 0 1 {name=l141 lab=vss}
T {four nmos units sink} 1050 1440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1340 1380 0 0 {name=MV11 model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 1360 1350 0 1 {name=l142 lab=vmid}
C {devices/lab_pin.sym} 1360 1410 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1320 1380 0 0 {name=l144 lab=nb}
C {devices/lab_pin.sym} 1360 1380 0 1 {name=l145 lab=vss}
T {four nmos units sink} 1310 1440 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1220 0 0 {name=MV12 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1620 1190 0 1 {name=l146 lab=drive}
C {devices/lab_pin.sym} 1620 1250 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1580 1220 0 0 {name=l148 lab=pd}
C {devices/lab_pin.sym} 1620 1220 0 1 {name=l149 lab=vss}
T {follower gates off in power-down} 1570 1280 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 1380 0 0 {name=MV13 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 1620 1350 0 1 {name=l150 lab=vmid}
C {devices/lab_pin.sym} 1620 1410 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1580 1380 0 0 {name=l152 lab=pd}
C {devices/lab_pin.sym} 1620 1380 0 1 {name=l153 lab=vss}
T {vmid low in power-down} 1570 1440 0 0 0.2 0.2 {}
T {wire estimates} -40 1700 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l154 lab=pd}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l155 lab=vss}
T {to nine gates} -30 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 1800 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 160 1770 0 1 {name=l156 lab=ncore}
C {devices/lab_pin.sym} 160 1830 0 1 {name=l157 lab=vss}
T {50 um, core node} 130 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 1800 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l158 lab=pcore}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l159 lab=vss}
T {100 um over the pmos pair} 290 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 1800 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 1770 0 1 {name=l160 lab=degen}
C {devices/lab_pin.sym} 480 1830 0 1 {name=l161 lab=vss}
T {20 um} 450 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 1800 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 640 1770 0 1 {name=l162 lab=pgen}
C {devices/lab_pin.sym} 640 1830 0 1 {name=l163 lab=vss}
T {30 um} 610 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 1800 0 0 {name=CW6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 1770 0 1 {name=l164 lab=kick}
C {devices/lab_pin.sym} 800 1830 0 1 {name=l165 lab=vss}
T {20 um} 770 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 1800 0 0 {name=CW7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 1770 0 1 {name=l166 lab=pdb}
C {devices/lab_pin.sym} 960 1830 0 1 {name=l167 lab=vss}
T {30 um} 930 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 1800 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1120 1770 0 1 {name=l168 lab=nb}
C {devices/lab_pin.sym} 1120 1830 0 1 {name=l169 lab=vss}
T {filter to pin} 1090 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 1800 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l170 lab=pb}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l171 lab=vss}
T {filter to pin} 1250 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 1800 0 0 {name=CW10 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1440 1770 0 1 {name=l172 lab=timer}
C {devices/lab_pin.sym} 1440 1830 0 1 {name=l173 lab=vss}
T {20 um} 1410 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2000 0 0 {name=CW11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l174 lab=waiting}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l175 lab=vss}
T {20 um} -30 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 2000 0 0 {name=CW12 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 160 1970 0 1 {name=l176 lab=bypass}
C {devices/lab_pin.sym} 160 2030 0 1 {name=l177 lab=vss}
T {to two switches} 130 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 320 2000 0 0 {name=CW13 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l178 lab=bypassb}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l179 lab=vss}
T {to two switches} 290 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 480 2000 0 0 {name=CW14 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 480 1970 0 1 {name=l180 lab=divtop}
C {devices/lab_pin.sym} 480 2030 0 1 {name=l181 lab=vss}
T {20 um} 450 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 2000 0 0 {name=CW15 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 640 1970 0 1 {name=l182 lab=vref}
C {devices/lab_pin.sym} 640 2030 0 1 {name=l183 lab=vss}
T {20 um} 610 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 2000 0 0 {name=CW16 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 800 1970 0 1 {name=l184 lab=mirror}
C {devices/lab_pin.sym} 800 2030 0 1 {name=l185 lab=vss}
T {30 um} 770 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 960 2000 0 0 {name=CW17 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 960 1970 0 1 {name=l186 lab=tail}
C {devices/lab_pin.sym} 960 2030 0 1 {name=l187 lab=vss}
T {30 um} 930 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1120 2000 0 0 {name=CW18 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1120 1970 0 1 {name=l188 lab=drive}
C {devices/lab_pin.sym} 1120 2030 0 1 {name=l189 lab=vss}
T {to both followers} 1090 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1280 2000 0 0 {name=CW19 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1280 1970 0 1 {name=l190 lab=replica}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=l191 lab=vss}
T {30 um} 1250 2060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1440 2000 0 0 {name=CW20 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1440 1970 0 1 {name=l192 lab=vmid}
C {devices/lab_pin.sym} 1440 2030 0 1 {name=l193 lab=vss}
T {follower to pin} 1410 2060 0 0 0.2 0.2 {}
T {pump core, rppd only} 2160 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 2200 -80 0 0 {name=MP1P model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 2220 -110 0 0 {name=l10001 lab=vdd}
C {devices/lab_pin.sym} 2220 -50 0 0 {name=l10002 lab=nbp}
C {devices/lab_pin.sym} 2180 -80 0 0 {name=l10003 lab=pcorep}
C {devices/lab_pin.sym} 2220 -80 0 0 {name=l10004 lab=vdd}
T {two pmos units, mirror} 2240 -45 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2460 -80 0 0 {name=MP2P model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 2480 -110 0 0 {name=l10005 lab=vdd}
C {devices/lab_pin.sym} 2480 -50 0 0 {name=l10006 lab=pcorep}
C {devices/lab_pin.sym} 2440 -80 0 0 {name=l10007 lab=pcorep}
C {devices/lab_pin.sym} 2480 -80 0 0 {name=l10008 lab=vdd}
T {two pmos units, diode} 2500 -45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2200 80 0 0 {name=MN1P model=sg13_lv_nmos spiceprefix=X w=4u l=1u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 2220 50 0 0 {name=l10009 lab=nbp}
C {devices/lab_pin.sym} 2220 110 0 0 {name=l10010 lab=vss}
C {devices/lab_pin.sym} 2180 80 0 0 {name=l10011 lab=nbp}
C {devices/lab_pin.sym} 2220 80 0 0 {name=l10012 lab=vss}
T {two nmos units, 10 uA each} 2240 115 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2460 80 0 0 {name=MN2P model=sg13_lv_nmos spiceprefix=X w=16u l=1u m=1 extra="ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u"}
C {devices/lab_pin.sym} 2480 50 0 0 {name=l10013 lab=pcorep}
C {devices/lab_pin.sym} 2480 110 0 0 {name=l10014 lab=degenp}
C {devices/lab_pin.sym} 2440 80 0 0 {name=l10015 lab=nbp}
C {devices/lab_pin.sym} 2480 80 0 0 {name=l10016 lab=vss}
T {four times wider for the vgs step} 2500 115 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 200 0 0 {name=R1P w=1e-6 l=20.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2480 170 0 0 {name=l10017 lab=degenp}
C {devices/lab_pin.sym} 2480 230 0 0 {name=l10018 lab=vss}
T {5.3 kOhm, the pump current times the filter resistor follows 1/mobility} 2500 235 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2720 80 0 0 {name=MS2P model=sg13_lv_nmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2740 50 0 0 {name=l10019 lab=kickfoot}
C {devices/lab_pin.sym} 2740 110 0 0 {name=l10020 lab=vss}
C {devices/lab_pin.sym} 2700 80 0 0 {name=l10021 lab=nbp}
C {devices/lab_pin.sym} 2740 80 0 0 {name=l10022 lab=vss}
T {pulls kick low once the pump core runs too} 2760 115 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2720 -80 0 0 {name=MS3P model=sg13_lv_nmos spiceprefix=X w=1u l=0.5u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2740 -110 0 0 {name=l10023 lab=pcorep}
C {devices/lab_pin.sym} 2740 -50 0 0 {name=l10024 lab=nbp}
C {devices/lab_pin.sym} 2700 -80 0 0 {name=l10025 lab=kick}
C {devices/lab_pin.sym} 2740 -80 0 0 {name=l10026 lab=vss}
T {kicks the pump core} 2760 -45 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2980 80 0 0 {name=MD1P model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 3000 50 0 0 {name=l10027 lab=nbp}
C {devices/lab_pin.sym} 3000 110 0 0 {name=l10028 lab=vss}
C {devices/lab_pin.sym} 2960 80 0 0 {name=l10029 lab=pd}
C {devices/lab_pin.sym} 3000 80 0 0 {name=l10030 lab=vss}
T {minimum switch} 3020 115 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2980 -80 0 0 {name=MD2P model=sg13_lv_pmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 3000 -110 0 0 {name=l10031 lab=vdd}
C {devices/lab_pin.sym} 3000 -50 0 0 {name=l10032 lab=pcorep}
C {devices/lab_pin.sym} 2960 -80 0 0 {name=l10033 lab=pdb}
C {devices/lab_pin.sym} 3000 -80 0 0 {name=l10034 lab=vdd}
T {minimum switch} 3020 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 -80 0 0 {name=CW21 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 3200 -110 0 0 {name=l10035 lab=nbp}
C {devices/lab_pin.sym} 3200 -50 0 0 {name=l10036 lab=vss}
T {400 um to the pump} 3220 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3350 -80 0 0 {name=CW22 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 3350 -110 0 0 {name=l10037 lab=pcorep}
C {devices/lab_pin.sym} 3350 -50 0 0 {name=l10038 lab=vss}
T {50 um, core node} 3370 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3500 -80 0 0 {name=CW23 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 3500 -110 0 0 {name=l10039 lab=degenp}
C {devices/lab_pin.sym} 3500 -50 0 0 {name=l10040 lab=vss}
T {20 um} 3520 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3650 -80 0 0 {name=CW24 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 3650 -110 0 0 {name=l10041 lab=kickfoot}
C {devices/lab_pin.sym} 3650 -50 0 0 {name=l10042 lab=vss}
T {local wire} 3670 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4100 -80 0 0 {name=CW27 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4100 -110 0 0 {name=l10113 lab=foot}
C {devices/lab_pin.sym} 4100 -50 0 0 {name=l10114 lab=vss}
T {20 um} 4120 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4250 -80 0 0 {name=CW28 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 4250 -110 0 0 {name=l10115 lab=mix}
C {devices/lab_pin.sym} 4250 -50 0 0 {name=l10116 lab=vss}
T {20 um} 4270 -45 0 0 0.2 0.2 {}
T {supply cascodes} 4400 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 4440 -80 0 0 {name=MP1C model=sg13_lv_pmos spiceprefix=X w=96u l=1u m=1 extra="ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u"}
C {devices/lab_pin.sym} 4460 -110 0 1 {name=l20001 lab=d1}
C {devices/lab_pin.sym} 4460 -50 0 1 {name=l20002 lab=ncore}
C {devices/lab_pin.sym} 4420 -80 0 0 {name=l20003 lab=pcas}
C {devices/lab_pin.sym} 4460 -80 0 1 {name=l20004 lab=d1}
T {holds MP1 drain against supply, well on its source} 4410 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4700 -80 0 0 {name=MPB0 model=sg13_lv_pmos spiceprefix=X w=2u l=0.13u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 4720 -110 0 1 {name=l20005 lab=vdd}
C {devices/lab_pin.sym} 4720 -50 0 1 {name=l20006 lab=ps}
C {devices/lab_pin.sym} 4680 -80 0 0 {name=l20007 lab=pd}
C {devices/lab_pin.sym} 4720 -80 0 1 {name=l20008 lab=vdd}
T {opens the pcas stack in power-down} 4670 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4700 80 0 0 {name=MPB1 model=sg13_lv_pmos spiceprefix=X w=6u l=1u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 4720 50 0 1 {name=l20009 lab=ps}
C {devices/lab_pin.sym} 4720 110 0 1 {name=l20010 lab=pb1}
C {devices/lab_pin.sym} 4680 80 0 0 {name=l20011 lab=pb1}
C {devices/lab_pin.sym} 4720 80 0 1 {name=l20012 lab=ps}
T {at MP2 density, one Vsg of MP2} 4670 140 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 4700 240 0 0 {name=MPB2 model=sg13_lv_pmos spiceprefix=X w=6u l=1u m=1 extra="ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u"}
C {devices/lab_pin.sym} 4720 210 0 1 {name=l20013 lab=pb1}
C {devices/lab_pin.sym} 4720 270 0 1 {name=l20014 lab=pcas}
C {devices/lab_pin.sym} 4680 240 0 0 {name=l20015 lab=pcas}
C {devices/lab_pin.sym} 4720 240 0 1 {name=l20016 lab=pb1}
T {at MAC density, so MA sits at the Vds of MP2} 4670 300 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4960 80 0 0 {name=MNB model=sg13_lv_nmos spiceprefix=X w=1u l=4u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 4980 50 0 1 {name=l20017 lab=pcas}
C {devices/lab_pin.sym} 4980 110 0 1 {name=l20018 lab=nbx}
C {devices/lab_pin.sym} 4940 80 0 0 {name=l20019 lab=ncore}
C {devices/lab_pin.sym} 4980 80 0 1 {name=l20020 lab=vss}
T {0.6 uA stack sink, self-cascode} 4930 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 4960 240 0 0 {name=MNB1 model=sg13_lv_nmos spiceprefix=X w=4u l=4u m=1 extra="ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 4980 210 0 1 {name=l20021 lab=nbx}
C {devices/lab_pin.sym} 4980 270 0 1 {name=l20022 lab=vss}
C {devices/lab_pin.sym} 4940 240 0 0 {name=l20023 lab=ncore}
C {devices/lab_pin.sym} 4980 240 0 1 {name=l20024 lab=vss}
T {wide bottom in triode fits 0.25 V of pcas} 4930 300 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 5220 80 0 0 {name=MS5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=1u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 5240 50 0 1 {name=l20025 lab=pcas}
C {devices/lab_pin.sym} 5240 110 0 1 {name=l20026 lab=vss}
C {devices/lab_pin.sym} 5200 80 0 0 {name=l20027 lab=kick}
C {devices/lab_pin.sym} 5240 80 0 1 {name=l20028 lab=vss}
T {holds pcas low until the core runs} 5190 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 5220 240 0 0 {name=MD4 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 5240 210 0 1 {name=l20029 lab=pcas}
C {devices/lab_pin.sym} 5240 270 0 1 {name=l20030 lab=vss}
C {devices/lab_pin.sym} 5200 240 0 0 {name=l20031 lab=pd}
C {devices/lab_pin.sym} 5240 240 0 1 {name=l20032 lab=vss}
T {minimum switch} 5190 300 0 0 0.2 0.2 {}
T {foot regulator} 5480 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 5520 -80 0 0 {name=MOT model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 5540 -110 0 1 {name=l20033 lab=vdd}
C {devices/lab_pin.sym} 5540 -50 0 1 {name=l20034 lab=tailp}
C {devices/lab_pin.sym} 5500 -80 0 0 {name=l20035 lab=pcore}
C {devices/lab_pin.sym} 5540 -80 0 1 {name=l20036 lab=vdd}
T {a quarter of MP2, 1 uA tail} 5490 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 5780 -80 0 0 {name=MOA model=sg13_lv_pmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 5800 -110 0 1 {name=l20037 lab=tailp}
C {devices/lab_pin.sym} 5800 -50 0 1 {name=l20038 lab=ngate}
C {devices/lab_pin.sym} 5760 -80 0 0 {name=l20039 lab=foot}
C {devices/lab_pin.sym} 5800 -80 0 1 {name=l20040 lab=tailp}
T {narrow for vsg, drains above ngate} 5750 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 6040 -80 0 0 {name=MOB model=sg13_lv_pmos spiceprefix=X w=1u l=1u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 6060 -110 0 1 {name=l20041 lab=tailp}
C {devices/lab_pin.sym} 6060 -50 0 1 {name=l20042 lab=nl}
C {devices/lab_pin.sym} 6020 -80 0 0 {name=l20043 lab=ncore}
C {devices/lab_pin.sym} 6060 -80 0 1 {name=l20044 lab=tailp}
T {matches MOA} 6010 -20 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 6040 80 0 0 {name=MOL model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 6060 50 0 1 {name=l20045 lab=nl}
C {devices/lab_pin.sym} 6060 110 0 1 {name=l20046 lab=vss}
C {devices/lab_pin.sym} 6020 80 0 0 {name=l20047 lab=nl}
C {devices/lab_pin.sym} 6060 80 0 1 {name=l20048 lab=vss}
T {long, nl near ngate against offset} 6010 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 5780 80 0 0 {name=MOM model=sg13_lv_nmos spiceprefix=X w=0.5u l=8u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 5800 50 0 1 {name=l20049 lab=ngate}
C {devices/lab_pin.sym} 5800 110 0 1 {name=l20050 lab=vss}
C {devices/lab_pin.sym} 5760 80 0 0 {name=l20051 lab=nl}
C {devices/lab_pin.sym} 5800 80 0 1 {name=l20052 lab=vss}
T {matches MOL} 5750 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 5520 240 0 0 {name=MD5 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.5u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 5540 210 0 1 {name=l20053 lab=ngate}
C {devices/lab_pin.sym} 5540 270 0 1 {name=l20054 lab=vss}
C {devices/lab_pin.sym} 5500 240 0 0 {name=l20055 lab=pd}
C {devices/lab_pin.sym} 5540 240 0 1 {name=l20056 lab=vss}
T {long switch, low leak onto ngate} 5490 300 0 0 0.2 0.2 {}
T {nb reference} 6300 -200 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 6340 -80 0 0 {name=MA model=sg13_lv_pmos spiceprefix=X w=144u l=1u m=1 extra="ng=24 as=29.16p ad=27.36p ps=165.7u pd=153.1u"}
C {devices/lab_pin.sym} 6360 -110 0 1 {name=l20057 lab=vdd}
C {devices/lab_pin.sym} 6360 -50 0 1 {name=l20058 lab=pa}
C {devices/lab_pin.sym} 6320 -80 0 0 {name=l20059 lab=pcore}
C {devices/lab_pin.sym} 6360 -80 0 1 {name=l20060 lab=vdd}
T {three MP2, 6 um fingers as MP2} 6310 -20 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 6600 -80 0 0 {name=MAC model=sg13_lv_pmos spiceprefix=X w=96u l=1u m=1 extra="ng=8 as=21.84p ad=18.24p ps=123.6u pd=99.04u"}
C {devices/lab_pin.sym} 6620 -110 0 1 {name=l20061 lab=pa}
C {devices/lab_pin.sym} 6620 -50 0 1 {name=l20062 lab=rep}
C {devices/lab_pin.sym} 6580 -80 0 0 {name=l20063 lab=pcas}
C {devices/lab_pin.sym} 6620 -80 0 1 {name=l20064 lab=pa}
T {holds MA at the Vds of MP2} 6570 -20 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 6600 80 0 0 {name=MND model=sg13_lv_nmos spiceprefix=X w=3u l=1u m=1 extra="ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u"}
C {devices/lab_pin.sym} 6620 50 0 1 {name=l20065 lab=rep}
C {devices/lab_pin.sym} 6620 110 0 1 {name=l20066 lab=vss}
C {devices/lab_pin.sym} 6580 80 0 0 {name=l20067 lab=rep}
C {devices/lab_pin.sym} 6620 80 0 1 {name=l20068 lab=vss}
T {three half units, 1.5 um fingers set the corner spread} 6570 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 6860 80 0 0 {name=MD6 model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 6880 50 0 1 {name=l20069 lab=rep}
C {devices/lab_pin.sym} 6880 110 0 1 {name=l20070 lab=vss}
C {devices/lab_pin.sym} 6840 80 0 0 {name=l20071 lab=pd}
C {devices/lab_pin.sym} 6880 80 0 1 {name=l20072 lab=vss}
T {minimum switch} 6830 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7100 -80 0 0 {name=CW29 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 7100 -110 0 1 {name=l20073 lab=d1}
C {devices/lab_pin.sym} 7100 -50 0 1 {name=l20074 lab=vss}
T {30 um} 7070 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7250 -80 0 0 {name=CW30 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 7250 -110 0 1 {name=l20075 lab=pcas}
C {devices/lab_pin.sym} 7250 -50 0 1 {name=l20076 lab=vss}
T {to four gates} 7220 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7400 -80 0 0 {name=CW31 model=cparasitic C=6f spiceprefix=X}
C {devices/lab_pin.sym} 7400 -110 0 1 {name=l20077 lab=rep}
C {devices/lab_pin.sym} 7400 -50 0 1 {name=l20078 lab=vss}
T {to the filter and four gates} 7370 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7550 -80 0 0 {name=CW32 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 7550 -110 0 1 {name=l20079 lab=pa}
C {devices/lab_pin.sym} 7550 -50 0 1 {name=l20080 lab=vss}
T {30 um} 7520 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7700 -80 0 0 {name=CW33 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 7700 -110 0 1 {name=l20081 lab=ngate}
C {devices/lab_pin.sym} 7700 -50 0 1 {name=l20082 lab=vss}
T {20 um} 7670 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7850 -80 0 0 {name=CW34 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 7850 -110 0 1 {name=l20083 lab=tailp}
C {devices/lab_pin.sym} 7850 -50 0 1 {name=l20084 lab=vss}
T {20 um} 7820 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8000 -80 0 0 {name=CW35 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 8000 -110 0 1 {name=l20085 lab=nl}
C {devices/lab_pin.sym} 8000 -50 0 1 {name=l20086 lab=vss}
T {local wire} 7970 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8150 -80 0 0 {name=CW36 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 8150 -110 0 1 {name=l20087 lab=ps}
C {devices/lab_pin.sym} 8150 -50 0 1 {name=l20088 lab=vss}
T {local wire} 8120 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8300 -80 0 0 {name=CW37 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 8300 -110 0 1 {name=l20089 lab=pb1}
C {devices/lab_pin.sym} 8300 -50 0 1 {name=l20090 lab=vss}
T {local wire} 8270 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 8450 -80 0 0 {name=CW38 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 8450 -110 0 1 {name=l20091 lab=nbx}
C {devices/lab_pin.sym} 8450 -50 0 1 {name=l20092 lab=vss}
T {local wire} 8420 -20 0 0 0.2 0.2 {}
