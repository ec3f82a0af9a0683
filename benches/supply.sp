* Whole channel supply current over one frame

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

.param tclk={1 / (32 * 5.7k)} t0={12 * tclk}
.param trim_code=12

xbench ratep raten quadp quadn drdy rst_n clk pm vdd channel_bench rate_dps=300 t0={t0} trim_code={trim_code}

.save i(v.xbench.vsupply)

.control
set num_threads=1
set xtrtol=3
tran 1u 606u
* Average from frame clock 2 to 98, one frame
meas tran supply_avg avg i(v.xbench.vsupply) from=76.75u to=603.07u
let idd_ma = -1e3 * supply_avg
echo "idd_ma = $&idd_ma"
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
