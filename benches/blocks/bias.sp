* Bias reference currents, relation and headroom into its own loads
.options method=gear reltol=1e-4 rshunt=1e12

Vdd vdd 0 {vdd}
Vcm vcm 0 {0.76 * vdd}

Xref vdd 0 pb_balun pb_buffer pb_dac pb_lo pb_rf pb_spare bias

* each output into its consumer through a meter
Vm_balun pb_balun ib_balun 0
Vm_buffer pb_buffer ib_buffer 0
Vm_lo pb_lo ib_lo 0
Vm_rf pb_rf ib_rf 0
Vm_spare pb_spare ib_spare 0
Vm_dac pb_dac ib_dac 0

Rs rf 0 50
Xbalun rf 0 bp bn vdd 0 ib_balun balun
Rbp bp vcm 120
Rbn bn vcm 120

Rip vcm fp 120
Rin vcm fn 120
Xbuffer fp fn out vdd 0 ib_buffer buffer
Rl out 0 50

Xdet vcm vcm vcm vcm 0 comp 0 vdd 0 ib_lo ib_rf detector

XDspare ib_spare ib_spare 0 0 sg13_lv_nmos w=2u l=0.5u
XDdac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=0.5u

* second copy on a supply step, outputs into diodes
Vstep vstep 0 pwl(0 {vdd} 100n {vdd} 101n {1.1 * vdd})
Xstep vstep 0 ps_balun sb1 sb2 sb3 sb4 sb5 bias
Vm_step ps_balun sb0 0
XS0 sb0 sb0 0 0 sg13_lv_nmos w=2u l=0.5u
XS1 sb1 sb1 0 0 sg13_lv_nmos w=2u l=0.5u
XS2 sb2 sb2 0 0 sg13_lv_nmos w=2u l=0.5u
XS3 sb3 sb3 0 0 sg13_lv_nmos w=2u l=0.5u
XS4 sb4 sb4 0 0 sg13_lv_nmos w=2u l=0.5u
XS5 sb5 sb5 0 0 sg13_lv_nmos w=2u l=0.5u

* rppd sample at 0.2 V, to scale gm by the corner's resistance
Vr rtop 0 0.2
XRs rtop 0 0 rppd w=1u l=19.2u b=0

.control
op

* output currents
foreach out balun buffer lo rf spare dac
  let i_ua = i(Vm_{$out}) * 1e6
  echo "i_$out = $&i_ua"
end

* core relation, gm of the reference device times the sample resistance
let rsample = 0.2 / abs(i(Vr))
echo "rsample_ohm = $&rsample"
let core_ua = @n.xref.xm2.nsg13_lv_nmos[ids] * 1e6
echo "core_ua = $&core_ua"
let r2_ua = 2 * @n.xref.xm9a.nsg13_lv_pmos[ids] * 1e6
echo "r2_ua = $&r2_ua"
let gm_r_core = @n.xref.xm1.nsg13_lv_nmos[gm] * rsample
echo "gm_r_core = $&gm_r_core"

* consumer relation, the balun's CG stage and the buffer's transconductor
let gm_r_balun = @n.xbalun.xmcg.nsg13_lv_nmos[gm] * rsample
let gm_r_buffer = @n.xbuffer.xm3.nsg13_lv_nmos[gm] * rsample
echo "gm_r_balun = $&gm_r_balun"
echo "gm_r_buffer = $&gm_r_buffer"

* headroom of the core and the output devices
let margin = 1
foreach dev xm1 xm2 xm6 xm7
  let m = @n.xref.{$dev}.nsg13_lv_nmos[vds] - @n.xref.{$dev}.nsg13_lv_nmos[vdss]
  echo "margin $dev $&m"
  if m < margin
    let margin = m
  end
end
foreach dev xm3 xm4 xm5 xm8 xm9a xm9b xmo_balun xmo_balun_r xmo_buffer xmo_buffer_r xmo_lo xmo_lo_r xmo_rf xmo_rf_r xmo_spare xmo_spare_r
  let m = @n.xref.{$dev}.nsg13_lv_pmos[vds] - @n.xref.{$dev}.nsg13_lv_pmos[vdss]
  echo "margin $dev $&m"
  if m < margin
    let margin = m
  end
end
let sat_margin_mv = margin * 1e3
echo "sat_margin_mv = $&sat_margin_mv"

* start-up device current once running
let startup_na = @n.xref.xms.nsg13_lv_nmos[ids] * 1e9
echo "startup_na = $&startup_na"

* supply sensitivity of the balun output, 10 percent up
let supply = v(vdd)
let i_nominal = i(Vm_balun)
set nominal = "$&i_nominal"
alter Vdd dc = $&supply * 1.1
op
let supply_pct = (i(Vm_balun) / $nominal - 1) * 100
echo "supply_pct = $&supply_pct"

* supply step, 10 percent in 1 ns
* The edge couples a spike through the gate capacitance. A ringing or slow tail after it points
* at the phase margin of the R2 loop.
tran 0.1n 500n
let istep = i(Vm_step)
meas tran step_initial find i(Vm_step) at=99n
let step_final = istep[length(istep) - 1]
let change = step_final - step_initial
let tail = abs(istep - step_final) - 0.1 * abs(change)
let tlast = 0
let k = 0
while k < length(tail)
  if tail[k] > 0
    let tlast = time[k]
  end
  let k = k + 1
end
let step_settle_ns = (tlast - 100e-9) * 1e9
let step_change_pct = change / step_initial * 100
echo "step_change_pct = $&step_change_pct"
echo "step_settle_ns = $&step_settle_ns"
.endc
.end
