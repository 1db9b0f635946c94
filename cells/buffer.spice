* Differential to single-ended output buffer
.subckt buffer in_p in_n rf_out vdd vss ibias

* network termination, 2 x R0
XRt in_p in_n vss rppd w=2u l=1.58u b=0 $ 240 ohm differential
Cw_in_p in_p vss 5f
Cw_in_n in_n vss 5f

* input pair replica and bias copies
* The replicas sit over the same resistor units as the stage tails. The tail nodes then stay
* near 0.1 V and the stage currents follow ibias without Vds-sensitive mirrors.
XMr ibias ibias sr vss sg13_lv_nmos w=1.3u l=0.13u ng=1 $ input pair density
+ as=0.442p ad=0.442p ps=3.28u pd=3.28u
XRr sr vss vss rppd w=1u l=8u b=0
XMm pb ibias sm vss sg13_lv_nmos w=1.3u l=0.13u ng=1 $ degenerated copy into the PMOS mirror
+ as=0.442p ad=0.442p ps=3.28u pd=3.28u
XRm sm vss vss rppd w=1u l=8u b=0
XMpb pb pb vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
XCpb pb vdd cap_cmim w=20u l=20u
XCb ibias vss cap_cmim w=20u l=20u

* transconductor replica
XMp2 b2 pb vdd vdd sg13_lv_pmos w=6u l=0.26u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMr2 b2 b2 sr2 vss sg13_lv_nmos w=1.87u l=0.13u ng=1 $ transconductor density
+ as=0.6358p ad=0.6358p ps=4.42u pd=4.42u
XRr2 sr2 vss vss rppd w=1u l=8u b=0
XCb2 b2 vss cap_cmim w=20u l=20u

* output stage replica
XMpo2 bo pb vdd vdd sg13_lv_pmos w=12u l=0.26u ng=4 $ twice the reference current
+ as=3.18p ad=2.28p ps=20.12u pd=13.52u
XMor bo bo vss vss sg13_lv_nmos w=3u l=0.13u ng=1 $ one finger of Mon
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCbo bo vss cap_cmim w=20u l=20u

* input stage, small pair with resistor loads
* A gain near 1.5 keeps the Miller part of the input capacitance small.
XCp gp in_p cap_cmim w=12u l=12u $ 0.2 pF, 20 times the gate
XCn gn in_n cap_cmim w=12u l=12u
XRbp gp ibias vss rppd w=0.5u l=40u b=0 $ 21 kohm bias feed
XRbn gn ibias vss rppd w=0.5u l=40u b=0
XM1 a1 gp st1 vss sg13_lv_nmos w=8u l=0.13u ng=4 $ 0.3 mA, gate near 10 fF
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
XM2 a2 gn st1 vss sg13_lv_nmos w=8u l=0.13u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
XRs1 st1 vss vss rppd w=12.2u l=8u b=0 $ 2 x 6.1 replica units
XRd1 vdd a1 vss rppd w=1u l=3.6u b=0 $ 1 kohm
XRd2 vdd a2 vss rppd w=1u l=3.6u b=0 $ 1 kohm
Cw_gp gp vss 1f
Cw_gn gn vss 1f
Cw_st1 st1 vss 2f
Cw_a1 a1 vss 3f
Cw_a2 a2 vss 3f

* transconductor with mirror load
* Rd ties d1 to the mirror diode. The DC imbalance of the mirror then flows into pm, and d1
* sits at the diode voltage.
XC3 g3 a1 cap_cmim w=15u l=15u
XC4 g4 a2 cap_cmim w=15u l=15u
XRb3 g3 b2 vss rppd w=0.5u l=40u b=0
XRb4 g4 b2 vss rppd w=0.5u l=40u b=0
XM3 d1 g3 st2 vss sg13_lv_nmos w=28u l=0.13u ng=12 $ 0.65 mA
+ as=6.02p ad=5.32p ps=37.83u pd=32.56u
XM4 pm g4 st2 vss sg13_lv_nmos w=28u l=0.13u ng=12
+ as=6.02p ad=5.32p ps=37.83u pd=32.56u
XRs2 st2 vss vss rppd w=30u l=8u b=0 $ 2 x 15 replica units
XMpd pm pm vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 $ mirror pole near 10 GHz
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XMpo d1 pm vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4
+ as=6.36p ad=4.56p ps=38.12u pd=25.52u
XRd d1 pm vss rppd w=0.5u l=19u b=0 $ 10 kohm
Cw_g3 g3 vss 2f
Cw_g4 g4 vss 2f
Cw_st2 st2 vss 2f
Cw_pm pm vss 3f
Cw_d1 d1 vss 3f

* cascoded output stage with a resistive pull-up
* Ro sets the output resistance, so S22 does not depend on the transistor corner.
XCon gon d1 cap_cmim w=31.6u l=31.6u $ 1.5 pF
XRg gon bo vss rppd w=0.5u l=19u b=0 $ 10 kohm bias feed
XMon x gon vss vss sg13_lv_nmos w=72u l=0.13u ng=24 $ 24 replica fingers, 2.1 mA
+ as=14.58p ad=13.68p ps=87.72u pd=81.12u
XMcn out vdd x vss sg13_lv_nmos w=56u l=0.13u ng=8 $ keeps the Miller capacitance off gon
+ as=12.74p ad=10.64p ps=73.64u pd=59.04u
XRo vdd out vss rppd w=6u l=1.45u b=0 $ 75 ohm
* bottom plate of Con plus wiring
Cw_gon gon vss 9f
Cw_x x vss 3f
Cw_out out vss 8f

* output coupling
XCo rf_out out cap_cmim w=73.0u l=73.0u $ about 8 ohm at 2.4 GHz
Cw_rf_out rf_out vss 10f
.ends buffer
