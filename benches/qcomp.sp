Brace-Rate quadrature compensation matrix against full-scale quadrature
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/qcomp.spice
.include sensor.spice

* Frame clock 0 of the phases and of the drive angle is t_run
.param tc={1/182.4k} t_run={16*tc}

* Quadrature at the start and the time at which it reverses, written with the case schedule
.param quad=-300 quad_flip=1

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
* Load the ibias pin with 1 pF as a pad would. Two runs that stopped with a time step too small at
* ibias without it finished with it.
cw_ibias ibias 0 1p
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_int ib_int 0 0
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Sensor with quadrature alone, reversing once, and the primary signal
vproof pm_source 0 8.75
rproof pm_source pm 10k
xsensor pm inp inn 0 bench_sensor rate_dps=0 quad_dps={quad} t0={t_run} t_quad_reverse={quad_flip}
xprimary primp primn bench_primary t0={t_run}

* Compensation matrix
xqcomp primp primn inp inn qc_en qc_sign qc4 qc3 qc2 qc1 qc0 vdd vss qcomp

* Calibration charge: 16 units of the kit's MIM model on each side, with no switch or wiring, driven
* like the matrix at qc_sign high times v(cal_sign). It follows the capacitor corner as a drawn unit does.
bcalp calp 0 v = -v(cal_sign) * 0.2 * cos(2 * pi * 5.7k * (time - t_run) - (57.5 - 90) * pi / 180)
bcaln caln 0 v = v(cal_sign) * 0.2 * cos(2 * pi * 5.7k * (time - t_run) - (57.5 - 90) * pi / 180)
ccalp calp inp cmim_core w=3.175 l=3.175 m=16
ccaln caln inn cmim_core w=3.175 l=3.175 m=16

* Case schedule: one case a slot, the static pins and the calibration sign changing at clocks 2.5
* and 3 of a slot while the CSA is in reset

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

* Give the unit plates that float while their switches change a DC path
.option rshunt=1e12

* Start the common-mode control near its operating value; the reset clocks settle the rest
.ic v(cmfb)={vdd-0.52}

.control
set num_threads=1
set xtrtol=3
set wr_singlescale
set wr_vecnames
save outp outn vcm

* Run the schedule, 16 clocks of reset and then one slot a case
let tc = 1/182.4k
let slots = 20
let t_stop = (16 + 24*slots + 0.25)*tc
echo "qcomp: $&slots slots"
tran 0.5u $&t_stop
linearize outp outn vcm
wrdata qcomp.dat outp outn vcm
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
