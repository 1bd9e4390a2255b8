* Artificial line from the photodiode to the TIA input
* Values from tools/synth_line.py against Z_in(f) of the extracted tia_pair with its gain step, at tt (make line):
* flat within 0.40 dB and 40 ps to 1 GHz, middle section 255 ohm.
.subckt line in out vss

* PHOTODIODE END, bridged coil (m = 0.98)
Xl1 in n1 vss coil inductance=17.8n
Xcb1 in n1 sky130_fd_pr__cap_mim_m3_1 w=2.23 l=2.23 mult=1 m=1 $ 11 fF, attenuation pole at 11 GHz

* MIDDLE SECTION
Xc1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 mult=1 m=1 $ 60 fF
Xl2 n1 n2 vss coil inductance=4.3n
Xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=5.85 l=5.85 mult=1 m=1 $ 72 fF

* TIA END, bridged coil (m = 0.99)
Xl3 n2 out vss coil inductance=16.9n
Xcb3 n2 out sky130_fd_pr__cap_mim_m3_1 w=1.07 l=1.07 mult=1 m=1 $ 3 fF, attenuation pole at 22 GHz
Xc3 out vss sky130_fd_pr__cap_mim_m3_1 w=1.23 l=1.23 mult=1 m=1 $ 4 fF
.ends line
