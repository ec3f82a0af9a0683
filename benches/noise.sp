Brace-Rate CSA and integrator noise
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include integrator_load.spice

.param range75=0
.param trim_code=12
.param ph2=0
.param gain_only=0

* Choose pivots for accuracy: the sparse solver keeps the pivot order of a sweep's first point, and at
* its default relative threshold (1e-3) that can spoil the top of a sweep to 1 GHz. The clamped sweep is
* repeated at 0.1 below, and the noise command refuses the figure unless the two agree.
.option pivrel=1e-2

* Capacitor geometry of Ccds, a Cint unit, a notch sample unit and a notch feedback capacitor
.param ccds_w=68.3u ccds_l=68.3u ccds_m=8
.param cint_w=23.545u cint_l=23.545u cint_m=1
.param sample_w=18.2u sample_l=18.2u sample_m=1
.param feedback_w=18.2u feedback_l=18.2u feedback_m=2

* Supplies and the bias block, which makes vcm
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib ib_int ib_rate ib_quad vdd vss bias
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Static phases through the buffer resistance, phir1 open, phii with phir2
vphir1 phir1_drv 0 0
rphir1 phir1_drv phir1 200
vphir1b phir1b_drv 0 {vdd}
rphir1b phir1b_drv phir1_b 200
vphir2 phir2_drv 0 {vdd*ph2}
rphir2 phir2_drv phir2 200
vphir2b phir2b_drv 0 {vdd*(1-ph2)}
rphir2b phir2b_drv phir2_b 200
vphii phii_drv 0 {vdd*ph2}
rphii phii_drv phii 200
vphiib phiib_drv 0 {vdd*(1-ph2)}
rphiib phiib_drv phii_b 200
vcm1 cm1_drv 0 0
rcm1 cm1_drv cm1 200
vcm1b cm1b_drv 0 {vdd}
rcm1b cm1b_drv cm1_b 200
vcm2 cm2_drv 0 {vdd}
rcm2 cm2_drv cm2 200
vcm2b cm2b_drv 0 0
rcm2b cm2b_drv cm2_b 200

* Amplifier and common-mode feedback
xcsa inp inn outp outn outp outn phir1 phir1_b cmfb ib vbp vdd vss csa
xcmfb outp outn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Sensor: electrodes to the proof mass, parasitics and the full quadrature matrix
vmass mass 0 8.75
cep inp mass 1p
cen inn mass 1p
cpp inp 0 1.5p
cpn inn 0 1.5p
cqp inp 0 0.5p
cqn inn 0 0.5p

* Rate charge in opposition through 1 fF, scaled to 1 deg/s after the operating point
vsig sigp 0 dc 0 ac 1
esig sign 0 sigp 0 -1
csigp sigp inp 1f
csign sign inn 1f

* Integrator as the load, at the range and trim code under test
xload outp outn vcm ib_int phir2 phir2_b phii phii_b int_outp int_outn int_sump int_sumn vdd vss
+ integrator_load range75={range75} trim_code={trim_code}

* Hold the integrator's DC point while phii is open; the inductors are open circuits above 1 Hz
lint_holdp int_outn int_sump 1e14
lint_holdn int_outp int_sumn 1e14

* Hold the DC point that the resets leave
* The inductors short each Cf and close an ideal common-mode loop at DC only, so the
* operating point is the one after a reset and after the refresh capacitors have settled.
lholdp inp outn 1e16
lholdn inn outp 1e16
lholdcm cmfb cmhold 1e16
bholdcm cmhold 0 v = v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcm)

* Capacitors at the corner, each on its own source
vccds ccds_drive 0 dc 0 ac 1
xccds ccds_drive 0 cap_cmim w={ccds_w} l={ccds_l} m={ccds_m}
vcint cint_drive 0 dc 0 ac 1
xcint cint_drive 0 cap_cmim w={cint_w} l={cint_l} m={cint_m}
vsample sample_drive 0 dc 0 ac 1
xsample sample_drive 0 cap_cmim w={sample_w} l={sample_l} m={sample_m}
vfeedback feedback_drive 0 dc 0 ac 1
xfeedback feedback_drive 0 cap_cmim w={feedback_w} l={feedback_l} m={feedback_m}

* Carry the temperature and the run's extent into the control block
btemp temp_node 0 v = temper
bgain_only gain_only_node 0 v = {gain_only}

.control
set num_threads=1
echo "noise: CSA and integrator, an estimate from .noise and not a periodic noise analysis"

* Take the operating point and the test charge per deg/s
op
let charge_volts = 0.03*(8.75 - v(vcm))
let temperature_c = v(temp_node)
print temperature_c
let fd = 5.7k
let gain_only = v(gain_only_node)

* Take the gains and capacitors at f_d
echo "noise: gains and capacitors at f_d"
ac lin 1 5.7k 5.7k
let csa_v_per_dps = mag(v(outp)-v(outn))*op1.charge_volts
let int_v_per_dps = mag(v(int_outp)-v(int_outn))*op1.charge_volts
let ccds_f = mag(i(vccds))/(2*pi*op1.fd)
let cint_unit_f = mag(i(vcint))/(2*pi*op1.fd)
let sample_unit_f = mag(i(vsample))/(2*pi*op1.fd)
let feedback_f = mag(i(vfeedback))/(2*pi*op1.fd)
print csa_v_per_dps int_v_per_dps ccds_f cint_unit_f sample_unit_f feedback_f

* Stop after the gains at the trim point
if op1.gain_only < 0.5

* Take the CSA output noise at f_d/3 and f_d, where the window and notch weigh it
echo "noise: CSA at f_d/3 and f_d, window"
noise v(outp,outn) vsig lin 2 1.9k 5.7k
setplot previous
let csa_noise_fd3 = onoise_spectrum[0]
let csa_noise_fd = onoise_spectrum[1]
print csa_noise_fd3 csa_noise_fd

* Write the CSA spectrum for its low-frequency corner
echo "noise: CSA spectrum, window"
noise v(outp,outn) vsig dec 10 10 10meg
setplot previous
wrdata csa_spectrum.dat onoise_spectrum

* Sum the rppd segments of the integrator's R at its output, as at the CSA output
echo "noise: integrator R at f_d, window"
noise v(int_outp,int_outn) vsig lin 1 5.7k 5.7k 1
let r_var = 0
foreach segment fp1 fp2 fp3 fp4 tp4 tp3 tp2 tp1 tp0 fn1 fn2 fn3 fn4 tn4 tn3 tn2 tn1 tn0
  let r_var = r_var + onoise_n.xload.xint.xr{$segment}.nr1^2
end
let r_noise_int = sqrt(r_var)
print r_noise_int

* Integrate the wideband CSA noise that the clamp freezes on Ccds
* The band starts at 4/3 f_d, above the two aliases that the window sum takes.
echo "noise: CSA wideband noise with Ccds clamped"
alterparam ph2=1
reset
noise v(outp,outn) vsig dec 20 7.6k 1g
let clamped_rms = onoise_total
print clamped_rms
option pivrel=0.1
noise v(outp,outn) vsig dec 20 7.6k 1g
let clamped_rms_pivot = onoise_total
print clamped_rms_pivot
end
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
