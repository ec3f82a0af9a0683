v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -400 -560 0 0 0.5 0.5 {}
T {Written by scripts/schematics/frontend.py. Edit the script and run it again, not this file.} -400 -500 0 0 0.2 0.2 {}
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
T {Sensing capacitors} -200 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CSP model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=cmfb}
T {2 pF, twice the refresh capacitor} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CSN model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=cmfb}
T {matches CSP} 480 -20 0 0 0.2 0.2 {}
T {Refresh capacitors} -200 300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CRP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l5 lab=top_p}
C {lab_pin.sym} 0 450 0 0 {name=l6 lab=bottom_p}
T {1 pF limits the offset that gate leakage of MPFN and MPFP leaves at 90 C} 60 400 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 420 0 0 {name=M1TP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l7 lab=top_p}
C {lab_pin.sym} 400 420 0 0 {name=l8 lab=cm1}
C {lab_pin.sym} 440 450 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 440 420 0 0 {name=l10 lab=vss}
T {minimum-size transmission gate} 480 400 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 420 0 0 {name=M1PP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l11 lab=top_p}
C {lab_pin.sym} 820 420 0 0 {name=l12 lab=cm1_b}
C {lab_pin.sym} 860 450 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 860 420 0 0 {name=l14 lab=vdd}
T {PMOS half} 900 400 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 420 0 0 {name=M1BP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l15 lab=bottom_p}
C {lab_pin.sym} 1240 420 0 0 {name=l16 lab=cm1}
C {lab_pin.sym} 1280 450 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1280 420 0 0 {name=l18 lab=vss}
T {minimum-size transmission gate} 1320 400 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 420 0 0 {name=M1QP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l19 lab=bottom_p}
C {lab_pin.sym} 1660 420 0 0 {name=l20 lab=cm1_b}
C {lab_pin.sym} 1700 450 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1700 420 0 0 {name=l22 lab=vdd}
T {PMOS half} 1740 400 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 640 0 0 {name=M2TP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l23 lab=top_p}
C {lab_pin.sym} -20 640 0 0 {name=l24 lab=cm2}
C {lab_pin.sym} 20 670 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 20 640 0 0 {name=l26 lab=vss}
T {minimum-size transmission gate} 60 620 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 640 0 0 {name=M2PP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l27 lab=top_p}
C {lab_pin.sym} 400 640 0 0 {name=l28 lab=cm2_b}
C {lab_pin.sym} 440 670 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 440 640 0 0 {name=l30 lab=vdd}
T {PMOS half} 480 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 640 0 0 {name=M2BP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l31 lab=bottom_p}
C {lab_pin.sym} 820 640 0 0 {name=l32 lab=cm2}
C {lab_pin.sym} 860 670 0 0 {name=l33 lab=cmfb}
C {lab_pin.sym} 860 640 0 0 {name=l34 lab=vss}
T {minimum-size transmission gate} 900 620 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 640 0 0 {name=M2QP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l35 lab=bottom_p}
C {lab_pin.sym} 1240 640 0 0 {name=l36 lab=cm2_b}
C {lab_pin.sym} 1280 670 0 0 {name=l37 lab=cmfb}
C {lab_pin.sym} 1280 640 0 0 {name=l38 lab=vdd}
T {PMOS half} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 640 0 0 {name=CRN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l39 lab=top_n}
C {lab_pin.sym} 1680 670 0 0 {name=l40 lab=bottom_n}
T {1 pF limits the offset that gate leakage of MPFN and MPFP leaves at 90 C} 1740 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 860 0 0 {name=M1TN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l41 lab=top_n}
C {lab_pin.sym} -20 860 0 0 {name=l42 lab=cm1}
C {lab_pin.sym} 20 890 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 20 860 0 0 {name=l44 lab=vss}
T {minimum-size transmission gate} 60 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 860 0 0 {name=M1PN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l45 lab=top_n}
C {lab_pin.sym} 400 860 0 0 {name=l46 lab=cm1_b}
C {lab_pin.sym} 440 890 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 440 860 0 0 {name=l48 lab=vdd}
T {PMOS half} 480 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 860 0 0 {name=M1BN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l49 lab=bottom_n}
C {lab_pin.sym} 820 860 0 0 {name=l50 lab=cm1}
C {lab_pin.sym} 860 890 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 860 860 0 0 {name=l52 lab=vss}
T {minimum-size transmission gate} 900 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 860 0 0 {name=M1QN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l53 lab=bottom_n}
C {lab_pin.sym} 1240 860 0 0 {name=l54 lab=cm1_b}
C {lab_pin.sym} 1280 890 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1280 860 0 0 {name=l56 lab=vdd}
T {PMOS half} 1320 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1680 860 0 0 {name=M2TN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l57 lab=top_n}
C {lab_pin.sym} 1660 860 0 0 {name=l58 lab=cm2}
C {lab_pin.sym} 1700 890 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1700 860 0 0 {name=l60 lab=vss}
T {minimum-size transmission gate} 1740 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1080 0 0 {name=M2PN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l61 lab=top_n}
C {lab_pin.sym} -20 1080 0 0 {name=l62 lab=cm2_b}
C {lab_pin.sym} 20 1110 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 20 1080 0 0 {name=l64 lab=vdd}
T {PMOS half} 60 1060 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1080 0 0 {name=M2BN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 0 {name=l65 lab=bottom_n}
C {lab_pin.sym} 400 1080 0 0 {name=l66 lab=cm2}
C {lab_pin.sym} 440 1110 0 0 {name=l67 lab=cmfb}
C {lab_pin.sym} 440 1080 0 0 {name=l68 lab=vss}
T {minimum-size transmission gate} 480 1060 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 1080 0 0 {name=M2QN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 0 {name=l69 lab=bottom_n}
C {lab_pin.sym} 820 1080 0 0 {name=l70 lab=cm2_b}
C {lab_pin.sym} 860 1110 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 860 1080 0 0 {name=l72 lab=vdd}
T {PMOS half} 900 1060 0 0 0.2 0.2 {}
T {Wire loads} -200 1380 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l73 lab=vcm}
C {lab_pin.sym} 0 1530 0 0 {name=l74 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 1500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} 420 1530 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 1500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 840 1470 0 0 {name=l77 lab=cmfb}
C {lab_pin.sym} 840 1530 0 0 {name=l78 lab=vss}
