* Buffer stability factor from its input termination
.options method=gear reltol=1e-4 rshunt=1e12

Vdd vdd 0 {vdd}
Xref vdd 0 ib0 ib1 nb2 nb3 nb4 nb5 bias
XD2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=0.5u
XD3 nb3 nb3 0 0 sg13_lv_nmos w=2u l=0.5u
XD4 nb4 nb4 0 0 sg13_lv_nmos w=2u l=0.5u
XD5 nb5 nb5 0 0 sg13_lv_nmos w=2u l=0.5u

* in_p at port 1, in_n held by the network's source resistance, output at port 2
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
C1 p1 inp 100p
C2 p2 out 100p
Cn inn nn 100p
Rn nn 0 120
X0 inp inn out vdd 0 ib0 buffer

* differential drive, three ports at the inputs' DC level
V3 inp3 0 dc {0.76 * vdd} ac 1 portnum 3 z0 50
V4 inn3 0 dc {0.76 * vdd} ac 1 portnum 4 z0 50
V5 p5 0 dc 0 ac 1 portnum 5 z0 50
C5 p5 out3 100p
X1 inp3 inn3 out3 vdd 0 ib1 buffer

.control
sp dec 40 0.1g 10g

* Rollet mu of the two-port from in_p to rf_out
let d = S_1_1 * S_2_2 - S_1_2 * S_2_1
let mu = (1 - abs(S_1_1)^2) / (abs(S_2_2 - d * conj(S_1_1)) + abs(S_1_2 * S_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"

* the same with a differential input port
let sdd = (S_3_3 - S_3_4 - S_4_3 + S_4_4) / 2
let sod = (S_5_3 - S_5_4) / sqrt(2)
let sdo = (S_3_5 - S_4_5) / sqrt(2)
let soo = S_5_5
let dd = sdd * soo - sdo * sod
let mud = (1 - abs(sdd)^2) / (abs(soo - dd * conj(sdd)) + abs(sdo * sod))
let mu_diff_min = vecmin(mud)
echo "mu_diff_min = $&mu_diff_min"
.endc
.end
