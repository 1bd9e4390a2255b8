Currents that vdd drives into tia_in and rep_in through the bias block and the offset loop
* The receiver is wired from its leaf blocks as in loop.sp. The bias block and the offset loop
* have their own vdd, which alone carries the AC. The loop's sense inputs and both of its ports
* sit on 1 F behind 100 H, so the loop is closed at DC and open at AC, and each port's branch
* current is the short-circuit current that the supply drives into that node of the receiver.

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Vsupply_loop vdd_loop 0 dc {vdd} ac 1
Ipd pdbias in dc 10u
Cpd in pdbias 0.3p
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* RECEIVER, BIAS AND OFFSET LOOP ON vdd_loop
Xline in tia_in 0 line
Xtia tia_in tia_in rep_in rep_in tia_out rep_out high pdbias en en_b vdd 0 tia_pair
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd 0 driver
Xloop sense_p sense_n sink_port ped_port high ib_loop en en_b vdd_loop 0 offset_loop
Xsupply pdbias pdbias rssi ib_pds en en_b vdd 0 pd_supply
Xbias pd en en_b ib_drv ib_loop ib_pds vdd_loop 0 bias
Rrssi rssi 0 1k

* LOOP OPENED AT AC
Lsense_p outp sense_p 100
Csense_p sense_p 0 1
Lsense_n outn sense_n 100
Csense_n sense_n 0 1
Vsink sink_port sink_hold dc 0
Lsink sink_hold tia_in 100
Csink sink_hold 0 1
Vped ped_port ped_hold dc 0
Lped ped_hold rep_in 100
Cped ped_hold 0 1

.control
save vsink#branch vped#branch
op
ac dec 40 100k 1G
let loop_in = vsink#branch
let loop_rep_in = vped#branch
wrdata loop_supply.txt loop_in loop_rep_in
.endc
.end
