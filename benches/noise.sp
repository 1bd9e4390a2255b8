Receiver input-referred noise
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
ac lin 1 50e6 50e6
let zt_mid = mag(v(outp)-v(outn))
set zt_ohm = $&zt_mid

* Output noise integrated from 10 kHz to 1 GHz, referred through the 50 MHz transimpedance;
* the last argument keeps each source's share for tools/noise_split.py
noise v(outp,outn) Ipd dec 20 10k 1G 1
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
setplot noise2
let in_rms_na = onoise_total/$zt_ohm*1e9
echo "in_rms_na = $&in_rms_na"
let zt_ref = $zt_ohm
print all > noise_sources.txt
.endc
.end
