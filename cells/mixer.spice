* Gilbert cell mixer
.subckt mixer lo_p lo_n rf_p rf_n if_p if_n vdd vss ibias

* tail and bias string
XMT tail ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 50 uA, copy of the limiter diode
XMS vr ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 12.5 uA string current
XRQ vdd vq vss rppd w=0.5u l=7.7u b=0 $ 4 kOhm, quad gates 50 mV below vdd
XRR vq vr vss rppd w=0.5u l=38u b=0 $ 20 kOhm, pair gates 0.3 V below vdd
XCQ vq vss cap_cmim w=8u l=8u $ bias decoupling
XCR vr vss cap_cmim w=8u l=8u
Cw_tail tail vss 2f

* LO coupling onto the quad
XCLP lo_p gq_p cap_cmim w=10u l=10u $ 150 fF against about 12 fF of gates
XCLN lo_n gq_n cap_cmim w=10u l=10u
XRLP vq gq_p vss rppd w=0.5u l=38u b=0 $ 20 kOhm
XRLN vq gq_n vss rppd w=0.5u l=38u b=0
Cw_gq_p gq_p vss 2f
Cw_gq_n gq_n vss 2f

* RF coupling onto the pair
XCRP rf_p gr_p cap_cmim w=10u l=10u
XCRN rf_n gr_n cap_cmim w=10u l=10u
XRRP vr gr_p vss rppd w=0.5u l=38u b=0
XRRN vr gr_n vss rppd w=0.5u l=38u b=0
Cw_gr_p gr_p vss 2f
Cw_gr_n gr_n vss 2f

* RF pair
XM1 d_p gr_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 6 uA/um, saturates near 0.15 V
XM2 d_n gr_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
Cw_d_p d_p vss 2f
Cw_d_n d_n vss 2f

* switching quad
XM3 if_n gq_p d_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 3 uA/um, switches on about 0.1 V
XM4 if_p gq_n d_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM5 if_p gq_p d_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM6 if_n gq_n d_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* loads, half the output resistance once two cells share the output
XLP vdd if_p vss rppd w=0.5u l=31u b=0 $ 16 kOhm, 0.36 V drop leaves the quad 0.1 V above saturation at ss_cold
XLN vdd if_n vss rppd w=0.5u l=31u b=0
XCI if_p if_n cap_cmim w=8u l=8u $ 4.8 GHz product suppressed before the filter
Cw_if_p if_p vss 2f
Cw_if_n if_n vss 2f
.ends mixer
