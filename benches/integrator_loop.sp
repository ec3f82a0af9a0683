Loop gain of the integrator amplifier
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include ../build/netlist/notch.spice
.include ../build/netlist/notch_amp.spice

.param vdd=1.2
.param closed=1
.param clamped=0
.param sample=0
.param r75=0
.param code=12

* Supply, and the bias cell, which makes vcm and every block's bias current
vdd vdd 0 {vdd}
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib ib_rate ib_quad vdd 0 bias
vib_csa ib_csa 0 0

* Hold the CSA outputs at rest
vcsa csa 0 {vdd/2}
rcsap csa inp 1k
rcsan csa inn 1k

* Set the clamp and phii
vphir2 phir2s 0 {vdd*clamped}
vphir2b phir2bs 0 {vdd*(1-clamped)}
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

* Break the summing nodes and the fold-source gates at the cell's break ports
* Every common-mode path ends on the fold-source gates, the one through vcm and the CMFB
* reference included, so one break there cuts them all.
xint inp inn outp outn vcm ib phir2 phir2_b phii phii_b range75 t4 t3 t2 t1 t0 vdd 0
+ sump sumn ainp ainn cmc cmgate integrator

* Hold the DC point with phii open. The inductors are open circuits above 1 Hz.
lholdp outn sump 1e14
lholdn outp sumn 1e14

* Load with both notches
* Both hold on capacitor a with b cleared, except that the rate notch samples (with b joined to its
* summing node) in the sample configurations. Every phase is a static level through 200 ohm.
vlow level_low 0 0
vhigh level_high 0 {vdd}
vsample level_sample 0 {vdd*sample}
vsampleb level_sample_b 0 {vdd*(1-sample)}
xrate outp outn ratep raten vcm ib_rate rate_sp rate_sp_b rate_sm rate_sm_b rate_xp rate_xp_b
+ rate_xm rate_xm_b rate_sela rate_sela_b rate_selb rate_selb_b rate_topa rate_topb rate_clra
+ rate_clrb vdd 0 ratep raten rate_sump rate_sumn notch
xquad outp outn quadp quadn vcm ib_quad quad_sp quad_sp_b quad_sm quad_sm_b quad_xp quad_xp_b
+ quad_xm quad_xm_b quad_sela quad_sela_b quad_selb quad_selb_b quad_topa quad_topb quad_clra
+ quad_clrb vdd 0 quadp quadn quad_sump quad_sumn notch
rrate_sp rate_sp level_sample 200
rrate_sp_b rate_sp_b level_sample_b 200
rrate_sm rate_sm level_low 200
rrate_sm_b rate_sm_b level_high 200
rrate_xp rate_xp level_low 200
rrate_xp_b rate_xp_b level_high 200
rrate_xm rate_xm level_low 200
rrate_xm_b rate_xm_b level_high 200
rrate_sela rate_sela level_high 200
rrate_sela_b rate_sela_b level_low 200
rrate_selb rate_selb level_low 200
rrate_selb_b rate_selb_b level_high 200
rrate_topa rate_topa level_high 200
rrate_topb rate_topb level_sample 200
rrate_clra rate_clra level_low 200
rrate_clrb rate_clrb level_sample_b 200
rquad_sp quad_sp level_low 200
rquad_sp_b quad_sp_b level_high 200
rquad_sm quad_sm level_low 200
rquad_sm_b quad_sm_b level_high 200
rquad_xp quad_xp level_low 200
rquad_xp_b quad_xp_b level_high 200
rquad_xm quad_xm level_low 200
rquad_xm_b quad_xm_b level_high 200
rquad_sela quad_sela level_high 200
rquad_sela_b quad_sela_b level_low 200
rquad_selb quad_selb level_low 200
rquad_selb_b quad_selb_b level_high 200
rquad_topa quad_topa level_high 200
rquad_topb quad_topb level_low 200
rquad_clra quad_clra level_low 200
rquad_clrb quad_clrb level_high 200

* Hold the notch summing nodes at vcm for DC only, as a reset leaves them
lrate_sump rate_sump vcm 1e12
lrate_sumn rate_sumn vcm 1e12
lquad_sump quad_sump vcm 1e12
lquad_sumn quad_sumn vcm 1e12

* Give the open sample capacitors a DC path so that the operating point converges
.option rshunt=1e12

* Wire loads between the integrator and the notches
cwire_p outp 0 40f
cwire_n outn 0 40f

* Place Tian probes at the amplifier inputs and in the common-mode loop
vdp sump ainp dc 0 ac 0
vdn sumn ainn dc 0 ac 0
idp 0 sump dc 0 ac 0
idn 0 sumn dc 0 ac 0
vcp cmc cmgate dc 0 ac 0
icp 0 cmc dc 0 ac 0

.control
set num_threads=1
let index = 0
* With the clamp closed, R ends on vcm and the differential loop gain rises through unity below
* 10 Hz, so the sample configurations start that sweep at 1 kHz, above the crossing.
foreach conf reset_300 reset_75 window_300 window_75 sample_300 sample_75
  echo "loop gain, configuration $conf"
  let closed = index lt 2
  let sampling = index ge 4
  let narrow = index - 2*floor(index/2)
  let start = 1 + 999*sampling
  alterparam closed = $&closed
  alterparam clamped = $&sampling
  alterparam sample = $&sampling
  alterparam r75 = $&narrow
  let index = index + 1
  reset

  * Inject differentially, voltage then current
  alter vdp acmag=1
  alter vdn acmag=1
  alter vdn acphase=180
  ac dec 20 $&start 1g
  let vx1 = (v(sump) - v(sumn))/2
  let ii1 = (i(vdp) - i(vdn))/2
  set voltage_run = $curplot
  alter vdp acmag=0
  alter vdn acmag=0
  alter idp acmag=1
  alter idn acmag=1
  alter idn acphase=180
  ac dec 20 $&start 1g
  let vx2 = (v(sump) - v(sumn))/2
  let ii2 = (i(vdp) - i(vdn))/2
  let vx1 = {$voltage_run}.vx1
  let ii1 = {$voltage_run}.ii1
  let T = -1/(1-1/(2*(ii1*vx2 - vx1*ii2) + vx1 + ii2))
  wrdata loop_diff_{$conf}.dat T
  alter idp acmag=0
  alter idn acmag=0

  * Inject in common mode, voltage then current
  alter vcp acmag=1
  ac dec 20 1 1g
  let cx1 = v(cmc)
  let ci1 = i(vcp)
  set voltage_run = $curplot
  alter vcp acmag=0
  alter icp acmag=1
  ac dec 20 1 1g
  let cx2 = v(cmc)
  let ci2 = i(vcp)
  let cx1 = {$voltage_run}.cx1
  let ci1 = {$voltage_run}.ci1
  let Tcm = -1/(1-1/(2*(ci1*cx2 - cx1*ci2) + cx1 + ci2))
  wrdata loop_cm_{$conf}.dat Tcm
  alter icp acmag=0
end
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
