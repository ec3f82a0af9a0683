Brace-Rate integrator amplifier noise at the notch sample
.include ../build/netlist/bias.spice
.include ../build/netlist/integrator.spice
.include ../build/netlist/int_amp.spice
.include integrator_load.spice

.param range75=0
.param trim_code=12
.param sample_w=18.2u sample_l=18.2u sample_m=1

* Supplies and the bias block, which makes vcm
vdd vdd 0 {vdd}
vss vss 0 0
vibias ibias_source 0 {vdd}
iibias ibias_source ibias 10u
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
vib_csa ib_csa 0 0
vib_rate ib_rate 0 0
vib_quad ib_quad 0 0

* Phases at the notch sample: Ccds clamped and Cint holding
vphir2 phir2_drv 0 {vdd}
rphir2 phir2_drv phir2 200
vphir2b phir2b_drv 0 0
rphir2b phir2b_drv phir2_b 200
vphii phii_drv 0 0
rphii phii_drv phii 200
vphiib phiib_drv 0 {vdd}
rphiib phiib_drv phii_b 200

* Integrator with the CSA side of Ccds at vcm, as the CSA reset leaves it
vin vcm csa_out dc 0 ac 1
xload csa_out csa_out vcm ib_int phir2 phir2_b phii phii_b int_outp int_outn int_sump int_sumn vdd vss
+ integrator_load range75={range75} trim_code={trim_code}

* Load each output with the two sample capacitors of the sampling notch
xsample_p1 int_outp vcm cap_cmim w={sample_w} l={sample_l} m={sample_m}
xsample_p2 int_outp vcm cap_cmim w={sample_w} l={sample_l} m={sample_m}
xsample_n1 int_outn vcm cap_cmim w={sample_w} l={sample_l} m={sample_m}
xsample_n2 int_outn vcm cap_cmim w={sample_w} l={sample_l} m={sample_m}

* Hold the integrator's DC point while phii is open; the inductors are open circuits above 1 Hz
lint_holdp int_outn int_sump 1e14
lint_holdn int_outp int_sumn 1e14

.control
set num_threads=1
echo "noise: integrator amplifier at the notch sample, an estimate from .noise"
op

* Integrate the output noise above fs/2, below which the Cint reset before each window removes it
echo "noise: integrator output, Cint holding"
noise v(int_outp,int_outn) vin dec 10 1.9k 1g 1
setplot noise1
set filetype=ascii
write int_amp_spectra.raw
rusage time
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc
.end
