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

.control
save i(vrssi) v(iph_ua) v(rssi)
dc vrssi 0 1.9 0.05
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
if compliance_v ge 0
  echo "compliance_v = $&compliance_v"
else
  echo "rssi_compliance: rssi misses its allowance at 0 V"
end
wrdata rssi_compliance.txt rssi_ua
.endc
.end
