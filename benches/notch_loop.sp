Notch amplifier loop gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/notch_amp.spice

* supply, bias and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 1k
iib vdd ib 10u

* switch gate levels
von on 0 {vdd}
voff off 0 0
vxfer xfer 0 0
vxferb xfer_b 0 {vdd}
vidle idle 0 0

.subckt transmission_gate a b g g_b vdd vss
xn a g b vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp a g_b b vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

.subckt sum_switch a b g vss
xn a g b vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends

.subckt reference_switch a b g vss
xn a g b vss sg13_lv_nmos w=1u l=0.3u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends

* one side of the notch network around the amplifier, as the notch cell connects it
.subckt side sum out vcm on off xfer xfer_b idle vdd vss
* feedback capacitor in the loop
xsft sum ftop on vss sum_switch
xcf ftop fbot cap_cmim w=18.2u l=18.2u m=2
xsfo fbot out on off vdd vss transmission_gate
* idle feedback capacitor
xsit sum itop idle vss sum_switch
xsir itop vcm off vss reference_switch
xci itop ibot cap_cmim w=18.2u l=18.2u m=2
xsib ibot vcm on off vdd vss transmission_gate
xsio ibot out off on vdd vss transmission_gate
* two sample capacitors that transfer in update
xs1t sum s1top xfer vss sum_switch
xs1r s1top vcm off vss reference_switch
xcs1 s1top s1bot cap_cmim w=18.2u l=18.2u m=1
xs1v s1bot vcm xfer xfer_b vdd vss transmission_gate
xs2t sum s2top xfer vss sum_switch
xs2r s2top vcm off vss reference_switch
xcs2 s2top s2bot cap_cmim w=18.2u l=18.2u m=1
xs2v s2bot vcm xfer xfer_b vdd vss transmission_gate
* the other two sample capacitors, always open here
xs3t sum vcm off vss sum_switch
xs4t sum vcm off vss sum_switch
.ends

xamp sumn sump ap an bp bn vcm ib vdd 0 notch_amp
xsidep sump bp vcm on off xfer xfer_b idle vdd 0 side
xsiden sumn bn vcm on off xfer xfer_b idle vdd 0 side

* Hold the summing nodes at vcm for DC only, as the reset leaves them. A DC path from the
* outputs instead allows a second operating point with both outputs low and the input pair off.
ldcp sump vcm 1e12
ldcn sumn vcm 1e12

* Give the open sample capacitors a DC path so that the operating point converges.
.option rshunt=1e12

* output pins
cloadp bp 0 2p
cloadn bn 0 2p

* double injection at the amplifier outputs
vinjp bp ap dc 0 ac 0
vinjn bn an dc 0 ac 0
iinjp 0 bp dc 0 ac 0
iinjn 0 bn dc 0 ac 0

.control
set num_threads=1
save ap an bp bn vinjp#branch vinjn#branch vdd
op
let supply = v(vdd)
set supply_volts = "$&supply"
foreach config 0 1 2
  set name = hold
  if $config = 1
    set name = sample
    alter vidle dc = $supply_volts
  end
  if $config = 2
    set name = update
    alter vidle dc = 0
    alter vxfer dc = $supply_volts
    alter vxferb dc = 0
  end
  echo "notch_loop: $name, differential"

  * differential voltage injection, then current injection
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 180
  ac dec 20 10 1g
  let tv = -(v(ap) - v(an))/(v(bp) - v(bn))
  set voltage_run = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  alter @iinjn[acphase] = 180
  ac dec 20 10 1g
  let ia = i(vinjp) - i(vinjn)
  let ti = ia/(2 - ia)
  let T = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  wrdata loop_diff_{$name}.dat T
  echo "notch_loop: $name, common mode"

  * common-mode voltage injection, then current injection
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @iinjn[acphase] = 0
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  alter @vinjn[acphase] = 0
  ac dec 20 10 1g
  let tv = -(v(ap) + v(an))/(v(bp) + v(bn))
  set voltage_run = $curplot
  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 20 10 1g
  let ia = i(vinjp) + i(vinjn)
  let ti = ia/(2 - ia)
  let Tcm = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
  wrdata loop_cm_{$name}.dat Tcm
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
end
rusage time
.endc
.end
