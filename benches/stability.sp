* stability of the inductor unit and the output buffer
* rshunt lets the operating point converge without the transient fallback
.options method=gear reltol=1e-4 rshunt=1e12

vdd vdd 0 {vdd}

* inductor unit between two ports
* The lone unit is the schematic cell; the drawn core has its own bench.
XU a b itail vdd 0 inductor_unit
itune vdd itail dc 10u

* tuning DAC at codes 0 and 255 into a copy of the core's mirror diode, to read its least and greatest current;
* the other bias outputs end in diodes, and the buffer output feeds the buffer below
XBIAS vdd 0 nb1 nb2 ndac nb4 nb5 nb6 bias
XDAC c7 c6 c5 c4 c3 c2 c1 c0 iout vdd 0 ndac dac
vsense dio iout 0
XMDIO dio dio vdd vdd sg13_lv_pmos w=16u l=1u ng=4
XD1 nb1 nb1 0 0 sg13_lv_nmos w=2u l=0.5u
XD4 nb4 nb4 0 0 sg13_lv_nmos w=2u l=0.5u
XD5 nb5 nb5 0 0 sg13_lv_nmos w=2u l=0.5u
XD6 nb6 nb6 0 0 sg13_lv_nmos w=2u l=0.5u
vc7 c7 0 0
vc6 c6 0 0
vc5 c5 0 0
vc4 c4 0 0
vc3 c3 0 0
vc2 c2 0 0
vc1 c1 0 0
vc0 c0 0 0
vpa pa 0 dc 0 ac 1 portnum=1 z0=50
vpb pb 0 dc 0 portnum=2 z0=50
cpa pa a 100p
cpb pb b 100p

* buffer from its input termination, the other input held by the network's source resistance;
* its ibias pin takes the bias cell's buffer output, as in the core, so that the buffer runs at
* the current the bias cell gives at each corner
XB in_p in_n rf_out vdd 0 nb2 buffer
vpi pi 0 dc 0 portnum=3 z0=50
vpo po 0 dc 0 portnum=4 z0=50
cpi pi in_p 100p
cpo po rf_out 100p
cn in_n nn 100p
rn nn 0 120

.control
* read the DAC's least and greatest current
op
let ileast = i(vsense)
set ileast = "$&ileast"
let supply = v(vdd)
foreach bit 7 6 5 4 3 2 1 0
  alter vc$bit dc = $&supply
end
op
let igreatest = i(vsense)
set igreatest = "$&igreatest"
echo "stability: tuning current from the DAC $ileast A at code 0, $igreatest A at code 255"
destroy all
setplot const
let least = 1e9
foreach current $ileast $igreatest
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
