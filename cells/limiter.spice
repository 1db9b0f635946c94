* RF limiter
.subckt limiter in_p in_n out_p out_n vdd vss ibias

* bias mirror and gate bias
XMB ibias ibias vss vss sg13_lv_nmos w=4u l=0.26u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 50 uA diode, two mirror units
XMR xb ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 25 uA unit
XRB vdd xb vss rppd w=1u l=18.5u b=0 $ 5 kOhm, gates 0.12 V below vdd
XCB xb vss cap_cmim w=10u l=10u $ bias decoupling
Cw_xb xb vss 2f

* stage 1
XC1P in_p g1_p cap_cmim w=10u l=10u $ 150 fF, 11 fF seen at the input
XC1N in_n g1_n cap_cmim w=10u l=10u
XR1P xb g1_p vss rppd w=0.5u l=38u b=0 $ 20 kOhm, 53 MHz high pass blocks the offset of every stage
XR1N xb g1_n vss rppd w=0.5u l=38u b=0
Cw_in_p in_p vss 2f
Cw_in_n in_n vss 2f
Cw_g1_p g1_p vss 2f
Cw_g1_n g1_n vss 2f
XM1P o1_n g1_p s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 22 uA/um, gm/ID near 9, input capacitance sets 4 um
XM1N o1_p g1_n s1 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XT1 s1 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 175 uA tail
XL1P vdd o1_p vss rppd w=1u l=10u b=0 $ 2.6 kOhm, 0.29 V drop
XL1N vdd o1_n vss rppd w=1u l=10u b=0
XX1P o1_p o1_n x1 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ gm just below 1/RL, lifts the gain without latching at ff_cold
XX1N o1_n o1_p x1 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XY1 x1 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 50 uA
Cw_x1 x1 vss 1f
Cw_s1 s1 vss 2f
Cw_o1_p o1_p vss 3f
Cw_o1_n o1_n vss 3f

* stage 2
XC2P o1_p g2_p cap_cmim w=10u l=10u
XC2N o1_n g2_n cap_cmim w=10u l=10u
XR2P xb g2_p vss rppd w=0.5u l=38u b=0
XR2N xb g2_n vss rppd w=0.5u l=38u b=0
Cw_g2_p g2_p vss 2f
Cw_g2_n g2_n vss 2f
XM2P o2_n g2_p s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM2N o2_p g2_n s2 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XT2 s2 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL2P vdd o2_p vss rppd w=1u l=10u b=0
XL2N vdd o2_n vss rppd w=1u l=10u b=0
XX2P o2_p o2_n x2 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XX2N o2_n o2_p x2 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XY2 x2 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_x2 x2 vss 1f
Cw_s2 s2 vss 2f
Cw_o2_p o2_p vss 3f
Cw_o2_n o2_n vss 3f

* stage 3
XC3P o2_p g3_p cap_cmim w=10u l=10u
XC3N o2_n g3_n cap_cmim w=10u l=10u
XR3P xb g3_p vss rppd w=0.5u l=38u b=0
XR3N xb g3_n vss rppd w=0.5u l=38u b=0
Cw_g3_p g3_p vss 2f
Cw_g3_n g3_n vss 2f
XM3P o3_n g3_p s3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM3N o3_p g3_n s3 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XT3 s3 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL3P vdd o3_p vss rppd w=1u l=10u b=0
XL3N vdd o3_n vss rppd w=1u l=10u b=0
XX3P o3_p o3_n x3 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XX3N o3_n o3_p x3 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XY3 x3 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_x3 x3 vss 1f
Cw_s3 s3 vss 2f
Cw_o3_p o3_p vss 3f
Cw_o3_n o3_n vss 3f

* stage 4
XC4P o3_p g4_p cap_cmim w=10u l=10u
XC4N o3_n g4_n cap_cmim w=10u l=10u
XR4P xb g4_p vss rppd w=0.5u l=38u b=0
XR4N xb g4_n vss rppd w=0.5u l=38u b=0
Cw_g4_p g4_p vss 2f
Cw_g4_n g4_n vss 2f
XM4P o4_n g4_p s4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM4N o4_p g4_n s4 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XT4 s4 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL4P vdd o4_p vss rppd w=1u l=10u b=0
XL4N vdd o4_n vss rppd w=1u l=10u b=0
XX4P o4_p o4_n x4 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XX4N o4_n o4_p x4 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XY4 x4 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_x4 x4 vss 1f
Cw_s4 s4 vss 2f
Cw_o4_p o4_p vss 3f
Cw_o4_n o4_n vss 3f

* stage 5, drains crossed so the output is not inverted
XC5P o4_p g5_p cap_cmim w=10u l=10u
XC5N o4_n g5_n cap_cmim w=10u l=10u
XR5P xb g5_p vss rppd w=0.5u l=38u b=0
XR5N xb g5_n vss rppd w=0.5u l=38u b=0
Cw_g5_p g5_p vss 2f
Cw_g5_n g5_n vss 2f
XM5P out_p g5_p s5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XM5N out_n g5_n s5 vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
XT5 s5 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=7 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XL5P vdd out_p vss rppd w=1u l=10u b=0
XL5N vdd out_n vss rppd w=1u l=10u b=0
XX5P out_p out_n x5 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XX5N out_n out_p x5 vss sg13_lv_nmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XY5 x5 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
Cw_x5 x5 vss 1f
Cw_s5 s5 vss 2f
Cw_out_p out_p vss 3f
Cw_out_n out_n vss 3f
.ends limiter
