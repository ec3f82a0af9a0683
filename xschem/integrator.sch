v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated integrator} -400 -400 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -220 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -180 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 -60 0 0 {name=p7 lab=phir2}
C {ipin.sym} -400 -20 0 0 {name=p8 lab=phir2_b}
C {ipin.sym} -400 20 0 0 {name=p9 lab=phii}
C {ipin.sym} -400 60 0 0 {name=p10 lab=phii_b}
C {ipin.sym} -400 100 0 0 {name=p11 lab=range75}
C {ipin.sym} -400 140 0 0 {name=p12 lab=trim4}
C {ipin.sym} -400 180 0 0 {name=p13 lab=trim3}
C {ipin.sym} -400 220 0 0 {name=p14 lab=trim2}
C {ipin.sym} -400 260 0 0 {name=p15 lab=trim1}
C {ipin.sym} -400 300 0 0 {name=p16 lab=trim0}
C {iopin.sym} -400 340 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 380 0 0 {name=p18 lab=vss}
T {CDS capacitors and clamp} 0 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP w=68.3u l=68.3u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l19 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 30 0 0 {name=l20 sig_type=std_logic lab=inp}
T {56 pF keeps R Ccds above 5.7 Tp/2 at code 0 on wcs; top plate on the quiet side} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCN w=68.3u l=68.3u m=8 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 0 230 0 0 {name=l22 sig_type=std_logic lab=inn}
C {nmos_lv.sym} 0 400 0 0 {name=SCN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l23 sig_type=std_logic lab=ap}
C {lab_pin.sym} 20 430 0 0 {name=l24 sig_type=std_logic lab=an}
C {lab_pin.sym} -20 400 0 0 {name=l25 sig_type=std_logic lab=phir2}
C {lab_pin.sym} 20 400 0 0 {name=l26 sig_type=std_logic lab=vss}
T {clamp, 0.3 kohm at tt and 1.7 kohm at ss; both devices are weak near mid-supply} 60 380 0 0 0.2 0.2 {}
C {pmos_lv.sym} 200 400 0 0 {name=SCP w=32u l=0.13u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l27 sig_type=std_logic lab=ap}
C {lab_pin.sym} 220 370 0 0 {name=l28 sig_type=std_logic lab=an}
C {lab_pin.sym} 180 400 0 0 {name=l29 sig_type=std_logic lab=phir2_b}
C {lab_pin.sym} 220 400 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l31 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 730 0 0 {name=l32 sig_type=std_logic lab=vss}
T {wire from the CSA} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 700 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 550 670 0 0 {name=l33 sig_type=std_logic lab=inn}
C {lab_pin.sym} 550 730 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 700 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l35 sig_type=std_logic lab=ap}
C {lab_pin.sym} 700 730 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 700 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 850 670 0 0 {name=l37 sig_type=std_logic lab=an}
C {lab_pin.sym} 850 730 0 0 {name=l38 sig_type=std_logic lab=vss}
T {Input resistors, R = Rmid (0.68 + 0.02 code)} 900 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RFP1 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l39 sig_type=std_logic lab=ap}
C {lab_pin.sym} 900 30 0 0 {name=l40 sig_type=std_logic lab=pf1}
T {fixed 0.17 Rmid; eight or more segments so the line is distributed} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 160 0 0 {name=RFP2 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l41 sig_type=std_logic lab=pf1}
C {lab_pin.sym} 900 190 0 0 {name=l42 sig_type=std_logic lab=pf2}
C {sg13g2_pr/rppd.sym} 900 320 0 0 {name=RFP3 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l43 sig_type=std_logic lab=pf2}
C {lab_pin.sym} 900 350 0 0 {name=l44 sig_type=std_logic lab=pf3}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=RFP4 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l45 sig_type=std_logic lab=pf3}
C {lab_pin.sym} 900 510 0 0 {name=l46 sig_type=std_logic lab=pf4}
C {sg13g2_pr/rppd.sym} 900 640 0 0 {name=RTP4 w=0.5u l=197.34u b=34 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l47 sig_type=std_logic lab=pf4}
C {lab_pin.sym} 900 670 0 0 {name=l48 sig_type=std_logic lab=pt4}
T {trim 32% of Rmid} 960 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 640 0 0 {name=STP4N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 610 0 0 {name=l49 sig_type=std_logic lab=pf4}
C {lab_pin.sym} 1170 670 0 0 {name=l50 sig_type=std_logic lab=pt4}
C {lab_pin.sym} 1130 640 0 0 {name=l51 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 1170 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {bypass, on-resistance far below a 2% step} 1210 620 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1350 640 0 0 {name=STP4P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 670 0 0 {name=l53 sig_type=std_logic lab=pf4}
C {lab_pin.sym} 1370 610 0 0 {name=l54 sig_type=std_logic lab=pt4}
C {lab_pin.sym} 1330 640 0 0 {name=l55 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 1370 640 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RTP3 w=0.5u l=203.18u b=16 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l57 sig_type=std_logic lab=pt4}
C {lab_pin.sym} 900 830 0 0 {name=l58 sig_type=std_logic lab=pt3}
T {trim 16% of Rmid} 960 780 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 800 0 0 {name=STP3N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 770 0 0 {name=l59 sig_type=std_logic lab=pt4}
C {lab_pin.sym} 1170 830 0 0 {name=l60 sig_type=std_logic lab=pt3}
C {lab_pin.sym} 1130 800 0 0 {name=l61 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 1170 800 0 0 {name=l62 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 1350 800 0 0 {name=STP3P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 830 0 0 {name=l63 sig_type=std_logic lab=pt4}
C {lab_pin.sym} 1370 770 0 0 {name=l64 sig_type=std_logic lab=pt3}
C {lab_pin.sym} 1330 800 0 0 {name=l65 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 1370 800 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 900 960 0 0 {name=RTP2 w=0.5u l=191.87u b=8 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l67 sig_type=std_logic lab=pt3}
C {lab_pin.sym} 900 990 0 0 {name=l68 sig_type=std_logic lab=pt2}
T {trim 8% of Rmid} 960 940 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 960 0 0 {name=STP2N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 930 0 0 {name=l69 sig_type=std_logic lab=pt3}
C {lab_pin.sym} 1170 990 0 0 {name=l70 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1130 960 0 0 {name=l71 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 1170 960 0 0 {name=l72 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 1350 960 0 0 {name=STP2P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 990 0 0 {name=l73 sig_type=std_logic lab=pt3}
C {lab_pin.sym} 1370 930 0 0 {name=l74 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1330 960 0 0 {name=l75 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 1370 960 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 900 1120 0 0 {name=RTP1 w=0.5u l=216.01u b=3 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 1090 0 0 {name=l77 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 900 1150 0 0 {name=l78 sig_type=std_logic lab=pt1}
T {trim 4% of Rmid} 960 1100 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 1120 0 0 {name=STP1N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1090 0 0 {name=l79 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1170 1150 0 0 {name=l80 sig_type=std_logic lab=pt1}
C {lab_pin.sym} 1130 1120 0 0 {name=l81 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1170 1120 0 0 {name=l82 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 1350 1120 0 0 {name=STP1P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1150 0 0 {name=l83 sig_type=std_logic lab=pt2}
C {lab_pin.sym} 1370 1090 0 0 {name=l84 sig_type=std_logic lab=pt1}
C {lab_pin.sym} 1330 1120 0 0 {name=l85 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1370 1120 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 900 1280 0 0 {name=RTP0 w=0.5u l=216.12u b=1 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 1250 0 0 {name=l87 sig_type=std_logic lab=pt1}
C {lab_pin.sym} 900 1310 0 0 {name=l88 sig_type=std_logic lab=sump}
T {trim 2% of Rmid} 960 1260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 1280 0 0 {name=STP0N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1250 0 0 {name=l89 sig_type=std_logic lab=pt1}
C {lab_pin.sym} 1170 1310 0 0 {name=l90 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1130 1280 0 0 {name=l91 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 1170 1280 0 0 {name=l92 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 1350 1280 0 0 {name=STP0P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1310 0 0 {name=l93 sig_type=std_logic lab=pt1}
C {lab_pin.sym} 1370 1250 0 0 {name=l94 sig_type=std_logic lab=sump}
C {lab_pin.sym} 1330 1280 0 0 {name=l95 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 1370 1280 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RFN1 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l97 sig_type=std_logic lab=an}
C {lab_pin.sym} 2100 30 0 0 {name=l98 sig_type=std_logic lab=nf1}
C {sg13g2_pr/rppd.sym} 2100 160 0 0 {name=RFN2 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 130 0 0 {name=l99 sig_type=std_logic lab=nf1}
C {lab_pin.sym} 2100 190 0 0 {name=l100 sig_type=std_logic lab=nf2}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=RFN3 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l101 sig_type=std_logic lab=nf2}
C {lab_pin.sym} 2100 350 0 0 {name=l102 sig_type=std_logic lab=nf3}
C {sg13g2_pr/rppd.sym} 2100 480 0 0 {name=RFN4 w=0.5u l=203.88u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 450 0 0 {name=l103 sig_type=std_logic lab=nf3}
C {lab_pin.sym} 2100 510 0 0 {name=l104 sig_type=std_logic lab=nf4}
C {sg13g2_pr/rppd.sym} 2100 640 0 0 {name=RTN4 w=0.5u l=197.34u b=34 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l105 sig_type=std_logic lab=nf4}
C {lab_pin.sym} 2100 670 0 0 {name=l106 sig_type=std_logic lab=nt4}
C {nmos_lv.sym} 2350 640 0 0 {name=STN4N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 610 0 0 {name=l107 sig_type=std_logic lab=nf4}
C {lab_pin.sym} 2370 670 0 0 {name=l108 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 2330 640 0 0 {name=l109 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 2370 640 0 0 {name=l110 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 2550 640 0 0 {name=STN4P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 670 0 0 {name=l111 sig_type=std_logic lab=nf4}
C {lab_pin.sym} 2570 610 0 0 {name=l112 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 2530 640 0 0 {name=l113 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 2570 640 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RTN3 w=0.5u l=203.18u b=16 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l115 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 2100 830 0 0 {name=l116 sig_type=std_logic lab=nt3}
C {nmos_lv.sym} 2350 800 0 0 {name=STN3N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 770 0 0 {name=l117 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 2370 830 0 0 {name=l118 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 2330 800 0 0 {name=l119 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 2370 800 0 0 {name=l120 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 2550 800 0 0 {name=STN3P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 830 0 0 {name=l121 sig_type=std_logic lab=nt4}
C {lab_pin.sym} 2570 770 0 0 {name=l122 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 2530 800 0 0 {name=l123 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2570 800 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 960 0 0 {name=RTN2 w=0.5u l=191.87u b=8 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 930 0 0 {name=l125 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 2100 990 0 0 {name=l126 sig_type=std_logic lab=nt2}
C {nmos_lv.sym} 2350 960 0 0 {name=STN2N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 930 0 0 {name=l127 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 2370 990 0 0 {name=l128 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 2330 960 0 0 {name=l129 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2370 960 0 0 {name=l130 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 2550 960 0 0 {name=STN2P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 990 0 0 {name=l131 sig_type=std_logic lab=nt3}
C {lab_pin.sym} 2570 930 0 0 {name=l132 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 2530 960 0 0 {name=l133 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2570 960 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 1120 0 0 {name=RTN1 w=0.5u l=216.01u b=3 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 0 {name=l135 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 2100 1150 0 0 {name=l136 sig_type=std_logic lab=nt1}
C {nmos_lv.sym} 2350 1120 0 0 {name=STN1N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1090 0 0 {name=l137 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 2370 1150 0 0 {name=l138 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2330 1120 0 0 {name=l139 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 2370 1120 0 0 {name=l140 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 2550 1120 0 0 {name=STN1P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 1150 0 0 {name=l141 sig_type=std_logic lab=nt2}
C {lab_pin.sym} 2570 1090 0 0 {name=l142 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2530 1120 0 0 {name=l143 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 2570 1120 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 1280 0 0 {name=RTN0 w=0.5u l=216.12u b=1 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 0 {name=l145 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2100 1310 0 0 {name=l146 sig_type=std_logic lab=sumn}
C {nmos_lv.sym} 2350 1280 0 0 {name=STN0N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1250 0 0 {name=l147 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2370 1310 0 0 {name=l148 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2330 1280 0 0 {name=l149 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 2370 1280 0 0 {name=l150 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 2550 1280 0 0 {name=STN0P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 1310 0 0 {name=l151 sig_type=std_logic lab=nt1}
C {lab_pin.sym} 2570 1250 0 0 {name=l152 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 2530 1280 0 0 {name=l153 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 2570 1280 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {Static controls} 3400 -250 0 0 0.35 0.35 {}
C {nmos_lv.sym} 3400 0 0 0 {name=I0N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l155 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 3420 30 0 0 {name=l156 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 0 0 0 {name=l157 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3420 0 0 0 {name=l158 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 3600 0 0 0 {name=I0P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 30 0 0 {name=l159 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 3620 -30 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l161 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3620 0 0 0 {name=l162 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 3400 160 0 0 {name=I1N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 130 0 0 {name=l163 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3420 190 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 160 0 0 {name=l165 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3420 160 0 0 {name=l166 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 3600 160 0 0 {name=I1P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 190 0 0 {name=l167 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 3620 130 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 160 0 0 {name=l169 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 3620 160 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 3400 320 0 0 {name=I2N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 290 0 0 {name=l171 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 3420 350 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 320 0 0 {name=l173 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3420 320 0 0 {name=l174 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 3600 320 0 0 {name=I2P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 350 0 0 {name=l175 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 3620 290 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 320 0 0 {name=l177 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 3620 320 0 0 {name=l178 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 3400 480 0 0 {name=I3N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 450 0 0 {name=l179 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 3420 510 0 0 {name=l180 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 480 0 0 {name=l181 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3420 480 0 0 {name=l182 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 3600 480 0 0 {name=I3P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 510 0 0 {name=l183 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 3620 450 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 480 0 0 {name=l185 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 3620 480 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 3400 640 0 0 {name=I4N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 610 0 0 {name=l187 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 3420 670 0 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 640 0 0 {name=l189 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3420 640 0 0 {name=l190 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 3600 640 0 0 {name=I4P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=l191 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 3620 610 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 640 0 0 {name=l193 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 3620 640 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 3400 800 0 0 {name=I5N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 770 0 0 {name=l195 sig_type=std_logic lab=range75_b}
C {lab_pin.sym} 3420 830 0 0 {name=l196 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3380 800 0 0 {name=l197 sig_type=std_logic lab=range75}
C {lab_pin.sym} 3420 800 0 0 {name=l198 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 3600 800 0 0 {name=I5P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 830 0 0 {name=l199 sig_type=std_logic lab=range75_b}
C {lab_pin.sym} 3620 770 0 0 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3580 800 0 0 {name=l201 sig_type=std_logic lab=range75}
C {lab_pin.sym} 3620 800 0 0 {name=l202 sig_type=std_logic lab=vdd}
T {Integrating capacitors from equal units} 4000 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=CIP0 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l203 sig_type=std_logic lab=sump}
C {lab_pin.sym} 4000 30 0 0 {name=l204 sig_type=std_logic lab=outn}
T {unit 0.835 pF, separate instances for matching; 4 units give 3.34 pF because the droop is counted} 4060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 160 0 0 {name=CIP1 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4000 130 0 0 {name=l205 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4000 190 0 0 {name=l206 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 4000 320 0 0 {name=CIP2 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4000 290 0 0 {name=l207 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4000 350 0 0 {name=l208 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 4000 480 0 0 {name=CIP3 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4000 450 0 0 {name=l209 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4000 510 0 0 {name=l210 sig_type=std_logic lab=outn}
C {nmos_lv.sym} 4000 700 0 0 {name=SRPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 0 {name=l211 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4020 730 0 0 {name=l212 sig_type=std_logic lab=sump}
C {lab_pin.sym} 3980 700 0 0 {name=l213 sig_type=std_logic lab=range75_b}
C {lab_pin.sym} 4020 700 0 0 {name=l214 sig_type=std_logic lab=vss}
T {three units join on +-300 deg/s} 4060 680 0 0 0.2 0.2 {}
C {pmos_lv.sym} 4200 700 0 0 {name=SRPP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 730 0 0 {name=l215 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4220 670 0 0 {name=l216 sig_type=std_logic lab=sump}
C {lab_pin.sym} 4180 700 0 0 {name=l217 sig_type=std_logic lab=range75}
C {lab_pin.sym} 4220 700 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 4000 860 0 0 {name=SDPN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 830 0 0 {name=l219 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4020 890 0 0 {name=l220 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3980 860 0 0 {name=l221 sig_type=std_logic lab=range75}
C {lab_pin.sym} 4020 860 0 0 {name=l222 sig_type=std_logic lab=vss}
T {idle units held at vcm} 4060 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 4200 860 0 0 {name=SDPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 890 0 0 {name=l223 sig_type=std_logic lab=xp}
C {lab_pin.sym} 4220 830 0 0 {name=l224 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4180 860 0 0 {name=l225 sig_type=std_logic lab=range75_b}
C {lab_pin.sym} 4220 860 0 0 {name=l226 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 4000 1020 0 0 {name=SIPN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 990 0 0 {name=l227 sig_type=std_logic lab=sump}
C {lab_pin.sym} 4020 1050 0 0 {name=l228 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3980 1020 0 0 {name=l229 sig_type=std_logic lab=phii}
C {lab_pin.sym} 4020 1020 0 0 {name=l230 sig_type=std_logic lab=vss}
T {Cint reset} 4060 1000 0 0 0.2 0.2 {}
C {pmos_lv.sym} 4200 1020 0 0 {name=SIPP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 1050 0 0 {name=l231 sig_type=std_logic lab=sump}
C {lab_pin.sym} 4220 990 0 0 {name=l232 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4180 1020 0 0 {name=l233 sig_type=std_logic lab=phii_b}
C {lab_pin.sym} 4220 1020 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CIN0 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l235 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 4800 30 0 0 {name=l236 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 4800 160 0 0 {name=CIN1 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4800 130 0 0 {name=l237 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4800 190 0 0 {name=l238 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 4800 320 0 0 {name=CIN2 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4800 290 0 0 {name=l239 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4800 350 0 0 {name=l240 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 4800 480 0 0 {name=CIN3 w=23.545u l=23.545u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4800 450 0 0 {name=l241 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4800 510 0 0 {name=l242 sig_type=std_logic lab=outp}
C {nmos_lv.sym} 4800 700 0 0 {name=SRNN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 670 0 0 {name=l243 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4820 730 0 0 {name=l244 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 4780 700 0 0 {name=l245 sig_type=std_logic lab=range75_b}
C {lab_pin.sym} 4820 700 0 0 {name=l246 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 5000 700 0 0 {name=SRNP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 730 0 0 {name=l247 sig_type=std_logic lab=xn}
C {lab_pin.sym} 5020 670 0 0 {name=l248 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 4980 700 0 0 {name=l249 sig_type=std_logic lab=range75}
C {lab_pin.sym} 5020 700 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 4800 860 0 0 {name=SDNN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 830 0 0 {name=l251 sig_type=std_logic lab=xn}
C {lab_pin.sym} 4820 890 0 0 {name=l252 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4780 860 0 0 {name=l253 sig_type=std_logic lab=range75}
C {lab_pin.sym} 4820 860 0 0 {name=l254 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 5000 860 0 0 {name=SDNP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 890 0 0 {name=l255 sig_type=std_logic lab=xn}
C {lab_pin.sym} 5020 830 0 0 {name=l256 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 4980 860 0 0 {name=l257 sig_type=std_logic lab=range75_b}
C {lab_pin.sym} 5020 860 0 0 {name=l258 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 4800 1020 0 0 {name=SINN w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 990 0 0 {name=l259 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 4820 1050 0 0 {name=l260 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4780 1020 0 0 {name=l261 sig_type=std_logic lab=phii}
C {lab_pin.sym} 4820 1020 0 0 {name=l262 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 5000 1020 0 0 {name=SINP w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 1050 0 0 {name=l263 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 5020 990 0 0 {name=l264 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4980 1020 0 0 {name=l265 sig_type=std_logic lab=phii_b}
C {lab_pin.sym} 5020 1020 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 4000 1300 0 0 {name=CW5 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4000 1270 0 0 {name=l267 sig_type=std_logic lab=sump}
C {lab_pin.sym} 4000 1330 0 0 {name=l268 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4150 1300 0 0 {name=CW6 C=5f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4150 1270 0 0 {name=l269 sig_type=std_logic lab=sumn}
C {lab_pin.sym} 4150 1330 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 1300 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4300 1270 0 0 {name=l271 sig_type=std_logic lab=outp}
C {lab_pin.sym} 4300 1330 0 0 {name=l272 sig_type=std_logic lab=vss}
T {wire to the notches} 4360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4450 1300 0 0 {name=CW8 C=20f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 4450 1270 0 0 {name=l273 sig_type=std_logic lab=outn}
C {lab_pin.sym} 4450 1330 0 0 {name=l274 sig_type=std_logic lab=vss}
T {Amplifier} 4000 1500 0 0 0.35 0.35 {}
C {code_shown.sym} 4000 1550 0 0 {name=amplifier only_toplevel=false value="xamp sump sumn outp outn vcm ib cms cms vdd vss int_amp"}
