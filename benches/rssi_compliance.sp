RSSI output current against the voltage on its pin
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc {iph_ua*1u}
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Vrssi rssi 0 0
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f
Viph iph_ua 0 {iph_ua}

* RANGE FLAG HOLD
* As in the rssi bench, 1 kohm holds q in the mode expected at this current, since above the flag's
* set level a solution can leave the flag between the rails. The curve is written only if the hold
* carries under 10 nA and the flag, pdbias and the photodiode's bias are right at every point.
Vhold hold 0 {iph_ua > 60 ? vdd : 0}
Rhold hold xdut.xloop.q 1k
Vmode mode_high 0 {iph_ua > 60 ? 1 : 0}

.control
save i(vrssi) v(iph_ua) v(rssi) v(vdd) v(pdbias) v(in) v(xdut.high) v(mode_high) i(vhold)
dc vrssi 0 1.9 0.05

* STATE AT EVERY POINT
let vdd_v = v(vdd)[0]
let hold_peak_na = vecmax(abs(i(vhold)))*1e9
if v(mode_high)[0] gt 0.5
  let flag_ok = vecmin(v(xdut.high)) gt 0.9*vdd_v
else
  let flag_ok = vecmax(v(xdut.high)) lt 0.1*vdd_v
end
* pdbias sits 0.07 to 0.17 V above a reference about 0.28 V below vdd, and never above vdd
let pdbias_ok = (vecmin(v(pdbias)) gt vdd_v - 0.45) and (vecmax(v(pdbias)) lt vdd_v + 1m)
let reverse_ok = vecmin(v(pdbias) - v(in)) gt 0
let rssi_ua = i(vrssi)*1e6
let iph = v(iph_ua)[0]
let allowance_ua = 0.05*iph + 0.2
let inside = abs(rssi_ua - iph) lt allowance_ua
* highest pin voltage up to which every point holds the allowance; the sweep ends above vdd, where the copy must fail
let compliance_v = -1
let k = 0
while k < length(inside)
  if inside[k] = 0
    break
  end
  let compliance_v = v(rssi)[k]
  let k = k + 1
end
if hold_peak_na ge 10
  echo "rssi_compliance: the range flag's hold carries up to $&hold_peak_na nA"
else
if flag_ok = 0
  echo "rssi_compliance: the range flag leaves the rail of mode $&v(mode_high)[0] in the sweep"
else
if pdbias_ok = 0
  echo "rssi_compliance: pdbias leaves vdd - 0.45 V to vdd in the sweep"
else
if reverse_ok = 0
  echo "rssi_compliance: the photodiode is forward-biased in the sweep"
else
if compliance_v ge 0
  echo "compliance_v = $&compliance_v"
  wrdata rssi_compliance.txt rssi_ua
else
  echo "rssi_compliance: rssi misses its allowance at 0 V"
end
end
end
end
end
.endc
.end
