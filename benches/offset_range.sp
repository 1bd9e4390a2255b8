Offset loop across its photocurrent range
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc {iph_ua*1u} ac 1
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

.control
op
let idd_ma = -i(vsupply)*1e3
echo "idd_ma = $&idd_ma"
let tia_in_v = v(xdut.tia_in)
echo "tia_in_v = $&tia_in_v"
if idd_ma > 5
  let range_vos_mv = (v(outp)-v(outn))*1e3
  echo "range_vos_mv = $&range_vos_mv"
else
  echo "offset_range: supply current $&idd_ma mA, the receiver did not start"
end

ac dec 40 1k 1G
let zt = mag(v(outp)-v(outn))
meas ac zt_mid find zt at=50e6
let edge = zt_mid/sqrt(2)
meas ac f_low when zt=edge rise=1 to=50e6
let range_f_low_khz = f_low/1e3
echo "range_f_low_khz = $&range_f_low_khz"
.endc
.end
