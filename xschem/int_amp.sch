v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator amplifier} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 0 0 0 {name=p6 lab=ib}
C {opin.sym} -400 40 0 0 {name=p7 lab=cmsense}
C {opin.sym} -400 80 0 0 {name=p8 lab=cmc}
C {ipin.sym} -400 120 0 0 {name=p11 lab=cmgate}
C {iopin.sym} -400 160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p10 lab=vss}
T {Bias} -200 -120 0 0 0.35 0.35 {}
C {nmos_lv.sym} 0 0 0 0 {name=MB0 w=40u l=2u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {diode for the 10 uA input} 60 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 450 0 0 0 {name=MB1 w=40u l=2u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l5 lab=pb}
C {lab_pin.sym} 430 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 470 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 470 0 0 0 {name=l8 lab=vss}
T {10 uA into the PMOS reference} 510 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 900 0 0 0 {name=MB2 w=80u l=4u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=pb}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=vdd}
T {PMOS reference, L 4u as in M3 and M4} 960 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1350 0 0 0 {name=MB3 w=40u l=4u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1330 0 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 1370 30 0 0 {name=l15 lab=nc}
C {lab_pin.sym} 1370 0 0 0 {name=l16 lab=vdd}
T {5 uA into the NMOS cascode bias} 1410 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RN w=0.5u l=35u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 lab=nc}
C {lab_pin.sym} 1800 30 0 0 {name=l18 lab=ncd}
T {18 kohm shift sets the sink Vds} 1860 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2250 0 0 0 {name=MB4 w=80u l=4u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -30 0 0 {name=l19 lab=ncd}
C {lab_pin.sym} 2230 0 0 0 {name=l20 lab=ncd}
C {lab_pin.sym} 2270 30 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 2270 0 0 0 {name=l22 lab=vss}
T {same density as the NMOS cascodes} 2310 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 200 0 0 {name=MB5 w=20u l=2u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l23 lab=pc}
C {lab_pin.sym} -20 200 0 0 {name=l24 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l26 lab=vss}
T {5 uA out of the PMOS cascode bias} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 200 0 0 {name=RP w=0.5u l=50u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 450 170 0 0 {name=l27 lab=pcd}
C {lab_pin.sym} 450 230 0 0 {name=l28 lab=pc}
T {26 kohm shift sets the Vsd of M3 and M4} 510 180 0 0 0.2 0.2 {}
C {pmos_lv.sym} 900 200 0 0 {name=MB6 w=80u l=1u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=pcd}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=pcd}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=vdd}
T {same density as the PMOS cascodes} 960 180 0 0 0.2 0.2 {}
T {Folded cascode} -200 480 0 0 0.35 0.35 {}
C {nmos_lv.sym} 0 600 0 0 {name=MT w=160u l=2u ng=32 m=1 as=31.9p ad=30.4p ps=182.76u pd=172.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
T {tail 40 uA, Vds above 0.2 V at ss and 1.08 V} 60 580 0 0 0.2 0.2 {}
C {nmos_lv.sym} 450 600 0 0 {name=M1 w=96u l=4u ng=16 m=1 as=20.04p ad=18.24p ps=114.68u pd=102.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 570 0 0 {name=l37 lab=foldn}
C {lab_pin.sym} 430 600 0 0 {name=l38 lab=inp}
C {lab_pin.sym} 470 630 0 0 {name=l39 lab=tail}
C {lab_pin.sym} 470 600 0 0 {name=l40 lab=vss}
T {weak inversion keeps Vgs low at vcm 0.54 V, L 4u for output resistance} 510 580 0 0 0.2 0.2 {}
C {nmos_lv.sym} 900 600 0 0 {name=M2 w=96u l=4u ng=16 m=1 as=20.04p ad=18.24p ps=114.68u pd=102.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l41 lab=foldp}
C {lab_pin.sym} 880 600 0 0 {name=l42 lab=inn}
C {lab_pin.sym} 920 630 0 0 {name=l43 lab=tail}
C {lab_pin.sym} 920 600 0 0 {name=l44 lab=vss}
C {pmos_lv.sym} 1350 600 0 0 {name=M3 w=112u l=4u ng=28 m=1 as=22.48p ad=21.28p ps=131.24u pd=122.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 1330 600 0 0 {name=l46 lab=pb}
C {lab_pin.sym} 1370 630 0 0 {name=l47 lab=foldn}
C {lab_pin.sym} 1370 600 0 0 {name=l48 lab=vdd}
T {fixed share, about 17 uA} 1410 580 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1800 600 0 0 {name=M4 w=112u l=4u ng=28 m=1 as=22.48p ad=21.28p ps=131.24u pd=122.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1780 600 0 0 {name=l50 lab=pb}
C {lab_pin.sym} 1820 630 0 0 {name=l51 lab=foldp}
C {lab_pin.sym} 1820 600 0 0 {name=l52 lab=vdd}
C {pmos_lv.sym} 2250 600 0 0 {name=M5 w=30u l=2u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2270 570 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 2230 600 0 0 {name=l54 lab=cmgate}
C {lab_pin.sym} 2270 630 0 0 {name=l55 lab=foldn}
C {lab_pin.sym} 2270 600 0 0 {name=l56 lab=vdd}
T {share set by the common-mode loop, about 5 uA} 2310 580 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 800 0 0 {name=M6 w=30u l=2u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l58 lab=cmgate}
C {lab_pin.sym} 20 830 0 0 {name=l59 lab=foldp}
C {lab_pin.sym} 20 800 0 0 {name=l60 lab=vdd}
C {pmos_lv.sym} 450 800 0 0 {name=M7 w=80u l=1u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 770 0 0 {name=l61 lab=foldn}
C {lab_pin.sym} 430 800 0 0 {name=l62 lab=pc}
C {lab_pin.sym} 470 830 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 470 800 0 0 {name=l64 lab=vdd}
T {PMOS cascodes, 2.5 uA} 510 780 0 0 0.2 0.2 {}
C {pmos_lv.sym} 900 800 0 0 {name=M8 w=80u l=1u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l65 lab=foldp}
C {lab_pin.sym} 880 800 0 0 {name=l66 lab=pc}
C {lab_pin.sym} 920 830 0 0 {name=l67 lab=outp}
C {lab_pin.sym} 920 800 0 0 {name=l68 lab=vdd}
C {nmos_lv.sym} 1350 800 0 0 {name=M9 w=80u l=4u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 770 0 0 {name=l69 lab=outn}
C {lab_pin.sym} 1330 800 0 0 {name=l70 lab=nc}
C {lab_pin.sym} 1370 830 0 0 {name=l71 lab=sinkn}
C {lab_pin.sym} 1370 800 0 0 {name=l72 lab=vss}
T {NMOS cascodes, L 4u for output resistance} 1410 780 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1800 800 0 0 {name=M10 w=80u l=4u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 770 0 0 {name=l73 lab=outp}
C {lab_pin.sym} 1780 800 0 0 {name=l74 lab=nc}
C {lab_pin.sym} 1820 830 0 0 {name=l75 lab=sinkp}
C {lab_pin.sym} 1820 800 0 0 {name=l76 lab=vss}
C {nmos_lv.sym} 2250 800 0 0 {name=M11 w=16u l=4u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 770 0 0 {name=l77 lab=sinkn}
C {lab_pin.sym} 2230 800 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 2270 830 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 2270 800 0 0 {name=l80 lab=vss}
T {sinks, 2.5 uA; the low current raises the gain} 2310 780 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1000 0 0 {name=M12 w=16u l=4u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l81 lab=sinkp}
C {lab_pin.sym} -20 1000 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 20 1030 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l84 lab=vss}
T {Common-mode loop} -200 1280 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=RS1 w=0.5u l=1000u b=19 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l85 lab=outp}
C {lab_pin.sym} 0 1430 0 0 {name=l86 lab=cmsense}
T {60 Mohm rhigh sense keeps the gain above 70 dB} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 450 1400 0 0 {name=RS2 w=0.5u l=1000u b=19 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 450 1370 0 0 {name=l87 lab=outn}
C {lab_pin.sym} 450 1430 0 0 {name=l88 lab=cmsense}
C {sg13g2_pr/cap_cmim.sym} 900 1400 0 0 {name=CS1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l89 lab=cmsense}
C {lab_pin.sym} 900 1430 0 0 {name=l90 lab=outp}
T {0.5 pF bypass for a fast common-mode loop} 960 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 1400 0 0 {name=CS2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1350 1370 0 0 {name=l91 lab=cmsense}
C {lab_pin.sym} 1350 1430 0 0 {name=l92 lab=outn}
C {nmos_lv.sym} 1800 1400 0 0 {name=M13 w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l93 lab=cmc}
C {lab_pin.sym} 1780 1400 0 0 {name=l94 lab=vcm}
C {lab_pin.sym} 1820 1430 0 0 {name=l95 lab=cmtail}
C {lab_pin.sym} 1820 1400 0 0 {name=l96 lab=vss}
T {error pair, 5 uA a side} 1860 1380 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2250 1400 0 0 {name=M14 w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 1370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2230 1400 0 0 {name=l98 lab=cmsense}
C {lab_pin.sym} 2270 1430 0 0 {name=l99 lab=cmtail}
C {lab_pin.sym} 2270 1400 0 0 {name=l100 lab=vss}
C {nmos_lv.sym} 0 1600 0 0 {name=M15 w=40u l=2u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l101 lab=cmtail}
C {lab_pin.sym} -20 1600 0 0 {name=l102 lab=ib}
C {lab_pin.sym} 20 1630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 20 1600 0 0 {name=l104 lab=vss}
T {error pair tail, 10 uA} 60 1580 0 0 0.2 0.2 {}
C {pmos_lv.sym} 450 1600 0 0 {name=M16 w=20u l=2u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 1570 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 430 1600 0 0 {name=l106 lab=cmc}
C {lab_pin.sym} 470 1630 0 0 {name=l107 lab=cmc}
C {lab_pin.sym} 470 1600 0 0 {name=l108 lab=vdd}
T {controlled share mirrors 1.5 times this diode} 510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 1600 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l109 lab=outp}
C {lab_pin.sym} 900 1630 0 0 {name=l110 lab=vss}
T {output wiring} 960 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1350 1600 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 1570 0 0 {name=l111 lab=outn}
C {lab_pin.sym} 1350 1630 0 0 {name=l112 lab=vss}
