v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature compensation} -400 -560 0 0 0.5 0.5 {}
T {(code + 1) x 15.625 fF from the primary pins to the CSA inputs} -400 -460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=primp}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=primn}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=qc_en}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=qc_sign}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=qc4}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=qc3}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=qc2}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=qc1}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=qc0}
C {iopin.sym} -400 -70 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p13 lab=vss}
T {Control decode} 0 -520 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 -400 0 0 {name=M1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=qc_en}
C {lab_pin.sym} 20 -370 0 0 {name=l3 lab=en_b}
C {lab_pin.sym} 20 -400 0 0 {name=l4 lab=vdd}
T {minimum logic: static pins} 60 -420 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 -300 0 0 {name=M2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=qc_en}
C {lab_pin.sym} 20 -270 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 0 {name=l8 lab=vss}
C {pmos_lv.sym} 200 -400 0 0 {name=M3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=qc_sign}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=sign_b}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=vdd}
C {nmos_lv.sym} 200 -300 0 0 {name=M4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l13 lab=sign_b}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=qc_sign}
C {lab_pin.sym} 220 -270 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 220 -300 0 0 {name=l16 lab=vss}
C {pmos_lv.sym} 400 -400 0 0 {name=M5 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l18 lab=qc_en}
C {lab_pin.sym} 420 -370 0 0 {name=l19 lab=bit0_b}
C {lab_pin.sym} 420 -400 0 0 {name=l20 lab=vdd}
C {pmos_lv.sym} 520 -400 0 0 {name=M6 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 -430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 500 -400 0 0 {name=l22 lab=qc0}
C {lab_pin.sym} 540 -370 0 0 {name=l23 lab=bit0_b}
C {lab_pin.sym} 540 -400 0 0 {name=l24 lab=vdd}
C {nmos_lv.sym} 400 -300 0 0 {name=M7 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l25 lab=bit0_b}
C {lab_pin.sym} 380 -300 0 0 {name=l26 lab=qc_en}
C {lab_pin.sym} 420 -270 0 0 {name=l27 lab=stack0}
C {lab_pin.sym} 420 -300 0 0 {name=l28 lab=vss}
C {nmos_lv.sym} 400 -220 0 0 {name=M8 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -250 0 0 {name=l29 lab=stack0}
C {lab_pin.sym} 380 -220 0 0 {name=l30 lab=qc0}
C {lab_pin.sym} 420 -190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 420 -220 0 0 {name=l32 lab=vss}
C {pmos_lv.sym} 660 -400 0 0 {name=M9 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -430 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 640 -400 0 0 {name=l34 lab=bit0_b}
C {lab_pin.sym} 680 -370 0 0 {name=l35 lab=bit0}
C {lab_pin.sym} 680 -400 0 0 {name=l36 lab=vdd}
C {nmos_lv.sym} 660 -300 0 0 {name=M10 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 0 {name=l37 lab=bit0}
C {lab_pin.sym} 640 -300 0 0 {name=l38 lab=bit0_b}
C {lab_pin.sym} 680 -270 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 680 -300 0 0 {name=l40 lab=vss}
C {pmos_lv.sym} 800 -400 0 0 {name=M11 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l42 lab=qc_en}
C {lab_pin.sym} 820 -370 0 0 {name=l43 lab=bit1_b}
C {lab_pin.sym} 820 -400 0 0 {name=l44 lab=vdd}
C {pmos_lv.sym} 920 -400 0 0 {name=M12 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 -430 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 900 -400 0 0 {name=l46 lab=qc1}
C {lab_pin.sym} 940 -370 0 0 {name=l47 lab=bit1_b}
C {lab_pin.sym} 940 -400 0 0 {name=l48 lab=vdd}
C {nmos_lv.sym} 800 -300 0 0 {name=M13 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 0 {name=l49 lab=bit1_b}
C {lab_pin.sym} 780 -300 0 0 {name=l50 lab=qc_en}
C {lab_pin.sym} 820 -270 0 0 {name=l51 lab=stack1}
C {lab_pin.sym} 820 -300 0 0 {name=l52 lab=vss}
C {nmos_lv.sym} 800 -220 0 0 {name=M14 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -250 0 0 {name=l53 lab=stack1}
C {lab_pin.sym} 780 -220 0 0 {name=l54 lab=qc1}
C {lab_pin.sym} 820 -190 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 820 -220 0 0 {name=l56 lab=vss}
C {pmos_lv.sym} 1060 -400 0 0 {name=M15 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 -430 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1040 -400 0 0 {name=l58 lab=bit1_b}
C {lab_pin.sym} 1080 -370 0 0 {name=l59 lab=bit1}
C {lab_pin.sym} 1080 -400 0 0 {name=l60 lab=vdd}
C {nmos_lv.sym} 1060 -300 0 0 {name=M16 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 -330 0 0 {name=l61 lab=bit1}
C {lab_pin.sym} 1040 -300 0 0 {name=l62 lab=bit1_b}
C {lab_pin.sym} 1080 -270 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1080 -300 0 0 {name=l64 lab=vss}
C {pmos_lv.sym} 1200 -400 0 0 {name=M17 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l66 lab=qc_en}
C {lab_pin.sym} 1220 -370 0 0 {name=l67 lab=bit2_b}
C {lab_pin.sym} 1220 -400 0 0 {name=l68 lab=vdd}
C {pmos_lv.sym} 1320 -400 0 0 {name=M18 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -430 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1300 -400 0 0 {name=l70 lab=qc2}
C {lab_pin.sym} 1340 -370 0 0 {name=l71 lab=bit2_b}
C {lab_pin.sym} 1340 -400 0 0 {name=l72 lab=vdd}
C {nmos_lv.sym} 1200 -300 0 0 {name=M19 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 0 {name=l73 lab=bit2_b}
C {lab_pin.sym} 1180 -300 0 0 {name=l74 lab=qc_en}
C {lab_pin.sym} 1220 -270 0 0 {name=l75 lab=stack2}
C {lab_pin.sym} 1220 -300 0 0 {name=l76 lab=vss}
C {nmos_lv.sym} 1200 -220 0 0 {name=M20 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -250 0 0 {name=l77 lab=stack2}
C {lab_pin.sym} 1180 -220 0 0 {name=l78 lab=qc2}
C {lab_pin.sym} 1220 -190 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 -220 0 0 {name=l80 lab=vss}
C {pmos_lv.sym} 1460 -400 0 0 {name=M21 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -430 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1440 -400 0 0 {name=l82 lab=bit2_b}
C {lab_pin.sym} 1480 -370 0 0 {name=l83 lab=bit2}
C {lab_pin.sym} 1480 -400 0 0 {name=l84 lab=vdd}
C {nmos_lv.sym} 1460 -300 0 0 {name=M22 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 -330 0 0 {name=l85 lab=bit2}
C {lab_pin.sym} 1440 -300 0 0 {name=l86 lab=bit2_b}
C {lab_pin.sym} 1480 -270 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1480 -300 0 0 {name=l88 lab=vss}
C {pmos_lv.sym} 1600 -400 0 0 {name=M23 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1580 -400 0 0 {name=l90 lab=qc_en}
C {lab_pin.sym} 1620 -370 0 0 {name=l91 lab=bit3_b}
C {lab_pin.sym} 1620 -400 0 0 {name=l92 lab=vdd}
C {pmos_lv.sym} 1720 -400 0 0 {name=M24 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -430 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1700 -400 0 0 {name=l94 lab=qc3}
C {lab_pin.sym} 1740 -370 0 0 {name=l95 lab=bit3_b}
C {lab_pin.sym} 1740 -400 0 0 {name=l96 lab=vdd}
C {nmos_lv.sym} 1600 -300 0 0 {name=M25 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l97 lab=bit3_b}
C {lab_pin.sym} 1580 -300 0 0 {name=l98 lab=qc_en}
C {lab_pin.sym} 1620 -270 0 0 {name=l99 lab=stack3}
C {lab_pin.sym} 1620 -300 0 0 {name=l100 lab=vss}
C {nmos_lv.sym} 1600 -220 0 0 {name=M26 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -250 0 0 {name=l101 lab=stack3}
C {lab_pin.sym} 1580 -220 0 0 {name=l102 lab=qc3}
C {lab_pin.sym} 1620 -190 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 1620 -220 0 0 {name=l104 lab=vss}
C {pmos_lv.sym} 1860 -400 0 0 {name=M27 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -430 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1840 -400 0 0 {name=l106 lab=bit3_b}
C {lab_pin.sym} 1880 -370 0 0 {name=l107 lab=bit3}
C {lab_pin.sym} 1880 -400 0 0 {name=l108 lab=vdd}
C {nmos_lv.sym} 1860 -300 0 0 {name=M28 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -330 0 0 {name=l109 lab=bit3}
C {lab_pin.sym} 1840 -300 0 0 {name=l110 lab=bit3_b}
C {lab_pin.sym} 1880 -270 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 1880 -300 0 0 {name=l112 lab=vss}
C {pmos_lv.sym} 2000 -400 0 0 {name=M29 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1980 -400 0 0 {name=l114 lab=qc_en}
C {lab_pin.sym} 2020 -370 0 0 {name=l115 lab=bit4_b}
C {lab_pin.sym} 2020 -400 0 0 {name=l116 lab=vdd}
C {pmos_lv.sym} 2120 -400 0 0 {name=M30 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2140 -430 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2100 -400 0 0 {name=l118 lab=qc4}
C {lab_pin.sym} 2140 -370 0 0 {name=l119 lab=bit4_b}
C {lab_pin.sym} 2140 -400 0 0 {name=l120 lab=vdd}
C {nmos_lv.sym} 2000 -300 0 0 {name=M31 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l121 lab=bit4_b}
C {lab_pin.sym} 1980 -300 0 0 {name=l122 lab=qc_en}
C {lab_pin.sym} 2020 -270 0 0 {name=l123 lab=stack4}
C {lab_pin.sym} 2020 -300 0 0 {name=l124 lab=vss}
C {nmos_lv.sym} 2000 -220 0 0 {name=M32 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -250 0 0 {name=l125 lab=stack4}
C {lab_pin.sym} 1980 -220 0 0 {name=l126 lab=qc4}
C {lab_pin.sym} 2020 -190 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 2020 -220 0 0 {name=l128 lab=vss}
C {pmos_lv.sym} 2260 -400 0 0 {name=M33 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2280 -430 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 2240 -400 0 0 {name=l130 lab=bit4_b}
C {lab_pin.sym} 2280 -370 0 0 {name=l131 lab=bit4}
C {lab_pin.sym} 2280 -400 0 0 {name=l132 lab=vdd}
C {nmos_lv.sym} 2260 -300 0 0 {name=M34 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -330 0 0 {name=l133 lab=bit4}
C {lab_pin.sym} 2240 -300 0 0 {name=l134 lab=bit4_b}
C {lab_pin.sym} 2280 -270 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 2280 -300 0 0 {name=l136 lab=vss}
T {Side p} 0 80 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 200 0 0 {name=M35 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l137 lab=primp}
C {lab_pin.sym} -20 200 0 0 {name=l138 lab=sign_b}
C {lab_pin.sym} 20 230 0 0 {name=l139 lab=select_p}
C {lab_pin.sym} 20 200 0 0 {name=l140 lab=vss}
T {0.5/0.13: 500 fF at 5.7 kHz needs no more} 60 180 0 0 0.2 0.2 {}
C {pmos_lv.sym} 120 200 0 0 {name=M36 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 170 0 0 {name=l141 lab=select_p}
C {lab_pin.sym} 100 200 0 0 {name=l142 lab=qc_sign}
C {lab_pin.sym} 140 230 0 0 {name=l143 lab=primp}
C {lab_pin.sym} 140 200 0 0 {name=l144 lab=vdd}
C {nmos_lv.sym} 300 200 0 0 {name=M37 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l145 lab=primn}
C {lab_pin.sym} 280 200 0 0 {name=l146 lab=qc_sign}
C {lab_pin.sym} 320 230 0 0 {name=l147 lab=select_p}
C {lab_pin.sym} 320 200 0 0 {name=l148 lab=vss}
C {pmos_lv.sym} 420 200 0 0 {name=M38 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l149 lab=select_p}
C {lab_pin.sym} 400 200 0 0 {name=l150 lab=sign_b}
C {lab_pin.sym} 440 230 0 0 {name=l151 lab=primn}
C {lab_pin.sym} 440 200 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 200 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 170 0 0 {name=l153 lab=select_p}
C {lab_pin.sym} 600 230 0 0 {name=l154 lab=vss}
T {estimated wire load} 660 180 0 0 0.2 0.2 {}
C {nmos_lv.sym} 800 200 0 0 {name=M39 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l155 lab=select_p}
C {lab_pin.sym} 780 200 0 0 {name=l156 lab=qc_en}
C {lab_pin.sym} 820 230 0 0 {name=l157 lab=plate_p0}
C {lab_pin.sym} 820 200 0 0 {name=l158 lab=vss}
C {pmos_lv.sym} 920 200 0 0 {name=M40 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 170 0 0 {name=l159 lab=plate_p0}
C {lab_pin.sym} 900 200 0 0 {name=l160 lab=en_b}
C {lab_pin.sym} 940 230 0 0 {name=l161 lab=select_p}
C {lab_pin.sym} 940 200 0 0 {name=l162 lab=vdd}
C {nmos_lv.sym} 800 350 0 0 {name=M41 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 320 0 0 {name=l163 lab=plate_p0}
C {lab_pin.sym} 780 350 0 0 {name=l164 lab=en_b}
C {lab_pin.sym} 820 380 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 820 350 0 0 {name=l166 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 350 0 0 {name=C2 model=cap_cmim w=3.175u l=3.175u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 320 0 0 {name=l167 lab=inp}
C {lab_pin.sym} 1060 380 0 0 {name=l168 lab=plate_p0}
T {unit 15.63 fF; top plate on the CSA input} 1120 330 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1220 200 0 0 {name=M42 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 170 0 0 {name=l169 lab=select_p}
C {lab_pin.sym} 1200 200 0 0 {name=l170 lab=bit0}
C {lab_pin.sym} 1240 230 0 0 {name=l171 lab=plate_p1}
C {lab_pin.sym} 1240 200 0 0 {name=l172 lab=vss}
C {pmos_lv.sym} 1340 200 0 0 {name=M43 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 170 0 0 {name=l173 lab=plate_p1}
C {lab_pin.sym} 1320 200 0 0 {name=l174 lab=bit0_b}
C {lab_pin.sym} 1360 230 0 0 {name=l175 lab=select_p}
C {lab_pin.sym} 1360 200 0 0 {name=l176 lab=vdd}
C {nmos_lv.sym} 1220 350 0 0 {name=M44 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 320 0 0 {name=l177 lab=plate_p1}
C {lab_pin.sym} 1200 350 0 0 {name=l178 lab=bit0_b}
C {lab_pin.sym} 1240 380 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 1240 350 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 350 0 0 {name=C3 model=cap_cmim w=3.175u l=3.175u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 320 0 0 {name=l181 lab=inp}
C {lab_pin.sym} 1480 380 0 0 {name=l182 lab=plate_p1}
C {nmos_lv.sym} 1640 200 0 0 {name=M45 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 170 0 0 {name=l183 lab=select_p}
C {lab_pin.sym} 1620 200 0 0 {name=l184 lab=bit1}
C {lab_pin.sym} 1660 230 0 0 {name=l185 lab=plate_p2}
C {lab_pin.sym} 1660 200 0 0 {name=l186 lab=vss}
C {pmos_lv.sym} 1760 200 0 0 {name=M46 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 170 0 0 {name=l187 lab=plate_p2}
C {lab_pin.sym} 1740 200 0 0 {name=l188 lab=bit1_b}
C {lab_pin.sym} 1780 230 0 0 {name=l189 lab=select_p}
C {lab_pin.sym} 1780 200 0 0 {name=l190 lab=vdd}
C {nmos_lv.sym} 1640 350 0 0 {name=M47 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 320 0 0 {name=l191 lab=plate_p2}
C {lab_pin.sym} 1620 350 0 0 {name=l192 lab=bit1_b}
C {lab_pin.sym} 1660 380 0 0 {name=l193 lab=vss}
C {lab_pin.sym} 1660 350 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 350 0 0 {name=C4 model=cap_cmim w=3.175u l=3.175u m=2 spiceprefix=X}
C {lab_pin.sym} 1900 320 0 0 {name=l195 lab=inp}
C {lab_pin.sym} 1900 380 0 0 {name=l196 lab=plate_p2}
C {nmos_lv.sym} 2060 200 0 0 {name=M48 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 170 0 0 {name=l197 lab=select_p}
C {lab_pin.sym} 2040 200 0 0 {name=l198 lab=bit2}
C {lab_pin.sym} 2080 230 0 0 {name=l199 lab=plate_p3}
C {lab_pin.sym} 2080 200 0 0 {name=l200 lab=vss}
C {pmos_lv.sym} 2180 200 0 0 {name=M49 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 170 0 0 {name=l201 lab=plate_p3}
C {lab_pin.sym} 2160 200 0 0 {name=l202 lab=bit2_b}
C {lab_pin.sym} 2200 230 0 0 {name=l203 lab=select_p}
C {lab_pin.sym} 2200 200 0 0 {name=l204 lab=vdd}
C {nmos_lv.sym} 2060 350 0 0 {name=M50 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 320 0 0 {name=l205 lab=plate_p3}
C {lab_pin.sym} 2040 350 0 0 {name=l206 lab=bit2_b}
C {lab_pin.sym} 2080 380 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2080 350 0 0 {name=l208 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 350 0 0 {name=C5 model=cap_cmim w=3.175u l=3.175u m=4 spiceprefix=X}
C {lab_pin.sym} 2320 320 0 0 {name=l209 lab=inp}
C {lab_pin.sym} 2320 380 0 0 {name=l210 lab=plate_p3}
C {nmos_lv.sym} 2480 200 0 0 {name=M51 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 170 0 0 {name=l211 lab=select_p}
C {lab_pin.sym} 2460 200 0 0 {name=l212 lab=bit3}
C {lab_pin.sym} 2500 230 0 0 {name=l213 lab=plate_p4}
C {lab_pin.sym} 2500 200 0 0 {name=l214 lab=vss}
C {pmos_lv.sym} 2600 200 0 0 {name=M52 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 0 {name=l215 lab=plate_p4}
C {lab_pin.sym} 2580 200 0 0 {name=l216 lab=bit3_b}
C {lab_pin.sym} 2620 230 0 0 {name=l217 lab=select_p}
C {lab_pin.sym} 2620 200 0 0 {name=l218 lab=vdd}
C {nmos_lv.sym} 2480 350 0 0 {name=M53 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 320 0 0 {name=l219 lab=plate_p4}
C {lab_pin.sym} 2460 350 0 0 {name=l220 lab=bit3_b}
C {lab_pin.sym} 2500 380 0 0 {name=l221 lab=vss}
C {lab_pin.sym} 2500 350 0 0 {name=l222 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2740 350 0 0 {name=C6 model=cap_cmim w=3.175u l=3.175u m=8 spiceprefix=X}
C {lab_pin.sym} 2740 320 0 0 {name=l223 lab=inp}
C {lab_pin.sym} 2740 380 0 0 {name=l224 lab=plate_p4}
C {nmos_lv.sym} 2900 200 0 0 {name=M54 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 170 0 0 {name=l225 lab=select_p}
C {lab_pin.sym} 2880 200 0 0 {name=l226 lab=bit4}
C {lab_pin.sym} 2920 230 0 0 {name=l227 lab=plate_p5}
C {lab_pin.sym} 2920 200 0 0 {name=l228 lab=vss}
C {pmos_lv.sym} 3020 200 0 0 {name=M55 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 170 0 0 {name=l229 lab=plate_p5}
C {lab_pin.sym} 3000 200 0 0 {name=l230 lab=bit4_b}
C {lab_pin.sym} 3040 230 0 0 {name=l231 lab=select_p}
C {lab_pin.sym} 3040 200 0 0 {name=l232 lab=vdd}
C {nmos_lv.sym} 2900 350 0 0 {name=M56 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 320 0 0 {name=l233 lab=plate_p5}
C {lab_pin.sym} 2880 350 0 0 {name=l234 lab=bit4_b}
C {lab_pin.sym} 2920 380 0 0 {name=l235 lab=vss}
C {lab_pin.sym} 2920 350 0 0 {name=l236 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3160 350 0 0 {name=C7 model=cap_cmim w=3.175u l=3.175u m=16 spiceprefix=X}
C {lab_pin.sym} 3160 320 0 0 {name=l237 lab=inp}
C {lab_pin.sym} 3160 380 0 0 {name=l238 lab=plate_p5}
C {sg13g2_pr/cap_cpara.sym} 3400 200 0 0 {name=C8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 170 0 0 {name=l239 lab=inp}
C {lab_pin.sym} 3400 230 0 0 {name=l240 lab=vss}
T {estimated wire load to the CSA input} 3460 180 0 0 0.2 0.2 {}
T {Side n} 0 980 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1100 0 0 {name=M57 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l241 lab=primn}
C {lab_pin.sym} -20 1100 0 0 {name=l242 lab=sign_b}
C {lab_pin.sym} 20 1130 0 0 {name=l243 lab=select_n}
C {lab_pin.sym} 20 1100 0 0 {name=l244 lab=vss}
T {0.5/0.13: 500 fF at 5.7 kHz needs no more} 60 1080 0 0 0.2 0.2 {}
C {pmos_lv.sym} 120 1100 0 0 {name=M58 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1070 0 0 {name=l245 lab=select_n}
C {lab_pin.sym} 100 1100 0 0 {name=l246 lab=qc_sign}
C {lab_pin.sym} 140 1130 0 0 {name=l247 lab=primn}
C {lab_pin.sym} 140 1100 0 0 {name=l248 lab=vdd}
C {nmos_lv.sym} 300 1100 0 0 {name=M59 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l249 lab=primp}
C {lab_pin.sym} 280 1100 0 0 {name=l250 lab=qc_sign}
C {lab_pin.sym} 320 1130 0 0 {name=l251 lab=select_n}
C {lab_pin.sym} 320 1100 0 0 {name=l252 lab=vss}
C {pmos_lv.sym} 420 1100 0 0 {name=M60 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l253 lab=select_n}
C {lab_pin.sym} 400 1100 0 0 {name=l254 lab=sign_b}
C {lab_pin.sym} 440 1130 0 0 {name=l255 lab=primp}
C {lab_pin.sym} 440 1100 0 0 {name=l256 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 1100 0 0 {name=C9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 1070 0 0 {name=l257 lab=select_n}
C {lab_pin.sym} 600 1130 0 0 {name=l258 lab=vss}
T {estimated wire load} 660 1080 0 0 0.2 0.2 {}
C {nmos_lv.sym} 800 1100 0 0 {name=M61 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1070 0 0 {name=l259 lab=select_n}
C {lab_pin.sym} 780 1100 0 0 {name=l260 lab=qc_en}
C {lab_pin.sym} 820 1130 0 0 {name=l261 lab=plate_n0}
C {lab_pin.sym} 820 1100 0 0 {name=l262 lab=vss}
C {pmos_lv.sym} 920 1100 0 0 {name=M62 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 1070 0 0 {name=l263 lab=plate_n0}
C {lab_pin.sym} 900 1100 0 0 {name=l264 lab=en_b}
C {lab_pin.sym} 940 1130 0 0 {name=l265 lab=select_n}
C {lab_pin.sym} 940 1100 0 0 {name=l266 lab=vdd}
C {nmos_lv.sym} 800 1250 0 0 {name=M63 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1220 0 0 {name=l267 lab=plate_n0}
C {lab_pin.sym} 780 1250 0 0 {name=l268 lab=en_b}
C {lab_pin.sym} 820 1280 0 0 {name=l269 lab=vss}
C {lab_pin.sym} 820 1250 0 0 {name=l270 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1060 1250 0 0 {name=C10 model=cap_cmim w=3.175u l=3.175u m=1 spiceprefix=X}
C {lab_pin.sym} 1060 1220 0 0 {name=l271 lab=inn}
C {lab_pin.sym} 1060 1280 0 0 {name=l272 lab=plate_n0}
T {unit 15.63 fF; top plate on the CSA input} 1120 1230 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1220 1100 0 0 {name=M64 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1070 0 0 {name=l273 lab=select_n}
C {lab_pin.sym} 1200 1100 0 0 {name=l274 lab=bit0}
C {lab_pin.sym} 1240 1130 0 0 {name=l275 lab=plate_n1}
C {lab_pin.sym} 1240 1100 0 0 {name=l276 lab=vss}
C {pmos_lv.sym} 1340 1100 0 0 {name=M65 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 1070 0 0 {name=l277 lab=plate_n1}
C {lab_pin.sym} 1320 1100 0 0 {name=l278 lab=bit0_b}
C {lab_pin.sym} 1360 1130 0 0 {name=l279 lab=select_n}
C {lab_pin.sym} 1360 1100 0 0 {name=l280 lab=vdd}
C {nmos_lv.sym} 1220 1250 0 0 {name=M66 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 1220 0 0 {name=l281 lab=plate_n1}
C {lab_pin.sym} 1200 1250 0 0 {name=l282 lab=bit0_b}
C {lab_pin.sym} 1240 1280 0 0 {name=l283 lab=vss}
C {lab_pin.sym} 1240 1250 0 0 {name=l284 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1480 1250 0 0 {name=C11 model=cap_cmim w=3.175u l=3.175u m=1 spiceprefix=X}
C {lab_pin.sym} 1480 1220 0 0 {name=l285 lab=inn}
C {lab_pin.sym} 1480 1280 0 0 {name=l286 lab=plate_n1}
C {nmos_lv.sym} 1640 1100 0 0 {name=M67 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1070 0 0 {name=l287 lab=select_n}
C {lab_pin.sym} 1620 1100 0 0 {name=l288 lab=bit1}
C {lab_pin.sym} 1660 1130 0 0 {name=l289 lab=plate_n2}
C {lab_pin.sym} 1660 1100 0 0 {name=l290 lab=vss}
C {pmos_lv.sym} 1760 1100 0 0 {name=M68 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 0 {name=l291 lab=plate_n2}
C {lab_pin.sym} 1740 1100 0 0 {name=l292 lab=bit1_b}
C {lab_pin.sym} 1780 1130 0 0 {name=l293 lab=select_n}
C {lab_pin.sym} 1780 1100 0 0 {name=l294 lab=vdd}
C {nmos_lv.sym} 1640 1250 0 0 {name=M69 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1660 1220 0 0 {name=l295 lab=plate_n2}
C {lab_pin.sym} 1620 1250 0 0 {name=l296 lab=bit1_b}
C {lab_pin.sym} 1660 1280 0 0 {name=l297 lab=vss}
C {lab_pin.sym} 1660 1250 0 0 {name=l298 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1900 1250 0 0 {name=C12 model=cap_cmim w=3.175u l=3.175u m=2 spiceprefix=X}
C {lab_pin.sym} 1900 1220 0 0 {name=l299 lab=inn}
C {lab_pin.sym} 1900 1280 0 0 {name=l300 lab=plate_n2}
C {nmos_lv.sym} 2060 1100 0 0 {name=M70 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1070 0 0 {name=l301 lab=select_n}
C {lab_pin.sym} 2040 1100 0 0 {name=l302 lab=bit2}
C {lab_pin.sym} 2080 1130 0 0 {name=l303 lab=plate_n3}
C {lab_pin.sym} 2080 1100 0 0 {name=l304 lab=vss}
C {pmos_lv.sym} 2180 1100 0 0 {name=M71 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 1070 0 0 {name=l305 lab=plate_n3}
C {lab_pin.sym} 2160 1100 0 0 {name=l306 lab=bit2_b}
C {lab_pin.sym} 2200 1130 0 0 {name=l307 lab=select_n}
C {lab_pin.sym} 2200 1100 0 0 {name=l308 lab=vdd}
C {nmos_lv.sym} 2060 1250 0 0 {name=M72 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 1220 0 0 {name=l309 lab=plate_n3}
C {lab_pin.sym} 2040 1250 0 0 {name=l310 lab=bit2_b}
C {lab_pin.sym} 2080 1280 0 0 {name=l311 lab=vss}
C {lab_pin.sym} 2080 1250 0 0 {name=l312 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2320 1250 0 0 {name=C13 model=cap_cmim w=3.175u l=3.175u m=4 spiceprefix=X}
C {lab_pin.sym} 2320 1220 0 0 {name=l313 lab=inn}
C {lab_pin.sym} 2320 1280 0 0 {name=l314 lab=plate_n3}
C {nmos_lv.sym} 2480 1100 0 0 {name=M73 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1070 0 0 {name=l315 lab=select_n}
C {lab_pin.sym} 2460 1100 0 0 {name=l316 lab=bit3}
C {lab_pin.sym} 2500 1130 0 0 {name=l317 lab=plate_n4}
C {lab_pin.sym} 2500 1100 0 0 {name=l318 lab=vss}
C {pmos_lv.sym} 2600 1100 0 0 {name=M74 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 0 {name=l319 lab=plate_n4}
C {lab_pin.sym} 2580 1100 0 0 {name=l320 lab=bit3_b}
C {lab_pin.sym} 2620 1130 0 0 {name=l321 lab=select_n}
C {lab_pin.sym} 2620 1100 0 0 {name=l322 lab=vdd}
C {nmos_lv.sym} 2480 1250 0 0 {name=M75 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 1220 0 0 {name=l323 lab=plate_n4}
C {lab_pin.sym} 2460 1250 0 0 {name=l324 lab=bit3_b}
C {lab_pin.sym} 2500 1280 0 0 {name=l325 lab=vss}
C {lab_pin.sym} 2500 1250 0 0 {name=l326 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2740 1250 0 0 {name=C14 model=cap_cmim w=3.175u l=3.175u m=8 spiceprefix=X}
C {lab_pin.sym} 2740 1220 0 0 {name=l327 lab=inn}
C {lab_pin.sym} 2740 1280 0 0 {name=l328 lab=plate_n4}
C {nmos_lv.sym} 2900 1100 0 0 {name=M76 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1070 0 0 {name=l329 lab=select_n}
C {lab_pin.sym} 2880 1100 0 0 {name=l330 lab=bit4}
C {lab_pin.sym} 2920 1130 0 0 {name=l331 lab=plate_n5}
C {lab_pin.sym} 2920 1100 0 0 {name=l332 lab=vss}
C {pmos_lv.sym} 3020 1100 0 0 {name=M77 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3040 1070 0 0 {name=l333 lab=plate_n5}
C {lab_pin.sym} 3000 1100 0 0 {name=l334 lab=bit4_b}
C {lab_pin.sym} 3040 1130 0 0 {name=l335 lab=select_n}
C {lab_pin.sym} 3040 1100 0 0 {name=l336 lab=vdd}
C {nmos_lv.sym} 2900 1250 0 0 {name=M78 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1220 0 0 {name=l337 lab=plate_n5}
C {lab_pin.sym} 2880 1250 0 0 {name=l338 lab=bit4_b}
C {lab_pin.sym} 2920 1280 0 0 {name=l339 lab=vss}
C {lab_pin.sym} 2920 1250 0 0 {name=l340 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3160 1250 0 0 {name=C15 model=cap_cmim w=3.175u l=3.175u m=16 spiceprefix=X}
C {lab_pin.sym} 3160 1220 0 0 {name=l341 lab=inn}
C {lab_pin.sym} 3160 1280 0 0 {name=l342 lab=plate_n5}
C {sg13g2_pr/cap_cpara.sym} 3400 1100 0 0 {name=C16 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 1070 0 0 {name=l343 lab=inn}
C {lab_pin.sym} 3400 1130 0 0 {name=l344 lab=vss}
T {estimated wire load to the CSA input} 3460 1080 0 0 0.2 0.2 {}
