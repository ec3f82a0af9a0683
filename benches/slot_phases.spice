* Slot phases for block benches

* Needs the parameters tc (the clock period) and t_run (frame clock 0). Every phase is high until t_run.
* Then phir1 is high from clock 0.5 to 4 of each slot, phir2 from 0 to 8 and phii from 2.5 to 7.5.
vphir1 phir1_drv 0 pulse({vdd} 0 {t_run+4*tc-1n} 2n 2n {20.5*tc-2n} {24*tc})
vphir1b phir1b_drv 0 pulse(0 {vdd} {t_run+4*tc-1n} 2n 2n {20.5*tc-2n} {24*tc})
vphir2 phir2_drv 0 pulse({vdd} 0 {t_run+8*tc-1n} 2n 2n {16*tc-2n} {24*tc})
vphir2b phir2b_drv 0 pulse(0 {vdd} {t_run+8*tc-1n} 2n 2n {16*tc-2n} {24*tc})
vphii phii_drv 0 pulse({vdd} 0 {t_run+7.5*tc-1n} 2n 2n {19*tc-2n} {24*tc})
vphiib phiib_drv 0 pulse(0 {vdd} {t_run+7.5*tc-1n} 2n 2n {19*tc-2n} {24*tc})
rphir1 phir1_drv phir1 200
rphir1b phir1b_drv phir1_b 200
rphir2 phir2_drv phir2 200
rphir2b phir2b_drv phir2_b 200
rphii phii_drv phii 200
rphiib phiib_drv phii_b 200

* CMFB clock: every clock while in reset, then the running sequence. Bank b (cm1) shares at 2 to 2.5,
* 3 to 4 and 5 to 24.5, bank a (cm2) at 0.5 to 2, 2.5 to 3 and 4 to 24 of each slot. Each source
* repeats the slot from clock 0.5 on.
vcm1 cm1_drv 0 pwl(0 0 {2*tc-1n} 0 {2*tc+1n} {vdd} {2.5*tc-1n} {vdd} {2.5*tc+1n} 0 {4*tc-1n} 0
+ {4*tc+1n} {vdd} {4.5*tc-1n} {vdd} {4.5*tc+1n} 0 {6*tc-1n} 0 {6*tc+1n} {vdd} {6.5*tc-1n} {vdd}
+ {6.5*tc+1n} 0 {8*tc-1n} 0 {8*tc+1n} {vdd} {8.5*tc-1n} {vdd} {8.5*tc+1n} 0 {10*tc-1n} 0
+ {10*tc+1n} {vdd} {10.5*tc-1n} {vdd} {10.5*tc+1n} 0 {12*tc-1n} 0 {12*tc+1n} {vdd}
+ {12.5*tc-1n} {vdd} {12.5*tc+1n} 0 {14*tc-1n} 0 {14*tc+1n} {vdd} {14.5*tc-1n} {vdd}
+ {14.5*tc+1n} 0 {t_run+0*tc-1n} 0 {t_run+0*tc+1n} {vdd} {t_run+0.5*tc-1n} {vdd}
+ {t_run+0.5*tc+1n} 0 {t_run+2*tc-1n} 0 {t_run+2*tc+1n} {vdd} {t_run+2.5*tc-1n} {vdd}
+ {t_run+2.5*tc+1n} 0 {t_run+3*tc-1n} 0 {t_run+3*tc+1n} {vdd} {t_run+4*tc-1n} {vdd}
+ {t_run+4*tc+1n} 0 {t_run+5*tc-1n} 0 {t_run+5*tc+1n} {vdd} {t_run+24.5*tc-1n} {vdd}) r={t_run+0.5*tc-1n}
vcm1b cm1b_drv 0 pwl(0 {vdd} {2*tc-1n} {vdd} {2*tc+1n} 0 {2.5*tc-1n} 0 {2.5*tc+1n} {vdd}
+ {4*tc-1n} {vdd} {4*tc+1n} 0 {4.5*tc-1n} 0 {4.5*tc+1n} {vdd} {6*tc-1n} {vdd} {6*tc+1n} 0
+ {6.5*tc-1n} 0 {6.5*tc+1n} {vdd} {8*tc-1n} {vdd} {8*tc+1n} 0 {8.5*tc-1n} 0 {8.5*tc+1n} {vdd}
+ {10*tc-1n} {vdd} {10*tc+1n} 0 {10.5*tc-1n} 0 {10.5*tc+1n} {vdd} {12*tc-1n} {vdd} {12*tc+1n} 0
+ {12.5*tc-1n} 0 {12.5*tc+1n} {vdd} {14*tc-1n} {vdd} {14*tc+1n} 0 {14.5*tc-1n} 0
+ {14.5*tc+1n} {vdd} {t_run+0*tc-1n} {vdd} {t_run+0*tc+1n} 0 {t_run+0.5*tc-1n} 0
+ {t_run+0.5*tc+1n} {vdd} {t_run+2*tc-1n} {vdd} {t_run+2*tc+1n} 0 {t_run+2.5*tc-1n} 0
+ {t_run+2.5*tc+1n} {vdd} {t_run+3*tc-1n} {vdd} {t_run+3*tc+1n} 0 {t_run+4*tc-1n} 0
+ {t_run+4*tc+1n} {vdd} {t_run+5*tc-1n} {vdd} {t_run+5*tc+1n} 0 {t_run+24.5*tc-1n} 0) r={t_run+0.5*tc-1n}
vcm2 cm2_drv 0 pwl(0 0 {1*tc-1n} 0 {1*tc+1n} {vdd} {1.5*tc-1n} {vdd} {1.5*tc+1n} 0 {3*tc-1n} 0
+ {3*tc+1n} {vdd} {3.5*tc-1n} {vdd} {3.5*tc+1n} 0 {5*tc-1n} 0 {5*tc+1n} {vdd} {5.5*tc-1n} {vdd}
+ {5.5*tc+1n} 0 {7*tc-1n} 0 {7*tc+1n} {vdd} {7.5*tc-1n} {vdd} {7.5*tc+1n} 0 {9*tc-1n} 0
+ {9*tc+1n} {vdd} {9.5*tc-1n} {vdd} {9.5*tc+1n} 0 {11*tc-1n} 0 {11*tc+1n} {vdd}
+ {11.5*tc-1n} {vdd} {11.5*tc+1n} 0 {13*tc-1n} 0 {13*tc+1n} {vdd} {13.5*tc-1n} {vdd}
+ {13.5*tc+1n} 0 {15*tc-1n} 0 {15*tc+1n} {vdd} {15.5*tc-1n} {vdd} {15.5*tc+1n} 0
+ {t_run+0.5*tc-1n} 0 {t_run+0.5*tc+1n} {vdd} {t_run+2*tc-1n} {vdd} {t_run+2*tc+1n} 0
+ {t_run+2.5*tc-1n} 0 {t_run+2.5*tc+1n} {vdd} {t_run+3*tc-1n} {vdd} {t_run+3*tc+1n} 0
+ {t_run+4*tc-1n} 0 {t_run+4*tc+1n} {vdd} {t_run+24*tc-1n} {vdd} {t_run+24*tc+1n} 0
+ {t_run+24.5*tc-1n} 0) r={t_run+0.5*tc-1n}
vcm2b cm2b_drv 0 pwl(0 {vdd} {1*tc-1n} {vdd} {1*tc+1n} 0 {1.5*tc-1n} 0 {1.5*tc+1n} {vdd}
+ {3*tc-1n} {vdd} {3*tc+1n} 0 {3.5*tc-1n} 0 {3.5*tc+1n} {vdd} {5*tc-1n} {vdd} {5*tc+1n} 0
+ {5.5*tc-1n} 0 {5.5*tc+1n} {vdd} {7*tc-1n} {vdd} {7*tc+1n} 0 {7.5*tc-1n} 0 {7.5*tc+1n} {vdd}
+ {9*tc-1n} {vdd} {9*tc+1n} 0 {9.5*tc-1n} 0 {9.5*tc+1n} {vdd} {11*tc-1n} {vdd} {11*tc+1n} 0
+ {11.5*tc-1n} 0 {11.5*tc+1n} {vdd} {13*tc-1n} {vdd} {13*tc+1n} 0 {13.5*tc-1n} 0
+ {13.5*tc+1n} {vdd} {15*tc-1n} {vdd} {15*tc+1n} 0 {15.5*tc-1n} 0 {15.5*tc+1n} {vdd}
+ {t_run+0.5*tc-1n} {vdd} {t_run+0.5*tc+1n} 0 {t_run+2*tc-1n} 0 {t_run+2*tc+1n} {vdd}
+ {t_run+2.5*tc-1n} {vdd} {t_run+2.5*tc+1n} 0 {t_run+3*tc-1n} 0 {t_run+3*tc+1n} {vdd}
+ {t_run+4*tc-1n} {vdd} {t_run+4*tc+1n} 0 {t_run+24*tc-1n} 0 {t_run+24*tc+1n} {vdd}
+ {t_run+24.5*tc-1n} {vdd}) r={t_run+0.5*tc-1n}
rcm1 cm1_drv cm1 200
rcm1b cm1b_drv cm1_b 200
rcm2 cm2_drv cm2 200
rcm2b cm2b_drv cm2_b 200
