Loop gain of the integrator amplifier
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/int_amp.spice

.param vdd=1.2
.param closed=1
.param r75=0
.param code=12

* Copy of the integrator cell without its amplifier, so the loop can be broken at the amplifier inputs.
* Copy it again from build/netlist/integrator.spice whenever integrator.sch changes.
.subckt loop_network inp inn outp outn vcm sump sumn phir2 phir2_b phii phii_b range75 trim4 trim3 trim2 trim1 trim0 vdd vss
XCCP ap inp cap_cmim w=68.3u l=68.3u m=8
XCCN an inn cap_cmim w=68.3u l=68.3u m=8
XSCN ap phir2 an vss sg13_lv_nmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XSCP ap phir2_b an vdd sg13_lv_pmos w=32u l=0.13u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XCW1 inp vss cparasitic C=20f
XCW2 inn vss cparasitic C=20f
XCW3 ap vss cparasitic C=10f
XCW4 an vss cparasitic C=10f
XRFP1 ap pf1 vss rppd w=0.5u l=203.88u m=1 b=17
XRFP2 pf1 pf2 vss rppd w=0.5u l=203.88u m=1 b=17
XRFP3 pf2 pf3 vss rppd w=0.5u l=203.88u m=1 b=17
XRFP4 pf3 pf4 vss rppd w=0.5u l=203.88u m=1 b=17
XRTP4 pf4 pt4 vss rppd w=0.5u l=197.34u m=1 b=34
XSTP4N pf4 trim4_b pt4 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTP4P pf4 trim4 pt4 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTP3 pt4 pt3 vss rppd w=0.5u l=203.18u m=1 b=16
XSTP3N pt4 trim3_b pt3 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTP3P pt4 trim3 pt3 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTP2 pt3 pt2 vss rppd w=0.5u l=191.87u m=1 b=8
XSTP2N pt3 trim2_b pt2 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTP2P pt3 trim2 pt2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTP1 pt2 pt1 vss rppd w=0.5u l=216.01u m=1 b=3
XSTP1N pt2 trim1_b pt1 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTP1P pt2 trim1 pt1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTP0 pt1 sump vss rppd w=0.5u l=216.12u m=1 b=1
XSTP0N pt1 trim0_b sump vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTP0P pt1 trim0 sump vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRFN1 an nf1 vss rppd w=0.5u l=203.88u m=1 b=17
XRFN2 nf1 nf2 vss rppd w=0.5u l=203.88u m=1 b=17
XRFN3 nf2 nf3 vss rppd w=0.5u l=203.88u m=1 b=17
XRFN4 nf3 nf4 vss rppd w=0.5u l=203.88u m=1 b=17
XRTN4 nf4 nt4 vss rppd w=0.5u l=197.34u m=1 b=34
XSTN4N nf4 trim4_b nt4 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTN4P nf4 trim4 nt4 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTN3 nt4 nt3 vss rppd w=0.5u l=203.18u m=1 b=16
XSTN3N nt4 trim3_b nt3 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTN3P nt4 trim3 nt3 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTN2 nt3 nt2 vss rppd w=0.5u l=191.87u m=1 b=8
XSTN2N nt3 trim2_b nt2 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTN2P nt3 trim2 nt2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTN1 nt2 nt1 vss rppd w=0.5u l=216.01u m=1 b=3
XSTN1N nt2 trim1_b nt1 vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTN1P nt2 trim1 nt1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XRTN0 nt1 sumn vss rppd w=0.5u l=216.12u m=1 b=1
XSTN0N nt1 trim0_b sumn vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSTN0P nt1 trim0 sumn vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XI0N trim4_b trim4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI0P trim4_b trim4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N trim3_b trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI1P trim3_b trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI2N trim2_b trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P trim2_b trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N trim1_b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI3P trim1_b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI4N trim0_b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4P trim0_b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI5N range75_b range75 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI5P range75_b range75 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCIP0 sump outn cap_cmim w=23.545u l=23.545u m=1
XCIP1 xp outn cap_cmim w=23.545u l=23.545u m=1
XCIP2 xp outn cap_cmim w=23.545u l=23.545u m=1
XCIP3 xp outn cap_cmim w=23.545u l=23.545u m=1
XSRPN xp range75_b sump vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRPP xp range75 sump vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDPN xp range75 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSDPP xp range75_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSIPN sump phii outn vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSIPP sump phii_b outn vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCIN0 sumn outp cap_cmim w=23.545u l=23.545u m=1
XCIN1 xn outp cap_cmim w=23.545u l=23.545u m=1
XCIN2 xn outp cap_cmim w=23.545u l=23.545u m=1
XCIN3 xn outp cap_cmim w=23.545u l=23.545u m=1
XSRNN xn range75_b sumn vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSRNP xn range75 sumn vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSDNN xn range75 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSDNP xn range75_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSINN sumn phii outp vss sg13_lv_nmos w=8u l=0.13u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSINP sumn phii_b outp vdd sg13_lv_pmos w=16u l=0.13u ng=1 m=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCW5 sump vss cparasitic C=5f
XCW6 sumn vss cparasitic C=5f
XCW7 outp vss cparasitic C=20f
XCW8 outn vss cparasitic C=20f
.ends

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

xnet inp inn outp outn vcm sump sumn phir2 phir2_b phii phii_b range75 t4 t3 t2 t1 t0 vdd 0 loop_network
xamp ainp ainn outp outn vcm ib cmsense cmin vdd 0 int_amp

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
