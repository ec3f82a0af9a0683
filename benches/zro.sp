* Whole channel zero-rate output, from two rate outputs after one full-scale frame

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

* Rate on for the windows behind the first rate output, off for the newer window behind the second
.param tclk={1 / (32 * 5.7k)} t0={12 * tclk} t_zero={t0 + 98 * tclk}
.param trim_code=12

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps=300 quad_dps=0 t0={t0}
+ t_zero={t_zero} trim_code={trim_code}

.save v(ratep) v(raten) v(quadp) v(quadn) v(drdy) v(clk) v(rst_n)

.control
set num_threads=1
set numdgt=12
set xtrtol=3
tran 1u 0.757m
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
