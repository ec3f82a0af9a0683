Brace-Rate notch amplifier noise at offset storage
.include ../build/netlist/bias.spice
.include ../build/netlist/notch.spice
.include ../build/netlist/notch_amp.spice

* Supplies and the bias block, which makes vcm
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_csa ib_csa 0 0
vib_int ib_int 0 0
vib_quad ib_quad 0 0

* Sample phase: capacitor a holds the output, b stores the offset, the sample pair follows the input
vsp sp 0 {vdd}
vspb sp_b 0 0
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
vtopb topb 0 {vdd}
vclra clra 0 0
vclrb clrb 0 0

* Notch with its inputs at vcm and its output pins on the amplifier
vin vcm notch_in dc 0 ac 1
xnotch notch_in vcm outp outn vcm ib_rate sp sp_b sm sm_b xp xp_b xm xm_b sela sela_b selb selb_b topa
+ topb clra clrb vdd vss outp outn sump sumn notch
cloadp outp 0 2p
cloadn outn 0 2p

* Hold the summing nodes at vcm for DC only, as the reset leaves them
ldcp sump vcm 1e12
ldcn sumn vcm 1e12

* Give the open sample capacitors a DC path, and allow more DC iterations for the hold point at ss
.option rshunt=1e12
.option itl1=1000

.control
set num_threads=1
echo "noise: notch amplifier at offset storage, an estimate from .noise"
op

* Write the summing node noise above fs/2, where the stored offset no longer cancels it
echo "noise: notch summing nodes, offset storage"
noise v(sump,sumn) vin dec 10 1.9k 1g 1
setplot noise1
set filetype=ascii
write notch_amp_spectra.raw

* Write them again in the transfer, whose end leaves the sample capacitors' share of them on the output
echo "noise: notch summing nodes, transfer"
let supply = op1.vdd
set supply_volts = "$&supply"
alter vsp dc = 0
alter vspb dc = $supply_volts
alter vtopb dc = 0
alter vclrb dc = $supply_volts
alter vxp dc = $supply_volts
alter vxpb dc = 0
noise v(sump,sumn) vin dec 10 1.9k 1g 1
setplot previous
write notch_transfer_spectra.raw
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
