Output offset at the ends of the correction range, with mismatch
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

.control
op
let idd_ma = -i(vsupply)*1e3
echo "idd_ma = $&idd_ma"

* A receiver whose bias never started draws almost nothing, so it gives no offset figure
if idd_ma > 5
  let ends_vos_mv = (v(outp)-v(outn))*1e3
  echo "ends_vos_mv = $&ends_vos_mv"
else
  echo "offset_ends: supply current $&idd_ma mA, the receiver did not start"
end
.endc
.end
