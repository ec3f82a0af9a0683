Brace-Rate CSA loop gain
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include integrator_load.spice

.param ph1=1 ph2=1

* Supplies and the bias block, which makes vcm
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib ib_int ib_rate ib_quad vdd vss bias
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Static phases through the buffer resistance
vphir1 phir1_drv 0 {vdd*ph1}
rphir1 phir1_drv phir1 200
vphir1b phir1b_drv 0 {vdd*(1-ph1)}
rphir1b phir1b_drv phir1_b 200
vphir2 phir2_drv 0 {vdd*ph2}
rphir2 phir2_drv phir2 200
vphir2b phir2b_drv 0 {vdd*(1-ph2)}
rphir2b phir2b_drv phir2_b 200
vcm1 cm1_drv 0 0
rcm1 cm1_drv cm1 200
vcm1b cm1b_drv 0 {vdd}
rcm1b cm1b_drv cm1_b 200
vcm2 cm2_drv 0 {vdd}
rcm2 cm2_drv cm2 200
vcm2b cm2b_drv 0 0
rcm2b cm2b_drv cm2_b 200
vphii phii_drv 0 {vdd*ph2}
rphii phii_drv phii 200
vphiib phiib_drv 0 {vdd*(1-ph2)}
rphiib phiib_drv phii_b 200

* Amplifier and common-mode feedback
xcsa inp inn outp outn fbp fbn phir1 phir1_b cmfb ib vbp vdd vss csa
xcmfb fbp fbn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Sensor: electrodes to the proof mass, parasitics and the full quadrature matrix
vmass mass 0 8.75
cep inp mass 1p
cen inn mass 1p
cpp inp 0 1.5p
cpn inn 0 1.5p
cqp inp 0 0.5p
cqn inn 0 0.5p

* Integrator as the load at the +-300 dps range and the typical code; phii follows phir2, which it
* does for most of the clamp
xload outp outn vcm ib_int phir2 phir2_b phii phii_b int_outp int_outn int_sump int_sumn vdd vss
+ integrator_load

* Hold the integrator's DC point while phii is open; the inductors are open circuits above 1 Hz
lint_holdp int_outn int_sump 1e14
lint_holdn int_outp int_sumn 1e14

* Hold the DC point that the resets leave
* The inductors short each Cf and close an ideal common-mode loop at DC only, so the
* operating point is the one after a reset and after the refresh capacitors have settled.
lholdp inp outn 1e16
lholdn inn outp 1e16
lholdcm cmfb cmhold 1e16
bholdcm cmhold 0 v = v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcm)

* Break both outputs for double injection
* The common-mode feedback senses behind the break, so one break cuts every loop. A drive on
* one side only excites both modes, which the symmetric circuit keeps apart.
vbreakp fbp outp dc 0 ac 0
vbreakn fbn outn dc 0 ac 0
iinjp 0 fbp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
let index = 0
foreach conf reset_clamped reset_window open_clamped open_window
  echo "loop: configuration $conf"
  let closed = index lt 2
  let clamped = 1 - (index - 2*floor(index/2))
  alterparam ph1 = $&closed
  alterparam ph2 = $&clamped
  let index = index + 1
  reset

  * Inject voltage in series with one output
  alter @vbreakp[acmag] = 1
  alter @iinjp[acmag] = 0
  ac lin 1 1 1
  let a0 = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
  echo "a0_db = $&a0"

  * Start the sweep at 100 Hz
  * Gate and junction leakage hold the summing nodes below about 60 Hz at the hot corner,
  * where the loop through Cf has not yet formed.
  ac dec 40 100 1g
  let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
  let tv_cm = -(v(outp)+v(outn))/(v(fbp)+v(fbn))
  set first = $curplot

  * Inject current into the same output
  alter @vbreakp[acmag] = 0
  alter @iinjp[acmag] = 1
  ac dec 40 100 1g
  let ti = (i(vbreakp)-i(vbreakn))/(1-i(vbreakp)+i(vbreakn))
  let ti_cm = (i(vbreakp)+i(vbreakn))/(1-i(vbreakp)-i(vbreakn))

  * Combine the two injections
  let tv = {$first}.tv
  let tv_cm = {$first}.tv_cm
  let T = (tv*ti-1)/(tv+ti+2)
  let Tcm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
  wrdata loop_diff_{$conf}.dat T
  wrdata loop_cm_{$conf}.dat Tcm
end
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
