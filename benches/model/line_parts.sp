Parts of the line at the corner: MIM capacitance per area and edge, and one coil
* Two square MIMs give the area and edge terms; the coil's far end is shorted, so the
* current in Vshort is the coil's series current and the rest is its winding capacitance.

Vsmall small 0 dc 0 ac 1
Xsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5 mult=1 m=1
Vlarge large 0 dc 0 ac 1
Xlarge large 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1 m=1
Vcoil coil_a 0 dc 0 ac 1
Xcoil coil_a coil_b 0 coil inductance=10n
Vshort coil_b 0 dc 0

.control
ac lin 1 1e9 1e9
let c_small = -imag(vsmall#branch)/(2*pi*1e9)
let c_large = -imag(vlarge#branch)/(2*pi*1e9)
let z_coil = 1/vshort#branch
let r_coil = real(z_coil)
let l_coil = imag(z_coil)/(2*pi*1e9)
let c_wind = -imag(vcoil#branch + vshort#branch)/(2*pi*1e9)
print c_small c_large r_coil l_coil c_wind > line_parts.txt
.endc
.end
