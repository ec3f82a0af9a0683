Brace-Rate CSA loop gain
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice

.param ph1=1 ph2=1

* Supplies, vcm and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
rcm mid vcm 1k
iib vdd ib 10u

* Static phases through the buffer resistance
vphir1 phir1_drv 0 {vdd*ph1}
rphir1 phir1_drv phir1 200
vphir1b phir1b_drv 0 {vdd*(1-ph1)}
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
xcsa inp inn outp outn fbp fbn phir1 phir1_b cmfb ib vbp vdd vss csa
xcmfb fbp fbn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Sensor: electrodes to the proof mass, parasitics and the full quadrature matrix
vmass mass 0 8.75
cep inp mass 1p
cen inn mass 1p
cpp inp 0 1.5p
cpn inn 0 1.5p
cqp inp 0 0.5p
cqn inn 0 0.5p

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

* Break both outputs for double injection
* The common-mode feedback senses behind the break, so one break cuts every loop. A drive on
* one side only excites both modes, which the symmetric circuit keeps apart.
vbreakp fbp outp dc 0 ac 0
vbreakn fbn outn dc 0 ac 0
iinjp 0 fbp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
let index = 0
foreach conf reset_clamped reset_window open_clamped open_window
  echo "loop: configuration $conf"
  let closed = index lt 2
  let clamped = 1 - (index - 2*floor(index/2))
  alterparam ph1 = $&closed
  alterparam ph2 = $&clamped
  let index = index + 1
  reset

  * Inject voltage in series with one output
  alter @vbreakp[acmag] = 1
  alter @iinjp[acmag] = 0
  ac lin 1 1 1
  let a0 = db(mag((v(outp)-v(outn))/(v(inp)-v(inn))))
  echo "a0_db = $&a0"

  * Start the sweep at 100 Hz
  * Gate and junction leakage hold the summing nodes below about 60 Hz at the hot corner,
  * where the loop through Cf has not yet formed.
  ac dec 40 100 1g
  let tv = -(v(outp)-v(outn))/(v(fbp)-v(fbn))
  let tv_cm = -(v(outp)+v(outn))/(v(fbp)+v(fbn))
  set first = $curplot

  * Inject current into the same output
  alter @vbreakp[acmag] = 0
  alter @iinjp[acmag] = 1
  ac dec 40 100 1g
  let ti = (i(vbreakp)-i(vbreakn))/(1-i(vbreakp)+i(vbreakn))
  let ti_cm = (i(vbreakp)+i(vbreakn))/(1-i(vbreakp)-i(vbreakn))

  * Combine the two injections
  let tv = {$first}.tv
  let tv_cm = {$first}.tv_cm
  let T = (tv*ti-1)/(tv+ti+2)
  let Tcm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
  wrdata loop_diff_{$conf}.dat T
  wrdata loop_cm_{$conf}.dat Tcm
end
rusage time
.endc
.end
