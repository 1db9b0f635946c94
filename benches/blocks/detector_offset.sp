* Detector crossing error after offset storage, one mismatch draw
vsup vdd 0 {vdd}
vdet vdd vdd_det 0
.csparam vcm={0.76*vdd}

* real bias reference, the tuning output into a diode
Xref vdd 0 ib0 ib1 nbd iblo ibrf ib4 bias
XD2 nbd nbd 0 0 sg13_lv_nmos w=2u l=0.5u

* reference tone, 60 ohm per side
vrp rsp 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 0)
vrn rsn 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 180)
rrp rsp ref_p 60
rrn rsn ref_n 60

* signal phase and amplitude, stepped 3 ns after each strobe edge like a code change
* The muted trial holds -90 degrees; then -88, -90 and -92 at 6 mV, and again at 21 mV.
vph ph 0 pwl(0 -90 30n -90 30.1n -88 55n -88 55.1n -90 80n -90 80.1n -92
+ 105n -92 105.1n -88 130n -88 130.1n -90 155n -90 155.1n -92)
vam am 0 pwl(0 6m 105n 6m 105.1n 21m)
bsp ssp 0 v = {0.76*vdd} + v(am) * sin(2 * pi * 2.4g * time + v(ph) * pi / 180)
bsn ssn 0 v = {0.76*vdd} - v(am) * sin(2 * pi * 2.4g * time + v(ph) * pi / 180)
rsp ssp sig_p 60
rsn ssn sig_n 60

* strobe gated like the logic does it, edges every 25 ns from 2 ns
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
xstb strobe clk vdd vdd 0 sg13g2_and2_1

* zero from the logic clock, high until 3 ns after the storing edge at 27 ns
vzr zraw 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
xbz zero zraw vdd 0 sg13g2_buf_2
xdet ref_p ref_n sig_p sig_n strobe comp zero vdd_det 0 iblo ibrf detector
ccomp comp 0 5f

* second comparator for the latch offset, fed from sources
* Its draw is independent of the detector's own comparator, which is as good a sample of the
* latch offset. It stores with the detector, then its input steps by vstep before the 52 ns edge.
.param vstep=0
vcp cmp_p 0 pwl(0 {vdd-0.3} 30n {vdd-0.3} 30.1n {vdd-0.3+vstep/2})
vcn cmp_n 0 pwl(0 {vdd-0.3} 30n {vdd-0.3} 30.1n {vdd-0.3-vstep/2})
xcmp cmp_p cmp_n strobe cmp_out vdd 0 iblo zero comparator
ccmp cmp_out 0 5f

.options method=gear reltol=1e-4
.control
* Gear at 2 ps holds the crossings within 0.004 deg and the latch slope within 0.1 % of trap at 2 ps.
tran 2p 178n
let gate = v(xdet.xcomp.gate_p) - v(xdet.xcomp.gate_n)
let pre = v(xdet.xcomp.pa_p) - v(xdet.xcomp.pa_n)
let dcm = (v(xdet.dc_p) + v(xdet.dc_n)) / 2
let lo = v(xdet.lo_p) - v(xdet.lo_n)

* stored value and the residue of the muted tone
meas tran stored avg pre from=25.75n to=27n
meas tran muted pp lo from=15n to=25n
meas tran live pp lo from=40n to=50n
meas tran common avg dcm from=75.75n to=77n
let storedmv = stored * 1000
let residue = muted / live
echo "stored_mv = $&storedmv"
echo "mute_residue = $&residue"

* gate and preamplifier outputs ahead of the six decisions
let gv = vector(6)
let pv = vector(6)
let k = 0
foreach edge 52 77 102 127 152 177
  let t1 = $edge * 1n - 1.25n
  let t2 = $edge * 1n
  meas tran ga avg gate from=$&t1 to=$&t2
  meas tran pa avg pre from=$&t1 to=$&t2
  let gv[k] = ga
  let pv[k] = pa
  let k = k + 1
end

* crossings and slopes per degree at each amplitude
let slope_gate = (gv[0] - gv[2]) / 4
let stored_6mv = -(gv[0] + gv[1] + gv[2]) / 3 / slope_gate
let plain_6mv = -(pv[0] + pv[1] + pv[2]) / 3 / ((pv[0] - pv[2]) / 4)
let stored_21mv = -(gv[3] + gv[4] + gv[5]) / 3 / ((gv[3] - gv[5]) / 4)
let slopemv = slope_gate * 1000
echo "latch_slope_mv_per_deg = $&slopemv"
echo "crossing_plain_deg = $&plain_6mv"
echo "crossing_stored_deg = $&stored_6mv"
echo "crossing_stored_21mv_deg = $&stored_21mv"
let cmv = common
set cmvs = "$&cmv"
let slopes = slope_gate
set slopev = "$&slopes"
let errs = stored_6mv
set errv = "$&errs"
destroy all

* second comparator's preamplifier gain
let vp = $cmvs + 0.5m
let vn = $cmvs - 0.5m
alter vcp pwl = [ 0 $&vp 1 $&vp ]
alter vcn pwl = [ 0 $&vn 1 $&vn ]
op
let p1 = v(xcmp.pa_p) - v(xcmp.pa_n)
set p1v = "$&p1"
destroy all
alter vcp pwl = [ 0 $&vn 1 $&vn ]
alter vcn pwl = [ 0 $&vp 1 $&vp ]
op
let gain = ($p1v - (v(xcmp.pa_p) - v(xcmp.pa_n))) / 2m
set gainv = "$&gain"
destroy all

* bisect its input step for the flip point at the 52 ns edge
let low = -8m
let high = 8m
repeat 10
  let mid = (low + high) / 2
  let vp = $cmvs + mid / 2
  alter vcp pwl = [ 0 $cmvs 30n $cmvs 30.1n $&vp ]
  let vn = $cmvs - mid / 2
  alter vcn pwl = [ 0 $cmvs 30n $cmvs 30.1n $&vn ]
  * Keep 10 ps for this comparator with DC inputs. Trap moves its flip point by 1.5 %, which is
  * 0.012 deg of crossing_deg.
  tran 10p 53.5n
  meas tran out find v(cmp_out) at=53.5n
  meas tran vs find v(vdd) at=53.5n
  if out gt 0.5 * vs
    let high = mid
  else
    let low = mid
  end
  destroy all
end

* latch offset at the preamplifier output, then in degrees at the gate slope
* The stored value takes out the preamplifier's offset, so the flip point is that of the latch pair.
let vos = (low + high) / 2
let gain = $gainv
let latch = gain * vos
let latch_deg = latch / $slopev
let total = $errv + latch_deg
let latchmv = latch * 1000
echo "preamp_gain = $&gain"
echo "latch_offset_mv = $&latchmv"
echo "latch_offset_deg = $&latch_deg"
echo "crossing_deg = $&total"
.endc
.end
