v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -540 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -510 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -400 -480 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -400 -450 0 0 {name=p6 lab=dnb}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=vc1}
C {devices/ipin.sym} -400 -360 0 0 {name=p9 lab=nb}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=hold}
C {devices/ipin.sym} -400 -300 0 0 {name=p11 lab=vmid}
C {devices/pmos4.sym} 0 -300 0 0 {name=MPenable model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=uptop}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=hold}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=vdd}
T {hold turns the source off} 40 -260 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 -200 0 0 {name=MPsource model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 lab=upcurrent}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=pcs}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l7 lab=uptop}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l8 lab=vdd}
T {two unit pmos, set by the amplifier} 40 -160 0 0 0.2 0.2 {}
C {devices/pmos4.sym} -120 -100 0 0 {name=MPout model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} -100 -70 0 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} -140 -100 0 0 {name=l10 lab=upb}
C {devices/lab_pin.sym} -100 -130 0 0 {name=l11 lab=upcurrent}
C {devices/lab_pin.sym} -100 -100 0 0 {name=l12 lab=vdd}
T {small, for little injection} -80 -60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 120 -100 0 0 {name=MPdump model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 140 -70 0 0 {name=l13 lab=dump}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l14 lab=up}
C {devices/lab_pin.sym} 140 -130 0 0 {name=l15 lab=upcurrent}
C {devices/lab_pin.sym} 140 -100 0 0 {name=l16 lab=vdd}
T {same as its output switch} 160 -60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} -120 100 0 0 {name=MNout model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} -100 70 0 0 {name=l17 lab=vctrl}
C {devices/lab_pin.sym} -140 100 0 0 {name=l18 lab=dn}
C {devices/lab_pin.sym} -100 130 0 0 {name=l19 lab=downcurrent}
C {devices/lab_pin.sym} -100 100 0 0 {name=l20 lab=vss}
T {gate load equal to the pmos} -80 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 120 100 0 0 {name=MNdump model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 140 70 0 0 {name=l21 lab=dump}
C {devices/lab_pin.sym} 100 100 0 0 {name=l22 lab=dnb}
C {devices/lab_pin.sym} 140 130 0 0 {name=l23 lab=downcurrent}
C {devices/lab_pin.sym} 140 100 0 0 {name=l24 lab=vss}
T {same as its output switch} 160 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 200 0 0 {name=MNsink model=sg13_lv_nmos spiceprefix=X w=4u l=1u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=downcurrent}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=downfoot}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {two unit nmos, 20 uA} 40 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 0 300 0 0 {name=MNenable model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l29 lab=downfoot}
C {devices/lab_pin.sym} -20 300 0 0 {name=l30 lab=holdb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l32 lab=vss}
T {hold turns the sink off} 40 340 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -300 0 0 {name=MPrepenable model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l33 lab=reptop}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l36 lab=vdd}
T {copy of the enable, on} 440 -260 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -200 0 0 {name=MPrepsource model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l37 lab=repup}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l38 lab=pcs}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l39 lab=reptop}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l40 lab=vdd}
T {copy of the output source} 440 -160 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 400 -100 0 0 {name=MPrepswitch model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l41 lab=replica}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l43 lab=repup}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l44 lab=vdd}
T {copy of the switch, on} 440 -60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 100 0 0 {name=MNrepswitch model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 420 70 0 0 {name=l45 lab=replica}
C {devices/lab_pin.sym} 380 100 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 420 130 0 0 {name=l47 lab=repdown}
C {devices/lab_pin.sym} 420 100 0 0 {name=l48 lab=vss}
T {copy of the switch, on} 440 140 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 200 0 0 {name=MNrepsink model=sg13_lv_nmos spiceprefix=X w=4u l=1u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 420 170 0 0 {name=l49 lab=repdown}
C {devices/lab_pin.sym} 380 200 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 420 230 0 0 {name=l51 lab=repfoot}
C {devices/lab_pin.sym} 420 200 0 0 {name=l52 lab=vss}
T {copy of the output sink} 440 240 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 400 300 0 0 {name=MNrepenable model=sg13_lv_nmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 420 270 0 0 {name=l53 lab=repfoot}
C {devices/lab_pin.sym} 380 300 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l56 lab=vss}
T {copy of the enable, on} 440 340 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 800 -200 0 0 {name=MPampdiode model=sg13_lv_pmos spiceprefix=X w=3u l=1u m=1 extra="ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l57 lab=ampmirror}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l58 lab=ampmirror}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l60 lab=vdd}
T {same density as the sources} 840 -160 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1000 -200 0 0 {name=MPampout model=sg13_lv_pmos spiceprefix=X w=3u l=1u m=1 extra="ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u"}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l61 lab=pcs}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l62 lab=ampmirror}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l64 lab=vdd}
T {matches the diode} 1040 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 800 0 0 0 {name=MNampplus model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l65 lab=ampmirror}
C {devices/lab_pin.sym} 780 0 0 0 {name=l66 lab=replica}
C {devices/lab_pin.sym} 820 30 0 0 {name=l67 lab=amptail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l68 lab=vss}
T {weak inversion, works down to 0.35 V} 840 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1000 0 0 0 {name=MNampminus model=sg13_lv_nmos spiceprefix=X w=4u l=0.5u m=1 extra="ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u"}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l69 lab=pcs}
C {devices/lab_pin.sym} 980 0 0 0 {name=l70 lab=vctrl}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l71 lab=amptail}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l72 lab=vss}
T {matches the other input} 1040 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 200 0 0 {name=MNamptail model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 920 170 0 0 {name=l73 lab=amptail}
C {devices/lab_pin.sym} 880 200 0 0 {name=l74 lab=nb}
C {devices/lab_pin.sym} 920 230 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 920 200 0 0 {name=l76 lab=vss}
T {one unit, 10 uA} 940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -200 0 0 {name=Ccomp model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l77 lab=pcs}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l78 lab=zero}
T {miller, splits the two poles} 1220 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -200 0 0 {name=Rzero w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l79 lab=zero}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l80 lab=replica}
T {moves the miller zero out} 1320 -165 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1400 -200 0 0 {name=MPfollowdiode model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l81 lab=followmirror}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l82 lab=followmirror}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l84 lab=vdd}
T {wide, inputs work up to 0.85 V} 1440 -160 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1600 -200 0 0 {name=MPfollowload model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u"}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l85 lab=followfirst}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l86 lab=followmirror}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l88 lab=vdd}
T {matches the diode} 1640 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1400 0 0 0 {name=MNfollowplus model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l89 lab=followmirror}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l90 lab=dump}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l91 lab=followtail}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l92 lab=vss}
T {weak inversion, works down to 0.35 V} 1440 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1600 0 0 0 {name=MNfollowminus model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l93 lab=followfirst}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l94 lab=vctrl}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l95 lab=followtail}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l96 lab=vss}
T {matches the other input} 1640 40 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1500 200 0 0 {name=MNfollowtail model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l97 lab=followtail}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l98 lab=nb}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l100 lab=vss}
T {one unit, 10 uA} 1540 240 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1800 -200 0 0 {name=MPfollowdrive model=sg13_lv_pmos spiceprefix=X w=72u l=1u m=1 extra="ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u"}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l101 lab=dump}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l102 lab=followfirst}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l104 lab=vdd}
T {density of the loads when idle, so no offset} 1840 -160 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1800 200 0 0 {name=MNfollowsink model=sg13_lv_nmos spiceprefix=X w=6u l=1u m=1 extra="ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u"}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l105 lab=dump}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l106 lab=nb}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l108 lab=vss}
T {three units, above the two-unit source} 1840 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -200 0 0 {name=Cfollow model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -230 0 0 {name=l109 lab=followfirst}
C {devices/lab_pin.sym} 2000 -170 0 0 {name=l110 lab=followzero}
T {miller, splits the two poles} 2020 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -200 0 0 {name=Rfollow w=1e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -230 0 0 {name=l111 lab=followzero}
C {devices/lab_pin.sym} 2100 -170 0 0 {name=l112 lab=dump}
T {moves the miller zero out} 2120 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 0 0 0 {name=Cdump model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l113 lab=dump}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l114 lab=vss}
T {takes the step while one side pulses} 2220 35 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2000 -300 0 0 {name=xholdinv VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1960 -300 0 0 {name=l115 lab=hold}
C {devices/lab_pin.sym} 2040 -300 0 0 {name=l116 lab=holdb}
T {hold complement} 2020 -265 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 -100 0 0 {name=MNholdctrl model=sg13_lv_nmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l117 lab=vctrl}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l118 lab=hold}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l119 lab=vmid}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l120 lab=vss}
T {small, vctrl sees its injection} 2040 -60 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2150 -100 0 0 {name=MPholdctrl model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 2170 -70 0 0 {name=l121 lab=vmid}
C {devices/lab_pin.sym} 2130 -100 0 0 {name=l122 lab=holdb}
C {devices/lab_pin.sym} 2170 -130 0 0 {name=l123 lab=vctrl}
C {devices/lab_pin.sym} 2170 -100 0 0 {name=l124 lab=vdd}
T {matches the nmos charge} 2190 -60 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 2000 100 0 0 {name=MNholdc1 model=sg13_lv_nmos spiceprefix=X w=8u l=0.13u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l125 lab=vc1}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l126 lab=hold}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l127 lab=vmid}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l128 lab=vss}
T {charges 25 pF within hold} 2040 140 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 2150 100 0 0 {name=MPholdc1 model=sg13_lv_pmos spiceprefix=X w=8u l=0.13u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 2170 130 0 0 {name=l129 lab=vmid}
C {devices/lab_pin.sym} 2130 100 0 0 {name=l130 lab=holdb}
C {devices/lab_pin.sym} 2170 70 0 0 {name=l131 lab=vc1}
C {devices/lab_pin.sym} 2170 100 0 0 {name=l132 lab=vdd}
T {pmos half of the gate} 2190 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=Cw0 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l133 lab=vctrl}
C {devices/lab_pin.sym} 0 530 0 0 {name=l134 lab=vss}
T {route to the filter} 20 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 500 0 0 {name=Cw1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 100 470 0 0 {name=l135 lab=vc1}
C {devices/lab_pin.sym} 100 530 0 0 {name=l136 lab=vss}
T {local wire} 120 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=Cw2 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=l137 lab=vmid}
C {devices/lab_pin.sym} 200 530 0 0 {name=l138 lab=vss}
T {route from bias} 220 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 500 0 0 {name=Cw3 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 470 0 0 {name=l139 lab=nb}
C {devices/lab_pin.sym} 300 530 0 0 {name=l140 lab=vss}
T {route from bias} 320 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=Cw4 model=cparasitic C=4f spiceprefix=X}
C {devices/lab_pin.sym} 400 470 0 0 {name=l141 lab=pcs}
C {devices/lab_pin.sym} 400 530 0 0 {name=l142 lab=vss}
T {both sources and the amplifier} 420 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 500 0 0 {name=Cw5 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 500 470 0 0 {name=l143 lab=dump}
C {devices/lab_pin.sym} 500 530 0 0 {name=l144 lab=vss}
T {local wire} 520 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 470 0 0 {name=l145 lab=replica}
C {devices/lab_pin.sym} 600 530 0 0 {name=l146 lab=vss}
T {local wire} 620 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 500 0 0 {name=Cw7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 0 {name=l147 lab=zero}
C {devices/lab_pin.sym} 700 530 0 0 {name=l148 lab=vss}
T {local wire} 720 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 500 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 0 {name=l149 lab=upcurrent}
C {devices/lab_pin.sym} 800 530 0 0 {name=l150 lab=vss}
T {local wire} 820 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 500 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 470 0 0 {name=l151 lab=downcurrent}
C {devices/lab_pin.sym} 900 530 0 0 {name=l152 lab=vss}
T {local wire} 920 535 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 620 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 0 590 0 0 {name=l153 lab=uptop}
C {devices/lab_pin.sym} 0 650 0 0 {name=l154 lab=vss}
T {local wire} 20 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 620 0 0 {name=Cw11 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 590 0 0 {name=l155 lab=downfoot}
C {devices/lab_pin.sym} 100 650 0 0 {name=l156 lab=vss}
T {local wire} 120 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 620 0 0 {name=Cw12 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 200 590 0 0 {name=l157 lab=reptop}
C {devices/lab_pin.sym} 200 650 0 0 {name=l158 lab=vss}
T {local wire} 220 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 620 0 0 {name=Cw13 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 590 0 0 {name=l159 lab=repup}
C {devices/lab_pin.sym} 300 650 0 0 {name=l160 lab=vss}
T {local wire} 320 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 620 0 0 {name=Cw14 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 590 0 0 {name=l161 lab=repdown}
C {devices/lab_pin.sym} 400 650 0 0 {name=l162 lab=vss}
T {local wire} 420 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 620 0 0 {name=Cw15 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 500 590 0 0 {name=l163 lab=repfoot}
C {devices/lab_pin.sym} 500 650 0 0 {name=l164 lab=vss}
T {local wire} 520 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 620 0 0 {name=Cw16 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 590 0 0 {name=l165 lab=ampmirror}
C {devices/lab_pin.sym} 600 650 0 0 {name=l166 lab=vss}
T {local wire} 620 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 620 0 0 {name=Cw17 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 700 590 0 0 {name=l167 lab=amptail}
C {devices/lab_pin.sym} 700 650 0 0 {name=l168 lab=vss}
T {local wire} 720 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 620 0 0 {name=Cw18 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 800 590 0 0 {name=l169 lab=followmirror}
C {devices/lab_pin.sym} 800 650 0 0 {name=l170 lab=vss}
T {local wire} 820 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 620 0 0 {name=Cw19 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 900 590 0 0 {name=l171 lab=followtail}
C {devices/lab_pin.sym} 900 650 0 0 {name=l172 lab=vss}
T {local wire} 920 655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 740 0 0 {name=Cw20 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 710 0 0 {name=l173 lab=followfirst}
C {devices/lab_pin.sym} 0 770 0 0 {name=l174 lab=vss}
T {local wire} 20 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 740 0 0 {name=Cw21 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 100 710 0 0 {name=l175 lab=followzero}
C {devices/lab_pin.sym} 100 770 0 0 {name=l176 lab=vss}
T {local wire} 120 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 740 0 0 {name=Cw22 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 200 710 0 0 {name=l177 lab=holdb}
C {devices/lab_pin.sym} 200 770 0 0 {name=l178 lab=vss}
T {local wire} 220 775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 740 0 0 {name=Cw23 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 300 710 0 0 {name=l179 lab=hold}
C {devices/lab_pin.sym} 300 770 0 0 {name=l180 lab=vss}
T {input route} 320 775 0 0 0.2 0.2 {}
