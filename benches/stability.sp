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

* RANGE FLAG HOLD
* Above the flag's set level the operating point can leave the flag between the rails (0.86 V at
* 100 uA at tt, 1.48 V at 500 uA at ss_hot, this bench on the tree of 1493d87, extracted pair).
* 1 kohm holds q in the mode expected at each current, as in the range bench, and a record is
* written only if the hold carries under 10 nA, so the held state is a solution of the receiver
* itself. A missing record fails the post step.
Vhold hold 0 dc 0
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
* RAIL OF THE HIGH MODE
op
let supply = v(vdd)
set supply = "$&supply"

* The TIA and offset loops are probed at 10 uA. The photodiode supply's pole at pdbias moves with
* the photocurrent, so that loop is probed at five currents.
foreach microamps 2 10 100 500 1000
  let photocurrent = $microamps * 1e-6
  alter ipd dc=$&photocurrent
  if $microamps > 60
    alter vhold dc=$supply
    set mode = 1
  else
    alter vhold dc=0
    set mode = 0
  end

  * STATE AT THE OPERATING POINT
  op
  let hold_na = abs(i(vhold))*1e9
  let high_v = v(high)
  let pdbias_v = v(pdbias)
  let in_v = v(in)
  let vdd_v = v(vdd)
  if $mode = 1
    let flag_ok = high_v gt 0.9*vdd_v
  else
    let flag_ok = high_v lt 0.1*vdd_v
  end
  * pdbias sits 0.07 to 0.17 V above a reference about 0.28 V below vdd, and never above vdd.
  * Below vdd - 0.45 V the loop has lost regulation.
  let pdbias_ok = (pdbias_v gt vdd_v - 0.45) and (pdbias_v lt vdd_v + 1m)
  set state = 0
  if hold_na ge 10
    echo "stability: at $microamps uA the range flag's hold carries $&hold_na nA, so no record is written"
  else
  if flag_ok = 0
    echo "stability: at $microamps uA the range flag sits at $&high_v V, not at the rail of mode $mode, so no record is written"
  else
  if pdbias_ok = 0
    echo "stability: at $microamps uA pdbias sits at $&pdbias_v V, outside vdd - 0.45 V to vdd, so no record is written"
  else
  if pdbias_v le in_v
    echo "stability: at $microamps uA the photodiode is forward-biased (pdbias $&pdbias_v V, in $&in_v V), so no record is written"
  else
    set state = 1
  end
  end
  end
  end

  if $state = 1
    if $microamps = 10
      * Six runs: for each loop, voltage injection then current injection
      alter vp_tia acmag=1
      ac dec 40 1k 20G
      set tia_voltage = $curplot
      alter vp_tia acmag=0
      alter ip_tia acmag=1
      ac dec 40 1k 20G
      set tia_current = $curplot
      alter ip_tia acmag=0
      alter vp_rep acmag=1
      ac dec 40 1k 20G
      set rep_voltage = $curplot
      alter vp_rep acmag=0
      alter ip_rep acmag=1
      ac dec 40 1k 20G
      set rep_current = $curplot
      alter ip_rep acmag=0
      alter vp_loop acmag=1
      ac dec 40 1k 20G
      set loop_voltage = $curplot
      alter vp_loop acmag=0
      alter ip_loop acmag=1
      ac dec 40 1k 20G
      set loop_current = $curplot
      alter ip_loop acmag=0

      * MAIN TIA
      let v1 = {$tia_voltage}.v(tia_fb)
      let i1 = {$tia_voltage}.vp_tia#branch
      let v2 = {$tia_current}.v(tia_fb)
      let i2 = {$tia_current}.vp_tia#branch
      wrdata tia.txt v1 i1 v2 i2

      * REPLICA TIA
      let v1 = {$rep_voltage}.v(rep_fb)
      let i1 = {$rep_voltage}.vp_rep#branch
      let v2 = {$rep_current}.v(rep_fb)
      let i2 = {$rep_current}.vp_rep#branch
      wrdata replica.txt v1 i1 v2 i2

      * OFFSET LOOP
      let v1 = {$loop_voltage}.v(loop_sink)
      let i1 = {$loop_voltage}.vp_loop#branch
      let v2 = {$loop_current}.v(loop_sink)
      let i2 = {$loop_current}.vp_loop#branch
      wrdata offset.txt v1 i1 v2 i2
    end

    * PHOTODIODE SUPPLY LOOP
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
end

.endc
.end
