v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Notch output amplifier} -400 -560 0 0 0.5 0.5 {}
T {Written by scripts/schematics/notch.py. Edit the script and run it again, not this file.} -400 -500 0 0 0.2 0.2 {}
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
T {wire to the output pins} 3025 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 3000 30 0 0 {name=l94 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3000 220 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 3000 280 0 0 {name=l96 lab=vss}
