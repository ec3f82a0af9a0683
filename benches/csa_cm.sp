Brace-Rate CSA output common mode with the running CMFB clock
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include integrator_load.spice

.param tc={1/182.4k} t_run={16*tc} t_stop={t_run + 192*tc}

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

* Sensor at rest: electrodes to the proof mass, parasitics and the full quadrature matrix
vmass mass 0 8.75
cep inp mass 1p
cen inn mass 1p
cpp inp 0 1.5p
cpn inn 0 1.5p
cqp inp 0 0.5p
cqn inn 0 0.5p

* Integrator as the load at the +-300 dps range and the typical code
xload outp outn vcm ib_int phir2 phir2_b phii phii_b int_outp int_outn int_sump int_sumn vdd vss
+ integrator_load

* Wire loads
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_vcm vcm 0 60f

.include slot_phases.spice

* Start the common-mode control near its operating value; the reset clocks settle the rest
.ic v(cmfb)={vdd-0.52}

* Give the open integrator nodes a DC path so that the operating point converges
.option rshunt=1e12

.control
set num_threads=1
save outp outn vcm
let tc = 1/182.4k
let t_run = 16*tc
let t_stop = t_run + 192*tc
* Let the step grow to 2 us between clock edges; the error peaks at the edges, where ngspice steps anyway
tran 0.5u $&t_stop 0 2u

* Worst output common-mode error over the running frames
let error = 1000*((v(outp) + v(outn))/2 - v(vcm))
let running = time ge t_run
let high = vecmax(error*running - 1e6*(1 - running))
let low = vecmin(error*running + 1e6*(1 - running))
let worst = high
if abs(low) > abs(high)
  let worst = low
end
let magnitude = abs(worst)
echo "cm_high_mv = $&high"
echo "cm_low_mv = $&low"
echo "cm_error_mv = $&magnitude"
set wr_singlescale
wrdata csa_cm.dat error
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
