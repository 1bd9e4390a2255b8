Loop gain of the photodiode supply by Tian's method
* The receiver is wired here from its leaf blocks, as in blocks/receiver.spice, with the
* probe pair between pdbias and the supply's amplifier input: Vprobe in series (positive
* end at the probe node) and Iprobe pushing current into the probe node.

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc {iph_ua*1u}
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* RECEIVER WITH THE SUPPLY LOOP OPENED FOR THE PROBE
Xline in tia_in 0 line
Xtia tia_in tia_in rep_in rep_in tia_out rep_out high pdbias en en_b vdd 0 tia_pair
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd 0 driver
Xloop outp outn tia_in rep_in high ib_loop en en_b vdd 0 offset_loop
Xsupply pdbias pdbias_fb rssi ib_pds en en_b vdd 0 pd_supply
Xbias pd en en_b ib_drv ib_loop ib_pds vdd 0 bias
Rrssi rssi 0 1k

* PROBE
Vp_pds pdbias_fb pdbias dc 0 ac 0
Ip_pds 0 pdbias_fb dc 0 ac 0

.control
save v(pdbias_fb) vp_pds#branch
op

* Voltage injection, then current injection
alter vp_pds acmag=1
ac dec 40 100 10G
alter vp_pds acmag=0
alter ip_pds acmag=1
ac dec 40 100 10G

let v1 = ac1.v(pdbias_fb)
let i1 = ac1.vp_pds#branch
let v2 = ac2.v(pdbias_fb)
let i2 = ac2.vp_pds#branch
wrdata pds.txt v1 i1 v2 i2
.endc
.end
