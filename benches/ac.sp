Receiver transimpedance and bandwidth
.include $ROOT/blocks/receiver.spice

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc 10u ac 1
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

ac dec 40 1k 10G
let zt = mag(v(outp)-v(outn))
meas ac zt_mid find zt at=50e6
let zt_dbohm = 20*log10(zt_mid)
let edge = zt_mid/sqrt(2)
meas ac f_high when zt=edge fall=1 from=50e6
meas ac f_low when zt=edge rise=1 to=50e6
let bw_mhz = f_high/1e6
let f_low_khz = f_low/1e3
echo "zt_dbohm = $&zt_dbohm"
echo "bw_mhz = $&bw_mhz"
echo "f_low_khz = $&f_low_khz"
wrdata zt_curve.txt zt
.endc
.end
