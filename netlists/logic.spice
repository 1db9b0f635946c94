* Calibration logic with bridges
.subckt cal_logic_core clk rst_n comp state3 state2 state1 state0
+ w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1
+ w2_0 w3_7 w3_6 w3_5 w3_4 w3_3 w3_2 w3_1 w3_0 w4_7 w4_6 w4_5 w4_4 w4_3 w4_2
+ w4_1 w4_0 w5_7 w5_6 w5_5 w5_4 w5_3 w5_2 w5_1 w5_0 w6_7 w6_6 w6_5 w6_4 w6_3
+ w6_2 w6_1 w6_0 w7_7 w7_6 w7_5 w7_4 w7_3 w7_2 w7_1 w7_0 code7 code6 code5
+ code4 code3 code2 code1 code0 invert strobe_clk cal_done cal_error zero vdd vss

* Logic clock, about 3 ns after the raw clock
* Nine cells are needed because each gives only 0.35 ns at tt without layout parasitics.
xdly1 clk_dly1 clk vdd vss sg13g2_dlygate4sd3_1
xdly2 clk_dly2 clk_dly1 vdd vss sg13g2_dlygate4sd3_1
xdly3 clk_dly3 clk_dly2 vdd vss sg13g2_dlygate4sd3_1
xdly4 clk_dly4 clk_dly3 vdd vss sg13g2_dlygate4sd3_1
xdly5 clk_dly5 clk_dly4 vdd vss sg13g2_dlygate4sd3_1
xdly6 clk_dly6 clk_dly5 vdd vss sg13g2_dlygate4sd3_1
xdly7 clk_dly7 clk_dly6 vdd vss sg13g2_dlygate4sd3_1
xdly8 clk_dly8 clk_dly7 vdd vss sg13g2_dlygate4sd3_1
xdly9 clk_late clk_dly8 vdd vss sg13g2_dlygate4sd3_1

* Input bridges
aclk [clk_late] [clk_d] bridge_in
ain [
+ rst_n comp state3 state2 state1 state0 w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1
+ w1_0 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0 w3_7 w3_6 w3_5 w3_4 w3_3 w3_2
+ w3_1 w3_0 w4_7 w4_6 w4_5 w4_4 w4_3 w4_2 w4_1 w4_0 w5_7 w5_6 w5_5 w5_4 w5_3
+ w5_2 w5_1 w5_0 w6_7 w6_6 w6_5 w6_4 w6_3 w6_2 w6_1 w6_0 w7_7 w7_6 w7_5 w7_4
+ w7_3 w7_2 w7_1 w7_0 ]
+ [
+ rst_n_d comp_d state3_d state2_d state1_d state0_d w1_7_d w1_6_d w1_5_d
+ w1_4_d w1_3_d w1_2_d w1_1_d w1_0_d w2_7_d w2_6_d w2_5_d w2_4_d w2_3_d w2_2_d
+ w2_1_d w2_0_d w3_7_d w3_6_d w3_5_d w3_4_d w3_3_d w3_2_d w3_1_d w3_0_d w4_7_d
+ w4_6_d w4_5_d w4_4_d w4_3_d w4_2_d w4_1_d w4_0_d w5_7_d w5_6_d w5_5_d w5_4_d
+ w5_3_d w5_2_d w5_1_d w5_0_d w6_7_d w6_6_d w6_5_d w6_4_d w6_3_d w6_2_d w6_1_d
+ w6_0_d w7_7_d w7_6_d w7_5_d w7_4_d w7_3_d w7_2_d w7_1_d w7_0_d ] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* Compiled logic, looked up in the run folder
alogic [
+ clk_d rst_n_d comp_d state3_d state2_d state1_d state0_d w1_7_d w1_6_d w1_5_d
+ w1_4_d w1_3_d w1_2_d w1_1_d w1_0_d w2_7_d w2_6_d w2_5_d w2_4_d w2_3_d w2_2_d
+ w2_1_d w2_0_d w3_7_d w3_6_d w3_5_d w3_4_d w3_3_d w3_2_d w3_1_d w3_0_d w4_7_d
+ w4_6_d w4_5_d w4_4_d w4_3_d w4_2_d w4_1_d w4_0_d w5_7_d w5_6_d w5_5_d w5_4_d
+ w5_3_d w5_2_d w5_1_d w5_0_d w6_7_d w6_6_d w6_5_d w6_4_d w6_3_d w6_2_d w6_1_d
+ w6_0_d w7_7_d w7_6_d w7_5_d w7_4_d w7_3_d w7_2_d w7_1_d w7_0_d ]
+ [
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d invert_d
+ strobe_d cal_done_d cal_error_d zero_d ] cal_logic_vvp
.model cal_logic_vvp d_cosim simulation="ivlng" sim_args=["cal_logic.vvp"] delay=150p

* Output bridges and buffers
aout [
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d invert_d
+ cal_done_d cal_error_d strobe_d zero_d ]
+ [
+ code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a invert_a
+ cal_done_a cal_error_a strobe_en zero_a ] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=50p t_fall=50p
xbuf_code7 code7 code7_a vdd vss sg13g2_buf_2
xbuf_code6 code6 code6_a vdd vss sg13g2_buf_2
xbuf_code5 code5 code5_a vdd vss sg13g2_buf_2
xbuf_code4 code4 code4_a vdd vss sg13g2_buf_2
xbuf_code3 code3 code3_a vdd vss sg13g2_buf_2
xbuf_code2 code2 code2_a vdd vss sg13g2_buf_2
xbuf_code1 code1 code1_a vdd vss sg13g2_buf_2
xbuf_code0 code0 code0_a vdd vss sg13g2_buf_2
xbuf_invert invert invert_a vdd vss sg13g2_buf_2
xbuf_cal_done cal_done cal_done_a vdd vss sg13g2_buf_2
xbuf_cal_error cal_error cal_error_a vdd vss sg13g2_buf_2
xbuf_zero zero zero_a vdd vss sg13g2_buf_2

* Comparator strobe gated by the enable
xstrobe strobe_clk clk strobe_en vdd vss sg13g2_and2_1
.ends
