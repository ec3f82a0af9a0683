v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Integrator amplifier} -400 -300 0 0 0.5 0.5 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 0 0 0 {name=p6 lab=ib}
C {opin.sym} -400 40 0 0 {name=p7 lab=cmsense}
C {ipin.sym} -400 80 0 0 {name=p8 lab=cmin}
C {iopin.sym} -400 120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p10 lab=vss}
T {Bias} 0 -100 0 0 0.35 0.35 {}
C {nmos_lv.sym} 0 0 0 0 {name=MB0 w=40u l=2u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l14 sig_type=std_logic lab=vss}
T {diode for the 10 uA input} 60 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 160 0 0 {name=MB1 w=40u l=2u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l15 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 190 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 160 0 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 160 0 0 {name=l18 sig_type=std_logic lab=vss}
T {10 uA into the PMOS reference} 60 140 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 320 0 0 {name=MB2 w=80u l=4u ng=16 m=1 as=16.7p ad=15.2p ps=96.68u pd=86.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 350 0 0 {name=l19 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 290 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l21 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 320 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {PMOS reference, L 4u as in M3 and M4} 60 300 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 480 0 0 {name=MB3 w=40u l=4u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 510 0 0 {name=l23 sig_type=std_logic lab=nc}
C {lab_pin.sym} 20 450 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 480 0 0 {name=l26 sig_type=std_logic lab=vdd}
T {5 uA into the NMOS cascode bias} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 640 0 0 {name=RN w=0.5u l=35u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l27 sig_type=std_logic lab=nc}
C {lab_pin.sym} 0 670 0 0 {name=l28 sig_type=std_logic lab=ncd}
T {18 kohm shift sets the sink Vds} 60 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 800 0 0 {name=MB4 w=80u l=4u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l29 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 20 830 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l31 sig_type=std_logic lab=ncd}
C {lab_pin.sym} 20 800 0 0 {name=l32 sig_type=std_logic lab=vss}
T {same density as the NMOS cascodes} 60 780 0 0 0.2 0.2 {}
C {nmos_lv.sym} 450 0 0 0 {name=MB5 w=20u l=2u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l33 sig_type=std_logic lab=pc}
C {lab_pin.sym} 470 30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 430 0 0 0 {name=l35 sig_type=std_logic lab=ib}
C {lab_pin.sym} 470 0 0 0 {name=l36 sig_type=std_logic lab=vss}
T {5 uA out of the PMOS cascode bias} 510 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 160 0 0 {name=RP w=0.5u l=50u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 450 130 0 0 {name=l37 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 450 190 0 0 {name=l38 sig_type=std_logic lab=pc}
T {26 kohm shift sets the Vsd of M3 and M4} 510 140 0 0 0.2 0.2 {}
C {pmos_lv.sym} 450 320 0 0 {name=MB6 w=80u l=1u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 470 350 0 0 {name=l39 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 470 290 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 430 320 0 0 {name=l41 sig_type=std_logic lab=pcd}
C {lab_pin.sym} 470 320 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {same density as the PMOS cascodes} 510 300 0 0 0.2 0.2 {}
T {Folded cascode} 900 -100 0 0 0.35 0.35 {}
C {nmos_lv.sym} 900 0 0 0 {name=MT w=160u l=2u ng=32 m=1 as=31.9p ad=30.4p ps=182.76u pd=172.16u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 0 0 0 {name=l46 sig_type=std_logic lab=vss}
T {tail 40 uA, Vds above 0.2 V at ss and 1.08 V} 960 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 900 160 0 0 {name=M1 w=96u l=4u ng=16 m=1 as=20.04p ad=18.24p ps=114.68u pd=102.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l47 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 920 190 0 0 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 160 0 0 {name=l49 sig_type=std_logic lab=inp}
C {lab_pin.sym} 920 160 0 0 {name=l50 sig_type=std_logic lab=vss}
T {weak inversion keeps Vgs low at vcm 0.54 V, L 4u for output resistance} 960 140 0 0 0.2 0.2 {}
C {nmos_lv.sym} 900 320 0 0 {name=M2 w=96u l=4u ng=16 m=1 as=20.04p ad=18.24p ps=114.68u pd=102.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 290 0 0 {name=l51 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 920 350 0 0 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 880 320 0 0 {name=l53 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 320 0 0 {name=l54 sig_type=std_logic lab=vss}
C {pmos_lv.sym} 900 480 0 0 {name=M3 w=112u l=4u ng=28 m=1 as=22.48p ad=21.28p ps=131.24u pd=122.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 510 0 0 {name=l55 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 920 450 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 480 0 0 {name=l57 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 480 0 0 {name=l58 sig_type=std_logic lab=vdd}
T {fixed share, about 17 uA} 960 460 0 0 0.2 0.2 {}
C {pmos_lv.sym} 900 640 0 0 {name=M4 w=112u l=4u ng=28 m=1 as=22.48p ad=21.28p ps=131.24u pd=122.64u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 0 {name=l59 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 920 610 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 640 0 0 {name=l61 sig_type=std_logic lab=pb}
C {lab_pin.sym} 920 640 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {pmos_lv.sym} 900 800 0 0 {name=M5 w=30u l=2u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 830 0 0 {name=l63 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 920 770 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l65 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 920 800 0 0 {name=l66 sig_type=std_logic lab=vdd}
T {share set by the common-mode loop, about 5 uA} 960 780 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1350 0 0 0 {name=M6 w=30u l=2u ng=6 m=1 as=7.2p ad=5.7p ps=42.88u pd=32.28u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 30 0 0 {name=l67 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1370 -30 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1330 0 0 0 {name=l69 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1370 0 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {pmos_lv.sym} 1350 160 0 0 {name=M7 w=80u l=1u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 190 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1370 130 0 0 {name=l72 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1330 160 0 0 {name=l73 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1370 160 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {PMOS cascodes, 2.5 uA} 1410 140 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1350 320 0 0 {name=M8 w=80u l=1u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 350 0 0 {name=l75 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1370 290 0 0 {name=l76 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1330 320 0 0 {name=l77 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1370 320 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {nmos_lv.sym} 1350 480 0 0 {name=M9 w=80u l=4u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 450 0 0 {name=l79 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1370 510 0 0 {name=l80 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1330 480 0 0 {name=l81 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1370 480 0 0 {name=l82 sig_type=std_logic lab=vss}
T {NMOS cascodes, L 4u for output resistance} 1410 460 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1350 640 0 0 {name=M10 w=80u l=4u ng=8 m=1 as=18.2p ad=15.2p ps=103.64u pd=83.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 610 0 0 {name=l83 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1370 670 0 0 {name=l84 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1330 640 0 0 {name=l85 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1370 640 0 0 {name=l86 sig_type=std_logic lab=vss}
C {nmos_lv.sym} 1350 800 0 0 {name=M11 w=16u l=4u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 770 0 0 {name=l87 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1370 830 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1330 800 0 0 {name=l89 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1370 800 0 0 {name=l90 sig_type=std_logic lab=vss}
T {sinks, 2.5 uA; the low current raises the gain} 1410 780 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1800 0 0 0 {name=M12 w=16u l=4u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l91 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1820 30 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l93 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 0 0 0 {name=l94 sig_type=std_logic lab=vss}
T {Common-mode loop} 2250 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 2250 0 0 0 {name=RS1 w=0.5u l=1000u b=19 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 2250 -30 0 0 {name=l95 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2250 30 0 0 {name=l96 sig_type=std_logic lab=cmsense}
T {60 Mohm rhigh sense keeps the gain above 70 dB} 2310 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2250 160 0 0 {name=RS2 w=0.5u l=1000u b=19 m=1 model=rhigh body=vss spiceprefix=X}
C {lab_pin.sym} 2250 130 0 0 {name=l97 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2250 190 0 0 {name=l98 sig_type=std_logic lab=cmsense}
C {sg13g2_pr/cap_cmim.sym} 2250 320 0 0 {name=CS1 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2250 290 0 0 {name=l99 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 2250 350 0 0 {name=l100 sig_type=std_logic lab=outp}
T {0.5 pF bypass for a fast common-mode loop} 2310 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 480 0 0 {name=CS2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2250 450 0 0 {name=l101 sig_type=std_logic lab=cmsense}
C {lab_pin.sym} 2250 510 0 0 {name=l102 sig_type=std_logic lab=outn}
C {nmos_lv.sym} 2250 640 0 0 {name=M13 w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 610 0 0 {name=l103 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2270 670 0 0 {name=l104 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 2230 640 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2270 640 0 0 {name=l106 sig_type=std_logic lab=vss}
T {error pair, 5 uA a side} 2310 620 0 0 0.2 0.2 {}
C {nmos_lv.sym} 2250 800 0 0 {name=M14 w=20u l=1u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 770 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2270 830 0 0 {name=l108 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 2230 800 0 0 {name=l109 sig_type=std_logic lab=cmin}
C {lab_pin.sym} 2270 800 0 0 {name=l110 sig_type=std_logic lab=vss}
C {nmos_lv.sym} 2700 0 0 0 {name=M15 w=40u l=2u ng=8 m=1 as=9.1p ad=7.6p ps=53.64u pd=43.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l111 sig_type=std_logic lab=cmtail}
C {lab_pin.sym} 2720 30 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l113 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2720 0 0 0 {name=l114 sig_type=std_logic lab=vss}
T {error pair tail, 10 uA} 2760 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 2700 160 0 0 {name=M16 w=20u l=2u ng=4 m=1 as=5.3p ad=3.8p ps=32.12u pd=21.52u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 190 0 0 {name=l115 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2720 130 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 160 0 0 {name=l117 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2720 160 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {controlled share mirrors 1.5 times this diode} 2760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 320 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2700 290 0 0 {name=l119 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2700 350 0 0 {name=l120 sig_type=std_logic lab=vss}
T {output wiring} 2760 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2700 480 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
C {lab_pin.sym} 2700 450 0 0 {name=l121 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2700 510 0 0 {name=l122 sig_type=std_logic lab=vss}
