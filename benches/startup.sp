* CSA start-up as the proof mass ramps to 8.75 V with both resets held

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

* Start from power-up without an operating point; the proof mass ramps up while rst_n is held
.option rshunt=1e12
.include channel_start.spice

* rst_n stays low; the proof mass ramps from 0 V at 10 us and reaches 8.75 V at 110 us
.param t0=1

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps=0 t0={t0}
+ pm_start=0 pm_ramp_at=10u pm_ramp=100u

.save v(xbench.xdut.csa_outp) v(xbench.xdut.csa_outn) v(pm)

.control
set num_threads=1
set xtrtol=3
tran 1u 210u uic
let difference = v(xbench.xdut.csa_outp) - v(xbench.xdut.csa_outn)
let common = (v(xbench.xdut.csa_outp) + v(xbench.xdut.csa_outn)) / 2
set wr_singlescale
set wr_vecnames
wrdata startup.dat difference common
rusage time
.endc

.end
