Bias start-up after a supply ramp

* BIAS AND RECEIVER LOADS
xbias pd en en_b ib_drv ib_loop ib_pds vdd 0 bias
xload_drv ib_drv ib_drv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 mult=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_loop ib_loop ib_loop 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_pds ib_pds ib_pds 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cen en 0 1p
Cen_b en_b 0 1p

* SUPPLY RAMP AND PIN
Vdd vdd 0 PWL(0 0 {ramp_us*1u} {vdd})
Rpd pd pd_source 1k
Vpd pd_source 0 0

* Cap the step at 50 ns so the 100 us ramp still resolves the settling edge.
.save v(vdd) @m.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmp_kick.msky130_fd_pr__pfet_01v8[id]
.tran {min(ramp_us*5n, 50n)} {ramp_us*1u + 25u} 0 {min(ramp_us*5n, 50n)}

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(vdd) @m.xbias.xmn_diode.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmp_kick.msky130_fd_pr__pfet_01v8[id]
.endc
.end
