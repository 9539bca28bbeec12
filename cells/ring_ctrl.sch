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
C {devices/opin.sym} -400 -130 0 0 {name=p10 lab=vring}
T {reference: three bias units into the mirror diode, their drains held near nb} 0 -100 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 0 0 0 0 {name=Mreference model=sg13_lv_nmos spiceprefix=X w=6u l=1u m=1 extra="ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=reference_foot}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nb}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {three 2/1 um units, 30 uA at typical} 40 35 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 0 0 0 {name=Mreference_cascode model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=mirror}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ncas}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=reference_foot}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {keeps the units' drain off the supply} 340 35 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 0 0 0 {name=Mdiode model=sg13_lv_pmos spiceprefix=X w=96u l=2u m=1 extra="ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=mirror}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=mirror}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {two output units, 15 uA a unit} 640 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 0 0 0 {name=Cwire_mirror model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 lab=vss}
T {wire} 920 35 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=Rfilter w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l15 lab=mirror}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l16 lab=gate}
T {136 kOhm, with the legs' 90 pF of gate a pole near 13 kHz} 1220 35 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=Cwire_gate model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 0 230 0 0 {name=l18 lab=vss}
T {wire across the leg array} 20 235 0 0 0.2 0.2 {}
T {level of the reference cascode: a replica stack at nb's density} 0 300 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 0 400 0 0 {name=Mlevel_sink model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 20 370 0 0 {name=l19 lab=level_mirror}
C {devices/lab_pin.sym} -20 400 0 0 {name=l20 lab=nb}
C {devices/lab_pin.sym} 20 430 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l22 lab=vss}
T {one bias unit} 40 435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 400 0 0 {name=Mlevel_diode model=sg13_lv_pmos spiceprefix=X w=24u l=4u m=1 extra="ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u"}
C {devices/lab_pin.sym} 320 370 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 400 0 0 {name=l24 lab=level_mirror}
C {devices/lab_pin.sym} 320 430 0 0 {name=l25 lab=level_mirror}
C {devices/lab_pin.sym} 320 400 0 0 {name=l26 lab=vdd}
T {long, so the copy barely moves with vdd} 340 435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 400 0 0 {name=Mlevel_copy model=sg13_lv_pmos spiceprefix=X w=24u l=4u m=1 extra="ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u"}
C {devices/lab_pin.sym} 620 370 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l28 lab=level_mirror}
C {devices/lab_pin.sym} 620 430 0 0 {name=l29 lab=ncas}
C {devices/lab_pin.sym} 620 400 0 0 {name=l30 lab=vdd}
T {as the diode} 640 435 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 400 0 0 {name=Mlevel_shift model=sg13_lv_nmos spiceprefix=X w=2.67u l=0.5u m=1 extra="ng=1 as=0.9078p ad=0.9078p ps=6.02u pd=6.02u"}
C {devices/lab_pin.sym} 920 370 0 0 {name=l31 lab=ncas}
C {devices/lab_pin.sym} 880 400 0 0 {name=l32 lab=ncas}
C {devices/lab_pin.sym} 920 430 0 0 {name=l33 lab=level_foot}
C {devices/lab_pin.sym} 920 400 0 0 {name=l34 lab=vss}
T {cascode's density at a third of its current} 940 435 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 400 0 0 {name=Mlevel_foot model=sg13_lv_nmos spiceprefix=X w=4u l=1u m=1 extra="ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 1220 370 0 0 {name=l35 lab=level_foot}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l36 lab=level_foot}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l38 lab=vss}
T {a unit at twice its width, the units' drain just under nb} 1240 435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 600 0 0 {name=Cwire_ncas model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l39 lab=ncas}
C {devices/lab_pin.sym} 0 630 0 0 {name=l40 lab=vss}
T {wire} 20 635 0 0 0.2 0.2 {}
T {cascode gate: a cascode unit under a resistor, so the legs keep I times R across them} 0 700 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 0 800 0 0 {name=Mcascode_sink model=sg13_lv_nmos spiceprefix=X w=8u l=1u m=1 extra="ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u"}
C {devices/lab_pin.sym} 20 770 0 0 {name=l41 lab=cascode_foot}
C {devices/lab_pin.sym} -20 800 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l44 lab=vss}
T {four bias units} 40 835 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 800 0 0 {name=Mcascode_sink_cascode model=sg13_lv_nmos spiceprefix=X w=8u l=0.5u m=1 extra="ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u"}
C {devices/lab_pin.sym} 320 770 0 0 {name=l45 lab=cascode_bias}
C {devices/lab_pin.sym} 280 800 0 0 {name=l46 lab=ncas}
C {devices/lab_pin.sym} 320 830 0 0 {name=l47 lab=cascode_foot}
C {devices/lab_pin.sym} 320 800 0 0 {name=l48 lab=vss}
T {as the reference cascode} 340 835 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 800 0 0 {name=Rheadroom w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 600 830 0 0 {name=l50 lab=cascode_top}
T {about 0.22 V at 40 uA, flat over temperature} 620 835 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 800 0 0 {name=Mcascode_diode model=sg13_lv_pmos spiceprefix=X w=32u l=0.15u m=1 extra="ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {devices/lab_pin.sym} 920 770 0 0 {name=l51 lab=cascode_top}
C {devices/lab_pin.sym} 880 800 0 0 {name=l52 lab=cascode_bias}
C {devices/lab_pin.sym} 920 830 0 0 {name=l53 lab=cascode_bias}
C {devices/lab_pin.sym} 920 800 0 0 {name=l54 lab=vdd}
T {the legs' cascode density, bulk on vdd as theirs} 940 835 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=Rcascode w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 770 0 0 {name=l55 lab=cascode_bias}
C {devices/lab_pin.sym} 1200 830 0 0 {name=l56 lab=vcas}
T {10 kOhm, with the capacitor a pole near 12 MHz} 1220 835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=Ccascode model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l57 lab=vcas}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l58 lab=vdd}
T {1.35 pF to vdd} 20 1035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1000 0 0 {name=Cwire_vcas model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l59 lab=vcas}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l60 lab=vss}
T {wire across the leg array} 320 1035 0 0 0.2 0.2 {}
T {base: 76 units, always on} 0 1100 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 1200 0 0 {name=Mbase model=sg13_lv_pmos spiceprefix=X w=3648u l=2u m=1 extra="ng=912 as=694.3p ad=693.1p ps=4003u pd=3995u"}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l62 lab=gate}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l63 lab=drain_base}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l64 lab=vdd}
T {48/2 um a unit: flicker and headroom at 0.2 V} 40 1235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1200 0 0 {name=Mbase_proportional model=sg13_lv_pmos spiceprefix=X w=114u l=1u m=1 extra="ng=76 as=22.11p ad=21.66p ps=146.5u pd=142.9u"}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l66 lab=prop}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l67 lab=drain_base}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l68 lab=vdd}
T {1.5/1 um a unit, a sixth of the current at vmid} 340 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=Cwire_drain_base model=cparasitic C=9f spiceprefix=X}
C {devices/lab_pin.sym} 600 1170 0 0 {name=l69 lab=drain_base}
C {devices/lab_pin.sym} 600 1230 0 0 {name=l70 lab=vss}
T {wire} 620 1235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 1200 0 0 {name=Mbase_cascode model=sg13_lv_pmos spiceprefix=X w=912u l=0.15u m=1 extra="ng=228 as=174.5p ad=173.3p ps=1007u pd=998.6u"}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l71 lab=drain_base}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l72 lab=vcas}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l73 lab=vring}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l74 lab=vdd}
T {12/0.15 um a unit, saturated up to vring 0.85 V at ss} 940 1235 0 0 0.2 0.2 {}
T {bit0: 1 units, switched to vring or dumped below its cascode} 0 1300 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 1400 0 0 {name=Mbit0 model=sg13_lv_pmos spiceprefix=X w=48u l=2u m=1 extra="ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u"}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l76 lab=gate}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l77 lab=drain_bit0}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l78 lab=vdd}
T {units as the base} 40 1435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1400 0 0 {name=Mbit0_proportional model=sg13_lv_pmos spiceprefix=X w=1.5u l=1u m=1 extra="ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u"}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l80 lab=prop}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l81 lab=drain_bit0}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l82 lab=vdd}
T {units as the base} 340 1435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1400 0 0 {name=Cwire_drain_bit0 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l83 lab=drain_bit0}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l84 lab=vss}
T {wire} 620 1435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 1400 0 0 {name=Mbit0_cascode model=sg13_lv_pmos spiceprefix=X w=12u l=0.15u m=1 extra="ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u"}
C {devices/lab_pin.sym} 920 1370 0 0 {name=l85 lab=drain_bit0}
C {devices/lab_pin.sym} 880 1400 0 0 {name=l86 lab=vcas}
C {devices/lab_pin.sym} 920 1430 0 0 {name=l87 lab=switched_bit0}
C {devices/lab_pin.sym} 920 1400 0 0 {name=l88 lab=vdd}
T {units as the base} 940 1435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 1400 0 0 {name=Mbit0_on model=sg13_lv_pmos spiceprefix=X w=6.6u l=0.13u m=1 extra="ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u"}
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l89 lab=switched_bit0}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l90 lab=n0_bar}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l91 lab=vring}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l92 lab=vdd}
T {about 20 mV across at the top current} 1240 1435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 1600 0 0 {name=Mbit0_dump model=sg13_lv_pmos spiceprefix=X w=6.6u l=0.13u m=1 extra="ng=1 as=2.244p ad=2.244p ps=13.88u pd=13.88u"}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l93 lab=switched_bit0}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l94 lab=n0}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l96 lab=vdd}
T {off leg's drain settles near vring} 40 1635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1600 0 0 {name=Cwire_switched_bit0 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l97 lab=switched_bit0}
C {devices/lab_pin.sym} 300 1630 0 0 {name=l98 lab=vss}
T {wire} 320 1635 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 1600 0 0 {name=xinvert0 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 1600 0 0 {name=l99 lab=n0}
C {devices/lab_pin.sym} 640 1600 0 0 {name=l100 lab=n0_bar}
T {drives the switch gates} 580 1630 0 0 0.2 0.2 {}
T {bit1: 2 units, switched to vring or dumped below its cascode} 0 1700 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 1800 0 0 {name=Mbit1 model=sg13_lv_pmos spiceprefix=X w=96u l=2u m=1 extra="ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u"}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l102 lab=gate}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l103 lab=drain_bit1}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l104 lab=vdd}
T {units as the base} 40 1835 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 1800 0 0 {name=Mbit1_proportional model=sg13_lv_pmos spiceprefix=X w=3u l=1u m=1 extra="ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u"}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l106 lab=prop}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l107 lab=drain_bit1}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l108 lab=vdd}
T {units as the base} 340 1835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=Cwire_drain_bit1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 1770 0 0 {name=l109 lab=drain_bit1}
C {devices/lab_pin.sym} 600 1830 0 0 {name=l110 lab=vss}
T {wire} 620 1835 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 1800 0 0 {name=Mbit1_cascode model=sg13_lv_pmos spiceprefix=X w=24u l=0.15u m=1 extra="ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u"}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l111 lab=drain_bit1}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l112 lab=vcas}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l113 lab=switched_bit1}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l114 lab=vdd}
T {units as the base} 940 1835 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 1800 0 0 {name=Mbit1_on model=sg13_lv_pmos spiceprefix=X w=13.2u l=0.13u m=1 extra="ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u"}
C {devices/lab_pin.sym} 1220 1770 0 0 {name=l115 lab=switched_bit1}
C {devices/lab_pin.sym} 1180 1800 0 0 {name=l116 lab=n1_bar}
C {devices/lab_pin.sym} 1220 1830 0 0 {name=l117 lab=vring}
C {devices/lab_pin.sym} 1220 1800 0 0 {name=l118 lab=vdd}
T {width with the bit weight} 1240 1835 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2000 0 0 {name=Mbit1_dump model=sg13_lv_pmos spiceprefix=X w=13.2u l=0.13u m=1 extra="ng=2 as=4.488p ad=2.508p ps=27.76u pd=13.96u"}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l119 lab=switched_bit1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l120 lab=n1}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l122 lab=vdd}
T {as on} 40 2035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2000 0 0 {name=Cwire_switched_bit1 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 1970 0 0 {name=l123 lab=switched_bit1}
C {devices/lab_pin.sym} 300 2030 0 0 {name=l124 lab=vss}
T {wire} 320 2035 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 2000 0 0 {name=xinvert1 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 2000 0 0 {name=l125 lab=n1}
C {devices/lab_pin.sym} 640 2000 0 0 {name=l126 lab=n1_bar}
T {bit2: 4 units, switched to vring or dumped below its cascode} 0 2100 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 2200 0 0 {name=Mbit2 model=sg13_lv_pmos spiceprefix=X w=192u l=2u m=1 extra="ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u"}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l128 lab=gate}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l129 lab=drain_bit2}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l130 lab=vdd}
T {units as the base} 40 2235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2200 0 0 {name=Mbit2_proportional model=sg13_lv_pmos spiceprefix=X w=6u l=1u m=1 extra="ng=4 as=1.59p ad=1.14p ps=11.12u pd=7.52u"}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l132 lab=prop}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l133 lab=drain_bit2}
C {devices/lab_pin.sym} 320 2200 0 0 {name=l134 lab=vdd}
T {units as the base} 340 2235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2200 0 0 {name=Cwire_drain_bit2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 2170 0 0 {name=l135 lab=drain_bit2}
C {devices/lab_pin.sym} 600 2230 0 0 {name=l136 lab=vss}
T {wire} 620 2235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 2200 0 0 {name=Mbit2_cascode model=sg13_lv_pmos spiceprefix=X w=48u l=0.15u m=1 extra="ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u"}
C {devices/lab_pin.sym} 920 2170 0 0 {name=l137 lab=drain_bit2}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l138 lab=vcas}
C {devices/lab_pin.sym} 920 2230 0 0 {name=l139 lab=switched_bit2}
C {devices/lab_pin.sym} 920 2200 0 0 {name=l140 lab=vdd}
T {units as the base} 940 2235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 2200 0 0 {name=Mbit2_on model=sg13_lv_pmos spiceprefix=X w=26.4u l=0.13u m=1 extra="ng=4 as=6.996p ad=5.016p ps=41.72u pd=27.92u"}
C {devices/lab_pin.sym} 1220 2170 0 0 {name=l141 lab=switched_bit2}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l142 lab=n2_bar}
C {devices/lab_pin.sym} 1220 2230 0 0 {name=l143 lab=vring}
C {devices/lab_pin.sym} 1220 2200 0 0 {name=l144 lab=vdd}
T {width with the bit weight} 1240 2235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2400 0 0 {name=Mbit2_dump model=sg13_lv_pmos spiceprefix=X w=26.4u l=0.13u m=1 extra="ng=4 as=6.996p ad=5.016p ps=41.72u pd=27.92u"}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l145 lab=switched_bit2}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l146 lab=n2}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l148 lab=vdd}
T {as on} 40 2435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=Cwire_switched_bit2 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l149 lab=switched_bit2}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l150 lab=vss}
T {wire} 320 2435 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 2400 0 0 {name=xinvert2 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 2400 0 0 {name=l151 lab=n2}
C {devices/lab_pin.sym} 640 2400 0 0 {name=l152 lab=n2_bar}
T {bit3: 8 units, switched to vring or dumped below its cascode} 0 2500 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 2600 0 0 {name=Mbit3 model=sg13_lv_pmos spiceprefix=X w=384u l=2u m=1 extra="ng=96 as=74.16p ad=72.96p ps=429.1u pd=420.5u"}
C {devices/lab_pin.sym} 20 2570 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} -20 2600 0 0 {name=l154 lab=gate}
C {devices/lab_pin.sym} 20 2630 0 0 {name=l155 lab=drain_bit3}
C {devices/lab_pin.sym} 20 2600 0 0 {name=l156 lab=vdd}
T {units as the base} 40 2635 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 2600 0 0 {name=Mbit3_proportional model=sg13_lv_pmos spiceprefix=X w=12u l=1u m=1 extra="ng=8 as=2.73p ad=2.28p ps=18.64u pd=15.04u"}
C {devices/lab_pin.sym} 320 2570 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l158 lab=prop}
C {devices/lab_pin.sym} 320 2630 0 0 {name=l159 lab=drain_bit3}
C {devices/lab_pin.sym} 320 2600 0 0 {name=l160 lab=vdd}
T {units as the base} 340 2635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 2600 0 0 {name=Cwire_drain_bit3 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 2570 0 0 {name=l161 lab=drain_bit3}
C {devices/lab_pin.sym} 600 2630 0 0 {name=l162 lab=vss}
T {wire} 620 2635 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 2600 0 0 {name=Mbit3_cascode model=sg13_lv_pmos spiceprefix=X w=96u l=0.15u m=1 extra="ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u"}
C {devices/lab_pin.sym} 920 2570 0 0 {name=l163 lab=drain_bit3}
C {devices/lab_pin.sym} 880 2600 0 0 {name=l164 lab=vcas}
C {devices/lab_pin.sym} 920 2630 0 0 {name=l165 lab=switched_bit3}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l166 lab=vdd}
T {units as the base} 940 2635 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 2600 0 0 {name=Mbit3_on model=sg13_lv_pmos spiceprefix=X w=52.8u l=0.13u m=1 extra="ng=8 as=12.01p ad=10.03p ps=69.64u pd=55.84u"}
C {devices/lab_pin.sym} 1220 2570 0 0 {name=l167 lab=switched_bit3}
C {devices/lab_pin.sym} 1180 2600 0 0 {name=l168 lab=n3_bar}
C {devices/lab_pin.sym} 1220 2630 0 0 {name=l169 lab=vring}
C {devices/lab_pin.sym} 1220 2600 0 0 {name=l170 lab=vdd}
T {width with the bit weight} 1240 2635 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 2800 0 0 {name=Mbit3_dump model=sg13_lv_pmos spiceprefix=X w=52.8u l=0.13u m=1 extra="ng=8 as=12.01p ad=10.03p ps=69.64u pd=55.84u"}
C {devices/lab_pin.sym} 20 2770 0 0 {name=l171 lab=switched_bit3}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l172 lab=n3}
C {devices/lab_pin.sym} 20 2830 0 0 {name=l173 lab=vss}
C {devices/lab_pin.sym} 20 2800 0 0 {name=l174 lab=vdd}
T {as on} 40 2835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2800 0 0 {name=Cwire_switched_bit3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 300 2770 0 0 {name=l175 lab=switched_bit3}
C {devices/lab_pin.sym} 300 2830 0 0 {name=l176 lab=vss}
T {wire} 320 2835 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 2800 0 0 {name=xinvert3 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 2800 0 0 {name=l177 lab=n3}
C {devices/lab_pin.sym} 640 2800 0 0 {name=l178 lab=n3_bar}
T {bit4: 16 units, switched to vring or dumped below its cascode} 0 2900 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 3000 0 0 {name=Mbit4 model=sg13_lv_pmos spiceprefix=X w=768u l=2u m=1 extra="ng=192 as=147.1p ad=145.9p ps=849.6u pd=841u"}
C {devices/lab_pin.sym} 20 2970 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} -20 3000 0 0 {name=l180 lab=gate}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l181 lab=drain_bit4}
C {devices/lab_pin.sym} 20 3000 0 0 {name=l182 lab=vdd}
T {units as the base} 40 3035 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3000 0 0 {name=Mbit4_proportional model=sg13_lv_pmos spiceprefix=X w=24u l=1u m=1 extra="ng=16 as=5.01p ad=4.56p ps=33.68u pd=30.08u"}
C {devices/lab_pin.sym} 320 2970 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 280 3000 0 0 {name=l184 lab=prop}
C {devices/lab_pin.sym} 320 3030 0 0 {name=l185 lab=drain_bit4}
C {devices/lab_pin.sym} 320 3000 0 0 {name=l186 lab=vdd}
T {units as the base} 340 3035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=Cwire_drain_bit4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 2970 0 0 {name=l187 lab=drain_bit4}
C {devices/lab_pin.sym} 600 3030 0 0 {name=l188 lab=vss}
T {wire} 620 3035 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 900 3000 0 0 {name=Mbit4_cascode model=sg13_lv_pmos spiceprefix=X w=192u l=0.15u m=1 extra="ng=48 as=37.68p ad=36.48p ps=218.8u pd=210.2u"}
C {devices/lab_pin.sym} 920 2970 0 0 {name=l189 lab=drain_bit4}
C {devices/lab_pin.sym} 880 3000 0 0 {name=l190 lab=vcas}
C {devices/lab_pin.sym} 920 3030 0 0 {name=l191 lab=switched_bit4}
C {devices/lab_pin.sym} 920 3000 0 0 {name=l192 lab=vdd}
T {units as the base} 940 3035 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 1200 3000 0 0 {name=Mbit4_on model=sg13_lv_pmos spiceprefix=X w=105.6u l=0.13u m=1 extra="ng=16 as=22.04p ad=20.06p ps=125.5u pd=111.7u"}
C {devices/lab_pin.sym} 1220 2970 0 0 {name=l193 lab=switched_bit4}
C {devices/lab_pin.sym} 1180 3000 0 0 {name=l194 lab=n4_bar}
C {devices/lab_pin.sym} 1220 3030 0 0 {name=l195 lab=vring}
C {devices/lab_pin.sym} 1220 3000 0 0 {name=l196 lab=vdd}
T {width with the bit weight} 1240 3035 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 3200 0 0 {name=Mbit4_dump model=sg13_lv_pmos spiceprefix=X w=105.6u l=0.13u m=1 extra="ng=16 as=22.04p ad=20.06p ps=125.5u pd=111.7u"}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l197 lab=switched_bit4}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l198 lab=n4}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l200 lab=vdd}
T {as on} 40 3235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 3200 0 0 {name=Cwire_switched_bit4 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 300 3170 0 0 {name=l201 lab=switched_bit4}
C {devices/lab_pin.sym} 300 3230 0 0 {name=l202 lab=vss}
T {wire} 320 3235 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 3200 0 0 {name=xinvert4 VDD=vdd VSS=vss prefix=sg13g2_ }
C {devices/lab_pin.sym} 560 3200 0 0 {name=l203 lab=n4}
C {devices/lab_pin.sym} 640 3200 0 0 {name=l204 lab=n4_bar}
T {proportional path: vctrl against vref, degenerated pair, its current copied into every leg} 0 3300 0 0 0.3 0.3 {}
C {devices/nmos4.sym} 0 3400 0 0 {name=Mplus model=sg13_lv_nmos spiceprefix=X w=32u l=1u m=1 extra="ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {devices/lab_pin.sym} 20 3370 0 0 {name=l205 lab=prop}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l206 lab=vctrl}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l207 lab=plus_source}
C {devices/lab_pin.sym} 20 3400 0 0 {name=l208 lab=vss}
T {32 um2, wide for the low end of vctrl} 40 3435 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 3400 0 0 {name=Mminus model=sg13_lv_nmos spiceprefix=X w=32u l=1u m=1 extra="ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u"}
C {devices/lab_pin.sym} 320 3370 0 0 {name=l209 lab=minus_load}
C {devices/lab_pin.sym} 280 3400 0 0 {name=l210 lab=vref_filtered}
C {devices/lab_pin.sym} 320 3430 0 0 {name=l211 lab=minus_source}
C {devices/lab_pin.sym} 320 3400 0 0 {name=l212 lab=vss}
T {matches plus} 340 3435 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 3400 0 0 {name=Rplus w=0.5e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 3370 0 0 {name=l213 lab=plus_source}
C {devices/lab_pin.sym} 600 3430 0 0 {name=l214 lab=pair_tail}
T {1.1 kOhm degeneration, about 0.3 f per volt} 620 3435 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3400 0 0 {name=Rminus w=0.5e-6 l=1.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 3370 0 0 {name=l215 lab=minus_source}
C {devices/lab_pin.sym} 900 3430 0 0 {name=l216 lab=pair_tail}
T {matches plus} 920 3435 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 1200 3400 0 0 {name=Mtail model=sg13_lv_nmos spiceprefix=X w=64u l=1u m=1 extra="ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u"}
C {devices/lab_pin.sym} 1220 3370 0 0 {name=l217 lab=pair_tail}
C {devices/lab_pin.sym} 1180 3400 0 0 {name=l218 lab=nb}
C {devices/lab_pin.sym} 1220 3430 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1220 3400 0 0 {name=l220 lab=vss}
T {32 bias units, 320 uA} 1240 3435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 3600 0 0 {name=Mprop_diode model=sg13_lv_pmos spiceprefix=X w=72u l=1u m=1 extra="ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u"}
C {devices/lab_pin.sym} 20 3570 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} -20 3600 0 0 {name=l222 lab=prop}
C {devices/lab_pin.sym} 20 3630 0 0 {name=l223 lab=prop}
C {devices/lab_pin.sym} 20 3600 0 0 {name=l224 lab=vdd}
T {48 proportional units} 40 3635 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3600 0 0 {name=Mminus_diode model=sg13_lv_pmos spiceprefix=X w=72u l=1u m=1 extra="ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u"}
C {devices/lab_pin.sym} 320 3570 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 280 3600 0 0 {name=l226 lab=minus_load}
C {devices/lab_pin.sym} 320 3630 0 0 {name=l227 lab=minus_load}
C {devices/lab_pin.sym} 320 3600 0 0 {name=l228 lab=vdd}
T {same load, so both drains follow vdd alike} 340 3635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 3600 0 0 {name=Cwire_prop model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 600 3570 0 0 {name=l229 lab=prop}
C {devices/lab_pin.sym} 600 3630 0 0 {name=l230 lab=vss}
T {wire across the leg array} 620 3635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 3600 0 0 {name=Cwire_pair_tail model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 900 3570 0 0 {name=l231 lab=pair_tail}
C {devices/lab_pin.sym} 900 3630 0 0 {name=l232 lab=vss}
T {wire} 920 3635 0 0 0.2 0.2 {}
T {vref: eight units into rsil and rppd, filtered; it rises with temperature to hold a code's frequency} 0 3700 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 3800 0 0 {name=Mvref_leg model=sg13_lv_pmos spiceprefix=X w=384u l=2u m=1 extra="ng=96 as=74.16p ad=72.96p ps=429.1u pd=420.5u"}
C {devices/lab_pin.sym} 20 3770 0 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} -20 3800 0 0 {name=l234 lab=gate}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l235 lab=vref_top}
C {devices/lab_pin.sym} 20 3800 0 0 {name=l236 lab=vdd}
T {eight output units, 120 uA at typical} 40 3835 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 3800 0 0 {name=Mvref_cascode model=sg13_lv_pmos spiceprefix=X w=96u l=0.15u m=1 extra="ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u"}
C {devices/lab_pin.sym} 320 3770 0 0 {name=l237 lab=vref_top}
C {devices/lab_pin.sym} 280 3800 0 0 {name=l238 lab=vcas}
C {devices/lab_pin.sym} 320 3830 0 0 {name=l239 lab=vref}
C {devices/lab_pin.sym} 320 3800 0 0 {name=l240 lab=vdd}
T {eight cascode units} 340 3835 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 3800 0 0 {name=Rvref_silicide w=0.5e-6 l=380e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 3770 0 0 {name=l241 lab=vref}
C {devices/lab_pin.sym} 600 3830 0 0 {name=l242 lab=vref_middle}
T {its slope cancels the ring's rise with temperature} 620 3835 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 3800 0 0 {name=Rvref w=0.5e-6 l=0.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 3770 0 0 {name=l243 lab=vref_middle}
C {devices/lab_pin.sym} 900 3830 0 0 {name=l244 lab=vss}
T {rppd share trims the slope at slow} 920 3835 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 3800 0 0 {name=Cvref model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 3770 0 0 {name=l245 lab=vref}
C {devices/lab_pin.sym} 1200 3830 0 0 {name=l246 lab=vss}
T {1.35 pF} 1220 3835 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 4000 0 0 {name=Rvref_filter w=0.5e-6 l=200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 3970 0 0 {name=l247 lab=vref}
C {devices/lab_pin.sym} 0 4030 0 0 {name=l248 lab=vref_filtered}
T {544 kOhm, no dc current, pole near 0.5 MHz} 20 4035 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 4000 0 0 {name=Cvref_filter model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 3970 0 0 {name=l249 lab=vref_filtered}
C {devices/lab_pin.sym} 300 4030 0 0 {name=l250 lab=vss}
T {0.6 pF} 320 4035 0 0 0.2 0.2 {}
T {start-up: the filters are bypassed for about 1 us after nb rises} 0 4100 0 0 0.3 0.3 {}
C {devices/pmos4.sym} 0 4200 0 0 {name=Midle_pullup model=sg13_lv_pmos spiceprefix=X w=0.3u l=4u m=1 extra="ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"}
C {devices/lab_pin.sym} 20 4170 0 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} -20 4200 0 0 {name=l252 lab=nb}
C {devices/lab_pin.sym} 20 4230 0 0 {name=l253 lab=idle}
C {devices/lab_pin.sym} 20 4200 0 0 {name=l254 lab=vdd}
T {weak, loses to one unit once nb is up} 40 4235 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 300 4200 0 0 {name=Midle_sink model=sg13_lv_nmos spiceprefix=X w=2u l=1u m=1 extra="ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u"}
C {devices/lab_pin.sym} 320 4170 0 0 {name=l255 lab=idle}
C {devices/lab_pin.sym} 280 4200 0 0 {name=l256 lab=nb}
C {devices/lab_pin.sym} 320 4230 0 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 320 4200 0 0 {name=l258 lab=vss}
T {one bias unit} 340 4235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 600 4200 0 0 {name=Mtimer_charge model=sg13_lv_pmos spiceprefix=X w=1u l=2u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 620 4170 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 580 4200 0 0 {name=l260 lab=mirror}
C {devices/lab_pin.sym} 620 4230 0 0 {name=l261 lab=timer}
C {devices/lab_pin.sym} 620 4200 0 0 {name=l262 lab=vdd}
T {a fraction of a uA, about 1.5 us} 640 4235 0 0 0.2 0.2 {}
C {devices/nmos4.sym} 900 4200 0 0 {name=Mtimer_reset model=sg13_lv_nmos spiceprefix=X w=0.5u l=0.13u m=1 extra="ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"}
C {devices/lab_pin.sym} 920 4170 0 0 {name=l263 lab=timer}
C {devices/lab_pin.sym} 880 4200 0 0 {name=l264 lab=idle}
C {devices/lab_pin.sym} 920 4230 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 920 4200 0 0 {name=l266 lab=vss}
T {empties the timer while nb is down} 940 4235 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 4200 0 0 {name=Ctimer model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 4170 0 0 {name=l267 lab=timer}
C {devices/lab_pin.sym} 1200 4230 0 0 {name=l268 lab=vss}
T {0.34 pF} 1220 4235 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 0 4400 0 0 {name=Mbypass model=sg13_lv_pmos spiceprefix=X w=4u l=0.13u m=1 extra="ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"}
C {devices/lab_pin.sym} 20 4370 0 0 {name=l269 lab=mirror}
C {devices/lab_pin.sym} -20 4400 0 0 {name=l270 lab=timer}
C {devices/lab_pin.sym} 20 4430 0 0 {name=l271 lab=gate}
C {devices/lab_pin.sym} 20 4400 0 0 {name=l272 lab=vdd}
T {shorts the filter until the timer rises} 40 4435 0 0 0.2 0.2 {}
C {devices/pmos4.sym} 300 4400 0 0 {name=Mbypass_vref model=sg13_lv_pmos spiceprefix=X w=1u l=0.13u m=1 extra="ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"}
C {devices/lab_pin.sym} 320 4370 0 0 {name=l273 lab=vref}
C {devices/lab_pin.sym} 280 4400 0 0 {name=l274 lab=timer}
C {devices/lab_pin.sym} 320 4430 0 0 {name=l275 lab=vref_filtered}
C {devices/lab_pin.sym} 320 4400 0 0 {name=l276 lab=vdd}
T {same for vref} 340 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 4400 0 0 {name=Cwire_timer model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 600 4370 0 0 {name=l277 lab=timer}
C {devices/lab_pin.sym} 600 4430 0 0 {name=l278 lab=vss}
T {wire} 620 4435 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 4400 0 0 {name=Cwire_idle model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 900 4370 0 0 {name=l279 lab=idle}
C {devices/lab_pin.sym} 900 4430 0 0 {name=l280 lab=vss}
T {wire} 920 4435 0 0 0.2 0.2 {}
