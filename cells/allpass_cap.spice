* All-pass series capacitor
.subckt allpass_cap top bottom vss
XC1 top bottom cap_cmim w=14.1u l=14.1u ; C1 = 0.3 pF, network impedance 200 ohm on R0 = 150 ohm
Cw_bottom bottom vss 8f
Cw_top top vss 2f
.ends allpass_cap
