* Detector input amplifier
.subckt limiter in_p in_n out_p out_n vdd vss ibias zero

* Every stage is a plain resistively loaded pair and stays out of hard
* compression at the largest input. A stage that compresses, or a load that
* changes with swing, delays differently at each amplitude, and the two
* paths carry different amplitudes.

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
XL1P vdd o1_p vss rppd w=1u l=13.5u b=0 $ 3.5 kOhm, 0.3 V drop, pole near 2 GHz
XL1N vdd o1_n vss rppd w=1u l=13.5u b=0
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
XM2P o2_n g2_p s2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ twice stage 1, drives the wide output stage
XM2N o2_p g2_n s2 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XT2 s2 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=14 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 350 uA tail
XL2P vdd o2_p vss rppd w=1u l=8.5u b=0 $ 2.2 kOhm, 0.37 V drop, pole near 2.7 GHz
XL2N vdd o2_n vss rppd w=1u l=8.5u b=0
Cw_s2 s2 vss 2f
Cw_o2_p o2_p vss 3f
Cw_o2_n o2_n vss 3f

* stage 3, drains crossed so the output is not inverted
XC3P o2_p g3_p cap_cmim w=10u l=10u
XC3N o2_n g3_n cap_cmim w=10u l=10u
XR3P xb g3_p vss rppd w=0.5u l=38u b=0
XR3N xb g3_n vss rppd w=0.5u l=38u b=0
Cw_g3_p g3_p vss 2f
Cw_g3_n g3_n vss 2f
XM3P out_n g3_p s3 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ wide for the 27 fF of both mixer ports
XM3N out_p g3_n s3 vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
XT3 s3 ibias vss vss sg13_lv_nmos w=2u l=0.26u ng=1 m=14 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 350 uA tail
XL3P vdd out_p vss rppd w=1u l=8.5u b=0 $ 2.2 kOhm
XL3N vdd out_n vss rppd w=1u l=8.5u b=0
Cw_s3 s3 vss 2f
Cw_out_p out_p vss 3f
Cw_out_n out_n vss 3f

* output mute while the detector's offset is stored
* The switch sits on the last stage, where the network does not see it. Its 16 um keep the
* residue of the muted tone near 0.12 of the swing at tt and 0.25 at ss_hot.
XMI zero_b zero vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNI zero_b zero vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMUTE out_p zero_b out_n vdd sg13_lv_pmos w=16u l=0.13u ng=2 ad=3.04p as=4.64p pd=19.04u ps=36.64u $ 16 um, see above
Cw_zero_b zero_b vss 1f
.ends limiter
