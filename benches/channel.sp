* Whole channel converting full-scale rate, then its reverse, under cancelled quadrature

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

* Reset asserted in the rate - window of the first frame and released in step with the drive, so
* frame clock 0 moves by two drive periods; the rate reverses at clock 122 after the second release,
* inside the CSA reset of slot 5, so no window sees the ramp
.param tclk={1 / (32 * 5.7k)} t0={12 * tclk} t_hold={t0 + 60 * tclk} t_rehold={t0 + 61.5 * tclk}
.param t_reverse={t0 + 186 * tclk}
.param trim_code=12 range75=0

* Full-scale quadrature, cancelled at the CSA inputs by the compensation matrix
.param quad_dps=300
.param qc_sign=1
.param qc_code=22

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps=300 quad_dps={quad_dps} t0={t0}
+ t_reverse={t_reverse} t_hold={t_hold} t_rehold={t_rehold} trim_code={trim_code} range75={range75}
+ qc_en=1 qc_sign={qc_sign} qc_code={qc_code}

.save v(ratep) v(raten) v(quadp) v(quadn) v(drdy) v(clk) v(rst_n)

.control
set num_threads=1
set numdgt=12
set xtrtol=3
tran 1u 1.376m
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
