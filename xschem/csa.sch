v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} -200 -400 0 0 0.6 0.6 {}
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
T {Bias} -200 -120 0 0 0.4 0.4 {}
C {nmos_lv.sym} 0 0 0 0 {name=MNB2 w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {cascode gate for the bias mirrors, 10 uA} 60 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 0 0 0 {name=MNB w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {10 uA diode, unit 54/8 per 5 uA} 480 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 0 0 0 {name=MNPBC w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=pb_low}
C {lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {cascode so that MNPB copies MNB exactly} 900 40 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 0 0 0 {name=MNPB w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l13 sig_type=std_logic lab=pb_low}
C {lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 uA into the PMOS diode} 1320 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 0 0 0 {name=MPB w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {PMOS diode, unit 40/2 per 5 uA} 1740 40 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 220 0 0 {name=MPNC w=40u l=2u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l21 sig_type=std_logic lab=ncas}
C {lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 190 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {5 uA for the NMOS cascode bias} 60 260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 220 0 0 {name=MNNC w=15u l=1.5u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 190 0 0 {name=l25 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 400 220 0 0 {name=l26 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 250 0 0 {name=l27 sig_type=std_logic lab=ncas_src}
C {lab_pin.sym} 440 220 0 0 {name=l28 sig_type=std_logic lab=vss}
T {replica of MNCN at 8 times its current density, so the sink margin grows with temperature} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=RNC w=1u l=68.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 190 0 0 {name=l29 sig_type=std_logic lab=ncas_src}
C {lab_pin.sym} 840 250 0 0 {name=l30 sig_type=std_logic lab=vss}
T {17.7 k, sink drain near 0.16 V} 900 260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 220 0 0 {name=MNPCC w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 190 0 0 {name=l31 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 1240 220 0 0 {name=l32 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1280 250 0 0 {name=l33 sig_type=std_logic lab=pcas_low}
C {lab_pin.sym} 1280 220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {cascode so that MNPC copies MNB exactly} 1320 260 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1680 220 0 0 {name=MNPC w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 190 0 0 {name=l35 sig_type=std_logic lab=pcas_low}
C {lab_pin.sym} 1660 220 0 0 {name=l36 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 250 0 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 220 0 0 {name=l38 sig_type=std_logic lab=vss}
T {5 uA for the PMOS cascode bias} 1740 260 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 440 0 0 {name=MPPC w=40u l=1.5u ng=2 m=1 as=13.6p ad=7.6p ps=81.36u pd=40.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l39 sig_type=std_logic lab=pcas}
C {lab_pin.sym} -20 440 0 0 {name=l40 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 410 0 0 {name=l41 sig_type=std_logic lab=pcas_src}
C {lab_pin.sym} 20 440 0 0 {name=l42 sig_type=std_logic lab=vdd}
T {replica of MPCN at 6 times its current density, so the top margin grows with temperature} 60 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 440 0 0 {name=RPC w=1u l=82.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 410 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 470 0 0 {name=l44 sig_type=std_logic lab=pcas_src}
T {21.4 k, top source drain near 0.17 V} 480 480 0 0 0.2 0.2 {}
T {Input pair and tail} -200 520 0 0 0.4 0.4 {}
C {nmos_lv.sym} 0 640 0 0 {name=MIP w=64u l=1u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 0 {name=l45 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -20 640 0 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 670 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 640 0 0 {name=l48 sig_type=std_logic lab=vss}
T {30 uA in weak inversion for headroom at vcm 0.54 V, gate area for flicker} 60 680 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 640 0 0 {name=MIN w=64u l=1u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 610 0 0 {name=l49 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 400 640 0 0 {name=l50 sig_type=std_logic lab=inn}
C {lab_pin.sym} 440 670 0 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 440 640 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matches MIP} 480 680 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 640 0 0 {name=MT w=648u l=8u ng=12 m=1 as=139.32p ad=123.12p ps=761.16u pd=652.56u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 610 0 0 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 640 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 670 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 640 0 0 {name=l56 sig_type=std_logic lab=vss}
T {60 uA tail, 12 units} 900 680 0 0 0.2 0.2 {}
T {Folded cascode} -200 720 0 0 0.4 0.4 {}
C {pmos_lv.sym} 0 840 0 0 {name=MPFN w=320u l=2u ng=8 m=1 as=72.8p ad=60.8p ps=403.64u pd=323.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l57 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} -20 840 0 0 {name=l58 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 20 810 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 840 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {8 units, about 37 uA set by the common-mode loop} 60 880 0 0 0.2 0.2 {}
C {pmos_lv.sym} 420 840 0 0 {name=MPCN w=240u l=1.5u ng=12 m=1 as=51.6p ad=45.6p ps=285.16u pd=244.56u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 870 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 840 0 0 {name=l62 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 440 810 0 0 {name=l63 sig_type=std_logic lab=fold_n}
C {lab_pin.sym} 440 840 0 0 {name=l64 sig_type=std_logic lab=vdd}
T {5 uA, long for output resistance} 480 880 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 840 0 0 {name=MNCN w=120u l=1.5u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 820 840 0 0 {name=l66 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 860 870 0 0 {name=l67 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 860 840 0 0 {name=l68 sig_type=std_logic lab=vss}
T {5 uA, long for output resistance} 900 880 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 840 0 0 {name=MNSN w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l69 sig_type=std_logic lab=sink_n}
C {lab_pin.sym} 1240 840 0 0 {name=l70 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 870 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 840 0 0 {name=l72 sig_type=std_logic lab=vss}
T {5 uA sink} 1320 880 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 840 0 0 {name=MPFP w=320u l=2u ng=8 m=1 as=72.8p ad=60.8p ps=403.64u pd=323.04u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 870 0 0 {name=l73 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 1660 840 0 0 {name=l74 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1700 810 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 840 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {8 units, about 37 uA set by the common-mode loop} 1740 880 0 0 0.2 0.2 {}
C {pmos_lv.sym} 0 1060 0 0 {name=MPCP w=240u l=1.5u ng=12 m=1 as=51.6p ad=45.6p ps=285.16u pd=244.56u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l77 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 1060 0 0 {name=l78 sig_type=std_logic lab=pcas}
C {lab_pin.sym} 20 1030 0 0 {name=l79 sig_type=std_logic lab=fold_p}
C {lab_pin.sym} 20 1060 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {5 uA, long for output resistance} 60 1100 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1060 0 0 {name=MNCP w=120u l=1.5u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 1060 0 0 {name=l82 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 440 1090 0 0 {name=l83 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 440 1060 0 0 {name=l84 sig_type=std_logic lab=vss}
T {5 uA, long for output resistance} 480 1100 0 0 0.2 0.2 {}
C {nmos_lv.sym} 840 1060 0 0 {name=MNSP w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1030 0 0 {name=l85 sig_type=std_logic lab=sink_p}
C {lab_pin.sym} 820 1060 0 0 {name=l86 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 860 1090 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 1060 0 0 {name=l88 sig_type=std_logic lab=vss}
T {5 uA sink} 900 1100 0 0 0.2 0.2 {}
T {Feedback network} -200 1140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1260 0 0 {name=CFP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1230 0 0 {name=l89 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 0 1290 0 0 {name=l90 sig_type=std_logic lab=inp}
T {Cf 1 pF} 60 1300 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1260 0 0 {name=MRNP w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 0 {name=l91 sig_type=std_logic lab=inp}
C {lab_pin.sym} 400 1260 0 0 {name=l92 sig_type=std_logic lab=phir1}
C {lab_pin.sym} 440 1290 0 0 {name=l93 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 440 1260 0 0 {name=l94 sig_type=std_logic lab=vss}
T {reset switch, Ron x Cin below 20 ns at ss} 480 1300 0 0 0.2 0.2 {}
C {pmos_lv.sym} 840 1260 0 0 {name=MRPP w=32u l=0.13u ng=2 m=1 as=10.88p ad=6.08p ps=65.36u pd=32.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1290 0 0 {name=l95 sig_type=std_logic lab=inp}
C {lab_pin.sym} 820 1260 0 0 {name=l96 sig_type=std_logic lab=phir1_b}
C {lab_pin.sym} 860 1230 0 0 {name=l97 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 860 1260 0 0 {name=l98 sig_type=std_logic lab=vdd}
T {reset, PMOS half} 900 1300 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 1260 0 0 {name=MBP w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1230 0 0 {name=l99 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1240 1260 0 0 {name=l100 sig_type=std_logic lab=bias_gate_p}
C {lab_pin.sym} 1280 1290 0 0 {name=l101 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1280 1260 0 0 {name=l102 sig_type=std_logic lab=vss}
T {bias device held below threshold, 1 T or more at every corner} 1320 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1260 0 0 {name=CLP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1230 0 0 {name=l103 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 1680 1290 0 0 {name=l104 sig_type=std_logic lab=bias_gate_p}
T {levelling capacitor 1 pF} 1740 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1480 0 0 {name=CGP model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1450 0 0 {name=l105 sig_type=std_logic lab=bias_gate_p}
C {lab_pin.sym} 0 1510 0 0 {name=l106 sig_type=std_logic lab=vss}
T {gate follows about 0.65 of the output swing} 60 1520 0 0 0.2 0.2 {}
C {nmos_lv.sym} 420 1480 0 0 {name=MGP w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1450 0 0 {name=l107 sig_type=std_logic lab=bias_gate_p}
C {lab_pin.sym} 400 1480 0 0 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1510 0 0 {name=l109 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 440 1480 0 0 {name=l110 sig_type=std_logic lab=vss}
T {gate DC from vbn through a very high resistance} 480 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1480 0 0 {name=CFN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1450 0 0 {name=l111 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 840 1510 0 0 {name=l112 sig_type=std_logic lab=inn}
T {Cf 1 pF} 900 1520 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 1480 0 0 {name=MRNN w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1450 0 0 {name=l113 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1240 1480 0 0 {name=l114 sig_type=std_logic lab=phir1}
C {lab_pin.sym} 1280 1510 0 0 {name=l115 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 1280 1480 0 0 {name=l116 sig_type=std_logic lab=vss}
T {reset switch, Ron x Cin below 20 ns at ss} 1320 1520 0 0 0.2 0.2 {}
C {pmos_lv.sym} 1680 1480 0 0 {name=MRPN w=32u l=0.13u ng=2 m=1 as=10.88p ad=6.08p ps=65.36u pd=32.76u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1510 0 0 {name=l117 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1660 1480 0 0 {name=l118 sig_type=std_logic lab=phir1_b}
C {lab_pin.sym} 1700 1450 0 0 {name=l119 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 1700 1480 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {reset, PMOS half} 1740 1520 0 0 0.2 0.2 {}
C {nmos_lv.sym} 0 1700 0 0 {name=MBN w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 0 {name=l121 sig_type=std_logic lab=fbp}
C {lab_pin.sym} -20 1700 0 0 {name=l122 sig_type=std_logic lab=bias_gate_n}
C {lab_pin.sym} 20 1730 0 0 {name=l123 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 1700 0 0 {name=l124 sig_type=std_logic lab=vss}
T {bias device held below threshold, 1 T or more at every corner} 60 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1700 0 0 {name=CLN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l125 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 420 1730 0 0 {name=l126 sig_type=std_logic lab=bias_gate_n}
T {levelling capacitor 1 pF} 480 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 1700 0 0 {name=CGN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 840 1670 0 0 {name=l127 sig_type=std_logic lab=bias_gate_n}
C {lab_pin.sym} 840 1730 0 0 {name=l128 sig_type=std_logic lab=vss}
T {gate follows about 0.65 of the output swing} 900 1740 0 0 0.2 0.2 {}
C {nmos_lv.sym} 1260 1700 0 0 {name=MGN w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1670 0 0 {name=l129 sig_type=std_logic lab=bias_gate_n}
C {lab_pin.sym} 1240 1700 0 0 {name=l130 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1730 0 0 {name=l131 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1280 1700 0 0 {name=l132 sig_type=std_logic lab=vss}
T {gate DC from vbn through a very high resistance} 1320 1740 0 0 0.2 0.2 {}
T {Output compensation and wire loads} -200 1780 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CCP model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l133 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1930 0 0 {name=l134 sig_type=std_logic lab=vss}
T {10 pF keeps 55 deg with phir1 closed and the window load} 60 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 1900 0 0 {name=CCN model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l135 sig_type=std_logic lab=outn}
C {lab_pin.sym} 420 1930 0 0 {name=l136 sig_type=std_logic lab=vss}
T {10 pF, matches CCP} 480 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 840 1900 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 1870 0 0 {name=l137 sig_type=std_logic lab=inp}
C {lab_pin.sym} 840 1930 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 1900 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 1870 0 0 {name=l139 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1260 1930 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1900 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1680 1870 0 0 {name=l141 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 1930 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2120 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2090 0 0 {name=l143 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 2150 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 420 2120 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 420 2090 0 0 {name=l145 sig_type=std_logic lab=fbp}
C {lab_pin.sym} 420 2150 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 2120 0 0 {name=CW6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 840 2090 0 0 {name=l147 sig_type=std_logic lab=fbn}
C {lab_pin.sym} 840 2150 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1260 2120 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1260 2090 0 0 {name=l149 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1260 2150 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 2120 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 2090 0 0 {name=l151 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1680 2150 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2340 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l153 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 0 2370 0 0 {name=l154 sig_type=std_logic lab=vss}
