* Bias reference
.subckt bias vdd vss ib_balun ib_buffer ib_dac ib_lo ib_rf ib_spare

* constant-gm core
XM1 nb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 $ strong inversion, so gm follows 1/R1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 pb nb ns vss sg13_lv_nmos w=4u l=2u ng=4 $ four units of XM1
+ as=1.06p ad=0.76p ps=8.12u pd=5.52u
XR1 ns vss vss rppd w=1u l=62u b=0 $ 10 uA per branch at tt
XM3 nb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ 10 uA unit, short and wide for a low vdsat into the buffer's input
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM4 pb pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ mirror diode
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u

* start-up
* Ms conducts while pb - nb exceeds its threshold, which holds near zero current. Once the core
* runs it leaks 29 nA at ff_cold and below 0.1 nA at the other corners. Keep it at minimum
* length, because a longer device has a lower threshold in this kit.
XMs pb pb nb vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ least leakage at 1.32 V, still starts at 1.08 V
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* gate-source voltage over R2
* XM6 carries a copy of the core current and the loop holds R2 at its gate-source voltage. This
* current rises at the slow corner and falls with temperature, against the core's, so one unit
* of the core current and four of this one hold the outputs near their tt value at every corner.
XM5 nc pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ core unit into the sense device
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM6 nc vr vss vss sg13_lv_nmos w=8u l=1u ng=2 $ 1.3 uA/um, low density for a steep fall of Vgs with temperature
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XR2 vr vss vss rppd w=1u l=61.5u b=0 $ 19.7 uA at tt
XM7 pv nc vss vss sg13_lv_nmos w=4u l=1u ng=2 $ inverting stage, 10 uA
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u
XM8 pv pv vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ diode, one unit
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM9a vr pv vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ two units drive R2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM9b vr pv vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u

* loop compensation
* pv carries the gates of every output and sets the second pole. Rz puts a zero near it, which
* leaves at least 54 degrees of phase margin at every corner.
XCc nc cz cap_cmim w=31.6u l=31.6u $ 1.5 pF
XRz cz vss vss rppd w=1u l=18u b=0 $ 4.8 kohm

* 50 uA outputs, one core unit and four units of the R2 current each
XMo_balun ib_balun pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMo_balun_r ib_balun pv vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
+ as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMo_buffer ib_buffer pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMo_buffer_r ib_buffer pv vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
+ as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMo_lo ib_lo pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMo_lo_r ib_lo pv vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
+ as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMo_rf ib_rf pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMo_rf_r ib_rf pv vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
+ as=14.56p ad=12.16p ps=83.64u pd=67.04u
XMo_spare ib_spare pb vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2
+ as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMo_spare_r ib_spare pv vdd vdd sg13_lv_pmos w=64u l=0.5u ng=8
+ as=14.56p ad=12.16p ps=83.64u pd=67.04u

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
