* Detector decision after a large phase step
vsup vdd 0 {vdd}
vdet vdd vdd_det 0

* real bias reference, the tuning output into a diode
Xref vdd 0 ib0 ib1 nbd iblo ibrf ib4 bias
XD2 nbd nbd 0 0 sg13_lv_nmos w=2u l=0.5u

* 2.4 GHz reference at the network common mode, 60 ohm per side
vrp rsp 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 0)
vrn rsn 0 dc {0.76*vdd} sin({0.76*vdd} 21m 2.4g 0 0 180)
rrp rsp ref_p 60
rrn rsn ref_n 60

* strobe gated like the logic does it, edges at 2, 27, 52 and 77 ns
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
xstb strobe clk vdd vdd 0 sg13g2_and2_1

* logic clock through the same nine delay cells as the logic
xdly1 clk_dly1 clk vdd 0 sg13g2_dlygate4sd3_1
xdly2 clk_dly2 clk_dly1 vdd 0 sg13g2_dlygate4sd3_1
xdly3 clk_dly3 clk_dly2 vdd 0 sg13g2_dlygate4sd3_1
xdly4 clk_dly4 clk_dly3 vdd 0 sg13g2_dlygate4sd3_1
xdly5 clk_dly5 clk_dly4 vdd 0 sg13g2_dlygate4sd3_1
xdly6 clk_dly6 clk_dly5 vdd 0 sg13g2_dlygate4sd3_1
xdly7 clk_dly7 clk_dly6 vdd 0 sg13g2_dlygate4sd3_1
xdly8 clk_dly8 clk_dly7 vdd 0 sg13g2_dlygate4sd3_1
xdly9 clk_late clk_dly8 vdd 0 sg13g2_dlygate4sd3_1

* code change on the logic edge after the 52 ns strobe
vena ena 0 pwl(0 0 40n 0 40.1n {vdd})
xflop code_d code_b clk_late ena vdd vdd 0 sg13g2_dfrbp_1
xcode code code_d vdd 0 sg13g2_buf_2

* signal phase and amplitude before (a) and after (b) the code change
vpha pha 0 -180
vphb phb 0 -88
vama ama 0 21m
vamb amb 0 6m
bsp ssp 0 v = {0.76*vdd} + (v(ama) + (v(amb) - v(ama)) * v(code) / {vdd})
+ * sin(2 * pi * 2.4g * time + (v(pha) + (v(phb) - v(pha)) * v(code) / {vdd}) * pi / 180)
bsn ssn 0 v = {0.76*vdd} - (v(ama) + (v(amb) - v(ama)) * v(code) / {vdd})
+ * sin(2 * pi * 2.4g * time + (v(pha) + (v(phb) - v(pha)) * v(code) / {vdd}) * pi / 180)
rsp ssp sig_p 60
rsn ssn sig_n 60

* zero from the logic clock, high until 3 ns after the storing edge at 27 ns
vzr zraw 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
xbz zero zraw vdd 0 sg13g2_buf_2
xdet ref_p ref_n sig_p sig_n strobe comp zero vdd_det 0 iblo ibrf detector
ccomp comp 0 5f

.options method=gear reltol=1e-4
.control
set changed = 0
let stepdec = 0
let steppa = 0
let refpa = vector(2)
let shift = vector(2)

* far trial on one side, then 2 degrees off -90 on the other side
foreach case 1 2
  if $case = 1
    set far = -180
    set near = -88
  else
    set far = 0
    set near = -92
  end

  * with the far trial first, then with the near case in both trials
  foreach first $far $near
    if $first = $far
      alter vama dc = 21m
    else
      alter vama dc = 6m
    end
    alter vpha dc = $first
    alter vphb dc = $near
    * Gear at 2 ps holds step_shift_deg within 0.001 deg and the latch shifts within 0.1 % of trap at 2 ps.
    tran 2p 79n
    * Take the threshold as a scalar, because a vector makes reference_wrong an unprinted list.
    let vh = 0.5 * v(vdd)[0]
    let pad = v(xdet.xcomp.gate_p) - v(xdet.xcomp.gate_n)
    let dcd = v(xdet.dc_p) - v(xdet.dc_n)
    meas tran tcode when v(code)=vh rise=1
    meas tran treset when v(xdet.xfilt.rst_b)=vh rise=1 td=52n
    meas tran decision1 find v(comp) at=53.5n
    meas tran decision2 find v(comp) at=78.5n
    meas tran paavg avg pad from=75.75n to=77n
    meas tran dcavg avg dcd from=75.75n to=77n
    let margin = (treset - tcode) * 1e9
    let pamv = paavg * 1000
    let dcmv = dcavg * 1000
    echo "  trial $first then $near: decisions $&decision1 and $&decision2 V, latch input $&pamv mV, filter $&dcmv mV"
    echo "  reset ends $&margin ns after the code change"
    if $first = $far
      let stepdec = decision2
      let steppa = paavg
    else
      let index = $case - 1
      let refpa[index] = paavg
      let shift[index] = steppa - paavg
      let expect = cos($near * pi / 180) gt 0
      let wrong = (decision2 gt vh) ne expect
      let shiftmv = shift[index] * 1000
      echo "step_decision_$case = $&stepdec"
      echo "reference_decision_$case = $&decision2"
      echo "reference_wrong_$case = $&wrong"
      echo "step_latch_shift_mv_$case = $&shiftmv"
      echo "reset_after_code_ns_$case = $&margin"
      if (stepdec gt vh) ne (decision2 gt vh)
        set changed = 1
      end
    end
    destroy all
  end
end

* shift in degrees at the latch slope of the two near cases
let slope = (refpa[0] - refpa[1]) / 4
let shift1 = shift[0] / slope
let shift2 = shift[1] / slope
echo "step_shift_deg_1 = $&shift1"
echo "step_shift_deg_2 = $&shift2"
echo "step_decision_changed = $changed"
.endc
.end
