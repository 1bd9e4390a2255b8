Receiver supply rejection with the photodiode on pdbias
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 dc {vdd} ac 1
Ipd pdbias in dc 10u
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

.control
save v(outp) v(outn) v(vdd)
op
ac dec 40 100k 1G
let rejection_db = -20*log10(mag(v(outp)-v(outn))/mag(v(vdd)))
wrdata psrr_curve.txt rejection_db
let at_1mhz = 1e30
let at_10mhz = 1e30
let at_100mhz = 1e30
let at_400mhz = 1e30
meas ac at_1mhz find rejection_db at=1e6
meas ac at_10mhz find rejection_db at=10e6
meas ac at_100mhz find rejection_db at=100e6
meas ac at_400mhz find rejection_db at=400e6
if at_1mhz < 1e29
  let psrr_1mhz_db = at_1mhz
  echo "psrr_1mhz_db = $&psrr_1mhz_db"
end
if at_10mhz < 1e29
  let psrr_10mhz_db = at_10mhz
  echo "psrr_10mhz_db = $&psrr_10mhz_db"
end
if at_100mhz < 1e29
  let psrr_100mhz_db = at_100mhz
  echo "psrr_100mhz_db = $&psrr_100mhz_db"
end
if at_400mhz < 1e29
  let psrr_400mhz_db = at_400mhz
  echo "psrr_400mhz_db = $&psrr_400mhz_db"
end
.endc
.end
