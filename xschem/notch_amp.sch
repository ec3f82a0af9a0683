v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Notch output amplifier} 0 -300 0 0 0.5 0.5 {}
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {10 uA diode in 2u fingers, as every NMOS mirror here} 25 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 600 0 0 0 {name=M0 w=8u l=4u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 30 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {4 uA tail, saturated with the 0.2 V left at ss} 625 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1200 0 0 0 {name=M7 w=30u l=4u ng=15 m=1 as=6p ad=6p ps=38u pd=38u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {nmos_lv.sym} 1800 0 0 0 {name=M8 w=30u l=4u ng=15 m=1 as=6p ad=6p ps=38u pd=38u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l15 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {15 uA each, output pole well above crossover} 1225 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2400 0 0 0 {name=MC0 w=4u l=4u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l17 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2420 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l19 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {2 uA tail of the CMFB pair} 2425 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 250 0 0 {name=M1 w=32u l=15u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l21 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 20 280 0 0 {name=l22 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {nmos_lv.sym} 600 250 0 0 {name=M2 w=32u l=15u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l25 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 620 280 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 250 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 250 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W*L 480 um2 each: 0.25 mV pair offset (1 sigma)} 25 290 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 500 0 0 {name=M3 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l29 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 20 470 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l31 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 500 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {pmos_lv.sym} 600 500 0 0 {name=M4 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 530 0 0 {name=l33 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 620 470 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l35 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 500 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {fixed 1 uA half of the load, long for low gm/Id} 25 540 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1000 0 0 {name=M3C w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l37 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 20 970 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1000 0 0 {name=l39 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 1000 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {pmos_lv.sym} 600 1000 0 0 {name=M4C w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l41 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 620 970 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1000 0 0 {name=l43 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 620 1000 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {CMFB half of the load, keeps the CM loop gain moderate} 25 1040 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1200 1000 0 0 {name=MPB w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 970 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1000 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 1000 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 1800 1000 0 0 {name=MNB w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l49 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1820 1030 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 1000 0 0 {name=l51 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 1000 0 0 {name=l52 sig_type=std_logic lab=vss}
T {1 uA bias of the fixed loads} 1225 1040 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1200 500 0 0 {name=M5 w=30u l=1u ng=4 m=1 as=7.95p ad=5.7p ps=47.12u pd=31.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 530 0 0 {name=l53 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 470 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l55 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1220 500 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {pmos_lv.sym} 1800 500 0 0 {name=M6 w=30u l=1u ng=4 m=1 as=7.95p ad=5.7p ps=47.12u pd=31.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 530 0 0 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1820 470 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 500 0 0 {name=l59 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1820 500 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {Vsg near 0.5 V sets the stage-1 output level} 1225 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=RZ1 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l61 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1200 780 0 0 {name=l62 sig_type=std_logic lab=zp}
C {sg13g2_pr/cap_cmim.sym} 1350 750 0 0 {name=CC1 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 720 0 0 {name=l63 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1350 780 0 0 {name=l64 sig_type=std_logic lab=zp}
C {sg13g2_pr/rppd.sym} 1800 750 0 0 {name=RZ2 w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 720 0 0 {name=l65 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1800 780 0 0 {name=l66 sig_type=std_logic lab=zn}
C {sg13g2_pr/cap_cmim.sym} 1950 750 0 0 {name=CC2 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 1950 720 0 0 {name=l67 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1950 780 0 0 {name=l68 sig_type=std_logic lab=zn}
T {2.5 pF and 31 kohm: PM above 55 deg at every corner} 1225 810 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 250 0 0 {name=RS1 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 220 0 0 {name=l69 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 2400 280 0 0 {name=l70 sig_type=std_logic lab=cms}
C {sg13g2_pr/rppd.sym} 3000 250 0 0 {name=RS2 w=0.5u l=1923u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 220 0 0 {name=l71 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 3000 280 0 0 {name=l72 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 2550 250 0 0 {name=CS1 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 2550 220 0 0 {name=l73 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 2550 280 0 0 {name=l74 sig_type=std_logic lab=cms}
C {sg13g2_pr/cap_cmim.sym} 3150 250 0 0 {name=CS2 model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 3150 220 0 0 {name=l75 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 3150 280 0 0 {name=l76 sig_type=std_logic lab=cms}
T {1 Mohm sense keeps the stage-2 gain, 0.4 pF bypass for CM phase} 2425 310 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2400 500 0 0 {name=MC1 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 0 {name=l77 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2420 530 0 0 {name=l78 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2380 500 0 0 {name=l79 sig_type=std_logic lab=cms}
C {lab_pin.sym} 2420 500 0 0 {name=l80 sig_type=std_logic lab=vss}
C {nmos_lv.sym} 3000 500 0 0 {name=MC2 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 470 0 0 {name=l81 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3020 530 0 0 {name=l82 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 2980 500 0 0 {name=l83 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3020 500 0 0 {name=l84 sig_type=std_logic lab=vss}
T {4u/4u, stays linear over the CM error} 2425 540 0 0 0.2 0.2 {}
C {pmos_lv.sym} 2400 750 0 0 {name=MC3 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 780 0 0 {name=l85 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2420 720 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 750 0 0 {name=l87 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2420 750 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {pmos_lv.sym} 3000 750 0 0 {name=MC4 w=2u l=10u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 780 0 0 {name=l89 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3020 720 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 750 0 0 {name=l91 sig_type=std_logic lab=cref}
C {lab_pin.sym} 3020 750 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {diodes match M3C and M4C, 1 uA each at balance} 2425 790 0 0 0.2 0.2 {}
T {wire to the output pins} 3625 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l93 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3600 30 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 250 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 3600 220 0 0 {name=l95 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3600 280 0 0 {name=l96 sig_type=std_logic lab=vss}
