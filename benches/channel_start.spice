* Whole-channel start: nodes held for the operating point

* The operating point is taken with rst_n low and these nodes held at their usual values, which lets it
* converge; the transient then starts from it with the nodes released. Starting from these nodes alone
* under uic left the rest of the channel at 0 V, and the power-up that followed stopped some runs at
* ff_1p32V_90C with a time step too small. The channel commands refuse a run whose operating point falls
* back to ngspice's transient operating point, because that fallback runs the d_cosim sequencer ahead of
* the analog time.
.param start_cm={vdd / 2}

* Keep the time step near 0.1 us through power-up and the proof-mass ramp with a 250 kHz sine across
* 1 pF: its truncation error holds the step down, and it has decayed by about 50 us. A 0.1 us step limit
* over the whole run cost 31% more CPU time. Breakpoints every 0.1 us were not enough: gain runs at
* ss_1p08V_m10C (90 C, 1.08 V) and ff_1p32V_90C (-10 C, 1.08 V) stopped with a time step too small at
* 4.2 us and 0.16 us, and both ran through their first 60 us with this sine.
vpowerup_steps powerup_steps 0 sin(0 1 250k 0 1e5)
cpowerup_steps powerup_steps 0 1p
.ic v(pm)=0 v(xbench.xdut.vcm)={start_cm}
.ic v(xbench.inp)={start_cm} v(xbench.inn)={start_cm}
.ic v(xbench.xdut.csa_outp)={start_cm} v(xbench.xdut.csa_outn)={start_cm}
.ic v(xbench.xdut.cmfb_control)={vdd - 0.52} v(xbench.xdut.vbp)={vdd - 0.52}
.ic v(xbench.xdut.int_outp)={start_cm} v(xbench.xdut.int_outn)={start_cm}
.ic v(xbench.xdut.int_sump)={start_cm} v(xbench.xdut.int_sumn)={start_cm}
.ic v(xbench.xdut.xintegrator.ap)={start_cm} v(xbench.xdut.xintegrator.an)={start_cm}
.ic v(xbench.xdut.xintegrator.xp)={start_cm} v(xbench.xdut.xintegrator.xn)={start_cm}
.ic v(xbench.xdut.xintegrator.pf1)={start_cm} v(xbench.xdut.xintegrator.pf2)={start_cm} v(xbench.xdut.xintegrator.pf3)={start_cm} v(xbench.xdut.xintegrator.pf4)={start_cm} v(xbench.xdut.xintegrator.pt4)={start_cm} v(xbench.xdut.xintegrator.pt3)={start_cm} v(xbench.xdut.xintegrator.pt2)={start_cm} v(xbench.xdut.xintegrator.pt1)={start_cm}
.ic v(xbench.xdut.xintegrator.nf1)={start_cm} v(xbench.xdut.xintegrator.nf2)={start_cm} v(xbench.xdut.xintegrator.nf3)={start_cm} v(xbench.xdut.xintegrator.nf4)={start_cm} v(xbench.xdut.xintegrator.nt4)={start_cm} v(xbench.xdut.xintegrator.nt3)={start_cm} v(xbench.xdut.xintegrator.nt2)={start_cm} v(xbench.xdut.xintegrator.nt1)={start_cm}
.ic v(ratep)={start_cm} v(raten)={start_cm} v(quadp)={start_cm} v(quadn)={start_cm}
.ic v(xbench.xdut.rate_sump)={start_cm} v(xbench.xdut.rate_sumn)={start_cm}
.ic v(xbench.xdut.quad_sump)={start_cm} v(xbench.xdut.quad_sumn)={start_cm}

* The kit's cap_cmim puts 55 mohm in series with its top plate, so a top-plate node set alone is pulled
* back to the capacitor's own node at 0 V in the first step. Set those inner nodes too. Extraction
* renumbers the capacitors of the drawn CSA and CMFB, so their inner nodes can't be named here.
.ic v(xbench.xdut.xbias.xcd.1)={start_cm}
.ic v(xbench.xdut.xintegrator.xccp.1)={start_cm} v(xbench.xdut.xintegrator.xccn.1)={start_cm}
.ic v(xbench.xdut.xintegrator.xcip0.1)={start_cm} v(xbench.xdut.xintegrator.xcin0.1)={start_cm}
.ic v(xbench.xdut.xintegrator.xcip1.1)={start_cm} v(xbench.xdut.xintegrator.xcin1.1)={start_cm}
.ic v(xbench.xdut.xintegrator.xcip2.1)={start_cm} v(xbench.xdut.xintegrator.xcin2.1)={start_cm}
.ic v(xbench.xdut.xintegrator.xcip3.1)={start_cm} v(xbench.xdut.xintegrator.xcin3.1)={start_cm}
