* Detector zero crossings and slope
vsup vdd 0 {vdd}
vdet vdd vdd_det 0
.csparam vcm={0.76*vdd}

* real bias reference, the tuning output into a diode
Xref vdd 0 ib0 ib1 nbd iblo ibrf ib4 bias
XD2 nbd nbd 0 0 sg13_lv_nmos w=2u l=0.5u

* 2.4 GHz sources at the network common mode, 60 ohm per side like the network nodes
vrp rsp 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 0)
vrn rsn 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 180)
vsp ssp 0 dc {0.76*vdd} sin({0.76*vdd} 6m 2.4g 0 0 -90)
vsn ssn 0 dc {0.76*vdd} sin({0.76*vdd} 6m 2.4g 0 0 90)
rrp rsp ref_p 60
rrn rsn ref_n 60
rsp ssp sig_p 60
rsn ssn sig_n 60

* strobe gated like the logic does it, edges at 2, 27 and 52 ns
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
xstb strobe clk vdd vdd 0 sg13g2_and2_1
* zero from the logic clock, high until 3 ns after the storing edge at 27 ns
vzr zraw 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
xbz zero zraw vdd 0 sg13g2_buf_2
xdet ref_p ref_n sig_p sig_n strobe comp zero vdd_det 0 iblo ibrf detector
ccomp comp 0 5f

.options method=gear reltol=1e-4
.control
* keep the counters in shell variables, which survive destroyed plots
set fails = 0
set wrong = 0
set worst90 = 0
set worst270 = 0
let vc = vcm
set vc = "$&vc"

* signal amplitudes per side against the 21 mV reference
set sigs = ( 21m 10m 6m )
foreach sigamp $sigs
  let ph = vector(6)
  let vd = vector(6)
  let va = vector(6)
  let k = 0
  foreach phase -88 -90 -92 -268 -270 -272
    let pn = $phase + 180
    alter @vsp[sin] = [ $vc $sigamp 2.4g 0 0 $phase ]
    alter @vsn[sin] = [ $vc $sigamp 2.4g 0 0 $&pn ]
    * Gear at 2 ps holds the detector_crossing figures within 0.001 deg and 0.1 % of trap at 2 ps.
    tran 2p 53.5n
    let dcd = v(xdet.dc_p) - v(xdet.dc_n)
    let pad = v(xdet.xcomp.gate_p) - v(xdet.xcomp.gate_n)
    let dcavg = 1
    let paavg = 1
    let decision = -9
    meas tran dcavg avg dcd from=50.75n to=52n
    meas tran paavg avg pad from=50.75n to=52n
    meas tran idet avg i(vdet) from=40n to=50n
    meas tran vs find v(vdd) at=52n
    meas tran decision find v(comp) at=53.5n
    if (length(dcavg) eq 0) | (decision lt -1)
      let count = $fails + 1
      set fails = "$&count"
    end

    * judge the points 2 degrees off, where sig within 90 degrees of ref must decide high
    let expect = cos($phase * pi / 180) gt 0
    let judged = ($phase ne -90) & ($phase ne -270)
    if judged & ((expect & (decision lt 0.5 * vs)) | (not(expect) & (decision gt 0.5 * vs)))
      let count = $wrong + 1
      set wrong = "$&count"
    end
    let idet_ma = idet * 1000
    let dcmv = dcavg * 1000
    echo "  sig $sigamp phase $phase: dc $&dcmv mV, decision $&decision V, detector $&idet_ma mA"
    if ($phase = -90) & ($sigamp = 0.006)
      echo "detector_current_ma = $&idet_ma"
    end
    let ph[k] = $phase
    let vd[k] = dcavg
    let va[k] = paavg
    let k = k + 1
    destroy all
  end

  * fit a line through the three points of each crossing
  let s90 = (vd[0] - vd[2]) / (ph[0] - ph[2])
  let s270 = (vd[3] - vd[5]) / (ph[3] - ph[5])
  let err90 = -(vd[0] + vd[1] + vd[2]) / 3 / s90
  let err270 = -(vd[3] + vd[4] + vd[5]) / 3 / s270
  let s90mv = abs(s90) * 1000
  let s270mv = abs(s270) * 1000
  let a90mv = abs(va[0] - va[2]) / 4 * 1000
  let a270mv = abs(va[3] - va[5]) / 4 * 1000
  echo "  sig $sigamp: crossing errors $&err90 and $&err270 deg, slopes $&s90mv and $&s270mv mV/deg"
  if $sigamp = 0.006
    echo "slope_m90_mv_per_deg = $&s90mv"
    echo "slope_m270_mv_per_deg = $&s270mv"
    echo "latch_slope_m90_mv_per_deg = $&a90mv"
    echo "latch_slope_m270_mv_per_deg = $&a270mv"
  end

  * keep the worst error of each crossing
  let worst = abs(err90)
  if worst gt $worst90
    set worst90 = "$&worst"
  end
  let worst = abs(err270)
  if worst gt $worst270
    set worst270 = "$&worst"
  end
end
echo "crossing_m90_deg = $worst90"
echo "crossing_m270_deg = $worst270"
echo "detector_wrong_decisions = $wrong"
echo "detector_failed_points = $fails"
.endc
.end
