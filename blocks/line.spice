* Artificial line from the photodiode to the TIA input
* Values from tools/synth_line.py against Z_in(f) of the extracted tia_pair with its gain step, at tt (make line):
* flat within 0.41 dB and 38 ps to 1 GHz, middle section 234 ohm, both ends held to m of 0.9 or less.
.subckt line in out vss

* PHOTODIODE END, bridged coil (m = 0.82)
Xl1 in n1 vss coil inductance=17.86n
Xcb1 in n1 sky130_fd_pr__cap_mim_m3_1 w=7.44 l=7.44 mult=1 m=1 $ 115 fF, attenuation pole at 3.5 GHz

* MIDDLE SECTION
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=6.38 l=6.38 mult=1 m=1 $ 85 fF
Xl2 n1 n2 vss coil inductance=4.97n
Xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=6.77 l=6.77 mult=1 m=1 $ 96 fF

* TIA END, bridged coil (m = 0.87)
Xl3 n2 out vss coil inductance=17.90n
Xcb3 n2 out sky130_fd_pr__cap_mim_m3_1 w=6.53 l=6.53 mult=1 m=1 $ 89 fF, attenuation pole at 4.0 GHz
Xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=1.51 l=1.51 mult=1 m=1 $ 6 fF
.ends line
