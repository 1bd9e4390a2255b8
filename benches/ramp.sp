Range flag's set and clear currents on a slow ramp of the light
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
* 20 uA through power-down and wake-up, up to 150 uA over 40 us, held 2 us, back to 20 uA over 40 us
Ipd pdbias in pwl(0 20u 6u 20u 46u 150u 48u 150u 88u 20u)
Cpd in pdbias 0.3p
* pd released at 0.2 us, so the flag starts from its power-down state
Vpd pd_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f
* The photocurrent in uA, as a voltage the control section can read
Viph iph_ua 0 pwl(0 20 6u 20 46u 150 48u 150 88u 20)

* Gear integration: with the trapezoidal rule the latch's nodes rang from one time step to the
* next after a set, and the solver could land on the latch's other state when set_l switched
.option method=gear

.control
save outp outn vdd xdut.high iph_ua
tran 5n 88u 0 10n
let vdiff = v(outp)-v(outn)
let high = v(xdut.high)
let level = v(vdd)/2
let t_set = -1
let t_clear = -1
meas tran t_set when high=level rise=1 from=6u
meas tran t_clear when high=level fall=1 from=48u
if t_set > 6e-6 and t_clear > 48e-6
  let set_ua = 20 + (t_set - 6e-6)*130/40e-6
  let clear_ua = 150 - (t_clear - 48e-6)*130/40e-6
  let hysteresis_ua = set_ua - clear_ua
  echo "set_ua = $&set_ua"
  echo "clear_ua = $&clear_ua"
  echo "hysteresis_ua = $&hysteresis_ua"
else
  echo "ramp: the flag did not both set and clear on the ramp"
end
wrdata ramp.txt vdiff high v(iph_ua) v(vdd)
.endc
.end
