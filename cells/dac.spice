* Tuning DAC
.subckt dac code7 code6 code5 code4 code3 code2 code1 code0 iout vdd vss iunit

* reference, 111 unit devices
XMR iunit iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=44 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; replica current over 44, code_90 near 180 at tt with the extracted core
Cw_ref iunit vss 5f

* binary-weighted sinks and their switches
XMS0 n0 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 n1 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2 n2 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS3 n3 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS4 n4 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS5 n5 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS6 n6 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS7 n7 iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW0 iout code0 n0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW1 iout code1 n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW2 iout code2 n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW3 iout code3 n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW4 iout code4 n4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW5 iout code5 n5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW6 iout code6 n6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=64 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMW7 iout code7 n7 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=128 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* offset share keeps the loops of every unit alive at code 0
XMS8 iout iunit vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire estimates
Cw_out iout vss 20f
.ends dac
