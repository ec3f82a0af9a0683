Range gain ratio of the gated integrator
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice

.param vdd=1.2
.param tclk={1/182.4k}
.param fd={182.4k/32}
.param code=12
.param full=73.4m

* Supply the blocks, vcm and bias
vdd vdd 0 {vdd}
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 1k
iib1 vdd ib1 10u
iib2 vdd ib2 10u

* Drive the slot phases, phir2 high from clock 0 to 8 and phii from 2.5 to 7.5
vphir2 phir2s 0 pulse({vdd} 0 {8*tclk} 2n 2n {16*tclk-2n} {24*tclk})
vphir2b phir2bs 0 pulse(0 {vdd} {8*tclk} 2n 2n {16*tclk-2n} {24*tclk})
vphii phiis 0 pulse(0 {vdd} {2.5*tclk} 2n 2n {5*tclk-2n} {24*tclk})
vphiib phiibs 0 pulse({vdd} 0 {2.5*tclk} 2n 2n {5*tclk-2n} {24*tclk})
rphir2 phir2s phir2 200
rphir2b phir2bs phir2_b 200
rphii phiis phii 200
rphiib phiibs phii_b 200

* Set the range and trim pins
vlow lows 0 0
vhigh highs 0 {vdd}
rr1 lows r300 1k
rr2 highs r75 1k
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

* Stand in for the CSA, with the wanted peak 32.5 deg of drive before the window of slot 0
vinp300 sp300 0 sin({vdd/2} {full} {fd} 0 0 32.5)
vinn300 sn300 0 sin({vdd/2} {-full} {fd} 0 0 32.5)
vinp75 sp75 0 sin({vdd/2} {full/4} {fd} 0 0 32.5)
vinn75 sn75 0 sin({vdd/2} {-full/4} {fd} 0 0 32.5)
rsp300 sp300 inp300 1k
rsn300 sn300 inn300 1k
rsp75 sp75 inp75 1k
rsn75 sn75 inn75 1k

* Run both ranges side by side
x300 inp300 inn300 outp300 outn300 vcm ib1 phir2 phir2_b phii phii_b r300 t4 t3 t2 t1 t0 vdd 0
+ sump300 sumn300 sump300 sumn300 cmc300 cmc300 integrator
x75 inp75 inn75 outp75 outn75 vcm ib2 phir2 phir2_b phii phii_b r75 t4 t3 t2 t1 t0 vdd 0
+ sump75 sumn75 sump75 sumn75 cmc75 cmc75 integrator

* Load with the notch sample capacitance
xcl1 outp300 0 cap_cmim w=36.46u l=36.46u
xcl2 outn300 0 cap_cmim w=36.46u l=36.46u
xcl3 outp75 0 cap_cmim w=36.46u l=36.46u
xcl4 outn75 0 cap_cmim w=36.46u l=36.46u

.control
set num_threads=1
save v(outp300) v(outn300) v(outp75) v(outn75)
let tclk = 1/182.4e3
let tstop = 73.6*tclk
echo "range: simulating four slots on both ranges"
* Let the step grow to 0.5 us; the old 20 ns print step also capped every step and cost ten times the CPU
tran 0.5u $&tstop

* Read each window 1.5 clocks after it ends
let t0 = 25.5*tclk
let t2 = 73.5*tclk
let d300 = v(outp300) - v(outn300)
let d75 = v(outp75) - v(outn75)
meas tran s0_300 find d300 at=$&t0
meas tran s2_300 find d300 at=$&t2
meas tran s0_75 find d75 at=$&t0
meas tran s2_75 find d75 at=$&t2

echo "range: windows read, rectifying"

* Rectify pairs of windows and compare gains per deg/s
let out300 = (s0_300 - s2_300)/2
let out75 = (s0_75 - s2_75)/2
let ratio = (out75/75)/(out300/300)
echo "out300_v = $&out300"
echo "out75_v = $&out75"
echo "ratio = $&ratio"
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
