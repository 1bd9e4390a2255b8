Offset, low cutoff and mode across the input range
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc {iph_ua*1u} ac 1
Cpd in pdbias 0.3p
* pd is low for the operating point and the ac run; the transient check holds it high from 10 ns to 0.2 us
Vpd pd_drive 0 pwl(0 0 10n 0 11n {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* The range flag is a latch, and with the loop around it the operating point can also settle
* half-way, with the flag between the rails and the fine integrator off its pin. For the
* operating point and the ac run, 1 kohm holds q at the mode expected at this current. It only
* selects one of the latch's states: the control section requires the hold's current to be
* negligible, so the operating point is a solution of the receiver alone, and checks that mode
* against a start from power-down, for which the hold is opened.
Vhold hold 0 {iph_ua > 60 ? vdd : 0}
Rhold hold xdut.xloop.q 1k

.control
save outp outn vdd xdut.high i(vhold)
op
let hold_na = abs(i(vhold))*1e9
let held = hold_na lt 10
set held = "$&held"
set hold_na = "$&hold_na"
let mode_op = v(xdut.high) gt v(vdd)/2
let railed = (v(xdut.high) lt 0.1*v(vdd)) or (v(xdut.high) gt 0.9*v(vdd))
set railed = "$&railed"
set mode_op = "$&mode_op"
let vos_op = (v(outp)-v(outn))*1e3
set vos_op = "$&vos_op"

ac dec 40 1k 1G
let zt = mag(v(outp)-v(outn))
meas ac zt_mid find zt at=50e6
let edge = zt_mid/sqrt(2)
meas ac f_low when zt=edge rise=1 to=50e6
let f_low_khz = f_low/1e3
set f_low_khz = "$&f_low_khz"
let zt_dbohm = 20*log10(zt_mid)
set zt_dbohm = "$&zt_dbohm"

* MODE AND OFFSET FROM POWER-UP
* The transient passes through power-down, where the flag is cleared, and the figures stand only
* if the flag ends in the operating point's mode and sat at a rail there, and the output's mean
* over the last microsecond is within 2 mV of the operating point's. That mean is the offset,
* since two integrators leave the operating point's own offset poorly conditioned.
alter rhold 1e12
tran 5n 15u 0 20n
let vdiff = v(outp)-v(outn)
meas tran vos_end avg vdiff from=14u to=15u
meas tran high_end avg v(xdut.high) from=14u to=15u
meas tran vdd_end avg v(vdd) from=14u to=15u
let vos = vos_end*1e3
set vos_mv = "$&vos"
let mode_tran = high_end gt vdd_end/2
set mode_tran = "$&mode_tran"
let agree = abs(vos - $vos_op) lt 2
set agree = "$&agree"
if $held = 0
  echo "range: the hold carries $hold_na nA at the operating point"
else
if $railed = 0
  echo "range: the flag sits between the rails at the operating point"
else
if $agree = 0
  echo "range: the operating point's offset $vos_op mV is not the settled $vos_mv mV"
else
if $mode_tran = $mode_op
  echo "vos_mv = $vos_mv"
  echo "f_low_khz = $f_low_khz"
  echo "zt_dbohm = $zt_dbohm"
  echo "mode = $mode_op"
else
  echo "range: the operating point is in mode $mode_op, but the receiver reaches mode $mode_tran from power-up"
end
end
end
end
.endc
.end
