Recovery from a burst of 500 uA and the range flag's mode changes
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
* 10 uA, 500 uA from 6 to 11 us, then 10 uA again
Ipd pdbias in pwl(0 10u 6u 10u 6.0001u 500u 11u 500u 11.0001u 10u)
Cpd in pdbias 0.3p
* pd released at 0.2 us, so the flag starts from its power-down state
Vpd pd_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* Gear integration: with the trapezoidal rule the latch's nodes rang from one time step to the
* next after a set, and the solver could land on the latch's other state when set_l switched
.option method=gear

.control
save outp outn vdd xdut.high
tran 2n 18u 0 5n
let vdiff = v(outp)-v(outn)
let high = v(xdut.high)
wrdata burst.txt vdiff high v(vdd)
.endc
.end
