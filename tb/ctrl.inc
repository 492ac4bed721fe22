.include $ROOT/build/stdcell/sg13g2_stdcell.spice

.subckt ishp_ctrl_cosim VDDD CLK RST_N EN BIAS_OK EN_BIAS EN_DRIVE READY

* INPUT BRIDGES
* BIAS_OK enters the logic through a standard-cell input, as it will in the synthesised netlist.
xbias_ok bias_ok_in BIAS_OK VDDD 0 sg13g2_buf_1
ain [CLK RST_N EN bias_ok_in] [clk_d rst_n_d en_d bias_ok_d] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* SEQUENCER
actrl [clk_d rst_n_d en_d bias_ok_d] [en_bias_d en_drive_d ready_d] ctrl_sim
.model ctrl_sim d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ishp_ctrl.vvp"]

* OUTPUT BRIDGES
aout [en_bias_d en_drive_d ready_d] [en_bias_out en_drive_out READY] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

* SHIFTER DRIVERS
* Standard cells on VDDD drive the level-shifter inputs, not the bridge.
xen_bias EN_BIAS en_bias_out VDDD 0 sg13g2_buf_1
xen_drive EN_DRIVE en_drive_out VDDD 0 sg13g2_buf_1

.ends
