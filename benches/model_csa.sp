Brace-Rate CSA output against charge for the channel model
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/qcomp.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include integrator_load.spice

.param tc={1/182.4k} t_run={16*tc}
* Charge per side for the largest step; the output then swings as far from its reset value as at full scale
.param qfull=150f
.csparam qfull={qfull}

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Amplifier and common-mode feedback
xcsa inp inn outp outn outp outn phir1 phir1_b cmfb ib_csa vbp vdd vss csa
xcmfb outp outn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Sensor electrodes and parasitics, and the quadrature matrix switched off
vmass mass 0 8.75
cep inp mass 1p
cen inn mass 1p
cpp inp 0 1.5p
cpn inn 0 1.5p
vprimp primp 0 {vdd / 2}
vprimn primn 0 {vdd / 2}
xqcomp primp primn inp inn 0 0 0 0 0 0 0 vdd vss qcomp

* Integrator as the load at the +-300 dps range and the typical code
xload outp outn vcm ib_int phir2 phir2_b phii phii_b int_outp int_outn int_sump int_sumn vdd vss
+ integrator_load
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_vcm vcm 0 60f

.include slot_phases.spice

* Charge into the inputs in opposition, as a trapezoid of current from clock 6 to 16 of each slot.
* Slot k carries (k - 4) / 4 of the largest charge.
bslot slot 0 v = floor((time - t_run) / (24 * tc))
bshape shape 0 v = (time > t_run) * (v(slot) - 4) / 4
+ * (min(1, max(0, (time - t_run - (24 * v(slot) + 6) * tc) / (0.1 * tc)))
+ - min(1, max(0, (time - t_run - (24 * v(slot) + 16) * tc) / (0.1 * tc))))
bstepp 0 inp i = qfull / (10 * tc) * v(shape)
bstepn 0 inn i = -qfull / (10 * tc) * v(shape)

* Start the common-mode control near its operating value; the reset clocks settle the rest
.ic v(cmfb)={vdd-0.52}
.option rshunt=1e12

.control
set num_threads=1
set xtrtol=3
save outp outn inp inn
let tc = 1/182.4k
let t_run = 16*tc
let t_stop = t_run + 216*tc
echo "model_csa: nine slots of charge steps"
tran 0.25u $&t_stop 0 0.25u
let out = v(outp) - v(outn)

* Input common mode of the slot without charge, which sets the sensor's charge
let middle = t_run + (24 * 4 + 20) * tc
let common = (v(inp) + v(inn)) / 2
meas tran input_cm find common at=$&middle
echo "input_cm = $&input_cm"

* Output at clock 20 of each slot against its value at clock 5, after the reset
let step = 0
while step < 9
  let start = t_run + (24 * step + 5) * tc
  let end = t_run + (24 * step + 20) * tc
  meas tran base find out at=$&start
  meas tran top find out at=$&end
  let swing = top - base
  let charge = 2 * qfull * (step - 4) / 4
  echo "csa_q$&step = $&charge"
  echo "csa_v$&step = $&swing"
  let step = step + 1
end
rusage time
.endc
.end
