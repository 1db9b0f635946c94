* stability of the inductor unit and the output buffer
* rshunt lets the operating point converge without the transient fallback
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}

* inductor unit between two ports
XU a b itail vdd 0 inductor_unit
itune vdd itail dc 2.4u
vpa pa 0 dc 0 ac 1 portnum=1 z0=50
vpb pb 0 dc 0 portnum=2 z0=50
cpa pa a 100p
cpb pb b 100p

* buffer from its input termination, the other input held by the network's source resistance
XB in_p in_n rf_out vdd 0 ibias buffer
ibias vdd ibias dc 50u
vpi pi 0 dc 0 portnum=3 z0=50
vpo po 0 dc 0 portnum=4 z0=50
cpi pi in_p 100p
cpo po rf_out 100p
cn in_n nn 100p
rn nn 0 150

.control
let least = 1e9
foreach current 2.4u 153u
  alter itune dc = $current
  sp dec 20 0.1G 10G
  let d = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - d * (real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2 * s_2_1))
  let m = vecmin(mu)
  echo "stability: unit at $current, least mu $&m"
  if m < least
    let least = m
  end
  destroy all
end
echo "inductor_mu_min = $&least"
sp dec 20 0.1G 10G
let d = s_3_3 * s_4_4 - s_3_4 * s_4_3
let mu = (1 - mag(s_3_3)^2) / (mag(s_4_4 - d * (real(s_3_3) - j(imag(s_3_3)))) + mag(s_3_4 * s_4_3))
let m = vecmin(mu)
echo "buffer_mu_min = $&m"
.endc
.end
