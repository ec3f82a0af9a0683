v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -270 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -210 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -180 0 0 {name=p5 lab=fbp}
C {ipin.sym} -400 -150 0 0 {name=p6 lab=fbn}
C {ipin.sym} -400 -120 0 0 {name=p7 lab=phir1}
C {ipin.sym} -400 -90 0 0 {name=p8 lab=phir1_b}
C {ipin.sym} -400 -60 0 0 {name=p9 lab=cmfb}
C {ipin.sym} -400 -30 0 0 {name=p10 lab=ib}
C {opin.sym} -400 0 0 0 {name=p11 lab=vbp}
C {iopin.sym} -400 30 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p13 lab=vss}
T {Bias} -200 -120 0 0 0.35 0.35 {}
C {nmos_lv.sym} 0 0 0 0 {name=MNB2 w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {cascode gate for the bias mirrors, 10 uA} 60 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 0 0 0 {name=MNB w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 lab=vbn}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 440 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 lab=vss}
T {10 uA diode, unit 54/8 per 5 uA} 480 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 0 0 0 {name=MNPBC w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 860 30 0 0 {name=l11 lab=pb_low}
C {lab_pin.sym} 860 0 0 0 {name=l12 lab=vss}
T {cascode so that MNPB copies MNB exactly} 900 -20 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 0 0 0 {name=MNPB w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 lab=pb_low}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 1280 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=vss}
T {10 uA into the PMOS diode} 1320 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 0 0 0 {name=MPB w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1700 30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 1700 0 0 0 {name=l20 lab=vdd}
T {PMOS diode, unit 40/2 per 5 uA} 1740 -20 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 220 0 0 {name=MPNC w=40u l=2u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -20 220 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=ncas}
C {lab_pin.sym} 20 220 0 0 {name=l24 lab=vdd}
T {5 uA for the NMOS cascode bias} 60 200 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 220 0 0 {name=MNNC w=15u l=1.5u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l25 lab=ncas}
C {lab_pin.sym} 400 220 0 0 {name=l26 lab=ncas}
C {lab_pin.sym} 440 250 0 0 {name=l27 lab=ncas_src}
C {lab_pin.sym} 440 220 0 0 {name=l28 lab=vss}
T {replica of MNCN at 8 times its current density, so the sink margin grows with temperature} 480 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=RNC w=1u l=68.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 840 190 0 0 {name=l29 lab=ncas_src}
C {lab_pin.sym} 840 250 0 0 {name=l30 lab=vss}
T {17.7 k, sink drain near 0.16 V} 900 200 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 220 0 0 {name=MNPCC w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} 1240 220 0 0 {name=l32 lab=ib}
C {lab_pin.sym} 1280 250 0 0 {name=l33 lab=pcas_low}
C {lab_pin.sym} 1280 220 0 0 {name=l34 lab=vss}
T {cascode so that MNPC copies MNB exactly} 1320 200 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1680 220 0 0 {name=MNPC w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l35 lab=pcas_low}
C {lab_pin.sym} 1660 220 0 0 {name=l36 lab=vbn}
C {lab_pin.sym} 1700 250 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 1700 220 0 0 {name=l38 lab=vss}
T {5 uA for the PMOS cascode bias} 1740 200 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 440 0 0 {name=MPPC w=40u l=1.5u ng=2 m=1 as=13.6p ad=7.6p ps=81.36u pd=40.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l39 lab=pcas_src}
C {lab_pin.sym} -20 440 0 0 {name=l40 lab=pcas}
C {lab_pin.sym} 20 470 0 0 {name=l41 lab=pcas}
C {lab_pin.sym} 20 440 0 0 {name=l42 lab=vdd}
T {replica of MPCN at 6 times its current density, so the top margin grows with temperature} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 440 0 0 {name=RPC w=1u l=82.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
C {lab_pin.sym} 420 410 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 420 470 0 0 {name=l44 lab=pcas_src}
T {21.4 k, top source drain near 0.17 V} 480 420 0 0 0.2 0.2 {}
T {Input pair and tail} -200 740 0 0 0.35 0.35 {}
C {nmos_lv.sym} 0 860 0 0 {name=MIP w=64u l=1u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l45 lab=fold_n}
C {lab_pin.sym} -20 860 0 0 {name=l46 lab=inp}
C {lab_pin.sym} 20 890 0 0 {name=l47 lab=tail}
C {lab_pin.sym} 20 860 0 0 {name=l48 lab=vss}
T {30 uA in weak inversion for headroom at vcm 0.54 V, gate area for flicker} 60 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 860 0 0 {name=MIN w=64u l=1u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l49 lab=fold_p}
C {lab_pin.sym} 400 860 0 0 {name=l50 lab=inn}
C {lab_pin.sym} 440 890 0 0 {name=l51 lab=tail}
C {lab_pin.sym} 440 860 0 0 {name=l52 lab=vss}
T {matches MIP} 480 840 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 860 0 0 {name=MT w=648u l=8u ng=12 m=1 as=139.32p ad=123.12p ps=761.16u pd=652.56u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 830 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 820 860 0 0 {name=l54 lab=vbn}
C {lab_pin.sym} 860 890 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 860 860 0 0 {name=l56 lab=vss}
T {60 uA tail, 12 units} 900 840 0 0 0.2 0.2 {}
T {Folded cascode} -200 1160 0 0 0.35 0.35 {}
C {pmos_lv.sym} 0 1280 0 0 {name=MPFN w=320u l=2u ng=8 m=1 as=72.8p ad=60.8p ps=403.64u pd=323.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1250 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1280 0 0 {name=l58 lab=cmfb}
C {lab_pin.sym} 20 1310 0 0 {name=l59 lab=fold_n}
C {lab_pin.sym} 20 1280 0 0 {name=l60 lab=vdd}
T {8 units, about 37 uA set by the common-mode loop} 60 1260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 1280 0 0 {name=MPCN w=240u l=1.5u ng=12 m=1 as=51.6p ad=45.6p ps=285.16u pd=244.56u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1250 0 0 {name=l61 lab=fold_n}
C {lab_pin.sym} 400 1280 0 0 {name=l62 lab=pcas}
C {lab_pin.sym} 440 1310 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 440 1280 0 0 {name=l64 lab=vdd}
T {5 uA, long for output resistance} 480 1260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 1280 0 0 {name=MNCN w=120u l=1.5u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1250 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 820 1280 0 0 {name=l66 lab=ncas}
C {lab_pin.sym} 860 1310 0 0 {name=l67 lab=sink_n}
C {lab_pin.sym} 860 1280 0 0 {name=l68 lab=vss}
T {5 uA, long for output resistance} 900 1260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 1280 0 0 {name=MNSN w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1250 0 0 {name=l69 lab=sink_n}
C {lab_pin.sym} 1240 1280 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 1280 1310 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1280 1280 0 0 {name=l72 lab=vss}
T {5 uA sink} 1320 1260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 1280 0 0 {name=MPFP w=320u l=2u ng=8 m=1 as=72.8p ad=60.8p ps=403.64u pd=323.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1250 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1660 1280 0 0 {name=l74 lab=cmfb}
C {lab_pin.sym} 1700 1310 0 0 {name=l75 lab=fold_p}
C {lab_pin.sym} 1700 1280 0 0 {name=l76 lab=vdd}
T {8 units, about 37 uA set by the common-mode loop} 1740 1260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1500 0 0 {name=MPCP w=240u l=1.5u ng=12 m=1 as=51.6p ad=45.6p ps=285.16u pd=244.56u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=l77 lab=fold_p}
C {lab_pin.sym} -20 1500 0 0 {name=l78 lab=pcas}
C {lab_pin.sym} 20 1530 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 20 1500 0 0 {name=l80 lab=vdd}
T {5 uA, long for output resistance} 60 1480 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1500 0 0 {name=MNCP w=120u l=1.5u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1470 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 400 1500 0 0 {name=l82 lab=ncas}
C {lab_pin.sym} 440 1530 0 0 {name=l83 lab=sink_p}
C {lab_pin.sym} 440 1500 0 0 {name=l84 lab=vss}
T {5 uA, long for output resistance} 480 1480 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 1500 0 0 {name=MNSP w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1470 0 0 {name=l85 lab=sink_p}
C {lab_pin.sym} 820 1500 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} 860 1530 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 860 1500 0 0 {name=l88 lab=vss}
T {5 uA sink} 900 1480 0 0 0.2 0.2 {}
T {Feedback network} -200 1800 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 1920 0 0 {name=CFP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1890 0 0 {name=l89 lab=fbn}
C {lab_pin.sym} 0 1950 0 0 {name=l90 lab=inp}
T {Cf 1 pF} 60 1900 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1920 0 0 {name=MRNP w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1890 0 0 {name=l91 lab=inp}
C {lab_pin.sym} 400 1920 0 0 {name=l92 lab=phir1}
C {lab_pin.sym} 440 1950 0 0 {name=l93 lab=fbn}
C {lab_pin.sym} 440 1920 0 0 {name=l94 lab=vss}
T {reset switch, Ron x Cin below 20 ns at ss} 480 1900 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 1920 0 0 {name=MRPP w=32u l=0.13u ng=2 m=1 as=10.88p ad=6.08p ps=65.36u pd=32.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 0 {name=l95 lab=fbn}
C {lab_pin.sym} 820 1920 0 0 {name=l96 lab=phir1_b}
C {lab_pin.sym} 860 1950 0 0 {name=l97 lab=inp}
C {lab_pin.sym} 860 1920 0 0 {name=l98 lab=vdd}
T {reset, PMOS half} 900 1900 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 1920 0 0 {name=MBP w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1890 0 0 {name=l99 lab=fbn}
C {lab_pin.sym} 1240 1920 0 0 {name=l100 lab=bias_gate_p}
C {lab_pin.sym} 1280 1950 0 0 {name=l101 lab=inp}
C {lab_pin.sym} 1280 1920 0 0 {name=l102 lab=vss}
T {bias device held below threshold, 1 T or more at every corner} 1320 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1920 0 0 {name=CLP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1890 0 0 {name=l103 lab=fbn}
C {lab_pin.sym} 1680 1950 0 0 {name=l104 lab=bias_gate_p}
T {levelling capacitor 1 pF} 1740 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2140 0 0 {name=CGP model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2110 0 0 {name=l105 lab=bias_gate_p}
C {lab_pin.sym} 0 2170 0 0 {name=l106 lab=vss}
T {gate follows about 0.65 of the output swing} 60 2120 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 2140 0 0 {name=MGP w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2110 0 0 {name=l107 lab=bias_gate_p}
C {lab_pin.sym} 400 2140 0 0 {name=l108 lab=vbn}
C {lab_pin.sym} 440 2170 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 440 2140 0 0 {name=l110 lab=vss}
T {gate DC from vbn through a very high resistance} 480 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2140 0 0 {name=CFN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2110 0 0 {name=l111 lab=fbp}
C {lab_pin.sym} 840 2170 0 0 {name=l112 lab=inn}
T {Cf 1 pF} 900 2120 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 2140 0 0 {name=MRNN w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 0 {name=l113 lab=inn}
C {lab_pin.sym} 1240 2140 0 0 {name=l114 lab=phir1}
C {lab_pin.sym} 1280 2170 0 0 {name=l115 lab=fbp}
C {lab_pin.sym} 1280 2140 0 0 {name=l116 lab=vss}
T {reset switch, Ron x Cin below 20 ns at ss} 1320 2120 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 2140 0 0 {name=MRPN w=32u l=0.13u ng=2 m=1 as=10.88p ad=6.08p ps=65.36u pd=32.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2110 0 0 {name=l117 lab=fbp}
C {lab_pin.sym} 1660 2140 0 0 {name=l118 lab=phir1_b}
C {lab_pin.sym} 1700 2170 0 0 {name=l119 lab=inn}
C {lab_pin.sym} 1700 2140 0 0 {name=l120 lab=vdd}
T {reset, PMOS half} 1740 2120 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 2360 0 0 {name=MBN w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 0 {name=l121 lab=fbp}
C {lab_pin.sym} -20 2360 0 0 {name=l122 lab=bias_gate_n}
C {lab_pin.sym} 20 2390 0 0 {name=l123 lab=inn}
C {lab_pin.sym} 20 2360 0 0 {name=l124 lab=vss}
T {bias device held below threshold, 1 T or more at every corner} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2360 0 0 {name=CLN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2330 0 0 {name=l125 lab=fbp}
C {lab_pin.sym} 420 2390 0 0 {name=l126 lab=bias_gate_n}
T {levelling capacitor 1 pF} 480 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 2360 0 0 {name=CGN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 840 2330 0 0 {name=l127 lab=bias_gate_n}
C {lab_pin.sym} 840 2390 0 0 {name=l128 lab=vss}
T {gate follows about 0.65 of the output swing} 900 2340 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 2360 0 0 {name=MGN w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2330 0 0 {name=l129 lab=bias_gate_n}
C {lab_pin.sym} 1240 2360 0 0 {name=l130 lab=vbn}
C {lab_pin.sym} 1280 2390 0 0 {name=l131 lab=vbn}
C {lab_pin.sym} 1280 2360 0 0 {name=l132 lab=vss}
T {gate DC from vbn through a very high resistance} 1320 2340 0 0 0.2 0.2 {}
T {Output compensation and wire loads} -200 2660 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 0 2780 0 0 {name=CCP model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2750 0 0 {name=l133 lab=outp}
C {lab_pin.sym} 0 2810 0 0 {name=l134 lab=vss}
T {10 pF keeps 55 deg with phir1 closed and the window load} 60 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 2780 0 0 {name=CCN model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 420 2750 0 0 {name=l135 lab=outn}
C {lab_pin.sym} 420 2810 0 0 {name=l136 lab=vss}
T {10 pF, matches CCP} 480 2760 0 0 0.2 0.2 {}
