Brace-Rate CSA input-referred noise
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice

* The CSA is the same on both ranges, so range75 only labels the run
.param range75=0
.param range_label={range75}
.param ph2=0

* Supplies, vcm and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rcm mid vcm 1k
iib vdd ib 10u

* Static phases through the buffer resistance, phir1 open
vphir1 phir1_drv 0 0
rphir1 phir1_drv phir1 200
vphir1b phir1b_drv 0 {vdd}
rphir1b phir1b_drv phir1_b 200
vphir2 phir2_drv 0 {vdd*ph2}
rphir2 phir2_drv phir2 200
vphir2b phir2b_drv 0 {vdd*(1-ph2)}
rphir2b phir2b_drv phir2_b 200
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

* Ccds, clamp and R towards the integrator input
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

* Hold the DC point that the resets leave
* The inductors short each Cf and close an ideal common-mode loop at DC only, so the
* operating point is the one after a reset and after the refresh capacitors have settled.
lholdp inp outn 1e16
lholdn inn outp 1e16
lholdcm cmfb cmhold 1e16
bholdcm cmhold 0 v = v(vbp) + 0.5*(v(outp)+v(outn)) - v(vcm)

* Clamp kT/C across the two Ccds in series
bktc ktc 0 v = 1.380649e-23*(temper+273.15)/28e-12

.control
set num_threads=1

* Scale the test charge to 1 deg/s from the settled vcm
op
let charge_volts = 0.03*(8.75 - v(vcm))
let ktc_var = v(ktc)

* Take the CSA gain at the drive frequency
echo "noise: gain at f_d, window load"
ac lin 1 5.7k 5.7k
let per_dps = mag(v(outp)-v(outn))*op1.charge_volts
let gain_uv_dps = per_dps*1e6
print gain_uv_dps

* Take the output noise at the drive frequency
echo "noise: output noise at f_d, window load"
noise v(outp,outn) vsig lin 1 5.7k 5.7k
let output_noise_nv = onoise_spectrum*1e9
let dps = onoise_spectrum*sqrt(2)/ac1.per_dps
print output_noise_nv
print dps

* Integrate the wideband noise frozen on Ccds at the end of the clamp
* Noise below f_d is removed by the double sampling, so the band starts there.
echo "noise: wideband noise with Ccds clamped"
alterparam ph2=1
reset
noise v(outp,outn) vsig dec 20 5.7k 1g
let sampled_var = onoise_total^2 + op1.ktc_var
let sampled_uv = sqrt(sampled_var)*1e6
print sampled_uv
let fs = 2*5.7k/3
let sampled_dps = pi/3.72*sqrt(sampled_var)/ac1.per_dps*sqrt(2/fs)
print sampled_dps
rusage time
.endc
.end
