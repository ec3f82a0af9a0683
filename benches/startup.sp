Brace-Rate CSA start-up after the proof-mass ramp
.include sensor.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/csa.spice
.include ../build/netlist/cmfb.spice

* Start state, stepped by the control block with alterparam
.param outp_start=0 outn_start=0 cmfb_start=0

* The proof mass ramps over the 100 us of the start-up row, from 1 us to 101 us, and the slot phases
* start running at frame clock 0 (t_run), 20 clocks after the start
.param tc={1/182.4k} t_run={20*tc} ramp_at=1u ramp=100u

* Supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
* Load the ibias pin with 1 pF as a pad would. With cmfb_precharge_swapped applied, the run at
* ff_1p32V_90C stopped without it with a time step too small at ibias, just after the phases start.
cw_ibias ibias 0 1p
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_int ib_int 0 0
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Proof mass and bench sensor at rest, and the quadrature matrix as its capacitance
vproof pm_source 0 pwl(0 0 {ramp_at} 0 {ramp_at+ramp} 8.75)
rproof pm_source pm 10k
xsensor pm inp inn 0 bench_sensor rate_dps=0 quad_dps=0 t0={t_run}
cqp inp 0 0.5p
cqn inn 0 0.5p

* Amplifier and common-mode feedback
xcsa inp inn outp outn outp outn phir1 phir1_b cmfb ib_csa vbp vdd vss csa
xcmfb outp outn cmfb vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Ccds, clamp and R towards the integrator input, as in the qcomp bench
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

* Release marker for the record, at frame clock 0
vrelease rst_n 0 pwl(0 0 {t_run-1n} 0 {t_run+1n} {vdd})

* Slot phases: every phase high until t_run, then phir1 from clock 0.5 to 4 of each slot, phir2
* from 0 to 8 and phii from 2.5 to 7.5
vphir1 phir1_drv 0 pulse({vdd} 0 {t_run+4*tc-1n} 2n 2n {20.5*tc-2n} {24*tc})
vphir1b phir1b_drv 0 pulse(0 {vdd} {t_run+4*tc-1n} 2n 2n {20.5*tc-2n} {24*tc})
vphir2 phir2_drv 0 pulse({vdd} 0 {t_run+8*tc-1n} 2n 2n {16*tc-2n} {24*tc})
vphir2b phir2b_drv 0 pulse(0 {vdd} {t_run+8*tc-1n} 2n 2n {16*tc-2n} {24*tc})
rphir1 phir1_drv phir1 200
rphir1b phir1b_drv phir1_b 200
rphir2 phir2_drv phir2 200
rphir2b phir2b_drv phir2_b 200

* CMFB clock: every clock before t_run, then the running sequence of slot_phases.spice.
* Bank b (cm1) shares at 2 to 2.5, 3 to 4 and 5 to 24.5, bank a (cm2) at 0.5 to 2, 2.5 to 3 and
* 4 to 24 of each slot.
vcm1 cm1_drv 0 pwl(0 0 {2*tc-1n} 0 {2*tc+1n} {vdd} {2.5*tc-1n} {vdd} {2.5*tc+1n} 0 {4*tc-1n} 0 {4*tc+1n} {vdd}
+ {4.5*tc-1n} {vdd} {4.5*tc+1n} 0 {6*tc-1n} 0 {6*tc+1n} {vdd} {6.5*tc-1n} {vdd} {6.5*tc+1n} 0
+ {8*tc-1n} 0 {8*tc+1n} {vdd} {8.5*tc-1n} {vdd} {8.5*tc+1n} 0 {10*tc-1n} 0 {10*tc+1n} {vdd}
+ {10.5*tc-1n} {vdd} {10.5*tc+1n} 0 {12*tc-1n} 0 {12*tc+1n} {vdd} {12.5*tc-1n} {vdd}
+ {12.5*tc+1n} 0 {14*tc-1n} 0 {14*tc+1n} {vdd} {14.5*tc-1n} {vdd} {14.5*tc+1n} 0 {16*tc-1n} 0
+ {16*tc+1n} {vdd} {16.5*tc-1n} {vdd} {16.5*tc+1n} 0 {18*tc-1n} 0 {18*tc+1n} {vdd}
+ {18.5*tc-1n} {vdd} {18.5*tc+1n} 0
+ {t_run+0*tc-1n} 0 {t_run+0*tc+1n} {vdd} {t_run+0.5*tc-1n} {vdd}
+ {t_run+0.5*tc+1n} 0 {t_run+2*tc-1n} 0 {t_run+2*tc+1n} {vdd} {t_run+2.5*tc-1n} {vdd}
+ {t_run+2.5*tc+1n} 0 {t_run+3*tc-1n} 0 {t_run+3*tc+1n} {vdd} {t_run+4*tc-1n} {vdd}
+ {t_run+4*tc+1n} 0 {t_run+5*tc-1n} 0 {t_run+5*tc+1n} {vdd} {t_run+24.5*tc-1n} {vdd}) r={t_run+0.5*tc-1n}
vcm1b cm1b_drv 0 pwl(0 {vdd} {2*tc-1n} {vdd} {2*tc+1n} 0 {2.5*tc-1n} 0 {2.5*tc+1n} {vdd} {4*tc-1n} {vdd} {4*tc+1n} 0
+ {4.5*tc-1n} 0 {4.5*tc+1n} {vdd} {6*tc-1n} {vdd} {6*tc+1n} 0 {6.5*tc-1n} 0 {6.5*tc+1n} {vdd}
+ {8*tc-1n} {vdd} {8*tc+1n} 0 {8.5*tc-1n} 0 {8.5*tc+1n} {vdd} {10*tc-1n} {vdd} {10*tc+1n} 0
+ {10.5*tc-1n} 0 {10.5*tc+1n} {vdd} {12*tc-1n} {vdd} {12*tc+1n} 0 {12.5*tc-1n} 0
+ {12.5*tc+1n} {vdd} {14*tc-1n} {vdd} {14*tc+1n} 0 {14.5*tc-1n} 0 {14.5*tc+1n} {vdd}
+ {16*tc-1n} {vdd} {16*tc+1n} 0 {16.5*tc-1n} 0 {16.5*tc+1n} {vdd} {18*tc-1n} {vdd} {18*tc+1n} 0
+ {18.5*tc-1n} 0 {18.5*tc+1n} {vdd}
+ {t_run+0*tc-1n} {vdd} {t_run+0*tc+1n} 0 {t_run+0.5*tc-1n} 0
+ {t_run+0.5*tc+1n} {vdd} {t_run+2*tc-1n} {vdd} {t_run+2*tc+1n} 0 {t_run+2.5*tc-1n} 0
+ {t_run+2.5*tc+1n} {vdd} {t_run+3*tc-1n} {vdd} {t_run+3*tc+1n} 0 {t_run+4*tc-1n} 0
+ {t_run+4*tc+1n} {vdd} {t_run+5*tc-1n} {vdd} {t_run+5*tc+1n} 0 {t_run+24.5*tc-1n} 0) r={t_run+0.5*tc-1n}
vcm2 cm2_drv 0 pwl(0 0 {1*tc-1n} 0 {1*tc+1n} {vdd} {1.5*tc-1n} {vdd} {1.5*tc+1n} 0 {3*tc-1n} 0 {3*tc+1n} {vdd}
+ {3.5*tc-1n} {vdd} {3.5*tc+1n} 0 {5*tc-1n} 0 {5*tc+1n} {vdd} {5.5*tc-1n} {vdd} {5.5*tc+1n} 0
+ {7*tc-1n} 0 {7*tc+1n} {vdd} {7.5*tc-1n} {vdd} {7.5*tc+1n} 0 {9*tc-1n} 0 {9*tc+1n} {vdd}
+ {9.5*tc-1n} {vdd} {9.5*tc+1n} 0 {11*tc-1n} 0 {11*tc+1n} {vdd} {11.5*tc-1n} {vdd} {11.5*tc+1n} 0
+ {13*tc-1n} 0 {13*tc+1n} {vdd} {13.5*tc-1n} {vdd} {13.5*tc+1n} 0 {15*tc-1n} 0 {15*tc+1n} {vdd}
+ {15.5*tc-1n} {vdd} {15.5*tc+1n} 0 {17*tc-1n} 0 {17*tc+1n} {vdd} {17.5*tc-1n} {vdd}
+ {17.5*tc+1n} 0 {19*tc-1n} 0 {19*tc+1n} {vdd} {19.5*tc-1n} {vdd} {19.5*tc+1n} 0
+ {t_run+0.5*tc-1n} 0 {t_run+0.5*tc+1n} {vdd} {t_run+2*tc-1n} {vdd} {t_run+2*tc+1n} 0
+ {t_run+2.5*tc-1n} 0 {t_run+2.5*tc+1n} {vdd} {t_run+3*tc-1n} {vdd} {t_run+3*tc+1n} 0
+ {t_run+4*tc-1n} 0 {t_run+4*tc+1n} {vdd} {t_run+24*tc-1n} {vdd} {t_run+24*tc+1n} 0
+ {t_run+24.5*tc-1n} 0) r={t_run+0.5*tc-1n}
vcm2b cm2b_drv 0 pwl(0 {vdd} {1*tc-1n} {vdd} {1*tc+1n} 0 {1.5*tc-1n} 0 {1.5*tc+1n} {vdd} {3*tc-1n} {vdd} {3*tc+1n} 0
+ {3.5*tc-1n} 0 {3.5*tc+1n} {vdd} {5*tc-1n} {vdd} {5*tc+1n} 0 {5.5*tc-1n} 0 {5.5*tc+1n} {vdd}
+ {7*tc-1n} {vdd} {7*tc+1n} 0 {7.5*tc-1n} 0 {7.5*tc+1n} {vdd} {9*tc-1n} {vdd} {9*tc+1n} 0
+ {9.5*tc-1n} 0 {9.5*tc+1n} {vdd} {11*tc-1n} {vdd} {11*tc+1n} 0 {11.5*tc-1n} 0 {11.5*tc+1n} {vdd}
+ {13*tc-1n} {vdd} {13*tc+1n} 0 {13.5*tc-1n} 0 {13.5*tc+1n} {vdd} {15*tc-1n} {vdd} {15*tc+1n} 0
+ {15.5*tc-1n} 0 {15.5*tc+1n} {vdd} {17*tc-1n} {vdd} {17*tc+1n} 0 {17.5*tc-1n} 0
+ {17.5*tc+1n} {vdd} {19*tc-1n} {vdd} {19*tc+1n} 0 {19.5*tc-1n} 0 {19.5*tc+1n} {vdd}
+ {t_run+0.5*tc-1n} {vdd} {t_run+0.5*tc+1n} 0 {t_run+2*tc-1n} 0 {t_run+2*tc+1n} {vdd}
+ {t_run+2.5*tc-1n} {vdd} {t_run+2.5*tc+1n} 0 {t_run+3*tc-1n} 0 {t_run+3*tc+1n} {vdd}
+ {t_run+4*tc-1n} {vdd} {t_run+4*tc+1n} 0 {t_run+24*tc-1n} 0 {t_run+24*tc+1n} {vdd}
+ {t_run+24.5*tc-1n} {vdd}) r={t_run+0.5*tc-1n}
rcm1 cm1_drv cm1 200
rcm1b cm1b_drv cm1_b 200
rcm2 cm2_drv cm2 200
rcm2b cm2b_drv cm2_b 200

* Hold the outputs and the common-mode control at the start state for the operating point.
* Both CMFB clocks are low at t = 0, so the control node has no DC path and must be held.
.ic v(outp)={vdd*outp_start} v(outn)={vdd*outn_start} v(cmfb)={cmfb_start < 0 ? vdd-0.52 : vdd*cmfb_start}

* Give the nodes held only by capacitors and open switches a DC path
.option rshunt=1e12

* Take the time steps for a relative error of 1e-4 rather than the configuration's 1e-3: the CSA leaves
* a railed start state within a few hundred nanoseconds as its tail and fold nodes turn, and the coarser
* tolerance lets the time step collapse there
.option reltol=1e-4

.control
set num_threads=1
set numdgt=12
set xtrtol=3
set wr_singlescale
set wr_vecnames

* States: outputs and common-mode control at the start as shares of the supply, where a negative
* control means its running value. The first starts every node from 0 V with the supply stepping
* on; the others start from an operating point with those three nodes held.
set states = ( zero opposite opposite_back both_high cmfb_low cmfb_high )
set outp_starts = ( 0 1 0 1 0.5 0.5 )
set outn_starts = ( 0 0 1 1 0.5 0.5 )
set cmfb_starts = ( 0 -1 -1 -1 0 1 )
let tc = 1/182.4k
* Run 100 us past the ramp, so that a state that never settles reads more than the 50 us allowed
let t_stop = 37.5*tc
let index = 0
foreach state $states
  let index = index + 1
  echo "startup: state $state, outp $outp_starts[$&index], outn $outn_starts[$&index], cmfb $cmfb_starts[$&index] of the supply"
  alterparam outp_start = $outp_starts[$&index]
  alterparam outn_start = $outn_starts[$&index]
  alterparam cmfb_start = $cmfb_starts[$&index]
  reset
  save pm rst_n vdd vcm outp outn cmfb
  if index = 1
    tran 0.25u $&t_stop uic
  else
    tran 0.25u $&t_stop
  end
  let proof_mass = v(pm)
  let reset_n = v(rst_n)
  let supply = v(vdd)
  wrdata startup_{$state}.dat proof_mass reset_n supply vcm outp outn cmfb
end
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
