* Brace-Rate sense channel

* The sequencer runs in Icarus through d_cosim; build/sequencer/sequencer.vvp comes from make cosim.
* The global parameter vdd sets the high level of the sequencer's bridge into the phase drivers.
.subckt brace_rate vdd vss inp inn primp primn clk rst_n ibias range75 trim4 trim3 trim2 trim1 trim0
+ qc_en qc_sign qc4 qc3 qc2 qc1 qc0 ratep raten quadp quadn drdy

* Clock and reset receivers
* One threshold and no unknown band: Verilog counts 0-x-1 as two rising edges, which doubled every count.
xclk_rx clk_rx clk vdd vss sg13g2_buf_1
xrst_rx rst_rx rst_n vdd vss sg13g2_buf_1
aseq_in [clk_rx rst_rx] [clk_d rst_d] seq_in
.model seq_in adc_bridge in_low=0.55 in_high=0.55

* Phase sequencer
aseq [clk_d rst_d] [phir1_d phir2_d phii_d cm1_d cm2_d rate_sp_d rate_sm_d rate_up_d rate_um_d
+ quad_sp_d quad_sm_d quad_up_d quad_um_d drdy_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]
aseq_out [phir1_d phir2_d phii_d cm1_d cm2_d rate_sp_d rate_sm_d rate_up_d rate_um_d
+ quad_sp_d quad_sm_d quad_up_d quad_um_d drdy_d] [phir1_a phir2_a phii_a cm1_a cm2_a rate_sp_a rate_sm_a
+ rate_up_a rate_um_a quad_sp_a quad_sm_a quad_up_a quad_um_a drdy_a] seq_out
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Phase drivers, true and complement
xphir1 phir1 phir1_a vdd vss sg13g2_buf_4
xphir1_b phir1_b phir1_a vdd vss sg13g2_inv_4
xphir2 phir2 phir2_a vdd vss sg13g2_buf_4
xphir2_b phir2_b phir2_a vdd vss sg13g2_inv_4
xphii phii phii_a vdd vss sg13g2_buf_2
xphii_b phii_b phii_a vdd vss sg13g2_inv_2
xcm1 cm1 cm1_a vdd vss sg13g2_buf_2
xcm1_b cm1_b cm1_a vdd vss sg13g2_inv_2
xcm2 cm2 cm2_a vdd vss sg13g2_buf_2
xcm2_b cm2_b cm2_a vdd vss sg13g2_inv_2
xrate_sp rate_sp rate_sp_a vdd vss sg13g2_buf_1
xrate_sp_b rate_sp_b rate_sp_a vdd vss sg13g2_inv_1
xrate_sm rate_sm rate_sm_a vdd vss sg13g2_buf_1
xrate_sm_b rate_sm_b rate_sm_a vdd vss sg13g2_inv_1
xrate_up rate_up rate_up_a vdd vss sg13g2_buf_1
xrate_up_b rate_up_b rate_up_a vdd vss sg13g2_inv_1
xrate_um rate_um rate_um_a vdd vss sg13g2_buf_1
xrate_um_b rate_um_b rate_um_a vdd vss sg13g2_inv_1
xquad_sp quad_sp quad_sp_a vdd vss sg13g2_buf_1
xquad_sp_b quad_sp_b quad_sp_a vdd vss sg13g2_inv_1
xquad_sm quad_sm quad_sm_a vdd vss sg13g2_buf_1
xquad_sm_b quad_sm_b quad_sm_a vdd vss sg13g2_inv_1
xquad_up quad_up quad_up_a vdd vss sg13g2_buf_1
xquad_up_b quad_up_b quad_up_a vdd vss sg13g2_inv_1
xquad_um quad_um quad_um_a vdd vss sg13g2_buf_1
xquad_um_b quad_um_b quad_um_a vdd vss sg13g2_inv_1
xdrdy drdy drdy_a vdd vss sg13g2_buf_4

* Bias and quadrature compensation
xbias ibias vcm ib_csa ib_int ib_rate ib_quad vdd vss bias
xqcomp primp primn inp inn qc_en qc_sign qc4 qc3 qc2 qc1 qc0 vdd vss qcomp

* CSA and its common-mode feedback
* The CSA's feedback ends (fbp, fbn) are its outputs; only the loop bench breaks them
xcsa inp inn csa_outp csa_outn csa_outp csa_outn phir1 phir1_b cmfb_control ib_csa vbp vdd vss csa
xcmfb csa_outp csa_outn cmfb_control vcm vbp cm1 cm1_b cm2 cm2_b vdd vss cmfb

* Gated integrator
* The CSA outputs are crossed here, so a positive rate gives a positive ratep - raten.
xintegrator csa_outn csa_outp int_outp int_outn vcm ib_int phir2 phir2_b phii phii_b range75
+ trim4 trim3 trim2 trim1 trim0 vdd vss int_sump int_sumn int_sump int_sumn int_cms int_cms integrator

* Notches
xrate int_outp int_outn ratep raten vcm ib_rate rate_sp rate_sp_b rate_sm rate_sm_b
+ rate_up rate_up_b rate_um rate_um_b vdd vss ratep raten rate_sump rate_sumn notch
xquad int_outp int_outn quadp quadn vcm ib_quad quad_sp quad_sp_b quad_sm quad_sm_b
+ quad_up quad_up_b quad_um quad_um_b vdd vss quadp quadn quad_sump quad_sumn notch

* Estimated wire loads between blocks
xw_csa_p csa_outp vss cparasitic c=30f
xw_csa_n csa_outn vss cparasitic c=30f
xw_int_p int_outp vss cparasitic c=40f
xw_int_n int_outn vss cparasitic c=40f
xw_vcm vcm vss cparasitic c=60f
xw_phir1 phir1 vss cparasitic c=20f
xw_phir2 phir2 vss cparasitic c=20f
xw_phii phii vss cparasitic c=20f
xw_cm1 cm1 vss cparasitic c=20f
xw_cm2 cm2 vss cparasitic c=20f
.ends brace_rate
