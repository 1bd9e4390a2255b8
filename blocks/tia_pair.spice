* Main and replica shunt-feedback TIAs, drawn as one core
.subckt tia_pair tia_in tia_fb rep_in rep_fb tia_out rep_out high pdbias en en_b vdd vss

* CASCODE CLAMP DRIVE
Xclamp_p clamp_on en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hvt for leakage
Xclamp_n clamp_on en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the cascode clamp only

* HEADER AND CLAMP RELEASE
* head_b opens the headers and releases the input and gain-node clamps together, once cas_g is up.
* Released with en, the clamps let strong light charge tia_in while the cascodes were still off,
* and Rf fed the same node from a gain node already at vdd.
Xhead_off head_b en vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=1 mult=1 m=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 pF of header gates up in a few ns
Xhead_en head_b en head_s vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the stack open while cas_g decays in power-down
Xhead_cas head_s cas_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ conducts once cas_g nears the cascodes' VGS

* CASCODE BIAS
* Vcas sits one cascode VGS plus I*R2 (about 0.4 V) above ground, so the input devices keep about 0.35 V of VDS
Xcas_head cas_top en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ power-down switch of the bias string
Xcas_r1 cas_top cas_g vss sky130_fd_pr__res_high_po w=0.69 l=45 mult=1 m=1 $ 22 kohm, 30 uA
Xcas_diode cas_g cas_g cas_s vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 30 uA/um, same density as the cascodes
Xcas_r2 cas_s cas_m vss sky130_fd_pr__res_high_po w=0.69 l=27 mult=1 m=1 $ 13 kohm, 0.4 V, sets the input devices VDS
Xcas_dec cas_g vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1 $ 1.9 pF, holds the shared cascode gate at AC ground
Xcas_clamp cas_g clamp_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ cascodes off in power-down

* MAIN TIA
* resistor-loaded cascoded lvt common source; Rf straight from the gain node, so the stack is one VGS
Xmain_in main_x tia_in main_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=16 m=16
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10.6 at tt (31 uA/um, tables/gmid.md, lvt L 0.15), 3 mA, gm 31 mS, fT 74 GHz; source on the high-mode degeneration
Xmain_cas tia_out cas_g main_x vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=16 m=16
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt gm/gds is only 14, so the cascode sets A = gm RL and removes the Miller cap
Xmain_load main_top tia_out vss sky130_fd_pr__res_high_po w=5.73 l=4.3 mult=1 m=1 $ 310 ohm with its heads, plus the header, 3 mA, A = gm RL near 10; 4.3 um makes up the low-mode short's degeneration
Xmain_rf tia_out tia_fb vss sky130_fd_pr__res_high_po w=1.41 l=7.5 mult=1 m=1 $ Rf 2.0 kohm, Z_in = (Rf + RL)/(1 + A)
Xmain_cf tia_out tia_fb sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=1 m=1 $ Cf 11 fF, and the guard adds about 5 fF of its own wiring: the 20 fF that sets the loop phase margin
* gain step: in the high mode Rstep and the switch sit across Rf, and with the degeneration below
* the TIA's Zt falls by about 12 dB (11.7 to 13.2 dB at the output over the corners).
* The switch is on the input side, because at the gain node it cost 13 to 19 deg of high-mode margin.
Xmain_step tia_out main_step vss sky130_fd_pr__res_high_po w=2.85 l=8 mult=1 m=1 $ 1.0 kohm: Rf' near 700 ohm, since A falls with Rf
Xmain_sw main_step high tia_fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=8 m=8
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ L 0.15 puts a third of the L 0.5 switch's gate area on tia_fb
* hvt headers: a plain pfet at L 0.15 leaks 36 nA/um at ff_hot, the hvt one 5 pA/um
Xmain_head main_top head_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 mult=16 m=16
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 23 ohm on, counted in the load
* Light beyond the sinks' reach passes here once I Rf nears 0.6 V, so tia_in stays near the gain
* node's floor plus one VGS (1.14 V at 1 mA at ss_hot_poly_low) until the range flag sets.
Xmain_guard tia_fb tia_fb tia_out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=4 m=4
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 16 um left 1.16 V there; off in normal operation, 0.1 nA of noise at ss_hot
Xmain_clamp_in tia_in head_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 mA of photocurrent in power-down at 0.2 V, ss_cold; 1 um let tia_in reach 2.3 V
Xmain_clamp_out tia_out head_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gain node low in power-down

* REPLICA TIA
Xrep_in rep_x rep_in rep_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=16 m=16
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the main input device
Xrep_cas rep_out cas_g rep_x vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=16 m=16
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the main cascode
Xrep_load rep_top rep_out vss sky130_fd_pr__res_high_po w=5.73 l=4.3 mult=1 m=1 $ copy of the main load
Xrep_rf rep_out rep_fb vss sky130_fd_pr__res_high_po w=1.41 l=7.5 mult=1 m=1 $ copy of the main Rf
Xrep_cf rep_out rep_fb sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2 mult=1 m=1 $ copy of the main Cf
Xrep_step rep_out rep_step vss sky130_fd_pr__res_high_po w=2.85 l=8 mult=1 m=1 $ copy of the main gain step
Xrep_sw rep_step high rep_fb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=8 m=8
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the main switch
Xrep_cin rep_in pdbias sky130_fd_pr__cap_mim_m3_1 w=12 l=12 mult=1 m=1 $ C_rep 0.3 pF, replica loop margin; returns to pdbias like the photodiode
Xrep_head rep_top head_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 nf=1 mult=16 m=16
+ ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copy of the main header
Xrep_guard rep_fb rep_fb rep_out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=4 m=4
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 $ copy of the main guard
Xrep_clamp_in rep_in head_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the main input clamp
Xrep_clamp_out rep_out head_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the main gain-node clamp
* HIGH MODE: A LINE TERMINATION LIKE THE LOW MODE'S
* The gain step alone cut Z_in = (Rf + RL)/(1 + A) to about 90 ohm against the line's 234 ohm, and
* the line rang: 5 to 9 dB of peaking. In the high mode A steps down with Rf, so Z_in stays near
* 235 to 315 ohm at 50 MHz: a sink takes part of the load current from each cascode node, and a
* resistor degenerates each input device. With the sink the input devices run at 1.05 to 1.9 mA, so
* the degeneration adds under 0.1 V and tia_in stays within 0.05 V of the low mode's level.
Xhigh_p high_b high vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter for the low-mode switches, about 0.1 pF of gates
Xhigh_n high_b high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum
Xmain_deg main_s vss vss sky130_fd_pr__res_high_po w=5.73 l=1.0 mult=1 m=2 $ 64 ohm: A near 3.4 with the sink's 1.05 to 1.9 mA left in the input device
Xmain_short main_s short_g vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 mult=40 m=40
+ ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.5 ohm in the low mode; 3 ohm cost 0.7 dB at 1 GHz at ss_hot
Xrep_deg rep_s vss vss sky130_fd_pr__res_high_po w=5.73 l=1.0 mult=1 m=2 $ copy of the main degeneration
Xrep_short rep_s short_g vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 mult=40 m=40
+ ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of the main short
* The shorts open within 3.3 to 5.4 us of the flag's set. Opened at once, the degeneration met the
* input devices at their full current while light was still in the guards, and tia_in rose to 1.5 V
* at ss_cold with 1 mA; opened within 1 us, it rose to 1.19 V after a step of 1 mA pp at ss_hot.
* A sink-mirrored 0.5 uA (tt) discharges the shorts' gates, so they open as the coarse sink takes
* the light. They close in a few ns when the flag clears.
Xshort_up short_g high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 mult=1 m=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.4 pF of short gates in a few ns
Xshort_down short_g sink_g vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 nf=1 mult=1 m=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a 1/143 copy of the sink reference by W/L
* Sink reference: vdd less one VGS over poly, as the loads set the TIA's own current, so the sink
* tracks the load current over the corners (0.90 to 1.46 mA against 2.0 to 3.4 mA of load).
Xsink_head sink_top high_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off in the low mode and in power-down; a plain one leaked 44 nA at ff_hot
Xsink_r sink_top sink_g vss sky130_fd_pr__res_high_po w=0.69 l=30 mult=1 m=1 $ 14 kohm, about 70 uA at tt
Xsink_ref sink_g sink_g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 mult=1 m=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one sink finger
Xsink_off sink_g high_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1
+ ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the sinks off in the low mode
Xmain_sink main_x sink_g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 mult=24 m=24
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 24 fingers, VDSAT 0.12 to 0.22 V under the cascode node's 0.41 to 0.51 V; 60 um2 for the copies' match
Xrep_sink rep_x sink_g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 mult=24 m=24
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 $ copy of the main sink
* The cascode gate rises about 0.12 V in the high mode, so the degenerated input devices keep their VDS.
Xcas_lift cas_m vss vss sky130_fd_pr__res_high_po w=0.69 l=20 mult=1 m=1 $ 9.5 kohm under R2
Xcas_lift_sw cas_m high_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the lift in the low mode
.ends tia_pair
