Calibration logic co-simulation
* Supply and clocks
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
vreset rst_n 0 pwl(0 0 61.3n 0 61.4n {vdd})

* State 0 during calibration, then 7 and 15
vstate3 state3 0 pwl(0 0 675n 0 675.1n {vdd})
vstate2 state2 0 pwl(0 0 600n 0 600.1n {vdd})
vstate1 state1 0 pwl(0 0 600n 0 600.1n {vdd})
vstate0 state0 0 pwl(0 0 600n 0 600.1n {vdd})

* Device under test, weights 36 to 216 and 255 for state 7
xlogic clk rst_n comp state3 state2 state1 state0
+ 0 0 vdd 0 0 vdd 0 0
+ 0 vdd 0 0 vdd 0 0 0
+ 0 vdd vdd 0 vdd vdd 0 0
+ vdd 0 0 vdd 0 0 0 0
+ vdd 0 vdd vdd 0 vdd 0 0
+ vdd vdd 0 vdd vdd 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd
+ code7 code6 code5 code4 code3 code2 code1 code0 invert strobe_clk cal_done cal_error
+ vdd 0 cal_logic_core

* Code pins read back as a number
bcode code_value 0 v = 128*u(v(code7)-{vdd/2}) + 64*u(v(code6)-{vdd/2}) + 32*u(v(code5)-{vdd/2})
+ + 16*u(v(code4)-{vdd/2}) + 8*u(v(code3)-{vdd/2}) + 4*u(v(code2)-{vdd/2})
+ + 2*u(v(code1)-{vdd/2}) + u(v(code0)-{vdd/2})

* Detector stand-in with crossings at 160 and 43, settled through an RC
rsettle code_value code_filtered 1k
csettle code_filtered 0 1p
bdetect detect 0 v = {vdd} * min(1, u(v(code_filtered) - 159.5) + u(42.5 - v(code_filtered)))

* Comparator latched on the gated strobe
adetect [detect strobe_clk] [detect_d strobe_d] detect_in
.model detect_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
alatch detect_d strobe_d null null comp_d comp_n latch
.model latch d_dff clk_delay=500p set_delay=500p reset_delay=500p ic=0 rise_delay=50p fall_delay=50p
acomp [comp_d] [comp] comp_out
.model comp_out dac_bridge out_low=0 out_high={vdd} input_load=1f t_rise=100p t_fall=100p

.options method=gear reltol=1e-4
.control
let t_done = -1
let strobes_counted = 0
let strobe_past = 0
tran 100p 750n
meas tran reset_code max v(code_value) from=1n to=61n
meas tran reset_outputs max v(cal_done) from=1n to=61n
meas tran t_raw when v(clk)={vdd/2} rise=3
meas tran t_late when v(xlogic.clk_late)={vdd/2} rise=3
let clock_delay = t_late - t_raw
meas tran supply_current avg i(vsupply) from=100n to=400n
let clock_delay_ns = clock_delay * 1e9
let supply_current_ua = -supply_current * 1e6
meas tran t_release when v(rst_n)={vdd/2} rise=1
meas tran t_done when v(cal_done)={vdd/2} rise=1
let cal_time = (t_done - t_release) * 1e9
meas tran code_state0 find v(code_value) at=590n
meas tran code_state7 find v(code_value) at=665n
meas tran invert_state7 find v(invert) at=665n
meas tran invert_state15 find v(invert) at=740n
meas tran error_level find v(cal_error) at=740n
meas tran strobes_counted when v(strobe_clk)={vdd/2} rise=14
meas tran strobe_past when v(strobe_clk)={vdd/2} rise=15

* Undo the weight of 255, code = code_90 + round(255 (code_270 - code_90) / 256)
let shortfall = code_state0 - code_state7
let code_270 = code_state0 - shortfall - (shortfall >= 129)
let strobes_ok = (strobes_counted gt 0) and (strobe_past eq 0)
echo "cal_time_ns = $&cal_time"
echo "logic_clock_delay_ns = $&clock_delay_ns"
echo "supply_current_ua = $&supply_current_ua"
echo "code_during_reset = $&reset_code"
echo "cal_done_during_reset = $&reset_outputs"
echo "strobe_pulses_exactly_14 = $&strobes_ok"
echo "code_90_found = $&code_state0"
echo "code_270_found = $&code_270"
echo "cal_error_level = $&error_level"
echo "invert_state7 = $&invert_state7"
echo "invert_state15 = $&invert_state15"
.endc
.end
