* Input balun with 0/180 degree select
.subckt balun rf_in invert out_p out_n vdd vss ibias

* common-gate replica and bias copy
* ibias is the gate bias of both stages. The CG and CS stages are 18 and 22 copies of Mrc over
* the same resistor units, which keeps their currents on the reference without a Vds-sensitive mirror.
XMrc ibias ibias sr vss sg13_lv_nmos w=7u l=0.13u ng=1 $ unit of both stages
+ as=2.38p ad=2.38p ps=14.68u pd=14.68u
XRr sr vss vss rppd w=1u l=9.5u b=0 $ stage sources near 0.12 V
XMm pd ibias sm vss sg13_lv_nmos w=7u l=0.13u ng=1 $ degenerated copy, insensitive to Vds
+ as=2.38p ad=2.38p ps=14.68u pd=14.68u
XRm sm vss vss rppd w=1u l=9.5u b=0
XMpd pd pd vdd vdd sg13_lv_pmos w=5u l=0.26u ng=1 $ bleeder reference
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCg ibias vss cap_cmim w=31.6u l=31.6u $ AC ground of the CG gate

* input coupling
XCin s rf_in cap_cmim w=90u l=90u $ 5.5 ohm at 2.4 GHz
Cw_rf_in rf_in vss 30f
Cw_s s vss 5f

* common-gate stage, 50 ohm input
* Rt carries the stage current and takes a fixed part of the input conductance. The match then
* holds when the bias current falls by 40 percent at ss_cold.
XMcg dcg ibias s vss sg13_lv_nmos w=126u l=0.13u ng=18 $ 18 units, gm + gmb near 14 mS
+ as=26.04p ad=23.94p ps=147.4u pd=132.8u
XRt s vss vss rppd w=18u l=9.5u b=0 $ 18 units in parallel, 140 ohm
XMbg dcg pd vdd vdd sg13_lv_pmos w=35u l=0.26u ng=7 $ bleeds 0.33 mA past the switches
+ as=7.4p ad=7.4p ps=42.96u pd=42.96u
XCx dcg vss cap_cmim w=4.5u l=4.5u $ 30 fF, matches the CG path delay to the CS path
Cw_dcg dcg vss 5f

* common-source stage from the same node
* The source resistor sets the current like Rt does. Ccd bypasses it, and its small remaining
* reactance gives the CS path a few degrees of lead.
XCcs gcs s cap_cmim w=47u l=47u $ coupling, trims the path balance
XRcs gcs ibias vss rppd w=0.5u l=20u b=0 $ 10 kohm bias feed
XMcs dcs gcs scs vss sg13_lv_nmos w=154u l=0.13u ng=22 $ 22 units, gm near the CG gm + gmb
+ as=31.36p ad=29.26p ps=177u pd=162.4u
XRcd scs vss vss rppd w=22u l=9.5u b=0 $ 22 units in parallel
XCcd scs vss cap_cmim w=120u l=120u $ 21 pF source bypass
XMbs dcs pd vdd vdd sg13_lv_pmos w=50u l=0.26u ng=10 $ bleeds 0.47 mA past the switches
+ as=11p ad=9.5p ps=64.4u pd=53.8u
Cw_gcs gcs vss 3f
Cw_scs scs vss 5f
Cw_dcs dcs vss 5f

* select logic, true and complement from own inverters
XMib_p inv_b invert vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ settles the 1 pF decoupling in 2 ns
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMib_n inv_b invert vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMit_p inv_t inv_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMit_n inv_t inv_b vss vss sg13_lv_nmos w=4u l=0.13u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCb inv_b vss cap_cmim w=25.8u l=25.8u $ AC ground of the cascode gates
XCt inv_t vss cap_cmim w=25.8u l=25.8u $ AC ground of the cascode gates

* cascode switches, the on pair takes its gate at vdd
* The bleeders leave about 0.5 mA in the switches, which keeps them small. Their drains are
* the main part of the output capacitance.
XMc_gp dp inv_b dcg vss sg13_lv_nmos w=14u l=0.13u ng=2 $ CG to out_p, invert = 0
+ as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMc_gn dn inv_t dcg vss sg13_lv_nmos w=14u l=0.13u ng=2 $ CG to out_n, invert = 1
+ as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMc_sn dn inv_b dcs vss sg13_lv_nmos w=14u l=0.13u ng=2 $ CS to out_n, invert = 0
+ as=4.76p ad=2.66p ps=29.36u pd=14.76u
XMc_sp dp inv_t dcs vss sg13_lv_nmos w=14u l=0.13u ng=2 $ CS to out_p, invert = 1
+ as=4.76p ad=2.66p ps=29.36u pd=14.76u

* drain loads and output coupling
* Rl carries the switch current. Placing it ahead of Co keeps Co out of series with the network
* termination, where its reactance would read as shunt capacitance at out_p.
XRlp vdd dp vss rppd w=1u l=2.04u b=0 $ 600 ohm, 0.3 V drop
XRln vdd dn vss rppd w=1u l=2.04u b=0 $ 600 ohm, 0.3 V drop
XCop out_p dp cap_cmim w=31.6u l=31.6u $ 1.5 pF
XCon out_n dn cap_cmim w=31.6u l=31.6u $ 1.5 pF
* bottom plates of Cop and Con plus wiring
Cw_dp dp vss 9f
Cw_dn dn vss 9f

* network termination
* 150 ohm per side here in parallel with Rl gives R0 = 120 ohm. The termination is
* differential so that the network keeps its own common-mode level.
XRo out_p out_n vss rppd w=4u l=4.35u b=0 $ 2 x 150 ohm
Cw_out_p out_p vss 4f
Cw_out_n out_n vss 4f
.ends balun
