Receiver transimpedance, peaking and bandwidth in the high mode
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

* RANGE FLAG
* The flag is a latch, and with the loop around it the operating point can also settle with the
* flag between the rails. 1 kohm holds q at the mode expected at each current, as in the range
* bench. The figures stand only if the hold carries under 10 nA, so the operating point is the
* receiver's own, and the flag sits at the expected rail.
Vhold hold 0 {vdd}
Rhold hold xdut.xloop.q 1k

.control
save outp outn vdd in pdbias xdut.high i(vhold)
* HIGH MODE AT THE BENCH'S CURRENT
op
let hold_na = abs(i(vhold))*1e9
let ok_high = (hold_na lt 10) and (v(xdut.high) gt 0.9*v(vdd)) and (v(pdbias) gt v(in))
set ok_high = "$&ok_high"
set hold_high_na = "$&hold_na"
ac dec 40 1k 10G
let zt = mag(v(outp)-v(outn))
meas ac zt_mid find zt at=50e6
meas ac zt_peak max zt from=50e6 to=10e9
let edge = zt_mid/sqrt(2)
meas ac f_high when zt=edge fall=1 from=50e6
let zt_dbohm = 20*log10(zt_mid)
let peaking_db = 20*log10(zt_peak/zt_mid)
let bw_mhz = f_high/1e6
set zt_dbohm = "$&zt_dbohm"
set peaking_db = "$&peaking_db"
set bw_mhz = "$&bw_mhz"
wrdata zt_high_curve.txt zt

* LOW MODE AT 10 UA, THE REFERENCE OF THE STEP
alter ipd dc = 10u
alter vhold dc = 0
op
let hold_na = abs(i(vhold))*1e9
let ok_low = (hold_na lt 10) and (v(xdut.high) lt 0.1*v(vdd))
set ok_low = "$&ok_low"
set hold_low_na = "$&hold_na"
ac dec 40 1k 10G
let zt = mag(v(outp)-v(outn))
meas ac zt_low find zt at=50e6
let zt_low_dbohm = 20*log10(zt_low)
let step_db = zt_low_dbohm - $zt_dbohm
wrdata zt_low_curve.txt zt

if $ok_high = 0
  echo "ac_high: the operating point is not the high mode's (hold $hold_high_na nA, flag at vdd, photodiode reverse-biased)"
else
if $ok_low = 0
  echo "ac_high: at 10 uA the flag is not held clear by the receiver itself (hold $hold_low_na nA)"
else
  echo "zt_dbohm = $zt_dbohm"
  echo "zt_low_dbohm = $&zt_low_dbohm"
  echo "step_db = $&step_db"
  echo "peaking_db = $peaking_db"
  echo "bw_mhz = $bw_mhz"
end
end
.endc
.end
