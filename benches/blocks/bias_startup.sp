* Bias reference start-up on a slow supply ramp
.options method=gear reltol=1e-4

* supply ramp from zero over 100 us
Vdd vdd 0 pwl(0 0 1u 0 101u {vdd})

Xref vdd 0 pb_balun ib_buffer ib_dac ib_lo ib_rf ib_spare bias

* main outputs into consumer-like diodes, one through a meter
Vm_balun pb_balun ib_balun 0
XDbalun ib_balun ib_balun 0 0 sg13_lv_nmos w=2u l=0.5u
XDbuffer ib_buffer ib_buffer 0 0 sg13_lv_nmos w=2u l=0.5u
XDdac ib_dac ib_dac 0 0 sg13_lv_nmos w=2u l=0.5u
XDlo ib_lo ib_lo 0 0 sg13_lv_nmos w=2u l=0.5u
XDrf ib_rf ib_rf 0 0 sg13_lv_nmos w=2u l=0.5u
XDspare ib_spare ib_spare 0 0 sg13_lv_nmos w=2u l=0.5u

.control
save v(vdd) i(Vm_balun) @n.xref.xms.nsg13_lv_nmos[ids]
tran 5n 105u

* final output current and the start-up device once running
let imain = i(Vm_balun)
let ifinal = imain[length(imain) - 1]
let final_ua = ifinal * 1e6
echo "final_ua = $&final_ua"
let ileak = @n.xref.xms.nsg13_lv_nmos[ids]
let leak_na = ileak[length(ileak) - 1] * 1e9
echo "startup_leak_na = $&leak_na"
if ifinal < 10e-6
  echo "bias_startup: FAIL, the main core did not start"
  quit 1
end

* supply at which the output first reaches 90 percent of its final current
let supply = v(vdd)
let started_v = -1
let k = 0
while k < length(imain)
  if imain[k] > 0.9 * ifinal
    let started_v = supply[k]
    break
  end
  let k = k + 1
end
echo "started_at_v = $&started_v"

* last sample outside 5 percent of the final current, counted from the end of the ramp
let err = abs(imain - ifinal) - 0.05 * ifinal
let tlast = 0
let k = 0
while k < length(err)
  if err[k] > 0
    let tlast = time[k]
  end
  let k = k + 1
end
let settled_ns = (tlast - 101e-6) * 1e9
echo "settled_ns = $&settled_ns"
.endc
.end
