* Buffer stability factor from its input termination
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Xref vdd 0 nb0 ib0 nb2 nb3 nb4 nb5 bias
XD0 nb0 nb0 0 0 sg13_lv_nmos w=2u l=0.5u
XD2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=0.5u
XD3 nb3 nb3 0 0 sg13_lv_nmos w=2u l=0.5u
XD4 nb4 nb4 0 0 sg13_lv_nmos w=2u l=0.5u
XD5 nb5 nb5 0 0 sg13_lv_nmos w=2u l=0.5u

* three 50 ohm ports, inputs at the network DC level
V1 inp 0 dc 0.75 ac 1 portnum 1 z0 50
V2 inn 0 dc 0.75 ac 1 portnum 2 z0 50
V3 out 0 dc 0 ac 1 portnum 3 z0 50
X0 inp inn out vdd 0 ib0 buffer
.control
sp dec 40 0.1g 10g

* reduce to a differential input port and the output port
let sdd = (S_1_1 - S_1_2 - S_2_1 + S_2_2) / 2
let sod = (S_3_1 - S_3_2) / sqrt(2)
let sdo = (S_1_3 - S_2_3) / sqrt(2)
let soo = S_3_3
let delta = sdd * soo - sdo * sod
let mu = (1 - abs(sdd)^2) / (abs(soo - delta * conj(sdd)) + abs(sdo * sod))
let mu_min = vecmin(mu)
let sdd_max_db = vecmax(db(sdd))
echo "mu_min = $&mu_min"
echo "sdd_max_db = $&sdd_max_db"
.endc
.end
