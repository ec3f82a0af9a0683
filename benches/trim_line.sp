* Integrator resistor line and Ccds at one trim code

.include ../spice/brace_rate.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice

.param trim_code=12

* Supply, vcm and the trim pins
vdd vdd 0 {vdd}
vcm vcm 0 {vdd / 2}
vtrim4 trim4 0 {vdd * floor(trim_code / 16)}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (trim_code - 2 * floor(trim_code / 2))}

* Clamp and Cint reset open, as in the window
xint csap csan outp outn vcm ib 0 vdd 0 vdd 0 trim4 trim3 trim2 trim1 trim0 vdd 0 sump sumn
+ amp_inp amp_inn cmc cmc integrator
iib vdd ib 10u

* Step the far plate 10 mV either side of the line's other end, and drive the CSA side of its Ccds for
* the capacitance. The difference leaves out the junction leakage into the far plate, which is a sizeable
* share of the line current at 90 C.
vline xint.ap 0 {vdd / 2}
vsum sump 0 {vdd / 2}
vsumn sumn 0 {vdd / 2}
vcsap csap 0 dc {vdd / 2} ac 1
vcsan csan 0 {vdd / 2}

.control
set num_threads=1
op
let far = v(vcm) + 0.01
set far_high = "$&far"
let far = v(vcm) - 0.01
set far_low = "$&far"
alter vline = $far_high
op
let current = i(vline)
set current_high = "$&current"
alter vline = $far_low
op
let line_r = 0.02 / abs($current_high - i(vline))
echo "line_r = $&line_r"
ac lin 1 1k 1k
let ccds = abs(i(vcsap)) / (2 * pi * 1k)
echo "ccds = $&ccds"
.endc

.end
