Loop gains of the TIA loops and the offset loop by Tian's method
* The receiver is wired here from its leaf blocks, as in blocks/receiver.spice, with a
* probe pair in each loop: Vprobe in series (positive end at the probe node) and
* Iprobe pushing current into the probe node.

* SUPPLY, PHOTODIODE, POWER-DOWN, LOAD
Vsupply vdd 0 {vdd}
Ipd pdbias in dc 10u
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

* Six runs: for each loop, voltage injection then current injection
alter vp_tia acmag=1
ac dec 40 1k 20G
alter vp_tia acmag=0
alter ip_tia acmag=1
ac dec 40 1k 20G
alter ip_tia acmag=0
alter vp_rep acmag=1
ac dec 40 1k 20G
alter vp_rep acmag=0
alter ip_rep acmag=1
ac dec 40 1k 20G
alter ip_rep acmag=0
alter vp_loop acmag=1
ac dec 40 1k 20G
alter vp_loop acmag=0
alter ip_loop acmag=1
ac dec 40 1k 20G

* MAIN TIA
let v1 = ac1.v(tia_fb)
let i1 = ac1.vp_tia#branch
let v2 = ac2.v(tia_fb)
let i2 = ac2.vp_tia#branch
wrdata tia.txt v1 i1 v2 i2

* REPLICA TIA
let v1 = ac3.v(rep_fb)
let i1 = ac3.vp_rep#branch
let v2 = ac4.v(rep_fb)
let i2 = ac4.vp_rep#branch
wrdata replica.txt v1 i1 v2 i2

* OFFSET LOOP
let v1 = ac5.v(loop_sink)
let i1 = ac5.vp_loop#branch
let v2 = ac6.v(loop_sink)
let i2 = ac6.vp_loop#branch
wrdata offset.txt v1 i1 v2 i2

* PHOTODIODE SUPPLY LOOP
* Its pole at pdbias moves with the photocurrent, so the loop is probed at five currents.
alter ip_loop acmag=0
foreach microamps 2 10 100 500 1000
  let photocurrent = $microamps * 1e-6
  alter ipd dc=$&photocurrent
  op
  alter vp_pds acmag=1
  ac dec 40 100 10G
  set voltage_plot = $curplot
  alter vp_pds acmag=0
  alter ip_pds acmag=1
  ac dec 40 100 10G
  alter ip_pds acmag=0
  let v1 = {$voltage_plot}.v(pdbias_fb)
  let i1 = {$voltage_plot}.vp_pds#branch
  let v2 = v(pdbias_fb)
  let i2 = vp_pds#branch
  wrdata pds_{$microamps}ua.txt v1 i1 v2 i2
end

.endc
.end
