Receiver supply power with data
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
* 1010 data at 1.25 Gb/s, 20 uA peak-to-peak about 10 uA, 100 ps edges
Ipd pdbias in pulse(0 20u 0.4n 100p 100p 700p 1.6n)
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

.control
tran 10p 120n 0 20p
let supply_mw = -i(vsupply)*v(vdd)*1e3
meas tran p_mean avg supply_mw from=40n to=120n
let p_mw = p_mean
echo "p_mw = $&p_mw"
.endc
.end
