v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias and common-mode reference} -200 -400 0 0 0.6 0.6 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -270 0 0 {name=p2 lab=vcm}
C {opin.sym} -400 -240 0 0 {name=p3 lab=ib_csa}
C {opin.sym} -400 -210 0 0 {name=p4 lab=ib_int}
C {opin.sym} -400 -180 0 0 {name=p5 lab=ib_rate}
C {opin.sym} -400 -150 0 0 {name=p6 lab=ib_quad}
C {iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
T {Current mirrors} -200 -120 0 0 0.4 0.4 {}
C {nmos_lv.sym} 0 0 0 0 {name=MNI2 w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ibias_low}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {cascode gate, 10 uA} 60 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 0 0 0 {name=MNI w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=ibias_low}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=ibias_low}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA input diode, unit 27/4 per 5 uA} 480 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 0 0 0 {name=MNMC w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=pb}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=mirror_low}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode so that MNM copies MNI exactly} 900 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 0 0 0 {name=MNM w=54u l=4u ng=2 m=1 as=18.36p ad=10.26p ps=109.36u pd=54.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=mirror_low}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=ibias_low}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 1320 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 0 0 0 {name=MPD w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS diode, unit 40/2 per 5 uA} 1740 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 220 0 0 {name=MPCSA w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=ib_csa}
C {lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA out} 60 260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 220 0 0 {name=MPINT w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 250 0 0 {name=l25 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 400 220 0 0 {name=l26 sig_type=std_logic lab=pb}
C {lab_pin.sym} 440 190 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 440 220 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {10 uA out} 480 260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 220 0 0 {name=MPRATE w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 250 0 0 {name=l29 sig_type=std_logic lab=ib_rate}
C {lab_pin.sym} 820 220 0 0 {name=l30 sig_type=std_logic lab=pb}
C {lab_pin.sym} 860 190 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 220 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {10 uA out} 900 260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1260 220 0 0 {name=MPQUAD w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 250 0 0 {name=l33 sig_type=std_logic lab=ib_quad}
C {lab_pin.sym} 1240 220 0 0 {name=l34 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1280 190 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 220 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {10 uA out} 1320 260 0 0 0.2 0.2 {}
T {Common-mode reference} -200 300 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 420 0 0 {name=RT w=1u l=464u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 450 0 0 {name=l38 sig_type=std_logic lab=vcm}
T {120 k, 5 uA at 1.2 V} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 420 0 0 {name=RB w=1u l=464u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 390 0 0 {name=l39 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 450 0 0 {name=l40 sig_type=std_logic lab=vss}
T {matches RT} 480 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 420 0 0 {name=CD model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 840 390 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 840 450 0 0 {name=l42 sig_type=std_logic lab=vss}
T {10 pF holds vcm through every refresh} 900 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 420 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 390 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 450 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 420 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 390 0 0 {name=l45 sig_type=std_logic lab=ib_csa}
C {lab_pin.sym} 1680 450 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 640 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l47 sig_type=std_logic lab=ib_int}
C {lab_pin.sym} 0 670 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 640 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 610 0 0 {name=l49 sig_type=std_logic lab=ib_rate}
C {lab_pin.sym} 420 670 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 640 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 610 0 0 {name=l51 sig_type=std_logic lab=ib_quad}
C {lab_pin.sym} 840 670 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 640 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 610 0 0 {name=l53 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1260 670 0 0 {name=l54 sig_type=std_logic lab=vss}
