* Detector slope and zero-crossing offset
vsup vdd 0 {vdd}
iblo vdd iblo 50u
ibrf vdd ibrf 50u

* 2.4 GHz sources, 50 ohm per side
vrp rsp 0 dc 0 sin(0 17m 2.4g 0 0 0)
vrn rsn 0 dc 0 sin(0 17m 2.4g 0 0 180)
vsp ssp 0 dc 0 sin(0 17m 2.4g 0 0 -90)
vsn ssn 0 dc 0 sin(0 17m 2.4g 0 0 90)
rrp rsp ref_p 50
rrn rsn ref_n 50
rsp ssp sig_p 50
rsn ssn sig_n 50
vstb strobe 0 pulse(0 {vdd} 28n 50p 50p 10n 25n)
xdet ref_p ref_n sig_p sig_n strobe comp vdd 0 iblo ibrf detector

.options method=gear reltol=1e-4
.control
* count in shell variables, which survive the destroyed plots
set fails = 0
set wrong = 0
foreach amp 17m 3m
  let ph = vector(6)
  let vd = vector(6)
  let k = 0
  foreach phase -96 -90 -84 -276 -270 -264
    let pn = $phase + 180
    alter @vsp[sin] = [ 0 $amp 2.4g 0 0 $phase ]
    alter @vsn[sin] = [ 0 $amp 2.4g 0 0 $&pn ]
    tran 2p 30n 0 uic
    let dcd = v(xdet.dc_p) - v(xdet.dc_n)
    meas tran dcavg avg dcd from=24n to=28n
    meas tran isup avg i(vsup) from=24n to=28n
    meas tran decision find v(comp) at=29.5n
    if length(dcavg) = 0
      let count = $fails + 1
      set fails = "$&count"
    end
    * check the decision against the sign of the filter output
    if ((dcavg > 0) & (decision < 0.5 * {vdd})) | ((dcavg < 0) & (decision > 0.5 * {vdd}))
      let count = $wrong + 1
      set wrong = "$&count"
    end
    let isup_ma = -isup * 1000
    echo "  phase $phase deg, amplitude $amp: dc = $&dcavg, decision $&decision V, supply $&isup_ma mA"
    if ($phase = -90) & ($amp = 17m)
      echo "detector_current_ma = $&isup_ma"
    end
    let ph[k] = $phase
    let vd[k] = dcavg
    let k = k + 1
    destroy tran1
  end
  * fit each crossing with a line through three points
  let s90 = (vd[2] - vd[0]) / (ph[2] - ph[0])
  let s270 = (vd[5] - vd[3]) / (ph[5] - ph[3])
  let m90 = (vd[0] + vd[1] + vd[2]) / 3
  let m270 = (vd[3] + vd[4] + vd[5]) / 3
  let off90 = -90 - m90 / s90 - (-90)
  let off270 = -270 - m270 / s270 - (-270)
  let s90mv = s90 * 1000
  let s270mv = s270 * 1000
  if $amp = 17m
    echo "slope_m90_mv_per_deg = $&s90mv"
    echo "slope_m270_mv_per_deg = $&s270mv"
    echo "offset_m90_deg = $&off90"
    echo "offset_m270_deg = $&off270"
  else
    echo "slope_m90_3mv_mv_per_deg = $&s90mv"
    echo "slope_m270_3mv_mv_per_deg = $&s270mv"
    echo "offset_m90_3mv_deg = $&off90"
    echo "offset_m270_3mv_deg = $&off270"
  end
end
echo "detector_wrong_decisions = $wrong"
echo "detector_failed_points = $fails"
.endc
.end
