* Artificial line from the photodiode to the TIA input
* Values from tools/synth_line.py against Z_in(f) of the tia_pair bench at tt (make line):
* flat within 0.28 dB and 32 ps to 1 GHz, middle section 244 ohm.
.subckt line in out vss

* PHOTODIODE END, bridged coil (m = 0.83)
Xl1 in n1 vss coil inductance=18.4n
Xcb1 in n1 sky130_fd_pr__cap_mim_m3_1 w=6.36 l=6.36 mult=1 m=1 $ 85 fF, attenuation pole at 4.0 GHz

* MIDDLE SECTION
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=4.88 l=4.88 mult=1 m=1 $ 51 fF
Xl2 n1 n2 vss coil inductance=4.8n
Xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=7.33 l=7.33 mult=1 m=1 $ 112 fF

* TIA END, bridged coil (m = 0.94)
Xl3 n2 out vss coil inductance=14.5n
Xcb3 n2 out sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1 m=1 $ 43 fF, attenuation pole at 6.4 GHz
Xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 mult=1 m=1 $ 23 fF, trims the TIA end
.ends line
