* Photodiode supply with a copy of its current on rssi
.subckt pd_supply pdbias pdbias_fb rssi ib_pds en en_b vdd vss

* BIAS
xmn_unit ib_pds ib_pds vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA from the bias, gm/ID 10 point at L 1
xmn_pbias pbias ib_pds vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xmp_pbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA/um, gm/ID 7 point at L 1
Cw_ib_pds ib_pds vss 10f
Cw_pbias pbias vss 10f

* REFERENCE
* The loop holds pdbias 0.07 to 0.17 V above ref (tt, 500 to 2 uA). The capacitor keeps supply ripple off the amplifier input above 3 MHz.
xr_ref vdd ref vss sky130_fd_pr__res_high_po w=0.69 l=55 mult=1 m=1 $ 26 kohm, 0.28 V at 10 uA
xmn_ref_sink ref ib_pds vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xc_ref ref vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1 $ 2 pF
Cw_ref ref vss 5f

* LEVEL SHIFT
* pdbias, ref and the copy drain sit within 0.3 V of vdd, so each is dropped one NMOS VGS for the PMOS pairs.
xmn_shift_pd vdd pdbias_fb shift_pd vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA, gm/ID 12 point at L 1
xmn_shift_ref vdd ref shift_ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmn_shift_pd
xmn_shift_copy vdd copy shift_copy vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmn_shift_pd
xmn_shift_pd_sink shift_pd ib_pds vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xmn_shift_ref_sink shift_ref ib_pds vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xmn_shift_copy_sink shift_copy ib_pds vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA

* ERROR AMPLIFIER
xmp_tail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 uA
xmp_sense sink_gate shift_pd tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 25 uA, gm/ID 14 point at L 0.35
xmp_set set_load shift_ref tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmp_sense
xmn_sense_load sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 25 uA, gm/ID 12 point at L 0.5
xmn_set_load set_load set_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as xmn_sense_load
xmn_sink gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 x xmn_sense_load, 0 to 250 uA into the gate load
Cw_tail tail vss 5f
Cw_sink_gate sink_gate vss 5f

* GATE LOAD
* A resistor sets the gain at low light and a 1:20 diode copy of the pass device takes over at high light.
* The load thus falls as the pass device's gm rises, which keeps the gate pole clear of crossover at every current.
xr_gate vdd gate vss sky130_fd_pr__res_high_po w=0.69 l=43 mult=1 m=1 $ 21 kohm
xmp_gate_diode gate gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=1 mult=4 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 4 of the pass device's 80 fingers
Cw_gate gate vss 40f

* PASS DEVICE AND COPY
* Equal devices on one gate, 240 um2 each, for about 0.8 % sigma of the copy at 10 uA.
xmp_pass pdbias gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=1 mult=80 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.6 uA/um at 500 uA, VDSAT under 0.15 V
xmp_copy copy gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=1 mult=80 m=80 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as xmp_pass
xc_filter pdbias vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 mult=22 m=22 $ 101 pF
Cw_pdbias pdbias vss 50f
Cw_copy copy vss 20f

* COPY CASCODE
* A slow amplifier holds the copy drain at pdbias, so both devices see the same VDS.
xmp_copy_tail copy_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xmp_copy_ref copy_mirror shift_pd copy_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xmp_copy_sense cascode_gate shift_copy copy_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 uA
xmn_copy_mirror copy_mirror copy_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
xmn_copy_out cascode_gate copy_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as xmn_copy_mirror
xc_copy_comp cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1 $ 2 pF, dominant pole of the cascode loop
xmp_cascode rssi cascode_gate copy vdd sky130_fd_pr__pfet_01v8 w=10 l=0.3 nf=1 mult=20 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2.5 uA/um at 500 uA
Cw_cascode_gate cascode_gate vss 10f

* POWER-DOWN
* pdbias goes to vdd so the photodiode stays reverse-biased, and every bias gate goes to its off rail.
* The hold carries the photocurrent in power-down and lets go only once pbias is up, so the
* regulator takes over with its bias running. Released with en, pdbias fell by the light's charge
* on the filter capacitor (10 mV/ns at 1 mA) and forward-biased the photodiode.
xmn_hold_on hold_g en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 60 um of hold gate down in a few ns
xmp_hold_en hold_s en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the pull-up in power-down
xmp_hold_bias hold_g pbias hold_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts once pbias is a VT below vdd; L 0.25 for leakage
xmp_hold pdbias hold_g vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 mult=6 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 mA at 0.08 V at ss_cold; hvt for 5 pA/um off at ff_hot
xmp_gate_off gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The cascode gate goes to vss, not vdd: from vdd the lvt pair of the cascode amplifier would leak 0.5 uA at ff, 85 C.
xmn_cascode_off cascode_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp_pbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn_unit_off ib_pds en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_sink_off sink_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn_mirror_off copy_mirror en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pd_supply
