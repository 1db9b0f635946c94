* Phase shifter with its calibration logic
.subckt phase_shifter rf_in rf_out clk rst_n state3 state2 state1 state0
+ w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0 w3_7 w3_6 w3_5 w3_4 w3_3 w3_2 w3_1 w3_0 w4_7 w4_6 w4_5 w4_4 w4_3 w4_2 w4_1 w4_0 w5_7 w5_6 w5_5 w5_4 w5_3 w5_2 w5_1 w5_0 w6_7 w6_6 w6_5 w6_4 w6_3 w6_2 w6_1 w6_0 w7_7 w7_6 w7_5 w7_4 w7_3 w7_2 w7_1 w7_0 
+ code7 code6 code5 code4 code3 code2 code1 code0 invert strobe cal_done cal_error vdd vss

* analog first, so that a mismatch draw reaches the same devices in every deck
XCORE rf_in rf_out invert code7 code6 code5 code4 code3 code2 code1 code0 strobe comp zero vdd vss
+ shifter_core

* logic
XLOGIC clk rst_n comp state3 state2 state1 state0
+ w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0 w3_7 w3_6 w3_5 w3_4 w3_3 w3_2 w3_1 w3_0 w4_7 w4_6 w4_5 w4_4 w4_3 w4_2 w4_1 w4_0 w5_7 w5_6 w5_5 w5_4 w5_3 w5_2 w5_1 w5_0 w6_7 w6_6 w6_5 w6_4 w6_3 w6_2 w6_1 w6_0 w7_7 w7_6 w7_5 w7_4 w7_3 w7_2 w7_1 w7_0 
+ code7 code6 code5 code4 code3 code2 code1 code0 invert strobe cal_done cal_error zero vdd vss
+ cal_logic_core
.ends phase_shifter
