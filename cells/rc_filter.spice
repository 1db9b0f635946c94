* Detector low-pass filter with reset
.subckt rc_filter if_p if_n dc_p dc_n strobe vdd vss

* filter
XRP if_p dc_p vss rppd w=1u l=7.7u b=0 $ 2 kOhm against about 10 kOhm of mixer output
XRN if_n dc_n vss rppd w=1u l=7.7u b=0
XCP dc_p vss cap_cmim w=10.5u l=10.5u $ 165 fF, with the 105 fF of preamplifier gates near 5 ns
XCN dc_n vss cap_cmim w=10.5u l=10.5u
Cw_dc_p dc_p vss 3f
Cw_dc_n dc_n vss 3f

* reset switch
* The filter outputs rest 0.3 V below vdd, where an NMOS would not conduct.
XMSW dc_p rst_b dc_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3 kOhm, 0.4 ns against the filter capacitors

* Short the mixer outputs too. Their own capacitance otherwise keeps part of the previous
* trial and feeds it back once the filter switch opens.
XMSI if_p rst_b if_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 3 kOhm against about 10 kOhm per side

* start delay, about 1 ns after the strobe edge
* Each delay node is precharged quickly while strobe is low and discharged through a
* resistor once strobe rises, so only the rising edge is delayed.
XPA na strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA xa strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRA na xa vss rppd w=0.5u l=50u b=0 $ 26 kOhm
XCA na vss cap_cmim w=5.8u l=5.8u $ 50 fF
XPA2 start na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNA2 start na vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_na na vss 1f
Cw_xa xa vss 1f
Cw_start start vss 1f

* end delay, 4 ns at ff_cold to 7 ns at ss_cold, past the code change
XPB nb strobe vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB xb strobe vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRB nb xb vss rppd w=0.5u l=80u b=0 $ 41 kOhm
XCB nb vss cap_cmim w=10u l=10u $ 150 fF
XPB2 late nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB2 late nb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPB3 stop_b late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNB3 stop_b late vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_nb nb vss 1f
Cw_xb xb vss 1f
Cw_late late vss 1f
Cw_stop_b stop_b vss 1f

* reset pulse, low between the two delays
* stop_b rises one inverter after start falls when strobe drops, which keeps the pulse free of
* a glitch on that edge.
XPN1 rst_b start vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XPN2 rst_b stop_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN1 rst_b start xn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN2 xn stop_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Cw_xn xn vss 1f
Cw_rst_b rst_b vss 2f
.ends rc_filter
