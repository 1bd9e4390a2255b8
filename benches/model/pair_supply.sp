Currents that vdd and pdbias drive into the TIA pair's nodes, both loops opened at AC
* Biased as in pair.sp. Gates, feedback pins and gain nodes all sit at AC ground, so each
* source's branch current is the short-circuit current that the pair drives out of that pin.

* SUPPLY AND ENABLE
Vsupply vdd 0 dc {vdd} ac 0
Ven en 0 {vdd}
Ven_b en_b 0 0
Vhigh high 0 0
Vpdbias pdbias 0 dc {vdd-0.2} ac 0

* MAIN COPY
Vin tia_in in_dc dc 0
Cin_dc in_dc 0 1
Lopen fb_dc in_dc 100
Vfb tia_fb fb_dc dc 0
Cfb_dc fb_dc 0 1
Vout tia_out out_dc dc 0
Cout_dc out_dc 0 1

* REPLICA COPY
Vrin rep_in rin_dc dc 0
Crin_dc rin_dc 0 1
Lropen rfb_dc rin_dc 100
Vrfb rep_fb rfb_dc dc 0
Crfb_dc rfb_dc 0 1
Vrout rep_out rout_dc dc 0
Crout_dc rout_dc 0 1

Xtia tia_in tia_fb rep_in rep_fb tia_out rep_out high pdbias en en_b vdd 0 tia_pair

.control
op

* vdd driven, then pdbias
alter vsupply acmag=1
ac dec 40 100k 1G
alter vsupply acmag=0
alter vpdbias acmag=1
ac dec 40 100k 1G
alter vpdbias acmag=0

* A feedback pin is its gate in the receiver, so their currents add
let vdd_in = ac1.vin#branch + ac1.vfb#branch
let vdd_out = ac1.vout#branch
let vdd_rep_in = ac1.vrin#branch + ac1.vrfb#branch
let vdd_rep_out = ac1.vrout#branch
let pdbias_in = ac2.vin#branch + ac2.vfb#branch
let pdbias_out = ac2.vout#branch
let pdbias_rep_in = ac2.vrin#branch + ac2.vrfb#branch
let pdbias_rep_out = ac2.vrout#branch
wrdata pair_supply.txt vdd_in vdd_out vdd_rep_in vdd_rep_out pdbias_in pdbias_out pdbias_rep_in pdbias_rep_out
.endc
.end
