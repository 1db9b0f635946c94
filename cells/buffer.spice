* Differential to single-ended output buffer
.subckt buffer in_p in_n rf_out vdd vss ibias

* network termination, 2 x R0
XRt in_p in_n vss rppd w=2u l=2.0u b=0 $ 2 R0 = 300 ohm differential
Cw_in_p in_p vss 5f
Cw_in_n in_n vss 5f

* bias
XMb ibias ibias vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 $ input pair reference
+ as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMm pb ibias vss vss sg13_lv_nmos w=1.8u l=0.13u ng=1 $ 1:1 copy for the PMOS source
+ as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMpb pb pb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ output source reference
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMpc cb pb vdd vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 $ cascode bias feed
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMcd cb cb cr vss sg13_lv_nmos w=2.75u l=0.13u ng=1 $ cascode replica, same density
+ as=0.935p ad=0.935p ps=6.18u pd=6.18u
XRc cr vss vss rppd w=1u l=19u b=0 $ puts the input drains near 0.25 V
XCcb cb vss cap_cmim w=25.8u l=25.8u $ AC ground of the cascode gates

* input coupling and gate bias
XCp gp in_p cap_cmim w=25.8u l=25.8u $ divider above 0.95
XCn gn in_n cap_cmim w=25.8u l=25.8u $ divider above 0.95
XRbp gp ibias vss rppd w=0.5u l=20u b=0 $ 10 kohm bias feed
XRbn gn ibias vss rppd w=0.5u l=20u b=0 $ 10 kohm bias feed
Cw_gp gp vss 3f
Cw_gn gn vss 3f

* transconductors, in_n through a PMOS mirror
* M1 is cascoded to keep the Miller capacitance off in_p. M2 needs no
* cascode because it works into the low-impedance mirror diode.
XMc1 g cb c1 vss sg13_lv_nmos w=55u l=0.13u ng=11 $ same size as M1
+ as=11.2p ad=11.2p ps=64.48u pd=64.48u
Cw_c1 c1 vss 3f
XM1 c1 gp vss vss sg13_lv_nmos w=55u l=0.13u ng=11 $ gm near 13 mS at 1.3 mA
+ as=11.2p ad=11.2p ps=64.48u pd=64.48u
XM2 pd gn vss vss sg13_lv_nmos w=55u l=0.13u ng=11 $ matches M1
+ as=11.2p ad=11.2p ps=64.48u pd=64.48u
XMpd pd pd vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 $ mirror diode, pole near 10 GHz
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u
XMpm g pd vdd vdd sg13_lv_pmos w=30u l=0.13u ng=6 $ 1:1, DC matches M1
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u
Cw_pd pd vss 5f
Cw_g g vss 5f

* complementary shunt-feedback output stage
XMon out g vss vss sg13_lv_nmos w=50u l=0.13u ng=10 $ self-biased through Rf
+ as=11p ad=9.5p ps=64.4u pd=53.8u
XMop out gop vdd vdd sg13_lv_pmos w=70u l=0.13u ng=14 $ sets the stage current
+ as=14.8p ad=13.3p ps=85.92u pd=75.32u
XCop gop g cap_cmim w=25.8u l=25.8u $ PMOS gate follows g
XRbo gop pb vss rppd w=0.5u l=20u b=0 $ 10 kohm bias feed
XRf out g vss rppd w=1u l=1.8u b=0 $ sets transimpedance and 50 ohm output
Cw_gop gop vss 3f
Cw_out out vss 8f

* output coupling
XCo rf_out out cap_cmim w=73.0u l=73.0u $ about 8 ohm at 2.4 GHz
Cw_rf_out rf_out vss 10f
.ends buffer
