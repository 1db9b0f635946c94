* stability of a unit in the drawn inductor core
* rshunt lets the operating point converge without the transient fallback
.options method=gear reltol=1e-4 rshunt=1e12

* tuning current at codes 0 and 255
* The values are the DAC's own at each corner, as the stability bench prints them with the
* schematic bias and DAC; the corner is told by its supply and by the temperature of rtemp.
.param itune_least=1u
.csparam vsupply={vdd}
rtemp ntemp 0 1k

vdd vdd 0 {vdd}

* core with the mid nodes joined as in the network
XCORE itune p1 q1 p2 q2 mid_p mid_n mid_p mid_n vdd 0 inductor_core
iitune itune 0 dc {itune_least}

* unit 1 between two ports
vpa pa 0 dc 0 ac 1 portnum=1 z0=50
vpb pb 0 dc 0 portnum=2 z0=50
cpa pa p1 100p
cpb pb q1 100p

* the other units terminated by R0 as the network terminates them
cp2 p2 np2 100p
rp2 np2 0 120
cq2 q2 nq2 100p
rq2 nq2 0 120
cmp mid_p nmp 100p
rmp nmp 0 120
cmn mid_n nmn 100p
rmn nmn 0 120

.control
op
let temperature = @rtemp[temp]
if vsupply > 1.3
  set currents = ( 4.01u 216u )
else
  if vsupply > 1.15
    set currents = ( 3.12u 164u )
  else
    if temperature < 27
      set currents = ( 1.82u 96.5u )
    else
      set currents = ( 2.45u 125u )
    end
  end
end
destroy all
setplot const
let least = 1e9
foreach current $currents
  alter iitune dc = $current
  sp dec 20 0.1G 10G
  let d = s_1_1 * s_2_2 - s_1_2 * s_2_1
  let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - d * (real(s_1_1) - j(imag(s_1_1)))) + mag(s_1_2 * s_2_1))
  let m = vecmin(mu)
  echo "core: unit 1 at $current A, least mu $&m"
  if m < least
    let least = m
  end
  destroy all
end
echo "unit_mu_min = $&least"
.endc
.end
