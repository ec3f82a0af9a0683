v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} -2400 -1500 0 0 0.5 0.5 {}
C {ipin.sym} -2400 -1300 0 0 {name=p1 lab=inp}
C {ipin.sym} -2400 -1270 0 0 {name=p2 lab=inn}
C {opin.sym} -2400 -1240 0 0 {name=p3 lab=outp}
C {opin.sym} -2400 -1210 0 0 {name=p4 lab=outn}
C {ipin.sym} -2400 -1180 0 0 {name=p5 lab=fbp}
C {ipin.sym} -2400 -1150 0 0 {name=p6 lab=fbn}
C {ipin.sym} -2400 -1120 0 0 {name=p7 lab=phir1}
C {ipin.sym} -2400 -1090 0 0 {name=p8 lab=phir1_b}
C {ipin.sym} -2400 -1060 0 0 {name=p9 lab=cmfb}
C {ipin.sym} -2400 -1030 0 0 {name=p10 lab=ib}
C {opin.sym} -2400 -1000 0 0 {name=p11 lab=vbp}
C {iopin.sym} -2400 -970 0 0 {name=p12 lab=vdd}
C {iopin.sym} -2400 -940 0 0 {name=p13 lab=vss}
T {Bias} -1300 -1560 0 0 0.35 0.35 {}
C {nmos_lv.sym} -1220 -1000 0 0 {name=MNB2 w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
T {cascode gate for the bias
mirrors, 10 uA} -1170 -1075 0 0 0.18 0.18 {}
C {nmos_lv.sym} -1220 -800 0 0 {name=MNB w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
T {10 uA diode, unit 54/8 per 5
uA} -1170 -875 0 0 0.18 0.18 {}
C {pmos_lv.sym} -920 -1200 0 0 {name=MPB w=80u l=2u ng=2 m=1 as=27.2p ad=15.2p ps=161.36u pd=80.76u model=sg13_lv_pmos spiceprefix=X}
T {PMOS diode, unit 40/2 per 5 uA} -870 -1275 0 0 0.18 0.18 {}
C {nmos_lv.sym} -920 -1000 0 0 {name=MNPBC w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
T {cascode so that MNPB copies
MNB exactly} -870 -1075 0 0 0.18 0.18 {}
C {nmos_lv.sym} -920 -800 0 0 {name=MNPB w=108u l=8u ng=2 m=1 as=36.72p ad=20.52p ps=217.36u pd=108.76u model=sg13_lv_nmos spiceprefix=X}
T {10 uA into the PMOS diode} -870 -875 0 0 0.18 0.18 {}
C {pmos_lv.sym} -620 -1200 0 0 {name=MPNC w=40u l=2u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u model=sg13_lv_pmos spiceprefix=X}
T {5 uA for the NMOS cascode bias} -570 -1275 0 0 0.18 0.18 {}
C {nmos_lv.sym} -620 -1000 0 0 {name=MNNC w=15u l=1.5u ng=1 m=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u model=sg13_lv_nmos spiceprefix=X}
T {replica of MNCN at 8 times its
current density, so the sink
margin grows with temperature} -570 -1075 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -600 -800 0 0 {name=RNC w=1u l=68.2u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {17.7 k, sink drain near 0.16 V} -550 -875 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} -300 -1400 0 0 {name=RPC w=1u l=82.5u b=0 m=1 model=rppd body=vss spiceprefix=X}
T {21.4 k, top source drain near
0.17 V} -250 -1475 0 0 0.18 0.18 {}
C {pmos_lv.sym} -320 -1200 0 0 {name=MPPC w=40u l=1.5u ng=2 m=1 as=13.6p ad=7.6p ps=81.36u pd=40.76u model=sg13_lv_pmos spiceprefix=X}
T {replica of MPCN at 6 times its
current density, so the top
margin grows with temperature} -270 -1275 0 0 0.18 0.18 {}
C {nmos_lv.sym} -320 -1000 0 0 {name=MNPCC w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
T {cascode so that MNPC copies
MNB exactly} -270 -1075 0 0 0.18 0.18 {}
C {nmos_lv.sym} -320 -800 0 0 {name=MNPC w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
T {5 uA for the PMOS cascode bias} -270 -875 0 0 0.18 0.18 {}
N -1200 -970 -1200 -900 {lab=vbn}
N -1200 -830 -1200 -900 {lab=vbn}
C {lab_pin.sym} -1200 -900 0 0 {name=l1 lab=vbn}
N -900 -1170 -900 -1100 {lab=vbp}
N -900 -1030 -900 -1100 {lab=vbp}
C {lab_pin.sym} -900 -1100 0 0 {name=l2 lab=vbp}
N -900 -970 -900 -900 {lab=pb_low}
N -900 -830 -900 -900 {lab=pb_low}
C {lab_pin.sym} -900 -900 0 0 {name=l3 lab=pb_low}
N -600 -1170 -600 -1100 {lab=ncas}
N -600 -1030 -600 -1100 {lab=ncas}
C {lab_pin.sym} -600 -1100 0 0 {name=l4 lab=ncas}
N -600 -970 -600 -900 {lab=ncas_src}
N -600 -830 -600 -900 {lab=ncas_src}
C {lab_pin.sym} -600 -900 0 0 {name=l5 lab=ncas_src}
N -300 -1370 -300 -1300 {lab=pcas_src}
N -300 -1230 -300 -1300 {lab=pcas_src}
C {lab_pin.sym} -300 -1300 0 0 {name=l6 lab=pcas_src}
N -300 -1170 -300 -1100 {lab=pcas}
N -300 -1030 -300 -1100 {lab=pcas}
C {lab_pin.sym} -300 -1100 0 0 {name=l7 lab=pcas}
N -300 -970 -300 -900 {lab=pcas_low}
N -300 -830 -300 -900 {lab=pcas_low}
C {lab_pin.sym} -300 -900 0 0 {name=l8 lab=pcas_low}
T {Input pair, folded cascode and output capacitors} -1300 -640 0 0 0.35 0.35 {}
C {pmos_lv.sym} -520 -500 0 0 {name=MPFN w=320u l=2u ng=8 m=1 as=72.8p ad=60.8p ps=403.64u pd=323.04u model=sg13_lv_pmos spiceprefix=X}
T {8 units, about 37 uA set by
the common-mode loop} -470 -575 0 0 0.18 0.18 {}
C {pmos_lv.sym} -520 -260 0 0 {name=MPCN w=240u l=1.5u ng=12 m=1 as=51.6p ad=45.6p ps=285.16u pd=244.56u model=sg13_lv_pmos spiceprefix=X}
T {5 uA, long for output
resistance} -470 -335 0 0 0.18 0.18 {}
C {nmos_lv.sym} -520 0 0 0 {name=MNCN w=120u l=1.5u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u model=sg13_lv_nmos spiceprefix=X}
T {5 uA, long for output
resistance} -470 -75 0 0 0.18 0.18 {}
C {nmos_lv.sym} -520 240 0 0 {name=MNSN w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
T {5 uA sink} -470 165 0 0 0.18 0.18 {}
C {pmos_lv.sym} 520 -500 0 1 {name=MPFP w=320u l=2u ng=8 m=1 as=72.8p ad=60.8p ps=403.64u pd=323.04u model=sg13_lv_pmos spiceprefix=X}
T {8 units, about 37 uA set by
the common-mode loop} 290 -575 0 0 0.18 0.18 {}
C {pmos_lv.sym} 520 -260 0 1 {name=MPCP w=240u l=1.5u ng=12 m=1 as=51.6p ad=45.6p ps=285.16u pd=244.56u model=sg13_lv_pmos spiceprefix=X}
T {5 uA, long for output
resistance} 290 -335 0 0 0.18 0.18 {}
C {nmos_lv.sym} 520 0 0 1 {name=MNCP w=120u l=1.5u ng=8 m=1 as=27.3p ad=22.8p ps=153.64u pd=123.04u model=sg13_lv_nmos spiceprefix=X}
T {5 uA, long for output
resistance} 290 -75 0 0 0.18 0.18 {}
C {nmos_lv.sym} 520 240 0 1 {name=MNSP w=54u l=8u ng=1 m=1 as=18.36p ad=18.36p ps=108.68u pd=108.68u model=sg13_lv_nmos spiceprefix=X}
T {5 uA sink} 290 165 0 0 0.18 0.18 {}
C {nmos_lv.sym} -220 -260 0 0 {name=MIP w=64u l=1u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X}
T {30 uA in weak inversion for
headroom at vcm 0.54 V, gate
area for flicker} -170 -335 0 0 0.18 0.18 {}
C {nmos_lv.sym} 220 -260 0 1 {name=MIN w=64u l=1u ng=8 m=1 as=14.56p ad=12.16p ps=83.64u pd=67.04u model=sg13_lv_nmos spiceprefix=X}
T {matches MIP} -10 -335 0 0 0.18 0.18 {}
C {nmos_lv.sym} -20 -60 0 0 {name=MT w=648u l=8u ng=12 m=1 as=139.32p ad=123.12p ps=761.16u pd=652.56u model=sg13_lv_nmos spiceprefix=X}
T {60 uA tail, 12 units} 30 -135 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -800 -40 0 0 {name=CCN model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF, matches CCP} -750 -115 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 800 -40 0 0 {name=CCP model=cap_cmim w=81.6u l=81.6u m=1 spiceprefix=X}
T {10 pF keeps 55 deg with phir1
closed and the window load} 850 -115 0 0 0.18 0.18 {}
N -500 -470 -500 -380 {lab=fold_n}
N -500 -290 -500 -380 {lab=fold_n}
N -200 -290 -200 -380 {lab=fold_n}
N -500 -380 -200 -380 {lab=fold_n}
C {lab_pin.sym} -500 -380 0 0 {name=l9 lab=fold_n}
N 500 -470 500 -380 {lab=fold_p}
N 500 -290 500 -380 {lab=fold_p}
N 200 -290 200 -380 {lab=fold_p}
N 200 -380 500 -380 {lab=fold_p}
C {lab_pin.sym} 200 -380 0 0 {name=l10 lab=fold_p}
N -200 -230 -200 -160 {lab=tail}
N 200 -230 200 -160 {lab=tail}
N 0 -90 0 -160 {lab=tail}
N -200 -160 0 -160 {lab=tail}
N 0 -160 200 -160 {lab=tail}
C {lab_pin.sym} -200 -160 0 0 {name=l11 lab=tail}
N -500 -230 -500 -130 {lab=outn}
N -500 -30 -500 -130 {lab=outn}
N -800 -70 -800 -130 {lab=outn}
N -800 -130 -500 -130 {lab=outn}
C {lab_pin.sym} -800 -130 0 0 {name=l12 lab=outn}
N 500 -230 500 -130 {lab=outp}
N 500 -30 500 -130 {lab=outp}
N 800 -70 800 -130 {lab=outp}
N 500 -130 800 -130 {lab=outp}
C {lab_pin.sym} 800 -130 0 1 {name=l13 lab=outp}
N -500 30 -500 120 {lab=sink_n}
N -500 210 -500 120 {lab=sink_n}
C {lab_pin.sym} -500 120 0 0 {name=l14 lab=sink_n}
N 500 30 500 120 {lab=sink_p}
N 500 210 500 120 {lab=sink_p}
C {lab_pin.sym} 500 120 0 0 {name=l15 lab=sink_p}
T {Feedback network, inp side} -2000 500 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} -1900 700 0 0 {name=CFP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {Cf 1 pF} -1850 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} -1620 700 2 0 {name=MRNP w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
T {reset switch, Ron x Cin below
20 ns at ss} -1570 625 0 0 0.18 0.18 {}
C {pmos_lv.sym} -1400 700 0 0 {name=MRPP w=32u l=0.13u ng=2 m=1 as=10.88p ad=6.08p ps=65.36u pd=32.76u model=sg13_lv_pmos spiceprefix=X}
T {reset, PMOS half} -1350 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} -1140 700 0 0 {name=MBP w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
T {bias device held below
threshold, 1 T or more at
every corner} -1090 625 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -860 700 0 0 {name=CLP model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {levelling capacitor 1 pF} -810 625 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} -600 700 2 0 {name=CGP model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
T {gate follows about 0.65 of the
output swing} -550 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} -320 700 2 0 {name=MGP w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
T {gate DC from vbn through a
very high resistance} -270 625 0 0 0.18 0.18 {}
N -1900 670 -1900 600 {lab=fbn}
N -1640 670 -1640 600 {lab=fbn}
N -1380 670 -1380 600 {lab=fbn}
N -1120 670 -1120 600 {lab=fbn}
N -860 670 -860 600 {lab=fbn}
N -1900 600 -1640 600 {lab=fbn}
N -1640 600 -1380 600 {lab=fbn}
N -1380 600 -1120 600 {lab=fbn}
N -1120 600 -860 600 {lab=fbn}
C {lab_pin.sym} -1900 600 0 0 {name=l16 lab=fbn}
N -1900 730 -1900 800 {lab=inp}
N -1640 730 -1640 800 {lab=inp}
N -1380 730 -1380 800 {lab=inp}
N -1120 730 -1120 800 {lab=inp}
N -1900 800 -1640 800 {lab=inp}
N -1640 800 -1380 800 {lab=inp}
N -1380 800 -1120 800 {lab=inp}
C {lab_pin.sym} -1900 800 0 0 {name=l17 lab=inp}
N -1160 700 -1160 870 {lab=bias_gate_p}
N -860 730 -860 870 {lab=bias_gate_p}
N -600 730 -600 870 {lab=bias_gate_p}
N -340 730 -340 870 {lab=bias_gate_p}
N -1160 870 -860 870 {lab=bias_gate_p}
N -860 870 -600 870 {lab=bias_gate_p}
N -600 870 -340 870 {lab=bias_gate_p}
C {lab_pin.sym} -1160 870 0 0 {name=l18 lab=bias_gate_p}
T {Feedback network, inn side} 300 500 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} 1900 700 0 0 {name=CFN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {Cf 1 pF} 1950 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} 1620 700 2 1 {name=MRNN w=16u l=0.13u ng=2 m=1 as=5.44p ad=3.04p ps=33.36u pd=16.76u model=sg13_lv_nmos spiceprefix=X}
T {reset switch, Ron x Cin below
20 ns at ss} 1390 625 0 0 0.18 0.18 {}
C {pmos_lv.sym} 1400 700 0 1 {name=MRPN w=32u l=0.13u ng=2 m=1 as=10.88p ad=6.08p ps=65.36u pd=32.76u model=sg13_lv_pmos spiceprefix=X}
T {reset, PMOS half} 1170 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} 1140 700 0 1 {name=MBN w=0.3u l=10u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
T {bias device held below
threshold, 1 T or more at
every corner} 910 625 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 860 700 0 0 {name=CLN model=cap_cmim w=25.77u l=25.77u m=1 spiceprefix=X}
T {levelling capacitor 1 pF} 910 625 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 600 700 2 0 {name=CGN model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
T {gate follows about 0.65 of the
output swing} 650 625 0 0 0.18 0.18 {}
C {nmos_lv.sym} 320 700 2 1 {name=MGN w=0.15u l=10u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X}
T {gate DC from vbn through a
very high resistance} 90 625 0 0 0.18 0.18 {}
N 1900 670 1900 600 {lab=fbp}
N 1640 670 1640 600 {lab=fbp}
N 1380 670 1380 600 {lab=fbp}
N 1120 670 1120 600 {lab=fbp}
N 860 670 860 600 {lab=fbp}
N 860 600 1120 600 {lab=fbp}
N 1120 600 1380 600 {lab=fbp}
N 1380 600 1640 600 {lab=fbp}
N 1640 600 1900 600 {lab=fbp}
C {lab_pin.sym} 1900 600 0 1 {name=l19 lab=fbp}
N 1900 730 1900 800 {lab=inn}
N 1640 730 1640 800 {lab=inn}
N 1380 730 1380 800 {lab=inn}
N 1120 730 1120 800 {lab=inn}
N 1120 800 1380 800 {lab=inn}
N 1380 800 1640 800 {lab=inn}
N 1640 800 1900 800 {lab=inn}
C {lab_pin.sym} 1900 800 0 1 {name=l20 lab=inn}
N 1160 700 1160 870 {lab=bias_gate_n}
N 860 730 860 870 {lab=bias_gate_n}
N 600 730 600 870 {lab=bias_gate_n}
N 340 730 340 870 {lab=bias_gate_n}
N 340 870 600 870 {lab=bias_gate_n}
N 600 870 860 870 {lab=bias_gate_n}
N 860 870 1160 870 {lab=bias_gate_n}
C {lab_pin.sym} 340 870 0 0 {name=l21 lab=bias_gate_n}
C {lab_pin.sym} -1200 -1030 0 0 {name=l22 lab=ib}
C {lab_pin.sym} -1240 -1000 0 0 {name=l23 lab=ib}
C {lab_pin.sym} -1200 -1000 0 0 {name=l24 lab=vss}
C {lab_pin.sym} -1240 -800 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} -1200 -770 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -1200 -800 0 0 {name=l27 lab=vss}
C {lab_pin.sym} -940 -1200 0 0 {name=l28 lab=vbp}
C {lab_pin.sym} -900 -1230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} -900 -1200 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} -940 -1000 0 0 {name=l31 lab=ib}
C {lab_pin.sym} -900 -1000 0 0 {name=l32 lab=vss}
C {lab_pin.sym} -940 -800 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} -900 -770 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -900 -800 0 0 {name=l35 lab=vss}
C {lab_pin.sym} -640 -1200 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} -600 -1230 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -600 -1200 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} -640 -1000 0 0 {name=l39 lab=ncas}
C {lab_pin.sym} -600 -1000 0 0 {name=l40 lab=vss}
C {lab_pin.sym} -600 -770 0 0 {name=l41 lab=vss}
C {lab_pin.sym} -300 -1430 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} -340 -1200 0 0 {name=l43 lab=pcas}
C {lab_pin.sym} -300 -1200 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} -340 -1000 0 0 {name=l45 lab=ib}
C {lab_pin.sym} -300 -1000 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -340 -800 0 0 {name=l47 lab=vbn}
C {lab_pin.sym} -300 -770 0 0 {name=l48 lab=vss}
C {lab_pin.sym} -300 -800 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -540 -500 0 0 {name=l50 lab=cmfb}
C {lab_pin.sym} -500 -530 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} -500 -500 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} -540 -260 0 0 {name=l53 lab=pcas}
C {lab_pin.sym} -500 -260 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -540 0 0 0 {name=l55 lab=ncas}
C {lab_pin.sym} -500 0 0 0 {name=l56 lab=vss}
C {lab_pin.sym} -540 240 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} -500 270 0 0 {name=l58 lab=vss}
C {lab_pin.sym} -500 240 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 540 -500 0 0 {name=l60 lab=cmfb}
C {lab_pin.sym} 500 -530 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 500 -500 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 540 -260 0 0 {name=l63 lab=pcas}
C {lab_pin.sym} 500 -260 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l65 lab=ncas}
C {lab_pin.sym} 500 0 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 540 240 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 500 270 0 0 {name=l68 lab=vss}
C {lab_pin.sym} 500 240 0 0 {name=l69 lab=vss}
C {lab_pin.sym} -240 -260 0 0 {name=l70 lab=inp}
C {lab_pin.sym} -200 -260 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 240 -260 0 0 {name=l72 lab=inn}
C {lab_pin.sym} 200 -260 0 0 {name=l73 lab=vss}
C {lab_pin.sym} -40 -60 0 0 {name=l74 lab=vbn}
C {lab_pin.sym} 0 -30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 0 -60 0 0 {name=l76 lab=vss}
C {lab_pin.sym} -800 -10 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 800 -10 0 0 {name=l78 lab=vss}
C {lab_pin.sym} -1600 700 0 0 {name=l79 lab=phir1}
C {lab_pin.sym} -1640 700 0 0 {name=l80 lab=vss}
C {lab_pin.sym} -1420 700 0 0 {name=l81 lab=phir1_b}
C {lab_pin.sym} -1380 700 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} -1120 700 0 0 {name=l83 lab=vss}
C {lab_pin.sym} -600 670 0 0 {name=l84 lab=vss}
C {lab_pin.sym} -300 700 0 0 {name=l85 lab=vbn}
C {lab_pin.sym} -340 670 0 0 {name=l86 lab=vbn}
C {lab_pin.sym} -340 700 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1600 700 0 0 {name=l88 lab=phir1}
C {lab_pin.sym} 1640 700 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1420 700 0 0 {name=l90 lab=phir1_b}
C {lab_pin.sym} 1380 700 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1120 700 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 600 670 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 300 700 0 0 {name=l94 lab=vbn}
C {lab_pin.sym} 340 670 0 0 {name=l95 lab=vbn}
C {lab_pin.sym} 340 700 0 0 {name=l96 lab=vss}
