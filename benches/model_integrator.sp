Brace-Rate integrator output against charge for the channel model
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice

.param trim_code=12
* Charge per side for the largest step on each range, about 0.5 V differential
.param q300=0.84p q75=0.21p
.param t_step=20u t_reset=4u t_ramp=0.2u t_flat=10u
.csparam q300={q300} q75={q75}

* Supplies, bias and vcm
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib300 ib75 ib_quad vdd vss bias
vib_csa ib_csa 0 0
vib_quad ib_quad 0 0

* Clamp closed; Cint reset for t_reset at the start of every step
vphir2 phir2_drv 0 {vdd}
rphir2 phir2_drv phir2 200
vphir2b phir2b_drv 0 0
rphir2b phir2b_drv phir2_b 200
vphii phii_drv 0 pulse({vdd} 0 {t_reset} 2n 2n {t_step - t_reset - 2n} {t_step})
rphii phii_drv phii 200
vphiib phiib_drv 0 pulse(0 {vdd} {t_reset} 2n 2n {t_step - t_reset - 2n} {t_step})
rphiib phiib_drv phii_b 200

* Range and trim pins
vlow low 0 0
vhigh high 0 {vdd}
vt4 t4 0 {vdd * floor(trim_code / 16)}
vt3 t3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt2 t2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt1 t1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt0 t0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* Both ranges side by side, their CSA side held at vcm
x300 vcm vcm outp300 outn300 vcm ib300 phir2 phir2_b phii phii_b low t4 t3 t2 t1 t0 vdd vss
+ sump300 sumn300 sump300 sumn300 cmc300 cmc300 integrator
x75 vcm vcm outp75 outn75 vcm ib75 phir2 phir2_b phii phii_b high t4 t3 t2 t1 t0 vdd vss
+ sump75 sumn75 sump75 sumn75 cmc75 cmc75 integrator
cl1 outp300 0 60f
cl2 outn300 0 60f
cl3 outp75 0 60f
cl4 outn75 0 60f

* Charge into the summing nodes in opposition, as a trapezoid of current after the reset opens.
* Step k carries (k - 4) / 4 of the largest charge.
bshape shape 0 v = (floor(time / t_step) - 4) / 4
+ * (min(1, max(0, (time - floor(time / t_step) * t_step - t_reset - 1u) / t_ramp))
+ - min(1, max(0, (time - floor(time / t_step) * t_step - t_reset - 1u - t_flat) / t_ramp)))
bi300p 0 sump300 i = q300 / (t_flat) * v(shape)
bi300n 0 sumn300 i = -q300 / (t_flat) * v(shape)
bi75p 0 sump75 i = q75 / (t_flat) * v(shape)
bi75n 0 sumn75 i = -q75 / (t_flat) * v(shape)

.control
set num_threads=1
save outp300 outn300 outp75 outn75
echo "model_integrator: nine charge steps on both ranges"
tran 0.1u 180u 0 0.1u
let d300 = v(outp300) - v(outn300)
let d75 = v(outp75) - v(outn75)

* Read each step 2 us before the next reset
let step = 0
while step < 9
  let at = (step + 1) * 20u - 2u
  meas tran out300 find d300 at=$&at
  meas tran out75 find d75 at=$&at
  let charge300 = q300 * (step - 4) / 4
  let charge75 = q75 * (step - 4) / 4
  echo "int300_q$&step = $&charge300"
  echo "int300_v$&step = $&out300"
  echo "int75_q$&step = $&charge75"
  echo "int75_v$&step = $&out75"
  let step = step + 1
end
rusage time
.endc
.end
