* Three-stage RF limiter
.subckt limiter in_p in_n out_p out_n vdd vss ibias

* bias mirror and gate bias replica
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 50 uA diode, unit of every tail
XMR yb ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 25 uA replica tail
XMD xb xb yb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ input device at stage current density
XRD vdd xb vss rppd w=1u l=18u b=0 $ 0.12 V drop, gate bias tracks a stage input
XCB xb vss cap_cmim w=10u l=10u $ bias decoupling
Cw_yb yb vss 1f

* stage 1, input coupling and bias
XC1P in_p g1_p cap_cmim w=7u l=7u $ 74 fF, bottom plate on the gate side
XC1N in_n g1_n cap_cmim w=7u l=7u
XR1P xb g1_p vss rppd w=0.5u l=38u b=0 $ 20 kOhm, 80 MHz high pass
XR1N xb g1_n vss rppd w=0.5u l=38u b=0
Cw_in_p in_p vss 2f
Cw_in_n in_n vss 2f
Cw_g1_p g1_p vss 4f
Cw_g1_n g1_n vss 4f
XM1P o1_n g1_p s1 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ input cap limit sets the width
XM1N o1_p g1_n s1 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XM1T s1 ibias vss vss sg13_lv_nmos w=10u l=0.26u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u $ 0.25 mA tail
XL1P vdd o1_p vss rppd w=1u l=13.6u b=0 $ 3.6 kOhm load, 0.45 V drop
XL1N vdd o1_n vss rppd w=1u l=13.6u b=0
XX1P o1_p o1_n x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XX1N o1_n o1_p x1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XX1T x1 ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_s1 s1 vss 2f
Cw_x1 x1 vss 1f
Cw_o1_p o1_p vss 3f
Cw_o1_n o1_n vss 3f

* stage 2
XC2P o1_p g2_p cap_cmim w=8u l=8u $ 96 fF coupling blocks stage 1 offset
XC2N o1_n g2_n cap_cmim w=8u l=8u
XR2P xb g2_p vss rppd w=0.5u l=38u b=0
XR2N xb g2_n vss rppd w=0.5u l=38u b=0
Cw_g2_p g2_p vss 4f
Cw_g2_n g2_n vss 4f
XM2P o2_n g2_p s2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u $ gm for gain at 2.4 GHz
XM2N o2_p g2_n s2 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XM2T s2 ibias vss vss sg13_lv_nmos w=12u l=0.26u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u $ 0.3 mA tail
XL2P vdd o2_p vss rppd w=1u l=11.3u b=0 $ 3 kOhm load
XL2N vdd o2_n vss rppd w=1u l=11.3u b=0
XX2P o2_p o2_n x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ negative conductance, half the load
XX2N o2_n o2_p x2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XX2T x2 ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 25 uA
Cw_s2 s2 vss 2f
Cw_x2 x2 vss 1f
Cw_o2_p o2_p vss 3f
Cw_o2_n o2_n vss 3f

* stage 3, output
XC3P o2_p g3_p cap_cmim w=8u l=8u
XC3N o2_n g3_n cap_cmim w=8u l=8u
XR3P xb g3_p vss rppd w=0.5u l=38u b=0
XR3N xb g3_n vss rppd w=0.5u l=38u b=0
Cw_g3_p g3_p vss 4f
Cw_g3_n g3_n vss 4f
XM3P out_n g3_p s3 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XM3N out_p g3_n s3 vss sg13_lv_nmos w=6u l=0.13u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u
XM3T s3 ibias vss vss sg13_lv_nmos w=12u l=0.26u ng=6 ad=2.28p as=2.88p pd=14.28u ps=18.88u $ 0.3 mA tail
XL3P vdd out_p vss rppd w=1u l=11.3u b=0 $ 3 kOhm load
XL3N vdd out_n vss rppd w=1u l=11.3u b=0
XX3P out_p out_n x3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XX3N out_n out_p x3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XX3T x3 ibias vss vss sg13_lv_nmos w=1u l=0.26u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_s3 s3 vss 2f
Cw_x3 x3 vss 1f
Cw_out_p out_p vss 3f
Cw_out_n out_n vss 3f
.ends limiter
