Loop gains of the TIA loops in the high mode by Tian's method
* The receiver is wired here from its leaf blocks, as in blocks/receiver.spice, with a
* probe pair in each loop: Vprobe in series (positive end at the probe node) and
* Iprobe pushing current into the probe node.

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc 500u
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* RECEIVER WITH THE LOOPS OPENED FOR PROBES
Xline in tia_in 0 line
Xtia tia_in tia_fb rep_in rep_fb tia_out rep_out high pdbias en en_b vdd 0 tia_pair
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd 0 driver
Xloop outp outn loop_sink rep_in high ib_loop en en_b vdd 0 offset_loop
Xsupply pdbias pdbias_fb rssi ib_pds en en_b vdd 0 pd_supply
Xbias pd en en_b ib_drv ib_loop ib_pds vdd 0 bias
Rrssi rssi 0 1k

* RANGE FLAG
* At 500 uA the fine sink cannot hold the light, so the settled state has the range flag set
* and the gain step closed. The latch and its loop also allow an operating point with the flag
* between the rails, which gmin stepping can land on. 1 kohm therefore holds q at vdd, as in the
* range bench, and the records are written only if the hold carries under 10 nA (the operating
* point is then the receiver's own), the flag sits at vdd, pdbias is regulated and the photodiode
* is reverse-biased.
Vhold hold 0 {vdd}
Rhold hold xloop.q 1k

* PROBES
Vp_tia tia_fb tia_in dc 0 ac 0
Ip_tia 0 tia_fb dc 0 ac 0
Vp_rep rep_fb rep_in dc 0 ac 0
Ip_rep 0 rep_fb dc 0 ac 0
Vp_loop loop_sink tia_in dc 0 ac 0
Ip_loop 0 loop_sink dc 0 ac 0
Vp_pds pdbias_fb pdbias dc 0 ac 0
Ip_pds 0 pdbias_fb dc 0 ac 0

.control
op
let high_v = v(high)
let hold_na = abs(i(vhold))*1e9
echo "high_v = $&high_v"
echo "hold_na = $&hold_na"
* pdbias sits 0.07 to 0.17 V above a reference about 0.28 V below vdd
let pdbias_ok = (v(pdbias) gt v(vdd) - 0.45) and (v(pdbias) lt v(vdd) + 1m)
let reverse_ok = v(pdbias) gt v(in)
if high_v > 0.9*v(vdd) and hold_na < 10 and pdbias_ok and reverse_ok
  alter vp_tia acmag=1
  ac dec 40 1k 20G
  set voltage_plot = $curplot
  alter vp_tia acmag=0
  alter ip_tia acmag=1
  ac dec 40 1k 20G
  alter ip_tia acmag=0
  let v1 = {$voltage_plot}.v(tia_fb)
  let i1 = {$voltage_plot}.vp_tia#branch
  let v2 = v(tia_fb)
  let i2 = vp_tia#branch
  wrdata tia_high.txt v1 i1 v2 i2
  alter vp_rep acmag=1
  ac dec 40 1k 20G
  set voltage_plot = $curplot
  alter vp_rep acmag=0
  alter ip_rep acmag=1
  ac dec 40 1k 20G
  alter ip_rep acmag=0
  let v1 = {$voltage_plot}.v(rep_fb)
  let i1 = {$voltage_plot}.vp_rep#branch
  let v2 = v(rep_fb)
  let i2 = vp_rep#branch
  wrdata replica_high.txt v1 i1 v2 i2
else
  echo "stability_high: the operating point is not the high mode's (flag held at vdd by the receiver itself, pdbias regulated, photodiode reverse-biased), so no record is written"
end
.endc
.end
