* Interim photodiode supply: a plain header and the filter capacitor, no regulation and no rssi copy yet
.subckt pd_supply pdbias rssi ib_pds en en_b vdd vss
Xpass pdbias en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=1 mult=1 m=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xfilter pdbias vss sky130_fd_pr__cap_mim_m3_1 w=224 l=224 mult=1 m=1 $ 100 pF, pdbias must be an AC ground for the photodiode and C_rep
Xbias_load ib_pds ib_pds vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 mult=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pd_supply
