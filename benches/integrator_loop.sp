Loop gain of the integrator amplifier
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice

.param vdd=1.2
.param closed=1
.param r75=0
.param code=12

* Supply the amplifier, vcm and bias
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 1k
iib vdd ib 10u

* Hold the CSA outputs at rest
vcsa csa 0 {vdd/2}
rcsap csa inp 1k
rcsan csa inn 1k

* Open the clamp as in the window and set phii
vphir2 phir2s 0 0
vphir2b phir2bs 0 {vdd}
vphii phiis 0 {vdd*closed}
vphiib phiibs 0 {vdd*(1-closed)}
rphir2 phir2s phir2 200
rphir2b phir2bs phir2_b 200
rphii phiis phii 200
rphiib phiibs phii_b 200

* Set the range and trim pins
vrange ranges 0 {vdd*r75}
rrange ranges range75 1k
vt4 t4s 0 {vdd*floor(code/16)}
vt3 t3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0s 0 {vdd*(code-2*floor(code/2))}
rt4 t4s t4 1k
rt3 t3s t3 1k
rt2 t2s t2 1k
rt1 t1s t1 1k
rt0 t0s t0 1k

* Break the summing nodes and the common-mode sense at the cell's break ports
xint inp inn outp outn vcm ib phir2 phir2_b phii phii_b range75 t4 t3 t2 t1 t0 vdd 0
+ sump sumn ainp ainn cmsense cmin integrator

* Hold the DC point with phii open. The inductors are open circuits above 1 Hz.
lholdp outn sump 1e14
lholdn outp sumn 1e14

* Load with the notch sample capacitance
xclp outp 0 cap_cmim w=36.46u l=36.46u
xcln outn 0 cap_cmim w=36.46u l=36.46u

* Place Tian probes at the amplifier inputs and in the common-mode loop
vdp sump ainp dc 0 ac 0
vdn sumn ainn dc 0 ac 0
idp 0 sump dc 0 ac 0
idn 0 sumn dc 0 ac 0
vcp cmsense cmin dc 0 ac 0
icp 0 cmsense dc 0 ac 0

.control
set num_threads=1

* Measure configuration reset_300
echo "loop gain, configuration reset_300"
alterparam closed=1
alterparam r75=0
reset

* Inject differentially, voltage then current
alter vdp acmag=1
alter vdn acmag=1
alter vdn acphase=180
ac dec 20 1 1g
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
alter idn acphase=180
ac dec 20 1 1g
alter idp acmag=0
alter idn acmag=0

* Inject in common mode, voltage then current
alter vcp acmag=1
ac dec 20 1 1g
alter vcp acmag=0
alter icp acmag=1
ac dec 20 1 1g
alter icp acmag=0

* Combine the injections and write the loop gains
let vx1 = (ac1.v(sump) - ac1.v(sumn))/2
let ii1 = (ac1.i(vdp) - ac1.i(vdn))/2
let vx2 = (ac2.v(sump) - ac2.v(sumn))/2
let ii2 = (ac2.i(vdp) - ac2.i(vdn))/2
let T = -1/(1-1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let cx1 = ac3.v(cmsense)
let ci1 = ac3.i(vcp)
let cx2 = ac4.v(cmsense)
let ci2 = ac4.i(vcp)
let Tcm = -1/(1-1/(2*(ci1*cx2 - cx1*ci2) + cx1 + ci2))
wrdata loop_diff_reset_300.dat T
wrdata loop_cm_reset_300.dat Tcm

* Measure configuration reset_75
echo "loop gain, configuration reset_75"
alterparam closed=1
alterparam r75=1
reset

* Inject differentially, voltage then current
alter vdp acmag=1
alter vdn acmag=1
alter vdn acphase=180
ac dec 20 1 1g
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
alter idn acphase=180
ac dec 20 1 1g
alter idp acmag=0
alter idn acmag=0

* Inject in common mode, voltage then current
alter vcp acmag=1
ac dec 20 1 1g
alter vcp acmag=0
alter icp acmag=1
ac dec 20 1 1g
alter icp acmag=0

* Combine the injections and write the loop gains
let vx1 = (ac5.v(sump) - ac5.v(sumn))/2
let ii1 = (ac5.i(vdp) - ac5.i(vdn))/2
let vx2 = (ac6.v(sump) - ac6.v(sumn))/2
let ii2 = (ac6.i(vdp) - ac6.i(vdn))/2
let T = -1/(1-1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let cx1 = ac7.v(cmsense)
let ci1 = ac7.i(vcp)
let cx2 = ac8.v(cmsense)
let ci2 = ac8.i(vcp)
let Tcm = -1/(1-1/(2*(ci1*cx2 - cx1*ci2) + cx1 + ci2))
wrdata loop_diff_reset_75.dat T
wrdata loop_cm_reset_75.dat Tcm

* Measure configuration window_300
echo "loop gain, configuration window_300"
alterparam closed=0
alterparam r75=0
reset

* Inject differentially, voltage then current
alter vdp acmag=1
alter vdn acmag=1
alter vdn acphase=180
ac dec 20 1 1g
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
alter idn acphase=180
ac dec 20 1 1g
alter idp acmag=0
alter idn acmag=0

* Inject in common mode, voltage then current
alter vcp acmag=1
ac dec 20 1 1g
alter vcp acmag=0
alter icp acmag=1
ac dec 20 1 1g
alter icp acmag=0

* Combine the injections and write the loop gains
let vx1 = (ac9.v(sump) - ac9.v(sumn))/2
let ii1 = (ac9.i(vdp) - ac9.i(vdn))/2
let vx2 = (ac10.v(sump) - ac10.v(sumn))/2
let ii2 = (ac10.i(vdp) - ac10.i(vdn))/2
let T = -1/(1-1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let cx1 = ac11.v(cmsense)
let ci1 = ac11.i(vcp)
let cx2 = ac12.v(cmsense)
let ci2 = ac12.i(vcp)
let Tcm = -1/(1-1/(2*(ci1*cx2 - cx1*ci2) + cx1 + ci2))
wrdata loop_diff_window_300.dat T
wrdata loop_cm_window_300.dat Tcm

* Measure configuration window_75
echo "loop gain, configuration window_75"
alterparam closed=0
alterparam r75=1
reset

* Inject differentially, voltage then current
alter vdp acmag=1
alter vdn acmag=1
alter vdn acphase=180
ac dec 20 1 1g
alter vdp acmag=0
alter vdn acmag=0
alter idp acmag=1
alter idn acmag=1
alter idn acphase=180
ac dec 20 1 1g
alter idp acmag=0
alter idn acmag=0

* Inject in common mode, voltage then current
alter vcp acmag=1
ac dec 20 1 1g
alter vcp acmag=0
alter icp acmag=1
ac dec 20 1 1g
alter icp acmag=0

* Combine the injections and write the loop gains
let vx1 = (ac13.v(sump) - ac13.v(sumn))/2
let ii1 = (ac13.i(vdp) - ac13.i(vdn))/2
let vx2 = (ac14.v(sump) - ac14.v(sumn))/2
let ii2 = (ac14.i(vdp) - ac14.i(vdn))/2
let T = -1/(1-1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
let cx1 = ac15.v(cmsense)
let ci1 = ac15.i(vcp)
let cx2 = ac16.v(cmsense)
let ci2 = ac16.i(vcp)
let Tcm = -1/(1-1/(2*(ci1*cx2 - cx1*ci2) + cx1 + ci2))
wrdata loop_diff_window_75.dat T
wrdata loop_cm_window_75.dat Tcm
.endc
.end
