.subckt driver tia_out rep_out outp outn ib_drv en en_b vdd vss

* PRE-STAGE
XMpm pre_main tia_out pre_src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter of the TIA input device at its VGS, gm/ID 8 (lvt tt L 0.15)
XMpr pre_rep rep_out pre_src vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=4 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMpm
XRpm vdd pre_main vss sky130_fd_pr__res_high_po w=2 l=3.69 mult=2 m=2 $ 400 ohm, sets the chain's gain with slow devices and low poly
XRpr vdd pre_rep vss sky130_fd_pr__res_high_po w=2 l=3.69 mult=2 m=2 $ matches XRpm
XMpf pre_src en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 mult=40 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ohm on, 20 mV drop

* CML STAGE
XMcm outn pre_main tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=10 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10 (lvt tt L 0.15), 2 mA, 20 mS
XMcr outp pre_rep tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 mult=10 m=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches XMcm
XRlp vdd outp vss sky130_fd_pr__res_high_po w=4 l=3.65 mult=8 m=8 $ 50 ohm, 32 um wide
XRln vdd outn vss sky130_fd_pr__res_high_po w=4 l=3.65 mult=8 m=8 $ matches XRlp

* TAIL MIRROR
XMdiode ib_drv ib_drv diode_src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 8.5 (nfet tt L 0.5), 100 uA

* Replica of XMtf at 1/40, so the footer drop does not skew the mirror ratio
XMdsw diode_src en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=2 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

XMtail tail ib_drv tail_src vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=80 m=80 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 x 100 uA, VDSAT 0.19 V (nfet tt L 0.5)
XMtf tail_src en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=80 m=80 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 10 ohm on, 40 mV at 4 mA

* The bias output floats in power-down, so ib_drv is pulled to vss here
XMclamp ib_drv en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum

* WIRING
Cw_pre_main pre_main vss 10f
Cw_pre_rep pre_rep vss 10f
Cw_outp outp vss 20f
Cw_outn outn vss 20f

.ends driver
