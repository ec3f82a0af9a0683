v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switched-capacitor notch} -400 -560 0 0 0.5 0.5 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 200 0 0 {name=p6 lab=ib}
C {ipin.sym} -400 240 0 0 {name=p7 lab=sp}
C {ipin.sym} -400 280 0 0 {name=p8 lab=sp_b}
C {ipin.sym} -400 320 0 0 {name=p9 lab=sm}
C {ipin.sym} -400 360 0 0 {name=p10 lab=sm_b}
C {ipin.sym} -400 400 0 0 {name=p11 lab=xp}
C {ipin.sym} -400 440 0 0 {name=p12 lab=xp_b}
C {ipin.sym} -400 480 0 0 {name=p13 lab=xm}
C {ipin.sym} -400 520 0 0 {name=p14 lab=xm_b}
C {ipin.sym} -400 560 0 0 {name=p15 lab=sela}
C {ipin.sym} -400 600 0 0 {name=p16 lab=sela_b}
C {ipin.sym} -400 640 0 0 {name=p17 lab=selb}
C {ipin.sym} -400 680 0 0 {name=p18 lab=selb_b}
C {ipin.sym} -400 720 0 0 {name=p19 lab=topa}
C {ipin.sym} -400 760 0 0 {name=p20 lab=topb}
C {ipin.sym} -400 800 0 0 {name=p21 lab=clra}
C {ipin.sym} -400 840 0 0 {name=p22 lab=clrb}
C {iopin.sym} -400 880 0 0 {name=p23 lab=vdd}
C {iopin.sym} -400 920 0 0 {name=p24 lab=vss}
C {iopin.sym} -400 960 0 0 {name=p25 lab=amp_outp}
C {iopin.sym} -400 1000 0 0 {name=p26 lab=amp_outn}
C {iopin.sym} -400 1040 0 0 {name=p27 lab=sump}
C {iopin.sym} -400 1080 0 0 {name=p28 lab=sumn}
T {The sequencer drives every switch. The idle feedback capacitor joins the summing node (topa or topb)} 0 -230 0 0 0.2 0.2 {}
T {during the sample before an update, so it stores the amplifier offset. The held capacitor leaves the} 0 -200 0 0 0.2 0.2 {}
T {loop at clock 2, the idle one takes the output at 2.5, and the sample pair transfers from 3 (xp or xm).} 0 -170 0 0 0.2 0.2 {}
T {A retired top plate stays cleared to vcm (clra or clrb) until its next turn, so the output carries} 0 -140 0 0 0.2 0.2 {}
T {the offset once, not twice.} 0 -110 0 0 0.2 0.2 {}
T {0.5 pF each: four per side keep the input load at 2 pF} 0 2860 0 0 0.2 0.2 {}
T {Input and bottom-plate gates 0.5u/1u: settle 0.5 pF well within a clock at ss} 0 2890 0 0 0.2 0.2 {}
T {Top plates and summing nodes use NMOS switches only, because PMOS junctions leak into held} 0 2920 0 0 0.2 0.2 {}
T {charge at 90 C. L = 0.3u keeps them near 16 kohm (1u) and 8 kohm (2u) at ss.} 0 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3250 0 0 {name=CP1P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3220 0 0 {name=l337 lab=p1_top_p}
C {lab_pin.sym} 0 3280 0 0 {name=l338 lab=p1_bot_p}
C {nmos_lv.sym} 500 3250 0 0 {name=MSP1PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3220 0 0 {name=l339 lab=p1_bot_p}
C {lab_pin.sym} 480 3250 0 0 {name=l340 lab=sp}
C {lab_pin.sym} 520 3280 0 0 {name=l341 lab=inp}
C {lab_pin.sym} 520 3250 0 0 {name=l342 lab=vss}
C {pmos_lv.sym} 700 3250 0 0 {name=MSP1PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3220 0 0 {name=l343 lab=inp}
C {lab_pin.sym} 680 3250 0 0 {name=l344 lab=sp_b}
C {lab_pin.sym} 720 3280 0 0 {name=l345 lab=p1_bot_p}
C {lab_pin.sym} 720 3250 0 0 {name=l346 lab=vdd}
C {nmos_lv.sym} 1000 3250 0 0 {name=MSP1PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3220 0 0 {name=l347 lab=p1_top_p}
C {lab_pin.sym} 980 3250 0 0 {name=l348 lab=sp}
C {lab_pin.sym} 1020 3280 0 0 {name=l349 lab=vcm}
C {lab_pin.sym} 1020 3250 0 0 {name=l350 lab=vss}
C {nmos_lv.sym} 1500 3250 0 0 {name=MSP1PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3220 0 0 {name=l351 lab=p1_top_p}
C {lab_pin.sym} 1480 3250 0 0 {name=l352 lab=xp}
C {lab_pin.sym} 1520 3280 0 0 {name=l353 lab=sump}
C {lab_pin.sym} 1520 3250 0 0 {name=l354 lab=vss}
C {nmos_lv.sym} 2000 3250 0 0 {name=MSP1PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3220 0 0 {name=l355 lab=p1_bot_p}
C {lab_pin.sym} 1980 3250 0 0 {name=l356 lab=xp}
C {lab_pin.sym} 2020 3280 0 0 {name=l357 lab=vcm}
C {lab_pin.sym} 2020 3250 0 0 {name=l358 lab=vss}
C {pmos_lv.sym} 2200 3250 0 0 {name=MSP1PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3220 0 0 {name=l359 lab=vcm}
C {lab_pin.sym} 2180 3250 0 0 {name=l360 lab=xp_b}
C {lab_pin.sym} 2220 3280 0 0 {name=l361 lab=p1_bot_p}
C {lab_pin.sym} 2220 3250 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3500 0 0 {name=CP2P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3470 0 0 {name=l363 lab=p2_top_p}
C {lab_pin.sym} 0 3530 0 0 {name=l364 lab=p2_bot_p}
C {nmos_lv.sym} 500 3500 0 0 {name=MSP2PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3470 0 0 {name=l365 lab=p2_bot_p}
C {lab_pin.sym} 480 3500 0 0 {name=l366 lab=sp}
C {lab_pin.sym} 520 3530 0 0 {name=l367 lab=inp}
C {lab_pin.sym} 520 3500 0 0 {name=l368 lab=vss}
C {pmos_lv.sym} 700 3500 0 0 {name=MSP2PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3470 0 0 {name=l369 lab=inp}
C {lab_pin.sym} 680 3500 0 0 {name=l370 lab=sp_b}
C {lab_pin.sym} 720 3530 0 0 {name=l371 lab=p2_bot_p}
C {lab_pin.sym} 720 3500 0 0 {name=l372 lab=vdd}
C {nmos_lv.sym} 1000 3500 0 0 {name=MSP2PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3470 0 0 {name=l373 lab=p2_top_p}
C {lab_pin.sym} 980 3500 0 0 {name=l374 lab=sp}
C {lab_pin.sym} 1020 3530 0 0 {name=l375 lab=vcm}
C {lab_pin.sym} 1020 3500 0 0 {name=l376 lab=vss}
C {nmos_lv.sym} 1500 3500 0 0 {name=MSP2PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3470 0 0 {name=l377 lab=p2_top_p}
C {lab_pin.sym} 1480 3500 0 0 {name=l378 lab=xm}
C {lab_pin.sym} 1520 3530 0 0 {name=l379 lab=sump}
C {lab_pin.sym} 1520 3500 0 0 {name=l380 lab=vss}
C {nmos_lv.sym} 2000 3500 0 0 {name=MSP2PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3470 0 0 {name=l381 lab=p2_bot_p}
C {lab_pin.sym} 1980 3500 0 0 {name=l382 lab=xm}
C {lab_pin.sym} 2020 3530 0 0 {name=l383 lab=vcm}
C {lab_pin.sym} 2020 3500 0 0 {name=l384 lab=vss}
C {pmos_lv.sym} 2200 3500 0 0 {name=MSP2PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3470 0 0 {name=l385 lab=vcm}
C {lab_pin.sym} 2180 3500 0 0 {name=l386 lab=xm_b}
C {lab_pin.sym} 2220 3530 0 0 {name=l387 lab=p2_bot_p}
C {lab_pin.sym} 2220 3500 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3750 0 0 {name=CM1P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3720 0 0 {name=l389 lab=m1_top_p}
C {lab_pin.sym} 0 3780 0 0 {name=l390 lab=m1_bot_p}
C {nmos_lv.sym} 500 3750 0 0 {name=MSM1PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3720 0 0 {name=l391 lab=m1_bot_p}
C {lab_pin.sym} 480 3750 0 0 {name=l392 lab=sm}
C {lab_pin.sym} 520 3780 0 0 {name=l393 lab=inn}
C {lab_pin.sym} 520 3750 0 0 {name=l394 lab=vss}
C {pmos_lv.sym} 700 3750 0 0 {name=MSM1PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3720 0 0 {name=l395 lab=inn}
C {lab_pin.sym} 680 3750 0 0 {name=l396 lab=sm_b}
C {lab_pin.sym} 720 3780 0 0 {name=l397 lab=m1_bot_p}
C {lab_pin.sym} 720 3750 0 0 {name=l398 lab=vdd}
C {nmos_lv.sym} 1000 3750 0 0 {name=MSM1PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3720 0 0 {name=l399 lab=m1_top_p}
C {lab_pin.sym} 980 3750 0 0 {name=l400 lab=sm}
C {lab_pin.sym} 1020 3780 0 0 {name=l401 lab=vcm}
C {lab_pin.sym} 1020 3750 0 0 {name=l402 lab=vss}
C {nmos_lv.sym} 1500 3750 0 0 {name=MSM1PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3720 0 0 {name=l403 lab=m1_top_p}
C {lab_pin.sym} 1480 3750 0 0 {name=l404 lab=xm}
C {lab_pin.sym} 1520 3780 0 0 {name=l405 lab=sump}
C {lab_pin.sym} 1520 3750 0 0 {name=l406 lab=vss}
C {nmos_lv.sym} 2000 3750 0 0 {name=MSM1PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3720 0 0 {name=l407 lab=m1_bot_p}
C {lab_pin.sym} 1980 3750 0 0 {name=l408 lab=xm}
C {lab_pin.sym} 2020 3780 0 0 {name=l409 lab=vcm}
C {lab_pin.sym} 2020 3750 0 0 {name=l410 lab=vss}
C {pmos_lv.sym} 2200 3750 0 0 {name=MSM1PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3720 0 0 {name=l411 lab=vcm}
C {lab_pin.sym} 2180 3750 0 0 {name=l412 lab=xm_b}
C {lab_pin.sym} 2220 3780 0 0 {name=l413 lab=m1_bot_p}
C {lab_pin.sym} 2220 3750 0 0 {name=l414 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 4000 0 0 {name=CM2P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 3970 0 0 {name=l415 lab=m2_top_p}
C {lab_pin.sym} 0 4030 0 0 {name=l416 lab=m2_bot_p}
C {nmos_lv.sym} 500 4000 0 0 {name=MSM2PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3970 0 0 {name=l417 lab=m2_bot_p}
C {lab_pin.sym} 480 4000 0 0 {name=l418 lab=sm}
C {lab_pin.sym} 520 4030 0 0 {name=l419 lab=inn}
C {lab_pin.sym} 520 4000 0 0 {name=l420 lab=vss}
C {pmos_lv.sym} 700 4000 0 0 {name=MSM2PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 3970 0 0 {name=l421 lab=inn}
C {lab_pin.sym} 680 4000 0 0 {name=l422 lab=sm_b}
C {lab_pin.sym} 720 4030 0 0 {name=l423 lab=m2_bot_p}
C {lab_pin.sym} 720 4000 0 0 {name=l424 lab=vdd}
C {nmos_lv.sym} 1000 4000 0 0 {name=MSM2PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=l425 lab=m2_top_p}
C {lab_pin.sym} 980 4000 0 0 {name=l426 lab=sm}
C {lab_pin.sym} 1020 4030 0 0 {name=l427 lab=vcm}
C {lab_pin.sym} 1020 4000 0 0 {name=l428 lab=vss}
C {nmos_lv.sym} 1500 4000 0 0 {name=MSM2PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3970 0 0 {name=l429 lab=m2_top_p}
C {lab_pin.sym} 1480 4000 0 0 {name=l430 lab=xp}
C {lab_pin.sym} 1520 4030 0 0 {name=l431 lab=sump}
C {lab_pin.sym} 1520 4000 0 0 {name=l432 lab=vss}
C {nmos_lv.sym} 2000 4000 0 0 {name=MSM2PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3970 0 0 {name=l433 lab=m2_bot_p}
C {lab_pin.sym} 1980 4000 0 0 {name=l434 lab=xp}
C {lab_pin.sym} 2020 4030 0 0 {name=l435 lab=vcm}
C {lab_pin.sym} 2020 4000 0 0 {name=l436 lab=vss}
C {pmos_lv.sym} 2200 4000 0 0 {name=MSM2PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3970 0 0 {name=l437 lab=vcm}
C {lab_pin.sym} 2180 4000 0 0 {name=l438 lab=xp_b}
C {lab_pin.sym} 2220 4030 0 0 {name=l439 lab=m2_bot_p}
C {lab_pin.sym} 2220 4000 0 0 {name=l440 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 4250 0 0 {name=CP1N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4220 0 0 {name=l441 lab=p1_top_n}
C {lab_pin.sym} 0 4280 0 0 {name=l442 lab=p1_bot_n}
C {nmos_lv.sym} 500 4250 0 0 {name=MSP1NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4220 0 0 {name=l443 lab=p1_bot_n}
C {lab_pin.sym} 480 4250 0 0 {name=l444 lab=sp}
C {lab_pin.sym} 520 4280 0 0 {name=l445 lab=inn}
C {lab_pin.sym} 520 4250 0 0 {name=l446 lab=vss}
C {pmos_lv.sym} 700 4250 0 0 {name=MSP1NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4220 0 0 {name=l447 lab=inn}
C {lab_pin.sym} 680 4250 0 0 {name=l448 lab=sp_b}
C {lab_pin.sym} 720 4280 0 0 {name=l449 lab=p1_bot_n}
C {lab_pin.sym} 720 4250 0 0 {name=l450 lab=vdd}
C {nmos_lv.sym} 1000 4250 0 0 {name=MSP1NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4220 0 0 {name=l451 lab=p1_top_n}
C {lab_pin.sym} 980 4250 0 0 {name=l452 lab=sp}
C {lab_pin.sym} 1020 4280 0 0 {name=l453 lab=vcm}
C {lab_pin.sym} 1020 4250 0 0 {name=l454 lab=vss}
C {nmos_lv.sym} 1500 4250 0 0 {name=MSP1NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4220 0 0 {name=l455 lab=p1_top_n}
C {lab_pin.sym} 1480 4250 0 0 {name=l456 lab=xp}
C {lab_pin.sym} 1520 4280 0 0 {name=l457 lab=sumn}
C {lab_pin.sym} 1520 4250 0 0 {name=l458 lab=vss}
C {nmos_lv.sym} 2000 4250 0 0 {name=MSP1NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4220 0 0 {name=l459 lab=p1_bot_n}
C {lab_pin.sym} 1980 4250 0 0 {name=l460 lab=xp}
C {lab_pin.sym} 2020 4280 0 0 {name=l461 lab=vcm}
C {lab_pin.sym} 2020 4250 0 0 {name=l462 lab=vss}
C {pmos_lv.sym} 2200 4250 0 0 {name=MSP1NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 4220 0 0 {name=l463 lab=vcm}
C {lab_pin.sym} 2180 4250 0 0 {name=l464 lab=xp_b}
C {lab_pin.sym} 2220 4280 0 0 {name=l465 lab=p1_bot_n}
C {lab_pin.sym} 2220 4250 0 0 {name=l466 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 4500 0 0 {name=CP2N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4470 0 0 {name=l467 lab=p2_top_n}
C {lab_pin.sym} 0 4530 0 0 {name=l468 lab=p2_bot_n}
C {nmos_lv.sym} 500 4500 0 0 {name=MSP2NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4470 0 0 {name=l469 lab=p2_bot_n}
C {lab_pin.sym} 480 4500 0 0 {name=l470 lab=sp}
C {lab_pin.sym} 520 4530 0 0 {name=l471 lab=inn}
C {lab_pin.sym} 520 4500 0 0 {name=l472 lab=vss}
C {pmos_lv.sym} 700 4500 0 0 {name=MSP2NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4470 0 0 {name=l473 lab=inn}
C {lab_pin.sym} 680 4500 0 0 {name=l474 lab=sp_b}
C {lab_pin.sym} 720 4530 0 0 {name=l475 lab=p2_bot_n}
C {lab_pin.sym} 720 4500 0 0 {name=l476 lab=vdd}
C {nmos_lv.sym} 1000 4500 0 0 {name=MSP2NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4470 0 0 {name=l477 lab=p2_top_n}
C {lab_pin.sym} 980 4500 0 0 {name=l478 lab=sp}
C {lab_pin.sym} 1020 4530 0 0 {name=l479 lab=vcm}
C {lab_pin.sym} 1020 4500 0 0 {name=l480 lab=vss}
C {nmos_lv.sym} 1500 4500 0 0 {name=MSP2NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4470 0 0 {name=l481 lab=p2_top_n}
C {lab_pin.sym} 1480 4500 0 0 {name=l482 lab=xm}
C {lab_pin.sym} 1520 4530 0 0 {name=l483 lab=sumn}
C {lab_pin.sym} 1520 4500 0 0 {name=l484 lab=vss}
C {nmos_lv.sym} 2000 4500 0 0 {name=MSP2NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4470 0 0 {name=l485 lab=p2_bot_n}
C {lab_pin.sym} 1980 4500 0 0 {name=l486 lab=xm}
C {lab_pin.sym} 2020 4530 0 0 {name=l487 lab=vcm}
C {lab_pin.sym} 2020 4500 0 0 {name=l488 lab=vss}
C {pmos_lv.sym} 2200 4500 0 0 {name=MSP2NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 4470 0 0 {name=l489 lab=vcm}
C {lab_pin.sym} 2180 4500 0 0 {name=l490 lab=xm_b}
C {lab_pin.sym} 2220 4530 0 0 {name=l491 lab=p2_bot_n}
C {lab_pin.sym} 2220 4500 0 0 {name=l492 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 4750 0 0 {name=CM1N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4720 0 0 {name=l493 lab=m1_top_n}
C {lab_pin.sym} 0 4780 0 0 {name=l494 lab=m1_bot_n}
C {nmos_lv.sym} 500 4750 0 0 {name=MSM1NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4720 0 0 {name=l495 lab=m1_bot_n}
C {lab_pin.sym} 480 4750 0 0 {name=l496 lab=sm}
C {lab_pin.sym} 520 4780 0 0 {name=l497 lab=inp}
C {lab_pin.sym} 520 4750 0 0 {name=l498 lab=vss}
C {pmos_lv.sym} 700 4750 0 0 {name=MSM1NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4720 0 0 {name=l499 lab=inp}
C {lab_pin.sym} 680 4750 0 0 {name=l500 lab=sm_b}
C {lab_pin.sym} 720 4780 0 0 {name=l501 lab=m1_bot_n}
C {lab_pin.sym} 720 4750 0 0 {name=l502 lab=vdd}
C {nmos_lv.sym} 1000 4750 0 0 {name=MSM1NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4720 0 0 {name=l503 lab=m1_top_n}
C {lab_pin.sym} 980 4750 0 0 {name=l504 lab=sm}
C {lab_pin.sym} 1020 4780 0 0 {name=l505 lab=vcm}
C {lab_pin.sym} 1020 4750 0 0 {name=l506 lab=vss}
C {nmos_lv.sym} 1500 4750 0 0 {name=MSM1NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4720 0 0 {name=l507 lab=m1_top_n}
C {lab_pin.sym} 1480 4750 0 0 {name=l508 lab=xm}
C {lab_pin.sym} 1520 4780 0 0 {name=l509 lab=sumn}
C {lab_pin.sym} 1520 4750 0 0 {name=l510 lab=vss}
C {nmos_lv.sym} 2000 4750 0 0 {name=MSM1NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4720 0 0 {name=l511 lab=m1_bot_n}
C {lab_pin.sym} 1980 4750 0 0 {name=l512 lab=xm}
C {lab_pin.sym} 2020 4780 0 0 {name=l513 lab=vcm}
C {lab_pin.sym} 2020 4750 0 0 {name=l514 lab=vss}
C {pmos_lv.sym} 2200 4750 0 0 {name=MSM1NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 4720 0 0 {name=l515 lab=vcm}
C {lab_pin.sym} 2180 4750 0 0 {name=l516 lab=xm_b}
C {lab_pin.sym} 2220 4780 0 0 {name=l517 lab=m1_bot_n}
C {lab_pin.sym} 2220 4750 0 0 {name=l518 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 5000 0 0 {name=CM2N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 4970 0 0 {name=l519 lab=m2_top_n}
C {lab_pin.sym} 0 5030 0 0 {name=l520 lab=m2_bot_n}
C {nmos_lv.sym} 500 5000 0 0 {name=MSM2NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 4970 0 0 {name=l521 lab=m2_bot_n}
C {lab_pin.sym} 480 5000 0 0 {name=l522 lab=sm}
C {lab_pin.sym} 520 5030 0 0 {name=l523 lab=inp}
C {lab_pin.sym} 520 5000 0 0 {name=l524 lab=vss}
C {pmos_lv.sym} 700 5000 0 0 {name=MSM2NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 4970 0 0 {name=l525 lab=inp}
C {lab_pin.sym} 680 5000 0 0 {name=l526 lab=sm_b}
C {lab_pin.sym} 720 5030 0 0 {name=l527 lab=m2_bot_n}
C {lab_pin.sym} 720 5000 0 0 {name=l528 lab=vdd}
C {nmos_lv.sym} 1000 5000 0 0 {name=MSM2NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 4970 0 0 {name=l529 lab=m2_top_n}
C {lab_pin.sym} 980 5000 0 0 {name=l530 lab=sm}
C {lab_pin.sym} 1020 5030 0 0 {name=l531 lab=vcm}
C {lab_pin.sym} 1020 5000 0 0 {name=l532 lab=vss}
C {nmos_lv.sym} 1500 5000 0 0 {name=MSM2NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 4970 0 0 {name=l533 lab=m2_top_n}
C {lab_pin.sym} 1480 5000 0 0 {name=l534 lab=xp}
C {lab_pin.sym} 1520 5030 0 0 {name=l535 lab=sumn}
C {lab_pin.sym} 1520 5000 0 0 {name=l536 lab=vss}
C {nmos_lv.sym} 2000 5000 0 0 {name=MSM2NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 4970 0 0 {name=l537 lab=m2_bot_n}
C {lab_pin.sym} 1980 5000 0 0 {name=l538 lab=xp}
C {lab_pin.sym} 2020 5030 0 0 {name=l539 lab=vcm}
C {lab_pin.sym} 2020 5000 0 0 {name=l540 lab=vss}
C {pmos_lv.sym} 2200 5000 0 0 {name=MSM2NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 4970 0 0 {name=l541 lab=vcm}
C {lab_pin.sym} 2180 5000 0 0 {name=l542 lab=xp_b}
C {lab_pin.sym} 2220 5030 0 0 {name=l543 lab=m2_bot_n}
C {lab_pin.sym} 2220 5000 0 0 {name=l544 lab=vdd}
T {Feedback 2 x 0.5 pF units, so Cs/Cf = 1/2 from matched units} 0 5290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 5500 0 0 {name=CFAP model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 5470 0 0 {name=l545 lab=fa_top_p}
C {lab_pin.sym} 0 5530 0 0 {name=l546 lab=fa_bot_p}
C {nmos_lv.sym} 500 5500 0 0 {name=MSFAPSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5470 0 0 {name=l547 lab=fa_top_p}
C {lab_pin.sym} 480 5500 0 0 {name=l548 lab=topa}
C {lab_pin.sym} 520 5530 0 0 {name=l549 lab=sump}
C {lab_pin.sym} 520 5500 0 0 {name=l550 lab=vss}
C {nmos_lv.sym} 1000 5500 0 0 {name=MSFAPON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5470 0 0 {name=l551 lab=fa_bot_p}
C {lab_pin.sym} 980 5500 0 0 {name=l552 lab=sela}
C {lab_pin.sym} 1020 5530 0 0 {name=l553 lab=outp}
C {lab_pin.sym} 1020 5500 0 0 {name=l554 lab=vss}
C {pmos_lv.sym} 1200 5500 0 0 {name=MSFAPOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5470 0 0 {name=l555 lab=outp}
C {lab_pin.sym} 1180 5500 0 0 {name=l556 lab=sela_b}
C {lab_pin.sym} 1220 5530 0 0 {name=l557 lab=fa_bot_p}
C {lab_pin.sym} 1220 5500 0 0 {name=l558 lab=vdd}
C {nmos_lv.sym} 1500 5500 0 0 {name=MSFAPTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5470 0 0 {name=l559 lab=fa_top_p}
C {lab_pin.sym} 1480 5500 0 0 {name=l560 lab=clra}
C {lab_pin.sym} 1520 5530 0 0 {name=l561 lab=vcm}
C {lab_pin.sym} 1520 5500 0 0 {name=l562 lab=vss}
C {nmos_lv.sym} 2000 5500 0 0 {name=MSFAPBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5470 0 0 {name=l563 lab=fa_bot_p}
C {lab_pin.sym} 1980 5500 0 0 {name=l564 lab=selb}
C {lab_pin.sym} 2020 5530 0 0 {name=l565 lab=vcm}
C {lab_pin.sym} 2020 5500 0 0 {name=l566 lab=vss}
C {pmos_lv.sym} 2200 5500 0 0 {name=MSFAPBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 5470 0 0 {name=l567 lab=vcm}
C {lab_pin.sym} 2180 5500 0 0 {name=l568 lab=selb_b}
C {lab_pin.sym} 2220 5530 0 0 {name=l569 lab=fa_bot_p}
C {lab_pin.sym} 2220 5500 0 0 {name=l570 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 5750 0 0 {name=CFBP model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 5720 0 0 {name=l571 lab=fb_top_p}
C {lab_pin.sym} 0 5780 0 0 {name=l572 lab=fb_bot_p}
C {nmos_lv.sym} 500 5750 0 0 {name=MSFBPSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5720 0 0 {name=l573 lab=fb_top_p}
C {lab_pin.sym} 480 5750 0 0 {name=l574 lab=topb}
C {lab_pin.sym} 520 5780 0 0 {name=l575 lab=sump}
C {lab_pin.sym} 520 5750 0 0 {name=l576 lab=vss}
C {nmos_lv.sym} 1000 5750 0 0 {name=MSFBPON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5720 0 0 {name=l577 lab=fb_bot_p}
C {lab_pin.sym} 980 5750 0 0 {name=l578 lab=selb}
C {lab_pin.sym} 1020 5780 0 0 {name=l579 lab=outp}
C {lab_pin.sym} 1020 5750 0 0 {name=l580 lab=vss}
C {pmos_lv.sym} 1200 5750 0 0 {name=MSFBPOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5720 0 0 {name=l581 lab=outp}
C {lab_pin.sym} 1180 5750 0 0 {name=l582 lab=selb_b}
C {lab_pin.sym} 1220 5780 0 0 {name=l583 lab=fb_bot_p}
C {lab_pin.sym} 1220 5750 0 0 {name=l584 lab=vdd}
C {nmos_lv.sym} 1500 5750 0 0 {name=MSFBPTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5720 0 0 {name=l585 lab=fb_top_p}
C {lab_pin.sym} 1480 5750 0 0 {name=l586 lab=clrb}
C {lab_pin.sym} 1520 5780 0 0 {name=l587 lab=vcm}
C {lab_pin.sym} 1520 5750 0 0 {name=l588 lab=vss}
C {nmos_lv.sym} 2000 5750 0 0 {name=MSFBPBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5720 0 0 {name=l589 lab=fb_bot_p}
C {lab_pin.sym} 1980 5750 0 0 {name=l590 lab=sela}
C {lab_pin.sym} 2020 5780 0 0 {name=l591 lab=vcm}
C {lab_pin.sym} 2020 5750 0 0 {name=l592 lab=vss}
C {pmos_lv.sym} 2200 5750 0 0 {name=MSFBPBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 5720 0 0 {name=l593 lab=vcm}
C {lab_pin.sym} 2180 5750 0 0 {name=l594 lab=sela_b}
C {lab_pin.sym} 2220 5780 0 0 {name=l595 lab=fb_bot_p}
C {lab_pin.sym} 2220 5750 0 0 {name=l596 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 6000 0 0 {name=CFAN model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 5970 0 0 {name=l597 lab=fa_top_n}
C {lab_pin.sym} 0 6030 0 0 {name=l598 lab=fa_bot_n}
C {nmos_lv.sym} 500 6000 0 0 {name=MSFANSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 5970 0 0 {name=l599 lab=fa_top_n}
C {lab_pin.sym} 480 6000 0 0 {name=l600 lab=topa}
C {lab_pin.sym} 520 6030 0 0 {name=l601 lab=sumn}
C {lab_pin.sym} 520 6000 0 0 {name=l602 lab=vss}
C {nmos_lv.sym} 1000 6000 0 0 {name=MSFANON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 5970 0 0 {name=l603 lab=fa_bot_n}
C {lab_pin.sym} 980 6000 0 0 {name=l604 lab=sela}
C {lab_pin.sym} 1020 6030 0 0 {name=l605 lab=outn}
C {lab_pin.sym} 1020 6000 0 0 {name=l606 lab=vss}
C {pmos_lv.sym} 1200 6000 0 0 {name=MSFANOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5970 0 0 {name=l607 lab=outn}
C {lab_pin.sym} 1180 6000 0 0 {name=l608 lab=sela_b}
C {lab_pin.sym} 1220 6030 0 0 {name=l609 lab=fa_bot_n}
C {lab_pin.sym} 1220 6000 0 0 {name=l610 lab=vdd}
C {nmos_lv.sym} 1500 6000 0 0 {name=MSFANTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 5970 0 0 {name=l611 lab=fa_top_n}
C {lab_pin.sym} 1480 6000 0 0 {name=l612 lab=clra}
C {lab_pin.sym} 1520 6030 0 0 {name=l613 lab=vcm}
C {lab_pin.sym} 1520 6000 0 0 {name=l614 lab=vss}
C {nmos_lv.sym} 2000 6000 0 0 {name=MSFANBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 5970 0 0 {name=l615 lab=fa_bot_n}
C {lab_pin.sym} 1980 6000 0 0 {name=l616 lab=selb}
C {lab_pin.sym} 2020 6030 0 0 {name=l617 lab=vcm}
C {lab_pin.sym} 2020 6000 0 0 {name=l618 lab=vss}
C {pmos_lv.sym} 2200 6000 0 0 {name=MSFANBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 5970 0 0 {name=l619 lab=vcm}
C {lab_pin.sym} 2180 6000 0 0 {name=l620 lab=selb_b}
C {lab_pin.sym} 2220 6030 0 0 {name=l621 lab=fa_bot_n}
C {lab_pin.sym} 2220 6000 0 0 {name=l622 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 6250 0 0 {name=CFBN model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 6220 0 0 {name=l623 lab=fb_top_n}
C {lab_pin.sym} 0 6280 0 0 {name=l624 lab=fb_bot_n}
C {nmos_lv.sym} 500 6250 0 0 {name=MSFBNSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 6220 0 0 {name=l625 lab=fb_top_n}
C {lab_pin.sym} 480 6250 0 0 {name=l626 lab=topb}
C {lab_pin.sym} 520 6280 0 0 {name=l627 lab=sumn}
C {lab_pin.sym} 520 6250 0 0 {name=l628 lab=vss}
C {nmos_lv.sym} 1000 6250 0 0 {name=MSFBNON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 6220 0 0 {name=l629 lab=fb_bot_n}
C {lab_pin.sym} 980 6250 0 0 {name=l630 lab=selb}
C {lab_pin.sym} 1020 6280 0 0 {name=l631 lab=outn}
C {lab_pin.sym} 1020 6250 0 0 {name=l632 lab=vss}
C {pmos_lv.sym} 1200 6250 0 0 {name=MSFBNOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 6220 0 0 {name=l633 lab=outn}
C {lab_pin.sym} 1180 6250 0 0 {name=l634 lab=selb_b}
C {lab_pin.sym} 1220 6280 0 0 {name=l635 lab=fb_bot_n}
C {lab_pin.sym} 1220 6250 0 0 {name=l636 lab=vdd}
C {nmos_lv.sym} 1500 6250 0 0 {name=MSFBNTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 6220 0 0 {name=l637 lab=fb_top_n}
C {lab_pin.sym} 1480 6250 0 0 {name=l638 lab=clrb}
C {lab_pin.sym} 1520 6280 0 0 {name=l639 lab=vcm}
C {lab_pin.sym} 1520 6250 0 0 {name=l640 lab=vss}
C {nmos_lv.sym} 2000 6250 0 0 {name=MSFBNBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 6220 0 0 {name=l641 lab=fb_bot_n}
C {lab_pin.sym} 1980 6250 0 0 {name=l642 lab=sela}
C {lab_pin.sym} 2020 6280 0 0 {name=l643 lab=vcm}
C {lab_pin.sym} 2020 6250 0 0 {name=l644 lab=vss}
C {pmos_lv.sym} 2200 6250 0 0 {name=MSFBNBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 6220 0 0 {name=l645 lab=vcm}
C {lab_pin.sym} 2180 6250 0 0 {name=l646 lab=sela_b}
C {lab_pin.sym} 2220 6280 0 0 {name=l647 lab=fb_bot_n}
C {lab_pin.sym} 2220 6250 0 0 {name=l648 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 6500 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 6470 0 0 {name=l649 lab=inp}
C {lab_pin.sym} 0 6530 0 0 {name=l650 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 6500 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 6470 0 0 {name=l651 lab=inn}
C {lab_pin.sym} 500 6530 0 0 {name=l652 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 6500 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 6470 0 0 {name=l653 lab=vcm}
C {lab_pin.sym} 1000 6530 0 0 {name=l654 lab=vss}
T {amp_outp and amp_outn are joined to outp and outn outside the cell, so the loop testbench can break them.} 2600 -460 0 0 0.2 0.2 {}
T {sump and sumn are brought out only for the loop testbench, which holds them at vcm for DC.} 2600 -430 0 0 0.2 0.2 {}
C {notch_amp.sym} 2800 -250 0 0 {name=Xamp}
C {lab_pin.sym} 2680 -300 0 0 {name=l655 lab=sumn}
C {lab_pin.sym} 2680 -280 0 0 {name=l656 lab=sump}
C {lab_pin.sym} 2920 -280 0 0 {name=l657 lab=amp_outp}
C {lab_pin.sym} 2920 -260 0 0 {name=l658 lab=amp_outn}
C {lab_pin.sym} 2680 -260 0 0 {name=l659 lab=outp}
C {lab_pin.sym} 2680 -240 0 0 {name=l660 lab=outn}
C {lab_pin.sym} 2680 -220 0 0 {name=l661 lab=vcm}
C {lab_pin.sym} 2680 -200 0 0 {name=l662 lab=ib}
C {lab_pin.sym} 2920 -240 0 0 {name=l663 lab=vdd}
C {lab_pin.sym} 2920 -220 0 0 {name=l664 lab=vss}
