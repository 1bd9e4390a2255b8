.subckt offset_loop outp outn tia_in rep_in high ib_loop en en_b vdd vss

* BIAS
XMB0 ib_loop ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA per copy, gm/ID 10 point at L=1 (4.83 uA/um) scaled to L=4
XMT tail ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA tail
XMB1 vbp ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=2 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA into XMPB
XMB2 vcp ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA into XMPC
XMPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=6 nf=1 mult=2 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMP1 and XMP2
XMPC vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gm/ID 5 point at L=1, VSG about 0.35 V above XMC1
Cw_ib_loop ib_loop vss 10f

* ERROR AMPLIFIER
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

* INTEGRATOR
XCINT integ vss sky130_fd_pr__cap_mim_m3_1 w=48 l=48 $ 4.6 pF, unity-gain frequency 250 to 700 kHz over the corners and 0 to 25 uA

* SINKS
XMS sink_d integ sink_s vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 16 point at L=0.3 at 27 uA, short L keeps the degeneration working up to 1 GHz
XRS sink_s vss vss sky130_fd_pr__res_high_po w=1 l=20.4 $ 7 kohm, reaches 45 uA at ss_cold for the pedestal, 25 uA and the worst offset
XRSER sink_d tia_in vss sky130_fd_pr__res_high_po w=1 l=5 $ 2 kohm isolates the sink drain from the line
Cw_tia_in tia_in vss 10f

* The pedestal pulls a fixed current out of rep_in, so offsets of either sign can be nulled at zero photocurrent.
* The pedestal must exceed the dark correction of the worst mismatch: 1.8 to 2 uA sigma.
XMPED ped_d ib_loop vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 mult=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of XMB0, 10 uA at tt and 6.8 uA at ss_cold
XRPED ped_d rep_in vss sky130_fd_pr__res_high_po w=1 l=5 $ same as XRSER
Cw_rep_in rep_in vss 10f

* POWER-DOWN
* The integrator is shorted to vss, which turns the sink off and needs no bias to hold.
XMCL0 ib_loop en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCL1 vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMCL2 vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMDIS integ en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L for low leakage when open
* The input pair stays on with its gates at vdd, so this one clamp also defines both folding nodes.
XMCL3 tail en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* RANGE FLAG (interim: held in the low mode)
Xhigh_hold high vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
