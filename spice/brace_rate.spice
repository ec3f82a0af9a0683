* Brace-Rate sense channel

* The sequencer runs in Icarus through d_cosim; build/sequencer/sequencer.vvp comes from make cosim.
* The global parameter vdd sets the high level of the sequencer's bridge into the phase drivers.
.subckt brace_rate vdd vss inp inn primp primn clk rst_n ibias range75 trim4 trim3 trim2 trim1 trim0
+ qc_en qc_sign qc4 qc3 qc2 qc1 qc0 ratep raten quadp quadn drdy

* Clock and reset inputs
* The pins load the bench as the sequencer's input cells do (a kit buffer's input is about 2 fF). Their
* buffers belong to the logic that Icarus runs, so no transistor receiver is simulated: one switching at
* every clock edge cost about a quarter of the channel's CPU time.
* One threshold and no unknown band: Verilog counts 0-x-1 as two rising edges, which doubled every count.
cclk_pin clk vss 5f
crst_pin rst_n vss 5f
aseq_in [clk rst_n] [clk_d rst_d] seq_in
.model seq_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* Phase sequencer
aseq [clk_d rst_d] [phir1_d phir2_d phii_d cm1_d cm2_d rate_sp_d rate_sm_d rate_xp_d rate_xm_d
+ rate_sela_d rate_selb_d rate_topa_d rate_topb_d rate_clra_d rate_clrb_d quad_sp_d quad_sm_d
+ quad_xp_d quad_xm_d quad_sela_d quad_selb_d quad_topa_d quad_topb_d quad_clra_d quad_clrb_d
+ drdy_d] seq_logic
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer.vvp"]

* Output bridges
* Each phase leaves the sequencer inverted, as from a flop's QN output, and a kit inverter restores it.
* Phases that drive transmission gates also leave true, for the inverter that makes their complement.
aseq_inverted [phir1_d phir2_d phii_d cm1_d cm2_d rate_sp_d rate_sm_d rate_xp_d rate_xm_d
+ rate_sela_d rate_selb_d rate_topa_d rate_topb_d rate_clra_d rate_clrb_d quad_sp_d quad_sm_d
+ quad_xp_d quad_xm_d quad_sela_d quad_selb_d quad_topa_d quad_topb_d quad_clra_d quad_clrb_d
+ drdy_d] [phir1_n phir2_n phii_n cm1_n cm2_n rate_sp_n rate_sm_n rate_xp_n rate_xm_n rate_sela_n
+ rate_selb_n rate_topa_n rate_topb_n rate_clra_n rate_clrb_n quad_sp_n quad_sm_n quad_xp_n
+ quad_xm_n quad_sela_n quad_selb_n quad_topa_n quad_topb_n quad_clra_n quad_clrb_n drdy_n]
+ seq_inverted
aseq_true [phir1_d phir2_d phii_d cm1_d cm2_d rate_sp_d rate_sm_d rate_xp_d rate_xm_d rate_sela_d
+ rate_selb_d quad_sp_d quad_sm_d quad_xp_d quad_xm_d quad_sela_d quad_selb_d] [phir1_t phir2_t
+ phii_t cm1_t cm2_t rate_sp_t rate_sm_t rate_xp_t rate_xm_t rate_sela_t rate_selb_t quad_sp_t
+ quad_sm_t quad_xp_t quad_xm_t quad_sela_t quad_selb_t] seq_true
.model seq_inverted dac_bridge out_low={vdd} out_high=0 t_rise=0.2n t_fall=0.2n
.model seq_true dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* Reset and CMFB drivers, true and complement
xphir1 phir1 phir1_n vdd vss sg13g2_inv_4
xphir1_b phir1_b phir1_t vdd vss sg13g2_inv_4
xphir2 phir2 phir2_n vdd vss sg13g2_inv_4
xphir2_b phir2_b phir2_t vdd vss sg13g2_inv_4
xphii phii phii_n vdd vss sg13g2_inv_2
xphii_b phii_b phii_t vdd vss sg13g2_inv_2
xcm1 cm1 cm1_n vdd vss sg13g2_inv_2
xcm1_b cm1_b cm1_t vdd vss sg13g2_inv_2
xcm2 cm2 cm2_n vdd vss sg13g2_inv_2
xcm2_b cm2_b cm2_t vdd vss sg13g2_inv_2

* Notch drivers
* inv_1 settles the most heavily loaded phase (a sample, with its top-plate resets) within 0.5 ns at ss.
xrate_sp rate_sp rate_sp_n vdd vss sg13g2_inv_1
xrate_sp_b rate_sp_b rate_sp_t vdd vss sg13g2_inv_1
xrate_sm rate_sm rate_sm_n vdd vss sg13g2_inv_1
xrate_sm_b rate_sm_b rate_sm_t vdd vss sg13g2_inv_1
xrate_xp rate_xp rate_xp_n vdd vss sg13g2_inv_1
xrate_xp_b rate_xp_b rate_xp_t vdd vss sg13g2_inv_1
xrate_xm rate_xm rate_xm_n vdd vss sg13g2_inv_1
xrate_xm_b rate_xm_b rate_xm_t vdd vss sg13g2_inv_1
xrate_sela rate_sela rate_sela_n vdd vss sg13g2_inv_1
xrate_sela_b rate_sela_b rate_sela_t vdd vss sg13g2_inv_1
xrate_selb rate_selb rate_selb_n vdd vss sg13g2_inv_1
xrate_selb_b rate_selb_b rate_selb_t vdd vss sg13g2_inv_1
xrate_topa rate_topa rate_topa_n vdd vss sg13g2_inv_1
xrate_topb rate_topb rate_topb_n vdd vss sg13g2_inv_1
xrate_clra rate_clra rate_clra_n vdd vss sg13g2_inv_1
xrate_clrb rate_clrb rate_clrb_n vdd vss sg13g2_inv_1
xquad_sp quad_sp quad_sp_n vdd vss sg13g2_inv_1
xquad_sp_b quad_sp_b quad_sp_t vdd vss sg13g2_inv_1
xquad_sm quad_sm quad_sm_n vdd vss sg13g2_inv_1
xquad_sm_b quad_sm_b quad_sm_t vdd vss sg13g2_inv_1
xquad_xp quad_xp quad_xp_n vdd vss sg13g2_inv_1
xquad_xp_b quad_xp_b quad_xp_t vdd vss sg13g2_inv_1
xquad_xm quad_xm quad_xm_n vdd vss sg13g2_inv_1
xquad_xm_b quad_xm_b quad_xm_t vdd vss sg13g2_inv_1
xquad_sela quad_sela quad_sela_n vdd vss sg13g2_inv_1
xquad_sela_b quad_sela_b quad_sela_t vdd vss sg13g2_inv_1
xquad_selb quad_selb quad_selb_n vdd vss sg13g2_inv_1
xquad_selb_b quad_selb_b quad_selb_t vdd vss sg13g2_inv_1
xquad_topa quad_topa quad_topa_n vdd vss sg13g2_inv_1
xquad_topb quad_topb quad_topb_n vdd vss sg13g2_inv_1
xquad_clra quad_clra quad_clra_n vdd vss sg13g2_inv_1
xquad_clrb quad_clrb quad_clrb_n vdd vss sg13g2_inv_1
xdrdy drdy drdy_n vdd vss sg13g2_inv_4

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
+ trim4 trim3 trim2 trim1 trim0 vdd vss int_sump int_sumn int_sump int_sumn int_cmc int_cmc integrator

* Notches
xrate int_outp int_outn ratep raten vcm ib_rate rate_sp rate_sp_b rate_sm rate_sm_b rate_xp
+ rate_xp_b rate_xm rate_xm_b rate_sela rate_sela_b rate_selb rate_selb_b rate_topa rate_topb
+ rate_clra rate_clrb vdd vss ratep raten rate_sump rate_sumn notch
xquad int_outp int_outn quadp quadn vcm ib_quad quad_sp quad_sp_b quad_sm quad_sm_b quad_xp
+ quad_xp_b quad_xm quad_xm_b quad_sela quad_sela_b quad_selb quad_selb_b quad_topa quad_topb
+ quad_clra quad_clrb vdd vss quadp quadn quad_sump quad_sumn notch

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
xw_rate_sp rate_sp vss cparasitic c=10f
xw_rate_sm rate_sm vss cparasitic c=10f
xw_rate_xp rate_xp vss cparasitic c=10f
xw_rate_xm rate_xm vss cparasitic c=10f
xw_rate_sela rate_sela vss cparasitic c=10f
xw_rate_selb rate_selb vss cparasitic c=10f
xw_rate_topa rate_topa vss cparasitic c=10f
xw_rate_topb rate_topb vss cparasitic c=10f
xw_rate_clra rate_clra vss cparasitic c=10f
xw_rate_clrb rate_clrb vss cparasitic c=10f
xw_quad_sp quad_sp vss cparasitic c=10f
xw_quad_sm quad_sm vss cparasitic c=10f
xw_quad_xp quad_xp vss cparasitic c=10f
xw_quad_xm quad_xm vss cparasitic c=10f
xw_quad_sela quad_sela vss cparasitic c=10f
xw_quad_selb quad_selb vss cparasitic c=10f
xw_quad_topa quad_topa vss cparasitic c=10f
xw_quad_topb quad_topb vss cparasitic c=10f
xw_quad_clra quad_clra vss cparasitic c=10f
xw_quad_clrb quad_clrb vss cparasitic c=10f
.ends brace_rate
