* Detector low-pass filter
.subckt rc_filter if_p if_n dc_p dc_n vss
XRP if_p dc_p vss rppd w=1u l=7.7u b=0 $ 2 kOhm, adds to 6 kOhm of mixer load
XRN if_n dc_n vss rppd w=1u l=7.7u b=0
XCP dc_p vss cap_cmim w=16u l=16u $ 384 fF, 2.6 ns, also absorbs comparator kickback
XCN dc_n vss cap_cmim w=16u l=16u
Cw_dc_p dc_p vss 3f
Cw_dc_n dc_n vss 3f
.ends rc_filter
