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
T {0.5 pF each: four per side keep the input load at 2 pF} 0 260 0 0 0.2 0.2 {}
T {Input and bottom-plate gates 0.5u/1u: settle 0.5 pF well within a clock at ss} 0 290 0 0 0.2 0.2 {}
T {Top plates and summing nodes use NMOS switches only, because PMOS junctions leak into held} 0 320 0 0 0.2 0.2 {}
T {charge at 90 C. L = 0.3u keeps them near 16 kohm (1u) and 8 kohm (2u) at ss.} 0 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 650 0 0 {name=CP1P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 620 0 0 {name=l337 lab=p1_top_p}
C {lab_pin.sym} 0 680 0 0 {name=l338 lab=p1_bot_p}
C {nmos_lv.sym} 500 650 0 0 {name=MSP1PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 620 0 0 {name=l339 lab=p1_bot_p}
C {lab_pin.sym} 480 650 0 0 {name=l340 lab=sp}
C {lab_pin.sym} 520 680 0 0 {name=l341 lab=inp}
C {lab_pin.sym} 520 650 0 0 {name=l342 lab=vss}
C {pmos_lv.sym} 700 650 0 0 {name=MSP1PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 0 {name=l343 lab=inp}
C {lab_pin.sym} 680 650 0 0 {name=l344 lab=sp_b}
C {lab_pin.sym} 720 680 0 0 {name=l345 lab=p1_bot_p}
C {lab_pin.sym} 720 650 0 0 {name=l346 lab=vdd}
C {nmos_lv.sym} 1000 650 0 0 {name=MSP1PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 620 0 0 {name=l347 lab=p1_top_p}
C {lab_pin.sym} 980 650 0 0 {name=l348 lab=sp}
C {lab_pin.sym} 1020 680 0 0 {name=l349 lab=vcm}
C {lab_pin.sym} 1020 650 0 0 {name=l350 lab=vss}
C {nmos_lv.sym} 1500 650 0 0 {name=MSP1PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 620 0 0 {name=l351 lab=p1_top_p}
C {lab_pin.sym} 1480 650 0 0 {name=l352 lab=xp}
C {lab_pin.sym} 1520 680 0 0 {name=l353 lab=sump}
C {lab_pin.sym} 1520 650 0 0 {name=l354 lab=vss}
C {nmos_lv.sym} 2000 650 0 0 {name=MSP1PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 620 0 0 {name=l355 lab=p1_bot_p}
C {lab_pin.sym} 1980 650 0 0 {name=l356 lab=xp}
C {lab_pin.sym} 2020 680 0 0 {name=l357 lab=vcm}
C {lab_pin.sym} 2020 650 0 0 {name=l358 lab=vss}
C {pmos_lv.sym} 2200 650 0 0 {name=MSP1PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 620 0 0 {name=l359 lab=vcm}
C {lab_pin.sym} 2180 650 0 0 {name=l360 lab=xp_b}
C {lab_pin.sym} 2220 680 0 0 {name=l361 lab=p1_bot_p}
C {lab_pin.sym} 2220 650 0 0 {name=l362 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=CP2P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l363 lab=p2_top_p}
C {lab_pin.sym} 0 930 0 0 {name=l364 lab=p2_bot_p}
C {nmos_lv.sym} 500 900 0 0 {name=MSP2PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l365 lab=p2_bot_p}
C {lab_pin.sym} 480 900 0 0 {name=l366 lab=sp}
C {lab_pin.sym} 520 930 0 0 {name=l367 lab=inp}
C {lab_pin.sym} 520 900 0 0 {name=l368 lab=vss}
C {pmos_lv.sym} 700 900 0 0 {name=MSP2PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l369 lab=inp}
C {lab_pin.sym} 680 900 0 0 {name=l370 lab=sp_b}
C {lab_pin.sym} 720 930 0 0 {name=l371 lab=p2_bot_p}
C {lab_pin.sym} 720 900 0 0 {name=l372 lab=vdd}
C {nmos_lv.sym} 1000 900 0 0 {name=MSP2PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l373 lab=p2_top_p}
C {lab_pin.sym} 980 900 0 0 {name=l374 lab=sp}
C {lab_pin.sym} 1020 930 0 0 {name=l375 lab=vcm}
C {lab_pin.sym} 1020 900 0 0 {name=l376 lab=vss}
C {nmos_lv.sym} 1500 900 0 0 {name=MSP2PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l377 lab=p2_top_p}
C {lab_pin.sym} 1480 900 0 0 {name=l378 lab=xm}
C {lab_pin.sym} 1520 930 0 0 {name=l379 lab=sump}
C {lab_pin.sym} 1520 900 0 0 {name=l380 lab=vss}
C {nmos_lv.sym} 2000 900 0 0 {name=MSP2PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 0 {name=l381 lab=p2_bot_p}
C {lab_pin.sym} 1980 900 0 0 {name=l382 lab=xm}
C {lab_pin.sym} 2020 930 0 0 {name=l383 lab=vcm}
C {lab_pin.sym} 2020 900 0 0 {name=l384 lab=vss}
C {pmos_lv.sym} 2200 900 0 0 {name=MSP2PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 870 0 0 {name=l385 lab=vcm}
C {lab_pin.sym} 2180 900 0 0 {name=l386 lab=xm_b}
C {lab_pin.sym} 2220 930 0 0 {name=l387 lab=p2_bot_p}
C {lab_pin.sym} 2220 900 0 0 {name=l388 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1150 0 0 {name=CM1P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 0 {name=l389 lab=m1_top_p}
C {lab_pin.sym} 0 1180 0 0 {name=l390 lab=m1_bot_p}
C {nmos_lv.sym} 500 1150 0 0 {name=MSM1PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1120 0 0 {name=l391 lab=m1_bot_p}
C {lab_pin.sym} 480 1150 0 0 {name=l392 lab=sm}
C {lab_pin.sym} 520 1180 0 0 {name=l393 lab=inn}
C {lab_pin.sym} 520 1150 0 0 {name=l394 lab=vss}
C {pmos_lv.sym} 700 1150 0 0 {name=MSM1PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1120 0 0 {name=l395 lab=inn}
C {lab_pin.sym} 680 1150 0 0 {name=l396 lab=sm_b}
C {lab_pin.sym} 720 1180 0 0 {name=l397 lab=m1_bot_p}
C {lab_pin.sym} 720 1150 0 0 {name=l398 lab=vdd}
C {nmos_lv.sym} 1000 1150 0 0 {name=MSM1PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1120 0 0 {name=l399 lab=m1_top_p}
C {lab_pin.sym} 980 1150 0 0 {name=l400 lab=sm}
C {lab_pin.sym} 1020 1180 0 0 {name=l401 lab=vcm}
C {lab_pin.sym} 1020 1150 0 0 {name=l402 lab=vss}
C {nmos_lv.sym} 1500 1150 0 0 {name=MSM1PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1120 0 0 {name=l403 lab=m1_top_p}
C {lab_pin.sym} 1480 1150 0 0 {name=l404 lab=xm}
C {lab_pin.sym} 1520 1180 0 0 {name=l405 lab=sump}
C {lab_pin.sym} 1520 1150 0 0 {name=l406 lab=vss}
C {nmos_lv.sym} 2000 1150 0 0 {name=MSM1PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1120 0 0 {name=l407 lab=m1_bot_p}
C {lab_pin.sym} 1980 1150 0 0 {name=l408 lab=xm}
C {lab_pin.sym} 2020 1180 0 0 {name=l409 lab=vcm}
C {lab_pin.sym} 2020 1150 0 0 {name=l410 lab=vss}
C {pmos_lv.sym} 2200 1150 0 0 {name=MSM1PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1120 0 0 {name=l411 lab=vcm}
C {lab_pin.sym} 2180 1150 0 0 {name=l412 lab=xm_b}
C {lab_pin.sym} 2220 1180 0 0 {name=l413 lab=m1_bot_p}
C {lab_pin.sym} 2220 1150 0 0 {name=l414 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1400 0 0 {name=CM2P model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l415 lab=m2_top_p}
C {lab_pin.sym} 0 1430 0 0 {name=l416 lab=m2_bot_p}
C {nmos_lv.sym} 500 1400 0 0 {name=MSM2PIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 0 {name=l417 lab=m2_bot_p}
C {lab_pin.sym} 480 1400 0 0 {name=l418 lab=sm}
C {lab_pin.sym} 520 1430 0 0 {name=l419 lab=inn}
C {lab_pin.sym} 520 1400 0 0 {name=l420 lab=vss}
C {pmos_lv.sym} 700 1400 0 0 {name=MSM2PIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1370 0 0 {name=l421 lab=inn}
C {lab_pin.sym} 680 1400 0 0 {name=l422 lab=sm_b}
C {lab_pin.sym} 720 1430 0 0 {name=l423 lab=m2_bot_p}
C {lab_pin.sym} 720 1400 0 0 {name=l424 lab=vdd}
C {nmos_lv.sym} 1000 1400 0 0 {name=MSM2PRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l425 lab=m2_top_p}
C {lab_pin.sym} 980 1400 0 0 {name=l426 lab=sm}
C {lab_pin.sym} 1020 1430 0 0 {name=l427 lab=vcm}
C {lab_pin.sym} 1020 1400 0 0 {name=l428 lab=vss}
C {nmos_lv.sym} 1500 1400 0 0 {name=MSM2PTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 0 {name=l429 lab=m2_top_p}
C {lab_pin.sym} 1480 1400 0 0 {name=l430 lab=xp}
C {lab_pin.sym} 1520 1430 0 0 {name=l431 lab=sump}
C {lab_pin.sym} 1520 1400 0 0 {name=l432 lab=vss}
C {nmos_lv.sym} 2000 1400 0 0 {name=MSM2PVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l433 lab=m2_bot_p}
C {lab_pin.sym} 1980 1400 0 0 {name=l434 lab=xp}
C {lab_pin.sym} 2020 1430 0 0 {name=l435 lab=vcm}
C {lab_pin.sym} 2020 1400 0 0 {name=l436 lab=vss}
C {pmos_lv.sym} 2200 1400 0 0 {name=MSM2PVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l437 lab=vcm}
C {lab_pin.sym} 2180 1400 0 0 {name=l438 lab=xp_b}
C {lab_pin.sym} 2220 1430 0 0 {name=l439 lab=m2_bot_p}
C {lab_pin.sym} 2220 1400 0 0 {name=l440 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1650 0 0 {name=CP1N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1620 0 0 {name=l441 lab=p1_top_n}
C {lab_pin.sym} 0 1680 0 0 {name=l442 lab=p1_bot_n}
C {nmos_lv.sym} 500 1650 0 0 {name=MSP1NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1620 0 0 {name=l443 lab=p1_bot_n}
C {lab_pin.sym} 480 1650 0 0 {name=l444 lab=sp}
C {lab_pin.sym} 520 1680 0 0 {name=l445 lab=inn}
C {lab_pin.sym} 520 1650 0 0 {name=l446 lab=vss}
C {pmos_lv.sym} 700 1650 0 0 {name=MSP1NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1620 0 0 {name=l447 lab=inn}
C {lab_pin.sym} 680 1650 0 0 {name=l448 lab=sp_b}
C {lab_pin.sym} 720 1680 0 0 {name=l449 lab=p1_bot_n}
C {lab_pin.sym} 720 1650 0 0 {name=l450 lab=vdd}
C {nmos_lv.sym} 1000 1650 0 0 {name=MSP1NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1620 0 0 {name=l451 lab=p1_top_n}
C {lab_pin.sym} 980 1650 0 0 {name=l452 lab=sp}
C {lab_pin.sym} 1020 1680 0 0 {name=l453 lab=vcm}
C {lab_pin.sym} 1020 1650 0 0 {name=l454 lab=vss}
C {nmos_lv.sym} 1500 1650 0 0 {name=MSP1NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1620 0 0 {name=l455 lab=p1_top_n}
C {lab_pin.sym} 1480 1650 0 0 {name=l456 lab=xp}
C {lab_pin.sym} 1520 1680 0 0 {name=l457 lab=sumn}
C {lab_pin.sym} 1520 1650 0 0 {name=l458 lab=vss}
C {nmos_lv.sym} 2000 1650 0 0 {name=MSP1NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1620 0 0 {name=l459 lab=p1_bot_n}
C {lab_pin.sym} 1980 1650 0 0 {name=l460 lab=xp}
C {lab_pin.sym} 2020 1680 0 0 {name=l461 lab=vcm}
C {lab_pin.sym} 2020 1650 0 0 {name=l462 lab=vss}
C {pmos_lv.sym} 2200 1650 0 0 {name=MSP1NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1620 0 0 {name=l463 lab=vcm}
C {lab_pin.sym} 2180 1650 0 0 {name=l464 lab=xp_b}
C {lab_pin.sym} 2220 1680 0 0 {name=l465 lab=p1_bot_n}
C {lab_pin.sym} 2220 1650 0 0 {name=l466 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 1900 0 0 {name=CP2N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1870 0 0 {name=l467 lab=p2_top_n}
C {lab_pin.sym} 0 1930 0 0 {name=l468 lab=p2_bot_n}
C {nmos_lv.sym} 500 1900 0 0 {name=MSP2NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1870 0 0 {name=l469 lab=p2_bot_n}
C {lab_pin.sym} 480 1900 0 0 {name=l470 lab=sp}
C {lab_pin.sym} 520 1930 0 0 {name=l471 lab=inn}
C {lab_pin.sym} 520 1900 0 0 {name=l472 lab=vss}
C {pmos_lv.sym} 700 1900 0 0 {name=MSP2NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1870 0 0 {name=l473 lab=inn}
C {lab_pin.sym} 680 1900 0 0 {name=l474 lab=sp_b}
C {lab_pin.sym} 720 1930 0 0 {name=l475 lab=p2_bot_n}
C {lab_pin.sym} 720 1900 0 0 {name=l476 lab=vdd}
C {nmos_lv.sym} 1000 1900 0 0 {name=MSP2NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 0 {name=l477 lab=p2_top_n}
C {lab_pin.sym} 980 1900 0 0 {name=l478 lab=sp}
C {lab_pin.sym} 1020 1930 0 0 {name=l479 lab=vcm}
C {lab_pin.sym} 1020 1900 0 0 {name=l480 lab=vss}
C {nmos_lv.sym} 1500 1900 0 0 {name=MSP2NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1870 0 0 {name=l481 lab=p2_top_n}
C {lab_pin.sym} 1480 1900 0 0 {name=l482 lab=xm}
C {lab_pin.sym} 1520 1930 0 0 {name=l483 lab=sumn}
C {lab_pin.sym} 1520 1900 0 0 {name=l484 lab=vss}
C {nmos_lv.sym} 2000 1900 0 0 {name=MSP2NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1870 0 0 {name=l485 lab=p2_bot_n}
C {lab_pin.sym} 1980 1900 0 0 {name=l486 lab=xm}
C {lab_pin.sym} 2020 1930 0 0 {name=l487 lab=vcm}
C {lab_pin.sym} 2020 1900 0 0 {name=l488 lab=vss}
C {pmos_lv.sym} 2200 1900 0 0 {name=MSP2NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1870 0 0 {name=l489 lab=vcm}
C {lab_pin.sym} 2180 1900 0 0 {name=l490 lab=xm_b}
C {lab_pin.sym} 2220 1930 0 0 {name=l491 lab=p2_bot_n}
C {lab_pin.sym} 2220 1900 0 0 {name=l492 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 2150 0 0 {name=CM1N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2120 0 0 {name=l493 lab=m1_top_n}
C {lab_pin.sym} 0 2180 0 0 {name=l494 lab=m1_bot_n}
C {nmos_lv.sym} 500 2150 0 0 {name=MSM1NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2120 0 0 {name=l495 lab=m1_bot_n}
C {lab_pin.sym} 480 2150 0 0 {name=l496 lab=sm}
C {lab_pin.sym} 520 2180 0 0 {name=l497 lab=inp}
C {lab_pin.sym} 520 2150 0 0 {name=l498 lab=vss}
C {pmos_lv.sym} 700 2150 0 0 {name=MSM1NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2120 0 0 {name=l499 lab=inp}
C {lab_pin.sym} 680 2150 0 0 {name=l500 lab=sm_b}
C {lab_pin.sym} 720 2180 0 0 {name=l501 lab=m1_bot_n}
C {lab_pin.sym} 720 2150 0 0 {name=l502 lab=vdd}
C {nmos_lv.sym} 1000 2150 0 0 {name=MSM1NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2120 0 0 {name=l503 lab=m1_top_n}
C {lab_pin.sym} 980 2150 0 0 {name=l504 lab=sm}
C {lab_pin.sym} 1020 2180 0 0 {name=l505 lab=vcm}
C {lab_pin.sym} 1020 2150 0 0 {name=l506 lab=vss}
C {nmos_lv.sym} 1500 2150 0 0 {name=MSM1NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2120 0 0 {name=l507 lab=m1_top_n}
C {lab_pin.sym} 1480 2150 0 0 {name=l508 lab=xm}
C {lab_pin.sym} 1520 2180 0 0 {name=l509 lab=sumn}
C {lab_pin.sym} 1520 2150 0 0 {name=l510 lab=vss}
C {nmos_lv.sym} 2000 2150 0 0 {name=MSM1NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2120 0 0 {name=l511 lab=m1_bot_n}
C {lab_pin.sym} 1980 2150 0 0 {name=l512 lab=xm}
C {lab_pin.sym} 2020 2180 0 0 {name=l513 lab=vcm}
C {lab_pin.sym} 2020 2150 0 0 {name=l514 lab=vss}
C {pmos_lv.sym} 2200 2150 0 0 {name=MSM1NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2120 0 0 {name=l515 lab=vcm}
C {lab_pin.sym} 2180 2150 0 0 {name=l516 lab=xm_b}
C {lab_pin.sym} 2220 2180 0 0 {name=l517 lab=m1_bot_n}
C {lab_pin.sym} 2220 2150 0 0 {name=l518 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=CM2N model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2370 0 0 {name=l519 lab=m2_top_n}
C {lab_pin.sym} 0 2430 0 0 {name=l520 lab=m2_bot_n}
C {nmos_lv.sym} 500 2400 0 0 {name=MSM2NIN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l521 lab=m2_bot_n}
C {lab_pin.sym} 480 2400 0 0 {name=l522 lab=sm}
C {lab_pin.sym} 520 2430 0 0 {name=l523 lab=inp}
C {lab_pin.sym} 520 2400 0 0 {name=l524 lab=vss}
C {pmos_lv.sym} 700 2400 0 0 {name=MSM2NIP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l525 lab=inp}
C {lab_pin.sym} 680 2400 0 0 {name=l526 lab=sm_b}
C {lab_pin.sym} 720 2430 0 0 {name=l527 lab=m2_bot_n}
C {lab_pin.sym} 720 2400 0 0 {name=l528 lab=vdd}
C {nmos_lv.sym} 1000 2400 0 0 {name=MSM2NRN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l529 lab=m2_top_n}
C {lab_pin.sym} 980 2400 0 0 {name=l530 lab=sm}
C {lab_pin.sym} 1020 2430 0 0 {name=l531 lab=vcm}
C {lab_pin.sym} 1020 2400 0 0 {name=l532 lab=vss}
C {nmos_lv.sym} 1500 2400 0 0 {name=MSM2NTN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 0 {name=l533 lab=m2_top_n}
C {lab_pin.sym} 1480 2400 0 0 {name=l534 lab=xp}
C {lab_pin.sym} 1520 2430 0 0 {name=l535 lab=sumn}
C {lab_pin.sym} 1520 2400 0 0 {name=l536 lab=vss}
C {nmos_lv.sym} 2000 2400 0 0 {name=MSM2NVN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l537 lab=m2_bot_n}
C {lab_pin.sym} 1980 2400 0 0 {name=l538 lab=xp}
C {lab_pin.sym} 2020 2430 0 0 {name=l539 lab=vcm}
C {lab_pin.sym} 2020 2400 0 0 {name=l540 lab=vss}
C {pmos_lv.sym} 2200 2400 0 0 {name=MSM2NVP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=l541 lab=vcm}
C {lab_pin.sym} 2180 2400 0 0 {name=l542 lab=xp_b}
C {lab_pin.sym} 2220 2430 0 0 {name=l543 lab=m2_bot_n}
C {lab_pin.sym} 2220 2400 0 0 {name=l544 lab=vdd}
T {Feedback 2 x 0.5 pF units, so Cs/Cf = 1/2 from matched units} 0 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2900 0 0 {name=CFAP model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 2870 0 0 {name=l545 lab=fa_top_p}
C {lab_pin.sym} 0 2930 0 0 {name=l546 lab=fa_bot_p}
C {nmos_lv.sym} 500 2900 0 0 {name=MSFAPSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2870 0 0 {name=l547 lab=fa_top_p}
C {lab_pin.sym} 480 2900 0 0 {name=l548 lab=topa}
C {lab_pin.sym} 520 2930 0 0 {name=l549 lab=sump}
C {lab_pin.sym} 520 2900 0 0 {name=l550 lab=vss}
C {nmos_lv.sym} 1000 2900 0 0 {name=MSFAPON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2870 0 0 {name=l551 lab=fa_bot_p}
C {lab_pin.sym} 980 2900 0 0 {name=l552 lab=sela}
C {lab_pin.sym} 1020 2930 0 0 {name=l553 lab=outp}
C {lab_pin.sym} 1020 2900 0 0 {name=l554 lab=vss}
C {pmos_lv.sym} 1200 2900 0 0 {name=MSFAPOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2870 0 0 {name=l555 lab=outp}
C {lab_pin.sym} 1180 2900 0 0 {name=l556 lab=sela_b}
C {lab_pin.sym} 1220 2930 0 0 {name=l557 lab=fa_bot_p}
C {lab_pin.sym} 1220 2900 0 0 {name=l558 lab=vdd}
C {nmos_lv.sym} 1500 2900 0 0 {name=MSFAPTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 2870 0 0 {name=l559 lab=fa_top_p}
C {lab_pin.sym} 1480 2900 0 0 {name=l560 lab=clra}
C {lab_pin.sym} 1520 2930 0 0 {name=l561 lab=vcm}
C {lab_pin.sym} 1520 2900 0 0 {name=l562 lab=vss}
C {nmos_lv.sym} 2000 2900 0 0 {name=MSFAPBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2870 0 0 {name=l563 lab=fa_bot_p}
C {lab_pin.sym} 1980 2900 0 0 {name=l564 lab=selb}
C {lab_pin.sym} 2020 2930 0 0 {name=l565 lab=vcm}
C {lab_pin.sym} 2020 2900 0 0 {name=l566 lab=vss}
C {pmos_lv.sym} 2200 2900 0 0 {name=MSFAPBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 2870 0 0 {name=l567 lab=vcm}
C {lab_pin.sym} 2180 2900 0 0 {name=l568 lab=selb_b}
C {lab_pin.sym} 2220 2930 0 0 {name=l569 lab=fa_bot_p}
C {lab_pin.sym} 2220 2900 0 0 {name=l570 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3150 0 0 {name=CFBP model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 3120 0 0 {name=l571 lab=fb_top_p}
C {lab_pin.sym} 0 3180 0 0 {name=l572 lab=fb_bot_p}
C {nmos_lv.sym} 500 3150 0 0 {name=MSFBPSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3120 0 0 {name=l573 lab=fb_top_p}
C {lab_pin.sym} 480 3150 0 0 {name=l574 lab=topb}
C {lab_pin.sym} 520 3180 0 0 {name=l575 lab=sump}
C {lab_pin.sym} 520 3150 0 0 {name=l576 lab=vss}
C {nmos_lv.sym} 1000 3150 0 0 {name=MSFBPON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3120 0 0 {name=l577 lab=fb_bot_p}
C {lab_pin.sym} 980 3150 0 0 {name=l578 lab=selb}
C {lab_pin.sym} 1020 3180 0 0 {name=l579 lab=outp}
C {lab_pin.sym} 1020 3150 0 0 {name=l580 lab=vss}
C {pmos_lv.sym} 1200 3150 0 0 {name=MSFBPOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3120 0 0 {name=l581 lab=outp}
C {lab_pin.sym} 1180 3150 0 0 {name=l582 lab=selb_b}
C {lab_pin.sym} 1220 3180 0 0 {name=l583 lab=fb_bot_p}
C {lab_pin.sym} 1220 3150 0 0 {name=l584 lab=vdd}
C {nmos_lv.sym} 1500 3150 0 0 {name=MSFBPTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3120 0 0 {name=l585 lab=fb_top_p}
C {lab_pin.sym} 1480 3150 0 0 {name=l586 lab=clrb}
C {lab_pin.sym} 1520 3180 0 0 {name=l587 lab=vcm}
C {lab_pin.sym} 1520 3150 0 0 {name=l588 lab=vss}
C {nmos_lv.sym} 2000 3150 0 0 {name=MSFBPBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3120 0 0 {name=l589 lab=fb_bot_p}
C {lab_pin.sym} 1980 3150 0 0 {name=l590 lab=sela}
C {lab_pin.sym} 2020 3180 0 0 {name=l591 lab=vcm}
C {lab_pin.sym} 2020 3150 0 0 {name=l592 lab=vss}
C {pmos_lv.sym} 2200 3150 0 0 {name=MSFBPBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3120 0 0 {name=l593 lab=vcm}
C {lab_pin.sym} 2180 3150 0 0 {name=l594 lab=sela_b}
C {lab_pin.sym} 2220 3180 0 0 {name=l595 lab=fb_bot_p}
C {lab_pin.sym} 2220 3150 0 0 {name=l596 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3400 0 0 {name=CFAN model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 3370 0 0 {name=l597 lab=fa_top_n}
C {lab_pin.sym} 0 3430 0 0 {name=l598 lab=fa_bot_n}
C {nmos_lv.sym} 500 3400 0 0 {name=MSFANSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3370 0 0 {name=l599 lab=fa_top_n}
C {lab_pin.sym} 480 3400 0 0 {name=l600 lab=topa}
C {lab_pin.sym} 520 3430 0 0 {name=l601 lab=sumn}
C {lab_pin.sym} 520 3400 0 0 {name=l602 lab=vss}
C {nmos_lv.sym} 1000 3400 0 0 {name=MSFANON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3370 0 0 {name=l603 lab=fa_bot_n}
C {lab_pin.sym} 980 3400 0 0 {name=l604 lab=sela}
C {lab_pin.sym} 1020 3430 0 0 {name=l605 lab=outn}
C {lab_pin.sym} 1020 3400 0 0 {name=l606 lab=vss}
C {pmos_lv.sym} 1200 3400 0 0 {name=MSFANOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3370 0 0 {name=l607 lab=outn}
C {lab_pin.sym} 1180 3400 0 0 {name=l608 lab=sela_b}
C {lab_pin.sym} 1220 3430 0 0 {name=l609 lab=fa_bot_n}
C {lab_pin.sym} 1220 3400 0 0 {name=l610 lab=vdd}
C {nmos_lv.sym} 1500 3400 0 0 {name=MSFANTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3370 0 0 {name=l611 lab=fa_top_n}
C {lab_pin.sym} 1480 3400 0 0 {name=l612 lab=clra}
C {lab_pin.sym} 1520 3430 0 0 {name=l613 lab=vcm}
C {lab_pin.sym} 1520 3400 0 0 {name=l614 lab=vss}
C {nmos_lv.sym} 2000 3400 0 0 {name=MSFANBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3370 0 0 {name=l615 lab=fa_bot_n}
C {lab_pin.sym} 1980 3400 0 0 {name=l616 lab=selb}
C {lab_pin.sym} 2020 3430 0 0 {name=l617 lab=vcm}
C {lab_pin.sym} 2020 3400 0 0 {name=l618 lab=vss}
C {pmos_lv.sym} 2200 3400 0 0 {name=MSFANBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3370 0 0 {name=l619 lab=vcm}
C {lab_pin.sym} 2180 3400 0 0 {name=l620 lab=selb_b}
C {lab_pin.sym} 2220 3430 0 0 {name=l621 lab=fa_bot_n}
C {lab_pin.sym} 2220 3400 0 0 {name=l622 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 0 3650 0 0 {name=CFBN model=cap_cmim w=18.2u l=18.2u m=2 spiceprefix=X}
C {lab_pin.sym} 0 3620 0 0 {name=l623 lab=fb_top_n}
C {lab_pin.sym} 0 3680 0 0 {name=l624 lab=fb_bot_n}
C {nmos_lv.sym} 500 3650 0 0 {name=MSFBNSN w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 3620 0 0 {name=l625 lab=fb_top_n}
C {lab_pin.sym} 480 3650 0 0 {name=l626 lab=topb}
C {lab_pin.sym} 520 3680 0 0 {name=l627 lab=sumn}
C {lab_pin.sym} 520 3650 0 0 {name=l628 lab=vss}
C {nmos_lv.sym} 1000 3650 0 0 {name=MSFBNON w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 3620 0 0 {name=l629 lab=fb_bot_n}
C {lab_pin.sym} 980 3650 0 0 {name=l630 lab=selb}
C {lab_pin.sym} 1020 3680 0 0 {name=l631 lab=outn}
C {lab_pin.sym} 1020 3650 0 0 {name=l632 lab=vss}
C {pmos_lv.sym} 1200 3650 0 0 {name=MSFBNOP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3620 0 0 {name=l633 lab=outn}
C {lab_pin.sym} 1180 3650 0 0 {name=l634 lab=selb_b}
C {lab_pin.sym} 1220 3680 0 0 {name=l635 lab=fb_bot_n}
C {lab_pin.sym} 1220 3650 0 0 {name=l636 lab=vdd}
C {nmos_lv.sym} 1500 3650 0 0 {name=MSFBNTN w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3620 0 0 {name=l637 lab=fb_top_n}
C {lab_pin.sym} 1480 3650 0 0 {name=l638 lab=clrb}
C {lab_pin.sym} 1520 3680 0 0 {name=l639 lab=vcm}
C {lab_pin.sym} 1520 3650 0 0 {name=l640 lab=vss}
C {nmos_lv.sym} 2000 3650 0 0 {name=MSFBNBN w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3620 0 0 {name=l641 lab=fb_bot_n}
C {lab_pin.sym} 1980 3650 0 0 {name=l642 lab=sela}
C {lab_pin.sym} 2020 3680 0 0 {name=l643 lab=vcm}
C {lab_pin.sym} 2020 3650 0 0 {name=l644 lab=vss}
C {pmos_lv.sym} 2200 3650 0 0 {name=MSFBNBP w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 3620 0 0 {name=l645 lab=vcm}
C {lab_pin.sym} 2180 3650 0 0 {name=l646 lab=sela_b}
C {lab_pin.sym} 2220 3680 0 0 {name=l647 lab=fb_bot_n}
C {lab_pin.sym} 2220 3650 0 0 {name=l648 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 3900 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3870 0 0 {name=l649 lab=inp}
C {lab_pin.sym} 0 3930 0 0 {name=l650 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 500 3900 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 500 3870 0 0 {name=l651 lab=inn}
C {lab_pin.sym} 500 3930 0 0 {name=l652 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 3900 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 3870 0 0 {name=l653 lab=vcm}
C {lab_pin.sym} 1000 3930 0 0 {name=l654 lab=vss}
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
