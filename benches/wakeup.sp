Receiver wake-up from power-down
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc 10u
Cpd in pdbias 0.3p
* pd released at 1 us
Vpd pd_drive 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

.control
tran 2n 21u 0 5n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let idd = -i(vsupply)
wrdata wakeup.txt vdiff vcm idd v(pd) v(vdd)
.endc
.end
