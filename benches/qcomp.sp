Brace-Rate quadrature compensation matrix against full-scale quadrature
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/qcomp.spice
.include sensor.spice

* Case under test, stepped by the control block with alterparam
.param quad=300 qc_enable=0 qc_polarity=0 qc_code=0

* Frame clock 0 of the phases and of the drive angle is t_run
.param tc={1/182.4k} t_run={16*tc}

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_int ib_int 0 0
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Sensor with quadrature alone, and the primary signal
vproof pm_source 0 8.75
rproof pm_source pm 10k
xsensor pm inp inn 0 bench_sensor rate_dps=0 quad_dps={quad} t0={t_run}
xprimary primp primn bench_primary t0={t_run}

* Compensation matrix and its static pins
xqcomp primp primn inp inn qc_en qc_sign qc4 qc3 qc2 qc1 qc0 vdd vss qcomp
xqc_en qc_en bench_level level={vdd * qc_enable}
xqc_sign qc_sign bench_level level={vdd * qc_polarity}
xqc4 qc4 bench_level level={vdd * floor(qc_code / 16)}
xqc3 qc3 bench_level level={vdd * (floor(qc_code / 8) - 2 * floor(qc_code / 16))}
xqc2 qc2 bench_level level={vdd * (floor(qc_code / 4) - 2 * floor(qc_code / 8))}
xqc1 qc1 bench_level level={vdd * (floor(qc_code / 2) - 2 * floor(qc_code / 4))}
xqc0 qc0 bench_level level={vdd * (qc_code - 2 * floor(qc_code / 2))}

* Amplifier and common-mode feedback
xcsa inp inn outp outn outp outn phir1 phir1_b cmfb ib_csa vbp vdd vss csa
xcmfb outp outn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Ccds, clamp and R towards the integrator input
* The integrator cell as this load stopped the run at ff_1p32V_90C with a time step too small at ibias in
* the power-up of one case, so the bench keeps this network of the same devices.
xccdsp outp farp cap_cmim w=96.6u l=96.6u m=4
xccdsn outn farn cap_cmim w=96.6u l=96.6u m=4
xclampn farp phir2 farn vss sg13_lv_nmos w=10u l=0.13u ng=2 m=1 as=3.4p ad=1.9p ps=21.36u pd=10.76u
xclampp farn phir2_b farp vdd sg13_lv_pmos w=20u l=0.13u ng=2 m=1 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xrp1 farp rp1 vss rppd w=0.5u l=2432.5u m=1 b=0
xrp2 rp1 rp2 vss rppd w=0.5u l=2432.5u m=1 b=0
xrp3 rp2 rp3 vss rppd w=0.5u l=2432.5u m=1 b=0
xrp4 rp3 rp4 vss rppd w=0.5u l=2432.5u m=1 b=0
xrp5 rp4 rp5 vss rppd w=0.5u l=2432.5u m=1 b=0
xrp6 rp5 rp6 vss rppd w=0.5u l=2432.5u m=1 b=0
xrp7 rp6 rp7 vss rppd w=0.5u l=2432.5u m=1 b=0
xrp8 rp7 mid vss rppd w=0.5u l=2432.5u m=1 b=0
xrn1 farn rn1 vss rppd w=0.5u l=2432.5u m=1 b=0
xrn2 rn1 rn2 vss rppd w=0.5u l=2432.5u m=1 b=0
xrn3 rn2 rn3 vss rppd w=0.5u l=2432.5u m=1 b=0
xrn4 rn3 rn4 vss rppd w=0.5u l=2432.5u m=1 b=0
xrn5 rn4 rn5 vss rppd w=0.5u l=2432.5u m=1 b=0
xrn6 rn5 rn6 vss rppd w=0.5u l=2432.5u m=1 b=0
xrn7 rn6 rn7 vss rppd w=0.5u l=2432.5u m=1 b=0
xrn8 rn7 mid vss rppd w=0.5u l=2432.5u m=1 b=0

* Wire loads
cw_outp outp 0 30f
cw_outn outn 0 30f
cw_vcm vcm 0 60f
cw_primp primp 0 20f
cw_primn primn 0 20f

.include slot_phases.spice

* Start the common-mode control near its operating value; the reset clocks settle the rest
.ic v(cmfb)={vdd-0.52}

.control
set num_threads=1
set xtrtol=3
set wr_singlescale
set wr_vecnames
save outp outn vcm

* Cases: quadrature in dps, qc_en, qc_sign and the code.
* Each qc_sign setting meets the quadrature that it cancels, so the CSA never swings past full scale.
set names = ( off_pos off_neg unit_low unit_high bit0_low bit0_high bit1_low bit1_high bit2_low bit2_high bit3_low bit3_high bit4_low bit4_high )
set quads = ( 300 -300 -300 300 -300 300 -300 300 -300 300 -300 300 -300 300 )
set enables = ( 0 0 1 1 1 1 1 1 1 1 1 1 1 1 )
set polarities = ( 0 0 0 1 0 1 0 1 0 1 0 1 0 1 )
set codes = ( 0 0 0 0 1 1 2 2 4 4 8 8 16 16 )

let tc = 1/182.4k
let t_stop = 64.5*tc
let t_step = 0.5u
let case = 0
foreach name $names
  let case = case + 1
  echo "qcomp case $name: quad $quads[$&case] dps, qc_en $enables[$&case], qc_sign $polarities[$&case], code $codes[$&case]"
  alterparam quad = $quads[$&case]
  alterparam qc_enable = $enables[$&case]
  alterparam qc_polarity = $polarities[$&case]
  alterparam qc_code = $codes[$&case]
  reset
  tran $&t_step $&t_stop
  linearize outp outn vcm
  wrdata qcomp_{$name}.dat outp outn vcm
  rusage time
end
.endc
.end
