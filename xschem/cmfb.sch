v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -400 -560 0 0 0.5 0.5 {}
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
T {2 pF, a quarter of each refresh capacitor} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=CSN model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=outn}
C {lab_pin.sym} 420 30 0 0 {name=l4 lab=cmfb}
T {matches CSP} 480 -20 0 0 0.2 0.2 {}
T {Refresh bank A, sharing on cm2} -200 300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 420 0 0 {name=CRAP model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
C {lab_pin.sym} 0 390 0 0 {name=l5 lab=top_ap}
C {lab_pin.sym} 0 450 0 0 {name=l6 lab=bottom_ap}
T {8 pF, leaves a fifth of the error per refresh, holds off MPF gate leakage at 90 C} 60 400 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 420 0 0 {name=MATCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 390 0 0 {name=l7 lab=top_ap}
C {lab_pin.sym} 400 420 0 0 {name=l8 lab=cm2_b}
C {lab_pin.sym} 440 450 0 0 {name=l9 lab=vcm}
C {lab_pin.sym} 440 420 0 0 {name=l10 lab=vss}
T {minimum-size transmission gate, on while not sharing} 480 400 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 420 0 0 {name=MATCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 390 0 0 {name=l11 lab=top_ap}
C {lab_pin.sym} 820 420 0 0 {name=l12 lab=cm2}
C {lab_pin.sym} 860 450 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} 860 420 0 0 {name=l14 lab=vdd}
T {PMOS half} 900 400 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 420 0 0 {name=MABCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 390 0 0 {name=l15 lab=bottom_ap}
C {lab_pin.sym} 1240 420 0 0 {name=l16 lab=cm2_b}
C {lab_pin.sym} 1280 450 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 1280 420 0 0 {name=l18 lab=vss}
T {minimum-size transmission gate, on while not sharing} 1320 400 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 420 0 0 {name=MABCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 390 0 0 {name=l19 lab=bottom_ap}
C {lab_pin.sym} 1660 420 0 0 {name=l20 lab=cm2}
C {lab_pin.sym} 1700 450 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 1700 420 0 0 {name=l22 lab=vdd}
T {PMOS half} 1740 400 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 640 0 0 {name=MATSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l23 lab=top_ap}
C {lab_pin.sym} -20 640 0 0 {name=l24 lab=cm2}
C {lab_pin.sym} 20 670 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 20 640 0 0 {name=l26 lab=vss}
T {8 um keeps the pole with CR above the common-mode unity gain} 60 620 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 640 0 0 {name=MATSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l27 lab=top_ap}
C {lab_pin.sym} 400 640 0 0 {name=l28 lab=cm2_b}
C {lab_pin.sym} 440 670 0 0 {name=l29 lab=outp}
C {lab_pin.sym} 440 640 0 0 {name=l30 lab=vdd}
T {PMOS half} 480 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 640 0 0 {name=MABSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l31 lab=bottom_ap}
C {lab_pin.sym} 820 640 0 0 {name=l32 lab=cm2}
C {lab_pin.sym} 860 670 0 0 {name=l33 lab=cmfb}
C {lab_pin.sym} 860 640 0 0 {name=l34 lab=vss}
T {8 um, matches the top switch} 900 620 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 640 0 0 {name=MABSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 610 0 0 {name=l35 lab=bottom_ap}
C {lab_pin.sym} 1240 640 0 0 {name=l36 lab=cm2_b}
C {lab_pin.sym} 1280 670 0 0 {name=l37 lab=cmfb}
C {lab_pin.sym} 1280 640 0 0 {name=l38 lab=vdd}
T {PMOS half} 1320 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 640 0 0 {name=CRAN model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l39 lab=top_an}
C {lab_pin.sym} 1680 670 0 0 {name=l40 lab=bottom_an}
T {8 pF, leaves a fifth of the error per refresh, holds off MPF gate leakage at 90 C} 1740 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 860 0 0 {name=MATCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l41 lab=top_an}
C {lab_pin.sym} -20 860 0 0 {name=l42 lab=cm2_b}
C {lab_pin.sym} 20 890 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 20 860 0 0 {name=l44 lab=vss}
T {minimum-size transmission gate, on while not sharing} 60 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 860 0 0 {name=MATCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l45 lab=top_an}
C {lab_pin.sym} 400 860 0 0 {name=l46 lab=cm2}
C {lab_pin.sym} 440 890 0 0 {name=l47 lab=vcm}
C {lab_pin.sym} 440 860 0 0 {name=l48 lab=vdd}
T {PMOS half} 480 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 860 0 0 {name=MABCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l49 lab=bottom_an}
C {lab_pin.sym} 820 860 0 0 {name=l50 lab=cm2_b}
C {lab_pin.sym} 860 890 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 860 860 0 0 {name=l52 lab=vss}
T {minimum-size transmission gate, on while not sharing} 900 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 860 0 0 {name=MABCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 830 0 0 {name=l53 lab=bottom_an}
C {lab_pin.sym} 1240 860 0 0 {name=l54 lab=cm2}
C {lab_pin.sym} 1280 890 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 1280 860 0 0 {name=l56 lab=vdd}
T {PMOS half} 1320 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1680 860 0 0 {name=MATSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 830 0 0 {name=l57 lab=top_an}
C {lab_pin.sym} 1660 860 0 0 {name=l58 lab=cm2}
C {lab_pin.sym} 1700 890 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 1700 860 0 0 {name=l60 lab=vss}
T {8 um keeps the pole with CR above the common-mode unity gain} 1740 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1080 0 0 {name=MATSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1050 0 0 {name=l61 lab=top_an}
C {lab_pin.sym} -20 1080 0 0 {name=l62 lab=cm2_b}
C {lab_pin.sym} 20 1110 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 20 1080 0 0 {name=l64 lab=vdd}
T {PMOS half} 60 1060 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1080 0 0 {name=MABSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1050 0 0 {name=l65 lab=bottom_an}
C {lab_pin.sym} 400 1080 0 0 {name=l66 lab=cm2}
C {lab_pin.sym} 440 1110 0 0 {name=l67 lab=cmfb}
C {lab_pin.sym} 440 1080 0 0 {name=l68 lab=vss}
T {8 um, matches the top switch} 480 1060 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 1080 0 0 {name=MABSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1050 0 0 {name=l69 lab=bottom_an}
C {lab_pin.sym} 820 1080 0 0 {name=l70 lab=cm2_b}
C {lab_pin.sym} 860 1110 0 0 {name=l71 lab=cmfb}
C {lab_pin.sym} 860 1080 0 0 {name=l72 lab=vdd}
T {PMOS half} 900 1060 0 0 0.2 0.2 {}
T {Refresh bank B, sharing on cm1} -200 1380 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 1500 0 0 {name=CRBP model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l73 lab=top_bp}
C {lab_pin.sym} 0 1530 0 0 {name=l74 lab=bottom_bp}
T {8 pF, leaves a fifth of the error per refresh, holds off MPF gate leakage at 90 C} 60 1480 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1500 0 0 {name=MBTCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l75 lab=top_bp}
C {lab_pin.sym} 400 1500 0 0 {name=l76 lab=cm1_b}
C {lab_pin.sym} 440 1530 0 0 {name=l77 lab=vcm}
C {lab_pin.sym} 440 1500 0 0 {name=l78 lab=vss}
T {minimum-size transmission gate, on while not sharing} 480 1480 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 1500 0 0 {name=MBTCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l79 lab=top_bp}
C {lab_pin.sym} 820 1500 0 0 {name=l80 lab=cm1}
C {lab_pin.sym} 860 1530 0 0 {name=l81 lab=vcm}
C {lab_pin.sym} 860 1500 0 0 {name=l82 lab=vdd}
T {PMOS half} 900 1480 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 1500 0 0 {name=MBBCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1470 0 0 {name=l83 lab=bottom_bp}
C {lab_pin.sym} 1240 1500 0 0 {name=l84 lab=cm1_b}
C {lab_pin.sym} 1280 1530 0 0 {name=l85 lab=vbp}
C {lab_pin.sym} 1280 1500 0 0 {name=l86 lab=vss}
T {minimum-size transmission gate, on while not sharing} 1320 1480 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 1500 0 0 {name=MBBCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1470 0 0 {name=l87 lab=bottom_bp}
C {lab_pin.sym} 1660 1500 0 0 {name=l88 lab=cm1}
C {lab_pin.sym} 1700 1530 0 0 {name=l89 lab=vbp}
C {lab_pin.sym} 1700 1500 0 0 {name=l90 lab=vdd}
T {PMOS half} 1740 1480 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1720 0 0 {name=MBTSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 0 {name=l91 lab=top_bp}
C {lab_pin.sym} -20 1720 0 0 {name=l92 lab=cm1}
C {lab_pin.sym} 20 1750 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 20 1720 0 0 {name=l94 lab=vss}
T {8 um keeps the pole with CR above the common-mode unity gain} 60 1700 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 1720 0 0 {name=MBTSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1690 0 0 {name=l95 lab=top_bp}
C {lab_pin.sym} 400 1720 0 0 {name=l96 lab=cm1_b}
C {lab_pin.sym} 440 1750 0 0 {name=l97 lab=outp}
C {lab_pin.sym} 440 1720 0 0 {name=l98 lab=vdd}
T {PMOS half} 480 1700 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 1720 0 0 {name=MBBSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1690 0 0 {name=l99 lab=bottom_bp}
C {lab_pin.sym} 820 1720 0 0 {name=l100 lab=cm1}
C {lab_pin.sym} 860 1750 0 0 {name=l101 lab=cmfb}
C {lab_pin.sym} 860 1720 0 0 {name=l102 lab=vss}
T {8 um, matches the top switch} 900 1700 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 1720 0 0 {name=MBBSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1690 0 0 {name=l103 lab=bottom_bp}
C {lab_pin.sym} 1240 1720 0 0 {name=l104 lab=cm1_b}
C {lab_pin.sym} 1280 1750 0 0 {name=l105 lab=cmfb}
C {lab_pin.sym} 1280 1720 0 0 {name=l106 lab=vdd}
T {PMOS half} 1320 1700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1720 0 0 {name=CRBN model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1690 0 0 {name=l107 lab=top_bn}
C {lab_pin.sym} 1680 1750 0 0 {name=l108 lab=bottom_bn}
T {8 pF, leaves a fifth of the error per refresh, holds off MPF gate leakage at 90 C} 1740 1700 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1940 0 0 {name=MBTCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l109 lab=top_bn}
C {lab_pin.sym} -20 1940 0 0 {name=l110 lab=cm1_b}
C {lab_pin.sym} 20 1970 0 0 {name=l111 lab=vcm}
C {lab_pin.sym} 20 1940 0 0 {name=l112 lab=vss}
T {minimum-size transmission gate, on while not sharing} 60 1920 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 1940 0 0 {name=MBTCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1910 0 0 {name=l113 lab=top_bn}
C {lab_pin.sym} 400 1940 0 0 {name=l114 lab=cm1}
C {lab_pin.sym} 440 1970 0 0 {name=l115 lab=vcm}
C {lab_pin.sym} 440 1940 0 0 {name=l116 lab=vdd}
T {PMOS half} 480 1920 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 1940 0 0 {name=MBBCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1910 0 0 {name=l117 lab=bottom_bn}
C {lab_pin.sym} 820 1940 0 0 {name=l118 lab=cm1_b}
C {lab_pin.sym} 860 1970 0 0 {name=l119 lab=vbp}
C {lab_pin.sym} 860 1940 0 0 {name=l120 lab=vss}
T {minimum-size transmission gate, on while not sharing} 900 1920 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 1940 0 0 {name=MBBCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 1910 0 0 {name=l121 lab=bottom_bn}
C {lab_pin.sym} 1240 1940 0 0 {name=l122 lab=cm1}
C {lab_pin.sym} 1280 1970 0 0 {name=l123 lab=vbp}
C {lab_pin.sym} 1280 1940 0 0 {name=l124 lab=vdd}
T {PMOS half} 1320 1920 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1680 1940 0 0 {name=MBTSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 1910 0 0 {name=l125 lab=top_bn}
C {lab_pin.sym} 1660 1940 0 0 {name=l126 lab=cm1}
C {lab_pin.sym} 1700 1970 0 0 {name=l127 lab=outn}
C {lab_pin.sym} 1700 1940 0 0 {name=l128 lab=vss}
T {8 um keeps the pole with CR above the common-mode unity gain} 1740 1920 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 2160 0 0 {name=MBTSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 0 {name=l129 lab=top_bn}
C {lab_pin.sym} -20 2160 0 0 {name=l130 lab=cm1_b}
C {lab_pin.sym} 20 2190 0 0 {name=l131 lab=outn}
C {lab_pin.sym} 20 2160 0 0 {name=l132 lab=vdd}
T {PMOS half} 60 2140 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 2160 0 0 {name=MBBSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2130 0 0 {name=l133 lab=bottom_bn}
C {lab_pin.sym} 400 2160 0 0 {name=l134 lab=cm1}
C {lab_pin.sym} 440 2190 0 0 {name=l135 lab=cmfb}
C {lab_pin.sym} 440 2160 0 0 {name=l136 lab=vss}
T {8 um, matches the top switch} 480 2140 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 2160 0 0 {name=MBBSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 2130 0 0 {name=l137 lab=bottom_bn}
C {lab_pin.sym} 820 2160 0 0 {name=l138 lab=cm1_b}
C {lab_pin.sym} 860 2190 0 0 {name=l139 lab=cmfb}
C {lab_pin.sym} 860 2160 0 0 {name=l140 lab=vdd}
T {PMOS half} 900 2140 0 0 0.2 0.2 {}
