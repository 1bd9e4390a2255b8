* Artificial line from the photodiode to the TIA input
* Values from tools/synth_line.py against the pair's simulated Z_in(f): flat within 0.42 dB and 30 ps to 1 GHz.
.subckt line in out vss

* PHOTODIODE END, bridged coil (m = 0.81)
Xl1 in n1 vss coil inductance=18.6n
Xcb1 in n1 sky130_fd_pr__cap_mim_m3_1 w=6.72 l=6.72 mult=1 m=1 $ 94 fF, attenuation pole at 3.8 GHz

* MIDDLE SECTION
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5.52 l=5.52 mult=1 m=1 $ 64 fF
Xl2 n1 n2 vss coil inductance=4.2n
Xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=9.36 l=9.36 mult=1 m=1 $ 181 fF

* TIA END, bridged coil (m = 0.94)
Xl3 n2 out vss coil inductance=18.7n
Xcb3 n2 out sky130_fd_pr__cap_mim_m3_1 w=3.86 l=3.86 mult=1 m=1 $ 32 fF, attenuation pole at 6.5 GHz
Xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 mult=1 m=1 $ 19 fF, trims the TIA end
.ends line
