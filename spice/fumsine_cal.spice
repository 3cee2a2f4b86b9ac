* the d_cosim model fumsine_cal_core is defined by each deck, because only
* deck text knows the path of the shared library

.subckt fumsine_cal clk en cmp mode trim5 trim4 trim3 trim2 trim1 trim0 half bias_on run fifth sample strobe done sat vccd vss

* input buffers
xin_clk clk vss vss vccd vccd clk_in sky130_fd_sc_hd__buf_1
xin_en en vss vss vccd vccd en_in sky130_fd_sc_hd__buf_1
xin_cmp cmp vss vss vccd vccd cmp_in sky130_fd_sc_hd__buf_1
xin_mode mode vss vss vccd vccd mode_in sky130_fd_sc_hd__buf_1

* estimate: flop pins of the synthesised logic and local wire
cw_clk_in clk_in vss 20f
cw_en_in en_in vss 6f
cw_cmp_in cmp_in vss 10f
cw_mode_in mode_in vss 6f

* logic
aadc [clk_in en_in cmp_in mode_in] [clk_d en_d cmp_d mode_d] fumsine_cal_adc
acore [clk_d en_d cmp_d mode_d] [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d bias_on_d run_d fifth_d sample_d strobe_d done_d sat_d] fumsine_cal_core
adac [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d half_d bias_on_d run_d fifth_d sample_d strobe_d done_d sat_d] [trim5_q trim4_q trim3_q trim2_q trim1_q trim0_q half_q bias_on_q run_q fifth_q sample_q strobe_q done_q sat_q] fumsine_cal_dac

.model fumsine_cal_adc adc_bridge in_low={0.4*vccd} in_high={0.6*vccd} rise_delay=10p fall_delay=10p
* ramps close to a flop output driving one buffer
.model fumsine_cal_dac dac_bridge out_low=0 out_high={vccd} out_undef={0.5*vccd} input_load=1f t_rise=50p t_fall=50p

* output buffers
xout_trim5 trim5_q vss vss vccd vccd trim5 sky130_fd_sc_hd__buf_2
xout_trim4 trim4_q vss vss vccd vccd trim4 sky130_fd_sc_hd__buf_2
xout_trim3 trim3_q vss vss vccd vccd trim3 sky130_fd_sc_hd__buf_2
xout_trim2 trim2_q vss vss vccd vccd trim2 sky130_fd_sc_hd__buf_2
xout_trim1 trim1_q vss vss vccd vccd trim1 sky130_fd_sc_hd__buf_2
xout_trim0 trim0_q vss vss vccd vccd trim0 sky130_fd_sc_hd__buf_2
xout_half half_q vss vss vccd vccd half sky130_fd_sc_hd__buf_2
xout_bias_on bias_on_q vss vss vccd vccd bias_on sky130_fd_sc_hd__buf_2
xout_run run_q vss vss vccd vccd run sky130_fd_sc_hd__buf_2
xout_fifth fifth_q vss vss vccd vccd fifth sky130_fd_sc_hd__buf_2
xout_sample sample_q vss vss vccd vccd sample sky130_fd_sc_hd__buf_2
xout_strobe strobe_q vss vss vccd vccd strobe sky130_fd_sc_hd__buf_2
xout_done done_q vss vss vccd vccd done sky130_fd_sc_hd__buf_2
xout_sat sat_q vss vss vccd vccd sat sky130_fd_sc_hd__buf_2

.ends
