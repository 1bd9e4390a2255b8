Offset loop in place in the high mode: its transconductance, port admittances and port noise
* As loop.sp, at iph_ua of light with the range flag set. The flag is a latch, so 1 kohm from vdd
* holds q high for the operating point, and the bench refuses the record unless the hold carries
* under 10 nA there (the operating point is then the receiver's own) and high is above 90 % of vdd.

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc {iph_ua*1u} ac 0
Cpd in pdbias 0.3p
Irep 0 rep_in dc 0 ac 0
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* RECEIVER WITH SENSED LOOP PORTS
Xline in tia_in 0 line
Xtia tia_in tia_in rep_in rep_in tia_out rep_out high pdbias en en_b vdd 0 tia_pair
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd 0 driver
Xloop outp outn sink_port ped_port high ib_loop en en_b vdd 0 offset_loop
Xsupply pdbias pdbias rssi ib_pds en en_b vdd 0 pd_supply
Xbias pd en en_b ib_drv ib_loop ib_pds vdd 0 bias
Rrssi rssi 0 1k
Vsink tia_in sink_port dc 0
Vped rep_in ped_port dc 0

* LATCH HOLD
Vhold hold 0 {vdd}
Rhold hold xloop.q 1k

* Port currents as voltages, for .noise
Hsink sink_sense 0 Vsink 1
Hped ped_sense 0 Vped 1

.control
op
let sink_ua = i(vsink)*1e6
let ped_ua = i(vped)*1e6
let hold_na = abs(i(vhold))*1e9
let high_v = v(high)
let vdd_v = v(vdd)
let vos_mv = (v(outp) - v(outn))*1e3
print sink_ua ped_ua hold_na high_v vdd_v vos_mv > loop_high_op.txt

alter ipd acmag=1
ac dec 20 100 20G
alter ipd acmag=0
alter irep acmag=1
ac dec 20 100 20G
alter irep acmag=0

let k = ac1.vsink#branch/(ac1.v(outp) - ac1.v(outn))
let y_sink = ac1.vsink#branch/ac1.v(tia_in)
let y_ped = ac2.vped#branch/ac2.v(rep_in)
wrdata loop_high_ac.txt k y_sink y_ped

noise v(sink_sense) ipd dec 20 10k 1G
setplot previous
wrdata loop_high_sink_noise.txt onoise_spectrum
noise v(ped_sense) ipd dec 20 10k 1G
setplot previous
wrdata loop_high_ped_noise.txt onoise_spectrum
.endc
.end
