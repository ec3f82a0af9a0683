v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gated integrator} -400 -560 0 0 0.5 0.5 {}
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
C {iopin.sym} -400 420 0 0 {name=p19 lab=sump}
C {iopin.sym} -400 460 0 0 {name=p20 lab=sumn}
C {iopin.sym} -400 500 0 0 {name=p21 lab=amp_inp}
C {iopin.sym} -400 540 0 0 {name=p22 lab=amp_inn}
C {iopin.sym} -400 580 0 0 {name=p23 lab=cmc}
C {iopin.sym} -400 620 0 0 {name=p24 lab=cmgate}
T {sump to amp_inp, sumn to amp_inn and cmc to cmgate are joined outside the cell, so the loop testbench can break them.} -400 -360 0 0 0.2 0.2 {}
T {CDS capacitors and clamp} 0 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=68.3u l=68.3u m=8 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=ap}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=inp}
T {56 pF keeps R Ccds above 5.7 Tp/2 at code 0 on wcs; top plate on the quiet side} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CCN model=cap_cmim w=68.3u l=68.3u m=8 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l3 lab=an}
C {lab_pin.sym} 0 230 0 0 {name=l4 lab=inn}
C {nmos_lv.sym} 0 400 0 0 {name=SCN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l5 lab=ap}
C {lab_pin.sym} -20 400 0 0 {name=l6 lab=phir2}
C {lab_pin.sym} 20 430 0 0 {name=l7 lab=an}
C {lab_pin.sym} 20 400 0 0 {name=l8 lab=vss}
T {clamp, 0.3 kohm at tt and 1.7 kohm at ss; both devices are weak near mid-supply} 60 380 0 0 0.2 0.2 {}
C {pmos_lv.sym} 200 400 0 0 {name=SCP w=32u l=0.13u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l9 lab=an}
C {lab_pin.sym} 180 400 0 0 {name=l10 lab=phir2_b}
C {lab_pin.sym} 220 430 0 0 {name=l11 lab=ap}
C {lab_pin.sym} 220 400 0 0 {name=l12 lab=vdd}
C {nmos_lv.sym} 0 560 0 0 {name=SVPN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l13 lab=ap}
C {lab_pin.sym} -20 560 0 0 {name=l14 lab=phir2}
C {lab_pin.sym} 20 590 0 0 {name=l15 lab=vcm}
C {lab_pin.sym} 20 560 0 0 {name=l16 lab=vss}
T {sets the CDS common mode to vcm in phir2, because R Ccds alone takes 0.5 ms} 60 540 0 0 0.2 0.2 {}
C {pmos_lv.sym} 200 560 0 0 {name=SVPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 530 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 180 560 0 0 {name=l18 lab=phir2_b}
C {lab_pin.sym} 220 590 0 0 {name=l19 lab=ap}
C {lab_pin.sym} 220 560 0 0 {name=l20 lab=vdd}
C {nmos_lv.sym} 0 720 0 0 {name=SVNN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l21 lab=an}
C {lab_pin.sym} -20 720 0 0 {name=l22 lab=phir2}
C {lab_pin.sym} 20 750 0 0 {name=l23 lab=vcm}
C {lab_pin.sym} 20 720 0 0 {name=l24 lab=vss}
C {pmos_lv.sym} 200 720 0 0 {name=SVNP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 690 0 0 {name=l25 lab=vcm}
C {lab_pin.sym} 180 720 0 0 {name=l26 lab=phir2_b}
C {lab_pin.sym} 220 750 0 0 {name=l27 lab=an}
C {lab_pin.sym} 220 720 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 400 700 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 670 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 400 730 0 0 {name=l30 lab=vss}
T {wire from the CSA} 460 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 700 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 550 670 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 550 730 0 0 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 700 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 670 0 0 {name=l33 lab=ap}
C {lab_pin.sym} 700 730 0 0 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 850 700 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 850 670 0 0 {name=l35 lab=an}
C {lab_pin.sym} 850 730 0 0 {name=l36 lab=vss}
T {Input resistors, R = Rmid (0.68 + 0.02 code), Rmid 11.24 Mohm at tt; centred so that ss and ff trim about one code inside 0 and 31} 900 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RFP1 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l37 lab=ap}
C {lab_pin.sym} 900 30 0 0 {name=l38 lab=pf1}
T {fixed 0.17 Rmid; eight or more segments so the line is distributed} 960 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 160 0 0 {name=RFP2 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 130 0 0 {name=l39 lab=pf1}
C {lab_pin.sym} 900 190 0 0 {name=l40 lab=pf2}
C {sg13g2_pr/rppd.sym} 900 320 0 0 {name=RFP3 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l41 lab=pf2}
C {lab_pin.sym} 900 350 0 0 {name=l42 lab=pf3}
C {sg13g2_pr/rppd.sym} 900 480 0 0 {name=RFP4 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 450 0 0 {name=l43 lab=pf3}
C {lab_pin.sym} 900 510 0 0 {name=l44 lab=pf4}
C {sg13g2_pr/rppd.sym} 900 640 0 0 {name=RTP4 w=0.5u l=200.09u b=34 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 610 0 0 {name=l45 lab=pf4}
C {lab_pin.sym} 900 670 0 0 {name=l46 lab=pt4}
T {trim 32% of Rmid} 960 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 640 0 0 {name=STP4N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 610 0 0 {name=l47 lab=pf4}
C {lab_pin.sym} 1130 640 0 0 {name=l48 lab=trim4_b}
C {lab_pin.sym} 1170 670 0 0 {name=l49 lab=pt4}
C {lab_pin.sym} 1170 640 0 0 {name=l50 lab=vss}
T {bypass, on-resistance far below a 2% step} 1210 620 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1350 640 0 0 {name=STP4P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 610 0 0 {name=l51 lab=pt4}
C {lab_pin.sym} 1330 640 0 0 {name=l52 lab=trim4}
C {lab_pin.sym} 1370 670 0 0 {name=l53 lab=pf4}
C {lab_pin.sym} 1370 640 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 800 0 0 {name=RTP3 w=0.5u l=206.00u b=16 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l55 lab=pt4}
C {lab_pin.sym} 900 830 0 0 {name=l56 lab=pt3}
T {trim 16% of Rmid} 960 780 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 800 0 0 {name=STP3N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 770 0 0 {name=l57 lab=pt4}
C {lab_pin.sym} 1130 800 0 0 {name=l58 lab=trim3_b}
C {lab_pin.sym} 1170 830 0 0 {name=l59 lab=pt3}
C {lab_pin.sym} 1170 800 0 0 {name=l60 lab=vss}
C {pmos_lv.sym} 1350 800 0 0 {name=STP3P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 770 0 0 {name=l61 lab=pt3}
C {lab_pin.sym} 1330 800 0 0 {name=l62 lab=trim3}
C {lab_pin.sym} 1370 830 0 0 {name=l63 lab=pt4}
C {lab_pin.sym} 1370 800 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 960 0 0 {name=RTP2 w=0.5u l=194.53u b=8 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 930 0 0 {name=l65 lab=pt3}
C {lab_pin.sym} 900 990 0 0 {name=l66 lab=pt2}
T {trim 8% of Rmid} 960 940 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 960 0 0 {name=STP2N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 930 0 0 {name=l67 lab=pt3}
C {lab_pin.sym} 1130 960 0 0 {name=l68 lab=trim2_b}
C {lab_pin.sym} 1170 990 0 0 {name=l69 lab=pt2}
C {lab_pin.sym} 1170 960 0 0 {name=l70 lab=vss}
C {pmos_lv.sym} 1350 960 0 0 {name=STP2P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 930 0 0 {name=l71 lab=pt2}
C {lab_pin.sym} 1330 960 0 0 {name=l72 lab=trim2}
C {lab_pin.sym} 1370 990 0 0 {name=l73 lab=pt3}
C {lab_pin.sym} 1370 960 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 1120 0 0 {name=RTP1 w=0.5u l=219.00u b=3 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 1090 0 0 {name=l75 lab=pt2}
C {lab_pin.sym} 900 1150 0 0 {name=l76 lab=pt1}
T {trim 4% of Rmid} 960 1100 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 1120 0 0 {name=STP1N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1090 0 0 {name=l77 lab=pt2}
C {lab_pin.sym} 1130 1120 0 0 {name=l78 lab=trim1_b}
C {lab_pin.sym} 1170 1150 0 0 {name=l79 lab=pt1}
C {lab_pin.sym} 1170 1120 0 0 {name=l80 lab=vss}
C {pmos_lv.sym} 1350 1120 0 0 {name=STP1P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1090 0 0 {name=l81 lab=pt1}
C {lab_pin.sym} 1330 1120 0 0 {name=l82 lab=trim1}
C {lab_pin.sym} 1370 1150 0 0 {name=l83 lab=pt2}
C {lab_pin.sym} 1370 1120 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 1280 0 0 {name=RTP0 w=0.5u l=219.11u b=1 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 900 1250 0 0 {name=l85 lab=pt1}
C {lab_pin.sym} 900 1310 0 0 {name=l86 lab=sump}
T {trim 2% of Rmid} 960 1260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1150 1280 0 0 {name=STP0N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 1250 0 0 {name=l87 lab=pt1}
C {lab_pin.sym} 1130 1280 0 0 {name=l88 lab=trim0_b}
C {lab_pin.sym} 1170 1310 0 0 {name=l89 lab=sump}
C {lab_pin.sym} 1170 1280 0 0 {name=l90 lab=vss}
C {pmos_lv.sym} 1350 1280 0 0 {name=STP0P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 1250 0 0 {name=l91 lab=sump}
C {lab_pin.sym} 1330 1280 0 0 {name=l92 lab=trim0}
C {lab_pin.sym} 1370 1310 0 0 {name=l93 lab=pt1}
C {lab_pin.sym} 1370 1280 0 0 {name=l94 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RFN1 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l95 lab=an}
C {lab_pin.sym} 2100 30 0 0 {name=l96 lab=nf1}
C {sg13g2_pr/rppd.sym} 2100 160 0 0 {name=RFN2 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 130 0 0 {name=l97 lab=nf1}
C {lab_pin.sym} 2100 190 0 0 {name=l98 lab=nf2}
C {sg13g2_pr/rppd.sym} 2100 320 0 0 {name=RFN3 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 290 0 0 {name=l99 lab=nf2}
C {lab_pin.sym} 2100 350 0 0 {name=l100 lab=nf3}
C {sg13g2_pr/rppd.sym} 2100 480 0 0 {name=RFN4 w=0.5u l=206.71u b=17 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 450 0 0 {name=l101 lab=nf3}
C {lab_pin.sym} 2100 510 0 0 {name=l102 lab=nf4}
C {sg13g2_pr/rppd.sym} 2100 640 0 0 {name=RTN4 w=0.5u l=200.09u b=34 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 610 0 0 {name=l103 lab=nf4}
C {lab_pin.sym} 2100 670 0 0 {name=l104 lab=nt4}
C {nmos_lv.sym} 2350 640 0 0 {name=STN4N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 610 0 0 {name=l105 lab=nf4}
C {lab_pin.sym} 2330 640 0 0 {name=l106 lab=trim4_b}
C {lab_pin.sym} 2370 670 0 0 {name=l107 lab=nt4}
C {lab_pin.sym} 2370 640 0 0 {name=l108 lab=vss}
C {pmos_lv.sym} 2550 640 0 0 {name=STN4P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 610 0 0 {name=l109 lab=nt4}
C {lab_pin.sym} 2530 640 0 0 {name=l110 lab=trim4}
C {lab_pin.sym} 2570 670 0 0 {name=l111 lab=nf4}
C {lab_pin.sym} 2570 640 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 800 0 0 {name=RTN3 w=0.5u l=206.00u b=16 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 770 0 0 {name=l113 lab=nt4}
C {lab_pin.sym} 2100 830 0 0 {name=l114 lab=nt3}
C {nmos_lv.sym} 2350 800 0 0 {name=STN3N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 770 0 0 {name=l115 lab=nt4}
C {lab_pin.sym} 2330 800 0 0 {name=l116 lab=trim3_b}
C {lab_pin.sym} 2370 830 0 0 {name=l117 lab=nt3}
C {lab_pin.sym} 2370 800 0 0 {name=l118 lab=vss}
C {pmos_lv.sym} 2550 800 0 0 {name=STN3P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 770 0 0 {name=l119 lab=nt3}
C {lab_pin.sym} 2530 800 0 0 {name=l120 lab=trim3}
C {lab_pin.sym} 2570 830 0 0 {name=l121 lab=nt4}
C {lab_pin.sym} 2570 800 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 960 0 0 {name=RTN2 w=0.5u l=194.53u b=8 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 930 0 0 {name=l123 lab=nt3}
C {lab_pin.sym} 2100 990 0 0 {name=l124 lab=nt2}
C {nmos_lv.sym} 2350 960 0 0 {name=STN2N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 930 0 0 {name=l125 lab=nt3}
C {lab_pin.sym} 2330 960 0 0 {name=l126 lab=trim2_b}
C {lab_pin.sym} 2370 990 0 0 {name=l127 lab=nt2}
C {lab_pin.sym} 2370 960 0 0 {name=l128 lab=vss}
C {pmos_lv.sym} 2550 960 0 0 {name=STN2P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 930 0 0 {name=l129 lab=nt2}
C {lab_pin.sym} 2530 960 0 0 {name=l130 lab=trim2}
C {lab_pin.sym} 2570 990 0 0 {name=l131 lab=nt3}
C {lab_pin.sym} 2570 960 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 1120 0 0 {name=RTN1 w=0.5u l=219.00u b=3 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 1090 0 0 {name=l133 lab=nt2}
C {lab_pin.sym} 2100 1150 0 0 {name=l134 lab=nt1}
C {nmos_lv.sym} 2350 1120 0 0 {name=STN1N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1090 0 0 {name=l135 lab=nt2}
C {lab_pin.sym} 2330 1120 0 0 {name=l136 lab=trim1_b}
C {lab_pin.sym} 2370 1150 0 0 {name=l137 lab=nt1}
C {lab_pin.sym} 2370 1120 0 0 {name=l138 lab=vss}
C {pmos_lv.sym} 2550 1120 0 0 {name=STN1P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 1090 0 0 {name=l139 lab=nt1}
C {lab_pin.sym} 2530 1120 0 0 {name=l140 lab=trim1}
C {lab_pin.sym} 2570 1150 0 0 {name=l141 lab=nt2}
C {lab_pin.sym} 2570 1120 0 0 {name=l142 lab=vdd}
C {sg13g2_pr/rppd.sym} 2100 1280 0 0 {name=RTN0 w=0.5u l=219.11u b=1 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 2100 1250 0 0 {name=l143 lab=nt1}
C {lab_pin.sym} 2100 1310 0 0 {name=l144 lab=sumn}
C {nmos_lv.sym} 2350 1280 0 0 {name=STN0N w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2370 1250 0 0 {name=l145 lab=nt1}
C {lab_pin.sym} 2330 1280 0 0 {name=l146 lab=trim0_b}
C {lab_pin.sym} 2370 1310 0 0 {name=l147 lab=sumn}
C {lab_pin.sym} 2370 1280 0 0 {name=l148 lab=vss}
C {pmos_lv.sym} 2550 1280 0 0 {name=STN0P w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 1250 0 0 {name=l149 lab=sumn}
C {lab_pin.sym} 2530 1280 0 0 {name=l150 lab=trim0}
C {lab_pin.sym} 2570 1310 0 0 {name=l151 lab=nt1}
C {lab_pin.sym} 2570 1280 0 0 {name=l152 lab=vdd}
T {Static controls} 3400 -250 0 0 0.35 0.35 {}
C {nmos_lv.sym} 3400 0 0 0 {name=I0N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 0 {name=l153 lab=trim4_b}
C {lab_pin.sym} 3380 0 0 0 {name=l154 lab=trim4}
C {lab_pin.sym} 3420 30 0 0 {name=l155 lab=vss}
C {lab_pin.sym} 3420 0 0 0 {name=l156 lab=vss}
C {pmos_lv.sym} 3600 0 0 0 {name=I0P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 3580 0 0 0 {name=l158 lab=trim4}
C {lab_pin.sym} 3620 30 0 0 {name=l159 lab=trim4_b}
C {lab_pin.sym} 3620 0 0 0 {name=l160 lab=vdd}
C {nmos_lv.sym} 3400 160 0 0 {name=I1N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 130 0 0 {name=l161 lab=trim3_b}
C {lab_pin.sym} 3380 160 0 0 {name=l162 lab=trim3}
C {lab_pin.sym} 3420 190 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 3420 160 0 0 {name=l164 lab=vss}
C {pmos_lv.sym} 3600 160 0 0 {name=I1P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 130 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 3580 160 0 0 {name=l166 lab=trim3}
C {lab_pin.sym} 3620 190 0 0 {name=l167 lab=trim3_b}
C {lab_pin.sym} 3620 160 0 0 {name=l168 lab=vdd}
C {nmos_lv.sym} 3400 320 0 0 {name=I2N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 290 0 0 {name=l169 lab=trim2_b}
C {lab_pin.sym} 3380 320 0 0 {name=l170 lab=trim2}
C {lab_pin.sym} 3420 350 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 3420 320 0 0 {name=l172 lab=vss}
C {pmos_lv.sym} 3600 320 0 0 {name=I2P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 290 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 3580 320 0 0 {name=l174 lab=trim2}
C {lab_pin.sym} 3620 350 0 0 {name=l175 lab=trim2_b}
C {lab_pin.sym} 3620 320 0 0 {name=l176 lab=vdd}
C {nmos_lv.sym} 3400 480 0 0 {name=I3N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 450 0 0 {name=l177 lab=trim1_b}
C {lab_pin.sym} 3380 480 0 0 {name=l178 lab=trim1}
C {lab_pin.sym} 3420 510 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 3420 480 0 0 {name=l180 lab=vss}
C {pmos_lv.sym} 3600 480 0 0 {name=I3P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 450 0 0 {name=l181 lab=vdd}
C {lab_pin.sym} 3580 480 0 0 {name=l182 lab=trim1}
C {lab_pin.sym} 3620 510 0 0 {name=l183 lab=trim1_b}
C {lab_pin.sym} 3620 480 0 0 {name=l184 lab=vdd}
C {nmos_lv.sym} 3400 640 0 0 {name=I4N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 610 0 0 {name=l185 lab=trim0_b}
C {lab_pin.sym} 3380 640 0 0 {name=l186 lab=trim0}
C {lab_pin.sym} 3420 670 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 3420 640 0 0 {name=l188 lab=vss}
C {pmos_lv.sym} 3600 640 0 0 {name=I4P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 610 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 3580 640 0 0 {name=l190 lab=trim0}
C {lab_pin.sym} 3620 670 0 0 {name=l191 lab=trim0_b}
C {lab_pin.sym} 3620 640 0 0 {name=l192 lab=vdd}
C {nmos_lv.sym} 3400 800 0 0 {name=I5N w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 770 0 0 {name=l193 lab=range75_b}
C {lab_pin.sym} 3380 800 0 0 {name=l194 lab=range75}
C {lab_pin.sym} 3420 830 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 3420 800 0 0 {name=l196 lab=vss}
C {pmos_lv.sym} 3600 800 0 0 {name=I5P w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 3580 800 0 0 {name=l198 lab=range75}
C {lab_pin.sym} 3620 830 0 0 {name=l199 lab=range75_b}
C {lab_pin.sym} 3620 800 0 0 {name=l200 lab=vdd}
T {Integrating capacitors from equal units} 4000 -250 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 4000 0 0 0 {name=CIP0 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 -30 0 0 {name=l201 lab=sump}
C {lab_pin.sym} 4000 30 0 0 {name=l202 lab=outn}
T {unit 0.835 pF, separate instances for matching; 4 units give 3.34 pF because the droop is counted} 4060 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4000 160 0 0 {name=CIP1 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 130 0 0 {name=l203 lab=xp}
C {lab_pin.sym} 4000 190 0 0 {name=l204 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 4000 320 0 0 {name=CIP2 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 290 0 0 {name=l205 lab=xp}
C {lab_pin.sym} 4000 350 0 0 {name=l206 lab=outn}
C {sg13g2_pr/cap_cmim.sym} 4000 480 0 0 {name=CIP3 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4000 450 0 0 {name=l207 lab=xp}
C {lab_pin.sym} 4000 510 0 0 {name=l208 lab=outn}
C {nmos_lv.sym} 4000 700 0 0 {name=SRPN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 670 0 0 {name=l209 lab=xp}
C {lab_pin.sym} 3980 700 0 0 {name=l210 lab=range75_b}
C {lab_pin.sym} 4020 730 0 0 {name=l211 lab=sump}
C {lab_pin.sym} 4020 700 0 0 {name=l212 lab=vss}
T {three units join on +-300 deg/s} 4060 680 0 0 0.2 0.2 {}
C {pmos_lv.sym} 4200 700 0 0 {name=SRPP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=l213 lab=sump}
C {lab_pin.sym} 4180 700 0 0 {name=l214 lab=range75}
C {lab_pin.sym} 4220 730 0 0 {name=l215 lab=xp}
C {lab_pin.sym} 4220 700 0 0 {name=l216 lab=vdd}
C {nmos_lv.sym} 4000 860 0 0 {name=SDPN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 830 0 0 {name=l217 lab=xp}
C {lab_pin.sym} 3980 860 0 0 {name=l218 lab=range75}
C {lab_pin.sym} 4020 890 0 0 {name=l219 lab=vidle}
C {lab_pin.sym} 4020 860 0 0 {name=l220 lab=vss}
T {idle units held at vidle, never at vcm, which is the CMFB reference} 4060 840 0 0 0.2 0.2 {}
C {pmos_lv.sym} 4200 860 0 0 {name=SDPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 830 0 0 {name=l221 lab=vidle}
C {lab_pin.sym} 4180 860 0 0 {name=l222 lab=range75_b}
C {lab_pin.sym} 4220 890 0 0 {name=l223 lab=xp}
C {lab_pin.sym} 4220 860 0 0 {name=l224 lab=vdd}
C {nmos_lv.sym} 4000 1020 0 0 {name=SIPN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 990 0 0 {name=l225 lab=sump}
C {lab_pin.sym} 3980 1020 0 0 {name=l226 lab=phii}
C {lab_pin.sym} 4020 1050 0 0 {name=l227 lab=outn}
C {lab_pin.sym} 4020 1020 0 0 {name=l228 lab=vss}
T {Cint reset; 16/32 um so that the reset loop keeps 55 deg at ss with the notches as load} 4060 1000 0 0 0.2 0.2 {}
C {pmos_lv.sym} 4200 1020 0 0 {name=SIPP w=32u l=0.13u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 990 0 0 {name=l229 lab=outn}
C {lab_pin.sym} 4180 1020 0 0 {name=l230 lab=phii_b}
C {lab_pin.sym} 4220 1050 0 0 {name=l231 lab=sump}
C {lab_pin.sym} 4220 1020 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4800 0 0 0 {name=CIN0 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 -30 0 0 {name=l233 lab=sumn}
C {lab_pin.sym} 4800 30 0 0 {name=l234 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 4800 160 0 0 {name=CIN1 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 130 0 0 {name=l235 lab=xn}
C {lab_pin.sym} 4800 190 0 0 {name=l236 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 4800 320 0 0 {name=CIN2 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 290 0 0 {name=l237 lab=xn}
C {lab_pin.sym} 4800 350 0 0 {name=l238 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 4800 480 0 0 {name=CIN3 model=cap_cmim w=23.545u l=23.545u m=1 spiceprefix=X}
C {lab_pin.sym} 4800 450 0 0 {name=l239 lab=xn}
C {lab_pin.sym} 4800 510 0 0 {name=l240 lab=outp}
C {nmos_lv.sym} 4800 700 0 0 {name=SRNN w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 670 0 0 {name=l241 lab=xn}
C {lab_pin.sym} 4780 700 0 0 {name=l242 lab=range75_b}
C {lab_pin.sym} 4820 730 0 0 {name=l243 lab=sumn}
C {lab_pin.sym} 4820 700 0 0 {name=l244 lab=vss}
C {pmos_lv.sym} 5000 700 0 0 {name=SRNP w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 670 0 0 {name=l245 lab=sumn}
C {lab_pin.sym} 4980 700 0 0 {name=l246 lab=range75}
C {lab_pin.sym} 5020 730 0 0 {name=l247 lab=xn}
C {lab_pin.sym} 5020 700 0 0 {name=l248 lab=vdd}
C {nmos_lv.sym} 4800 860 0 0 {name=SDNN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 830 0 0 {name=l249 lab=xn}
C {lab_pin.sym} 4780 860 0 0 {name=l250 lab=range75}
C {lab_pin.sym} 4820 890 0 0 {name=l251 lab=vidle}
C {lab_pin.sym} 4820 860 0 0 {name=l252 lab=vss}
C {pmos_lv.sym} 5000 860 0 0 {name=SDNP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 830 0 0 {name=l253 lab=vidle}
C {lab_pin.sym} 4980 860 0 0 {name=l254 lab=range75_b}
C {lab_pin.sym} 5020 890 0 0 {name=l255 lab=xn}
C {lab_pin.sym} 5020 860 0 0 {name=l256 lab=vdd}
C {nmos_lv.sym} 4800 1020 0 0 {name=SINN w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 990 0 0 {name=l257 lab=sumn}
C {lab_pin.sym} 4780 1020 0 0 {name=l258 lab=phii}
C {lab_pin.sym} 4820 1050 0 0 {name=l259 lab=outp}
C {lab_pin.sym} 4820 1020 0 0 {name=l260 lab=vss}
C {pmos_lv.sym} 5000 1020 0 0 {name=SINP w=32u l=0.13u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 990 0 0 {name=l261 lab=outp}
C {lab_pin.sym} 4980 1020 0 0 {name=l262 lab=phii_b}
C {lab_pin.sym} 5020 1050 0 0 {name=l263 lab=sumn}
C {lab_pin.sym} 5020 1020 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 4000 1300 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4000 1270 0 0 {name=l265 lab=sump}
C {lab_pin.sym} 4000 1330 0 0 {name=l266 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4150 1300 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4150 1270 0 0 {name=l267 lab=sumn}
C {lab_pin.sym} 4150 1330 0 0 {name=l268 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4300 1300 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4300 1270 0 0 {name=l269 lab=outp}
C {lab_pin.sym} 4300 1330 0 0 {name=l270 lab=vss}
T {wire to the notches} 4360 1280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4450 1300 0 0 {name=CW8 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4450 1270 0 0 {name=l271 lab=outn}
C {lab_pin.sym} 4450 1330 0 0 {name=l272 lab=vss}
T {Common-mode sense equalizer} 5600 -250 0 0 0.35 0.35 {}
C {nmos_lv.sym} 5600 0 0 0 {name=SEPN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -30 0 0 {name=l273 lab=outp}
C {lab_pin.sym} 5580 0 0 0 {name=l274 lab=phii}
C {lab_pin.sym} 5620 30 0 0 {name=l275 lab=eqp}
C {lab_pin.sym} 5620 0 0 0 {name=l276 lab=vss}
T {ties the sense node to both outputs in phii} 5660 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 5800 0 0 0 {name=SEPP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5820 -30 0 0 {name=l277 lab=eqp}
C {lab_pin.sym} 5780 0 0 0 {name=l278 lab=phii_b}
C {lab_pin.sym} 5820 30 0 0 {name=l279 lab=outp}
C {lab_pin.sym} 5820 0 0 0 {name=l280 lab=vdd}
C {sg13g2_pr/rhigh.sym} 5600 200 0 0 {name=REP w=0.5u l=170u b=3 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 5600 170 0 0 {name=l281 lab=eqp}
C {lab_pin.sym} 5600 230 0 0 {name=l282 lab=cmsense}
T {2 Mohm clears a start-up error from the sense capacitors in about 10 us and keeps the common-mode phase margin in reset above 90 deg} 5660 180 0 0 0.2 0.2 {}
C {nmos_lv.sym} 6200 0 0 0 {name=SENN w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6220 -30 0 0 {name=l283 lab=outn}
C {lab_pin.sym} 6180 0 0 0 {name=l284 lab=phii}
C {lab_pin.sym} 6220 30 0 0 {name=l285 lab=eqn}
C {lab_pin.sym} 6220 0 0 0 {name=l286 lab=vss}
C {pmos_lv.sym} 6400 0 0 0 {name=SENP w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6420 -30 0 0 {name=l287 lab=eqn}
C {lab_pin.sym} 6380 0 0 0 {name=l288 lab=phii_b}
C {lab_pin.sym} 6420 30 0 0 {name=l289 lab=outn}
C {lab_pin.sym} 6420 0 0 0 {name=l290 lab=vdd}
C {sg13g2_pr/rhigh.sym} 6200 200 0 0 {name=REN w=0.5u l=170u b=3 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 6200 170 0 0 {name=l291 lab=eqn}
C {lab_pin.sym} 6200 230 0 0 {name=l292 lab=cmsense}
T {Idle-unit reference} 5600 500 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 5600 700 0 0 {name=RIT w=1u l=348u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 5600 670 0 0 {name=l304 lab=vdd}
C {lab_pin.sym} 5600 730 0 0 {name=l305 lab=vidle}
T {sized as the vcm divider, so the open idle switches on +-300 deg/s see almost no drain-source voltage} 5660 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 860 0 0 {name=RIB w=1u l=348u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 5600 830 0 0 {name=l306 lab=vidle}
C {lab_pin.sym} 5600 890 0 0 {name=l307 lab=vss}
T {vidle feeds nothing else, so the output common mode that the idle units couple into it closes no loop} 5660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6200 860 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 6200 830 0 0 {name=l308 lab=vidle}
C {lab_pin.sym} 6200 890 0 0 {name=l309 lab=vss}
T {Amplifier} 4000 1500 0 0 0.35 0.35 {}
C {int_amp.sym} 4200 1700 0 0 {name=xamp}
C {lab_pin.sym} 4080 1660 0 0 {name=l293 lab=amp_inp}
C {lab_pin.sym} 4080 1680 0 0 {name=l294 lab=amp_inn}
C {lab_pin.sym} 4320 1660 0 0 {name=l295 lab=outp}
C {lab_pin.sym} 4320 1680 0 0 {name=l296 lab=outn}
C {lab_pin.sym} 4080 1700 0 0 {name=l297 lab=vcm}
C {lab_pin.sym} 4080 1720 0 0 {name=l298 lab=ib}
C {lab_pin.sym} 4320 1700 0 0 {name=l299 lab=cmsense}
C {lab_pin.sym} 4080 1740 0 0 {name=l300 lab=cmc}
C {lab_pin.sym} 4080 1760 0 0 {name=l303 lab=cmgate}
C {lab_pin.sym} 4320 1720 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 4320 1740 0 0 {name=l302 lab=vss}
