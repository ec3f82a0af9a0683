Notch amplifier loop gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/notch.spice
.include ../build/netlist/notch_amp.spice

* supply, bias and common mode
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
rvcm mid vcm 1k
iib vdd ib 10u

* notch phases, all low to hold
vsp sp 0 0
vspb sp_b 0 {vdd}
vsm sm 0 0
vsmb sm_b 0 {vdd}
vup up 0 0
vupb up_b 0 {vdd}
vum um 0 0
vumb um_b 0 {vdd}

* The notch cell with its amplifier outputs (ap, an) broken from its output pins (bp, bn)
xnotch mid mid bp bn vcm ib sp sp_b sm sm_b up up_b um um_b vdd 0 ap an sump sumn notch

* Hold the summing nodes at vcm for DC only, as the reset leaves them. A DC path from the
* outputs instead allows a second operating point with both outputs low and the input pair off.
ldcp sump vcm 1e12
ldcn sumn vcm 1e12

* Give the open sample capacitors a DC path so that the operating point converges.
.option rshunt=1e12

* Give the update latch a starting state and allow more DC iterations. The latch
* has no reset, and without both the hold point at ss falls back to a transient operating
* point that leaves the summing nodes off vcm.
.nodeset v(xnotch.q)=1.2 v(xnotch.q_b)=0 v(xnotch.master)=0 v(xnotch.master_b)=1.2
.option itl1=1000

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
    alter vsp dc = $supply_volts
    alter vspb dc = 0
  end
  if $config = 2
    set name = update
    alter vsp dc = 0
    alter vspb dc = $supply_volts
    alter vup dc = $supply_volts
    alter vupb dc = 0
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
