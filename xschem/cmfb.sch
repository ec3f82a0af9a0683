v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -200 -400 0 0 0.6 0.6 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=outp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=outn}
C {opin.sym} -400 -240 0 0 {name=p3 lab=cmfb}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=vcm}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=cm1}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=cm1_b}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=cm2}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=cm2_b}
C {iopin.sym} -400 -30 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p11 lab=vss}
T {Sensing capacitors} -200 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=cmfb}
T {2 pF, twice the refresh capacitor} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CSN model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l4 sig_type=std_logic lab=cmfb}
T {matches CSP} 480 40 0 0 0.2 0.2 {}
T {Refresh capacitors} -200 80 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CRP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=bottom_p}
T {1 pF limits the offset that gate leakage of MPFN and MPFP leaves at 90 C} 60 240 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 200 0 0 {name=M1TP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l7 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 400 200 0 0 {name=l8 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 440 230 0 0 {name=l9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 440 200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 480 240 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 200 0 0 {name=M1PP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 820 200 0 0 {name=l12 sig_type=std_logic lab=cm1_b}
C {lab_pin.sym} 860 170 0 0 {name=l13 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 860 200 0 0 {name=l14 sig_type=std_logic lab=vdd}
T {PMOS half} 900 240 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 200 0 0 {name=M1BP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 170 0 0 {name=l15 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 1240 200 0 0 {name=l16 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 1280 230 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1280 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 1320 240 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 200 0 0 {name=M1QP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l19 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 200 0 0 {name=l20 sig_type=std_logic lab=cm1_b}
C {lab_pin.sym} 1700 170 0 0 {name=l21 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 1700 200 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {PMOS half} 1740 240 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 420 0 0 {name=M2TP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l23 sig_type=std_logic lab=top_p}
C {lab_pin.sym} -20 420 0 0 {name=l24 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 20 450 0 0 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 420 0 0 {name=l26 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 60 460 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 420 0 0 {name=M2PP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 420 0 0 {name=l28 sig_type=std_logic lab=cm2_b}
C {lab_pin.sym} 440 390 0 0 {name=l29 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 440 420 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {PMOS half} 480 460 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 420 0 0 {name=M2BP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l31 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 820 420 0 0 {name=l32 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 860 450 0 0 {name=l33 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 860 420 0 0 {name=l34 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 900 460 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 420 0 0 {name=M2QP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 450 0 0 {name=l35 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1240 420 0 0 {name=l36 sig_type=std_logic lab=cm2_b}
C {lab_pin.sym} 1280 390 0 0 {name=l37 sig_type=std_logic lab=bottom_p}
C {lab_pin.sym} 1280 420 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {PMOS half} 1320 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 420 0 0 {name=CRN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 390 0 0 {name=l39 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1680 450 0 0 {name=l40 sig_type=std_logic lab=bottom_n}
T {1 pF limits the offset that gate leakage of MPFN and MPFP leaves at 90 C} 1740 460 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 640 0 0 {name=M1TN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l41 sig_type=std_logic lab=top_n}
C {lab_pin.sym} -20 640 0 0 {name=l42 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 20 670 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 20 640 0 0 {name=l44 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 60 680 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 640 0 0 {name=M1PN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 670 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 640 0 0 {name=l46 sig_type=std_logic lab=cm1_b}
C {lab_pin.sym} 440 610 0 0 {name=l47 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 440 640 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {PMOS half} 480 680 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 640 0 0 {name=M1BN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l49 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 820 640 0 0 {name=l50 sig_type=std_logic lab=cm1}
C {lab_pin.sym} 860 670 0 0 {name=l51 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 860 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 900 680 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 640 0 0 {name=M1QN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 670 0 0 {name=l53 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1240 640 0 0 {name=l54 sig_type=std_logic lab=cm1_b}
C {lab_pin.sym} 1280 610 0 0 {name=l55 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 1280 640 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {PMOS half} 1320 680 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1680 640 0 0 {name=M2TN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 610 0 0 {name=l57 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 1660 640 0 0 {name=l58 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 1700 670 0 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1700 640 0 0 {name=l60 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 1740 680 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 860 0 0 {name=M2PN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 860 0 0 {name=l62 sig_type=std_logic lab=cm2_b}
C {lab_pin.sym} 20 830 0 0 {name=l63 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 20 860 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {PMOS half} 60 900 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 860 0 0 {name=M2BN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l65 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 400 860 0 0 {name=l66 sig_type=std_logic lab=cm2}
C {lab_pin.sym} 440 890 0 0 {name=l67 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 440 860 0 0 {name=l68 sig_type=std_logic lab=vss}
T {minimum-size transmission gate} 480 900 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 860 0 0 {name=M2QN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 890 0 0 {name=l69 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 820 860 0 0 {name=l70 sig_type=std_logic lab=cm2_b}
C {lab_pin.sym} 860 830 0 0 {name=l71 sig_type=std_logic lab=bottom_n}
C {lab_pin.sym} 860 860 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {PMOS half} 900 900 0 0 0.2 0.2 {}
T {Wire loads} -200 940 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 1060 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1030 0 0 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 0 1090 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1060 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l75 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 1090 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1060 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 1030 0 0 {name=l77 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 840 1090 0 0 {name=l78 sig_type=std_logic lab=vss}
