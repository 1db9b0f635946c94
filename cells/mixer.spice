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
* At 3 um the pair's delay moves with its drive about as much as the quad's does in the
* other cell, with the opposite sign, so the swapped cells keep the crossing at small signal.
XM1 d_p gr_p tail vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u $ 8 uA/um
XM2 d_n gr_n tail vss sg13_lv_nmos w=3u l=0.13u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u
Cw_d_p d_p vss 2f
Cw_d_n d_n vss 2f

* switching quad
XM3 if_n gq_p d_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 3 uA/um, switches on about 0.1 V
XM4 if_p gq_n d_p vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM5 if_p gq_p d_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM6 if_n gq_n d_n vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u

* bleed bias
XMPB pb ibias vss vss sg13_lv_nmos w=0.5u l=0.26u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 6.25 uA
XMPD pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
Cw_pb pb vss 2f

* loads
* The PMOS sources carry three quarters of the quad current, so the resistors can be three
* times larger for the same drop. The quad's own output resistance (about 48 kOhm per device
* at L = 0.13 um) then sets most of the DC gain.
XMBP if_p pb vdd vdd sg13_lv_pmos w=12u l=1u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u $ 18.75 uA, three diode units
XMBN if_n pb vdd vdd sg13_lv_pmos w=12u l=1u ng=3 ad=2.88p as=2.88p pd=17.44u ps=17.44u
XLP vdd if_p vss rppd w=0.5u l=93u b=0 $ 48 kOhm, 0.3 V drop
XLN vdd if_n vss rppd w=0.5u l=93u b=0
XCI if_p if_n cap_cmim w=6u l=6u $ 4.8 GHz product suppressed before the filter
Cw_if_p if_p vss 3f
Cw_if_n if_n vss 3f
.ends mixer
