* Integrator cell as a block bench load

* The CSA outputs are crossed into the integrator as in the channel. range75 and trim are static pins
* through 1 kohm, at the typical code by default, and both notches hold, so each output sees 60 fF.
.subckt integrator_load csa_outp csa_outn vcm ib phir2 phir2_b phii phii_b outp outn sump sumn vdd vss
+ params: range75=0 trim_code=12
vrange range_source vss {vdd * range75}
rrange range_source range75 1k
vtrim4 trim4_source vss {vdd * floor(trim_code / 16)}
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source vss {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source vss {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source vss {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source vss {vdd * (trim_code - 2 * floor(trim_code / 2))}
rtrim0 trim0_source trim0 1k
xint csa_outn csa_outp outp outn vcm ib phir2 phir2_b phii phii_b range75 trim4 trim3 trim2 trim1
+ trim0 vdd vss sump sumn sump sumn cmc cmc integrator
cload_p outp vss 60f
cload_n outn vss 60f
.ends integrator_load
