* Detector crossing error of one mismatch draw
vsup vdd 0 {vdd}
vdet vdd vdd_det 0
.csparam vcm={0.76*vdd}

* real bias reference, the tuning output into a diode
Xref vdd 0 ib0 ib1 nbd iblo ibrf ib4 bias
XD2 nbd nbd 0 0 sg13_lv_nmos w=2u l=0.5u

* smallest signal against the 21 mV reference, 60 ohm per side
vrp rsp 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 0)
vrn rsn 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 180)
vsp ssp 0 dc {0.76*vdd} sin({0.76*vdd} 6m 2.4g 0 0 -90)
vsn ssn 0 dc {0.76*vdd} sin({0.76*vdd} 6m 2.4g 0 0 90)
rrp rsp ref_p 60
rrn rsn ref_n 60
rsp ssp sig_p 60
rsn ssn sig_n 60

* strobe gated like the logic does it, edges at 2 ns and 27 ns
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
xstb strobe clk vdd vdd 0 sg13g2_and2_1
xdet ref_p ref_n sig_p sig_n strobe comp vdd_det 0 iblo ibrf detector
ccomp comp 0 5f

* second comparator for the latch offset, inputs from sources
* Its draw is independent of the detector's own comparator, which is as good a sample of the
* latch offset. Only the latch part of it is used.
vcp cmp_p 0 {vdd-0.3}
vcn cmp_n 0 {vdd-0.3}
xcmp cmp_p cmp_n strobe cmp_out vdd 0 iblo comparator
ccmp cmp_out 0 5f

.options method=gear reltol=1e-4
.control
let vc = vcm
set vc = "$&vc"
let pad = vector(3)
let dcd = vector(3)
let pre = vector(3)
let cmv = 0
let k = 0

* preamplifier and filter outputs at three phases near -90
foreach phase -88 -90 -92
  let pn = $phase + 180
  alter @vsp[sin] = [ $vc 6m 2.4g 0 0 $phase ]
  alter @vsn[sin] = [ $vc 6m 2.4g 0 0 $&pn ]
  tran 2p 27n
  let pa = v(xdet.xcomp.pa_p) - v(xdet.xcomp.pa_n)
  let dc = v(xdet.dc_p) - v(xdet.dc_n)
  let cm = (v(xdet.dc_p) + v(xdet.dc_n)) / 2
  meas tran paavg avg pa from=25.75n to=27n
  meas tran dcavg avg dc from=25.75n to=27n
  meas tran cmavg avg cm from=25.75n to=27n
  let pad[k] = paavg
  let dcd[k] = dcavg
  let cmv = cmavg
  let pamv = paavg * 1000
  let dcmv = dcavg * 1000
  echo "  phase $phase: latch input $&pamv mV, filter $&dcmv mV"
  let k = k + 1
  destroy all
end

* zero crossings and slopes per degree
let slope_pa = (pad[0] - pad[2]) / 4
let slope_dc = (dcd[0] - dcd[2]) / 4
let err_pa = -mean(pad) / slope_pa
let err_dc = -mean(dcd) / slope_dc
let spa = slope_pa * 1000
let sdc = slope_dc * 1000
echo "latch_slope_mv_per_deg = $&spa"
echo "filter_slope_mv_per_deg = $&sdc"
echo "crossing_filter_deg = $&err_dc"
echo "crossing_latch_input_deg = $&err_pa"

* second comparator's preamplifier output and gain, RF off
alter @vrp[sin] = [ $vc 0 2.4g 0 0 0 ]
alter @vrn[sin] = [ $vc 0 2.4g 0 0 0 ]
alter @vsp[sin] = [ $vc 0 2.4g 0 0 0 ]
alter @vsn[sin] = [ $vc 0 2.4g 0 0 0 ]
let k = 0
foreach vin -2m 0 2m
  let vp = cmv + $vin / 2
  let vn = cmv - $vin / 2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  op
  let pre[k] = v(xcmp.pa_p) - v(xcmp.pa_n)
  let k = k + 1
  destroy all
end
let gain = (pre[2] - pre[0]) / 4m

* bisect the second comparator's input for its flip point
let low = -8m
let high = 8m
repeat 12
  let mid = (low + high) / 2
  let vp = cmv + mid / 2
  let vn = cmv - mid / 2
  alter vcp dc = $&vp
  alter vcn dc = $&vn
  tran 10p 5n
  meas tran out find v(cmp_out) at=4.5n
  meas tran vs find v(vdd) at=4.5n
  if out gt 0.5 * vs
    let high = mid
  else
    let low = mid
  end
  destroy all
end

* latch offset at its own input, then in degrees at the detector's latch slope
let vos = (low + high) / 2
let latch = pre[1] + gain * vos
let latch_deg = latch / slope_pa
let total = err_pa + latch_deg
let vosmv = vos * 1000
let latchmv = latch * 1000
echo "comparator_offset_mv = $&vosmv"
echo "preamp_gain = $&gain"
echo "latch_offset_mv = $&latchmv"
echo "latch_offset_deg = $&latch_deg"
echo "crossing_deg = $&total"
.endc
.end
