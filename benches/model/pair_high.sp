Two-port of the TIA pair in the high mode, gain step closed in both copies
* Each loop stays closed at DC through Lopen, so the pair biases itself as in the receiver.
* The far end of Rf (tia_fb) and the input side of Lopen sit at AC ground on 1 F.
* Vin drives the gate, Vout shorts or drives the gain node, Vfb senses the current in Rf and Cf.

* SUPPLY AND ENABLE
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Ven_b en_b 0 0
Vhigh high 0 {vdd}
Vpdbias pdbias 0 {vdd-0.2}

* MAIN COPY
Vin tia_in in_dc dc 0 ac 0
Cin_dc in_dc 0 1
Lopen fb_dc in_dc 100
Vfb tia_fb fb_dc dc 0
Cfb_dc fb_dc 0 1
Vout tia_out out_dc dc 0 ac 0
Cout_dc out_dc 0 1

* REPLICA COPY
Vrin rep_in rin_dc dc 0 ac 0
Crin_dc rin_dc 0 1
Lropen rfb_dc rin_dc 100
Vrfb rep_fb rfb_dc dc 0
Crfb_dc rfb_dc 0 1
Vrout rep_out rout_dc dc 0
Crout_dc rout_dc 0 1

Xtia tia_in tia_fb rep_in rep_fb tia_out rep_out high pdbias en en_b vdd 0 tia_pair

* Short-circuit output current as a voltage, for .noise
Hamp amp_sense 0 Vout 1

.control
op
let tia_in_dc = v(tia_in)
let tia_out_dc = v(tia_out)
let rep_out_dc = v(rep_out)
print tia_in_dc tia_out_dc rep_out_dc > pair_high_op.txt

* Gate driven, gain node shorted
alter vin acmag=1
ac dec 20 1meg 20G
alter vin acmag=0

* Gain node driven, gate shorted
alter vout acmag=1
ac dec 20 1meg 20G
alter vout acmag=0

* Replica gate driven
alter vrin acmag=1
ac dec 20 1meg 20G
alter vrin acmag=0

* Feedback pins driven, gates and gain nodes shorted. The closed switch joins Rstep to the
* feedback pin, so yf holds Rf in parallel with Rstep and the switch, and what hangs from
* the pin beyond that adds to the input capacitance.
alter vfb acmag=1
alter vrfb acmag=1
ac dec 20 1meg 20G
alter vfb acmag=0
alter vrfb acmag=0

* Currents into the pair: a source's branch current flows out of the pair at its positive end
let y11 = -ac1.vin#branch
let y21 = -ac1.vout#branch
let y12 = -ac2.vin#branch
let y22 = -ac2.vout#branch
let yf = ac2.vfb#branch
let y11_rep = -ac3.vrin#branch
let y_fb = -ac4.vfb#branch
let y_fb_rep = -ac4.vrfb#branch
let yf_rep = ac4.vrout#branch
wrdata pair_high_y.txt y11 y21 y12 y22 yf y11_rep y_fb y_fb_rep yf_rep

* Short-circuit noise current of the gain node, gate shorted
noise v(amp_sense) vin dec 20 1meg 1G
setplot previous
wrdata pair_high_noise.txt onoise_spectrum
.endc
.end
