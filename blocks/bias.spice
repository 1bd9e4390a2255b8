.subckt bias pd en en_b ib_drv ib_loop ib_pds vdd vss

* ENABLE BUFFERS
* Every PMOS here is drawn at L 0.25 because pfet_01v8 at L 0.15 leaks about 36 nA/um at ff, 85 C with the gate off.
xmn_inv_in pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the two 20 um stages
xmp_inv_in pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=1 mult=1 m=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the two 20 um stages
xmn_inv_en_b en_b pd_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF falls in about 1.1 ns
xmp_inv_en_b en_b pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 mult=1 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 pF rises in about 1.3 ns
xmn_inv_en en en_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 pF falls in about 1.3 ns
xmp_inv_en en en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.25 nf=1 mult=1 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1 pF rises in about 1.3 ns
Cw_en en vss 20f
Cw_en_b en_b vss 20f

* CONSTANT-GM CORE
xmp_left ng pg vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=1 mult=5 m=5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ gm/ID 10.1 at L 1, 1.12 uA/um, 5 units of 5 uA
xmp_right pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=1 mult=5 m=5 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ gm/ID 10.1 at L 1, 1.12 uA/um, 5 units of 5 uA
xmn_diode ng ng vss vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 nf=1 mult=1 m=1 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ gm/ID 9.9 at L 1, 4.83 uA/um, 25 uA
xmn_wide pg ng source vss sky130_fd_pr__nfet_01v8 w=5.2 l=1 nf=1 mult=4 m=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 4 x diode, 1.2 uA/um, gm/ID near 16 at L 1
xrcore source vss vss sky130_fd_pr__res_high_po w=1 l=9.6 $ 3.5 kohm sets 25 uA, gm of the diode 0.85/R
Cw_pg pg vss 10f

* OUTPUT MIRRORS
xmp_drv ib_drv pg vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=1 mult=20 m=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 20 units for 100 uA, gm/gds 317 at L 1
xmp_loop ib_loop pg vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=1 mult=2 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2 units for 10 uA, gm/gds 317 at L 1
xmp_pds ib_pds pg vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=1 mult=2 m=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 2 units for 10 uA

* START-UP
* sense stays low while pg sits at vdd, so xmp_kick pushes current into ng until the mirror pulls sense up.
xmp_sense sense pg vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=1 nf=1 mult=1 m=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ one unit, 5 uA
xmn_sense sense pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long and narrow, 35 nA at pg 0.63 V, 0.2 uA at ff, 85 C
xmp_kick_enable kick en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch, L 0.25 for leakage
xmp_kick ng sense kick vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 mult=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 12 uA peak into ng

* POWER-DOWN CLAMPS
xmp_clamp_pg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the mirror gates to vdd, L 0.25 for leakage
xmn_clamp_ng ng en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the core gates to vss

.ends bias
