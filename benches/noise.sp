Brace-Rate input-referred noise
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include integrator_load.spice

.param range75=0
.param ph2=0

* Capacitors of the sampled terms
.param ccds_series=28p
.param cint={0.835p*(4 - 3*range75)}
.param notch_sample=0.5p
.param notch_feedback=1p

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

* Integrator as the load, at the range under test and the typical code
xload outp outn vcm ib_int phir2 phir2_b phii phii_b int_outp int_outn int_sump int_sumn vdd vss
+ integrator_load range75={range75}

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

* Carry kT (in 1e-21 J) and the capacitors (in pF) into the control block
bkt kt 0 v = 1.380649e-2*(temper + 273.15)
bccds ccds_pf 0 v = {ccds_series*1e12}
bcint cint_pf 0 v = {cint*1e12}
bnotchs notch_sample_pf 0 v = {notch_sample*1e12}
bnotchf notch_feedback_pf 0 v = {notch_feedback*1e12}

.control
set num_threads=1
echo "noise: an estimate from .noise at the drive frequency and kT/C, not a periodic noise analysis"

* Scale the test charge to 1 deg/s from the settled vcm
op
let charge_volts = 0.03*(8.75 - v(vcm))
let kt = v(kt)*1e-21
let ccds_series = v(ccds_pf)*1e-12
let cint = v(cint_pf)*1e-12
let notch_sample = v(notch_sample_pf)*1e-12
let notch_feedback = v(notch_feedback_pf)*1e-12
* The outputs come at fs, and each is the mean of two window samples, one of them shared with the
* output before it. One rms unit of error in every sample, or in every output, therefore reads
* sqrt(2/fs) units per rtHz well below fs/2.
let fd = 5.7k
let fs = 2*fd/3
let per_output = sqrt(2/fs)

* Take the gains at f_d at the CSA and the integrator outputs
* A window sample is 3.72 times the integrator's amplitude at f_d, from the window integral of the
* CDS-referenced input, 2 sin x + pi cos x at x = 32.5 degrees.
echo "noise: gains at f_d, window"
ac lin 1 5.7k 5.7k
let csa_per_dps = mag(v(outp)-v(outn))*op1.charge_volts
let int_per_dps = mag(v(int_outp)-v(int_outn))*op1.charge_volts
let gain_uv_dps = csa_per_dps*1e6
let sample_mv_dps = 3.72*int_per_dps*1e3
print gain_uv_dps
print sample_mv_dps
set gains = $curplot

* Refer the CSA's output noise at f_d to the input
echo "noise: CSA at f_d, window"
noise v(outp,outn) vsig lin 1 5.7k 5.7k 1
let output_noise_nv = onoise_spectrum*1e9
let csa_dps = onoise_spectrum*sqrt(2)/{$gains}.csa_per_dps
print output_noise_nv
print csa_dps
set csa_plot = $curplot

* Sum the rppd segments of the integrator's R at its output, as at the CSA output
echo "noise: integrator R at f_d, window"
noise v(int_outp,int_outn) vsig lin 1 5.7k 5.7k 1
let r_var = 0
foreach segment fp1 fp2 fp3 fp4 tp4 tp3 tp2 tp1 tp0 fn1 fn2 fn3 fn4 tn4 tn3 tn2 tn1 tn0
  let r_var = r_var + onoise_n.xload.xint.xr{$segment}.nr1^2
end
let integrator_dps = sqrt(r_var)*sqrt(2)/{$gains}.int_per_dps
print integrator_dps
set integrator_plot = $curplot

* Refer the notch's sampled kT/C to the input
* Each update takes two 0.5 pF samples on each side and a freshly reset 1 pF feedback capacitor,
* so every output carries its own error. The charge transfer's own noise is not counted.
let notch_var = 2*op1.kt*(2*op1.notch_sample/op1.notch_feedback^2 + 1/op1.notch_feedback)
let notch_dps = sqrt(notch_var)/(3.72*{$gains}.int_per_dps)*op1.per_output
print notch_dps

* Refer the kT/C that each side's Cint keeps when phii opens to the input
let reset_var = 2*op1.kt/op1.cint
let reset_dps = sqrt(reset_var)/(3.72*{$gains}.int_per_dps)*op1.per_output
print reset_dps

* Refer the clamp's kT/C across the two Ccds in series to the input
* A constant error on Ccds integrates to pi/3.72 of the full-scale window integral.
let clamp_var = op1.kt/op1.ccds_series
let clamp_dps = pi/3.72*sqrt(clamp_var)/{$gains}.csa_per_dps*op1.per_output
print clamp_dps

* Integrate the wideband CSA noise that the clamp freezes on Ccds
* Noise below f_d is removed by the double sampling, so the band starts there.
echo "noise: CSA wideband noise with Ccds clamped"
alterparam ph2=1
reset
noise v(outp,outn) vsig dec 20 5.7k 1g
let frozen_uv = onoise_total*1e6
let frozen_dps = pi/3.72*onoise_total/{$gains}.csa_per_dps*op1.per_output
print frozen_uv
print frozen_dps

* Add the terms
let sampled_var = {$integrator_plot}.notch_dps^2 + {$integrator_plot}.reset_dps^2 + {$integrator_plot}.clamp_dps^2
let dps = sqrt({$csa_plot}.csa_dps^2 + {$integrator_plot}.integrator_dps^2 + sampled_var + frozen_dps^2)
print dps
rusage time
.endc
.end
