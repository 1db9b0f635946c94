* Phase detector for calibration
.subckt detector ref_p ref_n sig_p sig_n strobe comp zero vdd vss ib_lo ib_rf

* input amplifiers
xlimref ref_p ref_n lo_p lo_n vdd vss ib_lo zero limiter
xlimsig sig_p sig_n rf_p rf_n vdd vss ib_rf zero limiter

* two mixers with swapped ports share one load
* Both amplifiers then see the same load, and the delay difference between
* the LO and RF ports cancels in the sum.
xmixa lo_p lo_n rf_p rf_n if_p if_n vdd vss ib_lo mixer
xmixb rf_p rf_n lo_p lo_n if_p if_n vdd vss ib_rf mixer

* average, reset after each decision, and decision
xfilt if_p if_n dc_p dc_n strobe vdd vss rc_filter
xcomp dc_p dc_n strobe comp vdd vss ib_lo zero comparator
.ends detector
