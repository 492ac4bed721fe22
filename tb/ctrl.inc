.subckt ishp_ctrl_cosim VDDD CLK RST_N EN BIAS_OK EN_BIAS EN_DRIVE READY

* INPUT BRIDGES
ain [CLK RST_N EN BIAS_OK] [clk_d rst_n_d en_d bias_ok_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
actrl [clk_d rst_n_d en_d bias_ok_d] [en_bias_d en_drive_d ready_d] ctrl_sim
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ishp_ctrl.vvp"]

* OUTPUT BRIDGES
aout [en_bias_d en_drive_d ready_d] [EN_BIAS EN_DRIVE READY] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

.ends
