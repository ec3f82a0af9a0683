* CSA start-up after the proof-mass ramp

.include ../spice/brace_rate.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/qcomp.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include ../build/netlist/notch.spice
.include ../build/netlist/notch_amp.spice
.include sensor.spice

* Power up from 0 V
* The deck sets no initial condition on any node, so the CSA, its CMFB and every other block
* start from 0 V when the supply steps on under uic. channel_start.spice is left out for that reason.
.option rshunt=1e12

* Ramp the proof mass under reset, then release rst_n
* The proof mass ramps from 10 us to 110 us with rst_n low, and rst_n rises at 112.4 us, two and a
* half clocks before frame clock 0 (t0). settle_measure.py takes the ramp and the release from the record.
.param tclk={1 / (32 * 5.7k)} t0={23 * tclk}

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps=0 quad_dps=0 t0={t0}
+ pm_start=0 pm_ramp_at=10u pm_ramp=100u

.save v(pm) v(rst_n) v(vdd) v(xbench.xdut.vcm) v(xbench.xdut.csa_outp) v(xbench.xdut.csa_outn)

.control
set num_threads=1
set numdgt=12
set xtrtol=3

tran 1u 215u uic

* Write the record
let proof_mass = v(pm)
let reset_n = v(rst_n)
let supply = v(vdd)
let vcm = v(xbench.xdut.vcm)
let outp = v(xbench.xdut.csa_outp)
let outn = v(xbench.xdut.csa_outn)
set wr_singlescale
set wr_vecnames
wrdata startup.dat proof_mass reset_n supply vcm outp outn
rusage time
.endc

.end
