* All-pass series capacitor
.subckt allpass_cap top bottom vss
XC1 top bottom cap_cmim w=15.76u l=15.76u ; C1 = 0.375 pF, R0 C1 = 45 ps with R0 = 120 ohm
Cw_bottom bottom vss 10f
Cw_top top vss 2f
.ends allpass_cap
