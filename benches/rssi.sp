Received signal strength output against the photocurrent
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc {iph_ua*1u}
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f
* The photocurrent in uA, as a voltage the control section can read
Viph iph_ua 0 {iph_ua}

.control
save v(rssi) v(pdbias) v(in) v(iph_ua)
op
let pdbias_v = v(pdbias)
let in_v = v(in)
echo "pdbias_v = $&pdbias_v"
echo "in_v = $&in_v"

* The transient starts from the operating point. The two windows at its end must agree within
* 1 % of the allowance, which shows that the pdbias pole (about 0.5 kHz at 2 uA) is not still moving.
tran 10n 20u 0 20n
let rssi_ua = v(rssi)*1e3
let rssi_early = 1e30
let rssi_late = 1e30
meas tran rssi_early avg rssi_ua from=12u to=16u
meas tran rssi_late avg rssi_ua from=16u to=20u
let iph = v(iph_ua)[0]
let allowance_ua = 0.05*iph + 0.2
if rssi_early < 1e29 and rssi_late < 1e29
  let drift_ua = abs(rssi_late - rssi_early)
  echo "rssi_drift_ua = $&drift_ua"
  if drift_ua < 0.01*allowance_ua
    let rssi_error_ua = rssi_late - iph
    let rssi_allowance_pct = 100*abs(rssi_error_ua)/allowance_ua
    echo "rssi_error_ua = $&rssi_error_ua"
    echo "rssi_allowance_pct = $&rssi_allowance_pct"
  else
    echo "rssi: not settled, rssi moved $&drift_ua uA between the last two windows"
  end
else
  echo "rssi: a window average failed"
end
.endc
.end
