Brace-Rate CSA input common mode against signal amplitude
.include sensor.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice

.param tc={1/182.4k} t_run={16*tc} t_stop={t_run + 120*tc}
.param rate=0

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Proof mass and bench sensor, with the drive angle zero at frame clock 0
vproof pm_source 0 8.75
rproof pm_source pm 10k
xsensor pm inp inn 0 bench_sensor rate_dps={rate} quad_dps=0 t0={t_run}

* Amplifier and common-mode feedback
xcsa inp inn outp outn outp outn phir1 phir1_b cmfb ib_csa vbp vdd vss csa
xcmfb outp outn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Integrator as the load, with the CSA outputs crossed, on the +-300 dps range at the typical code 14
vrange range_drv 0 0
rrange range_drv range75 1k
vtrim_high trim_high 0 {vdd}
vtrim_low trim_low 0 0
rt4 trim4 trim_low 1k
rt3 trim3 trim_high 1k
rt2 trim2 trim_high 1k
rt1 trim1 trim_high 1k
rt0 trim0 trim_low 1k
xint outn outp int_outp int_outn vcm ib_int phir2 phir2_b phii phii_b range75 trim4 trim3 trim2 trim1
+ trim0 vdd vss int_sump int_sumn int_sump int_sumn int_cms int_cms integrator

* Notch inputs while both hold, and wire loads
cint_loadp int_outp 0 60f
cint_loadn int_outn 0 60f
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_vcm vcm 0 60f

* Reset phases: high until frame clock 0 at t_run, then phir1 0.5 to 4, phir2 0 to 8 and phii 2.5 to 7.5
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

* Start the common-mode control near its operating value; the reset clocks settle the rest
.ic v(cmfb)={vdd-0.52}

* Give the open integrator nodes a DC path so that the operating point converges
.option rshunt=1e12

.control
set num_threads=1
set xtrtol=3
let tc = 1/182.4k
let t_stop = 136*tc
set stop_time = "$&t_stop"
let shift = 0
let swing_ok = 1
foreach rate 0 75 150 300
  alterparam rate = $rate
  reset
  save inp inn outp outn vcm
  tran 0.25u $stop_time
  echo "csa_input_cm: rate $rate dps"

  * Average the input common mode over 0.4 clock before the window ends in slots 1 to 4
  linearize
  let tc = 1/182.4k
  let cm = 1000*(v(inp) + v(inn))/2
  let near_end = (time ge 63.5*tc) * (time le 63.9*tc)
  let c1 = mean(cm*near_end)/mean(near_end)
  let near_end = (time ge 87.5*tc) * (time le 87.9*tc)
  let c2 = mean(cm*near_end)/mean(near_end)
  let near_end = (time ge 111.5*tc) * (time le 111.9*tc)
  let c3 = mean(cm*near_end)/mean(near_end)
  let near_end = (time ge 135.5*tc) * (time le 135.9*tc)
  let c4 = mean(cm*near_end)/mean(near_end)
  let input_cm = (c1 + c2 + c3 + c4)/4
  let vcm_mv = 1000*mean(v(vcm))
  echo "input_cm_mv_$rate = $&input_cm"
  echo "vcm_mv_$rate = $&vcm_mv"

  * Check that the charge arrived
  * Over slots 1 to 4 the CSA output spans 1.8 to 2.2 mV per dps, because each slot's reset falls at
  * its own drive angle. Less than 1.2 mV per dps means that the charge is missing or halved.
  let running = time ge 40*tc
  let differential = 1000*(v(outp) - v(outn))*running
  let swing = vecmax(differential) - vecmin(differential)
  echo "csa_swing_mv_$rate = $&swing"
  set swing_value = "$&swing"
  set slot1 = "$&c1"
  set slot2 = "$&c2"
  set slot3 = "$&c3"
  set slot4 = "$&c4"

  * Compare each slot with the same slot at zero rate
  setplot const
  if $swing_value lt 1.2*$rate
    let swing_ok = 0
  end
  if $rate = 0
    let reference1 = $slot1
    let reference2 = $slot2
    let reference3 = $slot3
    let reference4 = $slot4
  end
  let change = abs($slot1 - reference1)
  if abs($slot2 - reference2) gt change
    let change = abs($slot2 - reference2)
  end
  if abs($slot3 - reference3) gt change
    let change = abs($slot3 - reference3)
  end
  if abs($slot4 - reference4) gt change
    let change = abs($slot4 - reference4)
  end
  echo "input_cm_change_mv_$rate = $&change"
  if change gt shift
    let shift = change
  end
end

* Print the shift only when every run carried its charge
if swing_ok
  echo "input_cm_shift_mv = $&shift"
else
  echo "csa_input_cm: a CSA output spans less than 1.2 mV per dps, so no shift is printed"
end
rusage time
.endc
.end
