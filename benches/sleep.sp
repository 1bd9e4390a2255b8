Receiver supply current in power-down
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc 0
Cpd in pdbias 0.3p
Vpd pd_drive 0 {vdd}
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

.control
tran 10n 4u 0 20n
meas tran idd_mean avg i(vsupply) from=2u to=4u
let idd_ua = -idd_mean*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
