* Balun S11, path balance, 180 degree step, output capacitance and headroom
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vdd0 vdd0 0 {vdd}
Vcm vcm 0 {0.76 * vdd}

* real bias reference, one core output per balun, the tuning output into a diode
Xref vdd 0 ib0 ib1 nb2 ib2 ib3 ib4 bias
XD2 nb2 nb2 0 0 sg13_lv_nmos w=2u l=0.5u

* reference state, own supply for the current, network input as 120 ohm
Vs0 src0 0 dc 0 ac 1
Rs0 src0 rf0 50
X0 rf0 0 op0 on0 vdd0 0 ib0 balun
Rp0 op0 vcm 120
Rn0 on0 vcm 120

* inverted state
Vs1 src1 0 dc 0 ac 1
Rs1 src1 rf1 50
X1 rf1 vdd op1 on1 vdd 0 ib1 balun
Rp1 op1 vcm 120
Rn1 on1 vcm 120

* output admittance, rf_in terminated, outputs driven in antiphase
Rs2 rf2 0 50
X2 rf2 0 op2 on2 vdd 0 ib2 balun
It2p 0 op2 dc 0 ac 1
It2n 0 on2 dc 0 ac 1 180
Rp2 op2 vcm 120
Rn2 on2 vcm 120

* output admittance with out_p driven alone
Rs3 rf3 0 50
X3 rf3 0 op3 on3 vdd 0 ib3 balun
It3 0 op3 dc 0 ac 1
Rp3 op3 vcm 120
Rn3 on3 vcm 120

* state change from a logic buffer
Vsel sel 0 pulse(0 {vdd} 10n 50p 50p 10n 40n)
Xsel inv4 sel vdd 0 sg13g2_buf_2
Rs4 rf4 0 50
X4 rf4 inv4 op4 on4 vdd 0 ib4 balun
Rp4 op4 vcm 120
Rn4 on4 vcm 120

.control
set units=degrees

* headroom of every biased device in both states
op
let margin = 1
foreach dev xmrc xmm xmcg xmcs xmc_gp xmc_sn
  let m = @n.x0.{$dev}.nsg13_lv_nmos[vds] - @n.x0.{$dev}.nsg13_lv_nmos[vdss]
  echo "margin x0 $dev $&m"
  if m < margin
    let margin = m
  end
end
foreach dev xmpd xmbg xmbs
  let m = @n.x0.{$dev}.nsg13_lv_pmos[vds] - @n.x0.{$dev}.nsg13_lv_pmos[vdss]
  echo "margin x0 $dev $&m"
  if m < margin
    let margin = m
  end
end
foreach dev xmc_gn xmc_sp
  let m = @n.x1.{$dev}.nsg13_lv_nmos[vds] - @n.x1.{$dev}.nsg13_lv_nmos[vdss]
  echo "margin x1 $dev $&m"
  if m < margin
    let margin = m
  end
end
let sat_margin_mv = margin * 1e3
echo "sat_margin_mv = $&sat_margin_mv"
let vdp = v(x0.dp)
let vdcg = v(x0.dcg)
let vs = v(x0.s)
echo "dc: dp $&vdp dcg $&vdcg s $&vs"

* supply current and select settling from a transient
tran 20p 30n
let ibal_ma = -i(Vdd0)[length(time) - 1] * 1e3
echo "balun_ma = $&ibal_ma"
let t_edge_r = -1
let t_settle_r = -1
let t_edge_f = -1
let t_settle_f = -1
meas tran t_edge_r when v(inv4)={0.5 * vdd} rise=1
meas tran t_settle_r when v(x4.inv_t)={0.95 * vdd} rise=1
meas tran t_edge_f when v(inv4)={0.5 * vdd} fall=1
meas tran t_settle_f when v(x4.inv_t)={0.05 * vdd} fall=1
let select_rise_ns = (t_settle_r - t_edge_r) * 1e9
let select_fall_ns = (t_settle_f - t_edge_f) * 1e9
if t_settle_r < 0 or t_settle_f < 0
  echo "balun: select edge not found"
  let select_rise_ns = 99
  let select_fall_ns = 99
end
echo "select_rise_ns = $&select_rise_ns"
echo "select_fall_ns = $&select_fall_ns"

* input match over the band
ac lin 21 2.3g 2.5g
let s11 = 2 * v(rf0) - 1
let s11_max_db = vecmax(db(s11))
let s11b = 2 * v(rf1) - 1
let s11b_max_db = vecmax(db(s11b))
echo "s11_max_db = $&s11_max_db"
echo "s11_inv_max_db = $&s11b_max_db"

* path gains against the available source voltage, at 2.4 GHz
let k = 10
let gcg = v(op0)[k] / 0.5
let gcs = -v(on0)[k] / 0.5
let cg_db = db(gcg)
let cs_db = db(gcs)
let path_gain_err_db = db(gcg / gcs)
let path_phase_err_deg = ph(gcg / gcs)
echo "cg_gain_db = $&cg_db"
echo "cs_gain_db = $&cs_db"
echo "path_gain_err_db = $&path_gain_err_db"
echo "path_phase_err_deg = $&path_phase_err_deg"

* differential output and the 180 degree step
let vd0 = (v(op0)[k] - v(on0)[k]) / 0.5
let vd1 = (v(op1)[k] - v(on1)[k]) / 0.5
let diff_gain = abs(vd0)
let diff_gain_db = db(vd0)
let diff_phase_deg = ph(vd0)
let ratio = -vd1 / vd0
let step_gain_err_db = db(ratio)
let step_phase_err_deg = ph(ratio)
echo "diff_gain = $&diff_gain"
echo "diff_gain_db = $&diff_gain_db"
echo "diff_phase_deg = $&diff_phase_deg"
echo "step_gain_err_db = $&step_gain_err_db"
echo "step_phase_err_deg = $&step_phase_err_deg"

* output admittance per side with the 120 ohm test loads removed
let omega = 2 * pi * frequency[k]
let yout = 1 / v(op2)[k] - 1 / 120
let rout = 1 / real(yout)
let cout_ff = imag(yout) / omega * 1e15
echo "out_r_ohm = $&rout"
echo "out_c_ff = $&cout_ff"
let yse = 1 / v(op3)[k] - 1 / 120
let cse_ff = imag(yse) / omega * 1e15
echo "out_c_single_ff = $&cse_ff"
.endc
.end
