Notch block transfer
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/notch.spice
.include ../build/netlist/notch_amp.spice

.param tc={1/182.4k}
.param a=0.42 o=0.03 w=0.3

* supply, bias and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 1k
iib vdd ib 10u

* integrator output: held sample, reset, other kind's window, then the next window of this kind
vinp srcp mid pwl
+ {0*tc} {(a+o)/2} {2.5*tc} {(a+o)/2} {3*tc} 0 {8*tc} 0
+ {24*tc} {w/2} {26.5*tc} {w/2} {27*tc} 0 {32*tc} 0
+ {48*tc} {(o-a)/2} {50.5*tc} {(o-a)/2} {51*tc} 0 {56*tc} 0
+ {72*tc} {w/2} {74.5*tc} {w/2} {75*tc} 0 {80*tc} 0
+ {96*tc} {(a+o)/2} {98.5*tc} {(a+o)/2} {99*tc} 0 {104*tc} 0
+ {120*tc} {w/2} {122.5*tc} {w/2} {123*tc} 0 {128*tc} 0
+ {144*tc} {(o-a)/2} {146.5*tc} {(o-a)/2} {147*tc} 0 {152*tc} 0
+ {168*tc} {w/2} {170.5*tc} {w/2} {171*tc} 0 {176*tc} 0
+ {192*tc} {(a+o)/2} {194.5*tc} {(a+o)/2} {195*tc} 0 {200*tc} 0
+ {216*tc} {w/2} {218.5*tc} {w/2} {219*tc} 0 {224*tc} 0
+ {240*tc} {o/2} {242.5*tc} {o/2} {243*tc} 0 {248*tc} 0
+ {264*tc} {w/2} {266.5*tc} {w/2} {267*tc} 0 {272*tc} 0
+ {288*tc} {o/2} {290.5*tc} {o/2} {291*tc} 0 {296*tc} 0
+ {312*tc} {w/2} {314.5*tc} {w/2} {315*tc} 0 {320*tc} 0
+ {336*tc} {o/2} {338.5*tc} {o/2} {339*tc} 0 {344*tc} 0
+ {360*tc} {w/2} {362.5*tc} {w/2} {363*tc} 0 {368*tc} 0
+ {384*tc} {o/2}
vinn srcn mid pwl
+ {0*tc} {-(a+o)/2} {2.5*tc} {-(a+o)/2} {3*tc} 0 {8*tc} 0
+ {24*tc} {-w/2} {26.5*tc} {-w/2} {27*tc} 0 {32*tc} 0
+ {48*tc} {-(o-a)/2} {50.5*tc} {-(o-a)/2} {51*tc} 0 {56*tc} 0
+ {72*tc} {-w/2} {74.5*tc} {-w/2} {75*tc} 0 {80*tc} 0
+ {96*tc} {-(a+o)/2} {98.5*tc} {-(a+o)/2} {99*tc} 0 {104*tc} 0
+ {120*tc} {-w/2} {122.5*tc} {-w/2} {123*tc} 0 {128*tc} 0
+ {144*tc} {-(o-a)/2} {146.5*tc} {-(o-a)/2} {147*tc} 0 {152*tc} 0
+ {168*tc} {-w/2} {170.5*tc} {-w/2} {171*tc} 0 {176*tc} 0
+ {192*tc} {-(a+o)/2} {194.5*tc} {-(a+o)/2} {195*tc} 0 {200*tc} 0
+ {216*tc} {-w/2} {218.5*tc} {-w/2} {219*tc} 0 {224*tc} 0
+ {240*tc} {-o/2} {242.5*tc} {-o/2} {243*tc} 0 {248*tc} 0
+ {264*tc} {-w/2} {266.5*tc} {-w/2} {267*tc} 0 {272*tc} 0
+ {288*tc} {-o/2} {290.5*tc} {-o/2} {291*tc} 0 {296*tc} 0
+ {312*tc} {-w/2} {314.5*tc} {-w/2} {315*tc} 0 {320*tc} 0
+ {336*tc} {-o/2} {338.5*tc} {-o/2} {339*tc} 0 {344*tc} 0
+ {360*tc} {-w/2} {362.5*tc} {-w/2} {363*tc} 0 {368*tc} 0
+ {384*tc} {-o/2}
rinp srcp inp 1k
rinn srcn inn 1k

* Notch phases as the sequencer makes them, + update in even half frames and - update in odd ones.
* Feedback capacitor a takes the loop at the + update and b at the - update; b holds at the start.
vsp gsp 0 pulse(0 {vdd} {0.5*tc-1n} 2n 2n {1.5*tc-2n} {96*tc})
vspb gspb 0 pulse({vdd} 0 {0.5*tc-1n} 2n 2n {1.5*tc-2n} {96*tc})
vsm gsm 0 pulse(0 {vdd} {48.5*tc-1n} 2n 2n {1.5*tc-2n} {96*tc})
vsmb gsmb 0 pulse({vdd} 0 {48.5*tc-1n} 2n 2n {1.5*tc-2n} {96*tc})
vxp gxp 0 pulse(0 {vdd} {3*tc-1n} 2n 2n {1*tc-2n} {96*tc})
vxpb gxpb 0 pulse({vdd} 0 {3*tc-1n} 2n 2n {1*tc-2n} {96*tc})
vxm gxm 0 pulse(0 {vdd} {51*tc-1n} 2n 2n {1*tc-2n} {96*tc})
vxmb gxmb 0 pulse({vdd} 0 {51*tc-1n} 2n 2n {1*tc-2n} {96*tc})
vsela gsela 0 pulse(0 {vdd} {2.5*tc-1n} 2n 2n {47.5*tc-2n} {96*tc})
vselab gselab 0 pulse({vdd} 0 {2.5*tc-1n} 2n 2n {47.5*tc-2n} {96*tc})
vselb gselb 0 pulse({vdd} 0 {2*tc-1n} 2n 2n {48.5*tc-2n} {96*tc})
vselbb gselbb 0 pulse(0 {vdd} {2*tc-1n} 2n 2n {48.5*tc-2n} {96*tc})
vtopa gtopa 0 pulse(0 {vdd} {0.5*tc-1n} 2n 2n {49.5*tc-2n} {96*tc})
vtopb gtopb 0 pulse({vdd} 0 {2*tc-1n} 2n 2n {46.5*tc-2n} {96*tc})
vclra gclra 0 pulse({vdd} 0 1n 2n 2n {50.5*tc-3n} {96*tc})
vclrb gclrb 0 pulse(0 {vdd} {2.5*tc-1n} 2n 2n {45.5*tc-2n} {96*tc})
rsp gsp sp 200
rspb gspb sp_b 200
rsm gsm sm 200
rsmb gsmb sm_b 200
rxp gxp xp 200
rxpb gxpb xp_b 200
rxm gxm xm 200
rxmb gxmb xm_b 200
rsela gsela sela 200
rselab gselab sela_b 200
rselb gselb selb 200
rselbb gselbb selb_b 200
rtopa gtopa topa 200
rtopb gtopb topb 200
rclra gclra clra 200
rclrb gclrb clrb 200

xnotch inp inn outp outn vcm ib sp sp_b sm sm_b xp xp_b xm xm_b sela sela_b selb selb_b topa topb clra clrb
+ vdd 0 outp outn sump sumn notch

* output pins
cloadp outp 0 2p
cloadn outn 0 2p

* Hold the summing nodes and outputs at vcm for the operating point.
* At t = 0 the loop closes only through feedback capacitor b and the sample capacitors float behind
* open switches, so the operating point has no DC solution without these holds and the shunts.
.ic v(sump)={vdd/2} v(sumn)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}
.option rshunt=1e12

.control
set num_threads=1
save outp outn
echo "notch_block: updates from +A+o and -A+o, then from o alone"
let tc = 1/182.4k
let stop = 384*tc
tran 0.5u $&stop

* read the held output late in each half frame
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
let step = 0.5u
let tc = 1/182.4k
let at_plus = floor(136*tc/step)
let at_minus = floor(184*tc/step)
let at_next = floor(232*tc/step)
let at_offset = floor(376*tc/step)
let at_early = floor((48*3 + 3.9)*tc/step)
let out_plus = out[$&at_plus]
let out_minus = out[$&at_minus]
let out_next = out[$&at_next]
let out_offset = out[$&at_offset]
let out_early = out[$&at_early]

* gain after a + and after a - update, the worse of the two
let amplitude = 0.42
let err_plus = 100*(out_plus/amplitude - 1)
let err_minus = 100*(out_minus/amplitude - 1)
let gain_err = err_plus
if abs(err_minus) > abs(err_plus)
  let gain_err = err_minus
end
* steps between updates, o alone, and the output at the end of an update phase
let ripple = 1000*max(abs(out_minus - out_plus), abs(out_next - out_minus))
let offset = 1000*out_offset
let settle = 1000*(out_early - out_minus)
echo "gain_err_pct = $&gain_err"
echo "offset_mv = $&offset"
echo "ripple_mv = $&ripple"
echo "settle_mv = $&settle"
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
