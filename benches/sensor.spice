* Bench sensor and pin drivers for the whole channel

* Sense electrodes: 1 pF at rest, +-9 fF in opposition at 300 deg/s, 1.5 pF parasitic each.
* The drive angle is zero at frame clock 0 (t0); the rate charge peaks at rate_angle, the quadrature
* charge 90 deg earlier. rate_dps holds until t_reverse, changes sign there and changes back at t_return,
* and is zero after t_zero; quad_dps changes sign at t_quad_reverse and back at t_quad_return.
.subckt bench_sensor pm inp inn vss params: rate_dps=300 quad_dps=0 t0=0 t_reverse=1 t_zero=1 rate_angle=57.5
+ t_quad_reverse=1 t_ramp=5u t_return=1 t_quad_return=1
.param fd=5.7k full_scale=300 swing=9f
cp pm inp 1p
cn pm inn 1p
cpar_p inp vss 1.5p
cpar_n inn vss 1.5p

* Reverse or stop the rate over t_ramp, because a step of charge is an impulse of current
brate_scale rate_scale 0 v = max(-1, min(1, 1 - 2 * (time - t_reverse) / t_ramp))
+ * max(-1, min(1, 1 - 2 * (time - t_return) / t_ramp)) * max(0, min(1, 1 - (time - t_zero) / t_ramp))
bquad_scale quad_scale 0 v = max(-1, min(1, 1 - 2 * (time - t_quad_reverse) / t_ramp))
+ * max(-1, min(1, 1 - 2 * (time - t_quad_return) / t_ramp))

* Moving charge of each electrode as a voltage across 1 pF, copied into the electrode.
* A capacitor integrates charge exactly under any time step, which a B-source derivative does not.
bqp qp 0 v = swing / full_scale * (rate_dps * v(rate_scale)
+ * cos(2 * pi * fd * (time - t0) - rate_angle * pi / 180)
+ + quad_dps * v(quad_scale) * cos(2 * pi * fd * (time - t0) - (rate_angle - 90) * pi / 180)) * (v(pm) - v(inp)) / 1p
bqn qn 0 v = -swing / full_scale * (rate_dps * v(rate_scale)
+ * cos(2 * pi * fd * (time - t0) - rate_angle * pi / 180)
+ + quad_dps * v(quad_scale) * cos(2 * pi * fd * (time - t0) - (rate_angle - 90) * pi / 180)) * (v(pm) - v(inn)) / 1p
vqp qp qp_plate 0
vqn qn qn_plate 0
cqp qp_plate 0 1p
cqn qn_plate 0 1p
fp pm inp vqp 1
fn pm inn vqn 1
.ends bench_sensor

* Primary signal for the quadrature compensation: 0.4 V peak differential, in phase with the displacement
.subckt bench_primary primp primn params: t0=0 rate_angle=57.5
.param fd=5.7k
bp sp 0 v = 0.6 + 0.2 * cos(2 * pi * fd * (time - t0) - (rate_angle - 90) * pi / 180)
bn sn 0 v = 0.6 - 0.2 * cos(2 * pi * fd * (time - t0) - (rate_angle - 90) * pi / 180)
rp sp primp 1k
rn sn primn 1k
.ends bench_primary

* Static digital pin through 1 kohm
.subckt bench_level pin params: level=0
v1 source 0 {level}
r1 source pin 1k
.ends bench_level

* Whole channel with its bench: supply, proof mass, bias, clock, reset, static pins, sensor and loads.
* The rate charge peaks 57.1 deg after frame clock 0 by default, the quadrature null at tt.
* rst_n is released at t_release and asserted again from t_hold to t_rehold; the proof mass ramps from
* pm_start to 8.75 V over pm_ramp, starting at pm_ramp_at.
.subckt channel_bench ratep raten quadp quadn drdy rst_n clk pm vdd params: rate_dps=300 quad_dps=0
+ t0=27.4u t_reverse=1 t_zero=1 t_quad_reverse=1 rate_angle=57.1 trim_code=12 range75=0 t_hold=1 t_rehold=2
+ pm_start=0 pm_ramp_at=1u pm_ramp=40u qc_en=0 qc_sign=0 qc_code=0 t_return=1 t_quad_return=1
* Frame clock 0 (t0) is the third rising clk edge after rst_n rises, past the two-flop synchronizer
.param tclk={1 / (32 * 5.7k)} t_release={t0 - 2.5 * tclk}

* Supply, proof mass and bias current
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vproof pm_source 0 pwl(0 {pm_start} {pm_ramp_at} {pm_start} {pm_ramp_at + pm_ramp} 8.75)
rproof pm_source pm 10k
vbias_source bias_source 0 {vdd}
ibias bias_source ibias 10u
ribias bias_source ibias 100meg

* Clock and reset with real edges
* The period is 182.4 kHz rounded to a 2^-40 s grid (0.25 ps short). With a period that does not divide
* exactly, ngspice's pulse source loses the end of some rising edges, the solver steps over them, and the
* sequencer's co-simulation falls behind the analog time. Keep the 1 ns edges: with 5 ns edges the runs at
* ss_1p08V_m10C stopped at power-up with a time step too small at the supply node.
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n 2.740227945080027e-06 5.482455890160054e-06)
rclk clk_source clk 200
vrst rst_source 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd} {t_hold} {vdd} {t_hold + 1n} 0
+ {t_rehold} 0 {t_rehold + 1n} {vdd})
rrst rst_source rst_n 1k

* Static pins
xrange range75 bench_level level={range75 * vdd}
xtrim4 trim4 bench_level level={vdd * floor(trim_code / 16)}
xtrim3 trim3 bench_level level={vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
xtrim2 trim2 bench_level level={vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
xtrim1 trim1 bench_level level={vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
xtrim0 trim0 bench_level level={vdd * (trim_code - 2 * floor(trim_code / 2))}
xqc_en qc_en bench_level level={vdd * qc_en}
xqc_sign qc_sign bench_level level={vdd * qc_sign}
xqc4 qc4 bench_level level={vdd * floor(qc_code / 16)}
xqc3 qc3 bench_level level={vdd * (floor(qc_code / 8) - 2 * floor(qc_code / 16))}
xqc2 qc2 bench_level level={vdd * (floor(qc_code / 4) - 2 * floor(qc_code / 8))}
xqc1 qc1 bench_level level={vdd * (floor(qc_code / 2) - 2 * floor(qc_code / 4))}
xqc0 qc0 bench_level level={vdd * (qc_code - 2 * floor(qc_code / 2))}

* Sensor and primary signal
xsensor pm inp inn 0 bench_sensor rate_dps={rate_dps} quad_dps={quad_dps} t0={t0} t_reverse={t_reverse}
+ t_zero={t_zero} t_quad_reverse={t_quad_reverse} rate_angle={rate_angle} t_return={t_return}
+ t_quad_return={t_quad_return}
xprimary primp primn bench_primary t0={t0} rate_angle={rate_angle}

* Channel with 2 pF on each output pin
xdut vdd 0 inp inn primp primn clk rst_n ibias range75 trim4 trim3 trim2 trim1 trim0
+ qc_en qc_sign qc4 qc3 qc2 qc1 qc0 ratep raten quadp quadn drdy brace_rate
cratep ratep 0 2p
craten raten 0 2p
cquadp quadp 0 2p
cquadn quadn 0 2p
cdrdy drdy 0 2p
.ends channel_bench
