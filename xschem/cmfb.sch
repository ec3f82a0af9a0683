v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor common-mode feedback} -1500 -200 0 0 0.5 0.5 {}
C {ipin.sym} -1500 0 0 0 {name=p1 lab=outp}
C {ipin.sym} -1500 30 0 0 {name=p2 lab=outn}
C {opin.sym} -1500 60 0 0 {name=p3 lab=cmfb}
C {ipin.sym} -1500 90 0 0 {name=p4 lab=vcm}
C {ipin.sym} -1500 120 0 0 {name=p5 lab=vbp}
C {ipin.sym} -1500 150 0 0 {name=p6 lab=cm1}
C {ipin.sym} -1500 180 0 0 {name=p7 lab=cm1_b}
C {ipin.sym} -1500 210 0 0 {name=p8 lab=cm2}
C {ipin.sym} -1500 240 0 0 {name=p9 lab=cm2_b}
C {iopin.sym} -1500 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -1500 300 0 0 {name=p11 lab=vss}
T {Sensing capacitors} -1100 -300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} -900 0 0 0 {name=CSP model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
T {2 pF, a quarter of each
refresh capacitor} -850 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -700 0 0 0 {name=CSN model=cap_cmim w=36.46u l=36.46u m=1 spiceprefix=X}
T {matches CSP} -650 -75 0 0 0.18 0.18 {}
N -900 30 -900 100 {lab=cmfb}
N -700 30 -700 100 {lab=cmfb}
N -900 100 -700 100 {lab=cmfb}
C {lab_pin.sym} -900 100 0 0 {name=l1 lab=cmfb}
T {Refresh bank A, outp side, sharing on cm2} -500 -240 0 0 0.35 0.35 {}
C {nmos_lv.sym} -440 0 0 0 {name=MATCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} -390 -75 0 0 0.18 0.18 {}
C {pmos_lv.sym} -230 0 0 0 {name=MATCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} -180 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CRAP model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
T {8 pF, leaves a fifth of the
error per refresh, holds off
MPF gate leakage at 90 C} 50 -75 0 0 0.18 0.18 {}
C {nmos_lv.sym} 190 0 0 0 {name=MATSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um keeps the pole with CR
above the common-mode unity
gain} 240 -75 0 0 0.18 0.18 {}
C {pmos_lv.sym} 400 0 0 0 {name=MATSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 450 -75 0 0 0.18 0.18 {}
C {nmos_lv.sym} -440 240 0 0 {name=MABCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} -390 165 0 0 0.18 0.18 {}
C {pmos_lv.sym} -230 240 0 0 {name=MABCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} -180 165 0 0 0.18 0.18 {}
C {nmos_lv.sym} 190 240 0 0 {name=MABSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um, matches the top switch} 240 165 0 0 0.18 0.18 {}
C {pmos_lv.sym} 400 240 0 0 {name=MABSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 450 165 0 0 0.18 0.18 {}
N -420 -30 -420 -100 {lab=top_ap}
N -210 -30 -210 -100 {lab=top_ap}
N 0 -30 0 -100 {lab=top_ap}
N 210 -30 210 -100 {lab=top_ap}
N 420 -30 420 -100 {lab=top_ap}
N -420 -100 -210 -100 {lab=top_ap}
N -210 -100 0 -100 {lab=top_ap}
N 0 -100 210 -100 {lab=top_ap}
N 210 -100 420 -100 {lab=top_ap}
C {lab_pin.sym} -420 -100 0 0 {name=l2 lab=top_ap}
N -420 210 -420 160 {lab=bottom_ap}
N -210 210 -210 160 {lab=bottom_ap}
N 0 30 0 160 {lab=bottom_ap}
N 210 210 210 160 {lab=bottom_ap}
N 420 210 420 160 {lab=bottom_ap}
N -420 160 -210 160 {lab=bottom_ap}
N -210 160 0 160 {lab=bottom_ap}
N 0 160 210 160 {lab=bottom_ap}
N 210 160 420 160 {lab=bottom_ap}
C {lab_pin.sym} -420 160 0 0 {name=l3 lab=bottom_ap}
T {Refresh bank A, outn side, sharing on cm2} 800 -240 0 0 0.35 0.35 {}
C {nmos_lv.sym} 860 0 0 0 {name=MATCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} 910 -75 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1070 0 0 0 {name=MATCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1120 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CRAN model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
T {8 pF, leaves a fifth of the
error per refresh, holds off
MPF gate leakage at 90 C} 1350 -75 0 0 0.18 0.18 {}
C {nmos_lv.sym} 1490 0 0 0 {name=MATSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um keeps the pole with CR
above the common-mode unity
gain} 1540 -75 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1700 0 0 0 {name=MATSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1750 -75 0 0 0.18 0.18 {}
C {nmos_lv.sym} 860 240 0 0 {name=MABCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} 910 165 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1070 240 0 0 {name=MABCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1120 165 0 0 0.18 0.18 {}
C {nmos_lv.sym} 1490 240 0 0 {name=MABSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um, matches the top switch} 1540 165 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1700 240 0 0 {name=MABSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1750 165 0 0 0.18 0.18 {}
N 880 -30 880 -100 {lab=top_an}
N 1090 -30 1090 -100 {lab=top_an}
N 1300 -30 1300 -100 {lab=top_an}
N 1510 -30 1510 -100 {lab=top_an}
N 1720 -30 1720 -100 {lab=top_an}
N 880 -100 1090 -100 {lab=top_an}
N 1090 -100 1300 -100 {lab=top_an}
N 1300 -100 1510 -100 {lab=top_an}
N 1510 -100 1720 -100 {lab=top_an}
C {lab_pin.sym} 880 -100 0 0 {name=l4 lab=top_an}
N 880 210 880 160 {lab=bottom_an}
N 1090 210 1090 160 {lab=bottom_an}
N 1300 30 1300 160 {lab=bottom_an}
N 1510 210 1510 160 {lab=bottom_an}
N 1720 210 1720 160 {lab=bottom_an}
N 880 160 1090 160 {lab=bottom_an}
N 1090 160 1300 160 {lab=bottom_an}
N 1300 160 1510 160 {lab=bottom_an}
N 1510 160 1720 160 {lab=bottom_an}
C {lab_pin.sym} 880 160 0 0 {name=l5 lab=bottom_an}
T {Refresh bank B, outp side, sharing on cm1} -500 460 0 0 0.35 0.35 {}
C {nmos_lv.sym} -440 700 0 0 {name=MBTCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} -390 625 0 0 0.18 0.18 {}
C {pmos_lv.sym} -230 700 0 0 {name=MBTCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} -180 625 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CRBP model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
T {8 pF, leaves a fifth of the
error per refresh, holds off
MPF gate leakage at 90 C} 50 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} 190 700 0 0 {name=MBTSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um keeps the pole with CR
above the common-mode unity
gain} 240 625 0 0 0.18 0.18 {}
C {pmos_lv.sym} 400 700 0 0 {name=MBTSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 450 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} -440 940 0 0 {name=MBBCP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} -390 865 0 0 0.18 0.18 {}
C {pmos_lv.sym} -230 940 0 0 {name=MBBCPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} -180 865 0 0 0.18 0.18 {}
C {nmos_lv.sym} 190 940 0 0 {name=MBBSP w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um, matches the top switch} 240 865 0 0 0.18 0.18 {}
C {pmos_lv.sym} 400 940 0 0 {name=MBBSPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 450 865 0 0 0.18 0.18 {}
N -420 670 -420 600 {lab=top_bp}
N -210 670 -210 600 {lab=top_bp}
N 0 670 0 600 {lab=top_bp}
N 210 670 210 600 {lab=top_bp}
N 420 670 420 600 {lab=top_bp}
N -420 600 -210 600 {lab=top_bp}
N -210 600 0 600 {lab=top_bp}
N 0 600 210 600 {lab=top_bp}
N 210 600 420 600 {lab=top_bp}
C {lab_pin.sym} -420 600 0 0 {name=l6 lab=top_bp}
N -420 910 -420 860 {lab=bottom_bp}
N -210 910 -210 860 {lab=bottom_bp}
N 0 730 0 860 {lab=bottom_bp}
N 210 910 210 860 {lab=bottom_bp}
N 420 910 420 860 {lab=bottom_bp}
N -420 860 -210 860 {lab=bottom_bp}
N -210 860 0 860 {lab=bottom_bp}
N 0 860 210 860 {lab=bottom_bp}
N 210 860 420 860 {lab=bottom_bp}
C {lab_pin.sym} -420 860 0 0 {name=l7 lab=bottom_bp}
T {Refresh bank B, outn side, sharing on cm1} 800 460 0 0 0.35 0.35 {}
C {nmos_lv.sym} 860 700 0 0 {name=MBTCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} 910 625 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1070 700 0 0 {name=MBTCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1120 625 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1300 700 0 0 {name=CRBN model=cap_cmim w=72.98u l=72.98u m=1 spiceprefix=X}
T {8 pF, leaves a fifth of the
error per refresh, holds off
MPF gate leakage at 90 C} 1350 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} 1490 700 0 0 {name=MBTSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um keeps the pole with CR
above the common-mode unity
gain} 1540 625 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1700 700 0 0 {name=MBTSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1750 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} 860 940 0 0 {name=MBBCN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {minimum-size transmission
gate, on while not sharing} 910 865 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1070 940 0 0 {name=MBBCPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1120 865 0 0 0.18 0.18 {}
C {nmos_lv.sym} 1490 940 0 0 {name=MBBSN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
T {8 um, matches the top switch} 1540 865 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1700 940 0 0 {name=MBBSPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
T {PMOS half} 1750 865 0 0 0.18 0.18 {}
N 880 670 880 600 {lab=top_bn}
N 1090 670 1090 600 {lab=top_bn}
N 1300 670 1300 600 {lab=top_bn}
N 1510 670 1510 600 {lab=top_bn}
N 1720 670 1720 600 {lab=top_bn}
N 880 600 1090 600 {lab=top_bn}
N 1090 600 1300 600 {lab=top_bn}
N 1300 600 1510 600 {lab=top_bn}
N 1510 600 1720 600 {lab=top_bn}
C {lab_pin.sym} 880 600 0 0 {name=l8 lab=top_bn}
N 880 910 880 860 {lab=bottom_bn}
N 1090 910 1090 860 {lab=bottom_bn}
N 1300 730 1300 860 {lab=bottom_bn}
N 1510 910 1510 860 {lab=bottom_bn}
N 1720 910 1720 860 {lab=bottom_bn}
N 880 860 1090 860 {lab=bottom_bn}
N 1090 860 1300 860 {lab=bottom_bn}
N 1300 860 1510 860 {lab=bottom_bn}
N 1510 860 1720 860 {lab=bottom_bn}
C {lab_pin.sym} 880 860 0 0 {name=l9 lab=bottom_bn}
C {lab_pin.sym} -900 -30 0 0 {name=l10 lab=outp}
C {lab_pin.sym} -700 -30 0 0 {name=l11 lab=outn}
C {lab_pin.sym} -460 0 0 0 {name=l12 lab=cm2_b}
C {lab_pin.sym} -420 30 0 0 {name=l13 lab=vcm}
C {lab_pin.sym} -420 0 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -210 30 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} -250 0 0 0 {name=l16 lab=cm2}
C {lab_pin.sym} -210 0 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 170 0 0 0 {name=l18 lab=cm2}
C {lab_pin.sym} 210 30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 210 0 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=cm2_b}
C {lab_pin.sym} 420 0 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -460 240 0 0 {name=l24 lab=cm2_b}
C {lab_pin.sym} -420 270 0 0 {name=l25 lab=vbp}
C {lab_pin.sym} -420 240 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -210 270 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} -250 240 0 0 {name=l28 lab=cm2}
C {lab_pin.sym} -210 240 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 170 240 0 0 {name=l30 lab=cm2}
C {lab_pin.sym} 210 270 0 0 {name=l31 lab=cmfb}
C {lab_pin.sym} 210 240 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 420 270 0 0 {name=l33 lab=cmfb}
C {lab_pin.sym} 380 240 0 0 {name=l34 lab=cm2_b}
C {lab_pin.sym} 420 240 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 840 0 0 0 {name=l36 lab=cm2_b}
C {lab_pin.sym} 880 30 0 0 {name=l37 lab=vcm}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1090 30 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 1050 0 0 0 {name=l40 lab=cm2}
C {lab_pin.sym} 1090 0 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1470 0 0 0 {name=l42 lab=cm2}
C {lab_pin.sym} 1510 30 0 0 {name=l43 lab=outn}
C {lab_pin.sym} 1510 0 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1720 30 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 1680 0 0 0 {name=l46 lab=cm2_b}
C {lab_pin.sym} 1720 0 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 840 240 0 0 {name=l48 lab=cm2_b}
C {lab_pin.sym} 880 270 0 0 {name=l49 lab=vbp}
C {lab_pin.sym} 880 240 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1090 270 0 0 {name=l51 lab=vbp}
C {lab_pin.sym} 1050 240 0 0 {name=l52 lab=cm2}
C {lab_pin.sym} 1090 240 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1470 240 0 0 {name=l54 lab=cm2}
C {lab_pin.sym} 1510 270 0 0 {name=l55 lab=cmfb}
C {lab_pin.sym} 1510 240 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1720 270 0 0 {name=l57 lab=cmfb}
C {lab_pin.sym} 1680 240 0 0 {name=l58 lab=cm2_b}
C {lab_pin.sym} 1720 240 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} -460 700 0 0 {name=l60 lab=cm1_b}
C {lab_pin.sym} -420 730 0 0 {name=l61 lab=vcm}
C {lab_pin.sym} -420 700 0 0 {name=l62 lab=vss}
C {lab_pin.sym} -210 730 0 0 {name=l63 lab=vcm}
C {lab_pin.sym} -250 700 0 0 {name=l64 lab=cm1}
C {lab_pin.sym} -210 700 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 170 700 0 0 {name=l66 lab=cm1}
C {lab_pin.sym} 210 730 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 210 700 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 420 730 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 380 700 0 0 {name=l70 lab=cm1_b}
C {lab_pin.sym} 420 700 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} -460 940 0 0 {name=l72 lab=cm1_b}
C {lab_pin.sym} -420 970 0 0 {name=l73 lab=vbp}
C {lab_pin.sym} -420 940 0 0 {name=l74 lab=vss}
C {lab_pin.sym} -210 970 0 0 {name=l75 lab=vbp}
C {lab_pin.sym} -250 940 0 0 {name=l76 lab=cm1}
C {lab_pin.sym} -210 940 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 170 940 0 0 {name=l78 lab=cm1}
C {lab_pin.sym} 210 970 0 0 {name=l79 lab=cmfb}
C {lab_pin.sym} 210 940 0 0 {name=l80 lab=vss}
C {lab_pin.sym} 420 970 0 0 {name=l81 lab=cmfb}
C {lab_pin.sym} 380 940 0 0 {name=l82 lab=cm1_b}
C {lab_pin.sym} 420 940 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 840 700 0 0 {name=l84 lab=cm1_b}
C {lab_pin.sym} 880 730 0 0 {name=l85 lab=vcm}
C {lab_pin.sym} 880 700 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1090 730 0 0 {name=l87 lab=vcm}
C {lab_pin.sym} 1050 700 0 0 {name=l88 lab=cm1}
C {lab_pin.sym} 1090 700 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1470 700 0 0 {name=l90 lab=cm1}
C {lab_pin.sym} 1510 730 0 0 {name=l91 lab=outn}
C {lab_pin.sym} 1510 700 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1720 730 0 0 {name=l93 lab=outn}
C {lab_pin.sym} 1680 700 0 0 {name=l94 lab=cm1_b}
C {lab_pin.sym} 1720 700 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 840 940 0 0 {name=l96 lab=cm1_b}
C {lab_pin.sym} 880 970 0 0 {name=l97 lab=vbp}
C {lab_pin.sym} 880 940 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1090 970 0 0 {name=l99 lab=vbp}
C {lab_pin.sym} 1050 940 0 0 {name=l100 lab=cm1}
C {lab_pin.sym} 1090 940 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1470 940 0 0 {name=l102 lab=cm1}
C {lab_pin.sym} 1510 970 0 0 {name=l103 lab=cmfb}
C {lab_pin.sym} 1510 940 0 0 {name=l104 lab=vss}
C {lab_pin.sym} 1720 970 0 0 {name=l105 lab=cmfb}
C {lab_pin.sym} 1680 940 0 0 {name=l106 lab=cm1_b}
C {lab_pin.sym} 1720 940 0 0 {name=l107 lab=vdd}
