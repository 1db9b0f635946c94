* Constant-gm bias reference
.subckt bias vdd vss ib_balun ib_buffer ib_dac ib_lo ib_rf ib_spare

* beta multiplier core
XM1 nb nb vss vss sg13_lv_nmos w=2.5u l=1u ng=1 $ unit diode, Vov near 0.2 V
+ as=0.85p ad=0.85p ps=5.68u pd=5.68u
XM2 pb nb ns vss sg13_lv_nmos w=10u l=1u ng=4 $ four units, sets gm = 1/R
+ as=2.65p ad=1.9p ps=17.12u pd=11.52u
XR1 ns vss vss rppd w=1u l=19.2u b=0 $ 50 uA per output at tt
XM3 nb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ 25 uA core branch
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XM4 pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ mirror diode
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* start-up
* Ms conducts only while pb - nb exceeds its threshold. That holds in the
* zero-current state and not once the core runs (leakage is about 20 nA at ff_cold).
XMs pb pb nb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ short L, high Vth, off once running
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* 50 uA outputs
XMo_balun ib_balun pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ two core units, L for compliance
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMo_buffer ib_buffer pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ two core units, L for compliance
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMo_lo ib_lo pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ two core units, L for compliance
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMo_rf ib_rf pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ two core units, L for compliance
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMo_spare ib_spare pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 $ two core units, L for compliance
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u

* replica core for the tuning DAC
* Its 1x device is a slice of the gyrator device (L = 0.13 um) at the current density that device
* has at the -90 degree code, so the units' gm follows 1/Rr and not mobility or threshold.
XMr1 rb rb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 1x, 2 um slice of the gyrator device
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMr2 rp rb rs vss sg13_lv_nmos w=8u l=0.13u ng=4 $ 4x
+ as=1.7p ad=1.36p ps=11.36u pd=8.68u
XRr rs vss vss rppd w=1u l=12u b=0 $ sets gm of the 1x device
XMr3 rb rp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ 1:1 mirror
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMr4 rp rp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ mirror diode
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMrs rp rp rb vss sg13_lv_nmos w=1u l=0.13u ng=1 $ start-up, off once the core runs
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo_dac ib_dac rp vdd vdd sg13_lv_pmos w=10u l=1u ng=2 $ copy of the replica current
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
.ends bias
