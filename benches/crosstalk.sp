* Whole channel crosstalk with one input at full scale and the clock phase moved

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

* Start from the operating point with rst_n held; the proof mass then ramps up
.option rshunt=1e12
.include channel_start.spice

* Reverse the input at clock 74, inside the CSA reset of slot 3: the rate outputs at clocks 76 and 124
* and the quadrature outputs at 100 and 148 then carry the input with weights 1, 0, 0 and -1
.param tclk={1 / (32 * 5.7k)} t0={12 * tclk} t_reverse={t0 + 74 * tclk}
.param trim_code=12
.param rate_dps=300
.param quad_dps=0
.param rate_angle=57.1

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps={rate_dps} quad_dps={quad_dps}
+ t0={t0} t_reverse={t_reverse} t_quad_reverse={t_reverse} rate_angle={rate_angle}
+ trim_code={trim_code}

.save v(ratep) v(raten) v(quadp) v(quadn) v(drdy) v(clk) v(rst_n)

.control
set num_threads=1
set numdgt=12
set xtrtol=3
* Cap the step at 0.1 us; with the drawn core some power-ups stopped with a time step too small at 0.25 us and more
tran 1u 0.8883m 0 0.1u
let rate = v(ratep) - v(raten)
let quad = v(quadp) - v(quadn)
let rst_n = v(rst_n)
let clk = v(clk)
let drdy = v(drdy)
set wr_singlescale
set wr_vecnames
wrdata channel.dat rst_n clk drdy rate quad
rusage time
.endc

.end
