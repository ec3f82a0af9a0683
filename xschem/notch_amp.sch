v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Notch output amplifier} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sensep}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sensen}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ib}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {nmos_lv.sym} 0 0 0 0 {name=MB w=20u l=4u ng=10 m=1 as=4.4p ad=3.8p ps=28.4u pd=23.8u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {10 uA diode in 2u fingers, as every NMOS mirror here} 25 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 500 0 0 0 {name=M0 w=8u l=4u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=vss}
T {4 uA tail, saturated with the 0.2 V left at ss} 525 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1000 0 0 0 {name=M7 w=30u l=4u ng=15 m=1 as=6p ad=6p ps=38u pd=38u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {nmos_lv.sym} 1500 0 0 0 {name=M8 w=30u l=4u ng=15 m=1 as=6p ad=6p ps=38u pd=38u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=vss}
T {15 uA each, output pole well above crossover} 1025 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2000 0 0 0 {name=MC0 w=4u l=4u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=ctail}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=vss}
T {2 uA tail of the CMFB pair} 2025 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 250 0 0 {name=M1 w=32u l=15u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 lab=d1n}
C {lab_pin.sym} -20 250 0 0 {name=l22 lab=inp}
C {lab_pin.sym} 20 280 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 20 250 0 0 {name=l24 lab=vss}
C {nmos_lv.sym} 500 250 0 0 {name=M2 w=32u l=15u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l25 lab=d1p}
C {lab_pin.sym} 480 250 0 0 {name=l26 lab=inn}
C {lab_pin.sym} 520 280 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 520 250 0 0 {name=l28 lab=vss}
T {W*L 480 um2 each: 0.25 mV pair offset (1 sigma)} 25 290 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 500 0 0 {name=M3 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 20 530 0 0 {name=l31 lab=d1n}
C {lab_pin.sym} 20 500 0 0 {name=l32 lab=vdd}
C {pmos_lv.sym} 500 500 0 0 {name=M4 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 520 530 0 0 {name=l35 lab=d1p}
C {lab_pin.sym} 520 500 0 0 {name=l36 lab=vdd}
T {fixed 1 uA half of the load, long for low gm/Id} 25 540 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1000 0 0 {name=M3C w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l38 lab=cmfb}
C {lab_pin.sym} 20 1030 0 0 {name=l39 lab=d1n}
C {lab_pin.sym} 20 1000 0 0 {name=l40 lab=vdd}
C {pmos_lv.sym} 500 1000 0 0 {name=M4C w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 480 1000 0 0 {name=l42 lab=cmfb}
C {lab_pin.sym} 520 1030 0 0 {name=l43 lab=d1p}
C {lab_pin.sym} 520 1000 0 0 {name=l44 lab=vdd}
T {CMFB half of the load, keeps the CM loop gain moderate} 25 1040 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1000 1000 0 0 {name=MPB w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 980 1000 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 1020 1030 0 0 {name=l47 lab=pbias}
C {lab_pin.sym} 1020 1000 0 0 {name=l48 lab=vdd}
C {nmos_lv.sym} 1500 1000 0 0 {name=MNB w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 970 0 0 {name=l49 lab=pbias}
C {lab_pin.sym} 1480 1000 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 1520 1030 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l52 lab=vss}
T {1 uA bias of the fixed loads} 1025 1040 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1000 500 0 0 {name=M5 w=30u l=1u ng=4 m=1 as=7.95p ad=5.7p ps=47.12u pd=31.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 980 500 0 0 {name=l54 lab=d1n}
C {lab_pin.sym} 1020 530 0 0 {name=l55 lab=outp}
C {lab_pin.sym} 1020 500 0 0 {name=l56 lab=vdd}
C {pmos_lv.sym} 1500 500 0 0 {name=M6 w=30u l=1u ng=4 m=1 as=7.95p ad=5.7p ps=47.12u pd=31.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l58 lab=d1p}
C {lab_pin.sym} 1520 530 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1520 500 0 0 {name=l60 lab=vdd}
T {Vsg near 0.5 V sets the stage-1 output level} 1025 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 750 0 0 {name=RZ1 w=0.5u l=60u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1000 720 0 0 {name=l61 lab=d1n}
C {lab_pin.sym} 1000 780 0 0 {name=l62 lab=zp}
C {sg13g2_pr/cap_cmim.sym} 1150 750 0 0 {name=CC1 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 1150 720 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 1150 780 0 0 {name=l64 lab=zp}
C {sg13g2_pr/rppd.sym} 1500 750 0 0 {name=RZ2 w=0.5u l=60u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1500 720 0 0 {name=l65 lab=d1p}
C {lab_pin.sym} 1500 780 0 0 {name=l66 lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1650 750 0 0 {name=CC2 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 1650 720 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 1650 780 0 0 {name=l68 lab=zn}
T {2.5 pF and 31 kohm: PM above 55 deg at every corner} 1025 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 250 0 0 {name=RS1 w=0.5u l=1923u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2000 220 0 0 {name=l69 lab=sensep}
C {lab_pin.sym} 2000 280 0 0 {name=l70 lab=cms}
C {sg13g2_pr/rppd.sym} 2500 250 0 0 {name=RS2 w=0.5u l=1923u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2500 220 0 0 {name=l71 lab=sensen}
C {lab_pin.sym} 2500 280 0 0 {name=l72 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 2150 250 0 0 {name=CS1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2150 220 0 0 {name=l73 lab=sensep}
C {lab_pin.sym} 2150 280 0 0 {name=l74 lab=cms}
C {sg13g2_pr/cap_cmim.sym} 2650 250 0 0 {name=CS2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2650 220 0 0 {name=l75 lab=sensen}
C {lab_pin.sym} 2650 280 0 0 {name=l76 lab=cms}
T {1 Mohm sense keeps the stage-2 gain, 0.4 pF bypass for CM phase} 2025 310 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2000 500 0 0 {name=MC1 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 0 {name=l77 lab=cmfb}
C {lab_pin.sym} 1980 500 0 0 {name=l78 lab=cms}
C {lab_pin.sym} 2020 530 0 0 {name=l79 lab=ctail}
C {lab_pin.sym} 2020 500 0 0 {name=l80 lab=vss}
C {nmos_lv.sym} 2500 500 0 0 {name=MC2 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l81 lab=cref}
C {lab_pin.sym} 2480 500 0 0 {name=l82 lab=vcm}
C {lab_pin.sym} 2520 530 0 0 {name=l83 lab=ctail}
C {lab_pin.sym} 2520 500 0 0 {name=l84 lab=vss}
T {4u/4u, stays linear over the CM error} 2025 540 0 0 0.2 0.2 {}
C {pmos_lv.sym} 2000 750 0 0 {name=MC3 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 720 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1980 750 0 0 {name=l86 lab=cmfb}
C {lab_pin.sym} 2020 780 0 0 {name=l87 lab=cmfb}
C {lab_pin.sym} 2020 750 0 0 {name=l88 lab=vdd}
C {pmos_lv.sym} 2500 750 0 0 {name=MC4 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 720 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2480 750 0 0 {name=l90 lab=cref}
C {lab_pin.sym} 2520 780 0 0 {name=l91 lab=cref}
C {lab_pin.sym} 2520 750 0 0 {name=l92 lab=vdd}
T {diodes match M3C and M4C, 1 uA each at balance} 2025 790 0 0 0.2 0.2 {}
T {The summing nodes float in hold, so a power-up can leave them low with the input pair starved and the output common mode below vcm.} 0 1150 0 0 0.2 0.2 {}
T {When the input common mode falls about 0.13 V below vcm, start goes high and MS15 and MS16 tie both inputs to vcm. In normal operation cm_trip sits near vss.} 0 1180 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1250 0 0 {name=MS1 w=1.5u l=1u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} -20 1250 0 0 {name=l94 lab=inp}
C {lab_pin.sym} 20 1280 0 0 {name=l95 lab=sense_tail}
C {lab_pin.sym} 20 1250 0 0 {name=l96 lab=vss}
C {nmos_lv.sym} 500 1250 0 0 {name=MS2 w=1.5u l=1u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1220 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 480 1250 0 0 {name=l98 lab=inn}
C {lab_pin.sym} 520 1280 0 0 {name=l99 lab=sense_tail}
C {lab_pin.sym} 520 1250 0 0 {name=l100 lab=vss}
T {1.5 um2 gates, a few fF on the summing nodes} 25 1290 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1000 1250 0 0 {name=MS3 w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1220 0 0 {name=l101 lab=sense_ref}
C {lab_pin.sym} 980 1250 0 0 {name=l102 lab=vcm}
C {lab_pin.sym} 1020 1280 0 0 {name=l103 lab=sense_tail}
C {lab_pin.sym} 1020 1250 0 0 {name=l104 lab=vss}
T {1/6 of the sense width puts the trip 0.13 V below vcm} 1025 1290 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1500 1250 0 0 {name=MS4 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1220 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1480 1250 0 0 {name=l106 lab=sense_ref}
C {lab_pin.sym} 1520 1280 0 0 {name=l107 lab=sense_ref}
C {lab_pin.sym} 1520 1250 0 0 {name=l108 lab=vdd}
T {same size as MC4} 1525 1290 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2000 1250 0 0 {name=MS5 w=4u l=4u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1220 0 0 {name=l109 lab=sense_tail}
C {lab_pin.sym} 1980 1250 0 0 {name=l110 lab=ib}
C {lab_pin.sym} 2020 1280 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 2020 1250 0 0 {name=l112 lab=vss}
T {2 uA tail} 2025 1290 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1500 0 0 {name=MS6 w=4u l=10u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l114 lab=sense_ref}
C {lab_pin.sym} 20 1530 0 0 {name=l115 lab=cm_trip}
C {lab_pin.sym} 20 1500 0 0 {name=l116 lab=vdd}
T {twice MS4} 25 1540 0 0 0.2 0.2 {}
C {nmos_lv.sym} 500 1500 0 0 {name=MS7 w=4u l=4u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1470 0 0 {name=l117 lab=cm_trip}
C {lab_pin.sym} 480 1500 0 0 {name=l118 lab=ib}
C {lab_pin.sym} 520 1530 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 520 1500 0 0 {name=l120 lab=vss}
T {2 uA here and 1 uA in MS9 set the trip at 3/4 of the tail in MS3} 525 1540 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1000 1500 0 0 {name=MS8 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1470 0 0 {name=l121 lab=cm_trip}
C {lab_pin.sym} 980 1500 0 0 {name=l122 lab=start_b}
C {lab_pin.sym} 1020 1530 0 0 {name=l123 lab=trip_hold}
C {lab_pin.sym} 1020 1500 0 0 {name=l124 lab=vss}
C {nmos_lv.sym} 1500 1500 0 0 {name=MS9 w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l125 lab=trip_hold}
C {lab_pin.sym} 1480 1500 0 0 {name=l126 lab=ib}
C {lab_pin.sym} 1520 1530 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 1520 1500 0 0 {name=l128 lab=vss}
T {MS9 drops out while start is high, so release waits for 1/2} 1025 1540 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1750 0 0 {name=MS10 w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l129 lab=start_b}
C {lab_pin.sym} -20 1750 0 0 {name=l130 lab=cm_trip}
C {lab_pin.sym} 20 1780 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 20 1750 0 0 {name=l132 lab=vss}
C {pmos_lv.sym} 500 1750 0 0 {name=MS11 w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1720 0 0 {name=l133 lab=release}
C {lab_pin.sym} 480 1750 0 0 {name=l134 lab=cm_trip}
C {lab_pin.sym} 520 1780 0 0 {name=l135 lab=start_b}
C {lab_pin.sym} 520 1750 0 0 {name=l136 lab=vdd}
T {L = 1u limits the crossing current} 25 1790 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1000 1750 0 0 {name=MS12 w=0.5u l=20u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1720 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 980 1750 0 0 {name=l138 lab=pbias}
C {lab_pin.sym} 1020 1780 0 0 {name=l139 lab=release}
C {lab_pin.sym} 1020 1750 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1500 1750 0 0 {name=CR model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1720 0 0 {name=l141 lab=start_b}
C {lab_pin.sym} 1500 1780 0 0 {name=l142 lab=vss}
T {0.13 uA into 1 pF holds start about 4 us after the trip clears, while the output common mode settles} 1025 1790 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 2000 0 0 {name=MS13 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l143 lab=start}
C {lab_pin.sym} -20 2000 0 0 {name=l144 lab=start_b}
C {lab_pin.sym} 20 2030 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l146 lab=vss}
C {pmos_lv.sym} 500 2000 0 0 {name=MS14 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1970 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 480 2000 0 0 {name=l148 lab=start_b}
C {lab_pin.sym} 520 2030 0 0 {name=l149 lab=start}
C {lab_pin.sym} 520 2000 0 0 {name=l150 lab=vdd}
T {minimum inverter, drives two switch gates} 25 2040 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1000 2000 0 0 {name=MS15 w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l151 lab=inp}
C {lab_pin.sym} 980 2000 0 0 {name=l152 lab=start}
C {lab_pin.sym} 1020 2030 0 0 {name=l153 lab=vcm}
C {lab_pin.sym} 1020 2000 0 0 {name=l154 lab=vss}
C {nmos_lv.sym} 1500 2000 0 0 {name=MS16 w=0.5u l=0.3u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l155 lab=inn}
C {lab_pin.sym} 1480 2000 0 0 {name=l156 lab=start}
C {lab_pin.sym} 1520 2030 0 0 {name=l157 lab=vcm}
C {lab_pin.sym} 1520 2000 0 0 {name=l158 lab=vss}
T {NMOS only, like every switch on the summing nodes} 1025 2040 0 0 0.2 0.2 {}
T {wire to the output pins} 3025 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l159 lab=outp}
C {lab_pin.sym} 3000 30 0 0 {name=l160 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 220 0 0 {name=l161 lab=outn}
C {lab_pin.sym} 3000 280 0 0 {name=l162 lab=vss}
