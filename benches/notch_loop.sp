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

* Notch phases: capacitor a holds after a reset, with b cleared
vsp sp 0 0
vspb sp_b 0 {vdd}
vsm sm 0 0
vsmb sm_b 0 {vdd}
vxp xp 0 0
vxpb xp_b 0 {vdd}
vxm xm 0 0
vxmb xm_b 0 {vdd}
vsela sela 0 {vdd}
vselab sela_b 0 0
vselb selb 0 0
vselbb selb_b 0 {vdd}
vtopa topa 0 {vdd}
vtopb topb 0 0
vclra clra 0 0
vclrb clrb 0 {vdd}

* The notch cell with its amplifier outputs (ap, an) broken from its output pins (bp, bn)
xnotch mid mid bp bn vcm ib sp sp_b sm sm_b xp xp_b xm xm_b sela sela_b selb selb_b topa topb clra clrb
+ vdd 0 ap an sump sumn notch

* Hold the summing nodes at vcm for DC only, as the reset leaves them. A DC path from the
* outputs instead allows a second operating point with both outputs low and the input pair off.
ldcp sump vcm 1e12
ldcn sumn vcm 1e12

* Give the open sample capacitors a DC path so that the operating point converges.
.option rshunt=1e12

* Allow more DC iterations, so that the hold point at ss does not fall back to a transient
* operating point that leaves the summing nodes off vcm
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
    alter vclrb dc = 0
    alter vtopb dc = $supply_volts
  end
  if $config = 2
    set name = update
    alter vsp dc = 0
    alter vspb dc = $supply_volts
    alter vtopb dc = 0
    alter vclrb dc = $supply_volts
    alter vxp dc = $supply_volts
    alter vxpb dc = 0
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
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
