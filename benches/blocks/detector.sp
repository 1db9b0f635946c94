* Detector zero crossings and slope
vsup vdd 0 {vdd}
iblo vdd iblo 50u
ibrf vdd ibrf 50u

* 2.4 GHz sources at the network DC, 75 ohm per side like the network node
vrp rsp 0 dc 0.9 sin(0.9 25m 2.4g 0 0 0)
vrn rsn 0 dc 0.9 sin(0.9 25m 2.4g 0 0 180)
vsp ssp 0 dc 0.9 sin(0.9 25m 2.4g 0 0 -90)
vsn ssn 0 dc 0.9 sin(0.9 25m 2.4g 0 0 90)
rrp rsp ref_p 75
rrn rsn ref_n 75
rsp ssp sig_p 75
rsn ssn sig_n 75
vstb strobe 0 pulse(0 {vdd} 14n 50p 50p 10n 25n)
xdet ref_p ref_n sig_p sig_n strobe comp vdd 0 iblo ibrf detector

.options method=gear reltol=1e-4
.control
* keep the counters in shell variables, which survive destroyed plots
set fails = 0
set wrong = 0
set worst90 = 0
set worst270 = 0
set worstswap = 0

* reference and signal amplitudes per side, the last case swapped
set refs = ( 25m 25m 25m 5m )
set sigs = ( 25m 10m 5m 25m )
foreach case 1 2 3 4
  set refamp = $refs[$case]
  set sigamp = $sigs[$case]
  let ph = vector(6)
  let vd = vector(6)
  let k = 0
  foreach phase -87 -90 -93 -267 -270 -273
    let pn = $phase + 180
    alter @vrp[sin] = [ 0.9 $refamp 2.4g 0 0 0 ]
    alter @vrn[sin] = [ 0.9 $refamp 2.4g 0 0 180 ]
    alter @vsp[sin] = [ 0.9 $sigamp 2.4g 0 0 $phase ]
    alter @vsn[sin] = [ 0.9 $sigamp 2.4g 0 0 $&pn ]
    tran 2p 15.6n
    let dcd = v(xdet.dc_p) - v(xdet.dc_n)
    let decision = -9
    let dcavg = 1
    meas tran dcavg avg dcd from=11n to=14n
    meas tran isup avg i(vsup) from=11n to=14n
    meas tran decision find v(comp) at=15.5n
    if (length(dcavg) = 0) | (decision < -1)
      let count = $fails + 1
      set fails = "$&count"
    end

    * judge the points 3 degrees off, where sig within 90 degrees of ref must decide high
    let expect = cos($phase * pi / 180) > 0
    let judged = ($phase != -90) & ($phase != -270)
    if judged & ((expect & (decision < 0.5 * {vdd})) | (not(expect) & (decision > 0.5 * {vdd})))
      let count = $wrong + 1
      set wrong = "$&count"
    end
    let isup_ma = -isup * 1000
    let dcmv = dcavg * 1000
    echo "  ref $refamp sig $sigamp phase $phase: dc $&dcmv mV, decision $&decision V, supply $&isup_ma mA"
    if ($phase = -90) & ($sigamp = 0.01)
      echo "detector_current_ma = $&isup_ma"
    end
    let ph[k] = $phase
    let vd[k] = dcavg
    let k = k + 1
    destroy all
  end

  * fit a line through the three points of each crossing
  let s90 = (vd[0] - vd[2]) / (ph[0] - ph[2])
  let s270 = (vd[3] - vd[5]) / (ph[3] - ph[5])
  let off90 = -(vd[0] + vd[1] + vd[2]) / 3 / s90
  let off270 = -(vd[3] + vd[4] + vd[5]) / 3 / s270
  let s90mv = abs(s90) * 1000
  let s270mv = abs(s270) * 1000
  echo "  ref $refamp sig $sigamp: offsets $&off90 and $&off270 deg, slopes $&s90mv and $&s270mv mV/deg"
  if $sigamp = 0.01
    echo "slope_m90_mv_per_deg = $&s90mv"
    echo "slope_m270_mv_per_deg = $&s270mv"
  end

  * keep the worst offset of each crossing, and of the swapped case
  if $case = 4
    let worst = max(abs(off90), abs(off270))
    if worst > $worstswap
      set worstswap = "$&worst"
    end
  else
    let worst = abs(off90)
    if worst > $worst90
      set worst90 = "$&worst"
    end
    let worst = abs(off270)
    if worst > $worst270
      set worst270 = "$&worst"
    end
  end
end
echo "offset_m90_deg = $worst90"
echo "offset_m270_deg = $worst270"
echo "offset_swapped_deg = $worstswap"
echo "detector_wrong_decisions = $wrong"
echo "detector_failed_points = $fails"
.endc
.end
