.subckt offset_loop outp outn tia_in rep_in high ib_loop en en_b vdd vss

* BIAS
XMB0 ib_loop ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA per copy, gm/ID 10 point at L=1 (4.83 uA/um) scaled to L=4
XMT tail ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
XMB1 vbp ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into XMPB
XMB2 vcp ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA into XMPC
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMP1 and XMP2, 0.31 uA/um for every mirror below
XMPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 5 point at L=1, VSG about 0.35 V above XMC1
Cw_ib_loop ib_loop vss 10f

* START-UP BOOST
* After release XMB1 alone would take about 1.5 us to pull vbp down through the gates of every L = 6
* mirror. A copy of the mirrors against half their current says when vbp is near its level. Until then
* a strong pull-down works on vbp and the fine integrator is held at the pin level. Both stop by
* themselves, and the detector's 2.5 uA is the only current left afterwards.
XMPRD ready vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMPB, 5 uA
XMNRD ready ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one XMB0 finger, so ready rises at half the mirrors' current
XMPBS1 boost_p en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPBS2 boost ready boost_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMNBS1 boost ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNBS2 boost en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMBST vbp boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 100 uA, vbp's 12 pF in about 0.15 us
* The fine amplifier needs about 0.3 us more to charge its folding nodes, so the pin holds on until a
* vbp-mirrored 2.5 uA has charged 1 pF past the inverter's threshold.
XMPWM warm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA, off once warm reaches vdd
XCWM warm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF, about 0.35 us at tt
XMNWM warm boost vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNPR precharge warm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPPR precharge warm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage

* THRESHOLD REFERENCE
* The photocurrent is absolute while ib_loop spans more than a factor of two over the corners, so
* thresholds made from ib_loop alone move with it in light. Each threshold is therefore split: an ib_loop
* part that cancels the pedestals, and a part from a VGS over a poly resistor, which moves by about a
* fifth over the same corners, for the light itself.
XMRP vref_d vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
XMRA vref_d vref_r vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ its VGS, about 0.73 V, sets the current
XMRF vbv vref_d vref_r vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, L 1 so that its VGS leaves headroom under vbv at ss_cold
XRR vref_r vss vss sky130_fd_pr__res_high_po w=0.35 l=106 $ 100 kohm, 6.9 uA at tt
XCR vref_d vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, dominant pole of the follower loop
* lvt, because a plain PMOS diode leaves the follower no headroom at ss_cold and 1.71 V. Every copy of
* it drives a node that power-down pulls to vdd, so none of them leaks.
XMRV vbv vbv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 6.9 uA

* FINE ERROR AMPLIFIER
* NMOS-input folded cascode, so the pair takes the output common mode (up to vdd - 0.15 V) without a divider
Cw_outp outp vss 10f
Cw_outn outn vss 10f
XRIP outp sense_p vss sky130_fd_pr__res_high_po w=1 l=14.2 $ 5 kohm keeps the pair capacitance off the driver outputs
XRIN outn sense_n vss sky130_fd_pr__res_high_po w=1 l=14.2 $ 5 kohm
XM1 fold_p sense_p tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA beyond the gm/ID 20 point at L=1, 40 um2 for 0.75 mV sigma
XM2 fold_n sense_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 2.5 uA beyond the gm/ID 20 point at L=1, 40 um2 for 0.75 mV sigma
XMP1 fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, gm/ID 8 point at L=1 (1.93 uA/um) scaled to L=6 for 96 um2
XMP2 fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, gm/ID 8 point at L=1 (1.93 uA/um) scaled to L=6 for 96 um2
XMC1 mirror vcp fold_p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 uA, gm/ID 12 point at L=0.5
XMC2 integ vcp fold_n vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 2.5 uA, gm/ID 12 point at L=0.5
XMN1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, gm/ID 8 point at L=1 (7.52 uA/um) scaled to L=12 for 48 um2
XMN2 integ mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2.5 uA, gm/ID 8 point at L=1 (7.52 uA/um) scaled to L=12 for 48 um2

* FINE INTEGRATOR
XCINT integ vss sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ 6.5 pF, scaled with the sink's transconductance to keep the low cutoff of the 4.6 pF and 7 kohm design

* FINE SINK
XMS sink_d integ sink_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 14 point at L=0.3 at 60 uA, short L keeps the degeneration working up to 1 GHz
XRS sink_s vss vss sky130_fd_pr__res_high_po w=1 l=12.7 $ 4.5 kohm, keeps 0.18 V of VDS at 102 uA, above the set threshold at every corner
XRSER sink_d tia_in vss sky130_fd_pr__res_high_po w=1 l=1.9 $ 1 kohm isolates the sink drain from the line
Cw_tia_in tia_in vss 10f

* The pedestal pulls a fixed current out of rep_in, so offsets of either sign can be nulled at zero photocurrent.
* The pedestal must exceed the dark correction of the worst mismatch: 1.8 to 2 uA sigma.
XMPED ped_d ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of XMB0, 10 uA at tt and 6.8 uA at ss_cold
XRPED ped_d rep_in vss sky130_fd_pr__res_high_po w=1 l=5 $ 2 kohm
Cw_rep_in rep_in vss 10f

* HIGH-MODE PEDESTAL
* 112.5 uA more out of rep_in in the high mode lifts the coarse sink by as much, so it works from about
* 140 to 610 uA and never in its slow low end. The loop then stays fast near the clear threshold without
* a faster loop at 500 uA.
XMPEDH pedh_d ib_loop pedh_f vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=45 m=45 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 45 copies of an XMB0 finger, 112.5 uA at tt
XMFPED pedh_f high vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 mult=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 6 mV at 112.5 uA, 2 % on the mirror ratio
XRPEDH pedh_d rep_in vss sky130_fd_pr__res_high_po w=2.85 l=1.78 $ same as XRSERC

* FINE PIN
* In the high mode the fine integrator is tied through 12 kohm to the gate voltage that gives a 22 uA fine sink.
* Two integrators on one error have no defined split, and the range flag clears on the coarse sink alone, so
* the fine sink must hold a known current there. 22 uA is the fine drive at 10 uA of light, so the loop hardly
* moves when the flag clears there. The pin also keeps the fine integrator near 22 uA while the coarse loop slews.
XMPP pin_ref vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8.8 l=6 nf=1 mult=8 m=8 ad=2.552 as=2.552 pd=18.18 ps=18.18 $ 22 uA
XMSP pin_ref pin_ref pin_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 mult=4 m=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMS, full size so the pin stays within 7 kohm of its level
XRSP pin_s vss vss sky130_fd_pr__res_high_po w=1 l=12.7 $ copy of XRS
XRPIN pin_ref pin_r vss sky130_fd_pr__res_high_po w=0.35 l=13 $ 12 kohm, 80 ns with the fine integrator
XMPINN pin_r high integ vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with XMPINP under 2 kohm from 0.6 to 1.2 V at ss_hot
XMPINP pin_r high_b integ vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the top of the fine range
XMPRE pin_r precharge integ vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XMPINN, closed while warm is low

* COARSE ERROR AMPLIFIER
* A copy of the fine one with a degenerated pair: 3.3 times less gm at the same 5 uA of slew current.
* The 80 kohm turns every current mismatch below the pair into input offset, which in the high mode moves
* the coarse drive at a given light. The tails, folding sources and mirror are therefore drawn larger than
* their copies in the fine amplifier.
XMTC1 tailc_p ib_loop vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 mult=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA, 128 um2
XMTC2 tailc_n ib_loop vss vss sky130_fd_pr__nfet_01v8 w=8 l=16 nf=1 mult=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA, 128 um2
XRDC tailc_p tailc_n vss sky130_fd_pr__res_high_po w=0.35 l=85 $ 80 kohm, gm 62 uS down to 18 uS
XMC3 foldc_p sense_p tailc_p vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XM1
XMC4 foldc_n sense_n tailc_n vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 mult=4 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of XM2
XMP3 foldc_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=12 nf=1 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ XMP1's W/L at four times its area
XMP4 foldc_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=12 nf=1 mult=2 m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ XMP2's W/L at four times its area
XMC5 mirror_c vcp foldc_p vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMC1
XMC6 coarse vcp foldc_n vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 nf=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMC2
* The coarse integrator swings 0.6 V more than the fine one, so its mirror is cascoded (wide-swing, gates at
* the pin level): a plain one gave 12 mV of output offset at 500 uA at ss_hot.
XMK3 mirror_c pin_ref mirror_cs vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6 V VGS leaves 0.2 V on XMN3 at every corner
XMK4 coarse pin_ref coarse_s vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMK3
XMN3 mirror_cs mirror_c vss vss sky130_fd_pr__nfet_01v8 w=6.67 l=20 nf=1 mult=1 m=1 ad=1.934 as=1.934 pd=13.92 ps=13.92 $ XMN1's W/L at 2.8 times its area, L at the top of the model's range
XMN4 coarse_s mirror_c vss vss sky130_fd_pr__nfet_01v8 w=6.67 l=20 nf=1 mult=1 m=1 ad=1.934 as=1.934 pd=13.92 ps=13.92 $ XMN2's W/L at 2.8 times its area, L at the top of the model's range

* COARSE INTEGRATOR
XCCO coarse vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, sets the high mode's loop gain equal to the low mode's

* COARSE SINK
* The switch sits on the drain side and opens in the low mode, so tia_in sees only its small
* junction. With the switch at the source, the sink's gate sits at the start level in the low
* mode and its channel put the source node's capacitance on tia_in: the bandwidth at ss_hot
* fell from 1514 to 993 MHz.
XMSC sinkc_d coarse sinkc_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 mult=12 m=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm/ID 6 point at L=0.5 at 560 uA, keeps the gate under 1.3 V at ss_hot
XRSC sinkc_s vss vss sky130_fd_pr__res_high_po w=2.85 l=2.66 $ 350 ohm, halves the spread of the sink's transconductance from 80 to 560 uA
XMFC sinkc_d high sinkc_r vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 mult=1 m=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 45 ohm on at 1.71 V, 27 mV at 610 uA
XRSERC sinkc_r tia_in vss sky130_fd_pr__res_high_po w=2.85 l=1.78 $ 250 ohm, 0.15 V at 610 uA
Cw_sinkc_r sinkc_r vss 5f

* COARSE START
* In the low mode the coarse integrator waits at the drive that the light needs just past the set
* threshold, so a set moves neither sink. The start copy is a quarter copy of the sink, built like the
* clear comparator's, and carries a quarter of the pedestals less the pin from ib_loop and a little more
* than the set comparator's share of the reference. It then tracks the set threshold over the corners and
* lies one hysteresis above the clear threshold. The coarse settles 1 to 5 mV above it after a set
* (single hold runs at tt and ss_cold).
XMPS start vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=10 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 uA
XMPSV start vbv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20.7 uA
XMSS start start starts vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 mult=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMSCLR
XRSS starts vss vss sky130_fd_pr__res_high_po w=1 l=3.09 $ copy of XRSCLR
* The start level reaches 0.9 V at ss_cold, where an NMOS switch alone no longer passes it.
XMHOLD coarse run_b start vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 kohm on against the amplifier's 5 uA
XMHOLDP coarse run start vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes over above 0.8 V

* COARSE HOLD-OFF
* After a set the fine integrator needs 0.3 to 0.4 us to come most of the way to its pin, and until then the sinks take more
* than the light. The coarse integrator, its unwind and its slew assist are therefore held off until a
* vbp-mirrored 2.5 uA has charged 2 pF past an inverter's threshold, 0.6 us after the set at ff_cold and
* 1.1 us at ss_cold. A clear holds the coarse at once.
XMPHD settle_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
XMPHS settle high_b settle_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XCHD settle vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
XMNHD settle high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNRB run_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPRB run_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMNRN run run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPRN run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage

* COARSE UNWIND
* When the light falls far below what the coarse sink takes, the driver clips near -0.1 V and the coarse
* amplifier alone unwinds the integrator at about 0.35 V/us. A pair of its own pulls 5 uA more out of the
* integrator while outp - outn stays below about -30 mV. Data never trips it: its node integrates the
* pair's current against 7 uA, and the mean of the pair's current on data is near half its tail. With
* 8 uA and a narrower pair it needed about as much as the driver's clip in some samples at ss_cold.
XMTU tailu ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XMU1 unw sense_n tailu vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 mult=1 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, sized for 70 % of the tail at about 25 mV at ss_cold
XMU2 fwd sense_p tailu vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=1 mult=1 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy of XMU1
XMPU unw vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=6 nf=1 mult=4 m=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 7 uA
XCU unw vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, a run of 7 bits moves the node under 0.1 V
* The node falls only to the pair's source, near 0.8 V, so it drives an lvt PMOS against a 5 uA sink:
* a plain PMOS passes under 0.1 uA at 0.9 V of VSG at ss_cold.
XMPUI unw_b unw vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 15 uA at 0.9 V at ss_cold, 4 uA at 0.3 V at ff_hot
XMNUI unw_b ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMUD coarse unw_b unwd vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L for low leakage into the integrator
XMUH unwd run unws vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high mode only
XMUS unws ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA, 1.6 V/us on XCCO

* SLEW ASSIST
* The unwind pair's other side. Its node falls while outp - outn stays above about 30 mV, and 5 uA more
* then flows into the integrator of the active mode: the fine one up to the set, the coarse one after it.
* The coarse amplifier alone slews at about 0.3 V/us, since its pair is degenerated.
XMPF fwd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.6 l=6 nf=1 mult=4 m=4 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ copy of XMPU
XCF fwd vdd sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ copy of XCU
XMPFS fwd_s vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA, carries nothing while the switches are open
* The node idles up to 0.1 V under vdd, where an lvt switch gated by the node itself passed enough at
* ff_hot to hold the output off. An lvt PMOS against 5 uA, as in the unwind, turns it into logic first.
XMPFI fwd_b fwd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMPUI
XMNFI fwd_b ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA
XMNFN fwd_n fwd_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPFN fwd_n fwd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPFD fwd_d fwd_n fwd_s vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, 5 uA with a few mV across it
XMPFF integ high fwd_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low mode only
XMPFC coarse run_b fwd_d vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ high mode only

* RANGE FLAG
* Set: a quarter copy of the fine sink against 2.5 uA of ib_loop, the pedestal's quarter, and 17.3 uA of the
* reference, so the flag sets near 72 uA of light at tt.
XMPSET set_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=1 m=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.5 uA
XMPSETV set_n vbv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 mult=5 m=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 17.3 uA
XMSSET set_n integ set_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 nf=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of XMS
XRSSET set_s vss vss sky130_fd_pr__res_high_po w=1 l=54.2 $ 18 kohm, four times XRS
* Clear: a quarter copy of the coarse sink against 25 uA of ib_loop, which cancels the pedestals less the
* pin, and 15 uA of the reference, so the flag clears near 45 uA of light at tt. The high mode's dark
* correction is about four times the low mode's, and it must stay inside the clear threshold after a
* burst at ss_cold. A one-finger copy put several percent of current mismatch on the threshold, so the
* copy has three.
XMPCLR clr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=10 m=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 25 uA
XMPCLRV clr vbv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.33 l=2 nf=1 mult=4 m=4 ad=1.256 as=1.256 pd=9.24 ps=9.24 $ 15 uA
XMSCLR clr coarse clr_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 mult=3 m=3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ three fingers of XMSC
XRSCLR clr_s vss vss sky130_fd_pr__res_high_po w=1 l=3.09 $ 1.4 kohm, four times XRSC
* Both comparator nodes float while vbp settles after wake-up, and the Cgd of their PMOS sources would pull
* them down with it and set the flag. 200 fF to vdd holds each within 0.15 V.
XCSET set_n vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
XCCLR clr vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF
* The reference needs about 0.1 us to come up after vbp, so set_n is held high until warm rises.
XMSETH set_n warm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
* SCHMITT TRIGGERS
* Both comparator nodes move slowly on a slow drift of the light. Straight into the latch, set_n sat near
* its threshold and left q half-way, and the output stages flipped the mode before the latch had
* regenerated. Each node therefore passes a Schmitt trigger first.
XMPST1 sst_p set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPST2 set_hit set_n sst_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPST3 sst_p set_hit vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, L 1 for 0.3 V of hysteresis about 0.87 V
XMNST1 sst_n set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNST2 set_hit set_n sst_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNST3 sst_n set_hit vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, L 1
XMNSL set_l set_hit vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPSL set_l set_hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPCT1 cst_p clr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPCT2 clr_hit_b clr cst_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPCT3 cst_p clr_hit_b vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, L 1 for 0.3 V of hysteresis about 0.87 V
XMNCT1 cst_n clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNCT2 clr_hit_b clr cst_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNCT3 cst_n clr_hit_b vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, L 1
XMNCH clr_hit clr_hit_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPCH clr_hit clr_hit_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage

* LATCH
* NAND latch, set-dominant: set_l low forces q high, clr_n low forces q low only while set_l is high.
* The clear is ignored during the coarse hold-off (high with run_b), while the coarse waits at its start.
XMNOK1 clr_ok high nok vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNOK2 nok run_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPOK1 clr_ok high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPOK2 clr_ok run_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMNCI clr_n clr_hit nci vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNCO nci clr_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPCI clr_n clr_hit vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPCO clr_n clr_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMNQ1 q set_l nq1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNQ2 nq1 q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPQ1 q set_l vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPQ2 q q_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMNB1 q_b clr_n nb1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMNB2 nb1 q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMPB1 q_b clr_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
XMPB2 q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 mult=1 m=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ L 0.25 for leakage
* Output: high_b for the local switches, high for the gain-step gates of both TIA copies (about 0.4 pF)
XMNHB high_b q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the 2 um stage below
XMPHB high_b q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 2 um stage below
XMNH high high_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 pF in about 2 ns
XMPH high high_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 nf=1 mult=1 m=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.4 pF in about 2 ns
Cw_high high vss 20f

* POWER-DOWN
* The integrator is shorted to vss, which turns the sink off and needs no bias to hold.
XMCL0 ib_loop en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCL1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCL2 vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMDIS integ en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage when open
XMDISC coarse en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage when open
* The input pair stays on with its gates at vdd, so this one clamp also defines both folding nodes.
XMCL3 tail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCL4 tailc_p en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCL5 tailc_n en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* The comparator nodes lose their bias, so they are pulled up: no set, a held clear, no unwind.
XMCL6 set_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
XMCL7 clr en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
XMCL8 unw en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
* unw_b is pulled up rather than down: pulled down, the lvt PMOS above it leaked 0.38 uA at ff_hot.
* The unwind switch it then closes is in series with one gated by high, which is low here.
XMCL9 unw_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
XMCL10 ready en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, so the boost starts at release
XMCL11 warm en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCL12 fwd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
* fwd_b is pulled up for the same reason as unw_b. The switch it closes passes nothing, since vbp is at vdd.
XMCL13 fwd_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
XMCL14 vbv en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.25 for leakage
XMCL15 vref_d en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends
