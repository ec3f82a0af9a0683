Brace-Rate capacitance at the far plate of Ccds for the channel model
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice

.param trim_code=12

* Supplies, bias and vcm
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_csa ib_csa 0 0
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Window: clamp and Cint reset open, +-300 dps range, trim code
vlow low 0 0
vhigh high 0 {vdd}
vt4 t4 0 {vdd * floor(trim_code / 16)}
vt3 t3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vt2 t2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vt1 t1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vt0 t0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}
xint inp inn outp outn vcm ib_int low high low high low t4 t3 t2 t1 t0 vdd vss
+ sump sumn sump sumn cmc cmc integrator
cl_outp outp 0 60f
cl_outn outn 0 60f

* Hold the DC point that a Cint reset leaves; the inductors are open above 1 Hz
lholdp outn sump 1e14
lholdn outp sumn 1e14

* CSA side driven in opposition
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac 0.5 180

.control
set num_threads=1
echo "model_far_plate: far plate against the CSA side at the drive frequency"
op
ac lin 1 5.7k 5.7k

* Ccds divides with the resistor line's admittance: vin / vfar - 1 = (1 / R + j w Cfar) / (j w Ccds).
* The real part is the far plate's capacitance, over Ccds, that the line and the switches put there.
let divider = (v(inp) - v(inn)) / (v(xint.ap) - v(xint.an)) - 1
let far_over_ccds = real(divider)
let droop_per_radian = -imag(divider)
echo "far_over_ccds = $&far_over_ccds"
echo "droop_per_radian = $&droop_per_radian"
.endc
.end
