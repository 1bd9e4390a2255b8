Acquisition from power-down with strong light present
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE WITH ITS JUNCTION, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc {iph_ua*1u}
Dpd in pdbias photodiode
.model photodiode d(is=1p n=1.2)
Cpd in pdbias 0.3p
* The operating point is the power-down state under the light, and pd is released at 0.2 us
Vpd pd_drive 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_drive pd 1k
Xdut in pd outp outn pdbias rssi vdd 0 receiver
Rrssi rssi 0 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* The record runs 12 us past the release, so that a receiver settled at 10 us still has the post's
* 2 us final window behind it.
.control
save outp outn vdd pd in pdbias xdut.tia_in xdut.high vsupply#branch
tran 2n 12.2u 0 2n
let vdiff = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let idd = -i(vsupply)
let reverse = v(pdbias)-v(in)
meas tran tia_in_max max v(xdut.tia_in)
meas tran reverse_min min reverse
echo "tia_in_max_v = $&tia_in_max"
echo "pd_reverse_min_v = $&reverse_min"
wrdata acquisition.txt vdiff vcm idd v(pd) v(vdd)
.endc
.end
