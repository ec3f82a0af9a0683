* Bench sensor charge with the channel's clock edges

.include sensor.spice

* Electrodes held at vin, proof mass at 8.75 V
.param vin=0.6
vpm pm 0 8.75
vinp inp 0 {vin}
vinn inn 0 {vin}
xsensor pm inp inn 0 bench_sensor rate_dps=300 quad_dps=0 t0=0

* Clock into kit cells that switch at every edge, so the time step collapses there as in the channel
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 2.740227945080027e-06 5.482455890160054e-06)
rclk clk_source clk 200
xrx clk_rx clk vdd 0 sg13g2_buf_1
xdrive phase clk_rx vdd 0 sg13g2_buf_4
xdrive_b phase_b clk_rx vdd 0 sg13g2_inv_4
cphase phase 0 200f
cphase_b phase_b 0 200f
vvdd vdd 0 {vdd}

.save i(vinp) i(vinn) v(pm) v(inp) v(inn)

.control
set num_threads=1
set xtrtol=3
tran 0.1u 350.877u
* Full-scale charge expected at the electrodes' own voltage
let expected_fc = 1e15 * 18f * mean(v(pm) - (v(inp) + v(inn)) / 2)
echo "expected_fc = $&expected_fc"
set expected = $&expected_fc

* Differential charge that the electrodes deliver, and its projection on the rate phase
let charge = integ(i(vinp) - i(vinn))
linearize charge
let angle = 2 * pi * 5.7k * time
let in_phase = 2 * mean(charge * cos(angle))
let in_quadrature = 2 * mean(charge * sin(angle))
let rate_phase = 57.5 * pi / 180
let charge_fc = 1e15 * (in_phase * cos(rate_phase) + in_quadrature * sin(rate_phase))
let residue_fc = 1e15 * (in_quadrature * cos(rate_phase) - in_phase * sin(rate_phase))
let charge_error_pct = 100 * (charge_fc / $expected - 1)
let quadrature_pct = 100 * residue_fc / $expected
echo "charge_fc = $&charge_fc"
echo "charge_error_pct = $&charge_error_pct"
echo "quadrature_pct = $&quadrature_pct"
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
