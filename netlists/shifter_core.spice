* Analog part of the phase shifter
.subckt shifter_core rf_in rf_out invert code7 code6 code5 code4 code3 code2 code1 code0
+ strobe_clk comp zero vdd vss

* bias
XBIAS vdd vss ib_balun ib_buffer ib_dac ib_lo ib_rf ib_spare bias

* signal path
XBALUN rf_in invert in_p in_n vdd vss ib_balun balun
XAP in_p in_n out_p out_n itune vdd vss allpass
XDAC code7 code6 code5 code4 code3 code2 code1 code0 itune vdd vss ib_dac dac
XBUF out_p out_n rf_out vdd vss ib_buffer buffer

* calibration detector, network input against output
XDET in_p in_n out_p out_n strobe_clk comp zero vdd vss ib_lo ib_rf detector
.ends shifter_core
