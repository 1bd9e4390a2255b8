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

* RANGE FLAG HOLD
* Above the flag's set level the operating point can leave the flag between the rails (1.48 V at
* 500 uA and 0.87 V at 100 uA, this bench at ss_hot on the tree of 1493d87, extracted pair). 1 kohm
* holds q in the mode expected at this current, as in the range bench, and the figures stand only
* if the hold carries under 10 nA. The hold stays through the transient, so its current is checked
* over the whole record too.
Vhold hold 0 {iph_ua > 60 ? vdd : 0}
Rhold hold xdut.xloop.q 1k
Vmode mode_high 0 {iph_ua > 60 ? 1 : 0}

.control
save v(rssi) v(pdbias) v(in) v(iph_ua) v(vdd) v(xdut.high) v(mode_high) i(vhold)
op
let pdbias_v = v(pdbias)
let in_v = v(in)
let vdd_op = v(vdd)
let high_op = v(xdut.high)
let mode_high = v(mode_high)
let hold_op_na = abs(i(vhold))*1e9
let flag_ok = ((mode_high gt 0.5) and (high_op gt 0.9*vdd_op)) or ((mode_high lt 0.5) and (high_op lt 0.1*vdd_op))
* The supply holds pdbias 0.07 to 0.17 V above its reference, which sits about 0.28 V below vdd.
* In the dark pdbias rises to vdd, since the pass device can only source. Below vdd - 0.45 V the
* loop has lost regulation.
let pdbias_ok = (pdbias_v gt vdd_op - 0.45) and (pdbias_v lt vdd_op + 1m)
let reverse_ok = pdbias_v gt in_v
let held = hold_op_na lt 10
set pdbias_v = "$&pdbias_v"
set in_v = "$&in_v"
set high_op = "$&high_op"
set mode_high = "$&mode_high"
set hold_op_na = "$&hold_op_na"
set held = "$&held"
set flag_ok = "$&flag_ok"
set pdbias_ok = "$&pdbias_ok"
set reverse_ok = "$&reverse_ok"

* The transient starts from the operating point. The two windows at its end must agree within
* 1 % of the allowance, which shows that the pdbias pole (about 0.5 kHz at 2 uA) is not still moving.
tran 10n 20u 0 20n
let rssi_ua = v(rssi)*1e3
let hold_peak_na = vecmax(abs(i(vhold)))*1e9
let rssi_early = 1e30
let rssi_late = 1e30
meas tran rssi_early avg rssi_ua from=12u to=16u
meas tran rssi_late avg rssi_ua from=16u to=20u
let iph = v(iph_ua)[0]
let allowance_ua = 0.05*iph + 0.2

* STATE CHECKS, THEN FIGURES
if $held = 0
  echo "rssi: the range flag's hold carries $hold_op_na nA at the operating point"
else
if $flag_ok = 0
  echo "rssi: the range flag sits at $high_op V at the operating point, not at the rail of mode $mode_high"
else
if $pdbias_ok = 0
  echo "rssi: pdbias sits at $pdbias_v V at the operating point, outside vdd - 0.45 V to vdd"
else
if $reverse_ok = 0
  echo "rssi: the photodiode is forward-biased at the operating point, pdbias $pdbias_v V against in $in_v V"
else
if hold_peak_na ge 10
  echo "rssi: the range flag's hold carries up to $&hold_peak_na nA during the record"
else
if rssi_early < 1e29 and rssi_late < 1e29
  echo "pdbias_v = $pdbias_v"
  echo "in_v = $in_v"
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
end
end
end
end
end
.endc
.end
