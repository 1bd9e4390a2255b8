Driver gain, input admittance and noise
* Both inputs sit at the pair's output level from the pair deck (tia_out_dc, dark).
* Only the gain-node side is driven; the replica side holds its level, as in the receiver.

* SUPPLY, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Vpd pd_drive 0 0
Rpd pd_drive pd 1k
Rload outp outn 100
Cloadp outp 0 50f
Cloadn outn 0 50f

* DRIVER WITH ITS BIAS
Vdrive tia_out 0 dc {tia_out_dc} ac 1
Vhold rep_out 0 dc {tia_out_dc}
Xdriver tia_out rep_out outp outn ib_drv en en_b vdd 0 driver
Xbias pd en en_b ib_drv ib_loop ib_pds vdd 0 bias
Vloop_bias ib_loop 0 dc 0.5
Vpds_bias ib_pds 0 dc 0.5

.control
op
let outp_dc = v(outp)
let outn_dc = v(outn)
print outp_dc outn_dc > driver_op.txt

ac dec 20 1meg 20G
let gain = v(outp) - v(outn)
let yin = -vdrive#branch
let pre = v(xdriver.pre_main) - v(xdriver.pre_rep)
wrdata driver_ac.txt gain yin pre

* Input-referred noise voltage of the driver and its bias
noise v(outp,outn) vdrive dec 20 10k 1G
setplot previous
wrdata driver_noise.txt inoise_spectrum
.endc
.end
