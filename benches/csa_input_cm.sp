Brace-Rate CSA input common mode against signal amplitude
.include sensor.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include integrator_load.spice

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

* Integrator as the load at the +-300 dps range and the typical code
xload outp outn vcm ib_int phir2 phir2_b phii phii_b int_outp int_outn int_sump int_sumn vdd vss
+ integrator_load
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_vcm vcm 0 60f

.include slot_phases.spice

* Start the common-mode control near its operating value; the reset clocks settle the rest
.ic v(cmfb)={vdd-0.52}

* Give the open integrator nodes a DC path so that the operating point converges
.option rshunt=1e12

* Keep the time step short through the first 50 us, where power-up stopped one run with a time step too
* small at ibias; every corner of this source is a breakpoint, after which the solver restarts short
vpowerup_steps powerup_steps 0 pulse(0 1m 0 0.1u 0.1u 0 0.2u 250)
rpowerup_steps powerup_steps 0 1k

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
  * Let the step grow to 0.5 us between clock edges; the print step alone would cap it at 0.25 us
  tran 0.25u $stop_time 0 0.5u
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
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
