v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and common-mode reference} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -270 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -240 0 0 {name=p3 lab=ib_csa}
C {opin.sym} -400 -210 0 0 {name=p4 lab=ib_int}
C {opin.sym} -400 -180 0 0 {name=p5 lab=ib_rate}
C {opin.sym} -400 -150 0 0 {name=p6 lab=ib_quad}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {Current mirrors} -200 -120 0 0 0.35 0.35 {}
C {nmos_lv.sym} 0 0 0 0 {name=MNI2 w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias_low}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {cascode gate, 10 uA} 60 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 0 0 0 {name=MNI w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=ibias_low}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias_low}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {10 uA input diode, unit 27/4 per 5 uA} 480 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 0 0 0 {name=MNMC w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=mirror_low}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {cascode so that MNM copies MNI exactly} 900 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 0 0 0 {name=MNM w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=mirror_low}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ibias_low}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {10 uA into the PMOS diode} 1320 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 0 0 0 {name=MPD w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {PMOS diode, unit 40/2 per 5 uA} 1740 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 220 0 0 {name=MPCSA w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=ib_csa}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vdd}
T {10 uA out} 60 200 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 220 0 0 {name=MPINT w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 400 220 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 440 250 0 0 {name=l27 lab=ib_int}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=vdd}
T {10 uA out} 480 200 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 220 0 0 {name=MPRATE w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 190 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 820 220 0 0 {name=l30 lab=pb}
C {lab_pin.sym} 860 250 0 0 {name=l31 lab=ib_rate}
C {lab_pin.sym} 860 220 0 0 {name=l32 lab=vdd}
T {10 uA out} 900 200 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 220 0 0 {name=MPQUAD w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1240 220 0 0 {name=l34 lab=pb}
C {lab_pin.sym} 1280 250 0 0 {name=l35 lab=ib_quad}
C {lab_pin.sym} 1280 220 0 0 {name=l36 lab=vdd}
T {10 uA out} 1320 200 0 0 0.2 0.2 {}
T {Common-mode reference} -200 520 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RT w=1u l=348u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 0 670 0 0 {name=l38 lab=vcm}
T {90 k, 6.7 uA at 1.2 V, low enough to settle vcm within 20 us at power-up} 60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 640 0 0 {name=RB w=1u l=348u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l39 lab=vcm}
C {lab_pin.sym} 420 670 0 0 {name=l40 lab=vss}
T {matches RT} 480 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 640 0 0 {name=CD model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l41 lab=vcm}
C {lab_pin.sym} 840 670 0 0 {name=l42 lab=vss}
T {10 pF holds vcm through every refresh} 900 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 610 0 0 {name=l43 lab=vcm}
C {lab_pin.sym} 1260 670 0 0 {name=l44 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 640 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 610 0 0 {name=l45 lab=ib_csa}
C {lab_pin.sym} 1680 670 0 0 {name=l46 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 860 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 830 0 0 {name=l47 lab=ib_int}
C {lab_pin.sym} 0 890 0 0 {name=l48 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 860 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l49 lab=ib_rate}
C {lab_pin.sym} 420 890 0 0 {name=l50 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 860 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 830 0 0 {name=l51 lab=ib_quad}
C {lab_pin.sym} 840 890 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 860 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 830 0 0 {name=l53 lab=ibias}
C {lab_pin.sym} 1260 890 0 0 {name=l54 lab=vss}
