* Whole channel crosstalk with both inputs at full scale and the clock phase moved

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

* Reverse the rate at clock 26 and back at 122, and the quadrature at 74 and back at 170, each inside the
* CSA reset of its slot. The rate outputs at clocks 76, 124 and 172 then carry the rate with weights 0, -1, 0
* and the quadrature with 1, 0, -1; the quadrature outputs at 100, 148 and 196 carry the rate with -1, 0, 1
* and the quadrature with 0, -1, 0. Each leak is half the difference of the first and third outputs of its
* kind. Those hold none of their own input, come from the same notch feedback capacitor, and see the
* product of the two inputs (about 0.6 mV at tt) with weight 0. The gain of the first outputs after the
* release and the offset of every second output differ from the others by up to 0.36% of full scale
* (rate_step_pct at ff_1p32V_90C), and none of these enters a leak.
.param tclk={1 / (32 * 5.7k)} t0={12 * tclk}
.param t_reverse={t0 + 26 * tclk} t_return={t0 + 122 * tclk}
.param t_quad_reverse={t0 + 74 * tclk} t_quad_return={t0 + 170 * tclk}
.param trim_code=12
.param rate_angle=57.1

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps=300 quad_dps=300
+ t0={t0} t_reverse={t_reverse} t_return={t_return} t_quad_reverse={t_quad_reverse}
+ t_quad_return={t_quad_return} rate_angle={rate_angle} trim_code={trim_code}

.save v(ratep) v(raten) v(quadp) v(quadn) v(drdy) v(clk) v(rst_n)

.control
set num_threads=1
set numdgt=12
set xtrtol=3
tran 1u 1.147m
let rate = v(ratep) - v(raten)
let quad = v(quadp) - v(quadn)
let rst_n = v(rst_n)
let clk = v(clk)
let drdy = v(drdy)
set wr_singlescale
set wr_vecnames
wrdata channel.dat rst_n clk drdy rate quad
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
