* Input balun with 0/180 degree select
.subckt balun rf_in invert out_p out_n vdd vss ibias

* bias diode and replica for the common-gate bias
XMb ibias ibias vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ CS and tail reference, 1/30
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMm pd ibias vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ 1:1 copy into the PMOS mirror
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpd pd pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ mirror diode
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMpm gcg pd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 $ replica feed
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMrc gcg gcg sr vss sg13_lv_nmos w=4.667u l=0.13u ng=1 $ CG replica at the same density
+ as=1.587p ad=1.587p ps=10.01u pd=10.01u
XRr sr vss vss rppd w=1u l=25.5u b=0 $ sets the CG source near 0.25 V
XCg gcg vss cap_cmim w=31.6u l=31.6u $ AC ground of the CG gate

* input coupling
XCin s rf_in cap_cmim w=66.3u l=66.3u $ about 10 ohm at 2.4 GHz
Cw_rf_in rf_in vss 30f
Cw_s s vss 5f

* common-gate stage, 50 ohm input
XMcg dcg gcg s vss sg13_lv_nmos w=140u l=0.13u ng=20 $ gm + gmb = 20 mS
+ as=28.7p ad=26.6p ps=162.2u pd=147.6u
XMt s ibias vss vss sg13_lv_nmos w=120u l=0.13u ng=20 $ tail, trimmed for the DIBL at low Vds
+ as=24.6p ad=22.8p ps=140.2u pd=127.6u
Cw_dcg dcg vss 5f

* common-source stage from the same node
XCcs gcs s cap_cmim w=36.5u l=36.5u $ coupling, 0.95 divider
XRcs gcs ibias vss rppd w=0.5u l=20u b=0 $ bias feed, isolates the diode
XMcs dcs gcs vss vss sg13_lv_nmos w=120u l=0.13u ng=20 $ gm matched to the CG path
+ as=24.6p ad=22.8p ps=140.2u pd=127.6u
Cw_gcs gcs vss 3f
Cw_dcs dcs vss 5f

* select logic, true and complement from own inverters
XMib_p inv_b invert vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ drives the 2 pF decoupling in 3 ns
+ as=1.76p ad=0.88p ps=13.4u pd=4.6u
XMib_n inv_b invert vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=0.88p ad=0.44p ps=7.4u pd=2.6u
XMit_p inv_t inv_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=1.76p ad=0.88p ps=13.4u pd=4.6u
XMit_n inv_t inv_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=0.88p ad=0.44p ps=7.4u pd=2.6u
XCb inv_b vss cap_cmim w=36.5u l=36.5u $ AC ground of the cascode gates
XCt inv_t vss cap_cmim w=36.5u l=36.5u $ AC ground of the cascode gates

* cascode switches, the on pair takes its gate at vdd
XMc_gp dp inv_b dcg vss sg13_lv_nmos w=120u l=0.13u ng=24 $ CG to out_p, invert = 0
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u
XMc_gn dn inv_t dcg vss sg13_lv_nmos w=120u l=0.13u ng=24 $ CG to out_n, invert = 1
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u
XMc_sn dn inv_b dcs vss sg13_lv_nmos w=120u l=0.13u ng=24 $ CS to out_n, invert = 0
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u
XMc_sp dp inv_t dcs vss sg13_lv_nmos w=120u l=0.13u ng=24 $ CS to out_p, invert = 1
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u

* R0 loads and output coupling
XRp vdd dp vss rppd w=6u l=3.1u b=0 $ R0 = 150 ohm
XRn vdd dn vss rppd w=6u l=3.1u b=0 $ R0 = 150 ohm
XCop out_p dp cap_cmim w=57.7u l=57.7u $ below 15 ohm at 2.4 GHz
XCon out_n dn cap_cmim w=57.7u l=57.7u $ below 15 ohm at 2.4 GHz
* bottom plates of Cop and Con plus wiring
Cw_dp dp vss 25f
Cw_dn dn vss 25f
Cw_out_p out_p vss 5f
Cw_out_n out_n vss 5f
.ends balun
