* All-pass network
.subckt allpass in_p in_n out_p out_n itune vdd vss

* series arms
XCA1 in_p mid_p vss allpass_cap
XCA2 out_p mid_p vss allpass_cap
XCB1 in_n mid_n vss allpass_cap
XCB2 out_n mid_n vss allpass_cap

* bridging units in to out, two shunt units across the mid nodes
XCORE itune in_p out_p in_n out_n mid_p mid_n mid_p mid_n vdd vss inductor_core
.ends allpass
